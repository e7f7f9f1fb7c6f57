"""Reading ngspice's binary raw files."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """The vectors of a real, single-plot binary raw file, as a dict of arrays by name."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path.name} is not a binary raw file")
    lines = data[:marker].decode("ascii", "replace").splitlines()

    fields, names = {}, []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in lines[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path.name} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path.name}: header without variable or point count") from error
    if len(names) != count or count < 1:
        raise RawError(f"{path.name}: {len(names)} names listed for {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path.name}: {len(body)} bytes of data for {points} points of {count}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path.name} holds non-finite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
