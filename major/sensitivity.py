"""Impulse sensitivity of an oscillator node from charge kicks in a transient, and the phase noise
of device noise sources sampled at frozen points of the cycle."""

import math

import numpy as np

from major import measure


def kick_plan(start, period, count, spacing, fold=1):
    """Kick times from start, spacing periods apart plus a small step, so that the kicks fall
    on count evenly spaced phases of the folded cycle (a fold-th of the period).

    With fold 1 the kicks cover the whole cycle. With fold 8 they cover an eighth of it, which
    is the cycle of a node that every stage of an eight-stage ring drives in turn. Where spacing
    holds half a folded cycle, odd and even kicks fill the two halves side by side, so that the
    drift that the kicks themselves cause moves both halves alike.
    """
    start = measure._scalar(start, "start")
    period = measure._scalar(period, "period")
    spacing = measure._scalar(spacing, "spacing")
    count = measure._count(count)
    if period <= 0 or spacing < 1 or fold < 1:
        raise measure.MeasureError("period must be positive, spacing at least one period and "
                                   "fold at least 1")
    halves = 2 * spacing * fold
    if abs(halves - round(halves)) > 1e-9:
        raise measure.MeasureError("spacing must hold a whole number of half folded cycles")
    index = np.arange(count)
    if round(halves) % 2 == 0:
        extra = index / (fold * count)
    else:
        extra = (index // 2) / (fold * count)
    return start + (spacing * index + extra) * period


def pair_edges(reference, kicked, period):
    """Delay of the kicked edge nearest each reference edge that lies within the kicked run's
    edges, with those reference edges.

    Raises MeasureError where the nearest kicked edge is a quarter period or more away, because
    an edge was then lost or gained.
    """
    reference = measure._series(reference, "reference edges", 1)
    kicked = measure._series(kicked, "kicked edges", 2)
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0):
        raise measure.MeasureError("edge times must rise strictly")
    reference = reference[(reference > kicked[0] - period / 4)
                          & (reference < kicked[-1] + period / 4)]
    if reference.size == 0:
        raise measure.MeasureError("the runs share no edges")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    before, after = kicked[index - 1], kicked[index]
    nearest = np.where(reference - before <= after - reference, before, after)
    delays = nearest - reference
    if np.any(np.abs(delays) >= period / 4):
        raise measure.MeasureError("a kicked edge lies a quarter period or more from its "
                                   "reference edge")
    return reference, delays


def edge_delays(reference_lines, kicked_lines, period):
    """Reference edge times and the delay of the kicked run's edge at each, over all lines.

    Each argument holds one array of edge times for each line and edge direction, in the same
    order in both runs.
    """
    period = measure._scalar(period, "period")
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    if reference_lines is None or kicked_lines is None or len(reference_lines) == 0:
        raise measure.MeasureError("no edges given")
    if len(reference_lines) != len(kicked_lines):
        raise measure.MeasureError("the runs hold different numbers of lines")
    pairs = [pair_edges(reference, kicked, period)
             for reference, kicked in zip(reference_lines, kicked_lines)]
    times = np.concatenate([times for times, _ in pairs])
    delays = np.concatenate([delays for _, delays in pairs])
    order = np.argsort(times, kind="stable")
    return times[order], delays[order]


def kick_shifts(times, delays, kicks, period, spacing, settle=0.75):
    """Phase shift (rad) caused by each kick, the delay (s) in force before it, and the spread
    (s) of the delays in each kick's window.

    The delay after kick k is the mean over the edges from settle periods after it until the
    next kick (or spacing periods for the last one). The shift is minus 2 pi times the change of
    that delay over the period, so a kick that advances the edges has a positive shift.
    """
    times, delays = measure._waveform(times, delays, "delays", 2)
    kicks = measure._series(kicks, "kick times", 1)
    period = measure._scalar(period, "period")
    if period <= 0 or np.any(np.diff(kicks) <= settle * period):
        raise measure.MeasureError("kicks must lie further apart than the settling time")
    ends = np.append(kicks[1:], kicks[-1] + spacing * period)
    before = (times >= kicks[0] - settle * period) & (times < kicks[0])
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("too few edges before the first kick")
    levels = [float(np.mean(delays[before]))]
    spreads = []
    for kick, end in zip(kicks, ends):
        window = (times >= kick + settle * period) & (times < end)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError(f"too few edges after the kick at {kick:.4g} s")
        levels.append(float(np.mean(delays[window])))
        spreads.append(float(np.ptp(delays[window])))
    levels = np.array(levels)
    shifts = -2 * math.pi * np.diff(levels) / period
    return shifts, levels[:-1], np.array(spreads)


def kick_phases(kicks, held, edges, fold=1):
    """Phase (share of the cycle, 0 to 1/fold) of the reference waveform at which each kick lands.

    The kicked run trails the reference by held (s) when a kick comes, so the kick meets the
    waveform the reference had held seconds earlier. edges are the reference's rising edges
    that define phase zero.
    """
    kicks = measure._series(kicks, "kick times", 1)
    held = measure._series(held, "delays", 1)
    edges = measure._series(edges, "edges", 2)
    if held.size != kicks.size:
        raise measure.MeasureError("one delay is needed for each kick")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must rise strictly")
    moments = kicks - held
    index = np.searchsorted(edges, moments, side="right") - 1
    if np.any(index < 0) or np.any(index >= edges.size - 1):
        raise measure.MeasureError("a kick lies outside the reference's edges")
    phases = (moments - edges[index]) / (edges[index + 1] - edges[index])
    return np.mod(phases, 1 / fold), moments


def cycle_weights(phases, cycle=1.0):
    """Periodic trapezoid weights (summing to 1) of samples at phases within one cycle."""
    phases = measure._series(phases, "phases", 2)
    cycle = measure._scalar(cycle, "cycle")
    if cycle <= 0 or np.any(phases < 0) or np.any(phases >= cycle):
        raise measure.MeasureError("phases must lie within one cycle")
    order = np.argsort(phases)
    x = phases[order]
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("two samples share a phase")
    gaps = np.diff(np.concatenate([x, [x[0] + cycle]]))
    weights = np.empty_like(x)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1)) / cycle
    return weights


def periodic_interp(phases, values, at, cycle=1.0):
    """values sampled at phases, linearly interpolated at the phases at, over a periodic cycle."""
    phases = measure._series(phases, "phases", 2)
    values = measure._series(values, "values", 2)
    at = measure._series(at, "phases wanted", 1)
    if phases.size != values.size:
        raise measure.MeasureError("phases and values differ in length")
    order = np.argsort(phases)
    return np.interp(np.mod(at, cycle), phases[order], values[order], period=cycle)


def frequency_shift(times, delays, start, stop, frequency):
    """Frequency change (Hz) of the kicked run against the reference between start and stop,
    from the slope of the edge delays there."""
    times, delays = measure._waveform(times, delays, "delays", 2)
    frequency = measure._scalar(frequency, "frequency")
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 4:
        raise measure.MeasureError("too few edges to fit a frequency change")
    slope = np.polyfit(times[window], delays[window], 1)[0]
    return -frequency * slope / (1 + slope)


def _spectra(values, points, name):
    values = np.asarray(values, float)
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != points:
        raise measure.MeasureError(f"{name} needs one row for each frozen point")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise measure.MeasureError(f"{name} holds negative or non-finite values")
    return values


def _cycle(sensitivity, weights, offsets):
    h = measure._series(sensitivity, "sensitivity", 2)
    weights = measure._series(weights, "weights", 2)
    offsets = measure._series(offsets, "offsets", 1)
    if weights.size != h.size or np.any(weights < 0) or abs(weights.sum() - 1) > 1e-9:
        raise measure.MeasureError("weights must be one for each point and sum to 1")
    if np.any(offsets <= 0):
        raise measure.MeasureError("offsets must be positive")
    return h, weights, offsets


def white_phase_noise(sensitivity, weights, white, offsets):
    """One-sided excess-phase PSD (rad^2/Hz) at offsets of a white current source.

    sensitivity in rad/C and white (A^2/Hz, one-sided) are given at the frozen points of the
    cycle, which carry weights.
    """
    h, weights, offsets = _cycle(sensitivity, weights, offsets)
    white = _spectra(white, h.size, "white noise")
    if white.shape[1] != 1:
        raise measure.MeasureError("white noise takes one value a point")
    rate = float(np.sum(weights * h ** 2 * white[:, 0]))
    return rate / (2 * math.pi * offsets) ** 2


def flicker_phase_noise(sensitivity, weights, flicker, offsets):
    """One-sided excess-phase PSD (rad^2/Hz) at offsets of a flicker current source.

    flicker[point, k] is its one-sided PSD (A^2/Hz) at offsets[k] at each frozen point. The
    source is one slow fluctuation scaled through the cycle, so its amplitudes add over the
    cycle before they are squared.
    """
    h, weights, offsets = _cycle(sensitivity, weights, offsets)
    flicker = _spectra(flicker, h.size, "flicker noise")
    if flicker.shape[1] != offsets.size:
        raise measure.MeasureError("flicker noise needs one column for each offset")
    amplitude = np.sum((weights * h)[:, None] * np.sqrt(flicker), axis=0)
    return amplitude ** 2 / (2 * math.pi * offsets) ** 2


def split_noise(frequencies, density, top_share=0.02):
    """White level (A^2/Hz) and flicker part at each frequency of a drain-noise spectrum.

    The white level is the density at the highest frequency, which must agree with the one
    below it within top_share, so that no flicker is left there.
    """
    frequencies = measure._series(frequencies, "frequencies", 3)
    density = measure._series(density, "density", 3)
    if frequencies.size != density.size:
        raise measure.MeasureError("frequencies and density differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density < 0):
        raise measure.MeasureError("garbled noise spectrum")
    white = float(density[-1])
    if abs(density[-2] - white) > top_share * white:
        raise measure.MeasureError(f"the spectrum is not flat at {frequencies[-1]:g} Hz")
    flicker = density - white
    if np.any(flicker < -top_share * white):
        raise measure.MeasureError("the spectrum falls below its white level")
    return white, np.clip(flicker, 0, None)


def single_sideband(sphi):
    """L(f) in dBc/Hz from the one-sided excess-phase PSD."""
    sphi = measure._series(sphi, "phase noise", 1)
    if np.any(sphi <= 0):
        raise measure.MeasureError("phase noise must be positive")
    return 10 * np.log10(sphi / 2)


def figure_of_merit(level, offset, frequency, power):
    """FoM (dB) from L (dBc/Hz) at offset, the carrier frequency (Hz) and power (W)."""
    values = [measure._scalar(x, name) for x, name in
              ((level, "level"), (offset, "offset"), (frequency, "frequency"), (power, "power"))]
    level, offset, frequency, power = values
    if offset <= 0 or frequency <= 0 or power <= 0:
        raise measure.MeasureError("offset, frequency and power must be positive")
    return level - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)


def harmonics(sensitivity, phases, weights, count):
    """Complex Fourier coefficients c_0 to c_count of a sensitivity sampled at phases (share of
    the cycle) with quadrature weights, so that h = sum over n of c_n exp(2 pi i n phase)."""
    h = measure._series(sensitivity, "sensitivity", 2)
    phases = measure._series(phases, "phases", 2)
    weights = measure._series(weights, "weights", 2)
    if not h.size == phases.size == weights.size:
        raise measure.MeasureError("sensitivity, phases and weights differ in length")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise measure.MeasureError(f"count must be a positive integer, not {count!r}")
    if 2 * count >= h.size:
        raise measure.MeasureError(f"{h.size} samples resolve no harmonic from {h.size / 2:g} up")
    n = np.arange(count + 1)
    return np.sum(weights * h * np.exp(-2j * math.pi * np.outer(n, phases)), axis=1)


def filtered_phase_noise(coefficients, density, offsets):
    """One-sided excess-phase PSD (rad^2/Hz) of a stationary source whose current reaches the
    node with one-sided PSD density[n] (A^2/Hz) at the n-th harmonic of the carrier, n from 0.

    Each harmonic of the sensitivity moves the noise near that harmonic to the offset, and the
    negative harmonics mirror the positive ones.
    """
    c = np.asarray(coefficients, complex)
    density = measure._series(density, "density", 1)
    offsets = measure._series(offsets, "offsets", 1)
    if c.ndim != 1 or c.size != density.size or not np.all(np.isfinite(c)):
        raise measure.MeasureError("one coefficient is needed for each harmonic's density")
    if np.any(density < 0) or np.any(offsets <= 0):
        raise measure.MeasureError("density must not be negative and offsets must be positive")
    power = np.abs(c) ** 2 * density
    rate = float(power[0] + 2 * np.sum(power[1:]))
    return rate / (2 * math.pi * offsets) ** 2


def phase_time(edges, after, phase, start=None):
    """First time from after at which a waveform with the given rising edges stands at phase
    (share of the cycle past a rising edge), and its period from the edges at or after start."""
    edges = measure._series(edges, "edges", 2)
    after = measure._scalar(after, "after")
    phase = measure._scalar(phase, "phase")
    if np.any(np.diff(edges) <= 0) or not 0 <= phase < 1:
        raise measure.MeasureError("edges must rise strictly and phase lie in one cycle")
    used = edges if start is None else edges[edges >= start]
    if used.size < 3:
        raise measure.MeasureError("too few edges to time the cycle")
    period = (used[-1] - used[0]) / (used.size - 1)
    index = int(np.searchsorted(edges, after - phase * period, side="left"))
    if index >= edges.size:
        base = edges[-1] + math.ceil((after - phase * period - edges[-1]) / period) * period
    else:
        base = edges[index]
    return base + phase * period, period
