import math

import numpy as np
import pytest

from major import measure, sensitivity

PERIOD = 250e-12
FREQUENCY = 1 / PERIOD


def sine_run(delays, kicks, stop, points=40000):
    """Edges of eight phase lines of a sine ring whose edges fall behind by delays[k] from
    kicks[k] on; the delay steps over 20 ps after each kick, like a settling kick."""
    t = np.linspace(0, stop, points)
    lag = np.zeros_like(t)
    previous = 0.0
    for kick, delay in zip(kicks, delays):
        lag += (delay - previous) * np.clip((t - kick) / 20e-12, 0, 1)
        previous = delay
    lines = []
    for j in range(8):
        v = np.sin(2 * math.pi * (t - lag) / PERIOD - j * math.pi / 4)
        lines += [measure.crossings(t, v, 0.0, "rise"), measure.crossings(t, v, 0.0, "fall")]
    return lines


def test_kick_shifts_of_a_sine_ring_with_known_delays():
    kicks = np.array([1.0e-9, 1.4e-9, 1.8e-9])
    steps = np.array([2e-12, -3e-12, 0.5e-12])
    delays = np.cumsum(steps)
    reference = sine_run([0, 0, 0], kicks, 2.4e-9)
    kicked = sine_run(delays, kicks, 2.4e-9)
    times, measured = sensitivity.edge_delays(reference, kicked, PERIOD)
    shifts, held, spreads = sensitivity.kick_shifts(times, measured, kicks, PERIOD, 1.5)
    expected = -2 * math.pi * steps / PERIOD
    assert shifts == pytest.approx(expected, rel=2e-3)
    assert shifts[0] < 0 < shifts[1]
    assert held == pytest.approx([0, delays[0], delays[1]], abs=1e-15)
    assert np.all(spreads < 1e-14)


def test_sensitivity_sign_follows_the_charge():
    kicks = np.array([1.0e-9, 1.4e-9])
    reference = sine_run([0, 0], kicks, 2.0e-9)
    kicked = sine_run([-1e-12, -1e-12], kicks, 2.0e-9)
    times, measured = sensitivity.edge_delays(reference, kicked, PERIOD)
    shifts, _, _ = sensitivity.kick_shifts(times, measured, kicks, PERIOD, 1.5)
    h = shifts / np.array([1e-15, -1e-15])
    # an advance of 1 ps is +2 pi/250 rad; the second kick moved nothing
    assert h[0] == pytest.approx(2 * math.pi / 250 / 1e-15, rel=2e-3)
    assert abs(h[1]) < 1e-3 * abs(h[0])


def test_a_lost_edge_fails():
    reference = np.arange(10) * PERIOD
    kicked = np.delete(reference, 5) + 1e-13
    with pytest.raises(measure.MeasureError):
        sensitivity.pair_edges(reference, kicked, PERIOD)


@pytest.mark.parametrize("reference, kicked", [
    ([], []),
    ([np.array([1e-9, 2e-9])], []),
    ([np.array([1e-9, np.nan])], [np.array([1e-9, 2e-9])]),
    ([np.array([2e-9, 1e-9])], [np.array([1e-9, 2e-9])]),
    ([np.array([1e-9])], [np.array([1e-9])]),
])
def test_garbled_edges_fail(reference, kicked):
    with pytest.raises(measure.MeasureError):
        sensitivity.edge_delays(reference, kicked, PERIOD)


def test_kicks_too_close_or_without_edges_fail():
    times = np.arange(100) * PERIOD / 16
    delays = np.zeros_like(times)
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_shifts(times, delays, [1e-9, 1.1e-9], PERIOD, 1.5)
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_shifts(times, delays, [0.0], PERIOD, 1.5)
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_shifts(times, delays, [5e-9], PERIOD, 1.5)
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_shifts([], [], [1e-9], PERIOD, 1.5)


def test_kick_plan_covers_the_cycle_evenly():
    times = sensitivity.kick_plan(0.5e-9, PERIOD, 32, 1.5)
    phases = np.sort(np.mod((times - 0.5e-9) / PERIOD + 1e-9, 1))
    assert np.diff(phases) == pytest.approx(np.full(31, 1 / 32))
    first_half = np.mod((times[::2] - 0.5e-9) / PERIOD + 1e-9, 1)
    assert np.all(first_half < 0.5) and np.all(np.diff(first_half) > 0)
    assert np.all(np.diff(times) >= 1.5 * PERIOD * (1 - 1e-9))
    footer = sensitivity.kick_plan(0.0, PERIOD, 20, 1.5, 8)
    folded = np.mod(footer / PERIOD + 1e-12, 1 / 8)
    assert folded == pytest.approx(np.arange(20) / 160, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_plan(0.0, PERIOD, 20, 1.3)


def test_kick_phases_and_frozen_moments():
    edges = np.arange(20) * PERIOD + 10e-12
    kicks = np.array([1e-9 + 60e-12, 2e-9 + 200e-12])
    held = np.array([0.0, 25e-12])
    phases, moments = sensitivity.kick_phases(kicks, held, edges)
    assert phases == pytest.approx([0.2, 0.66])
    assert moments == pytest.approx([1.06e-9, 2.175e-9])
    folded, _ = sensitivity.kick_phases(kicks, held, edges, 8)
    assert folded == pytest.approx([0.2 - 0.125, 0.66 - 0.625])
    with pytest.raises(measure.MeasureError):
        sensitivity.kick_phases([10e-9], [0.0], edges)


def test_phase_time():
    edges = np.arange(10) * PERIOD + 30e-12
    when, period = sensitivity.phase_time(edges, 0.5e-9, 0.25)
    assert period == pytest.approx(PERIOD)
    assert when == pytest.approx(0.53e-9 + 0.25 * PERIOD)
    when, _ = sensitivity.phase_time(edges, 5e-9, 0.5)
    assert when == pytest.approx(30e-12 + 20.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        sensitivity.phase_time(edges, 0.5e-9, 1.2)


def test_cycle_weights():
    assert sensitivity.cycle_weights(np.arange(8) / 8) == pytest.approx(np.full(8, 1 / 8))
    weights = sensitivity.cycle_weights([0.5, 0.0, 0.25])
    assert weights == pytest.approx([0.375, 0.375, 0.25])
    with pytest.raises(measure.MeasureError):
        sensitivity.cycle_weights([0.1, 0.1, 0.5])
    with pytest.raises(measure.MeasureError):
        sensitivity.cycle_weights([0.1, 1.2])


def test_periodic_interp_wraps():
    value = sensitivity.periodic_interp([0.1, 0.6], [1.0, 3.0], [0.85, 0.35, 1.1])
    assert value == pytest.approx([2.0, 2.0, 1.0])


def uniform(count=32):
    phases = np.arange(count) / count
    return phases, np.full(count, 1 / count)


def test_white_phase_noise_known_answer():
    phases, weights = uniform()
    amplitude, level = 2e13, 1e-22
    h = amplitude * np.cos(2 * math.pi * phases)
    offsets = np.array([1e5, 1e6])
    flat = sensitivity.white_phase_noise(h, weights, np.full(32, level), offsets)
    assert flat == pytest.approx(amplitude ** 2 * level / 2 / (2 * math.pi * offsets) ** 2)

    # noise that peaks where the sensitivity peaks counts 3/4 of amplitude^2 level, not 1/2
    varying = level * (1 + np.cos(4 * math.pi * phases))
    peaked = sensitivity.white_phase_noise(h, weights, varying, offsets)
    assert peaked == pytest.approx(0.75 * amplitude ** 2 * level / (2 * math.pi * offsets) ** 2)


def test_flicker_phase_noise_known_answer():
    phases, weights = uniform()
    offsets = np.array([1e4, 1e6])
    amplitude, k0 = 2e13, 1e-18
    flicker = np.outer(np.ones(32), k0 / offsets)

    # a sensitivity with no mean converts no flicker
    h = amplitude * np.cos(2 * math.pi * phases)
    assert np.all(sensitivity.flicker_phase_noise(h, weights, flicker, offsets)
                  < 1e-20 * amplitude ** 2 * k0)

    h = amplitude * (0.5 + np.cos(2 * math.pi * phases))
    expected = 0.25 * amplitude ** 2 * k0 / offsets / (2 * math.pi * offsets) ** 2
    assert sensitivity.flicker_phase_noise(h, weights, flicker, offsets) == \
        pytest.approx(expected)

    # amplitudes add over the cycle: sqrt(K) = sqrt(k0) (1 + cos) against cos gives half
    h = amplitude * np.cos(2 * math.pi * phases)
    shaped = np.outer(k0 * (1 + np.cos(2 * math.pi * phases)) ** 2, 1 / offsets)
    expected = 0.25 * amplitude ** 2 * k0 / offsets / (2 * math.pi * offsets) ** 2
    assert sensitivity.flicker_phase_noise(h, weights, shaped, offsets) == \
        pytest.approx(expected)


def test_a_branch_takes_the_difference_of_its_nodes():
    phases, weights = uniform()
    node = 3e13 * np.cos(2 * math.pi * phases) + 1e13
    footer = np.full(32, 1e13)
    offsets = np.array([1e6])
    level = np.full(32, 1e-22)
    branch = sensitivity.white_phase_noise(node - footer, weights, level, offsets)
    assert branch == pytest.approx(9e26 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2)
    same = sensitivity.white_phase_noise(node - node, weights, level, offsets)
    assert same == pytest.approx(0.0)


@pytest.mark.parametrize("h, weights, white", [
    ([], [], []),
    ([1.0, np.nan], [0.5, 0.5], [1.0, 1.0]),
    ([1.0, 2.0], [0.5, 0.4], [1.0, 1.0]),
    ([1.0, 2.0], [0.5, 0.5], [1.0]),
    ([1.0, 2.0], [0.5, 0.5], [1.0, -1.0]),
])
def test_garbled_averaging_fails(h, weights, white):
    with pytest.raises(measure.MeasureError):
        sensitivity.white_phase_noise(h, weights, white, [1e6])
    with pytest.raises(measure.MeasureError):
        sensitivity.flicker_phase_noise(h, weights, np.array(white, ndmin=2).T, [1e6])


def test_harmonics_and_filtered_noise():
    phases, weights = uniform()
    amplitude = 2e13
    h = amplitude * (0.25 + np.cos(2 * math.pi * phases) + 0.5 * np.sin(6 * math.pi * phases))
    c = sensitivity.harmonics(h, phases, weights, 15)
    assert abs(c[0]) == pytest.approx(0.25 * amplitude)
    assert abs(c[1]) == pytest.approx(0.5 * amplitude)
    assert abs(c[3]) == pytest.approx(0.25 * amplitude)
    offsets = np.array([1e6])

    # a flat density gives the white average of the cycle
    level = 1e-22
    flat = sensitivity.filtered_phase_noise(c, np.full(16, level), offsets)
    assert flat == pytest.approx(sensitivity.white_phase_noise(h, weights, np.full(32, level),
                                                               offsets))

    # noise only near the first harmonic takes both sidebands of c_1
    only = np.zeros(16)
    only[1] = level
    first = sensitivity.filtered_phase_noise(c, only, offsets)
    assert first == pytest.approx(2 * (0.5 * amplitude) ** 2 * level / (2 * math.pi * 1e6) ** 2)

    with pytest.raises(measure.MeasureError):
        sensitivity.harmonics(h, phases, weights, 16)
    with pytest.raises(measure.MeasureError):
        sensitivity.filtered_phase_noise(c, np.full(15, level), offsets)


def test_split_noise():
    f = np.logspace(4, 10, 61)
    density = 1e-22 + 1e-18 / f
    white, flicker = sensitivity.split_noise(f, density)
    assert white == pytest.approx(1e-22, rel=1e-7)
    assert flicker[0] == pytest.approx(1e-22, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        sensitivity.split_noise(f, 1e-22 + 1e-10 / f)
    with pytest.raises(measure.MeasureError):
        sensitivity.split_noise(f[::-1], density)
    with pytest.raises(measure.MeasureError):
        sensitivity.split_noise(f[:2], density[:2])


def test_frequency_shift_from_a_delay_slope():
    times = np.linspace(0, 1e-9, 50)
    delays = 1e-3 * times
    shift = sensitivity.frequency_shift(times, delays, 0, 1e-9, 4e9)
    assert shift == pytest.approx(-4e9 * 1e-3 / 1.001)
    with pytest.raises(measure.MeasureError):
        sensitivity.frequency_shift(times, delays, 2e-9, 3e-9, 4e9)


def test_level_and_figure_of_merit():
    assert sensitivity.single_sideband([2e-10]) == pytest.approx([-100.0])
    fom = sensitivity.figure_of_merit(-100.0, 1e6, 4e9, 2e-3)
    assert fom == pytest.approx(-100 - 20 * math.log10(4000) + 10 * math.log10(2))
    with pytest.raises(measure.MeasureError):
        sensitivity.single_sideband([0.0])
    with pytest.raises(measure.MeasureError):
        sensitivity.figure_of_merit(-100.0, 1e6, 4e9, -1.0)
