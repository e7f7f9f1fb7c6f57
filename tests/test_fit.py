import math

import numpy as np
import pytest

from major import fit
from major.loopgain import Loop, kvco_rad

VMID = 0.35
POINTS = np.array([0.2, 0.275, 0.35, 0.425, 0.5])


def quadratic(c0, c1, c2, v=POINTS, c3=0.0):
    d = v - VMID
    return c0 + c1 * d + c2 * d * d + c3 * d ** 3


# band tuning

def test_band_tuning_fits_a_cubic_to_five_points():
    c0, c1, c2, c3 = fit.band_tuning(POINTS, quadratic(4.2e9, 5.0e9, -3.0e9, c3=20e9), VMID)
    assert c0 == pytest.approx(4.2e9, rel=1e-9)
    assert c1 == pytest.approx(5.0e9, rel=1e-9)
    assert c2 == pytest.approx(-3.0e9, rel=1e-6)
    assert c3 == pytest.approx(20e9, rel=1e-6)


def test_band_tuning_fits_a_quadratic_to_three_points():
    three = POINTS[::2]
    c0, c1, c2, c3 = fit.band_tuning(three, quadratic(4.2e9, 5.0e9, -3.0e9, three), VMID)
    assert (c0, c1, c2, c3) == (pytest.approx(4.2e9), pytest.approx(5.0e9), pytest.approx(-3.0e9), 0.0)


def test_band_tuning_refuses_falling_frequency():
    with pytest.raises(fit.FitError, match="rise"):
        fit.band_tuning(POINTS, quadratic(4.2e9, -5.0e9, 0), VMID)


@pytest.mark.parametrize("vctrl, hz", [
    (POINTS, [4e9, 4.1e9, np.nan, 4.3e9, 4.4e9]),
    (POINTS[:4], quadratic(4e9, 5e9, 0)),
    (POINTS[:2], quadratic(4e9, 5e9, 0, POINTS[:2])),
    (POINTS, "garbled"),
])
def test_band_tuning_refuses_bad_input(vctrl, hz):
    with pytest.raises(fit.FitError):
        fit.band_tuning(vctrl, hz, VMID)


SPAN = np.array([0.15, 0.2, 0.275, 0.35, 0.425, 0.5, 0.55])


def slopes(coefficients, v):
    _, c1, c2, c3 = coefficients
    d = np.asarray(v) - VMID
    return c1 + 2 * c2 * d + 3 * c3 * d ** 2


# band 7 of the ring at ff (GHz at SPAN), flat at the low end, and its mirror image, flat at the
# high end; a free cubic turns down at the flat end in both
FLAT_LOW = np.array([3.3656, 3.4127, 3.6701, 4.0768, 4.5291, 4.9621, 5.2179])
FLAT_HIGH = 8.6 - FLAT_LOW[::-1]


@pytest.mark.parametrize("ghz, flat_end", [(FLAT_LOW, 0.15), (FLAT_HIGH, 0.55)])
def test_band_tuning_keeps_rising_over_a_flat_end(ghz, flat_end):
    hz = ghz * 1e9
    free = np.polynomial.polynomial.polyfit(SPAN - VMID, hz, 3)
    assert slopes(free, flat_end) < 0
    coefficients = fit.band_tuning(SPAN, hz, VMID)
    mean = (hz[-1] - hz[0]) / (SPAN[-1] - SPAN[0])
    grid = np.linspace(SPAN[0], SPAN[-1], 501)
    assert np.min(slopes(coefficients, grid)) == pytest.approx(fit.SLOPE_FLOOR * mean, rel=1e-3)
    assert slopes(coefficients, flat_end) == pytest.approx(fit.SLOPE_FLOOR * mean, rel=1e-3)
    error = fit.band_frequency(coefficients, SPAN, VMID, SPAN[0], SPAN[-1]) / hz - 1
    assert np.max(np.abs(error)) < 0.003
    assert fit.band_lock(tuple(free), 4.0e9, VMID, SPAN[0], SPAN[-1]) is None
    assert fit.band_lock(coefficients, 4.0e9, VMID, SPAN[0], SPAN[-1]) is not None


def test_band_tuning_holds_kvco_at_the_lock_point_of_a_flat_end():
    # against a spline through the points of band 7 at ff, 5.83 GHz/V at 0.338 V
    coefficients = fit.band_tuning(SPAN, FLAT_LOW * 1e9, VMID)
    vctrl, kvco = fit.band_lock(coefficients, 4.0e9, VMID, SPAN[0], SPAN[-1])
    assert vctrl == pytest.approx(0.3376, abs=1e-3)
    assert kvco == pytest.approx(5.83e9, rel=0.03)


def test_band_tuning_follows_the_s_shaped_tuning_over_the_span():
    # the ring's tuning in band 4 at tt, S-shaped with its steepest point near 0.4 V
    ghz = 4.11 + 1.03 * np.tanh((SPAN - 0.40) / 0.187)
    coefficients = fit.band_tuning(SPAN, ghz * 1e9, VMID)
    grid = np.linspace(SPAN[0], SPAN[-1], 401)
    assert np.min(slopes(coefficients, grid)) > 0
    error = fit.band_frequency(coefficients, SPAN, VMID, SPAN[0], SPAN[-1]) / (ghz * 1e9) - 1
    assert np.max(np.abs(error)) < 0.006
    vctrl, kvco = fit.band_lock(coefficients, 4.0e9, VMID, SPAN[0], SPAN[-1])
    exact = 0.40 + 0.187 * np.arctanh((4.0 - 4.11) / 1.03)
    local = 1.03 / 0.187 / np.cosh((exact - 0.40) / 0.187) ** 2 * 1e9
    assert vctrl == pytest.approx(exact, abs=2e-3)
    assert kvco == pytest.approx(local, rel=0.05)


def test_band_tuning_recovers_a_known_cubic_over_the_span():
    hz = quadratic(4.2e9, 5.0e9, -3.0e9, SPAN, c3=-5e9)
    assert fit.band_tuning(SPAN, hz, VMID) == pytest.approx((4.2e9, 5.0e9, -3.0e9, -5e9), rel=1e-6)


def test_band_frequency_follows_the_tangent_beyond_the_span():
    coefficients = (4e9, 5e9, 2e9, 10e9)
    inside = fit.band_frequency(coefficients, 0.45, VMID, 0.2, 0.5)
    assert inside == pytest.approx(quadratic(4e9, 5e9, 2e9, v=0.45, c3=10e9))
    slope = 5e9 + 2 * 2e9 * 0.15 + 3 * 10e9 * 0.15 ** 2
    beyond = fit.band_frequency(coefficients, 0.6, VMID, 0.2, 0.5)
    assert beyond == pytest.approx(quadratic(4e9, 5e9, 2e9, v=0.5, c3=10e9) + slope * 0.1)


# lock point

def test_lock_point_takes_the_band_nearest_vmid_in_either_order():
    # band a reaches 4 GHz at vctrl 0.30, band b at 0.42
    a = (4.25e9, 5e9, 0.0, 0.0)
    b = (3.65e9, 5e9, 0.0, 0.0)
    band, vctrl, kvco = fit.lock_point([a, b], 4e9, VMID, 0.2, 0.5)
    assert (band, vctrl, kvco) == (0, pytest.approx(0.30), pytest.approx(5e9))
    band, vctrl, _ = fit.lock_point([b, a], 4e9, VMID, 0.2, 0.5)
    assert (band, vctrl) == (1, pytest.approx(0.30))


def test_lock_point_kvco_is_the_local_slope():
    _, vctrl, kvco = fit.lock_point([(4.1e9, 5e9, 4e9, 30e9)], 4e9, VMID, 0.2, 0.5)
    assert quadratic(4.1e9, 5e9, 4e9, vctrl, 30e9) == pytest.approx(4e9, rel=1e-12)
    d = vctrl - VMID
    assert kvco == pytest.approx(5e9 + 8e9 * d + 90e9 * d * d)


def test_lock_point_outside_every_band_fails():
    with pytest.raises(fit.FitError, match="no band"):
        fit.lock_point([(6e9, 5e9, 0, 0), (5e9, 4e9, 0, 0)], 4e9, VMID, 0.2, 0.5)


def test_band_lock_known_point_and_outside_span():
    vctrl, kvco = fit.band_lock((4.25e9, 5e9, 0.0, 0.0), 4e9, VMID, 0.2, 0.5)
    assert (vctrl, kvco) == (pytest.approx(0.30), pytest.approx(5e9))
    assert fit.band_lock((4.25e9, 5e9, 0.0, 0.0), 5.1e9, VMID, 0.2, 0.5) is None
    assert fit.band_lock((4.25e9, -5e9, 0.0, 0.0), 4e9, VMID, 0.2, 0.5) is None


# filter

def impedance(f, r=12e3, c1=53.2e-12, c2=0.55e-12):
    s = 2j * np.pi * f
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def test_filter_values_from_impedance():
    f = np.logspace(3, 10, 141)
    r, c1, c2 = fit.filter_values(f, impedance(f))
    assert r == pytest.approx(12e3, rel=1e-3)
    assert c1 == pytest.approx(53.2e-12, rel=1e-3)
    assert c2 == pytest.approx(0.55e-12, rel=1e-3)


def test_filter_values_tell_the_capacitors_apart():
    f = np.logspace(3, 10, 141)
    _, c1, c2 = fit.filter_values(f, impedance(f, c1=26.6e-12, c2=1.1e-12))
    assert c1 == pytest.approx(26.6e-12, rel=1e-3)
    assert c2 == pytest.approx(1.1e-12, rel=1e-3)


def test_filter_values_need_a_wide_sweep():
    f = np.logspace(5, 7, 41)
    with pytest.raises(fit.FitError, match="far enough"):
        fit.filter_values(f, impedance(f))


def test_filter_values_refuse_garbled_impedance():
    f = np.logspace(3, 10, 141)
    z = impedance(f)
    z[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.filter_values(f, z)
    with pytest.raises(fit.FitError):
        fit.filter_values(f, z[:-1])


# settling

def test_settling_of_an_exponential():
    times = np.arange(200) * 4e-9
    tau = 50e-9
    errors = 40e-12 * np.exp(-times / tau)
    assert fit.settling_time(times, errors) == pytest.approx(tau * math.log(10), rel=0.01)
    assert fit.settling_time(times, -errors) == pytest.approx(tau * math.log(10), rel=0.01)


def test_settling_takes_the_five_percent_band():
    tau = 100e-9
    times = np.arange(400) * 4e-9
    errors = 40e-12 * np.exp(-times / tau)
    assert fit.settling(times, errors) == pytest.approx(tau * math.log(20), rel=0.01)
    assert fit.settling(times, errors) > fit.settling_time(times, errors)


def test_settling_takes_the_last_excursion():
    times = np.arange(100) * 4e-9
    errors = np.zeros(100)
    errors[0] = 40e-12
    errors[30] = -5e-12
    assert fit.settling_time(times, errors) == pytest.approx(times[30] + 0.2 * 4e-9, rel=0.01)


def test_settling_fails_when_the_run_ends_outside_the_band():
    times = np.arange(50) * 4e-9
    with pytest.raises(fit.FitError, match="still outside"):
        fit.settling_time(times, 40e-12 * np.exp(-times / 1e-6))


def test_settling_refuses_bad_input():
    times = np.arange(10) * 4e-9
    with pytest.raises(fit.FitError):
        fit.settling_time(times, np.zeros(10))
    with pytest.raises(fit.FitError):
        fit.settling_time(times[::-1], np.ones(10))
    with pytest.raises(fit.FitError):
        fit.settling_time(times, np.ones(9))


# linear step

def test_linear_step_of_a_first_order_loop():
    # with C1 huge and no delay the loop is first order: tau = 1 / (Kvco R Kss)
    loop = Loop(0.1e-6, kvco_rad(5e9), 12e3, 1.0, 0.0, 4e-9, delay=0.0)
    tau = 1 / (loop.kvco * loop.r * loop.kss)
    times = np.arange(64) * 4e-9
    errors = fit.linear_step(loop, 40e-12, times)
    np.testing.assert_allclose(errors, 40e-12 * np.exp(-times / tau), rtol=0.03, atol=0.05e-12)


def test_linear_step_settles_faster_with_more_gain():
    slow = Loop(0.05e-6, kvco_rad(5e9), 12e3, 53.2e-12, 0.55e-12, 4e-9)
    fast = Loop(0.1e-6, kvco_rad(5e9), 12e3, 53.2e-12, 0.55e-12, 4e-9)
    times = np.arange(128) * 4e-9
    settle = [fit.settling_time(times, fit.linear_step(loop, 40e-12, times)) for loop in (slow, fast)]
    assert settle[1] < 0.75 * settle[0]


# linear response from a start off frequency

def test_linear_response_without_frequency_is_the_step():
    loop = Loop(0.086e-6, kvco_rad(3.6e9), 12e3, 14e-12, 0.2e-12, 4e-9)
    times = np.arange(100) * 4e-9
    assert fit.linear_response(loop, -36e-12, times) == pytest.approx(
        fit.linear_step(loop, -36e-12, times), abs=1e-20)


@pytest.mark.parametrize("c2", [0.2e-12, 0.0])
@pytest.mark.parametrize("ppm", [150.0, -80.0])
def test_linear_response_of_a_fast_start(c2, ppm):
    # a ring fast by ppm gains ppm * t on the reference until the pump answers, half a period on
    loop = Loop(0.086e-6, kvco_rad(3.6e9), 12e3, 14e-12, c2, 4e-9)
    early = np.linspace(0, 2e-9, 5)
    errors = fit.linear_response(loop, 0.0, early, ppm * 4e3)
    assert errors == pytest.approx(-ppm * 1e-6 * early, rel=1e-6, abs=1e-22)

    # the loop takes the frequency back, so the error ends at zero, after a swing the fast way
    times = np.arange(400) * 4e-9
    errors = fit.linear_response(loop, 0.0, times, ppm * 4e3)
    assert abs(errors[-1]) < 0.01 * np.max(np.abs(errors))
    assert np.sign(errors[np.argmax(np.abs(errors))]) == -np.sign(ppm)


def test_linear_responses_are_linear():
    loop = Loop(0.086e-6, kvco_rad(3.6e9), 12e3, 14e-12, 0.2e-12, 4e-9)
    times = np.arange(60) * 4e-9
    both = fit.linear_responses(loop, [(1e-12, 0.0), (0.0, 4e3), (-2e-12, 8e3)], times)
    assert both[:, 2] == pytest.approx(-2 * both[:, 0] + 2 * both[:, 1], abs=1e-22)


def test_linear_response_bad_input():
    loop = Loop(0.086e-6, kvco_rad(3.6e9), 12e3, 14e-12, 0.2e-12, 4e-9)
    times = np.arange(10) * 4e-9
    with pytest.raises(fit.FitError):
        fit.linear_response(loop, 1e-12, times, math.nan)
    with pytest.raises(fit.FitError):
        fit.linear_response(loop, math.inf, times)
    with pytest.raises(fit.FitError):
        fit.linear_responses(loop, [(1e-12,)], times)
    with pytest.raises(fit.FitError):
        fit.linear_response(loop, 1e-12, times[::-1])
