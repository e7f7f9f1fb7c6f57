# Ring drift over temperature

The fixed share of the ring's starving current is a copy of the bias's ring reference, whose PTAT share is meant to hold the drift of the ring within a band to the 3% that the fine range keeps for it. One run of the ring deck at each temperature (schematic, tt models, 0.7 V, wire 1, commit a9ff74d, MAJOR_TEMP set outside signoff) gave:

| Band, vctrl | -40 C | 25 C | 125 C |
|---|---|---|---|
| 4, 0.35 V | 3.895 GHz | 3.996 GHz | 4.110 GHz |
| 1, 0.35 V | 5.791 GHz | | 5.874 GHz |

The ring now runs faster when hot, so the PTAT share overcompensates. From a calibration at 25 C the drift stays within 2.8% in band 4. Across the whole range it reaches 5.5% in band 4 and 1.4% in band 1, so a lock calibrated at one end of the range and carried to the other can exceed the allowance and will recalibrate after loss of lock. The run was not repeated at ss or ff, and it is not part of the ring bench.
