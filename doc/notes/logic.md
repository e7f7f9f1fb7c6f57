# Control logic: failures met while building it

## Library name from vlnggen

`ngspice vlnggen` names the d_cosim library after the first argument that ends in .v. The logic is
in .sv files, so the first build wrote a hidden file named `.so` and no `major_ctrl.so`. The build
(`make cosim`, or `build_cosim` in major/logic.py) now renames it, and fails if it is missing.

## Outputs unknown in the first reset run

The first Icarus reset run reported all 19 output bits unknown. The testbench drove rst_n low from
time zero through an initial value, which gives `negedge rst_n` no event, so no flip-flop was reset
until the first falling reference edge. The logic is not at fault, since an asynchronous reset acts
on its level in silicon. The testbench now starts with rst_n high, asserts it after 100 ps and judges
every output from the first check after that. A copy of the logic without the reset of one register
then reports exactly its 8 read-data bits, which a test keeps.

## Divider jitter out of lock

The first run of the jittered-divider case of the logic bench applied the jitter from time zero.
The band search then chose band 4 instead of 3 and acquisition never completed. The jitter source
steps every 1 ns, and out of lock its steps landed on divider edges and split them, adding counts and
spurious pfd edges. The jitter is now enabled only once locked is high, through a flip-flop retimed
to the middle between the divider's edges in lock, where no edge lies. The case measures the spread
of the fbk8 edges in lock (300 ps peak to peak, 86 ps rms for a uniform 150 ps draw) and fails if it
is below 200 ps, so a jitter that stayed off would not pass unnoticed.

## Jitter draw not repeatable

Two runs of the jittered-divider case gave different edge spreads, because `set rndseed` in the
control block, or in .spiceinit, did not seed the trrandom source in ngspice 45. The deck now sets
`.options seed=11`, and two runs in a row gave the same draw (301.6 ps peak to peak, 85.4 ps rms).

## Model's loop stalls with trap

The model's lock deck at its first-cut tt constants stopped at 134.8 ns with "timestep too small"
on the ring node xmajor.n0, at a 2 ps and at a 10 ps maximum step. The Verilog-A ring drives
triangular ramps, and trap stalled on their corners while the first band step settled. The logic
bench's model deck uses gear, which ran through at 2 ps and 5 ps with the same sequence of states.

## No lock in the model's loop

In the model's loop the sequencer reaches the handover, but the phase walks past the dead zone
within about 100 ns and the lock case fails. It fails the same way with the sub-sampling pump off.
At the handover vctrl steps up by 3.07 mV, the mean charge-pump current through R (0.26 uA from
up pulses of 62 ps against dn pulses of 155 ps a cycle) that the dead zone removes. The pump loop
had settled for 300 ns, so a longer handover settle does not help. The cause lies in the model and
is listed in signoff/pending against the logic bench row.
