# Ten-cycle gain against the loop equations

The ten-cycle run of the two-run form is held to the loop equations by its correction over the
ten cycles. A single run could not be held to them, because its own error moved with the start
frequency and with the error of the lock estimate as much as with the loop. At ss, wire 1 a start
1e-4 off moved the late run's last error by 2.9 ps, where the equations correct 6.4 ps of a
10 ps start.

## Measurement

The loop bench runs the ten cycles twice on transistors from the same preset state, with the
first reference edge 10 ps late and 10 ps early against the same lock estimate. With d_k the
phase error of the late run less that of the early run at reference edge k, the figures are:

| Figure | Definition |
|---|---|
| `ten_correction_run` | c_run = 1 - d_10 / d_0 |
| `ten_correction_equations` | c_eq = 1 - h(10 Tref) / h(0), h the step response of `major.fit.linear_step` |
| `ten_cycle_error_pct` | 100 \|c_run / c_eq - 1\|, at most 20% (row `ten_cycle_gain`) |
| `ten_difference_first_ps`, `ten_difference_last_ps` | d_0 and d_10 |

The loop equations are those of settle_error_pct: Kss from the detector and pump block bench,
Kvco from the free-running points and the filter scaled by rfac and cfac. The start frequency,
the error of the lock estimate and any drift of the filter after the start are common to both
runs, so they drop out of d to first order. The late run still gives `ten_first_error_ps`,
`ten_last_error_ps` and the power row.

The lock estimate places samp's fall where the tracked vsp - vsn, before the first reference
edge, falls through the held level at which the pump's mean current is zero
(`lock_level_mv`). The block bench gives that level as the mean of vsp - vsn over each pump pulse
of its characteristic, interpolated at its lock offset. Against the zero crossing used before,
the estimate moved by 3.6, -1.4 and 6.6 ps at tt, ss and ff (wire 1).

The secant search for the start vctrl now stops within 1e-4 of 4 GHz instead of 2e-4, and the
bench prints the error of the point it kept (`start_ppm`). At each point run here the third
free-running run already met 1e-4, so the tighter tolerance cost no run.

## Results

The runs below were made with an earlier pump (gm R near 2.2, 64-fin mirrors) while Kss was
still fitted over 20 ps either side of lock. The note on the pump under mismatch gives the
change to the fit, and the sign-off run gives the figures of record.

`python3 benches/loop.py ten` (preparation and the two ten-cycle runs, no settling run), schematic,
at the lock points tt 4,0.3755, ss 1,0.3416 and ff 7,0.3355 V. Every run counted 16 ph0 edges and
one fbk edge in each reference period, and both runs used a 3 ps maximum step.

| Point | Kss (uA/rad) | Kvco (GHz/V) | start_ppm | lock_level_mv | d_0, d_10 (ps) | c_run | c_eq | ten_cycle_error_pct | CPU, late and early run |
|---|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 0.06708 | 5.094 | -3.9 | -18.91 | -20.00, -3.84 | 0.808 | 0.726 | 11.33 | 133 and 138 s |
| tt, wire 2 | 0.07292 | 5.112 | -8.2 | -14.50 | -20.00, -3.33 | 0.834 | 0.765 | 8.95 | 122 and 129 s |
| ss, wire 1 | 0.05694 | 4.318 | -19.4 | 4.85 | -20.00, -6.41 | 0.680 | 0.638 | 6.49 | 127 and 133 s |
| ss, wire 2 | 0.06583 | 4.321 | -18.1 | 7.32 | -20.00, -6.07 | 0.697 | 0.704 | 1.08 | 122 and 117 s |
| ff, wire 1 | 0.08375 | 5.771 | 52.6 | -55.14 | -20.00, -1.64 | 0.918 | 0.818 | 12.16 | 146 and 145 s |
| ff, wire 2 | 0.09272 | 5.786 | 66.2 | -46.86 | -20.00, -1.08 | 0.946 | 0.864 | 9.50 | 139 and 142 s |

The whole bench at wire 1 (`signoff sim signoff/major.toml loop --corner tt --at wire=1`, then
`--corner ss,ff`, lock point from the ring bench) met every loop row:

| Point | start_ppm | c_run | c_eq | ten_cycle_error_pct | settle_error_pct | wander_ps | CPU of the bench |
|---|---|---|---|---|---|---|---|
| tt, wire 1 | 2.4 | 0.806 | 0.726 | 11.07 | 11.43 | 0.496 | 1148 s |
| ss, wire 1 | -10.0 | 0.680 | 0.637 | 6.69 | 1.31 | 0.425 | 1140 s |
| ff, wire 1 | 32.1 | 0.924 | 0.817 | 13.05 | 19.89 | 0.251 | 1549 s |

The ten-cycle runs stepped at 3 ps, and the settling run at 3 ps at tt and ss and 2 ps at ff.

The second run adds 117 to 145 s of one core a point, and the preparation took 145 to 168 s for
the refine and placement and 32 to 33 s for the block bench.

The transistor loop corrects 7 to 12% more than the equations at every point. The block bench
fits Kss over 20 ps either side of the lock offset, while the two runs stay within about 10 ps
of it, where the characteristic is steeper. Between its two samples either side of the lock
offset the characteristic gives 1.15, 1.05 and 1.26 times the fitted Kss at tt, ss and ff (wire
1), and the equations reach the run's correction at 1.20, 1.10 and 1.26 times the fitted Kss.

## Start frequency

`MAJOR_START_SHIFT` (comma-separated fractions of 4 GHz) moves vctrl of the ten-cycle runs by
shift x 4 GHz / Kvco from the refined point, without refining again, and reruns the placement at
the moved vctrl. `make ten-cycle-ss START_SHIFT=0,1e-4,-1e-4` runs the three shifts below
from one preparation. At ss, wire 1:

| Shift | vctrl | Late run, last error | d_10 | ten_cycle_error_pct |
|---|---|---|---|---|
| 0 | 0.34035 V | -8.50 ps | -6.41 ps | 6.49 |
| +1e-4 | 0.34044 V | -11.36 ps | -6.47 ps | 5.98 |
| -1e-4 | 0.34025 V | -5.71 ps | -6.36 ps | 6.83 |

The late run's own last error moves by 5.6 ps over the two shifts, and the figure by less than
one point. At +1e-4 the late run alone ends further from the lock estimate than it started, so
the late run's own check fails there, as it would for a start 1e-4 fast. The shift runs are a
sensitivity check, and no sign-off run shifts the start.

## Filter relaxation at the start

vctrl rises by about 1 mV in the first nanosecond of every run from the preset state and
relaxes with the time constant of R and C2 (about 2.2 ns at tt). At the first reference edge it
still stood 0.13 mV above the refined value at ss, wire 1 (7.8 ns), which is about 130 ppm of the
ring's frequency. The free-running runs of the refine see the same start, so the refined vctrl
holds part of it. The relaxation is common to the two runs and drops out of d.

At tt, wire 2 and ff, wire 2 the first reference edge came at 5.2 ns, and the mean of the two
runs' vctrl changes was -0.14 and -0.11 mV. The early run's vctrl then fell by 0.03 and 0.02 mV while
its phase error fell from 10 ps to 0.4 and 2.2 ps, and the bench stopped on its vctrl check. Each
run alone is now judged only on its counts. Its error and vctrl are judged through the
difference of the two runs, and each run's own signs are printed.

## Pairing of the two runs

Each run first took the candidate reference edge with the least divider lead over 15 ps. The
candidates repeat every ring period and the fbk edges every reference period, so two candidates
a reference period apart can have the same lead to within rounding. At ss, wire 2 the early run
started at 11.50 ns and the late run at 7.52 ns, and the figure read 1.56%. The early run now
takes the first usable candidate from 20 ps before the late run's edge on. That is the late
run's ring edge where fbk still leads by 15 ps, else the next one (ss, wire 1 and tt, wire 2,
with 264 and 262 ps of lead). The rerun at ss, wire 2 gave 1.08%, which the table holds.

## Lock offset at ss

Half the sum of the two runs' errors is the part common to both. At the tenth edge it was
+0.5 and -1.3 ps at tt (wire 1 and 2), +3.2 and +1.6 ps at ff, and -5.3 and -8.3 ps at ss. It
grows with the shape of the loop's step response, so the transistor loop settles about 8 and
12 ps on the leading side of the lock estimate at ss, and within 3.5 ps of it at tt and ff. At
ss, wire 2 the late run's own error therefore grew from -10 to -11.3 ps and the bench stopped on
the late run's check, while the difference corrected within 1.1% of the equations. That is why
the late run's signs are judged through the difference as well.

A static current into vctrl that the block bench does not see explains most of it, because the
block bench holds vctrl with a source. The macro at ss, wire 2 from the preset state with both
pumps off (the free-running deck run to 60 ns, vctrl 0.34711 V) raised vctrl by 0.6 to 1.1 mV/us
from 10 ns on, which is 10 to 19 nA into C1 and C2. The sub-sampling pump must sink that current
in lock, which at Kss 0.066 uA/rad takes 6 to 11 ps of phase on the leading side. The same run
at tt, wire 2 (vctrl 0.38091 V) gave 0.1 to 0.4 mV/us from 20 ns on, 2 to 5 nA. The source of
the current (gate leakage of the ring's fine control at 125 C, or off current of a pump) was not
found.

## Open points

- The held level is the value that the sampler keeps. Against vsp - vsn at samp's mid-rail
  fall in the block bench it lies 13.2, 7.7 and 23.0 mV higher at tt, ss and ff, about 2.5 ps on
  the tracked slope, so the sampler opens before samp reaches mid-rail. The lock estimate
  carries that offset into both runs, where it cancels. The level at samp's mid-rail fall was
  not tried.
- The source of the static current into vctrl at ss was not found.
- The settling run still starts from the zero crossing of vsp - vsn.
- The whole transistor run (`MAJOR_LOCK_FORM=transistor`, or any point under 80 cycles) has no
  ten-cycle runs and prints no `ten_cycle_error_pct`. In the sign-off configuration every point
  runs the two-run form.
