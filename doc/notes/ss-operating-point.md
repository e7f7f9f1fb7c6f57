# Operating point of the sub-sampling benches at ff and -40 C

The block bench (`python3 benches/ssblocks.py` with MAJOR_CORNER=ff) stopped at the first analysis with "Transient op failed, timestep too small". The inverter alone converged at the same corner, and the failure came and went with unrelated changes (extra Newton iterations or an `rshunt` option fixed one deck and broke another).

The cause is the pump's off state. With pulse low, and more so with ss_en low, the switched source nodes of sscp and the inner nodes of its enable gates are held only by devices that are off. The OSDI devices add no gmin, and at -40 C their leakage is so small that these nodes are nearly floating for the Newton solver at full supply.

Parking the switched sources at the mirror gate voltage made the operating point converge but raised the off-state leakage at ss and 125 C from 1.1 nA to 12 nA, so it was removed. The bench now ramps the supply from 0 to vdd over the first nanosecond, which starts every deck from an operating point that converges trivially, and it measures only after that ramp. Any deck that contains sscp, or other gates with stacked devices, should start the same way at ff.
