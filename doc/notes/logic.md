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
on the ring node xmajor.n0, at a 2 ps and at a 10 ps maximum step, just after the first band step.
The Verilog-A ring drives triangular ramps with sharp corners, but the cause was not isolated. The
logic bench's model deck uses gear, which ran through at 2 ps and 5 ps with the same sequence of
states.

## Handover settle too short for the filter's tail

With the first-cut filter (C1 of 53.2 pF) and a handover settle of 128 cycles the model's loop at tt
slipped at the handover, with the sub-sampling pump on or off, and never locked. At the end of
acquisition the pump still held a static phase error of about 90 ps (dn pulses of 155 ps against up
pulses of 62 ps), a mean current of 0.27 uA that discharged C1 with the time constant R C1
(0.64 us). When the dead zone removed the pulses, vctrl stepped up by 3.07 mV and the ring ran about
10 MHz fast. The settle had been reasoned against the loop bandwidth, whose time constant is about
8 cycles, but the residual decays with R C1. With the loop's present filter (C1 of 14 pF, R C1 of
0.17 us) a settle of 64 cycles locks in the model at tt, and the reset value of 128 cycles is now
given as 3 R C1 at tt. The register must follow any later change of C1.
