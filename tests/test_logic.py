import importlib.util
import subprocess
from pathlib import Path

import numpy as np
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


# checks of the logic bench on synthetic outputs

VDD = 0.7
TIME = np.arange(0, 4001) * 1e-9


def table(**edges):
    """Bridged outputs; each keyword gives (time, level) pairs from an initial low."""
    result = {"time": TIME.copy()}
    for name in logic.OUTPUTS:
        level = np.zeros_like(TIME)
        for when, value in edges.get(name, []):
            level[TIME >= when] = value
        result[f"v({name})"] = level * VDD
    return result


def count(value, when=0.0):
    return {f"r{bit}": [(when, (value >> bit) & 1)] for bit in range(8)}


def signals(**edges):
    return logic.levels(table(**edges), VDD)


def test_levels_missing_output():
    bad = table()
    del bad["v(lol)"]
    with pytest.raises(logic.LogicError, match="lol"):
        logic.levels(bad, VDD)


def test_levels_out_of_range():
    bad = table()
    bad["v(locked)"][10] = 2.0
    with pytest.raises(logic.LogicError):
        logic.levels(bad, VDD)


def test_levels_time_backwards():
    bad = table()
    bad["time"][5] = 0.0
    with pytest.raises(logic.LogicError):
        logic.levels(bad, VDD)


def test_lock_pass():
    failures, info = logic.check_lock(signals(locked=[(2e-6, 1)], band1=[(0, 1)], band0=[(0, 1)],
                                              **count(64)))
    assert failures == []
    assert info["locked_at"] == pytest.approx(2e-6, abs=1.5e-9)
    assert info["band"] == 3
    assert info["count"] == 64


def test_lock_with_lol_fails():
    failures, _ = logic.check_lock(signals(locked=[(2e-6, 1)], lol=[(3e-6, 1)], **count(64)))
    assert failures == ["lol was raised"]


def test_lock_wrong_count_fails():
    failures, _ = logic.check_lock(signals(locked=[(2e-6, 1)], **count(65)))
    assert failures and "65" in failures[0]


def test_lock_never():
    failures, _ = logic.check_lock(signals(**count(64)))
    assert failures == ["locked never rose"]


def test_cal_fail_pass():
    failures, info = logic.check_cal_fail(
        signals(cal_fail=[(0.7e-6, 1)], preset=[(0, 1)], fll_en=[(0.3e-6, 1), (0.7e-6, 0)]),
        bound=1e-6)
    assert failures == []
    assert info["cal_fail_at"] == pytest.approx(0.7e-6, abs=1.5e-9)


def test_cal_fail_late():
    failures, _ = logic.check_cal_fail(signals(cal_fail=[(1.5e-6, 1)], preset=[(0, 1)]), bound=1e-6)
    assert len(failures) == 1 and "after" in failures[0]


def test_cal_fail_pump_left_on():
    failures, _ = logic.check_cal_fail(
        signals(cal_fail=[(0.7e-6, 1)], preset=[(0, 1)], ss_en=[(0.2e-6, 1)]), bound=1e-6)
    assert failures == ["a pump stayed on or the preset opened after cal_fail"]


def test_cal_fail_preset_open():
    failures, _ = logic.check_cal_fail(
        signals(cal_fail=[(0.7e-6, 1)], preset=[(0, 1), (2e-6, 0)]), bound=1e-6)
    assert failures == ["a pump stayed on or the preset opened after cal_fail"]


def test_no_lock_pass():
    failures, info = logic.check_no_lock(
        signals(ss_en=[(1e-6, 1), (1.2e-6, 0), (2e-6, 1), (2.2e-6, 0)], cal_fail=[(3e-6, 1)],
                preset=[(3e-6, 1)]))
    assert failures == []
    assert info["handovers"] == 2


def test_no_lock_locked():
    failures, _ = logic.check_no_lock(signals(locked=[(1e-6, 1), (1.1e-6, 0)], cal_fail=[(3e-6, 1)],
                                              preset=[(3e-6, 1)]))
    assert failures == ["locked rose"]


def test_no_lock_unbounded():
    failures, _ = logic.check_no_lock(signals())
    assert failures == ["the retries did not end in cal_fail"]


def test_held_pass():
    failures, info = logic.check_held(signals(locked=[(1e-6, 1)]), cycles=512, period=4e-9)
    assert failures == []
    assert info["held_cycles"] == pytest.approx(750, abs=0.5)


def test_held_too_short():
    failures, _ = logic.check_held(signals(locked=[(2.5e-6, 1)]), cycles=512, period=4e-9)
    assert len(failures) == 1 and "375" in failures[0]


def test_held_lol():
    failures, _ = logic.check_held(signals(locked=[(1e-6, 1), (3e-6, 0)], lol=[(3e-6, 1)]),
                                   cycles=256, period=4e-9)
    assert failures == ["lol was raised", "locked fell"]


def test_relock_pass():
    failures, info = logic.check_relock(
        signals(locked=[(1e-6, 1), (2.1e-6, 0), (3e-6, 1)], lol=[(2.1e-6, 1)]), step=2e-6)
    assert failures == []
    assert info["lol_at"] == pytest.approx(2.1e-6, abs=1.5e-9)
    assert info["relocked_at"] == pytest.approx(3e-6, abs=1.5e-9)


def test_relock_never():
    failures, _ = logic.check_relock(signals(locked=[(1e-6, 1), (2.1e-6, 0)], lol=[(2.1e-6, 1)]),
                                     step=2e-6)
    assert failures == ["no lock again after the step"]


def test_relock_no_lol():
    failures, _ = logic.check_relock(signals(locked=[(1e-6, 1)]), step=2e-6)
    assert failures == ["lol did not rise after the step"]


def test_relock_lol_before_step():
    failures, _ = logic.check_relock(
        signals(locked=[(1e-6, 1), (2.1e-6, 0), (3e-6, 1)], lol=[(1.5e-6, 1)]), step=2e-6)
    assert "lol before the step" in failures


def test_register_pass():
    edges = {f"r{bit}": [(0, (0x20 >> bit) & 1), (2e-6, (0xA5 >> bit) & 1)] for bit in range(8)}
    failures, info = logic.check_register(signals(**edges), 1e-6, 3e-6, 0x20, 0xA5)
    assert failures == []
    assert info == {"before": 0x20, "after": 0xA5}


def test_register_reversed_bits():
    edges = {f"r{bit}": [(0, (0x20 >> bit) & 1), (2e-6, (0xA6 >> (7 - bit)) & 1)] for bit in range(8)}
    failures, _ = logic.check_register(signals(**edges), 1e-6, 3e-6, 0x20, 0xA6)
    assert failures == ["read 0x65 after the write, not 0xa6"]


def test_register_not_reset():
    edges = {f"r{bit}": [(0, (0x04 >> bit) & 1), (2e-6, (0xA6 >> bit) & 1)] for bit in range(8)}
    failures, _ = logic.check_register(signals(**edges), 1e-6, 3e-6, 0x20, 0xA6)
    assert failures == ["read 0x04 before the write, not 0x20"]


def test_edge_spread_known():
    step = 1e-12
    time = np.arange(0, 200e-9, step)
    offsets = np.tile([0.0, 100e-12, -50e-12, 20e-12], 50)
    edges = np.arange(200) * 1e-9 + 0.3e-9 + offsets
    voltage = np.zeros_like(time)
    for edge in edges:
        voltage[(time >= edge) & (time < edge + 0.5e-9)] = VDD
    spread, rms = logic.edge_spread(time, voltage, VDD / 2, 0.0, 1e-9)
    assert spread == pytest.approx(150e-12, abs=2e-12)
    assert rms == pytest.approx(np.std([0.0, 100e-12, -50e-12, 20e-12]), abs=2e-12)


def test_edge_spread_too_few():
    with pytest.raises(logic.LogicError):
        logic.edge_spread(TIME, np.zeros_like(TIME), VDD / 2, 0.0, 1e-9)


def test_missing_tool_fails():
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.tool("nokit-simulator")


# case parameters of the logic bench

def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_cases_use_known_parameters():
    module = bench()
    known = set(module.PARAMETERS) | set(module.CONTROLS)
    for name, values, _ in module.CASES:
        assert set(values) <= known, name


def test_bench_unknown_parameter_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="offset_ss"):
        bench().simulate(tmp_path, tmp_path / "none.so", [], "ring_off", dict(offset_ss=0.0075), 1e-6)
    assert not (tmp_path / "ring_off").exists()
