# Two-run form of the lock rows

The loop bench takes its run length from the loop equations at the corner's own constants: the
fewest reference cycles after which the linear step response from a 45 ps start wanders less than
0.5 ps over its last 16 cycles. A whole transistor run cost 20 to 36 s of one core a reference
cycle in the sign-off run before this form, so past 80 cycles (about 30 minutes) the bench runs
the specification's two runs in its place. In the sign-off configuration that is every corner. `MAJOR_LOCK_FORM=transistor` still
gives the whole transistor run at any length (`make lock-transistor-CORNER`).

## Settling run

The settling run (`benches/settle.sp`) is the macro with three blocks in behavioural forms fitted
at the corner, and every other block (bias, taps, pulser, sspd, sscp, pfd, cp and loop filter) on
the transistors of the sign-off netlist. It starts from the same preset state as the transistor
runs, with no operating point and no shunt, 45 ps late against its own lock estimate.

| Block | Stand-in | Fitted to |
|---|---|---|
| ring | `model/behavioural/ring_fitted.sp`: a phase integrator against a 4 GHz grid and eight node sources, each lagging the last by 45 degrees | frequency and fine gain of the bench's free-running transistor points with the reference running; low and high level and 20-80% rise and fall of n0 in the transistor placement run |
| div16 | `model/behavioural/div16_fitted.sp`: XSPICE divide-by-8 and divide-by-16 | delay from the input edge to fbk of the transistor div16 at 4 GHz (`benches/acqblocks.py`) |
| phase_buffer | `model/behavioural/phase_buffer.sp` | none, the ring nodes are ideal sources that the buffers do not load |

The node sources are `low + (high - low) (1 + tanh(a sin theta)) / 2`, where the sharpness `a`
moves from its rising to its falling value with `cos theta`, so the taps and the sspd see the
transistor ring's edges. The reference diode of the ring's starving path stays in the stand-in,
so the bias block keeps its own load. The lanes are left out. The gate load of the fine control on
vctrl (84 fins at 40 nm length, beside the 200 fF of C2) is left out with the ring. It was not
measured.

The XSPICE divider lowers the transient truncation tolerance (trtol) from 7 to 1 for the whole
circuit, which took 1.7 times the time points (5305 against 3157 over 8 ns at tt, from a zero
state). The deck sets `xtrtol=7`, the value of every transistor run.

## Ten-cycle run

The ten-cycle runs are `benches/loop.sp` on transistors alone, twice from the same preset state:
once with the first reference edge 10 ps late against the lock estimate, so the ring leads by
10 ps and vctrl must fall, and once 10 ps early, so the ring lags and vctrl must rise. The lock
estimate puts the sampling instant (the fall of samp) where the tracked vsp - vsn, in the
placement run, falls through the held level at which the pump's mean current is zero. That
level is the held vsp - vsn of the detector and pump block bench, interpolated at its lock
offset, and is printed as `lock_level_mv`. The pair passes when:

- in each run, every reference period holds exactly 16 rising ph0 edges and one rising fbk edge
  (counted from half a ring period and half a reference period before each reference edge);
- in the late run, and in the difference of the two runs (late less early), the phase error is
  smaller in magnitude at the last reference edge than at the first;
- in the late run, and in the difference of the two runs, vctrl (its mean over the last
  reference period against its value at the first edge) moves the way that pulls the ring
  towards the reference.

The early run alone is not held to the last two, because it carries the same drift as the late
run in the opposite sense to its own correction. At tt, wire 2 the filter was still relaxing from
the start of the run at the first reference edge and took vctrl down by 0.14 mV in both runs, so
the early run's vctrl fell by 0.03 mV while its phase error fell from 10 to 0.4 ps. Its results
are printed as a comment line. If any check fails, the bench stops with an error and prints no
lock figure. The power row is
taken from the last 8 reference cycles of the late run, and `ten_first_error_ps` and
`ten_last_error_ps` come from it as well.

`ten_cycle_error_pct` holds the correction of the two runs to the loop equations. With d the
phase error of the late run less that of the early run at each reference edge (d_0 about
-20 ps), the run corrects c_run = 1 - d_10 / d_0, and the equations c_eq = 1 - h(10 Tref) / h(0)
for h the step response of `major.fit.linear_step` at the same Kss, Kvco and filter as
settle_error_pct. The figure is 100 |c_run / c_eq - 1|, and the row `ten_cycle_gain` holds it
under 20%. A start frequency off the target and an error of the lock estimate move both runs
alike, so they drop out of d to first order. The figures, the level and the start shift study
are in the note on the ten-cycle gain.

## Model agreement

`settle_error_pct` compares the settling time to 5% of the start error of the loop run (the
settling run, or the whole transistor run where it runs) with that of the loop equations
(`major.fit.linear_step`), both started from the loop run's first error and taken against the
mean of their last 16 cycles. The equations use Kss from the detector and pump block bench
(`benches/ssblocks.py`), Kvco from the free-running points, and R, C1 and C2 scaled by rfac and
cfac. The model bench shows its behavioural loop following these equations within a few percent.
The same Kss and Kvco set the run length.

The settling run cannot show a drift inside the transistor ring, such as its filtered fixed share
settling from the preset state, because its ring follows vctrl alone. The ten-cycle run is too
short for such a drift. The whole transistor runs (`make lock-transistor-CORNER`, with WIRE=2
for doubled wire loads) are the check on it. Outside CI they ended with 0.192 to 0.793 ps of
wander at every corner and both wire settings, including the creep after settling, so the drift
stays inside the lock row (table in the note on the lock run length).

## Results

Sign-off bench runs (`signoff sim signoff/major.toml loop --corner tt`, `--corner ff`, and
`--corner ss --at wire=1`, `--at wire=2`), schematic, each figure from the run that its column
names. The loop equations are the model side of settle_error_pct.

| Point | Run length | Settling run: wander, start error | Ten-cycle run: count errors, last error, vctrl change | Power (ten-cycle run) | Settling time, settling run and loop equations | settle_error_pct | Steps, settling and ten-cycle run | CPU of the bench |
|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 114 cycles | 0.528 ps, 37.27 ps | 0, -3.48 ps, -0.197 mV | 1.176 mW | 287.7 and 288.7 ns | 0.36 | 3 and 3 ps | 1940 s |
| tt, wire 2 | 114 cycles | 0.490 ps, 36.49 ps | 0, -4.32 ps, -0.215 mV | 1.221 mW | 285.9 and 290.4 ns | 1.57 | 3 and 3 ps | 1878 s |
| ss, wire 1 | 143 cycles | 0.571 ps, 37.30 ps | 0, -6.42 ps, -0.302 mV | 1.063 mW | 392.3 and 381.7 ns | 2.70 | 3 and 3 ps | 2215 s |
| ss, wire 2 | 142 cycles | 0.494 ps, 36.59 ps | 0, -7.77 ps, -0.220 mV | 1.106 mW | 381.3 and 377.2 ns | 1.05 | 3 and 3 ps | 2121 s |
| ff, wire 1 | 93 cycles | 0.501 ps, 34.57 ps | 0, -2.68 ps, -0.060 mV | 1.255 mW | 233.9 and 235.5 ns | 0.68 | 2 and 2 ps | 3029 s |
| ff, wire 2 | 94 cycles | 0.418 ps, 33.82 ps | 0, -3.69 ps, -0.052 mV | 1.301 mW | 233.0 and 237.5 ns | 1.92 | 3 and 3 ps | 1897 s |

Every ten-cycle run starts at -10 ps, with the ring leading. The loop equations at these points
use Kss from the block bench (0.0864, 0.0859, 0.0620, 0.0626, 0.1124 and 0.1115 uA/rad) and the
measured Kvco (3.65, 3.63, 2.97, 2.98, 4.30 and 4.31 GHz/V). They give 5.12 to 5.17 MHz at tt,
3.56 to 3.60 MHz at ss and 6.60 to 6.64 MHz at ff, with 67 to 71 degrees, and -3.10, -3.15,
-4.84, -4.79, -1.82 and -1.84 ps at the end of the ten-cycle run. The ten-cycle runs end 0.4 to
3.0 ps further from the lock estimate than the equations do.

At 3 ps the settling run cost 9.1 to 9.9 s of one core a reference cycle, and the ten-cycle run
on transistors 15.4 to 21.8 s on the same loaded machine, so the behavioural ring, divider and
buffers save about 40% a cycle. The blocks that stay on transistors hold about 250 of the 473
devices, and the tap edges keep the step near its maximum, so the cost falls only with the
device count. At ff, wire 1 the transistor runs fell back to 2 ps, and the settling run
collapsed at 3 ps after about 11 minutes before it reran at 2 ps. The bench now starts the
settling run at the step that the transistor runs ended on, which was not rerun. Of each bench's
CPU time at tt and ss, the ring sweep, refine and placement took 401 to 451 s, the block bench of
the detector and pump 127 to 137 s, the ten-cycle run 178 to 234 s and the settling run 1102 to
1425 s.
