Design review
=============

The plan of MAJOR was reviewed before design work began, by reviewers who had no part in it and
worked only from the specification and the plan. They worked concrete cases by hand and ran no
simulation. A second reading of the plan later added cases 11 to 13. Each case below held for the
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
     - logic bench cases just above and below a band's vmid frequency and beyond every band; model
       lock_time at every corner (both *not built*)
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
     - logic bench cases with a ring 0.75% off and with divider edges at the rising reference
       edge (*not built*)
   * - 6
     - The lock-time budget left out the check count, and at ss the 8.3 uA pump slewed vctrl at
       0.4 V/us, giving 2.96 to 3.28 us in all.
     - medium
     - 32-cycle windows with 4 settling cycles, the check counted in the budget, a 12.5 uA pump
       and the smaller residual of fix 1, for 508 cycles (2.0 us) at ss.
     - model lock_time row (*not built*)
   * - 7
     - The transistor closed loop of 350 to 420 transistors needs about 300 ns to settle, which
       at a 1 ps step is 21 to 36 minutes a point.
     - medium
     - The loop bench runs trap at 50 steps a ring cycle, where a 1 ps step gives the same wander
       within 0.1 ps, and prints its own CPU time.
     - loop bench cpu_s figure (18 to 31 minutes a point); the step comparison note, which shows
       1 ps and 3 ps within 0.1 ps and leaves 5 ps open in signoff/pending
   * - 8
     - The jitter budget assumed a ring figure of merit near -164 dB. A latched pseudo-differential
       ring nearer -156 dB gives about 2.9 ps at ss and 125 C, not 1.2 ps.
     - medium
     - The budget is taken at ss and 125 C with -156 dB and the closed-loop noise transfer:
       2.8 ps against 5 ps.
     - model jitter row with the noise budget by source (*not built*)
   * - 9
     - The spur bench left out the pfd and cp, which in lock still fire reset-width pulses every
       cycle just before the sampling instant.
     - medium
     - The spur bench holds the pfd with its dead zone on, the cp and the divider, as in lock.
     - spur row (*not built*)
   * - 10
     - The ring slows about 13% from -40 to 125 C at fixed bias, and the fine range kept no
       allowance for drift after calibration.
     - medium
     - A PTAT share in the ring's starving reference holds the drift within a band to a 3%
       allowance, and loss of lock recalibrates beyond it.
     - ring bench over temperature at a fixed band (*not built*); model loss-of-lock case (*not
       built*)
   * - 11
     - Count windows open and close on falling reference edges, where the divide-by-8 tap has
       its rising edges in lock. A few ps of jitter make one boundary catch an edge that the
       other misses, so a healthy loop counts 63 or 65 and raises loss of lock. A noiseless
       logic bench resolves the coincidence the same way every time and passes.
     - high
     - The logic counts on the fbk8 edge that does not toggle fbk, a quarter reference period
       from both reference edges, and the logic bench adds random edge jitter.
     - logic bench (*not built*)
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
     - pfd bench figure wide_ok; logic bench (*not built*)

The reviewers found sound the loop constants (Kpd, Kss, zero and pole), the acquisition loop, the
spur and power arithmetic, the timing of control changes on the falling edge, the dead zone's
upper bound, the override of a wrong-harmonic lock by the dead-zone PFD, and equal spacing from
ring symmetry with equal node loads.
