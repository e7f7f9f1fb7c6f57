# Ring phase noise from its own devices

The free-running phase noise of the ring from its own stages is estimated from the impulse sensitivity of one ring node and of the footer, and from the drain noise of one stage's devices at frozen points of the cycle. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate. The control path (the starving network and the bias) is not part of it. Its noise is read separately by the ring bench's `.noise` run, as described in the note on the ring control-path noise, and the jitter bench adds both.

`benches/jitter_ring.py` holds the measurement as `measure(folder, band, vctrl, frequency)`, which the jitter bench calls at the lock point of its own search. The extraction and averaging code is `major/sensitivity.py`, tested in `tests/test_sensitivity.py`, and the bench's reading code is tested in `tests/test_jitter_ring.py`.

## Kicked runs

The ring deck of the ring bench is run three times at the lock band and vctrl, from its running start, with trap at a maximum step of 1/200 of the cycle (1.25 ps at 4 GHz), with every phase buffer, tap, detector, divider and lane load in place:

1. A plain run to 3.5 ns times the cycle from the node's rising edges between 2.5 and 3.5 ns.
2. A reference run with two PWL current sources added, one into n0 and one into the footer node (xring.vbot), both at zero.
3. A kicked run with the same sources carrying the kicks, so that both runs share every breakpoint of the time step control. Before the first kick the two runs' edges agree exactly.

The kicks are trapezoids of 0.5 ps edges and a 1 ps top. 32 kicks of 0.25 fC go into n0, 1.5 cycles apart, from 2.5 ns on. Their timing puts them at 32 evenly spaced phases of the cycle, the even kicks in one half and the odd kicks in the other, starting a quarter cycle after the node's rising edge, where the node stays high and its sensitivity is near zero. 20 kicks of 1 fC, alternating in sign, then go into the footer, 1.5 cycles apart, at 20 evenly spaced phases of an eighth of the cycle. Every stage drives the footer in turn, so its sensitivity repeats eight times a cycle. The signs alternate because the footer's sensitivity keeps one sign, and the delay that the kicks build up would otherwise crowd them into part of that eighth.

The phase shift of each kick is read from the rising and falling edges of the eight phase lines at vdd/2, 16 edges a cycle. The delay of the kicked run against the reference is averaged over the edges from 0.75 cycles after the kick until the next kick, and the shift is minus 2 pi f times the change of that delay, so a kick that advances the edges has a positive sensitivity. In an exploratory run of five single 1 fC kicks into n0, four cycles apart, at tt, band 4, wire 1 (uncommitted tree), every shift had settled to within 1% 0.75 cycles after its kick, and five footer kicks of 1 fC to within 1% as well. The worst spread of the delays within one window was 15 to 40 fs against a largest shift of 290 to 360 fs, and that spread is mostly a slow difference between rising and falling edges that the mean over both removes.

The kick lands on the waveform that the reference had earlier by the delay already built up, so each kick's phase is read from the reference's n0 rising edges at that earlier moment. The ring's period still grows by about 0.05% between 2.5 and 6 ns at tt, because vctrl is recovering from the start, so the kicks lag their planned phases by up to about 8 ps by the end of a half. The two halves then leave a gap where they meet, a quarter and three quarters of a cycle after the rising edge, where the node is steady and its sensitivity is smooth. The largest gap was 2.0 kick spacings at tt, 1.3 at ss and 1.9 at ff, and the measurement fails beyond 3. The averages use periodic trapezoid weights on the phases actually reached, so the gaps are weighted and not lost.

## Footer check

The mean of the footer's sensitivity over the cycle is the change of angular frequency for a current into vbot. After the last footer kick the kicked run steps 4 uA into vbot, and the frequency change is fitted from the slope of the delay from 1.5 to 4.5 cycles after the step. A current into the footer is current that the stages no longer draw, so the ring slows and both figures are negative. The measurement fails when the two disagree by more than 10%, and they agreed within 0.6% at every point below.

## Device noise at frozen points

The stage of n0 is read from the ring's netlist (signoff's netlist when it gives one): the transistors whose drain is n0 (Nmp0 and Nlp0 pulling up from vdd, Nmn0 and Nln0 pulling down to vbot) and the band switches on the far side of n0's band capacitors (Ns00 to Ns02). The frozen points are the reference run's node levels at the 32 moments where the n0 kicks landed, so each point has a sensitivity measured at its own phase.

A noise deck holds a copy of each device with gate, source and bulk on voltage sources and its drain on a source through a 0 V sense source, and a 1 Ohm CCVS turns the sense current into the output. The sources are set by `alter` for each point, and each device has its own `.noise` analysis, so onoise_spectrum squared is that device's short-circuit drain current noise in A^2/Hz. The deck runs on the default sparse solver. The drain noise is read from 10 kHz to 10 GHz. Its value at 10 GHz is taken as the white level, which must agree with the point below it within 2%, and the flicker part at each offset is what lies above the white level. Above 10 GHz the pmos noise rises through the model's internal nodes (by 0.2% at 1 THz), so higher points are not used.

A band switch reaches n0 only through its capacitor, which passes no current at low frequency. Its copy carries its drain capacitors (the band capacitor to a held n0 and the wire load to ground), and its current into n0 is read at the first 8 harmonics of the carrier. At tt, wire 1 the switches' part grew by 3% from the 6th to the 8th harmonic. Above the 8th the coefficients of the sensitivity come from 32 unevenly spaced kicks with timing noise, and the part then grew erratically, by 40% more at 0.5 fC kicks than at 0.25 fC up to the 15th, so the sum stops at the 8th. Content of the sensitivity above 32 GHz is therefore not counted for the switches. Counted as if its noise went straight into n0 (4kT/220 Ohm for Ns02, the one switch on in band 4, with the on-resistance of its sizing), the band switch at tt, wire 1 would give 44 times its share below and raise L(1 MHz) by 4.0 dB.

## Averaging

For white noise the excess phase has the one-sided PSD S_phi(f) = <h(t)^2 S_i(t)> / (2 pi f)^2, with the mean taken over the cycle. For flicker noise with the PSD F(t, f) at each point, S_phi(f) = <h(t) sqrt(F(t, f))>^2 / (2 pi f)^2, because one slow fluctuation is scaled through the cycle and its amplitudes add before they are squared. The pull-ups and the band switches take the node's sensitivity h_n0. The pull-downs, between n0 and the footer, take h_n0 - h_vbot, with h_vbot interpolated at the node's phases from the folded footer kicks. For a band switch the sum runs over the harmonics of h_n0, each weighted with the switch current's PSD near that harmonic, averaged over the frozen points because the switch's bias hardly moves through the cycle. The sum over the stage's devices is multiplied by the eight stages, whose devices are alike and uncorrelated. L(f) = S_phi(f)/2, and FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P the power from vdd_ring, which feeds the stages and the starving network and nothing else.

Not included are the noise of the phase buffers and taps, which sits outside the ring's loop and adds to its outputs' edges without building up, the control path, which the jitter bench takes from the ring bench's `.noise`, and the supplies, which are ideal here. The eight stages are taken as alike, although the taps load them slightly differently (tap0 and tap4 drive the detector, tap2 the divider).

## Results

Runs of `MAJOR_CORNER=<corner> MAJOR_WIRE=<wire> MAJOR_WORKERS=2 python3 benches/jitter_ring.py` at commit 4f6e1fb, schematic on transistors, estimate. Wire 1 took the lock points of the Makefile. Wire 2 took the point that `find_lock_point` gave in the same run. L is free-running and comes from the ring's own devices only.

| Corner, wire | Lock point | f0 (GHz) | L(1 MHz) (dBc/Hz) | FoM (dB) | Power (mW) | Footer gain, kicks / step (MHz/uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1 | band 4, 0.376 V | 3.9981 | -89.90 | -163.52 | 0.6937 | -2.4947 / -2.4889 | 177.9 |
| tt, 2 | band 4, 0.380 V | 3.9980 | -89.93 | -163.52 | 0.7002 | -2.4632 / -2.4691 | 174.3 |
| ss, 1 | band 1, 0.342 V | 4.0073 | -87.76 | -162.17 | 0.5815 | -2.6296 / -2.6161 | 166.0 |
| ss, 2 | band 1, 0.348 V | 4.0059 | -87.76 | -162.12 | 0.5882 | -2.5767 / -2.5887 | 155.7 |
| ff, 1 | band 7, 0.336 V | 3.9898 | -91.24 | -164.66 | 0.7248 | -2.6805 / -2.6650 | 182.9 |
| ff, 2 | band 7, 0.337 V | 3.9907 | -90.67 | -164.07 | 0.7270 | -2.6536 / -2.6512 | 167.5 |

Shares of L(1 MHz) in %:

| Corner, wire | Pull-down thermal | Pull-down flicker | Pull-up thermal | Pull-up flicker | Band switches |
|---|---|---|---|---|---|
| tt, 1 | 49.7 | 5.8 | 39.8 | 1.3 | 3.4 |
| tt, 2 | 50.3 | 5.9 | 39.3 | 1.2 | 3.3 |
| ss, 1 | 48.5 | 5.1 | 43.6 | 1.2 | 1.7 |
| ss, 2 | 48.3 | 5.3 | 43.5 | 1.2 | 1.7 |
| ff, 1 | 51.1 | 4.1 | 40.8 | 0.8 | 3.2 |
| ff, 2 | 51.2 | 4.3 | 41.0 | 0.8 | 2.6 |

Every point ran with 0.25 fC node kicks, 1 fC footer kicks and a 1.25 ps maximum step. CPU is that of `measure` alone, with its three transient runs and its noise run, on a host shared with other runs. Flicker is 34 to 43% of L at 100 kHz and 5 to 7% at 1 MHz, so the ring's own devices are white-noise limited across most of the loop bandwidth. The thermal parts are the white level of each device's drain noise, which includes any other white source that the model gives. The plan's budget took a figure of merit of -156 dB at 2 mW. These points come out 6.1 to 8.7 dB better at 0.58 to 0.73 mW.
