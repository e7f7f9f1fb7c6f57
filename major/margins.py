"""Margin of every row of a sign-off run at the schematic's wire loads and with them doubled.

    python3 -m major.margins build/signoff/major signoff/major.toml doc/margins.md
"""

import csv
import json
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from major.cpu import commit

# a margin that falls below this share of its wire 1 value at wire 2 gets its reason below
HALF = 0.5

# why a row's margin falls by more than half when the wire loads double, by row
REASONS = {}


class MarginError(ValueError):
    pass


def limits(config):
    """{row: (min, max, stretch)} of every [[spec]] in a configuration and the files it includes."""
    config = Path(config)
    rows = {}
    seen = set()

    def read(path):
        if path in seen:
            raise MarginError(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{path}: {error}") from error
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(config.parent.parent / name)
        for spec in data.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                raise MarginError(f"row {spec.get('name')} of {path} has no limit")
            rows[spec["name"]] = (low, high, bool(spec.get("stretch", False)))

    read(config)
    return rows


def parse_where(where):
    """(corner, other settings, wire) of a values.csv place such as 'ss temp=-40 wire=2'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise MarginError(f"place {where!r} names no corner")
    settings = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MarginError(f"place {where!r} holds {word!r}")
        settings[key] = value
    wire = settings.pop("wire", None)
    if wire is None:
        return words[0], " ".join(f"{k}={v}" for k, v in settings.items()), None
    try:
        wire = float(wire)
    except ValueError as error:
        raise MarginError(f"place {where!r} has wire {wire!r}") from error
    return words[0], " ".join(f"{k}={v}" for k, v in settings.items()), wire


def margin(value, low, high):
    """Distance of value inside its limits, in the row's unit; negative outside them."""
    if not math.isfinite(value):
        raise MarginError(f"value {value!r} is not finite")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise MarginError("a row without a limit has no margin")
    return min(distances)


def read_values(path):
    """[(row, where, value, unit)] of a values.csv."""
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MarginError(f"{path} lacks the columns row, where, value and unit")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise MarginError(f"{path}: {line['row']} at {line['where']} reads "
                                  f"{line['value']!r}") from error
            values.append((line["row"], line["where"], value, line["unit"] or ""))
    if not values:
        raise MarginError(f"{path} holds no value")
    return values


def table(values, rows):
    """One entry for each row and place with both wire settings, in the order of values.csv."""
    pairs = defaultdict(dict)
    units, order = {}, []
    for row, where, value, unit in values:
        if row not in rows:
            raise MarginError(f"row {row} is not in the configuration")
        corner, settings, wire = parse_where(where)
        if wire is None:
            continue
        key = (row, corner, settings)
        if key not in pairs:
            order.append(key)
        if wire in pairs[key]:
            raise MarginError(f"row {row} has two values at {where}")
        pairs[key][wire] = value
        units[row] = unit
    entries = []
    for key in order:
        row, corner, settings = key
        if not set(pairs[key]) <= {1.0, 2.0}:
            raise MarginError(f"row {row} at {corner} {settings} has a wire setting other than "
                              f"1 and 2")
        low, high, stretch = rows[row]
        first, second = pairs[key].get(1.0), pairs[key].get(2.0)
        kept = None if first is None else margin(first, low, high)
        doubled = None if second is None else margin(second, low, high)
        both = kept is not None and doubled is not None
        entries.append(dict(row=row, corner=corner, settings=settings, low=low, high=high,
                            stretch=stretch, unit=units[row], first=first, second=second,
                            margin_first=kept, margin_second=doubled,
                            change=doubled - kept if both else None,
                            halved=both and kept > 0 and doubled < HALF * kept))
    if not entries:
        raise MarginError("no row has values at both wire settings")
    return entries


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return "not run" if value is None else f"{value:.4g}"


def verdict(folder):
    path = Path(folder) / "report.json"
    if not path.exists():
        raise MarginError(f"{path} is missing")
    try:
        return json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise MarginError(f"{path} holds no verdict") from error


def render(entries, source, revision, result):
    lines = ["# Margins at doubled wire loads", "",
             f"Generated by `python3 -m major.margins` from spec/values.csv of the sign-off run in "
             f"{source} at commit {revision} (verdict {result}). Edit the generator, not this file. "
             "Every figure comes from the schematic, at the schematic's wire loads (wire 1) and "
             "with every wire load doubled (wire 2), which is the layout step of MAJOR on ASAP7. "
             "The margin is the distance of the figure inside its limit in the row's unit, "
             "negative outside it, and the change is the margin at wire 2 less the margin at "
             "wire 1. A place where the run has no figure at one wire setting reads not run. "
             "Stretch rows gate nothing.", "",
             "| Row | Corner | Limit | Wire 1 | Margin | Wire 2 | Margin | Change | Unit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        place = entry["corner"] + (f" {entry['settings']}" if entry["settings"] else "")
        name = entry["row"] + (" (stretch)" if entry["stretch"] else "")
        lines.append(f"| {name} | {place} | {limit_text(entry['low'], entry['high'])} | "
                     f"{number(entry['first'])} | {number(entry['margin_first'])} | "
                     f"{number(entry['second'])} | {number(entry['margin_second'])} | "
                     f"{number(entry['change'])} | {entry['unit']} |")
    halved = {}
    for entry in entries:
        if entry["halved"]:
            halved.setdefault(entry["row"], []).append(entry)
    lines += ["", "## Rows whose margin falls by more than half", ""]
    if not halved:
        lines.append("No row's margin falls by more than half at wire 2.")
    for row, cases in halved.items():
        places = ", ".join(case["corner"] + (f" {case['settings']}" if case["settings"] else "")
                           for case in cases)
        reason = REASONS.get(row, "No reason is recorded for this row yet.")
        lines.append(f"- {row} ({places}): {reason}")
    return "\n".join(lines) + "\n"


def missing_reasons(entries):
    return sorted({entry["row"] for entry in entries if entry["halved"]} - set(REASONS))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m major.margins RUN_FOLDER CONFIG OUTPUT.md", file=sys.stderr)
        return 2
    try:
        entries = table(read_values(Path(argv[0]) / "spec" / "values.csv"), limits(argv[1]))
        result = verdict(argv[0])
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(render(entries, argv[0], commit(), result))
    for row in missing_reasons(entries):
        print(f"margins: {row} loses more than half its margin at wire 2 and has no reason",
              file=sys.stderr)
    print(f"margins: {len(entries)} rows and places written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
