* behavioural loop with major_ctrl through d_cosim, from sequencer start

* fitted constants, written by benches/model.py; these are the first-cut tt values
.param vdd=0.7 tref=4n fgrid={16/tref}
.param ring_vmid=0.35 ring_vlow=0.15 ring_vhigh=0.55 ring_sharp=0.4
.param c0_0=6.500g c1_0=5.200g c2_0=0 c3_0=0
.param c0_1=5.655g c1_1=4.524g c2_1=0 c3_1=0
.param c0_2=4.920g c1_2=3.936g c2_2=0 c3_2=0
.param c0_3=4.280g c1_3=3.424g c2_3=0 c3_3=0
.param c0_4=3.724g c1_4=2.979g c2_4=0 c3_4=0
.param c0_5=3.240g c1_5=2.592g c2_5=0 c3_5=0
.param c0_6=2.819g c1_6=2.255g c2_6=0 c3_6=0
.param c0_7=2.452g c1_7=1.962g c2_7=0 c3_7=0
.param filter_r=12k filter_c1=53.2p filter_c2=0.55p
.param kss=0.101u sample_delay=30p pulse_delay=40p pulse_width=400p
.param ss_gm={kss * tref * 3.14159265 / (2 * vdd * ring_sharp * pulse_width)}
.param icp_up=12.5u icp_dn=12.5u dead_zone=300p pfd_reset=60p divider_delay=75p

* run settings: reset release, run length, and the run kept after the first rise of the lock flag
.param ring_phase=0 release=14n stop=4u max_step=2p logic_delay=1p hold=640n
.csparam run_stop={stop}
.csparam run_hold={hold}

* band override: with override=1 the band register is written on the falling reference edge
* inside the first write pulse and the control register (override bit) inside the second
.param override=0 override_band=0 twrite=26n

.include ../model/major_model.sp
.include ../model/pulser.sp
.include ../model/sspd.sp
.include ../model/sscp.sp
.include ../model/divider.sp
.include ../model/pfd.sp
.include ../model/cp.sp

vsupply vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {tref/2} 5p 5p {tref/2-5p} {tref})
vreset reset 0 pwl(0 0 {release} 0 {release+10p} {vdd})

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major_model

* register port, two writes with real edges
vwe we 0 pwl(0 0 {twrite} 0 {twrite+20p} {vdd*override} {twrite+3n} {vdd*override}
+ {twrite+3.02n} 0 {twrite+4n} 0 {twrite+4.02n} {vdd*override} {twrite+7n} {vdd*override}
+ {twrite+7.02n} 0)
vaddr0 a0 0 pwl(0 {vdd} {twrite+3.5n} {vdd} {twrite+3.52n} 0)
vdata2 w2 0 pwl(0 {vdd*(floor(override_band/4)-2*floor(override_band/8))} {twrite+3.5n}
+ {vdd*(floor(override_band/4)-2*floor(override_band/8))} {twrite+3.52n} 0)
vdata1 w1 0 pwl(0 {vdd*(floor(override_band/2)-2*floor(override_band/4))} {twrite+3.5n}
+ {vdd*(floor(override_band/2)-2*floor(override_band/4))} {twrite+3.52n} 0)
vdata0 w0 0 pwl(0 {vdd*(override_band-2*floor(override_band/2))} {twrite+3.5n}
+ {vdd*(override_band-2*floor(override_band/2))} {twrite+3.52n} {vdd})

* logic: inputs clk_ref, rst_n, fbk8, wide, reg_addr[3:0], reg_wdata[7:0], reg_we, msb first;
* outputs band[2:0], fll_en, dz_en, ss_en, preset, wide_clr, locked, lol, cal_fail, reg_rdata[7:0]
ainputs [ref reset fbk8 wide a0 w2 w1 w0 we] [clk_d reset_d fbk8_d wide_d a0_d w2_d w1_d w0_d we_d]
+ logic_in
azero zero_d pull_down
actrl [clk_d reset_d fbk8_d wide_d zero_d zero_d zero_d a0_d zero_d zero_d zero_d zero_d zero_d
+ w2_d w1_d w0_d we_d]
+ [band2_d band1_d band0_d fll_d dz_d ss_d preset_d clear_d locked_d lol_d fail_d
+ data7 data6 data5 data4 data3 data2 data1 data0] major_ctrl
aoutputs [band2_d band1_d band0_d fll_d dz_d ss_d preset_d clear_d locked_d lol_d fail_d]
+ [band2 band1 band0 fll_en dz_en ss_en preset wide_clr locked lol cal_fail] logic_out

.model major_ctrl d_cosim simulation="../build/cosim/major_ctrl.so" delay=10p
.model pull_down d_pulldown
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={logic_delay} fall_delay={logic_delay})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.options method=trap
.save v(ref) v(ph0) v(vctrl) v(locked) v(lol) v(cal_fail) v(band0) v(band1) v(band2) v(preset)
.tran 1p {stop} 0 {max_step}

.control
pre_osdi ../build/model/ring.osdi
pre_osdi ../build/model/filter.osdi

* end the run once the lock flag has held for run_hold, or at run_stop
stop when v(locked) > 0.3
run
let now = time[length(time) - 1]
if now < run_stop - 1e-12
  let limit = now + run_hold
  delete all
  stop when time > $&limit
  resume
end
set filetype=binary
write model_lock.raw v(ref) v(ph0) v(vctrl) v(locked) v(lol) v(cal_fail) v(band0) v(band1) v(band2) v(preset)
echo MAJOR END
.endc
.end
