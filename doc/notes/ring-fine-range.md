# Ring fine range in band 0

The first cut had stage inverters of 40 and 48 fins, header segments of 36, 72 and 144 fins against 548 always on (4.5% of the current a code), 5.5 fF band units and a 15 kOhm V-to-I resistor. The fine range over vctrl 0.2 to 0.5 V was 26% in band 7 but 21% in band 0 at tt, and 14% in band 0 at ss with wire = 2 (major/ring.py sweeps, schematic).

Band 0 carries the most header current, so vtop rose to about 0.52 V and the header, with under 0.2 V across it, left saturation. The ring current then followed the reference current only in part. Doubling the V-to-I gain (10 kOhm) raised the ss figure only to 16%.

The stages were widened to 64 and 80 fins so that the ring draws its current at a lower vtop, the header segments were cut to 12, 24 and 48 fins (about 2% of the current a code) so that the band capacitors of 7.5, 15 and 30 fF carry most of each step, and the resistor was set to 10 kOhm. Band 0 at ss with wire = 2 then reached 25.2%, with band 7 at ff at 42%. The steps are no longer equal: they are larger at the low codes, where the capacitors dominate.

The ring described here was replaced by a footer-starved ring, described in the notes on control-path noise and on the swing of the phase lines.
