"""CPU of a sign-off run, from the cpu_s line that every command bench prints last, scaled to the
host of the sign-off run at 93cad42 by the host-speed decks of major.speed.

    python3 -m major.cpu build/signoff/major build/speed/speed.json doc/cpu.md
"""

import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

# targets on the host of the run at 93cad42: the rows' scaled core-minutes (limit and aim), the
# faults' scaled wall, and CI's wall on a host WALL_SPEED times slower
ROWS_LIMIT = 300
ROWS_AIM = 280
FAULTS_LIMIT = 5
WALL_SPEED = 2.4
WALL_LIMIT = 115
SPEEDS = (1.0, 2.0, 2.4, 2.7)

# the flow and its fault while they are not in the run: scaled core-minutes of the rows, and
# scaled minutes of wall on their share of the cores
FLOW_BENCH = "flow"
FLOW_MINUTES = 10
FLOW_FAULT_MINUTES = 4

CI_MINUTES = 120
CI_CORES = 8

# scaled core-minutes of each bench and fault in the CI run at c08fa5e (host speed 1.244), the
# figures before the sign-off's cost cut, and that run's faults' wall in scaled minutes
BEFORE_RUN = "c08fa5e"
BEFORE = {"loop": 147.4, "acquire": 40.3, "ring": 35.5, "jitter": 28.4, "model": 25.8,
          "pump": 21.8, "spur": 15.1, "phases": 12.7, "logic_sequence": 9.9, "pfd": 5.0,
          "bias": 4.6, "logic": 3.1, "reset": 0.0}
BEFORE_FAULTS = {"logic_count_edge": 2.9, "ring_bypass_to_ground": 3.0,
                 "sscp_degeneration_decade": 21.1}
BEFORE_FAULT_WALL = 10.6

# CPU seconds of each host-speed deck on the host of the sign-off run at 93cad42. That host is
# gone, so they were estimated on 2026-12-22 on an 8-core host that other runs shared (load
# average 8 to 17). There the benches whose circuits and code did not change since 93cad42 (pfd
# at tt, ss and ff, bias at tt and ss, ring and model at tt, both wire settings) took 2.12 to 2.76
# times their cpu_s in that run, median 2.33 over 14 points. Each baseline is the median CPU of
# five runs of its deck there (ring 73.9 to 94.2 s, settle 151.8 to 172.3 s, pfd 90.2 to
# 108.2 s) divided by 2.33.
BASELINE = {"ring": 35.3, "settle": 66.7, "pfd": 40.5}
BASELINE_NOTE = (
    "The host of the run at 93cad42 is gone, so the baselines were estimated on 2026-12-22 on an "
    "8-core host that other runs shared (load average 8 to 17). There the benches whose circuits "
    "and code did not change since 93cad42 took these multiples of their CPU in that run (wire 1 "
    "and 2): pfd 2.16 and 2.32 at tt, 2.76 and 2.52 at ss, 2.62 and 2.60 at ff, bias 2.19 and "
    "2.12 at tt, 2.32 and 2.34 at ss, ring 2.61 and 2.68 at tt, model 2.33 and 2.21 at tt. Their "
    "median, 2.33, is taken as that host's speed, and each baseline is the median CPU of five "
    "runs of its deck there divided by it (ring 73.9 to 94.2 s, settle 151.8 to 172.3 s, pfd "
    "90.2 to 108.2 s). A deck's CPU thus moved by up to 27% between runs on a shared host, which "
    "the spread of the ratios shows.")

FIGURE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)


class CpuError(ValueError):
    pass


def cpu_of(log):
    """CPU seconds of one bench run, the last cpu_s line of its command.log."""
    log = Path(log)
    if not log.exists():
        raise CpuError(f"{log} is missing")
    values = FIGURE.findall(log.read_text(errors="replace"))
    if not values:
        raise CpuError(f"{log} holds no cpu_s line")
    try:
        value = float(values[-1])
    except ValueError as error:
        raise CpuError(f"{log}: cpu_s is {values[-1]!r}") from error
    if not value >= 0:
        raise CpuError(f"{log}: cpu_s is {value!r}")
    return value


def bench_runs(spec):
    """{bench: {point: CPU seconds}} from spec/BENCH/POINT/command.log."""
    runs = defaultdict(dict)
    for log in sorted(Path(spec).glob("*/*/command.log")):
        runs[log.parent.parent.name][log.parent.name] = cpu_of(log)
    if not runs:
        raise CpuError(f"no bench run under {spec}")
    return dict(runs)


def fault_runs(faults):
    """{fault: {"bench point": CPU seconds}} from faults/FAULT/run/spec/BENCH/POINT/command.log."""
    runs = defaultdict(dict)
    for log in sorted(Path(faults).glob("*/run/spec/*/*/command.log")):
        fault = log.relative_to(faults).parts[0]
        runs[fault][f"{log.parent.parent.name} {log.parent.name}"] = cpu_of(log)
    return dict(runs)


def check_seconds(report, name):
    checks = report.get("checks", {})
    if name not in checks or not isinstance(checks[name].get("seconds"), (int, float)):
        raise CpuError(f"report.json gives no wall time of {name}")
    return float(checks[name]["seconds"])


def reference_cpu(path, names=None):
    """{deck: CPU seconds} of the host-speed decks of this run, from major.speed's file."""
    names = list(BASELINE) if names is None else list(names)
    path = Path(path)
    if not path.exists():
        raise CpuError(f"{path} is missing, so the host speed is unknown")
    try:
        decks = json.loads(path.read_text())["decks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CpuError(f"{path} is not a host-speed file") from error
    if not isinstance(decks, dict):
        raise CpuError(f"{path} is not a host-speed file")
    cpu = {}
    for name in names:
        value = decks.get(name, {}).get("cpu_s") if isinstance(decks.get(name), dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CpuError(f"{path} gives no CPU of the {name} deck")
        if not (math.isfinite(value) and value > 0):
            raise CpuError(f"{path}: CPU of the {name} deck is {value!r}")
        cpu[name] = float(value)
    return cpu


def host_speed(cpu, baseline=None):
    """Each deck's CPU over its baseline, their median (the host speed) and their spread."""
    baseline = BASELINE if baseline is None else baseline
    if set(cpu) != set(baseline):
        raise CpuError(f"decks {sorted(cpu)} do not match the baselines {sorted(baseline)}")
    if not all(value > 0 for value in baseline.values()):
        raise CpuError("a baseline is not positive")
    ratios = {name: cpu[name] / baseline[name] for name in baseline}
    return dict(cpu=dict(cpu), baseline=dict(baseline), ratios=ratios,
                speed=statistics.median(ratios.values()), least=min(ratios.values()),
                largest=max(ratios.values()))


def summary(folder, speed_file, baseline=None):
    """Every figure of the table: bench and fault CPU, wall times, the host speed and the
    totals, measured and scaled to the host of the run at 93cad42."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.exists():
        raise CpuError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CpuError(f"{path} is not JSON") from error
    benches = bench_runs(folder / "spec")
    faults = fault_runs(folder / "faults") if (folder / "faults").exists() else {}
    baseline = BASELINE if baseline is None else baseline
    host = host_speed(reference_cpu(speed_file, baseline), baseline)
    bench_total = sum(sum(points.values()) for points in benches.values())
    fault_total = sum(sum(points.values()) for points in faults.values())
    total = (bench_total + fault_total) / 60
    return dict(verdict=report.get("verdict"), benches=benches, faults=faults, host=host,
                spec_wall=check_seconds(report, "spec"),
                fault_wall=check_seconds(report, "faults") if faults else 0.0,
                bench_minutes=bench_total / 60, fault_minutes=fault_total / 60,
                total_minutes=total, scaled_minutes=total / host["speed"],
                scaled_high=total / host["least"], scaled_low=total / host["largest"])


def budget(figures):
    """The rows' scaled core-minutes and the faults' scaled wall against their targets."""
    speed = figures["host"]["speed"]
    rows = figures["bench_minutes"] / speed
    faults = figures["fault_wall"] / 60 / speed
    return dict(rows=rows, rows_low=figures["bench_minutes"] / figures["host"]["largest"],
                rows_high=figures["bench_minutes"] / figures["host"]["least"],
                within_limit=rows <= ROWS_LIMIT, within_aim=rows <= ROWS_AIM,
                faults=faults, faults_within=faults <= FAULTS_LIMIT)


def flow_built(figures):
    """Whether the run holds the flow's bench and a fault that reruns it."""
    bench = FLOW_BENCH in figures["benches"]
    fault = any(run.split()[0] == FLOW_BENCH for runs in figures["faults"].values() for run in runs)
    return bench, fault


def prediction(figures, rest_seconds, cores):
    """CI's wall in scaled minutes and at each of SPEEDS: the rows' scaled CPU over the cores
    that the run kept busy, the longest fault at its share of the cores, and the rest of
    .ci/run, with the flow and its fault added while the run lacks them."""
    if not (isinstance(cores, int) and cores > 0):
        raise CpuError(f"{cores!r} cores")
    if not (isinstance(rest_seconds, (int, float)) and math.isfinite(rest_seconds)
            and rest_seconds >= 0):
        raise CpuError(f"the rest of .ci/run took {rest_seconds!r} s, so its start is wrong")
    if not figures["spec_wall"] > 0:
        raise CpuError("the rows took no wall time")
    speed = figures["host"]["speed"]
    busy = figures["bench_minutes"] * 60 / figures["spec_wall"]
    bench_built, fault_built = flow_built(figures)
    flow = 0 if bench_built else FLOW_MINUTES
    rows = (figures["bench_minutes"] / speed + flow) / busy

    count = len(figures["faults"]) + (0 if fault_built else 1)
    share = max(1, cores // count)
    faults = {name: sum(runs.values()) / 60 / speed / min(share, len(runs))
              for name, runs in figures["faults"].items()}
    if not fault_built:
        faults["the flow's fault (not built)"] = FLOW_FAULT_MINUTES
    longest = max(faults, key=faults.get) if faults else None
    fault_wall = faults[longest] if faults else 0.0

    rest = rest_seconds / 60 / speed
    total = rows + fault_wall + rest
    walls = {factor: factor * total for factor in SPEEDS}
    return dict(busy=busy, flow=flow, rows=rows, share=share, longest=longest,
                fault_wall=fault_wall, rest=rest, total=total, walls=walls,
                within=WALL_SPEED * total <= WALL_LIMIT)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def cost_rows(runs, before, speed):
    """A table row for each bench or fault, costliest first, then those of the earlier run that
    this run lacks."""
    rows = []
    for name, points in sorted(runs.items(), key=lambda item: -sum(item[1].values())):
        cells = ", ".join(f"{point} {value:.0f} ({value / speed:.0f})"
                          for point, value in sorted(points.items()))
        minutes = sum(points.values()) / 60
        earlier = f"{before[name]:.1f}" if name in before else "not run"
        rows.append(f"| {name} | {len(points)} | {cells} | {minutes:.1f} | {minutes / speed:.1f} "
                    f"| {earlier} |")
    for name in sorted(set(before) - set(runs)):
        rows.append(f"| {name} | 0 | not run | 0.0 | 0.0 | {before[name]:.1f} |")
    return rows


def render(figures, source, speed_file, revision, predicted=None, cores=None):
    host = figures["host"]
    speed = host["speed"]
    lines = ["# CPU of the sign-off run", "",
             f"Generated by `python3 -m major.cpu` from the sign-off run in {source} and the "
             f"host-speed decks in {speed_file} at commit {revision} (verdict "
             f"{figures['verdict']}). Edit the generator, not this file. Each figure is the cpu_s "
             "line of a bench run (its own process and every ngspice run under it). Scaled "
             "figures are divided by the host speed below, so that they read as on the host of "
             "the sign-off run at 93cad42, on which the budget is set.", "",
             "## Host speed", "",
             "The host speed is the median ratio of the CPU of three fixed decks (speed/) to "
             "their CPU on the host of the run at 93cad42. The decks are frozen copies of the "
             "ring bench's circuit, ten cycles of the settling run and a slice of the pfd "
             "bench, so no design change moves them.", "",
             "| Deck | CPU here (s) | Baseline (s) | Ratio |", "|---|---|---|---|"]
    for name in host["baseline"]:
        lines.append(f"| {name} | {host['cpu'][name]:.1f} | {host['baseline'][name]:.1f} | "
                     f"{host['ratios'][name]:.3f} |")
    lines += ["", f"Host speed {speed:.3f} (median), spread {host['least']:.3f} to "
              f"{host['largest']:.3f}.", "", BASELINE_NOTE, "",
              "## Benches and faults", "",
              f"The last column gives each bench's and fault's scaled core-minutes in the CI run "
              f"at {BEFORE_RUN}, before the cost cut.", "",
              "| Bench | Points | CPU of each point, scaled in parentheses (s) | Core-minutes | "
              f"Scaled | Scaled at {BEFORE_RUN} |", "|---|---|---|---|---|---|"]
    lines += cost_rows(figures["benches"], BEFORE, speed)
    lines += ["", "| Fault | Runs | CPU of each run, scaled in parentheses (s) | Core-minutes | "
              f"Scaled | Scaled at {BEFORE_RUN} |", "|---|---|---|---|---|---|"]
    lines += cost_rows(figures["faults"], BEFORE_FAULTS, speed)
    total = figures["total_minutes"]
    wall = (figures["spec_wall"] + figures["fault_wall"]) / 60
    lines += ["", "| Total | Core-minutes | Scaled | Wall time (min) |", "|---|---|---|---|",
              f"| rows | {figures['bench_minutes']:.1f} | {figures['bench_minutes'] / speed:.1f} | "
              f"{figures['spec_wall'] / 60:.1f} |",
              f"| faults | {figures['fault_minutes']:.1f} | {figures['fault_minutes'] / speed:.1f} | "
              f"{figures['fault_wall'] / 60:.1f} |",
              f"| whole run | {total:.1f} | {figures['scaled_minutes']:.1f} | {wall:.1f} |", ""]

    # budget
    judged = budget(figures)
    lines += ["## Budget", "",
              f"The rows took {figures['bench_minutes']:.1f} core-minutes here, "
              f"{judged['rows']:.1f} scaled ({judged['rows_low']:.1f} to "
              f"{judged['rows_high']:.1f} over the spread of the ratios), against "
              f"{sum(BEFORE.values()):.1f} at {BEFORE_RUN}: "
              f"{'within' if judged['within_limit'] else 'over'} the limit of {ROWS_LIMIT} and "
              f"{'within' if judged['within_aim'] else 'over'} the aim of {ROWS_AIM}. The faults "
              f"took {figures['fault_wall'] / 60:.1f} minutes of wall, {judged['faults']:.1f} "
              f"scaled, against {BEFORE_FAULT_WALL:g} at {BEFORE_RUN}: "
              f"{'within' if judged['faults_within'] else 'over'} the limit of {FAULTS_LIMIT}."]
    if not judged["within_aim"]:
        parts = sorted(((sum(p.values()) / 60 / speed, name)
                        for name, p in figures["benches"].items()), reverse=True)[:3]
        lines.append("The largest rows, scaled, are "
                     + ", ".join(f"{name} ({minutes:.0f})" for minutes, name in parts) + ".")
    if predicted is not None:
        lines += ["", "## Predicted wall of CI", "",
                  f"The prediction takes the rows' scaled CPU over the {predicted['busy']:.2f} "
                  f"cores that the run kept busy (their CPU over their wall), the longest fault "
                  f"at its share of {predicted['share']} cores, and the rest of .ci/run, each as "
                  f"measured in this run and scaled. While the flow is not in the run, it counts "
                  f"as {FLOW_MINUTES} scaled core-minutes of the rows and its fault as "
                  f"{FLOW_FAULT_MINUTES} scaled minutes of wall. A slower host is taken to have "
                  f"as many cores as this one ({cores}).", "",
                  "| Part | Scaled minutes of wall |", "|---|---|",
                  f"| rows{' with the flow' if predicted['flow'] else ''} | "
                  f"{predicted['rows']:.1f} |",
                  f"| longest fault ({predicted['longest'] or 'none'}) | "
                  f"{predicted['fault_wall']:.1f} |",
                  f"| rest of .ci/run | {predicted['rest']:.1f} |",
                  f"| whole | {predicted['total']:.1f} |", "",
                  "| Host speed | Predicted wall (min) |", "|---|---|"]
        lines += [f"| {factor:g} | {wall:.0f} |" for factor, wall in predicted["walls"].items()]
        lines += ["", f"At a host speed of {WALL_SPEED:g} the predicted wall is "
                  f"{WALL_SPEED * predicted['total']:.0f} minutes: "
                  f"{'within' if predicted['within'] else 'over'} the {WALL_LIMIT} allowed, "
                  f"of CI's {CI_MINUTES}."]
    lines += ["", f"CI's {CI_MINUTES} minutes are planned for {CI_CORES} cores, on which this run "
              f"needs at least {total / CI_CORES:.0f} minutes of wall time here. On 2 cores it "
              f"needs at least {total / 2:.0f} minutes here and {figures['scaled_minutes'] / 2:.0f} "
              "on the host of the run at 93cad42, so "
              + ("a 2-core host cannot run this sign-off within them."
                 if total / 2 > CI_MINUTES else
                 f"a 2-core host as fast as this one could run it within them, and one "
                 f"{CI_MINUTES * 2 / total:.2f} times slower could not.")]
    return "\n".join(lines) + "\n"


def rest_of_run(figures, started, now=None):
    """Seconds of .ci/run outside the rows and the faults, from its start (epoch seconds, as
    text) to now."""
    try:
        started = float(started)
    except (TypeError, ValueError) as error:
        raise CpuError(f"the start of .ci/run is {started!r}, not a time") from error
    now = time.time() if now is None else now
    rest = now - started - figures["spec_wall"] - figures["fault_wall"]
    if not (math.isfinite(rest) and 0 <= rest <= CI_MINUTES * 60):
        raise CpuError(f"the rest of .ci/run comes to {rest:.0f} s, so its start is wrong")
    return rest


def main(argv):
    if len(argv) != 3:
        print("usage: MAJOR_CI_STARTED=EPOCH python3 -m major.cpu RUN_FOLDER SPEED_FILE "
              "OUTPUT.md", file=sys.stderr)
        return 2
    try:
        figures = summary(argv[0], argv[1])
        if "MAJOR_CI_STARTED" not in os.environ:
            raise CpuError("MAJOR_CI_STARTED is not set, so the rest of .ci/run is unknown")
        cores = os.cpu_count()
        predicted = prediction(figures, rest_of_run(figures, os.environ["MAJOR_CI_STARTED"]),
                               cores)
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    text = render(figures, argv[0], argv[1], commit(), predicted, cores)
    Path(argv[2]).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
