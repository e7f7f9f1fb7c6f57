.subckt sscp vsp vsn pulse pulseb ss_en ibias vctrl vdd vss
.param gm=5u
rbias ibias vss 35k
bout vss vctrl i={gm*(v(vsp)-v(vsn))*(v(pulse)/vdd)*(v(ss_en)/vdd)}
.ends sscp
