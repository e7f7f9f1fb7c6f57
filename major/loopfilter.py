"""The loop filter's passives, read from its netlist at rfac = cfac = 1."""

import re
from pathlib import Path

from major import spice

NETLIST = spice.ROOT / "ip" / "loop_filter.sp"

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
SCALES = {"R1": "rfac", "C1": "cfac", "C2": "cfac"}
LINE = re.compile(r"^\s*(R1|C1|C2)\s+\S+\s+\S+\s+\{([0-9.]+(?:e-?[0-9]+)?)(meg|[fpnuk]?)\*(\w+)\}",
                  re.I)


def passives(netlist=NETLIST):
    """(R1, C1, C2) in ohm and farad, each scaled in the netlist by its own corner factor."""
    values = {}
    for line in Path(netlist).read_text().splitlines():
        match = LINE.match(line)
        if match is None:
            if re.match(r"^\s*(R1|C1|C2)\s", line, re.I):
                raise spice.SimulationError(f"{netlist}: cannot read '{line.strip()}'")
            continue
        name, number, unit, scale = match.groups()
        name = name.upper()
        if scale.lower() != SCALES[name]:
            raise spice.SimulationError(f"{netlist}: {name} is scaled by {scale}, not {SCALES[name]}")
        if name in values:
            raise spice.SimulationError(f"{netlist} holds {name} twice")
        values[name] = float(number) * UNITS[unit.lower()]
    missing = sorted(set(SCALES) - set(values))
    if missing:
        raise spice.SimulationError(f"{netlist} lacks {', '.join(missing)}")
    return values["R1"], values["C1"], values["C2"]
