# Cuts of the logic and ring benches

The sign-off run of CI at 93cad42 used 291 core-minutes. Beside the loop bench, the ring bench took
36.3, the acquire bench 33.0, the pump bench 20.4, the model bench 17.0 and the logic bench 13.7,
and the three planted faults 34.1 (doc/cpu.md of that run). The cuts below change no circuit, no
deck and no limit. Each was held to a bound stated before its runs, given in its section. A cut
of the acquire bench missed its bound at ff and was taken back.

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
cpu_s = 366. `signoff sim signoff/major.toml logic_sequence` (on two processors) passed its eight
cases with the figures of the same results: band3_low and band3_high locked at 2.476 and 2.416 us,
ring_off ended in cal_fail at 7.896 us after six handovers, step raised lol at 3.080 us and locked
again at 4.516 us, restart ran 33 searches with no wrong band, loss_of_lock reached its preset at
window phase 27 and chose band 3, and attempt_wrap counted 512 and 512 cycles. It gave
failures = 0 and cpu_s = 1344. The two benches took 1710 s here, about 777 s on the scale of
93cad42 against the 824 s of the whole bench there, so the rows keep their cost; each bench builds
the logic's library and the model's OSDI, about 23 s here.

## Ring bench at the temperature ends

At the points that signoff adds for the rows over temperature (ss and ff at -40 and 125 C, both
wire settings) the ring bench judges only range_low_temp, range_high_temp and band_overlap_temp,
the lowest frequency of band 7, the highest of band 0 and the overlap of adjacent bands. Each band
rises with vctrl (the fits of the model and acquire benches stop on a band that does not rise over
0.2, 0.35 and 0.5 V at the corner's own temperature), so these figures come from the ends of the
fine range. The temperature points now run each band at 0.2 and 0.5 V only, 16 ring runs against
24, and no longer print a fine range there, which no row judged. Each run keeps its length,
because its guess still comes from the band before it at the same vctrl. The range and overlap
come from measure.band_range, which takes each band's lowest and highest point as band_summary
does but needs no centre.

Bound: fmin_ghz, fmax_ghz and overlap_pct unchanged to their printed digits.

The first run after the cut (ff, 125 C) stopped on band_summary's need for three points a band,
after it had printed the table of both ends. The bench test in tests/test_ring.py fails on that
change too, but it had not been run first. It now checks that only 0.2 and 0.5 V are swept, that
no fine range is printed, and that range and overlap equal those of the whole table.

`signoff sim signoff/major.toml ring --corner C --at temp=T`, before in a copy of commit d73595c,
after on the tree of commit 5aa5c3f. The ss point at -40 C was run after the cut only and is
compared with the sign-off run at 93cad42 (README, printed to fewer digits).

| Point | fmin_ghz | fmax_ghz | overlap_pct | swing_pct | cpu_s |
|---|---|---|---|---|---|
| ff, 125 C, wire 1, before | 3.4901 | 9.1577 | 16.817 | 100.28 | 178.9 |
| ff, 125 C, wire 1, after | 3.4901 | 9.1577 | 16.817 | 100.28 | 135.1 |
| ff, 125 C, wire 2, before | 3.4844 | 9.0603 | 17.225 | 100.25 | 185.3 |
| ff, 125 C, wire 2, after | 3.4844 | 9.0603 | 17.225 | 100.25 | 123.3 |
| ss, -40 C, wire 1, 93cad42 | 1.609 | 5.705 | 22.8 | | |
| ss, -40 C, wire 1, after | 1.6092 | 5.7052 | 22.824 | 101.7 | 211.4 |
| ss, -40 C, wire 2, 93cad42 | 1.607 | 5.642 | 23.3 | | |
| ss, -40 C, wire 2, after | 1.6068 | 5.6423 | 23.274 | 101.41 | 198.3 |

In the run before, every band at ff and 125 C ran at 0.35 V between its two ends (band 0 at
7.117, 8.119 and 9.158 GHz, band 7 at 3.490, 4.053 and 4.701 GHz). The ff points took 106 s less
here, 29% of their CPU, so the eight points save about 4 core-minutes on the scale of 93cad42
(848 s there).

## Acquire bench: ring runs for the band search (not adopted)

The acquire bench fits every band over 0.2, 0.35 and 0.5 V, 24 ring runs, and the lock band over
the model's span as well, four more. A band other than the lock band runs in the lock runs only
during the band search, where the preset holds vctrl at the preset vctrl (half the supply), and a
lock run already fails when the loop runs in a band that was not fitted over the span after the
preset release. The cut found the bands whose fine range reaches 4 GHz as the model bench does
(bisection at 0.35 V, then outwards), fitted those over the three points and the lock band over
the span, and ran every other band once at the preset vctrl, whose frequency the model then held
at every vctrl. It took 20 ring runs at tt, 21 at ss and 18 at ff, against 28.

Bound, stated before the runs: the lock band, its lock vctrl within 1 mV, Kss within 0.5%, each
lock run's time (lock_search_us, lock_above_us, lock_below_us) and lock_us within 0.02 us (five
reference cycles), the span margins within 2 mV, and every preset frequency within 0.1%.

`signoff sim signoff/major.toml acquire --corner C`, before in a copy of commit d73595c, after with
the cut of commit f7e23c6 (figures before; after):

| Figure | tt, wire 1 | tt, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---|---|---|
| lock band, lock_vctrl_v | 4, 0.3761; same | 4, 0.3807; same | 7, 0.3375; 7, 0.3376 | 7, 0.3388; 7, 0.3389 |
| kss_ua_per_rad | 0.058326; same | 0.058087; same | 0.081161; 0.081139 | 0.087559; 0.087543 |
| lock_search_us | 2.546; same | 2.546; same | 2.59; 2.582 | 2.57; 2.562 |
| lock_above_us, lock_below_us | 2.11, 2.158; same | 2.09, 2.126; same | 2.002, 2.074; 1.998, 2.07 | 1.986, 2.078; 1.982, 2.074 |
| span margins (mV): search, above, below | 112, 82.23, 78.03; 111.8, 82.18, 78.01 | 108.9, 86.96, 78.08; 108.7, 86.94, 78.08 | 155.9, 91.64, 59.3; 152.8, 88.96, 59.44 | 157.3, 89.93, 58.3; 154, 87.73, 58.63 |
| lock_search_preset_ghz | 6.2998; same | 6.229; same | 8.7538; 8.7826 | 8.6538; 8.6816 |
| ring runs | 28; 20 | 28; 20 | 28; 18 | 28; 18 |
| cpu_s | 798.8; 692.4 | 768.2; 675.3 | 641.9; 641.1 | 680.4; 654.0 |

At ss only the run after the cut was made (lock_us 2.546 us at both wire settings, as in the
sign-off run at 93cad42, with 21 ring runs and 667.7 and 637.8 s of CPU).

At tt every figure stayed within its bound, and the bench took 12 to 13% less CPU. At ff the
lock times moved by 4 to 8 ns, within the bound, but band 0 ran 0.33% faster before the search
and the span margins of the search and 10% fast runs fell by 2.2 to 3.3 mV, past the bounds, so
the cut was taken back. The cause is the fit, not the run: band 0 at ff ran at 8.5972 GHz at
0.35 V and 8.7913 GHz at 0.3675 V (wire 1), and the quadratic through 0.2, 0.35 and 0.5 V gives
8.7623 GHz at 0.3675 V, 0.33% low. The single run at the preset vctrl is therefore the closer
model of the search. Adopting it needs a bound that allows the search bands to move to their
transistor frequency at the preset, and studies at ss with runs before it. At ff the two points
took about the same CPU before and after, because the load of other jobs on the machine changed
between the runs, so the saving was measured only at tt (about 45 s a point on the scale of
93cad42, about 4.5 core-minutes over six points).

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
| logic fault reruns four cases | not run here (851 s at 93cad42) | 426 s | about 11 |
| ring bench, eight points at the temperature ends | 178.9, 185.3 s (ff, 125 C) | 135.1, 123.3 s | about 4 |
| acquire bench, ring runs for the band search | 798.8, 768.2 s (tt) | 692.4, 675.3 s (tt) | not adopted (about 4.5) |

The two adopted cuts save about 15 core-minutes, against the 40 to 60 that these benches were to
lose, and the logic bench's rows gain one build of the logic's library and the model's OSDI,
about 0.2.

Not done: a cut of the model bench (whose CPU counts twice through the sscp fault), the pump
bench and the ring bench's points at the corner's own temperature; the acquire cut above at ss
with runs before it; and a whole fault run through signoff, as the count-edge fault was run with
the bench script in a patched copy.
