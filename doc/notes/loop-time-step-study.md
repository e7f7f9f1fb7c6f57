# Maximum time step of the loop bench

The plan runs the transistor loop with trap at 50 steps a ring cycle (5 ps) if a 1 ps maximum step
gives the same wander within 0.1 ps. These runs were made at tt, wire 1, all from band 4 and a
preset vctrl of 0.33935 V refined by the bench to about 0.3386 V, with the first reference edge at
4.744 ns (`MAJOR_LOCK_POINT=4,0.33935 MAJOR_MAX_STEP=... python3 benches/loop.py`).

| Maximum step | Wander (ps) | Start error (ps) | CPU (s) |
|---|---|---|---|
| 5 ps | none, the step collapsed and the bench reran at 3 ps | | |
| 3 ps | 0.130 | 37.85 | 1476 |
| 1 ps | 0.096 | 37.84 | about 3000 for the closed run alone |

The bench's own 1 ps run passed the runner's 1 hour time-out on a loaded machine. Its closed-loop
deck was then run by hand with ngspice on an idle machine, and the wander was taken from its
waveforms with the bench's measurement functions.

The 3 ps and 1 ps runs agree within 0.034 ps of wander and 0.01 ps of start error, so the plan's
condition holds at 3 ps (83 steps a ring cycle). It is not shown at 5 ps, because the 5 ps run from
this start collapsed. The bench still starts at 5 ps and falls back to 3 ps and 2 ps, and the runs
that completed at 5 ps (tt wire 2 with 0.221 ps, ss with 0.148 and 0.142 ps) met the row. The 5 ps
comparison stays open in signoff/pending.

## Final ring

The loop bench now starts every run at 3 ps and falls back to 2 ps (see the note on the time step
collapse). The lock figures of the final ring came from 3 ps at tt, wire 1, and from 2 ps at ff,
wire 1, where the 3 ps run collapsed 80 ps after the first reference edge. The two-run form was
then run at a 1 ps maximum step at the lock point of each corner, wire 1, outside CI (`make
step-study` at tt, and the same command with MAJOR_CORNER and MAJOR_LOCK_POINT at ss and ff, at
commit 414f7c2). The CI figures are those of the sign-off run at 5841516, the same circuit and
bench.

| Corner | Step in CI | Wander, CI | Wander, 1 ps | Settling run, 1 ps | Ten-cycle run, 1 ps |
|---|---|---|---|---|---|
| tt | 3 ps | 0.528 ps | 0.486 ps | 2698 s of one core | last error -3.60 ps against -3.48 ps at 3 ps |
| ss | 3 ps | 0.571 ps | 0.516 ps | 2854 s | last error -6.34 ps |
| ff | 2 ps | 0.484 ps | 0.450 ps | 1989 s | last error -3.01 ps |

The wander agrees within 0.042 ps at tt, 0.055 ps at ss and 0.034 ps at ff, so the plan's
condition holds for the steps that CI uses at every corner, wire 1. The settling-time comparison
with the loop equations gave 0.20%, 2.01% and 1.22% at 1 ps, against 0.36%, 2.70% and 1.28% in
CI. Wire 2 was not run at 1 ps.

## Settling run at 5 ps

The settling run (behavioural ring and div16, every other block on transistors) was run at a 5 ps
maximum step against 3 ps, from one preparation at each corner (`python3 benches/loop.py settle-study`, the command
of `make step-study-tt` and `make step-study-ss`, wire 1, lock points band 4 at 0.351 V and band 1 at 0.2904 V), to see
whether 50 steps a ring cycle would cut its cost. 5 ps was to be adopted where the wander agreed
within 0.1 ps and settle_error_pct within 1 point.

| Corner | Step | Wander (ps) | Start error (ps) | settle_error_pct | Settling run CPU (s) |
|---|---|---|---|---|---|
| tt | 3 ps | 0.551 | 37.33 | 0.92 | 1100 |
| tt | 5 ps | none, time step too small at node ref at 12.05 ns | | | |
| ss | 3 ps | 0.570 | 37.29 | 1.58 | 1406 |
| ss | 5 ps | 0.587 | 37.48 | 1.11 | 1295 |

At tt the 5 ps run collapsed at the first reference edge of its placement run, the BSIM-CMG
failure at PFD resets that the transistor runs meet at 5 ps. At ss it ran through and agreed
(0.018 ps of wander, 0.47 points), but saved only 8% of the CPU, because the local truncation
error, not the maximum step, sets most steps once the taps, sampler and PFD switch at 4 GHz. The
settling run therefore stays at 3 ps, with 2 ps as its fall-back. The runs were made on a machine
that other runs shared, so the CPU figures carry about 10% of spread.
