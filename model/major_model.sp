.subckt major_model ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* vmid divider
rtop vdd vmid 100k
rbottom vmid vss 100k

* oscillator, tuned per band as fitted on the ring bench
Nring vctrl band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring_fit
.model ring_fit major_ring vmid={ring_vmid} vlow={ring_vlow} vhigh={ring_vhigh} sharp={ring_sharp}
+ c0_0={c0_0} c1_0={c1_0} c2_0={c2_0} c3_0={c3_0}
+ c0_1={c0_1} c1_1={c1_1} c2_1={c2_1} c3_1={c3_1}
+ c0_2={c0_2} c1_2={c1_2} c2_2={c2_2} c3_2={c3_2}
+ c0_3={c0_3} c1_3={c1_3} c2_3={c2_3} c3_3={c3_3}
+ c0_4={c0_4} c1_4={c1_4} c2_4={c2_4} c3_4={c3_4}
+ c0_5={c0_5} c1_5={c1_5} c2_5={c2_5} c3_5={c3_5}
+ c0_6={c0_6} c1_6={c1_6} c2_6={c2_6} c3_6={c3_6}
+ c0_7={c0_7} c1_7={c1_7} c2_7={c2_7} c3_7={c3_7}
+ fgrid={fgrid}
+ phase0={ring_phase}

* phase lines
bph0 ph0 vss v={vdd/2*(1+tanh(20*(v(n0)/vdd-0.5)))}
bph1 ph1 vss v={vdd/2*(1+tanh(20*(v(n1)/vdd-0.5)))}
bph2 ph2 vss v={vdd/2*(1+tanh(20*(v(n2)/vdd-0.5)))}
bph3 ph3 vss v={vdd/2*(1+tanh(20*(v(n3)/vdd-0.5)))}
bph4 ph4 vss v={vdd/2*(1+tanh(20*(v(n4)/vdd-0.5)))}
bph5 ph5 vss v={vdd/2*(1+tanh(20*(v(n5)/vdd-0.5)))}
bph6 ph6 vss v={vdd/2*(1+tanh(20*(v(n6)/vdd-0.5)))}
bph7 ph7 vss v={vdd/2*(1+tanh(20*(v(n7)/vdd-0.5)))}

* sub-sampling path
xpulser ref trackd clockd pulsed vdd vss model_pulser
xsspd n0 n4 trackd vsp vsn vdd vss model_sspd
xsscp vsp vsn pulsed ss_en vctrl vdd vss model_sscp

* acquisition path
xdivider n2 fbk8d fbkd vdd vss model_divider
xpfd clockd fbkd dz_en wide_clr upd dnd wided vdd vss model_pfd
xcp upd dnd fll_en vctrl vdd vss model_cp
aflags [fbk8d wided] [fbk8 wide] flags_out
.model flags_out dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* filter
Nfilter vctrl vc1 preset vmid vdd vss filter_fit
.model filter_fit major_filter r={filter_r} c1={filter_c1} c2={filter_c2}
.ends major_model
