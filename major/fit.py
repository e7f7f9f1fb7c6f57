"""Fits of the behavioural model to block measurements, and its phase-step figures."""

import math

import numpy as np
from scipy.linalg import expm


class FitError(ValueError):
    pass


def _array(values, name, minimum):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds non-finite values")
    return array


# least slope of a fitted band, as a share of its mean slope over the points; a free cubic turns
# down on the flat low end of the S-shaped tuning at ff, which would give the loop the wrong sign
SLOPE_FLOOR = 0.02


def _equality_fit(powers, y, rows, floor):
    """Least squares of powers @ a = y with rows @ a = floor held exactly."""
    n, m = powers.shape[1], len(rows)
    system = np.zeros((n + m, n + m))
    system[:n, :n] = 2 * powers.T @ powers
    system[:n, n:] = np.reshape(rows, (m, n)).T
    system[n:, :n] = np.reshape(rows, (m, n))
    rhs = np.concatenate([2 * powers.T @ y, np.full(m, floor)])
    return np.linalg.solve(system, rhs)[:n]


def band_tuning(vctrl, hz, vmid):
    """Coefficients (c0, c1, c2, c3) of f = c0 + c1 d + c2 d^2 + c3 d^3, d = vctrl - vmid, by
    least squares: a cubic from five points or more, else a quadratic with c3 = 0.

    The slope is held at SLOPE_FLOOR of the mean slope or more from the first point to the last,
    with the least squares taken under the bound where the free fit falls below it.
    """
    vctrl = _array(vctrl, "vctrl", 3)
    hz = _array(hz, "frequency", 3)
    if vctrl.size != hz.size:
        raise FitError(f"{vctrl.size} vctrl points for {hz.size} frequencies")
    if np.any(np.diff(vctrl) <= 0):
        raise FitError("vctrl must increase strictly")
    if np.any(hz <= 0) or np.any(np.diff(hz) <= 0):
        raise FitError("frequency must be positive and rise with vctrl")
    degree = 3 if vctrl.size >= 5 else 2

    # fit on u = d / width, in units of the mean frequency, to keep the normal equations sound
    d = vctrl - vmid
    width = float(np.max(np.abs(d)))
    scale = float(np.mean(hz))
    u, y = d / width, hz / scale
    powers = np.vander(u, degree + 1, increasing=True)
    floor = SLOPE_FLOOR * (y[-1] - y[0]) / (u[-1] - u[0])

    def slope_rows(points):
        return np.array([[k * p ** (k - 1) if k else 0.0 for k in range(degree + 1)] for p in points])

    ends = slope_rows(u[[0, -1]])
    grid = slope_rows(np.linspace(u[0], u[-1], 401))
    best = None
    for active in ((), (0,), (1,), (0, 1)):
        a = _equality_fit(powers, y, ends[list(active)], floor)
        if np.min(grid @ a) < floor * (1 - 1e-6):
            continue
        residual = float(np.sum((powers @ a - y) ** 2))
        if best is None or residual < best[0]:
            best = (residual, a)
    if best is None:
        raise FitError(f"no fit rises by {SLOPE_FLOOR:.0%} of the mean slope over "
                       f"{vctrl[0]:g} to {vctrl[-1]:g} V")
    coefficients = best[1] * scale / width ** np.arange(degree + 1)
    return tuple(float(c) for c in np.pad(coefficients, (0, 3 - degree)))


def _polynomial(coefficients, d):
    c0, c1, c2, c3 = coefficients
    return c0 + c1 * d + c2 * d ** 2 + c3 * d ** 3


def _slope(coefficients, d):
    _, c1, c2, c3 = coefficients
    return c1 + 2 * c2 * d + 3 * c3 * d ** 2


def band_frequency(coefficients, vctrl, vmid, vlow, vhigh):
    """Frequency of one band as the ring model computes it: the polynomial, its tangent beyond."""
    d = np.asarray(vctrl, float) - vmid
    inside = np.clip(d, vlow - vmid, vhigh - vmid)
    return _polynomial(coefficients, inside) + _slope(coefficients, inside) * (d - inside)


def band_lock(coefficients, target, vmid, vlow, vhigh):
    """vctrl and Kvco (Hz/V) at which one band runs at the target, or None outside its span."""
    span = np.linspace(vlow, vhigh, 2001)
    hz = band_frequency(coefficients, span, vmid, vlow, vhigh)
    if not hz[0] <= target <= hz[-1] or np.any(np.diff(hz) <= 0):
        return None
    vctrl = float(np.interp(target, hz, span))
    for _ in range(3):
        vctrl -= (_polynomial(coefficients, vctrl - vmid) - target) / _slope(coefficients, vctrl - vmid)
    return vctrl, float(_slope(coefficients, vctrl - vmid))


def lock_point(tuning, target, vmid, vlow, vhigh):
    """Band, vctrl and Kvco (Hz/V) for the target frequency, with vctrl nearest vmid.

    tuning holds the coefficients of each band in band order, None for a band not measured.
    Only vctrl inside the fitted span counts.
    """
    best = None
    for band, coefficients in enumerate(tuning):
        if coefficients is None:
            continue
        point = band_lock(coefficients, target, vmid, vlow, vhigh)
        if point is None:
            continue
        if best is None or abs(point[0] - vmid) < abs(best[1] - vmid):
            best = (band, *point)
    if best is None:
        raise FitError(f"no band reaches {target:g} Hz inside {vlow:g} to {vhigh:g} V")
    return best


def filter_values(frequency, impedance):
    """R, C1 and C2 of R in series with C1, C2 across both, from the impedance at vctrl.

    The lowest frequency must lie well below the zero 1/(2 pi R C1) and the highest well
    above the pole, where Y = 1/Z tends to j w (C1 + C2) and to 1/R + j w C2.
    """
    frequency = _array(frequency, "frequency", 3)
    impedance = np.asarray(impedance, complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise FitError("impedance must be finite and match the frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequencies must be positive and rise")
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1 / admittance[-1].real
    c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"no series RC with a shunt C fits: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    if not (omega[0] * r * c1 < 0.05 and omega[-1] * r * c1 * c2 / (c1 + c2) > 20):
        raise FitError("the sweep does not reach far enough past the zero and the pole")
    return float(r), float(c1), float(c2)


def settling_time(times, errors, fraction=0.1):
    """Time after which the phase error stays within fraction of its first value.

    times and errors are the reference edges and the ring's phase error at each, the error
    taken against the final lock point, so that it starts at the step and ends at zero. The
    time is counted from the first edge and interpolated at the last crossing of the band.
    """
    times = _array(times, "times", 3)
    errors = _array(errors, "errors", 3)
    if times.size != errors.size:
        raise FitError(f"{times.size} times for {errors.size} errors")
    if np.any(np.diff(times) <= 0):
        raise FitError("times must increase strictly")
    if not 0 < fraction < 1:
        raise FitError("fraction must lie between 0 and 1")
    bound = fraction * abs(errors[0])
    if bound == 0:
        raise FitError("the response starts without an error")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside[-1] == errors.size - 1:
        raise FitError("the error is still outside its band at the end of the run")
    k = outside[-1]
    a, b = abs(errors[k]), abs(errors[k + 1])
    crossing = times[k] + (a - bound) / (a - b) * (times[k + 1] - times[k]) if a != b else times[k]
    return float(crossing - times[0])


def settling(times, errors):
    """Settling time of a phase-step response: the time from the first reference edge after
    which the phase error stays within 5% of its starting value.

    With a phase margin near 70 degrees the undershoot is about 10% of the step, so a 10% band
    would make the time jump between the first fall and the end of the undershoot.
    """
    return settling_time(times, errors, 0.05)


def linear_step(loop, step, times, resolution=20):
    """Phase error of the linear loop at the given times after the ring starts step seconds late.

    loop is a major.loopgain.Loop. The detector reads the error loop.delay late, held over
    steps of 1/resolution of a reference period, and the filter and ring are integrated
    exactly over each step. The result is in seconds, like step.
    """
    return linear_response(loop, step, times, 0.0, resolution)


def linear_response(loop, step, times, frequency=0.0, resolution=20):
    """Phase error of the linear loop that starts step seconds late and frequency (Hz) fast.

    The filter starts at rest with vctrl frequency / Kvco above its lock value, so the ring
    runs that much fast of 16 / tref at the start and the loop must take it back. Otherwise as
    linear_step.
    """
    return linear_responses(loop, [(step, frequency)], times, resolution)[:, 0]


def linear_responses(loop, starts, times, resolution=20):
    """linear_response for each (step, frequency) of starts, one column each."""
    times = _array(times, "times", 2)
    if np.any(np.diff(times) < 0) or times[0] < 0:
        raise FitError("times must be non-negative and rise")
    if isinstance(resolution, bool) or int(resolution) < 4:
        raise FitError("resolution must be at least 4")
    starts = np.asarray(starts, float)
    if starts.ndim != 2 or starts.shape[1] != 2 or not np.all(np.isfinite(starts)):
        raise FitError("each start must be a finite error and frequency")
    dt = loop.tref / int(resolution)
    lag = int(round(loop.delay / dt))
    count = int(math.ceil(times[-1] / dt)) + 1

    # states: vc1 and vctrl deviations (V), phase error (rad); input: pump current (A)
    omega = 2 * math.pi * 16 / loop.tref
    offset = 2 * math.pi * starts[:, 1] / loop.kvco
    state = np.zeros((4, len(starts)))
    if loop.c2 > 0:
        system = np.array([[-1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1), 0, 0],
                           [1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2), 0, 1 / loop.c2],
                           [0, -loop.kvco, 0, 0],
                           [0, 0, 0, 0]])
        state[0] = state[1] = offset
    else:
        system = np.array([[0, 0, 0, 1 / loop.c1],
                           [0, 0, 0, 0],
                           [-loop.kvco, 0, 0, -loop.kvco * loop.r],
                           [0, 0, 0, 0]])
        state[0] = offset
    transition = expm(system * dt)

    state[2] = omega * starts[:, 0]
    error = np.empty((count + 1, len(starts)))
    error[0] = state[2]
    for k in range(count):
        state[3] = loop.kss * error[max(k - lag, 0)]
        state = transition @ state
        error[k + 1] = state[2]
    grid = np.arange(count + 1) * dt
    return np.column_stack([np.interp(times, grid, column) for column in error.T]) / omega
