.subckt tap in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=4 $ small load on the ring node
Nn out in vss vss nmos_slvt l=20n nfin=4 $ small load on the ring node
Cw_out out vss {0.15f*wire}
.ends
