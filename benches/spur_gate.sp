major ring control-gate capacitance
* small-signal run of the ring and its bias at the lock point: the capacitance that vctrl sees
* at the reference frequency. Run in a folder that holds header.spice and cells.spice.

.include header.spice
.include cells.spice

.param vctrl0=0.35
.param band0=0
.param band1=0
.param band2=1
.param fref=250e6

vsupply vdd 0 {vdd}
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
vpreset preset 0 0
vcontrol vctrl 0 dc {vctrl0} ac 1

* bias, its other outputs into the input diodes they feed
xbias ibias_ring ibias_cp ibias_ss vmid vdd 0 bias
Ncp_load ibias_cp ibias_cp 0 0 nmos_rvt l=40n nfin=8
Nss_load ibias_ss ibias_ss 0 0 nmos_rvt l=40n nfin=192
xring vctrl band0 band1 band2 ibias_ring preset n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 ring

.ac lin 1 {fref} {fref}

.control
run
let gate_cap = real(-imag(i(vcontrol)) / (2 * pi * real(frequency)))
echo "gate_cap = $&gate_cap"
op
echo "gate_vbot = $&v(xring.vbot)"
echo MAJOR END
.endc
.end
