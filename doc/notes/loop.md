# Loop design failures

Short notes on the failures met while the loop was brought to the final ring, each with its cause
and fix. Every figure is from the schematic (pre-layout, estimated wire loads) unless it says
otherwise. The longer notes beside this one hold the runs in detail.

## Operating point of the whole loop

The operating point of the closed loop failed at every corner without a global shunt and at ff
even with one. The switched pumps and the latch blocks hold nodes that only off devices reach, and
vctrl has no DC path. The loop deck now starts without an operating point (uic) from the preset
state, whose .ic lines come from the transient operating point of `benches/preset.sp`, the macro
with vctrl held and sscp, cp, pfd and div16 in their behavioural forms. No deck of the loop bench
carries rshunt. See the note on the loop's operating point.

## Bias and ring under uic

The first uic runs left the supply nodes out of the .ic lines. The bias's gate capacitors to vdd
then started with the whole supply across them, pbias began at 1.04 V and the ring stopped. With
the supplies set, the ring still fell into its latched state at tt when started from its own
operating point with its nodes kicked, because vtop jumped at the first step. The preset deck now
holds the ring nodes in a running pattern during its operating point, and every node, supplies
included, is set.

## Loop gain 1.8 times the block figures

The sscp's pmos input pair lost its tail headroom at the 0.5 V common mode that the sampler had in
the macro with the first ring, and its gm rose from 5.3 to 12.0 uS. The sscp now has an nmos pair,
and its gain is measured in the macro. See the note on the pump common mode.

## Slips at the start of the lock run

With the pump rescaled, the tt run on the first ring slipped 460 ps before it settled (wander
18.8 ps over the last 16 cycles). Two causes were found. The preset vctrl had been refined with
the reference held back, and the sampler pulls the ring by about 0.1% once the reference runs. And
a 5 ps step gave a ring 0.15% slower than a 1 ps step from the same preset, so a preset refined at
one step was off at another. Both errors are of the order of the pull that the sub-sampling pump
can give through the filter resistor (Kvco R times the peak pump current, about 5 MHz). The preset
is now refined with the reference running and both pumps off, and every run starts at 3 ps.

## Sign of the in-macro characteristic

The first reading of the in-macro characteristic took the current through the vctrl meter with the
wrong sign and fitted the unstable crossing. The characteristic now reads the pump current with
its own sign, and `pump_gain` fails when the current does not fall steadily through the fitted
crossing.

## Creep after settling on the final ring

The lock runs on the final ring settle from a start about 48 ps off to within a few picoseconds in
about 30 cycles, and then the offset creeps on by 0.06 to 0.18 ps a cycle while vctrl rises by tens
of microvolts, so three time constants of the slowest closed-loop pole are not enough for 1 ps of
wander at tt (wire 1 and 2) and at ff, wire 2. The loop equations show no pole that slow, so the
drift is probably not the loop's own settling. The cause has not been traced. One candidate is the
ring's filtered fixed share (20 MOhm and 10 pF), whose node starts from an operating point in which
the ring is held still and cannot settle within a run. The lock row stays open in signoff/pending.

| Point | Wander over the last 16 cycles | Start error | Run, slowest pole | Step | CPU |
|---|---|---|---|---|---|
| tt, wire 1 | 1.248 ps | 48.4 ps | 300 ns, 99.4 ns | 3 ps | 1693 s |
| tt, wire 2 | 1.129 ps | 47.4 ps | 300 ns, 98.7 ns | 3 ps | 1448 s |
| ff, wire 1 | 0.480 ps | 47.9 ps | 204 ns, 67.1 ns | 2 ps | 1758 s |
| ff, wire 2 | 2.679 ps | 46.9 ps | 220 ns, 73.1 ns | 3 ps | 1300 s |

Each row is a run of `benches/loop.py` on the schematic with the lock point of the ring bench
given through MAJOR_LOCK_POINT, at the commit that adds this table.
