"""Figures of the two-run form of lock: the fitted ring, the ten-cycle checks and the settling
time against the loop equations."""

import math

import numpy as np

from major import fit, loopmodel, measure
from major.measure import MeasureError

# share of the swing between the two levels of a transition time
LOW_SHARE, HIGH_SHARE = 0.2, 0.8


def node_shape(t, v):
    """Low and high levels, 20-80% rise and fall times and the period of a ring node.

    The levels are the medians of the minima and maxima between successive mid-level
    crossings, so the first part of a waveform may hold any start-up.
    """
    t, v = measure._waveform(t, v, "node")
    middle = 0.5 * (v.min() + v.max())
    edges = measure.crossings(t, v, middle, "both")
    if edges.size < 8:
        raise MeasureError("fewer than eight mid-level crossings on the node")
    lows, highs = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = v[(t > start) & (t < stop)]
        if inside.size == 0:
            raise MeasureError("a half period holds no sample")
        if inside.mean() > middle:
            highs.append(inside.max())
        else:
            lows.append(inside.min())
    low, high = float(np.median(lows)), float(np.median(highs))
    swing = high - low
    if not swing > 0:
        raise MeasureError("the node does not swing")

    def transitions(first, second, edge):
        starts = measure.crossings(t, v, low + first * swing, edge)
        ends = measure.crossings(t, v, low + second * swing, edge)
        widths = [ends[ends > x][0] - x for x in starts if np.any(ends > x)]
        if len(widths) < 3:
            raise MeasureError(f"fewer than three {edge} transitions")
        return float(np.median(widths))

    rise = transitions(LOW_SHARE, HIGH_SHARE, "rise")
    fall = transitions(HIGH_SHARE, LOW_SHARE, "fall")
    rising = measure.crossings(t, v, middle, "rise")
    period = float(np.median(np.diff(rising)))
    if not (rise < period / 2 and fall < period / 2):
        raise MeasureError("a transition takes half a period or more")
    return dict(low=low, high=high, rise=rise, fall=fall, period=period)


def edge_sharpness(transition, period):
    """a of low + swing (1 + tanh(a sin(2 pi t / period))) / 2 with the given 20-80% time."""
    transition = measure._scalar(transition, "transition")
    period = measure._scalar(period, "period")
    if not 0 < transition < period / 2:
        raise MeasureError("the transition must be positive and under half a period")
    return math.atanh(HIGH_SHARE - LOW_SHARE) / math.sin(math.pi * transition / period)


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
    major.loopmodel.settling, 5% of the start error.
    """
    times = measure._series(times, "times", count + 1)
    errors = measure._series(errors, "errors", count + 1)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    errors = errors - errors[-count:].mean()
    model = fit.linear_step(loop, errors[0], times - times[0])
    model = model - model[-count:].mean()
    try:
        t_loop = loopmodel.settling(times, errors)
        t_model = loopmodel.settling(times, model)
    except fit.FitError as error:
        raise MeasureError(str(error)) from error
    return t_loop, t_model, 100 * abs(t_model - t_loop) / t_loop
