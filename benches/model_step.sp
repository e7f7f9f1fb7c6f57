* behavioural loop, sub-sampling mode from a defined phase error

* fitted constants, written by benches/model.py; these are the first-cut tt values, which the
* bands that the bench does not measure keep, since the step runs in the lock band alone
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
* the step runs with fll_en low, so the acquisition path keeps these first-cut values
.param icp_up=12.5u icp_dn=12.5u dead_zone=300p pfd_reset=60p divider_delay=75p

* run settings: band, vctrl at the lock point, and the ring's phase against the grid at the start
.param band=3 vstart=0.35 ring_phase=0 cycles=64 max_step=2p fll=0

.include ../model/major_model.sp
.include ../model/pulser.sp
.include ../model/sspd.sp
.include ../model/sscp.sp
.include ../model/divider.sp
.include ../model/pfd.sp
.include ../model/cp.sp

vsupply vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {tref/2} 5p 5p {tref/2-5p} {tref})
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vfll fll_en 0 {vdd*fll}
vdz dz_en 0 {vdd}
vss_en ss_en 0 {vdd}
vpreset preset 0 0
vclear wide_clr 0 0

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major_model

.ic v(vctrl)={vstart} v(xmajor.vc1)={vstart}
.options method=trap
.save v(ref) v(ph0)
.tran 1p {(cycles + 0.75) * tref} 0 {max_step}

.control
pre_osdi ../build/model/ring.osdi
pre_osdi ../build/model/filter.osdi
run
set filetype=binary
write model_step.raw v(ref) v(ph0)
echo MAJOR END
.endc
.end
