"""CPU of the fixed host-speed decks in speed/, each in its own ngspice process, side by side.

    python3 -m major.speed build/speed [--jobs N] [--deck NAME ...]

Writes speed.json in the folder only when every deck ran to its end and measured its figure
within the tolerance of its frozen value. major.cpu divides the sign-off's CPU by the median
ratio of the decks' CPU to their baselines.
"""

import argparse
import json
import multiprocessing
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from major import measure, ring, spice

FOLDER = spice.ROOT / "speed"
FILE = "speed.json"
VDD = 0.7
GRID = 4e9

# frozen figures of each deck at commit d73595c on ngspice 45, and the tolerance of each; the
# pfd's count is of the cycles that pass a pulse, up and dn together
RING_GHZ = 3.8680
RING_TOLERANCE = 0.002
PFD_ZONE_PS = (281.06, 283.44)
PFD_LOUD = 34
PFD_TOLERANCE_PS = 2.0
SETTLE_ERROR_PS = -38.898
SETTLE_TOLERANCE_PS = 0.5
SETTLE_EDGES = 11

RING_SETTLE = 0.3e-9
PFD_LEAST_WIDTH = 60e-12


class SpeedError(ValueError):
    pass


def ring_figure(table):
    """Common frequency (GHz) of ph0, ph4 and tap0 after RING_SETTLE; nan when they differ."""
    lines = [table[name] for name in ("v(ph0)", "v(ph4)", "v(tap0)")]
    hz, _ = ring.line_figures(table["time"], lines, VDD, RING_SETTLE)
    return ring.common_frequency(hz) / 1e9


def pulse_widths(t, v, level):
    """Start and width of each pulse of v above level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    pulses = []
    for start in rises:
        ends = falls[falls > start]
        if ends.size:
            pulses.append((start, ends[0] - start))
    return pulses


def pfd_figure(table):
    """Dead-zone offset (ps) of up and dn and the number of cycles that passed a pulse.

    In each cycle the leading clock's output passes a pulse only when its lead exceeds the dead
    zone, and its width then falls short of the lead by a fixed amount, which is the figure:
    the mean over those cycles of lead less width.
    """
    t = table["time"]
    level = VDD / 2
    ref = measure.crossings(t, table["v(ref)"], level, "rise")
    fbk = measure.crossings(t, table["v(fbk)"], level, "rise")
    if ref.size < 2 or ref.size != fbk.size:
        raise SpeedError(f"{ref.size} ref and {fbk.size} fbk edges")
    zones, loud = [], 0
    for output, sign in (("v(up)", +1), ("v(dn)", -1)):
        pulses = pulse_widths(t, table[output], level)
        shortfalls = []
        for r, f in zip(ref, fbk):
            lead = (f - r) * sign
            if lead <= 0:
                continue
            widths = [w for s, w in pulses if min(r, f) - 50e-12 <= s <= max(r, f) + 50e-12]
            widths = [w for w in widths if w > PFD_LEAST_WIDTH]
            if widths:
                shortfalls.append(lead - max(widths))
        if not shortfalls:
            raise SpeedError(f"{output} passes no pulse")
        zones.append(float(np.mean(shortfalls)) * 1e12)
        loud += len(shortfalls)
    return zones, loud


def settle_figure(table):
    """Phase error of ph0 against the 4 GHz grid at the last reference edge (ps), and the number
    of reference edges."""
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], VDD / 2, "rise")
    ring_edges = measure.crossings(t, table["v(ph0)"], VDD / 2, "rise")
    offsets = measure.edge_offsets(ref, ring_edges, 1 / GRID)
    return float(offsets[-1]) * 1e12, int(ref.size)


def check_ring(table):
    ghz = ring_figure(table)
    if not abs(ghz - RING_GHZ) <= RING_TOLERANCE * RING_GHZ:
        raise SpeedError(f"ring runs at {ghz:.4f} GHz against {RING_GHZ} GHz frozen "
                         f"(tolerance {RING_TOLERANCE:.1%})")
    return dict(figure="ring_ghz", value=round(ghz, 5), frozen=RING_GHZ)


def check_pfd(table):
    zones, loud = pfd_figure(table)
    if loud != PFD_LOUD:
        raise SpeedError(f"{loud} cycles passed a pulse against {PFD_LOUD} frozen")
    for name, zone, frozen in zip(("up", "dn"), zones, PFD_ZONE_PS):
        if not abs(zone - frozen) <= PFD_TOLERANCE_PS:
            raise SpeedError(f"{name} dead-zone offset {zone:.2f} ps against {frozen} ps frozen "
                             f"(tolerance {PFD_TOLERANCE_PS} ps)")
    return dict(figure="deadzone_up_dn_ps", value=[round(z, 3) for z in zones],
                frozen=list(PFD_ZONE_PS))


def check_settle(table):
    error, edges = settle_figure(table)
    if edges != SETTLE_EDGES:
        raise SpeedError(f"{edges} reference edges against {SETTLE_EDGES}")
    if not abs(error - SETTLE_ERROR_PS) <= SETTLE_TOLERANCE_PS:
        raise SpeedError(f"last phase error {error:.3f} ps against {SETTLE_ERROR_PS} ps frozen "
                         f"(tolerance {SETTLE_TOLERANCE_PS} ps)")
    return dict(figure="last_error_ps", value=round(error, 4), frozen=SETTLE_ERROR_PS)


# deck, its data file and its check
DECKS = {
    "ring": ("ring_run.sp", "ring_run.txt", check_ring),
    "settle": ("settle_slice.sp", "settle_slice.txt", check_settle),
    "pfd": ("pfd_slice.sp", "pfd_slice.txt", check_pfd),
}


def prepare(folder):
    """A run folder with the frozen files and the kit's tt models."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in FOLDER.glob("*.sp"):
        shutil.copyfile(path, folder / path.name)
    models = spice.KIT / "models" / "ngspice" / "7nm_TT.pm"
    if not models.exists() or not spice.OSDI.exists():
        raise SpeedError(f"the kit's tt models or OSDI are missing under {spice.KIT}")
    (folder / "models.spice").write_text(f".include {models}\n")
    return folder


def run_deck(name, folder):
    """Run one deck in a fresh process; returns its CPU, wall time and checked figure.

    The CPU is that of the ngspice child alone, read as the benches read theirs, so this must
    run in a process of its own with no other child.
    """
    deck, data, check = DECKS[name]
    path = prepare(Path(folder) / name)
    started = time.monotonic()
    before = spice.child_cpu_seconds()
    spice.run((path / deck).read_text(), path, Path(deck).stem, timeout=1200)
    cpu = spice.child_cpu_seconds() - before
    wall = time.monotonic() - started
    try:
        result = check(spice.read_table(path / data))
    except SpeedError as error:
        raise SpeedError(f"{error}, after {cpu:.1f} s of CPU") from error
    return dict(result, cpu_s=round(cpu, 2), wall_s=round(wall, 1))


def _worker(arguments):
    name, folder = arguments
    try:
        return name, run_deck(name, folder), None
    except (spice.SimulationError, measure.MeasureError, SpeedError, OSError, KeyError) as error:
        return name, None, f"{name}: {error}"


def run_all(folder, names, jobs):
    # a fresh process for each deck keeps each child CPU figure its own
    with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
        results = pool.map(_worker, [(name, folder) for name in names], chunksize=1)
    failures = [error for _, _, error in results if error]
    if failures:
        raise SpeedError("; ".join(failures))
    return {name: result for name, result, _ in results}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m major.speed")
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=len(DECKS))
    parser.add_argument("--deck", action="append", choices=list(DECKS))
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / FILE
    output.unlink(missing_ok=True)
    names = options.deck or list(DECKS)
    try:
        decks = run_all(folder, names, max(1, min(options.jobs, len(names))))
    except SpeedError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    for name, result in decks.items():
        print(f"{name}: {result['cpu_s']:.1f} s of CPU, {result['wall_s']:.0f} s, "
              f"{result['figure']} {result['value']} (frozen {result['frozen']})")
    output.write_text(json.dumps(dict(decks=decks, jobs=options.jobs), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
