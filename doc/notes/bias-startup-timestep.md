# Bias start-up transient stalls

A 10 ns supply ramp of the bias block at tt, run with a 10 ps output step and the default maximum step, stopped at about 4 ns with "timestep too small" on nbias. The gate nets then carried only their 0.15 fF wire loads. Adding 0.5 pF of decoupling on nbias, pbias, pring and pout and 0.2 pF on pcas let that run complete.

The stall came back at ff in a run from all nodes at 0 V with the supply already up and a 1 ns maximum step. The same run at a 1 ps or 100 ps maximum step completes and the core starts normally, so the stall is numerical.

The start-up bench therefore sets the maximum step to a twenty-thousandth of each run, with a floor of 50 ps (150 ps for the 3 us runs from .ic and 650 ps for the 10 us ramp). All of its cases complete at tt, ss and ff and at four crossings, in about 40 s a corner. Other benches that start the bias from 0 V with the supply already up should keep the maximum step at 150 ps or less.
