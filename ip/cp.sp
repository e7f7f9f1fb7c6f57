.subckt cp up dn fll_en ibias vctrl vdd vss

* switch drive
Ne1 up_b up e1 vss nmos_rvt l=20n nfin=2 $ min logic
Ne2 e1 fll_en vss vss nmos_rvt l=20n nfin=2 $ min logic
Ne3 up_b up vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ne4 up_b fll_en vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ne5 dn_b dn e2 vss nmos_rvt l=20n nfin=2 $ min logic
Ne6 e2 fll_en vss vss nmos_rvt l=20n nfin=2 $ min logic
Ne7 dn_b dn vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ne8 dn_b fll_en vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ne9 dn_on dn_b vss vss nmos_rvt l=20n nfin=1 $ min logic
Ne10 dn_on dn_b vdd vdd pmos_rvt l=20n nfin=1 $ min logic

* bias, with always-on replicas of the source switches
Nb1 ibias ibias b1 vss nmos_rvt l=40n nfin=8 $ 10 uA at vgs near 0.37 V
Nb2 b1 vdd vss vss nmos_rvt l=20n nfin=4 $ replica of the dn switch at 10 uA
Nb3 pbias ibias b2 vss nmos_rvt l=40n nfin=8 $ 1:1 copy into the pmos diode
Nb4 b2 vdd vss vss nmos_rvt l=20n nfin=4 $ replica of the dn switch at 10 uA
Nb5 pbias pbias b3 vdd pmos_rvt l=40n nfin=10 $ 10 uA pmos diode
Nb6 b3 vss vdd vdd pmos_rvt l=20n nfin=4 $ replica of the up switch at 10 uA

* pump, switched at the sources to keep channel charge off vctrl
* the current stays at 12.5 uA with the 20 pF c1, because with r1 kept a scaled pump raises i*r1
* and leaves more residual at the handover, where 17.5 uA slipped the sub-sampling loop at ss
Nu1 u1 up_b vdd vdd pmos_rvt l=20n nfin=5 $ rvt for low off leakage, 5 fins for low drop
Nu2 vctrl pbias u1 vdd pmos_rvt l=40n nfin=13 $ 12.5 uA at 0.35 V, ratio 13:10 covers output conductance
Nd1 d1 dn_on vss vss nmos_rvt l=20n nfin=5 $ rvt for low off leakage, 5 fins for low drop
Nd2 vctrl ibias d1 vss nmos_rvt l=40n nfin=10 $ 12.5 uA at 0.35 V, ratio 10:8

* wire loads
Cw_up_b up_b vss {0.15f*wire}
Cw_dn_b dn_b vss {0.15f*wire}
Cw_dn_on dn_on vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_e2 e2 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends
