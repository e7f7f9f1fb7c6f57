# Operating point of the whole loop did not converge

With every block on transistors the loop deck stopped at its operating point: gmin stepping, source
stepping and the transient operating point all failed ("timestep too small, trouble with node
ref"). The first cut then ran with `.options rshunt=1e8`, 100 MOhm from every node to ground. That
shunt is a leakage the circuit does not have (about 3.4 nA on vctrl, an offset of about 1.4 ps),
and at ff the operating point failed even with it.

## What fails

Operating points of the whole macro at ff and tt, with the blocks in `model/behavioural/`
swapped in by groups and vctrl either free or held by a source, gave:

| Behavioural blocks | vctrl | Result |
|---|---|---|
| none | free or held | fails at tt and ff |
| pfd, div16 | free or held | fails |
| pfd, div16 and sscp, or cp, or pulser with sspd | held | fails |
| pfd, div16, sscp, cp, pulser, sspd | held | converges at ff in 0.2 s |
| pfd, div16, sscp, cp (`benches/preset.sp`) | held | converges at tt and ff |

The switched pumps hold nodes that only off devices reach (the source-switch nodes of sscp and cp),
and the PFD and divider hold latches and dynamic nodes. vctrl has no DC path at all.

## Fix

The loop deck (`benches/loop.sp`) starts without an operating point (`uic`). Its .ic lines come
from `benches/preset.sp`, the whole macro with vctrl held at its preset value and sscp, cp, pfd and
div16 in their behavioural forms, whose transient operating point converges at every corner. Every
node of that point is set, the internal nodes of the four swapped blocks excepted, which start at
0 V and settle within a few hundred picoseconds, long before the first reference edge at 4 ns or
later. No shunt is used anywhere.

Two details mattered:

- The supply nodes must be set as well. The bias has capacitors from its pmos gates to vdd, and
  with vdd left at 0 V in the .ic lines they started with 0.7 V too much across them (pbias at
  1.04 V), the constant-gm loop left its operating point and the ring stopped.
- The ring must start from a running pattern. From its own operating point (every node near
  0.21 V at tt) with the nodes kicked by 0.05 or 0.15 V, the ring fell into its latched state
  (n0 near 0 V, n4 near vtop) at tt, because under uic the nodes without capacitors, vtop among
  them, jump at the first step. The preset deck therefore holds n0 to n7 at 0 or vdd in the
  pattern 1, 0, 0, 0, 0, 1, 1, 1 during its transient operating point, so that vtop and the rest
  of the ring are consistent with that pattern, and the loop deck releases them.

BSIM-CMG internal nodes (drain prime and the like) cannot take .ic lines; ngspice ignores them.
