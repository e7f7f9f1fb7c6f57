# Time step collapsed after a reference edge

Two loop runs at tt on all-transistor blocks stopped about 100 ps after a reference edge with
"timestep too small, trouble with node ref" (timestep 6e-24 s). The first had a pulse source on
ref and stopped at its fourth edge. The second had a smooth tanh source, so breakpoints were not
the cause. Both runs had passed the same point at other vctrl values, so the fault depends on the
exact waveform.

The failing deck was rerun three ways. A 3 ps maximum step and reltol=1e-4 each ran through, and
gmin=1e-15 did not. The loop bench now runs at reltol=1e-4, which added under 3% of time points,
and repeats a run once at a 3 ps maximum step if the step still collapses. The reference stays a
smooth source (tanh of a sine, 25 ps from 10% to 90%) through 200 Ohm.
