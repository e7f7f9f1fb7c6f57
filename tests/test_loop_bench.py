import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from major import measure, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY


def sawtooth(lock=120e-12, gain=0.06e-6, points=26, start=3e-12):
    # current falls through zero at lock with the slope of gain A/rad, and rises elsewhere
    offsets = start + np.arange(points) * (PERIOD / points)
    slope = gain * 2 * math.pi * FREQUENCY
    currents = -slope * (((offsets - lock + PERIOD / 4) % PERIOD) - PERIOD / 4)
    return offsets, currents


# pump_gain

def test_pump_gain_known_slope():
    offsets, currents = sawtooth()
    kss, lock = loop.pump_gain(offsets, currents, FREQUENCY)
    assert kss == pytest.approx(0.06e-6, rel=1e-6)
    assert lock == pytest.approx(120e-12, abs=1e-15)


def test_pump_gain_order_and_sign():
    offsets, currents = sawtooth(gain=0.12e-6)
    order = np.random.default_rng(1).permutation(offsets.size)
    kss, _ = loop.pump_gain(offsets[order], currents[order], FREQUENCY)
    assert kss == pytest.approx(0.12e-6, rel=1e-6)

    # the rising crossing is not a lock point, so a reversed characteristic has none to fit
    with pytest.raises(measure.MeasureError):
        loop.pump_gain(offsets, -currents + 1e-9, FREQUENCY)


@pytest.mark.parametrize("offsets, currents", [
    ([1e-12, 2e-12], [1e-9]),
    ([1e-12, np.nan, 3e-12], [1e-9, 0.0, -1e-9]),
    ([1e-12, 2e-12, 3e-12], [1e-9, 2e-9, 3e-9]),
    ([1e-12, 2e-12, 3e-12], [1e-9, -1e-9, -2e-9]),
])
def test_pump_gain_bad_input(offsets, currents):
    with pytest.raises(measure.MeasureError):
        loop.pump_gain(offsets, currents, FREQUENCY)


# subcircuits and the preset lines

def test_subcircuits():
    blocks = loop.subcircuits((CASES / "cells_swap.sp").read_text())
    assert list(blocks) == ["pfd", "ring", "ring_starve"]
    assert blocks["ring"].startswith(".subckt ring vctrl")
    assert blocks["ring"].endswith(".ends")
    assert "Nf vbot" not in blocks["ring"]


def test_subcircuits_defined_twice():
    text = (CASES / "cells_swap.sp").read_text()
    with pytest.raises(spice.SimulationError, match="twice"):
        loop.subcircuits(text + text)


def test_initial_lines():
    state = {"vdd": 0.7, "vctrl": 0.34, "xmajor.n0": 0.7, "xmajor.xpfd.arm_up": 0.1,
             "xmajor.xdivider.q1": 0.2, "xmajor.xbias.pbias": 0.344, "xmajor.vsp": 0.41,
             "xmajor.vsn": 0.29}
    lines = loop.initial_lines(state).splitlines()
    assert ".ic v(vdd)=0.7" in lines
    assert ".ic v(xmajor.xfilter.vc1)=0.34" in lines
    assert ".ic v(xmajor.xbias.pbias)=0.344" in lines
    assert ".ic v(xmajor.xsscp.inp)=0.41" in lines
    assert ".ic v(xmajor.xsscp.inn)=0.29" in lines
    assert not any("xpfd" in line or "xdivider" in line for line in lines)


def test_initial_lines_left_out():
    state = {"vdd": 0.7, "vctrl": 0.34, "xmajor.n0": 0.7, "xmajor.xring.vbot": 0.1,
             "xmajor.ibias_ring": 0.3, "ph0": 0.0, "xlane0.y0": 0.7, "xmajor.vsp": 0.35,
             "xmajor.vsn": 0.35}
    lines = loop.initial_lines(state, loop.SETTLE_LEFT_OUT).splitlines()
    assert ".ic v(xmajor.ibias_ring)=0.3" in lines
    assert ".ic v(vctrl)=0.34" in lines
    assert not any(name in line for line in lines for name in ("xring", "n0", "ph0", "xlane"))


def test_swap():
    leaves = (CASES / "cells_swap.sp").read_text()
    swapped = loop.swap(leaves, loop.subcircuits(leaves), {"ring": "ring_fitted"})
    assert "bphase vss phase" in swapped
    assert "xstarve" not in swapped
    assert ".subckt pfd" in swapped and ".subckt ring_starve" in swapped
    with pytest.raises(spice.SimulationError, match="lacks"):
        loop.swap(leaves, loop.subcircuits(leaves), {"div16": "div16_fitted"})


def test_initial_lines_without_vctrl():
    with pytest.raises(KeyError):
        loop.initial_lines({"vdd": 0.7})


# settled_length and run_cycles

def test_settled_length_exponential():
    # ptp of the window ending at n is exp(-(n - 16) / 10) (1 - exp(-1.5)), within 0.01 from n = 60
    errors = np.exp(-np.arange(200) / 10.0)
    assert loop.settled_length(errors, 16, 0.01) == 60
    assert loop.settled_length(-errors, 16, 0.01) == 60
    assert loop.settled_length(errors, 16, 0.02) == 53


def test_settled_length_late_excursion():
    errors = np.exp(-np.arange(200) / 10.0)
    errors[120] = 0.05
    assert loop.settled_length(errors, 16, 0.01) == 137


def test_settled_length_unsettled_or_garbled():
    with pytest.raises(measure.MeasureError):
        loop.settled_length(np.ones(100) * np.arange(100), 16, 0.01)
    with pytest.raises(measure.MeasureError):
        loop.settled_length(np.ones(10), 16, 0.01)
    with pytest.raises(measure.MeasureError):
        loop.settled_length(np.array([0.0] * 30 + [np.nan]), 16, 0.01)


def test_run_cycles_grows_with_start_and_slower_loop():
    from major import loopgain
    fast = loopgain.Loop(kss=0.086e-6, kvco=2 * math.pi * 3.65e9, r=12e3, c1=14e-12,
                         c2=0.2e-12, tref=4e-9)
    slow = loopgain.Loop(kss=0.062e-6, kvco=2 * math.pi * 2.88e9, r=14.4e3, c1=16.8e-12,
                         c2=0.24e-12, tref=4e-9)
    tt = loop.run_cycles(fast, 37e-12)
    assert 100 < tt < 130
    assert loop.run_cycles(fast, 10e-12) < tt
    assert loop.run_cycles(slow, 37e-12) > tt


# ten_cycle_figures

def ten_cycle_waves(vctrl_slope=-5e3, supply=-1.6e-3, first=5e-9, late=-10e-12):
    # ring edges late by a phase error that decays from late with 40 ns, fbk 30 ps ahead
    t = np.arange(0, first + 10.5 * 4e-9, 0.5e-12)
    error = late * np.exp(-np.clip(t - first, 0, None) / 40e-9)
    ref_phase = 250e6 * (t - first)
    return {"time": t,
            "v(ref)": np.where(ref_phase < -0.25, 0.0,
                               0.35 * (1 + np.tanh(20 * np.sin(2 * math.pi * ref_phase)))),
            "v(ph0)": 0.35 * (1 + np.tanh(10 * np.sin(2 * math.pi * FREQUENCY * (t - error)))),
            "v(xmajor.fbk)": 0.35 * (1 + np.tanh(20 * np.sin(2 * math.pi * (ref_phase + 250e6 * 30e-12)))),
            "v(vctrl)": 0.35 + vctrl_slope * np.clip(t - first, 0, None),
            "i(vsupply)": np.full_like(t, supply)}


def test_ten_cycle_figures_known_run():
    figures = loop.ten_cycle_figures({"vdd": 0.7}, ten_cycle_waves(), 3.6e9)
    assert figures["counts"] == 0
    assert figures["first"] == pytest.approx(-10e-12)
    # the error against the lock estimate falls as exp(-t / 40 ns) from -10 ps
    assert figures["last"] == pytest.approx(-10e-12 * math.exp(-1), abs=0.05e-12)
    assert figures["falls"] and figures["right_sign"]
    assert figures["change"] == pytest.approx(-5e3 * 38e-9, rel=0.01)
    assert figures["power"] == pytest.approx(0.7 * 1.6e-3, rel=1e-6)


def test_ten_cycle_figures_wrong_way_and_bad_current():
    figures = loop.ten_cycle_figures({"vdd": 0.7}, ten_cycle_waves(vctrl_slope=5e3), 3.6e9)
    assert not figures["right_sign"]
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_figures({"vdd": 0.7}, ten_cycle_waves(supply=1.6e-3), 3.6e9)
    waves = ten_cycle_waves()
    waves["time"] = waves["time"][: waves["time"].size // 2]
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        loop.ten_cycle_figures({"vdd": 0.7}, {k: v[: waves["time"].size] for k, v in waves.items()},
                               3.6e9)


def test_ten_cycle_figures_of_the_early_run():
    # the reference starts 10 ps early, so the ring is 10 ps late and vctrl must rise
    figures = loop.ten_cycle_figures({"vdd": 0.7}, ten_cycle_waves(vctrl_slope=5e3, late=10e-12),
                                     3.6e9, -10e-12)
    assert figures["first"] == pytest.approx(10e-12)
    assert figures["last"] == pytest.approx(10e-12 * math.exp(-1), abs=0.05e-12)
    assert figures["falls"] and figures["right_sign"]

    # the same run read as a late one starts from the wrong side
    wrong = loop.ten_cycle_figures({"vdd": 0.7}, ten_cycle_waves(vctrl_slope=5e3, late=10e-12),
                                   3.6e9)
    assert wrong["first"] == pytest.approx(-10e-12)
    assert not wrong["right_sign"]


# start shifts

@pytest.mark.parametrize("text, shifts", [("", [0.0]), ("1e-4", [1e-4]),
                                          ("0,1e-4,-1e-4", [0.0, 1e-4, -1e-4])])
def test_start_shifts(monkeypatch, text, shifts):
    monkeypatch.setenv("MAJOR_START_SHIFT", text)
    assert loop.start_shifts() == shifts


@pytest.mark.parametrize("text, single", [("1e-4,x", False), ("nan", False), ("0.5", False),
                                          ("0,1e-4", True)])
def test_garbled_start_shifts_fail(monkeypatch, text, single):
    monkeypatch.setenv("MAJOR_START_SHIFT", text)
    with pytest.raises(spice.SimulationError):
        loop.start_shifts(single)


# solver tolerances

@pytest.mark.parametrize("text, reltols", [("1e-4", [1e-4]), ("1e-4,1e-3,3e-4", [1e-4, 1e-3, 3e-4]),
                                           (" 1e-3 ", [1e-3])])
def test_reltol_list(monkeypatch, text, reltols):
    monkeypatch.setenv("MAJOR_RELTOLS", text)
    assert loop.reltol_list() == reltols


@pytest.mark.parametrize("text", ["", "1e-4,,1e-3", "1e-4;1e-3", "x", "nan", "0", "-1e-3",
                                  "0.1", "1e-3,1e-3"])
def test_garbled_reltol_list_fails(monkeypatch, text):
    monkeypatch.setenv("MAJOR_RELTOLS", text)
    with pytest.raises(spice.SimulationError):
        loop.reltol_list()


@pytest.mark.parametrize("text, decks", [("", ["ten", "settle"]), ("settle", ["settle"]),
                                         ("settle, ten", ["settle", "ten"])])
def test_study_decks(monkeypatch, text, decks):
    monkeypatch.setenv("MAJOR_STUDY_DECKS", text)
    assert loop.study_decks() == decks


@pytest.mark.parametrize("text", ["loop", "ten,ten", "ten;settle", ","])
def test_garbled_study_decks_fail(monkeypatch, text):
    monkeypatch.setenv("MAJOR_STUDY_DECKS", text)
    with pytest.raises(spice.SimulationError):
        loop.study_decks()


@pytest.mark.parametrize("deck", ["settle.sp", "loop.sp"])
def test_with_reltol_replaces_the_decks_own(deck):
    text = (Path(loop.__file__).parent / deck).read_text()
    assert ".options method=trap reltol=1e-4\n" in text
    changed = loop.with_reltol(text, 1e-3)
    assert ".options method=trap reltol=0.001\n" in changed
    assert changed.replace("reltol=0.001", "reltol=1e-4") == text


@pytest.mark.parametrize("text", [".tran 1p 1n\n", ".options reltol=1e-4\n.options reltol=1e-4\n",
                                  "* .options reltol=1e-4\n"])
def test_with_reltol_needs_one_options_line(text):
    with pytest.raises(spice.SimulationError):
        loop.with_reltol(text, 1e-3)


def test_with_reltol_bad_value():
    with pytest.raises(spice.SimulationError):
        loop.with_reltol(".options reltol=1e-4\n", float("nan"))


# lock estimate

def placement_waves(amplitude=0.1):
    # ring edges every 250 ps from 0, vsp - vsn falling through zero 175 ps after each, samp
    # falling 20 ps and sampb rising 30 ps after the held-back reference edge, fbk rising at
    # 3.9 and 8 ns
    t = np.arange(0, loop.OPEN_LOOP_TIME, 0.25e-12)
    edge = loop.LATE_EDGE
    difference = amplitude * np.sin(2 * math.pi * FREQUENCY * (t - 50e-12))
    return {"time": t,
            "v(ref)": np.where(t < edge, 0.0, 0.7),
            "v(xmajor.samp)": np.where(t < edge + 20e-12, 0.7, 0.0),
            "v(xmajor.sampb)": np.where(t < edge + 30e-12, 0.0, 0.7),
            "v(ph0)": 0.35 * (1 + np.tanh(10 * np.sin(2 * math.pi * FREQUENCY * t))),
            "v(xmajor.vsp)": 0.3 + difference / 2,
            "v(xmajor.vsn)": 0.3 - difference / 2,
            "v(xmajor.fbk)": np.where((t >= 3.9e-9) & (t < 5.9e-9) | (t >= 8e-9) & (t < 10e-9),
                                      0.7, 0.0)}


def test_reference_delay_at_the_zero_crossing():
    # 175 ps lag less the 20 ps sampling delay, 45 ps late, after the fbk edge at 8 ns
    delay = loop.reference_delay({"vdd": 0.7}, placement_waves())
    assert delay == pytest.approx(8e-9 + 175e-12 - 20e-12 + 45e-12, abs=0.2e-12)


@pytest.mark.parametrize("level", [0.05, -0.05])
def test_reference_delay_follows_the_level(level):
    # the falling difference meets a higher level earlier, by asin(level / amplitude) / omega
    waves = placement_waves()
    zero = loop.reference_delay({"vdd": 0.7}, waves, 10e-12)
    moved = loop.reference_delay({"vdd": 0.7}, waves, 10e-12, level)
    shift = math.asin(level / 0.1) / (2 * math.pi * FREQUENCY)
    assert moved - zero == pytest.approx(-shift, abs=0.1e-12)
    assert abs(shift) == pytest.approx(PERIOD / 12, rel=1e-6)


def test_reference_delay_from_earliest():
    waves = placement_waves()
    late = loop.reference_delay({"vdd": 0.7}, waves, 10e-12)
    early = loop.reference_delay({"vdd": 0.7}, waves, -10e-12, earliest=late - 20e-12)
    assert early == pytest.approx(late - 20e-12, abs=1e-15)

    # the edge before the fbk edge at 8 ns is kept, and one 5 ps behind it is passed over
    assert loop.reference_delay({"vdd": 0.7}, waves, -10e-12, earliest=7.8e-9) == \
        pytest.approx(7.895e-9, abs=0.2e-12)
    assert loop.reference_delay({"vdd": 0.7}, waves, 70e-12, earliest=7.97e-9) == \
        pytest.approx(8.225e-9, abs=0.2e-12)
    with pytest.raises(spice.SimulationError):
        loop.reference_delay({"vdd": 0.7}, waves, -10e-12, earliest=11.6e-9)


# the pair of ten-cycle runs

def pair_runs(monkeypatch, early_slope=5e3, late_slope=-5e3):
    # the late run starts 10 ps early on the ring (it leads), the early run 10 ps late
    def simulate(folder, name, state, c, steps, **params):
        if name.startswith("ten_early"):
            return ten_cycle_waves(vctrl_slope=early_slope, late=10e-12), 3e-12
        return ten_cycle_waves(vctrl_slope=late_slope, late=-10e-12), 3e-12
    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "reference_delay",
                        lambda c, waves, offset, lock_level, earliest=None: 5e-9)
    from major import loopgain
    lock = loopgain.Loop(kss=0.086e-6, kvco=2 * math.pi * 3.6e9, r=12e3, c1=14e-12, c2=0.2e-12,
                         tref=4e-9)
    return loop.ten_cycle_pair(None, {"vdd": 0.7, "name": "tt", "wire": 1.0}, 4, {}, {}, 3.6e9,
                               -0.015, lock, [3e-12])


def test_ten_cycle_pair_known_runs(monkeypatch):
    figures = pair_runs(monkeypatch)
    assert figures["failures"] == []
    assert figures["first"] == pytest.approx(-10e-12)
    # both decay as exp(-t / 40 ns), so the difference corrects 1 - exp(-1)
    assert figures["gain"]["run"] == pytest.approx(1 - math.exp(-1), abs=0.005)


def test_ten_cycle_pair_common_vctrl_drift(monkeypatch):
    # a drift that takes vctrl down in both runs leaves the difference the right way
    assert pair_runs(monkeypatch, early_slope=-1e3)["failures"] == []
    failures = pair_runs(monkeypatch, early_slope=-6e3)["failures"]
    assert failures == ["vctrl moves the wrong way in the difference of the ten-cycle runs"]
    # a late run whose vctrl moves the wrong way alone is judged through the difference
    failures = pair_runs(monkeypatch, late_slope=5e3)["failures"]
    assert failures == ["vctrl moves the wrong way in the difference of the ten-cycle runs"]


def test_ten_cycle_pair_without_a_lock_level(monkeypatch):
    monkeypatch.setattr(loop, "simulate", None)
    with pytest.raises(spice.SimulationError):
        loop.ten_cycle_pair(None, {"vdd": 0.7}, 4, {}, {}, 3.6e9, math.nan, None, [3e-12])


def test_ten_cycle_pair_runs_at_its_tolerance(monkeypatch, capsys):
    seen = []

    def simulate(folder, name, state, c, steps, reltol=None, **params):
        seen.append(reltol)
        late = 10e-12 if name.startswith("ten_early") else -10e-12
        return ten_cycle_waves(vctrl_slope=5e3 if late > 0 else -5e3, late=late), 3e-12
    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "reference_delay",
                        lambda c, waves, offset, lock_level, earliest=None: 5e-9)
    from major import loopgain
    lock = loopgain.Loop(kss=0.086e-6, kvco=2 * math.pi * 3.6e9, r=12e3, c1=14e-12, c2=0.2e-12,
                         tref=4e-9)
    corner = {"vdd": 0.7, "name": "tt", "wire": 1.0}
    loop.ten_cycle_pair(None, corner, 4, {}, {}, 3.6e9, -0.015, lock, [3e-12])
    loop.ten_cycle_pair(None, corner, 4, {}, {}, 3.6e9, -0.015, lock, [3e-12], "_x", 1e-3)
    assert seen == [loop.TEN_RELTOL] * 2 + [1e-3] * 2
    out = capsys.readouterr().out
    assert f"ten_reltol = {loop.TEN_RELTOL:g}\n" in out
    assert "ten_reltol_x = 0.001\n" in out


# preparation

def free_ring(state):
    # a ring at 4 GHz at 0.37 V and 5 GHz/V
    frequency = FREQUENCY + 5e9 * (state["vctrl"] - 0.37)
    t = np.arange(0, loop.FREE_TIME, 1e-12)
    ph0 = 0.35 * (1 + np.tanh(10 * np.sin(2 * math.pi * frequency * t)))
    return {"time": t, "v(ph0)": ph0}, 3e-12


def test_placement_takes_the_refined_preset_state(monkeypatch):
    # a ring at 4 GHz at 0.37 V and 5 GHz/V, so the secant lands on it at the third run
    presets, placed = [], []

    def preset_state(folder, band, vctrl):
        presets.append(vctrl)
        return {"vctrl": vctrl}

    def simulate(folder, name, state, c, steps, **params):
        if name == "placement":
            placed.append(state)
        return free_ring(state)
    monkeypatch.setattr(loop, "preset_state", preset_state)
    monkeypatch.setattr(loop, "simulate", simulate)
    corner = {"vdd": 0.7}
    vctrl, state, kvco, frequency = loop.refine(None, corner, 4, 0.355, [3e-12])
    assert vctrl == pytest.approx(0.37, abs=1e-4)
    assert kvco == pytest.approx(5e9, rel=0.01)
    loop.open_loop(None, corner, 4, vctrl, "placement", [3e-12], state)
    assert placed == [state]
    assert presets == [0.355, 0.365, pytest.approx(0.37, abs=1e-4)]

    # without a state the placement finds its own
    loop.open_loop(None, corner, 4, 0.38, "placement", [3e-12])
    assert presets[-1] == 0.38 and placed[-1] == {"vctrl": 0.38}


def test_refine_starts_each_run_from_the_settled_band_nodes(monkeypatch):
    started = []

    def preset_state(folder, band, vctrl):
        return {"vctrl": vctrl, "xmajor.xring.x00": 0.0}

    def simulate(folder, name, state, c, steps, **params):
        started.append(dict(state))
        return free_ring(state)
    monkeypatch.setattr(loop, "preset_state", preset_state)
    monkeypatch.setattr(loop, "simulate", simulate)
    levels = {"xmajor.xring.x00": 0.21}
    vctrl, state, _, _ = loop.refine(None, {"vdd": 0.7}, 4, 0.355, [3e-12], levels)
    assert vctrl == pytest.approx(0.37, abs=1e-4)
    assert [run["xmajor.xring.x00"] for run in started] == [0.21] * len(started)
    assert state["xmajor.xring.x00"] == 0.21

    # a level the preset state lacks stops the search
    with pytest.raises(spice.SimulationError, match="lacks"):
        loop.refine(None, {"vdd": 0.7}, 4, 0.355, [3e-12], {"xmajor.xring.x99": 0.2})

# band_levels

def ring_waves(slope=0.3, mean=0.07, ring_mean=0.33, points=200):
    # each band node follows its ring node through the capacitor at slope, about its own mean
    t = np.arange(points) * 2e-12
    waves = {"time": t}
    for k in range(8):
        ring = ring_mean + 0.33 * np.sin(2 * math.pi * 4e9 * t - k * math.pi / 4)
        waves[f"v(n{k})"] = ring
        for b in range(3):
            waves[f"v(xring.x{k}{b})"] = mean + b * 0.01 + slope * (ring - ring_mean)
    return waves


def test_band_levels_at_the_preset_pattern():
    pattern = [0.7, 0, 0, 0, 0, 0.7, 0.7, 0.7]
    levels = loop.band_levels(ring_waves(), pattern)
    assert len(levels) == 24
    assert levels["xmajor.xring.x00"] == pytest.approx(0.07 + 0.3 * (0.7 - 0.33), abs=1e-9)
    assert levels["xmajor.xring.x12"] == pytest.approx(0.09 + 0.3 * (0 - 0.33), abs=1e-9)
    # a node that follows its ring node less sits lower at a high ring node
    weak = loop.band_levels(ring_waves(slope=0.1), pattern)
    assert weak["xmajor.xring.x50"] < levels["xmajor.xring.x50"]
    assert weak["xmajor.xring.x10"] > levels["xmajor.xring.x10"]


def test_band_levels_missing_node_fails():
    waves = ring_waves()
    del waves["v(xring.x71)"]
    with pytest.raises(spice.SimulationError):
        loop.band_levels(waves, [0.7, 0, 0, 0, 0, 0.7, 0.7, 0.7])
    waves = ring_waves()
    del waves["v(n3)"]
    with pytest.raises(spice.SimulationError):
        loop.band_levels(waves, [0.7, 0, 0, 0, 0, 0.7, 0.7, 0.7])


def test_ring_settle_deck_band_and_window():
    deck = loop.ring_settle_deck(5, 0.3416, 120e-9, 2e-9)
    assert deck.splitlines()[0].startswith("major ring")
    assert "vband0 band0 0 {1*vdd}" in deck and "vband1 band1 0 {0*vdd}" in deck
    assert "vband2 band2 0 {1*vdd}" in deck
    assert ".tran 1p 1.2e-07 1.18e-07 {max_step}" in deck
    assert "vhold vctrl 0 0.341600" in deck
    assert deck.count("v(xring.x") == 24
    assert spice.set_params(deck, max_step=2e-12).count(".param max_step=2e-12") == 1


# whole_fit_main

def test_whole_fit_main_without_a_saved_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MAJOR_CORNER", "tt")
    with pytest.raises(spice.SimulationError):
        loop.whole_fit_main()
    (tmp_path / "whole_loop.json").write_text('{"kss": 1e-7, "cycles": 100}')
    with pytest.raises(spice.SimulationError):
        loop.whole_fit_main()
    (tmp_path / "whole_loop.json").write_text("not json")
    with pytest.raises(spice.SimulationError):
        loop.whole_fit_main()


def test_save_loop_round_trip(tmp_path, monkeypatch):
    from major.loopgain import Loop
    saved = Loop(kss=0.06e-6, kvco=2 * math.pi * 3.6e9, r=12e3, c1=14e-12, c2=0.2e-12,
                 tref=4e-9)
    loop.save_loop(tmp_path, saved, 118)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MAJOR_CORNER", "tt")
    # the loop reads back, and the missing waves of the run then fail
    with pytest.raises(spice.SimulationError, match="waves.txt"):
        loop.whole_fit_main()


# saved vectors

def deck_vectors(text, command):
    # the vectors of the one line that starts with command, with its continuation lines
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:1] == [command]]
    assert len(starts) == 1
    words = lines[starts[0]].split()[1:]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


READ_VECTORS = {
    "loop.sp": {"v(ref)", "v(ph0)", "v(vctrl)", "i(vsupply)", "v(xmajor.fbk)", "v(xmajor.sampb)",
                "v(xmajor.samp)", "v(xmajor.vsp)", "v(xmajor.vsn)", "v(wide)", "v(xmajor.n0)"},
    "settle.sp": {"v(ref)", "v(ph0)", "v(vctrl)", "v(xmajor.fbk)", "v(xmajor.sampb)",
                  "v(xmajor.samp)", "v(xmajor.vsp)", "v(xmajor.vsn)"},
    "characteristic.sp": {"v(ref)", "v(ph0)", "i(vmeter)"},
}


@pytest.mark.parametrize("deck", sorted(READ_VECTORS))
def test_decks_save_only_what_is_read(deck):
    text = (Path(loop.__file__).parent / deck).read_text()
    saved = deck_vectors(text, ".save")
    written = deck_vectors(text, "wrdata")
    assert written[0] == "waves.txt"
    assert len(saved) == len(set(saved))
    assert set(saved) == set(written[1:]) == READ_VECTORS[deck]


def test_preset_deck_writes_every_node():
    text = (Path(loop.__file__).parent / "preset.sp").read_text()
    assert ".save" not in text.lower()
    assert deck_vectors(text, "wrdata") == ["preset.txt", "all"]

