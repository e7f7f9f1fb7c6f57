# Ring drift over temperature

The fixed share of the ring's starving current is a copy of the bias's ring reference, whose PTAT share is meant to hold the drift of the ring within a band to the 3% that the fine range keeps for it. One run of the ring deck at each temperature (schematic, tt models, 0.7 V, wire 1, commit a9ff74d, MAJOR_TEMP set outside signoff) gave:

| Band, vctrl | -40 C | 25 C | 125 C |
|---|---|---|---|
| 4, 0.35 V | 3.895 GHz | 3.996 GHz | 4.110 GHz |
| 1, 0.35 V | 5.791 GHz | | 5.874 GHz |

The ring now runs faster when hot, so the PTAT share overcompensates. From a calibration at 25 C the drift stays within 2.8% in band 4. Across the whole range it reaches 5.5% in band 4 and 1.4% in band 1, so a lock calibrated at one end of the range and carried to the other can exceed the allowance and will recalibrate after loss of lock. The same run at the slow and fast process corners, each at its own supply and wire 1, at its 4 GHz lock point (commit 414f7c2, `ring.sweep` of one point with MAJOR_CORNER and MAJOR_TEMP set outside signoff):

| Corner, band, vctrl | -40 C | 25 C | 125 C | Over the range |
|---|---|---|---|---|
| ss (0.665 V), 1, 0.2904 V | 3.835 GHz | 3.924 GHz | 4.000 GHz | 4.3% |
| ff (0.735 V), 7, 0.317 V | 3.992 GHz | 4.157 GHz | 4.362 GHz | 9.3% |

At ff the drift over the whole range is three times the allowance. The fine gain there is 4.3 GHz/V, so a lock calibrated cold and carried to 125 C moves vctrl down by about 86 mV, from 0.317 to 0.231 V, still inside the 0.2 to 0.5 V fine range. A band chosen hot with vctrl half a band step from vmid and then cooled can need about 0.15 V from vmid, which reaches the end of the range, so lock can be lost and recalibrated. The cure is a smaller PTAT share in the ring reference of the bias; it was not made, because every loop figure would have to be run again. It is not part of the ring bench.
