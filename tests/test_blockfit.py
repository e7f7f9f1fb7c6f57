import importlib.util
import math
import sys
from pathlib import Path

from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockfit  # noqa: E402
from major import fit, loopmodel, ring  # noqa: E402


class FakeRuns:
    """Ring points of a linear tuning, counted as they are asked for."""

    def __init__(self, top=6.5, step=0.885, kvco=5.0):
        self.top, self.step, self.kvco = top, step, kvco
        self.asked = set()

    def ghz(self, band, vctrl):
        return self.top * self.step ** band + self.kvco * (vctrl - 0.35)

    def __call__(self, band, vctrls):
        self.asked.update((band, v) for v in vctrls)
        return [self.ghz(band, v) for v in vctrls]


def every_reaching(runs, target):
    low, high = loopmodel.FINE_LOW, loopmodel.FINE_HIGH
    return [b for b in range(8) if runs.ghz(b, low) <= target <= runs.ghz(b, high)]


@pytest.mark.parametrize("target", [4.0, 4.8, 2.0, 3.3, 6.0, 6.9])
def test_reaching_bands_finds_every_band_that_reaches(target):
    runs = FakeRuns()
    assert blockfit.reaching_bands(runs, target) == every_reaching(runs, target)


def test_reaching_bands_runs_fewer_points_than_a_whole_sweep():
    runs = FakeRuns()
    assert blockfit.reaching_bands(runs, 4.0) == every_reaching(runs, 4.0) == [3, 4, 5]
    assert len(runs.asked) <= 10 < 8 * len(blockfit.COARSE_POINTS)
    assert {v for _, v in runs.asked} <= set(blockfit.COARSE_POINTS)


@pytest.mark.parametrize("target", [1.0, 9.0])
def test_reaching_bands_beyond_every_band(target):
    assert blockfit.reaching_bands(FakeRuns(), target) == []


def test_ring_runs_size_each_run_from_a_measured_neighbour(tmp_path):
    runs = blockfit.RingRuns(tmp_path)
    runs.ghz.update({(2, 0.35): 5.0, (5, 0.35): 3.5})
    assert runs.guess(3, 0.35) == pytest.approx(5.0 / blockfit.GUESS_MARGIN)
    assert runs.guess(4, 0.35) == pytest.approx(5.0 / blockfit.GUESS_MARGIN ** 2)
    assert runs.guess(1, 0.35) == 5.0
    assert runs.guess(1, 0.2) is None


def test_ring_runs_size_a_new_point_from_the_band_itself(tmp_path):
    runs = blockfit.RingRuns(tmp_path)
    runs.ghz.update({(1, 0.2): 3.4, (1, 0.5): 4.6})
    assert runs.guess(1, 0.55) == 4.6
    assert runs.guess(1, 0.275) == 3.4
    assert runs.guess(1, 0.15) == pytest.approx(3.4 / blockfit.GUESS_MARGIN)
    assert runs.guess(2, 0.15) is None


class FakeSweep:
    """ring.sweep on an S-shaped tuning like the ring's at tt, with the points it was asked
    for."""

    def __init__(self):
        self.asked = []

    @staticmethod
    def ghz(band, vctrl):
        return (4.11 + 1.03 * math.tanh((vctrl - 0.40) / 0.187)) * 0.885 ** (band - 4)

    def __call__(self, band, vctrls, folder, guesses=None, first_guess=None):
        self.asked += [(band, v) for v in vctrls]
        return [SimpleNamespace(ghz=self.ghz(band, v)) for v in vctrls]


def measured_ring(tmp_path, monkeypatch, sweep, every_band):
    """Constants at tt after measure_ring on a fake sweep."""
    monkeypatch.setattr(blockfit.ring, "sweep", sweep)
    c = loopmodel.Constants(corner="tt", vdd=0.7, wire=1.0)
    blockfit.measure_ring(tmp_path, c, every_band=every_band)
    return c


def test_measure_ring_runs_only_the_lock_band_over_the_span(tmp_path, monkeypatch):
    sweep = FakeSweep()
    c = measured_ring(tmp_path, monkeypatch, sweep, every_band=True)
    band, vctrl, _ = c.lock()
    assert c.spanned == {band}
    assert blockfit.SPAN_POINTS == (0.15, 0.2, 0.275, 0.35, 0.425, 0.5, 0.55)
    assert blockfit.COARSE_POINTS == (0.2, 0.35, 0.5)
    for b in range(8):
        wanted = blockfit.SPAN_POINTS if b == band else blockfit.COARSE_POINTS
        assert sorted(v for a, v in sweep.asked if a == b) == sorted(wanted)
    assert len(sweep.asked) == len(set(sweep.asked)) == c.ring_runs == 8 * 3 + 4

    # the lock band follows its points within 1%, the others theirs exactly
    for b, coefficients in enumerate(c.tuning):
        points = np.array(blockfit.SPAN_POINTS if b == band else blockfit.COARSE_POINTS)
        fitted = fit.band_frequency(coefficients, points, loopmodel.RING_VMID, 0.15, 0.55)
        measured = np.array([sweep.ghz(b, v) for v in points]) * 1e9
        assert np.max(np.abs(fitted / measured - 1)) < (0.01 if b == band else 1e-9)
    assert fit.band_frequency(c.tuning[band], vctrl, 0.35, 0.15, 0.55) == pytest.approx(4e9)


def test_measure_ring_follows_the_lock_point_into_the_next_band(tmp_path, monkeypatch):
    # the coarse fits put the lock point in band 3 at 0.34 V, and its span fit moves it to
    # about 0.32 V, further from vmid than band 4 at 0.37 V
    class Moving(FakeSweep):
        @staticmethod
        def ghz(band, vctrl):
            extra = {0.15: 3.40, 0.275: 3.95, 0.425: 4.30, 0.55: 4.70}
            if band == 3 and vctrl in extra:
                return extra[vctrl]
            centre = {3: 4.03, 4: 3.94}.get(band, 4.0 * 0.885 ** (band - 3.5))
            return centre + 3.0 * (vctrl - 0.35)

    sweep = Moving()
    c = measured_ring(tmp_path, monkeypatch, sweep, every_band=True)
    band, _, _ = c.lock()
    assert band == 4 and c.spanned == {3, 4}
    assert sorted(v for a, v in sweep.asked if a == band) == sorted(blockfit.SPAN_POINTS)


def test_measure_ring_for_the_model_bench_runs_few_points(tmp_path, monkeypatch):
    sweep = FakeSweep()
    c = measured_ring(tmp_path, monkeypatch, sweep, every_band=False)
    band, vctrl, _ = c.lock()
    measured = [b for b, tuning in enumerate(c.tuning) if tuning is not None]
    assert band in measured and c.spanned == {band}
    assert blockfit.LOCK_POINTS == (0.2, 0.275, 0.35, 0.425, 0.5)
    assert c.span == (0.2, 0.5) and c.lock_points == blockfit.LOCK_POINTS
    for b in range(8):
        points = sorted(v for a, v in sweep.asked if a == b)
        if b == band:
            assert points == sorted(blockfit.LOCK_POINTS)
        elif b in measured:
            assert points == sorted(blockfit.COARSE_POINTS)
        else:
            assert set(points) < set(blockfit.COARSE_POINTS)
    assert len(sweep.asked) == c.ring_runs < 8 * 3

    # the cubic through the fine range holds the lock point at 4 GHz within 0.1%
    assert fit.band_frequency(c.tuning[band], vctrl, 0.35, 0.2, 0.5) == pytest.approx(4e9)
    assert sweep.ghz(band, vctrl) == pytest.approx(4.0, rel=1e-3)


def test_measure_ring_for_the_model_bench_finds_every_band_of_the_range(tmp_path, monkeypatch):
    sweep = FakeSweep()
    c = measured_ring(tmp_path, monkeypatch, sweep, every_band=False)
    for target, fref in loopmodel.RANGE_ENDS:
        wanted = [b for b in range(8)
                  if sweep.ghz(b, 0.2) <= target / 1e9 <= sweep.ghz(b, 0.5)]
        found = [b for b, tuning in enumerate(c.tuning)
                 if tuning is not None and fit.band_lock(tuning, target, 0.35, 0.2, 0.5)]
        assert wanted and found == wanted


def test_reaching_bands_leaves_the_end_bands_where_the_bisection_stays_inside():
    runs = FakeRuns()
    assert blockfit.reaching_bands(runs, 4.0) == [3, 4, 5]
    assert (0, 0.35) not in runs.asked and (7, 0.35) not in runs.asked
    assert len([v for _, v in runs.asked if v == 0.35]) <= 4


def constants(tuning):
    return loopmodel.Constants(corner="tt", vdd=0.7, wire=1.0, tuning=tuning, kss=0.1e-6,
                               pulse_width=400e-12, sample_delay=26e-12, pulse_delay=19e-12,
                               filter_r=12e3, filter_c1=14e-12, filter_c2=0.2e-12)


def test_a_partial_tuning_serves_the_step_but_not_the_lock_runs():
    tuning = [None] * 8
    tuning[4] = (4.0e9, 3.6e9, 0.0, 0.0)
    c = constants(tuning)
    assert c.check(acquisition=False) is c
    band, vctrl, kvco = c.lock()
    assert (band, kvco) == (4, pytest.approx(3.6e9))
    values = loopmodel.parameters(c, acquisition=False)
    assert values["c0_4"] == 4.0e9 and "c0_3" not in values
    assert [row[0] for row in c.table() if row[0].startswith("ring_f0")] == ["ring_f0_band4_ghz"]
    with pytest.raises(fit.FitError, match="band 0 was not measured"):
        c.check(acquisition=True)


@pytest.mark.parametrize("tuning", [[None] * 8, [(4e9, 3.6e9, 0.0)] + [None] * 7,
                                    [(4e9, float("nan"), 0.0, 0.0)] + [None] * 7])
def test_a_tuning_with_no_usable_band_fails(tuning):
    with pytest.raises(fit.FitError):
        constants(tuning).check(acquisition=False)


def model_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lock_case(bands_after, traces):
    def lock_run(constants, folder, band=None):
        key = "search" if band is None else Path(folder).name
        return 2e-6, 1e-13, 4.4e9, loopmodel.Release(np.array(traces[key]), bands_after[key])
    return lock_run


def spanned_constants(band=4):
    tuning = [(4.3e9 * 0.885 ** (b - 3), 5e9, 0.0, 0.0) for b in range(8)]
    c = constants(tuning)
    c.spanned = frozenset({band})
    return c


def test_lock_runs_flag_a_run_that_leaves_the_span(tmp_path, monkeypatch, capsys):
    bench = model_bench()
    traces = {"search": [0.35, 0.24, 0.31], "above": [0.35, 0.13, 0.28], "below": [0.35, 0.45, 0.4]}
    monkeypatch.setattr(bench.loopmodel, "lock_run",
                        lock_case({"search": (4,), "above": (4,), "below": (4,)}, traces))
    runs, failures = bench.lock_runs(spanned_constants(), tmp_path)
    out = capsys.readouterr().out
    assert [run.name for run in runs] == ["search", "above", "below"]
    assert "lock_search_span_margin_mv = 90" in out
    assert "lock_above_span_margin_mv = -20" in out
    assert "lock_below_span_margin_mv = 100" in out
    assert "lock_above_us = 2" in out
    assert len(failures) == 1 and "lock run above" in failures[0] and "20.0 mV" in failures[0]


@pytest.mark.parametrize("search_bands, failed", [((4,), []), ((3,), ["3"]), ((4, 5), ["5"]),
                                                  ((5, 4), ["5"])])
def test_lock_runs_fail_acquisition_in_a_band_not_fitted_over_the_span(
        tmp_path, monkeypatch, capsys, search_bands, failed):
    bench = model_bench()
    traces = {name: [0.35, 0.3, 0.4] for name in ("search", "above", "below")}
    monkeypatch.setattr(bench.loopmodel, "lock_run",
                        lock_case({"search": tuple(sorted(search_bands)), "above": (4,),
                                   "below": (4,)}, traces))
    _, failures = bench.lock_runs(spanned_constants(), tmp_path)
    out = capsys.readouterr().out
    assert "# lock run search: band " + ", ".join(map(str, sorted(search_bands))) in out
    assert len(failures) == len(failed)
    for band, failure in zip(failed, failures):
        assert failure.startswith("lock run search") and f"band {band} after" in failure


def test_lock_runs_fail_a_run_without_a_preset_release(tmp_path, monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(bench.loopmodel, "lock_run", lambda constants, folder, band=None:
                        (None, None, 4.4e9, loopmodel.Release(np.empty(0), ())))
    _, failures = bench.lock_runs(spanned_constants(), tmp_path)
    assert len(failures) == 3 and all("no vctrl after the preset release" in f for f in failures)


def test_lock_runs_fail_a_run_with_no_band_read(tmp_path, monkeypatch):
    bench = model_bench()
    traces = {name: [0.35, 0.3] for name in ("search", "above", "below")}
    monkeypatch.setattr(bench.loopmodel, "lock_run",
                        lock_case({"search": (), "above": (4,), "below": (4,)}, traces))
    _, failures = bench.lock_runs(spanned_constants(), tmp_path)
    assert failures == ["lock run search: no band read after the preset release"]



DECK = """* ring
vsup vdd 0 {vdd}
vband0 band0 0 {vdd*b0}
xbias ibias ibias_cp ibias_ss vmid vdd vss bias
.ic v(vctrl)={vc} v(xfilter.vc1)={vc}
.ic v(n0)={vdd*s0}
.options method=trap
"""


def test_start_nodesets_take_the_first_point_of_every_free_node():
    waves = {"time": np.array([0.0, 1e-12]), "v(vdd)": np.array([0.7, 0.7]),
             "v(band0)": np.array([0.0, 0.0]), "v(vctrl)": np.array([0.35, 0.36]),
             "v(xfilter.vc1)": np.array([0.35, 0.35]), "v(n0)": np.array([0.7, 0.6]),
             "v(xbias.vgate)": np.array([0.412345678, 0.5]), "v(ibias)": np.array([0.3, 0.2]),
             "i(vsup)": np.array([-1e-4, -1e-4]), "v(xring.mn1#dnode)": np.array([0.1, 0.1])}
    lines = ring.start_nodesets(DECK, waves).splitlines()
    assert lines == [".nodeset v(xbias.vgate)=0.412345678", ".nodeset v(ibias)=0.3"]


def test_start_nodesets_without_a_free_node_fail():
    waves = {"time": np.array([0.0]), "v(vdd)": np.array([0.7]), "v(n0)": np.array([0.7])}
    with pytest.raises(ring.spice.SimulationError, match="no node"):
        ring.start_nodesets(DECK, waves)


def test_start_nodesets_with_a_value_that_is_not_finite_fail():
    waves = {"time": np.array([0.0]), "v(ibias)": np.array([np.nan])}
    with pytest.raises(ring.spice.SimulationError, match="v\\(ibias\\)"):
        ring.start_nodesets(DECK, waves)


def test_later_runs_take_the_nodesets_of_the_first(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name, defines=None):
        decks.append(text)
        if "write start.raw" in text:
            (Path(folder) / "start.raw").write_bytes(b"")
        return ""

    waves = {"time": np.array([0.0]), "v(ibias)": np.array([0.3])}
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.rawfile, "read", lambda path: waves)
    monkeypatch.setattr(ring, "measure_point", lambda path, vctrl, settle: SimpleNamespace(
        ghz=4.0, swing_pct=100.0, rough_ghz=4.0))
    start = ring.FirstGuess()
    ring.sweep(4, [0.2, 0.35], tmp_path, guesses=[3.0, 3.5], first_guess=start)
    assert "write start.raw" in decks[0] and ".nodeset" not in decks[0]
    assert ".nodeset v(ibias)=0.3\n.options method=trap" in decks[1]
    assert "write start.raw" not in decks[1]
    assert start.lines == ".nodeset v(ibias)=0.3\n"


def test_a_missing_start_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring.spice, "run", lambda text, folder, name, defines=None: "")
    with pytest.raises(ring.spice.SimulationError, match="start"):
        ring.run_point(4, 0.35, tmp_path, ghz_guess=3.5, first_guess=ring.FirstGuess())


def test_a_run_without_a_first_guess_leaves_the_deck_as_it_is(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ring.spice, "run",
                        lambda text, folder, name, defines=None: decks.append(text) or "")
    monkeypatch.setattr(ring, "measure_point", lambda path, vctrl, settle: SimpleNamespace(
        ghz=4.0, swing_pct=100.0, rough_ghz=4.0))
    ring.sweep(4, [0.2], tmp_path, guesses=[3.0])
    assert decks == [ring.DECK.read_text()]


def test_fine_kvco_of_a_linear_band_is_its_slope():
    c = loopmodel.Constants(corner="tt", vdd=0.7, wire=1.0)
    c.ring_points = {(4, v): 3.8 + 5.0 * (v - 0.35) for v in blockfit.LOCK_POINTS}
    vctrl, kvco = blockfit.fine_kvco(c, 4)
    assert vctrl == pytest.approx(0.39, abs=1e-9)
    assert kvco == pytest.approx(5.0e9, rel=1e-6)


def test_fine_kvco_follows_the_curvature_at_the_target():
    c = loopmodel.Constants(corner="tt", vdd=0.7, wire=1.0)
    c.ring_points = {(4, v): 4.0 + 5.0 * (v - 0.35) + 8.0 * (v - 0.35) ** 2
                     for v in blockfit.LOCK_POINTS}
    c.ring_points[(4, 0.15)] = 1.0
    vctrl, kvco = blockfit.fine_kvco(c, 4)
    assert vctrl == pytest.approx(0.35, abs=1e-6)
    assert kvco == pytest.approx(5.0e9, rel=1e-4)


def test_fine_kvco_without_a_point_fails():
    c = loopmodel.Constants(corner="tt", vdd=0.7, wire=1.0)
    c.ring_points = {(4, v): 3.8 + 5.0 * (v - 0.35) for v in blockfit.LOCK_POINTS[1:]}
    with pytest.raises(fit.FitError, match="0.2 V"):
        blockfit.fine_kvco(c, 4)
