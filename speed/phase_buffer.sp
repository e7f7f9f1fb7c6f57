* frozen copy of ip/phase_buffer.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt phase_buffer in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=64 $ threshold near 0.49 V, the middle of the ring's swing from its footer to vdd
Nn1 mid in vss vss nmos_rvt l=40n nfin=8 $ long and rvt to lift the threshold, 5.3 mV offset sigma weighed against 1.9 mV of np1
Np2 out mid vdd vdd pmos_slvt l=20n nfin=10 $ drives 2 fF line and four lane inverters
Nn2 out mid vss vss nmos_slvt l=20n nfin=8 $ drives 2 fF line and four lane inverters
Cw_mid mid vss {0.15f*wire}
Cw_out out vss {2f*wire}
.ends
