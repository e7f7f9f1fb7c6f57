# Sub-sampling pump with no lock point

The model bench takes Kss from the detector and pump characteristic that `benches/ssblocks.py`
simulates on the schematic: the mean pump current over a reference cycle against the offset of
the reference edge within the ring period, at 25 points 10 ps apart, with vctrl held at 0.35 V.
The characteristic is a triangle with stretches of 120 to 130 ps, shifted by the pump's offset,
which is the charge it delivers each cycle with no input. The lock point is where the current
falls through zero as the reference edge moves later, and Kss is the slope of a straight line
fitted over 20 ps either side of it (`major/pump.py`).

## Failure

With the planted slip in the sscp degeneration (2.4 MOhm for 240 kOhm), the model bench at ss,
wire 2 stopped with "0 falling zero crossings in the characteristic" and gave no figure, so the
fault check of the phase_margin row could not count the fault as caught.

| Characteristic at ss, wire 2, vctrl 0.35 V (schematic) | Highest | Lowest | Mean |
|---|---|---|---|
| design, sign-off run of CI | 0.0478 uA | -0.1023 uA | -0.0275 uA |
| with the planted slip, sign-off run of CI and `signoff sim` on a patched copy (same file) | -0.0004 uA | -0.0546 uA | -0.0275 uA |

The slip cuts the swing to about a third but leaves the offset, which does not pass through the
degenerated pair. At ss the offset is largest, so the current stayed negative over the whole ring
period. A sweep of the same bench with 2.5 ps steps (100 points, run outside the bench) peaked at
-0.00008 uA at 211 ps, so no crossing was missed between samples. The offset moves with vctrl. `benches/ssblocks.py` on the patched copy at ss,
wire 2 gave an offset charge of 0.015, -0.108 and -0.281 fC a cycle at 0.2, 0.35 and 0.5 V, and a
characteristic run at the loop's ss lock point of 0.299 V peaked at 0.0087 uA and so had a lock
point, with Kss 0.0194 uA/rad. The loop equations give a phase margin of 53.6 degrees there.

## Treatment

A pump whose current keeps one sign has no lock point, and the bench now says so instead of
stopping:

- `major/pump.py` returns Kss of the steepest falling stretch (the same 20 ps fit, centred on
  each sample in turn), the most gain the pump can give.
- The model bench prints `ss_lock_points = 0`, which fails the project row pump_lock_point, and a
  note with the range and mean of the current.
- bandwidth_mhz, crossover_mhz and slowest_tau_ns are the loop equations at that Kss.
  phase_margin_deg is the highest margin that the loop equations give at any gain up to it
  (`loopgain.margin_bound`), so no point of the characteristic can give more.
- No phase step and no lock run are made, and lock_us is not printed, so the lock_time row fails
  as not measured.

A pump with a lock point gets the same Kss as before. From the six characteristics of the
sign-off run of CI, `major/pump.py` gives the Kss that the bench printed there at every point,
with and without the planted slip. The fit window now keeps the samples on its edges, which a window centred on a sample would
otherwise keep or drop by rounding.

## Runs

`signoff sim signoff/major.toml model --corner ss --at wire=N`, schematic blocks, model loop.

| Run | Kss | ss_lock_points | bandwidth_mhz | phase_margin_deg | lock_us |
|---|---|---|---|---|---|
| design, wire 2 | 0.06255 uA/rad | 1 | 3.484 | 70.82 | 2.098 |
| planted slip, wire 2 | 0.02117 uA/rad (steepest stretch) | 0 | 1.469 | 55.33 (upper bound) | not given |
| planted slip, wire 1 | 0.00417 uA/rad | 1 | 0.546 | 27.78 | 3.4 |

The design's figures and those of the planted slip at wire 1 are the same as in the sign-off run
of CI. At wire 1 the characteristic peaks at 0.0010 uA, and the lock point lies on its rounded
top, where the slope is small. That is why the margin there is lower than the bound at wire 2.
With the other four points of that run (55.8 and 56.5 degrees at tt, 50.1 and 49.8 at ff), every
point of the phase_margin row now has a figure under 60 degrees with the slip in place.
