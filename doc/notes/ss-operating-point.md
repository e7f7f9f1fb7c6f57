# Operating point of the sub-sampling benches at ff and -40 C

The block bench (`python3 benches/ssblocks.py` with MAJOR_CORNER=ff) stopped at the first analysis with "Transient op failed, timestep too small". The inverter alone converged at the same corner, and the failure came and went with unrelated changes (extra Newton iterations or an `rshunt` option fixed one deck and broke another).

The cause is the pump's off state. With pulse low, and more so with ss_en low, the switched source nodes of sscp and the inner nodes of its enable gates are held only by devices that are off. Raising gmin did not help, so the OSDI devices appear to get none, and at -40 C their leakage is so small that these nodes are nearly floating for the Newton solver at full supply.

Parking the switched sources at the mirror gate voltage made the operating point converge but raised the off-state leakage at ss and 125 C from 1.1 nA to 12 nA, so it was removed. A supply ramp from 0 to vdd over the first nanosecond was not enough on its own, because the operating point at time zero still failed when a DC source held vctrl at 0.5 V. The bench now starts every run with `uic` and the supply ramp, so no operating point is computed, and it measures only after the first two reference cycles. With that, every deck ran at tt, ss and ff with wire 1 and 2.

Note that `uic` leaves the floating pump nodes to settle during the run, so the current between pulses and with ss_en low is read over the last cycles and includes their relaxation.
