"""Linear model of the sub-sampling loop in lock.

Every quantity is in SI units: Kss in A/rad, Kvco in rad/s per volt, R in ohm, C1 and C2 in
farad, times in seconds, frequencies in hertz. No division by N appears, because the detector
compares the ring phase itself with the reference edge.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

LOWEST = 1e3
HIGHEST = 1e9
GRID = 4000


class LoopError(ValueError):
    pass


def _positive(value, name, zero=False):
    if isinstance(value, bool):
        raise LoopError(f"{name} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name} is not a number") from error
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero):
        raise LoopError(f"{name} must be {'non-negative' if zero else 'positive'} and finite, "
                        f"not {value!r}")
    return number


def detector_gain(slope, ring_period):
    """Kpd in V/rad from the ramp slope at the crossing (V/s) and the ring period (s)."""
    return 2 * _positive(slope, "slope") * _positive(ring_period, "ring period") / (2 * math.pi)


def pump_gain(gm, kpd, pulse, tref):
    """Kss in A/rad from the pump transconductance (S), Kpd (V/rad) and the pulse width (s)."""
    return (_positive(gm, "gm") * _positive(kpd, "kpd") * _positive(pulse, "pulse")
            / _positive(tref, "tref"))


def kvco_rad(hz_per_volt):
    return 2 * math.pi * _positive(hz_per_volt, "kvco")


@dataclass(frozen=True)
class Loop:
    kss: float
    kvco: float
    r: float
    c1: float
    c2: float
    tref: float
    delay: float = None

    def __post_init__(self):
        for name in ("kss", "kvco", "r", "c1", "tref"):
            object.__setattr__(self, name, _positive(getattr(self, name), name))
        object.__setattr__(self, "c2", _positive(self.c2, "c2", zero=True))
        delay = self.tref / 2 if self.delay is None else self.delay
        object.__setattr__(self, "delay", _positive(delay, "delay", zero=True))

    @property
    def gain(self):
        return self.kss * self.kvco / (self.c1 + self.c2)

    @property
    def zero(self):
        return self.r * self.c1

    @property
    def pole(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


def impedance(loop, s):
    s = np.asarray(s, complex)
    return (1 + s * loop.zero) / (s * (loop.c1 + loop.c2) * (1 + s * loop.pole))


def open_loop(loop, frequency):
    """L(j 2 pi f) = Kss Z Kvco / s with the sampling delay."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return loop.kss * impedance(loop, s) * loop.kvco / s * np.exp(-s * loop.delay)


def closed_loop(loop, frequency):
    """Ring phase over reference phase, both in ring radians."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _first_crossing(function, label):
    grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), GRID)
    values = function(grid)
    below = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if below.size == 0:
        raise LoopError(f"{label} lies outside {LOWEST:g} to {HIGHEST:g} Hz")
    k = below[0]
    return brentq(lambda f: float(function(np.array([f]))[0]), grid[k], grid[k + 1],
                  xtol=1e-6, rtol=1e-12)


def bandwidth(loop):
    """-3 dB frequency of the closed loop in Hz, the first fall through 1/sqrt(2)."""
    return _first_crossing(lambda f: np.abs(closed_loop(loop, f)) - 1 / math.sqrt(2),
                           "the -3 dB frequency")


def phase_margin(loop):
    """Phase margin in degrees and the crossover frequency in Hz."""
    crossover = _first_crossing(lambda f: np.log(np.abs(open_loop(loop, f))), "the crossover")
    angle = np.angle(open_loop(loop, crossover))
    return float(180 + math.degrees(angle)), crossover


def margin_bound(loop, span=100.0):
    """Highest phase margin in degrees at any Kss from the loop's own down to a span-th of it.

    The margin rises with the gain to one peak and falls beyond it, so the highest lies at the
    loop's own Kss or at that peak.
    """
    if not _positive(span, "span") > 1:
        raise LoopError(f"span must exceed 1, not {span!r}")

    def margin(log_kss):
        return phase_margin(replace(loop, kss=math.exp(log_kss)))[0]

    top = math.log(loop.kss)
    best = minimize_scalar(lambda x: -margin(x), bounds=(top - math.log(span), top),
                           method="bounded", options=dict(xatol=1e-3))
    return max(margin(top), -float(best.fun))


def _characteristic(loop, s):
    return (s * s * (1 + s * loop.pole)
            + loop.gain * (1 + s * loop.zero) * np.exp(-s * loop.delay))


def poles(loop):
    """Closed-loop poles in rad/s, from a (2,2) Pade delay refined on the exact equation.

    Roots beyond 1/delay are left out, because there the Pade form no longer stands for the
    delay and its roots are artefacts.
    """
    d = loop.delay
    delay_num = np.array([d * d / 12, -d / 2, 1.0])
    delay_den = np.array([d * d / 12, d / 2, 1.0])
    plant = np.polymul([loop.pole, 1.0, 0.0, 0.0], delay_den)
    feedback = loop.gain * np.polymul([loop.zero, 1.0], delay_num)
    roots = np.roots(np.polyadd(plant, feedback))

    # newton on the exact characteristic, keeping the pade root where newton runs away
    refined = []
    with np.errstate(all="ignore"):
        for root in roots:
            s = complex(root)
            for _ in range(50):
                h = 1e-7 * max(abs(s), 1.0)
                value = _characteristic(loop, s)
                slope = (_characteristic(loop, s + h) - _characteristic(loop, s - h)) / (2 * h)
                if slope == 0 or not np.isfinite(slope):
                    break
                step = value / slope
                s -= step
                if abs(step) < 1e-12 * max(abs(s), 1.0):
                    break
            if not np.isfinite(s) or abs(s - root) > 0.1 * abs(root):
                s = complex(root)
            if abs(s) * loop.delay >= 1:
                continue
            if all(abs(s - other) > 1e-6 * abs(s) for other in refined):
                refined.append(s)
    return np.array(refined)


def slowest_time_constant(loop):
    """1 / |Re p| of the closed-loop pole nearest the imaginary axis, in seconds."""
    roots = poles(loop)
    if np.any(roots.real >= 0):
        raise LoopError("the closed loop is unstable")
    return float(1 / np.min(-roots.real))


def summary(loop):
    margin, crossover = phase_margin(loop)
    return dict(bandwidth_mhz=bandwidth(loop) / 1e6, phase_margin_deg=margin,
                crossover_mhz=crossover / 1e6,
                slowest_tau_ns=slowest_time_constant(loop) * 1e9)
