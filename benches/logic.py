"""Self-checking bench of major_ctrl, run through d_cosim in the model's behavioural loop."""

import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import logic, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 4e-9
RESET_END = 20e-9
JITTER_PP_MIN = 200e-12
TARGET = 4e9
BAND3 = 4.28e9
STEP_TIME = 2.6e-6
WORKERS = 2

# The model runs at its first-cut tt tuning (band 3 at 4.28 GHz against the 4 GHz target), scaled
# by fscale. The ring-offset case shifts the ring while ss_en is high, with the sub-sampling pump's
# gain at zero, and the step case shifts it from STEP_TIME on.
CASES = [
    ("lock", dict(), 3.5e-6),
    ("beyond_band7", dict(fscale=2.0), 1.2e-6),
    ("beyond_band0", dict(fscale=0.5), 1.2e-6),
    ("register", dict(addr=2, wdata=0xA5, twrite=402.5e-9), 0.5e-6),
    ("band3_low", dict(fscale=0.99 * TARGET / BAND3), 3.5e-6),
    ("band3_high", dict(fscale=1.01 * TARGET / BAND3), 3.5e-6),
    ("ring_off", dict(kss=0, ring_shift=0.0075, ring_shift_gated=1), 9e-6),
    ("jitter", dict(jitter_span=0.3), 4.6e-6),
    ("step", dict(ring_shift=0.02, ring_shift_time=STEP_TIME), 5.5e-6),
]
PARAMETERS = dict(fscale=1.0, kscale=1.0, kss=0.0585e-6, jitter_span=0, addr=5, wdata=0, twrite=1)
CONTROLS = dict(ring_shift=0, ring_shift_time=0, ring_shift_gated=0)
MAX_STEP = float(os.environ.get("MAJOR_MODEL_STEP", 5e-12))
MODEL_FILES = ["major_model.sp", "pulser.sp", "sspd.sp", "sscp.sp", "divider.sp", "pfd.sp", "cp.sp"]


def simulate(folder, library, osdi, name, values, stop):
    """Run one case in a folder of its own; return its signals and the CPU seconds of ngspice."""
    unknown = set(values) - set(PARAMETERS) - set(CONTROLS)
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
    controls.update(tstop=stop, maxstep=MAX_STEP)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines += [f".csparam {key}={value:.6g}" for key, value in controls.items()]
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
    known = {name for name, _, _ in CASES}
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

    # two cases at a time, the longest runs first
    chosen = [case for case in CASES if not names or case[0] in names]
    failed = 0
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = {name: pool.submit(simulate, folder, library, osdi, name, values, stop)
                for name, values, stop in sorted(chosen, key=lambda case: -case[2])}
        for name, _, _ in chosen:
            try:
                signals, cpu = runs[name].result()
            except (spice.SimulationError, logic.LogicError) as error:
                print(f"logic: {error}", file=sys.stderr)
                pool.shutdown(cancel_futures=True)
                return 1
            failures, info = judge(name, signals)
            failed += bool(failures)
            outcome = "pass" if not failures else "FAIL (" + "; ".join(failures) + ")"
            print(f"case {name}: {outcome}; max step {MAX_STEP * 1e12:g} ps; cpu {cpu:.0f} s; "
                  f"{describe(info)}", flush=True)
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
