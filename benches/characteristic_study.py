#!/usr/bin/env python3
"""Fine walk of the detector and pump characteristic at several lengths on one drive and one
coarse walk, and the coarse walk with and without its .save line.

With MAJOR_STUDY_AGAIN set, the drive and coarse lock of the last run at the point are taken
again, the coarse walk runs once more in the other order (every vector first) and only the fine
walks of MAJOR_FINE_SETTINGS follow.
"""

import json
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ssblocks  # noqa: E402
from major import measure, pump, pumpmap, spice  # noqa: E402

# points:settle:early of each fine walk, the setting before the cut first; early is points / 2
# if left out
SETTINGS = os.environ.get("MAJOR_FINE_SETTINGS", "40:8:20,30:4:20,28:3:19")


def settings():
    walks = []
    for item in SETTINGS.split(","):
        values = [int(value) for value in item.split(":")]
        if len(values) == 2:
            values.append(values[0] // 2)
        points, settle, early = values
        if points < 5 or settle < 0 or not 0 <= early < points:
            raise measure.MeasureError(f"fine walk setting {item} out of range")
        walks.append((points, settle, early))
    return walks


@contextmanager
def every_vector(folder):
    """The characteristic deck without its .save line, so that ngspice keeps every vector."""
    deck = ssblocks.DECK
    text = deck.read_text()
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith(".save")]
    if len(lines) != len(text.splitlines()) - 1:
        raise measure.MeasureError("the characteristic deck holds no single .save line")
    copy = Path(folder) / "ss_characteristic_every_vector.sp"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("".join(lines))
    ssblocks.DECK = copy
    try:
        yield
    finally:
        ssblocks.DECK = deck


def timed(function, *args, **kwargs):
    mark = spice.child_cpu_seconds()
    result = function(*args, **kwargs)
    return result, spice.child_cpu_seconds() - mark


def coarse_figures(table, period, vdd):
    """Figures that the benches take from the coarse walk."""
    offsets, currents = ssblocks.sweep_currents(table, period)
    detector = pump.gain(offsets, currents, period, ssblocks.KSS_WINDOW)
    _, held, common = pumpmap.held_samples(table["time"], table["v(pulse)"], table["v(vsp)"],
                                           table["v(vsn)"], ssblocks.sweep_edges(), period, vdd)
    width, rises = ssblocks.pulse_width(table, vdd)
    sample_delay, _ = ssblocks.sampling_delay(table, vdd, rises)
    figures = dict(ss_lock_points=int(detector.locks),
                   coarse_lock_ps=detector.lock * 1e12 if detector.locks else float("nan"),
                   coarse_kss_ua_per_rad=detector.kss * 1e6,
                   half_swing_mv=float(np.ptp(held)) / 2 * 1e3,
                   common_mode_v=common,
                   Tp_ps=width * 1e12,
                   sample_delay_ps=sample_delay * 1e12,
                   bias_ss_ua=ssblocks.bias_current(table) * 1e6)
    for name in ssblocks.SUPPLIES[1:]:
        figures[f"{name}_uw"] = ssblocks.supply_power(table, name, vdd, period,
                                                      per_edge=name != "vddtaps") * 1e6
    return detector, currents, figures


def coarse_pair(folder, drive, vctrl, vdd, every_first):
    """The coarse walk as the deck stands and with every vector kept, in the order given."""
    runs = {}
    for every in (every_first, not every_first):
        name = "coarse_every" if every else "coarse"
        if every:
            with every_vector(folder):
                (table, period), cpu = timed(ssblocks.characteristic, folder / name, drive, vctrl)
        else:
            (table, period), cpu = timed(ssblocks.characteristic, folder / name, drive, vctrl)
        runs[every] = (table, cpu) + coarse_figures(table, period, vdd)
    return runs, period


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    tag = (f"{corner['name']}_wire{corner['wire']:g}_t{corner['temp']:g}"
           f"_r{corner['rfac']:g}_c{corner['cfac']:g}")
    folder = spice.workdir(f"build/characteristic-study/{tag}")
    state = folder / "state.json"
    again = bool(os.environ.get("MAJOR_STUDY_AGAIN"))
    print(f"# schematic, corner {corner['name']}, vdd {vdd:g} V, {corner['temp']:g} C, "
          f"rfac {corner['rfac']:g}, cfac {corner['cfac']:g}, wire {corner['wire']:g}")

    # drive
    if again:
        kept = json.loads(state.read_text())
        band, vctrl, drive = kept["band"], kept["vctrl"], kept["drive"]
        print("# drive and coarse lock of the last run at this point")
    else:
        (band, vctrl), lock_cpu = timed(ssblocks.lock_point, folder)
        drive, ring_cpu = timed(ssblocks.ring_drive, band, vctrl, folder)
        print(f"lock_search_cpu_s = {lock_cpu:.1f}")
        print(f"ring_drive_cpu_s = {ring_cpu:.1f}")
    print(f"# lock point band {band}, vctrl {vctrl:.4f} V ({drive['ghz']:.4f} GHz)")

    # coarse walk, with every vector kept as well
    runs, period = coarse_pair(folder, drive, vctrl, vdd, every_first=again)
    table, cpu, detector, currents, figures = runs[False]
    every, every_cpu, _, every_currents, every_figures = runs[True]
    print(f"coarse_cpu_s = {cpu:.1f}")
    print(f"coarse_every_vector_cpu_s = {every_cpu:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"coarse_rows = {table['time'].size}, {every['time'].size} with every vector")
    moved = {name: every_figures[name] - value for name, value in figures.items()
             if not every_figures[name] == value}
    print(f"every_vector_current_change_na = "
          f"{float(np.max(np.abs(every_currents - currents))) * 1e9:.3g}")
    print(f"every_vector_figures_moved = {len(moved)}")
    for name, change in moved.items():
        print(f"# {name} moved by {change:.4g} with every vector kept")
    if not detector.locks:
        raise measure.MeasureError("the coarse walk has no lock point, so no fine walk")
    lock = detector.lock
    if again:
        print(f"coarse_lock_change_since_last_ps = {(lock - kept['coarse_lock']) * 1e12:.3g}")
        lock = kept["coarse_lock"]
    else:
        state.write_text(json.dumps(dict(band=band, vctrl=vctrl, coarse_lock=lock,
                                         drive={k: float(v) for k, v in drive.items()}), indent=1))

    # fine walks about the coarse lock
    failed = 0
    for points, settle, early in settings():
        name = f"fine_{points}_{settle}_{early}"
        try:
            (kss, found), cpu = timed(ssblocks.fine_gain, folder / name, drive, vctrl, lock,
                                      points, settle, early)
        except measure.MeasureError as error:
            failed += 1
            print(f"# {name}: {error}")
            continue
        print(f"{name}_kss_ua_per_rad = {kss * 1e6:.6g}")
        print(f"{name}_lock_ps = {found * 1e12:.4f}")
        print(f"{name}_lock_from_coarse_ps = {(found - lock) * 1e12:+.4f}")
        print(f"{name}_cpu_s = {cpu:.1f}")
        fine = spice.read_table(folder / name / "characteristic.txt")
        cycle, _, edges, offsets = ssblocks.fine_edges(lock, points, settle, early)
        walk = ssblocks.walk_currents(fine, edges, cycle)
        np.savetxt(folder / f"{name}.csv", np.column_stack([offsets * 1e12, walk * 1e9]),
                   fmt="%.6f", delimiter=",", header="offset_ps,current_na", comments="")
    print(f"fine_walks_failed = {failed}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
