"""Icarus reset test of major_ctrl: every output known through and after reset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import logic, spice


def main():
    folder = spice.workdir("build/reset")
    try:
        unknown, checks = logic.read_reset_log(logic.run_reset(folder))
    except logic.LogicError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
