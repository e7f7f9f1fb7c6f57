major detector and pump characteristic in the whole macro
* the loop deck with vctrl held and the charge pump off. The reference period is longer than
* sixteen ring periods by a small walk, so each reference edge samples the ring that much later.
* The sscp current is read through vmeter. Run by benches/loop.py like loop.sp.

.include header.spice
.include circuit.spice
.include initial.spice

* reference, first rising edge at ref_delay
.param fref=250e6
.param ref_delay=4.744e-9
.param sharpness=41

* preset codes
.param band0=0
.param band1=0
.param band2=1

* control lines, each a level that moves from _from to _to at _time
.param fll_from=0
.param fll_to=0
.param fll_time=6.744e-9
.param dz_from=1
.param dz_to=1
.param dz_time=0
.param ss_from=1
.param ss_to=1
.param ss_time=0
.param edge=10p
.param clear_time=1
.param driver=1k

* run
.param stop=260e-9
.param max_step=3p

vsupply vdd 0 {vdd}
vlane vdd_lane 0 {vdd}

* pulse and pwl breakpoints stalled the time step next to the osdi devices, so the reference
* is tanh of a sine (25 ps from 10% to 90% at 250 MHz) and the control edges are tanh steps
breference source 0 v={time < ref_delay - 0.25 / fref ? 0 : vdd / 2 * (1 + tanh(sharpness * sin(2 * pi * fref * (time - ref_delay))))}
rreference source ref 200

* control lines as the logic drives them
bband0 band0_drive 0 v={band0 * vdd}
bband1 band1_drive 0 v={band1 * vdd}
bband2 band2_drive 0 v={band2 * vdd}
bfll fll_drive 0 v={vdd * (fll_from + (fll_to - fll_from) / 2 * (1 + tanh((time - fll_time) / edge)))}
bdz dz_drive 0 v={vdd * (dz_from + (dz_to - dz_from) / 2 * (1 + tanh((time - dz_time) / edge)))}
bss ss_drive 0 v={vdd * (ss_from + (ss_to - ss_from) / 2 * (1 + tanh((time - ss_time) / edge)))}
vpreset preset_drive 0 0
* wide_clr toggles every reference period from half a period after clear_time on
bclear clear_drive 0 v={time < clear_time ? 0 : vdd / 2 * (1 - tanh(sharpness * cos(pi * fref * (time - clear_time))))}
rband0 band0_drive band0 {driver}
rband1 band1_drive band1 {driver}
rband2 band2_drive band2 {driver}
rfll fll_drive fll_en {driver}
rdz dz_drive dz_en {driver}
rss ss_drive ss_en {driver}
rpreset preset_drive preset {driver}
rclear clear_drive wide_clr {driver}

* vctrl held at its preset value
.param vctrl_hold=0.34
vhold hold 0 {vctrl_hold}
vmeter vctrl hold 0

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major

* lane loads
xlane0 ph0 vdd_lane 0 lane_load
xlane1 ph1 vdd_lane 0 lane_load
xlane2 ph2 vdd_lane 0 lane_load
xlane3 ph3 vdd_lane 0 lane_load
xlane4 ph4 vdd_lane 0 lane_load
xlane5 ph5 vdd_lane 0 lane_load
xlane6 ph6 vdd_lane 0 lane_load
xlane7 ph7 vdd_lane 0 lane_load

.options method=trap reltol=1e-4
* only the vectors that benches/loop.py reads are kept
.save v(ref) v(ph0) i(vmeter)
.tran 1p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(ph0) i(vmeter)
echo MAJOR END
.endc
.end
