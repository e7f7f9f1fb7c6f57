# Bias output compliance

The first cut fed each ibias pin straight from a single l=40n PMOS mirror device. A DC sweep of the pin voltage from 0.2 to 0.5 V at tt moved ibias_cp from 10.75 to 9.57 uA, a spread of 11%, against the 5% that the consuming blocks were promised. The slope comes from drain-induced barrier lowering rather than from the channel length. A single pmos_lvt at l=40n, 80n and 120n gave almost the same 2 to 3% per 100 mV.

A plain cascode on each output, with its gate from a 1-fin pmos_lvt diode at 5 uA, brought the tt spread under 3%. At ss (0.665 V, 125 C) the same sweep lost 6% at 0.45 V and 15% at 0.5 V, because each of the two devices needs 3 to 4 kT/q (0.1 to 0.14 V at 125 C) to stay saturated. The mirror devices also sat at a lower drain voltage than the core diode, so their ratio moved with the corner.

The outputs now copy a wide-swing reference (a diode with its own cascode at the same densities), so the mirror devices can sit at 80 mV at tt without losing their ratio, and the cascode gate comes from 2.5 uA in a 1-fin diode. At tt the current stays within 2.5% of its 0.35 V value over 0.2 to 0.5 V. At ss it falls by 4% at 0.45 V and 10% at 0.5 V.

A 2-fin nmos_rvt diode carrying the 20 uA of ibias_ring sits at 0.51 V at tt and 0.55 V at ss, past that knee, so the ring's own ibias diode needs 4 fins or more. The bias testbench loads ibias_ring with 4 fins for that reason.
