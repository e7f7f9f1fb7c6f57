import math

import numpy as np
import pytest

from major import fit, lockrun
from major.loopgain import Loop
from major.measure import MeasureError

FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
TREF = 16 * PERIOD


def tt_loop(kss=0.086e-6):
    return Loop(kss=kss, kvco=2 * math.pi * 3.6e9, r=12e3, c1=14e-12, c2=0.2e-12, tref=TREF)


# cycle_counts

def edges(cycles=10, ring_offset=-12e-12, fbk_offset=-20e-12, frequency=FREQUENCY):
    ref = 4e-9 + np.arange(cycles + 1) * TREF
    ring = np.arange(ref[0] + ring_offset - PERIOD, ref[-1] + TREF, 1 / frequency)
    fbk = ref + fbk_offset
    return ref, ring, fbk


def test_cycle_counts_in_lock():
    ring_counts, fbk_counts = lockrun.cycle_counts(*edges(), PERIOD)
    assert list(ring_counts) == [16] * 10
    assert list(fbk_counts) == [1] * 10


@pytest.mark.parametrize("ring_offset", [-1e-12, 1e-12])
def test_cycle_counts_edge_beside_the_reference(ring_offset):
    ring_counts, _ = lockrun.cycle_counts(*edges(ring_offset=ring_offset), PERIOD)
    assert list(ring_counts) == [16] * 10


def test_cycle_counts_missing_and_extra_edges():
    ref, ring, fbk = edges()
    ring_counts, fbk_counts = lockrun.cycle_counts(ref, np.delete(ring, 40), np.delete(fbk, 3),
                                                   PERIOD)
    assert np.count_nonzero(ring_counts != 16) == 1
    assert list(fbk_counts[2:4]) == [1, 0]

    # a ring 1% fast slips a whole ring period within ten cycles
    ring_counts, _ = lockrun.cycle_counts(*edges(frequency=1.01 * FREQUENCY), PERIOD)
    assert 17 in ring_counts


def test_cycle_counts_bad_input():
    ref, ring, fbk = edges()
    with pytest.raises(MeasureError):
        lockrun.cycle_counts(ref[::-1], ring, fbk, PERIOD)
    with pytest.raises(MeasureError):
        lockrun.cycle_counts(ref, ring, [], PERIOD)
    with pytest.raises(MeasureError):
        lockrun.cycle_counts(ref, ring, fbk, -PERIOD)


# correction

def test_correction_of_an_early_ring():
    errors = -10e-12 * np.exp(-np.arange(11) / 8)
    result = lockrun.correction(errors, -0.2e-3, 3.6e9)
    assert result == dict(first=pytest.approx(-10e-12), last=pytest.approx(errors[-1]),
                          falls=True, right_sign=True)
    assert not lockrun.correction(errors, 0.2e-3, 3.6e9)["right_sign"]


def test_correction_of_a_late_ring():
    errors = 10e-12 * np.exp(-np.arange(11) / 8)
    assert lockrun.correction(errors, 0.2e-3, 3.6e9)["right_sign"]
    assert not lockrun.correction(errors, -0.2e-3, 3.6e9)["right_sign"]
    # a ring that slows with vctrl must see vctrl fall
    assert lockrun.correction(errors, -0.2e-3, -3.6e9)["right_sign"]


def test_correction_growing_error():
    errors = -10e-12 * np.exp(np.arange(11) / 8)
    assert not lockrun.correction(errors, -0.2e-3, 3.6e9)["falls"]
    assert not lockrun.correction(errors[::-1] * -1, -0.2e-3, 3.6e9)["right_sign"]


@pytest.mark.parametrize("errors, change", [
    ([0.0, -1e-12], -1e-4),
    ([-10e-12, np.nan], -1e-4),
    ([-10e-12], -1e-4),
    ([-10e-12, -5e-12], None),
])
def test_correction_bad_input(errors, change):
    with pytest.raises(MeasureError):
        lockrun.correction(errors, change, 3.6e9)


# settle_error

def test_settle_error_of_the_loop_equations_themselves():
    times = 5e-9 + np.arange(200) * TREF
    errors = fit.linear_step(tt_loop(), 36e-12, times - times[0]) - 14e-12
    t_loop, t_model, pct = lockrun.settle_error(times, errors, tt_loop())
    assert t_loop == pytest.approx(t_model, rel=1e-9)
    assert 50e-9 < t_loop < 400e-9


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_settle_error_against_another_gain(factor):
    times = np.arange(300) * TREF
    errors = fit.linear_step(tt_loop(0.086e-6 * factor), -36e-12, times)
    _, _, pct = lockrun.settle_error(times, errors, tt_loop())
    assert pct > 20


def test_settle_error_bad_input():
    times = np.arange(200) * TREF
    errors = fit.linear_step(tt_loop(), 36e-12, times)
    with pytest.raises(MeasureError):
        lockrun.settle_error(times[:-1], errors, tt_loop())
    with pytest.raises(MeasureError):
        lockrun.settle_error(times[:10], errors[:10], tt_loop())
    # a run that rings on to its end
    ringing = 10e-12 * np.cos(2 * math.pi * np.arange(200) / 7)
    with pytest.raises(MeasureError):
        lockrun.settle_error(times, ringing, tt_loop())


# ten-cycle difference and correction

def ten_cycle_runs(loop, drift=0.6e-12, offset=10e-12, estimate=4e-12):
    # both runs carry the same drift of the start frequency and the same lock estimate error
    times = np.arange(11) * TREF
    common = drift * np.arange(11) + fit.linear_step(loop, estimate, times)
    late = fit.linear_step(loop, -offset, times) + common
    early = fit.linear_step(loop, offset, times) + common
    return late, early


def test_ten_cycle_difference_cancels_a_common_drift():
    late, early = ten_cycle_runs(tt_loop())
    difference = lockrun.ten_cycle_difference(late, early)
    assert difference == pytest.approx(fit.linear_step(tt_loop(), -20e-12, np.arange(11) * TREF),
                                       abs=1e-18)
    assert difference[0] == pytest.approx(-20e-12)
    assert lockrun.ten_cycle_difference(early, late) == pytest.approx(-difference)


def test_ten_cycle_gain_of_the_loop_equations_themselves():
    difference = lockrun.ten_cycle_difference(*ten_cycle_runs(tt_loop()))
    gain = lockrun.ten_cycle_gain(difference, tt_loop())
    assert gain["run"] == pytest.approx(gain["equations"], rel=1e-9)
    assert gain["error_pct"] < 1e-6
    assert 0.2 < gain["equations"] < 0.9


def test_ten_cycle_gain_known_correction():
    # a difference that falls from -20 to -12 ps corrects 40%
    difference = np.linspace(-20e-12, -12e-12, 11)
    gain = lockrun.ten_cycle_gain(difference, tt_loop())
    step = fit.linear_step(tt_loop(), 1.0, np.array([0, 10 * TREF]))
    assert gain["run"] == pytest.approx(0.4)
    assert gain["equations"] == pytest.approx(1 - step[-1] / step[0])
    assert gain["error_pct"] == pytest.approx(100 * abs(0.4 / gain["equations"] - 1))


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_ten_cycle_gain_against_another_gain(factor):
    difference = lockrun.ten_cycle_difference(*ten_cycle_runs(tt_loop(0.086e-6 * factor)))
    assert lockrun.ten_cycle_gain(difference, tt_loop())["error_pct"] > 25


def test_ten_cycle_gain_drift_in_one_run_only():
    late, early = ten_cycle_runs(tt_loop(), drift=0.0)
    late = late + 0.6e-12 * np.arange(11)
    gain = lockrun.ten_cycle_gain(lockrun.ten_cycle_difference(late, early), tt_loop())
    assert gain["error_pct"] > 20


def test_ten_cycle_overshoot_is_not_a_correction():
    # the difference changes sign: 1 - d_last / d_first exceeds 1
    difference = np.linspace(-20e-12, 4e-12, 11)
    gain = lockrun.ten_cycle_gain(difference, tt_loop())
    assert gain["run"] == pytest.approx(1.2)
    assert gain["error_pct"] > 50


def test_ten_cycle_garbled_input_fails():
    late, early = ten_cycle_runs(tt_loop())
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_difference(late[:-1], early)
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_difference(late[:1], early[:1])
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_difference(np.append(late[:-1], np.nan), early)
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_gain(np.append(0.0, late[1:] - early[1:]), tt_loop())
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_gain([-20e-12], tt_loop())
    with pytest.raises(MeasureError):
        lockrun.ten_cycle_gain(None, tt_loop())


# whole_run_fit

def whole_run(gain=1.0, step=-45e-12, ppm=0.0, offset=0.0, cycles=115):
    times = 6e-9 + np.arange(cycles) * TREF
    loop = tt_loop(0.086e-6 * gain)
    return times, fit.linear_response(loop, step, times - times[0], ppm * 1e-6 * FREQUENCY) + offset


@pytest.mark.parametrize("gain, ppm, offset", [(1.3, 150.0, 7e-12), (0.6, -120.0, -4e-12)])
def test_whole_run_fit_recovers_gain_start_and_offset(gain, ppm, offset):
    # the slower loop needs a longer run to settle
    cycles = int(150 / min(gain, 1))
    result = lockrun.whole_run_fit(*whole_run(gain, ppm=ppm, offset=offset, cycles=cycles),
                                   tt_loop())
    assert result["gain_ratio"] == pytest.approx(gain, rel=1e-3)
    assert result["start_ppm"] == pytest.approx(ppm, abs=0.5)
    assert result["lock_offset"] == pytest.approx(offset, abs=0.02e-12)
    assert result["start_error"] == pytest.approx(-45e-12, abs=0.05e-12)
    assert result["rms"] < 1e-15


def test_whole_run_fit_of_the_equations_themselves():
    times, errors = whole_run(offset=3e-12)
    result = lockrun.whole_run_fit(times, errors, tt_loop())
    assert result["gain_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert abs(result["start_ppm"]) < 0.5
    assert result["settle_pct"] < 0.5
    assert result["fitted"] == pytest.approx(errors, abs=1e-15)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_whole_run_fit_catches_a_factor_of_two(gain):
    cycles = int(150 / min(gain, 1))
    result = lockrun.whole_run_fit(*whole_run(gain, ppm=80.0, cycles=cycles), tt_loop())
    assert result["gain_ratio"] == pytest.approx(gain, rel=0.01)
    assert result["settle_pct"] > 20


def test_whole_run_fit_sign_of_the_start_frequency():
    # a ring that starts fast runs ahead, so its error first falls below the step response
    fast = lockrun.whole_run_fit(*whole_run(ppm=200.0), tt_loop())
    slow = lockrun.whole_run_fit(*whole_run(ppm=-200.0), tt_loop())
    assert fast["start_ppm"] == pytest.approx(200.0, abs=0.5)
    assert slow["start_ppm"] == pytest.approx(-200.0, abs=0.5)
    times, errors = whole_run(ppm=200.0)
    step = fit.linear_step(tt_loop(), -45e-12, times - times[0])
    assert errors[5] < step[5]


def test_whole_run_fit_with_noise():
    times, errors = whole_run(1.2, ppm=100.0, offset=5e-12)
    noisy = errors + np.random.default_rng(7).normal(0, 0.1e-12, errors.size)
    result = lockrun.whole_run_fit(times, noisy, tt_loop())
    assert result["gain_ratio"] == pytest.approx(1.2, rel=0.05)
    assert result["start_ppm"] == pytest.approx(100.0, abs=10)
    assert result["lock_offset"] == pytest.approx(5e-12, abs=0.3e-12)
    assert 0.05e-12 < result["rms"] < 0.15e-12


def test_whole_run_fit_bad_input():
    times, errors = whole_run()
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times[:-1], errors, tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times[:20], errors[:20], tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, np.append(errors[:-1], np.inf), tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, np.append(errors[:-1], np.nan), tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times[::-1], errors, tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, np.zeros_like(errors), tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, None, tt_loop())
    # a run too short to settle has no settling time
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(*whole_run(cycles=30), tt_loop())
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, ["a"] * times.size, tt_loop())
    # a response that rings on to its end fits no gain of the equations
    ringing = 20e-12 * np.cos(2 * math.pi * np.arange(times.size) / 7)
    with pytest.raises(MeasureError):
        lockrun.whole_run_fit(times, ringing, tt_loop())
