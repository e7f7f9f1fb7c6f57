# Ring control-path noise

The first cut drew the whole ring current through a PMOS header that mirrored a 29 uA branch 1:36, and that branch took its fixed share straight from the bias. A `.noise` run at tt, band 4, vctrl 0.35 V gave 156, 106 and 62 nV/sqrt(Hz) referred to vctrl at 1, 10 and 100 MHz. The bias gave about 70% of it, because every device noise in the bias and in the reference branch reached the ring multiplied by the mirror ratio with no filter on the way.

The ring is now starved from its footer, and the starving network (ring_starve in the ring's file) has two shares in parallel:

- The fixed share is an NMOS copy (140 fins in the main share, rvt, l = 40 nm) of the bias's 26 uA in a 6-fin diode, whose gate is fed through 5 MOhm and 6 pF (about 5.3 kHz at tt). The filter removes the noise of the bias and of the diode at 1 and 10 MHz. A switch shorts the resistor while the sequencer presets, as described in the note on the fixed share at start-up.
- The fine share is slvt NMOS (l = 40 nm) whose gates are vctrl itself, each degenerated so that gm R is near 0.7. No mirror sits between vctrl and the ring, so its noise referred to vctrl is near that of a 0.5 kOhm resistor, about 3 nV/sqrt(Hz).

The band codes switch segments of both shares through series switches in the footer, as described in the note on the ring's gain across corners. What remains at 1 MHz is mostly the thermal and flicker noise of the fixed-share devices.

The ring bench runs `benches/ring_noise.sp` at the 4 GHz lock point of its corner. The footer node is held by a source at its mean in the oscillating run at that point, a CCVS turns the source current into a voltage, and vctrl is the input, so inoise_spectrum is referred to vctrl. The run uses the default sparse solver.

| Run (schematic, `signoff sim signoff/major.toml ring`, tree committed as 61f479f) | Lock point | 1 MHz | 10 MHz |
|---|---|---|---|
| tt, wire 1 | band 4, 0.376 V | 9.76 | 5.78 |
| tt, wire 2 | band 4, 0.380 V | 9.71 | 5.76 |
| ss, wire 1 | band 1, 0.342 V | 10.24 | 7.26 |
| ss, wire 2 | band 1, 0.349 V | 10.32 | 7.31 |
| ff, wire 1 | band 7, 0.336 V | 11.99 | 5.37 |
| ff, wire 2 | band 7, 0.337 V | 11.95 | 5.36 |

Noise figures are in nV/sqrt(Hz), referred to vctrl, against a limit of 20 in the rows ring_control_noise_1mhz and ring_control_noise_10mhz. The first cut of this network fed the gate through 20 MOhm and 10 pF and gave 8.6 to 9.6 at 1 MHz, but its share took about 1 ms to settle after power-up.
