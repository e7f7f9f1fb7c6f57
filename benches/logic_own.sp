* logic bench: major_ctrl through d_cosim in a behavioural loop of the bench's own

.include logic_case.inc

.param vdd=0.7 vmid=0.35 fref=250e6 rst_end=20n
.param step=0.885 fine=0.12 kfine=0.727 sharp=20 icp=12.5u deadzone=300p

* reference through a source impedance
vref ref_src 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
rref ref_src ref 200
cref ref 0 2f
vrst rst_src 0 pwl(0 0 {rst_end} 0 {rst_end+20p} {vdd})
rrst rst_src rst 200

* register port, one write of wdata at twrite
vaddr3 a3 0 {vdd*(floor(addr/8)-2*floor(addr/16))}
vaddr2 a2 0 {vdd*(floor(addr/4)-2*floor(addr/8))}
vaddr1 a1 0 {vdd*(floor(addr/2)-2*floor(addr/4))}
vaddr0 a0 0 {vdd*(addr-2*floor(addr/2))}
vdata7 w7 0 {vdd*(floor(wdata/128)-2*floor(wdata/256))}
vdata6 w6 0 {vdd*(floor(wdata/64)-2*floor(wdata/128))}
vdata5 w5 0 {vdd*(floor(wdata/32)-2*floor(wdata/64))}
vdata4 w4 0 {vdd*(floor(wdata/16)-2*floor(wdata/32))}
vdata3 w3 0 {vdd*(floor(wdata/8)-2*floor(wdata/16))}
vdata2 w2 0 {vdd*(floor(wdata/4)-2*floor(wdata/8))}
vdata1 w1 0 {vdd*(floor(wdata/2)-2*floor(wdata/4))}
vdata0 w0 0 {vdd*(wdata-2*floor(wdata/2))}
vwe we 0 pwl(0 0 {twrite} 0 {twrite+20p} {vdd} {twrite+3n} {vdd} {twrite+3.02n} 0)

* logic
ain [ref rst fbk8 wide a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 we]
+ [dref drst dfbk8 dwide da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwe] to_digital
alogic [dref drst dfbk8 dwide da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwe]
+ [db2 db1 db0 dfll ddz dss dpre dclr dlck dlol dfail dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] control
aout [db2 db1 db0 dfll ddz dss dpre dclr dlck dlol dfail dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [band2 band1 band0 fll_en dz_en ss_en preset wide_clr locked lol cal_fail r7 r6 r5 r4 r3 r2 r1 r0] to_analog
.model control d_cosim simulation="./major_ctrl.so" delay=10p
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* ring phase against a 16*fref grid, in ring cycles; fine range of +-fine around each band
cphase phase 0 1
.ic v(phase)=0
bphase 0 phase i={fband0*pwr(step, (4*v(band2)+2*v(band1)+v(band0))/vdd)
+ *(1+fine*tanh(kfine*(v(vctrl)-vmid)/fine))*(1+offset_ss*v(ss_en)/vdd)
+ *(1+(time > tstep ? fstep : 0)) - 16*fref}

* divider from the ring phase, with seeded edge jitter once locked
* The jitter and its gate change only halfway between the divider's edges in lock, so that
* no edge is split in two. Out of lock they would land on edges and add spurious ones.
vjitter jit 0 dc 0 trrandom(1 1n 0.5n {jitter} 0)
vretime retime_src 0 pulse(0 {vdd} 0.5n 20p 20p 0.48n 1n)
aretime [retime_src locked] [dretime dlocked] to_digital
agate dlocked dretime low low dgate dgaten flop
agateout [dgate] [gate] to_analog
bcount count 0 v={16*fref*(time+v(jit)*v(gate)/vdd) + v(phase)}
bfbk8 fbk8 0 v={vdd/2*(1+tanh(sharp*sin(6.283185307*v(count)/8)))}
* fbk toggles on the falling edge of fbk8, as in the divider
bfbk fbk 0 v={vdd/2*(1+tanh(sharp*sin(6.283185307*(v(count)-4)/16)))}

* pfd with the dead-zone filter and the wide flag, cleared on either edge of wide_clr
apfdin [ref fbk dz_en wide_clr] [pref pfbk pdz pclr] to_digital
aone high pullup
azero low pulldown
aupflop high pref low reset upraw upn flop
adnflop high pfbk low reset dnraw dnn flop
aboth [upraw dnraw] both and
areset both reset reset_delay
adiff [upraw dnraw] diff xor
adelay diff diffd deadzone_delay
along [diff diffd] long and
adzn pdz dzn inverter
apass [long dzn] pass or
aupgate [upraw pass] upg and
adngate [dnraw pass] dng and
aclrd pclr pclrd clear_delay
aclear [pclr pclrd] clear xor
aflag high long low clear wideq widen flop
apfdout [upg dng wideq] [up dn wide] to_analog
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model reset_delay d_buffer(rise_delay=30p fall_delay=5p)
.model deadzone_delay d_buffer(rise_delay={deadzone} fall_delay={deadzone})
.model clear_delay d_buffer(rise_delay=20p fall_delay=20p)

* charge pump and sub-sampling pump
bcp 0 vctrl i={icp*(v(up)-v(dn))/vdd*v(fll_en)/vdd}
* the sub-sampling detector sees the ring phase at the reference edge, the nearest crossing is the lock point
bss 0 vctrl i={-gss*sin(6.283185307*v(phase))*v(ss_en)/vdd}

* filter and preset
r1 vctrl vc1 12k
c1 vc1 0 16.6p
c2 vctrl 0 0.55p
vvmid vmid 0 {vmid}
spreset vctrl vmid preset 0 close
.model close sw vt={vdd/2} vh=0.01 ron=1k roff=1e12
.ic v(vctrl)={vmid} v(vc1)={vmid}

* fixed seed of the jitter draw
.options seed=11

.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop 0 20p uic
wrdata logic.txt v(locked) v(lol) v(cal_fail) v(fll_en) v(ss_en) v(dz_en) v(preset) v(band2) v(band1) v(band0)
+ v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(vctrl) v(phase) v(fbk8)
echo MAJOR END
.endc
.end
