* frozen copy of ip/div16.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt div16 in fbk8 fbk vdd vss

* input buffer
Ni1n in_b in vss vss nmos_lvt l=20n nfin=2 $ light load on the tap
Ni1p in_b in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the tap
Ni2n clk1 in_b vss vss nmos_lvt l=20n nfin=4 $ sharp clock for the first stage
Ni2p clk1 in_b vdd vdd pmos_lvt l=20n nfin=4 $ sharp clock for the first stage

* stage 1, toggles on rising clk1
Ns11 a1 q1 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns12 x1 clk1 a1 vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns13 x1 q1 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns14 y1 clk1 vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Ns15 y1 x1 b1 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns16 b1 clk1 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns17 q1 y1 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns18 q1 clk1 e1 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns19 e1 y1 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns1bn clk2 q1 vss vss nmos_lvt l=20n nfin=2 $ sharpens the next clock
Ns1bp clk2 q1 vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the next clock

* stage 2, toggles on rising clk2
Ns21 a2 q2 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns22 x2 clk2 a2 vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns23 x2 q2 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns24 y2 clk2 vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Ns25 y2 x2 b2 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns26 b2 clk2 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns27 q2 y2 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns28 q2 clk2 e2 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns29 e2 y2 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns2bn clk3 q2 vss vss nmos_lvt l=20n nfin=2 $ sharpens the next clock
Ns2bp clk3 q2 vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the next clock

* stage 3, toggles on rising clk3
Ns31 a3 q3 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns32 x3 clk3 a3 vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns33 x3 q3 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns34 y3 clk3 vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Ns35 y3 x3 b3 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns36 b3 clk3 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns37 q3 y3 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns38 q3 clk3 e3 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns39 e3 y3 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns3bn clk4 q3 vss vss nmos_lvt l=20n nfin=2 $ sharpens the next clock
Ns3bp clk4 q3 vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the next clock

* stage 4, toggles on rising clk4
Ns41 a4 q4 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns42 x4 clk4 a4 vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns43 x4 q4 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns44 y4 clk4 vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Ns45 y4 x4 b4 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns46 b4 clk4 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns47 q4 y4 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns48 q4 clk4 e4 vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss
Ns49 e4 y4 vss vss nmos_lvt l=20n nfin=2 $ lvt, toggles at 7 GHz at ss

* outputs
No1n fbk8_b q3 vss vss nmos_lvt l=20n nfin=1 $ keeps q3 lightly loaded
No1p fbk8_b q3 vdd vdd pmos_lvt l=20n nfin=1 $ keeps q3 lightly loaded
No2n fbk8 fbk8_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF of logic and pfd input
No2p fbk8 fbk8_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF of logic and pfd input
No3n fbk_b q4 vss vss nmos_lvt l=20n nfin=1 $ keeps q4 lightly loaded
No3p fbk_b q4 vdd vdd pmos_lvt l=20n nfin=1 $ keeps q4 lightly loaded
No4n fbk fbk_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF of logic and pfd input
No4p fbk fbk_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF of logic and pfd input

* wire loads
Cw_in_b in_b vss {0.15f*wire}
Cw_clk1 clk1 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_clk2 clk2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_e2 e2 vss {0.15f*wire}
Cw_clk3 clk3 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_y3 y3 vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_e3 e3 vss {0.15f*wire}
Cw_clk4 clk4 vss {0.15f*wire}
Cw_x4 x4 vss {0.15f*wire}
Cw_y4 y4 vss {0.15f*wire}
Cw_q4 q4 vss {0.15f*wire}
Cw_a4 a4 vss {0.15f*wire}
Cw_b4 b4 vss {0.15f*wire}
Cw_e4 e4 vss {0.15f*wire}
Cw_fbk8_b fbk8_b vss {0.15f*wire}
Cw_fbk8 fbk8 vss {0.15f*wire}
Cw_fbk_b fbk_b vss {0.15f*wire}
Cw_fbk fbk vss {0.15f*wire}
.ends
