# Logic bench in the model's loop

Three bench failures were met while the band-3, ring-offset, step and jitter cases moved from the
bench's own behavioural loop into the model's loop. All runs were `python3 benches/logic.py CASE`
on the model at tt. No transistor circuit was involved.

## Ring offset from a fixed time

The ring's shift of 0.75% was first ramped in at a fixed time, five cycles after the handover of
the lock case, with the sub-sampling pump's gain at zero. The first attempt ended on the wide flag
52 ns after the handover, as intended. The retry then acquired with the charge pump, which took up
the offset in vc1, so the ring was on frequency at the second handover and lock rose at 3.2 us.
The case failed (locked rose, no cal_fail), although the logic behaved correctly for a ring that
was no longer off.

The bench's own loop had gated the offset by ss_en, and the Verilog-A ring has no input for the
mode. The deck now pauses the run on every change of ss_en (`stop when`, then `resume`, bounded to
40 pauses) and moves the shift's ramp-in (shift_time) and ramp-out (shift_end) to that time by
altermod. The case then passed with six handovers, each ended by the wide flag 52 ns after it, and
cal_fail at 6.952 us.

## Pauses with interpolated output

With `.options interp` the pauses on ss_en fell at the wrong edges: in a small deck with a gate
pulse, the pause on its falling edge was missed and the next came on the following rising edge.
Without interp the pauses fell on every edge. The deck now saves only the written signals and
linearises them to 100 ps after the run.

## Count-edge fault not caught by the jitter case

The planted fault (tests/faults/logic_count_edge.patch) counts the falling fbk8 edge, which in lock
lies 46 ps after the falling reference edge, where the logic samples its count. The tap reached the
logic through an RC of 200 ps and a comparator whose threshold was drawn over 0.2 to 0.8 of vdd,
which delays an edge by 45 to 322 ps and never advances it. Every drawn edge therefore came after
the sampling edge, and the fault was not caught in the model's loop.

The reference now reaches the logic through an equal RC and a comparator at mid-supply, 138 ps
later, so that the drawn tap edges fall 47 ps before to 230 ps after the logic's sampling edge.
In a copy with the patch, the jitter case failed (lol 116 ns after lock, lock held 493 of 512
cycles), and without the patch it passed (lock held 573 cycles). major_ctrl was not changed.
