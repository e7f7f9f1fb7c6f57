"""Ring bench: every band at five vctrl points, and starts from the latched state."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, ring, spice  # noqa: E402

START_BANDS = (0, 7)
START_VCTRL = (0.2, 0.5)


def main():
    started = time.process_time()
    folder = spice.workdir("build/ring/bench")
    settings = spice.corner()

    try:
        sweeps = []
        guess = None
        for band in ring.BANDS:
            sweeps.append(ring.sweep(band, ring.VCTRL_POINTS, folder, guesses=guess))
            guess = lower(sweeps[-1], 1.25)
        starts = []
        for band in START_BANDS:
            guess = lower(sweeps[band], 1.1)
            if guess is not None:
                guess = [guess[ring.VCTRL_POINTS.index(v)] for v in START_VCTRL]
            starts += ring.sweep(band, START_VCTRL, folder, "latched", guess)
    except spice.SimulationError as error:
        print(f"simulation failed: {error}")
        return 1

    table = np.array([[point.ghz for point in points] for points in sweeps])
    print(f"# ring bench on transistors (schematic), corner {settings['name']}, "
          f"vdd {settings['vdd']:g} V, {settings['temp']:g} C, wire {settings['wire']:g}")
    print("# frequency in GHz, one row a band code")
    print("# band " + " ".join(f"{v:7.3f}" for v in ring.VCTRL_POINTS) + "   power_mw")
    for band, points in enumerate(sweeps):
        print(f"# {band:4d} " + " ".join(f"{p.ghz:7.3f}" for p in points)
              + f"   {points[len(points) // 2].mw:.3f}")
    print("# latched starts: band, vctrl, frequency in GHz (nan for no oscillation)")
    cases = [(band, vctrl) for band in START_BANDS for vctrl in START_VCTRL]
    for (band, vctrl), point in zip(cases, starts):
        print(f"# {band} {vctrl:g} {point.ghz:.3f}")

    stuck = sum(1 for point in starts if not np.isfinite(point.ghz))
    try:
        summary = measure.band_summary(table)
        gain = measure.fine_gain(ring.VCTRL_POINTS, table)
    except measure.MeasureError as error:
        print(f"stuck_starts = {stuck}")
        print(f"measurement failed: {error}")
        return 1

    print(f"fmin_ghz = {summary['fmin']:.4f}")
    print(f"fmax_ghz = {summary['fmax']:.4f}")
    print(f"overlap_pct = {summary['overlap_pct']:.3f}")
    print(f"stuck_starts = {stuck}")
    for band in ring.BANDS:
        print(f"kvco_b{band}_ghz_per_v = {gain['fit'][band]:.4f}")
    for band in ring.BANDS:
        print(f"fine_range_b{band}_pct = {summary['fine_pct'][band]:.3f}")
    centre = len(ring.VCTRL_POINTS) // 2
    print(f"power_centre_b4_mw = {sweeps[4][centre].mw:.4f}")
    print(f"cpu_seconds = {time.process_time() - started + child_seconds():.1f}")
    return 0


def lower(points, margin):
    """Each measured frequency over a margin, or None when a point was not measured."""
    measured = [point.ghz / margin for point in points]
    return measured if all(np.isfinite(measured)) else None


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
