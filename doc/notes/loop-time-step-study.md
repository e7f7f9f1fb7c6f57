# Maximum time step of the loop bench

The plan runs the transistor loop with trap at 50 steps a ring cycle (5 ps) if a 1 ps maximum step
gives the same wander within 0.1 ps. These runs were made at tt, wire 1, all from band 4 and a
preset vctrl of 0.33935 V refined by the bench to about 0.3386 V, with the first reference edge at
4.744 ns (`MAJOR_LOCK_POINT=4,0.33935 MAJOR_MAX_STEP=... python3 benches/loop.py`).

| Maximum step | Wander (ps) | Start error (ps) | CPU (s) |
|---|---|---|---|
| 5 ps | none, the step collapsed and the bench reran at 3 ps | | |
| 3 ps | 0.130 | 37.85 | 1476 |
| 1 ps | none, the closed run passed the runner's 1 hour time-out | | over 3600 |

The 1 ps comparison has not been completed, so the condition of the plan is not shown. The 5 ps
step is kept in the bench because the runs that did complete at 5 ps (tt wire 2 with 0.221 ps, and
ss with 0.148 and 0.142 ps) lie within the spread of the 3 ps runs, and because a 1 ps run takes
over an hour of one core. The comparison stays open in signoff/pending.
