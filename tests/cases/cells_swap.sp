.subckt pfd ref fbk up dn vdd vss
Nx1 up ref vss vss nmos_rvt l=20n nfin=1
.ends
.subckt ring vctrl n0 vdd vss
xstarve vctrl vbot vdd vss ring_starve
.ends
.subckt ring_starve vctrl vbot vdd vss
Nf vbot vctrl vss vss nmos_rvt l=20n nfin=1
.ends
