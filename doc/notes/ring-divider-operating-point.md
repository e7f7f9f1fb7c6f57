# Divider operating point in the ring bench

With the div16 on tap 2, the ring bench failed its operating point at ff ("timestep too small, trouble with node xdivider.in_b", every node NaN) after gmin and source stepping. The div16 alone with a static input fails the same way at tt and at ff. Its TSPC stages leave nodes that only off devices hold when the clock stands still, so the matrix has no well-defined dc solution. At tt the full ring bench converged by chance.

The ring bench now gives every node of the divider an initial condition from a state of its count, taken from a transient of the divider at tt (tap 2 high, clk1 high, q4 and fbk high, the other outputs low). The operating point then holds those nodes, and the transient releases them at the first step. The same deck converged at tt, ss and ff. The divider itself is unchanged, and the loop bench, whose ff operating point fails, may meet the same cause.
