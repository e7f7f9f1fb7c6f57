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
