# Cost of the model bench, and the pump's seeds in acquire

The model bench fits the ring, the filter and the sub-sampling path at the corner and judges the
loop equations at the lock point and in every band that reaches an end of the output range. The
planted fault of the sub-sampling pump reruns it at all six points, so its CPU sets the faults'
wall time in CI. It now runs no phase step and fewer ring runs. The phase step, with its 10%
agreement check, runs in the acquire bench, which also takes the pump's seeds of mismatch from its
own characteristic, so the pump bench is gone from the sign-off. Every figure below comes from the
model or the schematic as stated, and every run is `signoff sim signoff/major.toml BENCH --corner
C` unless said otherwise.

## Ring runs of the model bench

Each ring run is one ngspice process on the ring bench's deck at one band and vctrl. A run of
about 2 ns at the 2.5 ps maximum step writes about 1000 time points, so its CPU goes with its
length. At tt, wire 1, band 4 at 0.2 V, the parts of a run were measured by hand on the deck as
the bench writes it:

| Part | CPU (s) |
|---|---|
| ngspice start, both loads of the netlist (the deck resets after its alterparam lines) | 0.3 to 0.4 |
| operating point with the .ic lines, by dynamic gmin stepping | 0.7 to 1.8 |
| transient of 2.49 ns | about 3.5 to 4.5 |

The spread is that of a host shared with other jobs. Several vctrl points of one band in one
ngspice process would save only the start, because the reset loads the netlist again and each
point takes its own operating point, so that was not done. The operating point is now found from
a first guess. The first ring run of a bench also writes its whole start as a raw file, and every
later run gets `.nodeset` lines of that start for each node that neither an .ic line nor a voltage
source sets. The solution and the .ic state are the same, since a nodeset only starts Newton
there. On band 4 at 0.2 V this took the run from 5.49 to 4.90 s with the frequency moved from
3.2706067 to 3.2706065 GHz (5e-8).

At tt the model bench took 23 ring runs (50.5 ns of transient in all):

| Runs | Why |
|---|---|
| bands 1 to 5 at 0.2, 0.35 and 0.5 V (15) | every band that reaches 4.0 or 4.8 GHz, a quadratic each |
| band 4 at 0.275 and 0.425 V (2) | the lock band's cubic |
| band 4 at 0.15 and 0.55 V (2) | the lock band over the span of the lock runs |
| band 0 at 0.35 V, band 7 at 0.35 V (2) | the search's first look at the end bands |
| band 0 at 0.2 V, band 6 at 0.5 V (2) | the proof that the next band out does not reach |

The model bench no longer runs the end bands first. The bisection starts between the bands beyond
either end, so it runs an end band only where it comes to it, in at most four runs at 0.35 V. The
model bench fits the lock band with its cubic through the five points from 0.2 to 0.5 V and seeks
the lock point inside that fine range, because it runs no lock from sequencer start, which is what
takes vctrl out to 0.15 or 0.55 V. The acquire bench keeps the span and runs every band. The proof
runs stay, so a band that reaches an end of the range is never left out. At tt the model bench now
takes 19 ring runs (39.4 ns), at ss 13 and at ff 16.

A quadratic through three points would not do for the lock band. At tt it gives a Kvco of 4.60
GHz/V at the lock point against 5.17 GHz/V from either cubic.

## The phase step and the pump's seeds in acquire

The acquire bench runs the phase step after its lock runs. Its figures are step_settle_model_ns,
step_settle_equations_ns, step_difference_pct and step_max_step_ps, and the bench fails when the
difference exceeds 10% of the step, as the model bench did.

The seeds take acquire's detector and pump characteristic at the fitted lock point, its pulse
width and its Kss from the 1 ps walk. Only the DC transfer of the 20 mismatched copies of the sscp
and its bias runs in addition. The figures are printed as pump_lock_points_min,
pump_offset_3sigma_ratio, pump_worst_bandwidth_mhz, pump_highest_bandwidth_mhz and
pump_least_phase_margin_deg, with the offset, swing and Kss beside them, and the five pump rows
read them from acquire. The filter keeps the design values of R, C1 and C2 with the corner's rfac
and cfac, as before.

Kvco for the seeds is the slope at the target of a cubic through the lock band's five ring runs
from 0.2 to 0.5 V, the fit of the model bench, taken from the runs that acquire makes anyway. The
pump bench took instead the secant of two ring runs 10 mV either side of the lock point that the
ring bench's search found, which is the most direct measure of the local slope. Acquire's own
cubic through all seven points of the span was first tried. It gave 1.4% under the secant at ff,
where the tuning of band 7 bends towards the ends of the span, and the seeds' largest bandwidth
read 1.3% low there. The cubic through the fine range agrees with the secant within 0.1% at ff and
reads 1.0% over it at tt.

| Corner, wire | Secant, pump bench (GHz/V) | Cubic over the span (GHz/V) | Cubic over the fine range (GHz/V) |
|---|---|---|---|
| tt, 1 | 5.122 | 5.174 | 5.174 |
| tt, 2 | 5.094 | 5.150 | 5.148 |
| ss, 1 | | 4.320 | 4.350 |
| ss, 2 | | 4.302 | 4.330 |
| ff, 1 | 5.775 | 5.693 | 5.770 |
| ff, 2 | 5.776 | 5.698 | 5.775 |

The secant comes from the pump bench at c42ac3a, the cubics from acquire's ring runs at 3ffbea9
(tt) and 5b43024 (ss, ff), refitted by hand for the fine range. The pump bench at ss was not run
again. The lock points differ by under 1 mV (0.3761 against 0.3755 V at tt, 0.3375 against 0.3356
V at ff), so the characteristic and the copies' DC run also sit that far apart.

## `.save` in the model's decks

model_lock.sp and model_step.sp save only the vectors that their runs read (ref, ph0, vctrl,
locked, lol, cal_fail, the band lines and preset in the lock run, ref and ph0 in the step). The
lock and step figures at tt were unchanged (lock_us 2.802 and 2.79 us, step_difference_pct 2.56 and
2.73 at wire 1 and 2).

## Tolerances

| Figure | Bound |
|---|---|
| ring frequency of a point | 1e-4 (run length and operating point) |
| Kvco at the lock point, bandwidth_mhz, phase_margin_deg | 1.5% and 0.2 deg (the cubic through five points) |
| range_bandwidth_min_mhz, range_bandwidth_max_mhz, range_phase_margin_min_deg | 0.1% and 0.1 deg where the lock band does not set them, else as the row above |
| Kss, ss_lock_points | 0.1%, unchanged |
| lock_us, step figures | unchanged |
| pump rows | offset ratio 0.1%, lock points unchanged, bandwidths 1.5% and phase margin 0.2 deg (Kvco) |

## Results

Before is the code at c42ac3a and after the code at 5b43024, unless a row says otherwise. The
model bench before at ff is taken from the rows of the sign-off run at c08fa5e (Margins at doubled
wire loads), whose rows at tt and ss match those of c42ac3a.

### Model bench

| Corner | Run | Lock band, vctrl (V) | Kvco (GHz/V) | Kss (uA/rad) | Bandwidth (MHz) | Phase margin (deg) | Range bandwidth (MHz) | Range phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | before | 4, 0.3761 | 5.173 | 0.056853 | 4.583 | 73.82 | 3.94 to 4.72 | 72.91 |
| tt, wire 1 | after | 4, 0.3757 | 5.174 | 0.056849 | 4.582 | 73.82 | 3.94 to 4.72 | 72.91 |
| tt, wire 2 | before | 4, 0.3807 | 5.150 | 0.059108 | 4.737 | 73.97 | 4.09 to 4.901 | 73.17 |
| tt, wire 2 | after | 4, 0.3803 | 5.148 | 0.059103 | 4.735 | 73.97 | 4.09 to 4.901 | 73.17 |
| ss, wire 1 | before | 1, 0.3425 | 4.321 | 0.041796 | 3.313 | 74.89 | 2.824 to 3.313 | 73.92 |
| ss, wire 1 | after | 1, 0.3420 | 4.350 | 0.041792 | 3.335 | 74.92 | 2.824 to 3.335 | 73.92 |
| ss, wire 2 | before | 1, 0.3492 | 4.302 | 0.043293 | 3.414 | 75.03 | 2.908 to 3.414 | 74.13 |
| ss, wire 2 | after | 1, 0.3486 | 4.329 | 0.043289 | 3.434 | 75.05 | 2.908 to 3.434 | 74.13 |
| ff, wire 1 | before (c08fa5e) | | | | 5.987 | 71.34 | 4.97 to 6.371 | 69.72 |
| ff, wire 1 | after | 7, 0.3372 | 5.771 | 0.081352 | 6.065 | 71.43 | 4.969 to 6.37 | 69.72 |
| ff, wire 2 | before (c08fa5e) | | | | 5.99 | 71.34 | 4.983 to 6.376 | 69.75 |
| ff, wire 2 | after | 7, 0.3385 | 5.775 | 0.081324 | 6.068 | 71.43 | 4.982 to 6.375 | 69.75 |

ss_lock_points is 1 at every point before and after. The lock point's bandwidth moves with the
lock band's Kvco, by 0.0% at tt, 0.6 to 0.7% at ss and 1.3% at ff. At ss the lock band also sets
range_bandwidth_max_mhz. The other range figures are unchanged.

### Acquire bench and the pump rows

lock_us is unchanged at every point (2.802 and 2.79 us at tt, 2.868 and 2.896 at ss, 2.87 and
2.834 at ff, wire 1 and 2, as in the sign-off run at c08fa5e). The phase step gives the same
figures in acquire as in the model bench before (step_difference_pct 2.56 and 2.73 at tt, 1.97
and 2.02 at ss), and 3.14 and 3.13 at ff.

The pump rows before are the pump bench (c42ac3a at tt and ff, the sign-off run at c08fa5e at
ss). The rows after come from acquire with the cubic over the span (3ffbea9 at tt, 5b43024 at ss
and ff) and, at wire 1 of tt and ff, with the cubic over the fine range (f9f7daf, `python3 -u benches/model.py acquire` with
MAJOR_CORNER set, outside signoff). Every seed has one lock point at every point.

| Corner, wire | Run | pump_offset | pump_bandwidth_min (MHz) | pump_bandwidth_max (MHz) | pump_phase_margin (deg) |
|---|---|---|---|---|---|
| tt, 1 | pump bench | 0.15082 | 4.0103 | 5.7991 | 73.041 |
| tt, 1 | acquire, span | 0.15083 | 4.0483 | 5.8596 | 73.107 |
| tt, 1 | acquire, fine range | 0.15083 | 4.0484 | 5.8597 | 73.107 |
| tt, 2 | pump bench | 0.15636 | 4.1389 | 6.2683 | 73.255 |
| tt, 2 | acquire, span | 0.15638 | 4.1827 | 6.3422 | 73.322 |
| ss, 1 | pump bench | 0.2649 | 3.064 | 4.006 | 74.48 |
| ss, 1 | acquire, span | 0.26496 | 3.0343 | 3.9637 | 74.418 |
| ss, 2 | pump bench | 0.2761 | 3.144 | 4.093 | 74.63 |
| ss, 2 | acquire, span | 0.27615 | 3.1234 | 4.0648 | 74.591 |
| ff, 1 | pump bench | 0.097179 | 5.1663 | 8.4308 | 70.123 |
| ff, 1 | acquire, span | 0.097198 | 5.102 | 8.3127 | 69.999 |
| ff, 1 | acquire, fine range | 0.097198 | 5.1646 | 8.4308 | 70.12 |
| ff, 2 | pump bench | 0.10011 | 5.1621 | 8.342 | 70.115 |
| ff, 2 | acquire, span | 0.10014 | 5.1004 | 8.2299 | 69.996 |

The offset ratio and the half swing follow the characteristic within 0.1%. The bandwidths follow
Kvco, as the table of Kvco above shows: with the cubic over the fine range they match the pump
bench within 0.04% at ff and read 1.0% over it at tt. Those two runs took 576.9 and 570.5 s of CPU,
with lock_us 2.802 and 2.87 us as before.

### CPU

Each figure is a bench's cpu_s line (its own process and every ngspice run under it) on this
host, which other jobs shared. The characteristic alone took from 112 to 148 s at tt over the
day, so runs far apart in time differ by up to a third. The pair in the third row ran at the
same time, one ngspice each, outside signoff with MAJOR_CORNER=tt. Rows marked c08fa5e are the
sign-off run's CPU (CPU of the sign-off run), on a host 1.24 times slower.

| Bench, corner | Before (s), wire 1 and 2 | After (s), wire 1 and 2 |
|---|---|---|
| model, tt | 266.3, 258.2 | 250.1, 234.6 |
| model, tt, same time, wire 1 | 322.7 | 246.4 |
| model, ss | 286.5, 289.3 | 222.3, 225.1 |
| model, ff | 287, 277 (c08fa5e) | 237.2, 227.8 |
| model under the fault, tt | 272, 260 (c08fa5e) | 237.3, 240.8 |
| acquire, tt | 510, 499 (c08fa5e) | 581.8, 565.7 (3ffbea9) |
| acquire, ss | 485, 502 (c08fa5e) | 645.5, 627.1 |
| acquire, ff | 491, 519 (c08fa5e) | 627.4, 661.1 |
| pump, tt | 196.1, 295.8 | not run |
| pump, ss | 279, 395 (c08fa5e) | not run |
| pump, ff | 237.7, 310.4 | not run |

The ring tuning of the model bench took 103.4 and 97.5 s at tt (19 runs), 65.7 and 69.5 s at ss
(13 runs) and 95.0 and 89.4 s at ff (16 runs), and the characteristic 129 to 148 s, so a model
point still takes about 230 s here. Acquire now also runs the phase step and the copies' DC
sweep, while the pump bench's lock search, Kvco runs, characteristic and fine walk are gone.

## The planted fault

On a copy of 5b43024 with tests/faults/sscp_degeneration_decade.patch applied (`make all`, then
the model bench at tt), Kss was 0.16927 and 0.17681 uA/rad and range_bandwidth_max_mhz 15.98 and
16.93 MHz at wire 1 and 2, over its row of 10 MHz, with 19 ring runs and 237.3 and 240.8 s of CPU.
