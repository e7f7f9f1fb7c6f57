from pathlib import Path

import numpy as np
import pytest

from major import spice

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


# read_table

def test_read_table_good():
    table = spice.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    np.testing.assert_allclose(table["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_allclose(table["v(out)"], [0.0, 0.35, 0.7])
    np.testing.assert_allclose(table["i(vdd)"], [-1e-4, -2e-4, -1.5e-4])


def test_read_table_missing(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_ragged.txt", "table_columns.txt"])
def test_read_table_bad(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name)


def test_read_table_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v(out)\n")
    with pytest.raises(spice.SimulationError, match="no data"):
        spice.read_table(path)


# check_log

def test_check_log_clean():
    spice.check_log(log("log_clean.txt"), "clean")


@pytest.mark.parametrize("name, message", [
    ("log_error.txt", "Error"),
    ("log_timestep.txt", "Timestep too small"),
    ("log_unfinished.txt", "did not reach its end"),
])
def test_check_log_fails(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.check_log(log(name), name)


def test_check_log_exit_code():
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.check_log(log("log_clean.txt"), "clean", returncode=1)


def test_read_table_not_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(out)\n 0 0.1\n 1e-12 nan\n")
    with pytest.raises(spice.SimulationError, match="non-finite"):
        spice.read_table(path)


def test_check_log_singular_matrix_then_converged():
    spice.check_log("Warning: singular matrix:  check node np#t\nMAJOR END\n", "gmin")


# set_params and run_with_steps

DECK = "* deck\n.param max_step=5p\n.param stop=1n\n.tran 1p {stop} 0 {max_step}\n.end\n"


def test_set_params():
    text = spice.set_params(DECK, max_step=3e-12, stop="2n")
    assert ".param max_step=3e-12\n" in text
    assert ".param stop=2n\n" in text


@pytest.mark.parametrize("values", [dict(absent=1.0), dict(max=1.0)])
def test_set_params_unknown(values):
    with pytest.raises(spice.SimulationError, match="0 .param lines"):
        spice.set_params(DECK, **values)


def fake_runner(monkeypatch, outcomes):
    calls = []

    def run(deck, folder, name, timeout=3600):
        step = float(deck.split(".param max_step=")[1].split()[0])
        calls.append(step)
        text = outcomes[len(calls) - 1]
        (folder / f"{name}.log").write_text(text)
        spice.check_log(text, name)
        return text

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_rerun_on_collapse(tmp_path, monkeypatch):
    calls = fake_runner(monkeypatch, [log("log_timestep.txt"), log("log_timestep.txt"),
                                      log("log_clean.txt")])
    text, step = spice.run_with_steps(DECK, tmp_path, "loop", [5e-12, 3e-12, 2e-12])
    assert calls == [5e-12, 3e-12, 2e-12]
    assert step == 2e-12
    assert "MAJOR END" in text


def test_no_rerun_on_other_errors(tmp_path, monkeypatch):
    calls = fake_runner(monkeypatch, [log("log_error.txt"), log("log_clean.txt")])
    with pytest.raises(spice.SimulationError):
        spice.run_with_steps(DECK, tmp_path, "loop", [5e-12, 3e-12])
    assert calls == [5e-12]


def test_last_step_collapse_fails(tmp_path, monkeypatch):
    calls = fake_runner(monkeypatch, [log("log_timestep.txt")] * 2)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_with_steps(DECK, tmp_path, "loop", [5e-12, 3e-12])
    assert calls == [5e-12, 3e-12]


@pytest.mark.parametrize("steps", [[], [3e-12, 5e-12], [5e-12, 0.0], ["x"]])
def test_bad_steps(tmp_path, steps):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.run_with_steps(DECK, tmp_path, "loop", steps)
