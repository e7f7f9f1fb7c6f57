* frozen copy of ip/major.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt major ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* references
xbias ibias_ring ibias_cp ibias_ss vmid vdd vss bias

* oscillator and phase lines
xring vctrl band0 band1 band2 ibias_ring preset n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring
xbuffer0 n0 ph0 vdd vss phase_buffer
xbuffer1 n1 ph1 vdd vss phase_buffer
xbuffer2 n2 ph2 vdd vss phase_buffer
xbuffer3 n3 ph3 vdd vss phase_buffer
xbuffer4 n4 ph4 vdd vss phase_buffer
xbuffer5 n5 ph5 vdd vss phase_buffer
xbuffer6 n6 ph6 vdd vss phase_buffer
xbuffer7 n7 ph7 vdd vss phase_buffer
xtap0 n0 tap0 vdd vss tap
xtap1 n1 tap1 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap3 n3 tap3 vdd vss tap
xtap4 n4 tap4 vdd vss tap
xtap5 n5 tap5 vdd vss tap
xtap6 n6 tap6 vdd vss tap
xtap7 n7 tap7 vdd vss tap

* dummy shaper inputs on the unused taps
rdummy1 tap1 dummy1 {13k*rfac}
cdummy1 dummy1 vss {8f*cfac}
rdummy3 tap3 dummy3 {13k*rfac}
cdummy3 dummy3 vss {8f*cfac}
rdummy5 tap5 dummy5 {13k*rfac}
cdummy5 dummy5 vss {8f*cfac}
rdummy6 tap6 dummy6 {13k*rfac}
cdummy6 dummy6 vss {8f*cfac}
rdummy7 tap7 dummy7 {13k*rfac}
cdummy7 dummy7 vss {8f*cfac}

* sub-sampling path
xpulser ref samp sampb pulse pulseb vdd vss pulser
xsspd tap0 tap4 samp sampb vsp vsn vdd vss sspd
xsscp vsp vsn pulse pulseb ss_en ibias_ss vctrl vdd vss sscp

* acquisition path
xdivider tap2 fbk8 fbk vdd vss div16
xpfd sampb fbk dz_en wide_clr up dn wide vdd vss pfd
xcp up dn fll_en ibias_cp vctrl vdd vss cp

* filter
xfilter vctrl preset vmid vdd vss loop_filter
.ends major
