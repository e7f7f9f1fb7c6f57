"""Gain of the sub-sampling detector and pump from its characteristic: the mean pump current
against the offset of the reference edge within one ring period."""

import math
from dataclasses import dataclass

import numpy as np

from major import measure

# slope fit over this much either side of the point
WINDOW = 20e-12


@dataclass
class Gain:
    kss: float
    lock: float
    span: float
    fitted_at: float
    highest: float
    lowest: float
    mean: float

    @property
    def locks(self):
        return math.isfinite(self.lock)


def _samples(offsets, currents, period):
    period = measure._scalar(period, "period")
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    offsets = np.asarray(offsets, float)
    currents = np.asarray(currents, float)
    if offsets.ndim != 1 or offsets.shape != currents.shape or offsets.size < 5:
        raise measure.MeasureError("the characteristic needs at least five offsets with a current each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise measure.MeasureError("the characteristic holds a value that is not finite")
    if np.any(np.diff(offsets) <= 0) or offsets[0] < 0 or offsets[-1] >= period:
        raise measure.MeasureError("offsets must rise within one ring period")
    return offsets, currents, period


def _slope(offsets, currents, period, centre, window):
    # the window holds its edges, which fall on samples when it is centred on one
    shifted = (offsets - centre + period / 2) % period - period / 2
    near = np.abs(shifted) <= window * (1 + 1e-9)
    if near.sum() < 3:
        raise measure.MeasureError("fewer than three points inside the slope window")
    return np.polyfit(shifted[near], currents[near], 1)[0]


def _falling_span(offsets, currents, period, start, end):
    count = len(offsets)
    while currents[(start - 1) % count] > currents[start] and (start - 1) % count != end:
        start = (start - 1) % count
    while currents[(end + 1) % count] < currents[end] and (end + 1) % count != start:
        end = (end + 1) % count
    return (offsets[end] - offsets[start]) % period


def falling_crossings(offsets, currents, period):
    """(index, offset) of every zero crossing where the current falls as the reference edge
    moves later, the offset interpolated between the samples either side and wrapped into the
    period. Takes the checked samples of _samples."""
    count = len(offsets)
    found = []
    for i in range(count):
        j = (i + 1) % count
        if currents[i] > 0 >= currents[j]:
            following = offsets[j] + (period if j == 0 else 0)
            lock = offsets[i] + currents[i] / (currents[i] - currents[j]) * (following - offsets[i])
            found.append((i, float(lock % period)))
    return found


def gain(offsets, currents, period, window=WINDOW):
    """Kss (A/rad) and the lock point of a characteristic sampled over one ring period.

    The lock point is the zero crossing where the current falls as the reference edge moves
    later, and Kss the slope of a straight-line fit over window either side of it. A pump whose
    current keeps one sign has no lock point: lock is then nan and Kss the slope of its steepest
    falling stretch, the most gain it can give. More than one falling crossing is an error.
    """
    offsets, currents, period = _samples(offsets, currents, period)
    count = len(offsets)
    falling = falling_crossings(offsets, currents, period)
    if len(falling) > 1:
        raise measure.MeasureError(f"{len(falling)} falling zero crossings in the characteristic")
    summary = dict(highest=float(currents.max()), lowest=float(currents.min()),
                   mean=float(currents.mean()))

    if falling:
        i, lock = falling[0]
        slope = _slope(offsets, currents, period, lock, window)
        span = _falling_span(offsets, currents, period, i, (i + 1) % count)
        return Gain(-slope * period / (2 * math.pi), lock, span, lock, **summary)

    # steepest falling stretch
    if not np.any(np.diff(currents, append=currents[0]) < 0):
        raise measure.MeasureError("the characteristic has no falling stretch")
    slopes = [_slope(offsets, currents, period, centre, window) for centre in offsets]
    steepest = int(np.argmin(slopes))
    if slopes[steepest] >= 0:
        raise measure.MeasureError("the characteristic has no falling stretch")
    span = _falling_span(offsets, currents, period, steepest, steepest)
    return Gain(-slopes[steepest] * period / (2 * math.pi), math.nan, span,
                float(offsets[steepest]), **summary)


def ring_drive(t, v, settle):
    """Node source fitted to a ring node after settle, as the .param values of
    low + (high - low) (1 + tanh(a sin theta)) / 2 with a at the rising crossing (ring_rise) and
    at the falling one (ring_fall), and the 20-80% rise and fall times and period it came from.
    """
    t, v = measure._waveform(t, v, "node")
    keep = t > measure._scalar(settle, "settle")
    shape = measure.node_shape(t[keep], v[keep])
    rise = measure.edge_sharpness(shape["rise"], shape["period"])
    fall = measure.edge_sharpness(shape["fall"], shape["period"])

    # at a sharpness near 2 the source's own extremes stop short of its levels, so the levels
    # are set apart until its extremes meet the node's, and the sharpness refitted to match
    share = measure.HIGH_SHARE - measure.LOW_SHARE
    for _ in range(20):
        reach = math.tanh((rise + fall) / 2)
        rise, fall = (math.atanh(share * reach) / math.sin(math.pi * shape[edge] / shape["period"])
                      for edge in ("rise", "fall"))
    swing = (shape["high"] - shape["low"]) / reach
    low = shape["low"] - swing * (1 - reach) / 2
    return dict(ring_low=low, ring_high=low + swing, ring_rise=rise, ring_fall=fall,
                rise=shape["rise"], fall=shape["fall"], period=shape["period"])


def level_at(offsets, levels, offset, period):
    """A level sampled against the offset within one ring period, interpolated at offset.

    The samples wrap around the period, so an offset past the last sample is read between it
    and the first.
    """
    offsets, levels, period = _samples(offsets, levels, period)
    offset = measure._scalar(offset, "offset")
    wrapped = np.concatenate([offsets - period, offsets, offsets + period])
    return float(np.interp(offset % period, wrapped, np.tile(levels, 3)))
