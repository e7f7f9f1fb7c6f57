# Cost of the block benches

Three block benches run at every corner and wire setting of the sign-off. The detector and pump
characteristic of `benches/ssblocks.py` runs inside the model, acquire and loop benches and again
under a planted fault, about 24 times a sign-off. The dead-zone search of `benches/pfd.py` runs in
the pfd and acquire benches, 12 times a sign-off. The bias bench runs at each point of its own row.
The characteristic and the dead-zone search now take about a quarter of their former CPU time,
with the figures that the design uses unchanged within the bounds below. All figures are from the
schematic.

| Figure | Bound |
|---|---|
| Kss | 2% |
| lock offset | 2 ps |
| pulse width, sampling delay, pulse delay | 1 ps |
| ss_lock_points | unchanged |
| deadzone_up_ps, deadzone_dn_ps | 2 ps |
| wide_ok | unchanged |

CPU is that of one core for the ngspice runs, on a machine shared with six to ten other jobs.
Runs of one deck at different times differed by up to half, so the number of time points in the
written tables is given as well where it helps.

## Detector and pump characteristic

The reference of the characteristic run steps its edge 10 ps later against the ring each cycle,
over 25 cycles, so the edge walks over one whole ring period. Each reference cycle is now eight
ring periods plus that walk (2.005 ns) instead of sixteen (4 ns). Outside its pulse the pump
carries only its current at rest (0.1 nA at tt and ff, 1.3 nA at ss), which is read over the two
ring periods before each edge. Each cycle's charge is then given that current for the 2 ns that
the shorter cycle leaves out, and divided by the 4 ns reference period of the design. The first
cycle ends with the 1 ns supply ramp and reads about 5 nA off. The second has settled, as it
matches the cycle 25 cycles later within 0.15 nA once the 0.6 ps shift of that cycle's offset is
allowed for, so one settling cycle is kept instead of three. The maximum step is 2 ps
(`ssblocks.MAX_STEP`), which puts two points on the fall of samp at ff (3.3 ps from 80 to 20%).
The run now has 26 883 time points against 114 351.

The supply power that `benches/ssblocks.py` prints by itself is taken at the reference rate of
the design. The taps' current follows the ring and the sspd's track half, which the shorter cycle
keeps, so their mean is used as it is. The pulser and the pump draw a charge at each edge on top
of their current at rest, and that charge is spread over 4 ns. At tt this gives 19.03, 3.87 and
8.56 uW against 19.02, 3.91 and 8.55 uW from the former run.

### Results

The figures come from a script that calls `ssblocks.ring_drive` and `ssblocks.characteristic`
with MAJOR_CORNER set and SIGNOFF_DIR in its own run folder, and then `pulse_width`,
`sampling_delay`, `sweep_currents` and `pump.gain` as `benches/blockfit.py` does. The lock points
are band 4 at 0.351 V (tt), band 1 at 0.2904 V (ss) and band 7 at 0.317 V (ff), at wire 1. Every
run has one falling zero crossing (ss_lock_points 1).

| Corner | Run | Kss (uA/rad) | Lock (ps) | Pulse (ps) | Sample delay (ps) | Pulse delay (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | before | 0.08927 | 19.98 | 392.23 | 26.15 | 18.73 | 163.6, 166.3 |
| tt | after | 0.08898 | 19.98 | 392.09 | 26.14 | 18.88 | 46.8 |
| ss | before | 0.06236 | 19.07 | 553.42 | 34.62 | 25.78 | 166.2, 151.9 |
| ss | after | 0.06249 | 19.16 | 553.30 | 34.60 | 25.91 | 37.6 |
| ff | before | 0.11841 | 19.18 | 257.88 | 20.16 | 13.86 | 171.1 |
| ff | after | 0.11856 | 19.08 | 257.79 | 20.19 | 14.07 | 38.6 |

Kss moves by -0.32%, +0.21% and +0.13%, the lock offset by at most 0.10 ps and the delays by at
most 0.22 ps. The ring run that shapes the drive (6 to 11 s) is not included.

### Candidates

| Candidate | tt: Kss, lock, pulse, delays, CPU | ss | ff | Outcome |
|---|---|---|---|---|
| A: 2 ps step | 0.08917, 19.96, 392.09, 26.12, 18.89, 101.1 s | 0.06236, 19.08, 553.32, 34.58, 25.92, 95.2 s | 0.11868, 19.08, 257.79, 20.17, 14.08, 90.8 s | passed, part of E |
| B: A with eight ring periods a cycle | 0.08905, 19.91, 392.09, 26.14, 18.88, 42.5 s | not run | not run | passed, part of E |
| C: B with one settling cycle | 0.08898, 19.94, 392.09, 26.14, 18.88, 41.9 s | 0.06249, 18.73, 553.30, 34.60, 25.91, 47.9 s | 0.11856, 19.05, 257.79, 20.19, 14.07, 51.0 s | passed, replaced by E |
| D: C at a 3 ps step | 0.08864, 20.10, 391.98, 26.15, 19.10, 33.8 s | not run | 0.11829, 18.92, 257.49, 20.40, 14.18, 33.8 s | rejected |
| E: C with the current at rest added | 0.08898, 19.98, 392.09, 26.14, 18.88, 46.8 s | 0.06249, 19.16, 553.30, 34.60, 25.91, 37.6 s | 0.11856, 19.08, 257.79, 20.19, 14.07, 38.6 s | adopted |

C stays within every bound, but it drops the leakage of the 2 ns that the shorter cycle leaves
out, which moves the mean current by 0.5 nA and the lock offset by -0.34 ps at ss. E adds that
current back. D also stays within the bounds, but at ff the 3 ps step puts about one point on the
fall of samp, and its pulse and delays already move by up to 0.39 ps, so it is rejected.

## Dead-zone search

The search sweeps offsets of 100 to 850 ps in 150 ps steps and then bisects three times with
four offsets a round, to 1.2 ps, in four runs of both directions. The up and dn cycles of a run
alternate. The leading clock of each cycle now rises at the start of the cycle and the lagging
one the offset later, and the cycle is twice the widest offset of its run plus 0.4 ns (2.1 ns in
the coarse run, about 1 ns at tt in the fine runs), against 4 ns before. Each clock is high for
half of the cycle, so after its widest pulse the pfd rests for at least 0.34 ns and the lagging
clock is low for 0.2 ns before it leads the next cycle. With ref on a fixed grid, fbk would move
by twice the offset between an up and a dn cycle, and the cycle would have to be twice as long.
The wide-flag run uses the same timing. A run now starts at a 4 ps maximum step and falls back to
3, 2.4, 1.9 and 1.5 ps on a collapse. The clocks keep their 200 ohm sources and receivers.

The cycle before a measured one matters. With every up cycle after another up cycle, the up dead
zone at ss with doubled wire loads came out 2.4 ps shorter (565.6 against 568.0 ps), in a 4 ns
cycle as in a 2 ns one. Near the dead zone the output runt grows from nothing to full swing over
4 to 10 ps of offset, so a small change in its timing moves the result by a grid step. The
alternation is therefore kept.

At ff most runs collapse at 4 ps, in their first cycles (2.3 ns into a 7.8 ns fine run, 5.4 ns
into the 28 ns coarse run), so those attempts cost little. Most ff runs then collapse at 3 ps as
well, late in the run (6.5 to 7.4 ns into the fine runs), as they did before. At tt some runs
collapse at 4 ps and run through at 3 ps, and at ss every run went through at 4 ps. Against 3 ps
the output runts near the dead zone moved by less than 0.6 ps of offset, and no figure moved.

### Results

`signoff sim signoff/major.toml pfd --corner C` at each corner, which runs both wire settings.
CPU includes the wide-flag run.

| Point | Up / dn before (ps) | Up / dn after (ps) | wide_ok | max_step_ps before, after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| tt, wire 1 | 301.6 / 302.8 | 301.6 / 302.8 | 1, 1 | 3, 4 | 157.7 | 44.1 |
| tt, wire 2 | 384.4 / 389.2 | 384.4 / 389.2 | 1, 1 | 3, 4 | 159.1 | 39.3 |
| ss, wire 1 | 431.2 / 433.6 | 431.2 / 433.6 | 1, 1 | 3, 4 | 186.8 | 29.4 |
| ss, wire 2 | 568.0 / 571.6 | 568.0 / 571.6 | 1, 1 | 3, 4 | 190.3 | 32.9 |
| ff, wire 1 | 215.2 / 216.4 | 215.2 / 216.4 | 1, 1 | 3, 2.4 | 298.4 | 63.7 |
| ff, wire 2 | 265.6 / 266.8 | 265.6 / 266.8 | 1, 1 | 3, 4 | 203.8 | 77.5 |

The six points took 1196 s before and 287 s after. At tt, wire 1 the four dead-zone runs have
17 781 time points against 53 526, and the wide-flag run 2860 against 9380. max_step_ps is the
largest step of the runs behind the figures, and at ff some runs fell back to 1.9 ps.

### Candidates

Dead-zone search alone, from a script that calls `pfd.dead_zones` (and `pfd.wide_check` where
given) with MAJOR_CORNER and MAJOR_WIRE. Figures are up / dn in ps, with the CPU of the search.

| Candidate | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 | Outcome |
|---|---|---|---|---|---|---|---|
| 0: as before (4 ns, ref on a fixed grid) | 301.6 / 302.8, 117.6 s | | | 568.0 / 571.6, 140.1 s | 215.2 / 216.4, 260.5 s | | reference |
| 1: 2 ns, ref fixed, up cycles then dn cycles | 300.4 / 304.0, 69.6 s | | | | | | rejected |
| 2: 2 ns, ref fixed, dn cycles then up cycles | 300.4 / 304.0, 73.5 s | | | 565.6 / 571.6, 73.9 s | | | rejected |
| 3: 4 ns, ref fixed, dn cycles then up cycles | | | | 565.6 / 571.6, 147.3 s | | | rejected |
| 4: 2 ns, alternating, leading clock at the start | 301.6 / 302.8, 77.6 s | | | 568.0 / 571.6, 81.1 s | | | passed, replaced by 5 |
| 5: as 4, cycle twice the widest offset plus 0.5 ns | 301.6 / 302.8, 79.8 s | 384.4 / 389.2, 57.1 s | 431.2 / 433.6, 67.9 s | 568.0 / 571.6, 71.1 s | 215.2 / 216.4, 91.8 s | 265.6 / 268.0, 151.6 s | passed, replaced by 6 |
| 6: as 5, plus 0.4 ns | 301.6 / 302.8, 63.3 s | 384.4 / 389.2, 38.9 s | 431.2 / 433.6, 48.2 s | 568.0 / 571.6, 77.5 s | 215.2 / 216.4, 59.4 s | 265.6 / 266.8, 130.0 s | passed, replaced by 7 |
| 7: as 6, starting at a 4 ps step | 301.6 / 302.8, 37.4 s | 384.4 / 389.2, 38.0 s | 431.2 / 433.6, 25.7 s | 568.0 / 571.6, 29.0 s | 215.2 / 216.4, 55.1 s | 265.6 / 266.8, 73.7 s | adopted |

Candidates 1 to 3 change the order of the cycles. Their results moved by 1.2 ps at tt and by
2.4 ps at ss, wire 2, which is past the bound, and in candidate 1 the fbk pulses would overlap
once the up and dn dead zones add up to more than half the cycle (ss, wire 2). Candidate 5 gave
wide_ok 1 at all six points, and its dn dead zone at ff, wire 2 moved by one grid step. Its
coarse run at tt, wire 1 collapsed at 3 ps and ran at 2.4 ps. Candidate 6 has about 10% fewer
time points. wide_ok was 1 at every point run with candidates 5 to 7.

## Bias bench

`signoff sim signoff/major.toml bias --corner tt` took 40.0 and 40.6 s at wire 1 and 2, and
38.0 and 37.6 s in a second run. That is under a minute a point, so the bench was not changed.
