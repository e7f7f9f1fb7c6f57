# Shorter fine walk of the detector and pump characteristic

Kss is taken from a second run of the characteristic deck that walks the reference edge 1 ps a
cycle about the lock point of the 5 ps walk (note on the sub-sampling gain on a fine walk about
the lock point). That run now has 37 points, from 19 ps ahead of the coarse lock to 17 ps past
it, after 4 settling cycles (`FINE_POINTS`, `FINE_EARLY` and `FINE_SETTLE` in
`benches/ssblocks.py`). It had 40 points from 20 ps ahead, after 8 cycles. The run is 41.5
cycles of the deck long instead of 48.5, which is 14% less. The coarse walk is unchanged (the
whole ring period after 3 settling cycles), so ss_lock_points, the coarse lock and the held
swing that pump_offset divides by are the same.

| Setting | Before | After |
|---|---|---|
| FINE_POINTS | 40 | 37 |
| FINE_EARLY (steps ahead of the coarse lock) | 20 | 19 |
| FINE_SETTLE (cycles before the first point) | 8 | 4 |
| Deck cycles | 48.5 | 41.5 |

## Bounds of the walk

Three effects set the walk, each measured in the study below.

The coarse lock lies late. On the 5 ps walk the pump's held input still carries part of the
last cycle's sample, so the coarse characteristic crosses zero 3.86 to 6.07 ps after the fine one
at the eight points. The fit takes every point within 10 ps of the fine lock, so the walk must
start at least 16.1 ps ahead of the coarse lock. Starting 19 ps ahead leaves 2.9 ps beyond the
window at the worst point (ff, wire 1).

The current at rest depends on the offset. Each cycle's charge is taken to the reference rate
by adding the pump's current at rest for the 2 ns that the deck leaves out (`walk_currents`),
and that current is the mean over the walk. It falls with the offset, from 4.4 to -3.0 nA over
the 40 ps walk at tt, wire 1, and from 11.3 to -9.3 nA at ff, wire 1. A walk that ends earlier
has a higher mean, which raises every current by half the difference and moves the lock later.
A walk of 30 points from 20 ps ahead, which ends 9 ps past the coarse lock, read the lock 0.26 to
0.63 ps later than the walk of 40. At ff, wire 1 the earliest point inside the fit window lies
only 0.066 ps inside its edge, so a lock 0.07 ps later drops that point, takes one in at the far
end and moves Kss by 2.3%, because the characteristic is curved there. Keeping the far end 17 ps
past the coarse lock holds the mean close to that of the 40-point walk.

The first cycles settle. With 4 cycles left out, the first point of the walk reads 3.1 nA low at
ff, wire 1, 0.5 nA high at ss and -40 C and 0.4 nA low at tt, wire 1 against the 40-point walk,
whose first point comes 8 cycles after the start. The error is below 0.25 nA from the fourth
point on at ff and from the second point on elsewhere. The fit window begins at least 3 points
into the walk (ff, wire 1), where the first point inside it reads 0.2 nA low. The bias itself
needed three cycles at ss and -40 C (note on the characteristic at ss and -40 C).

## Study

`make characteristic-study` runs `benches/characteristic_study.py` at each point, two points at
a time with one ngspice thread each. At each point it takes the ring bench's lock search
(MAJOR_LOCK_POINT unset), one ring drive and one coarse walk, and then the fine walks of
FINE_SETTINGS about that coarse lock, so every walk at a point shares the drive and the lock. It
also runs the coarse walk a second time with the `.save` line taken out of the deck. A second
pass (`MAJOR_STUDY_AGAIN=1 make characteristic-study FINE_SETTINGS=40:4:20,37:4:19`) takes the
drive and coarse lock of the first again, runs the two coarse walks in the other order and then
the fine walks given. The first pass ran at commit f6e9079 with FINE_SETTINGS 40:8:20, 30:4:20 and
28:3:19, the second at commit 9da6a6e. Both are schematic runs.

| Point | Lock band, vctrl |
|---|---|
| tt, wire 1 | 4, 0.3755 V |
| tt, wire 2 | 4, 0.3802 V |
| ss, wire 1 | 1, 0.3411 V |
| ss, wire 2 | 1, 0.3480 V |
| ff, wire 1 | 7, 0.3356 V |
| ff, wire 2 | 7, 0.3369 V |
| ss at -40 C, wire 2 | 1, 0.3296 V |
| ss with 0.8 passives, wire 2 | 4, 0.3804 V |

Tolerance: Kss within 2% of the 40-point walk, the fine lock within 0.5 ps, and ss_lock_points
and the half swing of the held vsp - vsn (as the pump bench's offset spread computes it)
unchanged. The coarse figures come from the same coarse run at a point, and the second pass's
coarse run repeated them exactly.

| Point | Coarse lock (ps) | ss_lock_points | Half swing (mV) | Kss, 40 points (uA/rad) | Kss, 37 points (uA/rad) | Change | Fine lock, 40 points (ps) | Fine lock, 37 points (ps) | Change (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 31.25 | 1 | 278.27 | 0.05685 | 0.05682 | -0.05% | 25.93 | 25.97 | +0.042 |
| tt, wire 2 | 28.52 | 1 | 268.77 | 0.05910 | 0.05907 | -0.05% | 23.40 | 23.44 | +0.044 |
| ss, wire 1 | 29.74 | 1 | 171.79 | 0.04179 | 0.04177 | -0.04% | 25.30 | 25.33 | +0.028 |
| ss, wire 2 | 25.51 | 1 | 165.01 | 0.04329 | 0.04327 | -0.04% | 21.31 | 21.35 | +0.034 |
| ff, wire 1 | 28.37 | 1 | 422.90 | 0.08132 | 0.08116 | -0.20% | 22.30 | 22.32 | +0.020 |
| ff, wire 2 | 26.60 | 1 | 410.80 | 0.08130 | 0.08126 | -0.05% | 20.75 | 20.78 | +0.029 |
| ss at -40 C, wire 2 | 34.06 | 1 | 181.76 | 0.04739 | 0.04735 | -0.08% | 28.79 | 28.86 | +0.073 |
| ss with 0.8 passives, wire 2 | 17.07 | 1 | 304.60 | 0.06535 | 0.06536 | +0.00% | 12.38 | 12.40 | +0.014 |

Every point holds with room: Kss within 0.2% and the lock within 0.08 ps. The other settings
gave these changes of Kss and of the fine lock against the 40-point walk after 8 cycles:

| Point | 40 points after 4 cycles | 30 points from 20 ps ahead after 4 | 28 points from 19 ps ahead after 3 |
|---|---|---|---|
| tt, wire 1 | -0.03%, -0.004 ps | -0.03%, +0.313 ps | -0.07%, +0.306 ps |
| tt, wire 2 | -0.03%, -0.005 ps | -0.95%, +0.354 ps | -0.98%, +0.346 ps |
| ss, wire 1 | -0.03%, -0.002 ps | -0.03%, +0.259 ps | -0.05%, +0.258 ps |
| ss, wire 2 | -0.03%, -0.002 ps | -0.44%, +0.330 ps | -0.46%, +0.327 ps |
| ff, wire 1 | -0.13%, -0.041 ps | -2.32%, +0.491 ps | -2.38%, +0.450 ps |
| ff, wire 2 | -0.03%, -0.034 ps | -0.03%, +0.483 ps | -0.09%, +0.447 ps |
| ss at -40 C, wire 2 | -0.06%, -0.001 ps | -0.75%, +0.632 ps | -0.79%, +0.648 ps |
| ss with 0.8 passives, wire 2 | +0.00%, -0.000 ps | +0.00%, +0.137 ps | +0.01%, +0.129 ps |

The two short walks miss Kss at ff, wire 1 and the lock at ss and -40 C. A first pass at tt
alone (commit 29b3fcf) centred the walk on the coarse lock. With 32 points from 16 ps ahead it
left 0.7 ps beyond the fit window, and with 28 points from 14 ps ahead it did not reach the
window. Dropping points from the first pass's 40-point walks and fitting again (by hand, not
committed) gave the lock shifts of the short runs within 0.06 ps, and no walk shorter than 37
points that starts 19 or 20 ps ahead kept Kss within 2% at ff, wire 1 there.

## CPU

CPU of the fine walk in seconds, one ngspice thread, on this machine while other jobs shared it.
The first pass ran the 40-point walk after 8 cycles, the second the 37-point walk.

| Point | 40 points, 8 cycles | 37 points, 4 cycles | 40 points, 4 cycles |
|---|---|---|---|
| tt, wire 1 | 55.7 | 48.3 | 47.1 |
| tt, wire 2 | 56.0 | 53.9 | 47.0 |
| ss, wire 1 | 56.2 | 44.3 | 52.5 |
| ss, wire 2 | 53.5 | 43.9 | 51.7 |
| ff, wire 1 | 53.7 | 56.5 | 54.2 |
| ff, wire 2 | 53.2 | 56.9 | 50.6 |
| ss at -40 C, wire 2 | 58.4 | 58.4 | 69.5 |
| ss with 0.8 passives, wire 2 | 65.1 | 54.1 | 71.6 |
| Sum | 451.8 | 416.3 | 444.2 |

A single run moves by up to 20% with the load, so the sums are the figure to read. Within the
second pass, the 37-point walk took 0.937 of the 40-point one against 0.933 in deck cycles. In
the first pass, whose three lengths ran back to back, the sums fit 6.8 s a run plus 1.02 s a
deck cycle. The 7 cycles cut so save about 7 s a run, 13% of the fine walk. The second pass ran
about 7% slower a cycle than the first, which is why its sum falls by 8% only. Over the 36 runs
of the characteristic in a sign-off run this is about 4 core-minutes on this machine, whose
fine walk took about as long as the 55 s measured on a host of speed 1.03.

## Saved vectors

The characteristic deck now saves only the eleven vectors that its wrdata line writes (v(ref),
v(samp), v(pulse), v(vsp), v(vsn), v(n0), i(vmeter), i(vbias), i(vvddtaps), i(vvddpulser),
i(vvddpump)). These are all that `benches/ssblocks.py`, `benches/blockfit.py`,
`benches/pump.py` and `benches/jitter.py` read from characteristic.txt, and the fine walk reads
i(vmeter) alone. The loop bench has a characteristic deck of its own. At every point the table
with and without the `.save` line held the same 54156 rows, and every coarse figure of the study
(the currents, the coarse lock and Kss, the half swing and common mode, Tp, the sampling delay,
the bias current and the three supply powers) was equal to the last digit.

| Point | .save first: .save, every vector | every vector first: every vector, .save |
|---|---|---|
| tt, wire 1 | 59.0, 68.9 s | 68.7, 67.3 s |
| tt, wire 2 | 63.0, 67.7 | 69.6, 66.2 |
| ss, wire 1 | 55.8, 61.1 | 67.9, 70.6 |
| ss, wire 2 | 54.8, 62.2 | 67.7, 67.5 |
| ff, wire 1 | 65.1, 62.8 | 63.5, 67.1 |
| ff, wire 2 | 63.5, 61.3 | 67.5, 64.5 |
| ss at -40 C, wire 2 | 65.1, 62.7 | 61.7, 65.1 |
| ss with 0.8 passives, wire 2 | 62.2, 62.3 | 68.8, 72.3 |

Over the 16 pairs the coarse walk took 1029.1 s with the `.save` line and 1044.4 s without,
1.5% less, which is inside the spread of single runs. The line stays because nothing moves.

## Bench runs

`signoff sim signoff/major.toml model --corner tt` (model, both wire settings), before with
`benches/ssblocks.py` and the deck of commit c42ac3a and after at commit 044c806, in the order
before, after, before, after:

| Figure | wire 1, before | wire 1, after | wire 2, before | wire 2, after |
|---|---|---|---|---|
| kss_ua_per_rad | 0.056853 | 0.056827 | 0.059108 | 0.059079 |
| bandwidth_mhz | 4.583 | 4.581 | 4.737 | 4.735 |
| phase_margin_deg | 73.82 | 73.82 | 73.97 | 73.97 |
| range_bandwidth_min_mhz | 3.94 | 3.939 | 4.09 | 4.088 |
| range_bandwidth_max_mhz | 4.72 | 4.718 | 4.901 | 4.899 |
| range_phase_margin_min_deg | 72.91 | 72.9 | 73.17 | 73.16 |
| step_difference_pct | 2.56 | 2.56 | 2.73 | 2.73 |
| ss_characteristic_cpu_s | 120.5, 121.8 | 124.6, 120.1 | 125.5, 120.4 | 128.4, 114.7 |
| cpu_s | 272.2, 320.3 | 298.7, 306.2 | 273.7, 312.3 | 289.5, 304.1 |

Kss moved by -0.05% at both wire settings, the bandwidths by at most 2 kHz and the phase margins
by at most 0.01 deg. The bench's CPU moved by up to 18% between repeats of the same tree with the load of the
machine, so these runs do not resolve the 7 s saved in each of their characteristics.

`signoff sim signoff/major.toml pump --corner tt` (schematic pump and bias copies with the loop
equations at each seed's Kss), before with `benches/ssblocks.py` and the deck of commit c42ac3a
and after at commit 7c9fbda, one run each:

| Figure | wire 1, before | wire 1, after | wire 2, before | wire 2, after |
|---|---|---|---|---|
| lock_points_min | 1 | 1 | 1 | 1 |
| half_swing_mv | 278.27 | 278.27 | 268.77 | 268.77 |
| offset_3sigma_ratio | 0.15082 | 0.15082 | 0.15636 | 0.15636 |
| kss_min_ua_per_rad | 0.049847 | 0.049824 | 0.051852 | 0.051826 |
| kss_max_ua_per_rad | 0.072793 | 0.07276 | 0.078923 | 0.078885 |
| worst_bandwidth_mhz | 4.0103 | 4.0086 | 4.1389 | 4.1371 |
| highest_bandwidth_mhz | 5.7991 | 5.7964 | 6.2683 | 6.2651 |
| least_phase_margin_deg | 73.041 | 73.038 | 73.255 | 73.252 |
| cpu_s | 212.1 | 190.2 | 320.4 | 286.7 |

The offset row and the lock points come from the coarse walk and did not move, and every Kss
moved by -0.05%. The acquire, loop and jitter benches, which call the same fine walk, and every
bench at ss, ff and the crossings were not run.

## Open

The current at rest is one mean over the walk, while it changes by several nA over the walk's
offsets. Taken per cycle instead, it would add its own slope at the lock to the characteristic's,
and Kss would rise by 1.1% (ff, wire 1) to 10.1% (ss at -40 C, wire 2), as recomputed from the
tables of the study's 40-point walks. This is a change of the measurement and not of the walk,
and it was neither made nor run in a bench.
