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


# progress of a running analysis

def test_progress_takes_the_last_reference_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * x\n Reference value :  1.25000e-09\r Reference value :  3.50000e-08\r")
    assert spice.progress(log) == "35.000 ns simulated"


def test_progress_before_the_analysis(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * x\nDoing analysis at TEMP = 25\n")
    assert spice.progress(log) == "analysis not started"
    log.write_text(" Reference value :  1.2e-0x9\r Reference value :  3.4e-0")
    assert spice.progress(log) == "analysis not started"
    assert spice.progress(tmp_path / "missing.log") == "no log yet"


def test_run_prints_progress_and_returns_the_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "PROGRESS", 0.2)
    deck = ("* rc\nv1 a 0 pulse(0 0.7 0 10p 10p 100p 200p)\nr1 a b 1k\nc1 b 0 10f\n"
            ".control\ntran 0.01p 12n\necho MAJOR END\n.endc\n.end\n")
    text = spice.run(deck, tmp_path, "rc")
    assert "MAJOR END" in text
    assert (tmp_path / "rc.log").read_text() == text
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("# rc: ")]
    assert lines and lines[0].endswith("after 0.00333333 min")


def test_run_times_out(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "PROGRESS", 0.2)
    deck = ("* rc\nv1 a 0 pulse(0 0.7 0 10p 10p 100p 200p)\nr1 a b 1k\nc1 b 0 10f\n"
            ".control\ntran 0.01p 1u\necho MAJOR END\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.run(deck, tmp_path, "rc", timeout=0.5)


# corner

def test_corner_by_hand_says_it_takes_tt(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "MAJOR_CORNER", "MAJOR_WIRE"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spice, "_CORNER_SAID", False)
    assert spice.corner()["name"] == "tt"
    assert spice.corner()["vdd"] == 0.70
    assert capsys.readouterr().err.count("the corner is tt") == 1


def test_corner_named_by_hand(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MAJOR_CORNER", "ss")
    settings = spice.corner()
    assert (settings["name"], settings["vdd"], settings["temp"]) == ("ss", 0.665, 125)
    assert capsys.readouterr().err == ""
    monkeypatch.setenv("MAJOR_CORNER", "nokit")
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.corner()


def test_corner_from_signoff(monkeypatch):
    values = dict(SIGNOFF_CORNER="ff", SIGNOFF_PROCESS="ff", SIGNOFF_VDD="0.735",
                  SIGNOFF_TEMP="125", SIGNOFF_WIRE="2")
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    settings = spice.corner()
    assert (settings["name"], settings["temp"], settings["wire"]) == ("ff", 125.0, 2.0)
