* two-cell netlist for the mismatch rewrite
.subckt sscp vsp vsn pulse pulseb ss_en ibias vctrl vdd vss
Nin1 drp vsp src vss nmos_lvt l=20n nfin=4
Nin2 drn vsn src vss nmos_lvt l=20n
+ nfin=1
Rdeg src vss {1k*rfac}
Nout vctrl drp vdd vdd pmos_rvt l=40n nfin=16 $ output
.ends
.subckt bias ibias_ring ibias_cp ibias_ss vmid vdd vss
Nm1 nbias nbias vss vss nmos_rvt l=40n nfin=2
Rcore nbias vdd 10k
.ends
