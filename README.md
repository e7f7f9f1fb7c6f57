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
(`signoff run signoff/major.toml` in `bash .ci/run` on a clean clone, 2026-12-23, at commit
fff5d44), whose spec part ended OPEN with 42 of 45 items met; the three open items are the rows
of the logic's flow, whose bench is not built yet. doc/margins.md gives
every row's margin at both wire settings from the same run. Rows marked schematic come from the transistor schematic, pre-layout with
estimated wire loads. Rows marked model come from the behavioural loop, whose constants the model
and acquire benches fit to the schematic blocks at the same corner. Rows marked project are the
project's own, beside the specification's. Rows not yet built or not yet met are listed in
signoff/pending.

| Row | Limit | tt (w1, w2) | ss (w1, w2) | ff (w1, w2) | Source, bench |
|---|---|---|---|---|---|
| lowest frequency, slowest band | at most 4.0 GHz | 2.346, 2.342 | 1.668, 1.666 | 3.413, 3.407 | schematic, ring |
| the same at -40 and 125 C | at most 4.0 GHz | | 1.609, 1.607 (-40 C) | 3.490, 3.485 (125 C) | schematic, ring |
| highest frequency, fastest band | at least 4.8 GHz | 7.328, 7.248 | 5.241, 5.186 | 10.13, 10.02 | schematic, ring |
| the same at -40 and 125 C | at least 4.8 GHz | | 5.705, 5.642 (-40 C) | 9.158, 9.061 (125 C) | schematic, ring |
| least overlap of adjacent bands | at least 3% | 20.7%, 21.1% | 15.7%, 16.1% | 24.5%, 25.0% | schematic, ring |
| the same at -40 and 125 C | at least 3% | | 22.8%, 23.3% (-40 C) | 16.8%, 17.2% (125 C) | schematic, ring |
| least fine range of any band, vctrl 0.2 to 0.5 V | at least 24% (project) | 30.7%, 30.8% | 27.1%, 27.2% | 32.6%, 32.6% | schematic, ring |
| drift at the lock point, -40 to 125 C, against 4 GHz | at most 3% (project) | 1.75%, 1.89% | 2.32%, 2.55% | 0.11%, 0.14% | schematic, ring |
| latched starts that stay stuck | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, ring |
| least phase-line swing, share of vdd | at least 90% | 101.3%, 101.1% | 100.2%, 100.2% | 101.8%, 101.6% | schematic, ring |
| control-path noise at vctrl, 1 MHz | at most 20 nV/rtHz | 9.75, 9.70 | 10.31, 10.23 | 11.97, 11.93 | schematic, ring (.noise) |
| control-path noise at vctrl, 10 MHz | at most 20 nV/rtHz | 5.78, 5.76 | 7.31, 7.26 | 5.37, 5.36 | schematic, ring (.noise) |
| ring's fixed share at the band search after a supply ramp | at most 1% (project) | 0.148%, 0.148% | 0.189%, 0.189% | 0.139%, 0.139%; 0.157%, 0.157% at 125 C | schematic, bias |
| lock, wander over the last 16 cycles | at most 1 ps | 0.426, 0.449 ps | 0.513, 0.504 ps | 0.480, 0.380 ps | schematic with behavioural ring and div16, loop (settling run) |
| start error of the lock run | at least 30 ps | 43.2, 41.9 ps | 42.5, 40.8 ps | 42.6, 42.1 ps | as above, loop (settling run) |
| power in lock at 4 GHz, phase buffers included | at most 12 mW | 1.11, 1.15 mW | | | schematic, loop (ten-cycle run) |
| settling time, model against loop | at most 20% | 3.00, 2.51% | 9.24, 11.40% | 3.38, 4.57% | loop equations against the settling run, loop |
| lock from sequencer start, 10% preset error (longest of three runs, see below) | at most 3 us | 2.802, 2.790 us | 2.868, 2.900 us | 2.870, 2.834 us | model, acquire |
| closed-loop bandwidth at the 4 GHz lock point | 2 to 10 MHz | 4.58, 4.73 MHz | 3.33, 3.43 MHz | 6.05, 6.07 MHz | model, model |
| phase margin at the 4 GHz lock point | at least 60 deg | 73.8, 74.0 | 74.9, 75.1 | 71.4, 71.4 | model, model |
| bandwidth over every band that reaches 4.0 or 4.8 GHz | 2 to 10 MHz (project) | 3.94 to 4.90 MHz | 2.82 to 3.43 MHz | 4.96 to 6.37 MHz | model, model |
| least phase margin over those bands | at least 60 deg (project) | 72.9, 73.2 | 73.9, 74.1 | 69.7, 69.7 | model, model |
| sub-sampling pump has a lock point | 1 | 1, 1 | 1, 1 | 1, 1 | schematic blocks, model |
| least lock points over 20 mismatch seeds of sscp and bias | at least 1 (project) | 1, 1 | 1, 1 | 1, 1 | schematic, acquire |
| three sigma of the pump's offset over half the sampled swing | at most 0.5 (project) | 0.151, 0.156 | 0.265, 0.276 | 0.097, 0.100 | schematic, acquire |
| bandwidth over those seeds | 2 to 10 MHz (project) | 4.05 to 6.34 MHz | 3.05 to 4.09 MHz | 5.16 to 8.41 MHz | loop equations at each seed's Kss, acquire |
| least phase margin over those seeds | at least 60 deg (project) | 73.1, 73.3 | 74.5, 74.6 | 70.1, 70.1 | loop equations at each seed's Kss, acquire |
| ten-cycle correction against the loop equations | at most 20% (project) | 1.39, 0.47% | 4.59, 5.34% | 0.63, 4.59% | schematic, loop (two ten-cycle runs) |
| reference spur at 250 MHz | at most -35 dBc | -91.0, -85.3 dBc | -74.2, -74.5 dBc | -109.3, -84.2 dBc | schematic with the ring's node shape driving the taps, spur |
| phase-spacing error, worst of 20 mismatch seeds | at most 3 ps | 2.10, 2.14 ps | 2.19, 2.27 ps | 2.22, 2.26 ps | schematic, phases |
| random jitter, 100 kHz to 125 MHz at 4 GHz | at most 5 ps (stretch 4) | 2.60, 2.55 ps | 3.40, 3.33 ps | 2.14, 2.11 ps | estimate from .noise and the ring's impulse sensitivity of the schematic blocks, shaped by the loop equations, jitter |
| PFD dead zone | 150 to 833 ps | 301.6, 384.4 ps | 431.2, 568.0 ps | 215.2, 265.6 ps | schematic, pfd |
| wide flag sets, holds and clears | 1 | 1, 1 | 1, 1 | 1, 1 | schematic, pfd |
| bias start-up failures over supply ramps | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, bias |
| failed checks of the logic bench | 0 | 0 | | | logic around the model, logic |
| outputs unknown after reset | 0 | 0 | | | Icarus, reset |

The ring is starved from its footer, so its nodes swing from the footer node to vdd, and the
phase buffers and taps switch near the middle of that swing. Its reference is an slvt copy on the
constant-gm core's gate voltage, near its zero-temperature point, with no PTAT share, because the
fine share already carries more current hot and a PTAT share made the fast corner's ring run 9%
faster hot than cold. Node capacitances and footer currents are small enough that the ring runs
starved, and every band segment carries fine and fixed shares at 3:10, so each band keeps at least
27% of fine range. The tuning is S-shaped, and its gain at the 4 GHz lock point (band 4, 1 and 7
at tt, ss and ff, wire 1) is 5.10, 4.20 and 5.45 GHz/V, above the first plan's 3.2 GHz/V. The
loop is held to that gain by the bandwidth and phase margin rows of the model bench, over the bands
that reach the range ends, and of the pump's mismatch seeds in the acquire bench.

The sub-sampling pump takes the held sample through transfer switches only during its pulse, so
its weak-inversion mirrors never follow the tracked ramp. Its pair has one tail and split
degeneration at gm R near 2.4, and its 128-fin rvt mirrors keep the input-referred offset
near 15 mV sigma under the specification's mismatch, against 180 to 200 mV before, with the
bandwidth near 5 MHz at the tt lock point (Kss 0.058, 0.042 and 0.081 uA/rad at tt, ss and ff,
wire 1). Kss is fitted within 10 ps of the lock point of the detector and pump
characteristic, because the pump stays linear over only about 20 ps of the steep ff ramp. A
walk of 5 ps a cycle over the ring period finds the lock point, and a walk of 1 ps a cycle about
it gives Kss, because the pump's held input keeps part of the last sample and on the coarse walk
that lag and the first cycles after the start moved Kss by up to 84% (note on the sub-sampling
gain on a fine walk). The bias block's core and output reference run at eight times their current in
eight times the fins, so that its mismatch moves the pump's current by about 11% sigma instead
of 28%. The ring draws 0.70,
0.58 and 0.73 mW at the lock point of tt, ss and ff.

The ring's fixed share is filtered by 5 MOhm and 6 pF, and a switch shorts the resistor while the
sequencer presets. The first preset after reset lasts 128 reference cycles, so after a supply ramp
the share is within 0.19% of its final value when the band search starts, and every lock time
includes those 0.51 us.

The loop filter is 12 kOhm in series with 20 pF, with 0.2 pF across both. With 14 pF its zero
rose to 1.48 MHz at the crossing of ss devices with resistors and capacitors at 0.8, and the phase
margin there fell to 57 degrees. With 20 pF the model bench gives 65.8 and 66.3 degrees at the
lock point and 64.1 and 64.6 over the bands at that crossing, wire 1 and 2 (notes on the loop
filter at the passives crossing and at that crossing with doubled wires). The crossings are not
part of the sign-off's corners. The charge pump stays at 12.5 uA, and the handover settle
resets to 180 cycles, three times R C1 at tt.

The spur bench runs the detector, both pumps, the PFD with its dead zone on, the divider, the
filter and the bias block on transistors in lock, with the taps driven by the node shape of the
corner's own ring at its 4 GHz lock point and vctrl floating on the filter. The reference is placed
where the mean current into vctrl vanishes, and the spur is 20 log(Kvco A1 / 2 fref) from the
ripple's fundamental. At ss about 4.6 nA of static current flows into vctrl (mostly the cp's up
switch leaking against its dn switch), which the sub-sampling pump takes up 4 to 6 ps along its
ramp (notes on the spur bench and on the static charge into vctrl at ss). The phases bench runs the
ring, its buffers, taps and lane loads with threshold mismatch of 15 mV/sqrt(nfin) on every
transistor of the ring, buffers and taps over 20 fixed seeds, each retuned to 4 GHz as the loop
would hold it, and reads the spacing at the lane inverters' threshold (note on the phases bench).

The shortest bench of each block (ring, bias, pfd, model and acquire) runs at four crossings
outside CI with `make crossings` (the kept record ran the pump's seeds in a bench of their own): ss devices at -40 C, ff devices at 125 C and 0.665 V, and each
process with the passives of the other. Their figures and signoff's verdicts stand in
doc/crossings.md. At ss and -40 C the detector and pump characteristic now leaves out three cycles
after the supply ramp, because the bias was still settling in the first one (note on the
detector and pump characteristic at ss and -40 C). With that change and Kss from the 1 ps walk the
model bench at ss devices with 0.8 passives gives 65.8 and 66.2 degrees at the lock point and 64.1
and 64.6 over the bands, wire 1 and 2 (`make crossings-ss-fast-passives CROSSING_BENCHES=model` at
079ab25); the other benches of that record ran before the 1 ps walk. The ring's drift misses its 3% row at ss devices
with fast passives (note on the ring drift at ss devices with fast passives), and the bias
bench's start-up share run stalls on the solver at ff devices with slow passives (note on the
bias bench at ff devices with slow passives).

The jitter bench gives the random jitter of the locked loop as a budget by source, an estimate,
because ngspice has no periodic noise analysis and its devices are silent in transient. The
ring's own devices come from small charge kicks into n0 and the footer, which give its impulse
sensitivity at 32 phases of the cycle, and from `.noise` of one stage's devices biased at those
phases. The control path comes from the ring bench's `.noise` referred to vctrl, the filter
resistor from a `.noise` of the filter, the sscp from its output noise weighted by its pulse duty,
and the sampler from kT/C. Each is shaped by the loop equations with the constants fitted at the
corner and integrated from 100 kHz to 125 MHz over both sidebands. At ss, wire 1 (CI at fff5d44)
the total is 3.40 ps: the filter resistor about 2.4 ps, the ring 1.85, the control path 1.3, the
sscp 0.7 and the sampler 0.08. The ring's L(1 MHz) free-running is about -88 dBc/Hz at ss and its
figure of merit -162 dB, on the BSIM-CMG default noise of the kit's model cards. The pulser's
timing noise, the reference input and the supplies are not in the sum (notes on the jitter bench,
on the ring's phase noise and on the ring kicks at half and twice their charge;
doc/plots/phase_noise_by_source.png).

The lock-time row takes the longest of three model runs from sequencer start (bench acquire): the
band search from the sequencer's own preset, and the lock band forced through the override
register on a ring scaled so that this band runs 10% fast or 10% slow at vmid. Each run ends 160
cycles after the lock flag rises, and the bench fails a run whose vctrl leaves the span over which
the model's ring is fitted from transistor points (0.15 to 0.55 V for the lock band). All three
runs lock at every corner and wire setting in the sign-off run at fff5d44; the table gives the
longest, and the bench prints each run's lock time and vctrl's least distance inside that span.

A loop run long enough to settle within 0.5 ps is 91 to 145 reference cycles. At the 20 to 36 s
of one core a cycle of earlier sign-off runs that is 30 to 87 minutes on transistors alone, so CI
takes the specification's two-run form of the lock rows at every corner. In the last run the
ten-cycle runs took only 10 to 11.5 s a cycle, so the choice is to be measured again (listed in
signoff/pending). The settling run keeps every block on transistors
except the ring, its phase buffers and the div16, which are behavioural and fitted at the corner
to the bench's own transistor runs. It starts from the preset state with no operating point and
no shunt, at a 3 ps maximum step (2 ps at ff, wire 1, where the ten-cycle run collapsed at 3 ps).
Two ten-cycle runs on transistors alone start 10 ps either side of the same lock estimate, at the
level of vsp - vsn where the pump's current is zero, from the same preset state. Both showed
16 ring edges and one divider edge in every reference cycle, and their difference corrected
48 to 84% of its 20 ps start in ten cycles, within 0.04 to 4.8% of the loop equations (row
ten_cycle_gain). A start moved 1e-4 of 4 GHz either way moved that figure by under a point at
ss, wire 1 (`make ten-cycle-ss`, outside CI, with an earlier pump). At ss a static current of
10 to 19 nA into vctrl, whose source was not found, settles the loop 8 to 12 ps ahead of the
estimate, so each run's own signs are printed and the difference is judged.

The whole loop on transistors alone was run outside CI (`make lock-transistor-tt`, `-ss` and
`-ff`, wire 1, schematic, lock points of the Makefile). The rows at 277bda5 start 45 ps from the
lock estimate, from the preset state with the floating band capacitor nodes taken from a 120 ns
run of the ring alone, and are fitted to the loop equations with the gain, start frequency and
lock offset free (note on the whole transistor run). The earlier rows started 36 ps out from the
operating point alone (61f479f, whose circuits are those of be0573e, and 5841516, before the
ring's resize). settle_error_pct is given from the raw run and from the run with its fitted start
frequency and lock offset taken out. CPU is that of the whole bench and, in brackets, of the
closed-loop run. The rows at 277bda5 ran three at a time on a host that runs ngspice about 2.2
times slower than that of the sign-off run at 93cad42.

| Corner, wire | Wander | Run | Step | settle_error_pct, raw and fitted | Fitted gain against the model's | Fitted start | CPU | Commit |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0.393 ps | 124 cycles | 3 ps | 13.25, 3.70 | 1.046 | +87 ppm | 3950 s (3105 s) | 277bda5 |
| ss, 1 | 0.843 ps | 155 cycles | 3 ps | 14.05, 6.94 | 0.870 | -170 ppm | 4832 s (3990 s) | 277bda5 |
| ff, 1 | 0.189 ps | 98 cycles | 3 ps | 1.40, 1.29 | 0.993 | -26 ppm | 3704 s (2729 s) | 277bda5 |
| tt, 1 | 0.417 ps | 111 cycles | 3 ps | 9.29 | | | 2762 s | 61f479f |
| ss, 1 | 0.828 ps | 132 cycles | 3 ps | 5.39 | | | 3069 s | 61f479f |
| tt, 1 and 2 | 0.448, 0.322 ps | 113 and 114 cycles | 3 ps | | | | | 5841516 |
| ss, 1 and 2 | 0.793, 0.671 ps | 128 cycles | 3 ps | | | | | 5841516 |
| ff, 1 and 2 | 0.192, 0.366 ps | 95 cycles | 2 and 3 ps | | | | | 5841516 |

Three faults are planted as patches that the fault run applies to a copy: the logic counting on
the fbk8 edge that toggles fbk (caught by the logic bench), the sscp's degeneration a decade low
(caught by the largest bandwidth over the band range of the model bench), and the ring's filter
bypass wired to ground (caught by the fixed share's row of the bias bench).

The whole CI run at fff5d44 took 64 minutes 44 s on 8 cores and 418 core-minutes on a host that
ran the host-speed decks 1.42 times slower than the host of the run at 93cad42 (rows 387.8, faults
30.5). The rows came to 272.4 scaled core-minutes, against 349.6 at c08fa5e, and the faults to 7.8
scaled minutes of wall, against 10.6. The cut runs the pump's seeds in the acquire bench on its own
characteristic, runs no phase step and fewer ring runs in the model bench, shortens the
characteristic's fine walk, and saves only what a run reads in the long decks (notes on the model
bench's cost, on the shorter fine walk of the detector and pump characteristic and on repeated
work in the loop bench). doc/cpu.md predicts CI's wall from the rows' scaled CPU over the cores
that the run kept busy, the longest fault at its share of the cores and the rest of .ci/run, with
the flow and its fault counted in: 47 minutes at the reference's speed and 112 minutes on a host
2.4 times slower. The CI run at b352e7e, the same code with its decks at 1.347, gave rows of 299.6
scaled core-minutes, a faults' wall of 7.2 and 119 minutes at 2.4. The benches whose code the cut left alone (ring, spur, phases, pfd, bias and
logic) read 11% under their scaled figures at c08fa5e, so the decks may rate this host faster than
its benches ran; at their ratio the rows would be about 307 scaled core-minutes and the wall at 2.4
about 126 minutes. The faults' wall stays over its 5 scaled minutes, because the model fault's six
points still take 125 to 157 s scaled each, in three rounds on the fault's 2 cores. Both stand in
signoff/pending (ci-time). CI's 120 minutes are planned for 8 cores. The logic's OpenROAD flow is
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

The two wire settings run side by side, each on one core, and take 25 to 40 minutes on an idle
machine (1594 and 1665 s of CPU in the sign-off run at be0573e). Every 30 s `make loop` prints the last line of each run's
log, build/signoff/major.sim.loop/spec/loop/tt_wire_1/command.log and tt_wire_2/command.log,
which names the run in progress and, during a long ngspice run, how many nanoseconds it has
simulated. The figures are printed at the end and kept in build/signoff/major.sim.loop/spec/
(table.md and values.csv).

This builds everything, runs the host-speed decks, the tests and the whole sign-off, and writes
doc/cpu.md and doc/margins.md from the sign-off run. It is what CI runs:

    make check

The host-speed decks in speed/ run first, while the machine is otherwise idle, and doc/cpu.md
divides every CPU figure by the median ratio of their CPU to that on the host of the sign-off run
at 93cad42, on which the budget of the note on the cost of the sign-off is set.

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
| `make speed` | the host-speed decks, one ngspice process each, with their CPU in build/speed/speed.json |
| `make cpu` | doc/cpu.md from the last sign-off run in build/signoff/major and the host-speed decks, with CI's predicted wall at host speeds 1.0 to 2.7, whose rest of .ci/run is timed from `MAJOR_CI_STARTED` (set by .ci/run, else the start of make) |
| `make characteristic-study` | the detector and pump characteristic's fine walk at several lengths on one drive and coarse walk, at tt, ss and ff with both wire settings and two crossings (not in CI) |
| `make margins` | doc/margins.md, every row's figure and margin at wire 1 and wire 2, from the last sign-off run |
| `make lock-transistor-tt`, `-ss`, `-ff` | the whole loop on transistors alone for as long as it needs to settle (40 to 60 minutes of one core, not in CI); `WIRE=2` doubles the wire loads |
| `make ring` | the ring bench at every corner |
| `make ten-cycle-tt`, `-ss`, `-ff` | the preparation and the two ten-cycle runs of the loop bench alone, at each fraction of 4 GHz in `START_SHIFT` by which the start is moved (about 8 minutes of one core a shift, not in CI) |
| `make handover` | acquisition, handover and lock on transistors at tt (over 30 minutes of one core, not in CI) |
| `make step-study` | the settling run at 3 and 5 ps from one preparation at tt and ss (about an hour of one core a corner, not in CI) |
| `make tolerance-study-tt`, `-ss`, `-ff` | the ten-cycle pair and the settling run at each solver tolerance in `RELTOLS` from one preparation (about 80 minutes of one core a corner for two tolerances, not in CI); `STUDY_DECKS=settle` or `ten` runs one deck alone |
| `make start-share-ring` | the bias bench's start-up share again over the last 60 ns before the band search with the ring oscillating and the loop filter in preset, at ss and at ff, both at 125 C, wire 1 (about 4 minutes of one core a corner, not in CI) |
| `make crossings` | the ring, bias, pfd, model and acquire benches at the four crossings of the corners, wire 1 and 2, kept in build/crossings/, and doc/crossings.md from them (about 80 minutes of two cores, not in CI); `make crossings-ss-cold` and the like run one crossing, and `CROSSING_BENCHES` picks the benches |
| `make signoff` | the whole sign-off |

Every recipe that pipes a run into tee fails when the run fails.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, and major.sp, the top level that connects them |
| rtl/ | major_ctrl in SystemVerilog and its d_cosim wrapper (doc/logic.md) |
| model/ | the behavioural loop: Verilog-A ring and filter, XSPICE dividers, detector, pumps and PFD; model/behavioural/ holds the stand-ins on which the loop was first closed |
| benches/ | the sign-off benches (ring, loop, model and acquire, logic, reset, pfd, bias, spur, phases, jitter), their decks, the block benches, pump.py (the pump's mismatch seeds, which acquire runs) and blockfit.py, which fits the model to them |
| major/ | the Python package: ngspice runner, measurements, ring tuning, loop equations, the model's constants and runs, logic helpers, the CPU table |
| sizing/ | the generator of the sizing tables |
| signoff/ | major.toml, the locked limits and the pending list |
| speed/ | the host-speed decks (a ring run, ten cycles of the settling run and a slice of the pfd bench) on frozen copies of the circuits at d73595c, and the scripts that froze them |
| tests/ | pytest, with cases/ written here and faults/ (planted-bug patches) |
| doc/ | design_review.rst, logic.md, cpu.md and margins.md (generated from the sign-off run by major/cpu.py and major/margins.py) and notes/ on design failures |
