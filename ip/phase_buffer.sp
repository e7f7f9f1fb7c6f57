.subckt phase_buffer in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=20 $ 16 fins or more for offset, p/n 1.25 for balanced edges
Nn1 mid in vss vss nmos_slvt l=20n nfin=16 $ 16 fins for 3.75 mV offset sigma
Np2 out mid vdd vdd pmos_slvt l=20n nfin=10 $ drives 2 fF line and four lane inverters
Nn2 out mid vss vss nmos_slvt l=20n nfin=8 $ drives 2 fF line and four lane inverters
Cw_mid mid vss {0.15f*wire}
Cw_out out vss {2f*wire}
.ends
