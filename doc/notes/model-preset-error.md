# Lock at a 10% preset frequency error

The preset of MAJOR is a band code with vctrl held at vmid. A 10% preset frequency error is the
case of a band stored from an earlier calibration, or forced through the band override register,
after the ring has drifted, so that the ring runs 10% from the target at that band and vmid. The
model bench runs this case from sequencer start in the lock band, which is the band whose fitted
tuning reaches 4 GHz nearest vmid (`major/fit.py`, lock_point), once 10% above and once 10%
below the target. It also keeps the run from the sequencer's own preset, in which the band search
starts from band 0. lock_us is the longest of the three, and a run that does not lock counts as
the longest, with its run length printed as a lower bound.

## Override from reset

Every register of major_ctrl is cleared by the synchronised reset, so a write before its release
is lost. After the release the sequencer holds the preset for 16 reference cycles, and on the
last of them it reads the override bit (control register, bit 0). With the bit set it loads the
override band (address 1), releases the preset and turns the charge pump on in the same falling
edge, skipping the band search. A write inside those 16 cycles therefore needs no restart. The
deck writes the band register on the falling reference edge at 28 ns and the control register
(0x01) on the edge at 32 ns, through the register port with 20 ps edges, after a release at
14 ns. The band lines show band 0 until the preset is released, and the bench fails the run
unless they show the override band from then on. A restart (control bit 7) would re-enter the
preset and add its 16 cycles.

## Drifted ring

The drift is modelled by multiplying the whole tuning of every band by one factor, chosen so that
the lock band at the preset vctrl runs at exactly 4.4 GHz or 3.6 GHz. The model's vmid is half
the supply, so the preset vctrl is 0.3325 V at ss and 0.3675 V at ff, and the factor is taken
from the band's fitted frequency there. The bench prints, for each run, the factor, the vctrl at
which the scaled lock band reaches 4 GHz inside the model's span, or the band's frequencies at
the ends of the span when it does not. The span was 0.2 to 0.5 V for the results below and is now
0.15 to 0.55 V (see the note on the fitted span of the ring model).

The fine range of the lock band around the preset decides whether the forced band can lock.

| Corner, wire 1 | Lock band | Band at preset vctrl | At 0.2 V | At 0.5 V | Preset error that the band can take up |
|---|---|---|---|---|---|
| tt | 4 | 3.9966 GHz | -10.89% | +12.30% | -10.95% to +12.22% |
| ss | 1 | 4.1233 GHz | -8.69% | +8.36% | -7.71% to +9.52% |
| ff | 7 | 4.2152 GHz | -13.90% | +14.08% | -12.34% to +16.15% |

At ss neither run of 10% lies inside the fitted span of band 1. The run 10% above needs
0.1925 V, on the model's tangent just beyond the fit, and locked. The run 10% below needs 4 GHz
from a band that reaches 3.90 GHz at 0.5 V, and its tangent reaches 4 GHz only at 0.667 V. The
pump drove vctrl to 0.654 V and no further, the ring ran at 3.966 to 3.990 GHz, and acquisition
timed out after 512 cycles and started again in the same band, because the override skips the
search. Wire 2 at ss gave the same spans of band 1 and the same outcome, with vctrl held at
0.653 V and the ring at 3.990 GHz at the end of the run. The case was kept as stated, so the ss
figure is a failure of the lock_time row. A ring that drifts this far needs the next band, which
the band search from band 0 would find. A run with the next band forced was not made.

## Results

Model bench, `signoff sim`, blocks fitted to the schematic, 2 ps maximum step in every lock run.
CPU is of one core for the run, retries included. The preset ring of the search run is measured
on ph0 before release. In the override runs the band changes only as the preset is released, so
their preset ring is the scaled fit at the preset vctrl, and the band 0 frequency measured
before release must agree with the same scaled fit within 0.1%.

| Corner, wire | Run | Preset ring | Preset error | Lock | CPU |
|---|---|---|---|---|---|
| tt, 1 | search from band 0 | 6.599 GHz | +65.0% | 2.118 us | 191 s |
| tt, 1 | band 4, 10% above | 4.400 GHz | +10% | 1.714 us | 195 s |
| tt, 1 | band 4, 10% below | 3.600 GHz | -10% | 1.762 us | 206 s |
| ss, 1 | search from band 0 | 4.685 GHz | +17.1% | 2.110 us | 201 s |
| ss, 1 | band 1, 10% above | 4.400 GHz | +10% | 1.826 us | 194 s |
| ss, 1 | band 1, 10% below | 3.600 GHz | -10% | no lock in 3.986 us | 197 s |
| ff, 1 | search from band 0 | 9.218 GHz | +130.4% | 2.118 us | 193 s |
| ff, 1 | band 7, 10% above | 4.400 GHz | +10% | 1.582 us | 221 s |
| ff, 1 | band 7, 10% below | 3.600 GHz | -10% | 1.686 us | 157 s |
| tt, 2 | search from band 0 | 6.530 GHz | +63.2% | 2.098 us | 159 s |
| tt, 2 | band 4, 10% above | 4.400 GHz | +10% | 1.698 us | 216 s |
| tt, 2 | band 4, 10% below | 3.600 GHz | -10% | 1.734 us | 180 s |
| ss, 2 | search from band 0 | 4.639 GHz | +16.0% | 2.098 us | 162 s |
| ss, 2 | band 1, 10% above | 4.400 GHz | +10% | 1.774 us | 172 s |
| ss, 2 | band 1, 10% below | 3.600 GHz | -10% | no lock in 3.986 us | 180 s |
| ff, 2 | search from band 0 | 9.115 GHz | +127.9% | 2.126 us | 178 s |
| ff, 2 | band 7, 10% above | 4.400 GHz | +10% | 1.602 us | 158 s |
| ff, 2 | band 7, 10% below | 3.600 GHz | -10% | 1.626 us | 178 s |

lock_us was 2.118, 3.986 (no lock) and 2.118 us at tt, ss and ff, wire 1, and 2.098, 3.986 (no
lock) and 2.126 us at wire 2. The search run is the longest wherever every run locked.
