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
(`signoff run signoff/major.toml` in `bash .ci/run` on a clean clone, 2026-12-20, at the commit
before the one that adds this table, which changes only documents, the pending list and the
comment of one planted fault). Rows marked schematic come
from the transistor schematic, pre-layout with estimated wire loads. Rows marked model come from
the behavioural loop, whose constants the model bench fits to the schematic blocks at the same
corner. Rows not yet built or not yet met are listed in signoff/pending.

| Row | Limit | tt (w1, w2) | ss (w1, w2) | ff (w1, w2) | Source, bench |
|---|---|---|---|---|---|
| lowest frequency, slowest band | at most 4.0 GHz | 2.572, 2.568 | 1.868, 1.865 | 3.630, 3.623 | schematic, ring |
| highest frequency, fastest band | at least 4.8 GHz | 7.272, 7.196 | 5.021, 4.972 | 10.36, 10.24 | schematic, ring |
| least overlap of adjacent bands | at least 3% | 11.6%, 11.4% | 4.19%, 4.52% | 17.9%, 17.7% | schematic, ring |
| latched starts that stay stuck | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, ring |
| least phase-line swing, share of vdd | at least 90% | 101.6%, 101.3% | 100.4%, 100.3% | 102.3%, 101.9% | schematic, ring |
| control-path noise at vctrl, 1 MHz | at most 20 nV/rtHz | 8.69, 8.63 | 9.61, 9.44 | 8.79, 8.75 | schematic, ring (.noise) |
| control-path noise at vctrl, 10 MHz | at most 20 nV/rtHz | 6.84, 6.79 | 7.97, 7.84 | 6.47, 6.44 | schematic, ring (.noise) |
| lock on transistors, wander over 16 cycles | at most 1 ps | 0.833, 0.667 ps | no figure | 2.01, 1.93 ps (missed) | schematic, loop |
| start error of the lock run | at least 30 ps | 38.0, 37.1 ps | no figure | 37.4, 36.4 ps | schematic, loop |
| power in lock at 4 GHz, phase buffers included | at most 12 mW | 1.18, 1.22 mW | | | schematic, loop |
| lock from sequencer start (preset error as the sequencer leaves it) | at most 3 us | 2.098, 2.098 us | 2.110, 2.098 us | 2.110, 2.118 us | model, model |
| closed-loop bandwidth | 2 to 10 MHz | 5.19, 5.16 MHz | 3.46, 3.48 MHz | 6.55, 6.52 MHz | model, model |
| phase margin | at least 60 deg | 70.1, 70.1 | 70.8, 70.8 | 66.6, 66.6 | model, model |
| PFD dead zone | 150 to 833 ps | 301.6, 384.4 ps | 431.2, 568.0 ps | 215.2, 265.6 ps | schematic, pfd |
| wide flag sets, holds and clears | 1 | 1, 1 | 1, 1 | 1, 1 | schematic, pfd |
| bias start-up failures over supply ramps | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, bias |
| failed checks of the logic bench | 0 | 0 | | | logic around the model, logic |
| outputs unknown after reset | 0 | 0 | | | Icarus, reset |

The ring is starved from its footer, so its nodes swing from the footer node to vdd, and the
phase buffers and taps switch near 0.49 V. Its gain at the 4 GHz lock point is 3.60 GHz/V at tt,
2.98 at ss and 4.18 at ff (band 4, 1 and 7), and it draws about 0.85 mW there. The loop equations
with the gain that the loop bench measures give 5.2 MHz and 70 degrees at tt.

The whole loop on transistors starts from the preset state with no operating point and no shunt,
about 38 ps from lock, and runs 3.5 time constants of its slowest closed-loop pole at a 3 ps
maximum step (2 ps at ff, wire 1, where 3 ps collapsed). A tt point took 1761 to 1910 s of one
core, just over 30 minutes. At ff the run of 3.5 time constants still ends with about 2 ps of
wander. At ss the
slowest pole is near 170 ns, so the run would need about 150 reference cycles, and the bench
gives no figure there until the specification's two-run form is built. The power row is judged
at tt only. The model bench took 597 to 897 s of one core a point. The whole CI run took
70 minutes on 8 cores and ended in SIGNOFF FAIL on the planted pump fault described below.

The planted logic fault (counting on the fbk8 edge that toggles fbk) is caught by the logic
bench. The planted pump fault (sscp degeneration a decade high) moved the model's phase margin
under 60 degrees at five of six points (27.8 to 56.5 degrees), but at ss, wire 2 the model bench
found no zero crossing in the pump characteristic and gave no figure, so signoff does not count
the catch. It stands in signoff/pending as a listed miss. Jitter, reference spur, phase spacing and the logic's OpenROAD flow are
not built yet.

## Using it

The project needs ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog and Yosys (with
read_slang), the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with numpy, scipy, pytest and
matplotlib, and the sign-off command `signoff`. The design is signed off by
`signoff run signoff/major.toml` alone, and only a run whose last line is `SIGNOFF PASS` is signed
off. Until then every open item stands in signoff/pending with its reason.

On a fresh machine, this sets up the Python packages and runs the main job, the closed loop at the
typical corner with both wire settings:

    python3 -m pip install numpy scipy pytest matplotlib && make loop

This builds everything, runs the tests and the whole sign-off, and is what CI runs:

    make check

| Target | What it runs |
|---|---|
| `make all` | the sizing tables, the Verilog-A of the model (OpenVAF) and the logic's d_cosim library (Verilator) |
| `make sizing` | gm/ID and inverter delay tables from ngspice sweeps, into build/sizing/ |
| `make model`, `make cosim` | build/model/*.osdi and build/cosim/major_ctrl.so |
| `make lint`, `make synth` | Verilator lint and Yosys synthesis of major_ctrl |
| `make test` | the tests of the measurement, fitting and simulation code and of the logic |
| `make loop` | the loop bench at tt, wire 1 and 2 (the two-run form of the lock rows) |
| `make lock-transistor-tt`, `-ss`, `-ff` | the whole loop on transistors alone for as long as it needs to settle (40 to 60 minutes of one core, not in CI); `WIRE=2` doubles the wire loads |
| `make ring` | the ring bench at every corner |
| `make handover` | acquisition, handover and lock on transistors at tt (over 30 minutes of one core, not in CI) |
| `make step-study` | the loop bench at tt with a 1 ps maximum step, to compare with the 3 ps of CI (not in CI) |
| `make signoff` | the whole sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, and major.sp, the top level that connects them |
| rtl/ | major_ctrl in SystemVerilog and its d_cosim wrapper (doc/logic.md) |
| model/ | the behavioural loop: Verilog-A ring and filter, XSPICE dividers, detector, pumps and PFD; model/behavioural/ holds the stand-ins on which the loop was first closed |
| benches/ | the sign-off benches (ring, loop, model, logic, reset, pfd, bias), their decks and block benches |
| major/ | the Python package: ngspice runner, measurements, ring tuning, loop equations, model fit, logic helpers |
| sizing/ | the generator of the sizing tables |
| signoff/ | major.toml, the locked limits and the pending list |
| tests/ | pytest, with cases/ written here and faults/ (planted-bug patches) |
| doc/ | design_review.rst, logic.md and notes/ on design failures |
