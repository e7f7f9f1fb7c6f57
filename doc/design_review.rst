Design review
=============

The plan of MAJOR was reviewed before design work began, by reviewers who had no part in it and
worked only from the specification and the plan. They worked concrete cases by hand and ran no
simulation. A second reading of the plan later added cases 11 to 13. A review of the first cut on transistors, by a reviewer who
had no part in it, added cases 14 to 19; two of them were reproduced in separate ngspice runs. A
review of the repaired loop, the logic and the model added cases 20 to 29, a review of the
planned ring, start-up and pump repairs cases 30 to 33, a review of the built ring, pump and loop
cases 34 to 37, a review of the planned sign-off cut, spur, phases, jitter and crossings
cases 38 to 42, and a review of the loop filter's change for the passives' crossing (C1 at 20 pF,
the charge pump kept at 12.5 uA, the handover settle at 180 cycles) cases 43 to 47, and a review of
the built jitter bench, which held each source against an estimate of its own by arithmetic and
ran no simulation, cases 48 to 54. A review of the built spur, phases and jitter benches and of
the planned cost cut, flow and release found cases 55 to 62, of which the cost cut's 55 to 57 stand
here; the others come with the parts that they concern. Covering runs marked *not built* stand in signoff/pending
until their repairs are built. Each case below held for the
plan as written, and the plan was changed as the fix column says. No limit of the specification
was eased.

A covering test or run marked *not built* does not exist yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search kept a bit while the count was above target, so it settled on the slowest
       band that was still fast at vmid. The target could then lie 12% below that band while the
       fine control reached only 7.5% down (band 3 at 4.45 GHz with a floor of 4.15 GHz at tt).
       Acquisition failed, the search chose the same band again, and the sequence looped with
       neither lock nor cal_fail.
     - high
     - A bit is kept while the count exceeds 64 divided by the root of the step ratio (60 for
       13% steps), so the chosen band lies within half a step and one count of the target. The
       retries are bounded and a second failed search ends in cal_fail.
     - logic bench cases with band 3 just above and below the target and with targets beyond
       band 0 and band 7; model lock_time at every corner
   * - 2
     - With doubled wire loads and the capacitor spread the bands must span 2.6 to 1. Eight 12%
       steps with a 15% fine range give 2.54 to 1 and only 2.7% overlap at the top.
     - high
     - Steps of 13% and a fine range of at least 24% of the band centre at every corner, giving
       2.9 to 1 and about 10% overlap.
     - ring bench rows range_low, range_high and band_overlap at every corner and wire setting
   * - 3
     - A 200 ps delay-chain dead zone shrinks to 145 ps at ff and -40 C, and the PFD reset width
       eats into it. Less than half a ring period plus the handover overshoot is left, so the
       charge pump fights the sub-sampling pump in lock.
     - high
     - The dead-zone filter acts on the difference pulse, so the reset width drops out, and the
       dead zone is 300 ps at tt.
     - pfd bench rows dead_zone_low and dead_zone_high at every corner; the transistor loop bench,
       which runs with the dead zone on and the charge pump enabled
   * - 4
     - The ramp slope scales as vdd/(RC) and a gate-delay pulse width as gate delay. With slow
       transistors and fast passives their product is 2.1 times nominal, which puts the
       bandwidth near 10.5 MHz.
     - high
     - The pump pulse comes from an RC one-shot of the same resistor and capacitor types as the
       shaper, so the product depends on vdd alone. Kvco is held within 25% over bands and
       corners.
     - model bandwidth and phase_margin rows at every corner, and the corner crossings (*not
       built*)
   * - 5
     - Lock declared on two equal 32-cycle counts accepts a ring 0.75% off, which counts 32, 32,
       32, 33, so lock and loss of lock alternate every 128 cycles. Counts taken on the rising
       reference edge land on the divider's own edge and read 31 or 33 in true lock.
     - high
     - Lock also needs 128 cycles with no difference pulse wider than the dead zone (the sticky
       wide flag of the pfd). Count windows and flag reads move to the falling reference edge.
     - logic bench cases with a ring 0.75% off and with random divider edge jitter in lock
   * - 6
     - The lock-time budget left out the check count, and at ss the 8.3 uA pump slewed vctrl at
       0.4 V/us, giving 2.96 to 3.28 us in all.
     - medium
     - 32-cycle windows with 4 settling cycles, the check counted in the budget, a 12.5 uA pump
       and the smaller residual of fix 1, for 508 cycles (2.0 us) at ss.
     - model lock_time row, from the sequencer's own preset and with the lock band forced
       through the override register on a ring 10% fast and 10% slow; the 10% slow start at ss
       lies beyond the lock band's fine range and does not lock (listed in signoff/pending)
   * - 7
     - The transistor closed loop of 350 to 420 transistors needs about 300 ns to settle, which
       at a 1 ps step is 21 to 36 minutes a point.
     - medium
     - The loop bench runs trap at a 3 ps maximum step and prints its own CPU time. A run long
       enough to settle within 0.5 ps is 93 to 143 cycles, 40 to 55 minutes of one core on
       transistors alone, so CI takes the specification's two-run form (a settling run with the
       ring and divider in behavioural form fitted at the corner, and ten cycles on transistors
       from lock), and the whole transistor runs are make targets with recorded results.
     - loop bench cpu_s and settle_run_cpu_s figures; make lock-transistor-tt, -ss and -ff at
       wire 1 and 2 (outside CI, results in the lock run-length note); the 1 ps comparison
       (make step-study, results in the time-step note)
   * - 8
     - The jitter budget assumed a ring figure of merit near -164 dB. A latched pseudo-differential
       ring nearer -156 dB gives about 2.9 ps at ss and 125 C, not 1.2 ps.
     - medium
     - The budget is taken at ss and 125 C with -156 dB and the closed-loop noise transfer:
       2.8 ps against 5 ps.
     - jitter and jitter_stretch rows from the jitter bench at every corner and wire setting,
       with the budget by source (estimate; 3.36 to 3.40 ps at ss, ring figure of merit -162.1
       to -162.2 dB, note on the jitter bench)
   * - 9
     - The spur bench left out the pfd and cp, which in lock still fire reset-width pulses every
       cycle just before the sampling instant.
     - medium
     - The spur bench holds the pfd with its dead zone on, the cp and the divider, as in lock.
     - spur row at every corner and wire setting (spur bench, note on the spur bench)
   * - 10
     - The ring slows about 13% from -40 to 125 C at fixed bias, and the fine range kept no
       allowance for drift after calibration.
     - medium
     - A PTAT share in the ring's starving reference holds the drift within a band to a 3%
       allowance, and loss of lock recalibrates beyond it.
     - ring runs over temperature at the lock point of each corner, outside CI (5.5% at tt,
       4.3% at ss and 9.3% at ff from -40 to 125 C, over the allowance, listed in
       signoff/pending); logic bench case of a frequency step that raises lol and locks again
   * - 11
     - Count windows open and close on falling reference edges, where the divide-by-8 tap has
       its rising edges in lock. A few ps of jitter make one boundary catch an edge that the
       other misses, so a healthy loop counts 63 or 65 and raises loss of lock. A noiseless
       logic bench resolves the coincidence the same way every time and passes.
     - high
     - The logic counts on the fbk8 edge that does not toggle fbk, a quarter reference period
       from both reference edges, and the logic bench adds random edge jitter.
     - logic bench case with seeded random divider edge jitter in the model's loop, with the
       reference reaching the logic through the tap's RC so that divider edges fall on both
       sides of the sampling edge, and the planted count-edge fault that it must catch
   * - 12
     - The eight inverters of the ring have a static state in which the two nodes of each stage
       are equal and levels alternate from stage to stage. Only the cross-coupled latches oppose
       it, and no bench starts the ring there.
     - high
     - The ring bench also starts the ring from that state in band 0 and band 7 at both ends of
       vctrl, at every corner, and counts the starts that do not oscillate.
     - ring bench row ring_start
   * - 13
     - wide_clr changes only on falling reference edges. A clear held for a cycle covers the
       rising edge where difference pulses occur, so a loop 500 ps off at the right frequency
       reads no wide flag.
     - high
     - The logic toggles wide_clr once a cycle after reading the flag, and the pfd turns each
       toggle into a clear pulse far shorter than a quarter reference period.
     - pfd bench figure wide_ok; every lock case of the logic bench
   * - 14
     - The whole ring current was a 1:36 copy of a 29 uA branch fed from the bias, with no
       filter on the way. At tt, band 4, vctrl 0.35 V the control path gave 156, 106 and
       62 nV/sqrt(Hz) referred to vctrl at 1, 10 and 100 MHz, about 14.5 ps rms through the closed
       loop against the 5 ps row. The bias block gave about 70% of it.
     - high
     - The ring is starved from its footer. Its fixed share is a 1:43 copy of the bias current
       whose gate is filtered by 20 MOhm and 10 pF (corner near 0.8 kHz), and vctrl drives the
       fine-share devices directly, with resistor degeneration and no mirror in between.
     - ring bench rows ring_control_noise_1mhz and ring_control_noise_10mhz (.noise referred to
       vctrl at the 4 GHz lock point) at every corner and wire setting
   * - 15
     - The ring's nodes swung from 0 to the header voltage. At ff, band 7, vctrl 0.2 V node n0
       swung 0 to 0.346 V at 3.46 GHz and ph0 never toggled. The ring bench counted frequency on
       n0 with a 0.1 V swing rule and stand-in shaper loads, so range_low was met on a node whose
       phase line did not toggle.
     - high
     - With footer starving the nodes swing from the footer node (0.18 to 0.37 V) to vdd, and the
       first stages of the phase buffers and taps are skewed to switch near 0.49 V at every
       corner. The ring bench counts frequency on ph0 to ph7 and on the taps, with the sspd, the
       divider, the dummy shapers and the lane loads of the design, and a point where any of them
       fails to toggle counts as no oscillation.
     - ring bench row ring_swing (least phase-line swing as a share of vdd) and the range rows,
       at every corner and wire setting
   * - 16
     - Kvco at the tt lock point of the first ring was 5.19 GHz/V against the plan's 3.2, and the
       pump was not rescaled, so the loop equations gave 9.3 MHz at tt and over 10 MHz at ff. The
       transistor loop was faster still, because in the macro the taps put the shapers at a
       common mode near 0.50 V, where the pmos input pair of the sscp left its tails in triode
       (gm 12.0 uS against 5.3 uS at 0.35 V). The block bench, whose taps are driven rail to
       rail, did not see it.
     - high
     - The sscp has an nmos input pair with split nmos tails and 240 kOhm of degeneration, so its
       gm no longer depends on the sampled common mode, and Kss is scaled to the measured Kvco
       for about 5 MHz at tt. The loop bench measures the detector and pump characteristic in
       the whole macro (loop.py characteristic).
     - model rows bandwidth and phase_margin at every corner and wire setting, from constants
       fitted at that corner; the loop bench prints the loop equations at the Kvco it measures
   * - 17
     - At the handover the charge pump still held a phase error up to the dead zone, a mean
       current Icp times theta over Tref (about 0.63 uA at tt as first built) against the
       roughly 0.13 uA that the sub-sampling pump gives. The model reproduced the slip with the
       53.2 pF filter (vctrl stepped 3.07 mV and the loop slipped one ring period).
     - high
     - The sequencer waits a handover settle (register 0x2, three R C1 at tt, 180 cycles at
       reset since C1 became 20 pF in case 39) after acquisition completes, so the type-II
       acquisition loop has brought the phase error near zero before dz_en and ss_en rise
       together.
     - model row lock_time from sequencer start at every corner and wire setting; make handover
       on transistors at tt, outside CI (no wide flag in 136 cycles after the handover, wander
       0.359 ps, doc/notes/handover.md)
   * - 18
     - C1 had been raised to 53.2 pF, so R C1 was 0.64 to 0.92 us against a 0.26 us run. The
       wander row read the slope of an unsettled tail, and the preset and acquisition slowed.
     - high
     - C1 is 14 pF and C2 0.2 pF, the smallest C1 that holds 60 degrees over 0.8 to 1.2 times
       Kvco and the 20% spread of R and C. The loop bench sets its run length from the step
       response of the loop equations at the Kss of the block bench and the Kvco it measures,
       as the fewest cycles after which the wander stays within 0.5 ps, and prints the slowest
       pole beside it.
     - loop bench figures run_ns, slowest_tau_ns and step_ps with the rows lock_typical, lock,
       lock_start and model_agreement; the whole transistor runs outside CI (0.19 to 0.79 ps at
       every corner and wire setting)
   * - 19
     - Every sign-off loop run carried a 100 MOhm shunt from every node to ground, vctrl and the
       5 fF hold capacitors included, and the ff operating point failed even so.
     - medium
     - The loop starts without an operating point from the preset state. Its node values come
       from a transient run of the macro with vctrl held, the latching blocks in behavioural
       form and the ring held in a running pattern, written as initial conditions for every
       node, the supplies included. No bench carries a shunt.
     - loop bench at ff (lock and lock_start rows)
   * - 20
     - At ff, 0.735 V and 125 C the slowest point (band 7, vctrl 0.2 V) ran at 4.094 GHz, so no
       band reached 4.0 GHz. The PTAT share of the ring's reference overcompensated, and the
       fast corner's ring ran 12.8% faster hot than cold.
     - high
     - The reference is an slvt copy near its zero-temperature point, with no PTAT share, and
       the ring drifts at most 2.5% from -40 to 125 C at the lock point of every corner.
     - ring bench rows range_low_temp, range_high_temp and band_overlap_temp at both
       temperature ends of ss and ff, and ring_drift at every corner
   * - 21
     - The fine range was about 17% of the band centre at ss, so a band forced 10% off at the
       preset could not lock, and a lock made at one temperature end could run out of fine range
       at the other.
     - high
     - A more starved ring (node capacitance and footer current at 0.7, wider pull-ups) and the
       same fine-to-fixed ratio in every band segment give at least 27% in every band at every
       corner. The pump's output mirrors went to 1:3 so that the bandwidth stays near 5 MHz
       with the higher gain.
     - ring bench row ring_fine_range; model bench rows range_bandwidth_min,
       range_bandwidth_max and range_phase_margin; lock_time from the acquire bench with both
       forced-band runs
   * - 22
     - The sub-sampling pump subtracted two 5 uA branch currents through mirrors with 2-fin
       slvt outputs behind 240 kOhm of degeneration, so its offset under the specification's mismatch was 182, 196
       and 175 mV sigma at tt, ss and ff against a sampled swing of about +-275, +-164 and
       +-428 mV. Five of 20 seeds at tt and seven at ss had no lock point.
     - high
     - The pump's pair has one tail and split degeneration at gm R near 2.5, 64-fin rvt mirrors
       in weak inversion, and transfer switches that give it the held sample only during the
       pulse. Its offset is about 20 mV sigma at every corner at the same Kss. The bias block's
       core and output reference run at eight times their current in eight times the fins,
       because their mismatch had moved the pump's current from 12 to 181% of nominal over 100
       seeds at tt.
     - pump bench rows pump_lock_points, pump_offset, pump_bandwidth_min, pump_bandwidth_max
       and pump_phase_margin at every corner and wire setting (20 seeds, 15 mV/sqrt(nfin) on
       every transistor of the sscp and the bias block)
   * - 23
     - The ring's fixed share was filtered by 20 MOhm and 10 pF (200 us at tt, 288 us at ss)
       while the band search started 64 ns after reset, so after power-up it searched on a
       ring far slower than the one it settles to.
     - high
     - A switch shorts the filter resistor while preset is high, the filter is 5 MOhm and 6 pF,
       the reference gives 26 uA, and the first preset lasts 128 cycles, counted in lock time.
     - bias bench rows ring_start_share at every corner and ring_start_share_hot at ff and
       125 C; tests/test_bias_start.py runs the same deck with the bypass opened after the old
       16-cycle preset, which must exceed the row; the planted fault
       tests/faults/ring_bypass_to_ground.patch, caught by ring_start_share
   * - 24
     - settle_error_pct compared the loop equations with a settling run whose ring is the same
       linear Kvco, and the ten-cycle transistor run checked only the sign of its correction,
       which was 43 to 94% of the equations' at the time.
     - medium
     - The ten-cycle correction is held to the equations' as a figure, taken as case 31
       describes.
     - loop bench row ten_cycle_gain at every corner and wire setting
   * - 25
     - A band search could take its count from a window that ended before the search began. A
       restart and the third failed attempt enter the preset while the count windows run free,
       and when a window ends on the edge on which the first step restarts it, the second step
       takes that stale flag. One window phase in 32 chose the band next to the right one, and
       after a passing loss of lock the same path could end a healthy loop in cal_fail.
     - high
     - The window drops its done flag in the cycle in which it restarts.
     - logic bench cases restart (a restart at each of the 32 window phases, every search
       choosing band 3) and loss_of_lock (a passing loss of lock whose retry preset lands on
       the phase that failed); both fail on the unrepaired logic. The loss of lock is run at
       that one phase only (listed in signoff/pending)
   * - 26
     - The 10-bit attempt timer ended acquisition at 511 but was not cleared on a return from
       the handover, so it wrapped and that attempt lasted 1536 cycles.
     - low
     - The timer is cleared on every entry to acquisition. A wide flag or a wrong count in the
       handover settle now ends the attempt and counts it as failed, so a loop that slips at
       every handover still ends in a new search or cal_fail.
     - logic bench case attempt_wrap (acquisition complete in its 512th cycle, a flag in the
       handover, the next attempt ending after exactly 512 cycles); fails on the unrepaired logic
   * - 27
     - The sign-off took 91 to 112 minutes on 8 cores, about 600 core-minutes, before the spur,
       phases, jitter and flow benches existed, and the pump fault reran the whole model bench,
       three lock runs included, at six points. On a machine with 2 cores CI would pass its 120
       minutes.
     - high
     - The model bench is split into the benches model (block constants at the lock point, loop
       equations, range check and phase step) and acquire (every band and block, and the lock
       runs), and the pump fault reruns model alone. Lock runs end 160 cycles after the lock
       flag rises and run at a 5 ps step, ring runs count frequency over fewer periods, the
       model bench tunes only the bands that reach the range ends, the ring bench runs its
       sweep alone away from the corner's own temperature, and the logic bench runs its cases
       in parallel. Every bench prints its CPU.
     - doc/cpu.md, generated from each sign-off run with the CPU of every bench point and
       fault; .ci/run prints its wall time
   * - 28
     - The ring draws 0.85 mW (1.2 mW in all, against 12 mW allowed). At a -156 dB figure of
       merit and the ss bandwidth of 3.5 MHz the ring alone gives about 4.2 ps, and with the
       filter resistor and the control path about 4.6 ps, inside the 5 ps row but past the 4 ps
       stretch (estimate, no run).
     - medium
     - Build the jitter budget before the ring is frozen. If it passes 4 ps, cut the filter
       resistor's share first, then spend power in the ring.
     - jitter rows from the jitter bench at every corner and wire setting: the ring gives 1.84 to
       1.85 ps at ss at a figure of merit of -162.1 to -162.2 dB, and the total 3.36 to 3.40 ps
       (estimate), so no power was spent
   * - 29
     - The model's ring extended its fit along the tangent beyond 0.2 to 0.5 V, and a lock run
       at ss locked at 0.1925 V, outside the fitted span, with no flag.
     - medium
     - The lock band is fitted from transistor ring points over the span the lock runs use,
       and the acquire bench fails a run whose vctrl leaves it.
     - acquire bench, which prints lock_<run>_span_margin_mv for every lock run and exits
       non-zero when one leaves the span
   * - 30
     - A pump with less degeneration keeps the bandwidth with a smaller R1 and larger C1 and
       C2, but the acquisition pump drives the same filter, so its slew, crossover and margin
       would fall and the lock time pass 3 us.
     - high
     - The offset was reached at the same Kss, so the filter and the acquisition pump are
       unchanged.
     - lock_time from the acquire bench at every corner, with both forced-band runs
   * - 31
     - The ten-cycle run's correction depended on its start: the bench accepted a start 2e-4
       off 4 GHz, which adds 6.16 ps over ten cycles at ss against the 5.15 ps that the loop
       corrects, and the lock estimate sat at the zero of vsp - vsn rather than at the pump's
       zero current.
     - high
     - Two ten-cycle runs start 10 ps either side of the same estimate from the same preset
       state, and the figure comes from their difference. The estimate sits where the tracked
       vsp - vsn crosses the held level of zero pump current from the block bench, and the
       start must lie within 1e-4 of 4 GHz.
     - loop bench row ten_cycle_gain; at ss, wire 1 a start moved 1e-4 either way moved the
       figure from 6.49 to 5.98 and 6.83% (ten-cycle mode, outside CI)
   * - 32
     - Wider mirrors and strong inversion alone cannot lower the pump's offset sevenfold at ss,
       because at a fixed current the error falls only with I/Gm.
     - medium
     - I/Gm fell with the degeneration (gm R from above 20 to 2.5), and the mirrors are wider.
       The candidates were run at ss and ff, and their DC offsets and gains are in the note on
       the pump under mismatch.
     - pump bench rows pump_offset and pump_lock_points at ss, both wire settings
   * - 33
     - The start-up row, taken against the end of a run a few microseconds long, could not fail,
       because an early release leaves an error that decays over 288 us. The gate leakage of
       the share's 256 fins dropped 0.86% of the share across 20 MOhm at ss and 125 C.
     - medium
     - The end value comes from a .op of the same deck with preset low and the filter in place,
       the resistor is 5 MOhm (0.25% leakage drop at ss and 125 C), and the preset length is
       read from the logic.
     - ring_start_share and ring_start_share_hot; the early-release test above
   * - 34
     - The start-up share bench holds vctrl at vmid and the ring's footer at 0.4 vdd with
       controlled sources, which stand in for the loop filter's preset switch and the ring's
       stages. The figure has margin (0.19% against 1% at ss), but the footer's level and its
       load on the fixed share are the ring's own.
     - low
     - Compare once, outside CI, the last 60 ns before the search with the real ring and the
       filter in preset (case 38), and change the CI bench only if the share moves by more than
       0.05 points.
     - the one-time comparison at ss and at ff, 125 C (`make start-share-ring`, outside CI),
       which moved the share by 0.0001 and 0.0082 points (note on the ring fixed share at
       start-up with the real ring); ring_start_share and the fault ring_bypass_to_ground in CI
   * - 35
     - At ss the transistor loop settles 8 to 12 ps ahead of its lock estimate, because about
       10 to 19 nA flows into vctrl from a source not found. A DC operating point gives only
       2.8 nA from the cp and 0.9 nA from the sscp, so most of it moves within each cycle, and
       a net charge each cycle is also a ripple that the spur row must see.
     - medium
     - The spur bench measures each block's net charge into vctrl per reference cycle, names the
       source, and the source is repaired if it threatens the spur.
     - the spur bench's charge account and the spur row at every corner and wire setting (note
       on the static charge into vctrl at ss): about 4.6 nA was found (the cp's up switch, the
       sscp at rest and after its pulse), which gives -74 dBc at ss; the rest of the 10 to 19 nA
       is not found and stands in signoff/pending
   * - 36
     - The lock runs started 30.6 ps from lock at ss, wire 2, against the lock_start row's
       30 ps, because the bench placed the start 36 ps out and the static offset of case 35 took
       part of it.
     - low
     - The start is placed 45 ps out, so that every point starts at least 35 ps from lock; the
       longer settling runs are counted in the CPU budget.
     - lock_start at every corner and wire setting
   * - 37
     - The whole loop on transistors alone locked at every corner, but its settling time departed
       from the loop equations' by 182% at tt and 158% at ff, each run started 85 to 260 ppm off
       its own lock, and at ss the phase drifted 2.8 ps over the last 56 cycles, so the model's
       agreement rested on the behavioural ring alone.
     - medium
     - The whole run starts at its own lock frequency, its response is fitted with the loop
       equations with the start frequency and the lock offset free, and the cause of the
       departure and of the drift is recorded in the note on the whole transistor run.
     - the whole transistor runs at tt, ss and ff (`make lock-transistor-tt`, ``-ss``, ``-ff``,
       outside CI), recorded in README with their fitted gain and CPU
   * - 38
     - Loading the start-up share bench with the oscillating ring costs about 730 to 1800 s a
       run, 170 to 425 core-minutes for the row's eight points and the fault's six reruns,
       against 7.4 today.
     - high
     - The CI bench stays. The comparison of case 34 is run once outside CI, started by .ic from
       the CI deck's state.
     - the one-time comparison (`make start-share-ring`), recorded in the note on the ring
       fixed share at start-up with the real ring; ring_start_share in CI
   * - 39
     - At ss devices with passives at 0.8, Kss R1 holds but the zero 1/(R1 C1) moves from 0.66
       to 1.48 MHz. The model bench at that crossing gives 3.79 MHz and 57.35 degrees at the
       lock point and 55.21 degrees over the bands, under the 60 degree rows.
     - medium
     - Raise C1 to about 20 pF, scale the cp by the same ratio (case 30), and derive the
       handover settle again from R1 C1.
     - the model bench at that crossing (64.32 degrees at the lock point and 62.4 over the
       bands with C1 at 20 pF); bandwidth, phase margin, band-range and lock_time rows at every
       corner (note on the loop filter at the passives crossing). The charge pump stays at
       12.5 uA, because with R1 kept the scaled pump slipped after the handover at ss, wire 2
   * - 40
     - The settling run is sized so that its last 16 cycles span 0.5 ps, half the lock row.
       Spending that margin would save only 5 to 12 core-minutes and double the wander toward
       its limit.
     - medium
     - The settling run keeps its aim. The cut is sought in the solver tolerance, the faults and
       repeated work, and each cut comes with a study in a note.
     - doc/cpu.md's scaled total from each sign-off run; the notes on the loop's solver
       tolerance and on the bench cost cuts
   * - 41
     - The jitter bench needs the ring's sensitivity at each of the 32 frozen phases of its device
       noise, and a ring node rises in under 10 ps, so 20 kicks 12.5 ps apart can miss the
       edge. With its own lock search the bench costs about 20 to 36 core-minutes.
     - medium
     - Kick at least at the 32 frozen phases and at the footer, budget about 35 scaled
       core-minutes, and count each new bench's lock search in its budget.
     - the jitter bench's cpu_s in doc/cpu.md; the halved-kick check in the note on the ring
       kicks at half and twice their charge, which moved the sensitivity 2.53% point by point,
       over the 2% aimed at (signoff/pending, ring-halved-kick), and its cycle rms and mean by
       under 0.25%
   * - 42
     - Hosts differ by bench: a host that ran the loop bench 2.66 times slower ran the pfd bench
       only 2.0 times slower, so a speed taken from the pfd alone reads the whole sign-off about
       14% high. On 2 cores even the reference host needs 125 minutes for 250 core-minutes.
     - medium
     - The host speed is the median ratio of three frozen reference decks (a ring run, a
       ten-cycle slice of the settling deck and the pfd's), with each ratio and their spread
       printed and the spread taken as margin. CI's 120 minutes are planned for 8 cores.
     - doc/cpu.md's host-speed section from every sign-off run
   * - 43
     - With 12.5 uA into 20 pF the acquisition tail follows R1 C1, and a linear estimate of the
       PFD and pump at ss with 1.2 passives reaches a 32 ps error after 357 to 377 cycles (233 to
       258 with 14 pF). With the search, that tail and the 180-cycle settle, lock comes at 2.66
       to 2.70 us, or 3.17 to 3.21 us if the 128 cycles of lock qualification follow the settle.
     - high
     - Count the lock qualification from the dead zone's switch-in, so that it overlaps the
       settle, and restate the acquisition and handover budget (about 370 and 200 cycles).
     - lock_time of the acquire bench at every corner, both wire settings: 2.79 to 2.90 us in
       the CI run at a43ce55 (ss, wire 2 with 0.10 us of margin), so the estimate's worst case
       did not occur at the corners; the acquire bench at the passives' crossings is
       *not built* (signoff/pending, corner-crossings), and the qualification is not moved
   * - 44
     - The handover settle is three R1 C1 at tt but 2.1 at ss with 1.2 passives, 2.5 to 3.0 of
       the slowest closed-loop time constant there. After a 125 ps pull the error is still
       4.5 ps at 180 cycles, and only the lock qualification that follows brings it to 0.6 ps.
     - low
     - Size the settle at the slow corner (at least 200 cycles) together with case 43.
     - lock_time of the acquire bench with its 5 ps check at ss, met in the CI run at a43ce55
   * - 45
     - At the crossing of ss devices with 0.8 passives the slowest band keeps 61.5 degrees, 9%
       of Kvco or Kss from 60, so doubled wire loads could cross the row.
     - low
     - Raise C1 to 22 pF if wire 2 misses.
     - the model bench at that crossing, wire 2: first missed at 56.49 degrees, because the
       characteristic's walk read its unsettled start cycles as Kss (0.0359 against 0.0566
       uA/rad); with Kss fitted on a 1 ps walk about the lock point, 66.25 degrees at the lock
       point and 64.61 over the bands at wire 2, 65.83 and 64.05 at wire 1, C1 kept at 20 pF
       (note on the sub-sampling gain on a fine walk)
   * - 46
     - The retry preset of 16 cycles settles C1 through its switch for 2.7 time constants at ss
       with 1.2 passives (24 ns), leaving 6.9% of its offset, 24 mV from a rail.
     - low
     - Make the retry 24 to 32 cycles and keep vmid's source well under 1 kOhm.
     - *not built*: the logic bench for the retry length and an acquire case that starts C1 at
       the end of its span at ss (signoff/pending, retry-preset-c1)
   * - 47
     - The plan still states that the charge pump scales with C1, its acquisition figure fits
       3.2 GHz/V, and its jitter budget takes R1 at 12 kOhm and 25 C (2.1 to 2.4 ps at ss and
       125 C, not 1.7, which loses the 4 ps stretch row).
     - low
     - State the pump at 12.5 uA with R1 kept, and take R1's share at ss and 125 C.
     - the plan is the architecture's owner's to amend; the jitter bench at ss gives R1 2.43 and
       2.41 ps and 3.40 and 3.36 ps in all (estimate), so the stretch row is kept
   * - 48
     - The kit's model cards set no noise parameters, so the ring, the control path and the sscp
       carry the BSIM-CMG defaults. The ring's figure of merit (-162.1 to -164.7 dB) lies 1.6 to
       2.3 dB from the usual bound for an inverter ring. Device noise 1.8 times higher in power
       takes ss past 4 ps, 3.4 times past 5 ps; doubled it gives 4.14 ps at ss.
     - high
     - Measure the noise that the cards give with a one-device .noise deck and say that it is
       the default, print a budget line with device noise doubled, and check the kicks once
       against a transient with a seeded noise current into n0.
     - *not built* (signoff/pending, jitter-device-noise)
   * - 49
     - The bench scales the whole sscp spectrum by the pulse duty, which holds only for noise
       white to a few gigahertz. Noise through the mirror gates rolls off near 70 MHz and keeps
       about the square of the duty, so the sscp share is about 0.24, 0.38 and 0.16 ps at tt, ss
       and ff against 0.44, 0.70 and 0.29 ps (on the safe side).
     - medium
     - Fold the pump's spectrum with the pulse's Fourier coefficients from a .noise swept to
       about 20 GHz, tested on white and one-pole spectra.
     - *not built*; the bench's figure overstates the source (signoff/pending, jitter-pump-duty)
   * - 50
     - The band switches are read only near the first 8 harmonics of the carrier. The note's
       comparison with the node's sensitivity alone (44 times, +4.0 dB) counts the low harmonics
       that the capacitor blocks, so it does not bound the cut; from the growth of 3% between
       the 6th and the 8th harmonic the remainder is about 1.4% of L(1 MHz) at tt.
     - low
     - Print the share of the sensitivity above the 8th harmonic from the same 32 samples, and
       reword the note.
     - *not built* (signoff/pending, jitter-band-switch-harmonics); at face value the 4.0 dB
       gives 2.98 ps at tt and at most 3.75 ps at ss
   * - 51
     - The pulser's timing noise of 100 fs a sample is assumed, not derived. It adds about 0.02
       ps, and even 1 ps a sample takes ss only from 3.40 to 3.41 ps.
     - low
     - Bound it with a .noise of the first receiver inverter alone at its trip point.
     - *not built* (signoff/pending, jitter-sampling-instant)
   * - 52
     - The reference, the supplies and the phase buffers are left out without saying so. The
       reference is multiplied by 16 squared in band: a floor of -150 dBc/Hz adds 0.07 ps, -130
       dBc/Hz 0.74 ps, and ss keeps the 4 ps stretch down to -119.5 dBc/Hz. The phase buffers add
       about 5 fs, and the supplies are ideal.
     - low
     - State the three in the jitter bench's note and the datasheet, with the reference floor
       that the budget leaves.
     - the note on the jitter bench, section on what the sum leaves out
   * - 53
     - The sspd's kT/C leaves out the tap's own noise while tracking and the 1 fF input
       capacitor's kT/C carried a sixth into the next pulse. The source stays under 0.1 ps.
     - low
     - Count both in the sampler's line.
     - *not built* (signoff/pending, jitter-sampler-terms); the source is 0.04 to 0.08 ps in the
       bench
   * - 54
     - The control path's conversion through Kvco is not cross-checked against the footer's
       sensitivity (a transconductance from vctrl to the footer of about 2.05 mS at tt is
       inferred).
     - low
     - Print the control deck's vctrl-to-footer transconductance beside Kvco over the kicks'
       footer gain, and fail beyond 10%.
     - *not built* (signoff/pending, jitter-control-check)
   * - 55
     - The CI run at c08fa5e took 376.5 scaled core-minutes and 72 minutes on a host 1.24 times
       slower than the reference, so a host 2.34 times slower would need about 137 minutes. The
       detector and pump characteristic ran in five benches at every point and in the model
       fault, and the ring's tuning was fitted from 23 to 28 ring runs in three benches.
     - high
     - Take the block measurements in fewer benches, shorten the characteristic's fine walk,
       `.save` only what a run reads, and judge CI by its predicted wall at a host 2.4 times
       slower.
     - doc/cpu.md's prediction at host speeds 1.0, 2.0, 2.4 and 2.7 from every sign-off run
       (major/cpu.py, with its tests); the pump's seeds run in the acquire bench on its own
       characteristic (note on the model bench's cost); the prediction at 2.4 is 112 minutes in
       the CI run at fff5d44, but about 126 at the ratio of the benches that the cut left alone
       (signoff/pending, ci-time)
   * - 56
     - The cost cut as first planned could not reach its target, and a coarse walk started near
       the predicted lock point would weaken pump_offset and pump_lock_point, which need the
       whole ring period.
     - high
     - Keep the coarse walk over the whole period and shorten only the fine walk and its
       settling cycles, with a study that also holds ss_lock_points, the half swing and the two
       crossings where the walk failed before.
     - the study in the note on the shorter fine walk of the detector and pump characteristic
       (37 points after 4 settling cycles, Kss within 0.2% and the lock within 0.08 ps at eight
       points); pump_offset and pump_lock_point at every point in CI
   * - 57
     - The faults share the cores equally, 2 each, so the model fault's six points run in three
       rounds and set the faults' wall (13.2 minutes at c08fa5e). A wall of 5 scaled minutes
       needs a point of about 100 s scaled.
     - high
     - Aim the model fault at a bench whose point takes about 100 s scaled (fewer ring runs, the
       shorter characteristic, the phase step moved to acquire), keep the pump's seeds out of
       it, and cap the flow's NUM_CORES at its fault's 2.
     - doc/cpu.md's faults' wall and the fault still caught; the model bench now runs 13 to 19
       ring runs and no phase step, but a point still takes 125 to 157 s scaled in the CI run at
       fff5d44 (note on the model bench's cost), so the faults' wall is 7.8 scaled minutes, over
       5 (signoff/pending, ci-time); the flow's cores come with the flow

The review of the jitter bench found sound, by its own arithmetic, the loop's bandwidth and
margin (4.64, 3.34 and 6.06 MHz, 73.9, 74.9 and 71.4 degrees at tt, ss and ff), R1's share
(1.95, 2.43 and 1.56 ps, equal to the bench's), the control path's share from the ring bench's
noise at 1 and 10 MHz (1.03, 1.24 and 1.04 ps against 1.05, 1.30 and 1.01), the ring's share
from its L(1 MHz) as 1/f^2 (1.26, 1.87 and 1.04 ps against 1.23, 1.85 and 1.02), the ring's
figure of merit from L and power, the conventions (one-sided S_phi, L = S_phi / 2, both
sidebands, Kvco in Hz/V against rad/s in the loop), the shaping (ring, control path and R1
through 1 - H, sscp and sspd through H), the ring noise folded in by the sampler (about 0.035
ps) and R1's share at ss after halving R1 and doubling C1, C2 and Kss (1.72 ps).

The review of the loop filter's change found sound, with the loop equations at every corner and
both crossings at wire 1, margins of 61.5 to 76 degrees and bandwidths of 2.81 to 8.1 MHz; the pump
kept at 12.5 uA, since Icp R1 and the acquisition crossover are held (17.9 uA would take the ff
crossing to 13.3 MHz); the handover step of about 1.2 to 1.4 mV, unchanged; the dead-zone
overshoot of a 125 ps pull, at most about 175 ps against 215 ps at ff; the spur, since the
filter's impedance at 250 MHz moves by under 0.1%; and the first preset of 512 ns, about 21 time
constants of C1's switch.

The reviewers found sound the loop constants (Kpd, Kss, zero and pole), the acquisition loop, the
spur and power arithmetic, the timing of control changes on the falling edge, the dead zone's
upper bound, the override of a wrong-harmonic lock by the dead-zone PFD, and equal spacing from
ring symmetry with equal node loads.

The review of the first cut found sound the PFD's difference-pulse filter and wide flag, the
two-stage RC one-shot that holds S Tp, the degenerated sscp whose Gm R tracks the filter
resistor, the charge pump with source switches and replicas, and the power figure.
