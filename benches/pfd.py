"""Dead zone and wide flag of the PFD, from the schematic."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import spice  # noqa: E402
from major.measure import MeasureError, crossings  # noqa: E402

TAU = 25e-12 / 2.197
# a run that collapses is rerun at the next step; 4 ps moved no dead zone against 3 ps at
# tt, ss and ff, and the runs at ff that collapse at 4 ps do so in their first cycles
MAX_STEPS = (4e-12, 3e-12, 2.4e-12, 1.9e-12, 1.5e-12)
LEAD = 1  # settling cycle before the first measured one
COARSE = np.arange(100e-12, 851e-12, 150e-12)
FINE_STEPS = 4
FINE_ROUNDS = 3
MARGIN = 100e-12

# a run's cycle is twice its widest offset plus GAP, so the pfd and its dead-zone delay rest for
# GAP less the 60 ps of reset after each cycle, and each clock is low for GAP/2 before it rises
GAP = 0.4e-9


def edges_expression(rising, falling, vdd):
    """Smooth square wave with 25 ps (10 to 90%) edges and no breakpoints.

    Breakpoints of pwl or pulse sources made the BSIM-CMG devices fail to converge here.
    """
    terms = [f"{vdd / 2:.4g}*(1+tanh((time-{t:.6g})/{TAU:.3g}))" for t in rising]
    terms += [f"{-vdd / 2:.4g}*(1+tanh((time-{t:.6g})/{TAU:.3g}))" for t in falling]
    return " + ".join(terms) if terms else "0"


def clock(starts, vdd, high):
    return edges_expression(starts, [t + high for t in starts], vdd)


def toggles(times, vdd):
    return edges_expression(times[0::2], times[1::2], vdd)


def driver(name, expression, node):
    """200 Ohm source impedance into a two-fin receiver inverter, then a second one."""
    return (f"b{name} {name}_src 0 v={expression}\n"
            f"r{name} {name}_src {name}_pad 200\n"
            f"N{name}1 {name}_b {name}_pad vss vss nmos_rvt l=20n nfin=2\n"
            f"N{name}2 {name}_b {name}_pad vdd vdd pmos_rvt l=20n nfin=2\n"
            f"N{name}3 {node} {name}_b vss vss nmos_rvt l=20n nfin=2\n"
            f"N{name}4 {node} {name}_b vdd vdd pmos_rvt l=20n nfin=2\n")


def load(node):
    return (f"Nl{node}1 {node}_load {node} vss vss nmos_rvt l=20n nfin=2\n"
            f"Nl{node}2 {node}_load {node} vdd vdd pmos_rvt l=20n nfin=2\n"
            f"Cl{node} {node} vss 1f\n")


def schedule(offsets):
    """Cycle length, start of each measured cycle and the rising edges of ref and fbk, for a
    lead cycle and then one cycle for each offset (positive: ref leads).

    The leading clock rises at the start of its cycle and the lagging one the offset later.
    With ref on a fixed grid, fbk would move by twice the offset between an up and a dn cycle,
    and the cycle would have to be twice as long. The callers keep up and dn cycles
    alternating, because a run in which each up cycle followed another gave an up dead zone
    2.4 ps shorter at ss with doubled wire loads.
    """
    period = 2 * float(np.max(np.abs(offsets))) + GAP
    lags = [0.0] * LEAD + list(offsets)
    starts = [period * (k + 0.5) for k in range(len(lags))]
    ref_edges = [t + max(-lag, 0.0) for t, lag in zip(starts, lags)]
    fbk_edges = [t + max(lag, 0.0) for t, lag in zip(starts, lags)]
    return period, starts[LEAD:], ref_edges, fbk_edges


def simulate(folder, name, offsets, dz_en, clear_times=()):
    """One transient of the cycles of schedule(offsets)."""
    vdd = spice.corner()["vdd"]
    period, _, ref_edges, fbk_edges = schedule(offsets)
    stop = max(ref_edges + fbk_edges) + period / 2 + 0.1e-9
    deck = (f"* pfd {name}\n.include {spice.header(folder)}\n.include {spice.cells(folder, ['pfd'])}\n"
            f"vdd vdd 0 {vdd}\nvss vss 0 0\nvdz dz_en 0 {vdd * dz_en}\n"
            + driver("ref", clock(ref_edges, vdd, period / 2), "ref")
            + driver("fbk", clock(fbk_edges, vdd, period / 2), "fbk")
            + driver("clr", toggles(list(clear_times), vdd), "wide_clr")
            + "Xpfd ref fbk dz_en wide_clr up dn wide vdd vss pfd\n"
            + load("up") + load("dn") + load("wide")
            + f".options method=trap\n.param max_step=3p\n.tran 1p {stop:.6g} 0 {{max_step}} uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {name}.txt v(ref) v(up) v(dn) v(wide)\n"
            "echo MAJOR END\n.endc\n.end\n")
    _, step = spice.run_with_steps(deck, folder, name, MAX_STEPS)
    return spice.read_table(Path(folder) / f"{name}.txt"), vdd, step


def quiet(table, starts, vdd, period):
    """For each measured cycle, whether up and dn both stay below mid-supply."""
    t = table["time"]
    result = []
    for start in starts:
        window = (t > start - period / 4) & (t < start + period / 2)
        if not window.any():
            raise spice.SimulationError("measured cycle lies outside the run")
        peak = max(table["v(up)"][window].max(), table["v(dn)"][window].max())
        result.append(peak < vdd / 2)
    return np.array(result)


def bracket(points, ok, label):
    """The last quiet and the first loud offset, checking that the pulses grow monotonically."""
    if ok.all() or not ok[0]:
        raise spice.SimulationError(f"{label}: dead zone outside the swept range")
    first = int(np.argmin(ok))
    if ok[first:].any():
        raise spice.SimulationError(f"{label}: output pulses do not grow with the offset")
    return points[first - 1], points[first]


def dead_zones(folder, steps=None):
    """Largest quiet offset in each direction, by a coarse sweep and fixed rounds of bisection.

    Both directions share each run, alternating cycle by cycle. The maximum step of each run is
    appended to steps when a list is given.
    """
    low, high = {}, {}
    points = {+1: COARSE, -1: COARSE}
    for search in range(FINE_ROUNDS + 1):
        offsets = np.ravel(np.column_stack([points[+1], -points[-1]]))
        period, starts, _, _ = schedule(offsets)
        table, vdd, step = simulate(folder, f"deadzone{search}", offsets, dz_en=1)
        if steps is not None:
            steps.append(step)
        ok = quiet(table, starts, vdd, period)
        for sign, column in ((+1, 0), (-1, 1)):
            label = "up" if sign > 0 else "dn"
            ends = (low.get(sign, 0.0), high.get(sign, np.inf))
            grid = np.concatenate([[ends[0]], points[sign], [ends[1]]]) if search else points[sign]
            flags = np.concatenate([[True], ok[column::2], [False]]) if search else ok[column::2]
            low[sign], high[sign] = bracket(grid, flags, label)
            step = (high[sign] - low[sign]) / (FINE_STEPS + 1)
            points[sign] = low[sign] + step * np.arange(1, FINE_STEPS + 1)
    return low[+1], low[-1]


def wide_check(folder, zone_up, zone_dn, steps=None):
    """The flag must follow pulses 100 ps over the dead zone and ignore those 100 ps under.

    dz_en is low in this run because the flag must work in either mode.
    """
    offsets = [0.0, zone_up - MARGIN, -(zone_dn - MARGIN), zone_up + MARGIN, -(zone_dn + MARGIN), 0.0]
    period, starts, _, _ = schedule(offsets)
    clear_times = [period * LEAD] + [s + period / 2 for s in starts[3:5]]
    table, vdd, step = simulate(folder, "wide", offsets, dz_en=0, clear_times=clear_times)
    if steps is not None:
        steps.append(step)
    t, wide = table["time"], table["v(wide)"]
    expected = [0, 0, 0, 1, 1, 0]
    ok = True
    for start, want in zip(starts, expected):
        level = np.interp(start + period * 0.45, t, wide)
        ok &= (level > 0.9 * vdd) if want else (level < 0.1 * vdd)
    for start in starts[3:5]:
        ok &= np.interp(start + period * 0.95, t, wide) < 0.1 * vdd
    edges = crossings(t, wide, vdd / 2, "both")
    edges = edges[edges > starts[0] - period / 4]
    return int(ok and edges.size == 4)


def main():
    folder = spice.workdir("build/pfd/bench")
    try:
        steps = []
        zone_up, zone_dn = dead_zones(folder, steps)
        wide_ok = wide_check(folder, zone_up, zone_dn, steps)
    except (spice.SimulationError, MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        return 1
    print("figures from the transistor schematic")
    print(f"deadzone_ps = {min(zone_up, zone_dn) * 1e12:.1f}")
    print(f"deadzone_up_ps = {zone_up * 1e12:.1f}")
    print(f"deadzone_dn_ps = {zone_dn * 1e12:.1f}")
    print(f"wide_ok = {wide_ok}")
    print(f"max_step_ps = {max(steps) * 1e12:g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
