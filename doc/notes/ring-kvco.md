# Ring gain across corners

The plan asks for a fine gain near 3.2 GHz/V at the 4 GHz lock point, within 25% over bands, vctrl and corners. The footer-starved ring first carried the same share of its fine control in every band code (4.8% of the band 0 current a unit, as for the fixed share). The ring bench then gave a gain at the lock point of 3.06 GHz/V at ss (band 1), 4.37 at tt (band 4) and 5.67 at ff (band 7), wire 1 (schematic, commit e163f92).

Two effects add up. The fine current from the degenerated slvt devices grows from ss to ff by a factor of about 1.9 over vctrl 0.2 to 0.5 V, while the fixed share from the constant-gm bias grows by 1.33 (operating points of the starving network with the footer held at 0.2 V). The ring's frequency also follows its current more weakly at ss, where the footer node is lowest and the fine devices run short of headroom at the top of vctrl. Within a corner the fine range also grows from band 0 to band 7, and the fast corner locks in the high codes.

The overlap of band 0 and band 1 at ss (4.9%) leaves no room to lower the gain as a whole, so code 2 now carries 38% of the fine share against 19% of the fixed share. That lowers the gain of bands 4 to 7 only, which are where tt and ff lock. The ring bench (schematic, commit a9ff74d) gives:

| Corner, wire 1 | Lock band | vctrl (V) | Gain at lock (GHz/V) | Least overlap |
|---|---|---|---|---|
| ss | 1 | 0.291 | 2.97 | 4.2% |
| tt | 4 | 0.351 | 3.59 | 11.6% |
| ff | 7 | 0.317 | 4.17 | 17.8% |

The gain at ff is still 30% above 3.2 GHz/V, and the gain rises with vctrl within a band, so the plan's window is not met. The loop constants must follow the gain that the ring bench measures at each corner.

## After the ring's resize

With the fine range raised to at least 27% in every band (note on the fine range) and the drift held (note on temperature drift), the gain at the lock point rose:

| Corner, wire 1 | Lock band | vctrl (V) | Gain at lock (GHz/V) | Least fine range |
|---|---|---|---|---|
| ss | 1 | 0.342 | 4.20 | 27.1% |
| tt | 4 | 0.376 | 5.10 | 30.7% |
| ff | 7 | 0.336 | 5.45 | 32.6% |

(ring bench, schematic, `signoff sim signoff/major.toml ring` at each corner on the tree committed as 61f479f). The spread from ss to ff fell from 41% to 30%, but every corner now lies above the plan's 3.2 GHz/V and its 25% window, because the S-shaped tuning is steepest near vmid, where the band search places the lock point. The loop follows the gain instead: the sub-sampling pump's output mirrors went from 1:2 to 1:3, which lowers Kss by a third, and the model bench at tt gives 5.11 MHz and 70.0 degrees at wire 1 (5.03 MHz and 69.9 degrees at wire 2), with Kss 0.065 uA/rad.

## The plan and the rows that hold the gain

The architecture now states the built ring's gain (Loop design: 4.2 to 5.5 GHz/V at the 4 GHz lock point over corners, steepest near vmid) and holds the loop by rows instead of a window on Kvco. The model bench holds bandwidth and phase margin at the lock point (bandwidth, phase_margin) and over every band that reaches the range ends (range_bandwidth_min, range_bandwidth_max, range_phase_margin), and the pump bench holds them over 20 seeds of mismatch in the sscp and its bias (pump_bandwidth_min, pump_bandwidth_max, pump_phase_margin), each at every corner and wire setting. The open item on the gain was therefore taken off the pending list.
