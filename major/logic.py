"""Simulation and result reading for the control logic major_ctrl."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["major_ctrl.sv", "ctrl_sequencer.sv", "ctrl_window.sv", "ctrl_counter.sv"]


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def read_reset_log(text):
    """Unknown output bits and the number of checks from the Icarus reset testbench."""
    if "RESET END" not in text:
        raise LogicError("the reset testbench did not reach its end")
    figures = {}
    for name in ("checks", "unknown_bits"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"the reset testbench printed {len(found)} values of {name}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise LogicError("the reset testbench made no checks")
    listed = re.findall(r"^unknown output bit \d+$", text, re.M)
    if len(listed) != figures["unknown_bits"]:
        raise LogicError("the listed unknown bits do not match their count")
    return figures["unknown_bits"], figures["checks"]


def run_reset(folder, rtl=ROOT / "rtl", timeout=300):
    """Compile the reset testbench with the logic in Icarus, run it, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "benches" / "reset_tb.sv")] + [str(Path(rtl) / name) for name in RTL]
    compiled = folder / "reset_tb.vvp"
    steps = [[tool("iverilog"), "-g2012", "-o", str(compiled)] + sources,
             [tool("vvp"), "-n", str(compiled)]]
    text = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"{Path(command[0]).name} timed out") from error
        text += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "reset.log").write_text(text)
            raise LogicError(f"{Path(command[0]).name} exited with code {result.returncode}")
    (folder / "reset.log").write_text(text)
    return text
