# Ring start from the latched state

The eight inverters of the ring form an even loop, so it has a static state in which both nodes of each stage are equal and the levels alternate from stage to stage (n0 = n4 high, n1 = n5 low, and so on). The latches must make that state unstable.

A transient run started exactly in that state at tt, band 7 and vctrl 0.2 V settled with every node near mid-rail (n0 at 0.27 V) and never oscillated. The state is symmetric under the swap of each stage's two nodes, and a noiseless transient keeps that symmetry, so the run stayed on the metastable point that any real mismatch or noise would leave at once.

The latched start now sets n4 10 mV below vdd and the rest of the state exactly. With latches at half the stage width the ring then oscillates (2.67 GHz at tt, band 7, vctrl 0.2 V). The same start with latches at a fifth of the stage width stayed stuck with n0 at 0.36 V, so the test still tells a weak latch from a strong one.
