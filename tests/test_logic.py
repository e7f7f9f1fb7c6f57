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


def test_reads_pass():
    edges = {f"r{bit}": [(0, (0x20 >> bit) & 1), (2e-6, (0xA5 >> bit) & 1)] for bit in range(8)}
    failures, info = logic.check_reads(signals(**edges), [(1e-6, 0x20), (3e-6, 0xA5)])
    assert failures == []
    assert info == {"reads": "0x20 0xa5"}


def test_reads_reversed_bits():
    edges = {f"r{bit}": [(0, (0x20 >> bit) & 1), (2e-6, (0xA6 >> (7 - bit)) & 1)] for bit in range(8)}
    failures, _ = logic.check_reads(signals(**edges), [(1e-6, 0x20), (3e-6, 0xA6)])
    assert failures == ["read 0x65 at 3000.0 ns, not 0xa6"]


def test_reads_not_reset():
    edges = {f"r{bit}": [(0, (0x04 >> bit) & 1), (2e-6, (0xA6 >> bit) & 1)] for bit in range(8)}
    failures, _ = logic.check_reads(signals(**edges), [(1e-6, 0x20), (3e-6, 0xA6)])
    assert failures == ["read 0x04 at 1000.0 ns, not 0x20"]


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


# cycle-exact checks

PERIOD = 4e-9


def status(codes):
    """Status reads of a state code a cycle, from cycle 0 on, as bridged outputs."""
    edges = {f"r{bit}": [] for bit in range(4, 8)}
    for cycle, code in enumerate(codes):
        for bit in range(4, 8):
            edges[f"r{bit}"].append((cycle * PERIOD + 0.2e-9, (code >> (bit - 4)) & 1))
    return signals(**edges)


def test_cycle_words_known():
    words = logic.cycle_words(status([0, 5, 5, 6, 9, 10]), logic.STATUS, PERIOD)
    assert words[:7].tolist() == [0, 5, 5, 6, 9, 10, 10]
    assert len(words) == 1000


def test_cycle_words_bit_order():
    words = logic.cycle_words(signals(band2=[(0, 1)]), logic.BAND, PERIOD)
    assert set(words.tolist()) == {4}
    words = logic.cycle_words(signals(band0=[(0, 1)]), logic.BAND, PERIOD)
    assert set(words.tolist()) == {1}


def test_cycle_words_missing():
    with pytest.raises(logic.LogicError, match="band9"):
        logic.cycle_words(signals(), ["band9"], PERIOD)


def test_cycle_words_short():
    short = {name: value[:5] for name, value in signals().items()}
    with pytest.raises(logic.LogicError):
        logic.cycle_words(short, logic.BAND, PERIOD)


def test_runs_known():
    assert logic.runs([5, 5, 6, 5, 5, 5, 9]) == [(5, 0, 2), (6, 2, 1), (5, 3, 3), (9, 6, 1)]
    with pytest.raises(logic.LogicError):
        logic.runs([])


# sequencer timing of the logic bench, in reference cycles
PRESET_SETTLE = 128
FIRST_ACQUISITION = 6 + PRESET_SETTLE + 152
SPACING = PRESET_SETTLE + 120
CHOSEN = PRESET_SETTLE + 114
STALE_PHASE = 27


def search(bands, start, chosen):
    """A band search from start: trials 4, 2 and 3 at the bench's step spacing, then chosen."""
    bands[start:start + 38] = 4
    bands[start + 38:start + 76] = 2
    bands[start + 76:start + 114] = 3
    bands[start + 114:] = chosen


def restarts(phases, chosen=None, extra=200):
    starts = [6 + PRESET_SETTLE]
    for phase in phases:
        starts.append(starts[-1] + SPACING + phase)
    bands = np.zeros(starts[-1] + extra, dtype=int)
    for index, start in enumerate(starts):
        bands[start - PRESET_SETTLE:] = 0
        search(bands, start, (chosen or {}).get(index, 3))
    return bands


def test_restarts_pass():
    failures, info = logic.check_restarts(restarts(range(32)), 3, 32, 114, SPACING, 32)
    assert failures == []
    assert info == {"searches": 33, "wrong_bands": 0}


def test_restarts_wrong_band():
    failures, info = logic.check_restarts(restarts(range(32), chosen={12: 4}), 3, 32, 114, SPACING, 32)
    assert failures == ["search 12 chose band 4, not 3"]
    assert info["wrong_bands"] == 1


def test_restarts_missing_phase():
    phases = list(range(31)) + [30]
    failures, _ = logic.check_restarts(restarts(phases), 3, 32, 114, SPACING, 32)
    assert failures == ["the restarts met 31 of the 32 window phases"]


def test_restarts_missing_search():
    failures, _ = logic.check_restarts(restarts(range(31)), 3, 32, 114, SPACING, 32)
    assert failures == ["32 band searches, not 33"]


def test_restarts_cut_short():
    failures, _ = logic.check_restarts(restarts(range(32), extra=100), 3, 32, 114, SPACING, 32)
    assert failures == ["the run ended before the last search chose its band"]


def loss_of_lock(preset_phase=STALE_PHASE, qualifications=3, chosen=3, end=CHOSEN + 70):
    """States and bands from the first acquisition through lock to a preset and a search."""
    states = [0] * FIRST_ACQUISITION
    for _ in range(qualifications - 1):
        states += [5] * 70 + [6] * 129 + [7] * 3
    states += [5] * 70 + [6] * 129 + [7] * 130 + [8] * 40
    states += [8] * ((FIRST_ACQUISITION + preset_phase - len(states)) % 32)
    preset = len(states)
    states += [0] * PRESET_SETTLE + [1] * 200
    bands = np.full(len(states), 3)
    bands[preset:preset + PRESET_SETTLE] = 0
    search(bands, preset + PRESET_SETTLE, chosen)
    cut = preset + end
    return np.array(states[:cut]), bands[:cut]


def test_lol_search_pass():
    states, bands = loss_of_lock()
    failures, info = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == []
    assert info == {"qualifications": 3, "preset_phase": STALE_PHASE, "band": 3}


def test_lol_search_wrong_band():
    states, bands = loss_of_lock(chosen=4)
    failures, _ = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == ["the search chose band 4, not 3"]


def test_lol_search_other_phase():
    states, bands = loss_of_lock(preset_phase=STALE_PHASE + 1)
    failures, info = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == [f"the preset came at window phase {STALE_PHASE + 1}, not {STALE_PHASE}"]
    assert info["preset_phase"] == STALE_PHASE + 1


def test_lol_search_too_few_slips():
    states, bands = loss_of_lock(qualifications=2)
    failures, _ = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == ["2 lock qualifications, not 3"]


def test_lol_search_cut_short():
    states, bands = loss_of_lock(end=CHOSEN - 30)
    failures, _ = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == ["the run ended before the search chose its band"]


def test_lol_search_preset_between():
    states, bands = loss_of_lock()
    states[FIRST_ACQUISITION + 126:FIRST_ACQUISITION + 142] = 0
    failures, _ = logic.check_lol_search(states, bands, 3, STALE_PHASE, 32, CHOSEN, 3)
    assert failures == ["a preset came between the first acquisition and the loss of lock"]


def test_lol_search_no_lock():
    states = np.array([0] * FIRST_ACQUISITION + [5] * 600)
    failures, _ = logic.check_lol_search(states, np.full(len(states), 3), 3, STALE_PHASE, 32,
                                         CHOSEN, 3)
    assert failures == ["no lock"]


def attempts(first=512, back=512, after=9):
    states = [1] * FIRST_ACQUISITION + [5] * first + [6] * 18 + [5] * back
    return np.array(states + ([after] * 24 if after is not None else []))


def test_attempt_return_pass():
    failures, info = logic.check_attempt_return(attempts(), 512)
    assert failures == []
    assert info == {"first_cycles": 512, "return_cycles": 512}


def test_attempt_return_wrapped():
    failures, info = logic.check_attempt_return(attempts(back=536, after=None), 512)
    assert failures == ["the attempt after the return had not ended after 536 cycles, "
                        "at the end of the run"]
    assert info["return_cycles"] == 536


def test_attempt_return_short():
    failures, _ = logic.check_attempt_return(attempts(back=256), 512)
    assert failures == ["the attempt after the return ended after 256 cycles in state 9, "
                        "not after 512 in a retry"]


def test_attempt_return_first_not_last_cycle():
    failures, _ = logic.check_attempt_return(attempts(first=511), 512)
    assert failures == ["acquisition ended after 511 cycles in state 6, "
                        "not after 512 in the handover"]


def test_attempt_return_no_handover():
    failures, _ = logic.check_attempt_return(np.array([1] * 10 + [5] * 100), 512)
    assert failures == ["no acquisition, handover and return to acquisition"]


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
    known = set(module.PARAMETERS) | set(module.CONTROLS) | set(module.STIMULUS)
    for name, values, _ in module.CASES:
        assert set(values) <= known, name


def test_bench_unknown_parameter_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="offset_ss"):
        bench().simulate(tmp_path, tmp_path / "none.so", [], "ring_off", dict(offset_ss=0.0075), 1e-6)
    assert not (tmp_path / "ring_off").exists()


def sources(*args):
    """The bench's port sources by name, each as the text after its nodes."""
    return {line.split()[0]: line.split(maxsplit=3)[3] for line in bench().port(*args)}


def test_bench_port_write():
    lines = sources(0x5, [(101, 0x2, 0xA5)], [])
    assert lines["vwe"] == "pwl(0 0 4.025e-07 0 4.0252e-07 0.7 4.055e-07 0.7 4.0552e-07 0)"
    assert lines["vaddr1"] == "pwl(0 0 4.02e-07 0 4.0202e-07 0.7 4.06e-07 0.7 4.0602e-07 0)"
    assert lines["vaddr0"] == "pwl(0 0.7 4.02e-07 0.7 4.0202e-07 0 4.06e-07 0 4.0602e-07 0.7)"
    assert lines["vaddr2"] == "pwl(0 0.7 4.02e-07 0.7 4.0202e-07 0 4.06e-07 0 4.0602e-07 0.7)"
    assert lines["vaddr3"] == "0"
    assert lines["vdata7"].startswith("pwl(0 0 4.02e-07 0 4.0202e-07 0.7")
    assert lines["vdata6"] == "0"
    assert lines["vinject"] == "0"


def test_bench_port_adjacent_writes():
    lines = sources(0x0, [(5, 0x2, 0x01), (6, 0x2, 0x02)], [])
    assert lines["vdata0"] == "pwl(0 0 1.8e-08 0 1.802e-08 0.7 2.2e-08 0.7 2.202e-08 0)"
    assert lines["vaddr1"] == "pwl(0 0 1.8e-08 0 1.802e-08 0.7 2.6e-08 0.7 2.602e-08 0)"


def test_bench_port_read_changes():
    lines = sources([(0, 0x2), (106, 0x3)], [(110, 0x1, 0x05)], [])
    assert lines["vaddr0"] == "pwl(0 0 4.22e-07 0 4.2202e-07 0.7)"
    assert lines["vaddr1"] == "pwl(0 0.7 4.38e-07 0.7 4.3802e-07 0 4.42e-07 0 4.4202e-07 0.7)"


def test_bench_port_two_writes_in_a_cycle_fail():
    with pytest.raises(logic.LogicError, match="two writes"):
        bench().port(0x0, [(5, 0x2, 0x01), (5, 0x3, 0x02)], [])


def test_bench_pwl_overlap_fails():
    with pytest.raises(logic.LogicError, match="overlap"):
        bench().pwl(0.0, [(1e-9, 3e-9, 0.7), (2e-9, 4e-9, 0.7)])


def test_bench_restart_phases():
    module = bench()
    cycles = [cycle for cycle, _, _ in module.RESTARTS]
    assert cycles[0] == module.FIRST_PRESET + module.CHECK_WINDOW
    spacing = [later - earlier - module.CHECK_WINDOW - 1 for earlier, later in zip(cycles, cycles[1:])]
    assert sorted(spacing) == list(range(1, 32))


def test_bench_groups_hold_every_case_once():
    module = bench()
    grouped = [name for names in module.GROUPS.values() for name in names]
    assert sorted(grouped) == sorted(name for name, _, _ in module.CASES)
    assert len(grouped) == len(set(grouped))


def test_bench_group_and_case_names():
    module = bench()
    assert module.chosen_names(["loop"]) == list(module.GROUPS["loop"])
    assert module.chosen_names(["sequence"]) == list(module.GROUPS["sequence"])
    assert module.chosen_names(["step", "lock"]) == ["step", "lock"]
    assert module.chosen_names([]) == []


def test_bench_unknown_group_fails():
    with pytest.raises(logic.LogicError, match="loops"):
        bench().chosen_names(["loops"])
    with pytest.raises(logic.LogicError, match="sequence"):
        bench().chosen_names(["loop", "sequence"])
