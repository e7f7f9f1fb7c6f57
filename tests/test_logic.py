import subprocess
from pathlib import Path

import pytest

from major import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# lint and synthesis

def test_lint():
    result = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_synthesis():
    result = subprocess.run(["make", "-s", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "build" / "synth" / "yosys.log").read_text()
    assert "$_DFF" in text
    assert "dlatch" not in text.lower().replace("proc_dlatch", "")


# reset log

def test_reset_log_good():
    assert logic.read_reset_log((CASES / "reset_good.txt").read_text()) == (0, 9808)


def test_reset_log_unknown():
    assert logic.read_reset_log((CASES / "reset_unknown.txt").read_text()) == (2, 9808)


@pytest.mark.parametrize("name", ["reset_unfinished.txt", "reset_miscounted.txt",
                                  "reset_no_checks.txt", "reset_garbled.txt"])
def test_reset_log_bad(name):
    with pytest.raises(logic.LogicError):
        logic.read_reset_log((CASES / name).read_text())


# reset test on the logic

def test_reset_clean(tmp_path):
    unknown, checks = logic.read_reset_log(logic.run_reset(tmp_path))
    assert unknown == 0
    assert checks > 1000


def test_reset_finds_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in logic.RTL:
        text = (ROOT / "rtl" / name).read_text()
        if name == "major_ctrl.sv":
            assert "last_count      <= '0;" in text
            text = text.replace("last_count      <= '0;", "")
        (rtl / name).write_text(text)
    unknown, _ = logic.read_reset_log(logic.run_reset(tmp_path / "run", rtl=rtl))
    assert unknown == 8
