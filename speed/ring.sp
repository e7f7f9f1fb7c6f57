* frozen copy of ip/ring.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt ring vctrl band0 band1 band2 ibias preset n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* starving
xstarve vctrl band0 band1 band2 ibias preset vbot vdd vss ring_starve

* stages
Nmp0 n0 n3 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn0 n0 n3 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp1 n1 n4 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn1 n1 n4 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp2 n2 n5 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn2 n2 n5 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp3 n3 n6 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn3 n3 n6 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp4 n4 n7 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn4 n4 n7 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp5 n5 n0 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn5 n5 n0 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp6 n6 n1 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn6 n6 n1 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold
Nmp7 n7 n2 vdd vdd pmos_slvt l=20n nfin=128 $ strong unstarved pull-up keeps the rising edge a small part of the period, so the fine range holds at ss
Nmn7 n7 n2 vbot vss nmos_slvt l=20n nfin=48 $ sets the ring voltage, so vbot stays between footer headroom and the 0.49 V threshold

* latches
Nlp0 n0 n4 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln0 n0 n4 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp1 n1 n5 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln1 n1 n5 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp2 n2 n6 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln2 n2 n6 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp3 n3 n7 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln3 n3 n7 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp4 n4 n0 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln4 n4 n0 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp5 n5 n1 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln5 n5 n1 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp6 n6 n2 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln6 n6 n2 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state
Nlp7 n7 n3 vdd vdd pmos_slvt l=20n nfin=64 $ half of stage, breaks the latched state
Nln7 n7 n3 vbot vss nmos_slvt l=20n nfin=24 $ half of stage, breaks the latched state

* fixed and band capacitors
Cf0 n0 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb00 n0 x00 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns00 x00 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb01 n0 x01 {11.1f*cfac} $ code 2
Ns01 x01 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb02 n0 x02 {22.3f*cfac} $ code 4
Ns02 x02 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf1 n1 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb10 n1 x10 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns10 x10 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb11 n1 x11 {11.1f*cfac} $ code 2
Ns11 x11 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb12 n1 x12 {22.3f*cfac} $ code 4
Ns12 x12 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf2 n2 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb20 n2 x20 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns20 x20 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb21 n2 x21 {11.1f*cfac} $ code 2
Ns21 x21 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb22 n2 x22 {22.3f*cfac} $ code 4
Ns22 x22 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf3 n3 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb30 n3 x30 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns30 x30 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb31 n3 x31 {11.1f*cfac} $ code 2
Ns31 x31 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb32 n3 x32 {22.3f*cfac} $ code 4
Ns32 x32 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf4 n4 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb40 n4 x40 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns40 x40 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb41 n4 x41 {11.1f*cfac} $ code 2
Ns41 x41 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb42 n4 x42 {22.3f*cfac} $ code 4
Ns42 x42 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf5 n5 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb50 n5 x50 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns50 x50 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb51 n5 x51 {11.1f*cfac} $ code 2
Ns51 x51 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb52 n5 x52 {22.3f*cfac} $ code 4
Ns52 x52 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf6 n6 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb60 n6 x60 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns60 x60 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb61 n6 x61 {11.1f*cfac} $ code 2
Ns61 x61 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb62 n6 x62 {22.3f*cfac} $ code 4
Ns62 x62 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt
Cf7 n7 vss {22.3f*cfac} $ with light node loads the ring runs starved, so its frequency follows the footer current
Cb70 n7 x70 {5.6f*cfac} $ code 1, about 12% a code with its current segment
Ns70 x70 band0 vss vss nmos_lvt l=20n nfin=6 $ 880 Ohm on, 4.9 ps with 5.6 fF at tt
Cb71 n7 x71 {11.1f*cfac} $ code 2
Ns71 x71 band1 vss vss nmos_lvt l=20n nfin=12 $ 440 Ohm on, 4.9 ps with 11.1 fF at tt
Cb72 n7 x72 {22.3f*cfac} $ code 4
Ns72 x72 band2 vss vss nmos_lvt l=20n nfin=24 $ 220 Ohm on, 4.9 ps with 22.3 fF at tt

* wire loads
Cw_vbot vbot vss {0.15f*wire}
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

.subckt ring_starve vctrl band0 band1 band2 ibias preset vbot vdd vss

* reference and its filter
Nbias ibias ibias vss vss nmos_rvt l=40n nfin=6 $ 26 uA at tt, 4.3 uA/fin
Rfilter ibias vbf {5meg*rfac} $ leakage of the share's gates and the bypass drops under 0.3% of the share at ss and 125 C
Cfilter vbf vss {6p*cfac} $ 5.3 kHz corner, small enough to charge through the bypass within the preset
Nbypass ibias preset vbf vss nmos_slvt l=20n nfin=16 $ shorts rfilter in the preset, so the share settles before the band search

* main share
Nfix vbot vbf vss vss nmos_rvt l=40n nfin=140 $ 140:6 copy of the reference
Nctl vbot vctrl vdeg vss nmos_slvt l=40n nfin=42 $ 3 fins of control to 10 of fixed share, 27% fine range at ss
Rdeg vdeg vss {227*rfac} $ scaled with the fins, so rfac moves the gain by under 10%

* band segments
* each code unit removes about 4.5% of the band 0 current beside its capacitor. every segment
* keeps fine and fixed shares at 3:10, so each band's fine range is the same share of its centre.
Ninvp0 bandb0 band0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Ninvn0 bandb0 band0 vss vss nmos_lvt l=20n nfin=1 $ static
Nsw0 vbot bandb0 seg0 vss nmos_slvt l=20n nfin=16 $ series switch, under 20 mV drop
Nfix0 seg0 vbf vss vss nmos_rvt l=40n nfin=9 $ 4.3% of the band 0 fixed share
Nctl0 seg0 vctrl vdeg0 vss nmos_slvt l=40n nfin=3 $ 3:10 with its fixed share, as in every segment
Rdeg0 vdeg0 vss {3.17k*rfac} $ rdeg scaled by the fin ratio
Ninvp1 bandb1 band1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Ninvn1 bandb1 band1 vss vss nmos_lvt l=20n nfin=1 $ static
Nsw1 vbot bandb1 seg1 vss nmos_slvt l=20n nfin=32 $ series switch, under 20 mV drop
Nfix1 seg1 vbf vss vss nmos_rvt l=40n nfin=20 $ 9.6% of the band 0 fixed share
Nctl1 seg1 vctrl vdeg1 vss nmos_slvt l=40n nfin=6 $ 3:10 with its fixed share
Rdeg1 vdeg1 vss {1.59k*rfac} $ rdeg scaled by the fin ratio
Ninvp2 bandb2 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static
Ninvn2 bandb2 band2 vss vss nmos_lvt l=20n nfin=1 $ static
Nsw2 vbot bandb2 seg2 vss nmos_slvt l=20n nfin=64 $ series switch, under 20 mV drop
Nfix2 seg2 vbf vss vss nmos_rvt l=40n nfin=40 $ 19% of the band 0 fixed share
Nctl2 seg2 vctrl vdeg2 vss nmos_slvt l=40n nfin=12 $ 3:10 with its fixed share
Rdeg2 vdeg2 vss {793*rfac} $ rdeg scaled by the fin ratio

* wire loads
Cw_vbf vbf vss {0.15f*wire}
Cw_vdeg vdeg vss {0.15f*wire}
Cw_bandb0 bandb0 vss {0.15f*wire}
Cw_bandb1 bandb1 vss {0.15f*wire}
Cw_bandb2 bandb2 vss {0.15f*wire}
Cw_seg0 seg0 vss {0.15f*wire}
Cw_seg1 seg1 vss {0.15f*wire}
Cw_seg2 seg2 vss {0.15f*wire}
Cw_vdeg0 vdeg0 vss {0.15f*wire}
Cw_vdeg1 vdeg1 vss {0.15f*wire}
Cw_vdeg2 vdeg2 vss {0.15f*wire}
.ends
