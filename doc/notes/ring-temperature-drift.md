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

## Ring bench at the temperature ends

The range rows are also judged at both temperature ends of the slow and fast corners (range_low_temp, range_high_temp and band_overlap_temp, at -40 and 125 C). Away from the corner's own temperature (25 C at tt, 125 C at ss, -40 C at ff) the ring bench runs the band sweep alone, at the ends and the centre of the fine range (0.2, 0.35 and 0.5 V) with the same 2.5 ps step, and says so in its output. The latched starts and the control-path .noise are run at the corner's own temperature only, where their rows are judged. When no band reaches 4 GHz, the bench still prints the sweep figures, states in a comment that no band reaches 4 GHz, prints no lock figures and no control-path noise, and exits non-zero.

`signoff sim signoff/major.toml ring --corner ss` and then `--corner ff` (schematic, three cores, uncommitted tree over commit 443f2ce, with the sweep still at all five points, 0.5 ns of settling and six counted periods) gave:

| Corner, temperature | Wire | fmin (GHz) | fmax (GHz) | Least overlap | Least swing | Lock band, vctrl | Bench | CPU |
|---|---|---|---|---|---|---|---|---|
| ss, 125 C | 1 | 1.8677 | 5.0206 | 4.193% | 100.36% | 1, 0.2904 V | full | 517 s |
| ss, 125 C | 2 | 1.8652 | 4.9721 | 4.515% | 100.32% | 1, 0.2994 V | full | 503 s |
| ss, -40 C | 1 | 1.6735 | 5.4102 | 16.611% | 101.73% | | sweep | 503 s |
| ss, -40 C | 2 | 1.6711 | 5.3559 | 16.454% | 101.56% | | sweep | 501 s |
| ff, -40 C | 1 | 3.6298 | 10.358 | 17.905% | 102.30% | 7, 0.3167 V | full | 511 s |
| ff, -40 C | 2 | 3.6232 | 10.244 | 17.718% | 101.93% | 7, 0.3185 V | full | 494 s |
| ff, 125 C | 1 | 4.0943 | 9.608 | 5.537% | 100.63% | | sweep | 286 s |
| ff, 125 C | 2 | 4.0878 | 9.5076 | 5.355% | 100.54% | | sweep | 274 s |

At ff and 125 C band 7 at vctrl 0.2 V runs at 4.094 GHz (4.088 GHz with wire 2), so no band reaches 4 GHz and range_low_temp is missed. Every other range row is met at both ends. The smaller PTAT share named above is the cure.

signoff runs the corner's own temperature twice, once for the rows at the corner and once as a temperature end of the rows above (ss_wire_N and ss_temp_125_wire_N, ff_wire_N and ff_temp_-40_wire_N). The figures of the two runs are the same, and the repeats cost 570 s and 524 s at ss and 508 s and 433 s at ff. In that run a sweep-only point left out the four latched starts (21 ns of the 170 ns simulated at ss, 125 C) and the .noise, and cost 274 to 286 s at ff and 125 C, but 501 to 503 s at ss and -40 C, where the slower cold ring makes the sweep itself 153 ns long (149 ns at 125 C). The CPU of identical points differed by up to 10% on the shared machine.

The sweep at the temperature ends now runs only the three points that the range rows need, and every ring run counts four periods after 0.3 ns (see the note on the cost of the sign-off), which brought the tt points to 325 s at 25 C and 175 to 189 s at -40 and 125 C (`signoff sim signoff/major.toml ring --corner tt`, wire 1 and 2).
