# PFD bench: transient stalls at switching edges

The first dead-zone runs drove ref and fbk from pwl sources with 25 ps edges, at a 1 to 2 ps maximum step, at tt. Some runs stopped with "timestep too small" exactly at a corner of the pwl waveform (2, 6 or 12 ns), and the step shrank to about 1e-24 s because every retry failed again. Removing any one group of devices from the pfd moved or hid the failure, and abstol, reltol, itl4, rshunt, gmin, klu and gear did not help.

The clocks are now smooth tanh edges from B-sources, with the same 25 ps (10 to 90%) edge, 200 Ohm and receiver inverter, so the decks have no breakpoints. At tt and ss every run then completed at a 3 ps maximum step. A 5 ps maximum step stalled at tt.

At ff (-40 C) most runs still stalled at 3 ps and many at 2.4 ps. The same deck stalled with the tt models at -40 C and with the ff models at 0 C, but completed with the ff models at 25 C, so low temperature is what brings the stalls out. Neither reltol=1e-4, rshunt=1e9 nor shortening every long-channel device to l=20n removed them. No node of the last accepted point is out of range, so the failing Newton iterate is taken to give NaN inside the BSIM-CMG devices, which have no voltage limiting. The cause was not found.

The benches rerun a stalled deck at a 2.4, 1.9 and then 1.5 ps maximum step. Every run at tt, ss and ff completed by 1.9 ps, but the reruns make the ff point take about 5.5 minutes against about 2.5 minutes at tt and ss.
