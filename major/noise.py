"""Phase-noise budget: one-sided spectra over offset frequency, their loop shaping and the
jitter they integrate to.

Every phase spectrum is S_phi in rad^2/Hz, one-sided, in ring radians at the carrier, so that
L(f) = S_phi / 2 and the rms jitter is sqrt(integral of S_phi) / (2 pi f0). Voltage spectra are
in V^2/Hz and current spectra in A^2/Hz, one-sided as ngspice's .noise gives them squared.
"""

import math
from pathlib import Path

import numpy as np

from major import loopgain, spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

LOW = 100e3
HIGH = 125e6

# points a decade of the grid on which shaped spectra are integrated; the peaking of the closed
# loop spans about a third of a decade, and 200 a decade puts it within 0.1% of the exact sum
PER_DECADE = 200


class NoiseError(ValueError):
    pass


def spectrum(offsets, density, name="spectrum"):
    """Offsets (Hz) and density as float arrays, checked: at least two points, offsets positive
    and rising strictly, density finite and not negative."""
    try:
        f = np.asarray(offsets, float)
        s = np.asarray(density, float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not numeric") from error
    if f.ndim != 1 or s.ndim != 1 or f.size != s.size:
        raise NoiseError(f"{name}: offsets and density must be one-dimensional and of one length")
    if f.size < 2:
        raise NoiseError(f"{name} holds {f.size} point(s), not a spectrum")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError(f"{name} holds non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{name}: offsets must be positive and rise strictly")
    if np.any(s < 0):
        raise NoiseError(f"{name} holds a negative density")
    return f, s


def _band(low, high):
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise NoiseError(f"the band {low:g} to {high:g} Hz is out of order")
    return low, high


def grid(low=LOW, high=HIGH, per_decade=PER_DECADE):
    low, high = _band(low, high)
    count = max(int(math.ceil(math.log10(high / low) * per_decade)), 1) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def resample(offsets, density, points):
    """Density at points by straight lines in log-log, which is exact for a power law. A point
    outside the spectrum's span raises; a zero is interpolated on a linear scale."""
    f, s = spectrum(offsets, density)
    points = np.asarray(points, float)
    if points.size == 0:
        raise NoiseError("no points to resample at")
    if points.min() < f[0] * (1 - 1e-9) or points.max() > f[-1] * (1 + 1e-9):
        raise NoiseError(f"points {points.min():g} to {points.max():g} Hz lie outside the "
                         f"spectrum's {f[0]:g} to {f[-1]:g} Hz")
    points = np.clip(points, f[0], f[-1])
    if np.all(s > 0):
        return np.exp(np.interp(np.log(points), np.log(f), np.log(s)))
    return np.interp(points, f, s)


def _segments(f, s):
    """Exact integral of each segment taken as a power law between its ends."""
    f1, f2, s1, s2 = f[:-1], f[1:], s[:-1], s[1:]
    total = 0.5 * (s1 + s2) * (f2 - f1)
    powered = (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.log(f2 / f1)
        slope = np.where(powered, np.log(np.where(powered, s2 / s1, 1.0)) / ratio, 0.0)
        rise = slope + 1
        flat = np.abs(rise) < 1e-9
        law = np.where(flat, s1 * f1 * ratio,
                       s1 * f1 / np.where(flat, 1.0, rise) * np.expm1(rise * ratio))
    return np.where(powered, law, total)


def integrate(offsets, density, low=LOW, high=HIGH):
    """Integral of a one-sided density from low to high, each segment a power law."""
    f, s = spectrum(offsets, density)
    low, high = _band(low, high)
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:g} to {high:g} Hz is not inside the spectrum's "
                         f"{f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    points = np.concatenate([[low], f[inside], [high]])
    values = resample(f, s, points)
    return float(np.sum(_segments(points, values)))


def jitter(variance, carrier):
    """rms jitter (s) of a phase variance (rad^2) at the carrier (Hz)."""
    if not (math.isfinite(variance) and variance >= 0):
        raise NoiseError(f"phase variance {variance!r} is not a variance")
    if not (math.isfinite(carrier) and carrier > 0):
        raise NoiseError(f"carrier {carrier!r} is not a frequency")
    return math.sqrt(variance) / (2 * math.pi * carrier)


def rms_jitter(offsets, sphi, carrier, low=LOW, high=HIGH):
    return jitter(integrate(offsets, sphi, low, high), carrier)


def single_sideband(sphi):
    """L(f) in dBc/Hz of a one-sided phase density."""
    sphi = np.asarray(sphi, float)
    if np.any(sphi <= 0):
        raise NoiseError("L(f) needs a positive density")
    return 10 * np.log10(sphi / 2)


# loop shaping

def low_pass(loop, offsets):
    """|H|^2, ring phase over the loop's input phase, from the loop equations."""
    return np.abs(loopgain.closed_loop(loop, offsets)) ** 2


def high_pass(loop, offsets):
    """|1 - H|^2, ring phase over the free-running ring's own phase."""
    return np.abs(1 - loopgain.closed_loop(loop, offsets)) ** 2


SHAPES = {"input": low_pass, "ring": high_pass}


def shaped(loop, offsets, density, where):
    """A spectrum shaped by the closed loop: where is "input" for a source at the loop's input
    (shaped by H) and "ring" for a source that moves the free-running ring (shaped by 1 - H)."""
    if where not in SHAPES:
        raise NoiseError(f"unknown place {where!r} of a source, not one of {', '.join(SHAPES)}")
    f, s = spectrum(offsets, density)
    return s * SHAPES[where](loop, f)


# conversions to phase

def vco_phase(offsets, voltage, kvco):
    """Free-running phase density of a voltage density at vctrl, Kvco in Hz/V:
    S_phi = Kvco^2 S_v / f^2."""
    f, s = spectrum(offsets, voltage)
    if not (math.isfinite(kvco) and kvco > 0):
        raise NoiseError(f"Kvco {kvco!r} must be positive, in Hz/V")
    return kvco ** 2 * s / f ** 2


def thermal(resistance, celsius):
    """One-sided voltage density 4kTR of a resistor (V^2/Hz)."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise NoiseError(f"resistance {resistance!r} must be positive")
    kelvin = float(celsius) + KELVIN
    if not kelvin > 0:
        raise NoiseError(f"temperature {celsius!r} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin * resistance


def filter_transfer(loop, offsets):
    """|vctrl / v_R1|^2 of the filter with the pump's output open: R1's noise divides between
    R1 and C1 in series and C2, so vctrl = v_R1 Z_C2 / (R1 + Z_C1 + Z_C2)."""
    f = np.asarray(offsets, float)
    s = 2j * np.pi * f
    z1 = 1 / (s * loop.c1)
    z2 = 1 / (s * loop.c2) if loop.c2 > 0 else np.full_like(s, np.inf)
    with np.errstate(invalid="ignore"):
        ratio = np.where(np.isinf(z2), 1.0, z2 / (loop.r + z1 + z2))
    return np.abs(ratio) ** 2


def duty_weighted(current, width, period):
    """Mean one-sided density of a current density present only during a pulse of width in each
    period; white noise gated by a duty d keeps d of its density below the gating rate."""
    if not (math.isfinite(width) and math.isfinite(period) and 0 < width <= period):
        raise NoiseError(f"pulse {width!r} s in a period {period!r} s is not a duty")
    return np.asarray(current, float) * width / period


def current_to_phase(current, kss):
    """Input-referred phase density of a pump current density, Kss in A/rad."""
    if not (math.isfinite(kss) and kss > 0):
        raise NoiseError(f"Kss {kss!r} must be positive, in A/rad")
    return np.asarray(current, float) / kss ** 2


def sampled_phase(variance, period):
    """One-sided density of a white phase sequence of variance (rad^2) taken once a period:
    2 variance period, flat up to half the sampling rate."""
    if not (math.isfinite(variance) and variance >= 0):
        raise NoiseError(f"phase variance {variance!r} is not a variance")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} must be positive")
    return 2 * variance * period


def ktc_phase_variance(capacitance, celsius, kpd, sides=2):
    """Phase variance (rad^2) of the sampler's kT/C, sides hold capacitors apart, referred to
    ring phase through the detector's slope Kpd (V/rad of the held difference)."""
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise NoiseError(f"capacitance {capacitance!r} must be positive")
    if not (math.isfinite(kpd) and kpd > 0):
        raise NoiseError(f"Kpd {kpd!r} must be positive, in V/rad")
    kelvin = float(celsius) + KELVIN
    if not kelvin > 0:
        raise NoiseError(f"temperature {celsius!r} C is below absolute zero")
    return sides * BOLTZMANN * kelvin / capacitance / kpd ** 2


def timing_to_phase(sigma, period):
    """Phase (rad) of a timing error sigma (s) against a ring period."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise NoiseError(f"timing error {sigma!r} must not be negative")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} must be positive")
    return 2 * math.pi * sigma / period


# figures of merit

def ring_merit(sphi_at, offset, carrier, power):
    """FoM = L(offset) - 20 log10(carrier / offset) + 10 log10(P / 1 mW), power in W."""
    if not (math.isfinite(power) and power > 0):
        raise NoiseError(f"power {power!r} must be positive, in W")
    return (float(single_sideband(sphi_at)) - 20 * math.log10(carrier / offset)
            + 10 * math.log10(power / 1e-3))


def jitter_merit(seconds, power):
    """FoM_J = 10 log10((jitter / 1 s)^2 (P / 1 mW)), power in W."""
    if not (math.isfinite(seconds) and seconds > 0):
        raise NoiseError(f"jitter {seconds!r} must be positive, in s")
    if not (math.isfinite(power) and power > 0):
        raise NoiseError(f"power {power!r} must be positive, in W")
    return 10 * math.log10(seconds ** 2 * power / 1e-3)


# ngspice .noise tables

def read_table(path, column):
    """Offsets (Hz) and the squared density of one column of a .noise table written by wrdata
    with wr_singlescale and wr_vecnames. ngspice writes the spectra in V/sqrt(Hz) (A/sqrt(Hz)
    through a transresistance of 1 ohm), so each value is squared here."""
    path = Path(path)
    try:
        table = spice.read_table(path)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from error
    if "frequency" not in table or column not in table:
        raise NoiseError(f"{path.name} lacks frequency or {column}")
    f, density = spectrum(table["frequency"], table[column], path.name)
    return f, density ** 2
