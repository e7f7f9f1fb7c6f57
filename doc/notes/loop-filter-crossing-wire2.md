# Loop filter at the passives crossing with doubled wires

With C1 at 20 pF the model bench at ss devices with resistors and capacitors at 0.8 met the 60
degree rows at the schematic's wire loads, but not with every wire load doubled. The sub-sampling
pump's gain as the bench read it fell by more than a third there, so the crossover dropped from
2.50 to 1.70 MHz, closer to the filter's zero at 1.04 MHz, and the margin with it.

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
both settings in the CI run at a43ce55). The pulse, the ramp and the pump's gm at the crossing
differ by under 5% between the two wire settings, and S Tp by 1.8%. The lower Kss at wire 2 was
read off the walk of the detector and pump characteristic. The 7 ps longer sampling delay moved
the lock point to 17 ps, next to the walk's start, whose first cycles after the uic start read
up to 17 nA low, and the 10 ps fit window took them in (note on the sub-sampling gain on a fine
walk).

## Fix

Kss is now fitted on a walk of 1 ps a cycle about the lock point. C1 stays at 20 pF. The model
bench at the crossing (`signoff sim signoff/major.toml model --corner ss --at rfac=0.8 --at
cfac=0.8`, commit 1d13750, model) gives:

| Figure | wire 1 | wire 2 |
|---|---|---|
| Kss | 0.0629 uA/rad | 0.0655 uA/rad |
| bandwidth at the lock point | 3.740 MHz | 3.835 MHz |
| phase margin at the lock point | 65.83 deg | 66.25 deg |
| bandwidth over the bands | 3.388 to 3.970 MHz | 3.491 to 4.073 MHz |
| least phase margin over the bands | 64.05 deg | 64.61 deg |

The runs at tt, ss and ff with the fine walk are in the note on the sub-sampling gain on a fine
walk.
