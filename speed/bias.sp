* frozen copy of ip/bias.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt bias ibias_ring ibias_cp ibias_ss vmid vdd vss

* constant-gm core
* the core and the output reference run at 40 uA, eight times the density-matched fins of a
* 5 uA core, so that their threshold mismatch moves the outputs by about 11% sigma instead of 28%.
* with 2-fin devices the worst of 100 seeds kept only 8 to 12% of its output currents.
Nm1 nbias nbias vss vss nmos_rvt l=40n nfin=16 $ gm/id 17 at 2.5 uA/fin
Nm2 pbias nbias src vss nmos_rvt l=40n nfin=128 $ k = 8
Rcore src vss {2.025k*rfac} $ 40 uA a branch at tt
Nm3 pbias pbias vdd vdd pmos_lvt l=40n nfin=16 $ lvt for headroom at 0.665 V, vsg 0.35 V
Nm4 nbias pbias vdd vdd pmos_lvt l=40n nfin=16 $ matches m3

* start-up
Nsense sense pbias vdd vdd pmos_lvt l=40n nfin=1 $ 2.5 uA against 0.7 uA in rstart
Rstart sense vss {1meg*rfac} $ the only steady drain of the start-up
Ninject nbias sense vdd vdd pmos_rvt l=40n nfin=1 $ rvt to keep its off-state leakage low

* cascode gate
Ncas_bias pcas nbias vss vss nmos_rvt l=40n nfin=1 $ 2.5 uA
Ncas_diode pcas pcas vdd vdd pmos_lvt l=40n nfin=1 $ leaves 80 mV across the mirror devices at tt

* wide-swing reference for cp and sscp
Nout_sink pout nbias src_copy vss nmos_rvt l=40n nfin=128 $ replica of m2, clear of the m4 supply dependence
Rcopy src_copy vss {2.125k*rfac} $ rcore plus 5% trims the outputs to 10 uA, a fourth of the reference branch
Nout_ref xout pout vdd vdd pmos_lvt l=40n nfin=16 $ same density and vsd as the outputs
Nout_ref_cascode pout pcas xout vdd pmos_lvt l=40n nfin=64 $ same density as the output cascodes

* mirrors for cp and sscp
Ncp xcp pout vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA
Ncp_cascode ibias_cp pcas xcp vdd pmos_lvt l=40n nfin=16 $ 0.6 uA/fin keeps vdsat near 3 kT/q
Nss xss pout vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA
Nss_cascode ibias_ss pcas xss vdd pmos_lvt l=40n nfin=16 $ 0.6 uA/fin keeps vdsat near 3 kT/q

* ring reference
* an slvt copy on the rvt gate voltage sits near its zero-temperature point (-3% over -40 to
* 125 C). a ptat share made the ring 5 to 9% faster hot, since the fine share already rises with
* temperature.
Nflat pring nbias vss vss nmos_slvt l=40n nfin=2 $ 24 uA at tt
Nring_diode xring_diode pring vdd vdd pmos_lvt l=40n nfin=14 $ same density as nring
Nring_diode_cascode pring pcas xring_diode vdd pmos_lvt l=40n nfin=44 $ same density as the output cascodes
Nring xring pring vdd vdd pmos_lvt l=40n nfin=15 $ 26 uA, so the share's bypass settles in the preset
Nring_cascode ibias_ring pcas xring vdd pmos_lvt l=40n nfin=48 $ 0.54 uA/fin keeps vdsat near 3 kT/q

* vmid divider and buffer
Rtop vdd vref {1meg*rfac} $ 0.35 uA, drives only a gate
Rbottom vref vss {1meg*rfac}
Ntail tail nbias vss vss nmos_rvt l=40n nfin=20 $ 50 uA sets the slew into the filter capacitors
Nin_p mirror vref tail vss nmos_slvt l=40n nfin=26 $ slvt keeps the tail out of triode at a 0.35 V input
Nin_n vmid vmid tail vss nmos_slvt l=40n nfin=26 $ matches nin_p
Nload_d mirror mirror vdd vdd pmos_lvt l=40n nfin=13 $ 1.9 uA/fin
Nload vmid mirror vdd vdd pmos_lvt l=40n nfin=13 $ matches nload_d

* decoupling
* the supply-ramp transient stalls on nbias without these
Cnbias nbias vss {0.5p*cfac}
Cpbias pbias vdd {0.5p*cfac}
Cpring pring vdd {0.5p*cfac}
Cpout pout vdd {0.5p*cfac}
Cpcas pcas vdd {0.2p*cfac}

* wire loads
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_src src vss {0.15f*wire}
Cw_src_copy src_copy vss {0.15f*wire}
Cw_sense sense vss {0.15f*wire}
Cw_pring pring vss {0.15f*wire}
Cw_pcas pcas vss {0.15f*wire}
Cw_pout pout vss {0.15f*wire}
Cw_xout xout vss {0.15f*wire}
Cw_xring_diode xring_diode vss {0.15f*wire}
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
