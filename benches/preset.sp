major preset state
* operating point of the whole macro with vctrl held at its preset value and the ring nodes
* held in a running pattern, from which benches/loop.py writes the .ic lines of the loop deck.
* Run in a folder that holds header.spice and circuit.spice, where circuit.spice carries the
* switched pumps and the latch blocks (sscp, cp, pfd, div16) in their behavioural forms,
* because their floating source-switch and dynamic nodes leave the transistor operating point
* without a solution.

.include header.spice
.include circuit.spice

.param band0=0
.param band1=0
.param band2=1
.param vctrl0=0.34

vsupply vdd 0 {vdd}
vlane vdd_lane 0 {vdd}
vreference ref 0 0
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
vfll fll_en 0 0
vdz dz_en 0 {vdd}
vss ss_en 0 0
vpreset preset 0 0
vclear wide_clr 0 0
vhold vctrl 0 {vctrl0}

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major

xlane0 ph0 vdd_lane 0 lane_load
xlane1 ph1 vdd_lane 0 lane_load
xlane2 ph2 vdd_lane 0 lane_load
xlane3 ph3 vdd_lane 0 lane_load
xlane4 ph4 vdd_lane 0 lane_load
xlane5 ph5 vdd_lane 0 lane_load
xlane6 ph6 vdd_lane 0 lane_load
xlane7 ph7 vdd_lane 0 lane_load

* the ring starts from a snapshot of a running ring, because from its own operating point
* with the nodes kicked it fell into its latched state at tt
.ic v(xmajor.n0)={vdd} v(xmajor.n1)=0 v(xmajor.n2)=0 v(xmajor.n3)=0
.ic v(xmajor.n4)=0 v(xmajor.n5)={vdd} v(xmajor.n6)={vdd} v(xmajor.n7)={vdd}

* the operating point of a transient holds the .ic nodes, that of op does not
.tran 1f 1f

.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt all
echo MAJOR END
.endc
.end
