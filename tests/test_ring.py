import importlib.util
from pathlib import Path

import numpy as np
import pytest

from major import measure, ring, spice
from major.measure import MeasureError
from major.ring import (Point, analysis_temperatures, at_own_temperature, common_frequency,
                        header_at, line_figures, lock_point, neighbour_guess, read_noise,
                        search_lock_point)

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"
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


# deck settings

@pytest.mark.parametrize("defines, level", [(None, 0.25), ({"level": 0.6}, 0.6)])
def test_run_with_defines(tmp_path, defines, level):
    log = spice.run((CASES / "defines.sp").read_text(), tmp_path, "defines", defines=defines)
    printed = [line for line in log.splitlines() if line.startswith("v(a)")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(level)


# tune

def test_tune_passes_guesses(tmp_path, monkeypatch):
    guesses = []

    def run_point(band, vctrl, folder, start="running", ghz_guess=None, first_guess=None):
        guesses.append(ghz_guess)
        return Point(vctrl, 4.0, 1.0, 100.0, 95.0, 0.2)

    monkeypatch.setattr(ring, "run_point", run_point)
    assert ring.tune(3, [0.2, 0.35], tmp_path, [3.1, 3.4]) == [4.0, 4.0]
    assert ring.tune(3, [0.2], tmp_path) == [4.0]
    assert guesses == [3.1, 3.4, pytest.approx(ring.BAND0_GHZ / ring.BAND_STEP ** 3)]


# at_own_temperature

@pytest.mark.parametrize("name, temp, own", [
    ("tt", 25, True), ("ss", 125, True), ("ff", -40, True),
    ("tt", 125, False), ("ss", -40, False), ("ff", 125, False)])
def test_at_own_temperature(name, temp, own):
    assert at_own_temperature({"name": name, "temp": temp}) is own


@pytest.mark.parametrize("settings", [
    {"name": "sf", "temp": 25}, {"temp": 25}, {"name": "ss"}, {"name": "ss", "temp": "hot"},
    {"name": "ss", "temp": float("nan")}])
def test_at_own_temperature_unreadable(settings):
    with pytest.raises(spice.SimulationError):
        at_own_temperature(settings)


# runs at another temperature

def test_header_at():
    text = (CASES / "ring_header.spice").read_text()
    changed = header_at(text, -40.0)
    assert ".temp -40\n" in changed and ".temp 25" not in changed
    assert changed.replace(".temp -40", ".temp 25") == text


@pytest.mark.parametrize("name", ["ring_header_no_temp.spice", "ring_header_two_temps.spice"])
def test_header_at_without_one_temperature_line(name):
    with pytest.raises(spice.SimulationError):
        header_at((CASES / name).read_text(), 125.0)


def test_analysis_temperatures():
    assert analysis_temperatures((CASES / "ring_temperature_log.txt").read_text()) == [125.0]
    assert analysis_temperatures((CASES / "log_clean.txt").read_text()) == [25.0]
    assert analysis_temperatures((CASES / "defines.sp").read_text()) == []


def test_analysis_temperatures_garbled():
    with pytest.raises(spice.SimulationError):
        analysis_temperatures((CASES / "ring_temperature_log_garbled.txt").read_text())


@pytest.mark.parametrize("temp, volts", [(-40.0, 0.732), (25.0, 0.992), (125.0, 1.392)])
def test_header_at_in_ngspice(tmp_path, temp, volts):
    # 1 mA through 1 kOhm with tc1 = 0.004 from the 27 C nominal
    text = header_at((CASES / "ring_header.spice").read_text(), temp)
    (tmp_path / "header.spice").write_text(text)
    log = spice.run((CASES / "ring_temperature.sp").read_text(), tmp_path, "temperature")
    printed = [line for line in log.splitlines() if line.startswith("v(a)")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(volts, rel=1e-6)
    assert analysis_temperatures(log) == [temp]


@pytest.mark.parametrize("reported, good", [
    ([125.0], True), ([125.0, 125.0], True), ([25.0], False), ([], False), ([125.0, 25.0], False)])
def test_run_at_temperature_checks_its_log(tmp_path, monkeypatch, reported, good):
    runs = []

    def run(deck, folder, name, timeout=3600, defines=None):
        runs.append(defines)
        return "".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000\n"
                       for t in reported) + "MAJOR END\n"

    monkeypatch.setattr(spice, "header", lambda folder: CASES / "ring_header.spice")
    monkeypatch.setattr(spice, "cells", lambda folder, blocks: CASES / "cells_swap.sp")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(ring, "measure_point",
                        lambda path, vctrl, settle=ring.SETTLE: Point(vctrl, 4.1, 1.0, 100.0,
                                                                      95.0, 0.2))
    if good:
        point = ring.run_at_temperature(4, 0.3508, 125.0, tmp_path, 3.2)
        assert point.ghz == 4.1
    else:
        with pytest.raises(spice.SimulationError):
            ring.run_at_temperature(4, 0.3508, 125.0, tmp_path, 3.2)
    assert ".temp 125\n" in (tmp_path / "header.spice").read_text()
    assert runs[0]["vc"] == "0.3508" and (runs[0]["b0"], runs[0]["b1"], runs[0]["b2"]) == (0, 0, 1)
    assert float(runs[0]["tstep"]) == ring.TIME_STEP
    assert float(runs[0]["tstop"]) == pytest.approx(ring.run_length(3.2), rel=1e-3)


# search_lock_point

def band_table(curve=0.6, step=1.12):
    """Frequency in GHz of each band at each vctrl point, rising and bowed in vctrl."""
    v = np.array(VCTRL) - 0.35
    return [list(6.6 / step ** band * (1 + 0.55 * v - curve * v ** 2)) for band in range(8)]


def counted(table):
    calls = []

    def frequency(band, vctrl):
        calls.append((band, vctrl))
        return table[band][VCTRL.index(vctrl)]

    return frequency, calls


@pytest.mark.parametrize("target", np.linspace(3.0, 6.9, 40))
def test_search_lock_point_agrees_with_the_whole_table(target):
    table = band_table()
    frequency, calls = counted(table)
    band, vctrl = search_lock_point(target, frequency, VCTRL)
    whole_band, whole_vctrl, _ = lock_point(target, VCTRL, table)
    assert band == whole_band
    assert vctrl == pytest.approx(whole_vctrl, abs=1e-12)
    assert len(calls) == len(set(calls)) <= 8


@pytest.mark.parametrize("target, band, runs", [
    # band 4 lies 0.025 V under the centre and band 5 does not reach it
    (4.1352, 4, 5),
    # band 5 lies 0.025 V over the centre and band 4 near 0.2 V
    (3.7951, 5, 5)])
def test_search_lock_point_nearer_band_either_side(target, band, runs):
    table = band_table()
    frequency, calls = counted(table)
    found, vctrl = search_lock_point(target, frequency, VCTRL)
    assert found == band
    assert abs(vctrl - 0.35) == pytest.approx(0.025, abs=0.002)
    assert len(calls) == runs


def test_search_lock_point_both_bands_far_from_the_centre():
    # with a band step of 1.1, bands 3 and 4 reach 4.7269 GHz at 0.265 and 0.438 V
    table = band_table(curve=0.0, step=1.1)
    frequency, calls = counted(table)
    band, vctrl = search_lock_point(4.7269, frequency, VCTRL)
    assert (band, vctrl) == (3, pytest.approx(0.265, abs=1e-4))
    assert (band, vctrl) == lock_point(4.7269, VCTRL, table)[:2]
    assert len(calls) == 7


def test_search_lock_point_skips_a_band_that_does_not_run():
    table = band_table()
    table[5][3] = np.nan
    frequency, _ = counted(table)
    band, vctrl = search_lock_point(3.7951, frequency, VCTRL)
    assert (band, vctrl) == (4, pytest.approx(0.2012, abs=1e-4))


def test_search_lock_point_skips_a_falling_band():
    table = band_table()
    table[5][3] = table[5][2] - 0.05
    frequency, _ = counted(table)
    band, vctrl = search_lock_point(3.7951, frequency, VCTRL)
    assert (band, vctrl) == (4, pytest.approx(0.2012, abs=1e-4))


@pytest.mark.parametrize("target", [8.0, 1.0])
def test_search_lock_point_out_of_reach(target):
    frequency, _ = counted(band_table())
    with pytest.raises(MeasureError):
        search_lock_point(target, frequency, VCTRL)


@pytest.mark.parametrize("points", [[0.35], [0.5, 0.35, 0.2], [0.2, np.nan, 0.5]])
def test_search_lock_point_bad_vctrl_points(points):
    frequency, _ = counted(band_table())
    with pytest.raises(MeasureError):
        search_lock_point(4.0, frequency, points)


def test_find_lock_point_without_a_band_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "tune", lambda band, points, folder, guesses=None: [9.0])
    with pytest.raises(spice.SimulationError):
        ring.find_lock_point(4.0, tmp_path)


# neighbour_guess

def test_neighbour_guess():
    measured = {(4, 0.35): 4.0, (4, 0.2): 3.6, (3, 0.275): 4.4, (6, 0.35): np.nan}
    assert neighbour_guess(4, 0.25, measured) == pytest.approx(3.6 / 1.25)
    assert neighbour_guess(4, 0.5, measured) == pytest.approx(4.0 / 1.25)
    assert neighbour_guess(5, 0.35, measured) == pytest.approx(4.0 / ring.BAND_STEP / 1.25)
    assert neighbour_guess(2, 0.35, measured) == pytest.approx(4.4 / 1.25)
    assert neighbour_guess(6, 0.35, {(6, 0.35): np.nan}) == pytest.approx(
        ring.BAND0_GHZ / ring.BAND_STEP ** 6)


# ring bench

def load_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def drift_at(table, cold=3.9, hot=4.1, repeat=1.0):
    """Frequency of a run at another temperature: the sweep's own point, times repeat, for the
    check run, and cold or hot at the ends."""
    def ghz(band, vctrl, temp, folder):
        if Path(folder).name == "drift_own":
            return table[band][VCTRL.index(vctrl)] * repeat
        return {-40.0: cold, 125.0: hot}[temp]
    return ghz


# every vctrl point of the band sweep in the last run_bench
swept = set()


def run_bench(tmp_path, monkeypatch, capsys, table, name, temp, drift=None, header=None):
    starts, noises, drifts = [], [], []
    swept.clear()
    if header is None:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    else:
        path = tmp_path / "header.spice"
        path.write_text(header)
        monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    drift = drift or drift_at(table)

    def sweep(band, points, folder, start="running", guesses=None):
        if start != "running":
            starts.append((band, start))
        else:
            swept.update(points)
        return [Point(v, table[band][VCTRL.index(v)], 1.0, 100.0, 95.0, 0.2) for v in points]

    def control_noise(band, vctrl, vbot, folder):
        noises.append(band)
        return [9e-9, 7e-9]

    def point_at_temperature(band, vctrl, temp, folder, ghz_guess):
        drifts.append((band, vctrl, temp, Path(folder).name))
        return Point(vctrl, drift(band, vctrl, temp, folder), 1.0, 100.0, 95.0, 0.2)

    monkeypatch.setattr(ring, "sweep", sweep)
    monkeypatch.setattr(ring, "control_noise", control_noise)
    monkeypatch.setattr(ring, "point_at_temperature", point_at_temperature)
    monkeypatch.setattr(spice, "corner", lambda: dict(spice.CORNERS[name], name=name, temp=temp,
                                                      wire=1.0))
    monkeypatch.setattr(spice, "workdir", lambda default: tmp_path)
    status = load_bench().main()
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line
                   and not line.startswith("#"))
    return status, figures, lines, starts, noises, drifts


def narrow_table(band=6, share=0.5):
    """band_table with one band's span about its centre point cut to share."""
    table = band_table()
    centre = table[band][2]
    table[band] = [centre + share * (f - centre) for f in table[band]]
    return table


def test_bench_at_own_temperature(tmp_path, monkeypatch, capsys):
    table = narrow_table()
    status, figures, lines, starts, noises, drifts = run_bench(tmp_path, monkeypatch, capsys,
                                                               table, "tt", 25)
    assert status == 0
    assert figures["lock_band"] == "4"
    assert float(figures["control_noise_1mhz_nv"]) == pytest.approx(9.0)
    assert figures["stuck_starts"] == "0"
    assert len(starts) == 2 and noises == [4]

    # 3.9 GHz at -40 C and 4.1 GHz at 125 C are 5% of 4 GHz apart
    vctrl = float(figures["lock_vctrl_v"])
    assert [(band, temp) for band, _, temp, _ in drifts] == [(4, 25), (4, -40.0), (4, 125.0)]
    assert drifts[0][1] == min(VCTRL, key=lambda v: abs(v - vctrl)) == 0.275
    assert [v for _, v, _, _ in drifts[1:]] == [pytest.approx(vctrl, abs=1e-4)] * 2
    assert float(figures["drift_pct"]) == pytest.approx(5.0)
    assert any("3.9000 GHz at -40 C, 4.1000 GHz at 125 C" in line and "+0.2000 GHz" in line
               for line in lines)

    fine = (table[6][-1] - table[6][0]) / table[6][2] * 100
    assert float(figures["fine_range_min_pct"]) == pytest.approx(fine, abs=1e-3)
    assert float(figures["fine_range_b5_pct"]) == pytest.approx(2 * fine, abs=2e-3)
    assert "# least fine range in band 6" in lines


def test_bench_drift_falling_with_temperature(tmp_path, monkeypatch, capsys):
    drift = drift_at(band_table(), cold=4.12, hot=3.92)
    status, figures, lines, *_ = run_bench(tmp_path, monkeypatch, capsys, band_table(), "tt", 25,
                                           drift)
    assert status == 0
    assert float(figures["drift_pct"]) == pytest.approx(5.0)
    assert any("-0.2000 GHz" in line for line in lines if line.startswith("# drift"))


def test_bench_drift_runs_both_ends_at_the_own_temperature(tmp_path, monkeypatch, capsys):
    # ss runs at 125 C, which is still run again as one end of the drift
    status, figures, _, _, _, drifts = run_bench(tmp_path, monkeypatch, capsys, band_table(),
                                                 "ss", 125)
    assert status == 0
    assert [(temp, folder) for _, _, temp, folder in drifts] == [
        (125, "drift_own"), (-40.0, "drift_-40"), (125.0, "drift_125")]
    assert float(figures["drift_pct"]) == pytest.approx(5.0)


@pytest.mark.parametrize("drift, reason", [
    (dict(hot=float("nan")), "125 C does not run in step"),
    (dict(cold=float("nan")), "-40 C does not run in step"),
    (dict(cold=4.0, hot=4.0), "temperature did not take"),
    (dict(repeat=1.002), "through the rewritten header"),
    (dict(repeat=float("nan")), "through the rewritten header"),
])
def test_bench_drift_failures(tmp_path, monkeypatch, capsys, drift, reason):
    status, figures, lines, *_ = run_bench(tmp_path, monkeypatch, capsys, band_table(), "tt", 25,
                                           drift_at(band_table(), **drift))
    assert status == 1
    assert "drift_pct" not in figures
    assert {"lock_band", "ring_power_lock_mw", "control_noise_1mhz_nv",
            "fine_range_min_pct"} <= set(figures)
    assert any(line.startswith("drift measurement failed") and reason in line for line in lines)


def test_bench_drift_run_that_fails(tmp_path, monkeypatch, capsys):
    def broken(band, vctrl, temp, folder):
        if temp == -40.0:
            raise spice.SimulationError("ring: timestep too small")
        return band_table()[band][VCTRL.index(vctrl)]

    status, figures, lines, *_ = run_bench(tmp_path, monkeypatch, capsys, band_table(), "tt", 25,
                                           broken)
    assert status == 1
    assert "drift_pct" not in figures
    assert "drift measurement failed: ring: timestep too small" in lines


def test_bench_without_a_band_at_the_target(tmp_path, monkeypatch, capsys):
    # every band runs above 4.09 GHz, as at ff and 125 C
    table = [[f + 4.09 for f in np.linspace(0, 0.3, 5) + 0.45 * (7 - band)] for band in range(8)]
    status, figures, lines, _, noises, drifts = run_bench(tmp_path, monkeypatch, capsys, table,
                                                          "ff", -40)
    assert status == 1
    assert float(figures["fmin_ghz"]) == pytest.approx(4.09)
    assert float(figures["fmax_ghz"]) == pytest.approx(7.54)
    assert "overlap_pct" in figures and "kvco_b7_ghz_per_v" in figures
    assert not {"lock_band", "lock_vctrl_v", "control_noise_1mhz_nv"} & set(figures)
    assert any(line.startswith("# no band reaches 4 GHz") for line in lines)
    assert noises == [] and drifts == []
    assert "drift_pct" not in figures


def test_bench_at_own_temperature_for_the_rows_over_temperature(tmp_path, monkeypatch, capsys):
    table = narrow_table(band=2)
    status, figures, lines, starts, noises, drifts = run_bench(
        tmp_path, monkeypatch, capsys, table, "ss", 125, header="* ss temp=125 wire=1\n.temp 125\n")
    assert status == 0
    assert starts == [] and noises == [] and drifts == []
    assert {"fmin_ghz", "fmax_ghz", "overlap_pct"} <= set(figures)
    assert not {"stuck_starts", "lock_band", "drift_pct"} & set(figures)
    assert any("taken again for the rows over temperature" in line for line in lines)
    assert swept == {0.2, 0.5}

    # the corner's own point runs whole
    status, figures, *_ = run_bench(tmp_path, monkeypatch, capsys, table, "ss", 125,
                                    header="* ss wire=1\n.temp 125\n")
    assert status == 0 and "stuck_starts" in figures
    assert swept == set(VCTRL) and "fine_range_min_pct" in figures


@pytest.mark.parametrize("first, expected", [("* ss temp=125 wire=1", True), ("* ss wire=2", False),
                                             ("* ff temp=-40 wire=1", True),
                                             ("* tt wire=1 vdd=0.7", False)])
def test_temperature_point(tmp_path, first, expected):
    path = tmp_path / "header.spice"
    path.write_text(first + "\n.temp 25\n")
    assert ring.temperature_point(path) is expected
    assert ring.temperature_point(None) is False


@pytest.mark.parametrize("text", ["", ".temp 125\n* ss temp=125\n"])
def test_temperature_point_garbled(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        ring.temperature_point(path)
    with pytest.raises(spice.SimulationError):
        ring.temperature_point(tmp_path / "missing.spice")


@pytest.mark.parametrize("name, temp", [("ss", -40), ("ff", 125)])
def test_bench_away_from_own_temperature(tmp_path, monkeypatch, capsys, name, temp):
    table = narrow_table(band=2)
    status, figures, lines, starts, noises, drifts = run_bench(tmp_path, monkeypatch, capsys,
                                                               table, name, temp)
    assert status == 0
    assert starts == [] and noises == [] and drifts == []
    assert "drift_pct" not in figures
    assert swept == {0.2, 0.5}
    assert {"fmin_ghz", "fmax_ghz", "overlap_pct", "swing_pct"} <= set(figures)
    assert not {"stuck_starts", "lock_band", "control_noise_1mhz_nv", "kvco_b0_ghz_per_v",
                "fine_range_min_pct", "fine_range_b0_pct"} & set(figures)
    assert any("band ends at 0.2, 0.5 V only" in line for line in lines)
    assert float(figures["fmin_ghz"]) == pytest.approx(min(row[0] for row in table), abs=1e-4)
    assert float(figures["fmax_ghz"]) == pytest.approx(max(row[-1] for row in table), abs=1e-4)
    whole = measure.band_summary(table)
    assert float(figures["overlap_pct"]) == pytest.approx(whole["overlap_pct"], abs=1e-3)


def test_bench_with_an_unknown_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "corner", lambda: dict(name="sf", temp=25.0, vdd=0.7, wire=1.0))
    monkeypatch.setattr(spice, "workdir", lambda default: tmp_path)
    assert load_bench().main() == 1


def test_whole_set_reads_one_and_zero_only():
    assert ring.whole_set("1") is True
    assert ring.whole_set("0") is False
    assert ring.whole_set(None) is False
    for value in ("yes", "", "2"):
        with pytest.raises(spice.SimulationError):
            ring.whole_set(value)
