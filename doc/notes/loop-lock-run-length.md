# Lock at tt missed on a run of three slowest-pole time constants

On the final ring the loop bench ran three time constants of the slowest closed-loop pole (300 ns
at tt) from a start about 48 ps from lock. The tt runs ended with 1.25 ps (wire 1) and 1.13 ps
(wire 2) of wander over the last 16 reference cycles, against 1 ps.

## Cause

The offset fell from -61 ps to -11 ps by cycle 40 and then crept back by about 0.06 ps a cycle.
That is the return of the loop's own overshoot through its slowest pole (99 ns at tt), which the
loop equations show as well. A step response of the loop equations (`major/loopgain.py` with a
second-order Pade delay, Kss 0.087 uA/rad, Kvco 3.64 GHz/V, 12 kOhm, 14 pF, 0.2 pF) gives
1.9 ps of wander for the same start and run, and a sweep of R, C1, C2 and Kss within the
bandwidth and phase-margin rows found no filter that brings a 75-cycle run under 1 ps. The tail
after three time constants is simply too large against a 16-cycle window when the start is
near 50 ps.

## Fix

The bench starts 36 ps late against its lock estimate instead of 45 ps, so the start error
stays above the 30 ps of the lock_start row with the estimate's error at tt and ff, and it runs
3.5 time constants. Two runs at tt on the final design (`python3 benches/loop.py` with
MAJOR_LOCK_POINT=4,0.351 and 4,0.357) gave:

| Wire | Start error | Run | Wander | Step | CPU |
|---|---|---|---|---|---|
| 1 | 38.0 ps | 348 ns, 3.50 time constants | 0.743 ps | 3 ps | 1870 s |
| 2 | 37.1 ps | 348 ns, 3.53 time constants | 0.664 ps | 3 ps | 1815 s |

The fix was not enough at ff. In the sign-off run at the same commit, tt gave 0.833 and
0.667 ps, but ff ended with 2.01 ps at wire 1 and 1.93 ps at wire 2 on runs of 3.5 time
constants from a 37 ps start. A count of time constants does not fit every corner, because the
undershoot decays more slowly against the slowest pole where the phase margin is lower (66 deg
at ff against 70 at tt).

## Run length from the loop equations

The bench now runs the fewest cycles after which the step response of the loop equations, from
the same start error, keeps its wander over the last 16 cycles within 0.5 ps (`run_cycles` in
benches/loop.py). With the constants of the sign-off run that is about 113 cycles at tt, 128 at
ss and 95 at ff, so a whole transistor run takes 44 to 55 minutes of one core, past the 30
minutes after which the specification's two-run form of the lock rows stands in. The whole
transistor runs are kept as make targets outside CI (`make lock-transistor-tt`, `-ss`, `-ff`,
lock points 4/0.351, 1/0.2904 and 7/0.317, WIRE=2 for doubled wire loads). Their results, schematic, no operating
point and no shunt:

| Corner, wire | Start error | Run | Step | Wander | Power | CPU |
|---|---|---|---|---|---|---|
| tt, 1 | 37.1 ps | 452 ns, 4.55 slowest-pole time constants | 3 ps | 0.448 ps | 1.18 mW | 2644 s |
| tt, 2 | 36.2 ps | 456 ns, 4.62 time constants | 3 ps | 0.322 ps | 1.22 mW | 2470 s |
| ss, 1 | 38.4 ps | 512 ns, 3.01 time constants | 3 ps | 0.793 ps | 1.06 mW | 2818 s |
| ss, 2 | 37.3 ps | 512 ns, 3.00 time constants | 3 ps | 0.671 ps | 1.11 mW | 2778 s |
| ff, 1 | 37.6 ps | 380 ns, 5.66 time constants | 2 ps (3 ps collapsed) | 0.192 ps | 1.26 mW | 3309 s |
| ff, 2 | 34.1 ps | 380 ns, 5.66 time constants | 3 ps | 0.366 ps | 1.30 mW | 2567 s |

These runs took their run length and slowest pole from the fixed Kss of 0.087 uA/rad scaled by
1/rfac, which the bench used before it fitted Kss on the block bench. Every corner and wire
setting meets the 1 ps of the lock row on transistors alone. At ss the offset reached -3.6 ps
near cycle 72 and then crept back by about 0.06 ps a cycle, so its margin is the smallest. In
CI the lock rows come from the two-run form, described in the note on that form.

## After the ring's resize

With the resized ring, its 128-cycle preset and the pump's 1:3 output mirrors (commit 61f479f), the whole transistor runs were made again at wire 1 (`make lock-transistor-tt` and `-ss` on a copy of that tree, lock points 4/0.3755 and 1/0.3416 from the ring bench, schematic, no operating point and no shunt). Each run's length comes from the loop equations with Kss fitted on the block bench.

| Corner, wire | Start error | Run | Step | Wander | Power | Settling time to 5%, run and loop equations | settle_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 38.9 ps | 444 ns, 4.19 time constants, 111 cycles | 3 ps | 0.417 ps | 1.04 mW | 252.9 and 276.4 ns | 9.29 | 2762 s |
| ss, 1 | 44.2 ps | 528 ns, 3.19 time constants, 132 cycles | 3 ps | 0.828 ps | 0.89 mW | 354.4 and 335.3 ns | 5.39 | 3069 s |

Both meet the 1 ps of the lock row on transistors alone and the 20% of the model agreement row. After the first fast correction the edge offset still creeps with the slowest pole (106 ns at tt, 166 ns at ss): from -14.7 ps at cycle 36 to -18.0 ps at cycle 108 at tt, and by about 0.06 ps a cycle at the end of the ss run. The runs at ff and at wire 2 were not repeated.
