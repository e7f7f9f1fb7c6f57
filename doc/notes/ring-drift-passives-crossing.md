# Ring drift at ss devices with fast passives

At ss devices with resistors and capacitors at 0.8 the ring's lock band drifts by more than the 3% that the fine range keeps for it (row ring_drift). The lock moves from band 1 at the ss corner to band 4, at a higher vctrl, and the drift there is about twice that of the corners.

| Point, wire | Lock band, vctrl | f(-40 C) | f(125 C) | drift_pct | Least fine range |
|---|---|---|---|---|---|
| 125 C, 1 | 4, 0.3740 V | 4.1945 GHz | 4.0019 GHz | 4.813 | 24.868% |
| 125 C, 2 | 4, 0.3804 V | 4.2030 GHz | 4.0023 GHz | 5.017 | 24.888% |
| -40 C, 1 | 4, 0.3405 V | 3.9948 GHz | 3.8576 GHz | 3.431 | 31.268% |
| -40 C, 2 | 4, 0.3458 V | 3.9976 GHz | 3.8544 GHz | 3.580 | 31.302% |

The rows at 125 C are the ones judged. Those at -40 C come from the points that the rows over temperature add at this crossing, where the ring bench took its whole set of figures as well, with the lock point found at -40 C. At the ss corner itself the drift was 2.319 and 2.541% in band 1 at 0.3416 and 0.3485 V (note on the ring drift over temperature), and at the other crossings it stays within 1.48 to 1.81%.

Runs: `make crossings-ss-fast-passives` (`MAJOR_RING_WHOLE=1 signoff sim signoff/major.toml ring --corner ss --at rfac=0.8 --at cfac=0.8`) on commit 9bc0555, schematic.

## Cause

Not separated by a run. Two parts are likely. At ss the drift grows with vctrl (about -1.0% at 0.30 V and -2.5% at 0.35 V in the earlier single ring runs), and the lock here sits at 0.374 to 0.380 V. The ring reference (Nflat in the bias block) was placed near its zero-temperature point with the resistors nominal, and the constant-gm core's current rises as the resistor falls, so with the resistors at 0.8 the reference works away from that point. The bias bench at this crossing gives 23.7 uA of ibias_ring and 14.0 uA of ibias_cp at 125 C.

The least fine range at this crossing (24.87% against its 24% row) holds the drift allowance of 3% only. With 5% of drift, a lock calibrated cold can run out of fine range hot at this crossing.

## Fix

None is built. A repair would hold the reference's temperature coefficient over the resistor's spread, or widen the fine range by the 2% that this crossing needs. The case stands in signoff/pending.
