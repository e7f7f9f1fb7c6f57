"""Self-checking bench of major_ctrl, run through d_cosim inside a behavioural loop."""

import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import logic, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 4e-9
MAX_STEP = 20e-12
RESET_END = 20e-9
JITTER_PP_MIN = 200e-12

# ring frequencies at vmid are fband0 * 0.885**band, and the target is 4 GHz
CASES = [
    ("lock", dict(fband0=6.0e9), 3.5e-6),
    ("band3_low", dict(fband0=5.714e9), 3.5e-6),
    ("band3_high", dict(fband0=5.830e9), 3.5e-6),
    ("beyond_band7", dict(fband0=12.0e9), 1.2e-6),
    ("beyond_band0", dict(fband0=3.2e9), 1.2e-6),
    ("ring_off", dict(fband0=6.0e9, offset_ss=0.0075, gss=0), 9e-6),
    ("jitter", dict(fband0=6.0e9, jitter=150e-12), 5e-6),
    ("step", dict(fband0=6.0e9, tstep=2.6e-6, fstep=0.02), 5.5e-6),
    ("register", dict(addr=2, wdata=0xA5, twrite=400.5e-9), 0.5e-6),
]
DEFAULTS = dict(fband0=6.0e9, offset_ss=0, gss=0.1e-6, jitter=0, tstep=1, fstep=0,
                addr=5, wdata=0, twrite=1)


def simulate(folder, library, name, values, stop):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / "logic.sp", run / "logic.sp")
    shutil.copy(library, run / "major_ctrl.so")
    params = dict(DEFAULTS, **values)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines.append(f".csparam tstop={stop:.6g}")
    (run / "logic_case.inc").write_text("* written by benches/logic.py\n" + "\n".join(lines) + "\n")
    spice.run((run / "logic.sp").read_text(), run, "logic")
    table = spice.read_table(run / "logic.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the run ended at {table['time'][-1]:g} s")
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
        failures, info = logic.check_relock(signals, step=2.6e-6)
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
    unknown = set(names) - {name for name, _, _ in CASES}
    if unknown:
        print(f"logic: no case {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    folder = spice.workdir("build/logic")
    try:
        library = logic.build_cosim(folder / "cosim")
    except logic.LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"max_step_ps = {MAX_STEP * 1e12:g}")
    failed = 0
    for name, values, stop in CASES:
        if names and name not in names:
            continue
        try:
            signals = simulate(folder, library, name, values, stop)
        except (spice.SimulationError, logic.LogicError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        failures, info = judge(name, signals)
        failed += bool(failures)
        outcome = "pass" if not failures else "FAIL (" + "; ".join(failures) + ")"
        print(f"case {name}: {outcome}; {describe(info)}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
