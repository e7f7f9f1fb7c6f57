# Behavioural loop

Notes on failures met while building the behavioural loop (model/, benches/model.py). Every
figure here comes from the model unless it says schematic.

## Ring state lost at the start of a transient

The first Verilog-A ring held its phase as a unit vector on two internal nodes and forced
them to (cos phase0, sin phase0) under `analysis("static")`. A `.op` gave x = 1, but a
transient started from x = y = 0 and the ring never ran. OpenVAF's static analysis is not
true in the operating point that ngspice solves before a transient. The forcing branch now
also applies while `$abstime` is zero. The `ddt` terms are contributed in both branches,
because a charge that is missing from the operating point is taken as zero at the first
time step, and x fell to zero there.

## Frequency warping of trap integration

With the phase vector turning at the full 4.2 GHz, a 2.5 ps maximum step gave 4.19848 GHz,
0.036% slow, which is the (w h)^2 / 12 of trap integration. Through a locked loop that is a
constant error of 1.4 MHz, about 1.4 ps of drift a reference cycle for the integrator to
take up, and it moves with the time step. The vector now turns only at f - fgrid, with
fgrid at 16 times the reference, and the outputs are rotated by 2 pi fgrid t from
`$abstime`. The same deck then runs at 4.200001 GHz.

## OpenVAF builds for the host processor

`openvaf` takes `--target_cpu native` unless told otherwise. The make target passes
`--target_cpu generic`.

## Charge pump in the phase-step run

The first phase-step run kept fll_en high. The divider starts at an arbitrary phase, so the
PFD's difference pulses exceeded the dead zone and the charge pump pulled vctrl from 0.339
to 0.294 V in a run with no sub-sampling gain, and the ring slipped cycles. The bandwidth and
phase margin rows apply in sub-sampling mode, so benches/model_step.sp runs with fll_en low.

## Detector shape

With ring nodes shaped as tanh(sin(theta)), a 36 ps step sees the detector gain compressed by
about 28%, and the model settled more slowly than the loop equations. The schematic's
detector characteristic (ssblocks bench at tt) is a triangle, linear over about 120 ps
between its turning points. The ring nodes now carry a triangular ramp of the phase, so the
model's detector is linear over a half period (125 ps at 4 GHz), as on the schematic.

## Handover slip at tt

The first model run from sequencer start at tt, wire 1 (bench model, first-cut blocks) handed
over to sub-sampling at 1.59 us, slipped one ring period within 100 ns, set the wide flag and
went back to acquisition. The second handover at 2.48 us held, the lock flag rose at 3.00 us
and the phase error was -6.6 ps there, inside 5 ps only from 3.13 us. At handover the charge
pump still ran a net dn pulse of 86 ps a cycle (about 0.27 uA mean, against at most 0.16 uA
from the sub-sampling pump), and vc1 sat about 7 mV above its final value, because C1
(53.2 pF) settles with R C1 = 0.64 us. This is the case of the design review's items 17 and
18 in the model. It is not mended here, because the filter and the handover condition belong
to the loop and the logic. With the filter of the loop bench's later design (C1 14 pF, C2
0.2 pF, R C1 = 0.17 us at tt) and the nmos sscp, the same run locked without a retry of the
acquisition in 2.10 us at tt, wire 1, and 2.10 to 2.11 us at ss and ff (model bench).

## Filter operating point at ff

The filter bench (benches/model_filter.sp) failed its operating point at ff, wire 1, with the
preset switches open and vctrl held only by their off devices. A 1 GOhm resistor from vctrl
to vmid now gives the node a dc path. It adds 1 nS to the admittance, against 83 uS for the
filter resistor, and tt gave the same R, C1 and C2 to four digits with and without it.

## Settling time as a check

With the 14 pF filter at tt the phase step undershoots by about 10% of the step. The time to
stay within 10% then jumped between the first fall (43 ns) and the end of the undershoot
(118 ns) for two responses that agreed within 0.5 ps at every reference edge (model bench,
tt, wire 2). The bench now holds the model to the loop equations by the largest difference
at any reference edge, at most 10% of the step, and the settling time is taken to 5%.

## Stalled run from sequencer start

Runs from sequencer start with the final ring stopped near 250 ns, in the band search and
within 0.5 ns of a falling reference edge, with the time step collapsing to 1e-23 s and no
cause given (model bench at tt, both wire settings). A maximum step of 1.7 ps, gear
integration, itl4=200 and reltol=1e-4 stopped at the same place. The same run from another
starting phase of the ring, or with 3 ps instead of 1 ps of delay in the bridges into the
logic, went through, so coinciding events around the d_cosim instance were suspected. The
cause lay in the ring model instead: its amplitude term pushed the phase vector off the unit
circle while the ring ran below fgrid, in the bands under 4 GHz, until the state blew up (see
the note on the lock runs at a 10% preset error). The term now restores on both sides of fgrid.
A stalled run is still repeated over six fixed pairs of ring phase and bridge delay, and the
bench prints each rerun.

## Ring tuning fit

The final ring's tuning is S-shaped. A quadratic through the lock band's five points gave
3.18 GHz/V at the tt lock point, where the ring bench's local slope is 3.59 GHz/V. The lock
band is now fitted with a cubic through seven points from 0.15 to 0.55 V, the model's span (see
the note on the fitted span of the ring model). The other bands keep a quadratic through 0.2,
0.35 and 0.5 V, which places the band search's counts but not the loop gain.

## Ring sweep length

The lock band's sweep at the five points of the ring bench used to repeat its three coarse
points, which are the same runs with the same length. They are now taken from the coarse sweep,
so the sweep made 26 ring runs instead of 29 (28 since the lock band also runs at 0.15 and
0.55 V). At tt, wire 1 the model bench then took 829 s of
one core against 875 s for the previous code, both run beside each other on a loaded machine
(signoff sim), and printed the same figures, which were also those of the sign-off run of CI.

Sizing each run from a point already run was tried and dropped. The ring module sizes a run as
0.5 ns plus 8.5 cycles at a fixed low guess, which is 1.65 times slow at tt and 2.3 times at ff,
so the runs hold about 14 and 20 cycles. With each run sized from the same band at a lower vctrl
or the band below, the ring sweep alone (`measure_ring` at tt, wire 1, outside signoff) took
218 s of one core against 369 s for the fixed guess run beside it, and the fitted tuning agreed
within 250 ppm over 0.2 to 0.5 V in every band, with no band's Kvco moved by more than 0.11%.
In the whole model bench (signoff sim, tt) the lock run from sequencer start then stalled near
250 ns in all six retry pairs, at both wire settings, where the sign-off run of CI had needed one
and two retries. The stall described under "Stalled run from sequencer start" is that sensitive
to the constants.

## Bandwidth over the output range

The bandwidth and phase-margin rows are judged at the 4 GHz lock point, but the band search can
lock in any band that reaches the target, and the output range runs to 4.8 GHz with a 300 MHz
reference. The model bench therefore also prints the loop equations in every band whose fitted
tuning reaches 4.0 GHz or 4.8 GHz inside the ring bench's fine range of 0.2 to 0.5 V, with Kss
as fitted at 4 GHz. The fine range is used rather than the model's wider span, because only the
lock band is fitted beyond it.
Kss goes as the ring period over the reference period, which is 1/16 at both ends, so it holds
over the range. In the sign-off run of CI at 5841516 (model, wire 1 and 2) the bandwidth lay
between 4.57 and 6.25 MHz at tt, 2.61 and 3.48 MHz at ss and 5.90 and 7.12 MHz at ff, and the
phase margin was at least 66.0 degrees. The lowest bandwidth is band 0 at 4.8 GHz at ss, and
the highest band 6 at 4.8 GHz at ff. Both stay inside the 2 to 10 MHz of the row.
