"""Self-checking bench of major_ctrl, run through d_cosim in the model's behavioural loop."""

import math
import os
import shutil
import sys
import time
import zlib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import logic, loopfilter, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 4e-9
RESET_END = 20e-9
JITTER_PP_MIN = 200e-12
TARGET = 4e9
BAND3 = 4.28e9
STEP_TIME = 3.3e-6
RAMP = 20e-12

# Sequencer timing in reference cycles. Cycle k begins on the falling reference edge at k * PERIOD.
# A register written on that edge holds its new value from cycle k, a restart written on it starts
# the preset in cycle k + 1, and a wide flag present on it acts in cycle k + 2.
# The spans after a preset's first cycle are counted from that cycle: to the first band trial, to
# the band's last step, to the first cycle of the check window and to acquisition.
FIRST_PRESET = 6        # reset releases the logic on the second falling edge after rst_n rises
PRESET_SETTLE = 128     # the sequencer's PRESET_SETTLE
FIRST_TRIAL = PRESET_SETTLE
SEARCH_CHOSEN = PRESET_SETTLE + 114
CHECK_WINDOW = PRESET_SETTLE + 119
ACQUISITION = PRESET_SETTLE + 152
WINDOW = 32
ATTEMPT = 512
# a preset at this phase after acquisition ends a window on the first trial
STALE_PHASE = (27 - PRESET_SETTLE) % WINDOW
QUIET = 48              # spacing of injected flags that keep acquisition from completing
QUIET_REACHED = 67      # from a flag's cycle to the first in which acquisition can complete


def restart_writes(phases):
    """Restart writes, each at the given phase of the check window of the search before it."""
    writes, preset = [], FIRST_PRESET
    for phase in phases:
        cycle = preset + CHECK_WINDOW + phase
        writes.append((cycle, 0x0, 0x80))
        preset = cycle + 1
    return writes, preset


def quiet_breaks(first, last):
    """Flags every QUIET cycles from after first up to last, so that acquisition cannot complete
    before last + QUIET_REACHED."""
    return list(range(last, first, -QUIET))[::-1]


# the restarts, one at each window phase, and the end of the run after the last search
RESTARTS, LAST_PRESET = restart_writes(range(WINDOW))
RESTART_STOP = (LAST_PRESET + ACQUISITION + 4) * PERIOD

# The loss-of-lock case raises the wide flag in the first two lock qualifications, and once more
# after lock on a cycle that puts the third failure's preset at the window's end.
FIRST_ACQUISITION = FIRST_PRESET + ACQUISITION
LOCKED_BY = 1345        # the model locks near cycle 1280 after the slips, so a later lock still fits
LOSS = LOCKED_BY + (FIRST_ACQUISITION + STALE_PHASE - 2 - LOCKED_BY) % WINDOW
LOSS_STOP = (LOSS + 2 + ACQUISITION + 4) * PERIOD

# The register case writes the handover length on the first three falling edges after reset
# release and later, then sets the override during the search, which must show pending until a
# restart takes it.
SEARCH_START = FIRST_PRESET + PRESET_SETTLE
REGISTER_RESTART = SEARCH_START + 94
REGISTER_DONE = REGISTER_RESTART + 1 + PRESET_SETTLE
REGISTER_READS = [(0, 0x2), (SEARCH_START + 84, 0x3)]
REGISTER_WRITES = [(5, 0x2, 0x11), (6, 0x2, 0x22), (7, 0x2, 0x33), (SEARCH_START + 79, 0x2, 0xA5),
                   (SEARCH_START + 88, 0x1, 0x05), (SEARCH_START + 90, 0x0, 0x01),
                   (REGISTER_RESTART, 0x0, 0x81)]
REGISTER_EXPECTED = [(5.5, 0x2D), (6.5, 0x2D), (7.5, 0x33), (SEARCH_START + 75.5, 0x33),
                     (SEARCH_START + 83, 0xA5), (SEARCH_START + 89.5, 0x20),
                     (SEARCH_START + 91.5, 0x28), (SEARCH_START + 96.5, 0x08),
                     (REGISTER_DONE + 0.5, 0x50)]

# The wrap case keeps the first acquisition from completing until its last cycle, breaks the
# handover settle, and keeps the next attempt from completing.
HANDOVER_START = FIRST_ACQUISITION + ATTEMPT
RETURN = HANDOVER_START + 16
WRAP_FLAGS = (quiet_breaks(FIRST_ACQUISITION, FIRST_ACQUISITION + ATTEMPT - QUIET_REACHED)
              + [RETURN] + quiet_breaks(RETURN, RETURN + ATTEMPT + 24))
WRAP_STOP = (RETURN + 2 + ATTEMPT + 24) * PERIOD

# The model runs at its first-cut tt tuning (band 3 at 4.28 GHz against the 4 GHz target), scaled
# by fscale. The ring-offset case shifts the ring while ss_en is high, with the sub-sampling pump's
# gain at zero, and the step case shifts it from STEP_TIME on. The restart case holds the preset
# throughout, and the wrap case turns on counts and injected flags alone, so both run at a longer
# step, where only the counts matter.
CASES = [
    ("lock", dict(), 3.5e-6),
    ("beyond_band7", dict(fscale=2.0), 1.7e-6),
    ("beyond_band0", dict(fscale=0.5), 1.7e-6),
    ("register", dict(read=REGISTER_READS, writes=REGISTER_WRITES), (REGISTER_DONE + 7) * PERIOD),
    ("band3_low", dict(fscale=0.99 * TARGET / BAND3), 3.5e-6),
    ("band3_high", dict(fscale=1.01 * TARGET / BAND3), 3.5e-6),
    ("ring_off", dict(kss=0, ring_shift=0.0075, ring_shift_gated=1), 9.9e-6),
    ("jitter", dict(jitter_span=0.3), 5.4e-6),
    ("step", dict(ring_shift=0.02, ring_shift_time=STEP_TIME), 6e-6),
    ("restart", dict(writes=RESTARTS, step=40e-12), RESTART_STOP),
    ("loss_of_lock", dict(read=0x3, slips=1, inject=[LOSS]), LOSS_STOP),
    ("attempt_wrap", dict(read=0x3, inject=WRAP_FLAGS, step=40e-12), WRAP_STOP),
]
# The sign-off runs the cases as two benches, so that a fault caught in lock reruns only the
# short first group; with no group or case named, every case runs.
GROUPS = {
    "loop": ("lock", "beyond_band7", "beyond_band0", "jitter"),
    "sequence": ("register", "band3_low", "band3_high", "ring_off", "step", "restart",
                 "loss_of_lock", "attempt_wrap"),
}
PARAMETERS = dict(fscale=1.0, kscale=1.0, kss=0.0585e-6, jitter_span=0, slips=0)
CONTROLS = dict(ring_shift=0, ring_shift_time=0, ring_shift_gated=0)
STIMULUS = dict(read=0x5, writes=[], inject=[], step=5e-12)
MODEL_FILES = ["major_model.sp", "pulser.sp", "sspd.sp", "sscp.sp", "divider.sp", "pfd.sp", "cp.sp"]


def max_step(values):
    """The case's maximum step, or MAJOR_MODEL_STEP for every case when it is set."""
    if "MAJOR_MODEL_STEP" in os.environ:
        return float(os.environ["MAJOR_MODEL_STEP"])
    return values.get("step", STIMULUS["step"])


def pwl(base, segments):
    """A source that rests at base and takes each (start, end, level) of segments in turn; a
    segment that ends at infinity holds its level to the end of the run."""
    points = [(0.0, base)]
    level, free = base, 0.0
    for start, end, value in sorted((round(start, 12), round(end, 12), value)
                                    for start, end, value in segments):
        if start < free or free < start < free + 2 * RAMP or end < start + 2 * RAMP:
            raise logic.LogicError(f"stimulus segments overlap at {start:g} s")
        if start > free and level != base:
            points += [(free, level), (free + RAMP, base)]
            level = base
        if value != level:
            points += [(start, level), (start + RAMP, value)]
            level = value
        free = end
    if level != base and free < math.inf:
        points += [(free, level), (free + RAMP, base)]
    if len(points) == 1:
        return f"{base:g}"
    return "pwl(" + " ".join(f"{when:.10g} {value:g}" for when, value in points) + ")"


def port(read, writes, inject):
    """Sources of the register port and of the injected wide flags, as netlist lines.

    read is the address the port rests at, or (cycle, address) pairs for an address that changes,
    and writes holds (cycle, address, data). Address and data change half a period before a
    falling edge and hold for one period. A write raises reg_we from 1.5 ns before the edge that
    begins its cycle to 1.5 ns after it, and so does an injected flag on the wide input.
    """
    reads = [(0, read)] if isinstance(read, int) else sorted(read)
    written = {cycle: (address, data) for cycle, address, data in writes}
    if len(written) != len(writes) or reads[0][0] != 0:
        raise logic.LogicError("two writes in one cycle, or no address to rest at from cycle 0")
    last = max(list(written) + [cycle for cycle, _ in reads]) + 1

    def address(cycle):
        if cycle in written:
            return written[cycle][0]
        return [value for start, value in reads if start <= cycle][-1]

    def data(cycle):
        return written[cycle][1] if cycle in written else 0

    def line(value_of, bit):
        levels = [VDD * ((value_of(cycle) >> bit) & 1) for cycle in range(last + 1)]
        segments = [((cycle - 0.5) * PERIOD, (cycle + 0.5) * PERIOD if cycle < last else math.inf,
                     levels[cycle]) for cycle in range(1, last + 1)]
        return pwl(levels[0], segments)

    def pulses(cycles):
        edges = [cycle * PERIOD for cycle in cycles]
        return pwl(0.0, [(edge - 1.5e-9, edge + 1.5e-9, VDD) for edge in edges])

    lines = [f"vaddr{bit} a{bit} 0 {line(address, bit)}" for bit in reversed(range(4))]
    lines += [f"vdata{bit} w{bit} 0 {line(data, bit)}" for bit in reversed(range(8))]
    lines.append(f"vwe we 0 {pulses(written)}")
    lines.append(f"vinject inject 0 {pulses(inject)}")
    return lines


def simulate(folder, library, osdi, name, values, stop):
    """Run one case in a folder of its own; return its signals and the CPU seconds of ngspice."""
    unknown = set(values) - set(PARAMETERS) - set(CONTROLS) - set(STIMULUS)
    if unknown:
        raise logic.LogicError(f"{name}: no parameter {', '.join(sorted(unknown))}")
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / "logic_model.sp", run / "logic.sp")
    shutil.copy(library, run / "major_ctrl.so")
    (run / "model").mkdir(exist_ok=True)
    for path in osdi:
        shutil.copy(path, run / path.name)
    for file in MODEL_FILES:
        shutil.copy(HERE.parent / "model" / file, run / "model" / file)
    params = dict(PARAMETERS, **{key: value for key, value in values.items() if key in PARAMETERS})
    controls = dict(CONTROLS, **{key: value for key, value in values.items() if key in CONTROLS})
    stimulus = dict(STIMULUS, **{key: value for key, value in values.items() if key in STIMULUS})
    controls.update(tstop=stop, maxstep=max_step(values))
    r, c1, c2 = loopfilter.passives()
    params.update(filter_r=r, filter_c1=c1, filter_c2=c2)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines += [f".csparam {key}={value:.6g}" for key, value in controls.items()]
    lines += port(stimulus["read"], stimulus["writes"], stimulus["inject"])
    (run / "logic_case.inc").write_text("* written by benches/logic.py\n" + "\n".join(lines) + "\n")
    before = spice.child_cpu_seconds()
    spice.run((run / "logic.sp").read_text(), run, "logic")
    cpu = spice.child_cpu_seconds() - before
    table = spice.read_table(run / "logic.txt")
    if table["time"][-1] < stop - 0.2e-9:
        raise spice.SimulationError(f"{name}: the run ended at {table['time'][-1]:g} s")
    signals = logic.levels(table, VDD)
    signals["fbk8_voltage"] = table["v(fbk8)"]
    return signals, cpu


def judge(name, signals):
    if name == "lock" or name.startswith("band3"):
        failures, info = logic.check_lock(signals, expected_band=3)
        if "locked_at" in info:
            info["lock_us"] = (info.pop("locked_at") - RESET_END) * 1e6
    elif name.startswith("beyond"):
        failures, info = logic.check_cal_fail(signals, bound=1.5e-6)
    elif name == "ring_off":
        failures, info = logic.check_no_lock(signals)
    elif name == "jitter":
        failures, info = logic.check_held(signals, cycles=512, period=PERIOD)
        if "locked_at" in info:
            spread, rms = logic.edge_spread(signals["time"], signals["fbk8_voltage"], VDD / 2,
                                            info["locked_at"] + 4 * PERIOD, PERIOD / 4)
            info["edge_pp_ps"] = spread * 1e12
            info["edge_rms_ps"] = rms * 1e12
            if spread < JITTER_PP_MIN:
                failures.append(f"the divider edges spread only {spread * 1e12:.0f} ps in lock")
    elif name == "step":
        failures, info = logic.check_relock(signals, step=STEP_TIME)
    elif name == "restart":
        bands = logic.cycle_words(signals, logic.BAND, PERIOD)
        failures, info = logic.check_restarts(bands, 3, len(RESTARTS), SEARCH_CHOSEN - FIRST_TRIAL,
                                              CHECK_WINDOW + 1, WINDOW)
        counts = logic.cycle_words(signals, [f"r{bit}" for bit in reversed(range(8))], PERIOD)
        info["count_crc"] = f"{zlib.crc32(counts.astype(np.uint8).tobytes()):08x}"
    elif name == "loss_of_lock":
        states = logic.cycle_words(signals, logic.STATUS, PERIOD)
        bands = logic.cycle_words(signals, logic.BAND, PERIOD)
        failures, info = logic.check_lol_search(states, bands, 3, STALE_PHASE, WINDOW,
                                                SEARCH_CHOSEN, lock_attempts=3)
        if not signals["lol"].any():
            failures.append("lol was not raised")
        if signals["cal_fail"].any():
            failures.append("cal_fail was raised")
    elif name == "attempt_wrap":
        states = logic.cycle_words(signals, logic.STATUS, PERIOD)
        failures, info = logic.check_attempt_return(states, ATTEMPT)
    else:
        failures, info = logic.check_reads(signals, [(cycle * PERIOD, value)
                                                     for cycle, value in REGISTER_EXPECTED])
        info["band"] = logic.band(signals, (REGISTER_DONE + 0.5) * PERIOD)
        if info["band"] != 5:
            failures.append(f"band {info['band']} after the override, not 5")
    return failures, info


def describe(info):
    parts = []
    for key, value in info.items():
        if key.endswith("_at"):
            parts.append(f"{key} {value * 1e6:.3f} us")
        elif isinstance(value, float):
            parts.append(f"{key} {value:.3f}")
        else:
            parts.append(f"{key} {value}")
    return ", ".join(parts)


def workers(count):
    """One worker a case, bounded by the processors this process may run on."""
    usable = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return max(1, min(count, usable or 1, os.cpu_count() or 1))


def chosen_names(arguments):
    """Case names from the command line: one group, or case names; every case for none."""
    if len(arguments) == 1 and arguments[0] in GROUPS:
        return list(GROUPS[arguments[0]])
    known = {name for name, _, _ in CASES}
    unknown = set(arguments) - known
    if unknown:
        raise logic.LogicError(f"no case or group {', '.join(sorted(unknown))}")
    return list(arguments)


def main(arguments):
    try:
        names = chosen_names(arguments)
    except logic.LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    start, cpu_before = time.monotonic(), spice.cpu_seconds()
    folder = spice.workdir("build/logic")
    try:
        library = logic.build_cosim(folder / "cosim")
        osdi = logic.build_model(folder / "osdi")
    except logic.LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # every case in a process and a folder of its own, the longest first
    chosen = [case for case in CASES if not names or case[0] in names]
    failed, cases_cpu, broken = 0, 0.0, []
    with ProcessPoolExecutor(max_workers=workers(len(chosen))) as pool:
        runs = {name: pool.submit(simulate, folder, library, osdi, name, values, stop)
                for name, values, stop in sorted(chosen, key=lambda case: -case[2])}
        for name, values, _ in chosen:
            try:
                signals, cpu = runs[name].result()
                failures, info = judge(name, signals)
            except (spice.SimulationError, logic.LogicError) as error:
                print(f"logic: {error}", file=sys.stderr)
                broken.append(name)
                continue
            failed += bool(failures)
            cases_cpu += cpu
            outcome = "pass" if not failures else "FAIL (" + "; ".join(failures) + ")"
            print(f"case {name}: {outcome}; max step {max_step(values) * 1e12:g} ps; "
                  f"cpu {cpu:.0f} s; {describe(info)}", flush=True)
    if broken:
        print(f"logic: {len(broken)} cases did not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    # the pool's workers have been joined, so their CPU and their runs' count as children
    print(f"wall time {time.monotonic() - start:.0f} s with {workers(len(chosen))} workers, "
          f"cases {cases_cpu:.0f} s of CPU")
    print(f"failures = {failed}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_before:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
