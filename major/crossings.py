"""Runs of the shortest benches at the crossings of the corners, kept and tabled.

    python3 -m major.crossings start build/crossings/ss-cold/ring "signoff sim ..."
    python3 -m major.crossings keep build/crossings/ss-cold/ring build/signoff/major.sim.ring STATUS
    python3 -m major.crossings build/crossings doc/crossings.md
"""

import csv
import datetime
import re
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

# a crossing's runs made before a bench was mended, kept for the record
SUPERSEDED = "superseded"

BENCHES = ("ring", "bias", "pfd", "model", "acquire", "spur", "phases")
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


# reading a kept run

def read_run(folder):
    """{command, commit, changed, started, finished, status} of a kept run's run.txt."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    run = {}
    for line in path.read_text().splitlines():
        key, colon, value = line.partition(": ")
        if not colon:
            raise CrossingError(f"{path} has a line without a key: {line!r}")
        run[key] = value.strip()
    for key in ("command", "commit", "changed", "started", "finished", "status"):
        if key not in run:
            raise CrossingError(f"{path} lacks {key}, so the run did not finish")
    return run


def read_table(path):
    """signoff's rows of a spec/table.md as dicts keyed by TABLE_HEAD."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEAD:
        raise CrossingError(f"{path} does not begin with signoff's table head")
    if split_cells(lines[1]) != ["---"] * len(TABLE_HEAD):
        raise CrossingError(f"{path} has no rule under its head")
    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEAD):
            raise CrossingError(f"{path} has a row of {len(cells)} cells: {line!r}")
        row = dict(zip(TABLE_HEAD, cells))
        if not row["Row"] or not row["Status"]:
            raise CrossingError(f"{path} has a row without a name or a status: {line!r}")
        rows.append(row)
    if not rows:
        raise CrossingError(f"{path} holds no row")
    return rows


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells, cell, index = [], "", 1
    while index < len(line) - 1:
        if line[index] == "\\" and line[index + 1] == "|":
            cell += "|"
            index += 2
            continue
        if line[index] == "|":
            cells.append(cell.strip())
            cell = ""
        else:
            cell += line[index]
        index += 1
    cells.append(cell.strip())
    return cells


def read_values(path):
    """{row: {wire: [(value, where)]}} of a spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise CrossingError(f"{path} does not have signoff's columns")
        values = {}
        for line in reader:
            wire = point_settings(line["where"]).get("wire")
            if wire not in WIRES:
                raise CrossingError(f"{path} has a value at {line['where']!r} without wire 1 or 2")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path} has the value {line['value']!r} for {line['row']}")
            values.setdefault(line["row"], {}).setdefault(wire, []).append((value, line["where"]))
    return values


def point_settings(where):
    """{setting: text} of a point such as 'ss temp=-40.0 wire=1', the corner under 'corner'."""
    words = where.split()
    if not words:
        return {}
    settings = {"corner": words[0]}
    for word in words[1:]:
        key, equal, value = word.partition("=")
        if not equal:
            raise CrossingError(f"the point {where!r} has the word {word!r}")
        settings[key] = value
    return settings


def row_names(config):
    """{(about or name, stretch): row name} of every [[spec]] in a configuration and what it includes."""
    import tomllib

    names = {}

    def read(path):
        data = tomllib.loads((ROOT / path).read_text())
        included = data.get("include", [])
        for part in [included] if isinstance(included, str) else included:
            read(part)
        for row in data.get("spec", []):
            # a stretch row may share its words with a binding one; its status tells them apart
            key = (row.get("about") or row["name"], bool(row.get("stretch", False)))
            if key in names and names[key] != row["name"]:
                raise CrossingError(f"rows {names[key]} and {row['name']} share their words")
            names[key] = row["name"]

    read(config)
    return names


def cpu_of(log):
    """The last cpu_s a point's command.log printed, or None."""
    found = None
    for line in Path(log).read_text().splitlines():
        key, equal, value = line.partition("=")
        if equal and key.strip() == "cpu_s":
            found = float(value)
    return found


def expected_point(command):
    """(corner, {setting: value}) that a signoff sim command asks for."""
    words = shlex.split(command)
    if "--corner" not in words:
        raise CrossingError(f"the command {command!r} names no corner")
    corner = words[words.index("--corner") + 1]
    settings = {}
    for index, word in enumerate(words):
        if word == "--at":
            key, _, value = words[index + 1].partition("=")
            settings[key] = float(value)
    return corner, settings


def check_header(header, corner, settings):
    """Raise unless a point's header holds the corner and every --at setting of its command."""
    from major import spice

    lines = Path(header).read_text().splitlines()
    point = point_settings(lines[0].lstrip("* ")) if lines else {}
    if point.get("corner") != corner:
        raise CrossingError(f"{header} is not a point of the {corner} corner")
    wanted = {key: float(value) for key, value in spice.CORNERS[corner].items()
              if key in HEADER_KEYS}

    # a row's own conditions (temp of the rows over temperature) may add to the command's
    try:
        named = {key: float(value) for key, value in point.items() if key != "corner"}
    except ValueError:
        raise CrossingError(f"{header} names its point as {lines[0]!r}")
    for key, value in settings.items():
        if key not in named or abs(named[key] - value) > 1e-9 * max(1.0, abs(value)):
            raise CrossingError(f"{header} is the point {lines[0]!r}, not at {key}={value:g}")
    wanted.update(named)
    for key, value in wanted.items():
        lead = HEADER_KEYS[key]
        found = [line[len(lead):].split()[0] for line in lines if line.startswith(lead)
                 and line[len(lead):].strip()]
        if len(found) != 1 or abs(float(found[0]) - value) > 1e-9 * max(1.0, abs(value)):
            raise CrossingError(f"{header} gives {key} {found} against {value:g}")


def read_bench(folder, names):
    """A kept bench run: its run.txt, rows, figures by wire and CPU by wire."""
    folder = Path(folder)
    run = read_run(folder)
    corner, settings = expected_point(run["command"])
    points = sorted((folder / "points").glob("*/command.log"))
    cpu, errors = {}, set()
    for log in points:
        wire = log.parent.name.rpartition("_wire_")[2]
        if wire not in WIRES:
            raise CrossingError(f"{log.parent} is a point of neither wire 1 nor wire 2")
        check_header(log.parent / "header.spice", corner, settings)
        if folder.name == "ring" and "# MAJOR_RING_WHOLE=1" not in log.read_text():
            raise CrossingError(f"{log} does not say that the ring took every figure")
        cpu[log.parent.name] = cpu_of(log)
    wires = sorted({point.rpartition("_wire_")[2] for point in cpu})
    if wires != list(WIRES):
        raise CrossingError(f"{folder} holds points of wires {wires}, not 1 and 2")
    # signoff's own account of a command that stopped
    if (folder / "sim.log").is_file():
        for line in (folder / "sim.log").read_text().splitlines():
            found = re.match(r"\w+ (.*?): the command of bench \w+ exited with \d+: (.*?); see ",
                             line)
            if found:
                errors.add((found.group(2).strip(), found.group(1).strip()))
    rows = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    for row in rows:
        key = (row["Row"], row["Status"].endswith("(stretch)"))
        if key not in names:
            raise CrossingError(f"{folder / 'table.md'} has the row {row['Row']!r}, which no "
                                "[[spec]] of the configuration names")
        row["name"] = names[key]
        row["values"] = values.get(row["name"], {})
    return dict(run=run, rows=rows, cpu=cpu, errors=sorted(errors))


def failed(row):
    """True unless signoff's own status says met or (a row without a limit) measured."""
    return not row["Status"].startswith(("met", "measured"))


# the record

def figures(values, unit):
    if not values:
        return "none"
    if len(values) == 1:
        return f"{values[0][0]:.5g}"
    # name each value by the settings in which its point differs from the others
    words = [where.split() for _, where in values]
    shared = set.intersection(*(set(point) for point in words))
    return ", ".join(f"{value:.5g} ({' '.join(w for w in point if w not in shared)})"
                     for (value, _), point in zip(values, words))


def tree(run):
    if run["changed"] == "-":
        return f"commit {run['commit']}"
    return f"uncommitted tree on {run['commit']} ({run['changed']})"


def runs_table(benches):
    lines = ["| Bench | Command | Tree | Started | Exit | CPU of each point (s) |",
             "|---|---|---|---|---|---|"]
    for bench, result in benches.items():
        run = result["run"]
        cpu = ", ".join(f"{point} {'none' if value is None else f'{value:.1f}'}"
                        for point, value in sorted(result["cpu"].items()))
        lines.append(f"| {bench} | `{run['command']}` | {tree(run)} | {run['started']} | "
                     f"{run['status']} | {cpu} |")
    lines.append("")
    for bench, result in benches.items():
        stops = {}
        for error, where in result["errors"]:
            stops.setdefault(error, []).append(where)
        for error, points in stops.items():
            lines.append(f"The {bench} bench stopped at {' and '.join(sorted(points))} with "
                         f"`{error}`.")
    if lines[-1]:
        lines.append("")
    return lines


def pending_keys(path=ROOT / "signoff" / "pending"):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def render(found, source, config, superseded=None, pending=()):
    superseded = superseded or {}
    lines = ["# Crossings of the corners", "",
             f"Generated by `python3 -m major.crossings {source} doc/crossings.md` from the runs "
             f"kept in {source}. Edit the generator, not this file.", "",
             "The corners of the specification (Verification and corners) move process, supply, "
             "temperature and passives together. At each crossing below, the temperature, the "
             "supply or the passives are taken from the other end of their range against the "
             "devices, and each block's shortest bench runs there once outside CI, at the "
             "schematic's wire loads (wire 1) and with every wire load doubled (wire 2). The "
             "figures are schematic figures as each bench prints them, and the verdict of each "
             "row is signoff's own, as it stands in the run's table. The ring bench runs with "
             "MAJOR_RING_WHOLE=1, so it takes its whole set of figures away from its corner's own "
             "temperature. The loop bench is not run at the crossings, because it costs about 25 "
             "minutes of one core a point.", "",
             "| Crossing | Settings |", "|---|---|"]
    for key, title in CROSSINGS.items():
        command = next((bench["run"]["command"] for bench in found.get(key, {}).values()), None)
        settings = " ".join(command.split()[command.split().index("--corner"):]) if command \
            else "not run"
        lines.append(f"| {title} | {settings} |")
    lines.append("")

    misses = []
    for key, title in CROSSINGS.items():
        benches = found.get(key, {})
        lines += [f"## {title}", ""]
        if not benches:
            lines += ["No bench was run at this crossing.", ""]
            continue
        lines += ["| Bench | Row | Wire 1 | Wire 2 | Unit | Limit | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        for bench, result in benches.items():
            for row in result["rows"]:
                lines.append(f"| {bench} | {row['name']} | "
                             f"{figures(row['values'].get('1', []), row['Unit'])} | "
                             f"{figures(row['values'].get('2', []), row['Unit'])} | "
                             f"{row['Unit']} | {row['Limit']} | {row['Status']} |")
                if failed(row):
                    misses.append((key, title, bench, row))
        lines.append("")
        absent = [bench for bench in BENCHES if bench not in benches]
        if absent:
            lines += [f"Not run at this crossing: {', '.join(absent)}.", ""]
        lines += runs_table(benches)
        earlier = superseded.get(key, {})
        if earlier:
            lines += [f"These runs were superseded after a bench was mended. Their rows that "
                      f"fail:", "",
                      "| Bench | Row | Wire 1 | Wire 2 | Unit | Limit | Verdict |",
                      "|---|---|---|---|---|---|---|"]
            for bench, result in earlier.items():
                for row in result["rows"]:
                    if failed(row):
                        lines.append(f"| {bench} | {row['name']} | "
                                     f"{figures(row['values'].get('1', []), row['Unit'])} | "
                                     f"{figures(row['values'].get('2', []), row['Unit'])} | "
                                     f"{row['Unit']} | {row['Limit']} | {row['Status']} |")
            lines += [""] + runs_table(earlier)

    lines += ["## Rows that fail", ""]
    if misses:
        lines += ["Each open item below stands in signoff/pending with its reason.", "",
                  "| Crossing | Bench | Row | Worst | Where | Limit | Verdict | Open item |",
                  "|---|---|---|---|---|---|---|---|"]
        for key, title, bench, row in misses:
            item = f"crossing-{key}-{row['name']}"
            item = f"`{item}`" if item in pending else "none"
            worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "none"
            lines.append(f"| {title} | {bench} | {row['name']} | {worst} | "
                         f"{row['Where']} | {row['Limit']} | {row['Status']} | {item} |")
    else:
        lines.append("Every row that the benches judged at the crossings was met.")
    lines.append("")
    return "\n".join(lines)


def collect(source, config, under=""):
    """{crossing: {bench: kept run}} of the runs in source, or of those in each crossing's
    folder named under (superseded runs)."""
    names = row_names(config)
    found = {}
    for key in CROSSINGS:
        for bench in BENCHES:
            folder = Path(source) / key / under / bench
            if folder.exists():
                found.setdefault(key, {})[bench] = read_bench(folder, names)
    if not found and not under:
        raise CrossingError(f"{source} holds no kept run of any crossing")
    return found


def main(argv):
    if len(argv) == 3 and argv[0] == "start":
        start(argv[1], argv[2])
        return 0
    if len(argv) == 4 and argv[0] == "keep":
        keep(argv[1], argv[2], argv[3])
        return 0
    if len(argv) in (2, 3) and argv[0] not in ("start", "keep"):
        config = argv[2] if len(argv) == 3 else "signoff/major.toml"
        text = render(collect(argv[0], config), argv[0], config,
                      collect(argv[0], config, SUPERSEDED), pending_keys())
        Path(argv[1]).write_text(text)
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
