# Ring fixed share at start-up

The ring's fixed share (Nfix and Nfix0 to Nfix2 in ring_starve, then 256 fins with every segment in) mirrors the reference diode Nbias through a low-pass filter on its gate. With 20 MOhm and 10 pF the filter settled with a time constant of 200 us at tt and 288 us at ss. The sequencer released its preset after 16 reference cycles (64 ns), so after power-up the band search ran on a ring whose fixed share was still near zero, and it chose a band for a ring far slower than the one it settles to. No bench saw this, because every run started from the operating point.

## Fix

An NMOS switch (Nbypass, slvt, 16 fins) now shorts the filter resistor while the sequencer's preset is high, so the gate capacitor charges from the diode node with a time constant of about Cfilter over the diode's gm. Once the preset falls at acquisition start, the resistor is back in place and sets the corner for the noise of the bias.

| Device | Before | Now | Reason |
|---|---|---|---|
| Rfilter | 20 MOhm | 5 MOhm | gate leakage of the share devices and the switch drops 0.25% of the share at ss and 125 C, against 0.86% |
| Cfilter | 10 pF | 6 pF | the largest value that settles in a preset that lock time can afford, and the resistor's noise at 1 MHz stays under the noise limit |
| Nbypass | none | nmos_slvt, 16 fins | its on resistance adds little to 1/gm of Nbias, and 32 fins add another 0.08% of leakage drop |
| PRESET_SETTLE | 16 cycles | 128 cycles | the share reaches 1% in 103 cycles at ss, 65 at tt and 36 at ff |

The corner of the filter moves from 0.8 kHz to 5.3 kHz at tt. Noise of the resistor at the gate falls as 1/(C sqrt(R)) above the corner, so the smaller resistor and capacitor raise it. The 20 MOhm resistor would keep the leakage drop under 1%, but only just, and the 5 MOhm resistor follows the plan's requirement of a drop well under 1% at 125 C. The retry settle stays at 16 cycles, because the share has settled by then and only vctrl is preset again.

## Start-up figure

The bias bench runs the bias block and ring_starve from a 10 ns supply ramp, the fastest ramp of its start-up runs, because the bias block then starts inside the preset and the filter capacitor has had no time to charge through the resistor. Reset is released one reference period after the ramp, where the preset rises, and the band search starts PRESET_SETTLE periods of 4 ns later. The bench reads PRESET_SETTLE from rtl/ctrl_sequencer.sv. The band lines are low (band 0, as in the preset state), vctrl follows vmid and the footer is held at 0.4 of the supply. The figure ring_share_start_pct is the magnitude of the error of the summed drain current of the four share devices at the search start, in percent of the same sum in a .op of the same deck with preset low, where the resistor and its leakage drop are in place. The bench prints the signed value in a comment line and the maximum step (ring_share_step_ps, 50 ps). A 10 ps step gave the same figure to 0.001% at ss.

A release on the last point of the supply ramp stopped the transient at ff with "timestep too small" on node vdd, so the release follows the ramp by one period.

## Results

The runs below were made with start_share of benches/bias.py by hand at wire 1 unless stated, with the cells of this change. Figures are signed and in percent of the end value. `signoff sim signoff/major.toml bias --corner tt` gave ring_share_start_pct = 0.168 at both wire settings, with bias_start met.

| Corner | Figure at the search start (128 cycles) | 1% reached after |
|---|---|---|
| tt, 25 C | +0.168 | 65 cycles |
| ss, 125 C | +0.067 | 103 cycles |
| ss, 125 C, wire 2 | +0.069 | 103 cycles |
| ff, -40 C | +0.146 | 36 cycles |
| ff, 125 C | +0.197 | 38 cycles |

With 100 cycles at ss the figure is -1.36%. With the bypass opened 16 cycles after the release at tt, which is the old preset, the figure is -99.97%, and tests/test_bias_start.py runs that case.

Settling to 1% at ss, 125 C grew by about 60 ns a pF of Cfilter with the 16-fin switch (298 ns at 5 pF, 359 ns at 6 pF, 419 ns at 7 pF, 479 ns at 8 pF with a 1 us ramp and release at its end). A faster ramp moved it later by up to 60 ns.

Noise of the control path referred to vctrl (benches/ring_noise.sp run by hand with preset low at the lock points of the last ring bench run, footer at 0.283 V at tt and 0.28 V elsewhere), in nV/sqrt(Hz) at 1 MHz against a limit of 20:

| Filter | tt, band 4 | ss, band 1 | ff, band 7 |
|---|---|---|---|
| 20 MOhm, 10 pF | 8.68 | 9.24 | |
| 5 MOhm, 10 pF | 10.01 | | |
| 5 MOhm, 7 pF | | | 14.42 |
| 5 MOhm, 6 pF (chosen) | 12.58 | 11.47 | 16.15 |
| 5 MOhm, 5 pF | 14.07 | 12.39 | 18.66 |

ff is the worst corner, because cfac and rfac of 0.8 both raise the resistor's noise. At 10 MHz every filter gave 6.7 to 7.6. The ring bench itself was not rerun with the new filter.

The longer preset adds 112 cycles (0.448 us) to every lock from sequencer start. In the logic bench (`signoff sim signoff/major.toml logic`, failures = 0) the lock case locked 2.736 us after reset release, against 2.284 us with the 16-cycle preset. The reset test (`signoff sim signoff/major.toml reset`) gave unknown_outputs = 0.

## With the resized ring

The ring's resize (notes on the fine range and on temperature drift) cut the share to 209 fins and raised the reference to 26 uA into a 6-fin diode at tt (20 uA at ss, 33 uA at ff), with the same gate voltage. The bias bench (`signoff sim signoff/major.toml bias`, schematic, tree committed as 61f479f) then gave ring_share_start_pct = 0.188 at ss (wire 1 and 2), 0.139 at ff and 0.157 at ff and 125 C. The figures above were made before the resize and were not repeated by hand.
