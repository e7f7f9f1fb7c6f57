# Loop filter at the passives crossing with doubled wires

With C1 at 20 pF the model bench at ss devices with resistors and capacitors at 0.8 meets the 60
degree rows at the schematic's wire loads, but not with every wire load doubled. The sub-sampling
pump's gain falls by more than a third there, so the crossover drops from 2.50 to 1.70 MHz, below
the filter's zero at 1.04 MHz by a smaller ratio, and the margin with it.

| Figure | wire 1 | wire 2 |
|---|---|---|
| Kss | 0.0566 uA/rad | 0.0359 uA/rad |
| pulse width | 285.3 ps | 303.7 ps |
| sampling delay | 34.4 ps | 41.7 ps |
| lock band, vctrl, Kvco | 4, 0.3743 V, 4.30 GHz/V | 4, 0.3806 V, 4.26 GHz/V |
| bandwidth at the lock point | 3.435 MHz | 2.425 MHz |
| phase margin at the lock point | 64.32 deg | 56.49 deg |
| bandwidth over the bands | 3.12 to 3.64 MHz | 2.24 to 2.56 MHz |
| least phase margin over the bands | 62.4 deg | 54.34 deg |

Runs: `signoff sim signoff/major.toml model --corner ss --at rfac=0.8 --at cfac=0.8 --at wire=1`
on the tree of the filter change (uncommitted, merged as a43ce55), and the same with wire=2 on
commit f22c121, which holds the same circuits. Both are the model bench's loop equations with Kss
from the detector and pump characteristic on the schematic blocks.

At the ss corner itself the pump's gain does not move with the wire loads (Kss 0.042 uA/rad at
both settings in the CI run at a43ce55). At the crossing the shaper's and pulser's own capacitors
shrink with cfac while their wire loads do not, so the doubled wires take a larger share of the
ramp and the pulse; the sampling delay grows by 7 ps and the lock point moves along the detector's
characteristic. Which part of the characteristic sets the lower gain has not been found yet.

## Fix

Not built. Two repairs are open: hold Kss over the wire loads at the crossing (the shaper's and
pulser's capacitors against their wire loads), or raise C1 further (22 pF gives 63.4 degrees in
the slowest band at wire 1 by the loop equations, at a cost in lock time, whose margin at ss is
0.10 us). The crossing stands in signoff/pending until one is built and the model, pump, acquire
and loop benches are run again.
