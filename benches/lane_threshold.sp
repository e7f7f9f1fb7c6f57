* switching threshold of a lane inverter, where a phase line's edge reaches the lane
.include header.spice
.include lanes.sp

vsup vdd 0 {vdd}
vground vss 0 0
vin in 0 0
xlane in vdd vss lane_load

.control
dc vin 0 0.8 0.5m
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(in) v(xlane.y0)
echo MAJOR END
.endc
.end
