import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ssblocks  # noqa: E402
from major import measure, spice  # noqa: E402

CYCLE = ssblocks.CYCLE
TREF = ssblocks.TREF
PERIOD = (TREF - ssblocks.STEP) / 16
STOP = (ssblocks.SETTLE + ssblocks.POINTS) * CYCLE + CYCLE / 2
TIME = np.arange(0, STOP, 0.5e-12)
START = ssblocks.SETTLE * CYCLE
END = (ssblocks.SETTLE + ssblocks.POINTS) * CYCLE
EDGES = CYCLE / 2 + CYCLE * np.arange(int(STOP / CYCLE) + 1)


def pulses(charges, width=300e-12, rest=0.0):
    """A current of rest plus, after each reference edge, a square pulse of the given charge."""
    current = np.full(TIME.size, rest)
    for edge, q in zip(EDGES, charges):
        current[(TIME >= edge) & (TIME < edge + width)] += q / width
    return current


# deck timing

def test_the_sweep_walks_over_one_ring_period():
    offsets, _ = ssblocks.sweep_currents({"time": TIME, "i(vmeter)": np.zeros(TIME.size)}, PERIOD)
    assert offsets.size == ssblocks.POINTS
    gaps = np.diff(np.append(offsets, offsets[0] + PERIOD))
    assert gaps.min() > 0
    assert gaps.max() <= ssblocks.STEP * (1 + 1e-9)
    assert (CYCLE - ssblocks.STEP) / PERIOD == pytest.approx(ssblocks.RING_CYCLES, abs=1e-9)


# pump current at the reference rate

def test_sweep_currents_of_known_charges_and_rest_current():
    # 40 nA sin(2 pi offset / period) at 250 MHz on 1.3 nA at rest
    offsets = EDGES % PERIOD
    wanted = 40e-9 * np.sin(2 * math.pi * offsets / PERIOD)
    table = {"time": TIME, "i(vmeter)": pulses(wanted * TREF, rest=1.3e-9)}
    found, currents = ssblocks.sweep_currents(table, PERIOD)
    expected = 40e-9 * np.sin(2 * math.pi * found / PERIOD) + 1.3e-9
    np.testing.assert_allclose(currents, expected, atol=0.1e-9)


@pytest.mark.parametrize("rest", [-2e-9, 2e-9])
def test_rest_current_counts_once_a_reference_period(rest):
    table = {"time": TIME, "i(vmeter)": pulses([], rest=rest)}
    _, currents = ssblocks.sweep_currents(table, PERIOD)
    np.testing.assert_allclose(currents, rest, rtol=1e-3)


def test_rest_current_leaves_out_the_pulses():
    table = {"time": TIME, "i(vmeter)": pulses(np.full(EDGES.size, 1e-15), rest=0.5e-9)}
    assert ssblocks.rest_current(table, PERIOD) == pytest.approx(0.5e-9, rel=1e-3)


@pytest.mark.parametrize("table", [
    {"time": TIME},
    {"time": TIME[TIME < END / 2], "i(vmeter)": np.zeros((TIME < END / 2).sum())},
])
def test_garbled_pump_current_fails(table):
    with pytest.raises(spice.SimulationError):
        ssblocks.sweep_currents(table, PERIOD)


# supply power

def test_power_of_a_supply_that_follows_the_ring():
    # 20 uA drawn from vddtaps whatever the reference does
    table = {"time": TIME, "i(vvddtaps)": pulses(np.full(EDGES.size, -1e-15), rest=-20e-6)}
    expected = 0.7 * (20e-6 + 1e-15 / CYCLE)
    assert ssblocks.supply_power(table, "vddtaps", 0.7, PERIOD, per_edge=False) == \
        pytest.approx(expected, rel=1e-3)


def test_power_of_a_supply_that_draws_at_each_edge():
    # 2 fC an edge at 250 MHz is 0.5 uA, on 8 uA at rest
    table = {"time": TIME, "i(vvddpump)": pulses(np.full(EDGES.size, -2e-15), rest=-8e-6)}
    assert ssblocks.supply_power(table, "vddpump", 0.7, PERIOD, per_edge=True) == \
        pytest.approx(0.7 * 8.5e-6, rel=1e-3)


# pulse width and sampling delays

def square(rises, width):
    v = np.zeros(TIME.size)
    for rise in rises:
        v[(TIME >= rise) & (TIME < rise + width)] = 0.7
    return v


def test_pulse_width_and_sampling_delays():
    # samp falls 26 ps after ref rises, and the 390 ps pulse starts 19 ps later
    table = {"time": TIME, "v(ref)": square(EDGES, CYCLE / 2),
             "v(samp)": 0.7 - square(EDGES + 26e-12, CYCLE / 2),
             "v(pulse)": square(EDGES + 45e-12, 390e-12)}
    width, rises = ssblocks.pulse_width(table, 0.7)
    assert width == pytest.approx(390e-12, abs=2e-12)
    sample, pulse = ssblocks.sampling_delay(table, 0.7, rises)
    assert sample == pytest.approx(26e-12, abs=2e-12)
    assert pulse == pytest.approx(19e-12, abs=2e-12)


def test_missing_pulses_fail():
    table = {"time": TIME, "v(pulse)": square(EDGES[:1], 390e-12)}
    with pytest.raises(spice.SimulationError):
        ssblocks.pulse_width(table, 0.7)


# bias current

def test_bias_current_ignores_the_start():
    table = {"time": TIME, "i(vbias)": np.where(TIME < START, 2e-6, 10e-6)}
    assert ssblocks.bias_current(table) == pytest.approx(10e-6, rel=1e-3)


def test_bias_current_is_the_mean_over_the_sweep():
    # a ramp from 4 to 12 uA over the sweep averages 8 uA
    table = {"time": TIME, "i(vbias)": np.interp(TIME, [START, END], [4e-6, 12e-6])}
    assert ssblocks.bias_current(table) == pytest.approx(8e-6, rel=1e-3)


@pytest.mark.parametrize("table", [
    {"time": TIME},
    {"time": TIME, "i(vbias)": np.where(TIME > 30e-9, np.nan, 10e-6)},
    {"time": TIME[TIME < START], "i(vbias)": np.full((TIME < START).sum(), 10e-6)},
    {"time": TIME, "i(vbias)": np.full(TIME.size - 1, 10e-6)},
])
def test_garbled_bias_current_fails(table):
    with pytest.raises(measure.MeasureError):
        ssblocks.bias_current(table)


# held vsp - vsn

def held_table(levels, width=300e-12, start=40e-12):
    # each pulse starts 40 ps after its edge, and vsp - vsn holds the cycle's level during it
    difference = np.full(TIME.size, 0.3)
    pulse = np.zeros(TIME.size)
    for edge, level in zip(EDGES, levels):
        inside = (TIME >= edge + start) & (TIME < edge + start + width)
        pulse[inside] = 0.7
        difference[(TIME >= edge + 20e-12) & (TIME < edge + CYCLE / 2)] = level
    return {"time": TIME, "v(pulse)": pulse, "v(vsp)": 0.35 + difference / 2,
            "v(vsn)": 0.35 - difference / 2}


def test_held_levels_follow_the_sweep_order():
    levels = -0.05 + 1e-3 * np.arange(EDGES.size)
    offsets, held = ssblocks.held_levels(held_table(levels), 0.7, PERIOD)
    order_offsets, _ = ssblocks.sweep_currents({"time": TIME, "i(vmeter)": np.zeros(TIME.size)},
                                               PERIOD)
    assert offsets == pytest.approx(order_offsets)
    edges = ssblocks.sweep_edges()
    expected = levels[ssblocks.SETTLE:ssblocks.SETTLE + ssblocks.POINTS][np.argsort(edges % PERIOD)]
    assert held == pytest.approx(expected, abs=2e-5)


def test_held_levels_read_the_pulse_only():
    # the tracked level outside the pulse (0.3 V) must not enter the mean
    offsets, held = ssblocks.held_levels(held_table(np.full(EDGES.size, -0.02)), 0.7, PERIOD)
    assert held == pytest.approx(np.full(offsets.size, -0.02), abs=1e-6)


def test_garbled_held_levels_fail():
    table = held_table(np.zeros(EDGES.size))
    with pytest.raises(measure.MeasureError):
        ssblocks.held_levels({k: v for k, v in table.items() if k != "v(vsn)"}, 0.7, PERIOD)
    no_pulses = dict(table, **{"v(pulse)": np.zeros(TIME.size)})
    with pytest.raises(measure.MeasureError):
        ssblocks.held_levels(no_pulses, 0.7, PERIOD)
    short = {k: v[: TIME.size // 2] for k, v in table.items()}
    with pytest.raises(measure.MeasureError):
        ssblocks.held_levels(short, 0.7, PERIOD)


# fine walk about the lock point

@pytest.mark.parametrize("points, settle, early", [
    (ssblocks.FINE_POINTS, ssblocks.FINE_SETTLE, ssblocks.FINE_EARLY),
    (40, 8, 20),
])
def test_fine_walk_edges_sit_at_their_offsets(points, settle, early):
    cycle, period, edges, offsets = ssblocks.fine_edges(17e-12, points, settle, early)
    assert offsets[0] == pytest.approx(17e-12 - early * ssblocks.FINE_STEP)
    assert offsets.size == edges.size == points
    np.testing.assert_allclose(np.diff(offsets), ssblocks.FINE_STEP, rtol=1e-9)
    np.testing.assert_allclose(np.diff(edges), cycle, rtol=1e-12)
    wrapped = (edges - offsets + period / 2) % period - period / 2
    np.testing.assert_allclose(wrapped, 0, atol=1e-16)
    start = edges[0] - settle * cycle
    assert cycle / 2 <= start < cycle / 2 + period


def test_walk_currents_of_known_charges_and_rest_current():
    cycle = 2.0005e-9
    edges = 1.1e-9 + cycle * np.arange(3, 12)
    time = np.arange(0, edges[-1] + 1.5 * cycle, 0.5e-12)
    wanted = np.linspace(30e-9, -30e-9, edges.size)
    current = np.full(time.size, 1.3e-9)
    for edge, amount in zip(edges, wanted * TREF):
        current[(time >= edge) & (time < edge + 300e-12)] += amount / 300e-12
    found = ssblocks.walk_currents({"time": time, "i(vmeter)": current}, edges, cycle)
    np.testing.assert_allclose(found, wanted + 1.3e-9, atol=0.05e-9)


SLOPE = -2e-9 / 1e-12     # 2 nA a ps, 0.0796 uA/rad on a 250 ps period


@pytest.mark.parametrize("lead", [3.86e-12, 6.07e-12])
def test_fine_walk_reaches_past_the_window_about_an_earlier_lock(lead):
    # the fine lock lay 3.86 to 6.07 ps ahead of the coarse one at every point studied
    coarse = 21.6e-12
    _, period, _, offsets = ssblocks.fine_edges(coarse)
    lock = coarse - lead
    assert offsets[0] <= lock - ssblocks.KSS_WINDOW - 2.9e-12
    assert offsets[-1] >= lock + ssblocks.KSS_WINDOW + 2.9e-12
    kss, found = ssblocks.local_gain(offsets, SLOPE * (offsets - lock), period)
    assert found == pytest.approx(lock, abs=1e-15)
    assert kss == pytest.approx(-SLOPE * period / (2 * math.pi), rel=1e-6)


@pytest.mark.parametrize("lock", [3.3e-12, 21.6e-12])
def test_local_gain_of_a_straight_falling_walk(lock):
    offsets = lock - 20e-12 + 1e-12 * np.arange(40)
    kss, found = ssblocks.local_gain(offsets, SLOPE * (offsets - lock), 250e-12)
    assert found == pytest.approx(lock, abs=1e-15)
    assert kss == pytest.approx(2e3 * 250e-12 / (2 * math.pi), rel=1e-6)


def test_local_gain_fits_within_the_window_only():
    offsets = 1e-12 * np.arange(40)
    currents = np.where(offsets < 8e-12, 60e-9, SLOPE * (offsets - 20e-12))
    kss, _ = ssblocks.local_gain(offsets, currents, 250e-12, window=10e-12)
    assert kss == pytest.approx(2e3 * 250e-12 / (2 * math.pi), rel=1e-6)


@pytest.mark.parametrize("currents", [
    -SLOPE * (1e-12 * np.arange(40) - 20e-12),                       # rising only
    np.full(40, 5e-9),                                               # one sign
    np.cos(2 * math.pi * 1e-12 * np.arange(40) / 16e-12) * 1e-9,     # two falling crossings
    SLOPE * (1e-12 * np.arange(40) - 35e-12),                        # window cut off
    np.append(SLOPE * (1e-12 * np.arange(39) - 20e-12), np.nan),
])
def test_local_gain_refuses_a_walk_without_one_clear_lock(currents):
    with pytest.raises(measure.MeasureError):
        ssblocks.local_gain(1e-12 * np.arange(40), currents, 250e-12)


def test_local_gain_refuses_offsets_out_of_order():
    offsets = 1e-12 * np.arange(40)[::-1]
    with pytest.raises(measure.MeasureError):
        ssblocks.local_gain(offsets, SLOPE * (offsets - 20e-12), 250e-12)


# saved vectors

def test_the_deck_saves_exactly_what_it_writes():
    lines = ssblocks.DECK.read_text().splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith(".save")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata characteristic.txt")]
    assert len(saved) == len(written) == 1
    assert saved[0] == written[0]
    assert {"v(pulse)", "v(vsp)", "v(vsn)", "i(vmeter)", "i(vbias)"} <= set(saved[0])
