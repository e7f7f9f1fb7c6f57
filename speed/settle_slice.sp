host-speed settling slice: ten reference cycles of the settling run at tt, wire 1, band 4
* frozen copy of benches/settle.sp at commit d73595c, with the ring fit, divider delay, first
* reference edge and preset state that speed/freeze_settle.py took from the loop bench's own
* preparation at tt; it must not follow design changes. Run by major/speed.py in a folder whose
* models.spice and .spiceinit load the kit.

.include models.spice
.include pulser.sp
.include sspd.sp
.include sscp.sp
.include pfd.sp
.include cp.sp
.include loop_filter.sp
.include bias.sp
.include tap.sp
.include ring_fitted.sp
.include div16_fitted.sp
.include phase_buffer_fitted.sp
.include major.sp
.include settle_state.sp

.temp 25
.param vdd=0.7 rfac=1 cfac=1 wire=1

* ring fitted at the corner: frequency at ring_vctrl, fine gain, node levels and edge sharpness
.param ring_frequency=4000004768
.param ring_vctrl=0.3762622428
.param ring_kvco=5111366672
.param ring_low=0.3336875453
.param ring_high=0.7026962325
.param ring_rise=2.663371977
.param ring_fall=1.95559459

* divider delay from its input edge to fbk, fitted at the corner
.param divider_delay=7.453887546e-11

* reference, first rising edge at ref_delay
.param fref=250e6
.param ref_delay=8.067196631e-09
.param sharpness=41

* preset codes
.param band0=0
.param band1=0
.param band2=1

* control lines, each a level that moves from _from to _to at _time
.param fll_from=0
.param fll_to=1
.param fll_time=1.006719663e-08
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
.param stop=4.826719663e-08
.param max_step=3p

vsupply vdd 0 {vdd}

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

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major

.options method=trap reltol=1e-4
.tran 1p {stop} 0 {max_step} uic

.control
* the divider's XSPICE devices would lower trtol from 7 to 1 for the whole circuit, which took
* twice the time points; the transistor runs keep 7
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata settle_slice.txt v(ref) v(ph0) v(vctrl)
echo MAJOR END
.endc
.end
