* noise of the loop filter at vctrl with the pump's output open, preset released
* run by benches/jitter.py in a folder that holds header.spice (models and corner) and
* cells.spice (the blocks)
.include header.spice
.include cells.spice

.param vctrl_hold=0.35

vsupply vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vpreset preset 0 0

* the pumps seen as an ideal current source, which is their high output impedance in lock
itest 0 vctrl dc 0 ac 1

* the open preset switches leave vctrl without a dc path; 1 GOhm to the lock level gives one
* and is kept out of the noise, so that only the filter's own devices are counted
vlock lock 0 {vctrl_hold}
rdc vctrl lock 1g noisy=0
xfilter vctrl preset vmid vdd 0 loop_filter

.control
op
noise v(vctrl) itest dec 20 10k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata jitter_filter.txt onoise_spectrum
echo MAJOR END
.endc
.end
