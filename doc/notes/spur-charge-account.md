# Static charge into vctrl at ss

In lock the sub-sampling pump must cancel, once a reference cycle and within its 400 ps pulse,
every charge that reaches vctrl between pulses. The cancelling charge is a ripple on vctrl and
moves the lock point along the detector's ramp. Design review case 35 put this charge at 10 to
19 nA at ss, from the whole transistor loop settling 8 to 12 ps ahead of its lock estimate, and
asked where it comes from.

The spur bench meters each block's vctrl pin and gives its charge per reference cycle in lock.
At ss the charge is almost all static current, and the cp's up source switch carries most of it.

## Charge account in lock

The figures below are for the last reference cycle of the spur bench's eight-cycle lock run at ss
(`signoff sim signoff/major.toml spur --corner ss`, schematic, tree of commit 70e64df), with the
reference placed where the mean current into vctrl over the last two cycles is under 1 nA. A
positive charge flows into vctrl.

| Block | wire 1 | wire 2 |
|---|---|---|
| cp (fll_en high, up and dn held low by the dead zone) | +11.13 aC (+2.78 nA) | +11.03 aC (+2.76 nA) |
| sscp during its pulse | -17.36 aC | -17.40 aC |
| sscp outside its pulse | +6.97 aC | +7.20 aC |
| sscp current just before the next reference edge | +0.95 nA | +1.05 nA |
| loop filter (net) | -0.43 aC | -0.79 aC |
| ring's control gate (2.68 and 2.70 fF) | 0.00 aC | 0.00 aC |
| reference against the zero crossing of vsp - vsn | 4.35 ps later | 6.12 ps later |

The sscp's charge outside the pulse splits into its current at rest (about 1 nA over the 3.6 ns
between pulses, 3.4 to 3.8 aC) and a tail just after the pulse (about 3.5 aC, 0.9 nA on
average), as its switched mirror nodes return to rest. The static current that the pulse must
cancel is thus about 4.6 nA: 2.8 nA from the cp, 0.95 to 1.05 nA of sscp leakage, and 0.9 nA
that moves with each pulse.

The cp's share is the off current of its source switches at 125 C. A separate operating point
of the cp and sscp with the bias block, vctrl held at 0.3416 V and each pump transistor's vctrl
pin metered (a copy of ip/cp.sp in the build folder, not committed) gives 4.08 nA into vctrl
through the up switch (Nu1, pmos_rvt, 5 fins) and 1.29 nA out through the dn switch (Nd1,
nmos_rvt, 5 fins), 2.79 nA in all, and 0.94 nA from the sscp with its pulse low. These are the
2.8 and 0.9 nA of case 35, and the cp gives the same current with fll_en low or high, because the
pfd's gated outputs hold both switch gates off either way.

## What is not explained

This bench does not find 10 to 19 nA. The charge that moves with each cycle (0.9 nA) is a small
part of the 4.6 nA, and the rest is the static leakage that the operating point of case 35
already showed. The spur bench drives the taps from the ring's node shape through 200 ohm, so the
ring's own nodes do not answer the kickback of the taps and the sampling switches as they do in
the closed loop, and the ring is not pulled by the sampler (about 0.1% in the loop bench's
free-running runs). The
remaining 4 to 8 ps of the loop's lead at ss must come from such parts of the closed loop or from
the lock estimate of the loop bench itself, and stays open.

## Effect on the spur

At ss the 4.6 nA gives a ripple fundamental of 22.3 and 21.6 uV at 250 MHz and a reference spur
of -74.2 and -74.5 dBc (wire 1 and 2), against the specification's -35 dBc. The leakage does not
threaten the spur, so no cell was changed. The lock point moves 4.4 to 6.1 ps along the ramp,
well inside the pump's linear span.
