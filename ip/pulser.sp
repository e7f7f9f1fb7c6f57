.subckt pulser ref samp sampb pulse pulseb vdd vss

* reference receiver
Nrx refb ref vss vss nmos_rvt l=20n nfin=2 $ 2-fin receiver, sees 200 ohm source
Nprx refb ref vdd vdd pmos_rvt l=20n nfin=2 $ balanced with nrx
Nbf reft refb vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npbf reft refb vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter

* sampling clock
Nsa samp reft vss vss nmos_rvt l=20n nfin=3 $ drives two tg gates and wire
Npsa samp reft vdd vdd pmos_rvt l=20n nfin=3 $ balanced with nsa
Nsb reft vdd sampb vss nmos_rvt l=20n nfin=3 $ always-on tg matches the samp inverter delay
Npsb reft vss sampb vdd pmos_rvt l=20n nfin=3 $ always-on tg, pair of nsb

* one-shot timing node
Nppre timing reft vdd vdd pmos_rvt l=20n nfin=2 $ precharge within the low half of ref
Ndis discharge reft vss vss nmos_rvt l=20n nfin=4 $ ron small against rp
Rp timing discharge {40k*rfac}
Cp timing vss {11.5f*cfac}

* pulse logic
Nst startb reft vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npst startb reft vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter
Ndn done timing vss vss nmos_rvt l=20n nfin=2 $ threshold near vdd/2
Npdn done timing vdd vdd pmos_rvt l=20n nfin=2 $ threshold near vdd/2
Npn1 norx startb vdd vdd pmos_rvt l=20n nfin=4 $ series pair of the nor
Npn2 pulseraw done norx vdd pmos_rvt l=20n nfin=4 $ series pair of the nor
Nn1 pulseraw startb vss vss nmos_rvt l=20n nfin=2 $ nor pull-down
Nn2 pulseraw done vss vss nmos_rvt l=20n nfin=2 $ nor pull-down
Npb pulseb pulseraw vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Nppb pulseb pulseraw vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter
Nno pulse pulseb vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Nppo pulse pulseb vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter

Cw_refb refb vss {0.15f*wire}
Cw_reft reft vss {0.15f*wire}
Cw_samp samp vss {0.15f*wire}
Cw_sampb sampb vss {0.15f*wire}
Cw_timing timing vss {0.15f*wire}
Cw_discharge discharge vss {0.15f*wire}
Cw_startb startb vss {0.15f*wire}
Cw_done done vss {0.15f*wire}
Cw_norx norx vss {0.15f*wire}
Cw_pulseraw pulseraw vss {0.15f*wire}
Cw_pulseb pulseb vss {0.15f*wire}
Cw_pulse pulse vss {0.15f*wire}
.ends
