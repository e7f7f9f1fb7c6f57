#!/usr/bin/env python3
"""Behavioural loop fitted at the corner, as two command benches.

model
    The constants of the ring, the filter and the sub-sampling path at the lock point, the loop
    equations there and in every band that reaches an end of the output range, and the pump's
    lock points.

acquire
    Every constant, the charge pump, dead zone and divider included, the lock runs from
    sequencer start that give lock_us, the model's phase step against the loop equations, and
    the sub-sampling pump under mismatch on the same characteristic.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockfit  # noqa: E402
import pump as mismatch  # noqa: E402
import ssblocks  # noqa: E402
from major import fit, loopgain, loopmodel, measure, spice  # noqa: E402

STEP_ERROR = 40e-12

# the step run covers three settling times of the loop equations, within these bounds
STEP_CYCLES = (128, 512)

# the model's phase error must follow the loop equations within this share of the step at
# every reference edge; settling times alone proved fragile where an undershoot of about the
# settling band's size made them jump between its first and its last crossing
AGREEMENT = 0.1


def step_check(constants, folder):
    """The model's phase step against the loop equations: settling times (None where the run
    ends first) and the largest difference at a reference edge, as a share of the step."""
    loop = constants.loop()
    grid = np.arange(STEP_CYCLES[1] * 4) * loopmodel.TREF
    try:
        expected = fit.settling(grid, fit.linear_step(loop, STEP_ERROR, grid))
    except fit.FitError:
        expected = STEP_CYCLES[1] * loopmodel.TREF
    cycles = int(np.clip(3 * expected / loopmodel.TREF, *STEP_CYCLES))
    times, errors, _ = loopmodel.phase_step(constants, folder, STEP_ERROR, cycles)

    # the model's error is taken against the mean of its last cycles, which is off by a constant
    # where the run ends before the tail has settled; that constant is fitted by least squares
    unit = fit.linear_step(loop, 1.0, times - times[0])
    residual = errors - errors[0] * unit
    offset = -np.sum(residual * (1 - unit)) / np.sum((1 - unit) ** 2)
    errors = errors + offset
    linear = errors[0] * unit
    settled = []
    for response in (errors, linear):
        try:
            settled.append(fit.settling(times, response))
        except fit.FitError:
            settled.append(None)
    for k in range(0, len(errors), 8):
        print(f"# cycle {k:3d}: model {errors[k] * 1e12:8.2f} ps, equations {linear[k] * 1e12:8.2f} ps")
    difference = float(np.max(np.abs(errors - linear)) / abs(errors[0]))
    return settled, difference, errors[0], cycles


def range_check(constants):
    """Loop equations in every band that reaches either end of the output range inside the
    ring bench's fine range."""
    bandwidths, margins = [], []
    print("# loop equations in every band that reaches 4.0 GHz (250 MHz reference) or 4.8 GHz "
          f"(300 MHz) inside {loopmodel.FINE_LOW:g} to {loopmodel.FINE_HIGH:g} V, Kss as fitted "
          "at 4 GHz (model)")
    for target, fref in loopmodel.RANGE_ENDS:
        loops = constants.band_loops(target, fref)
        if not loops:
            print(f"# no band reaches {target / 1e9:g} GHz inside {loopmodel.FINE_LOW:g} to "
                  f"{loopmodel.FINE_HIGH:g} V")
        for band, vctrl, kvco, loop in loops:
            summary = loopgain.summary(loop)
            bandwidths.append(summary["bandwidth_mhz"])
            margins.append(summary["phase_margin_deg"])
            print(f"# {target / 1e9:g} GHz, band {band}: vctrl {vctrl:.3f} V, Kvco "
                  f"{kvco / 1e9:.3f} GHz/V, bandwidth {bandwidths[-1]:.3f} MHz, phase margin "
                  f"{margins[-1]:.1f} deg")
    if not bandwidths:
        raise fit.FitError("no band reaches either end of the output range")
    print(f"range_bandwidth_min_mhz = {min(bandwidths):.4g}")
    print(f"range_bandwidth_max_mhz = {max(bandwidths):.4g}")
    print(f"range_phase_margin_min_deg = {min(margins):.4g}")


def lock_runs(constants, folder):
    """Lock from sequencer start: from the sequencer's own preset through the band search, and
    with the lock band forced through the override register on a ring scaled so that this band
    runs 10% above and 10% below the target at the preset. Returns the runs and the failures
    found. A run fails where vctrl leaves the model's span after the preset release, or where
    the loop runs in a band that was not fitted over that span."""
    band, _, _ = constants.lock()
    cases = [("search", None, constants)]
    for name, sign in (("above", 1), ("below", -1)):
        factor = loopmodel.preset_scale(constants.tuning, band, constants.vdd,
                                        sign * loopmodel.PRESET_ERROR)
        ring = loopmodel.scaled(constants, factor)
        print(f"# {name}: every band's tuning times {factor:.5f}, so that band {band} runs "
              f"{sign * loopmodel.PRESET_ERROR:+.0%} from the target at the preset vctrl "
              f"{loopmodel.preset_vctrl(constants.vdd):.4f} V")
        reach = fit.band_lock(ring.tuning[band], loopmodel.TARGET, loopmodel.RING_VMID,
                              loopmodel.RING_VLOW, loopmodel.RING_VHIGH)
        if reach is None:
            span = fit.band_frequency(ring.tuning[band], [loopmodel.RING_VLOW, loopmodel.RING_VHIGH],
                                      loopmodel.RING_VMID, loopmodel.RING_VLOW, loopmodel.RING_VHIGH)
            print(f"# {name}: band {band} spans {span[0] / 1e9:.4f} to {span[1] / 1e9:.4f} GHz over "
                  f"{loopmodel.RING_VLOW:g} to {loopmodel.RING_VHIGH:g} V and does not reach the target "
                  "there, so the model locks on the tangent beyond the fitted span")
        else:
            print(f"# {name}: band {band} reaches the target at vctrl {reach[0]:.4f} V")
        cases.append((name, band, ring))

    runs, failures = [], []
    low, high = loopmodel.RING_VLOW, loopmodel.RING_VHIGH
    for name, override, ring in cases:
        start = spice.cpu_seconds()
        lock, error, preset, after = loopmodel.lock_run(ring, folder / name, band=override)
        runs.append(loopmodel.LockRun(name, preset, lock, error, loopmodel.LOCK_STEP,
                                      spice.cpu_seconds() - start))
        how = "band search from band 0" if override is None else f"band {override} by override"
        print(f"# lock run {name}: {how}, major_ctrl through d_cosim, preset ring "
              f"{preset / 1e9:.4f} GHz, {loopmodel.LOCK_STEP * 1e12:g} ps maximum step")
        print(f"lock_{name}_preset_ghz = {preset / 1e9:.5g}")
        print(f"lock_{name}_preset_error_pct = {(preset / loopmodel.TARGET - 1) * 100:.4g}")
        if error is not None:
            print(f"lock_{name}_flag_error_ps = {error * 1e12:.3f}")
        if lock is None:
            print(f"# lock run {name}: no lock within the run (no lasting lock flag, or the phase "
                  f"error not inside 5 ps by its last {loopmodel.TAIL_CYCLES // 2} cycles)")
        else:
            print(f"lock_{name}_us = {lock * 1e6:.4g}")
        print(f"lock_{name}_max_step_ps = {loopmodel.LOCK_STEP * 1e12:g}")
        print(f"lock_{name}_cpu_s = {runs[-1].cpu:.1f}")

        # vctrl and band against the fitted span
        try:
            margin = loopmodel.span_margin(after.vctrl, low, high)
        except fit.FitError as error:
            failures.append(f"lock run {name}: {error}, so its lock time cannot be trusted")
            continue
        print(f"# lock run {name}: vctrl {after.vctrl.min():.4f} to {after.vctrl.max():.4f} V from "
              f"the preset release to the end of the run, fitted span {low:g} to {high:g} V")
        print(f"lock_{name}_span_margin_mv = {margin * 1e3:.4g}")
        if margin < 0:
            failures.append(f"lock run {name}: vctrl left the fitted span {low:g} to {high:g} V by "
                            f"{-margin * 1e3:.1f} mV, so the ring model ran on its tangent there")
        bands = ", ".join(map(str, after.bands))
        outside = [band for band in after.bands if band not in ring.spanned]
        print(f"# lock run {name}: band {bands} after the preset release, band "
              f"{', '.join(map(str, sorted(ring.spanned)))} fitted over the span")
        if not after.bands:
            failures.append(f"lock run {name}: no band read after the preset release")
        elif outside:
            failures.append(f"lock run {name}: the loop ran in band "
                            f"{', '.join(map(str, outside))} after the preset release, which was "
                            f"fitted over {blockfit.COARSE_POINTS[0]:g} to "
                            f"{blockfit.COARSE_POINTS[-1]:g} V only")
    return runs, failures


def print_constants(constants, acquisition):
    c = spice.corner()
    what = "every block" if acquisition else "the ring, the filter and the sub-sampling path"
    print(f"# constants of {what}, fitted to the schematic blocks at {c['name']}, vdd "
          f"{c['vdd']:g} V, {c['temp']:g} C, wire {c['wire']:g}")
    for name, value, unit in constants.table():
        print(f"{name} = {value:.5g}")
    measured = [band for band, tuning in enumerate(constants.tuning) if tuning is not None]
    spanned = ", ".join(map(str, sorted(constants.spanned)))
    print(f"# ring tuning of bands {', '.join(map(str, measured))} from {constants.ring_runs} ring "
          "runs (schematic, maximum step in ring_max_step_ps), band "
          f"{spanned} at {', '.join(f'{v:g}' for v in constants.lock_points)} V and the others at "
          f"{', '.join(f'{v:g}' for v in blockfit.COARSE_POINTS)} V")
    print(f"ring_tuning_cpu_s = {constants.ring_cpu:.1f}")
    band, vctrl, kvco = constants.lock()
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"lock_kvco_ghz_per_v = {kvco / 1e9:.4g}")

    drive = constants.drive
    print(f"# kss from the detector and pump (schematic) with taps driven by n0 of a transistor "
          f"ring run at band {drive['band']}, vctrl {drive['vctrl']:.4f} V ({drive['ghz']:.4f} GHz), "
          f"vctrl held there and sscp fed by the bias block ({drive['bias'] * 1e6:.3f} uA), "
          f"fitted on a walk of {ssblocks.FINE_STEP * 1e12:g} ps a cycle about the lock point of "
          f"the {ssblocks.STEP * 1e12:g} ps walk")
    ssblocks.print_drive(drive, drive["node"])
    for name, step in constants.steps.items():
        print(f"{name}_max_step_ps = {step * 1e12:g}")
    print(f"ss_ring_cpu_s = {drive['ring_cpu']:.1f}")
    print(f"ss_characteristic_cpu_s = {drive['characteristic_cpu']:.1f}")


def loop_figures(constants):
    """Loop equations at the lock point and the range check."""
    detector = constants.detector
    drive = constants.drive
    print(f"ss_lock_points = {int(detector.locks)}")
    summary = loopgain.summary(constants.loop())
    if detector.locks:
        print("# loop equations at the fitted constants, sub-sampling mode (model)")
    else:
        summary["phase_margin_deg"] = loopgain.margin_bound(constants.loop())
        print(f"# no lock point: with vctrl held at {drive['vctrl']:.4f} V the sub-sampling pump current stays "
              f"between {detector.lowest * 1e6:.4f} and {detector.highest * 1e6:.4f} uA over the ring "
              f"period (mean {detector.mean * 1e6:.4f} uA), so its offset exceeds its swing and the "
              "loop cannot hold lock in sub-sampling mode there")
        print(f"# kss is the slope of the steepest falling stretch (at {detector.fitted_at * 1e12:.1f} ps), "
              "the most gain this pump gives; the loop equations at it give bandwidth, crossover and "
              "slowest pole, and phase_margin_deg is the highest they give at any gain up to it, "
              "an upper bound (model)")
    print(f"bandwidth_mhz = {summary['bandwidth_mhz']:.4g}")
    print(f"phase_margin_deg = {summary['phase_margin_deg']:.4g}")
    print(f"crossover_mhz = {summary['crossover_mhz']:.4g}")
    print(f"slowest_tau_ns = {summary['slowest_tau_ns']:.4g}")
    if detector.locks:
        range_check(constants)


def step_figures(constants, folder):
    """The model's phase step against the loop equations; returns the failures found."""
    if not constants.detector.locks:
        print("# no phase step, since the loop has no lock point to settle to")
        return []
    settled, difference, start_error, cycles = step_check(constants, folder)
    print(f"# phase step of {start_error * 1e12:.1f} ps on the behavioural loop, "
          f"{cycles} cycles at a {loopmodel.MAX_STEP * 1e12:g} ps maximum step")
    for name, value in zip(("model", "equations"), settled):
        if value is None:
            print(f"# the {name} response is not inside 5% of the step by the end of the run")
        else:
            print(f"step_settle_{name}_ns = {value * 1e9:.4g}")
    print(f"step_difference_pct = {difference * 100:.3g}")
    print(f"step_max_step_ps = {loopmodel.MAX_STEP * 1e12:g}")
    if difference > AGREEMENT:
        return [f"the model's phase step departs from the loop equations by {difference:.0%} of "
                f"the step, more than {AGREEMENT:.0%}"]
    return []


def lock_figures(constants, folder):
    """lock_us, the longest of the lock runs from sequencer start; returns the failures found."""
    if not constants.detector.locks:
        print("# the sub-sampling pump has no lock point at the preset vctrl, so the runs below "
              "cannot hold lock in sub-sampling mode")
    try:
        runs, failures = lock_runs(constants, folder)
    except loopmodel.LogicMissing as missing:
        return [f"lock_us cannot be produced: {missing}"]
    worst = loopmodel.worst_lock(runs)
    if worst.lock is None:
        bound = loopmodel.LOCK_RUN - loopmodel.RELEASE
        print(f"# the {worst.name} run did not lock: lock_us is its run length, a lower bound")
        print(f"lock_us = {bound * 1e6:.4g}")
    else:
        print(f"# lock_us is the longest of the {len(runs)} runs, the {worst.name} run")
        print(f"lock_us = {worst.lock * 1e6:.4g}")
    print(f"max_step_ps = {loopmodel.LOCK_STEP * 1e12:g}")
    return failures


def main(mode):
    start = spice.cpu_seconds()
    c = spice.corner()
    suffix = "" if c["wire"] == 1 else f"_wire{c['wire']:g}"
    folder = spice.workdir(f"build/{mode}_bench/{c['name']}{suffix}")
    acquisition = mode == "acquire"

    constants = blockfit.measure_blocks(folder, acquisition)
    print_constants(constants, acquisition)
    if acquisition:
        failures = lock_figures(constants, folder / "lock")
        failures += step_figures(constants, folder / "step")
        mismatch.figures(folder / "mismatch", constants)
    else:
        failures = []
        loop_figures(constants)

    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


MODES = ("model", "acquire")


if __name__ == "__main__":
    mode = sys.argv[1] if sys.argv[1:] else "model"
    if mode not in MODES or len(sys.argv) > 2:
        print(f"usage: model.py [{' | '.join(MODES)}]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(mode))
    except (spice.SimulationError, measure.MeasureError, fit.FitError, loopgain.LoopError,
            mismatch.pumpmap.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
