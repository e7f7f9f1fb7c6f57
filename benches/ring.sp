* ring with its phase buffers, taps and their loads as in the macro
* header.spice (models and corner) and cells.spice (the blocks) sit beside the deck in its run folder
.include header.spice
.include cells.spice
.include lanes.sp

.param vc=0.35 b0=0 b1=0 b2=0
.param s0=1 s1=0 s2=0 s3=0 s4=0 s5=1 s6=1 s7=1 kick=0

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

.ic v(vctrl)={vc} v(xfilter.vc1)={vc}
.ic v(n0)={vdd*s0} v(n1)={vdd*s1} v(n2)={vdd*s2} v(n3)={vdd*s3}
.ic v(n4)={vdd*s4-kick} v(n5)={vdd*s5} v(n6)={vdd*s6} v(n7)={vdd*s7}

* the divider's dynamic nodes have no dc solution, so it starts from a state of its count
.ic v(xdivider.in_b)=0 v(xdivider.clk1)={vdd} v(xdivider.a1)={vdd} v(xdivider.q1)=0 v(xdivider.x1)=0 v(xdivider.y1)={vdd} v(xdivider.b1)=0 v(xdivider.e1)=0
.ic v(xdivider.clk2)={vdd} v(xdivider.a2)={vdd} v(xdivider.q2)=0 v(xdivider.x2)=0 v(xdivider.y2)={vdd} v(xdivider.b2)=0 v(xdivider.e2)=0
.ic v(xdivider.clk3)={vdd} v(xdivider.a3)={vdd} v(xdivider.q3)=0 v(xdivider.x3)=0 v(xdivider.y3)={vdd} v(xdivider.b3)=0 v(xdivider.e3)=0
.ic v(xdivider.clk4)={vdd} v(xdivider.a4)={vdd} v(xdivider.q4)={vdd} v(xdivider.x4)=0 v(xdivider.y4)=0 v(xdivider.b4)=0 v(xdivider.e4)={vdd}
.ic v(xdivider.fbk8_b)={vdd} v(fbk8)=0 v(xdivider.fbk_b)=0 v(fbk)={vdd}
.options method=trap

* ngspice -D name=value sets any parameter or run setting below
.control
if $?tstep
else
  set tstep = 2p
end
if $?tstop
else
  set tstop = 4n
end
if $?vc
  alterparam vc = $vc
end
if $?b0
  alterparam b0 = $b0
end
if $?b1
  alterparam b1 = $b1
end
if $?b2
  alterparam b2 = $b2
end
if $?s0
  alterparam s0 = $s0
end
if $?s1
  alterparam s1 = $s1
end
if $?s2
  alterparam s2 = $s2
end
if $?s3
  alterparam s3 = $s3
end
if $?s4
  alterparam s4 = $s4
end
if $?s5
  alterparam s5 = $s5
end
if $?s6
  alterparam s6 = $s6
end
if $?s7
  alterparam s7 = $s7
end
if $?kick
  alterparam kick = $kick
end
reset
tran $tstep $tstop
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(n0) v(n4) v(xring.vbot) v(vctrl) v(vdd_ring) i(vring) v(vdd) i(vsup)
echo MAJOR END
.endc
.end
