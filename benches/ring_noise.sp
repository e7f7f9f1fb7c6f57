* noise of the ring's control path, bias included, referred to vctrl
* header.spice (models and corner) and cells.spice (the blocks) sit beside the deck in its run folder
.include header.spice
.include cells.spice

.param vc=0.35 vbot=0.3 b0=0 b1=0 b2=0

* supplies
vsup vdd 0 {vdd}
vground vss 0 0
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}

* control input
vctrl vctrl 0 dc {vc} ac 1

* references
xbias ibias ibias_cp ibias_ss vmid vdd vss bias
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2
Nss_load ibias_ss ibias_ss vss vss nmos_rvt l=40n nfin=2

* preset released, so the filter resistor is in place
vpreset preset 0 0

* starving network with the ring's footer node held at its mean in oscillation
xstarve vctrl band0 band1 band2 ibias preset vbot vdd vss ring_starve
vhold vbot 0 {vbot}
hsense sense 0 vhold 1k

* ngspice -D name=value sets any parameter or run setting below
.control
if $?vc
  alterparam vc = $vc
end
if $?vbot
  alterparam vbot = $vbot
end
if $?b0
  alterparam b0 = $b0
end
if $?b1
  alterparam b1 = $b1
end
if $?b2
  alterparam b2 = $b2
end
reset
op
print i(vhold)
noise v(sense) vctrl dec 10 100k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ring_noise.txt inoise_spectrum onoise_spectrum
echo MAJOR END
.endc
.end
