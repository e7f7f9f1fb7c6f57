# Solver tolerance of the loop bench

The settling run and the two ten-cycle runs of the loop bench run with trap integration at
reltol 1e-4, ten times tighter than the ngspice default, because that tolerance was first set to
keep the transistor loop from collapsing (note on the time step collapse). The tolerance of each
deck is now a constant of benches/loop.py (SETTLE_RELTOL, TEN_RELTOL), printed beside each
figure as `settle_reltol` and `ten_reltol`. The preparation (free-running runs and placement
run) keeps the 1e-4 of its deck.

## Study

`make tolerance-study-CORNER RELTOLS=...` (`python3 benches/loop.py tolerance-study`) makes one
preparation at the corner's lock point (MAJOR_LOCK_POINT, tt 4,0.3755, ss 1,0.3416, ff 7,0.3355
V) and then runs the ten-cycle pair and the settling run at each tolerance of MAJOR_RELTOLS from
that one preset state and placement. STUDY_DECKS (MAJOR_STUDY_DECKS) can leave either deck
out. Every run starts 45 ps from lock (START_OFFSET), as the bench now does.

Runs, schematic, wire 1:

| Corner | Command | Tree |
|---|---|---|
| tt, ss | `make tolerance-study-tt RELTOLS=1e-4,1e-3,3e-4` and the same at ss | commit c4b7487 |
| ff | the same at ff, stopped during its ten-cycle pair at 1e-3 to free a core; the ten-cycle pair at 1e-4 is kept | commit c4b7487 |
| ff | `make tolerance-study-ff RELTOLS=1e-4,1e-3 STUDY_DECKS=settle` | commit f4e48ea |

The two ff preparations gave the same refined vctrl (0.33735 V), start_ppm, Kss and Kvco, and
both ran at 2 ps after the placement run collapsed at 3 ps. Wire 2 was not run. The machine was
shared with other runs (load 8 to 22 on 8 cores), so CPU figures carry about 10% of spread.

The tolerances were fixed before any figure at 1e-3 or 3e-4 was read:

| Figure | Tolerance |
|---|---|
| wander_ps | 0.05 ps |
| start_error_ps | 0.1 ps |
| settle_error_pct, ten_cycle_error_pct | 1 point |
| ten_count_errors and the checks of the pair | identical |
| ten_last_error_ps, ten_early_last_error_ps, ten_difference_last_ps | 0.2 ps |
| ten_vctrl_change_mv, ten_early_vctrl_change_mv | 0.01 mV |
| power_mw | 1% |

## Ten-cycle runs

| Corner | reltol | Count errors | Last error, late and early (ps) | d_10 (ps) | ten_cycle_error_pct | vctrl change, late and early (mV) | power_mw | CPU, late and early (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-4 | 0 | -1.846, 5.228 | -7.074 | 2.75 | -0.2522, -0.0166 | 1.1062 | 333, 346 |
| tt | 3e-4 | 0 | -1.878, 5.124 | -7.002 | 2.21 | -0.2514, -0.0186 | 1.1062 | 301, 296 |
| tt | 1e-3 | 0 | -1.903, 5.273 | -7.176 | 3.52 | -0.2535, -0.0178 | 1.1062 | 317, 297 |
| ss | 1e-4 | 0 | -5.103, 5.296 | -10.399 | 5.43 | -0.2394, -0.0097 | 0.9627 | 321, 355 |
| ss | 3e-4 | 5 | 549.5, 535.4 | 14.135 | 236.24 | -5.821, -8.229 | 0.9499 | 300, 317 |
| ss | 1e-3 | 5 | 549.6, 535.4 | 14.225 | 237.13 | -5.830, -8.232 | 0.9499 | 311, 313 |
| ff | 1e-4 | 0 | -4.281, -0.189 | -4.092 | 1.36 | -0.2888, -0.0648 | 1.2602 | 491, 480 |

At tt both looser tolerances stayed within every tolerance. At ss both failed in the same way.
In the late run at 1e-3 the transistor div16 raised fbk at 10.775 ns, a nanosecond before the
edge that the 1e-4 run gives (11.776 ns), so the PFD raised dn at 11.281 ns and vctrl fell by
24 mV in that reference cycle. Five reference periods of the two runs then held 15 ph0 edges. The divider
is TSPC logic, whose dynamic nodes hold their state as charge, and a looser tolerance lets that
charge drift far enough to miscount.

The time step explains why the saving was only 8 to 12%. Every transistor run stepped at its
maximum step almost throughout (15841 time points over 47.5 ns at tt at 1e-4, 15836 at 1e-3), so a
looser tolerance saves only Newton iterations. The ten-cycle deck stays at 1e-4.

## Settling run

| Corner | reltol | Step | wander_ps | start_error_ps | settle_error_pct | Time points | Settling run CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1e-4 | 3 ps | 0.5721 | 42.507 | 0.40 | 172450 | 1432 |
| tt | 1e-3 | 3 ps | 0.5039 | 42.409 | 1.06 | 169783 | 1396 |
| ss | 1e-4 | 3 ps | 0.4895 | 41.660 | 3.01 | 212993 | 1663 |
| ss | 1e-3 | 3 ps | 0.6112 | 41.600 | 2.93 | 210177 | 1754 |
| ff | 1e-4 | 2 ps | 0.3859 | 42.274 | 2.92 | 201280 | 1558 |
| ff | 1e-3 | 2 ps | 0.3860 | 42.275 | 2.92 | 201272 | 1736 |

The runs are 124, 155 and 98 reference cycles at tt, ss and ff. At 1e-3 the wander moved by
0.068 ps at tt and 0.122 ps at ss, beyond its 0.05 ps, and the start error at tt by 0.098 ps,
at the edge of its 0.1 ps. Only ff stayed within every tolerance. The settling run, too, steps
at its maximum step almost throughout (2.9 ps on average at tt), and at 1e-3 it took 1.5% fewer
time points. Its CPU fell by 2.5% at tt and rose by 5 and 11% at ss and ff, within the spread of
the loaded machine. The settling deck stays at 1e-4.

The settling runs at 3e-4 at tt and ss were stopped after they had started, because the saving
at 1e-3 already bounds what an intermediate tolerance could give, and it lies within the spread
of the CPU figures.

## Decision

Both decks keep reltol 1e-4 (SETTLE_RELTOL and TEN_RELTOL). A looser tolerance failed the
ten-cycle runs at ss through a miscount of the transistor div16, moved the settling run's
wander by more than its tolerance at tt and ss, and saved at most 12% of a ten-cycle pair and
2.5% of a settling run, because both decks step at their maximum step.

## Other settings tried

Both were run by hand with ngspice on a copy of the tt run folder of the late ten-cycle run at
1e-4 (the deck, its circuit and its preset state), and the figures were taken with the bench's
own functions (`ten_cycle_figures`).

| Setting | Run | Result |
|---|---|---|
| KLU in place of the default sparse solver (`.options klu`) | the first 10 ns | 70.6 s of CPU against 66.2 s, 3357 against 3355 time points |
| 4 ps maximum step against 3 ps | the whole late run | ran through in 281 s of CPU against 333 s and 12165 time points against 15841, but the last error read +13.75 ps against -1.85 ps and vctrl rose by 0.10 mV against a fall of 0.25 mV |

Device evaluation, not the linear solve, sets the cost of a time point, and the maximum step
sets the number of points. At 4 ps the loop no longer corrects the right way, so neither was
kept.

## Repeated work in a loop point

The preparation at tt took 405 s of CPU for the refine and placement (three free-running runs of
14 ns and a placement run of 12.6 ns, all on transistors), 134 s for the detector and pump block
bench (its ring point ran 24 s of wall time on the loaded machine) and 20 s for the div16
bench. At ss the same parts took 387, 139 and 13 s. At ff the refine needed a fourth free-running run and the placement run collapsed
at 3 ps before it ran at 2 ps, so the refine and placement took 688 s.

The placement run now takes the preset state of the refine's last free-running run, which sits
at the same band and vctrl, instead of solving the same operating point again. The operating
point costs 1.3 s of CPU, and the state is the same one (a test of the bench checks that the
placement receives it).

The free-running runs cannot be shortened without moving the refined vctrl. Their frequency is
counted from 5 ns to 14 ns. Counted only to 10, 11 or 12 ns in the same waveforms of the study's
free-running runs, it moved by up to 150 ppm at tt, 74 ppm at ss and 210 ppm at ff, and at the
kept point by up to 17, 45 and 75 ppm, because vctrl and the ring's filtered share still settle
after the start. That is as much as the 100 ppm to which the refine converges. The ring search
of the sign-off form (major.ring.find_lock_point, 5 to 7 ring runs) and the block bench's ring
point run another circuit (the ring alone with its loads) at other points, so the macro's runs
cannot stand in for them without moving Kss and the lock point.

## Start 45 ps from lock

The bench now starts the settling run 45 ps late against its lock estimate (START_OFFSET)
instead of 36 ps. In the study runs above (1e-4, wire 1) the start error was 42.5, 41.7 and
42.3 ps at tt, ss and ff, against 33.4, 32.6 and 33.0 ps in the sign-off run of CI at 93cad42,
and the run lengths from the loop equations were 124, 155 and 98 cycles. At the same Kss,
Kvco and filter the equations give 117, 145 and 94 cycles from a 36 ps start (`run_cycles` of
the bench), so the longer start lengthens the settling run by 4 to 7%. The wander (0.57, 0.49
and 0.39 ps) and settle_error_pct (0.40, 3.01 and 2.92) stayed within their rows. Wire 2, where ss started 30.6 ps out at 36 ps, was not
run.

## CPU of a loop point

CPU of one core on this machine, wire 1, from the bench's own cpu lines in the study runs
(reltol 1e-4, 45 ps start). Preparation is the refine and placement, the detector and pump block
bench and the div16 bench. The settling run's own placement run is not counted.

| Corner | Preparation | Ten-cycle pair | Settling run | Sum |
|---|---|---|---|---|
| tt | 405 + 134 + 20 s | 679 s | 1432 s | 2670 s |
| ss | 387 + 139 + 13 s | 676 s | 1663 s | 2878 s |
| ff | 688 + 139 + 12 s (604 + 107 + 15 s in the second preparation) | 971 s | 1558 s | 3368 s |

No kept change moves these figures by more than the 1.3 s of the operating point that the
placement run no longer solves. The sign-off run at 93cad42 took 1195 to 1450 s a point on a
machine that runs ngspice about 2.2 times faster, which is 2630 to 3190 s here.
