# Whole transistor run against the loop equations

The whole transistor run (`make lock-transistor-CORNER`, `MAJOR_LOCK_FORM=transistor`) is the
macro on transistors alone, from the preset state with no operating point and no shunt, for as
many reference cycles as the loop equations need to settle from a start 45 ps late against the
lock estimate. It runs outside CI. Before this change its settling time departed from that of the
loop equations by 182% at tt and 158% at ff, wire 1 (9% at ss), while the settling run with the
behavioural ring agreed within 4%. The transistor ring did not start at the frequency at which it
locked, so the run was not the phase step that the equations assume.

## Band capacitor nodes

Each stage of the ring carries three band capacitors (5.6, 11.1 and 22.3 fF at tt), each to
ground through an nmos switch driven by its band bit. With the switch off, the node between
capacitor and switch floats. The preset holds the ring still, so the operating point puts these
nodes at ground. Once the ring runs, each follows its ring node down below ground, the off switch
conducts on that low swing and charges the node until the low swing sits near -50 mV. The
capacitor then carries less of the ring's swing, and the ring runs faster at the same vctrl.

The ring with its bias, taps, phase buffers and lane loads, vctrl held at the lock point, from the
preset pattern (schematic, 200 ns at a 3 ps maximum step, lock points of the Makefile):

| Corner, band | Switches off | Frequency against the 5 to 15 ns window, at 15, 35, 105 and 185 ns | Lowest level of a floating node, at 5 and 185 ns |
|---|---|---|---|
| tt, 4 | bits 0 and 1 | +53, +70, +72, +79 ppm | -145, -59 mV |
| ss, 1 | bits 1 and 2 | +133, +191, +211, +183 ppm | -109, -49 mV |
| ff, 7 | none | +1, -13, -7, -10 ppm | none floats |

The free-running points measure the ring from 5 to 14 ns, when these nodes have barely started to
move, and the whole run locks hundreds of nanoseconds later, when they have settled. At tt and ss
the run therefore started 70 to 210 ppm slow of its own lock, which is the size of the start
offset that a fit with the start frequency free found in the earlier runs.

The rest of the macro does not pull the ring at a fixed vctrl. In the macro at tt, wire 1 (band 4,
vctrl held at 0.3755 V, reference from 2 ns, 40 ns), the ring ran at the same frequency within
2 ppm in every window with the sscp and cp enabled and with both off. The reference ran at an
arbitrary phase, so the enabled cp pumped about 8 uA into the held vctrl, and even so the ring
did not move. In both it ran
36 ppm faster over 32 to 40 ns than over 5 to 14 ns, as the band capacitor nodes charged. With
vctrl free and both pumps off, vctrl stood 1.3 mV high at 1 ns, 0.13 mV high at 5 ns and 20 to
50 uV low from 10 ns on, from the charge that the pumps' internal nodes take as they leave 0 V,
and the held source took 10, 5 and 3.5 nA from the circuit over 5 to 14, 14 to 24 and 24 to 40 ns.

## Start of the whole run

The whole run now first runs the ring alone (the circuit of the table above) for 120 ns at the
lock point of the ring bench, and takes the level of each band capacitor node from its last 2 ns.
A node follows its ring node through its capacitor, so its start level is the mean over that
window plus the least-squares slope against its ring node times the distance of the ring node's
preset level from its own mean. Every free-running point of the secant search, the placement
run and the whole run start from the preset state with these levels. After 120 ns the floating
nodes sit at 285 to 290 mV at tt and 300 mV at ss beside a ring node preset high, against 0 V in
the operating point. The vctrl found is that at which the settled ring runs at 4 GHz with the
reference running and both pumps off. At tt the runs above show that it is also the vctrl with
every block as in lock. At ss and ff that was not run.

The ring run cost 312, 328 and 354 s of one core at tt, ss and ff. The two-run form of CI still starts from the
operating point alone. Its settling run has a behavioural ring and does not see these nodes, but
its free-running points and ten-cycle runs do, and the behavioural ring takes its frequency from
those points.

## Fit to the loop equations

`major.lockrun.whole_run_fit` fits the phase errors of the whole run at each reference edge with
e(t) = offset + a h(t) + b g(t), where h is the response of the loop equations
(`major.fit.linear_response`) to a 1 ps step and g that to a start 1 ppm fast, both at a gain
times the model's Kss. The start error a, the start frequency b and the lock offset are linear and
solved for each gain, and the gain is searched over 0.1 to 10 times the model's. A leakage into
vctrl that is constant from the start moves only the lock, so the offset takes it up. The run is
then held to the equations at the model's own gain: with the fitted start frequency and offset
taken out, its settling time to 5% of the start error against that of a step of the equations
from the same first error.

| Figure | Definition |
|---|---|
| `fit_gain_ratio` | fitted gain against the model's Kss |
| `fit_start_ppm` | fitted start frequency against the ring's frequency in lock, positive fast |
| `fit_start_error_ps` | fitted start error |
| `fit_lock_offset_ps` | fitted lock against the lock estimate, positive with the ring late |
| `fit_rms_ps` | rms residual of the fit |
| `fit_tail_drift_ps_per_cycle` | slope of the residual over the last 48 cycles |
| `fit_settle_error_pct` | 100 \|t_model - t_run\| / t_run, the run with its fitted start frequency and offset taken out |
| `settle_error_pct` | the same from the raw run, both taken against the mean of their last 16 cycles |

`python3 benches/loop.py whole-fit`, with `SIGNOFF_DIR` and `MAJOR_CORNER` of a run, repeats the
fit from the run's closed/waves.txt and the loop equations it saved in whole_loop.json.

## Results

`make lock-transistor-tt`, `-ss` and `-ff`, wire 1, on the tree of commit 277bda5, schematic,
lock points 4/0.3755, 1/0.3416 and 7/0.3355 V of the Makefile, three runs side by side on a host
that runs ngspice about 2.2 times slower than that of the sign-off run at 93cad42. Every run
stepped at 3 ps. The loop equations take Kss from the block bench and Kvco from the free-running
points, as settle_error_pct does.

| Point | Run | Wander | Start error | settle_error_pct, raw | fit_settle_error_pct | fit_gain_ratio | fit_start_ppm | fit_lock_offset_ps | fit_rms_ps | CPU of the bench (closed-loop run) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 124 cycles | 0.393 ps | 42.87 ps | 13.25 | 3.70 | 1.046 | +87.3 | -2.64 | 0.321 | 3950 s (3105 s) |
| ss, wire 1 | 155 cycles | 0.843 ps | 43.07 ps | 14.05 | 6.94 | 0.870 | -169.8 | -4.29 | 0.418 | 4832 s (3990 s) |
| ff, wire 1 | 98 cycles | 0.189 ps | 43.05 ps | 1.40 | 1.29 | 0.993 | -25.9 | -2.61 | 1.016 | 3704 s (2729 s) |

| Point | Kss (uA/rad) | Kvco (GHz/V) | Bandwidth, phase margin | start_ppm of the secant search | vctrl, search and lock | Settling time to 5%, run and equations (raw) | Power |
|---|---|---|---|---|---|---|---|
| tt, wire 1 | 0.05833 | 5.102 | 4.90 MHz, 69.7 deg | +22.4 | 0.37622, 0.37614 V | 277.1, 313.8 ns | 1.106 mW |
| ss, wire 1 | 0.04176 | 4.330 | 3.50 MHz, 70.9 deg | -12.1 | 0.34021, 0.34040 V | 476.6, 409.7 ns | 0.963 mW |
| ff, wire 1 | 0.08118 | 5.798 | 6.48 MHz, 66.5 deg | +20.6 | 0.33735, 0.33736 V | 240.9, 244.3 ns | 1.262 mW |

The lock vctrl is the value at the last reference edge. Before this change (the runs reported in
the Design review of the MAJOR plan, Review of the built ring, pump and loop, case 37, at
d73595c, 36 ps start) the raw figure was 182, 9 and 158% at tt, ss and ff. It is now within the
20% of the model agreement row at every corner, raw and fitted, and the fit leaves 0.3 to 0.4 ps
rms at tt and ss. At ff the rms of 1.0 ps comes from the first cycles, where the run departs from
the linear loop by 5.0 ps at the first edge and 2.9 ps at the fourth. From cycle 12 on the
residual stays within 1.6 ps and from cycle 24 within 0.6 ps. At ff
band 7 holds every band switch on, so no band capacitor node floats, and the ff run differs from
the earlier one only in its 45 ps start. The waves of the earlier ff run were not kept, so its
158% was not examined.

The fitted gain is within 5% of the model's at tt and ff and 13% under it at ss. The fit covers
the whole response from 45 ps, while Kss is fitted on the block bench within 10 ps of lock on a
5 ps walk. The pump's weak-inversion mirrors gave 7 to 16% less gain with the reference held still
than on that walk (pump mismatch bench), which is the state of the loop in lock, and the ss figure
lies in that span. The loop equations do not carry that mode. No factor for it is measured at
each corner, so it is not put into the equations, and it stays an open point.

## Slow drift at ss

The earlier ss run (36 ps start, operating point alone) drifted 2.8 ps over its last 56 cycles,
which the equations with the start frequency free fitted to 1.5 ps rms. The ring alone at ss,
vctrl held, runs 200 ppm faster within 100 ns as its floating band capacitor nodes charge (table
above), and a ring whose frequency moves at a rate dw/dt is tracked by the loop with a phase
error near (dw/dt)(C1 + C2)/(Kss Kvco). At ss a rate of 0.35 ppm/ns already gives about 5 ps.
The ring alone rose faster than that over its first 50 ns and then slowed, so the earlier run's
phase kept moving long after the loop had settled. Once these nodes are settled before the start,
the run's drift follows the equations. The ss run above went from -4.2 ps at cycle 48 to -15.4 ps
at cycle 152 as the slow pole (136 ns) took up its start frequency error, the fit follows that
creep to 0.42 ps rms, and its residual moves 0.0067 ps a cycle over the last 48 cycles
(0.3 ps).

The run still starts 170 ppm slow of its own lock at ss: it locks at vctrl 0.19 mV above the
secant search's point. The ring alone at ss (table above) slowed again by 28 ppm from 105 to
185 ns while its band capacitor nodes moved by under 1 mV, so a slower process inside the ring or
its bias is still moving its frequency at the end of the 120 ns ring run. It was not found.

## Open points

- The start frequency error left after the band capacitor nodes are settled (+87, -170 and
  -26 ppm at tt, ss and ff). At tt the closed-loop deck before its first edge holds vctrl 100 to
  280 uV above the free-running deck from 3 ns on (from the same preset, 7 to 12 ns). The sscp's
  enable makes no difference there (the same deck with ss_en low gives the same vctrl to 0.1 uV),
  while starting the reference at 2 ns with both pumps off pulls vctrl down. The free-running
  points of the secant search therefore see another vctrl than the whole run does at its start.
  A search with vctrl held and every block as in lock, or one whose reference starts at the
  whole run's own first edge, was not built. At ss the slow fall of the ring's frequency after
  100 ns adds to it.
- The slower process that still moves the ring's frequency at ss after 100 ns.
- The pump's gain in lock against the block bench's Kss (13% under it at ss).
- The two-run form of CI starts from the operating point alone. Its free-running points, and so
  the behavioural ring of the settling run, are taken before the band capacitor nodes settle,
  50 to 200 ppm slow at tt and ss. The ring run costs about 5.5 minutes of one core a point.
- Only wire 1 was run.
