"""Edge times and the figures built on them."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ or are too short")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise MeasureError("waveform holds non-finite values or time runs backwards")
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
