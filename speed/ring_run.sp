host-speed ring run: ring, taps, phase buffers and lane loads at tt, band 4, vctrl 0.35 V
* frozen copy of the circuit of benches/ring.sp at commit d73595c; it must not follow design
* changes. Run by major/speed.py in a folder whose models.spice and .spiceinit load the kit.

.include models.spice
.include ring.sp
.include tap.sp
.include phase_buffer.sp
.include bias.sp
.include sspd.sp
.include div16.sp
.include loop_filter.sp
.include lanes.sp

.temp 25
.param vdd=0.7 rfac=1 cfac=1 wire=1
.param vc=0.35 b0=0 b1=0 b2=1

* supplies
vring vdd_ring 0 {vdd}
vsup vdd 0 {vdd}
vlane vdd_lane 0 {vdd}
vground vss 0 0
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}

* references and filter
xbias ibias ibias_cp ibias_ss vmid vdd vss bias
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2
Nss_load ibias_ss ibias_ss vss vss nmos_rvt l=40n nfin=2
vpreset preset 0 0
xfilter vctrl preset vmid vdd vss loop_filter

* ring and phase lines
xring vctrl band0 band1 band2 ibias preset n0 n1 n2 n3 n4 n5 n6 n7 vdd_ring vss ring
xbuffer0 n0 ph0 vdd vss phase_buffer
xbuffer1 n1 ph1 vdd vss phase_buffer
xbuffer2 n2 ph2 vdd vss phase_buffer
xbuffer3 n3 ph3 vdd vss phase_buffer
xbuffer4 n4 ph4 vdd vss phase_buffer
xbuffer5 n5 ph5 vdd vss phase_buffer
xbuffer6 n6 ph6 vdd vss phase_buffer
xbuffer7 n7 ph7 vdd vss phase_buffer
xlane0 ph0 vdd_lane vss lane_load
xlane1 ph1 vdd_lane vss lane_load
xlane2 ph2 vdd_lane vss lane_load
xlane3 ph3 vdd_lane vss lane_load
xlane4 ph4 vdd_lane vss lane_load
xlane5 ph5 vdd_lane vss lane_load
xlane6 ph6 vdd_lane vss lane_load
xlane7 ph7 vdd_lane vss lane_load

* taps and their loads
xtap0 n0 tap0 vdd vss tap
xtap1 n1 tap1 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap3 n3 tap3 vdd vss tap
xtap4 n4 tap4 vdd vss tap
xtap5 n5 tap5 vdd vss tap
xtap6 n6 tap6 vdd vss tap
xtap7 n7 tap7 vdd vss tap
xsspd tap0 tap4 samp sampb vsp vsn vdd vss sspd
xdivider tap2 fbk8 fbk vdd vss div16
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

* sampling switches open, as between reference edges in lock
vsamp samp 0 0
vsampb sampb 0 {vdd}

* running start
.ic v(vctrl)={vc} v(xfilter.vc1)={vc}
.ic v(n0)={vdd} v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0 v(n5)={vdd} v(n6)={vdd} v(n7)={vdd}
.ic v(xdivider.in_b)=0 v(xdivider.clk1)={vdd} v(xdivider.a1)={vdd} v(xdivider.q1)=0 v(xdivider.x1)=0 v(xdivider.y1)={vdd} v(xdivider.b1)=0 v(xdivider.e1)=0
.ic v(xdivider.clk2)={vdd} v(xdivider.a2)={vdd} v(xdivider.q2)=0 v(xdivider.x2)=0 v(xdivider.y2)={vdd} v(xdivider.b2)=0 v(xdivider.e2)=0
.ic v(xdivider.clk3)={vdd} v(xdivider.a3)={vdd} v(xdivider.q3)=0 v(xdivider.x3)=0 v(xdivider.y3)={vdd} v(xdivider.b3)=0 v(xdivider.e3)=0
.ic v(xdivider.clk4)={vdd} v(xdivider.a4)={vdd} v(xdivider.q4)={vdd} v(xdivider.x4)=0 v(xdivider.y4)=0 v(xdivider.b4)=0 v(xdivider.e4)={vdd}
.ic v(xdivider.fbk8_b)={vdd} v(fbk8)=0 v(xdivider.fbk_b)=0 v(fbk)={vdd}

.options method=trap
.tran 2.5p 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_run.txt v(ph0) v(ph4) v(tap0) v(fbk)
echo MAJOR END
.endc
.end
