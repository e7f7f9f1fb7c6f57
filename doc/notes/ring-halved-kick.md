# Ring kicks at half and twice their charge

The impulse sensitivity of the ring is read from 0.25 fC kicks into n0 and 1 fC kicks into the footer, as described in the note on the ring's phase noise. These charges must be small enough that the response is linear, and large enough that the edge timing noise of the two runs stays small against the shift. Each run below repeats the standard measurement and adds one at half or twice its charge, at tt, wire 1, band 4, vctrl 0.3755 V, trap at a 1.25 ps maximum step, schematic, estimate. Neither run is part of CI.

| Comparison | Node kicks (fC) | Node sensitivity, point by point (rms) | Its rms over the cycle | Its mean over the cycle | Footer mean | L(1 MHz) |
|---|---|---|---|---|---|---|
| halved | 0.25 to 0.125 | 2.53% | +0.24% | -0.07% | +0.16% | +0.049 dB |
| doubled | 0.5 to 0.25 | 1.94% | +0.04% | -0.02% | +0.07% | -0.070 dB |

Each figure is the change of the smaller kicks against the larger. The point-by-point figure interpolates the run with the smaller kicks at the phases of the other, over a cycle, against the rms of the sensitivity. The rms and the mean over the cycle are the two figures that enter the white and the flicker averages.

The point-by-point change of the halved kicks is above 2%, that of the doubled kicks below it. Part of it is not a change of the sensitivity: the kicks land up to 1.3 ps apart in the two runs, because each run builds up its own delay, and moving the standard run's sensitivity by those offsets alone gives 1.4% on the steep flanks. The remainder is about 2.1% for the halved pair and 1.3% for the doubled pair, a delay of about 1.5 and 1.9 fs a kick at the smaller charge of each pair. A departure from linearity would grow with the charge, while this remainder stays near the same few femtoseconds and so weighs most at the smallest kicks, which points to the edge timing of the runs rather than to the kicks' size. It is not separated further here.

If the sensitivity departs from its small-kick limit in proportion to the charge, the 0.25 fC kicks lie as far from that limit as they lie from the 0.5 fC kicks, 1.9% point by point with the timing scatter included. The rms and the mean over the cycle and the footer's mean moved by under 0.25% in both pairs, and L(1 MHz) by under 0.1 dB (2%). The halved pair alone does not show a point-by-point change under 2%.

Runs, both at commit 4f6e1fb, each with its two measurements one after the other (MAJOR_WORKERS=1):

- `MAJOR_CORNER=tt MAJOR_WIRE=1 MAJOR_LOCK_POINT=4,0.3755 python3 benches/jitter_ring.py --half`
- `MAJOR_CORNER=tt MAJOR_WIRE=1 MAJOR_LOCK_POINT=4,0.3755 python3 benches/jitter_ring.py --double`
