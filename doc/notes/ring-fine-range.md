# Ring fine range in band 0

The first cut had stage inverters of 40 and 48 fins, header segments of 36, 72 and 144 fins against 548 always on (4.5% of the current a code), 5.5 fF band units and a 15 kOhm V-to-I resistor. The fine range over vctrl 0.2 to 0.5 V was 26% in band 7 but 21% in band 0 at tt, and 14% in band 0 at ss with wire = 2 (major/ring.py sweeps, schematic).

Band 0 carries the most header current, so vtop rose to about 0.52 V and the header, with under 0.2 V across it, left saturation. The ring current then followed the reference current only in part. Doubling the V-to-I gain (10 kOhm) raised the ss figure only to 16%.

The stages were widened to 64 and 80 fins so that the ring draws its current at a lower vtop, the header segments were cut to 12, 24 and 48 fins (about 2% of the current a code) so that the band capacitors of 7.5, 15 and 30 fF carry most of each step, and the resistor was set to 10 kOhm. Band 0 at ss with wire = 2 then reached 25.2%, with band 7 at ff at 42%. The steps are no longer equal: they are larger at the low codes, where the capacitors dominate.

The ring described here was replaced by a footer-starved ring, described in the notes on control-path noise and on the swing of the phase lines.

## Fine range of the footer-starved ring

The footer-starved ring reached only 15.5 to 18.9% over vctrl 0.2 to 0.5 V at ss (band 0 the least), against the 24% that covers half a band step, one count and the 3% drift allowance. Doubling the fine share raised band 0 at ss only to about 18%. The ring's pull-up is not starved, so each period holds a rising edge that the footer current does not set, and at ss that edge was a large part of the period: band 0 at ss gained 0.44 GHz from 0.2 to 0.35 V but only 0.29 GHz from 0.35 to 0.5 V, while the footer current itself rose faster in the upper half (operating points of ring_starve with the footer held at 0.2 V).

The ring now runs more starved. Node capacitances and footer currents were both cut to about 0.7 of their values, which keeps the frequencies, and the stage pull-ups were widened from 80 to 128 fins (latches from 40 to 64). Every band segment now carries fine and fixed shares at 3:10, as the main share does, so each band's fine range is about the same share of its centre (before, code 2 carried twice the fine share of its fixed one, which left bands 4 to 7 short). The band capacitors were raised to 5.6, 11.1 and 22.3 fF, about 12% a code, so that band 7 runs near 4.07 GHz at vmid at ff and band 0 still reaches 5.2 GHz at ss.

| Corner, wire 1 | Least fine range | Band | Range |
|---|---|---|---|
| tt | 30.74% | 0 | 2.346 to 7.328 GHz |
| ss | 27.13% | 0 | 1.668 to 5.241 GHz |
| ff | 32.55% | 0 | 3.413 to 10.134 GHz |

These come from the ring bench on the schematic (`signoff sim signoff/major.toml ring` at each corner, on the tree committed as 61f479f); wire 2 differs by under 0.05 points. The ring draws 0.70 mW at the tt lock point (0.85 mW before), 0.59 mW at ss and 0.73 mW at ff. The tuning is now S-shaped: the slvt fine devices turn off below about 0.2 V, so the gain there falls under 1 GHz/V, and it peaks near 5 GHz/V at tt around 0.4 V. The gain at the lock point is covered in the note on the ring's gain across corners.
