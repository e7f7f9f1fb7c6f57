# Sub-sampling gain on a fine walk about the lock point

Kss is the slope of the detector and pump characteristic at its lock point. The characteristic
(`benches/ss_characteristic.sp`) moves the reference edge 5 ps later against the ring each cycle
over one ring period, and this walk gives the lock point, the held levels, the monotonic span and
the pump bench's mapping. A second run of the same deck then walks 1 ps a cycle over the 40 ps
centred on that lock point, after 8 cycles that are left out, and Kss is the straight-line fit
within 10 ps of that run's own falling zero crossing (`ssblocks.fine_gain`). The model, pump and
loop benches and the block bench's own report take Kss from the fine walk. A fine walk that
does not hold exactly one falling crossing, or does not reach 10 ps past it on both sides, fails.
The figures below ran on that 40-point walk. It now runs 37 points from 19 ps ahead of the coarse
lock after 4 settling cycles (note on the shorter fine walk of the detector and pump
characteristic).

## Fault

At ss devices with resistors and capacitors at 0.8 the model bench gave Kss 0.0566 uA/rad at
wire 1 and 0.0359 with doubled wire loads, and missed the 60 degree rows at wire 2 (note on the
loop filter at the passives crossing with doubled wires). The detector and pump themselves
moved little between the two wire settings. The block bench (`benches/ssblocks.py` by hand with
MAJOR_CORNER=ss, MAJOR_RFAC and MAJOR_CFAC at 0.8 and the model bench's lock points, with three
cycles left out by a wrapper, tree at eb2e73a, schematic) gave:

| Figure | wire 1 | wire 2 |
|---|---|---|
| pulse width Tp | 285.3 ps | 303.7 ps |
| ramp slope S at mid level | 3.428 mV/ps | 3.280 mV/ps |
| S Tp | 978 mV | 996 mV |
| gm at 0.35 V | 2.982 uS | 3.069 uS |
| Kss from gm, S and Tp | 0.0580 uA/rad | 0.0608 uA/rad |
| sampling delay | 34.4 ps | 41.7 ps |

The lower Kss came from the walk. Every node starts from 0 V with uic, and the first cycle of
the walk was left out. The next cycles still read low, by 17 and 3 nA at wire 1 (24 and 15 nA
expected at 7.5 and 12.5 ps, 7.1 and 11.8 nA read), and the held vsp - vsn of the first of them
was 12 mV low. The walk starts at 7.5 ps, and the lock point lies at 21.2 ps at wire 1 and at
17.0 ps at wire 2, where the 7 ps longer sampling delay moves it. The 10 ps fit window so took in
one of those cycles at wire 1 and both at wire 2.

| Offset | wire 1, walk as it was | wire 1, settled | wire 2, walk as it was | wire 2, settled |
|---|---|---|---|---|
| 7.5 ps | 7.07 nA | 23.74 nA (7.8 ps) | 4.34 nA | 16.87 nA (7.8 ps) |
| 12.5 ps | 11.77 nA | 14.47 nA (12.8 ps) | 6.00 nA | 7.81 nA (12.8 ps) |
| 17.5 ps | 5.57 nA | 5.83 nA (17.8 ps) | -0.82 nA | -0.72 nA (17.8 ps) |
| 22.5 ps | -1.97 nA | -1.94 nA | -8.45 nA | -8.43 nA |
| Kss | 0.0566 uA/rad | 0.0648 uA/rad | 0.0359 uA/rad | 0.0684 uA/rad |

The settled columns come from the model bench with four cycles left out (first attempt below).
The lock point lies between 17 and 31 ps at tt, ss and ff as well, close to the walk's start.

## Attempts

Leaving four cycles out of the 5 ps walk (commit 9a6ed63) met the rows at the crossing (66.22 and
66.82 degrees at the lock point, 64.48 and 65.25 over the bands at wire 1 and 2) and kept Kss at
tt and ss within 4.5%, but at ff with doubled wires it gave Kss 0.169 uA/rad and 12.94 MHz,
over the 10 MHz row. The walk's seam then lay at 17.8 and 22.5 ps, next to the lock point at
26.7 ps, where the 5 ps walk reads the knee of the pump's saturation. The current stays near
+55 nA up to 17.8 ps and falls to 23 nA at 22.8 ps (block bench by hand with seven cycles left
out, 0.149 uA/rad). The
pump's held input keeps part of the last cycle's sample, so at ff, where one 5 ps step moves
vsp - vsn by about 40 mV, the current depends on the direction of the walk: on the 5 ps walk it
crosses zero at -46 mV of vsp - vsn on the falling stretch and at +49 mV on the rising one. The
change was taken back (ef3ee04).

A walk of 1 ps a cycle, later and then earlier, gave 0.0824 and 0.0814 uA/rad at ff with doubled
wires, with the two lock points 4.6 ps apart, so on the fine walk the slope does not depend on
the direction. That walk is the fix (1d13750, tests 22e50cf).

## Runs

Kss in uA/rad on the 1 ps walk by hand (a script, not committed, that runs the characteristic
deck on a walk of 50 cycles with 8 left out, tree at ef3ee04, schematic, 65 to 73 s of CPU a
point) against the 5 ps walk of the CI run at a43ce55:

| Point | 5 ps walk | 1 ps walk | Change |
|---|---|---|---|
| tt, wire 1 | 0.0583 | 0.0570 | -2.2% |
| tt, wire 2 | 0.0581 | 0.0594 | +2.2% |
| ss, wire 1 | 0.0418 | 0.0417 | -0.2% |
| ss, wire 2 | 0.0425 | 0.0434 | +2.1% |
| ff, wire 1 | 0.0811 | 0.0821 | +1.2% |
| ff, wire 2 | 0.0875 | 0.0814 to 0.0824 | -6% |
| ss crossing, wire 1 | 0.0566 | 0.0631 | +11% |
| ss crossing, wire 2 | 0.0359 | 0.0660 | +84% |

The 5 ps figures at tt, ss wire 1 and ff wire 1 are those of the model bench with four cycles
left out, whose bandwidths equal those of the CI run, at ff wire 2 that of the block bench by
hand with one cycle left out, and at ss wire 2 an estimate by the loop equations from the CI
run's 3.35 MHz.

The bench runs on commit 1d13750 (22e50cf for the runs by hand, which adds tests only) are below, each `signoff sim signoff/major.toml BENCH --corner
C` for both wire settings, schematic blocks with the model's loop equations where named.

At the crossing (`model --corner ss --at rfac=0.8 --at cfac=0.8`, model):

| Figure | wire 1 | wire 2 |
|---|---|---|
| Kss | 0.0629 uA/rad | 0.0655 uA/rad |
| bandwidth at the lock point | 3.740 MHz | 3.835 MHz |
| phase margin at the lock point | 65.83 deg | 66.25 deg |
| bandwidth over the bands | 3.388 to 3.970 MHz | 3.491 to 4.073 MHz |
| least phase margin over the bands | 64.05 deg | 64.61 deg |
| step, model against the equations | 1.82% | 1.86% |
| CPU | 259 s | 250 s |

At the corners (`model --corner tt`, `ss` and `ff`, model). Before is the CI run at a43ce55.

| Row | tt | ss | ff |
|---|---|---|---|
| Kss (uA/rad) | 0.0570, 0.0586 | 0.0418, 0.0433 | 0.0797, 0.0817 |
| bandwidth (MHz), before | 4.70, 4.66 | 3.31, 3.35 | 5.97, 6.42 |
| bandwidth (MHz) | 4.594, 4.701 | 3.314, 3.414 | 5.874, 6.016 |
| phase margin (deg), before | 73.9, 73.9 | 74.9, 74.9 | 71.3, 71.8 |
| phase margin (deg) | 73.83, 73.94 | 74.89, 75.03 | 71.21, 71.37 |
| bandwidth over the bands (MHz) | 3.95 to 4.864 | 2.824 to 3.414 | 4.882 to 6.404 |
| least margin over the bands (deg) | 72.92, 73.12 | 73.92, 74.13 | 69.53, 69.79 |
| step, model against the equations | 2.56, 2.71% | 1.97, 2.02% | 3.08, 3.14% |
| characteristic CPU, both walks (s) | 129, 135 | 119, 138 | 110, 116 |
| CPU a point (s) | 297, 310 | 245, 262 | 229, 244 |

Every row is met. Kss moved by -2.2% and +0.9% at tt, 0 and +1.9% at ss, and -1.7% and -6.6% at
ff against the 5 ps walk. The fine walk's 48 cycles cost about as much as the coarse walk's 51.
The model bench took 229 to 310 s a point against 160 to 192 s in the runs of the note on the
loop filter at the passives crossing, so the model, pump, acquire and loop benches, which all run
it, add 1 to 2 core-minutes a point, about 24 to 48 core-minutes over their 24 points in CI.

`pump --corner tt`, `ss` and `ff` (loop equations at each seed's Kss, 20 seeds; before from the
README, the CI run at a43ce55):

| Row | tt | ss | ff |
|---|---|---|---|
| least lock points | 1, 1 | 1, 1 | 1, 1 |
| offset over half swing, 3 sigma | 0.151, 0.156 | 0.265, 0.276 | 0.097, 0.100 |
| bandwidth (MHz), before | 4.07 to 5.73 | 3.06 to 4.44 | 5.16 to 8.17 |
| bandwidth (MHz), wire 1 | 4.02 to 5.59 | 3.06 to 3.58 | 5.07 to 8.00 |
| bandwidth (MHz), wire 2 | 4.11 to 5.14 | 3.14 to 4.53 | 5.18 to 7.60 |
| least phase margin (deg), before | 73.2, 73.1 | 74.5, 74.5 | 70.1, 70.7 |
| least phase margin (deg) | 73.06, 73.21 | 74.48, 74.63 | 69.94, 70.16 |
| Kss over the seeds (uA/rad), wire 1 | 0.0500 to 0.0703 | 0.0381 to 0.0448 | 0.0669 to 0.1077 |
| CPU a point (s) | 171, 174 | 263, 291 | 267, 215 |

`loop --corner ss` (two-run form, schematic with behavioural ring and div16 in the settling run;
before from the README, the CI run at a43ce55):

| Row | wire 1, before | wire 1 | wire 2, before | wire 2 |
|---|---|---|---|---|
| Kss | 0.0418 | 0.0418 | | 0.0433 |
| wander (ps) | 0.513 | 0.5127 | 0.547 | 0.5425 |
| start error (ps) | 42.5 | 42.53 | 40.7 | 40.82 |
| settle_error_pct | 9.23 | 9.26 | 9.30 | 12.18 |
| ten_cycle_error_pct | 4.50 | 4.54 | 4.30 | 5.69 |
| power (mW) | | 0.9627 | | 1.0033 |
| CPU (s) | | 1563 | | 1640 |

Every row is met. At wire 2 the model's settling time now rests on a Kss 2% higher than before,
and its difference from the settling run rose from 9.30 to 12.18% against the 20% row. The loop
bench at tt and ff, where Kss moved by more than 2%, has not been run with the fine walk.

`acquire --corner ss` for each wire setting, and at ff `MAJOR_CORNER=ff MAJOR_WIRE=1 python3 -u
benches/model.py acquire` and the same with MAJOR_WIRE=2 by hand (model, longest of the search run and the runs forced 10%
fast and slow; before from the note on the loop filter at the passives crossing):

| Corner, wire | Search | 10% fast | 10% slow | lock_us | before | Least span margin | CPU |
|---|---|---|---|---|---|---|---|
| ss, 1 | 2.754 us | 2.700 us | 2.868 us | 2.868 us | 2.868 us | 59.2 mV | 496 s |
| ss, 2 | 2.896 us | 2.828 us | 2.816 us | 2.896 us | 2.900 us | 52.3 mV | 461 s |
| ff, 1 | 2.870 us | 2.326 us | 2.394 us | 2.870 us | 2.870 us | 61.7 mV | 488 s |
| ff, 2 | 2.834 us | 2.298 us | 2.390 us | 2.834 us | 2.834 us | 61.3 mV | 539 s |

Every lock time is met against 3 us. The acquire bench at tt has not been
run with the fine walk, nor the spur bench, which does not take Kss.
