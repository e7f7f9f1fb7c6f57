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

Every block is a hand-written transistor subcircuit in ip/, and every figure below comes from the
schematic (pre-layout, with estimated wire loads), run with `signoff sim signoff/major.toml BENCH
--corner CORNER` on 2026-12-20 at the commit that adds this table. The figures of record are those
of `signoff run signoff/major.toml`, which CI runs whole. Rows not yet built or not yet met are
listed in signoff/pending.

| Row | Limit | tt (w1, w2) | ss (w1, w2) | ff (w1, w2) | Bench |
|---|---|---|---|---|---|
| lowest frequency, slowest band | at most 4.0 GHz | 2.49 | 1.89 | 3.46 | ring |
| highest frequency, fastest band | at least 4.8 GHz | 8.15 | 5.99, 5.91 | 11.09 | ring |
| least overlap of adjacent bands | at least 3% | 19.9% | 11.0% | 27.4% | ring |
| starts from the latched state that stay stuck | 0 | 0 | 0 | 0 | ring |
| lock on transistors, wander over 16 cycles | at most 1 ps | 0.805, 0.221 ps | 0.148, 0.142 ps | no figure, see below | loop |
| start error of the lock run | at least 30 ps | 36.3, 36.7 ps | 35.2, 33.2 ps | no figure | loop |
| power in lock at 4 GHz, phase buffers included | at most 12 mW | 1.44, 1.48 mW | 1.24, 1.28 mW | | loop |
| PFD dead zone | 150 to 833 ps | 301.6, 384.4 ps | 431.2, 568.0 ps | 215.2, 265.6 ps | pfd |
| wide flag sets, holds and clears | 1 | 1 | 1 | 1 | pfd |
| bias start-up failures over supply ramps | 0 | 0 | 0 | 0 | bias |

Ring figures at wire 2 lie within 1.5% of wire 1 where only one value is given. The whole loop on
transistors holds 468 devices and runs 64 reference cycles after a start 45 ps late against its
estimated lock point. Each loop point took 18 to 31 minutes of one core (the bench prints cpu_s),
the longest where the time step collapsed and the closed loop was rerun at 3 ps. The whole
sign-off run, as CI runs it, took 40 minutes on 8 cores and gave the same figures. The power row is
judged at tt only; the ss figures are for information. At ff its
operating point has not converged with any shunt and solver option tried, so the ff lock point is
open in signoff/pending. Lock time, bandwidth, phase margin, jitter, reference spur and phase
spacing need the model, the logic and benches that are not built yet.

## Using it

The project needs ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog and Yosys (with
read_slang), the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with numpy, scipy, pytest and
matplotlib, and the sign-off command `signoff`. The design is signed off by
`signoff run signoff/major.toml` alone, and only a run whose last line is `SIGNOFF PASS` is signed
off. Until then every open item stands in signoff/pending with its reason.

On a fresh machine, this sets up the Python packages and runs the main job, the transistor closed
loop at the typical corner with both wire settings:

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
| `make loop` | the transistor closed loop at tt, wire 1 and 2 |
| `make ring` | the ring bench at every corner |
| `make handover` | acquisition, handover and lock on transistors at tt (over 30 minutes of one core, not in CI) |
| `make step-study` | the loop at tt with a 1 ps maximum step, to compare with the 3 ps of the bench |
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
