major reference spur bench
* run by benches/spur.py, or alone in one of its run folders, which hold header.spice (models
* and corner), circuit.spice (the leaf cells and the major_spur subcircuit of spur_macro.sp) and
* initial.spice (the lock state as .ic lines): ngspice -b spur.sp
* The ring is not simulated. Its nodes n0, n2 and n4 are sources that follow n0 of a transistor
* ring run at the lock point, at exactly 4 GHz, through 200 ohm into the taps. That ring run
* carries the node's own loads, so they are not added here. vctrl floats on the loop filter
* with the ring's control-gate capacitance beside it.

.include header.spice
.include circuit.spice
.include initial.spice

* ring node shape at the lock point
.param ring_period=250p
.param ring_low=0.25
.param ring_high=0.7
.param ring_rise=6
.param ring_fall=6

* ring's control-gate capacitance at the lock point
.param gate_cap=5f

* reference, first rising edge at ref_delay
.param fref=250e6
.param ref_delay=6e-9
.param sharpness=41

* control lines in lock; fll_en rises from low to fll at fll_time
.param fll=1
.param fll_time=6.5e-9
.param edge=10p
.param clear_time=1
.param driver=1k

* run
.param stop=40e-9
.param max_step=3p

vsupply vdd 0 {vdd}

* ring nodes, n2 a quarter and n4 half a ring period behind n0
bring0 drive0 0 v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(2 * pi * time / ring_period)) / 2 * sin(2 * pi * time / ring_period)))}
bring2 drive2 0 v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(2 * pi * time / ring_period - pi / 2)) / 2 * sin(2 * pi * time / ring_period - pi / 2)))}
bring4 drive4 0 v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(2 * pi * time / ring_period - pi)) / 2 * sin(2 * pi * time / ring_period - pi)))}
rring0 drive0 n0 200
rring2 drive2 n2 200
rring4 drive4 n4 200

* pulse and pwl breakpoints stalled the time step next to the osdi devices, so the reference
* is tanh of a sine (25 ps from 10% to 90% at 250 MHz)
breference source 0 v={time < ref_delay - 0.25 / fref ? 0 : vdd / 2 * (1 + tanh(sharpness * sin(2 * pi * fref * (time - ref_delay))))}
rreference source ref 200

* control lines as the logic holds them in lock. fll_en stays low until the first falling
* reference edge, because the pfd starts with dn set from the divider's first edges and its
* pulse would pass the dead zone into the cp
bfll fll_drive 0 v={vdd * fll / 2 * (1 + tanh((time - fll_time) / edge))}
vdz dz_drive 0 {vdd}
vss ss_drive 0 {vdd}
vpreset preset_drive 0 0
* wide_clr toggles every reference period from half a period after clear_time on
bclear clear_drive 0 v={time < clear_time ? 0 : vdd / 2 * (1 - tanh(sharpness * cos(pi * fref * (time - clear_time))))}
rfll fll_drive fll_en {driver}
rdz dz_drive dz_en {driver}
rss ss_drive ss_en {driver}
rpreset preset_drive preset {driver}
rclear clear_drive wide_clr {driver}

xmajor ref n0 n2 n4 fll_en dz_en ss_en preset wide_clr sscp_out cp_out filter_in wide vdd 0
+ major_spur

* vctrl pins metered, each current positive from the block into vctrl
vsscp sscp_out vctrl 0
vcp cp_out vctrl 0
vfilter filter_in vctrl 0
vring ring_gate vctrl 0
cring ring_gate 0 {gate_cap}

.options method=trap reltol=1e-4
.tran 1p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(drive0) v(vctrl) i(vsscp) i(vcp) i(vfilter) i(vring) v(xmajor.samp) v(xmajor.sampb) v(xmajor.vsp) v(xmajor.vsn) v(xmajor.fbk) v(xmajor.up) v(xmajor.dn) v(wide) v(xmajor.pulse) v(xmajor.xfilter.vc1)
echo MAJOR END
.endc
.end
