* frozen copy of ip/pfd.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt pfd ref fbk dz_en wide_clr up dn wide vdd vss

* ref flip-flop, armed while ref is low
Nua1 arm_up ref ua1 vss nmos_rvt l=20n nfin=2 $ min logic
Nua2 ua1 arm_up_b vss vss nmos_rvt l=20n nfin=2 $ min logic
Nua3 arm_up rst vss vss nmos_rvt l=20n nfin=2 $ min logic
Nua4 ua2 rst vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nua5 arm_up ref ua2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nua6 arm_up arm_up_b ua2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nua7 arm_up_b arm_up vss vss nmos_rvt l=20n nfin=1 $ keeper, min
Nua8 arm_up_b arm_up vdd vdd pmos_rvt l=20n nfin=1 $ keeper, min
Nuq1 up_raw_b ref uq1 vss nmos_rvt l=20n nfin=2 $ min logic
Nuq2 uq1 arm_up vss vss nmos_rvt l=20n nfin=2 $ min logic
Nuq3 up_raw_b up_raw vss vss nmos_rvt l=20n nfin=2 $ min logic
Nuq4 uq2 up_raw vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nuq5 up_raw_b ref uq2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nuq6 up_raw_b arm_up uq2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nuo1 uo1 rst vdd vdd pmos_rvt l=20n nfin=2 $ series pair of nor2
Nuo2 up_raw up_raw_b uo1 vdd pmos_rvt l=20n nfin=2 $ series pair of nor2
Nuo3 up_raw rst vss vss nmos_rvt l=20n nfin=2 $ min logic
Nuo4 up_raw up_raw_b vss vss nmos_rvt l=20n nfin=2 $ min logic

* fbk flip-flop, same cell
Nda1 arm_dn fbk da1 vss nmos_rvt l=20n nfin=2 $ min logic
Nda2 da1 arm_dn_b vss vss nmos_rvt l=20n nfin=2 $ min logic
Nda3 arm_dn rst vss vss nmos_rvt l=20n nfin=2 $ min logic
Nda4 da2 rst vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nda5 arm_dn fbk da2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nda6 arm_dn arm_dn_b da2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nda7 arm_dn_b arm_dn vss vss nmos_rvt l=20n nfin=1 $ keeper, min
Nda8 arm_dn_b arm_dn vdd vdd pmos_rvt l=20n nfin=1 $ keeper, min
Ndq1 dn_raw_b fbk dq1 vss nmos_rvt l=20n nfin=2 $ min logic
Ndq2 dq1 arm_dn vss vss nmos_rvt l=20n nfin=2 $ min logic
Ndq3 dn_raw_b dn_raw vss vss nmos_rvt l=20n nfin=2 $ min logic
Ndq4 dq2 dn_raw vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Ndq5 dn_raw_b fbk dq2 vdd pmos_rvt l=20n nfin=2 $ min logic
Ndq6 dn_raw_b arm_dn dq2 vdd pmos_rvt l=20n nfin=2 $ min logic
Ndo1 do1 rst vdd vdd pmos_rvt l=20n nfin=2 $ series pair of nor2
Ndo2 dn_raw dn_raw_b do1 vdd pmos_rvt l=20n nfin=2 $ series pair of nor2
Ndo3 dn_raw rst vss vss nmos_rvt l=20n nfin=2 $ min logic
Ndo4 dn_raw dn_raw_b vss vss nmos_rvt l=20n nfin=2 $ min logic

* reset, and2 plus two inverters of delay
Nr1 rst0 up_raw r1 vss nmos_rvt l=20n nfin=2 $ min logic
Nr2 r1 dn_raw vss vss nmos_rvt l=20n nfin=2 $ min logic
Nr3 rst0 up_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nr4 rst0 dn_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nr5 rst1 rst0 vss vss nmos_rvt l=20n nfin=1 $ reset delay
Nr6 rst1 rst0 vdd vdd pmos_rvt l=20n nfin=1 $ reset delay
Nr7 rst2 rst1 vss vss nmos_rvt l=20n nfin=1 $ reset delay
Nr8 rst2 rst1 vdd vdd pmos_rvt l=20n nfin=1 $ reset delay
Nr9 rst rst2 vss vss nmos_rvt l=20n nfin=2 $ drives four flip-flop inputs
Nr10 rst rst2 vdd vdd pmos_rvt l=20n nfin=2 $ drives four flip-flop inputs

* difference pulse, up_raw xor dn_raw
Nx1 up_b up_raw vss vss nmos_rvt l=20n nfin=1 $ min logic
Nx2 up_b up_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nx3 dn_b dn_raw vss vss nmos_rvt l=20n nfin=1 $ min logic
Nx4 dn_b dn_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nx5 diff up_raw x1 vss nmos_rvt l=20n nfin=2 $ min logic
Nx6 x1 dn_raw vss vss nmos_rvt l=20n nfin=2 $ min logic
Nx7 diff up_b x2 vss nmos_rvt l=20n nfin=2 $ min logic
Nx8 x2 dn_b vss vss nmos_rvt l=20n nfin=2 $ min logic
Nx9 x3 up_raw vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nx10 x3 dn_raw vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nx11 diff up_b x3 vdd pmos_rvt l=20n nfin=2 $ min logic
Nx12 diff dn_b x3 vdd pmos_rvt l=20n nfin=2 $ min logic

* dead zone delay
Nz1 z1 diff vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz2 z1 diff vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz3 z2 z1 vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz4 z2 z1 vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz5 z3 z2 vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz6 z3 z2 vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz7 z4 z3 vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz8 z4 z3 vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz9 z5 z4 vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz10 z5 z4 vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz11 z6 z5 vss vss nmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz12 z6 z5 vdd vdd pmos_rvt l=150n nfin=1 $ long channel, 41 ps a stage at tt
Nz13 z7 z6 vss vss nmos_rvt l=20n nfin=1 $ trims the chain to 300 ps at tt
Nz14 z7 z6 vdd vdd pmos_rvt l=20n nfin=1 $ trims the chain to 300 ps at tt
Nz15 diff_late z7 vss vss nmos_rvt l=20n nfin=1 $ squares the slow edge
Nz16 diff_late z7 vdd vdd pmos_rvt l=20n nfin=1 $ squares the slow edge

* excess of the difference pulse over the dead zone
Ng1 excess_b diff g1 vss nmos_rvt l=20n nfin=2 $ min logic
Ng2 g1 diff_late vss vss nmos_rvt l=20n nfin=2 $ min logic
Ng3 excess_b diff vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ng4 excess_b diff_late vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ng5 excess excess_b vss vss nmos_rvt l=20n nfin=1 $ min logic
Ng6 excess excess_b vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ng7 pass dz_en g2 vss nmos_rvt l=20n nfin=2 $ min logic
Ng8 g2 excess_b vss vss nmos_rvt l=20n nfin=2 $ min logic
Ng9 pass dz_en vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Ng10 pass excess_b vdd vdd pmos_rvt l=20n nfin=1 $ min logic

* gated outputs
Nou1 up_n up_raw o1 vss nmos_rvt l=20n nfin=2 $ min logic
Nou2 o1 pass vss vss nmos_rvt l=20n nfin=2 $ min logic
Nou3 up_n up_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nou4 up_n pass vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nou5 up up_n vss vss nmos_rvt l=20n nfin=2 $ drives cp gate logic
Nou6 up up_n vdd vdd pmos_rvt l=20n nfin=2 $ drives cp gate logic
Nod1 dn_n dn_raw o2 vss nmos_rvt l=20n nfin=2 $ min logic
Nod2 o2 pass vss vss nmos_rvt l=20n nfin=2 $ min logic
Nod3 dn_n dn_raw vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nod4 dn_n pass vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nod5 dn dn_n vss vss nmos_rvt l=20n nfin=2 $ drives cp gate logic
Nod6 dn dn_n vdd vdd pmos_rvt l=20n nfin=2 $ drives cp gate logic

* clear pulse on either edge of wide_clr
Nc1 c1 wide_clr vss vss nmos_rvt l=20n nfin=1 $ min logic
Nc2 c1 wide_clr vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nc3 c2 c1 vss vss nmos_rvt l=20n nfin=1 $ min logic
Nc4 c2 c1 vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nc5 c3 c2 vss vss nmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc6 c3 c2 vdd vdd pmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc7 c4 c3 vss vss nmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc8 c4 c3 vdd vdd pmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc9 c5 c4 vss vss nmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc10 c5 c4 vdd vdd pmos_rvt l=100n nfin=1 $ long channel, sets clear width
Nc11 c6 c5 vss vss nmos_rvt l=20n nfin=1 $ min logic
Nc12 c6 c5 vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nc13 clear_b c1 c7 vss nmos_rvt l=20n nfin=2 $ min logic
Nc14 c7 c6 vss vss nmos_rvt l=20n nfin=2 $ min logic
Nc15 clear_b c2 c8 vss nmos_rvt l=20n nfin=2 $ min logic
Nc16 c8 c5 vss vss nmos_rvt l=20n nfin=2 $ min logic
Nc17 c9 c1 vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nc18 c9 c6 vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nc19 clear_b c2 c9 vdd pmos_rvt l=20n nfin=2 $ min logic
Nc20 clear_b c5 c9 vdd pmos_rvt l=20n nfin=2 $ min logic

* wide flag, set dominant
Nw1 wide_b clear_b w1 vss nmos_rvt l=20n nfin=2 $ min logic
Nw2 w1 wide_q vss vss nmos_rvt l=20n nfin=2 $ min logic
Nw3 wide_b excess vss vss nmos_rvt l=20n nfin=2 $ min logic
Nw4 w2 excess vdd vdd pmos_rvt l=20n nfin=2 $ min logic
Nw5 wide_b clear_b w2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nw6 wide_b wide_q w2 vdd pmos_rvt l=20n nfin=2 $ min logic
Nw7 wide_q wide_b vss vss nmos_rvt l=20n nfin=1 $ min logic
Nw8 wide_q wide_b vdd vdd pmos_rvt l=20n nfin=1 $ min logic
Nw9 wide wide_b vss vss nmos_rvt l=20n nfin=2 $ drives the logic input
Nw10 wide wide_b vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input

* wire loads
Cw_arm_up arm_up vss {0.15f*wire}
Cw_arm_up_b arm_up_b vss {0.15f*wire}
Cw_up_raw_b up_raw_b vss {0.15f*wire}
Cw_up_raw up_raw vss {0.15f*wire}
Cw_arm_dn arm_dn vss {0.15f*wire}
Cw_arm_dn_b arm_dn_b vss {0.15f*wire}
Cw_dn_raw_b dn_raw_b vss {0.15f*wire}
Cw_dn_raw dn_raw vss {0.15f*wire}
Cw_ua1 ua1 vss {0.15f*wire}
Cw_ua2 ua2 vss {0.15f*wire}
Cw_uq1 uq1 vss {0.15f*wire}
Cw_uq2 uq2 vss {0.15f*wire}
Cw_uo1 uo1 vss {0.15f*wire}
Cw_da1 da1 vss {0.15f*wire}
Cw_da2 da2 vss {0.15f*wire}
Cw_dq1 dq1 vss {0.15f*wire}
Cw_dq2 dq2 vss {0.15f*wire}
Cw_do1 do1 vss {0.15f*wire}
Cw_rst0 rst0 vss {0.15f*wire}
Cw_r1 r1 vss {0.15f*wire}
Cw_rst1 rst1 vss {0.15f*wire}
Cw_rst2 rst2 vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_up_b up_b vss {0.15f*wire}
Cw_dn_b dn_b vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_diff diff vss {0.15f*wire}
Cw_z1 z1 vss {0.15f*wire}
Cw_z2 z2 vss {0.15f*wire}
Cw_z3 z3 vss {0.15f*wire}
Cw_z4 z4 vss {0.15f*wire}
Cw_z5 z5 vss {0.15f*wire}
Cw_z6 z6 vss {0.15f*wire}
Cw_z7 z7 vss {0.15f*wire}
Cw_diff_late diff_late vss {0.15f*wire}
Cw_excess_b excess_b vss {0.15f*wire}
Cw_excess excess vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_pass pass vss {0.15f*wire}
Cw_up_n up_n vss {0.15f*wire}
Cw_o1 o1 vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_dn_n dn_n vss {0.15f*wire}
Cw_o2 o2 vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_c4 c4 vss {0.15f*wire}
Cw_c5 c5 vss {0.15f*wire}
Cw_c6 c6 vss {0.15f*wire}
Cw_c7 c7 vss {0.15f*wire}
Cw_c8 c8 vss {0.15f*wire}
Cw_c9 c9 vss {0.15f*wire}
Cw_clear_b clear_b vss {0.15f*wire}
Cw_w1 w1 vss {0.15f*wire}
Cw_w2 w2 vss {0.15f*wire}
Cw_wide_b wide_b vss {0.15f*wire}
Cw_wide_q wide_q vss {0.15f*wire}
Cw_wide wide vss {0.15f*wire}
.ends
