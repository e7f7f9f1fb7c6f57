* frozen copy of ip/sspd.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt sspd inp inn samp sampb vsp vsn vdd vss

* shapers
Rsp inp shp {13k*rfac}
Csp shp vss {3f*cfac}
Rsn inn shn {13k*rfac}
Csn shn vss {3f*cfac}

* sampling switches
Nsp shp samp vsp vss nmos_slvt l=20n nfin=2 $ ron well below rs at mid-rail
Npsp shp sampb vsp vdd pmos_slvt l=20n nfin=2 $ matches nsp charge for balanced injection
Nsn shn samp vsn vss nmos_slvt l=20n nfin=2 $ same as nsp
Npsn shn sampb vsn vdd pmos_slvt l=20n nfin=2 $ same as npsp

* hold capacitors
Chp vsp vss {5f*cfac}
Chn vsn vss {5f*cfac}

Cw_shp shp vss {0.15f*wire}
Cw_shn shn vss {0.15f*wire}
Cw_vsp vsp vss {0.15f*wire}
Cw_vsn vsn vss {0.15f*wire}
.ends
