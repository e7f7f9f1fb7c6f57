.subckt sscp vsp vsn pulse pulseb ss_en ibias vctrl vdd vss

* bias mirrors
Nbias ibias ibias vss vss nmos_rvt l=20n nfin=4 $ 10 uA diode, pin near 0.37 V
Nmirror ptail ibias vss vss nmos_rvt l=20n nfin=4 $ 1:1 with nbias
Nptail ptail ptail vdd vdd pmos_rvt l=20n nfin=4 $ tail reference diode
Nptail1 srcp ptail vdd vdd pmos_rvt l=20n nfin=2 $ half of ptail, 4.2 uA at tt
Nptail2 srcn ptail vdd vdd pmos_rvt l=20n nfin=2 $ half of ptail, 4.2 uA at tt

* degenerated input pair
Npin1 drp vsp srcp vdd pmos_slvt l=20n nfin=8 $ slvt for headroom at 0.35 V input, gm/id 26 at tt
Npin2 drn vsn srcn vdd pmos_slvt l=20n nfin=8 $ same as npin1
Rdeg srcp srcn {200k*rfac}

* output mirrors
Ndiode1 drp drp vss vss nmos_slvt l=40n nfin=4 $ l=40n for matching and rout
Nsink vctrl drp sinkx vss nmos_slvt l=40n nfin=2 $ 1:2 with ndiode1 halves the output current
Ndiode2 drn drn vss vss nmos_slvt l=40n nfin=4 $ same as ndiode1
Nmirror2 pmir drn vss vss nmos_slvt l=40n nfin=2 $ 1:2 with ndiode2
Npdiode pmir pmir vdd vdd pmos_slvt l=40n nfin=2 $ diode of the source mirror
Npsource vctrl pmir sourcex vdd pmos_slvt l=40n nfin=2 $ 1:1 with npdiode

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
Cw_ptail ptail vss {0.15f*wire}
Cw_srcp srcp vss {0.15f*wire}
Cw_srcn srcn vss {0.15f*wire}
Cw_drp drp vss {0.15f*wire}
Cw_drn drn vss {0.15f*wire}
Cw_pmir pmir vss {0.15f*wire}
Cw_sinkx sinkx vss {0.15f*wire}
Cw_sourcex sourcex vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_nandx nandx vss {0.15f*wire}
Cw_gatep gatep vss {0.15f*wire}
Cw_norx norx vss {0.15f*wire}
Cw_gaten gaten vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends
