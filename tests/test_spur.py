import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spur as bench  # noqa: E402
from major import spur  # noqa: E402
from major.measure import MeasureError  # noqa: E402

PERIOD = 4e-9


def ripple(t, amplitudes=(100e-6, 30e-6, 20e-6), slope=0.0):
    phases = (0.3, -1.1, 2.0)
    v = 0.35 + slope * t
    for n, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        v = v + amplitude * np.cos(2 * np.pi * n * t / PERIOD + phase)
    return v


def test_harmonics_of_a_known_ripple():
    t = np.linspace(0, 6 * PERIOD, 24001)
    times, samples = spur.resample(t, ripple(t), spur.cycle_starts(PERIOD, PERIOD, 4), PERIOD)
    amplitudes = spur.harmonics(samples[-1], 3)
    assert amplitudes == pytest.approx([100e-6, 30e-6, 20e-6], abs=0.2e-6)


def test_harmonics_need_a_whole_finite_cycle():
    with pytest.raises(MeasureError):
        spur.harmonics(np.array([0.1, 0.2, 0.3]), 3)
    with pytest.raises(MeasureError):
        spur.harmonics(np.array([0.1, np.nan] * 20), 3)


def test_spur_of_a_known_ripple():
    assert spur.spur_dbc(5e9, 1e-4, 250e6) == pytest.approx(-60.0)
    assert spur.spur_dbc(5e9, 1e-4, 250e6, 2) == pytest.approx(-60.0 - 20 * math.log10(2))
    assert spur.spur_dbc(5e9, 2e-4, 250e6) == pytest.approx(-60.0 + 20 * math.log10(2))


def test_spur_refuses_a_missing_gain_or_ripple():
    for args in ((0.0, 1e-4, 250e6), (5e9, -1e-4, 250e6), (5e9, float("nan"), 250e6)):
        with pytest.raises(MeasureError):
            spur.spur_dbc(*args)
    with pytest.raises(MeasureError):
        spur.spur_dbc(5e9, 1e-4, 250e6, 1.5)


@pytest.mark.parametrize("slope", [2e3, -5e3])
def test_drift_is_taken_out_with_its_sign(slope):
    t = np.linspace(0, 8 * PERIOD, 32001)
    times, samples = spur.resample(t, ripple(t, slope=slope), spur.cycle_starts(2 * PERIOD, PERIOD, 4),
                                   PERIOD)
    found, flat = spur.drift(times, samples)
    assert found == pytest.approx(slope, rel=1e-3)
    assert spur.repeat_error(flat) < 1e-3
    assert spur.harmonics(flat[-1], 1)[0] == pytest.approx(100e-6, abs=0.2e-6)


def test_repeat_error_of_unequal_cycles_in_both_orders():
    grid = np.linspace(0, 1, 400, endpoint=False)
    shape = np.sin(2 * np.pi * grid)
    assert spur.repeat_error(np.vstack([shape, 1.05 * shape])) == pytest.approx(0.05 / 1.05, rel=1e-3)
    assert spur.repeat_error(np.vstack([1.05 * shape, shape])) == pytest.approx(0.05, rel=1e-3)


def test_repeat_error_needs_two_cycles_that_move():
    with pytest.raises(MeasureError):
        spur.repeat_error(np.ones((1, 100)))
    with pytest.raises(MeasureError):
        spur.repeat_error(np.ones((2, 100)))


def test_resample_refuses_cycles_outside_the_waveform():
    t = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        spur.resample(t, ripple(t), spur.cycle_starts(PERIOD, PERIOD, 2), PERIOD)
    with pytest.raises(MeasureError):
        spur.cycle_starts(0.0, PERIOD, 1)


def test_charge_of_each_cycle_and_its_peak():
    t = np.linspace(0, 3 * PERIOD, 3001)
    current = np.where((t % PERIOD) < 0.4e-9, -2e-6, 1e-9)
    charges, peaks = spur.cycle_charges(t, current, [0.5 * PERIOD, 1.5 * PERIOD], PERIOD)
    assert charges == pytest.approx([-2e-6 * 0.4e-9 + 1e-9 * 3.6e-9] * 2, rel=2e-3)
    assert peaks == pytest.approx([2e-6, 2e-6])
    with pytest.raises(MeasureError):
        spur.cycle_charges(t, current, [2.5 * PERIOD], PERIOD)


def test_charge_split_by_the_pulse():
    t = np.linspace(0, 2 * PERIOD, 80001)
    gate = np.where((t % PERIOD) < 0.4e-9, 0.7, 0.0)
    current = np.where(gate > 0.35, 1e-6, -2e-9)
    inside, outside = spur.gated_charges(t, current, gate, 0.35, 0.5 * PERIOD, PERIOD)
    assert inside == pytest.approx(1e-6 * 0.4e-9, rel=2e-3)
    assert outside == pytest.approx(-2e-9 * 3.6e-9, rel=2e-3)
    with pytest.raises(MeasureError):
        spur.gated_charges(t, current, np.zeros_like(t), 0.35, 0.5 * PERIOD, PERIOD)


def placement(fbk):
    return dict(lag=60e-12, sampling_delay=30e-12, clock_delay=26e-12, fbk=np.array(fbk))


def test_first_edge_lets_fbk_lead_after_an_earlier_fbk_edge():
    edge, lead = bench.first_edge(placement([0.8e-9, 4.8e-9]))
    assert bench.LEAST_LEAD < lead <= bench.LEAST_LEAD + bench.RING_PERIOD
    assert edge + 26e-12 - lead == pytest.approx(4.8e-9)


def test_first_edge_takes_the_nearest_pairing_without_an_earlier_fbk_edge():
    edge, lead = bench.first_edge(placement([3.0e-9]))
    assert abs(lead) <= bench.RING_PERIOD / 2
    assert (edge - 60e-12 + 30e-12) / bench.RING_PERIOD == pytest.approx(
        round((edge - 60e-12 + 30e-12) / bench.RING_PERIOD))


def test_first_edge_needs_an_fbk_edge():
    with pytest.raises(bench.spice.SimulationError):
        bench.first_edge(placement([0.5e-9]))


def test_peak_current_ignores_step_to_step_alternation():
    t = np.arange(0, 2 * PERIOD, 1e-12)
    current = np.where((t % PERIOD) < 0.4e-9, 1e-6, 0.0) + 7e-6 * (-1.0) ** np.arange(t.size)
    _, peaks = spur.cycle_charges(t, current, [0.5 * PERIOD], PERIOD)
    assert peaks[0] == pytest.approx(1e-6, rel=0.1)
