# Cost of the sign-off

CI runs the whole sign-off within 120 minutes, planned for 8 cores, so the sign-off is budgeted in
core-minutes of the host of the sign-off run at 93cad42: at most 185 now, with 170 as the aim,
and 275 once every bench is built, of which spur and phases take about 20 each, jitter about 35
and the logic's flow with its fault about 15. Hosts run ngspice 2 to 2.7 times apart, and not by
the same factor for every bench, so doc/cpu.md scales each run by the median ratio of three fixed
decks (speed/) to their CPU on that host and judges the budget at the least ratio. A 2-core host
cannot run the sign-off within CI's time. The run at 2fa9b6d used about 600 core-minutes. The
sign-off run of CI at c4f39d0 (`bash .ci/run` on a clean clone) used 365 core-minutes, 330 for
the rows and 35 for the faults, and took 59 minutes 38 s on 8 cores; doc/cpu.md, written from
each sign-off run, gives the CPU of every bench point and fault. On 2 cores the same run would
take at least 183 minutes.

## Host speed

The three decks in speed/ are frozen copies, at d73595c, of the ring bench's circuit (20 ns at
band 4 and vctrl 0.35 V), ten reference cycles of the settling run at tt, wire 1 (ring fit and
preset state taken once by speed/freeze_settle.py) and a slice of the pfd bench's dead-zone deck
(42 offsets at a 3 ps step). Each checks its end marker and one figure against its frozen value:
the ring's 3.8680 GHz within 0.2%, the last phase error of the slice, -38.898 ps, within 0.5 ps,
and the pfd's dead-zone offsets, 281.06 and 283.44 ps, within 2 ps with 34 pulses passed.

Their baselines on the host of the run at 93cad42 were estimated on 2026-12-22 on an 8-core host
that other runs shared. The benches below, unchanged since 93cad42, ran there with `signoff sim`
(pfd and ring at tt in the main tree, the others on the uncommitted tree of branch hostspeed,
whose benches and circuits are those of d73595c). Their dead zones, fixed shares at the band
search, lowest and highest ring frequencies, bandwidths and phase margins equal the results of
the run at 93cad42 to the printed digits:

| Bench, corner | cpu_s here, wire 1 and 2 | cpu_s at 93cad42 | Ratio |
|---|---|---|---|
| pfd, tt | 101.5, 92.8 | 47, 40 | 2.16, 2.32 |
| pfd, ss | 82.7, 85.6 | 30, 34 | 2.76, 2.52 |
| pfd, ff | 167.4, 203.0 | 64, 78 | 2.62, 2.60 |
| bias, tt | 67.9, 65.8 | 31, 31 | 2.19, 2.12 |
| bias, ss | 71.9, 72.4 | 31, 31 | 2.32, 2.34 |
| ring, tt | 605.0, 598.3 | 232, 223 | 2.61, 2.68 |
| model, tt | 439.6, 402.2 | 189, 182 | 2.33, 2.21 |

The median of the 14 ratios, 2.33, was taken as that host's speed. Five runs of the decks
(`python3 -m major.speed`, two at a time) took 73.9 to 94.2 s (ring), 151.8 to 172.3 s (settle)
and 90.2 to 108.2 s (pfd), and each baseline is the median of its deck divided by 2.33: ring 35.3,
settle 66.7 and pfd 40.5 s. The host speed that a single run of the decks gives there ranged from
2.28 to 2.58. The ring bench and the pfd at ss and ff ran about 2.6 times slower than at
93cad42, and the bias, the model and the pfd at tt 2.1 to 2.3 times, so the ratio depends on the
bench, and the spread of the decks' ratios is kept as the budget's margin.

## Where the CPU went

The loop bench took 2152 to 2803 s of one core a point, the model bench 1178 to 1442 s (three
lock runs of 132 to 191 s each among them) and the ring bench 470 to 660 s. The pump fault
reran the whole model bench at six points. The new rows range_low_temp, range_high_temp and
band_overlap_temp add eight ring points, four of which repeat the corner's own temperature with
the same figures, because signoff runs the corner's own temperature both for the rows at the
corner and as a temperature end of these rows.

## Cuts

| Part | Before | After | How |
|---|---|---|---|
| model bench a point | 1178 to 1442 s | 318 to 329 s (tt) | split into model and acquire; only the bands that reach 4.0 or 4.8 GHz are tuned (19 ring runs at tt, against 26) |
| acquire bench a point | (in the model bench) | 557 to 568 s (tt), 467 s (ss) | lock runs end 160 cycles after the lock flag rises and run at 5 ps |
| one lock run | 132 to 191 s | 33 to 71 s | as above |
| planted pump fault | the model bench at six points | the model bench alone | aimed at the short bench |
| detector and pump characteristic | 141 to 171 s | 38 to 47 s | a 2 ps step, eight ring periods a reference cycle, one settling cycle (block bench cost note) |
| dead-zone search and wide check | 158 to 298 s | 29 to 78 s | cycles sized to the offsets, 4 ps first step |
| ring bench a point | 467 to 525 s | 324 to 325 s (tt); 175 to 189 s away from the corner's own temperature | every ring run counts four periods after 0.3 ns; away from the corner's own temperature only the three points of the range rows |
| lock-point search of the loop bench | 13 ring runs | 5 to 7 | bisection, then only the points that place the target (ring lock-search note) |
| logic bench | 726 s for 9 cases, two at a time | 951 s for 12 cases, all at once | the restart and attempt-wrap cases run at 40 ps |

All figures are from `signoff sim` at tt unless another corner is named, on a machine that other
runs shared, so the CPU of a point spread by up to 10% between repeats.

Every ring run now counts its frequency over four periods after 0.3 ns, against six after
0.5 ns. From the same transient the shorter window moved band 0 at 0.5 V (7.27 GHz) by 0.05%,
band 4 at 0.35 V by 0.012% and band 7 at 0.2 V by 0.003%, for 26 to 29% less simulated time.
The tt ring bench then gave fmin 2.5721 against 2.572 GHz, fmax 7.2703 against 7.2721 GHz and
the least overlap 11.635 against 11.604% (wire 1).

At tt, wire 1 the three lock runs, ended 160 cycles after the lock flag, gave 2.098, 1.71 and
1.762 us both at a 2 ps and at a 5 ps maximum step, the lock times of the 4 us runs at 2 ps in the
sign-off run at 2fa9b6d, with the phase error at the lock flag within 0.4 ps. With every cut in
place (`signoff sim` of the acquire bench, wire 1 and 2) the search run gave 2.098 and 2.098 us
at tt, 2.118 and 2.098 us at ss and 2.106 and 2.114 us at ff, against 2.098 and 2.098, 2.110 and
2.098, and 2.110 and 2.118 us at 2fa9b6d. The runs with the lock band forced gave 1.826 and
1.774 us at ss (10% fast, as before) and 1.582 and 1.606 us, 1.686 and 1.630 us at ff (10% fast
and slow, against 1.578 and 1.602, 1.686 and 1.630). The 10% slow run at ss still does not lock.

At ff the first acquire run at 5 ps stopped on its own check that band 0 runs at its fitted
frequency before release: 9.6163 GHz against 9.6309 GHz fitted, 0.15% apart against a 0.1%
bound. The ring model's phase vector turns at f - fgrid, and trap integration at step h turns a
rotation of w at 2 atan(w h / 2) / h, about (w h)^2 / 12 slower, which for band 0 at ff, 10%
fast, is 14.7 MHz at 5 ps. The check now compares the measured frequency with the fitted one as
trap integration at the run's step gives it, and keeps its 0.1% bound. The lock band runs near
fgrid, where the slowing is under 0.01%.

## What was tried and not kept

The settling run at 5 ps collapsed at tt and saved only 8% at ss (time-step note). A 4 ps
settling run was started and stopped, because the saving at ss bounds what it could give.

## What remains

The loop bench is the largest part, 172 core-minutes at c4f39d0, then the ring bench (73) and
the acquire bench (44). Its settling run holds about 250 transistors (the PFD alone
126), which switch at every ring edge, so the truncation error sets most steps, and it runs 94 to
143 reference cycles. The two-run form cannot leave out the ten-cycle run. The repeated runs of
the corner's own temperature cannot be removed by the project.
