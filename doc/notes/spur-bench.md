# Reference spur bench

The spur bench (benches/spur.py) holds the blocks that act on vctrl in lock on transistors: the
pulser, sspd, sscp, the pfd with its dead zone on, the cp, div16, the loop filter and the bias
block, connected as in ip/major.sp (benches/spur_macro.sp). The ring itself is not simulated.
Its nodes n0, n2 and n4 are sources that follow n0 of a transistor ring run at the corner's lock
point, at exactly 4 GHz, and drive the real taps of those nodes through 200 ohm, so the sspd and
div16 see the taps as in the macro. The reference is tanh of a sine through 200 ohm. vctrl
floats on the loop filter, with the ring's control-gate capacitance beside it, and each block's
vctrl pin is metered by its own zero-volt source.

The control lines are those that the logic holds in lock: dz_en and ss_en high, preset low,
wide_clr toggled on every falling reference edge and fll_en high. fll_en rises only at the first
falling reference edge, because the pfd starts with dn set from the divider's first edges, and
that pulse would pass the dead zone into the cp. With the dead zone on, the pfd's gated outputs
hold both of the cp's switches off, so the cp contributes its leakage alone, as it would with
fll_en low.

## Lock point and ring gain

The ring's lock band and vctrl come from the ring bench's own search (major.ring.find_lock_point).
Secant steps on single ring runs then bring the ring within 0.1% of 4 GHz, and Kvco is the slope
of the last two runs, 10 mV or less apart. The node shape of the last run sets the sources, and a
.ac run of the ring and its bias at that vctrl gives the control-gate capacitance at 250 MHz (2.7
to 4.7 fF).

The bench starts from the operating point of its own circuit with vctrl held at the lock value
and the sscp, cp, pfd and div16 in their behavioural forms (with the pumps on transistors the
operating point does not converge at ff), and the .ic lines are written as in the loop bench. A
placement run finds the pulser's delays, the tracked vsp - vsn zero crossing against the ring's
phase and the divider's edges. The first reference edge is then placed at that crossing, paired
with an fbk edge that leads the pfd's reference input. Probe runs of five cycles move the
reference until the mean current into vctrl over their last two cycles is under 1 nA, by secant
steps, and one run of eight cycles at that offset gives the figures. No operating point of the
run itself and no shunt is used.

## Figures

The ripple is taken from vctrl over the last two reference cycles on a uniform grid. The drift
of the two cycle means is printed and taken out, and the ripple of the last two cycles must then
agree within 2% of its peak, else the run is repeated fourteen cycles long. The harmonics come
from the last cycle. The spur at n times 250 MHz is 20 log10(Kvco An / (2 n fref)). The peak
currents are means over 10 ps, because the current through each meter alternates from step to
step under trapezoidal integration while its charge holds.

The maximum step is a division of the ring period (2.976 ps), so that every reference cycle falls
on the same lattice of steps. At 3 ps the ripple repeated only every third cycle, and its peak to
peak differed by 8% from one cycle to the next.

## Results

Every figure below is schematic, from `signoff sim signoff/major.toml spur --corner tt`, ss and ff
on the tree of commit 70e64df. Kvco is that of the transistor ring runs at the lock point.

| Corner, wire | Spur (dBc) | 2nd, 3rd (dBc) | A1 (uV) | Peak to peak (uV) | Drift (mV/us) | Repeat | Net current | Offset | Kvco (GHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | -91.0 | -94.5, -99.4 | 2.75 | 132.6 | +0.22 | 0.12% | +0.45 nA | +2.63 ps | 5.120 | 165.1 |
| tt, 2 | -85.3 | -94.3, -101.5 | 5.33 | 125.3 | +0.19 | 0.12% | -0.16 nA | +4.28 ps | 5.094 | 168.1 |
| ss, 1 | -74.2 | -86.4, -95.7 | 22.26 | 126.1 | +0.13 | 0.38% | +0.11 nA | +4.35 ps | 4.393 | 156.7 |
| ss, 2 | -74.5 | -87.3, -97.1 | 21.60 | 115.6 | +0.25 | 0.71% | +0.20 nA | +6.12 ps | 4.337 | 156.0 |
| ff, 1 | -109.3 | -92.1, -95.2 | 0.30 | 134.7 | +0.13 | 0.05% | +0.17 nA | +2.80 ps | 5.827 | 171.9 |
| ff, 2 | -84.2 | -91.2, -97.1 | 5.28 | 135.5 | +0.06 | 0.05% | -0.34 nA | +3.63 ps | 5.828 | 176.3 |

Offset is the reference's final place against the zero crossing of vsp - vsn, and net current
the mean into vctrl over the last two cycles. Every point ran eight cycles at a 2.976 ps step.
The lock points were band 4 at 0.375 and 0.380 V (tt), band 1 at 0.342 and 0.349 V (ss) and band
7 at 0.336 and 0.338 V (ff). fbk led the pfd's reference input by 21 to 42 ps, except at ss, wire
2, where the pairing rule gave 252 ps against a dead zone of 568 ps there, and up and dn stayed
low over the measured cycles at every point.

The worst point is ss at -74.2 dBc, 39 dB inside the specification's -35 dBc. There the pump
must cancel about 4.6 nA of static leakage within its pulse (note on the static charge into
vctrl at ss), which gives a ripple fundamental of 22 uV. At tt and ff the leakage is under 1 nA
and the fundamental only 0.3 to 5.3 uV, so the figure there swings by up to 25 dB between wire
settings. The peak to peak of about 120 to 135 uV comes from a one-step spike at each pulse edge
and carries little of the fundamental.

| Corner, wire | sscp (aC, peak) | cp (aC, peak) | filter (aC, peak) |
|---|---|---|---|
| tt, 1 | +3.01, 2.17 uA | -1.12, 4 nA | -1.90, 2.13 uA |
| tt, 2 | +0.91, 2.20 uA | -1.43, 18 nA | +0.52, 2.16 uA |
| ss, 1 | -10.70, 2.48 uA | +11.13, 15 nA | -0.43, 2.44 uA |
| ss, 2 | -10.24, 2.28 uA | +11.03, 8 nA | -0.79, 2.25 uA |
| ff, 1 | +1.54, 2.11 uA | -0.80, 24 nA | -0.78, 2.04 uA |
| ff, 2 | -0.19, 1.99 uA | -1.10, 7 nA | +1.30, 1.93 uA |

These are the charges into vctrl over the last cycle. The ring's gate takes under 0.04 aC.

## Checks run by hand

Two runs at ss, wire 1, were made outside signoff on the same tree, with the corner from
MAJOR_CORNER and the lock search replaced by MAJOR_LOCK_POINT=1,0.3421 (so their Kvco of 4.343
GHz/V comes from a ring secant on the other side of the lock vctrl, 1.1% under the 4.393 of the
signoff run):

| Run | Spur (dBc) | A1 (uV) | cp charge (aC) | Offset |
|---|---|---|---|---|
| signoff run, 2.976 ps, fll_en high | -74.17 | 22.26 | +11.13 | +4.35 ps |
| 1 ps maximum step (MAJOR_MAX_STEP=1e-12) | -74.29 | 22.22 | +11.13 | +4.43 ps |
| fll_en held low (MAJOR_FLL_EN=0) | -74.27 | 22.26 | +11.13 | +4.35 ps |

The step moves the fundamental by 0.2%, and fll_en does not move it at all, as the pfd's gated
outputs hold the cp's switches off either way. The same 1 ps run at tt, wire 1
(MAJOR_LOCK_POINT=4,0.3754) gave -88.69 dBc and 3.59 uV against -91.01 dBc and 2.75 uV at 2.976
ps, with the reference 2.79 against 2.63 ps from the estimate. Where the fundamental is only a
few microvolts it thus moves by about 30% (2.3 dB) with the step, so the tt and ff figures are
good to a few dB, and only the ss figure, 39 dB inside the limit, is held to a fraction of a dB.

## CPU

A point costs 156 to 176 s of one core, 994 s for the six points. The ring search takes 23 to 30
s of it, the ring runs at the lock point and the gate's .ac 11 to 13 s, and the placement, probe
and lock runs 119 to 134 s. The ring deck of the host-speed decks (`python3 -m major.speed
build/speed-check --deck ring --jobs 1`) took 35.0 s here against its 35.3 s baseline, so this
host ran at about the reference host's speed during these runs, and the six points come to about
16.7 scaled core-minutes, under the 20 allowed for the bench. The probe runs
replaced full-length runs at every step of the placement, which took a point from about 200 s to
the figures above. The ring search was kept, because its 5 to 7 ring runs cost about 15% of a
point and the lock band must come from the corner's own ring.
