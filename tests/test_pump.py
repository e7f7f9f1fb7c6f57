import math
from pathlib import Path

import numpy as np
import pytest

from major import measure, pump

PERIOD = 250e-12
OFFSETS = np.arange(5e-12, PERIOD, 10e-12)
CASES = Path(__file__).parent / "cases"

# triangle of 0.1 uA amplitude, peak at 185 ps, trough at 60 ps, so both stretches are 125 ps
AMPLITUDE = 0.1e-6
SLOPE = 2 * AMPLITUDE / 125e-12
KSS = SLOPE * PERIOD / (2 * math.pi)


def triangle(offset=0.0, sign=1):
    phase = (OFFSETS - 185e-12) % PERIOD
    falling = AMPLITUDE - SLOPE * phase
    rising = -AMPLITUDE + SLOPE * (phase - 125e-12)
    return sign * np.where(phase <= 125e-12, falling, rising) + offset


def read_case(name):
    rows = np.loadtxt(CASES / name, comments="#")
    return rows[:, 0] * 1e-12, rows[:, 1] * 1e-6, 250e-12 - 10e-12 / 16


# lock point on the falling stretch

def test_lock_point_and_gain_of_a_triangle():
    detector = pump.gain(OFFSETS, triangle(), PERIOD)
    assert detector.locks
    assert detector.lock == pytest.approx(247.5e-12, abs=0.01e-12)
    assert detector.kss == pytest.approx(KSS, rel=1e-6)
    assert detector.kss == pytest.approx(0.0637e-6, rel=1e-3)


def test_offset_moves_the_lock_point_towards_the_peak():
    # -0.05 uA of offset leaves the crossing a quarter of the stretch after the peak
    detector = pump.gain(OFFSETS, triangle(-0.5 * AMPLITUDE), PERIOD)
    assert detector.lock == pytest.approx(185e-12 + 125e-12 / 4, abs=0.01e-12)
    assert detector.kss == pytest.approx(KSS, rel=1e-6)
    assert detector.mean == pytest.approx(-0.5 * AMPLITUDE, rel=1e-2)


def test_inverted_characteristic_locks_on_the_other_stretch():
    detector = pump.gain(OFFSETS, triangle(sign=-1), PERIOD)
    assert detector.lock == pytest.approx(122.5e-12, abs=0.01e-12)
    assert detector.kss == pytest.approx(KSS, rel=1e-6)


def test_gain_follows_the_amplitude():
    assert pump.gain(OFFSETS, 2 * triangle(), PERIOD).kss == pytest.approx(2 * KSS, rel=1e-6)


# a pump whose offset exceeds its swing

@pytest.mark.parametrize("offset", [-1.2 * AMPLITUDE, 1.2 * AMPLITUDE])
def test_no_lock_point_gives_the_steepest_stretch(offset):
    detector = pump.gain(OFFSETS, triangle(offset), PERIOD)
    assert not detector.locks
    assert math.isnan(detector.lock)
    assert detector.kss == pytest.approx(KSS, rel=1e-6)
    assert (detector.fitted_at - 185e-12) % PERIOD < 125e-12
    assert detector.highest == pytest.approx(offset + AMPLITUDE, rel=1e-6)


def steps(first, second):
    # negative everywhere, with a gentle and a steep falling stretch in the given order
    knots = [0, 60e-12, 120e-12, 125e-12, 185e-12, 245e-12, 250e-12]
    levels = [-0.2e-6, -0.2e-6 - first * 60e-12, -0.2e-6, -0.2e-6, -0.2e-6 - second * 60e-12,
              -0.2e-6, -0.2e-6]
    return np.interp(OFFSETS, knots, levels)


@pytest.mark.parametrize("first, second", [(1e3, 2e3), (2e3, 1e3)])
def test_steepest_stretch_in_either_order(first, second):
    detector = pump.gain(OFFSETS, steps(first, second), PERIOD)
    assert not detector.locks
    assert detector.kss == pytest.approx(2e3 * PERIOD / (2 * math.pi), rel=0.02)
    steep = 30e-12 if first > second else 155e-12
    assert abs(detector.fitted_at - steep) <= 20e-12


# measured characteristics

def test_measured_pump_with_a_lock_point():
    detector = pump.gain(*read_case("pump_characteristic_ss_wire2.txt"))
    assert detector.locks
    assert detector.kss == pytest.approx(0.062553e-6, rel=1e-3)
    assert detector.lock == pytest.approx(7.6e-12, abs=0.1e-12)


def test_measured_pump_whose_offset_exceeds_its_swing():
    detector = pump.gain(*read_case("pump_characteristic_ss_wire2_weak.txt"))
    assert not detector.locks
    assert detector.highest < 0
    assert detector.kss == pytest.approx(0.02117e-6, rel=1e-3)


# bad input

def test_two_falling_crossings_fail():
    currents = np.sin(4 * np.pi * OFFSETS / PERIOD) * 1e-7
    with pytest.raises(measure.MeasureError, match="2 falling"):
        pump.gain(OFFSETS, currents, PERIOD)


def test_flat_characteristic_fails():
    with pytest.raises(measure.MeasureError, match="no falling stretch"):
        pump.gain(OFFSETS, np.full(OFFSETS.size, -1e-8), PERIOD)


@pytest.mark.parametrize("offsets, currents, period", [
    (OFFSETS, np.where(OFFSETS > 100e-12, np.nan, triangle()), PERIOD),
    (OFFSETS[::-1], triangle(), PERIOD),
    (OFFSETS, triangle()[:-1], PERIOD),
    (OFFSETS, triangle(), 200e-12),
    (OFFSETS[:4], triangle()[:4], PERIOD),
    (OFFSETS, triangle(), -PERIOD),
])
def test_garbled_characteristic_fails(offsets, currents, period):
    with pytest.raises(measure.MeasureError):
        pump.gain(offsets, currents, period)


# node source fitted to a ring node

NODE_PERIOD = 250e-12
NODE_TIME = np.arange(0, 3e-9, 0.25e-12)


def node(low, high, rise, fall, startup=0.0):
    # the deck's node source, held at 0 V until startup
    theta = 2 * np.pi * NODE_TIME / NODE_PERIOD
    sharpness = (rise + fall + (rise - fall) * np.cos(theta)) / 2
    v = low + (high - low) / 2 * (1 + np.tanh(sharpness * np.sin(theta)))
    return np.where(NODE_TIME < startup, 0.0, v)


def transition(sharpness):
    return NODE_PERIOD / np.pi * np.arcsin(np.arctanh(0.6) / sharpness)


@pytest.mark.parametrize("rise, fall", [(4.0, 8.0), (8.0, 4.0)])
def test_node_source_keeps_levels_and_each_edge(rise, fall):
    drive = pump.ring_drive(NODE_TIME, node(0.25, 0.7, rise, fall, startup=0.4e-9), 0.5e-9)
    assert drive["ring_low"] == pytest.approx(0.25, abs=1e-3)
    assert drive["ring_high"] == pytest.approx(0.7, abs=1e-3)
    assert drive["ring_rise"] == pytest.approx(rise, rel=0.03)
    assert drive["ring_fall"] == pytest.approx(fall, rel=0.03)
    assert drive["rise"] == pytest.approx(transition(rise), rel=0.03)
    assert drive["fall"] == pytest.approx(transition(fall), rel=0.03)
    assert drive["period"] == pytest.approx(NODE_PERIOD, rel=1e-3)


def test_node_source_levels_at_a_soft_edge():
    # at a sharpness of 2 the node reaches only 98% of its swing
    drive = pump.ring_drive(NODE_TIME, node(0.25, 0.7, 2.0, 2.0), 0.5e-9)
    assert drive["ring_low"] == pytest.approx(0.25, abs=1e-3)
    assert drive["ring_high"] == pytest.approx(0.7, abs=1e-3)
    assert drive["ring_rise"] == pytest.approx(2.0, rel=0.03)


def test_node_source_follows_a_slower_edge():
    sharp = pump.ring_drive(NODE_TIME, node(0.25, 0.7, 8.0, 8.0), 0.5e-9)
    slow = pump.ring_drive(NODE_TIME, node(0.25, 0.7, 4.0, 4.0), 0.5e-9)
    assert slow["rise"] / sharp["rise"] == pytest.approx(transition(4.0) / transition(8.0), rel=0.03)
    assert sharp["ring_rise"] / slow["ring_rise"] == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("t, v, settle", [
    (NODE_TIME, np.where(NODE_TIME > 1e-9, np.nan, node(0.25, 0.7, 6.0, 6.0)), 0.5e-9),
    (NODE_TIME, np.full(NODE_TIME.size, 0.4), 0.5e-9),
    (NODE_TIME, node(0.25, 0.7, 6.0, 6.0)[:-1], 0.5e-9),
    (NODE_TIME, node(0.25, 0.7, 6.0, 6.0), 2.9e-9),
    (NODE_TIME, node(0.25, 0.7, 6.0, 6.0), float("nan")),
    (None, node(0.25, 0.7, 6.0, 6.0), 0.5e-9),
])
def test_garbled_node_fails(t, v, settle):
    with pytest.raises(measure.MeasureError):
        pump.ring_drive(t, v, settle)


# level at the lock offset

def test_level_at_between_samples_and_across_the_wrap():
    levels = 0.1 + 1e-3 * (OFFSETS * 1e12)
    assert pump.level_at(OFFSETS, levels, 60e-12, PERIOD) == pytest.approx(0.16)
    assert pump.level_at(OFFSETS, levels, 62.5e-12, PERIOD) == pytest.approx(0.1625)

    # past the last sample (245 ps) towards the first (5 ps, one period on)
    assert pump.level_at(OFFSETS, levels, 250e-12, PERIOD) == pytest.approx((0.345 + 0.105) / 2)
    assert pump.level_at(OFFSETS, levels, 0.0, PERIOD) == pytest.approx((0.345 + 0.105) / 2)


def test_level_at_sign_follows_the_samples():
    levels = 0.02 * np.sin(2 * math.pi * OFFSETS / PERIOD)
    high = pump.level_at(OFFSETS, levels, 65e-12, PERIOD)
    low = pump.level_at(OFFSETS, levels, 185e-12, PERIOD)
    assert high == pytest.approx(0.02 * math.sin(2 * math.pi * 65 / 250), rel=1e-9)
    assert low == pytest.approx(-high, rel=0.01)


@pytest.mark.parametrize("offsets, levels, offset", [
    (OFFSETS, OFFSETS[:-1], 60e-12),
    (OFFSETS[::-1], OFFSETS, 60e-12),
    (OFFSETS, OFFSETS, math.nan),
    (OFFSETS[:3], OFFSETS[:3], 60e-12),
])
def test_garbled_level_fails(offsets, levels, offset):
    with pytest.raises(measure.MeasureError):
        pump.level_at(offsets, levels, offset, PERIOD)
