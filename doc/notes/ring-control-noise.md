# Ring control-path noise

The first cut drew the whole ring current through a PMOS header that mirrored a 29 uA branch 1:36, and that branch took its fixed share straight from the bias. A `.noise` run at tt, band 4, vctrl 0.35 V gave 156, 106 and 62 nV/sqrt(Hz) referred to vctrl at 1, 10 and 100 MHz. The bias gave about 70% of it, because every device noise in the bias and in the reference branch reached the ring multiplied by the mirror ratio with no filter on the way.

The ring is now starved from its footer, and the starving network (ring_starve in the ring's file) has two shares in parallel:

- The fixed share is a 1:43 NMOS copy (172 fins, rvt, l = 40 nm) of the bias's 20 uA, whose gate is fed through 20 MOhm and 10 pF. The corner of about 0.8 kHz (0.55 kHz at ss, 1.25 kHz at ff) removes the noise of the bias and of the diode at 1 and 10 MHz, and the large capacitor keeps the resistor's own noise at the gate under 0.5 nV/sqrt(Hz) at 1 MHz.
- The fine share is slvt NMOS (l = 40 nm) whose gates are vctrl itself, each degenerated so that gm R is near 0.7. No mirror sits between vctrl and the ring, so its noise referred to vctrl is near that of a 0.5 kOhm resistor, about 3 nV/sqrt(Hz).

The band codes switch segments of both shares through series switches in the footer, as described in the note on the ring's gain across corners. What remains at 1 MHz is mostly the thermal and flicker noise of the fixed-share devices.

The ring bench runs `benches/ring_noise.sp` at the 4 GHz lock point of its corner. The footer node is held by a source at its mean in the oscillating run at that point, a CCVS turns the source current into a voltage, and vctrl is the input, so inoise_spectrum is referred to vctrl. The run uses the default sparse solver.

| Run (schematic, `signoff sim signoff/major.toml ring`, commit a9ff74d) | Lock point | 1 MHz | 10 MHz |
|---|---|---|---|
| tt, wire 1 | band 4, 0.351 V | 8.68 | 6.84 |
| tt, wire 2 | band 4, 0.357 V | 8.62 | 6.79 |
| ss, wire 1 | band 1, 0.291 V | 9.59 | 7.96 |
| ss, wire 2 | band 1, 0.300 V | 9.44 | 7.84 |
| ff, wire 1 | band 7, 0.317 V | 8.79 | 6.47 |
| ff, wire 2 | band 7, 0.319 V | 8.74 | 6.43 |

Noise figures are in nV/sqrt(Hz), referred to vctrl, against a limit of 20 in the rows ring_control_noise_1mhz and ring_control_noise_10mhz. The 20 MOhm gate resistor makes the fixed share settle in about 1 ms after a step of the bias current. Every bench starts from the operating point, so no run sees that tail.
