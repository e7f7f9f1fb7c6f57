# PFD bench: operating point of the latches

The first pfd deck started its transient from a DC operating point. At tt the operating point failed with NaN on every node after gmin and source stepping, and rshunt made it converge only for some values (1e9 and 1e12 Ohm, not 1e11 Ohm). The flip-flops, the wide latch and the long delay chain leave the Newton start far from any solution.

The benches now start with `uic` from all nodes at 0 V and let two reference cycles pass before the first measured cycle, and the wide flag is cleared once before it is checked. A deck that includes the pfd and needs an operating point should expect the same failure.
