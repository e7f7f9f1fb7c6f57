# Control logic

major_ctrl runs on the reference clock and sets the band, the pumps and the preset of the analog
macro. Every flip-flop of the reference domain is clocked on the falling reference edge, so its
outputs to the macro, its count windows and its reads of the wide flag change half a period away
from the sampling instant, the pump pulse and the rising edges of the divider.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | reference clock |
| rst_n | in | asynchronous reset, released on a falling reference edge through two flip-flops |
| fbk8 | in | divide-by-8 tap of the divider, counted on its rising edge |
| wide | in | sticky flag of the pfd, a difference pulse wider than the dead zone |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write port, sampled on the falling reference edge |
| reg_rdata[7:0] | out | read data of the register at reg_addr, combinational |
| band[2:0] | out | capacitor band of the ring, higher codes are slower |
| fll_en | out | enables the charge pump |
| dz_en | out | switches the dead zone into the pfd |
| ss_en | out | enables the sub-sampling pump |
| preset | out | holds vctrl at vmid |
| wide_clr | out | toggles every cycle, and each edge clears the wide flag |
| locked, lol, cal_fail | out | status |

## Sequencer

After reset the sequencer holds the preset for 128 cycles and then searches the band by successive
approximation, from the top bit down. The preset holds vctrl at vmid and bypasses the filter of the
ring's fixed share, and its length is set by that share, which must be within 1% of its final value
when the search starts (about 103 cycles at ss, see the bias bench). Each step sets the next bit, waits 4 cycles, restarts the
count window and counts divide-by-8 cycles over its 32 cycles, against a target of 64. The bit is
kept while the count exceeds 60. A last window at the chosen band checks the result. The search
ends in cal_fail if band 0 still counts below 57 or band 7 counts above 72, and the band then stays
at that extreme band.

A restart or the third failed attempt enters the preset while the count windows run free. A window
that ends on the edge on which a step asks for its restart has counted the bands before that step,
so the window drops its done flag in the cycle in which it restarts, and every step takes the count
of its own window.

Acquisition opens the preset and enables the charge pump with no dead zone. It is complete after two
consecutive windows that count exactly 64 with no wide flag for 64 cycles. The loop then settles
for a further handover length (register 0x2, in units of 4 cycles, 180 cycles at its reset value)
with exact counts and no wide flag, and dz_en and ss_en are set together on one falling edge.

The logic cannot see the charge pump's residual mean current, Icp times the phase error over Tref,
that the sub-sampling pump must absorb at the handover. The settle is therefore a rule of time.
When acquisition completes, the frequency is right but the filter's integral path still carries
part of the initial error, and the pump holds a static phase error that discharges C1 with the
time constant R C1, not with the 4.8 MHz loop bandwidth. With C1 at 20 pF that is 0.24 us at tt
and 0.35 us at ss, and the reset value of 180 cycles is 3 R C1 at tt and 2.1 at ss. With the
first-cut C1 of 53.2 pF a settle of 128 cycles left 0.27 uA, and the loop slipped at the handover,
so the register must follow C1.

Lock rises after 128 cycles in sub-sampling mode with no wide flag and two exact counts. Count
windows run back to back from the end of the band search. A wide flag or a count other than 64
after lock sets lol, which stays set until it is cleared through the status register, and returns
the sequencer to acquisition.

| Code | State | band | preset | fll_en | dz_en, ss_en |
|---|---|---|---|---|---|
| 0 | preset settle, 128 cycles | 0 | 1 | 0 | 0 |
| 1, 2 | search step, wait and count | search | 1 | 0 | 0 |
| 3, 4 | check window | chosen | 1 | 0 | 0 |
| 5 | acquisition | chosen | 0 | 1 | 0 |
| 6 | handover settle | chosen | 0 | 1 | 0 |
| 7 | lock qualification | chosen | 0 | 1 | 1 |
| 8 | locked | chosen | 0 | 1 | 1 |
| 9 | retry settle, 16 cycles | chosen | 1 | 0 | 0 |
| 10 | cal_fail | 0 or 7 after a failed check, 0 after a second failed search | 1 | 0 | 0 |

## Retries

An attempt fails when it has spent 512 cycles in acquisition without completing, when a wide flag
or a wrong count arrives in the handover settle, when lock qualification has not completed within
512 cycles, or when a wide flag or a wrong count arrives in sub-sampling mode, before or after lock.
A failed acquisition presets vctrl again for 16 cycles, and the other failures return straight to
acquisition. The attempt timer is cleared on every entry to acquisition, so every attempt has its
own 512 cycles. A return from the handover counts as a failed attempt, because a loop that
completes acquisition and slips in every handover would otherwise retry without end.

The third failed attempt starts a new band search from band 0, and the third failed attempt of the
second search ends in cal_fail with band 0, so every sequence ends in lock or cal_fail. A lock
held for 1024 cycles clears both failure counts. In cal_fail the preset is held and both pumps are
off until reset or a restart.

## Band override

The sequencer reads the override (bit 0 of control and the override band) only in the last cycle
of a preset. With the override set, acquisition then starts at the override band without a search.
An override written at any other time, in lock for example, acts at the next preset, which only a
restart or the third failed attempt begins. Until then bit 3 of the status register shows it
pending. The bit is set while bit 0 of control differs from the value taken at the last preset,
or while the override is set and the override band differs from the band taken then.

## Counting

The divider toggles fbk on the falling edge of fbk8, so the rising edge of fbk8 falls a quarter
reference period from both reference edges in lock. An 8-bit counter runs on that edge, in its own
clock domain, and its Gray code crosses into the reference domain through two flip-flops. A window
count is the difference of two samples taken 32 falling reference edges apart, and the
synchroniser's latency drops out of it. In lock each sample is taken 1 ns from the nearest counted
edge, so divider jitter well below that cannot change a count. Counting on the falling edge of fbk8
would put the counted edge on the sampling edge, and jitter would give counts of 63 or 65.

The wide flag is sampled on the falling reference edge through two flip-flops, and wide_clr toggles
on the same edge, so the clear follows the read. A flag set within the clock-to-output delay of
that edge is lost. In lock the difference pulses lie at the rising edge, so this happens only during
acquisition, where the flag recurs.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | control | read, write | 0: band override, 1: hold in acquisition (the sequencer waits in the handover settle, state 6, with the charge pump on), 7: restart the sequencer (write only, reads 0) | 0x00 |
| 0x1 | override band | read, write | 2:0: band used instead of the search when bit 0 of control is set | 0x00 |
| 0x2 | handover length | read, write | 7:0: handover settle in units of 4 reference cycles | 0x2d |
| 0x3 | status | read, write 1 to clear lol | 0: locked, 1: lol, 2: cal_fail, 3: override pending, 7:4: state code | 0x00 |
| 0x4 | search | read | 2:0: band, 5:4: failed attempts of this search, 6: a search has failed | 0x00 |
| 0x5 | count | read | 7:0: last window count | 0x00 |

Other addresses read 0. A write takes effect on the falling reference edge on which reg_we is
sampled high. The logic leaves reset on the second falling reference edge after rst_n rises, and
writes sampled on these two edges are lost, so the first write that takes effect is the one on the
third falling edge.

## Co-simulation

The behavioural loop runs the logic inside ngspice through the d_cosim code model and a shared
library that Verilator builds from rtl/major_ctrl_cosim.sv (`make cosim`, which runs
`ngspice vlnggen` and writes build/cosim/major_ctrl.so). Verilator's port list does not keep the
order of the source, so the wrapper has exactly one input vector and one output vector, and the
first node of each list in the d_cosim instance is the vector's most significant bit.

| Input node | Signal | Output node | Signal |
|---|---|---|---|
| 0 | clk_ref | 0 to 2 | band[2], band[1], band[0] |
| 1 | rst_n | 3 | fll_en |
| 2 | fbk8 | 4 | dz_en |
| 3 | wide | 5 | ss_en |
| 4 to 7 | reg_addr[3] to reg_addr[0] | 6 | preset |
| 8 to 15 | reg_wdata[7] to reg_wdata[0] | 7 | wide_clr |
| 16 | reg_we | 8 | locked |
| | | 9 | lol |
| | | 10 | cal_fail |
| | | 11 to 18 | reg_rdata[7] to reg_rdata[0] |

An instance looks as follows, with adc_bridge and dac_bridge models at the macro's levels:

    alogic [clk rst fbk8d wided a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 we]
    + [b2 b1 b0 fll dz ss pre clr lck lol fail r7 r6 r5 r4 r3 r2 r1 r0] control
    .model control d_cosim simulation="build/cosim/major_ctrl.so" delay=10p

Verilator is two-state, and d_cosim drops unknown inputs, so every input must be driven from time
zero. rst_n must be low for at least two falling reference edges.

## Testbenches

The reset test (`signoff sim signoff/major.toml reset`, benches/reset.py) runs the logic in Icarus
with both clocks running. It asserts rst_n 100 ps after time zero, holds it for two reference
cycles, runs 600 cycles and asserts it again. On every half cycle it reads all 19 output bits at
each of the 16 register addresses and prints the number of bits that were ever unknown
(unknown_outputs).

The logic bench (`signoff sim signoff/major.toml logic`, benches/logic.py) runs the logic through
d_cosim in the model's behavioural loop (benches/logic_model.sp, the Verilog-A ring and filter and
the XSPICE dividers, pfd and pumps of model/). It prints the outcome of each case with its maximum
step and CPU time, the CPU time of the cases together, the number of failed cases (failures) and the
CPU time of the whole bench (cpu_s), which adds the builds of the logic's library and the model's
OSDI and the bench's own processes to that of the cases. The loop runs at the ring tuning of the
first cut at tt (band 3 at 4.28 GHz at vmid), scaled in frequency for the band cases, with the
loop's filter of 12 kOhm, 20 pF and 0.2 pF and a sub-sampling gain of 0.0585 uA/rad.

The sign-off runs the twelve cases as two benches of the same script. The bench logic
(`benches/logic.py loop`, row logic_bench) holds the lock, beyond_band7, beyond_band0 and jitter
cases, and the bench logic_sequence (`benches/logic.py sequence`, row logic_sequence_bench) holds
the other eight. The planted count-edge fault is caught by the jitter case, so the fault run
repeats only the first bench. With no argument the script runs every case, and with case names
only those.

Each case runs in a process, a folder and an ngspice thread of its own. The folder holds
major_ctrl.so, the compiled ring and filter, model/ and the case's logic_case.inc. The bench starts
one process for each case, up to the number of processors it may run on, so its wall time is that
of its longest case when there are enough processors. A case that cannot run fails the bench,
which then prints no count of failures.

logic_case.inc also holds the register port and the injected wide flags as sources. A write holds
its address and data through the reference period centred on the falling edge that samples it,
with reg_we high from 1.5 ns before that edge to 1.5 ns after it. Between writes the address rests
at the register that the case reads, the count (0x5) unless the table below gives another. An
injected flag is a pulse of the same width on the logic's wide input, which is the OR of it and
the pfd's flag, so it acts like a flag that the pfd set in that cycle. With slips set, the deck
also raises the wide input while the status register reads state 7, in the first two lock
qualifications only.

The restart, loss-of-lock and wrap cases are judged cycle by cycle. Cycle k begins on the falling
edge of the reference source at k times 4 ns, and its outputs are read 2 ns later. The logic leaves
reset in cycle 6 and its first search starts acquisition in cycle 286. From then on the count
windows end every 32 cycles until the next search.

The reference and the divider tap reach the logic through equal RCs of 200 ps and comparators. In
lock the falling tap edges lie 46 ps after the falling reference edge, where the
logic samples its count (the model's lock case with the table at the solver's steps, before the
reference went through the RC). Once locked, the jitter case draws the tap's threshold while the
reference's stays at mid-supply, so that the tap edges land on both sides of the logic's sampling
edge. By the RC and the range of the threshold, the rising tap edges, which the logic counts, then
lie 0.77 to 1.05 ns before it.

The ring has a relative frequency shift (parameters shift, shift_time and shift_end of
model/ring.va, ramped in and out over 1 ns), which the deck sets by altermod. For the ring-offset
case the shift follows ss_en. The run pauses on every change of ss_en and moves the ramps to that
time, because the ring has no input for the mode. The written table is linearised to 100 ps after
the run, because interpolated output moved these pauses.

| Case | Stimulus | Passes when |
|---|---|---|
| lock | band 3 at vmid 7% above the target | lock rises, with no lol and no cal_fail, band 3 chosen and the last count 64 |
| beyond_band7 | every band twice as fast, band 7 at 4.9 GHz | cal_fail within 1.5 us, then the preset held and both pumps off, no lock |
| beyond_band0 | every band half as fast, band 0 at 3.25 GHz | as beyond_band7 |
| register | handover length read and written with 0x11, 0x22 and 0x33 in cycles 5 to 7, the first three falling edges after rst_n rises, and with 0xa5 in cycle 213; then status read, override band 5 written in cycle 222 and the override set in cycle 224, during the search, and a restart in cycle 228 | handover length 0x2d in cycles 5 and 6, 0x33 in cycle 7 and 209, 0xa5 in cycle 217; status 0x20 in cycle 223 (no override pending), 0x28 in cycle 225 and 0x08 in cycle 230 (pending), 0x50 in cycle 357 (acquisition at band 5, nothing pending) |
| band3_low, band3_high | band 3 at vmid 1% below and 1% above the target | as lock |
| ring_off | ring 0.75% fast while ss_en is high, sub-sampling pump off | no lock, and the retries end in cal_fail with the pumps off |
| jitter | tap threshold drawn uniformly over 0.2 to 0.8 of vdd, seeded, once locked | lock held for at least 512 cycles with no lol, and the fbk8 edges spread at least 200 ps |
| step | ring frequency 2% higher from 3.3 us, after lock | lol and a fall of lock after the step, then lock again |
| restart | a restart written in the check window of each search, at cycle 0 of that window for the first and one cycle later for each next, with the preset held throughout | 33 searches, each choosing band 3, whose restarts met all 32 phases of the count window |
| loss_of_lock | status read, slips set, and a flag after lock in cycle 1367, so that the third failed attempt's preset begins 27 cycles (modulo 32) after acquisition began, where the first step's restart edge ends a window | three lock qualifications, lock, lol, that preset, and a search that chooses band 3, with no cal_fail |
| attempt_wrap | status read, flags every 48 cycles in the first acquisition up to 67 cycles before its end, one 16 cycles into the handover, and then flags every 48 cycles | acquisition completes in its 512th cycle, the flag returns the handover to acquisition, and that attempt ends in a retry after exactly 512 cycles |

The loss-of-lock case meets one window phase, the one at which a stale count could be taken. A
restart and the third failed attempt enter the same preset with the same timer, and every search
after it runs the same steps, so the restart case covers the other phases of both. A loss of lock
that ends a third attempt needs two failed attempts and a lock first, about 100 s of one core for
each phase, so all 32 would take more CPU than the whole bench is allowed.

The loop runs with trap integration at a 5 ps maximum step. The restart and wrap cases run at 40 ps,
because only the counts matter in them. The preset holds vctrl at vmid throughout the restart case,
and the outcome of the wrap case depends only on count windows and injected flags. The count of one
window depends on where the ring's edges fall against the window's ends, so it moves by one count
with the step. Halving the 5 ps step changed 1 of the first 15 trial counts of the restart case, and
at 40 ps 39 of its 99 trial counts differed from those at 5 ps. At both steps every band took only
the two counts that its frequency allows (59 and 60 at band 4, 78 and 79 at band 2, 68 and 69 at
band 3), which lie on the same side of 60, and the band, preset and fll_en were the same in every
cycle. In the wrap case the counts of acquisition and the status read were the same in every cycle
at both steps. At 5 ps the restart case took 532 s of one core and the wrap case 97 s.

## Results

Run with `signoff sim signoff/major.toml logic logic_sequence`, with the preset settle at 128
cycles and the handover settle at its reset value of 180 cycles, the filter at 12 kOhm, 20 pF and
0.2 pF, on the behavioural model alone (uncommitted tree over a0b3b8b). No transistor circuit was
involved. Both benches gave failures = 0, with cpu_s = 230 and 771. They ran on one processor.

| Case | Step | CPU | Outcome |
|---|---|---|---|
| lock | 5 ps | 57 s | pass, lock 3.088 us after reset release, band 3, count 64 |
| beyond_band7 | 5 ps | 35 s | pass, cal_fail at 1.144 us |
| beyond_band0 | 5 ps | 32 s | pass, cal_fail at 1.144 us |
| register | 5 ps | 27 s | pass, reads 0x2d 0x2d 0x33 0x33 0xa5, then status 0x20 0x28 0x08 0x50, band 5 |
| band3_low | 5 ps | 54 s | pass, lock 2.692 us after reset release, band 3 |
| band3_high | 5 ps | 59 s | pass, lock 2.624 us after reset release, band 3 |
| ring_off | 5 ps | 170 s | pass, six handovers, cal_fail at 9.400 us |
| jitter | 5 ps | 96 s | pass, lock held 574 cycles, fbk8 edges at the logic spread 293 ps peak to peak (73.5 ps rms) on the 100 ps table |
| step | 5 ps | 91 s | pass, lol at 3.328 us, lock again at 5.024 us |
| restart | 40 ps | 225 s | pass, 33 searches, every one choosing band 3, over all 32 window phases |
| loss_of_lock | 5 ps | 106 s | pass, three lock qualifications, lock in cycle 1279, preset at window phase 27, band 3 |
| attempt_wrap | 40 ps | 21 s | pass, acquisition complete in its 512th cycle, the attempt after the return 512 cycles |

With the filter at 14 pF and the handover settle at 128 cycles the lock case locked at 2.736 us,
band3_low and band3_high at 2.476 and 2.416 us, ring_off ended in cal_fail at 7.896 us and the
loss-of-lock case locked near cycle 1086. The longer settle moved the ring_off, jitter and step
cases' run lengths and the loss-of-lock flag with it.

With the 14 pF filter and the preset settle at 16 cycles the lock and band cases locked at 2.284,
2.096 and 2.036 us and the beyond-band cases ended in cal_fail at 0.696 us, each 0.448 us sooner
than with a preset settle of 128 cycles.

With one process for each case the wall time is that of ring_off, the longest case.

The same three new cases on the logic as it was before the two repairs (a copy with rtl/ at
commit 443f2ce and this bench) all failed. The restart case chose band 4 in the search restarted
at window phase 11 and band 3 in the other 32. The loss-of-lock case reached its preset at phase
11 and chose band 4. In the wrap case the attempt after the return had not ended 536 cycles after
it.

In the model's loop at tt, settles of 64 and 128 cycles gave lock flags at 2.08 us and 2.33 us of
the run. With the first-cut filter (53.2 pF and 0.55 pF) and a sub-sampling gain of 0.101 uA/rad,
a settle of 128 cycles failed. At the handover vctrl stepped up by 3.07 mV, the mean charge-pump
current through R that the dead zone removes (up pulses of 62 ps against dn pulses of 155 ps a
cycle, 0.27 uA while vc1 still fell by 0.6 mV every 100 ns). The ring then ran about 10 MHz fast
and the phase walked past the dead zone within about 100 ns. The same happened with the
sub-sampling pump off. With that filter, settles of 256 and 384 cycles locked at 3.78 us and
4.29 us of the run.

The planted fault tests/faults/logic_count_edge.patch moves the counter to the falling fbk8 edge.
In a copy of the project with the patch and the 16-cycle preset settle,
`signoff sim signoff/major.toml logic --corner tt` gave failures = 3. It has not been run with the
128-cycle settle. The jitter case failed with lol after 493 of its 512 cycles of lock. The step case
failed because lock, at 2.608 us after reset release, came after the step. In the loss-of-lock
case a window in the first handover settle counted wrong, which failed that attempt, so the two
slips ended the third attempt before any lock and the case saw no lock. The other nine cases
passed.
