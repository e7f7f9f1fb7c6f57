"""Mismatch of the sub-sampling pump mapped onto its characteristic.

A pump copy's DC current I(d) against its held input difference d stands in for the pump in the
characteristic: at each offset of the reference edge the pump sees the nominal sampled
difference dv(offset), for the pulse width Tp of each reference period Tref.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from major import measure, pump

SIGMA_VT = 15e-3

TRANSISTOR = re.compile(r"^[mn]", re.I)
NFIN = re.compile(r"\bnfin\s*=\s*([^\s]+)", re.I)


class NetlistError(ValueError):
    pass


# netlist rewrite

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """The lines of subcircuit name in a netlist, continuations joined, .subckt and .ends
    included."""
    lines = _logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} definitions of {name}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        first = lines[end].split()[:1]
        if first and first[0].lower() == ".subckt":
            raise NetlistError(f"{name} holds a nested subcircuit")
        if first and first[0].lower() == ".ends":
            return lines[start:end + 1]
    raise NetlistError(f"{name} has no .ends")


def nfin(line):
    match = NFIN.search(line)
    if not match:
        raise NetlistError(f"transistor line without nfin: {line.split()[0]}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise NetlistError(f"nfin of {line.split()[0]} is not a number") from error
    if not value >= 1 or not math.isfinite(value):
        raise NetlistError(f"nfin of {line.split()[0]} must be at least 1")
    return value


def with_mismatch(lines, name, seed, sigma=SIGMA_VT):
    """Subcircuit lines renamed to name, each transistor given delvtrand drawn from a normal
    distribution of sigma / sqrt(nfin), in line order from numpy's generator at seed."""
    rng = np.random.default_rng(seed)
    header = lines[0].split()
    out = [" ".join([header[0], name, *header[2:]])]
    for line in lines[1:]:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            out.append(line)
            continue
        if words[0][0] in "xX":
            raise NetlistError(f"{words[0]} is an instance, whose devices would keep no mismatch")
        if TRANSISTOR.match(words[0]):
            if "delvtrand" in line.lower():
                raise NetlistError(f"{words[0]} already carries delvtrand")
            value = rng.normal(0.0, sigma / math.sqrt(nfin(line)))
            body, _, comment = line.partition("$")
            line = f"{body.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if comment else "")
        out.append(line)
    if not any(TRANSISTOR.match(line.split()[0]) for line in out[1:] if line.split()):
        raise NetlistError(f"{name} holds no transistor")
    return out


# detector samples

def held_samples(time, pulse, vsp, vsn, edges, period, vdd, within=None):
    """Offset within the ring period, mean vsp - vsn while the pulse is high and mean common
    mode, for the first pulse after each reference edge, sorted by offset. With within, each
    pulse must also rise and end within that time of its edge."""
    t, high = measure._waveform(time, pulse, "pulse")
    period = measure._scalar(period, "period")
    for name, wave in (("vsp", vsp), ("vsn", vsn)):
        if np.asarray(wave).shape != t.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasureError(f"{name} does not match the time axis")
    rises = measure.crossings(t, high, vdd / 2, "rise")
    falls = measure.crossings(t, high, vdd / 2, "fall")
    difference = np.asarray(vsp, float) - np.asarray(vsn, float)
    common = (np.asarray(vsp, float) + np.asarray(vsn, float)) / 2
    offsets, held, modes = [], [], []
    edges = np.asarray(edges, float)
    for k, edge in enumerate(edges):
        later = rises[rises > edge]
        if later.size == 0 or (k + 1 < edges.size and later[0] >= edges[k + 1]):
            raise measure.MeasureError(f"no pulse after the reference edge at {edge * 1e9:.4f} ns")
        if within is not None and later[0] >= edge + within:
            raise measure.MeasureError(f"no pulse within {within * 1e9:.4f} ns of the reference "
                                       f"edge at {edge * 1e9:.4f} ns")
        ends = falls[falls > later[0]]
        if ends.size == 0 or (within is not None and ends[0] > edge + within):
            raise measure.MeasureError(f"the pulse after {edge * 1e9:.4f} ns does not end")
        inside = (t >= later[0]) & (t <= ends[0])
        if inside.sum() < 3:
            raise measure.MeasureError("too few samples while the pulse is high")
        span = t[inside][-1] - t[inside][0]
        offsets.append(edge % period)
        held.append(np.trapezoid(difference[inside], t[inside]) / span)
        modes.append(np.trapezoid(common[inside], t[inside]) / span)
    order = np.argsort(offsets)
    return np.array(offsets)[order], np.array(held)[order], float(np.mean(modes))


# pump current against the held difference

def _transfer(difference, current):
    d = np.asarray(difference, float)
    i = np.asarray(current, float)
    if d.ndim != 1 or d.shape != i.shape or d.size < 3:
        raise measure.MeasureError("the DC sweep needs three or more points with a current each")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(i))):
        raise measure.MeasureError("the DC sweep holds a value that is not finite")
    if np.any(np.diff(d) <= 0):
        raise measure.MeasureError("the DC sweep's difference must rise")
    return d, i


def zero(difference, current):
    """The input difference at which the pump current passes through zero, exactly once."""
    d, i = _transfer(difference, current)
    signs = np.sign(i)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if changes.size + exact.size != 1:
        raise measure.MeasureError(f"the pump current passes through zero {changes.size + exact.size} "
                                   f"times over {d[0] * 1e3:.0f} to {d[-1] * 1e3:.0f} mV")
    if exact.size:
        return float(d[exact[0]])
    k = changes[0]
    return float(d[k] + i[k] / (i[k] - i[k + 1]) * (d[k + 1] - d[k]))


def mapped_currents(difference, current, held, width, tref):
    """Mean pump current over a reference period at each held difference."""
    d, i = _transfer(difference, current)
    held = np.asarray(held, float)
    if held.size == 0 or not np.all(np.isfinite(held)):
        raise measure.MeasureError("no finite held difference to map")
    if held.min() < d[0] or held.max() > d[-1]:
        raise measure.MeasureError("a held difference lies outside the DC sweep")
    width = measure._scalar(width, "pulse width")
    tref = measure._scalar(tref, "reference period")
    if not 0 < width < tref:
        raise measure.MeasureError("the pulse width must lie between 0 and the reference period")
    return np.interp(held, d, i) * width / tref


@dataclass
class Lock:
    offset: float
    kss: float


def locks(offsets, currents, period, window=pump.WINDOW):
    """Every falling zero crossing of a characteristic, as pump.gain finds one, with its Kss
    (A/rad) fitted the same way."""
    offsets, currents, period = pump._samples(offsets, currents, period)
    return [Lock(lock, -pump._slope(offsets, currents, period, lock, window) * period / (2 * math.pi))
            for _, lock in pump.falling_crossings(offsets, currents, period)]


# spread over the seeds

def offset_spread(zeros, nominal, held):
    """Sigma (ddof 1) of the seeds' zeros against the nominal copy's, half the sampled swing and
    three sigma over it."""
    zeros = np.asarray(zeros, float)
    held = np.asarray(held, float)
    if zeros.ndim != 1 or zeros.size < 2 or not np.all(np.isfinite(zeros)):
        raise measure.MeasureError("the offset spread needs two or more finite zeros")
    if held.size < 2 or not np.all(np.isfinite(held)):
        raise measure.MeasureError("the sampled difference needs two or more finite values")
    sigma = float(np.std(zeros - measure._scalar(nominal, "nominal zero"), ddof=1))
    half = float(np.ptp(held)) / 2
    if half <= 0:
        raise measure.MeasureError("the sampled difference does not swing")
    return sigma, half, 3 * sigma / half


def extremes(judged):
    """Least lock count, worst and highest bandwidth and least phase margin over the seeds.

    judged holds one list per seed of (bandwidth, phase margin) pairs, one pair a lock point; a
    seed without one counts as zero for the worst bandwidth and the least margin.
    """
    if not judged:
        raise measure.MeasureError("no seed to judge")
    counts = [len(points) for points in judged]
    pairs = [pair for points in judged for pair in points]
    bandwidths = [b for b, _ in pairs]
    margins = [m for _, m in pairs]
    if not all(math.isfinite(value) for value in bandwidths + margins):
        raise measure.MeasureError("a bandwidth or phase margin is not finite")
    empty = min(counts) == 0
    return dict(lock_points_min=min(counts),
                worst_bandwidth=0.0 if empty else min(bandwidths),
                highest_bandwidth=max(bandwidths) if bandwidths else 0.0,
                least_phase_margin=0.0 if empty else min(margins))
