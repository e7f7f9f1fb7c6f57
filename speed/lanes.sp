* frozen copy of benches/lanes.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt lane_load in vdd_lane vss
Np0 y0 in vdd_lane vdd_lane pmos_rvt l=20n nfin=2
Nn0 y0 in vss vss nmos_rvt l=20n nfin=2
Np1 y1 in vdd_lane vdd_lane pmos_rvt l=20n nfin=2
Nn1 y1 in vss vss nmos_rvt l=20n nfin=2
Np2 y2 in vdd_lane vdd_lane pmos_rvt l=20n nfin=2
Nn2 y2 in vss vss nmos_rvt l=20n nfin=2
Np3 y3 in vdd_lane vdd_lane pmos_rvt l=20n nfin=2
Nn3 y3 in vss vss nmos_rvt l=20n nfin=2
Cw_y0 y0 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_y3 y3 vss {0.15f*wire}
.ends
