"""Dead zone and wide flag of the PFD, from the schematic."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import spice  # noqa: E402
from major.measure import crossings  # noqa: E402

PERIOD = 4e-9
EDGE = 25e-12
LEAD = 2  # settling cycles before the first measured one
COARSE = np.arange(100e-12, 901e-12, 50e-12)
FINE_STEPS = 8
FINE_ROUNDS = 2
MARGIN = 100e-12


def pwl(edges, vdd, stop):
    """Square wave with one rising edge at each time in edges, high for half a period."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def toggles(times, vdd, stop):
    level = 0.0
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, level), (t + EDGE, vdd - level)]
        level = vdd - level
    points.append((stop, level))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def driver(name, source, node):
    """200 Ohm source impedance into a two-fin receiver inverter, then a second one."""
    return (f"v{name} {name}_src 0 pwl({source})\n"
            f"r{name} {name}_src {name}_pad 200\n"
            f"N{name}1 {name}_b {name}_pad vss vss nmos_rvt l=20n nfin=2\n"
            f"N{name}2 {name}_b {name}_pad vdd vdd pmos_rvt l=20n nfin=2\n"
            f"N{name}3 {node} {name}_b vss vss nmos_rvt l=20n nfin=2\n"
            f"N{name}4 {node} {name}_b vdd vdd pmos_rvt l=20n nfin=2\n")


def load(node):
    return (f"Nl{node}1 {node}_load {node} vss vss nmos_rvt l=20n nfin=2\n"
            f"Nl{node}2 {node}_load {node} vdd vdd pmos_rvt l=20n nfin=2\n"
            f"Cl{node} {node} vss 1f\n")


def simulate(folder, name, offsets, dz_en, clear_times=()):
    """One transient with a reference cycle for each fbk offset (positive: ref leads)."""
    vdd = spice.corner()["vdd"]
    cycles = LEAD + len(offsets)
    stop = (cycles + 1) * PERIOD
    ref_edges = [PERIOD * (k + 0.5) for k in range(cycles)]
    fbk_edges = [t + o for t, o in zip(ref_edges, [0.0] * LEAD + list(offsets))]
    deck = (f"* pfd {name}\n.include {spice.header(folder)}\n.include {spice.cells(folder, ['pfd'])}\n"
            f"vdd vdd 0 {vdd}\nvss vss 0 0\nvdz dz_en 0 {vdd * dz_en}\n"
            + driver("ref", pwl(ref_edges, vdd, stop), "ref")
            + driver("fbk", pwl(fbk_edges, vdd, stop), "fbk")
            + driver("clr", toggles(clear_times, vdd, stop), "wide_clr")
            + "Xpfd ref fbk dz_en wide_clr up dn wide vdd vss pfd\n"
            + load("up") + load("dn") + load("wide")
            + ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 2p {stop:.6g} uic\nwrdata {name}.txt v(ref) v(up) v(dn) v(wide)\n"
            "echo MAJOR END\n.endc\n.end\n")
    spice.run(deck, folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    return table, ref_edges[LEAD:], vdd


def quiet(table, starts, vdd):
    """For each measured cycle, whether up and dn both stay below mid-supply."""
    t = table["time"]
    result = []
    for start in starts:
        window = (t > start - PERIOD / 4) & (t < start + PERIOD / 2)
        if not window.any():
            raise spice.SimulationError("measured cycle lies outside the run")
        peak = max(table["v(up)"][window].max(), table["v(dn)"][window].max())
        result.append(peak < vdd / 2)
    return np.array(result)


def dead_zone(folder, sign):
    """Largest offset with no output pulse, by a coarse sweep and fixed rounds of bisection."""
    label = "up" if sign > 0 else "dn"
    table, starts, vdd = simulate(folder, f"coarse_{label}", sign * COARSE, dz_en=1)
    ok = quiet(table, starts, vdd)
    if ok.all() or not ok[0]:
        raise spice.SimulationError(f"{label}: dead zone outside the coarse range")
    first = int(np.argmin(ok))
    if not ok[:first].all() or ok[first:].any():
        raise spice.SimulationError(f"{label}: output pulses do not grow with the offset")
    low, high = COARSE[first - 1], COARSE[first]
    for rounds in range(FINE_ROUNDS):
        points = low + (high - low) * np.arange(1, FINE_STEPS + 1) / (FINE_STEPS + 1)
        table, starts, vdd = simulate(folder, f"fine_{label}{rounds}", sign * points, dz_en=1)
        ok = quiet(table, starts, vdd)
        quiet_points = points[ok]
        loud_points = points[~ok]
        if quiet_points.size:
            low = quiet_points.max()
        if loud_points.size:
            high = loud_points.min()
        if loud_points.size and quiet_points.size and quiet_points.max() > loud_points.min():
            raise spice.SimulationError(f"{label}: output pulses do not grow with the offset")
    return low


def wide_check(folder, zone_up, zone_dn):
    """The flag must follow pulses 100 ps over the dead zone and ignore those 100 ps under."""
    offsets = [0.0, zone_up - MARGIN, -(zone_dn - MARGIN), zone_up + MARGIN, -(zone_dn + MARGIN), 0.0]
    starts = [PERIOD * (LEAD + k + 0.5) for k in range(len(offsets))]
    clear_times = [PERIOD * (LEAD - 1)] + [s + PERIOD / 2 for s in starts[3:5]]
    table, starts, vdd = simulate(folder, "wide", offsets, dz_en=0, clear_times=clear_times)
    t, wide = table["time"], table["v(wide)"]
    expected = [0, 0, 0, 1, 1, 0]
    ok = True
    for start, want in zip(starts, expected):
        level = np.interp(start + PERIOD * 0.45, t, wide)
        ok &= (level > 0.9 * vdd) if want else (level < 0.1 * vdd)
    for start in starts[3:5]:
        ok &= np.interp(start + PERIOD * 0.95, t, wide) < 0.1 * vdd
    edges = crossings(t, wide, vdd / 2, "both")
    return int(ok and edges.size == 4)


def main():
    folder = spice.workdir("build/pfd/bench")
    try:
        zone_up = dead_zone(folder, +1)
        zone_dn = dead_zone(folder, -1)
        wide_ok = wide_check(folder, zone_up, zone_dn)
    except spice.SimulationError as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        return 1
    print("source = schematic")
    print(f"deadzone_ps = {min(zone_up, zone_dn) * 1e12:.1f}")
    print(f"deadzone_up_ps = {zone_up * 1e12:.1f}")
    print(f"deadzone_dn_ps = {zone_dn * 1e12:.1f}")
    print(f"wide_ok = {wide_ok}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
