# Loop filter at the passives crossing

The loop filter is R1 of 12 kOhm in series with C1 of 20 pF, with C2 of 0.2 pF across both. Its
zero lies at 0.66 MHz at tt, 0.46 MHz with the passives at 1.2 and 1.04 MHz with them at 0.8.
The sscp's current comes from the constant-gm bias, so Kss R1 holds over the passives' spread,
and the pulse width and ramp slope depend on vdd alone. C1 is the only value that moves the zero
against the crossover, which is why it was raised from 14 pF.

## Fault

With C1 at 14 pF, the crossing of ss devices with resistors and capacitors at 0.8 put the zero at
1.48 MHz, against 0.66 MHz at the ss corner itself, while Kss R1 and so the crossover held. The
model bench at that crossing gave 3.79 MHz and 57.35 degrees at the lock point and 55.21 degrees
over the bands, under the 60 degree rows (design review, case 39, `signoff sim` at d73595c, wire
1, model). The crossing is not a corner of the sign-off, so CI did not see it.

## Repair

C1 went to 20 pF, which puts the zero at 1.04 MHz at the crossing. R1 and C2 are kept. Kss R1
sets the bandwidth, which meets its rows at every corner and at the crossing, and the noise of R1
is a line of the jitter budget. C2 keeps its pole near 66 MHz, and every margin below was met
without touching it.

The charge pump keeps its 12.5 uA. Scaling it by the capacitance ratio, to 17.5 uA (outputs of
14 and 18 fins, switches of 7), keeps the slew Icp/C1, but with R1 unchanged it also raises Icp R1 by 1.4, which
speeds acquisition and lifts the proportional step on vctrl by the same factor. The acquire
bench with that pump (`signoff sim signoff/major.toml acquire --corner tt,ss,ff`, uncommitted
tree, model) failed lock_time at ss, wire 2: the run forced 10% slow locked at 2.43 us but raised lol
24 ns later and did not lock again within its 3.99 us, and the run forced 10% fast slipped in its
first lock qualification and locked at 3.81 us. Both runs left acquisition with more of the
initial error still in C1, so the charge pump's mean current through R1 at the handover was
larger, and dropping it stepped vctrl by 1.1 mV (about 4.7 MHz at 4.3 GHz/V) at the handover of
the slow run. The sub-sampling loop then walked 540 ps of phase in 530 ns without holding. In
the search run at ss, wire 1 the proportional step at the start of acquisition brought vctrl
within 18 mV of the top of the model's fitted span, against 69 mV with 12.5 uA. The slow run's
own deck, rerun by hand in ngspice with the pump current alone changed to 12.44 uA (model), locked
on its first handover at 2.82 us. With the 17.5 uA pump and a handover of 256 cycles it locked at 2.95 us,
but that handover would add 0.3 us to the search run, which takes 2.9 us at ss, wire 2. Case
30's scaling assumes that R1 falls as C1 grows, which keeps Icp R1. Here R1 stays, so the pump
current stays too.

The handover settle follows R1 C1. It resets to 45 units of 4 cycles, 180 cycles: three R1 C1 at
tt (0.24 us), 2.1 at ss (0.35 us) and 4.7 at ff (0.15 us).

C1's preset switch (12 fins a device) was kept. A transient of the filter alone with preset high
and vc1 started at 0 V (a deck run by hand through major/spice.py with MAJOR_CORNER at tt, ss and
ff, uncommitted tree, schematic) brought vc1 within 1% of vmid in 58, 97 and 32 ns and within 0.1% in 87, 147 and 48
ns at tt, ss and ff, against the 512 ns of the first preset. The time constant near vmid is
about 22 ns at ss. The 16-cycle preset of a failed attempt therefore leaves about 5% of vc1's
distance from vmid at ss, against about 1.5% with 14 pF, and the next acquisition takes it up.

## Runs

Every run below is `signoff sim signoff/major.toml BENCH` on the uncommitted tree over a0b3b8b
with C1 at 20 pF and the handover at 180 cycles, schematic blocks. That tree was committed as
f42a861, which differs from it in comments only. The model and pump benches do
not include the charge pump, so their runs, made while it was at 17.5 uA, stand for the design
as committed. Before figures are those of the README from the CI run at 93cad42, unless named.

At the crossing (`model --corner ss --at rfac=0.8 --at cfac=0.8 --at wire=1`, model, 183 s):

| Figure | C1 14 pF (d73595c) | C1 20 pF |
|---|---|---|
| Kss | 0.057 uA/rad | 0.0566 uA/rad |
| bandwidth at the lock point | 3.79 MHz | 3.435 MHz |
| phase margin at the lock point | 57.35 deg | 64.32 deg |
| bandwidth over the bands | | 3.119 to 3.643 MHz |
| least phase margin over the bands | 55.21 deg | 62.4 deg |
| step, model against the equations | | 1.66% |

At the corners, `model --corner tt,ss,ff` (model, wire 1 and 2):

| Row | tt | ss | ff |
|---|---|---|---|
| bandwidth (MHz), before | 4.96, 4.92 | 3.49, 3.53 | 6.37, 6.83 |
| bandwidth (MHz), after | 4.697, 4.658 | 3.311, 3.351 | 5.971, 6.423 |
| phase margin (deg), before | 69.8, 69.7 | 70.9, 70.9 | 66.3, 67.0 |
| phase margin (deg), after | 73.93, 73.89 | 74.89, 74.94 | 71.32, 71.78 |
| bandwidth over the bands (MHz), before | 4.28 to 5.10 | 3.00 to 3.53 | 5.35 to 7.25 |
| bandwidth over the bands (MHz), after | 4.024 to 4.838 | 2.822 to 3.351 | 4.958 to 6.84 |
| least margin over the bands (deg), before | 68.4, 68.3 | 69.3, 69.4 | 64.0, 65.0 |
| least margin over the bands (deg), after | 73.08, 73.06 | 73.92, 74.0 | 69.7, 70.4 |
| step, model against the equations, after | 2.62, 2.69% | 1.97, 1.98% | 3.13, 3.37% |
| CPU a point (s) | 192, 187 | 167, 160 | 162, 160 |

`pump --corner tt,ss,ff` (loop equations at each seed's Kss, 20 seeds):

| Row | tt | ss | ff |
|---|---|---|---|
| least lock points | 1, 1 | 1, 1 | 1, 1 |
| offset over half swing, 3 sigma | 0.151, 0.156 | 0.265, 0.276 | 0.097, 0.100 |
| bandwidth (MHz), before | 4.33 to 5.99 | 3.24 to 4.63 | 5.55 to 8.59 |
| bandwidth (MHz), after | 4.07 to 5.73 | 3.06 to 4.44 | 5.16 to 8.17 |
| least phase margin (deg), before | 68.6, 68.5 | 70.2, 70.2 | 64.5, 65.4 |
| least phase margin (deg), after | 73.20, 73.15 | 74.48, 74.53 | 70.11, 70.74 |
| CPU a point (s) | 105, 108 | 186, 182 | 180, 111 |

`acquire --corner ss` and `--corner tt,ff` (model, longest of the search run and the runs forced
10% fast and slow; before 2.546 us at tt and ss and 2.590, 2.570 us at ff). The rows with 17.5 uA
come from `acquire --corner tt,ss,ff` on the tree with the scaled pump. The span margin is the
least distance of vctrl from the ends of the model's fitted span over the three runs.

| Corner, wire | Search | 10% fast | 10% slow | lock_us | Least span margin | CPU |
|---|---|---|---|---|---|---|
| tt, 1 | 2.802 us | 2.454 us | 2.510 us | 2.802 us | 79.9 mV | 368 s |
| tt, 2 | 2.790 us | 2.418 us | 2.458 us | 2.790 us | 79.9 mV | 379 s |
| ss, 1 | 2.754 us | 2.700 us | 2.868 us | 2.868 us | 59.2 mV | 342 s |
| ss, 2 | 2.900 us | 2.832 us | 2.820 us | 2.900 us | 52.3 mV | 330 s |
| ff, 1 | 2.870 us | 2.326 us | 2.394 us | 2.870 us | 61.7 mV | 364 s |
| ff, 2 | 2.834 us | 2.298 us | 2.390 us | 2.834 us | 61.3 mV | 401 s |
| tt, 1 with 17.5 uA | 2.754 us | 2.378 us | 2.438 us | 2.754 us | 47.4 mV | 339 s |
| tt, 2 with 17.5 uA | 2.754 us | 2.338 us | 2.382 us | 2.754 us | 71.1 mV | 330 s |
| ss, 1 with 17.5 uA | 2.754 us | 2.888 us | 2.832 us | 2.888 us | 18.3 mV | 342 s |
| ss, 2 with 17.5 uA | 2.912 us | 3.814 us | no lock | over 3.986 us | 14.6 mV | 345 s |
| ff, 1 with 17.5 uA | 2.818 us | 2.282 us | 2.354 us | 2.818 us | 49.8 mV | 355 s |
| ff, 2 with 17.5 uA | 2.782 us | 2.250 us | 2.350 us | 2.782 us | 48.9 mV | 358 s |

The extra 52 cycles of the handover settle and the slower tail of the sub-sampling loop (slowest
pole 267 ns at ss by the model bench, and 119 ns by the loop equations at the same Kss and Kvco
with 14 pF) add about 0.3 us to the lock time at ss, where the flag rises with the phase error
up to 30 ps from lock and the 5 ps bound is met a few hundred nanoseconds later.

`logic logic_sequence` (behavioural model with the filter at 20 pF and 12.5 uA, tt) passed every
case, failures = 0 in both, with cpu_s 230 and 771 on one processor. The register reads 0x2d
after reset. The longer settle moved lock in the lock case from 2.736 to 3.088 us after reset
release, so the bench's ring_off, jitter and step cases now run to 9.9, 5.4 and 6 us with the
step at 3.3 us, and the loss-of-lock case places its flag at cycle 1367 after the lock in cycle
1279. With the earlier lengths ring_off ended before its cal_fail and the loss-of-lock flag fell
inside the third lock qualification, which failed both cases in a first run.

`loop --corner X --at wire=1` (two-run form, schematic with behavioural ring and div16 in the
settling run; before from the README, the wander, start and settle_error rows from the CI run at
6aa8a82 and the others from that at 93cad42). Wire 2 was not run.

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| wander (ps) | 0.519 | 0.415 | 0.469 | 0.513 | 0.304 | 0.480 |
| start error (ps) | 42.5 | 43.3 | 41.6 | 42.5 | 42.4 | 42.6 |
| settle_error_pct | 1.10 | 0.11 | 1.83 | 9.23 | 4.38 | 3.39 |
| ten_cycle_error_pct | 3.13 | 3.11 | 4.80 | 4.50 | 0.04 | 1.42 |
| power (mW) | 1.11 | 1.106 | | 0.963 | | 1.261 |
| slowest pole (ns) | | 182.3 | | 266.9 | | 101.6 |
| settling run (ns, cycles) | | 504, 126 | | 588, 147 | | 432, 108 |
| CPU (s) | | 1316 | | 1464 | | 1945 |

At ss the settling run spans only 2.2 time constants of the slowest pole, and the 5% settling
time falls on that tail (363.5 ns in the run against 329.9 ns by the equations), where a small
static current into vctrl moves it most, so settle_error_pct rose to 9.23%, against 20. At ff
the settling run keeps its 2 ps step, and its 1232 s of CPU, 11.2 s a cycle, is most of that
point. The three loop points ran at once beside other jobs on the same host, so their CPU is
not a clean comparison with the CI run.

## Doubled wires

The runs above at the crossing are at wire 1. With every wire load doubled the same crossing misses the rows (56.49 degrees at the lock point, 54.34 over the bands), because the pump's gain falls there; see the note on the loop filter at the passives crossing with doubled wires.
