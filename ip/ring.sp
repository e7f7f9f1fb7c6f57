.subckt ring vctrl band0 band1 band2 ibias n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* starving reference
Nbias ibias ibias vss vss nmos_rvt l=40n nfin=4 $ 20 uA at 0.44 V, inside the bias pin window
Nfix vp ibias vss vss nmos_rvt l=40n nfin=4 $ 1:1 fixed share
Nvi vp vctrl vdeg vss nmos_slvt l=40n nfin=4 $ slvt so vctrl 0.2 V still conducts
Rdeg vdeg vss {15k*rfac} $ sets fine range near 27%
Npd vp vp vdd vdd pmos_slvt l=40n nfin=16 $ low density keeps the header saturated at 0.25 V

* header, band share switched off by band bits
Nhead vtop vp vdd vdd pmos_slvt l=40n nfin=548 $ 1:34 mirror, ring current near 1.2 mA
Nhs0 hs0 band0 vdd vdd pmos_lvt l=20n nfin=36 $ series switch, drop under 15 mV
Nh0 vtop vp hs0 vdd pmos_slvt l=40n nfin=36 $ 1 x 36 fins, 4.5% of current each
Nhs1 hs1 band1 vdd vdd pmos_lvt l=20n nfin=72 $ series switch, drop under 15 mV
Nh1 vtop vp hs1 vdd pmos_slvt l=40n nfin=72 $ 2 x 36 fins, 4.5% of current each
Nhs2 hs2 band2 vdd vdd pmos_lvt l=20n nfin=144 $ series switch, drop under 15 mV
Nh2 vtop vp hs2 vdd pmos_slvt l=40n nfin=144 $ 4 x 36 fins, 4.5% of current each

* stages
Nmp0 n0 n3 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn0 n0 n3 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp1 n1 n4 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn1 n1 n4 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp2 n2 n5 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn2 n2 n5 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp3 n3 n6 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn3 n3 n6 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp4 n4 n7 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn4 n4 n7 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp5 n5 n0 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn5 n5 n0 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp6 n6 n1 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn6 n6 n1 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current
Nmp7 n7 n2 vtop vdd pmos_slvt l=20n nfin=48 $ drive so the header sets the current
Nmn7 n7 n2 vss vss nmos_slvt l=20n nfin=40 $ drive so the header sets the current

* latches
Nlp0 n0 n4 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln0 n0 n4 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp1 n1 n5 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln1 n1 n5 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp2 n2 n6 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln2 n2 n6 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp3 n3 n7 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln3 n3 n7 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp4 n4 n0 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln4 n4 n0 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp5 n5 n1 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln5 n5 n1 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp6 n6 n2 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln6 n6 n2 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state
Nlp7 n7 n3 vtop vdd pmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nln7 n7 n3 vss vss nmos_slvt l=20n nfin=20 $ half of stage, breaks the latched state

* fixed and band capacitors
Cf0 n0 vss {22f*cfac}
Cb00 n0 x00 {5.5f*cfac}
Ns00 x00 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb01 n0 x01 {11f*cfac}
Ns01 x01 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb02 n0 x02 {22f*cfac}
Ns02 x02 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf1 n1 vss {22f*cfac}
Cb10 n1 x10 {5.5f*cfac}
Ns10 x10 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb11 n1 x11 {11f*cfac}
Ns11 x11 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb12 n1 x12 {22f*cfac}
Ns12 x12 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf2 n2 vss {22f*cfac}
Cb20 n2 x20 {5.5f*cfac}
Ns20 x20 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb21 n2 x21 {11f*cfac}
Ns21 x21 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb22 n2 x22 {22f*cfac}
Ns22 x22 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf3 n3 vss {22f*cfac}
Cb30 n3 x30 {5.5f*cfac}
Ns30 x30 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb31 n3 x31 {11f*cfac}
Ns31 x31 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb32 n3 x32 {22f*cfac}
Ns32 x32 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf4 n4 vss {22f*cfac}
Cb40 n4 x40 {5.5f*cfac}
Ns40 x40 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb41 n4 x41 {11f*cfac}
Ns41 x41 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb42 n4 x42 {22f*cfac}
Ns42 x42 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf5 n5 vss {22f*cfac}
Cb50 n5 x50 {5.5f*cfac}
Ns50 x50 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb51 n5 x51 {11f*cfac}
Ns51 x51 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb52 n5 x52 {22f*cfac}
Ns52 x52 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf6 n6 vss {22f*cfac}
Cb60 n6 x60 {5.5f*cfac}
Ns60 x60 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb61 n6 x61 {11f*cfac}
Ns61 x61 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb62 n6 x62 {22f*cfac}
Ns62 x62 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant
Cf7 n7 vss {22f*cfac}
Cb70 n7 x70 {5.5f*cfac}
Ns70 x70 band0 vss vss nmos_lvt l=20n nfin=6 $ 2 ps time constant
Cb71 n7 x71 {11f*cfac}
Ns71 x71 band1 vss vss nmos_lvt l=20n nfin=12 $ 2 ps time constant
Cb72 n7 x72 {22f*cfac}
Ns72 x72 band2 vss vss nmos_lvt l=20n nfin=24 $ 2 ps time constant

* wire loads
Cw_vp vp vss {0.15f*wire}
Cw_vdeg vdeg vss {0.15f*wire}
Cw_vtop vtop vss {0.15f*wire}
Cw_hs0 hs0 vss {0.15f*wire}
Cw_hs1 hs1 vss {0.15f*wire}
Cw_hs2 hs2 vss {0.15f*wire}
Cw_n0 n0 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_n4 n4 vss {0.15f*wire}
Cw_n5 n5 vss {0.15f*wire}
Cw_n6 n6 vss {0.15f*wire}
Cw_n7 n7 vss {0.15f*wire}
Cw_x00 x00 vss {0.15f*wire}
Cw_x01 x01 vss {0.15f*wire}
Cw_x02 x02 vss {0.15f*wire}
Cw_x10 x10 vss {0.15f*wire}
Cw_x11 x11 vss {0.15f*wire}
Cw_x12 x12 vss {0.15f*wire}
Cw_x20 x20 vss {0.15f*wire}
Cw_x21 x21 vss {0.15f*wire}
Cw_x22 x22 vss {0.15f*wire}
Cw_x30 x30 vss {0.15f*wire}
Cw_x31 x31 vss {0.15f*wire}
Cw_x32 x32 vss {0.15f*wire}
Cw_x40 x40 vss {0.15f*wire}
Cw_x41 x41 vss {0.15f*wire}
Cw_x42 x42 vss {0.15f*wire}
Cw_x50 x50 vss {0.15f*wire}
Cw_x51 x51 vss {0.15f*wire}
Cw_x52 x52 vss {0.15f*wire}
Cw_x60 x60 vss {0.15f*wire}
Cw_x61 x61 vss {0.15f*wire}
Cw_x62 x62 vss {0.15f*wire}
Cw_x70 x70 vss {0.15f*wire}
Cw_x71 x71 vss {0.15f*wire}
Cw_x72 x72 vss {0.15f*wire}
.ends
