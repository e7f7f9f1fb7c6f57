from pathlib import Path

import numpy as np
import pytest

from major import spice
from major.measure import MeasureError
from major.ring import common_frequency, line_figures, lock_point, read_noise

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def wave(freq, low=0.0, high=VDD, stop=5e-9, points=20000, phase=0.0):
    t = np.linspace(0, stop, points)
    return t, low + (high - low) * 0.5 * (1 + np.sin(2 * np.pi * freq * t + phase))


# line_figures

def test_line_figures_frequency_and_swing():
    t, full = wave(4e9, stop=6e-9)
    _, slow = wave(2e9, stop=6e-9)
    frequencies, swings = line_figures(t, [full, slow], VDD, settle=0.5e-9, cycles=8)
    np.testing.assert_allclose(frequencies, [4e9, 2e9], rtol=1e-4)
    np.testing.assert_allclose(swings, [100.0, 100.0], atol=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_line_figures_weak_line(order):
    # a line from 0.25 to 0.33 V never reaches vdd/2, so it has no frequency
    t, full = wave(4e9)
    _, weak = wave(4e9, low=0.25, high=0.33)
    frequencies, swings = line_figures(t, [full, weak][::order], VDD, settle=0.5e-9, cycles=8)
    np.testing.assert_allclose(np.nanmin(frequencies), 4e9, rtol=1e-4)
    assert np.count_nonzero(np.isnan(frequencies)) == 1
    assert swings.min() == pytest.approx(0.08 / VDD * 100, abs=0.05)
    assert swings.max() == pytest.approx(100.0, abs=0.05)


def test_line_figures_too_few_cycles():
    t, v = wave(1e9, stop=5e-9)
    frequencies, _ = line_figures(t, [v], VDD, settle=0.5e-9, cycles=8)
    assert np.isnan(frequencies[0])


@pytest.mark.parametrize("lines", [None, [], [[0.0, 0.7]], [[0.0, np.nan, 0.7, 0.0]]])
def test_line_figures_bad_lines(lines):
    t = np.linspace(0, 3e-9, 4)
    with pytest.raises(MeasureError):
        line_figures(t, lines, VDD, settle=0.0)


def test_line_figures_run_shorter_than_settling():
    t, v = wave(4e9, stop=0.4e-9)
    with pytest.raises(MeasureError):
        line_figures(t, [v], VDD, settle=0.5e-9)


# common_frequency

def test_common_frequency():
    assert common_frequency([4.0e9, 4.002e9, 3.998e9]) == pytest.approx(4.0e9)


@pytest.mark.parametrize("frequencies", [[4e9, 2e9, 4e9], [2e9, 4e9, 4e9], [4e9, np.nan, 4e9]])
def test_common_frequency_disagreeing(frequencies):
    assert np.isnan(common_frequency(frequencies))


def test_common_frequency_empty():
    with pytest.raises(MeasureError):
        common_frequency([])


# lock_point

VCTRL = [0.2, 0.275, 0.35, 0.425, 0.5]
TABLE = [
    [4.4, 4.6, 4.8, 5.0, 5.2],
    [3.7, 3.85, 4.0, 4.15, 4.3],
    [3.3, 3.45, 3.6, 3.75, 3.9],
]


def test_lock_point_nearest_centre():
    band, vctrl, gain = lock_point(4.0, VCTRL, TABLE)
    assert band == 1
    assert vctrl == pytest.approx(0.35)
    assert gain == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_either_order(order):
    # 4.45 GHz lies near the bottom of the first band and near the top of the second
    table = [[4.4, 4.6, 4.8, 5.0, 5.2], [4.0, 4.1, 4.2, 4.3, 4.6]][::order]
    band, vctrl, gain = lock_point(4.45, VCTRL, table)
    assert band == (1 if order == 1 else 0)
    assert vctrl == pytest.approx(0.4625)
    assert gain == pytest.approx(4.0)


def test_lock_point_out_of_reach():
    with pytest.raises(MeasureError):
        lock_point(6.0, VCTRL, TABLE)


def test_lock_point_bad_table():
    with pytest.raises(MeasureError):
        lock_point(4.0, VCTRL, [[4.0, np.nan, 4.2, 4.3, 4.4]])


# read_noise

def test_read_noise():
    one, ten = read_noise(CASES / "ring_noise_good.txt")
    assert one == pytest.approx(2e-8)
    assert ten == pytest.approx(8e-9)
    middle, = read_noise(CASES / "ring_noise_good.txt", [10 ** 6.5])
    assert middle == pytest.approx(np.sqrt(2e-8 * 8e-9))


@pytest.mark.parametrize("name", ["ring_noise_short.txt", "ring_noise_columns.txt"])
def test_read_noise_incomplete(name):
    with pytest.raises(MeasureError):
        read_noise(CASES / name)


@pytest.mark.parametrize("name", ["ring_noise_garbled.txt", "absent.txt"])
def test_read_noise_unreadable(name):
    with pytest.raises(spice.SimulationError):
        read_noise(CASES / name)
