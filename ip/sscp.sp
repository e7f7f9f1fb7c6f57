.subckt sscp vsp vsn pulse pulseb ss_en ibias vctrl vdd vss

* bias mirrors
* the input pair is nmos, because the sampled common mode sits at 0.35 to 0.5 V and a pmos pair
* pushed its tail sources into triode there, which more than doubled the transconductance
Nbias ibias ibias vss vss nmos_rvt l=20n nfin=4 $ 10 uA diode, pin near 0.37 V
Ntail1 srcp ibias vss vss nmos_rvt l=20n nfin=2 $ half of nbias, 5 uA
Ntail2 srcn ibias vss vss nmos_rvt l=20n nfin=2 $ half of nbias, 5 uA

* degenerated input pair
Nin1 drp vsp srcp vss nmos_slvt l=20n nfin=16 $ slvt in weak inversion keeps the tails in saturation down to a 0.3 V input
Nin2 drn vsn srcn vss nmos_slvt l=20n nfin=16 $ same as nin1
Rdeg srcp srcn {240k*rfac} $ 0.065 uA/rad at tt, about 5 MHz with the ring's 4.8 GHz/V; gm r tracks the filter resistor

* output mirrors
Npdiode1 drp drp vdd vdd pmos_slvt l=40n nfin=6 $ l=40n for matching and rout
Npsource vctrl drp sourcex vdd pmos_slvt l=40n nfin=2 $ 1:3 with npdiode1, so kss follows the ring's 5 GHz/V at the tt lock point
Npdiode2 drn drn vdd vdd pmos_slvt l=40n nfin=6 $ same as npdiode1
Npmirror nmir drn vdd vdd pmos_slvt l=40n nfin=2 $ 1:3 with npdiode2
Nndiode nmir nmir vss vss nmos_slvt l=40n nfin=2 $ diode of the sink mirror
Nsink vctrl nmir sinkx vss nmos_slvt l=40n nfin=2 $ 1:1 with nndiode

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

Cw_ibias ibias vss {0.15f*wire}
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
