"""Edge times and the figures built on them."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name, minimum=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _waveform(t, v, name="waveform", minimum=2):
    t = _series(t, "time", minimum)
    v = _series(v, name, minimum)
    if t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points and {name} {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise MeasureError(f"count must be an integer of at least 2, not {count!r}")
    return int(count)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is rise, fall or both."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge}")
    t0, t1, v0, v1 = t[change], t[change + 1], v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising edges, skipping the first few."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _bands(freqs, least=3):
    if freqs is None:
        raise MeasureError("band frequencies are missing")
    try:
        table = np.asarray(freqs, float)
    except (TypeError, ValueError) as error:
        raise MeasureError("band frequencies are not numeric") from error
    if table.ndim == 1:
        table = table[np.newaxis, :]
    if table.ndim != 2 or table.shape[1] < least:
        raise MeasureError(f"band frequencies of shape {table.shape} need at least {least} points "
                           "a band")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("band frequencies hold non-finite or non-positive values")
    return table


def band_range(freqs):
    """Range and overlap of a banded oscillator whose bands each rise or fall with the control,
    from at least the two ends of each band (freqs as for band_summary)."""
    table = _bands(freqs, least=2)
    if table.shape[0] < 2:
        raise MeasureError("at least two bands are needed for an overlap")

    low, high = table.min(axis=1), table.max(axis=1)
    floor = np.maximum(low[:-1], low[1:])
    overlaps = (np.minimum(high[:-1], high[1:]) - floor) / floor * 100
    return dict(fmin=float(low.min()), fmax=float(high.max()), overlap_pct=float(overlaps.min()),
                overlaps_pct=overlaps, worst_pair=int(np.argmin(overlaps)))


def band_summary(freqs):
    """Range, overlap and fine range of a banded oscillator.

    freqs[band][point] holds the frequency of each band code at each control point, in GHz.
    overlap_pct is the least overlap of adjacent codes, negative for a gap, and fine_pct is each
    band's span as a share of its value at the middle control point.
    """
    table = _bands(freqs)
    if table.shape[0] < 2:
        raise MeasureError("at least two bands are needed for an overlap")

    low, high = table.min(axis=1), table.max(axis=1)
    floor = np.maximum(low[:-1], low[1:])
    overlaps = (np.minimum(high[:-1], high[1:]) - floor) / floor * 100

    points = table.shape[1]
    middle = 0.5 * (table[:, (points - 1) // 2] + table[:, points // 2])
    fine = (high - low) / middle * 100

    return dict(fmin=float(low.min()), fmax=float(high.max()), overlap_pct=float(overlaps.min()),
                overlaps_pct=overlaps, worst_pair=int(np.argmin(overlaps)), fine_pct=fine)


def fine_gain(vctrl, freqs):
    """Tuning gain of each band in GHz/V.

    fit is the slope of a straight-line fit, and peak the local slope of largest magnitude
    between adjacent control points, with its sign.
    """
    table = _bands(freqs)
    vctrl = _series(vctrl, "vctrl", 3)
    if vctrl.size != table.shape[1]:
        raise MeasureError(f"vctrl has {vctrl.size} points and the bands {table.shape[1]}")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl must increase strictly")

    fit = np.array([np.polyfit(vctrl, band, 1)[0] for band in table])
    local = np.diff(table, axis=1) / np.diff(vctrl)
    peak = local[np.arange(local.shape[0]), np.argmax(np.abs(local), axis=1)]
    return dict(fit=fit, peak=peak)


def least_fine_range(fine_pct):
    """Band and value of the smallest fine range; the lower band wins a tie."""
    fine = _series(fine_pct, "fine ranges")
    band = int(np.argmin(fine))
    return band, float(fine[band])


def temperature_drift(temps, frequencies, reference):
    """Frequency change between two temperatures, as a share of reference in %.

    Returns pct, the magnitude, and change, the frequency at the hotter temperature less that at
    the colder one, in the units of frequencies.
    """
    temps = _series(temps, "temperatures", 2)
    frequencies = _series(frequencies, "frequencies", 2)
    reference = _scalar(reference, "reference")
    if temps.size != 2 or frequencies.size != 2:
        raise MeasureError("exactly two temperatures and two frequencies are needed")
    if temps[0] == temps[1]:
        raise MeasureError("the two temperatures are the same")
    if np.any(frequencies <= 0) or reference <= 0:
        raise MeasureError("frequencies and reference must be positive")
    cold, hot = np.argsort(temps)
    change = float(frequencies[hot] - frequencies[cold])
    return dict(pct=abs(change) / reference * 100, change=change)


def edge_offsets(ref_edges, ring_edges, period):
    """Time from each reference edge to the nearest ring edge (positive when the ring is late).

    Each offset is unwrapped by whole periods against the one before, so a slow drift across
    half a period keeps growing instead of jumping by a period.
    """
    reference = _series(ref_edges, "reference edges", 1)
    ring = _series(ring_edges, "ring edges", 2)
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(ring) <= 0):
        raise MeasureError("edge times must increase strictly")

    index = np.clip(np.searchsorted(ring, reference), 1, ring.size - 1)
    before, after = ring[index - 1] - reference, ring[index] - reference
    nearest = np.where(np.abs(before) <= np.abs(after), before, after)
    if np.any(np.abs(nearest) > period):
        raise MeasureError("a reference edge lies beyond the ring edges")

    offsets = nearest.copy()
    for k in range(1, offsets.size):
        offsets[k] -= period * np.round((offsets[k] - offsets[k - 1]) / period)
    return offsets


def wander(offsets, count=16):
    """Peak-to-peak of the last count offsets."""
    count = _count(count)
    offsets = _series(offsets, "offsets", count)
    tail = offsets[-count:]
    return float(tail.max() - tail.min())


def start_error(offsets, count=16):
    """Distance of the first offset from the mean of the last count offsets."""
    count = _count(count)
    offsets = _series(offsets, "offsets", count + 1)
    return float(abs(offsets[0] - offsets[-count:].mean()))


def average_power(t, v, i, t_start, t_stop):
    """Mean of v*i from t_start to t_stop, by the trapezoidal rule on the given time points.

    i is the current drawn from the supply, positive when it flows out of the supply's positive
    terminal into the circuit. ngspice reports the current of a voltage source the other way,
    so pass -i(vdd). A negative mean power is taken as a sign slip and fails.
    """
    t, v = _waveform(t, v, "voltage")
    t, i = _waveform(t, i, "current")
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the waveform, "
                           f"{t[0]:g} to {t[-1]:g} s")

    power = v * i
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))
    if mean < 0:
        raise MeasureError(f"average power {mean:g} W is negative, so the current sign is reversed")
    return mean


# share of the swing between the two levels of a transition time
LOW_SHARE, HIGH_SHARE = 0.2, 0.8


def node_shape(t, v):
    """Low and high levels, 20-80% rise and fall times and the period of a ring node.

    The levels are the medians of the minima and maxima between successive mid-level
    crossings, so the first part of a waveform may hold any start-up.
    """
    t, v = _waveform(t, v, "node")
    middle = 0.5 * (v.min() + v.max())
    edges = crossings(t, v, middle, "both")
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
        starts = crossings(t, v, low + first * swing, edge)
        ends = crossings(t, v, low + second * swing, edge)
        widths = [ends[ends > x][0] - x for x in starts if np.any(ends > x)]
        if len(widths) < 3:
            raise MeasureError(f"fewer than three {edge} transitions")
        return float(np.median(widths))

    rise = transitions(LOW_SHARE, HIGH_SHARE, "rise")
    fall = transitions(HIGH_SHARE, LOW_SHARE, "fall")
    rising = crossings(t, v, middle, "rise")
    period = float(np.median(np.diff(rising)))
    if not (rise < period / 2 and fall < period / 2):
        raise MeasureError("a transition takes half a period or more")
    return dict(low=low, high=high, rise=rise, fall=fall, period=period)


def edge_sharpness(transition, period):
    """a of low + swing (1 + tanh(a sin(2 pi t / period))) / 2 with the given 20-80% time."""
    transition = _scalar(transition, "transition")
    period = _scalar(period, "period")
    if not 0 < transition < period / 2:
        raise MeasureError("the transition must be positive and under half a period")
    return math.atanh(HIGH_SHARE - LOW_SHARE) / math.sin(math.pi * transition / period)
