# Ring swing on the phase lines

In the first cut the ring ran between vss and the header node vtop, so its nodes swung from 0 V to vtop. At ff, band 7 and vctrl 0.2 V, vtop fell to 0.346 V, the switching point of the taps and phase buffers: n0 ran at 3.46 GHz while ph0 stayed at 0 V. The ring bench counted frequency on n0 with a 0.1 V swing rule and loaded the taps with 7 kOhm and 20 fF instead of the design's loads, so range_low at ff was met on a node whose phase line did not toggle.

The ring is now starved from its footer (see the note on control-path noise), so its nodes swing from the footer node vbot to vdd. Over every corner, band and vctrl point of the ring bench vbot lies between about 0.18 V (ss, band 0, vctrl 0.5 V) and 0.37 V (ff, band 7, vctrl 0.2 V). The first stage of each phase buffer and each tap is skewed so that its threshold sits near 0.49 V at tt, ss and ff (slvt PMOS against a long rvt NMOS, 8 to 1 in fins), which leaves at least 0.12 V below the threshold and 0.16 V above it at every point.

The ring bench now runs `benches/ring.sp`, with the sspd (sampling switches held open, as between reference edges in lock) on taps 0 and 4, the div16 on tap 2, the dummy shapers of the macro on the other taps, the lane loads on every phase line, and vctrl held on the loop filter. Frequency is counted on ph0 to ph7 and on the eight taps at vdd/2, and a point counts as oscillating only when all sixteen toggle at the same frequency within 1%.

| Run (schematic, `signoff sim signoff/major.toml ring`) | Least phase-line swing | Least tap swing |
|---|---|---|
| tt, wire 1 | 101.6% | 95.1% |
| tt, wire 2 | 101.3% | 95.0% |
| ss, wire 1 | 100.4% | 91.2% |
| ff, wire 1 | 102.3% | 97.2% |

Swings are peak to peak as a share of vdd, over every band, vctrl point and latched start, against the limit of 90% in the row ring_swing. Figures above 100% are the edges' overshoot.
