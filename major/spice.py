"""Running ngspice on the ASAP7 models, one thread a run."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "asap7"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=125, rfac=1.2, cfac=1.2),
    "ff": dict(process="ff", vdd=0.735, temp=-40, rfac=0.8, cfac=0.8),
}

LEAF_BLOCKS = ["ring", "tap", "phase_buffer", "pulser", "sspd", "sscp",
               "pfd", "cp", "div16", "loop_filter", "bias"]


# seconds between progress lines of a long run
PROGRESS = 60


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from signoff's environment, else from MAJOR_CORNER.

    A run by hand with neither says once, on stderr, that it takes tt.
    """
    global _CORNER_SAID
    if "SIGNOFF_CORNER" in os.environ:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            rfac=float(os.environ.get("SIGNOFF_RFAC", 1.0)),
            cfac=float(os.environ.get("SIGNOFF_CFAC", 1.0)),
            wire=float(os.environ.get("SIGNOFF_WIRE", 1)),
        )
    name = os.environ.get("MAJOR_CORNER")
    if name is None:
        name = "tt"
        if not _CORNER_SAID:
            print("# neither SIGNOFF_CORNER nor MAJOR_CORNER is set, so the corner is tt "
                  f"(MAJOR_CORNER takes {', '.join(CORNERS)})", file=sys.stderr)
            _CORNER_SAID = True
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    settings = dict(CORNERS[name], name=name, wire=float(os.environ.get("MAJOR_WIRE", 1)))
    for key in ("vdd", "temp", "rfac", "cfac"):
        if f"MAJOR_{key.upper()}" in os.environ:
            settings[key] = float(os.environ[f"MAJOR_{key.upper()}"])
    return settings


_CORNER_SAID = False


def cpu_seconds():
    """CPU seconds of this process and of every finished child, ngspice among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + child_cpu_seconds()


def child_cpu_seconds():
    """CPU seconds of every finished child process, ngspice among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workdir(default="build/work"):
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / default))
    path.mkdir(parents=True, exist_ok=True)
    return path


def header(folder):
    """The models, temperature and corner parameters, as a file to .include."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    c = corner()
    models = KIT / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    text = (f"* {c['name']} wire={c['wire']:g}\n.include {models}\n.temp {c['temp']:g}\n"
            f".param vdd={c['vdd']:g}\n.param rfac={c['rfac']:g}\n.param cfac={c['cfac']:g}\n"
            f".param wire={c['wire']:g}\n")
    path = Path(folder).resolve() / "header.spice"
    path.write_text(text)
    return path


def cells(folder, blocks=LEAF_BLOCKS):
    """The leaf subcircuits: signoff's netlist when it gives one, else ip/ as it stands.

    Outside signoff, MAJOR_BEHAVIOURAL names blocks (comma-separated, or "all") to take from
    model/behavioural/ instead, which is how the loop was first closed.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    swapped = os.environ.get("MAJOR_BEHAVIOURAL", "")
    swapped = set(blocks) if swapped == "all" else set(filter(None, swapped.split(",")))
    text = ""
    for block in blocks:
        folder_of = ROOT / "model" / "behavioural" if block in swapped else ROOT / "ip"
        text += (folder_of / f"{block}.sp").read_text() + "\n"
    path = Path(folder).resolve() / "cells.spice"
    path.write_text(text)
    return path


def run(deck, folder, name, timeout=3600, defines=None):
    """Run one deck in batch mode and return its log.

    defines become ngspice control variables (-D name=value), which a deck can read in its
    control block. The deck's control block must echo MAJOR END after its last analysis, because
    an aborted ngspice run can still exit with code 0. A run that lasts past PROGRESS seconds
    prints how far its analysis has got, once every PROGRESS seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {OSDI}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    options = [f"-D{key}={value}" for key, value in (defines or {}).items()]
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", *options, path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        for count in range(1, math.ceil(timeout / PROGRESS) + 1):
            try:
                process.wait(timeout=min(PROGRESS, timeout - (count - 1) * PROGRESS))
                break
            except subprocess.TimeoutExpired:
                print(f"# {name}: {progress(log)} after {count * PROGRESS / 60:g} min",
                      flush=True)
        else:
            process.kill()
            process.wait()
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
    text = log.read_text(errors="replace")
    check_log(text, name, process.returncode)
    return text


def progress(log):
    """How far a running analysis has got, from the last reference value in its log."""
    try:
        with open(log, "rb") as file:
            file.seek(0, os.SEEK_END)
            file.seek(max(0, file.tell() - 4096))
            tail = file.read().decode(errors="replace")
    except OSError:
        return "no log yet"
    values = re.findall(r"Reference value\s*:\s*(\S+)\s", tail)
    try:
        return f"{float(values[-1]) * 1e9:.3f} ns simulated"
    except (IndexError, ValueError):
        return "analysis not started"


# gmin stepping prints "singular matrix" on the unused thermal nodes of the OSDI devices and
# then converges, so only an abort or an error line is fatal
FATAL = re.compile(r"^(error|fatal).*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                   r"|.*could not find.*|.*unknown subckt.*|.*no such vector.*|.*measure.*failed.*",
                   re.I | re.M)


def check_log(text, name, returncode=0):
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"{name}: {match.group(0).strip()}")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {returncode}")
    if "MAJOR END" not in text:
        raise SimulationError(f"{name}: the analysis did not reach its end")


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {data.shape} does not match {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: holds non-finite values")
    return {n: data[:, i] for i, n in enumerate(names)}


def set_params(deck, **values):
    """The deck with the value of each named .param line replaced, one name a line."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+", re.I | re.M)
        text = value if isinstance(value, str) else f"{float(value):.10g}"
        deck, count = pattern.subn(lambda match: match.group(1) + text, deck)
        if count != 1:
            raise SimulationError(f"the deck holds {count} .param lines for {name}")
    return deck


def run_with_steps(deck, folder, name, steps, timeout=3600):
    """Run a deck at each maximum step of steps in turn (its max_step .param) until one ends.

    Only a time step too small leads to a rerun. BSIM-CMG here can return NaN on a Newton
    iterate at a switching edge, and the same deck at a shorter step has then run through.
    Returns the log and the step that ran.
    """
    steps = [float(step) for step in steps]
    if not steps or any(not step > 0 for step in steps) or steps != sorted(steps, reverse=True):
        raise SimulationError(f"{name}: steps must be positive and falling, not {steps}")
    for count, step in enumerate(steps):
        try:
            return run(set_params(deck, max_step=step), folder, name, timeout), step
        except SimulationError as error:
            log = Path(folder) / f"{name}.log"
            text = log.read_text() if log.exists() else str(error)
            if "timestep too small" not in text.lower() or count == len(steps) - 1:
                raise
            print(f"# {name}: time step too small at a {step * 1e12:g} ps maximum step, "
                  f"rerun at {steps[count + 1] * 1e12:g} ps", file=sys.stderr)
