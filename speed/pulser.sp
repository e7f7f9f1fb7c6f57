* frozen copy of ip/pulser.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt pulser ref samp sampb pulse pulseb vdd vss

* reference receiver
Nrx refb ref vss vss nmos_rvt l=20n nfin=2 $ 2-fin receiver, sees 200 ohm source
Nprx refb ref vdd vdd pmos_rvt l=20n nfin=2 $ balanced with nrx
Nbuf reft refb vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npbuf reft refb vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter

* sampling clock
Nsamp samp reft vss vss nmos_rvt l=20n nfin=3 $ drives two tg gates and wire
Npsamp samp reft vdd vdd pmos_rvt l=20n nfin=3 $ balanced with nsamp
Nsampb reft vdd sampb vss nmos_rvt l=20n nfin=3 $ always-on tg matches the samp inverter delay
Npsampb reft vss sampb vdd pmos_rvt l=20n nfin=3 $ always-on tg, pair of nsampb

* one-shot, falling stage
Npre1 timing1 reft vdd vdd pmos_rvt l=20n nfin=2 $ precharge within the low half of ref
Ndis1 drain1 reft vss vss nmos_rvt l=20n nfin=8 $ ron small against rp1
Rp1 timing1 drain1 {18k*rfac}
Cp1 timing1 vss {11.5f*cfac}
Ndone1 done1 timing1 vss vss nmos_rvt l=20n nfin=2 $ same inverter as the rising stage
Npdone1 done1 timing1 vdd vdd pmos_rvt l=20n nfin=2 $ same inverter as the rising stage
Nwait1 wait1 done1 vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npwait1 wait1 done1 vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter

* one-shot, rising stage
* a falling and a rising ramp sensed by equal inverters cancel the first-order threshold
* error, so the width stays a fixed multiple of rp cp over corners
Nrst2 timing2 wait1 vss vss nmos_rvt l=20n nfin=2 $ holds timing2 low until stage one ends
Npchg2 drain2 wait1 vdd vdd pmos_rvt l=20n nfin=8 $ ron small against rp2
Rp2 drain2 timing2 {18k*rfac}
Cp2 timing2 vss {11.5f*cfac}
Ndone2 active timing2 vss vss nmos_rvt l=20n nfin=2 $ same inverter as the falling stage
Npdone2 active timing2 vdd vdd pmos_rvt l=20n nfin=2 $ same inverter as the falling stage

* pulse gate
Nst1 startb reft vss vss nmos_rvt l=20n nfin=2 $ start delay matches the stop path
Npst1 startb reft vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter
Nst2 start startb vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Npst2 start startb vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter
Nnand1 pulseb start nandx vss nmos_rvt l=20n nfin=4 $ series pull-down of the nand
Nnand2 nandx active vss vss nmos_rvt l=20n nfin=4 $ series pull-down of the nand
Npnand1 pulseb start vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Npnand2 pulseb active vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Npulse pulse pulseb vss vss nmos_rvt l=20n nfin=2 $ unit inverter
Nppulse pulse pulseb vdd vdd pmos_rvt l=20n nfin=2 $ unit inverter

Cw_refb refb vss {0.15f*wire}
Cw_reft reft vss {0.15f*wire}
Cw_samp samp vss {0.15f*wire}
Cw_sampb sampb vss {0.15f*wire}
Cw_timing1 timing1 vss {0.15f*wire}
Cw_drain1 drain1 vss {0.15f*wire}
Cw_done1 done1 vss {0.15f*wire}
Cw_wait1 wait1 vss {0.15f*wire}
Cw_timing2 timing2 vss {0.15f*wire}
Cw_drain2 drain2 vss {0.15f*wire}
Cw_active active vss {0.15f*wire}
Cw_startb startb vss {0.15f*wire}
Cw_start start vss {0.15f*wire}
Cw_nandx nandx vss {0.15f*wire}
Cw_pulseb pulseb vss {0.15f*wire}
Cw_pulse pulse vss {0.15f*wire}
.ends
