# Ring kicks at half and twice their charge

The impulse sensitivity of the ring is read from 0.25 fC kicks into n0 and 1 fC kicks into the footer, as described in the note on the ring's phase noise. These charges must be small enough that the response is linear, and large enough that the edge timing noise of the two runs stays small against the shift. Both runs below repeat the standard measurement and add one at another charge, at tt, wire 1, band 4, vctrl 0.3755 V, trap at a 1.25 ps maximum step, schematic, estimate. Neither run is part of CI.

| Comparison | Node kicks (fC) | Node sensitivity, point by point (rms) | Its rms over the cycle | Its mean over the cycle | Footer mean | L(1 MHz) |
|---|---|---|---|---|---|---|
| halved | 0.25 to 0.125 | 2.53% | +0.24% | -0.07% | +0.16% | -0.010 dB |
DOUBLE

Each figure is the change of the smaller kicks against the larger. The point-by-point figure interpolates the run with the smaller kicks at the phases of the other, over a cycle, against the rms of the sensitivity. The rms and the mean over the cycle are the two figures that enter the white and the flicker averages.

The point-by-point change of the halved kicks is above 2%. Two parts of it are not a change of the sensitivity. The kicks land up to 1.3 ps apart in the two runs, because each run builds up its own delay, and moving the standard run's sensitivity by those offsets alone gives 1.4% on the steep flanks. The edge timing of a run is also good to about 1 to 2 fs, which at 0.125 fC is 0.25 to 0.5e12 rad/C against an rms of 1.43e13 rad/C, or 2 to 3%. The figures that enter the phase noise, and L(1 MHz) itself, move by far less than 2%.

Runs:

- `MAJOR_CORNER=tt MAJOR_WIRE=1 MAJOR_LOCK_POINT=4,0.3755 MAJOR_WORKERS=2 python3 benches/jitter_ring.py --half` at commit b075d8f.
- `MAJOR_CORNER=tt MAJOR_WIRE=1 MAJOR_LOCK_POINT=4,0.3755 MAJOR_WORKERS=2 python3 benches/jitter_ring.py --double` at commit ad648e1, whose measurement is that of b075d8f.
