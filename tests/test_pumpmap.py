import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from major import measure, pump, pumpmap

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
OFFSETS = np.arange(5e-12, PERIOD, 10e-12)
TP = 0.4e-9
TREF = 4e-9

# held difference: a triangle of 0.25 V peak at 185 ps, falling for 125 ps at 4 V/ns
PEAK = 0.25
RAMP = 2 * PEAK / 125e-12
DIFFERENCE = np.linspace(-0.6, 0.6, 601)
GM = 10e-6
KSS = GM * RAMP * TP / TREF * PERIOD / (2 * math.pi)


def triangle():
    phase = (OFFSETS - 185e-12) % PERIOD
    return np.where(phase <= 125e-12, PEAK - RAMP * phase, -PEAK + RAMP * (phase - 125e-12))


def mapped(offset=0.0, sign=1):
    current = sign * GM * (DIFFERENCE - offset)
    return pumpmap.mapped_currents(DIFFERENCE, current, triangle(), TP, TREF)


# mapping onto the characteristic

def test_lock_and_kss_of_a_linear_pump_on_a_triangle():
    found = pumpmap.locks(OFFSETS, mapped(), PERIOD)
    assert len(found) == 1
    assert found[0].offset == pytest.approx(247.5e-12, abs=0.01e-12)
    assert found[0].kss == pytest.approx(KSS, rel=1e-6)
    assert KSS == pytest.approx(0.15915e-6, rel=1e-4)


def test_offset_moves_the_lock_towards_the_peak():
    found = pumpmap.locks(OFFSETS, mapped(offset=PEAK / 2), PERIOD)
    assert [lock.offset for lock in found] == pytest.approx([185e-12 + 125e-12 / 4], abs=0.01e-12)
    assert found[0].kss == pytest.approx(KSS, rel=1e-6)


def test_inverted_pump_locks_on_the_rising_ramp():
    found = pumpmap.locks(OFFSETS, mapped(sign=-1), PERIOD)
    assert [lock.offset for lock in found] == pytest.approx([122.5e-12], abs=0.01e-12)


def test_locks_agree_with_the_characteristic_gain():
    currents = mapped(offset=0.03)
    detector = pump.gain(OFFSETS, currents, PERIOD)
    found = pumpmap.locks(OFFSETS, currents, PERIOD)
    assert found[0].offset == pytest.approx(detector.lock, abs=1e-18)
    assert found[0].kss == pytest.approx(detector.kss, rel=1e-12)


@pytest.mark.parametrize("offset", [-1.2 * PEAK, 1.2 * PEAK])
def test_offset_beyond_the_swing_leaves_no_lock(offset):
    assert pumpmap.locks(OFFSETS, mapped(offset=offset), PERIOD) == []


def test_two_falling_crossings_each_with_its_gain():
    currents = 1e-7 * np.sin(4 * math.pi * OFFSETS / PERIOD)
    found = pumpmap.locks(OFFSETS, currents, PERIOD)
    assert [lock.offset for lock in found] == pytest.approx([62.5e-12, 187.5e-12], abs=0.1e-12)
    # the straight line over 20 ps either side reads the sine's slope about 13% low
    for lock in found:
        assert lock.kss == pytest.approx(2e-7, rel=0.2)


def test_mapped_current_scales_with_the_pulse_share():
    current = GM * DIFFERENCE
    held = np.array([-0.2, 0.0, 0.1])
    np.testing.assert_allclose(pumpmap.mapped_currents(DIFFERENCE, current, held, TP, TREF),
                               GM * held * 0.1, rtol=1e-9, atol=1e-18)


def test_held_difference_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        pumpmap.mapped_currents(DIFFERENCE, GM * DIFFERENCE, [0.7], TP, TREF)


@pytest.mark.parametrize("width", [0.0, TREF, -TP, math.nan])
def test_pulse_width_outside_the_period_fails(width):
    with pytest.raises(measure.MeasureError):
        pumpmap.mapped_currents(DIFFERENCE, GM * DIFFERENCE, [0.1], width, TREF)


# zero of the DC transfer

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_of_a_linear_transfer(sign):
    assert pumpmap.zero(DIFFERENCE, sign * GM * (DIFFERENCE - 0.0123)) == pytest.approx(0.0123,
                                                                                     abs=1e-9)


def test_transfer_without_a_zero_fails():
    with pytest.raises(measure.MeasureError, match="0 times"):
        pumpmap.zero(DIFFERENCE, GM * (DIFFERENCE + 1.0))


def test_transfer_with_two_zeros_fails():
    with pytest.raises(measure.MeasureError, match="2 times"):
        pumpmap.zero(DIFFERENCE, GM * (DIFFERENCE ** 2 - 0.01))


@pytest.mark.parametrize("difference, current", [
    ([], []),
    ([0.0, 0.1], [1.0, -1.0]),
    ([0.0, 0.2, 0.1], [-1.0, 1.0, 2.0]),
    ([0.0, 0.1, 0.2], [-1.0, math.nan, 1.0]),
    ([0.0, 0.1, 0.2], [-1.0, 1.0]),
])
def test_garbled_transfer_fails(difference, current):
    with pytest.raises(measure.MeasureError):
        pumpmap.zero(difference, current)


# spread over the seeds

def test_offset_spread_of_known_numbers():
    zeros = 0.005 + np.array([-2e-3, 2e-3, -2e-3, 2e-3])
    held = np.array([-0.1, 0.05, 0.3])
    sigma, half, ratio = pumpmap.offset_spread(zeros, 0.005, held)
    assert sigma == pytest.approx(2e-3 * math.sqrt(4 / 3), rel=1e-9)
    assert half == pytest.approx(0.2, rel=1e-9)
    assert ratio == pytest.approx(3 * 2e-3 * math.sqrt(4 / 3) / 0.2, rel=1e-9)


@pytest.mark.parametrize("zeros, held", [([0.001], [0.0, 0.1]), ([0.001, math.nan], [0.0, 0.1]),
                                         ([0.001, 0.002], [0.1, 0.1]), ([0.001, 0.002], [])])
def test_garbled_spread_fails(zeros, held):
    with pytest.raises(measure.MeasureError):
        pumpmap.offset_spread(zeros, 0.0, held)


@pytest.mark.parametrize("judged", [[[(3.0, 70.0)], [(5.0, 65.0)]], [[(5.0, 65.0)], [(3.0, 70.0)]]])
def test_extremes_in_either_order(judged):
    worst = pumpmap.extremes(judged)
    assert worst == dict(lock_points_min=1, worst_bandwidth=3.0, highest_bandwidth=5.0,
                         least_phase_margin=65.0)


def test_extremes_over_two_lock_points_of_one_seed():
    worst = pumpmap.extremes([[(4.0, 68.0)], [(6.0, 72.0), (2.5, 61.0)]])
    assert worst == dict(lock_points_min=1, worst_bandwidth=2.5, highest_bandwidth=6.0,
                         least_phase_margin=61.0)


def test_seed_without_lock_counts_as_zero():
    worst = pumpmap.extremes([[(4.0, 68.0)], []])
    assert worst == dict(lock_points_min=0, worst_bandwidth=0.0, highest_bandwidth=4.0,
                         least_phase_margin=0.0)


@pytest.mark.parametrize("judged", [[], [[(math.nan, 60.0)]]])
def test_garbled_judgement_fails(judged):
    with pytest.raises(measure.MeasureError):
        pumpmap.extremes(judged)


# held samples of the characteristic

def characteristic_waves(skip=None):
    time = np.arange(0, 52e-9, 1e-12)
    edges = 1e-9 + 2.01e-9 * np.arange(25)
    pulse = np.zeros(time.size)
    difference = np.full(time.size, 1.0)
    common = np.full(time.size, 0.6)
    for k, edge in enumerate(edges):
        if k == skip:
            continue
        inside = (time >= edge + 100e-12) & (time <= edge + 500e-12)
        pulse[inside] = 0.7
        difference[inside] = 0.01 * k - 0.1
        common[inside] = 0.4
    return time, pulse, common + difference / 2, common - difference / 2, edges


def test_held_samples_read_the_pulse_windows():
    time, pulse, vsp, vsn, edges = characteristic_waves()
    offsets, held, common = pumpmap.held_samples(time, pulse, vsp, vsn, edges, PERIOD, 0.7)
    np.testing.assert_allclose(offsets, 10e-12 * np.arange(25), atol=1e-15)
    # the interpolated edges take in a part of the step either side
    np.testing.assert_allclose(held, 0.01 * np.arange(25) - 0.1, atol=0.01)
    assert common == pytest.approx(0.4, abs=0.002)


def test_missing_pulse_fails():
    time, pulse, vsp, vsn, edges = characteristic_waves(skip=7)
    with pytest.raises(measure.MeasureError, match="no pulse"):
        pumpmap.held_samples(time, pulse, vsp, vsn, edges, PERIOD, 0.7)


def test_held_samples_of_mismatched_waves_fail():
    time, pulse, vsp, vsn, edges = characteristic_waves()
    with pytest.raises(measure.MeasureError):
        pumpmap.held_samples(time, pulse, vsp[:-1], vsn, edges, PERIOD, 0.7)


# mismatch rewrite

def cells():
    return (CASES / "pump_cells.sp").read_text()


def delvtrand(line):
    return float(line.split("delvtrand=")[1].split()[0])


def test_delvtrand_of_a_fixed_seed():
    lines = pumpmap.with_mismatch(pumpmap.subcircuit(cells(), "sscp"), "sscp_7", 7)
    draws = np.random.default_rng(7).normal(size=3)
    assert lines[0].split()[:2] == [".subckt", "sscp_7"]
    devices = [line for line in lines if line.startswith("N")]
    # nfin 4, 1 and 16 in line order, so sigma 7.5, 15 and 3.75 mV
    assert [delvtrand(line) for line in devices] == pytest.approx(
        [0.0075 * draws[0], 0.015 * draws[1], 0.00375 * draws[2]], rel=1e-6)
    assert delvtrand(devices[0]) == pytest.approx(0.0075 * 0.0012301, rel=1e-3)
    assert devices[2].endswith("$ output")
    assert "Rdeg src vss {1k*rfac}" in lines


def test_seeds_differ_and_repeat():
    sscp = pumpmap.subcircuit(cells(), "sscp")
    first = pumpmap.with_mismatch(sscp, "a", 3)
    assert pumpmap.with_mismatch(sscp, "a", 3) == first
    assert pumpmap.with_mismatch(sscp, "a", 4) != first


def test_transistor_without_nfin_fails():
    sscp = pumpmap.subcircuit((CASES / "pump_cells_no_nfin.sp").read_text(), "sscp")
    with pytest.raises(pumpmap.NetlistError, match="without nfin"):
        pumpmap.with_mismatch(sscp, "sscp_1", 1)


@pytest.mark.parametrize("line", ["Nin3 a b c d nmos_rvt l=20n nfin=x",
                                  "Nin3 a b c d nmos_rvt l=20n nfin=0",
                                  "Nin3 a b c d nmos_rvt nfin=2 delvtrand=0.01",
                                  "xinner a b inner"])
def test_unusable_device_line_fails(line):
    sscp = pumpmap.subcircuit(cells(), "sscp")
    with pytest.raises(pumpmap.NetlistError):
        pumpmap.with_mismatch(sscp[:-1] + [line, ".ends"], "sscp_1", 1)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt sscp a b\nNa a b a a nmos_rvt nfin=2\n",
                                  cells() + cells()])
def test_missing_or_garbled_subcircuit_fails(text):
    with pytest.raises(pumpmap.NetlistError):
        pumpmap.subcircuit(text, "sscp")


# the bench's deck

def bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_copy_zero_keeps_the_cells_as_they_stand(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_cells.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    deck = bench().copies_deck(tmp_path, 0.35, 0.3755, 0.8)
    mismatch = (tmp_path / "mismatch.spice").read_text()
    copies = [line for line in deck.splitlines() if line.startswith("xsscp")]
    assert len(copies) == 21
    assert copies[0].split()[-1] == "sscp"
    assert [line.split()[-1] for line in copies[1:]] == [f"sscp_{seed}" for seed in range(1, 21)]
    assert "delvtrand" not in deck
    assert f".include {CASES / 'pump_cells.sp'}" in deck
    assert ".subckt sscp " not in mismatch and ".subckt bias " not in mismatch
    assert mismatch.count("delvtrand") == 20 * 4
    assert "dc vdiff 0 0.4005 0.002" in deck and "dc vdiff 0 -0.4005 -0.002" in deck
    assert "rshunt" not in deck.lower()


def test_nodesets_reach_every_bias_copy():
    start = ".ic v(ibias_ss)=0.41\n.ic v(vdd)=0.7\n.ic v(xbias.nbias)=0.33\n"
    assert bench().nodesets(start, (0, 5)) == [
        ".nodeset v(ss0)=0.41", ".nodeset v(ss5)=0.41",
        ".nodeset v(xbias0.nbias)=0.33", ".nodeset v(xbias5.nbias)=0.33"]


@pytest.mark.parametrize("start", ["", ".ic v(vdd)=0.7\n", ".ic v(xbias.nbias) 0.33\n"])
def test_unusable_bias_operating_point_fails(start):
    module = bench()
    with pytest.raises(module.spice.SimulationError):
        module.nodesets(start, (0, 1))
