import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockfit  # noqa: E402
from major import fit, loopmodel  # noqa: E402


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
    low, _, high = blockfit.COARSE_POINTS
    return [b for b in range(8) if runs.ghz(b, low) <= target <= runs.ghz(b, high)]


@pytest.mark.parametrize("target", [4.0, 4.8, 2.0, 3.3, 6.0, 6.9])
def test_reaching_bands_finds_every_band_that_reaches(target):
    runs = FakeRuns()
    assert blockfit.reaching_bands(runs, target) == every_reaching(runs, target)


def test_reaching_bands_runs_fewer_points_than_a_whole_sweep():
    runs = FakeRuns()
    assert blockfit.reaching_bands(runs, 4.0) == [3, 4, 5]
    assert len(runs.asked) <= 10 < 8 * len(blockfit.COARSE_POINTS)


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
