* logic bench: major_ctrl through d_cosim in the behavioural loop of the model

.include logic_case.inc

* tt constants of the model: first-cut ring tuning and pump gain (the filter comes from
* ip/loop_filter.sp through logic_case.inc);
* fscale moves every band, kscale the fine gain
.param vdd=0.7 tref=4n fgrid={16/tref}
.param ring_vmid=0.35 ring_vlow=0.2 ring_vhigh=0.5 ring_sharp=0.4
.param c0_0={6.500g*fscale} c1_0={5.200g*fscale*kscale} c2_0=0 c3_0=0
.param c0_1={5.655g*fscale} c1_1={4.524g*fscale*kscale} c2_1=0 c3_1=0
.param c0_2={4.920g*fscale} c1_2={3.936g*fscale*kscale} c2_2=0 c3_2=0
.param c0_3={4.280g*fscale} c1_3={3.424g*fscale*kscale} c2_3=0 c3_3=0
.param c0_4={3.724g*fscale} c1_4={2.979g*fscale*kscale} c2_4=0 c3_4=0
.param c0_5={3.240g*fscale} c1_5={2.592g*fscale*kscale} c2_5=0 c3_5=0
.param c0_6={2.819g*fscale} c1_6={2.255g*fscale*kscale} c2_6=0 c3_6=0
.param c0_7={2.452g*fscale} c1_7={1.962g*fscale*kscale} c2_7=0 c3_7=0
.param sample_delay=30p pulse_delay=40p pulse_width=400p
.param ss_gm={kss * tref * 3.14159265 / (2 * vdd * ring_sharp * pulse_width)}
.param icp_up=12.5u icp_dn=12.5u dead_zone=300p pfd_reset=60p divider_delay=75p
.param ring_phase=0 rst_end=20n
.csparam vhalf={vdd/2}
.param jitter_tick={jitter_span > 0 ? 1n : 1}

.include model/major_model.sp
.include model/pulser.sp
.include model/sspd.sp
.include model/sscp.sp
.include model/divider.sp
.include model/pfd.sp
.include model/cp.sp

vsupply vdd 0 {vdd}

* reference through a source impedance
vref ref_src 0 pulse(0 {vdd} {tref/2} 5p 5p {tref/2-5p} {tref})
rref ref_src ref 200
cref ref 0 2f
vrst rst 0 pwl(0 0 {rst_end} 0 {rst_end+10p} {vdd})

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8_divider wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major_model

* reference and divider tap to the logic through equal RCs and comparators
* In lock the falling tap edges lie 46 ps after the falling reference edge, where the logic samples
* its count. The tap's threshold is drawn once locked over 0.5 +- jitter_span of vdd, and the
* reference's stays at mid-supply, so that the drawn edges land on both sides of the logic's
* sampling edge. The draw changes at 0.75 ns past every nanosecond, while the tap edges in lock lie
* within 0.5 ns past it. Without jitter the draw and its gate run with a period of 1 s, because
* their breakpoints every nanosecond would otherwise bound the time step.
rlogic_ref ref_src ref_ramp 1k
clogic_ref ref_ramp 0 200f
bref_logic ref_logic 0 v={vdd/2*(1+tanh((v(ref_ramp)-vdd/2)/5m))}
rjitter fbk8_divider fbk8_ramp 1k
cjitter fbk8_ramp 0 200f
vjitter jit 0 dc 0 trrandom(1 {jitter_tick} 0.75n {jitter_span} 0)
vretime retime_src 0 pulse(0 {vdd} 0.75n 20p 20p 0.48n {jitter_tick})
aretime [retime_src locked] [dretime dlocked] to_digital
agate dlocked dretime low low dgate dgaten gate_flop
azero low pull_down
agateout [dgate] [gate] to_analog
bthreshold threshold 0 v={vdd*(0.5 + v(jit)*v(gate)/vdd)}
bfbk8 fbk8 0 v={vdd/2*(1+tanh((v(fbk8_ramp)-v(threshold))/5m))}
.model gate_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model pull_down d_pulldown

* logic; the register port and the injected wide flags (inject) are sources of logic_case.inc
ain [ref_logic rst fbk8 wide inject slips_on a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 we]
+ [dref drst dfbk8 dwide_pfd dinject dslips da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwe] to_digital
alogic [dref drst dfbk8 dwide da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwe]
+ [db2 db1 db0 dfll ddz dss dpre dclr dlck dlol dfail dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] control
aout [db2 db1 db0 dfll ddz dss dpre dclr dlck dlol dfail dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [band2 band1 band0 fll_en dz_en ss_en preset wide_clr locked lol cal_fail r7 r6 r5 r4 r3 r2 r1 r0] to_analog
.model control d_cosim simulation="./major_ctrl.so" delay=10p
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* With slips set, the wide line is also raised in each of the first two lock qualifications
* (state 7 in the status register, which the case must read), so that the attempts before lock fail.
vslips slips_on 0 {vdd*slips}
aone high pull_up
aqualify [~dr7 dr6 dr5 dr4] dqualify slip_and
aslip1 high ~dqualify low low dslip1 dslip1n slip_flop
aslip2 dslip1 ~dqualify low low dslip2 dslip2n slip_flop
aslip [dqualify dslip2n dslips] dslip slip_and
awide [dwide_pfd dinject dslip] dwide slip_or
.model pull_up d_pullup
.model slip_and d_and(rise_delay=1p fall_delay=1p)
.model slip_or d_or(rise_delay=1p fall_delay=1p)
.model slip_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)

* fixed seed for the threshold draw
.options method=trap seed=11

.control
pre_osdi ring.osdi
pre_osdi filter.osdi

set wr_singlescale
set wr_vecnames
save locked lol cal_fail fll_en ss_en dz_en preset band2 band1 band0 r7 r6 r5 r4 r3 r2 r1 r0 vctrl fbk8

* ring frequency shift of the offset and step cases, set here so that the model's subcircuit and
* its other decks need no parameter for it
altermod @xmajor:ring_fit[shift]=$&ring_shift
altermod @xmajor:ring_fit[shift_time]=$&ring_shift_time

* A gated shift follows ss_en. The run pauses on every change of ss_en and moves the shift's ramps
* to that time, because the ring has no input for the mode.
if ring_shift_gated = 0
  tran 100p $&tstop 0 $&maxstep
else
  altermod @xmajor:ring_fit[shift_time]=1
  let pauses = 0
  stop when v(ss_en) > $&vhalf
  tran 100p $&tstop 0 $&maxstep
  while pauses < 40
    let now = time[length(time) - 1]
    if now > tstop - 1e-9
      break
    end
    delete all
    if v(ss_en)[length(time) - 1] > vhalf
      altermod @xmajor:ring_fit[shift_time]=$&now
      altermod @xmajor:ring_fit[shift_end]=1
      stop when v(ss_en) < $&vhalf
    else
      altermod @xmajor:ring_fit[shift_end]=$&now
      stop when v(ss_en) > $&vhalf
    end
    let pauses = pauses + 1
    resume
  end
end

* a 100 ps table; interp would move the pauses of the gated shift
linearize
wrdata logic.txt v(locked) v(lol) v(cal_fail) v(fll_en) v(ss_en) v(dz_en) v(preset) v(band2) v(band1) v(band0)
+ v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(vctrl) v(fbk8)
echo MAJOR END
.endc
.end
