.subckt cp up dn fll_en ibias vctrl vdd vss
.param icp=12.5u
rbias ibias vss 35k
bout vss vctrl i={icp*(v(up)-v(dn))/vdd*(v(fll_en)/vdd)}
.ends cp
