import math

import numpy as np
import pytest

from major import fit, loopmodel, pump, spice

TREF = loopmodel.TREF
RING = 1 / loopmodel.TARGET


def constants(**changes):
    values = dict(corner="tt", vdd=0.7, wire=1.0,
                  tuning=[(4.3e9 * 0.885 ** (b - 3), 5e9, 0.0, 0.0) for b in range(8)],
                  kss=0.1e-6, pulse_width=400e-12, sample_delay=26e-12, pulse_delay=19e-12,
                  icp_up=12.6e-6, icp_dn=12.4e-6, dead_zone=300e-12, divider_delay=75e-12,
                  filter_r=12e3, filter_c1=53.2e-12, filter_c2=0.55e-12)
    values.update(changes)
    return loopmodel.Constants(**values)


def test_constants_check_passes_when_all_measured():
    assert constants().check().kss == 0.1e-6


@pytest.mark.parametrize("change", [dict(kss=math.nan), dict(dead_zone=-1e-12), dict(filter_c1=True),
                                    dict(tuning=[(4e9, 5e9, 0.0, 0.0)] * 7)])
def test_constants_check_fails_on_an_unmeasured_constant(change):
    with pytest.raises(fit.FitError):
        constants(**change).check()


def test_sub_sampling_constants_need_no_acquisition_constants():
    c = constants(icp_up=math.nan, icp_dn=math.nan, dead_zone=math.nan, divider_delay=math.nan)
    assert c.check(acquisition=False) is c
    with pytest.raises(fit.FitError, match="icp_up"):
        c.check()
    names = set(loopmodel.parameters(c, acquisition=False))
    assert "kss" in names and not names & {"icp_up", "icp_dn", "dead_zone", "divider_delay"}
    assert {"dead_zone_ps", "icp_up_ua"}.isdisjoint(name for name, _, _ in c.table())
    with pytest.raises(fit.FitError):
        loopmodel.parameters(c)


def test_parameters_fail_without_a_sub_sampling_constant():
    with pytest.raises(fit.FitError, match="pulse_width"):
        loopmodel.parameters(constants(pulse_width=math.nan), acquisition=False)


def test_table_names_carry_their_units():
    rows = {name: (value, unit) for name, value, unit in constants().table()}
    assert rows["kss_ua_per_rad"] == (pytest.approx(0.1), "uA/rad")
    assert rows["dead_zone_ps"] == (pytest.approx(300), "ps")
    assert rows["filter_c1_pf"] == (pytest.approx(53.2), "pF")
    assert rows["ring_kvco_band3_ghz_per_v"] == (pytest.approx(5), "GHz/V")


def test_prepare_sets_parameters_and_paths(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n.param kss=1u tref=4n\n.param band=3\n.include ../model/x.sp\n"
                    ".control\npre_osdi ../build/model/ring.osdi\n.endc\n")
    text = loopmodel.prepare(deck, dict(kss=2.5e-7, band=5), tmp_path / "run")
    assert ".param kss=2.5e-07 tref=4n" in text
    assert ".param band=5" in text
    assert f".include {(tmp_path.parent / 'model' / 'x.sp').resolve()}" in text
    assert f"pre_osdi {(tmp_path.parent / 'build' / 'model' / 'ring.osdi').resolve()}" in text


def test_prepare_fails_on_an_unknown_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n.param kss=1u\n")
    with pytest.raises(spice.SimulationError, match="no .param"):
        loopmodel.prepare(deck, dict(ksss=1e-7), tmp_path / "run")


def test_decks_hold_every_fitted_parameter(tmp_path):
    names = set(loopmodel.parameters(constants()))
    for deck in ("model_step.sp", "model_lock.sp"):
        text = (loopmodel.BENCHES / deck).read_text()
        declared = {word.split("=")[0] for line in text.splitlines() if line.startswith(".param")
                    for word in line.split()[1:] if "=" in word}
        assert names <= declared, deck


def test_ring_phase_moves_against_the_start_error():
    c = constants()
    late = loopmodel.ring_phase(10e-12, c)
    early = loopmodel.ring_phase(-10e-12, c)
    step = 2 * math.pi * loopmodel.TARGET * 20e-12
    assert (early - late) % (2 * math.pi) == pytest.approx(step)


def lock_waves(locked_at, error_at_flag, lol_at=None, cycles=400, release=10e-9):
    """Reference and ph0 as sines, with the ring's offset settling exponentially."""
    t = np.arange(0, cycles * TREF, 1e-12)
    ref_phase = (t - TREF / 2) / TREF
    offset = 20e-12 + error_at_flag * np.exp(-np.maximum(t - locked_at, -20e-9) / 40e-9)
    ring_phase = (t - offset) / RING
    waves = {"time": t,
             "v(ref)": 0.35 * (1 + np.sin(2 * np.pi * ref_phase)),
             "v(ph0)": 0.35 * (1 + np.sin(2 * np.pi * ring_phase)),
             "v(locked)": 0.7 * (t > locked_at),
             "v(lol)": 0.7 * (t > lol_at) if lol_at else np.zeros_like(t),
             "v(cal_fail)": np.zeros_like(t)}
    return waves


def test_lock_figures_read_the_flag_and_the_error():
    lock, error, preset = loopmodel.lock_figures(lock_waves(600e-9, 3e-12, cycles=250), 0.7, 10e-9)
    assert lock == pytest.approx(590e-9, abs=2e-12)
    assert error == pytest.approx(3e-12, abs=0.1e-12)
    assert preset == pytest.approx(loopmodel.TARGET, rel=1e-3)


def test_lock_waits_for_the_phase_error():
    # 12 ps at the flag falls below 5 ps 40 ns ln(12/5) = 35 ns later, and the edges sit at
    # 2 ns + k 4 ns, so the last one outside is at 634 ns and the error stays inside from 638 ns
    lock, error, _ = loopmodel.lock_figures(lock_waves(600e-9, 12e-12, cycles=250), 0.7, 10e-9)
    assert error == pytest.approx(12e-12, abs=0.1e-12)
    assert lock == pytest.approx(638e-9 - 10e-9, abs=1e-12)


def test_no_lock_when_lol_follows():
    lock, error, _ = loopmodel.lock_figures(lock_waves(600e-9, 3e-12, lol_at=800e-9, cycles=250),
                                            0.7, 10e-9)
    assert lock is None and error is None


def test_no_lock_without_a_lock_flag():
    waves = lock_waves(600e-9, 3e-12, cycles=250)
    waves["v(locked)"] = np.zeros_like(waves["time"])
    assert loopmodel.lock_figures(waves, 0.7, 10e-9)[0] is None


def test_no_lock_without_a_tail():
    assert loopmodel.lock_figures(lock_waves(980e-9, 3e-12, cycles=250), 0.7, 10e-9)[0] is None


def test_no_lock_when_the_error_settles_too_late():
    # 40 ps at the flag needs 40 ns ln(8) = 83 ns, beyond the last 16 edges of the run
    lock, error, _ = loopmodel.lock_figures(lock_waves(900e-9, 40e-12, cycles=255), 0.7, 10e-9)
    assert lock is None
    assert 30e-12 < error <= 40e-12


def test_lock_figures_fail_without_a_preset_run():
    waves = lock_waves(600e-9, 3e-12, cycles=250)
    with pytest.raises(spice.SimulationError, match="before the sequencer"):
        loopmodel.lock_figures(waves, 0.7, 2e-9)


def test_constants_check_leaves_the_detector_summary_alone():
    detector = pump.Gain(kss=0.02e-6, lock=math.nan, span=120e-12, fitted_at=15e-12,
                         highest=-0.4e-9, lowest=-55e-9, mean=-27e-9)
    assert constants(detector=detector).check().detector is detector



def test_band_loops_every_band_that_reaches_the_target():
    # bands 0.885 apart with 5 GHz/V over the fine range reach a target in three neighbouring
    # bands; band 6 reaches 4.0 GHz only at 0.537 V, inside the model's span, and is left out
    loops = constants(filter_c1=14e-12, filter_c2=0.2e-12).band_loops(4.0e9, 250e6)
    assert [band for band, *_ in loops] == [3, 4, 5]
    for band, vctrl, kvco, loop in loops:
        assert 4.3e9 * 0.885 ** (band - 3) + 5e9 * (vctrl - 0.35) == pytest.approx(4.0e9)
        assert loopmodel.FINE_LOW <= vctrl <= loopmodel.FINE_HIGH
        assert kvco == pytest.approx(5e9)
        assert loop.kvco == pytest.approx(2 * math.pi * 5e9)
        assert loop.tref == pytest.approx(4e-9)
    fast = constants().band_loops(4.8e9, 300e6)
    assert [band for band, *_ in fast] == [1, 2, 3]
    assert fast[0][3].tref == pytest.approx(1 / 300e6)
    assert constants().band_loops(20e9, 250e6) == []


def test_the_model_span_holds_the_fine_range_of_the_ring_bench():
    assert (loopmodel.RING_VLOW, loopmodel.RING_VHIGH) == (0.15, 0.55)
    assert (loopmodel.FINE_LOW, loopmodel.FINE_HIGH) == (0.2, 0.5)
    assert loopmodel.RING_VLOW < loopmodel.FINE_LOW < loopmodel.RING_VMID < loopmodel.FINE_HIGH
    assert loopmodel.FINE_HIGH < loopmodel.RING_VHIGH


# runs at a 10% preset error

@pytest.mark.parametrize("error, expected", [(0.1, 4.4e9), (-0.1, 3.6e9)])
def test_preset_scale_puts_the_band_ten_percent_off(error, expected):
    c = constants()
    factor = loopmodel.preset_scale(c.tuning, 4, 0.7, error)
    assert factor == pytest.approx(expected / (4.3e9 * 0.885))
    ring = loopmodel.scaled(c, factor)
    assert loopmodel.preset_frequency(ring.tuning, 4, 0.7) == pytest.approx(expected)
    assert ring.tuning[4][1] == pytest.approx(5e9 * factor)
    assert ring.tuning[0][0] == pytest.approx(4.3e9 * 0.885 ** -3 * factor)


def test_preset_scale_takes_the_preset_at_half_the_supply():
    # at 0.665 V the preset holds vctrl 17.5 mV under the fit's centre, 87.5 MHz lower at 5 GHz/V
    c = constants()
    factor = loopmodel.preset_scale(c.tuning, 3, 0.665, 0.1)
    assert factor == pytest.approx(4.4e9 / (4.3e9 - 87.5e6))


def test_scaled_leaves_the_fitted_constants_alone():
    c = constants()
    ring = loopmodel.scaled(c, 1.1)
    assert c.tuning[2] == (4.3e9 / 0.885, 5e9, 0.0, 0.0)
    assert ring.kss == c.kss and ring.filter_c1 == c.filter_c1 and ring.vdd == c.vdd
    ring.check()


@pytest.mark.parametrize("change", [dict(band=8), dict(band=-1), dict(error=-1.0), dict(error=math.nan)])
def test_preset_scale_fails_without_a_band_to_scale(change):
    settings = dict(band=4, error=0.1)
    settings.update(change)
    with pytest.raises(fit.FitError):
        loopmodel.preset_scale(constants().tuning, settings["band"], 0.7, settings["error"])


def run(name, lock, preset=4.4e9):
    return loopmodel.LockRun(name, preset, lock, 1e-12, 2e-12, 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_takes_the_longest_in_either_order(order):
    runs = [run("search", 2.1e-6), run("above", 2.6e-6, 4.4e9), run("below", 1.4e-6, 3.6e9)]
    assert loopmodel.worst_lock(runs[::order]).name == "above"


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_without_lock_is_the_worst(order):
    runs = [run("search", 2.1e-6), run("below", None, 3.6e9)]
    assert loopmodel.worst_lock(runs[::order]).name == "below"


@pytest.mark.parametrize("runs", [[], [run("above", math.nan)], [run("above", -1e-6)],
                                  [run("search", 2e-6), run("above", 2e-6, math.nan)],
                                  [run("search", 2e-6), (2e-6, 1e-12, 4.4e9)]])
def test_worst_lock_fails_on_a_missing_or_garbled_run(runs):
    with pytest.raises(fit.FitError):
        loopmodel.worst_lock(runs)


def override_waves(band, early=0):
    t = np.arange(0, 200e-9, 10e-12)
    release = 84e-9
    code = np.where(t > release, band, early * ((t > 40e-9) & (t < 50e-9)))
    waves = {"time": t, "v(preset)": 0.7 * (t < release)}
    for bit in range(3):
        waves[f"v(band{bit})"] = 0.7 * ((code >> bit) & 1)
    return waves


def test_override_check_passes_the_written_band():
    loopmodel._check_override(override_waves(5), 0.7, 5)


@pytest.mark.parametrize("waves", [override_waves(4), override_waves(5, early=4)])
def test_override_check_fails_on_a_wrong_band(waves):
    with pytest.raises(spice.SimulationError):
        loopmodel._check_override(waves, 0.7, 5)


def test_override_check_fails_without_a_preset_release():
    waves = override_waves(5)
    waves["v(preset)"] = np.full_like(waves["time"], 0.7)
    with pytest.raises(spice.SimulationError, match="never released"):
        loopmodel._check_override(waves, 0.7, 5)


def test_trap_frequency_of_the_ring_model():
    # band 0 at ff, 10% fast: measured 9.6163 GHz at a 5 ps step against 9.6309 GHz fitted
    assert loopmodel.trap_frequency(9.6309e9, 5e-12) == pytest.approx(9.6163e9, rel=2e-5)
    assert loopmodel.trap_frequency(loopmodel.TARGET, 5e-12) == loopmodel.TARGET
    assert loopmodel.trap_frequency(6.6e9, 1e-15) == pytest.approx(6.6e9, rel=1e-9)
    # slower by (w h)^2 / 12 of the offset, above and below the grid alike
    for frequency in (6.0e9, 2.0e9):
        offset = frequency - loopmodel.TARGET
        slowed = (2 * math.pi * offset * 2e-12) ** 2 / 12
        shift = loopmodel.trap_frequency(frequency, 2e-12) - frequency
        assert shift == pytest.approx(-offset * slowed, rel=0.01)
    with pytest.raises(fit.FitError):
        loopmodel.trap_frequency(math.nan, 5e-12)
    with pytest.raises(fit.FitError):
        loopmodel.trap_frequency(6e9, 0.0)


# vctrl against the fitted span

def test_span_margin_is_the_least_distance_from_either_end():
    # 60 mV above the low end and 80 mV under the high end, then the other way round
    trace = np.concatenate([np.linspace(0.35, 0.16, 50), np.linspace(0.16, 0.52, 80)])
    assert loopmodel.span_margin(trace, 0.1, 0.6) == pytest.approx(0.06)
    trace = np.concatenate([np.linspace(0.35, 0.19, 50), np.linspace(0.19, 0.55, 80)])
    assert loopmodel.span_margin(trace, 0.1, 0.6) == pytest.approx(0.05)
    assert loopmodel.span_margin(trace, 0.15, 0.6) == pytest.approx(0.04)


def test_span_margin_takes_the_model_span_by_default():
    trace = [loopmodel.RING_VMID, loopmodel.RING_VLOW + 0.03, loopmodel.RING_VMID]
    assert loopmodel.span_margin(trace) == pytest.approx(0.03)


@pytest.mark.parametrize("trace, margin", [([0.35, 0.2, 0.08, 0.3], -0.02),
                                           ([0.35, 0.5, 0.63, 0.45], -0.03)])
def test_span_margin_is_negative_once_vctrl_leaves(trace, margin):
    assert loopmodel.span_margin(trace, 0.1, 0.6) == pytest.approx(margin)


@pytest.mark.parametrize("trace", [[], np.empty(0), [0.3, math.nan, 0.4], [0.3, math.inf],
                                   "garbled", [[0.3, 0.4]]])
def test_span_margin_fails_without_a_usable_trace(trace):
    with pytest.raises(fit.FitError):
        loopmodel.span_margin(trace, 0.1, 0.6)


def preset_waves(release, codes=((0, 4),)):
    # vctrl sits at 0.05 V before the release, where the preset would hold it in a real run,
    # so that a window that starts too early shows; codes are (from time in ns, band)
    t = np.arange(0, 400e-9, 0.1e-9)
    preset = 0.7 * (t < release) if release else np.full_like(t, 0.7)
    vctrl = np.where(t < (release or 1), 0.05, 0.35 - 0.2 * np.sin(np.pi * (t - (release or 0)) / 300e-9))
    code = np.zeros(t.size, int)
    for start, band in codes:
        code[t >= start * 1e-9] = band
    waves = {"time": t, "v(preset)": preset, "v(vctrl)": vctrl}
    waves.update({f"v(band{bit})": 0.7 * ((code >> bit) & 1) for bit in range(3)})
    return waves


def test_released_starts_at_the_preset_release():
    after = loopmodel.released(preset_waves(84e-9, ((0, 0), (50, 2), (82, 4))), 0.7)
    assert after.vctrl.size == 4000 - 840
    assert loopmodel.span_margin(after.vctrl, 0.1, 0.6) == pytest.approx(0.05, abs=1e-4)
    assert after.bands == (4,)


@pytest.mark.parametrize("codes, bands", [(((0, 3), (200, 5)), (3, 5)),
                                          (((0, 5), (200, 3)), (3, 5)),
                                          (((0, 6),), (6,)),
                                          (((0, 3), (200, 1), (200.5, 5)), (3, 5))])
def test_released_reads_every_band_after_the_release(codes, bands):
    assert loopmodel.released(preset_waves(84e-9, codes), 0.7).bands == bands


def test_released_is_empty_without_a_release():
    after = loopmodel.released(preset_waves(None), 0.7)
    assert after.vctrl.size == 0 and after.bands == ()
    with pytest.raises(fit.FitError):
        loopmodel.span_margin(after.vctrl, 0.1, 0.6)


def test_released_fails_without_band_lines():
    waves = preset_waves(84e-9)
    del waves["v(band2)"]
    with pytest.raises(KeyError):
        loopmodel.released(waves, 0.7)
