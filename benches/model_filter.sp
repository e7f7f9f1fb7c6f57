* loop filter impedance at vctrl, preset open
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vpreset preset 0 0
itest 0 vctrl dc 0 ac 1

* the open preset switches leave vctrl without a dc path, and the operating point failed at ff;
* 1 GOhm adds 1 nS to Re(Y), against 83 uS for the filter resistor
rdc vctrl vmid 1g
xfilter vctrl preset vmid vdd 0 loop_filter

.control
ac dec 20 1k 10g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
wrdata model_filter.txt zr zi
echo MAJOR END
.endc
.end
