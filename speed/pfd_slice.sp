host-speed pfd slice: the pfd bench's dead-zone deck at tt over 42 offsets
* frozen deck written by speed/freeze_pfd.py from benches/pfd.py at commit d73595c; it must not
* follow design changes. Run by major/speed.py in a folder whose models.spice and .spiceinit load the kit.

.include models.spice
.include pfd.sp

.temp 25
.param vdd=0.7 rfac=1 cfac=1 wire=1

vdd vdd 0 0.7
vss vss 0 0
vdz dz_en 0 0.7
bref ref_src 0 v=0.35*(1+tanh((time-1.05e-09)/1.14e-11)) + 0.35*(1+tanh((time-3.15e-09)/1.14e-11)) + 0.35*(1+tanh((time-5.35e-09)/1.14e-11)) + 0.35*(1+tanh((time-7.35e-09)/1.14e-11)) + 0.35*(1+tanh((time-9.6e-09)/1.14e-11)) + 0.35*(1+tanh((time-1.155e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.385e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.575e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.81e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.995e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.24e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.415e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.66313e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.835e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.08625e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.255e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.50938e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.675e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.9325e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.095e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.35563e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.515e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.77875e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.935e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.20188e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.355e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.625e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.775e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.04813e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.195e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.47125e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.615e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.89438e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.035e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.3175e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.455e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.74063e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.875e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.16375e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.295e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.58688e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.715e-08)/1.14e-11)) + 0.35*(1+tanh((time-9.01e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.1e-09)/1.14e-11)) + -0.35*(1+tanh((time-4.2e-09)/1.14e-11)) + -0.35*(1+tanh((time-6.4e-09)/1.14e-11)) + -0.35*(1+tanh((time-8.4e-09)/1.14e-11)) + -0.35*(1+tanh((time-1.065e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.26e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.49e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.68e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.915e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.1e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.345e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.52e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.76813e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.94e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.19125e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.36e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.61438e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.78e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.0375e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.2e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.46063e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.62e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.88375e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.04e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.30688e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.46e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.73e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.88e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.15313e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.3e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.57625e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.72e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.99938e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.14e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.4225e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.56e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.84563e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.98e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.26875e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.4e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.69188e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.82e-08)/1.14e-11)) + -0.35*(1+tanh((time-9.115e-08)/1.14e-11))
rref ref_src ref_pad 200
Nref1 ref_b ref_pad vss vss nmos_rvt l=20n nfin=2
Nref2 ref_b ref_pad vdd vdd pmos_rvt l=20n nfin=2
Nref3 ref ref_b vss vss nmos_rvt l=20n nfin=2
Nref4 ref ref_b vdd vdd pmos_rvt l=20n nfin=2
bfbk fbk_src 0 v=0.35*(1+tanh((time-1.05e-09)/1.14e-11)) + 0.35*(1+tanh((time-3.25e-09)/1.14e-11)) + 0.35*(1+tanh((time-5.25e-09)/1.14e-11)) + 0.35*(1+tanh((time-7.5e-09)/1.14e-11)) + 0.35*(1+tanh((time-9.45e-09)/1.14e-11)) + 0.35*(1+tanh((time-1.175e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.365e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.6e-08)/1.14e-11)) + 0.35*(1+tanh((time-1.785e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.03e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.205e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.45313e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.625e-08)/1.14e-11)) + 0.35*(1+tanh((time-2.87625e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.045e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.29938e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.465e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.7225e-08)/1.14e-11)) + 0.35*(1+tanh((time-3.885e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.14563e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.305e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.56875e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.725e-08)/1.14e-11)) + 0.35*(1+tanh((time-4.99188e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.145e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.415e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.565e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.83813e-08)/1.14e-11)) + 0.35*(1+tanh((time-5.985e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.26125e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.405e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.68438e-08)/1.14e-11)) + 0.35*(1+tanh((time-6.825e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.1075e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.245e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.53063e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.665e-08)/1.14e-11)) + 0.35*(1+tanh((time-7.95375e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.085e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.37688e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.505e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.8e-08)/1.14e-11)) + 0.35*(1+tanh((time-8.925e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.1e-09)/1.14e-11)) + -0.35*(1+tanh((time-4.3e-09)/1.14e-11)) + -0.35*(1+tanh((time-6.3e-09)/1.14e-11)) + -0.35*(1+tanh((time-8.55e-09)/1.14e-11)) + -0.35*(1+tanh((time-1.05e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.28e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.47e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.705e-08)/1.14e-11)) + -0.35*(1+tanh((time-1.89e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.135e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.31e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.55813e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.73e-08)/1.14e-11)) + -0.35*(1+tanh((time-2.98125e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.15e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.40438e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.57e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.8275e-08)/1.14e-11)) + -0.35*(1+tanh((time-3.99e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.25063e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.41e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.67375e-08)/1.14e-11)) + -0.35*(1+tanh((time-4.83e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.09688e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.25e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.52e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.67e-08)/1.14e-11)) + -0.35*(1+tanh((time-5.94313e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.09e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.36625e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.51e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.78938e-08)/1.14e-11)) + -0.35*(1+tanh((time-6.93e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.2125e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.35e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.63563e-08)/1.14e-11)) + -0.35*(1+tanh((time-7.77e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.05875e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.19e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.48188e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.61e-08)/1.14e-11)) + -0.35*(1+tanh((time-8.905e-08)/1.14e-11)) + -0.35*(1+tanh((time-9.03e-08)/1.14e-11))
rfbk fbk_src fbk_pad 200
Nfbk1 fbk_b fbk_pad vss vss nmos_rvt l=20n nfin=2
Nfbk2 fbk_b fbk_pad vdd vdd pmos_rvt l=20n nfin=2
Nfbk3 fbk fbk_b vss vss nmos_rvt l=20n nfin=2
Nfbk4 fbk fbk_b vdd vdd pmos_rvt l=20n nfin=2
bclr clr_src 0 v=0
rclr clr_src clr_pad 200
Nclr1 clr_b clr_pad vss vss nmos_rvt l=20n nfin=2
Nclr2 clr_b clr_pad vdd vdd pmos_rvt l=20n nfin=2
Nclr3 wide_clr clr_b vss vss nmos_rvt l=20n nfin=2
Nclr4 wide_clr clr_b vdd vdd pmos_rvt l=20n nfin=2
Xpfd ref fbk dz_en wide_clr up dn wide vdd vss pfd
Nlup1 up_load up vss vss nmos_rvt l=20n nfin=2
Nlup2 up_load up vdd vdd pmos_rvt l=20n nfin=2
Clup up vss 1f
Nldn1 dn_load dn vss vss nmos_rvt l=20n nfin=2
Nldn2 dn_load dn vdd vdd pmos_rvt l=20n nfin=2
Cldn dn vss 1f
Nlwide1 wide_load wide vss vss nmos_rvt l=20n nfin=2
Nlwide2 wide_load wide vdd vdd pmos_rvt l=20n nfin=2
Clwide wide vss 1f

.options method=trap
.tran 1p 9.125e-08 0 3e-12 uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd_slice.txt v(ref) v(fbk) v(up) v(dn)
echo MAJOR END
.endc
.end
