.subckt bias ibias_ring ibias_cp ibias_ss vmid vdd vss

* constant-gm core
Nm1 nbias nbias vss vss nmos_rvt l=40n nfin=2 $ 2.5 uA/fin, gm/id 17
Nm2 pbias nbias src vss nmos_rvt l=40n nfin=16 $ k = 8 against m1
Rcore src vss {15k*rfac}
Nm3 pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2.5 uA/fin, vsg 0.35 V
Nm4 nbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ matches m3

* start-up
Nsense sense pbias vdd vdd pmos_lvt l=40n nfin=1 $ copy of the core, outruns rstart
Rstart sense vss {1meg*rfac}
Ninject nbias sense vdd vdd pmos_rvt l=40n nfin=1 $ rvt to keep its off-state leakage low

* cascode gate
Ncas_bias pcas nbias vss vss nmos_rvt l=40n nfin=2 $ 5 uA
Ncas_diode pcas pcas vdd vdd pmos_lvt l=40n nfin=1 $ 5 uA/fin puts pcas 0.1 V below the cascode gates' need

* mirrors for cp and sscp
Ncp xcp pbias vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA
Ncp_cascode ibias_cp pcas xcp vdd pmos_lvt l=40n nfin=16 $ 0.6 uA/fin keeps vdsat near 0.1 V
Nss xss pbias vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA
Nss_cascode ibias_ss pcas xss vdd pmos_lvt l=40n nfin=16 $ 0.6 uA/fin keeps vdsat near 0.1 V

* ring reference, ptat plus flavour-offset share
Nptat pring nbias vss vss nmos_rvt l=40n nfin=5 $ ptat share, 12.5 uA
Nflat pring nbias vss vss nmos_lvt l=40n nfin=2 $ lvt at the rvt gate voltage falls with temperature
Nring_diode pring pring vdd vdd pmos_lvt l=40n nfin=12
Nring xring pring vdd vdd pmos_lvt l=40n nfin=10
Nring_cascode ibias_ring pcas xring vdd pmos_lvt l=40n nfin=32 $ 0.6 uA/fin keeps vdsat near 0.1 V

* vmid divider and buffer
Rtop vdd vref {1meg*rfac}
Rbottom vref vss {1meg*rfac}
Ntail tail nbias vss vss nmos_rvt l=40n nfin=12 $ 30 uA, slews 17 pF at 1.8 V/us
Nin_p mirror vref tail vss nmos_slvt l=40n nfin=16 $ slvt keeps the tail out of triode
Nin_n vmid vmid tail vss nmos_slvt l=40n nfin=16
Nload_d mirror mirror vdd vdd pmos_lvt l=40n nfin=8
Nload vmid mirror vdd vdd pmos_lvt l=40n nfin=8

* decoupling
* the bias gates carry real capacitance so supply and ring kicks reach the mirrors filtered
Cnbias nbias vss {0.5p*cfac}
Cpbias pbias vdd {0.5p*cfac}
Cpring pring vdd {0.5p*cfac}
Cpcas pcas vdd {0.2p*cfac}

* wire loads
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_src src vss {0.15f*wire}
Cw_sense sense vss {0.15f*wire}
Cw_pring pring vss {0.15f*wire}
Cw_pcas pcas vss {0.15f*wire}
Cw_xcp xcp vss {0.15f*wire}
Cw_xss xss vss {0.15f*wire}
Cw_xring xring vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_vmid vmid vss {0.15f*wire}
Cw_ibias_ring ibias_ring vss {0.15f*wire}
Cw_ibias_cp ibias_cp vss {0.15f*wire}
Cw_ibias_ss ibias_ss vss {0.15f*wire}
.ends
