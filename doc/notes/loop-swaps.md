# Closing the loop on behavioural blocks, then swapping in transistors

The loop was first closed at tt on the behavioural stand-ins of model/behavioural/, which have the
ports of the blocks in ip/: a phase-integrator ring with tanh-shaped phases, an ideal-switch sampler
on the shaper, a gated transconductor, an XSPICE PFD with the dead-zone filter, an XSPICE divider
and charge pump, and the transistor-level filter values. The blocks were then swapped for their
transistor subcircuits in groups. Runs 1 to 6 were `benches/loop.py` at tt and wire 1, and run 7
was `signoff sim signoff/major.toml loop` at tt and ss.

| Run | Transistor blocks | Result |
|---|---|---|
| 1 | none | locked after the charge pump was held off until the first falling reference edge |
| 2 | bias, loop_filter | locked, start error 55.6 ps |
| 3 | ring, tap, phase_buffer, pulser, sspd, sscp, bias, loop_filter | lost lock, fixed as in the note on PFD start pairing; then locked, start error 34.7 ps, wander 0.16 ps |
| 4 | every block | operating point failed, fixed as in the note on the operating point |
| 5 | every block | time step collapsed after a reference edge, fixed as in the note on the time step |
| 6 | every block | wander 1.06 ps from the settling tail, fixed as in the note on the settling tail |
| 7 | every block | locked at tt and ss, wire 1 and 2 (wander 0.14 to 0.22 ps at ss and tt wire 2) |

The swaps were made in these groups rather than one block at a time, because the first cuts of
those blocks were ready at the same time.
