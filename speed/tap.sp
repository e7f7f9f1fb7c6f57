* frozen copy of ip/tap.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt tap in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=32 $ threshold near 0.49 V, as the phase buffer
Nn out in vss vss nmos_rvt l=40n nfin=4 $ small load on the ring node
Cw_out out vss {0.15f*wire}
.ends
