# Phases bench

The phases bench runs the ring with its eight phase buffers, the taps with the shaper of the sspd on taps 0 and 4, the div16 on tap 2 and the dummy shapers on the other taps, and the lane loads on every phase line (a 2 fF line and four two-fin inverters). The bias block feeds the ring and the loop filter holds vctrl, as in the macro. The band and vctrl come from the ring deck's lock-point search for 4 GHz at the corner. Every transistor of the ring (its starving block included), the phase buffers and the taps carries a threshold offset (delvtrand) drawn with a sigma of 15 mV divided by the root of its fin count. The bias, divider, shaper and lane loads stay nominal. Twenty fixed seeds are run, and the bench prints how each copy's draw is seeded.

## Runs

| Run | Start | Length | Kept |
|---|---|---|---|
| nominal, no offsets | .ic of benches/phases_start.inc (running levels, the divider in its count, vctrl at the lock point) | 10 cycles | last 3.6 cycles and the state at its end |
| gain | nominal end state, vctrl 20 mV higher | 1.8 cycles | last 1.3 cycles |
| probe, each seed | nominal end state | 1.8 cycles | last 1.3 cycles and the state at its end |
| judged, each seed | probe end state at the retuned vctrl | 4.1 cycles | last 3.1 cycles |

The nominal run settles from its running start to within 0.01 ps of spacing in about 4 cycles, and a seed started from a settled state needs about one. Each judged run compares its last two whole cycles and prints the largest change of any spacing between them (settle_ps), which must stay under 0.1 ps.

A seed's start holds every node at the nominal's (or the probe's) last value, except the bias block, its outputs and the filter node of the ring's fixed share. The operating point solves those with the seed's own offsets, from a .nodeset at the last values. The first version held the bias block and freed only its output, and the first time point of the nominal copies then failed with "timestep too small" at xbias.nbias while the mismatched copies ran. With the whole bias block free both run. Without the .nodeset every operating point fell back to gmin stepping, and a point took about 170 s of CPU instead of 120 s. The two operating points differ within their own tolerance (0.4 mV on the ring's bias node, about 0.3% of the ring's frequency), which moved spacing_error_ps at tt, wire 1 from 2.0959 ps (commit cc4dc4e) to 2.1029 ps.

## Retune to 4 GHz

At the lock point's vctrl the seeds' rings run with periods of 240 to 273 ps at tt, 243 to 270 ps at ss and 237 to 284 ps at ff, because the offsets in the starving block move the footer current of every stage together. The loop would hold the ring at 4 GHz, so each seed is judged there. The probe gives the seed's period, vctrl moves by the gain of the nominal copies, and a seed still more than 1% off runs once more at the secant vctrl of its two points. With one step alone seed 2 at ff landed 2.2% fast, because the gain rises with vctrl. It is the only seed of the six points that needed the second run, and after the retune every seed ran within 0.95% of 4 GHz.

Most of a seed's error scales with its period, so at the lock point's vctrl a slow seed reads high and a fast one low. Judged there, without the retune, the bench gave 2.227, 2.259 and 2.444 ps at tt, ss and ff (wire 1, uncommitted tree, `MAJOR_CORNER=X python3 benches/phases.py`), with the same worst seed.

## Reading the edges

Edges are read on ph0 to ph7 at the dc switching threshold of a lane inverter at the corner (0.3475, 0.3383 and 0.3584 V at tt, ss and ff), because that is where each lane's own timing begins. The spacing error of a pair is its spacing less an eighth of that cycle's period, for the eight pairs with ph7 to ph0, on rising and on falling edges. The figure is the largest error over the pairs, both edges, the two judged cycles and the twenty seeds. Each phase's sigma is taken over the seeds from the line's place in its cycle less the mean place of the eight lines.

## Results

Schematic, `signoff sim signoff/major.toml phases --corner X` on the tree committed as 2b815f5, maximum step 1.25 ps (200 steps a 4 GHz cycle). The specification's limit is 3 ps. Sigma is the largest of the eight phases on rising or falling edges. Duty is the phase-line duty cycle at the threshold farthest from 50% over the lines and seeds.

| Corner, wire | spacing_error_ps | Worst seed | Nominal (ps) | Sigma (ps) | Duty (%) | settle_ps | cpu_s |
|---|---|---|---|---|---|---|---|
| tt, 1 | 2.1029 | 10 | 0.0469 | 0.432 | 53.44 | 0.030 | 122.7 |
| tt, 2 | 2.1380 | 10 | 0.0444 | 0.435 | 53.34 | 0.021 | 119.2 |
| ss, 1 | 2.1871 | 10 | 0.0863 | 0.446 | 49.24 | 0.022 | 117.1 |
| ss, 2 | 2.2743 | 10 | 0.0813 | 0.471 | 48.93 | 0.018 | 112.4 |
| ff, 1 | 2.2220 | 10 | 0.0401 | 0.480 | 56.17 | 0.033 | 138.7 |
| ff, 2 | 2.2586 | 10 | 0.0429 | 0.484 | 56.19 | 0.025 | 133.4 |

The plan's budget of 0.4 ps for the ring and 0.3 ps for the buffer gives 0.5 ps sigma a phase, and the measured sigmas of 0.43 to 0.48 ps lie under it. The worst seed's 2.1 to 2.3 ps lies near the plan's 2.4 ps worst of 20 seeds. Seed 10 is the worst at every point. In the runs at tt and ff whose waveforms were read again, its worst pair is ph6 to ph7 on rising edges, where ph6 comes about 1 ps early and ph7 about 1.1 ps late.

## Time step

At half the step (0.625 ps, `MAJOR_CORNER=tt MAJOR_WIRE=1 python3 -u benches/phases.py --steps 400` on the tree committed as 2b815f5, outside signoff) the figures at tt, wire 1 moved as below, well under the 0.1 ps that the step may move the figure. Outside signoff the bench at the full step gave the same 2.0959 ps as `signoff sim` at commit cc4dc4e, so the two harnesses agree.

| Figure | 1.25 ps | 0.625 ps | Change |
|---|---|---|---|
| spacing_error_ps | 2.1029 | 2.0917 | -0.0112 |
| nominal_error_ps | 0.0469 | 0.0478 | +0.0009 |
| phase_sigma_ps | 0.4319 | 0.4304 | -0.0015 |
| settle_ps | 0.0302 | 0.0080 | -0.0222 |
| cpu_s | 122.7 | 225.4 | |

The same check at commit cc4dc4e gave 2.0959 and 2.0902 ps. The smaller settle_ps at the half step shows that most of the change between two cycles at 1.25 ps is the interpolation of the crossings between time points.

## CPU

The six points took 743.5 s of CPU here (112 to 139 s a point). The lock-point search takes about 27 s of that at tt, and each seed's two runs about 5 s. The host-speed decks on this machine gave ratios of 0.99 to 1.21 against their baselines (`make speed` while it was nearly idle, and the ring deck once beside these runs), so the six points come to about 10 to 12.5 scaled core-minutes. doc/cpu.md gives the bench's scaled figure from each sign-off run.
