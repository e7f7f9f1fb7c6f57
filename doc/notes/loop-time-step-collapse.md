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

## Start at 3 ps

With the loop started without an operating point, the 5 ps runs at tt and ff collapsed in the
same way in the first nanoseconds or after a reference edge, and the free-running ring read
4.00686 GHz at a 5 ps step against 4.01279 GHz at 1 ps from the same preset (tt, band 4, vctrl
0.3386 V). A difference of 0.15% is more than the sub-sampling pump can take up through the
filter resistor, and a Kvco taken from two runs at different steps was wrong by about 8%. Every
run of the loop bench therefore starts at 3 ps, falls back to 2 ps, and later runs of the same
point start at the step that ran through.
