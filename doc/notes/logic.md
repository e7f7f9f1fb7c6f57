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
8 cycles, but the residual decays with R C1. With C1 of 14 pF (R C1 of 0.17 us) a settle of 64
cycles locked in the model at tt, and the reset value became 128 cycles, 3 R C1 at tt. With C1 now
20 pF (R C1 of 0.24 us) it is 180 cycles (note on the loop filter at the passives crossing). The
register must follow any later change of C1.

## Stale count at the start of a band search

A restart and the third failed attempt enter the preset while the count windows run free from
the last search. The first step restarts the window four cycles after the preset. When a
free-running window ended on the edge on which the step asked for that restart, its done flag was
still high in the next cycle, and the step took that window's count. The window had counted band 0
of the preset and the band before it, so the top bit was kept whatever the ring did. In the logic
bench, a restart written 11 cycles into the check window of the search before (1 of the 32 phases)
made the next search choose band 4 instead of 3, and so did a loss of lock that ended the third
attempt at the same phase. The window now drops its done flag in the cycle in which it restarts,
and the restart and loss-of-lock cases chose band 3 at those phases.

## Attempt timer after a return from the handover

attempt_timer counts only in acquisition and lock qualification, and its end test is at 511. When
acquisition completed in its last cycle, the timer went on to 512 on that edge, and a wide flag in
the handover then returned to acquisition with the timer at 512. The attempt ran until the 10-bit
timer wrapped round to 511, 1024 cycles later, so it took 1536 cycles of acquisition in all. In
the logic bench, the attempt after such a return had not ended 536 cycles after it.

Clearing the timer on every entry to acquisition mends the wrap, but a return from the handover
did not count as a failed attempt, so a loop that completed acquisition and then slipped in every
handover would have retried without end. A wide flag or a wrong count in the handover settle now
ends the attempt like one in sub-sampling mode: it counts as a failed attempt and returns to
acquisition with the timer cleared. The attempt after the return then ended in a retry after
exactly 512 cycles.
