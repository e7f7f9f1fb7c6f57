# Handover on transistors

The handover run is `make handover`: the whole transistor macro at tt, wire 1, from the preset
state in acquisition (fll_en high from the first falling reference edge, dz_en and ss_en low),
with fbk 30 ps ahead of the reference at the start. After a fixed number of acquisition cycles,
dz_en and ss_en rise together on a falling reference edge, and the run goes on into lock. Every
control line is driven through 1 kOhm with 10 ps tanh edges, and wide_clr toggles on every falling
edge, as the logic drives them. The logic reads wide 20 ps before each toggle, and the run fails
if it reads it high after the handover. It takes over 30 minutes of one core, so it is not part of
CI.

The residual that the sub-sampling pump must take over is the charge pump's mean current, Icp
times the PFD's phase error over Tref, which the bench prints at the handover edge.

## Results

| Run | Ring | Acquisition | PFD error at handover | Residual | Wide after handover | Lock |
|---|---|---|---|---|---|---|
| 1 | first ring, tt lock point band 4, 0.3376 V; sscp nmos pair with 220 kOhm | 128 cycles | 11 ps (fbk late) | 0.034 uA | never, over 38 cycles | not judged, see below |
| 2 | final ring, tt lock point band 4, 0.3511 V; sscp nmos pair with 240 kOhm | 64 cycles | 10.2 ps (fbk late) | 0.032 uA | never, over 75 cycles | wander 1.69 ps over the last 16 cycles, over the 1 ps limit |
| 3 | as run 2, run length from the loop equations | 64 cycles | 10.22 ps (fbk late) | 0.0319 uA | never, over 136 cycles | wander 0.359 ps over the last 16 cycles |

Run 3 is the result of record, described below. Run 2 was `make handover` on the final ring with
a run of three time constants after the handover, 3 ps maximum step, 2616 s of one core. Its charge pump loop settled from the start to a ring offset of 36 ps by
cycle 24 and held it, with the PFD error at 10.2 ps at the handover edge (265.2 ns, the handover
settle register at 16). After the handover vctrl rose by 0.6 mV within four cycles, and the
sub-sampling loop pulled the ring from 36.2 ps to its own lock point near -22 ps within about 32
cycles, without a slip and without the wide flag. The handover passes. The run then went on for
300 ns, three time constants of the slowest closed-loop pole (99 ns by the loop equations), and
its offset was still creeping back from -22.5 to -19.6 ps over the last 28 cycles, so the lock
row's 1 ps of wander was not reached within that run.

Run 3 is `make handover` at commit 414f7c2, the same circuit and start as run 2, with the run after
the handover taken from the step response of the loop equations (544 ns, 5.6 time constants of
the 98 ns slowest pole), 3 ps maximum step, 4821 s of one core. The handover edge came at
265.2 ns with a PFD error of 10.22 ps and a residual of 0.0319 uA, the wide flag never rose in
the 136 cycles after it, and the wander over the last 16 cycles was 0.359 ps, inside the lock
row's 1 ps. Lock after the handover on transistors therefore holds at tt. It was not run at ss
or ff.

Run 1 was made before the final ring was merged, with the handover settle at its reset value of
128 cycles. The charge pump loop settled from a 30 ps start to a PFD error of 11 ps by cycle 120
and held it to cycle 128 (vctrl 0.33933 V). After the handover, vctrl rose by 0.15 mV within two
cycles, and the sub-sampling loop pulled the ring from 76.6 ps to 0 ps against the reference over
38 cycles without a slip, while the PFD error moved from +11 to -66 ps, well inside the 300 ps
dead zone. The run stopped at 675.9 ns, 38 cycles after the handover, on a time step too small at
the 5 ps maximum step, while the offset was still moving by about 0.5 ps a cycle. Its rerun at 3 ps
was stopped to free the core for the final ring, so lock after the handover was not judged in this
run. The residual of 0.034 uA lay well within the peak pump current of the sub-sampling pump,
which the characteristic in the macro put at about 0.14 uA with the final ring.
