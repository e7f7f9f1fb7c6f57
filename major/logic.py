"""Simulation and result reading for the control logic major_ctrl."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ["major_ctrl.sv", "ctrl_sequencer.sv", "ctrl_window.sv", "ctrl_counter.sv"]


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def read_reset_log(text):
    """Unknown output bits and the number of checks from the Icarus reset testbench."""
    if "RESET END" not in text:
        raise LogicError("the reset testbench did not reach its end")
    figures = {}
    for name in ("checks", "unknown_bits"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"the reset testbench printed {len(found)} values of {name}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise LogicError("the reset testbench made no checks")
    listed = re.findall(r"^unknown output bit \d+$", text, re.M)
    if len(listed) != figures["unknown_bits"]:
        raise LogicError("the listed unknown bits do not match their count")
    return figures["unknown_bits"], figures["checks"]


def run_reset(folder, rtl=ROOT / "rtl", timeout=300):
    """Compile the reset testbench with the logic in Icarus, run it, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "benches" / "reset_tb.sv")] + [str(Path(rtl) / name) for name in RTL]
    compiled = folder / "reset_tb.vvp"
    steps = [[tool("iverilog"), "-g2012", "-o", str(compiled)] + sources,
             [tool("vvp"), "-n", str(compiled)]]
    text = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"{Path(command[0]).name} timed out") from error
        text += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "reset.log").write_text(text)
            raise LogicError(f"{Path(command[0]).name} exited with code {result.returncode}")
    (folder / "reset.log").write_text(text)
    return text


COSIM_SOURCES = ["major_ctrl_cosim.sv"] + RTL


def build_cosim(folder, rtl=ROOT / "rtl", timeout=600):
    """Build the d_cosim library of the logic with Verilator, through ngspice's vlnggen script.

    vlnggen names its output after the first .v file it is given and these are .sv, so it writes
    .so, which is renamed major_ctrl.so.
    """
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [tool("ngspice"), "vlnggen", "--", "--top-module", "major_ctrl_cosim"]
    command += [str((Path(rtl) / name).resolve()) for name in COSIM_SOURCES]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError("vlnggen timed out") from error
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    built = folder / ".so"
    if result.returncode != 0 or not built.exists():
        raise LogicError(f"vlnggen did not build the library, see {folder / 'vlnggen.log'}")
    library = folder / "major_ctrl.so"
    built.rename(library)
    return library


# checks of the logic bench on a wrdata table of the logic's outputs

OUTPUTS = ["locked", "lol", "cal_fail", "fll_en", "ss_en", "dz_en", "preset",
           "band2", "band1", "band0", "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0"]


def levels(table, vdd):
    """Logic levels of the outputs from their bridged voltages."""
    missing = [name for name in OUTPUTS if f"v({name})" not in table]
    if missing:
        raise LogicError(f"the table lacks {', '.join(missing)}")
    time = table["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise LogicError("the table's time column is not increasing")
    result = {"time": time}
    for name in OUTPUTS:
        voltage = table[f"v({name})"]
        if np.any(voltage < -0.1 * vdd) or np.any(voltage > 1.1 * vdd):
            raise LogicError(f"{name} leaves the supply range")
        result[name] = voltage > vdd / 2
    return result


def at(signals, name, time):
    index = np.searchsorted(signals["time"], time, side="right") - 1
    if index < 0:
        raise LogicError(f"no sample of {name} at {time:g} s")
    return bool(signals[name][index])


def rises(signals, name):
    x = signals[name].astype(int)
    return signals["time"][1:][np.diff(x) > 0]


def falls(signals, name):
    x = signals[name].astype(int)
    return signals["time"][1:][np.diff(x) < 0]


def word(signals, time):
    return sum(int(at(signals, f"r{bit}", time)) << bit for bit in range(8))


def band(signals, time):
    return sum(int(at(signals, f"band{bit}", time)) << bit for bit in range(3))


def pumps_off(signals, start):
    """Preset held and both pumps off from start to the end."""
    after = signals["time"] >= start
    return (signals["preset"][after].all() and not signals["fll_en"][after].any()
            and not signals["ss_en"][after].any() and not signals["dz_en"][after].any())


def check_lock(signals, target=64, expected_band=None):
    failures = []
    locks = rises(signals, "locked")
    if len(locks) == 0:
        return ["locked never rose"], {}
    if signals["lol"].any():
        failures.append("lol was raised")
    if signals["cal_fail"].any():
        failures.append("cal_fail was raised")
    end = signals["time"][-1]
    if not at(signals, "locked", end):
        failures.append("locked fell again")
    if word(signals, end) != target:
        failures.append(f"the last count reads {word(signals, end)}, not {target}")
    if expected_band is not None and band(signals, end) != expected_band:
        failures.append(f"band {band(signals, end)} was chosen, not {expected_band}")
    return failures, {"locked_at": locks[0], "band": band(signals, end), "count": word(signals, end)}


def check_cal_fail(signals, bound):
    failures = []
    fails = rises(signals, "cal_fail")
    if len(fails) == 0:
        return ["cal_fail never rose"], {}
    if fails[0] > bound:
        failures.append(f"cal_fail rose at {fails[0] * 1e6:.3f} us, after {bound * 1e6:.3f} us")
    if signals["locked"].any():
        failures.append("locked rose")
    if not signals["cal_fail"][signals["time"] >= fails[0]].all():
        failures.append("cal_fail fell again")
    if not pumps_off(signals, fails[0] + 10e-9):
        failures.append("a pump stayed on or the preset opened after cal_fail")
    return failures, {"cal_fail_at": fails[0]}


def check_no_lock(signals):
    failures = []
    if signals["locked"].any():
        failures.append("locked rose")
    fails = rises(signals, "cal_fail")
    if len(fails) == 0:
        failures.append("the retries did not end in cal_fail")
        return failures, {}
    if not pumps_off(signals, fails[0] + 10e-9):
        failures.append("a pump stayed on or the preset opened after cal_fail")
    return failures, {"cal_fail_at": fails[0], "handovers": len(rises(signals, "ss_en"))}


def check_held(signals, cycles, period):
    failures = []
    locks = rises(signals, "locked")
    if len(locks) == 0:
        return ["locked never rose"], {}
    held = signals["time"][-1] - locks[0]
    if held < cycles * period:
        failures.append(f"lock held for only {held / period:.0f} cycles of the run")
    if signals["lol"].any():
        failures.append("lol was raised")
    if not signals["locked"][signals["time"] >= locks[0]].all():
        failures.append("locked fell")
    return failures, {"locked_at": locks[0], "held_cycles": held / period}


def check_relock(signals, step):
    failures = []
    before = signals["time"] < step
    if not signals["locked"][before].any():
        return ["no lock before the step"], {}
    if signals["lol"][before].any():
        failures.append("lol before the step")
    lols = rises(signals, "lol")
    lols = lols[lols >= step]
    if len(lols) == 0:
        failures.append("lol did not rise after the step")
        return failures, {}
    drops = falls(signals, "locked")
    drops = drops[drops >= step]
    if len(drops) == 0:
        failures.append("locked did not fall after the step")
        return failures, {"lol_at": lols[0]}
    again = rises(signals, "locked")
    again = again[again > drops[0]]
    if len(again) == 0:
        failures.append("no lock again after the step")
        return failures, {"lol_at": lols[0]}
    if not at(signals, "locked", signals["time"][-1]):
        failures.append("locked fell again after recovery")
    return failures, {"lol_at": lols[0], "relocked_at": again[0]}


def check_reads(signals, expected):
    """Register reads against their expected values, given as (time, value) pairs."""
    failures = []
    reads = []
    for time, value in expected:
        read = word(signals, time)
        reads.append(f"0x{read:02x}")
        if read != value:
            failures.append(f"read 0x{read:02x} at {time * 1e9:.1f} ns, not 0x{value:02x}")
    return failures, {"reads": " ".join(reads)}


# cycle-exact checks, on words read in the middle of every reference cycle

PRESET, ACQUIRE, HANDOVER, LOCKING, LOCKED, RETRY = 0, 5, 6, 7, 8, 9
STATUS = ["r7", "r6", "r5", "r4"]
BAND = ["band2", "band1", "band0"]


def cycle_words(signals, names, period):
    """The word of the named outputs, first name the msb, in the middle of every reference cycle.

    Cycle k begins on the falling reference edge at k * period, so its word is read at
    (k + 0.5) * period, clear of the outputs' changes just after that edge.
    """
    missing = [name for name in names if name not in signals]
    if missing:
        raise LogicError(f"no signal {', '.join(missing)}")
    time = signals["time"]
    cycles = int(np.floor(time[-1] / period - 0.5)) + 1
    if time[0] > 0.5 * period or cycles < 2:
        raise LogicError("the table does not cover two reference cycles")
    index = np.searchsorted(time, (np.arange(cycles) + 0.5) * period, side="right") - 1
    words = np.zeros(cycles, dtype=int)
    for name in names:
        words = 2 * words + signals[name][index].astype(int)
    return words


def runs(words):
    """(value, first cycle, length) of every run of equal words."""
    words = np.asarray(words)
    if words.size == 0:
        raise LogicError("no words")
    changes = np.flatnonzero(np.diff(words)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [words.size]))
    return [(int(words[start]), int(start), int(end - start)) for start, end in zip(starts, ends)]


def search_starts(bands):
    """Cycles in which a band search sets its first trial, band 4, from band 0."""
    bands = np.asarray(bands)
    return np.flatnonzero((bands[:-1] == 0) & (bands[1:] == 4)) + 1


def check_restarts(bands, expected_band, restarts, chosen_after, spacing, window):
    """Band searches restarted at every phase of the count window.

    Each search must choose expected_band, read chosen_after cycles after its first trial. A
    restart written at phase i of the window after a search's check window began starts the next
    search spacing + i cycles after that search, and every phase must be met once.
    """
    starts = search_starts(bands)
    if len(starts) != restarts + 1:
        return [f"{len(starts)} band searches, not {restarts + 1}"], {"searches": len(starts)}
    if starts[-1] + chosen_after >= len(bands):
        return ["the run ended before the last search chose its band"], {"searches": len(starts)}
    failures = []
    chosen = [int(bands[start + chosen_after]) for start in starts]
    wrong = [index for index, band in enumerate(chosen) if band != expected_band]
    for index in wrong:
        failures.append(f"search {index} chose band {chosen[index]}, not {expected_band}")
    phases = np.diff(starts) - spacing
    if sorted(phases.tolist()) != list(range(window)):
        failures.append(f"the restarts met {len(set(phases.tolist()) & set(range(window)))} "
                        f"of the {window} window phases")
    return failures, {"searches": len(starts), "wrong_bands": len(wrong)}


def check_lol_search(states, bands, expected_band, phase, window, chosen_after, lock_attempts):
    """A new band search after a loss of lock that ends the third attempt.

    The preset that starts it must come phase cycles, modulo window, after the first
    acquisition, whose windows run unbroken until then, and the search must choose
    expected_band, read chosen_after cycles after the preset began.
    """
    sequence = runs(states)
    first = next((start for value, start, _ in sequence if value == ACQUIRE), None)
    if first is None:
        return ["no acquisition"], {}
    qualifications = [start for value, start, _ in sequence if value == LOCKING]
    locks = [start for value, start, _ in sequence if value == LOCKED]
    if not locks:
        return ["no lock"], {"qualifications": len(qualifications)}
    presets = [start for value, start, _ in sequence if value == PRESET and start > locks[0]]
    if not presets:
        return ["no preset after lock"], {"qualifications": len(qualifications)}
    start = presets[0]
    info = {"qualifications": len(qualifications), "preset_phase": (start - first) % window}
    failures = []
    if len(qualifications) != lock_attempts:
        failures.append(f"{len(qualifications)} lock qualifications, not {lock_attempts}")
    if any(value == PRESET and first < begin < start for value, begin, _ in sequence):
        failures.append("a preset came between the first acquisition and the loss of lock")
    if states[start - 1] != LOCKED:
        failures.append(f"the preset followed state {states[start - 1]}, not lock")
    if info["preset_phase"] != phase:
        failures.append(f"the preset came at window phase {info['preset_phase']}, not {phase}")
    if start + chosen_after >= len(bands):
        failures.append("the run ended before the search chose its band")
        return failures, info
    info["band"] = int(bands[start + chosen_after])
    if info["band"] != expected_band:
        failures.append(f"the search chose band {info['band']}, not {expected_band}")
    return failures, info


def check_attempt_return(states, limit):
    """An acquisition that completes on its last cycle, a return from the handover, and the
    attempt after it, which must end in a retry after exactly limit cycles."""
    sequence = runs(states)
    index = next((i for i, (value, _, _) in enumerate(sequence) if value == ACQUIRE), None)
    if index is None or index + 2 >= len(sequence):
        return ["no acquisition, handover and return to acquisition"], {}
    first, settle, back = sequence[index], sequence[index + 1], sequence[index + 2]
    info = {"first_cycles": first[2]}
    if first[2] != limit or settle[0] != HANDOVER:
        return [f"acquisition ended after {first[2]} cycles in state {settle[0]}, "
                f"not after {limit} in the handover"], info
    if back[0] != ACQUIRE:
        return [f"the handover went to state {back[0]}, not back to acquisition"], info
    info["return_cycles"] = back[2]
    if index + 3 == len(sequence):
        return [f"the attempt after the return had not ended after {back[2]} cycles, "
                f"at the end of the run"], info
    after = sequence[index + 3][0]
    if after != RETRY or back[2] != limit:
        return [f"the attempt after the return ended after {back[2]} cycles in state {after}, "
                f"not after {limit} in a retry"], info
    return [], info


def edge_spread(time, voltage, level, start, grid):
    """Peak-to-peak and rms spread of the rising edges after start against a grid of period grid."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise LogicError("edge spread needs a waveform")
    above = voltage >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    edges = edges[edges >= start]
    if edges.size < 16:
        raise LogicError(f"only {edges.size} edges after {start:g} s")
    offsets = (edges / grid + 0.5) % 1.0 - 0.5
    return np.ptp(offsets) * grid, np.std(offsets) * grid


def build_model(folder, timeout=300):
    """Compile the model's Verilog-A ring and filter with OpenVAF, for any CPU."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    built = []
    for name in ("ring", "filter"):
        target = folder / f"{name}.osdi"
        command = [tool("openvaf"), "--target_cpu", "generic", str(ROOT / "model" / f"{name}.va"),
                   "-o", str(target)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"openvaf timed out on {name}.va") from error
        if result.returncode != 0 or not target.exists():
            raise LogicError(f"openvaf did not build {name}.osdi: {result.stderr.strip()[-300:]}")
        built.append(target)
    return built
