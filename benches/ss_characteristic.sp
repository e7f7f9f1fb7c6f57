major detector and pump characteristic driven by the ring's own node shape
* run by benches/ssblocks.py, or alone with ngspice -b in a run folder that holds header.spice
* (models and corner), cells.spice (the leaf cells) and bias_start.spice (the bias
* block's operating point from benches/ss_bias.sp, as .ic lines)
* n0 and n4 follow n0 of a transistor ring run at the lock point (levels and 20-80% edges).
* The reference period is eight ring periods plus a walk, so each reference edge samples the
* ring that much later. The sscp current is read through vmeter.

.include header.spice
.include cells.spice
.include bias_start.spice

* ring node shape at the lock point
.param ring_period=249.375p
.param ring_low=0.25
.param ring_high=0.7
.param ring_rise=6
.param ring_fall=6

* reference
.param tref=2.005n
.param ref_delay=1.0025n
.param ref_edge=25p

* vctrl held at the lock point
.param vctrl_hold=0.35

* run
.param stop=53.1325n
.param max_step=2p

* supplies of taps, pulser and pump kept apart for their power and ramped; the bias starts
* from its operating point on a steady supply, because from zero it takes about 100 ns at ss
vsupply vdd 0 {vdd}
vvddtaps vddtaps 0 pwl(0 0 1n {vdd})
vvddpulser vddpulser 0 pwl(0 0 1n {vdd})
vvddpump vddpump 0 pwl(0 0 1n {vdd})
vground vss 0 0

* ring nodes through 200 ohm into the taps; the ring run that the shape comes from carries the
* node's own loads (next stage, phase buffer with its lanes, tap), so they are not added here
bring0 drive0 0 v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(2 * pi * time / ring_period)) / 2 * sin(2 * pi * time / ring_period)))}
bring4 drive4 0 v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(2 * pi * time / ring_period - pi)) / 2 * sin(2 * pi * time / ring_period - pi)))}
rring0 drive0 n0 200
rring4 drive4 n4 200
xtap0 n0 tap0 vddtaps vss tap
xtap4 n4 tap4 vddtaps vss tap

* bias, its other outputs into the input diodes they feed
xbias ibias_ring ibias_cp ibias_ss vmid vdd vss bias
Nring_load ibias_ring ibias_ring vss vss nmos_rvt l=40n nfin=6
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2
vbias ibias_ss ibias 0

* reference through 200 ohm into the pulser
vref refsrc 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {tref / 2 - ref_edge} {tref})
rref refsrc ref 200

* sub-sampling path
xpulser ref samp sampb pulse pulseb vddpulser vss pulser
xsspd tap0 tap4 samp sampb vsp vsn vdd vss sspd
xsscp vsp vsn pulse pulseb vdd ibias out vddpump vss sscp

* vctrl held through 1 kOhm, the pump current read by vmeter
vhold hold 0 {vctrl_hold}
rhold vctrl hold 1k
cfilter vctrl 0 0.55p
vmeter out vctrl 0

* every node but the bias starts from zero with uic, because the operating point does not
* converge at ff and -40 C (pump nodes held only by off devices)
.options method=trap
.save v(ref) v(samp) v(pulse) v(vsp) v(vsn) v(n0) i(vmeter) i(vbias) i(vvddtaps) i(vvddpulser) i(vvddpump)
.tran 0.5p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata characteristic.txt v(ref) v(samp) v(pulse) v(vsp) v(vsn) v(n0) i(vmeter) i(vbias) i(vvddtaps) i(vvddpulser) i(vvddpump)
echo MAJOR END
.endc
.end
