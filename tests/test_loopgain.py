import math

import numpy as np
import pytest

from major import loopgain
from major.loopgain import Loop, LoopError

TREF = 4e-9
KVCO = 2 * math.pi * 3.2e9


def integrator(kvco=KVCO, delay=0.0):
    # C1 so large that Z is R alone over the band, so L = Kss R Kvco / s
    return Loop(kss=0.1e-6, kvco=kvco, r=12e3, c1=1.0, c2=0.0, tref=TREF, delay=delay)


def second_order(kvco=KVCO):
    return Loop(kss=0.1e-6, kvco=kvco, r=12e3, c1=16.6e-12, c2=0.0, tref=TREF, delay=0.0)


# pure integrator: bandwidth, crossover and pole all at K = Kss R Kvco

def test_integrator():
    k = 0.1e-6 * 12e3 * KVCO
    loop = integrator()
    assert loopgain.bandwidth(loop) == pytest.approx(k / (2 * math.pi), rel=1e-4)
    margin, crossover = loopgain.phase_margin(loop)
    assert crossover == pytest.approx(k / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(90.0, abs=0.01)
    assert np.min(np.abs(loopgain.poles(loop) + k)) < 1e-3 * k


def test_integrator_with_delay():
    # 3.84 MHz crossover, and the 2 ns delay takes 2.76 degrees there
    margin, crossover = loopgain.phase_margin(integrator(delay=TREF / 2))
    assert crossover == pytest.approx(3.840e6, rel=1e-3)
    assert margin == pytest.approx(87.23, abs=0.02)


def test_default_delay_is_half_a_reference_period():
    loop = Loop(kss=0.1e-6, kvco=KVCO, r=12e3, c1=1.0, c2=0.0, tref=TREF)
    assert loop.delay == TREF / 2


# type II, second order, worked by hand

def test_second_order_by_hand():
    # K = Kss Kvco / C1 = 1.211e14, wn = 11.01 Mrad/s, zeta = R C1 wn / 2 = 1.096
    loop = second_order()
    wn = math.sqrt(0.1e-6 * KVCO / 16.6e-12)
    zeta = 12e3 * 16.6e-12 * wn / 2
    assert wn == pytest.approx(11.005e6, rel=1e-3)
    assert zeta == pytest.approx(1.096, rel=1e-3)

    # -3 dB at wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)), 4.62 MHz
    a = 1 + 2 * zeta ** 2
    assert loopgain.bandwidth(loop) == pytest.approx(wn * math.sqrt(a + math.sqrt(a * a + 1))
                                                     / (2 * math.pi), rel=1e-4)
    assert loopgain.bandwidth(loop) == pytest.approx(4.62e6, rel=5e-3)

    # crossover from w^4 = K^2 (1 + w^2 tz^2), margin atan(w tz)
    k, tz = wn ** 2, 12e3 * 16.6e-12
    w = math.sqrt((k * k * tz * tz + math.sqrt(k ** 4 * tz ** 4 + 4 * k * k)) / 2)
    margin, crossover = loopgain.phase_margin(loop)
    assert crossover == pytest.approx(w / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(w * tz)), abs=0.01)

    # real poles at -wn (zeta -+ sqrt(zeta^2 - 1)), the slower one 1 / 7.12 Mrad/s
    slow = wn * (zeta - math.sqrt(zeta ** 2 - 1))
    assert loopgain.slowest_time_constant(loop) == pytest.approx(1 / slow, rel=1e-4)
    assert slow == pytest.approx(7.12e6, rel=5e-3)


def test_poles_solve_the_characteristic():
    loop = Loop(kss=0.1e-6, kvco=KVCO, r=12e3, c1=16.6e-12, c2=0.55e-12, tref=TREF)
    for s in loopgain.poles(loop):
        gain = loop.kss * loopgain.impedance(loop, s) * loop.kvco / s * np.exp(-s * loop.delay)
        assert abs(1 + gain) < 1e-6


def test_plan_values():
    # 12 kOhm, 16.6 pF, 0.55 pF with 0.1 uA/rad and 3.2 GHz/V: crossover near 3.8 MHz
    loop = Loop(kss=0.1e-6, kvco=KVCO, r=12e3, c1=16.6e-12, c2=0.55e-12, tref=TREF)
    margin, crossover = loopgain.phase_margin(loop)
    assert crossover == pytest.approx(3.757e6, rel=2e-3)
    assert margin == pytest.approx(66.7, abs=0.1)
    assert loopgain.bandwidth(loop) == pytest.approx(5.506e6, rel=2e-3)


# slips that must show

def test_doubled_kvco_is_caught():
    assert loopgain.bandwidth(second_order(2 * KVCO)) > 1.3 * 4.62e6
    assert loopgain.phase_margin(integrator(2 * KVCO))[1] == pytest.approx(2 * 3.840e6, rel=1e-3)


def test_hertz_for_radians_is_caught():
    slipped = second_order(KVCO / (2 * math.pi))
    assert loopgain.bandwidth(slipped) < 0.5 * 4.62e6
    assert loopgain.kvco_rad(3.2e9) == pytest.approx(KVCO)


def test_gains():
    # 2.5 mV/ps at 250 ps gives 0.199 V/rad, and 5 uS over 400 ps of 4 ns gives 0.0995 uA/rad
    kpd = loopgain.detector_gain(2.5e9, 250e-12)
    assert kpd == pytest.approx(0.1989, rel=1e-3)
    assert loopgain.pump_gain(5e-6, kpd, 400e-12, TREF) == pytest.approx(0.0995e-6, rel=1e-3)


# garbled input

@pytest.mark.parametrize("field, value", [
    ("kss", 0.0), ("kvco", -1.0), ("r", float("nan")), ("c1", None), ("c2", -1e-12),
    ("tref", "4n"), ("kss", True), ("delay", float("inf")),
])
def test_bad_input(field, value):
    values = dict(kss=0.1e-6, kvco=KVCO, r=12e3, c1=16.6e-12, c2=0.55e-12, tref=TREF)
    values[field] = value
    with pytest.raises(LoopError):
        Loop(**values)


def test_bad_gain_input():
    with pytest.raises(LoopError):
        loopgain.detector_gain(-2.5e9, 250e-12)
    with pytest.raises(LoopError):
        loopgain.pump_gain(5e-6, 0.2, None, TREF)


def test_unstable_loop_fails():
    # no zero: with R near nothing the type II loop has no phase left
    loop = Loop(kss=0.1e-6, kvco=KVCO, r=1e-3, c1=16.6e-12, c2=0.55e-12, tref=TREF)
    with pytest.raises(LoopError):
        loopgain.slowest_time_constant(loop)


# highest phase margin up to a given gain

def third_order(kss):
    return Loop(kss=kss, kvco=KVCO, r=12e3, c1=16.8e-12, c2=0.24e-12, tref=TREF, delay=0.0)


def test_margin_bound_below_the_peak_is_the_margin_itself():
    loop = third_order(0.02e-6)
    assert loopgain.margin_bound(loop) == pytest.approx(loopgain.phase_margin(loop)[0], abs=1e-9)


def test_margin_bound_above_the_peak_is_the_peak():
    # the margin atan(w tz) - atan(w tp) peaks at w = 1 / sqrt(tz tp), 76.47 degrees here
    ratio = math.sqrt((16.8 + 0.24) / 0.24)
    peak = math.degrees(math.atan(ratio) - math.atan(1 / ratio))
    assert peak == pytest.approx(76.47, abs=0.01)
    loop = third_order(2e-6)
    assert loopgain.phase_margin(loop)[0] < peak - 10
    assert loopgain.margin_bound(loop) == pytest.approx(peak, abs=0.02)


@pytest.mark.parametrize("span", [1.0, 0.5, math.nan, "wide"])
def test_margin_bound_refuses_a_bad_span(span):
    with pytest.raises(LoopError):
        loopgain.margin_bound(third_order(0.1e-6), span)
