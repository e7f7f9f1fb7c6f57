import math
from pathlib import Path

import numpy as np
import pytest

from major import noise
from major.loopgain import Loop
from major.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 4e9
TREF = 4e-9


def flat(level=1e-12, low=1e4, high=1e9, points=31):
    f = np.logspace(math.log10(low), math.log10(high), points)
    return f, np.full_like(f, level)


# integration

def test_flat_band():
    f, s = flat(2e-13)
    assert noise.integrate(f, s, 100e3, 125e6) == pytest.approx(2e-13 * (125e6 - 100e3), rel=1e-9)


def test_slope_of_one_over_f_squared():
    # S = a / f^2 integrates to a (1/f1 - 1/f2), exactly, on a grid of only five points
    f = np.logspace(4, 9, 5)
    a = 3.0
    expected = a * (1 / 100e3 - 1 / 125e6)
    assert noise.integrate(f, a / f ** 2, 100e3, 125e6) == pytest.approx(expected, rel=1e-9)


def test_slope_of_one_over_f():
    f = np.logspace(4, 9, 6)
    assert noise.integrate(f, 5.0 / f, 1e5, 1e8) == pytest.approx(5.0 * math.log(1e3), rel=1e-9)


def test_band_is_only_inside_the_limits():
    f, s = flat(1.0, 1e3, 1e10)
    assert noise.integrate(f, s, 1e6, 2e6) == pytest.approx(1e6, rel=1e-9)


def test_jitter_of_a_flat_spectrum():
    # 1e-13 rad^2/Hz over 124.9 MHz: 3.534e-3 rad, 0.1406 ps at 4 GHz; one-sided, so no factor 2
    f, s = flat(1e-13)
    value = noise.rms_jitter(f, s, F0)
    assert value == pytest.approx(math.sqrt(1e-13 * 124.9e6) / (2 * math.pi * F0), rel=1e-9)
    assert value * 1e12 == pytest.approx(0.14063, rel=1e-4)


def test_single_sideband():
    assert noise.single_sideband(2e-10) == pytest.approx(-100.0)


@pytest.mark.parametrize("offsets, density", [
    ([], []),
    ([1e6], [1e-12]),
    ([1e6, 2e6], [1e-12]),
    ([2e6, 1e6], [1e-12, 1e-12]),
    ([1e6, 1e6], [1e-12, 1e-12]),
    ([-1e6, 1e6], [1e-12, 1e-12]),
    ([1e6, 2e6], [1e-12, -1e-12]),
    ([1e6, 2e6], [1e-12, float("nan")]),
    (["a", "b"], [1, 2]),
])
def test_bad_spectra_raise(offsets, density):
    with pytest.raises(NoiseError):
        noise.integrate(offsets, density, 1e6, 2e6)


@pytest.mark.parametrize("low, high", [(125e6, 100e3), (1e6, 1e6), (0, 1e6), (1e3, 1e6),
                                       (1e6, 1e10)])
def test_band_out_of_order_or_outside_raises(low, high):
    f, s = flat(1.0, 1e4, 1e9)
    with pytest.raises(NoiseError):
        noise.integrate(f, s, low, high)


# loop shaping

def loop():
    return Loop(kss=0.06e-6, kvco=2 * math.pi * 3e9, r=14.4e3, c1=24e-12, c2=0.24e-12, tref=TREF)


def test_shapes_add_to_one_where_the_loop_is_real():
    lp = loop()
    f = noise.grid(1e3, 1e9, 50)
    h = noise.low_pass(lp, f)
    g = noise.high_pass(lp, f)
    assert h[0] == pytest.approx(1.0, rel=1e-3)
    assert g[0] < 1e-3
    assert g[-1] == pytest.approx(1.0, rel=0.05)
    assert h[-1] < 1e-3


def test_peaked_low_pass_integral():
    # second order, no delay: the noise bandwidth of |H|^2 is (wn / 2)(zeta + 1 / (4 zeta)) in
    # hertz, wn in rad/s, for H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)
    kss, kvco, c1 = 0.1e-6, 2 * math.pi * 3.2e9, 16.6e-12
    wn = math.sqrt(kss * kvco / c1)
    for zeta in (0.5, 0.8):
        r = 2 * zeta / (wn * c1)
        lp = Loop(kss=kss, kvco=kvco, r=r, c1=c1, c2=0.0, tref=TREF, delay=0.0)
        f = noise.grid(1.0, 1e12, 200)
        area = noise.integrate(f, noise.low_pass(lp, f), 1.0, 1e12)
        assert area == pytest.approx(wn / 2 * (zeta + 1 / (4 * zeta)), rel=1e-3)


def test_peaking_shows_above_one():
    kss, kvco, c1 = 0.1e-6, 2 * math.pi * 3.2e9, 16.6e-12
    wn = math.sqrt(kss * kvco / c1)
    lp = Loop(kss=kss, kvco=kvco, r=2 * 0.5 / (wn * c1), c1=c1, c2=0.0, tref=TREF, delay=0.0)
    f = noise.grid(1e4, 1e9)
    assert noise.low_pass(lp, f).max() > 1.2


def test_ring_noise_through_high_pass():
    # a free-running 1/f^2 ring in a first-order loop of bandwidth fc: |1-H|^2 = f^2/(f^2 + fc^2)
    # so a / f^2 becomes a / (f^2 + fc^2), which integrates to (a / fc) (atan(f2/fc) - atan(f1/fc))
    k = 2 * math.pi * 2e6
    lp = Loop(kss=1.0, kvco=k / 1e3, r=1e3, c1=1.0, c2=0.0, tref=TREF, delay=0.0)
    f = noise.grid(1e4, 1e9)
    a = 1e2
    area = noise.integrate(f, noise.shaped(lp, f, a / f ** 2, "ring"), 1e5, 125e6)
    fc = 2e6
    assert area == pytest.approx(a / fc * (math.atan(125e6 / fc) - math.atan(1e5 / fc)), rel=2e-3)


def test_shaped_rejects_an_unknown_place():
    with pytest.raises(NoiseError):
        noise.shaped(loop(), [1e6, 2e6], [1, 1], "output")


# conversions

def test_vco_phase_in_hertz_per_volt():
    # 20 nV/rtHz at 1 MHz with 3 GHz/V: (3e9 * 2e-8 / 1e6)^2 = 3.6e-9 rad^2/Hz
    value = noise.vco_phase([1e6, 2e6], [4e-16, 4e-16], 3e9)
    assert value[0] == pytest.approx(3.6e-9, rel=1e-9)
    assert value[1] == pytest.approx(0.9e-9, rel=1e-9)


def test_thermal_noise_of_twelve_kilohm():
    # 4 k 298.15 K 12 kOhm = 1.976e-16 V^2/Hz, 14.06 nV/rtHz
    assert math.sqrt(noise.thermal(12e3, 25.0)) == pytest.approx(14.06e-9, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.thermal(12e3, -300)


def test_filter_transfer():
    lp = loop()
    f = np.array([1e3, 1e12])
    ratio = noise.filter_transfer(lp, f)
    assert ratio[0] == pytest.approx((lp.c1 / (lp.c1 + lp.c2)) ** 2, rel=1e-4)
    assert ratio[1] < 1e-6
    # at the pole, 1 / (R C1 C2 / (C1 + C2)), the ratio is down to a half within 2%
    pole = 1 / (2 * math.pi * lp.pole)
    assert noise.filter_transfer(lp, [pole])[0] == pytest.approx(0.5, rel=0.02)


def test_duty_weighting():
    assert noise.duty_weighted(np.array([1e-24]), 400e-12, 4e-9)[0] == pytest.approx(1e-25)
    with pytest.raises(NoiseError):
        noise.duty_weighted([1e-24], 5e-9, 4e-9)


def test_current_to_phase():
    assert noise.current_to_phase(np.array([4e-28]), 0.02e-6)[0] == pytest.approx(1e-12)


def test_sampled_white_phase_keeps_its_variance():
    # a white sequence of variance v taken every T is 2 v T one-sided up to 1 / 2T
    density = noise.sampled_phase(3e-6, TREF)
    assert density * (1 / (2 * TREF)) == pytest.approx(3e-6)


def test_ktc_to_phase():
    # two 5 fF capacitors at 25 C: 2 kT/C = 1.647e-6 V^2, over Kpd 0.1 V/rad: 1.647e-4 rad^2
    assert noise.ktc_phase_variance(5e-15, 25.0, 0.1) == pytest.approx(1.6465e-4, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.ktc_phase_variance(5e-15, 25.0, 0.0)


def test_timing_to_phase():
    assert noise.timing_to_phase(250e-15, 250e-12) == pytest.approx(2 * math.pi * 1e-3)


def test_figures_of_merit():
    # L(1 MHz) = -90 dBc/Hz at 4 GHz and 1 mW: -90 - 72.04 = -162.04 dB
    sphi = 2 * 10 ** (-9.0)
    assert noise.ring_merit(sphi, 1e6, 4e9, 1e-3) == pytest.approx(-162.04, abs=0.01)
    assert noise.ring_merit(sphi, 1e6, 4e9, 2e-3) == pytest.approx(-159.03, abs=0.01)
    # 1 ps at 2 mW: -240 + 3.01
    assert noise.jitter_merit(1e-12, 2e-3) == pytest.approx(-236.99, abs=0.01)


# the .noise reader

def test_reader_squares_the_density():
    f, s = noise.read_table(CASES / "ring_noise_good.txt", "inoise_spectrum")
    assert f[0] == pytest.approx(1e5)
    raw = np.loadtxt(CASES / "ring_noise_good.txt", skiprows=1)
    assert s == pytest.approx(raw[:, 1] ** 2)


@pytest.mark.parametrize("name", ["ring_noise_garbled.txt",
                                  "ring_noise_columns.txt", "noise_one_point.txt",
                                  "noise_empty.txt", "noise_reversed.txt", "missing.txt"])
def test_reader_rejects_bad_tables(name):
    with pytest.raises(NoiseError):
        noise.read_table(CASES / name, "inoise_spectrum")
