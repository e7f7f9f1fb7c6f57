# Sub-sampling gain with the ring's own drive

The model bench takes Kss from the detector and pump characteristic of `benches/ssblocks.py`.
Until now that bench drove the taps with ideal rail-to-rail pulses with 25 ps edges, while in the
macro the taps see ring nodes that swing from the starved footer node to vdd. The tap outputs, and
so the sampled common mode and ramp of the sspd, were not those of the macro.

## Drive

The characteristic (`benches/ss_characteristic.sp`) now drives the design's taps from two node
sources of the form used by the settling run's fitted ring,
`low + (high - low) (1 + tanh(a sin theta)) / 2`, through 200 ohm. Their levels and the sharpness
of each edge are fitted to n0 of a transistor ring run at the lock point (`major.ring.run_point`,
the ring bench's deck with phase buffers, lanes, taps, sspd, div16 and dummy loads), so the
node's own loads are already in the shape and are not added again. The other settings follow
the macro:

| Item | Before | Now |
|---|---|---|
| tap inputs | ideal pulses, 0 to vdd, 25 ps edges | n0 and n4 shaped as n0 of the ring run at the lock point |
| vctrl held at | 0.35 V | the lock point's vctrl |
| sscp bias | 10 uA current source | the bias block, started from its own operating point |

The model bench finds the lock point from its ring sweep first, then runs the ring at that point
and the characteristic. The loop bench passes its refined lock point. The runs with held inputs
(gm, offset charge, idle and disabled current) in the bench's own report are unchanged and still
use the 10 uA source at vctrl 0.2, 0.35 and 0.5 V.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Kss 0.036 uA/rad at ss and two falling zero crossings | with uic the bias block started from 0 V and ramped for about 100 ns, so it gave 4.2 uA on average over the sweep | start the bias nodes from the operating point of `benches/ss_bias.sp` (the bias with the loads it sees) by .ic lines |
| with those .ic lines pbias started at 0.97 V | the 0.5 pF decoupling from pbias to vdd started with vdd at 0 V and was then lifted by the supply | vdd is in the .ic lines as well |
| node levels about 7 mV inside those of the ring run | at a sharpness near 2 the tanh source reaches only 98% of its swing | `major.pump.ring_drive` sets the levels apart until the extremes meet the node's and refits the sharpness |
| falling edge at the taps 3 ps slower than in the ring run at ff | the phase buffer and lanes were loaded a second time behind the 200 ohm | they were removed from the characteristic deck |

## Results

Kss in uA/rad, schematic. The macro figures come from
`MAJOR_CORNER=C MAJOR_LOCK_POINT=... python3 benches/loop.py characteristic` at the lock points of
the Makefile (tt 4,0.351, ss 1,0.2904, ff 7,0.317), wire 1, with the sscp's 240 kOhm. The block
figures with ideal edges at tt and ff are those of the sign-off run of CI, and at ss a rerun of that
characteristic here. The block figures with the ring's drive come from the model bench at wire 1 (next section).

| Corner | Macro | Block, ideal edges | Block, ring drive | Macro run, one core |
|---|---|---|---|---|
| tt | 0.08861 | 0.0864 | 0.08927 | 852 s |
| ss | 0.06046 | 0.0620 | 0.06236 | 874 s |
| ff | 0.12989 | 0.1124 | 0.1184 | 946 s |

With the ring's drive the block's characteristic has the swing and mean current of the macro's
within 2% at tt and ff (peak to peak 0.2435 against 0.2448 uA at tt and 0.3625 against 0.3613 uA
at ff, mean -14.0 against -15.0 nA and -5.3 against -5.5 nA), and so do the sampled common mode
(0.358 against 0.359 V at ff), the differential swing at the sspd and the pulse width (258 against
257 ps at ff). At ss the swing is 3% lower and the mean current 3.0 nA more negative. These
comparisons at tt and ss come from earlier runs of the bench that still loaded the node with a
phase buffer and its lanes (0.0900 uA/rad at tt and 0.0624 at ss).

The remaining difference at ff is in the fit. The characteristic bends over the 40 ps about the
lock point, and with 10 ps between points the 20 ps window of `major.pump.gain` holds four or
five of them. Over windows of 15, 20, 30 and 40 ps the macro gives 0.110, 0.130, 0.140 and
0.141 uA/rad at ff and the block 0.126, 0.118, 0.124 and 0.133. In the earlier runs at tt and ss the
two stay within 4% over windows of 20 to 40 ps.

## Model bench

`signoff sim signoff/major.toml model --corner tt`, `--corner ss --at wire=1` and
`--corner ff --at wire=1` and `--at wire=2` (model, with constants from the schematic blocks),
against the sign-off run of CI. A run of `MAJOR_CORNER=ss python3 benches/model.py` gave the same
ss, wire 1 figures, and ss, wire 2 comes from the same command with MAJOR_WIRE=2.

| Point | Kss | Bandwidth | Phase margin | Lock | Before: Kss, bandwidth, phase margin |
|---|---|---|---|---|---|
| tt, wire 1 | 0.08927 uA/rad | 5.353 MHz | 70.34 deg | 2.098 us | 0.0864, 5.19 MHz, 70.1 deg |
| tt, wire 2 | 0.08841 uA/rad | 5.294 MHz | 70.26 deg | no figure | 0.0859, 5.16 MHz, 70.1 deg |
| ff, wire 1 | 0.1184 uA/rad | 6.865 MHz | 67.08 deg | 2.110 us | 0.1124, 6.55 MHz, 66.6 deg |
| ss, wire 1 | 0.06236 uA/rad | 3.478 MHz | 70.81 deg | 2.110 us | 0.0620, 3.46 MHz, 70.8 deg |
| ss, wire 2 | 0.06310 uA/rad | 3.512 MHz | 70.89 deg | 2.098 us | 0.0626, 3.48 MHz, 70.8 deg |
| ff, wire 2 | 0.1163 uA/rad | 6.773 MHz | 66.94 deg | 2.118 us | 0.1115, 6.52 MHz, 66.6 deg |

Over the output range the loop equations gave 4.72 to 6.45 MHz at tt, wire 1 and 2.78 to
3.48 MHz at ss, wire 1, with 68.6 degrees at least. At tt, wire 2 the lock run from sequencer
start stalled at all six of its retry pairs (timestep too small near 248 ns), the stall that the
bench's retries were made for, so the bench exited with an error and that point gave no figure.

The ring run at the lock point took 7 to 11 s of one core, and the characteristic 131 and 183 s at ss
(the two runs) and 173 to 214 s at tt and ff, with two runs side by side and other jobs on the machine. The
characteristic with ideal edges took 120 s at ss here and 127 to 137 s a point in the sign-off
run of CI. The step so adds about 20 to 100 s of one core a point, under 3 minutes at every point
run. The whole model bench took 939 s of one core at tt, wire 1, 714 and 747 s at ss and 993 s
at ff.
