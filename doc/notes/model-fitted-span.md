# Fitted span of the ring model

The behavioural ring gives each band's frequency as a polynomial in vctrl - vmid inside one
span for all bands and follows the tangent at the nearer end beyond it. The span is 0.15 to
0.55 V (`RING_VLOW`, `RING_VHIGH` in major/loopmodel.py), wider than the ring bench's fine range
of 0.2 to 0.5 V, because a band forced 10% off the target swings vctrl about 0.1 to 0.13 V from
vmid in acquisition.

Only the band in which acquisition runs needs the wide fit. The band search holds vctrl at the
preset through every band it visits, so the model of those bands is used only near vmid.

| Band | Transistor ring points | Fit |
|---|---|---|
| lock band | 0.15, 0.2, 0.275, 0.35, 0.425, 0.5, 0.55 V | cubic |
| every other band the bench uses | 0.2, 0.35, 0.5 V | quadratic |

The lock band is the band whose fit reaches 4 GHz nearest vmid. If its seven-point fit moves the
lock point into another band, that band is run over the span too, until the lock band is one so
fitted. The acquire bench makes 28 ring runs, against 26 with the lock band at the ring bench's
five points and 42 with every band at five or seven points over 0.1 to 0.6 V. The model bench
runs each band that reaches an end of the output range at three points and the lock band at
seven.

## Span check

The acquire bench reads vctrl and the band lines of every lock run from the first release of the
preset after sequencer start to the end of the run. It prints the least distance of vctrl from
either end of the span as `lock_<run>_span_margin_mv`, negative once vctrl has left, and the
bands that the loop ran in. A band code counts once it has held for 1 ns, so that the three lines
passing through other codes on a change are not read as a band. The bench exits with an error
that names the run after every other figure has been printed if vctrl leaves the span, if the
preset is never released, if no band is read, or if the loop runs in a band that was fitted at
three points only. The error names that band.

The model bench's range check judges every band that reaches 4.0 or 4.8 GHz inside the fine
range, where every band is fitted from transistor points.

## Fit

A free cubic turns down on a flat end of the S-shaped tuning, which would give the loop a Kvco
of the wrong sign there and leave the band without a lock point. The fit therefore holds the
slope at 2% of the band's mean slope or more from its first point to its last, taking the least
squares under that bound where the free fit falls below it. Over 0.1 to 0.6 V the bound cost
Kvco at the tt lock point about 5%. Over 0.15 to 0.55 V it still acts on band 7 at ff, which is
flat at its low end (3.366 GHz at 0.15 V, 3.413 GHz at 0.2 V) and whose free cubic falls by
0.06 GHz/V at 0.15 V. A run of the model bench at ff without the bound failed on that band. With
it, band 7 at ff follows its seven points within 0.20% and gives 5.69 GHz/V at its lock point
(0.338 V) against 5.83 GHz/V from a spline through the points. The bound does not act on band 1
at ss, whose free cubic keeps a slope of at least 36% of its mean slope, follows the points
within 0.10% and gives 4.320 GHz/V at the lock point against 4.366 GHz/V from a spline (wire 1).

## Results

Acquire bench, `signoff sim` at ss, 5 ps maximum step in every lock run, 28 ring runs at each
wire setting.

| Wire | Run | vctrl after release | Span margin | Lock | CPU |
|---|---|---|---|---|---|
| 1 | search from band 0 | 0.333 to 0.480 V | 69.9 mV | 2.546 us | 49.4 s |
| 1 | band 1, 10% above | 0.208 to 0.333 V | 57.5 mV | 2.198 us | 47.7 s |
| 1 | band 1, 10% below | 0.235 to 0.470 V | 79.6 mV | 2.250 us | 49.8 s |
| 2 | search from band 0 | 0.333 to 0.414 V | 135.9 mV | 2.546 us | 52.1 s |
| 2 | band 1, 10% above | 0.201 to 0.332 V | 50.9 mV | 2.118 us | 45.7 s |
| 2 | band 1, 10% below | 0.316 to 0.470 V | 79.9 mV | 2.216 us | 47.1 s |

Every run acquired and locked in band 1, the band fitted over the span. The lock point is 0.3425 V
(wire 1) and 0.3492 V (wire 2) with a Kvco of 4.320 and 4.302 GHz/V. The bench took 491 s and
473 s of one core, against 783 s with every band fitted over 0.1 to 0.6 V.

Model bench, `signoff sim` at ff, 2 ps maximum step in the phase step. Band 7 is the lock band,
fitted at seven points, and bands 4, 5 and 6 at three, from 19 ring runs at each wire setting.

| Wire | Lock point | Kvco | Bandwidth | Phase margin | Range bandwidth | Range phase margin | CPU |
|---|---|---|---|---|---|---|---|
| 1 | 0.3376 V | 5.691 GHz/V | 6.862 MHz | 67.07 deg | 5.731 to 7.282 MHz | 64.98 deg | 213.9 s |
| 2 | 0.3389 V | 5.696 GHz/V | 6.667 MHz | 66.79 deg | 5.588 to 7.074 MHz | 64.63 deg | 212.4 s |
