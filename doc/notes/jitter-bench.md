# Jitter bench

The jitter bench (benches/jitter.py) gives the random jitter of the locked loop from 100 kHz to
125 MHz at 4 GHz as a budget by source. ngspice has no periodic noise analysis and its devices
are silent in transient, so every figure is an estimate: each source is a one-sided phase
spectrum from `.noise` or from the ring's impulse sensitivity, shaped by the closed loop of the
loop equations (major/loopgain.py) with the constants fitted at the corner, and integrated over
both sidebands. The spectra are one-sided S_phi in ring radians, so L(f) = S_phi / 2 and the rms
jitter is the root of the integral of S_phi over 2 pi times 4 GHz. The code is in major/noise.py,
with tests on flat, 1/f and 1/f^2 spectra, a second-order closed loop whose noise bandwidth is
known in closed form and a first-order loop through 1 - H.

## Lock point and loop constants

The bench runs its own lock search, the ring bench's bisection of the bands at 0.35 V
(major.ring.search_lock_point on single ring runs). Three ring runs at the found vctrl and 20 mV
either side then give, by a quadratic, the vctrl at exactly 4 GHz and Kvco there, the footer
level for the control-path deck and the power of the bias, phase buffers and taps. The loop
constants are those that the model bench fits, from the same code: Kss, the pulse width and the
held vsp - vsn from the detector and pump characteristic driven by the ring's node shape at the
lock point (benches/blockfit.py, benches/ssblocks.py), R1, C1 and C2 from the impedance of
ip/loop_filter.sp, Tref 4 ns and the sampling delay of Tref/2.

At tt, wire 1 the lock search took 46 s of one core (eight ring runs at a 2.5 ps maximum step),
the loop constants 67 s (the ring run that shapes the drive and the characteristic at a 2 ps
maximum step), the ring's kicks and stage noise 168 s and the three `.noise` runs under 1 s. The
characteristic is the only route to Kss on the schematic blocks, and the lock search costs
about a sixth of a point, so neither was cut.

## Sources

| Source | Run | Into phase | Shaping |
|---|---|---|---|
| ring devices | kicks into n0 and the footer and `.noise` of one stage at the kicks' frozen points (benches/jitter_ring.py) | free-running S_phi | 1 - H |
| control path with bias | benches/ring_noise.sp at the lock point, swept from 10 kHz to 1 GHz, referred to vctrl | Kvco^2 S_v / f^2 | 1 - H |
| filter resistor | `.noise` of ip/loop_filter.sp at vctrl, driven by an ideal current source (the pumps' output), its dc path kept out of the noise (benches/jitter_filter.sp) | Kvco^2 S_v / f^2 | 1 - H |
| sscp | `.noise` of the output current into vctrl held at the lock point, pulse high, bias block feeding the tail (benches/jitter_pump.sp) | S_i (Tp / Tref) / Kss^2 | H |
| sspd | kT/C of each hold capacitor (5 fF times cfac with its wire), 2 kT/C over Kpd^2 once a reference period | 2 sigma^2 Tref, flat | H |

Kpd is the slope of the held vsp - vsn against the ring's phase at the lock offset, fitted over
10 ps either side in the characteristic. The hold capacitor's kT/C sets the sampled noise of
the shaper resistor and switch, so they are not counted again. The sources of the sscp are
held ideal in its deck, because the hold capacitors' noise is counted apart. The pump's noise
reaches vctrl only while its pulse is high, and white noise gated at a duty Tp/Tref keeps that
share of its density below the reference rate. The cp and the preset switches are off in lock,
and the filter deck holds the switches' own noise. The ring's share covers its stages and band
switches, and the starving network and bias are in the control path, so no device is counted
twice.

The sampling instant's own timing noise (the pulser) is not in the sum. The pulser's receiver
and inverters have no dc operating point through their switching region: a dc sweep of the
reference level fails within 0.2 mV of the level at which samp switches, where the chain's gain
is past 3000, and a quasi-static `.noise` there would not stand for a moving edge. The bench
prints instead what a white timing error of 100 fs at each sample would add, about 0.02 ps at each
corner, because such noise enters at the input and is shaped by H over a bandwidth of a few
megahertz against the 250 MHz sampling rate.

## Figures

The figures below are estimates from `signoff sim signoff/major.toml jitter --corner C` at tt, ss
and ff (both wire settings each) at commit fe3f9b2, whose code is that of the branch after the
ring part was merged as ready (that merge brought notes alone). doc/plots/phase_noise_by_source.png
draws each source's spectrum at the worst point (ss, wire 1) from the CSV files of those runs.

| Point | jitter_ps | ring (ps) | control path (ps) | filter R1 (ps) | sscp (ps) | sspd kT/C (ps) | ring L(1 MHz) (dBc/Hz) | ring FoM (dB) | FoM_J (dB) | bandwidth (MHz) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 2.57 | 1.23 (23%) | 1.05 (17%) | 1.95 (57%) | 0.44 (3%) | 0.06 (0%) | -89.9 | -163.5 | -231.4 | 4.64 | 292 |
| tt, wire 2 | 2.57 | 1.24 (23%) | 1.05 (17%) | 1.94 (57%) | 0.45 (3%) | 0.06 (0%) | -89.9 | -163.5 | -231.2 | 4.60 | 291 |
| ss, wire 1 | 3.40 | 1.85 (30%) | 1.30 (15%) | 2.43 (51%) | 0.70 (4%) | 0.08 (0%) | -87.8 | -162.2 | -229.6 | 3.33 | 272 |
| ss, wire 2 | 3.36 | 1.84 (30%) | 1.28 (14%) | 2.41 (51%) | 0.71 (4%) | 0.08 (0%) | -87.8 | -162.1 | -229.5 | 3.37 | 253 |
| ff, wire 1 | 2.14 | 1.02 (23%) | 1.01 (22%) | 1.56 (53%) | 0.29 (2%) | 0.04 (0%) | -90.6 | -164.0 | -232.4 | 6.05 | 326 |
| ff, wire 2 | 2.03 | 0.93 (21%) | 0.95 (22%) | 1.50 (55%) | 0.29 (2%) | 0.04 (0%) | -91.1 | -164.5 | -232.7 | 6.50 | 316 |

Shares are in ps with their part of the total square. FoM_J = 10 log10((jitter / 1 s)^2 (P / 1 mW))
counts the ring (vdd_ring of its free-running run, starving network included), the bias, the eight
phase buffers and taps (vdd of the lock-point ring runs) and the pulser and sscp (their supplies
in the characteristic). The div16, pfd and cp are not counted. The ring's figure of merit takes
L(1 MHz) of the free-running ring with the ring's power alone.

Every point meets the 5 ps row and the 4 ps stretch row. The filter resistor is the largest
source at every point, about half the total square, and at ss it gives 2.4 ps, just above the
2.1 to 2.4 ps of design review case 47. Halving R1 and doubling C1, C2 and Kss keeps the loop
equations as they are and the filter's noise voltage falls by the root of two, so by scaling the
ss spectra alone (no run) R1's share would fall to about 1.7 ps and the total at ss, wire 1 to
about 3.0 ps. The pump's gain would come from less degeneration, and the acquisition pump's
current would scale with the capacitance as in design review case 30. No cell was changed.

## What the sum leaves out

The reference input, the supplies and the phase buffers are not sources of the sum. The
reference's own noise reaches the phase lines multiplied by 16 squared inside the loop's
bandwidth: a floor of -150 dBc/Hz at 250 MHz would add about 0.07 ps at ss, -130 dBc/Hz about
0.74 ps, and the 4 ps stretch row at ss holds down to about -119.5 dBc/Hz (arithmetic of the
review of the jitter bench, design review case 52, no run). The supplies are ideal sources in
every deck, and the phase buffers add about 5 fs. The device noise is that of the kit's model
cards, which set no noise parameters of their own, so the BSIM-CMG defaults apply (design review
case 48).

## CPU

A point took 253 to 326 s of one core here, 29.2 core-minutes for the six points, about 29
scaled at this host's speed of about 1.0, within the 35 set aside. The ring's kicks and stage
noise took 153 to 205 s of it, the loop constants 59 to 71 s, the lock search 41 to 58 s and
the `.noise` runs under 1 s. The time steps behind the figures are printed by each point: 2.5 ps
for the ring runs, 2 ps for the characteristic and 1.25 ps for the kicks.
