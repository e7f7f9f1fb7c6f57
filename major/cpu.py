"""CPU of a sign-off run, from the cpu_s line that every command bench prints last, scaled to the
host of the sign-off run at 93cad42 by the host-speed decks of major.speed.

    python3 -m major.cpu build/signoff/major build/speed/speed.json doc/cpu.md
"""

import json
import math
import re
import statistics
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# scaled core-minutes of the whole run once every bench is built, and the share set aside for
# each bench not yet built; the limit now leaves those shares, and the aim 15 under it
LIMIT_BUILT = 275
UNBUILT = {"the flow with its fault": 15}
LIMIT = LIMIT_BUILT - sum(UNBUILT.values())
AIM = LIMIT - 15

CI_MINUTES = 120
CI_CORES = 8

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
    """The budget judged on the scaled total at the least ratio, the high end of its spread."""
    high = figures["scaled_high"]
    unbuilt = sum(UNBUILT.values())
    return dict(within_limit=high <= LIMIT, within_aim=high <= AIM, left=LIMIT_BUILT - high,
                unbuilt=unbuilt, room=LIMIT_BUILT - high >= unbuilt)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def render(figures, source, speed_file, revision):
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
              "| Bench | Points | CPU of each point, scaled in parentheses (s) | Core-minutes | "
              "Scaled |", "|---|---|---|---|---|"]
    for bench, points in sorted(figures["benches"].items(), key=lambda item: -sum(item[1].values())):
        cells = ", ".join(f"{point} {value:.0f} ({value / speed:.0f})"
                          for point, value in sorted(points.items()))
        minutes = sum(points.values()) / 60
        lines.append(f"| {bench} | {len(points)} | {cells} | {minutes:.1f} | "
                     f"{minutes / speed:.1f} |")
    lines += ["", "| Fault | Runs | CPU of each run, scaled in parentheses (s) | Core-minutes | "
              "Scaled |", "|---|---|---|---|---|"]
    for fault, points in sorted(figures["faults"].items()):
        cells = ", ".join(f"{point} {value:.0f} ({value / speed:.0f})"
                          for point, value in sorted(points.items()))
        minutes = sum(points.values()) / 60
        lines.append(f"| {fault} | {len(points)} | {cells} | {minutes:.1f} | "
                     f"{minutes / speed:.1f} |")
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
    high = figures["scaled_high"]
    lines += ["## Budget", "",
              f"The run took {total:.1f} core-minutes here, {figures['scaled_minutes']:.1f} scaled "
              f"({figures['scaled_low']:.1f} to {high:.1f} over the spread of the ratios). The "
              f"budget is judged on {high:.1f}, the scaled total at the least ratio: "
              f"{'within' if judged['within_limit'] else 'over'} the limit of {LIMIT} and "
              f"{'within' if judged['within_aim'] else 'over'} the aim of {AIM}."]
    if not judged["within_aim"]:
        parts = sorted(((sum(p.values()) / 60 / host["least"], name) for name, p in
                        list(figures["benches"].items()) + list(figures["faults"].items())),
                       reverse=True)[:3]
        lines.append("The largest parts, scaled at the least ratio, are "
                     + ", ".join(f"{name} ({minutes:.0f})" for minutes, name in parts) + ".")
    shares = ", ".join(f"{name} {minutes}" for name, minutes in UNBUILT.items())
    if judged["left"] >= 0:
        lines.append(f"Once every bench is built the limit is {LIMIT_BUILT}, which leaves "
                     f"{judged['left']:.0f} scaled core-minutes for the benches not yet built, "
                     f"against {judged['unbuilt']} set aside for them ({shares}).")
    else:
        lines.append(f"Once every bench is built the limit is {LIMIT_BUILT}, which this run "
                     f"already passes by {-judged['left']:.0f} scaled core-minutes, before the "
                     f"{judged['unbuilt']} set aside for the benches not yet built ({shares}).")
    lines += ["", f"CI's {CI_MINUTES} minutes are planned for {CI_CORES} cores, on which this run "
              f"needs at least {total / CI_CORES:.0f} minutes of wall time here. On 2 cores it "
              f"needs at least {total / 2:.0f} minutes here and {figures['scaled_minutes'] / 2:.0f} "
              "on the host of the run at 93cad42, so "
              + ("a 2-core host cannot run this sign-off within them."
                 if total / 2 > CI_MINUTES else
                 f"a 2-core host as fast as this one could run it within them, and one "
                 f"{CI_MINUTES * 2 / total:.2f} times slower could not.")]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m major.cpu RUN_FOLDER SPEED_FILE OUTPUT.md", file=sys.stderr)
        return 2
    try:
        figures = summary(argv[0], argv[1])
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    text = render(figures, argv[0], argv[1], commit())
    Path(argv[2]).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
