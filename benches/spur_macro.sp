* the macro of ip/major.sp without its ring and phase buffers: each block's vctrl pin is a port
* of its own, so that the bench can meter it
.subckt major_spur ref n0 n2 n4 fll_en dz_en ss_en preset wide_clr sscp_out cp_out filter_in
+ wide vdd vss

* references
xbias ibias_ring ibias_cp ibias_ss vmid vdd vss bias
Nring_load ibias_ring ibias_ring vss vss nmos_rvt l=40n nfin=6 $ the ring's reference diode

* taps of the ring nodes that the sspd and div16 see
xtap0 n0 tap0 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap4 n4 tap4 vdd vss tap

* sub-sampling path
xpulser ref samp sampb pulse pulseb vdd vss pulser
xsspd tap0 tap4 samp sampb vsp vsn vdd vss sspd
xsscp vsp vsn pulse pulseb ss_en ibias_ss sscp_out vdd vss sscp

* acquisition path
xdivider tap2 fbk8 fbk vdd vss div16
xpfd sampb fbk dz_en wide_clr up dn wide vdd vss pfd
xcp up dn fll_en ibias_cp cp_out vdd vss cp

* filter
xfilter filter_in preset vmid vdd vss loop_filter
.ends major_spur
