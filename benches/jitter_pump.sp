* noise of the sub-sampling pump during its pulse, as current into vctrl held at the lock point
* run by benches/jitter.py in a folder that holds header.spice (models and corner) and
* cells.spice (the blocks)
.include header.spice
.include cells.spice

* held samples and vctrl at the lock point
.param common=0.35
.param diff=0
.param vctrl_hold=0.35

vsupply vdd 0 {vdd}
vground vss 0 0

* bias, its other outputs into the input diodes they feed
xbias ibias_ring ibias_cp ibias_ss vmid vdd vss bias
Nring_load ibias_ring ibias_ring vss vss nmos_rvt l=40n nfin=6
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2

* the hold capacitors' own kT/C is budgeted apart, so the samples come from sources here
vsp vsp 0 dc {common + diff / 2} ac 1
vsn vsn 0 dc {common - diff / 2}

* pulse high and the pump enabled, the state in which its noise reaches vctrl
vpulse pulse 0 {vdd}
vpulseb pulseb 0 0
xsscp vsp vsn pulse pulseb vdd ibias_ss out vdd vss sscp

* vctrl held; its current becomes a voltage across 1 ohm
vhold out 0 {vctrl_hold}
hsense sense 0 vhold 1

.control
op
print i(vhold)
noise v(sense) vsp dec 20 10k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata jitter_pump.txt onoise_spectrum
echo MAJOR END
.endc
.end
