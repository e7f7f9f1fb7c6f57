# Time step collapsed after a reference edge

Loop runs at tt on all-transistor blocks stopped about 100 ps after a reference edge with
"timestep too small, trouble with node ref" (timestep 6e-24 s). The first had a pulse source on
ref and stopped at its fourth edge. Later runs had a smooth tanh source, so breakpoints were not
the cause. The stop falls where the PFD resets after both of its inputs have risen. A dump of every
node up to the last accepted point showed no node out of range, so the failing Newton iterate is
taken to give NaN inside the BSIM-CMG devices, which have no voltage limiting.

The failing deck was rerun three ways. A 3 ps maximum step and reltol=1e-4 each ran through, and
gmin=1e-15 did not. With reltol=1e-4, two of three later closed-loop runs at tt still collapsed
at a 5 ps step, and the one rerun at 3 ps ran through. The two runs at ss did not collapse.

The loop bench now runs at reltol=1e-4 and a 5 ps maximum step (50 steps a ring cycle), and
repeats a run at 3 ps and then 2 ps if the step collapses. A collapsed run costs the time it took
to reach the collapse, up to about 20 minutes at tt. The reference stays a smooth source (tanh of
a sine, 25 ps from 10% to 90%) through 200 Ohm. The cause inside the device model was not found.
