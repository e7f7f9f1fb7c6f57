.subckt loop_filter vctrl preset vmid vdd vss

* filter
R1 vctrl vc1 {12k*rfac}
C1 vc1 vss {20p*cfac} $ zero at 0.66 MHz, 1.04 MHz with 0.8 passives, where 14 pF gave 57 degrees with ss devices
C2 vctrl vss {0.2p*cfac} $ pole at 66 MHz, 0.55 pF took 2 degrees at the corners

* preset inverter
Npreset_n presetb preset vss vss nmos_rvt l=20n nfin=1 $ drives only the switch gates
Npreset_p presetb preset vdd vdd pmos_rvt l=20n nfin=2

* preset switches
* c1 gets its own switch, because through r1 alone its preset would take about 4 us at ss
Nsw_ctrl_n vctrl preset vmid vss nmos_lvt l=20n nfin=4 $ vgs is only about vdd/2 at vmid
Nsw_ctrl_p vctrl presetb vmid vdd pmos_lvt l=20n nfin=4
Nsw_c1_n vc1 preset vmid vss nmos_lvt l=20n nfin=12 $ 0.7 kOhm with its pair at vmid, 1 kOhm at ss, about 22 ns with c1 there
Nsw_c1_p vc1 presetb vmid vdd pmos_lvt l=20n nfin=12

* wire loads
Cw_vctrl vctrl vss {0.15f*wire}
Cw_vc1 vc1 vss {0.15f*wire}
Cw_presetb presetb vss {0.15f*wire}
.ends
