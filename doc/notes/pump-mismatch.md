# Sub-sampling pump under mismatch

With the specification's mismatch (15 mV/sqrt(nfin) on every transistor of the sscp and the bias
block, 20 fixed seeds) the earlier pump had an input-referred offset of 182, 196 and 175 mV sigma at
tt, ss and ff, against a sampled vsp - vsn of only about +-275, +-164 and +-428 mV. Five of 20
seeds at tt and seven at ss had no sub-sampling lock point. This note gives the cause and the
redesign.

## Cause

The pump subtracts the two halves of a differential pair through three current mirrors. A
relative current error e in a mirror refers to the input as e times I/Gm of the pair. The earlier
pair had 5 uA tails and 240 kOhm between its sources, so I/Gm was above 1 V, and the 2-fin
slvt devices of its 1:3 mirrors had errors near 20%. Wider mirrors alone gain only as the root of their fins,
so the repair lowers I/Gm and widens the mirrors together, at the same Kss, so the filter is
kept.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| offset did not fall with wider slvt mirrors, and the mirror ratios were off by up to 3 times | pmos_slvt and nmos_slvt at 5 to 20 nA a fin sit at a gate voltage near 0 V at 125 C, where their current is mostly leakage and depends on the drain voltage | rvt mirrors, lvt input pair |
| with the pair undegenerated the gain spread was 26% sigma at ss and 52% at ff | gm of a weak-inversion pair follows its tail current, which carries the error of the sscp's tail copy and of the bias block's mirrors | one tail with split degeneration at gm R near 2, so that a third of a current error reaches the gain; the tail copied from a 192-fin diode |
| the characteristic's Kss was 34 to 80% of the held-input gm times Kpd Tp / Tref, worst at ff | the pair saw the tracked ramp (up to +-430 mV at ff) between samples, which cut off one half of the mirrors; at 6 to 40 nA a fin they had not recovered when the pulse came | transfer switches feed the pair the held sample only during the pulse, onto 1 fF per side; in lock the sample changes little from cycle to cycle, so the mirrors stay settled |

## Candidates

DC runs of the bias block and the sscp, the pulse held on, vctrl at 0.34 to 0.35 V, 20 seeds,
outside CI (schematic). The offset sigma and the sigma of the gain at each seed's own zero against
the nominal gain are at ss and ff. The first four rows ran with the bias block as drawn before
its core was widened, the last with the built one. Kss comes from `benches/ssblocks.py` at the
lock points of the Makefile, wire 1, fitted over 20 ps either side of lock on a 10 ps walk for
the first rows and over 10 ps on a 5 ps walk for the last (next section).

| Pump | Offset sigma ss / ff (mV) | Gain sigma ss / ff | Kss tt / ss / ff (uA/rad) |
|---|---|---|---|
| earlier (two tails, 240 kOhm, slvt mirrors 6:2) | 199 / - | - | 0.065 / 0.048 / 0.088 |
| no degeneration, slvt mirrors 16:4 | 19.2 / - | 31% / - | - |
| gm R near 1, rvt mirrors 32, no transfer | 14.7 / 14.1 | 7.6% / 14.5% | 0.121 / 0.106 / 0.079 |
| gm R near 2.2, rvt mirrors 64, transfer switches | 19.5 / 20.0 | 6.8% / 12% | 0.067 / 0.057 / 0.084 |
| gm R near 2.4, rvt mirrors 128, 0.63 uA tail (built) | 15.0 / 14.1 | 4.9% / 8.8% | see below |

The built pump draws under 1 uW. Its offset is about a thirteenth of the earlier one, while its
linear range (where the gain stays above half) is +-300, +-230 and +-180 mV at ss, tt and ff. The
bias block's mismatch then set most of the spread of Kss, and its core was widened as the note on
the pump mismatch bench describes. The pump bench gives the figures of record at every corner
and wire setting.

## Kss near lock

The transistor loop's ten-cycle runs corrected 7 to 13% more than the loop equations, and the
settling run at ff settled 26 to 29% faster than they predicted. The pump's linear range of
+-180 mV at ff is crossed by the steep ff ramp in about 20 ps, so the straight line fitted over
20 ps either side of lock took in the pump's compression and a kink of the characteristic 15 to
20 ps before lock. Within 10 ps of lock, where the loop runs once it has settled, the slope was
1.22, 1.10 and 1.30 times the fitted Kss at tt, ss and ff. The characteristic now walks in 5 ps
steps and Kss is fitted within 10 ps of lock. The pump's transconductance was lowered by about 17%
(tail 0.83 to 0.63 uA, degeneration 200 to 260 kOhm a side, gm R unchanged) to keep the bandwidth
near 5 MHz at the tt lock point, and its mirrors went from 64 to 128 fins to narrow the spread of
Kss over the seeds at ff.
