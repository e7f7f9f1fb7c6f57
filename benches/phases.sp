* ring and phase buffers under mismatch, phase lines with their lane loads
* the run folder holds header.spice (models and corner), cells.spice (the blocks), copies.spice
* (ring, buffers and taps with their threshold offsets) and start.spice (the .ic lines of the start)
.include header.spice
.include cells.spice
.include copies.spice
.include lanes.sp

.param vc=0.35 b0=0 b1=0 b2=0

* supplies
vsup vdd 0 {vdd}
vground vss 0 0
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}

* references and filter
xbias ibias ibias_cp ibias_ss vmid vdd vss bias
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2 $ the charge pump's input mirror
Nss_load ibias_ss ibias_ss vss vss nmos_rvt l=40n nfin=2 $ the sscp's input mirror
vpreset preset 0 0
xfilter vctrl preset vmid vdd vss loop_filter

* ring and phase lines
xring vctrl band0 band1 band2 ibias preset n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring_copy
xbuffer0 n0 ph0 vdd vss phase_buffer_copy0
xbuffer1 n1 ph1 vdd vss phase_buffer_copy1
xbuffer2 n2 ph2 vdd vss phase_buffer_copy2
xbuffer3 n3 ph3 vdd vss phase_buffer_copy3
xbuffer4 n4 ph4 vdd vss phase_buffer_copy4
xbuffer5 n5 ph5 vdd vss phase_buffer_copy5
xbuffer6 n6 ph6 vdd vss phase_buffer_copy6
xbuffer7 n7 ph7 vdd vss phase_buffer_copy7
xlane0 ph0 vdd vss lane_load
xlane1 ph1 vdd vss lane_load
xlane2 ph2 vdd vss lane_load
xlane3 ph3 vdd vss lane_load
xlane4 ph4 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xlane7 ph7 vdd vss lane_load

* taps and their loads
xtap0 n0 tap0 vdd vss tap_copy0
xtap1 n1 tap1 vdd vss tap_copy1
xtap2 n2 tap2 vdd vss tap_copy2
xtap3 n3 tap3 vdd vss tap_copy3
xtap4 n4 tap4 vdd vss tap_copy4
xtap5 n5 tap5 vdd vss tap_copy5
xtap6 n6 tap6 vdd vss tap_copy6
xtap7 n7 tap7 vdd vss tap_copy7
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

.include start.spice
.options method=trap

* ngspice -D name=value sets the lock point and the run: tstep is the maximum step, tstart the
* time from which the phase lines are kept, and snapshot=1 keeps every node from tstart on
.control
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
reset
tran $tstep $tstop $tstart $tstep
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdd)
if $?snapshot
  write snapshot.raw all
end
echo MAJOR END
.endc
.end
