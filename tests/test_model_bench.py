import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
import pump as mismatch  # noqa: E402
from major import measure  # noqa: E402


def constants(locks=True):
    return SimpleNamespace(detector=SimpleNamespace(locks=locks), drive={"band": 4, "vctrl": 0.37},
                           characteristic=None, kss=5e-8, pulse_width=4e-10)


def stepped(monkeypatch, difference):
    calls = []

    def step_check(found, folder):
        calls.append(folder)
        return [4.0e-7, 3.9e-7], difference, 35e-12, 302

    monkeypatch.setattr(model, "step_check", step_check)
    return calls


@pytest.mark.parametrize("difference", [0.0256, 0.0999])
def test_step_within_the_agreement_passes(monkeypatch, capsys, difference):
    stepped(monkeypatch, difference)
    assert model.step_figures(constants(), Path("step")) == []
    out = capsys.readouterr().out
    assert f"step_difference_pct = {difference * 100:.3g}" in out
    assert "step_settle_model_ns = 400" in out and "step_max_step_ps = 2" in out


@pytest.mark.parametrize("difference", [0.1001, 0.5])
def test_step_beyond_the_agreement_fails(monkeypatch, difference):
    stepped(monkeypatch, difference)
    failures = model.step_figures(constants(), Path("step"))
    assert len(failures) == 1 and "departs from the loop equations" in failures[0]


def test_no_step_without_a_lock_point(monkeypatch, capsys):
    calls = stepped(monkeypatch, 0.0)
    assert model.step_figures(constants(locks=False), Path("step")) == []
    assert calls == [] and "no phase step" in capsys.readouterr().out


def test_seeds_without_the_characteristic_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="characteristic"):
        mismatch.figures(tmp_path, constants())


def test_seeds_with_a_column_missing_fail(tmp_path):
    found = constants()
    table = {name: np.zeros(10) for name in ("time", "v(pulse)", "v(vsp)", "i(vmeter)")}
    found.characteristic = (table, 250e-12)
    with pytest.raises(measure.MeasureError, match="v\\(vsn\\)"):
        mismatch.figures(tmp_path, found)
