# Settling tail left 1.06 ps of wander at tt

The first whole-transistor loop run at tt, wire 1, settled from a 31.1 ps start error to within
about 5 ps in 16 reference cycles, and then drifted another 4 ps over the next 48 cycles with vctrl
constant to 60 uV. The wander over the last 16 cycles was 1.06 ps, over the 1 ps limit. The ss runs
of the same design gave 0.32 and 0.29 ps.

The drift is the slow closed-loop pole next to the filter zero. The proportional path through R
corrects the phase quickly, but the charge that reaches C1 during that transient has to bleed back
with a time constant near R C1 (320 ns with C1 at 26.6 pF). The tail's amplitude goes as the zero
frequency over the crossover, and its slope over a 64 ns window as the square of the zero
frequency. The ring's fine gain came out near 5.2 GHz/V against the 3.2 GHz/V of the plan, which
changes the crossover but not the tail's time constant.

C1 is now 53.2 pF, which puts the zero at 0.25 MHz and quarters the slope of the tail. The phase
margin rises a few degrees and the bandwidth hardly moves. The preset switch of C1 and the vmid
buffer were sized for the smaller capacitor, so the preset now takes about twice as long.

The same ss runs gave a start error of 28.2 ps at wire 2, under the 30 ps row, because the lock
point estimated from the open-loop run was 12 ps off. The reference now starts 45 ps late against
the estimate instead of 40 ps.
