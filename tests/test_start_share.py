import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import start_share  # noqa: E402
from major import measure, spice  # noqa: E402


def ring_wave(period=0.25e-9, stop=20e-9, points=40):
    time = np.linspace(0.0, stop, int(round(stop / period)) * points + 1)
    clock = 0.35 + 0.3 * np.sin(2 * np.pi * time / period)
    return time, clock


# share at the search start from whole ring periods

def test_cycle_value_drift_and_ripple():
    time, clock = ring_wave()
    signal = 400e-6 + 2e3 * time * 1e-6 + 30e-6 * np.sin(2 * np.pi * time / 0.25e-9 + 1.0)
    value = start_share.cycle_value(time, signal, clock, 0.35, 18e-9, 16)
    assert value == pytest.approx(400e-6 + 2e3 * 18e-9 * 1e-6, rel=1e-6)


def test_cycle_value_reads_the_end_not_the_start():
    time, clock = ring_wave()
    signal = 1.0 + time / 20e-9
    assert start_share.cycle_value(time, signal, clock, 0.35, 20e-9, 8) == pytest.approx(2.0)
    assert start_share.cycle_value(time, signal, clock, 0.35, 10e-9, 8) == pytest.approx(1.5)


def test_cycle_value_ripple_of_half_the_clock_period_cancels():
    time, clock = ring_wave()
    signal = 1.0 + 0.5 * np.sin(4 * np.pi * time / 0.25e-9)
    assert start_share.cycle_value(time, signal, clock, 0.35, 15e-9, 16) == pytest.approx(
        1.0, abs=1e-4)


@pytest.mark.parametrize("change", ["nan", "short_clock", "few_edges", "late", "reversed",
                                    "cycles"])
def test_cycle_value_bad(change):
    time, clock = ring_wave()
    signal = np.ones_like(time)
    instant, cycles = 15e-9, 16
    if change == "nan":
        signal[100] = np.nan
    elif change == "short_clock":
        clock = clock[:-1]
    elif change == "few_edges":
        instant = 3e-9
    elif change == "late":
        instant = 21e-9
    elif change == "reversed":
        time = time[::-1]
    elif change == "cycles":
        cycles = 1
    with pytest.raises(measure.MeasureError):
        start_share.cycle_value(time, signal, clock, 0.35, instant, cycles)


def test_cycle_value_flat_clock_fails():
    time, _ = ring_wave()
    with pytest.raises(measure.MeasureError):
        start_share.cycle_value(time, np.ones_like(time), np.zeros_like(time), 0.35, 15e-9)


# signed figure against the end run

def test_ring_figure_known():
    assert start_share.ring_figure(1.002e-3, 1e-3, 5e-3, 0.0) == pytest.approx(0.2)
    # the settled gate sits 30 uV higher, so the end share is 0.15 uA higher
    assert start_share.ring_figure(1.002e-3, 1e-3, 5e-3, 30e-6) == pytest.approx(
        (1.002e-3 / (1e-3 + 0.15e-6) - 1) * 100)


def test_ring_figure_sign():
    assert start_share.ring_figure(1.001e-3, 1e-3, 5e-3, 0.0) > 0
    assert start_share.ring_figure(1e-3, 1.001e-3, 5e-3, 0.0) < 0
    assert start_share.ring_figure(1e-3, 1e-3, 5e-3, 10e-6) < 0
    assert start_share.ring_figure(1e-3, 1e-3, 5e-3, -10e-6) > 0


@pytest.mark.parametrize("values", [
    (0.0, 1e-3, 5e-3, 0.0),
    (1e-3, -1e-3, 5e-3, 0.0),
    (1e-3, 1e-3, 0.0, 0.0),
    (1e-3, 1e-3, 5e-3, np.nan),
    (1e-3, 1e-3, 5e-3, -1.0),
    ("x", 1e-3, 5e-3, 0.0),
    (1e-3, 1e-3, None, 0.0),
])
def test_ring_figure_bad(values):
    with pytest.raises(measure.MeasureError):
        start_share.ring_figure(*values)


# states handed between the decks

def test_state_at_interpolates():
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(x1.nbias)": np.array([0.1, 0.3, 0.5])}
    assert start_share.state_at(table, ["x1.nbias"], 0.5e-9) == {
        "x1.nbias": pytest.approx(0.2)}


@pytest.mark.parametrize("names, instant", [(["x1.pbias"], 1e-9), (["x1.nbias"], 3e-9)])
def test_state_at_bad(names, instant):
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(x1.nbias)": np.array([0.1, 0.3, 0.5])}
    with pytest.raises(spice.SimulationError):
        start_share.state_at(table, names, instant)


def test_renamed_moves_the_starving_nodes_into_the_ring():
    nodes = start_share.renamed({"x2.vbf": 0.41, "x1.nbias": 0.3, "vctrl": 0.33})
    assert nodes == {f"{start_share.STARVE}.vbf": 0.41, "x1.nbias": 0.3, "vctrl": 0.33,
                     "xfilter.vc1": 0.33}


def test_last_state_takes_the_last_point_of_nodes():
    table = {"time": np.array([0.0, 1.0]), "n0": np.array([0.0, 0.7]),
             "vdd#branch": np.array([1.0, 2.0]), "x2.vbot": np.array([0.2, 0.3])}
    assert start_share.last_state(table) == {"n0": 0.7, "x2.vbot": 0.3}


def test_last_state_without_nodes_fails():
    with pytest.raises(spice.SimulationError):
        start_share.last_state({"time": np.array([0.0, 1.0]), "vdd#branch": np.ones(2)})


def test_printed():
    log = "v(x1.nbias) = 3.0000000000e-01\nv(vmid) = garbled\n"
    assert start_share.printed(log, ["v(x1.nbias)"]) == {"v(x1.nbias)": pytest.approx(0.3)}
    with pytest.raises(spice.SimulationError):
        start_share.printed(log, ["v(vmid)"])
    with pytest.raises(spice.SimulationError):
        start_share.printed(log, ["v(ring)"])


def test_step_from_the_environment(monkeypatch):
    monkeypatch.delenv("MAJOR_SHARE_STEP", raising=False)
    assert start_share.run_step() == start_share.MAX_STEP
    monkeypatch.setenv("MAJOR_SHARE_STEP", "1.25e-12")
    assert start_share.run_step() == pytest.approx(1.25e-12)
    for value in ("5e-12", "0", "fast"):
        monkeypatch.setenv("MAJOR_SHARE_STEP", value)
        with pytest.raises(spice.SimulationError):
            start_share.run_step()
