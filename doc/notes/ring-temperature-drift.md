# Ring drift over temperature

The fixed share of the ring's starving current is a copy of the bias's ring reference. A lock calibrated at one end of the temperature range must still lie inside the fine range at the other, so the drift of the lock band at the lock vctrl from -40 to 125 C is held to the 3% that the fine range keeps for it (row ring_drift).

## Cause

The first reference summed an rvt copy of the constant-gm current (+62% from -40 to 125 C) and an lvt device on the same gate (+16%). The ring then ran faster hot: 5.5% at tt (band 4), 4.3% at ss (band 1) and 9.3% at ff (band 7) over the range, and at ff and 125 C no band reached 4.0 GHz (range_low_temp, 4.094 GHz). The fine share, slvt devices on vctrl with source degeneration, also carries more current hot, so the reference needs no PTAT share at all.

## Fix

The reference is now a single slvt device on the rvt gate voltage of the constant-gm core (Nflat in the bias block, 2 fins), which sits near its zero-temperature point: its current moves by -3% from -40 to 125 C, against +68% for the rvt copy and +14% for the lvt one (operating points of the bias block at tt with the drain held at 0.4 V). The output mirror was widened from 10 to 15 fins and the ring's reference diode from 4 to 6 fins, so the share's gate voltage is unchanged while the bypass of its filter has 26 uA to charge it with at tt (20 uA at ss).

The ring now runs slightly slower hot at the lock point of every corner, most at ss. The ring bench runs the lock band at the lock vctrl at -40 and 125 C through a copy of the corner header with its .temp line replaced, checks the temperature in the ngspice log, and first reruns one swept point at the corner's own temperature, which must agree with the sweep to 0.05%.

| Corner, wire | Lock band, vctrl | f(125 C) - f(-40 C) | drift_pct |
|---|---|---|---|
| tt, 1 | 4, 0.3755 V | -0.0696 GHz | 1.741 |
| tt, 2 | 4, 0.3802 V | -0.0753 GHz | 1.882 |
| ss, 1 | 1, 0.3416 V | -0.0928 GHz | 2.319 |
| ss, 2 | 1, 0.3485 V | -0.1016 GHz | 2.541 |
| ff, 1 | 7, 0.3355 V | -0.0043 GHz | 0.108 |
| ff, 2 | 7, 0.3368 V | -0.0055 GHz | 0.138 |

The figures come from the ring bench on the schematic (`signoff sim signoff/major.toml ring` at each corner on the tree committed as 61f479f, and the same figures in the sign-off run of CI at be0573e). At ss the drift moves with vctrl (about -1.0% at 0.30 V and -2.5% at 0.35 V in single ring runs), so the ss lock point keeps the least margin. At ff and 125 C band 7 now starts at 3.490 GHz at vctrl 0.2 V, and every range row is met at both temperature ends.
