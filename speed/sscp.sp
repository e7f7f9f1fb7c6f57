* frozen copy of ip/sscp.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt sscp vsp vsn pulse pulseb ss_en ibias vctrl vdd vss

* sample transfer
* the pair takes the held sample only during the pulse. fed straight from the hold capacitors
* it followed the tracked ramp, which cut off one half of the weak-inversion mirrors each cycle,
* and they had not recovered by the pulse (up to two thirds of the charge lost at ff).
Ntransfer_p vsp pulse inp vss nmos_slvt l=20n nfin=2 $ same switch as the sspd's sampler
Nptransfer_p vsp pulseb inp vdd pmos_slvt l=20n nfin=2 $ balances the nmos injection
Ntransfer_n vsn pulse inn vss nmos_slvt l=20n nfin=2 $ same as ntransfer_p
Nptransfer_n vsn pulseb inn vdd pmos_slvt l=20n nfin=2 $ same as nptransfer_p
Cinp inp vss {1f*cfac} $ holds the sample between pulses; against the 5 fF hold capacitor the lag is about a third of a cycle
Cinn inn vss {1f*cfac} $ same as cinp

* tail
Nbias ibias ibias vss vss nmos_rvt l=40n nfin=192 $ 10 uA in deep weak inversion, so the 1:16 tail copy is accurate
Ntail src ibias vss vss nmos_rvt l=40n nfin=12 $ 0.63 uA, one tail so that its mismatch only scales the gain

* degenerated input pair
Nin1 drp inp srcp vss nmos_lvt l=20n nfin=16 $ lvt leaves the tail 0.15 V at a 0.33 V sample
Nin2 drn inn srcn vss nmos_lvt l=20n nfin=16 $ same as nin1
Rdeg1 srcp src {260k*rfac} $ gm r near 2.4: under a third of the tail and bias error reaches the gain, and the offset stays near 15 mV
Rdeg2 srcn src {260k*rfac} $ same as rdeg1

* output mirrors
* the offset goes as the mirrors' current error times i/gm of the pair, so the mirrors are wide,
* in weak inversion at 2.5 nA a fin, and rvt so that they are not leakage at 125 C
Npdiode1 drp drp vdd vdd pmos_rvt l=40n nfin=128 $ 1.3 mV sigma
Npsource vctrl drp sourcex vdd pmos_rvt l=40n nfin=128 $ 1:1 with npdiode1
Npdiode2 drn drn vdd vdd pmos_rvt l=40n nfin=128 $ same as npdiode1
Npmirror nmir drn vdd vdd pmos_rvt l=40n nfin=112 $ 7:8 with npdiode2, because at a 0.5 V drain against the diode's 0.2 V it made the sink path 16% strong at tt
Nndiode nmir nmir vss vss nmos_rvt l=40n nfin=128 $ diode of the sink mirror
Nsink vctrl nmir sinkx vss nmos_rvt l=40n nfin=128 $ 1:1 with nndiode

* output switches
Nswitch sinkx gaten vss vss nmos_rvt l=20n nfin=2 $ source switch keeps injection off vctrl
Npswitch sourcex gatep vdd vdd pmos_rvt l=20n nfin=2 $ source switch keeps injection off vctrl

* enable gating
Nenable enb ss_en vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npenable enb ss_en vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter
Nnand1 gatep pulse nandx vss nmos_rvt l=20n nfin=2 $ nand pull-down
Nnand2 nandx ss_en vss vss nmos_rvt l=20n nfin=2 $ nand pull-down
Npnand1 gatep pulse vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Npnand2 gatep ss_en vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Npnor1 norx pulseb vdd vdd pmos_rvt l=20n nfin=4 $ nor series pull-up
Npnor2 gaten enb norx vdd pmos_rvt l=20n nfin=4 $ nor series pull-up
Nnor1 gaten pulseb vss vss nmos_rvt l=20n nfin=2 $ nor pull-down
Nnor2 gaten enb vss vss nmos_rvt l=20n nfin=2 $ nor pull-down

Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_ibias ibias vss {0.15f*wire}
Cw_src src vss {0.15f*wire}
Cw_srcp srcp vss {0.15f*wire}
Cw_srcn srcn vss {0.15f*wire}
Cw_drp drp vss {0.15f*wire}
Cw_drn drn vss {0.15f*wire}
Cw_nmir nmir vss {0.15f*wire}
Cw_sinkx sinkx vss {0.15f*wire}
Cw_sourcex sourcex vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_nandx nandx vss {0.15f*wire}
Cw_gatep gatep vss {0.15f*wire}
Cw_norx norx vss {0.15f*wire}
Cw_gaten gaten vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends
