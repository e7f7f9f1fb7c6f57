"""Ripple of vctrl in lock and the reference spur that it makes through the ring's gain."""

import math

import numpy as np

from major import measure
from major.measure import MeasureError

# samples a reference cycle on the uniform grid of the ripple
GRID_POINTS = 4000


def cycle_starts(first, period, count):
    """Start times of count whole cycles of period from first."""
    first = measure._scalar(first, "first cycle start")
    period = measure._scalar(period, "period")
    if period <= 0:
        raise MeasureError("the period must be positive")
    measure._count(count)
    return first + period * np.arange(count)


def resample(t, v, starts, period, points=GRID_POINTS):
    """v on a uniform grid of points a cycle over each cycle that starts at starts.

    Returns the grid times and the samples, one row a cycle. Every cycle must lie inside the
    waveform.
    """
    t, v = measure._waveform(t, v, "waveform")
    starts = measure._series(starts, "cycle starts")
    period = measure._scalar(period, "period")
    if period <= 0 or points < 8:
        raise MeasureError("a cycle needs a positive period and at least eight samples")
    if starts[0] < t[0] or starts[-1] + period > t[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    inside = np.count_nonzero((t >= starts[0]) & (t <= starts[-1] + period))
    if inside < 8 * starts.size:
        raise MeasureError("too few simulated points in the cycles")
    offsets = np.arange(points) * period / points
    times = starts[:, None] + offsets[None, :]
    return times, np.interp(times, t, v)


def drift(times, samples):
    """Slope (V/s) of a straight line through the cycle means, and the samples with it taken out.

    The slope is fitted over every cycle given, and the line passes through the mean of them all.
    """
    times = np.asarray(times, float)
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape != times.shape or samples.shape[0] < 2:
        raise MeasureError("the drift needs at least two cycles of samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the samples hold a value that is not finite")
    centres = times.mean(axis=1)
    slope = np.polyfit(centres, samples.mean(axis=1), 1)[0]
    return float(slope), samples - slope * (times - centres.mean())


def repeat_error(samples):
    """Largest difference of the last two cycles' ripple, each about its own mean, as a share of
    the last cycle's peak about its mean."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise MeasureError("the repeat check needs at least two cycles")
    last = samples[-1] - samples[-1].mean()
    before = samples[-2] - samples[-2].mean()
    peak = np.max(np.abs(last))
    if not peak > 0:
        raise MeasureError("the ripple is flat, so its repeat cannot be judged")
    return float(np.max(np.abs(last - before)) / peak)


def harmonics(cycle, count=3):
    """Peak amplitudes of the first count harmonics of one cycle sampled on a uniform grid."""
    cycle = np.asarray(cycle, float)
    if cycle.ndim != 1 or cycle.size < 2 * count + 2:
        raise MeasureError(f"one cycle needs at least {2 * count + 2} samples")
    if not np.all(np.isfinite(cycle)):
        raise MeasureError("the cycle holds a value that is not finite")
    spectrum = np.fft.rfft(cycle) / cycle.size
    return 2 * np.abs(spectrum[1:count + 1])


def spur_dbc(kvco, amplitude, fref, harmonic=1):
    """Sideband of the ring at harmonic times fref from vctrl ripple of that peak amplitude,
    20 log10(Kvco A / (2 n fref)), for small-index FM; kvco in Hz/V."""
    for value, name in ((kvco, "Kvco"), (amplitude, "amplitude"), (fref, "fref")):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value}")
    if harmonic < 1 or int(harmonic) != harmonic:
        raise MeasureError(f"harmonic {harmonic} is not a whole number from 1")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def cycle_charges(t, i, starts, period, window=10e-12):
    """Charge of a current over each cycle that starts at starts, and the largest magnitude of
    its mean over window.

    The peak is taken from the mean over window, because trapezoidal integration leaves the
    current through a capacitive node alternating from step to step while its charge holds.
    """
    t, i = measure._waveform(t, i, "current")
    starts = measure._series(starts, "cycle starts")
    window = measure._scalar(window, "window")
    if not 0 < window < period:
        raise MeasureError("the peak window must be positive and shorter than the cycle")
    charges, peaks = [], []
    for start in starts:
        keep = (t >= start) & (t <= start + period)
        if start < t[0] or start + period > t[-1] or keep.sum() < 8:
            raise MeasureError("a charge cycle lies outside the waveform")
        grid = np.concatenate([[start], t[keep], [start + period]])
        values = np.interp(grid, t, i)
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(grid) * 0.5 * (values[1:] + values[:-1]))])
        ends = grid[grid <= start + period - window]
        means = (np.interp(ends + window, grid, cumulative) - np.interp(ends, grid, cumulative)) / window
        charges.append(cumulative[-1])
        peaks.append(np.max(np.abs(means)))
    return np.array(charges), np.array(peaks)


def gated_charges(t, i, gate, level, start, period):
    """Charge of a current over one cycle from start, split into the time that gate lies above
    level and the rest: (inside, outside)."""
    t, i = measure._waveform(t, i, "current")
    _, gate = measure._waveform(t, gate, "gate")
    if start < t[0] or start + period > t[-1]:
        raise MeasureError("the cycle lies outside the waveform")
    grid = np.linspace(start, start + period, GRID_POINTS + 1)
    current = np.interp(grid, t, i)
    high = np.interp(grid, t, gate) > level
    if not high.any():
        raise MeasureError("the gate does not rise within the cycle")
    step = np.diff(grid)
    middle = 0.5 * (current[1:] + current[:-1])
    inside = high[1:] & high[:-1]
    return float(np.sum(middle[inside] * step[inside])), float(np.sum(middle[~inside] * step[~inside]))
