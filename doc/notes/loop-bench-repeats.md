# Repeated work in the loop bench

A point of the loop bench runs its preparation (the ring bench's lock search, the secant search
on the whole macro, the placement run, the detector and pump block bench and the div16 run), the
ten-cycle pair on transistors and the settling run. This note lists what each part costs, which
work repeats, and the two cuts that were tried: `.save` in the long decks, which was kept, and a
shared run-in of the ten-cycle pair, which missed its bound and was taken back.

## Cost of a point

`signoff sim signoff/major.toml loop --corner tt` at commit c42ac3a (schematic, both wire settings
side by side). The run reproduced every loop figure of the CI run at c08fa5e at tt. CPU comes from
the bench's own lines, except the free-running and placement runs, whose split is taken from the
wall time of each ngspice run, and the ring search, which is the remainder.

| Part | Runs | Wire 1 (s) | Wire 2 (s) |
|---|---|---|---|
| lock search of the ring bench | 5 ring runs of about 6 s | about 31 | about 29 |
| secant search on the whole macro | 3 free-running runs of 14 ns, 39 to 44 s each, and 3 preset operating points of 0.45 s | 171 with the placement | 164 with the placement |
| placement run | 12.6 ns, 37 to 38 s | | |
| detector and pump block bench | ring run 4 s, coarse walk 57 s, fine walk 52 s | 115 | 114 |
| div16 run at 4 GHz | 1 | 7 | 7 |
| ten-cycle pair | 2 runs of 51.5 and 51.4 ns (wire 1), 49.5 and 49.7 ns (wire 2) | 153 + 169 | 141 + 149 |
| settling run's placement | 12.6 ns, behavioural ring and div16 | 21 | 21 |
| settling run | 129 and 126 cycles | 808 | 864 |
| whole point (`cpu_s`) | | 1474.9 | 1489.2 |

The preparation takes 21 to 22% of a point, the ten-cycle pair 19 to 22% and the settling run
56 to 59%.

## What repeats

Each free-running run finds its own preset operating point, but that point costs 0.45 s, so a
state taken from a nearby vctrl would save under 2 s a point and was not tried. The lock search,
the block bench and the div16 run each run once a point and repeat nothing inside the bench. The
block bench's ring run is at the refined vctrl, which no search point hits. The placement run does
not repeat the last free-running run, although both start from the same preset state. The
free-running run has the reference running from 1 ns with both pumps off, while the placement run
holds the reference back until 11 ns, so that the tracked vsp - vsn and the first edge's sampling
and clock delays can be read.

The repeated work is the start of each ten-cycle run. Up to about 0.3 ns before the first
reference edge, where the reference starts to rise, both runs and the placement run are the same
circuit from the same preset state with the same time points. At tt, wire 1 the late run's waveforms at c42ac3a equal the placement
run's to the last digit up to 10.959 ns, for a first reference edge at 11.257 ns. Each run thus
simulates 7.5 to 11.3 ns (16 to 22% of it at tt and ss) that the placement run has already
simulated.

The settling run and its own placement run share their first nanoseconds too. Their div16 is an
XSPICE model, whose count is not a node voltage and cannot be carried by .ic lines, so that start
was not cut.

## Shared run-in of the ten-cycle pair (taken back)

The placement run wrote every vector to a raw file, and both ten-cycle runs started from its time
point at or before half a reference period ahead of the earlier first edge (9.2343 ns at wire 1,
7.2514 ns at wire 2), with their reference, fll edge and stop moved back by that time. The half
period keeps the fbk edge ahead of the first reference edge inside the run.

The devices' internal nodes (names with `#`) cannot be set by .ic. With uic they started at 0 V,
and in a test from the placement run's state at 1.0 ns the ring's edges then ran 6.0 to 6.3 ps
late and vctrl 1.07 mV low against the placement run. The runs therefore start from an operating
point that holds every other node at its .ic and solves the internal nodes. In the same test the
ph0 edges then agreed within 0.13 ps, without a drift, and vctrl within 0.15 uV.

Bound, fixed before the runs after the cut: every figure of the preparation and the settling run
unchanged to its printed digits, the counts and every check of the pair unchanged, the last errors
of the late and early runs and of their difference within 0.2 ps, both vctrl changes within
0.01 mV, ten_cycle_error_pct within 1 point and power_mw within 0.1%.

`signoff sim signoff/major.toml loop --corner tt`, before at c42ac3a, after at 46b4c51:

| Figure | Wire 1, before | Wire 1, after | Wire 2, before | Wire 2, after |
|---|---|---|---|---|
| ten_count_errors | 0 | 0 | 0 | 0 |
| ten_last_error_ps | -2.350 | -2.394 | -3.367 | -3.337 |
| ten_early_last_error_ps | 5.086 | 4.872 | 3.544 | 3.575 |
| ten_difference_last_ps | -7.436 | -7.266 | -6.910 | -6.912 |
| ten_vctrl_change_mv | -0.1398 | -0.1390 | -0.1302 | -0.1311 |
| ten_early_vctrl_change_mv | 0.0840 | 0.0823 | 0.0709 | 0.0722 |
| ten_cycle_error_pct | 1.42 | 0.09 | 0.44 | 0.43 |
| power_mw | 1.1062 | 1.1062 | 1.1499 | 1.1499 |
| ten_run_cpu_s, ten_early_run_cpu_s | 153, 169 | 131, 145 | 141, 149 | 123, 126 |

Every other figure, from start_ppm to settle_error_pct, was unchanged to its printed digits. At
wire 2 every figure stayed within its bound. At wire 1 the early run's last error moved by
0.214 ps and ten_cycle_error_pct by 1.33 points, past their bounds, so the cut was taken back.

The waveforms show where the change comes from. Over the 168 ph0 edges of each run, the runs
after the cut differ from those before by 94 to 101 fs rms at wire 1 and 18 to 22 fs at wire 2,
with means of -11 to -31 fs over the last 40 edges and no trend, and vctrl differs by at most
1.5 uV at any reference edge. Each error is read from two crossings of ph0 taken by linear
interpolation between time points of up to 3 ps, and a run that starts at another time steps
through the edges at other points. ten_cycle_error_pct moves by one point for 0.13 ps of
d_10, so that figure carries about a point of this noise in any run whose time points move. The
bound of 1 point did not allow for it. Adopting the cut would need a bound taken from that noise,
stated before a new run, at ss and ff as well.

The pair took 46 s less at wire 1 and 41 s less at wire 2 (14%), on a machine that carried more
load during the runs after the cut. The other parts of the point rose by up to 20%, the most in the
block bench (115 to 134 s and 114 to 137 s), which neither cut touches.

## `.save` in the long decks (kept)

The loop, settling and characteristic decks kept every node and device current of the macro at
every time point, although the bench reads at most eleven vectors of a run. Each deck now saves
only the vectors that `benches/loop.py` reads from it, and writes the same list:

| Deck | Saved and written |
|---|---|
| `benches/loop.sp` | ref, ph0, vctrl, i(vsupply), fbk, sampb, samp, vsp, vsn, wide, n0 |
| `benches/settle.sp` | ref, ph0, vctrl, fbk, sampb, samp, vsp, vsn |
| `benches/characteristic.sp` | ref, ph0, i(vmeter) |

The columns up, dn and pulse of the loop deck, and wide, n0 and i(vsupply) of the settling deck,
were read by no run and were dropped. The preset deck keeps no `.save` and still writes every
node, because the .ic lines of every run come from it. A test holds each list to the columns that
the bench reads.

Bound: every figure unchanged to its printed digits, since a saved vector does not enter the
solution. The first 0.6 ns of the placement run of tt, wire 1, run with and without `.save`,
gave equal time points and waveforms, and every figure of the preparation and the settling run
in the runs above was unchanged. The saving was not measurable on this machine. The settling run took 856 and 903 s
after the cut against 808 and 864 s before (6.5 and 7.0 s a cycle against 6.2 and 6.7), while the
untouched block bench took 17 to 20% longer in the same runs.

## Corners

ss was run only after the cuts, at 46b4c51 with both of them (`signoff sim signoff/major.toml loop
--corner ss`), and is compared with the CI run at c08fa5e, which printed fewer figures.

| Figure | ss, wire 1, c08fa5e | ss, wire 1, 46b4c51 | ss, wire 2, c08fa5e | ss, wire 2, 46b4c51 |
|---|---|---|---|---|
| wander_ps | 0.5127 | 0.5127 | 0.5425 | 0.5425 |
| start_error_ps | 42.53 | 42.532 | 40.82 | 40.818 |
| settle_error_pct | 9.26 | 9.26 | 12.18 | 12.18 |
| ten_cycle_error_pct | 4.62 | 5.80 | 5.37 | 4.88 |
| ten_run_in_ns | | 5.7705 | | 5.4945 |
| ten_run_cpu_s, ten_early_run_cpu_s | | 135, 142 | | 127, 141 |
| settle_run_cpu_s | | 951 | | 1044 |
| cpu_s | | 1631.6 | | 1711.8 |

The settling-run figures equal those of CI, so `.save` left them alone at ss as well. With the
shared run-in, ten_cycle_error_pct moved by 1.18 and -0.49 points against CI. Over the four
points run, its change was -1.33, -0.01, 1.18 and -0.49 points, of both signs, as the noise of the
crossings above would give. The ss points took 1631.6 and 1711.8 s here, which no run before the
cuts on this machine can be held against.

ff was run on the kept cut alone, at 4f2b845 (`.save`, the ten-cycle pair from the preset state),
against the CI run at c08fa5e. The settling run of wire 1 ran at 2 ps, as in CI.

| Figure | ff, wire 1, c08fa5e | ff, wire 1, 4f2b845 | ff, wire 2, c08fa5e | ff, wire 2, 4f2b845 |
|---|---|---|---|---|
| wander_ps | 0.4801 | 0.4801 | 0.3796 | 0.3796 |
| start_error_ps | 42.6 | 42.596 | 42.08 | 42.084 |
| settle_error_pct | 3.25 | 3.25 | 4.54 | 4.54 |
| ten_cycle_error_pct | 0.52 | 0.52 | 4.56 | 4.56 |
| ten_run_cpu_s, ten_early_run_cpu_s | | 185, 180 | | 181, 180 |
| settle_run_cpu_s | | 1073 | | 762 |
| cpu_s | | 1923.5 | | 1626.4 |

Every figure equals that of CI.

## Start of every run from the preset state

Every run of the bench starts from the preset state with uic, which leaves the devices' internal
nodes at 0 V as well. In the placement runs at c42ac3a the first time point (10 fs) drew 2.53 and
2.55 A from the supply, pulled ref to 0.37 V and took vctrl 0.28 and 0.70 mV below its .ic
(wire 1 and 2). The figures come from the ring at least 4 ns later and every run of a point starts
alike, but the start is not the preset state that the bench names. Starting from an operating
point that holds the .ic nodes, as the shared run-in did, would change every figure and was not
studied.
