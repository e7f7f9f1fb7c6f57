"""Figures of the two-run form of lock: the ten-cycle checks, the ten-cycle correction and the
settling time against the loop equations."""

import numpy as np

from major import fit, measure
from major.measure import MeasureError

def cycle_counts(ref, ring, fbk, ring_period):
    """Rising ring and fbk edges in each reference period.

    Ring edges are counted from half a ring period before one reference edge to as much before
    the next, and fbk edges from half a reference period before, so that an edge next to a
    reference edge is counted once whichever side of it the edge falls. Returns one count of
    each for every pair of successive reference edges.
    """
    ref = measure._series(ref, "reference edges", 2)
    ring = measure._series(ring, "ring edges", 1)
    fbk = measure._series(fbk, "fbk edges", 1)
    ring_period = measure._scalar(ring_period, "ring period")
    if ring_period <= 0:
        raise MeasureError("the ring period must be positive")
    if np.any(np.diff(ref) <= 0):
        raise MeasureError("reference edges must increase strictly")
    tref = np.diff(ref)

    def count(edges, shift):
        starts, stops = ref[:-1] - shift, ref[1:] - shift
        return np.array([np.count_nonzero((edges >= a) & (edges < b)) for a, b in zip(starts, stops)])

    return count(ring, ring_period / 2), count(fbk, np.median(tref) / 2)


def correction(errors, vctrl_change, kvco):
    """Whether the loop corrects a phase error the right way over a short run.

    errors are the ring's phase errors at each reference edge (positive when the ring is late),
    vctrl_change the change of vctrl over the run and kvco the ring's gain (Hz/V). The error
    must be smaller in magnitude at the last edge than at the first, and vctrl must move the
    way that pulls the ring's edges towards the reference: up for a late ring when kvco is
    positive, down for an early one.
    """
    errors = measure._series(errors, "errors", 2)
    vctrl_change = measure._scalar(vctrl_change, "vctrl change")
    kvco = measure._scalar(kvco, "kvco")
    if errors[0] == 0 or kvco == 0:
        raise MeasureError("the run starts without an error, or the ring has no gain")
    falls = bool(abs(errors[-1]) < abs(errors[0]))
    right = bool(np.sign(vctrl_change) == np.sign(errors[0]) * np.sign(kvco))
    return dict(first=float(errors[0]), last=float(errors[-1]), falls=falls, right_sign=right)


def settle_error(times, errors, loop, count=16):
    """Settling times of a loop run's phase-step response and of the loop equations, and
    100 |t_model - t_loop| / t_loop.

    times are the reference edges of the run and errors its phase error at each (s), taken
    here against the mean of the last count, so the response ends near zero. The loop equations
    (major.loopgain.Loop) start from the same first error and are taken the same way over the
    same edges, so an unsettled tail counts alike on both sides. Both times come from
    major.fit.settling, 5% of the start error.
    """
    times = measure._series(times, "times", count + 1)
    errors = measure._series(errors, "errors", count + 1)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    errors = errors - errors[-count:].mean()
    model = fit.linear_step(loop, errors[0], times - times[0])
    model = model - model[-count:].mean()
    try:
        t_loop = fit.settling(times, errors)
        t_model = fit.settling(times, model)
    except fit.FitError as error:
        raise MeasureError(str(error)) from error
    return t_loop, t_model, 100 * abs(t_model - t_loop) / t_loop


def ten_cycle_difference(late, early):
    """Phase error of the late run less that of the early run at each reference edge.

    Both runs start from the same state, one late and one early against the same lock
    estimate, so a drift of the start frequency and an error of the lock estimate are common to
    both and leave the difference.
    """
    late = measure._series(late, "errors of the late run", 2)
    early = measure._series(early, "errors of the early run", 2)
    if late.size != early.size:
        raise MeasureError(f"{late.size} errors of the late run for {early.size} of the early run")
    return late - early


def ten_cycle_gain(difference, loop):
    """The run's correction over its reference edges against that of the loop equations.

    difference holds the phase error at each reference edge (major.lockrun.ten_cycle_difference),
    one reference period of loop apart. The run's correction is 1 - d_last / d_first, and that of
    the equations 1 - h_last / h_first with h the step response of major.fit.linear_step over the
    same edges. Returns both and 100 |c_run / c_eq - 1|.
    """
    difference = measure._series(difference, "difference", 2)
    if difference[0] == 0:
        raise MeasureError("the runs start with the same error")
    times = np.arange(difference.size) * loop.tref
    model = fit.linear_step(loop, difference[0], times)
    run = 1 - difference[-1] / difference[0]
    equations = 1 - model[-1] / model[0]
    if equations == 0:
        raise MeasureError("the loop equations make no correction over the run")
    return dict(run=float(run), equations=float(equations),
                error_pct=float(100 * abs(run / equations - 1)))
