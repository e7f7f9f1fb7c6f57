# Bias bench at ff devices with slow passives

At ff devices, -40 C and resistors and capacitors at 1.2, two start-up transients of the bias bench stall on the solver, so bias_start and ring_start_share are not measured at this crossing. Both stalls are numerical. Every supply ramp (10 ns to 10 us) and the start with every bias net at 0 V reach the operating point (27.39 uA of ibias_ring, 5.98 uA of ibias_cp and ibias_ss, vmid 0.3685 V at both wire settings), and the points of this crossing at 125 C pass every case.

The start with every bias net preset to vdd stopped at its first time point ("trouble with node ring") at the bench's 150 ps maximum step. Run alone from the same deck, it ran through at a 10 ps maximum step (71 s) and with a 1 ps print step (18 s), and both reached the operating point within 0.5%. The bench now runs that case again at 10 ps when the first attempt stops with a time step too small, so the corners, where it runs through, cost no more.

The start-up share run (the bias with the ring, over the first preset and into the band search) then stopped at 14.0 ns with a time step of 6.25e-23 s on node cp. Its cause was not looked into.

Runs: `make crossings-ff-slow-passives` (`MAJOR_RING_WHOLE=1 signoff sim signoff/major.toml bias --corner ff --at rfac=1.2 --at cfac=1.2`) on commit 0556ba9 (first stall) and on 6933e27, which added the retry (second stall), schematic. The single runs of the preset to vdd used the first run's deck, header and cells.

## Fix

The retry at 10 ps is built for the preset to vdd. None is built for the start-up share run, so both rows stand in signoff/pending for this crossing.
