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

## C1 chosen again with the rescaled pump

With the sub-sampling pump rescaled for about 5 MHz (see the note on the pump common mode), C1 of
53.2 pF put the slowest closed-loop pole at about 0.6 us, so a run long enough to settle it would
cost hours, and the preset and the acquisition slowed. The tail is judged instead on a run of
three time constants of that pole, which the loop bench computes from the loop equations with the
Kvco it measures and prints as slowest_tau_ns and run_ns.

C1 is now 14 pF and C2 0.2 pF. By the loop equations (`major/loopgain.py`), with Kss scaled to
5 MHz at a Kvco of 5.2 GHz/V and swept over 0.8 to 1.2 times that Kvco and the 20% spread of R and
C with gm R held, these values give:

| C1, C2 | bandwidth | least phase margin | slowest pole at tt | slowest pole, worst |
|---|---|---|---|---|
| 10 pF, 0.2 pF | 3.9 to 6.4 MHz | 52.9 deg | 90 ns | 118 ns |
| 12 pF, 0.2 pF | 3.9 to 6.3 MHz | 57.4 deg | 85 ns | 159 ns |
| 14 pF, 0.2 pF | 3.9 to 6.3 MHz | 61.0 deg | 86 ns | 198 ns |
| 16.6 pF, 0.2 pF | 3.9 to 6.2 MHz | 64.6 deg | 140 ns | 246 ns |
| 16.6 pF, 0.55 pF | 3.9 to 6.1 MHz | 60.5 deg | 133 ns | 242 ns |

14 pF is the smallest C1 that holds 60 degrees at every corner of that sweep, and its slowest pole
at tt (86 ns) lets a run of three time constants fit in about 260 ns, the length of the first-cut
run. The margin over 60 degrees is small, so the sweep must be repeated with the Kvco that the ring
bench measures at each corner and band.
