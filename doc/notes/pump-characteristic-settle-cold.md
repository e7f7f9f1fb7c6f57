# Detector and pump characteristic at ss and -40 C

The detector and pump characteristic (benches/ssblocks.py) walks the reference edge over one ring period, one 5 ps step a reference cycle, and left out the first cycle after the supply ramp. At ss devices and -40 C the pump, model and acquire benches stopped there at both wire settings with two falling zero crossings in the characteristic, so none of their rows was measured. The extra crossing came from the first judged cycle alone. It read -0.018 uA at 7.5 ps (wire 1) where its neighbours at 2.8 and 12.5 ps read 0.049 and 0.041 uA, about 64 nA off (66 nA at wire 2). Every later cycle lies on a smooth characteristic with one falling crossing at 37 ps (34 ps at wire 2).

The bias block was still settling from the supply ramp. Its mean current into the sscp over the first five cycles was 6.43, 6.66, 6.74, 6.77 and 6.77 uA, where one cycle had been enough at the three corners. This is a property of the bench's start and not of the design, because in the PLL the bias has settled long before the sub-sampling loop is enabled.

Runs: `make crossings-ss-cold` (`signoff sim signoff/major.toml pump --corner ss --at temp=-40`, and the same for model and acquire) on commit 54ab94a with the record's script uncommitted, schematic. The figures above are read from the characteristic of the pump bench's run.

The same cycles bear on Kss wherever the lock falls near the start of the walk, because Kss is fitted within 10 ps of the lock. At ss devices with resistors and capacitors at 0.8 the lock sits at 21.2 ps (wire 1) and 16.9 ps (wire 2), and the walk starts at 7.5 ps. There the first judged cycle read 17 nA (wire 1) and 13 nA (wire 2) below the samples after the wrap of the walk at the same offset, and the second 3 and 2 nA. Read again from the same run of the model bench, leaving out one, two and three cycles gives these figures.

| Cycles left out | Kss, wire 1 | Kss, wire 2 |
|---|---|---|
| 1 | 0.0566 uA/rad | 0.0359 uA/rad |
| 2 | 0.0566 uA/rad | 0.0669 uA/rad |
| 3 | 0.0641 uA/rad | 0.0689 uA/rad |

With three cycles left out, the samples after the wrap of the walk (2.8 to 12.8 ps, from its last cycles) meet those at its start (17.5 ps on) on one straight slope at both wire settings. The Kss of 0.0359 uA/rad behind the model bench's miss of the 60 degree rows at this crossing with doubled wires is thus the same first-cycle error, and the model bench with three cycles left out gives 66.91 deg at the lock point and 65.35 deg over the bands there (wire 2), and 66.09 and 64.33 deg at wire 1. Runs: `make crossings-ss-fast-passives` on commit 9bc0555, schematic, and the characteristic of its model run read again with one and two cycles left out (estimate from the same run).

## Fix

The characteristic now leaves out three cycles after the supply ramp (SETTLE = 3 in benches/ssblocks.py), which lengthens its run by about 4 ns of 106 ns. The pump, model and acquire benches ran again at the crossing with it, and their figures stand in the record of the crossings. The benches at tt, ss and ff take the change at the next sign-off run, and their first judged cycle then lies 4 ns later after the ramp. The bias current also moves by about 1% over the walk at ss and -40 C (6.77 to 6.69 uA), so a check of its settling against the last cycle was not added.
