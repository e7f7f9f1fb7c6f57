# Lock-point search of the ring

The loop bench and the detector and pump block bench start from a band and a vctrl estimate for 4 GHz, which `ring.find_lock_point` finds from single-point runs of the ring deck. The loop bench then refines vctrl on the whole macro. The band chosen is the one whose vctrl for the target lies nearest the centre of the fine range (0.35 V), as at the lock point of the ring bench.

## Search

The bands are bisected at the centre first. This takes three runs and leaves two adjacent bands whose centre frequencies bracket the target, so the faster band reaches the target below the centre and the slower one above it. Each of the two is then followed outwards from the centre, one point of the ring bench's vctrl grid (0.075 V apart) at a time. A band is no longer followed once the other has been found nearer the centre than the grid point it has reached. vctrl is interpolated linearly between the two points that bracket the target, which are the points that a sweep of the whole band would interpolate between. Where each band rises with vctrl, the search therefore gives the band and vctrl of the whole sweep.

| Case | Runs |
|---|---|
| Target within 0.075 V of the centre in one band | 5 |
| Target beyond 0.075 V of the centre in both bands | 7 |
| Bracket of band 0 and 1, or of band 6 and 7 | one more, for the centre of band 0 or 7, which the bisection does not run |

A band whose point does not oscillate, or whose frequency falls with vctrl, is not used. When neither band reaches the target the search fails.

Each run is sized from the nearest point already measured: its frequency divided by 1.25, and by the nominal band step of 1.126 for each slower code. A run then lasts 0.3 ns of settling plus 6.5 cycles at that guess (0.5 ns and 8.5 cycles in the comparison below). A guess that proves high leaves too few edges, and the point is run once more, longer, as in every sweep.

## Comparison with the two-band sweep

The search replaced a bisection followed by a five-point sweep of both bracketing bands (13 runs). Both were run on the schematic with wire 1, outside signoff (`MAJOR_CORNER=tt`, `ss` and `ff`, 4 GHz target), with the earlier code taken from commit 443f2ce:

| Corner | Two-band sweep | Runs | Simulated | CPU | Search | Runs | Simulated | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | band 4, 0.35073 V | 13 | 49.1 ns | 123 s | band 4, 0.35070 V | 5 | 16.0 ns | 39 to 50 s |
| ss | band 1, 0.29037 V | 13 | 40.1 ns | 104 s | band 1, 0.29026 V | 5 | 17.4 ns | 39 to 52 s |
| ff | band 7, 0.31700 V | 13 | 63.8 ns | 175 to 218 s | band 7, 0.31677 V | 6 | 17.9 ns | 80 to 118 s |

The bands agree, and vctrl moves by 0.23 mV at most, because the shorter runs count fewer cycles. CPU varied by up to 50% between repeats of the same runs on a shared machine. The simulated time is the steadier measure, since the cost of a ring run follows it closely (2.5 s for 0.71 ns and 8.9 s for 2.62 ns, ss, band 4, 0.35 V).
