# MAJOR

MAJOR is a sub-sampling ring PLL for the receive macro of a serial-link chip. From a 250 to 300 MHz
reference it makes eight evenly spaced phases of a 4.0 to 4.8 GHz ring, shared by the phase
interpolators of four receive lanes. It is a pre-layout design on the ASAP7 predictive FinFET models
at 0.7 V.

In lock the reference edge samples two complementary ring phases directly, after an RC shaper has
turned their edges into ramps, and a pulse-gated transconductor pumps the loop filter. No divider
sits in the locked path. A PFD and charge pump acquire frequency through a TSPC divide-by-16, and a
dead zone switched into the PFD hands the loop over to sub-sampling.

```
              +--------+ samp  +------+ vsp,vsn +------+       +-------------+ vctrl +------+ n0..n7 +--------------+
 ref ---+---->| pulser |------>| sspd |-------->| sscp |------>| loop_filter |------>| ring |------->| phase_buffer |--> ph0..ph7
        |     |        |--pulse------------------>|      |  +-->|  R, C1, C2  |       |      |        |  x8          |    to lanes
        |     +--------+       +------+           +------+  |   +-------------+       +------+        +--------------+
        |                         ^ taps of n0, n4          |                           |  ^ band[2:0]
        |                         +-------------------------|------------------ tap x8 -+  |
        |                      +-----+  up,dn  +----+       |                                |
        +--------------------->| pfd |-------->| cp |-------+                                |
                               +-----+         +----+                                        |
                                  ^ fbk   +-------+   tap of n2                              |
                                  +-------| div16 |<------------                             |
                                          +-------+                                          |
                                              | fbk8            major_ctrl (logic) -----+
```

## Results

Every block is a hand-written transistor subcircuit in ip/, and the logic is synthesisable
SystemVerilog in rtl/. The figures below come from the whole sign-off run of CI
(`signoff run signoff/major.toml` in `bash .ci/run` on a clean clone, 2026-12-21, at commit
c4f39d0), which ended in SIGNOFF OPEN with 23 of 31 rows met and both planted faults caught. The
commits after it change documents, the pending list and the header of a fault patch, and no
figure. Rows marked schematic come from the transistor schematic, pre-layout with estimated
wire loads. Rows marked model come from the behavioural loop, whose constants the model and
acquire benches fit to the schematic blocks at the same corner. Rows not yet built or not yet met
are listed in signoff/pending.

| Row | Limit | tt (w1, w2) | ss (w1, w2) | ff (w1, w2) | Source, bench |
|---|---|---|---|---|---|
| lowest frequency, slowest band | at most 4.0 GHz | 2.572, 2.568 | 1.868, 1.865 | 3.630, 3.623 | schematic, ring |
| the same at -40 and 125 C | at most 4.0 GHz | | 1.674, 1.671 (-40 C) | **4.095, 4.088 (125 C)** | schematic, ring |
| highest frequency, fastest band | at least 4.8 GHz | 7.270, 7.194 | 5.017, 4.969 | 10.36, 10.25 | schematic, ring |
| the same at -40 and 125 C | at least 4.8 GHz | | 5.407, 5.353 (-40 C) | 9.608, 9.508 (125 C) | schematic, ring |
| least overlap of adjacent bands | at least 3% | 11.6%, 11.5% | 4.28%, 4.60% | 18.0%, 17.8% | schematic, ring |
| the same at -40 and 125 C | at least 3% | | 16.6%, 16.5% (-40 C) | 5.56%, 5.38% (125 C) | schematic, ring |
| latched starts that stay stuck | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, ring |
| least phase-line swing, share of vdd | at least 90% | 101.5%, 101.3% | 100.4%, 100.3% | 102.3%, 101.7% | schematic, ring |
| control-path noise at vctrl, 1 MHz | at most 20 nV/rtHz | 8.69, 8.63 | 9.58, 9.42 | 8.80, 8.75 | schematic, ring (.noise) |
| control-path noise at vctrl, 10 MHz | at most 20 nV/rtHz | 6.84, 6.79 | 7.95, 7.82 | 6.47, 6.44 | schematic, ring (.noise) |
| lock, wander over the last 16 cycles | at most 1 ps | 0.551, 0.550 ps | 0.551, 0.498 ps | 0.451, 0.545 ps | schematic with behavioural ring and div16, loop (settling run) |
| start error of the lock run | at least 30 ps | 37.3, 36.5 ps | 37.3, 36.6 ps | 34.7, 33.9 ps | as above, loop (settling run) |
| power in lock at 4 GHz, phase buffers included | at most 12 mW | 1.18, 1.22 mW | | | schematic, loop (ten-cycle run) |
| settling time, model against loop | at most 20% | 0.89, 0.24% | 2.24, 1.98% | 2.70, 0.16% | loop equations against the settling run, loop |
| lock from sequencer start, 10% preset error (longest of three runs, see below) | at most 3 us | 2.098, 2.098 us | **no lock in 3.986 us** (10% slow), 2.118 and 2.098 us otherwise | 2.106, 2.114 us | model, acquire |
| closed-loop bandwidth at the 4 GHz lock point | 2 to 10 MHz | 5.34, 5.28 MHz | 3.50, 3.53 MHz | 6.87, 6.74 MHz | model, model |
| phase margin at the 4 GHz lock point | at least 60 deg | 70.3, 70.3 | 70.9, 70.9 | 67.1, 66.9 | model, model |
| sub-sampling pump has a lock point | 1 | 1, 1 | 1, 1 | 1, 1 | schematic blocks, model |
| PFD dead zone | 150 to 833 ps | 301.6, 384.4 ps | 431.2, 568.0 ps | 215.2, 265.6 ps | schematic, pfd |
| wide flag sets, holds and clears | 1 | 1, 1 | 1, 1 | 1, 1 | schematic, pfd |
| bias start-up failures over supply ramps | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, bias |
| failed checks of the logic bench | 0 | 0 | | | logic around the model, logic |
| outputs unknown after reset | 0 | 0 | | | Icarus, reset |

The ring is starved from its footer, so its nodes swing from the footer node to vdd, and the
phase buffers and taps switch near 0.49 V. Its gain at the 4 GHz lock point (band 4, 1 and 7 at
tt, ss and ff, wire 1) is 3.60, 2.98 and 4.19 GHz/V between the ring bench's swept points, and
3.65, 2.97 and 4.29 GHz/V from the loop bench's secant on the whole macro with the reference
running. It draws about 0.85 mW there. The model's Kss comes from the detector and pump with their
taps driven by the shape of n0 in a transistor ring run at the lock point: 0.089, 0.063 and 0.119
uA/rad at tt, ss and ff, wire 1. In every band that reaches 4.0 GHz with a 250 MHz reference or
4.8 GHz with 300 MHz, the model's loop equations give 4.67 to 6.45 MHz at tt, 2.63 to 3.53 MHz at
ss and 6.23 to 7.47 MHz at ff, with at least 66.7 degrees.

At ff and 125 C the slowest point runs at 4.095 GHz, so no band reaches 4.0 GHz there: the PTAT
share of the ring's starving reference overcompensates, and the fast ring runs faster hot than
cold. Every other range row holds at both temperature ends, and the row stays open in
signoff/pending until the share is cut.

The lock-time row takes the longest of three model runs from sequencer start (bench acquire):
the band search from the sequencer's own preset (band 0 at vmid, 16 to 130% from the target), and
the lock band forced through the override register on a ring scaled so that this band runs 10%
fast or 10% slow at vmid. Each run ends 160 cycles after the lock flag rises. At tt and ff all
three lock, within 1.58 to 2.12 us. At ss the lock band's fine range reaches only -7.7 to +9.5%
around vmid, so the run 10% slow does not lock, and the row stays open in signoff/pending.

A loop run long enough to settle within 0.5 ps is 91 to 142 reference cycles, which on
transistors alone costs 40 to 55 minutes of one core. CI therefore takes the specification's
two-run form of the lock rows at every corner. The settling run keeps every block on transistors
except the ring, its phase buffers and the div16, which are behavioural and fitted at the corner
to the bench's own transistor runs. It starts from the preset state with no operating point and
no shunt, at a 3 ps maximum step (2 ps at ff, wire 1, where 3 ps collapsed). The ten-cycle run,
on transistors alone at 3 ps, starts 10 ps from lock and showed 16 ring edges and one divider
edge in every reference cycle and a correction of the right sign at every point (from -10 ps to
-2.7 to -7.8 ps). A 1 ps run of the two-run form at each corner, wire 1, outside CI, agreed
within 0.06 ps of wander with the sign-off run at commit 5841516, the same loop before the
model's Kss changed, and a 5 ps settling run is not used, because it collapsed at tt and saved
only 8% at ss (time-step note).

The whole loop on transistors alone was run outside CI at every corner and wire setting
(`make lock-transistor-tt`, `-ss` and `-ff`, with `WIRE=2`, at commit 5841516):

| Corner | Wander, wire 1 | Wander, wire 2 | Run | Step |
|---|---|---|---|---|
| tt | 0.448 ps | 0.322 ps | 113 and 114 cycles | 3 ps |
| ss | 0.793 ps | 0.671 ps | 128 cycles | 3 ps |
| ff | 0.192 ps | 0.366 ps | 95 cycles | 2 and 3 ps |

The planted logic fault (counting on the fbk8 edge that toggles fbk) is caught by the logic
bench, whose jitter, step and loss_of_lock cases fail with it (failures 3). The planted pump
fault (sscp degeneration a decade high) is caught by the phase-margin row of the model bench: it
moved the model's phase margin to 58.7 and 60.3 degrees at tt, 56.3 and 54.7 at ss and 57.8 and
55.8 at ff, so the row fails at five of the six points.

The whole CI run took 59 minutes 38 s on 8 cores and 365 core-minutes (rows 330, faults 35),
against about 600 at 2fa9b6d; doc/cpu.md gives the CPU of every bench point and fault, and the
note on the cost of the sign-off says how it was cut. On 2 cores it would take at least 183
minutes, so CI stays within its 120 minutes there only once it reaches the aim of 240
core-minutes. Jitter, reference spur, phase spacing and the logic's OpenROAD flow are not built
yet.

## Using it

The project needs ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog and Yosys (with
read_slang), the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with numpy, scipy, pytest and
matplotlib, and the sign-off command `signoff`. The design is signed off by
`signoff run signoff/major.toml` alone, and only a run whose last line is `SIGNOFF PASS` is signed
off. Until then every open item stands in signoff/pending with its reason.

On a fresh machine, this sets up the Python packages and runs the main job, the closed loop at the
typical corner with both wire settings:

    python3 -m pip install numpy scipy pytest matplotlib && make loop

The two wire settings run side by side, each on one core, and take 25 to 40 minutes on an idle
machine (1479 and 1516 s of CPU in the sign-off run at c4f39d0). Every 30 s `make loop` prints the last line of each run's
log, build/signoff/major.sim.loop/spec/loop/tt_wire_1/command.log and tt_wire_2/command.log,
which names the run in progress and, during a long ngspice run, how many nanoseconds it has
simulated. The figures are printed at the end and kept in build/signoff/major.sim.loop/spec/
(table.md and values.csv).

This builds everything, runs the tests and the whole sign-off, and writes doc/cpu.md from the
sign-off run. It is what CI runs:

    make check

A bench can also be run by hand, for example `MAJOR_CORNER=ss python3 benches/ring.py` with its
results in build/ring/bench. MAJOR_CORNER takes tt, ss or ff and MAJOR_WIRE 1 or 2; without
MAJOR_CORNER a bench says on stderr that it takes tt.

| Target | What it runs |
|---|---|
| `make all` | the sizing tables, the Verilog-A of the model (OpenVAF) and the logic's d_cosim library (Verilator) |
| `make sizing` | gm/ID and inverter delay tables from ngspice sweeps, into build/sizing/ |
| `make model`, `make cosim` | build/model/*.osdi and build/cosim/major_ctrl.so |
| `make lint`, `make synth` | Verilator lint and Yosys synthesis of major_ctrl |
| `make test` | the tests of the measurement, fitting and simulation code and of the logic |
| `make loop` | the loop bench at tt, wire 1 and 2 (the two-run form of the lock rows) |
| `make cpu` | doc/cpu.md from the last sign-off run in build/signoff/major |
| `make lock-transistor-tt`, `-ss`, `-ff` | the whole loop on transistors alone for as long as it needs to settle (40 to 60 minutes of one core, not in CI); `WIRE=2` doubles the wire loads |
| `make ring` | the ring bench at every corner |
| `make handover` | acquisition, handover and lock on transistors at tt (over 30 minutes of one core, not in CI) |
| `make step-study` | the settling run at 3 and 5 ps from one preparation at tt and ss (about an hour of one core a corner, not in CI) |
| `make signoff` | the whole sign-off |

Every recipe that pipes a run into tee fails when the run fails.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, and major.sp, the top level that connects them |
| rtl/ | major_ctrl in SystemVerilog and its d_cosim wrapper (doc/logic.md) |
| model/ | the behavioural loop: Verilog-A ring and filter, XSPICE dividers, detector, pumps and PFD; model/behavioural/ holds the stand-ins on which the loop was first closed |
| benches/ | the sign-off benches (ring, loop, model and acquire, logic, reset, pfd, bias), their decks, the block benches and blockfit.py, which fits the model to them |
| major/ | the Python package: ngspice runner, measurements, ring tuning, loop equations, the model's constants and runs, logic helpers, the CPU table |
| sizing/ | the generator of the sizing tables |
| signoff/ | major.toml, the locked limits and the pending list |
| tests/ | pytest, with cases/ written here and faults/ (planted-bug patches) |
| doc/ | design_review.rst, logic.md, cpu.md (generated from the sign-off run by major/cpu.py) and notes/ on design failures |
