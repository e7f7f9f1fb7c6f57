"""Self-checking bench of major_ctrl, run through d_cosim in the model's behavioural loop
and in a loop of the bench's own."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import logic, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 4e-9
RESET_END = 20e-9
JITTER_PP_MIN = 200e-12
STEP_TIME = 2.6e-6

# The model's loop runs at its first-cut tt tuning (band 3 at 4.28 GHz against a 4 GHz target),
# scaled by fscale. Its ring has no input for an offset or a step, so those cases, the band 3 pair
# and a second jitter case run in the bench's own loop, where vmid frequencies are
# fband0 * 0.885**band.
CASES = [
    ("model", "lock", dict(fscale=1.0), 3.5e-6),
    ("model", "beyond_band7", dict(fscale=2.0), 1.2e-6),
    ("model", "beyond_band0", dict(fscale=0.5), 1.2e-6),
    ("model", "register", dict(addr=2, wdata=0xA5, twrite=402.5e-9), 0.5e-6),
    ("model", "jitter", dict(jitter_span=0.3), 4.6e-6),
    ("own", "band3_low", dict(fband0=5.714e9), 3.5e-6),
    ("own", "band3_high", dict(fband0=5.830e9), 3.5e-6),
    ("own", "ring_off", dict(fband0=6.0e9, offset_ss=0.0075, gss=0), 9e-6),
    ("own", "jitter", dict(fband0=6.0e9, jitter=150e-12), 5e-6),
    ("own", "step", dict(fband0=6.0e9, tstep=STEP_TIME, fstep=0.02), 5.5e-6),
]
DEFAULTS = dict(fband0=6.0e9, offset_ss=0, gss=0.1e-6, jitter=0, tstep=1, fstep=0,
                fscale=1.0, kscale=1.0, kss=0.0585e-6, jitter_span=0, addr=5, wdata=0, twrite=1)
DECKS = {"model": "logic_model.sp", "own": "logic_own.sp"}
MAX_STEPS = {"model": float(os.environ.get("MAJOR_MODEL_STEP", 5e-12)), "own": 20e-12}
MODEL_FILES = ["major_model.sp", "pulser.sp", "sspd.sp", "sscp.sp", "divider.sp", "pfd.sp", "cp.sp"]


def simulate(folder, library, osdi, loop, name, values, stop):
    run = Path(folder) / f"{loop}_{name}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / DECKS[loop], run / "logic.sp")
    shutil.copy(library, run / "major_ctrl.so")
    if loop == "model":
        (run / "model").mkdir(exist_ok=True)
        for path in osdi:
            shutil.copy(path, run / path.name)
        for file in MODEL_FILES:
            shutil.copy(HERE.parent / "model" / file, run / "model" / file)
    params = dict(DEFAULTS, **values)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines.append(f".csparam tstop={stop:.6g}")
    lines.append(f".csparam maxstep={MAX_STEPS[loop]:.6g}")
    (run / "logic_case.inc").write_text("* written by benches/logic.py\n" + "\n".join(lines) + "\n")
    spice.run((run / "logic.sp").read_text(), run, "logic")
    table = spice.read_table(run / "logic.txt")
    if table["time"][-1] < stop - 0.2e-9:
        raise spice.SimulationError(f"{loop} {name}: the run ended at {table['time'][-1]:g} s")
    signals = logic.levels(table, VDD)
    signals["fbk8_voltage"] = table["v(fbk8)"]
    return signals


def judge(name, signals):
    if name == "lock" or name.startswith("band3"):
        failures, info = logic.check_lock(signals, expected_band=3)
        if "locked_at" in info:
            info["lock_us"] = (info.pop("locked_at") - RESET_END) * 1e6
    elif name.startswith("beyond"):
        failures, info = logic.check_cal_fail(signals, bound=1e-6)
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
    else:
        failures, info = logic.check_register(signals, before=390e-9, after=420e-9,
                                              reset_value=0x20, written=0xA5)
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


def main(names):
    known = {f"{loop}_{name}" for loop, name, _, _ in CASES}
    unknown = set(names) - known
    if unknown:
        print(f"logic: no case {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    folder = spice.workdir("build/logic")
    try:
        library = logic.build_cosim(folder / "cosim")
        osdi = logic.build_model(folder / "osdi")
    except logic.LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    failed = 0
    for loop, name, values, stop in CASES:
        if names and f"{loop}_{name}" not in names:
            continue
        try:
            signals = simulate(folder, library, osdi, loop, name, values, stop)
        except (spice.SimulationError, logic.LogicError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        failures, info = judge(name, signals)
        failed += bool(failures)
        outcome = "pass" if not failures else "FAIL (" + "; ".join(failures) + ")"
        print(f"case {loop} {name}: {outcome}; max step {MAX_STEPS[loop] * 1e12:g} ps; "
              f"{describe(info)}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
