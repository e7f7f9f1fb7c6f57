"""Runs of the shortest benches at the crossings of the corners, kept and tabled.

    python3 -m major.crossings start build/crossings/ss-cold/ring "signoff sim ..."
    python3 -m major.crossings keep build/crossings/ss-cold/ring build/signoff/major.sim.ring STATUS
    python3 -m major.crossings build/crossings doc/crossings.md
"""

import csv
import datetime
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# crossing folders in the order of the record, with their names there
CROSSINGS = {
    "ss-cold": "Slow devices, cold",
    "ff-hot-low": "Fast devices, hot, low supply",
    "ss-fast-passives": "Slow devices, fast passives",
    "ff-slow-passives": "Fast devices, slow passives",
}

BENCHES = ("ring", "bias", "pfd", "pump", "model", "acquire", "spur", "phases")
WIRES = ("1", "2")

TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the header's lines that carry each setting of the corner line
HEADER_KEYS = {"temp": ".temp", "vdd": ".param vdd=", "rfac": ".param rfac=",
               "cfac": ".param cfac=", "wire": ".param wire="}


class CrossingError(ValueError):
    pass


# recording a run

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def tree_state():
    """(commit, changed paths) of the worktree; no paths for a committed tree."""
    revision = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    return revision, changed


def start(folder, command):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    revision, changed = tree_state()
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"command: {command}", f"commit: {revision}",
             f"changed: {' '.join(changed) if changed else '-'}", f"started: {now}"]
    (folder / "run.txt").write_text("\n".join(lines) + "\n")


def keep(folder, sim, status):
    """Copy the table, the values and every point's log and header of a signoff sim run."""
    folder, spec = Path(folder), Path(sim) / "spec"
    if not (folder / "run.txt").is_file():
        raise CrossingError(f"{folder} holds no run.txt, so the run was not started here")
    for name in ("table.md", "values.csv"):
        if (spec / name).is_file():
            shutil.copy(spec / name, folder / name)
    for log in sorted(spec.glob("*/*/command.log")):
        point = folder / "points" / log.parent.name
        point.mkdir(parents=True, exist_ok=True)
        shutil.copy(log, point / "command.log")
        if (log.parent / "header.spice").is_file():
            shutil.copy(log.parent / "header.spice", point / "header.spice")
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(folder / "run.txt", "a") as handle:
        handle.write(f"finished: {now}\nstatus: {int(status)}\n")


def main(argv):
    if len(argv) == 3 and argv[0] == "start":
        start(argv[1], argv[2])
        return 0
    if len(argv) == 4 and argv[0] == "keep":
        keep(argv[1], argv[2], argv[3])
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
