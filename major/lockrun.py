"""Figures of the lock runs: the ten-cycle checks, the ten-cycle correction, the settling time
against the loop equations and the fit of a whole run to them."""

from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar

from major import fit, measure
from major.measure import MeasureError

# span of the loop gain searched by whole_run_fit, as factors of the model's
GAIN_SPAN = (0.1, 10.0)
GAIN_GRID = 33
LEAST_FIT_POINTS = 24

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


def _basis(loop, times, gain):
    """Responses of the loop at gain times its Kss to a 1 ps step and to a start 1 ppm fast."""
    scaled = replace(loop, kss=loop.kss * gain)
    responses = fit.linear_responses(scaled, [(1e-12, 0.0), (0.0, 1e-6 * 16 / loop.tref)], times)
    return responses[:, 0], responses[:, 1]


def _least_squares(loop, times, errors, gain):
    step, fast = _basis(loop, times, gain)
    matrix = np.column_stack([step, fast, np.ones_like(times)])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, errors, rcond=None)
    solution = solution / scale
    residual = errors - matrix @ solution
    return solution, residual, step, fast


def whole_run_fit(times, errors, loop):
    """The loop equations fitted to a whole run's phase errors, with the loop gain, the start
    error, the start frequency and the lock offset free.

    times are the reference edges and errors the ring's phase error at each (s, positive when
    the ring is late). The response is e(t) = offset + a h(t) + b g(t), with h the response of
    major.fit.linear_response to a 1 ps step and g that to a start 1 ppm fast, both at gain
    times the model's Kss. a, b and the offset are linear and solved for each gain, and the gain
    is searched over GAIN_SPAN. A leakage into vctrl that is constant from the start only moves
    the lock, so the offset takes it up.

    The run is also held to the equations at the model's own gain: with the fitted start
    frequency and offset taken out of the run, its settling time (major.fit.settling) against
    that of a phase step of the equations from the same first error, 100 |t_model - t_run| /
    t_run.
    """
    times = measure._series(times, "times", LEAST_FIT_POINTS)
    errors = measure._series(errors, "errors", LEAST_FIT_POINTS)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase strictly")
    if np.ptp(errors) == 0:
        raise MeasureError("the run holds no response")
    t = times - times[0]

    def cost(log_gain):
        _, residual, _, _ = _least_squares(loop, t, errors, float(np.exp(log_gain)))
        return float(np.sum(residual ** 2))

    grid = np.linspace(np.log(GAIN_SPAN[0]), np.log(GAIN_SPAN[1]), GAIN_GRID)
    costs = np.array([cost(x) for x in grid])
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasureError(f"the fitted gain lies at the end of {GAIN_SPAN[0]:g} to "
                           f"{GAIN_SPAN[1]:g} times the model's")
    search = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options=dict(xatol=1e-5))
    gain = float(np.exp(search.x))
    (start, ppm, offset), residual, step, fast = _least_squares(loop, t, errors, gain)

    # the run as a phase step at its own start error, against the equations at the model's gain
    stepped = errors - ppm * fast - offset
    model = fit.linear_step(loop, stepped[0], t)
    try:
        t_run = fit.settling(t, stepped)
        t_model = fit.settling(t, model)
    except fit.FitError as error:
        raise MeasureError(str(error)) from error
    return dict(gain_ratio=gain, start_error=float(start * 1e-12), start_ppm=float(ppm),
                lock_offset=float(offset), rms=float(np.sqrt(np.mean(residual ** 2))),
                fitted=errors - residual, t_run=t_run, t_model=t_model,
                settle_pct=float(100 * abs(t_model - t_run) / t_run))
