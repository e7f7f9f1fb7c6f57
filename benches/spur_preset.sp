major spur bench preset state
* operating point of the spur bench's blocks with vctrl held at the lock point and the ring
* nodes held at their levels at time zero, from which benches/spur.py writes the .ic lines of
* benches/spur.sp. Run in a folder that holds header.spice and circuit.spice, where
* circuit.spice carries the sscp, cp, pfd and div16 in their behavioural forms, because their
* floating source-switch and dynamic nodes leave the transistor operating point without a
* solution.

.include header.spice
.include circuit.spice

.param vctrl0=0.35
.param level0=0.5
.param level2=0.3
.param level4=0.5

vsupply vdd 0 {vdd}
vreference ref 0 0
vnode0 drive0 0 {level0}
vnode2 drive2 0 {level2}
vnode4 drive4 0 {level4}
rring0 drive0 n0 200
rring2 drive2 n2 200
rring4 drive4 n4 200
vfll fll_en 0 0
vdz dz_en 0 {vdd}
vss ss_en 0 {vdd}
vpreset preset 0 0
vclear wide_clr 0 0
vhold vctrl 0 {vctrl0}

xmajor ref n0 n2 n4 fll_en dz_en ss_en preset wide_clr sscp_out cp_out filter_in wide vdd 0
+ major_spur
vsscp sscp_out vctrl 0
vcp cp_out vctrl 0
vfilter filter_in vctrl 0

.op

.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt all
echo MAJOR END
.endc
.end
