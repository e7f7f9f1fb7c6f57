# Operating point of the whole loop did not converge

With every block on transistors the loop deck stopped at its operating point: gmin stepping, source
stepping and the transient operating point all failed ("timestep too small, trouble with node
ref"). Runs at tt with one block at a time put back to its behavioural stand-in showed that the
transistor pfd and the transistor div16 each break it alone. Both hold latches and dynamic nodes
with no DC path.

Starting from uic with a 1 ns supply ramp avoided the operating point, but the constant-gm bias then
took about 20 ns to start, far longer than the run can afford before its first reference edge.

`.options rshunt=1e9`, a 1 GOhm path from every node to ground, lets the operating point converge at
tt; 1e10 and 1e11 did not. At ff the operating point still failed with 1e9, with gmin and source
stepping options, and with 1e7, and converged with 1e8. The loop bench uses 1e8 at every corner.
Its current is under 7 nA on any node. On vctrl that is a static phase offset of about 1.6 ps, and
on the 5 fF hold capacitors of the detector a droop of about 2 mV over a hold phase, alike on both
sides. The ring nodes get an initial state so that the ring starts the same way in every run.
