# Cuts of the logic, ring and acquire benches

The sign-off run of CI at 93cad42 used 291 core-minutes. Beside the loop bench, the ring bench took
36.3, the acquire bench 33.0, the pump bench 20.4, the model bench 17.0 and the logic bench 13.7,
and the three planted faults 34.1 (doc/cpu.md of that run). The cuts below change no circuit, no
deck and no limit. Each was held to a bound stated before its runs, given in its section.

CPU here is that of `signoff sim` on a machine that other jobs loaded to 15 to 20 runnable
processes on 8 cores. This machine runs ngspice about 2.2 times slower than the one of the
sign-off run at 93cad42, and the savings in core-minutes are given on that machine's scale, as the
CPU here divided by 2.2.

## Logic bench in two parts

The twelve cases of the logic bench now run as two benches of the same script, with no case
changed. The bench logic (row logic_bench) holds the lock, beyond_band7, beyond_band0 and jitter
cases, among them the cases where calibration cannot succeed, and the new bench logic_sequence
(project row logic_sequence_bench, limit 0) holds the register, band3_low, band3_high, ring_off,
step, restart, loss_of_lock and attempt_wrap cases. The planted count-edge fault is aimed at
logic_bench as before, and now reruns only the four short cases.

Bound: the outcome of every case unchanged, since no deck or stimulus changed, and the fault caught
by the first bench alone.

In a copy of the tree with tests/faults/logic_count_edge.patch applied, `benches/logic.py loop`
(two processors, SIGNOFF_DIR of its own) failed the jitter case: lock rose at 3.076 us, lol rose
189 reference cycles later at 3.832 us and lock fell, against the 512 cycles with no lol that the
case needs. The lock case passed (band 3, count 64) and both calibration failures passed (cal_fail
at 1.144 us). The bench printed failures = 1 and took 426 s of CPU, 403 s of it in the four cases
(lock 105, beyond_band7 57, beyond_band0 71, jitter 170 s). The fault run at 93cad42 reran all
twelve cases in 851 s on that machine, so the fault now takes about 194 s there (426 / 2.2), a
saving of about 11 core-minutes.

On the tree without the patch, `signoff sim signoff/major.toml logic` (on two processors) passed
every case with the figures of the results in the logic note: lock at 2.736 us (band 3, count
64), cal_fail at 1.144 us in both calibration failures, and in the jitter case lock held 586
cycles with the fbk8 edges spread 300 ps peak to peak (74.0 ps rms). It gave failures = 0 and
cpu_s = 366. The rows keep their cases and gain one more build of the logic's
library and the model's OSDI, about 23 s here and 10 s on the scale of 93cad42.

## Ring bench at the temperature ends

At the points that signoff adds for the rows over temperature (ss and ff at -40 and 125 C, both
wire settings) the ring bench judges only range_low_temp, range_high_temp and band_overlap_temp,
the lowest frequency of band 7, the highest of band 0 and the overlap of adjacent bands. Every
band rises with vctrl over the five points of each sweep at the corner's own temperature, so these
figures come from the ends of the fine range. The temperature points now run each band at 0.2 and
0.5 V only, 16 ring runs against 24, and no longer print a fine range there, which no row judged.
Each run keeps its length, because its guess still comes from the band before it at the same
vctrl. The range and overlap come from measure.band_range, which takes each band's lowest and
highest point as band_summary does but needs no centre.

The first run after the cut (ff, 125 C) stopped on band_summary's need for three points a band,
after it had printed the table of both ends. The bench test in tests/test_ring.py fails on that
change too, but it had not been run first. It now checks that only 0.2 and 0.5 V are swept, that
no fine range is printed, and that range and overlap equal those of the whole table.

Bound: fmin_ghz, fmax_ghz and overlap_pct unchanged to their printed digits.

## Acquire bench: ring runs for the band search

The acquire bench fitted every band over 0.2, 0.35 and 0.5 V, 24 ring runs, and the lock band over
the model's span as well, four more. A band other than the lock band runs in the lock runs only
during the band search, where the preset holds vctrl at the preset vctrl (half the supply), and a
lock run already fails when the loop runs in a band that was not fitted over the span after the
preset release. The bench now finds the bands whose fine range reaches 4 GHz as the model bench
does (bisection at 0.35 V, then outwards), fits those over the three points and the lock band over
the span, and runs every other band once at the preset vctrl, whose frequency the model then holds
at every vctrl. At tt the preset vctrl is 0.35 V, so the two bisection runs at the band ends serve
bands 0 and 7.

Bound, stated before the runs: the lock band, its lock vctrl within 1 mV, Kss within 0.5%, each
lock run's time (lock_search_us, lock_above_us, lock_below_us) and lock_us within 0.02 us (five
reference cycles), the span margins within 2 mV, and every preset frequency within 0.1%.

At tt (`signoff sim signoff/major.toml acquire --corner tt`, before in a copy of commit d73595c,
after on the uncommitted tree of branch cuts) the bench made 20 ring runs against 28, and every
figure of the lock runs stayed within its bound:

| Figure | tt, wire 1, before | after | tt, wire 2, before | after |
|---|---|---|---|---|
| lock band, lock_vctrl_v | 4, 0.3761 | 4, 0.3761 | 4, 0.3807 | 4, 0.3807 |
| kss_ua_per_rad | 0.058326 | 0.058326 | 0.058087 | 0.058087 |
| lock_search_us, lock_above_us, lock_below_us | 2.546, 2.11, 2.158 | 2.546, 2.11, 2.158 | 2.546, 2.09, 2.126 | 2.546, 2.09, 2.126 |
| lock_us | 2.546 | 2.546 | 2.546 | 2.546 |
| span margins (mV): search, above, below | 112, 82.23, 78.03 | 111.8, 82.18, 78.01 | 108.9, 86.96, 78.08 | 108.7, 86.94, 78.08 |
| flag errors (ps): search, above, below | 0.223, 0.148, 0.203 | 0.222, 0.146, 0.204 | 0.436, 0.359, 0.431 | 0.437, 0.358, 0.430 |
| preset (GHz): search, above, below | 6.2998, 4.4, 3.6 | 6.2998, 4.4, 3.6 | 6.229, 4.4, 3.6 | 6.229, 4.4, 3.6 |
| ring runs | 28 | 20 | 28 | 20 |
| cpu_s | 798.8 | 692.4 | 768.2 | 675.3 |

Band 7's frequency at 0.35 V moved from 2.7899 to 2.7889 GHz (wire 1, 0.04%), because its run is
now sized from band 0, seven codes away, which makes it longer, and a ring run counts every edge
after 0.3 ns. No lock figure moved with it.

At ss and ff only the run after the cut was made here. Against the sign-off run of CI at 93cad42
(README), lock_us stayed 2.546 us at ss at both wire settings and moved from 2.590 and 2.570 us to
2.582 and 2.562 us at ff, two reference cycles earlier, within the bound. The least span margin of
any run at any corner was 50.9 mV there and is 50.38 mV now (ss, wire 2, the run 10% fast).

| Figure | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|
| lock band, lock_vctrl_v | 1, 0.3425 | 1, 0.3492 | 7, 0.3376 | 7, 0.3389 |
| bands fitted, bands held at the preset vctrl | 0, 1, 2; 3 to 7 at 0.3325 V | 0, 1, 2; 3 to 7 at 0.3325 V | 6, 7; 0 to 5 at 0.3675 V | 6, 7; 0 to 5 at 0.3675 V |
| kss_ua_per_rad | 0.041766 | 0.042473 | 0.081139 | 0.087543 |
| lock_search_us, lock_above_us, lock_below_us | 2.546, 2.198, 2.268 | 2.546, 2.118, 2.244 | 2.582, 1.998, 2.07 | 2.562, 1.982, 2.074 |
| lock_us (93cad42) | 2.546 (2.546) | 2.546 (2.546) | 2.582 (2.590) | 2.562 (2.570) |
| span margins (mV): search, above, below | 62.44, 57.46, 79.65 | 125.5, 50.38, 79.89 | 152.8, 88.96, 59.44 | 154, 87.73, 58.63 |
| ring runs (before) | 21 (28) | 21 (28) | 18 (28) | 18 (28) |
| cpu_s (93cad42, on its machine) | 667.7 (320) | 637.8 (315) | 641.1 (335) | 654.0 (348) |

The cut removes 7 to 10 ring runs a point. At tt it saved 106 and 93 s here, about 45 s a point on
the scale of 93cad42, so over the six points about 4.5 core-minutes.

## Model and pump benches

The model bench was measured at tt (`signoff sim signoff/major.toml model --corner tt` at d73595c,
457 s of CPU at wire 1). Its 23 ring runs (19 that fit bands 1 to 5, four that end the band
searches at bands 0, 6 and 7) took most of it, the detector and pump characteristic 134 s, the
ring run that drives it 9 s, and the phase step (262 cycles at 2 ps) about a minute of wall time.
No run repeats within a point. The sscp fault reruns the whole bench, because every model row
comes from it. No cut of it was studied in the time, so the bench and its fault are unchanged. The
pump bench was not measured.

## Savings

| Cut | CPU here before | after | Saving, core-minutes on the scale of 93cad42 |
|---|---|---|---|
| logic fault reruns four cases | whole bench (851 s at 93cad42) | 426 s | about 11 |
| ring bench, eight points at the temperature ends | 24 ring runs a point | 16 ring runs, 110 and 106 s at ff, 125 C | about 4.7 (a third of 848 s) |
| acquire bench, ring runs for the band search | 798.8, 768.2 s (tt) | 692.4, 675.3 s (tt) | about 4.5 |

Together about 20 core-minutes, against the 40 to 60 that the benches of this note were to lose.
The logic bench's rows gain one build of the logic's library and the model's OSDI, about 0.2.
