import numpy as np
import pytest

from major.measure import (MeasureError, average_power, band_range, band_summary, crossings,
                           edge_offsets, fine_gain, frequency, least_fine_range, start_error,
                           temperature_drift, wander)

PS = 1e-12


def sine(freq=1e9, cycles=5, points=4000, phase=0.0):
    t = np.linspace(0, cycles / freq, points)
    return t, np.sin(2 * np.pi * freq * t + phase)


# crossings and frequency

def test_crossings_rise_and_fall():
    t, v = sine()
    period = 1e-9

    # sin crosses 0.5 going up at 1/12 of a period and going down at 5/12
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rise, (np.arange(5) + 1 / 12) * period, atol=0.05 * PS)
    np.testing.assert_allclose(fall, (np.arange(5) + 5 / 12) * period, atol=0.05 * PS)
    both = crossings(t, v, 0.5, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])))


def test_crossings_of_a_ramp():
    t = np.array([0.0, 10.0, 30.0, 40.0]) * PS
    v = np.array([0.0, 0.7, 0.0, 0.7])
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise"), [5 * PS, 35 * PS])
    np.testing.assert_allclose(crossings(t, v, 0.35, "fall"), [20 * PS])


def test_frequency():
    t, v = sine(freq=4e9, cycles=12, points=12000, phase=0.3)
    assert frequency(t, v, 0.0) == pytest.approx(4e9, rel=1e-6)


@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
])
def test_crossings_bad_input(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_crossings_unknown_edge():
    t, v = sine()
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "up")


def test_frequency_too_few_edges():
    t, v = sine(cycles=3)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0)


# band_summary

BANDS = [
    [4.4, 4.6, 4.8, 5.0, 5.2],
    [3.9, 4.075, 4.25, 4.425, 4.6],
    [3.5, 3.6, 3.68, 3.82, 4.0],
]


@pytest.mark.parametrize("order", [1, -1])
def test_band_summary(order):
    result = band_summary(BANDS[::order])
    assert result["fmin"] == pytest.approx(3.5)
    assert result["fmax"] == pytest.approx(5.2)

    # worst pair is 3.9 to 4.0 over 3.9, the other 4.4 to 4.6 over 4.4
    assert result["overlap_pct"] == pytest.approx(0.1 / 3.9 * 100)
    np.testing.assert_allclose(result["overlaps_pct"], [0.2 / 4.4 * 100, 0.1 / 3.9 * 100][::order])
    assert result["worst_pair"] == (1 if order == 1 else 0)
    fine = [0.8 / 4.8 * 100, 0.7 / 4.25 * 100, 0.5 / 3.68 * 100]
    np.testing.assert_allclose(result["fine_pct"], fine[::order])


def test_band_summary_gap_is_negative():
    result = band_summary([[3.5, 3.75, 4.0], [3.0, 3.2, 3.4]])
    assert result["overlap_pct"] == pytest.approx(-0.1 / 3.5 * 100)


def test_band_summary_even_points_and_falling_bands():
    result = band_summary([[4.6, 4.4, 4.2, 4.0], [4.3, 4.1, 3.9, 3.7]])
    np.testing.assert_allclose(result["fine_pct"], [0.6 / 4.3 * 100, 0.6 / 4.0 * 100])
    assert result["overlap_pct"] == pytest.approx(0.3 / 4.0 * 100)


@pytest.mark.parametrize("freqs", [
    None,
    [],
    [[4.0, 4.2, 4.4]],
    [[4.0, 4.2], [3.8, 4.0]],
    [[4.0, np.nan, 4.4], [3.8, 4.0, 4.2]],
    [[4.0, 0.0, 4.4], [3.8, 4.0, 4.2]],
    [[4.0, 4.2, 4.4], [3.8, 4.0]],
    [["4.0", "fast", "4.4"], [3.8, 4.0, 4.2]],
])
def test_band_summary_bad_input(freqs):
    with pytest.raises(MeasureError):
        band_summary(freqs)


@pytest.mark.parametrize("order", [1, -1])
def test_band_range_from_the_ends_matches_the_whole_sweep(order):
    ends = [[band[0], band[-1]] for band in BANDS[::order]]
    result, whole = band_range(ends), band_summary(BANDS[::order])
    for key in ("fmin", "fmax", "overlap_pct", "worst_pair"):
        assert result[key] == pytest.approx(whole[key])
    assert result["fmin"] == pytest.approx(3.5) and result["fmax"] == pytest.approx(5.2)
    assert result["overlap_pct"] == pytest.approx(0.1 / 3.9 * 100)
    assert "fine_pct" not in result


def test_band_range_gap_is_negative():
    assert band_range([[3.5, 4.0], [3.0, 3.4]])["overlap_pct"] == pytest.approx(-0.1 / 3.5 * 100)


@pytest.mark.parametrize("freqs", [
    None,
    [[4.0, 4.4]],
    [[4.0], [3.8]],
    [[4.0, np.nan], [3.8, 4.0]],
    [[4.0, 4.4], [3.8]],
])
def test_band_range_bad_input(freqs):
    with pytest.raises(MeasureError):
        band_range(freqs)


# fine_gain

VCTRL = [0.2, 0.275, 0.35, 0.425, 0.5]


def test_fine_gain_linear():
    freqs = [[4.0 + 3.2 * (v - 0.2) for v in VCTRL], [5.0 - 1.6 * (v - 0.2) for v in VCTRL]]
    result = fine_gain(VCTRL, freqs)
    np.testing.assert_allclose(result["fit"], [3.2, -1.6])
    np.testing.assert_allclose(result["peak"], [3.2, -1.6])


@pytest.mark.parametrize("slopes, peak", [
    ([5.0, 2.0, 2.0, 2.0], 5.0),
    ([2.0, 2.0, 2.0, 5.0], 5.0),
    ([-6.0, 2.0, 2.0, 2.0], -6.0),
])
def test_fine_gain_peak(slopes, peak):
    freqs = np.concatenate([[4.0], 4.0 + np.cumsum(np.array(slopes) * 0.075)])
    result = fine_gain(VCTRL, freqs)
    assert result["peak"][0] == pytest.approx(peak)

    # least-squares slope over the centred control points
    centred = np.array(VCTRL) - np.mean(VCTRL)
    expected = np.sum(centred * (freqs - freqs.mean())) / np.sum(centred ** 2)
    assert result["fit"][0] == pytest.approx(expected)


@pytest.mark.parametrize("vctrl, freqs", [
    (None, [4.0, 4.2, 4.4]),
    ([0.2, 0.3], [4.0, 4.2]),
    ([0.2, 0.3, 0.4], [4.0, 4.2, 4.4, 4.6]),
    ([0.2, 0.4, 0.3], [4.0, 4.2, 4.4]),
    ([0.2, 0.3, 0.3], [4.0, 4.2, 4.4]),
    ([0.2, np.nan, 0.4], [4.0, 4.2, 4.4]),
    ([0.2, 0.3, 0.4], [4.0, np.nan, 4.4]),
])
def test_fine_gain_bad_input(vctrl, freqs):
    with pytest.raises(MeasureError):
        fine_gain(vctrl, freqs)


# least_fine_range

@pytest.mark.parametrize("order", [1, -1])
def test_least_fine_range_either_order(order):
    fine = [24.0, 21.5, 23.0, 25.0][::order]
    assert least_fine_range(fine) == (1 if order == 1 else 2, pytest.approx(21.5))


def test_least_fine_range_tie_goes_to_the_lower_band():
    assert least_fine_range(np.array([23.0, 22.0, 22.0])) == (1, pytest.approx(22.0))


@pytest.mark.parametrize("fine", [None, [], [24.0, np.nan, 23.0], ["wide", 23.0],
                                  [[24.0, 23.0]]])
def test_least_fine_range_bad_input(fine):
    with pytest.raises(MeasureError):
        least_fine_range(fine)


# temperature_drift

@pytest.mark.parametrize("temps, ghz, change", [
    ((-40, 125), (3.9, 4.1), 0.2),
    ((125, -40), (4.1, 3.9), 0.2),
    ((-40, 125), (4.1, 3.9), -0.2),
    ((125, -40), (3.9, 4.1), -0.2),
])
def test_temperature_drift(temps, ghz, change):
    # 0.2 GHz of a 4 GHz reference is 5%, whichever run comes first
    drift = temperature_drift(temps, ghz, 4.0)
    assert drift["pct"] == pytest.approx(5.0)
    assert drift["change"] == pytest.approx(change)


def test_temperature_drift_against_its_reference():
    assert temperature_drift([-40, 125], [3.9, 4.1], 2.0)["pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("temps, ghz, reference", [
    (None, (3.9, 4.1), 4.0),
    ((-40, 125), None, 4.0),
    ((-40, 125), (3.9, np.nan), 4.0),
    ((-40, np.nan), (3.9, 4.1), 4.0),
    ((-40, 125), (3.9, 4.1), np.nan),
    ((-40, 125), (3.9, 4.1), None),
    ((-40, 125), (3.9, 4.1), 0.0),
    ((-40, 125), (0.0, 4.1), 4.0),
    ((-40,), (3.9,), 4.0),
    ((-40, 25, 125), (3.9, 4.0, 4.1), 4.0),
    ((-40, 125), (3.9, 4.0, 4.1), 4.0),
    ((125, 125), (3.9, 4.1), 4.0),
])
def test_temperature_drift_bad_input(temps, ghz, reference):
    with pytest.raises(MeasureError):
        temperature_drift(temps, ghz, reference)


# edge_offsets

T_RING = 250 * PS
T_REF = 4000 * PS


def ring_around(reference, offsets):
    return np.sort(np.concatenate([r + o + np.arange(-3, 4) * T_RING
                                   for r, o in zip(reference, offsets)]))


@pytest.mark.parametrize("offset", [30 * PS, -30 * PS])
def test_edge_offsets_constant(offset):
    reference = np.arange(8) * T_REF + 1000 * PS
    ring = np.arange(-4, 140) * T_RING + 1000 * PS + offset
    measured = edge_offsets(reference, ring, T_RING)
    np.testing.assert_allclose(measured, np.full(8, offset), atol=1e-3 * PS)


@pytest.mark.parametrize("start, stop", [(100 * PS, 160 * PS), (-100 * PS, -160 * PS)])
def test_edge_offsets_unwrap_across_half_period(start, stop):
    reference = np.arange(20) * T_REF + 1000 * PS
    offsets = np.linspace(start, stop, 20)
    measured = edge_offsets(reference, ring_around(reference, offsets), T_RING)
    np.testing.assert_allclose(measured, offsets, atol=1e-3 * PS)


@pytest.mark.parametrize("reference, ring, period", [
    (None, [0.0, 1.0], 1.0),
    ([], [0.0, 1.0], 1.0),
    ([0.5], [0.0], 1.0),
    ([0.5], [0.0, 1.0], 0.0),
    ([0.5], [0.0, 1.0], np.nan),
    ([0.5, 0.2], [0.0, 1.0], 1.0),
    ([0.5], [1.0, 0.0], 1.0),
    ([0.5, np.nan], [0.0, 1.0], 1.0),
    ([0.5, 9.0], [0.0, 1.0], 1.0),
])
def test_edge_offsets_bad_input(reference, ring, period):
    with pytest.raises(MeasureError):
        edge_offsets(reference, ring, period)


# wander and start_error

SETTLED = np.array([-2.0, -1.0, 1.5, 0.0, 0.2, -1.5, 1.0, 0.3,
                    -0.4, 0.9, 1.1, -0.2, 0.0, 0.6, -0.8, 0.1])


def test_wander():
    offsets = np.concatenate([[30.0, 20.0, 10.0], SETTLED])
    assert wander(offsets) == pytest.approx(3.5)
    assert wander(offsets, count=4) == pytest.approx(1.4)


@pytest.mark.parametrize("first, expected", [(30.0, 28.0125), (-30.0, 31.9875)])
def test_start_error(first, expected):
    settled = SETTLED + 2.0
    offsets = np.concatenate([[first, 20.0, 10.0], settled])
    assert settled.mean() == pytest.approx(1.9875)
    assert start_error(offsets) == pytest.approx(expected)


@pytest.mark.parametrize("offsets, count", [
    (None, 16),
    ([], 16),
    (SETTLED[:15], 16),
    (np.append(SETTLED, np.nan), 16),
    (SETTLED, 1),
    (SETTLED, 4.0),
])
def test_wander_bad_input(offsets, count):
    with pytest.raises(MeasureError):
        wander(offsets, count)


@pytest.mark.parametrize("offsets, count", [
    (None, 16),
    (SETTLED, 16),
    (np.append(np.nan, SETTLED), 16),
    (SETTLED, 0),
])
def test_start_error_bad_input(offsets, count):
    with pytest.raises(MeasureError):
        start_error(offsets, count)


# average_power

def uneven_grid():
    return np.concatenate([np.linspace(0, 1e-9, 101), [1.5e-9, 4e-9, 4.2e-9, 10e-9]])


def test_average_power_ramp():
    t = uneven_grid()
    current = 1e-3 * t / 10e-9
    voltage = np.full_like(t, 0.7)

    # a plain mean of the samples would give 0.047 mW
    assert average_power(t, voltage, current, 0, 10e-9) == pytest.approx(0.35e-3)
    assert average_power(t, voltage, current, 0, 5e-9) == pytest.approx(0.175e-3)
    assert average_power(t, voltage, current, 2.5e-9, 7.5e-9) == pytest.approx(0.35e-3)


def test_average_power_within_one_interval():
    t = uneven_grid()
    current = 1e-3 * t / 10e-9
    voltage = np.full_like(t, 0.7)
    assert average_power(t, voltage, current, 5e-9, 6e-9) == pytest.approx(0.7 * 0.55e-3)


def test_average_power_ignores_points_after_the_window():
    t = np.array([0.0, 1.0, 2.0, 6.0, 10.0]) * 1e-9
    current = np.array([1.0, 1.0, 1.0, 1.0, 9.0]) * 1e-3
    assert average_power(t, np.ones_like(t), current, 0, 5e-9) == pytest.approx(1e-3)
    assert average_power(t, np.ones_like(t), current, 6e-9, 10e-9) == pytest.approx(5e-3)


def test_average_power_of_varying_supply():
    t = uneven_grid()
    voltage = 0.65 + 0.1 * t / 10e-9
    current = np.full_like(t, 2e-3)
    assert average_power(t, voltage, current, 0, 10e-9) == pytest.approx(0.7 * 2e-3)


def test_average_power_reversed_sign():
    t = uneven_grid()
    with pytest.raises(MeasureError, match="sign"):
        average_power(t, np.full_like(t, 0.7), np.full_like(t, -1e-3), 0, 10e-9)


@pytest.mark.parametrize("t, v, i, start, stop", [
    (None, [0.7, 0.7], [1e-3, 1e-3], 0.0, 1.0),
    ([], [], [], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.7, 0.7], [1e-3, 1e-3, 1e-3], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], [1e-3, 1e-3], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.7, np.nan, 0.7], [1e-3, 1e-3, 1e-3], 0.0, 1.0),
    ([0.0, 2.0, 1.0], [0.7, 0.7, 0.7], [1e-3, 1e-3, 1e-3], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], [1e-3, 1e-3, 1e-3], 1.0, 1.0),
    ([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], [1e-3, 1e-3, 1e-3], 1.5, 0.5),
    ([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], [1e-3, 1e-3, 1e-3], 0.0, 3.0),
    ([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], [1e-3, 1e-3, 1e-3], np.nan, 1.0),
])
def test_average_power_bad_input(t, v, i, start, stop):
    with pytest.raises(MeasureError):
        average_power(t, v, i, start, stop)
