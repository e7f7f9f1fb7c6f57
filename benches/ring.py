"""Ring bench: every band at five vctrl points counted on the phase lines, starts from the
latched state, and the noise of the control path and the drift from -40 to 125 C at the 4 GHz
lock point. Away from the corner's own temperature, and at a point that signoff takes again for the
rows over temperature, only the ends of each band are run, unless MAJOR_RING_WHOLE=1 asks for
every figure at a crossing."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, ring, spice  # noqa: E402

START_BANDS = (0, 7)
START_VCTRL = (0.2, 0.5)
TARGET_GHZ = 4.0
RANGE_POINTS = (0.2, 0.5)

# a swept point run again through the rewritten header must agree to this share, because a longer
# count window alone moved it by under 0.005%
REPEAT_SPREAD = 5e-4


def main():
    folder = spice.workdir("build/ring/bench")
    try:
        settings = spice.corner()
        own = ring.at_own_temperature(settings)
        whole = ring.whole_set(os.environ.get("MAJOR_RING_WHOLE"))
        full = whole or (own and not ring.temperature_point(os.environ.get("SIGNOFF_HEADER")))
    except spice.SimulationError as error:
        print(f"corner settings failed: {error}")
        return 1

    # band sweep, and the latched starts at the corner's own temperature; away from it the range
    # rows need only each band's ends, because every band rises with vctrl
    grid = ring.VCTRL_POINTS if full else RANGE_POINTS
    try:
        sweeps = []
        guess = None
        for band in ring.BANDS:
            sweeps.append(ring.sweep(band, grid, folder, guesses=guess))
            guess = lower(sweeps[-1], 1.25)
        starts = []
        for band in START_BANDS if full else ():
            guess = lower(sweeps[band], 1.1)
            if guess is not None:
                guess = [guess[ring.VCTRL_POINTS.index(v)] for v in START_VCTRL]
            starts += ring.sweep(band, START_VCTRL, folder, "latched", guess)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"simulation failed: {error}")
        return 1

    print(f"# ring bench on transistors (schematic), corner {settings['name']}, "
          f"vdd {settings['vdd']:g} V, {settings['temp']:g} C, wire {settings['wire']:g}")
    if whole:
        print("# MAJOR_RING_WHOLE=1, so every figure is taken at this point, as at a crossing")
    if not full:
        where = (f"is the {settings['name']} corner's own, taken again for the rows over "
                 "temperature, whose other figures come from its own point" if own else
                 f"is not the {settings['name']} corner's own "
                 f"{spice.CORNERS[settings['name']]['temp']:g} C")
        print(f"# {settings['temp']:g} C {where}. Only the range rows are judged here: band "
              f"ends at {', '.join(f'{v:g}' for v in grid)} V only, no fine range, no latched "
              "starts and no control-path .noise")
    print(f"# trap, maximum time step {ring.TIME_STEP * 1e12:g} ps, frequency counted on ph0 to "
          f"ph7 and the taps after {ring.SETTLE * 1e9:g} ns")
    print("# frequency in GHz, one row a band code; ring power, worst phase-line and tap swing "
          f"(% of vdd) at {grid[len(grid) // 2]:g} V")
    print("# band " + " ".join(f"{v:7.3f}" for v in grid)
          + "   ring_mw  line_pct  tap_pct")
    for band, points in enumerate(sweeps):
        centre = points[len(points) // 2]
        print(f"# {band:4d} " + " ".join(f"{p.ghz:7.3f}" for p in points)
              + f"   {centre.mw:7.3f}  {centre.swing_pct:8.1f}  {centre.tap_swing_pct:7.1f}")
    if full:
        print("# latched starts: band, vctrl, frequency in GHz (nan for no oscillation)")
        cases = [(band, vctrl) for band in START_BANDS for vctrl in START_VCTRL]
        for (band, vctrl), point in zip(cases, starts):
            print(f"# {band} {vctrl:g} {point.ghz:.3f}")

    # sweep figures
    status = 0
    table = np.array([[point.ghz for point in points] for points in sweeps])
    try:
        summary = measure.band_summary(table) if full else measure.band_range(table)
        gain = measure.fine_gain(grid, table) if full else None
    except measure.MeasureError as error:
        print(f"measurement failed: {error}")
        summary = gain = None
        status = 1
    if summary is not None:
        print(f"fmin_ghz = {summary['fmin']:.4f}")
        print(f"fmax_ghz = {summary['fmax']:.4f}")
        print(f"overlap_pct = {summary['overlap_pct']:.3f}")
    if full:
        print(f"stuck_starts = {sum(1 for point in starts if not np.isfinite(point.ghz))}")
    counted = [p for p in [p for points in sweeps for p in points] + starts if np.isfinite(p.ghz)]
    if not full:
        print("# swing over the band sweep alone")
    if counted:
        print(f"swing_pct = {min(p.swing_pct for p in counted):.2f}")
        print(f"tap_swing_pct = {min(p.tap_swing_pct for p in counted):.2f}")
    else:
        print("measurement failed: no point oscillates")
        status = 1
    if gain is not None:
        for k in ring.BANDS:
            print(f"kvco_b{k}_ghz_per_v = {gain['fit'][k]:.4f}")
    if summary is not None and full:
        for k in ring.BANDS:
            print(f"fine_range_b{k}_pct = {summary['fine_pct'][k]:.3f}")
        narrow, fine = measure.least_fine_range(summary["fine_pct"])
        print(f"# least fine range in band {narrow}")
        print(f"fine_range_min_pct = {fine:.3f}")

    # lock point and the control-path noise there
    if full and summary is not None:
        try:
            band, vctrl, kvco = ring.lock_point(TARGET_GHZ, ring.VCTRL_POINTS, table)
        except measure.MeasureError as error:
            print(f"# {error} between vctrl {ring.VCTRL_POINTS[0]:g} and "
                  f"{ring.VCTRL_POINTS[-1]:g} V: no lock point, so no lock figures and no "
                  f"control-path noise")
            status = 1
        else:
            status = max(status, lock_figures(sweeps, band, vctrl, kvco, folder))
            status = max(status, drift_figures(sweeps, band, vctrl, settings["temp"], folder))

    print(f"time_step_ps = {ring.TIME_STEP * 1e12:g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return status


def lock_figures(sweeps, band, vctrl, kvco, folder):
    """Print the lock point and the control-path noise there; 1 when the noise run fails."""
    points = sweeps[band]
    power = float(np.interp(vctrl, ring.VCTRL_POINTS, [p.mw for p in points]))
    vbot = float(np.interp(vctrl, ring.VCTRL_POINTS, [p.vbot for p in points]))
    print(f"# lock point for {TARGET_GHZ:g} GHz, interpolated between the swept points")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_lock_ghz_per_v = {kvco:.4f}")
    print(f"ring_power_lock_mw = {power:.4f}")
    try:
        noise = ring.control_noise(band, vctrl, vbot, Path(folder) / "noise")
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"noise simulation failed: {error}")
        return 1
    print(f"# control path noise, bias included, referred to vctrl, footer held at {vbot:.4f} V")
    print(f"control_noise_1mhz_nv = {noise[0] * 1e9:.3f}")
    print(f"control_noise_10mhz_nv = {noise[1] * 1e9:.3f}")
    return 0


def drift_figures(sweeps, band, vctrl, temp, folder):
    """Print the lock band's drift from -40 to 125 C at the lock vctrl; 1 when it fails.

    The swept point nearest the lock vctrl is first run again at the corner's own temperature
    through the rewritten header, and must give the sweep's frequency.
    """
    points = sweeps[band]
    grid = ring.VCTRL_POINTS
    nearest = int(np.argmin(np.abs(np.array(grid) - vctrl)))
    guess = float(np.interp(vctrl, grid, [p.ghz for p in points])) / 1.25
    cpu = spice.child_cpu_seconds()
    try:
        repeat = ring.point_at_temperature(band, grid[nearest], temp, Path(folder) / "drift_own",
                                           points[nearest].ghz / 1.25)
        if not abs(repeat.ghz - points[nearest].ghz) <= REPEAT_SPREAD * points[nearest].ghz:
            raise measure.MeasureError(
                f"band {band} at {grid[nearest]:g} V and {temp:g} C gives {repeat.ghz:.4f} GHz "
                f"through the rewritten header against {points[nearest].ghz:.4f} GHz in the sweep")
        ends = [ring.point_at_temperature(band, vctrl, t, Path(folder) / f"drift_{t:g}", guess)
                for t in ring.DRIFT_TEMPERATURES]
        ghz = [point.ghz for point in ends]
        for t, f in zip(ring.DRIFT_TEMPERATURES, ghz):
            if not np.isfinite(f):
                raise measure.MeasureError(f"band {band} at {vctrl:.4f} V and {t:g} C does not "
                                           "run in step on every line")
        if ghz[0] == ghz[1]:
            raise measure.MeasureError(f"the same {ghz[0]:.4f} GHz at every temperature, so the "
                                       "temperature did not take")
        drift = measure.temperature_drift(ring.DRIFT_TEMPERATURES, ghz, TARGET_GHZ)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"drift measurement failed: {error}")
        return 1
    cold, hot = ring.DRIFT_TEMPERATURES
    print(f"# drift of band {band} at vctrl {vctrl:.4f} V, same deck and step: "
          f"{ghz[0]:.4f} GHz at {cold:g} C, {ghz[1]:.4f} GHz at {hot:g} C, "
          f"f({hot:g} C) - f({cold:g} C) = {drift['change']:+.4f} GHz, "
          f"{spice.child_cpu_seconds() - cpu:.1f} s of CPU")
    print(f"# check at {temp:g} C: band {band} at {grid[nearest]:g} V gives {repeat.ghz:.4f} GHz "
          f"against {points[nearest].ghz:.4f} GHz in the sweep")
    print(f"drift_pct = {drift['pct']:.3f}")
    return 0


def lower(points, margin):
    """Each measured frequency over a margin, or None when a point was not measured."""
    measured = [point.ghz / margin for point in points]
    return measured if all(np.isfinite(measured)) else None


if __name__ == "__main__":
    sys.exit(main())
