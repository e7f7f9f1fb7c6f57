.subckt ring vctrl band0 band1 band2 ibias n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* starving reference
Nbias ibias ibias vss vss nmos_rvt l=40n nfin=4 $ 20 uA at 0.44 V, inside the bias pin window
Nfix vp ibias vss vss nmos_rvt l=40n nfin=4 $ 1:1 fixed share
Nvi vp vctrl vdeg vss nmos_slvt l=40n nfin=4 $ slvt so vctrl 0.2 V still conducts
Rdeg vdeg vss {10k*rfac} $ fine range 24% or more in band 0 at ss
Npd vp vp vdd vdd pmos_slvt l=40n nfin=16 $ low density keeps the header saturated

* header
* a band bit switches off one header segment as well as adding its capacitor, so the steps stay near geometric
Nhead vtop vp vdd vdd pmos_slvt l=40n nfin=548 $ 1:34 mirror of the reference
Nhs0 hs0 band0 vdd vdd pmos_lvt l=20n nfin=12 $ series switch, under 20 mV drop
Nh0 vtop vp hs0 vdd pmos_slvt l=40n nfin=12 $ 1 x 12 fins, 2% of current a code
Nhs1 hs1 band1 vdd vdd pmos_lvt l=20n nfin=24 $ series switch, under 20 mV drop
Nh1 vtop vp hs1 vdd pmos_slvt l=40n nfin=24 $ 2 x 12 fins, 2% of current a code
Nhs2 hs2 band2 vdd vdd pmos_lvt l=20n nfin=48 $ series switch, under 20 mV drop
Nh2 vtop vp hs2 vdd pmos_slvt l=40n nfin=48 $ 4 x 12 fins, 2% of current a code

* stages
Nmp0 n0 n3 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn0 n0 n3 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp1 n1 n4 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn1 n1 n4 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp2 n2 n5 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn2 n2 n5 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp3 n3 n6 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn3 n3 n6 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp4 n4 n7 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn4 n4 n7 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp5 n5 n0 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn5 n5 n0 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp6 n6 n1 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn6 n6 n1 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation
Nmp7 n7 n2 vtop vdd pmos_slvt l=20n nfin=80 $ strong, so vtop stays low and the header in saturation
Nmn7 n7 n2 vss vss nmos_slvt l=20n nfin=64 $ strong, so vtop stays low and the header in saturation

* latches
Nlp0 n0 n4 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln0 n0 n4 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp1 n1 n5 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln1 n1 n5 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp2 n2 n6 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln2 n2 n6 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp3 n3 n7 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln3 n3 n7 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp4 n4 n0 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln4 n4 n0 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp5 n5 n1 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln5 n5 n1 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp6 n6 n2 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln6 n6 n2 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state
Nlp7 n7 n3 vtop vdd pmos_slvt l=20n nfin=40 $ half of stage, breaks the latched state
Nln7 n7 n3 vss vss nmos_slvt l=20n nfin=32 $ half of stage, breaks the latched state

* fixed and band capacitors
Cf0 n0 vss {24f*cfac}
Cb00 n0 x00 {7.5f*cfac}
Ns00 x00 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb01 n0 x01 {15f*cfac}
Ns01 x01 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb02 n0 x02 {30f*cfac}
Ns02 x02 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf1 n1 vss {24f*cfac}
Cb10 n1 x10 {7.5f*cfac}
Ns10 x10 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb11 n1 x11 {15f*cfac}
Ns11 x11 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb12 n1 x12 {30f*cfac}
Ns12 x12 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf2 n2 vss {24f*cfac}
Cb20 n2 x20 {7.5f*cfac}
Ns20 x20 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb21 n2 x21 {15f*cfac}
Ns21 x21 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb22 n2 x22 {30f*cfac}
Ns22 x22 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf3 n3 vss {24f*cfac}
Cb30 n3 x30 {7.5f*cfac}
Ns30 x30 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb31 n3 x31 {15f*cfac}
Ns31 x31 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb32 n3 x32 {30f*cfac}
Ns32 x32 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf4 n4 vss {24f*cfac}
Cb40 n4 x40 {7.5f*cfac}
Ns40 x40 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb41 n4 x41 {15f*cfac}
Ns41 x41 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb42 n4 x42 {30f*cfac}
Ns42 x42 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf5 n5 vss {24f*cfac}
Cb50 n5 x50 {7.5f*cfac}
Ns50 x50 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb51 n5 x51 {15f*cfac}
Ns51 x51 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb52 n5 x52 {30f*cfac}
Ns52 x52 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf6 n6 vss {24f*cfac}
Cb60 n6 x60 {7.5f*cfac}
Ns60 x60 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb61 n6 x61 {15f*cfac}
Ns61 x61 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb62 n6 x62 {30f*cfac}
Ns62 x62 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cf7 n7 vss {24f*cfac}
Cb70 n7 x70 {7.5f*cfac}
Ns70 x70 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb71 n7 x71 {15f*cfac}
Ns71 x71 band1 vss vss nmos_lvt l=20n nfin=12 $ 880 Ohm on, 7 ps with 7.5 fF at tt
Cb72 n7 x72 {30f*cfac}
Ns72 x72 band2 vss vss nmos_lvt l=20n nfin=24 $ 880 Ohm on, 7 ps with 7.5 fF at tt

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
