# Ring fixed share at start-up with the real ring

The bias bench takes ring_share_start_pct on ring_starve alone, with its footer held at 0.4 of the supply and vctrl following vmid through controlled sources (note on the ring's fixed share at start-up). In the macro the footer is the ring's own node, and vctrl and C1 are held at vmid by the loop filter's preset switches. The bench benches/start_share.py runs the last 60 ns before the band search again with the ring oscillating in band 0 and the loop filter in preset, at ss and at ff, both at 125 C and wire 1 (design review, cases 34 and 38). The share at the search start moves by 0.0001 points at ss and 0.0082 points at ff, under the 0.05 points allowed, so the bias bench in CI is kept as it is.

The run is not part of CI. It is started with `make start-share-ring` (`make -j2` runs both corners at once, one ngspice process each).

## Runs

Each corner is made of five ngspice runs:

1. The bias bench's share deck (start_share of benches/bias.py) runs as in CI and gives its signed figure. It also keeps the voltages of the bias block, the diode, the filter gate, the band inverters and vctrl, and its state 60 ns before the search (466 ns) is interpolated between its points.
2. A start run of 3 ns lets the ring leave its running start levels, with the bias block, the diode and the filter gate at that state. It gives the ring nodes, the footer, the band capacitor nodes and every load a running state.
3. The preset run covers the 60 ns up to the search with the preset high. The bias block, the diode, the filter gate, vctrl and C1 start from the share deck's state at 466 ns, and every other node from the end of the start run. The nodes are set by .ic without uic, so the operating point of the transient holds each of them.
4. The end run starts from the same ring state, with the bias block and ring_starve at the share deck's .op (preset low). The ring's preset is low and the filter's switches stay closed, so vctrl sits at vmid as in that .op.
5. The share deck's .op is run again with the footer at the mean footer of the end run. It gives the filter gate where the gate leakage of the share devices settles it with the ring's footer.

The ring runs carry the loads of the ring bench: the phase buffers with their lane loads, and the taps with the sspd (sampling switches open), the div16 and the dummy shaper loads. The band lines are low. No shunt or other solver aid is used.

## Figure

The share is the summed drain current of Nfix and Nfix0 to Nfix2. In the ring runs it ripples with the footer, so it is averaged over each of the last 16 ring periods before the search (rising edges of n0), and a line through the period means is read at the search. The real-ring figure is the preset run's share over the end share, less one. The end share is the end run's share, moved by the summed gm of the share devices times the gate shift found in run 5.

The figure is taken against an end run with the same ring rather than against the share deck's .op, because the ring's mean footer sits well above 0.4 of the supply. Through the output conductance of the share devices it raises the end run's share by 1.7% at ss and 2.4% at ff over the share deck's .op, at the start and at the end alike, and the ratio cancels it.

## Results

Schematic, wire 1, commit f0a5662 (`make -j2 start-share-ring`). Figures are signed and in percent of the end value. CPU is for one core on this host, and scaled by the host speed of 2.34.

| Corner | Bias bench | Real ring | Moved (points) | Ring in band 0 | Mean footer (share deck) | CPU (scaled) |
|---|---|---|---|---|---|---|
| ss, 125 C | +0.1907 | +0.1908 | +0.0001 | 4.545 GHz | 0.3023 V (0.2660 V) | 210 s (90 s) |
| ff, 125 C | +0.1574 | +0.1492 | -0.0082 | 8.260 GHz | 0.3601 V (0.2940 V) | 231 s (99 s) |

The maximum time step was 2.5 ps in the ring runs and 50 ps in the share deck, whose own step this run keeps. The ring step is the ring bench's, which puts four points on a ring edge that rises in under 10 ps. The same runs with a 1.25 ps step (MAJOR_SHARE_STEP=1.25e-12, commit 9e78ca9, same bench code) gave +0.1908 at ss and +0.1490 at ff, moves of +0.0001 and -0.0084 points, with the ring 0.04% and 0.16% faster. They took 336 and 395 s of CPU.

The filter gate at the search is the same in the preset run and in the share deck to 0.1 uV (417.8398 against 417.8399 mV at ss, 409.0390 against 409.0389 mV at ff), so the oscillating ring does not slow the gate's settling through the bypass. The end run's gate sat 2.5 uV at ss and 2.3 uV at ff below the gate of run 5, which moves the end share by 0.003%.

At ff the share is 0.15% higher in the preset run than in the end run, so the ring runs faster and its footer sits 0.16 mV lower, which takes about 0.006% off the share through the output conductance of the share devices. With the gate shift of 0.003% this makes the move of 0.008 points. At ss the preset run's vctrl is 0.95 mV below the end run's, because vmid is still settling at the search (0.3327 V in the preset run against 0.3337 V at the .op). The footer then sits 0.05 mV higher in the preset run, worth +0.002%, and the gate shift takes the same amount off.

In these runs the share deck loaded vmid with 27.2 pF, the C1 and C2 of the first-cut filter, while the filter held 14.2 pF. Its vmid therefore reached 0.3320 V at the search at ss, against 0.3327 V with the real filter. The share deck's figure does not depend on vmid. The bias bench now takes the load from C1 and C2 of ip/loop_filter.sp, and at ss its figure moved from 0.191 to 0.189% (`signoff sim signoff/major.toml bias --corner ss`, commit ceed2c2).

## Not run

Wire 2, tt and ff at -40 C were not run, and neither was the whole 536 ns preset with the ring or the fault ring_bypass_to_ground with the ring. The band capacitor nodes start from the 3 ns start run and are not settled. They start alike in the preset and end runs, so their slow settling moves both runs together.
