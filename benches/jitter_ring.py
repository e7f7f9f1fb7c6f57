"""Free-running phase noise of the ring from its own devices at the corner's 4 GHz lock point, an
estimate from the impulse sensitivity of a kicked transient and .noise of one stage at frozen
points of the cycle."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import ring, sensitivity, spice  # noqa: E402
from major.measure import MeasureError, average_power, crossings  # noqa: E402

STAGES = 8

# kicks: 32 into n0 at the frozen phases, 20 into the footer through an eighth of the cycle,
# which every stage drives in turn; both settle to within 1% of their shift in 0.75 cycles.
# the footer kicks alternate in sign, because its sensitivity keeps one sign and their drift
# would otherwise crowd the kicks into part of the cycle
NODE_KICKS = 32
FOOTER_KICKS = 20
FOOTER_FOLD = 8
NODE_CHARGE = 0.25e-15
FOOTER_CHARGE = 1e-15
SPACING = 1.5
SETTLE = 0.75

# a trapezoid of 0.5 ps edges and 1 ps top carries the charge in 1.5 ps times its peak
PULSE = (0.5e-12, 1.0e-12, 0.5e-12)

# the first kick comes after the start-up of the running start has died away: its period still
# moves by 0.1% from 1 to 5 ns at tt, band 4, as vctrl recovers from the start. a plain run to
# PILOT_STOP times the cycle, so that the node kicks cover it evenly and begin at FIRST_PHASE
# past a rising edge of the node, where it stays high and its sensitivity is near zero; the two
# halves of the kicks meet there and half a cycle later
FIRST_KICK = 2.5e-9
PILOT_STOP = 3.5e-9
FIRST_PHASE = 0.25

# dc check of the footer's sensitivity: a step of current into vbot after the last kick, with
# the frequency change fitted from 1.5 to 4.5 cycles after it
FOOTER_CURRENT = 4e-6
STEP_SETTLE = 1.5
STEP_WINDOW = 3.0

# the ring's period still settling leaves the two halves of the node kicks up to twice their
# spacing apart where they meet, so a wider gap means a plan that missed the cycle
LARGEST_GAP = 3.0

# the kicks and the step agreed within 0.6% at every corner, so a wider gap means a broken
# reading
FOOTER_AGREEMENT = 0.1

STEPS_PER_CYCLE = 200

# harmonics of the node sensitivity that carry the band switches' noise. at tt the switches'
# share settles within 3% from the 6th to the 8th harmonic, and above it the coefficients of 32
# uneven kicks grow with the kicks' timing noise, by 40% between kicks of 0.25 and 0.5 fC
HARMONICS = 8

# noise grid: the drain noise at 10 GHz is the white level, flicker is what lies above it.
# higher up the pmos noise rises through the internal nodes of the model, by 0.2% at 1 THz
NOISE_POINTS_PER_DECADE = 10
NOISE_START = 1e4
NOISE_STOP = 1e10
OFFSET_STOP = 1e9

LINES = tuple(f"v(ph{j})" for j in range(8))
NODE = "n0"


@dataclass
class RingNoise:
    frequency: float
    offsets: np.ndarray
    sphi: np.ndarray
    shares: dict
    power: float
    footer_gain: float
    kick: float
    step: float
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    size: str
    drain: str
    gate: str
    source: str
    bulk: str
    group: str
    held: str
    network: list = field(default_factory=list)


def subckt_lines(text, name):
    """Element lines of one .subckt in a netlist, comments dropped, with its port list."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            break
    else:
        raise spice.SimulationError(f"the netlist holds no subckt {name}")
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if line.strip().lower().startswith(".ends"):
            return ports, body
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            body.append(line.split())
    raise spice.SimulationError(f"subckt {name} has no .ends")


def stage_devices(text, node=NODE):
    """Transistors of the ring stage that drives node: its pull-ups (source at vdd), its
    pull-downs (source at the footer) and the switches of its band capacitors, each switch with
    the capacitors on its drain."""
    _, body = subckt_lines(text, "ring")
    capacitors = [words for words in body if words[0][0].lower() == "c"]
    switched = {words[2] if words[1] == node else words[1] for words in capacitors
                if node in words[1:3] and "vss" not in words[1:3]}
    devices = []
    for words in body:
        if words[0][0] not in "Nn" or len(words) < 6:
            continue
        drain, gate, source, bulk, model = words[1:6]
        network = []
        if drain == node:
            group = "pull-up" if source == "vdd" else "pull-down" if source == "vbot" else None
        elif drain in switched and source == "vss":
            group = "band switches"
            network = [words[:4] for words in capacitors if drain in words[1:3]]
        else:
            continue
        if group is None:
            raise spice.SimulationError(f"{words[0]} drives {node} from {source}")
        devices.append(Device(words[0], model, " ".join(words[6:]), drain, gate, source, bulk,
                              group, node, network))
    groups = {device.group for device in devices}
    missing = {"pull-up", "pull-down", "band switches"} - groups
    if missing:
        raise spice.SimulationError(f"the stage of {node} lacks {', '.join(sorted(missing))}")
    return devices


def vector(node, ports, connections):
    """Top-level vector of a node of the ring subckt, given the ring instance's connections."""
    if node == "vss":
        return None
    if node in ports:
        return f"v({connections[ports.index(node)]})"
    return f"v(xring.{node})"


def ring_instance(deck):
    """Connections of the ring instance in the ring deck."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "xring" and words[-1] == "ring":
            return words[1:-1]
    raise spice.SimulationError("the ring deck holds no ring instance")


def pwl(times, charges):
    """PWL points of a trapezoid current kick of each charge at each time."""
    rise, top, fall = PULSE
    points = ["0 0"]
    for t, charge in zip(times, charges):
        peak = charge / (top + 0.5 * (rise + fall))
        points += [f"{t:.9e} 0", f"{t + rise:.9e} {peak:.6e}", f"{t + rise + top:.9e} {peak:.6e}",
                   f"{t + rise + top + fall:.9e} 0"]
    return points


def kick_deck(deck, node_times, node_charges, footer_times, footer_charges, step_time, current,
              vectors):
    """The ring deck with current kicks into n0 and the footer, a current step into the
    footer, and a table of the given vectors.

    The reference run takes the same sources at zero charge, so that both runs share every
    breakpoint of the time step control.
    """
    footer = pwl(footer_times, footer_charges)
    footer += [f"{step_time:.9e} 0", f"{step_time + PULSE[0]:.9e} {current:.6e}"]
    sources = ["* charge kicks and the footer's current step",
               f"ikick_node 0 {NODE} pwl(" + " ".join(pwl(node_times, node_charges)) + ")",
               "ikick_footer 0 xring.vbot pwl(" + " ".join(footer) + ")"]
    sources = "\n".join(_wrap(line) for line in sources)
    anchor = ".options method=trap"
    if deck.count(anchor) != 1:
        raise spice.SimulationError("the ring deck does not hold one trap option line")
    deck = deck.replace(anchor, sources + "\n" + anchor)
    deck, count = re.subn(r"^wrdata ring\.txt .*$", "wrdata ring.txt " + " ".join(vectors), deck,
                          flags=re.M)
    if count != 1:
        raise spice.SimulationError("the ring deck does not hold one wrdata line for ring.txt")
    return deck


def _wrap(line, width=100):
    words = line.split(" ")
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(lines + [current])


def noise_deck(devices, points, frequency, harmonics):
    """Drain noise of each stage device with its terminals held at each frozen point.

    Every device sits with gate, source and bulk on sources and its drain, or for a band switch
    the far side of its capacitor, on a source through a 0 V sense source, whose current a 1 Ohm
    CCVS turns into the output. points[j][k] holds the levels of device k at point j by
    terminal, with the held node's level as the drain's. A band switch is read at the first
    harmonics of frequency, since its capacitor passes no low-frequency current.
    """
    lines = ["* drain noise of one ring stage's devices at frozen points of the cycle",
             ".include header.spice", "", "vin in 0 dc 0 ac 1", ""]
    for k, device in enumerate(devices):
        drain = f"x{k}" if device.network else f"d{k}"
        lines += [f"* {device.name}",
                  f"vdrain{k} hold{k} 0 dc 0", f"vsense{k} d{k} hold{k} 0",
                  f"vgate{k} g{k} 0 dc 0", f"vsource{k} s{k} 0 dc 0", f"vbulk{k} b{k} 0 dc 0",
                  f"Ndevice{k} {drain} g{k} s{k} b{k} {device.model} {device.size}"]
        rename = {device.held: f"d{k}", device.drain: f"x{k}", "vss": "0"}
        for name, first, second, value in device.network:
            if first not in rename or second not in rename:
                raise spice.SimulationError(f"{name} ties {device.name} to a node outside the "
                                            "stage")
            lines.append(f"c{k}_{name} {rename[first]} {rename[second]} {value}")
        lines += [f"hout{k} out{k} 0 vsense{k} 1", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for j, point in enumerate(points):
        for k, levels in enumerate(point):
            for terminal in ("drain", "gate", "source", "bulk"):
                lines.append(f"alter v{terminal}{k} = {levels[terminal]:.6f}")
        for k, device in enumerate(devices):
            sweep = (f"lin {harmonics} {frequency:.9e} {harmonics * frequency:.9e}"
                     if device.network else
                     f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}")
            lines += [f"noise v(out{k}) vin {sweep}", "setplot noise1",
                      f"wrdata noise_{j}_{k}.txt onoise_spectrum", "destroy all"]
    lines += ["echo MAJOR END", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequencies (Hz) and drain-current PSD (A^2/Hz) from a noise table of the 1 Ohm CCVS."""
    table = spice.read_table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise MeasureError(f"{Path(path).name} lacks frequency or onoise_spectrum")
    f, density = table["frequency"], table["onoise_spectrum"]
    if f.size < 3 or np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise MeasureError(f"{Path(path).name} holds a garbled noise spectrum")
    return f, density ** 2


def edges_of(table, vdd):
    t = table["time"]
    return [crossings(t, table[name], vdd / 2, edge)
            for name in LINES for edge in ("rise", "fall")]


def node_edges(table):
    """Rising edges of the kicked node through the middle of its swing after FIRST_KICK."""
    t = table["time"]
    swing = table[f"v({NODE})"][t > FIRST_KICK]
    if swing.size < 2:
        raise MeasureError("the run ends before the first kick")
    return crossings(t, table[f"v({NODE})"], 0.5 * (swing.max() + swing.min()), "rise")


def run_pair(decks, folders, defines, workers):
    def one(index):
        (Path(folders[index]) / "ring.txt").unlink(missing_ok=True)
        spice.run(decks[index], folders[index], "ring", defines=defines)
        return spice.read_table(Path(folders[index]) / "ring.txt")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(decks))))


def measure(folder, band, vctrl, frequency, node_charge=NODE_CHARGE,
            footer_charge=FOOTER_CHARGE, workers=1) -> RingNoise:
    """Free-running phase noise of the ring from its own devices at band and vctrl, an
    estimate; frequency (Hz) is the lock search's and sets the time step and the first plan.

    workers is the number of ngspice runs at once (the reference and kicked runs can share two).
    Raises SimulationError or MeasureError on any failure.
    """
    start_cpu = spice.cpu_seconds()
    folder = Path(folder)
    frequency = float(frequency)
    if not 1e9 < frequency < 2e10:
        raise MeasureError(f"frequency {frequency:g} Hz is no ring frequency")
    step = 1 / (frequency * STEPS_PER_CYCLE)

    # kick plan
    pilot_folder = ring.prepare(folder / "pilot", ring.BLOCKS)
    defines = ring.defines(band, vctrl, "running", PILOT_STOP)
    defines["tstep"] = f"{step:.4g}"
    (pilot_folder / "ring.txt").unlink(missing_ok=True)
    spice.run(ring.DECK.read_text(), pilot_folder, "ring", defines=defines)
    pilot = spice.read_table(pilot_folder / "ring.txt")
    first, period = sensitivity.phase_time(node_edges(pilot), FIRST_KICK, FIRST_PHASE,
                                           FIRST_KICK)
    if abs(period * frequency - 1) > 0.05:
        raise MeasureError(f"the ring runs at {1e-9 / period:.4f} GHz, not near the "
                           f"{frequency / 1e9:.4f} GHz given")
    node_times = sensitivity.kick_plan(first, period, NODE_KICKS, SPACING)
    footer_start = node_times[-1] + (node_times[1] - node_times[0])
    footer_times = sensitivity.kick_plan(footer_start, period, FOOTER_KICKS, SPACING,
                                         FOOTER_FOLD)
    step_time = footer_times[-1] + (footer_times[1] - footer_times[0])
    stop = step_time + (STEP_SETTLE + STEP_WINDOW + 0.5) * period

    # the stage's devices and the vectors that bias them
    folders = [ring.prepare(folder / name, ring.BLOCKS) for name in ("reference", "kicked")]
    cells = Path(spice.cells(folders[0] / "corner", ring.BLOCKS)).read_text()
    devices = stage_devices(cells)
    ports, _ = subckt_lines(cells, "ring")
    source_deck = ring.DECK.read_text()
    connections = ring_instance(source_deck)
    if len(connections) != len(ports):
        raise spice.SimulationError("the ring instance and subckt differ in port count")
    nodes = sorted({node for device in devices
                    for node in (device.held, device.gate, device.source, device.bulk)})
    wanted = {node: vector(node, ports, connections) for node in nodes}
    vectors = list(LINES) + sorted({v for v in wanted.values() if v}
                                   | {f"v({NODE})", "v(xring.vbot)", "v(vdd_ring)", "v(vdd)",
                                      "v(vctrl)"}) + ["i(vring)"]

    # reference and kicked runs
    node_charges = np.full(NODE_KICKS, node_charge)
    footer_charges = footer_charge * (-1.0) ** np.arange(FOOTER_KICKS)
    decks = [kick_deck(source_deck, node_times, scale * node_charges, footer_times,
                       scale * footer_charges, step_time, scale * FOOTER_CURRENT, vectors)
             for scale in (0.0, 1.0)]
    defines = ring.defines(band, vctrl, "running", stop)
    defines["tstep"] = f"{step:.4g}"
    reference, kicked = run_pair(decks, folders, defines, workers)
    if reference["time"][-1] < 0.999 * stop or kicked["time"][-1] < 0.999 * stop:
        raise spice.SimulationError("a kick run ended early")

    # frequency and power of the free-running reference
    t = reference["time"]
    vdd = float(np.median(reference["v(vdd)"]))
    rising = node_edges(reference)
    span = rising[(rising > FIRST_KICK) & (rising < step_time)]
    if span.size < 10:
        raise MeasureError(f"{NODE} toggles {span.size} times between the kicks")
    measured = (span.size - 1) / (span[-1] - span[0])
    power = average_power(t, reference["v(vdd_ring)"], -reference["i(vring)"], span[0], span[-1])

    # phase shifts of the kicks
    times, delays = sensitivity.edge_delays(edges_of(reference, vdd), edges_of(kicked, vdd),
                                            1 / measured)
    node_shift, node_held, node_spread = sensitivity.kick_shifts(
        times, delays, node_times, 1 / measured, SPACING, SETTLE)
    footer_shift, footer_held, footer_spread = sensitivity.kick_shifts(
        times, delays, footer_times, 1 / measured, SPACING, SETTLE)
    node_h = node_shift / node_charges
    footer_h = footer_shift / footer_charges
    centre = PULSE[0] + 0.5 * PULSE[1]
    node_phase, moments = sensitivity.kick_phases(node_times + centre, node_held, rising)
    footer_phase, _ = sensitivity.kick_phases(footer_times + centre, footer_held, rising,
                                              FOOTER_FOLD)
    weights = sensitivity.cycle_weights(node_phase)
    ordered = np.sort(node_phase)
    gap = float(np.max(np.diff(np.append(ordered, ordered[0] + 1)))) * NODE_KICKS
    if gap > LARGEST_GAP:
        raise MeasureError(f"the node kicks leave a gap of {gap:.2f} spacings in the cycle")
    footer_weights = sensitivity.cycle_weights(footer_phase, 1 / FOOTER_FOLD)
    footer_gain = float(np.sum(footer_weights * footer_h))
    footer_at_node = sensitivity.periodic_interp(footer_phase, footer_h, node_phase,
                                                 1 / FOOTER_FOLD)

    # dc check of the footer gain
    shift = sensitivity.frequency_shift(times, delays, step_time + STEP_SETTLE / measured,
                                        step_time + (STEP_SETTLE + STEP_WINDOW) / measured,
                                        measured)
    dc_gain = shift / FOOTER_CURRENT
    if not abs(footer_gain / (2 * math.pi) / dc_gain - 1) < FOOTER_AGREEMENT:
        raise MeasureError(f"the footer kicks give {footer_gain / (2 * math.pi) * 1e-12:.4f} "
                           f"MHz/uA and the step {dc_gain * 1e-12:.4f} MHz/uA")

    # frozen points: the reference's levels where each node kick landed
    def level(name, when):
        if name is None:
            return np.zeros_like(when)
        return np.interp(when, t, reference[name])

    points = []
    for when in moments:
        point = []
        for device in devices:
            terminals = dict(drain=device.held, gate=device.gate, source=device.source,
                             bulk=device.bulk)
            point.append({terminal: float(level(wanted[name], when))
                          for terminal, name in terminals.items()})
        points.append(point)
    noise_folder = ring.prepare(folder / "noise", ())
    for old in noise_folder.glob("noise_*.txt"):
        old.unlink()
    spice.run(noise_deck(devices, points, measured, HARMONICS), noise_folder, "stage_noise")

    # phase noise of each device
    offsets = None
    parts = {}
    direct = [k for k, device in enumerate(devices) if not device.network]
    for k in direct:
        device = devices[k]
        whites, flickers = [], []
        for j in range(len(points)):
            f, density = read_spectrum(noise_folder / f"noise_{j}_{k}.txt")
            white, flicker = sensitivity.split_noise(f, density)
            whites.append(white)
            flickers.append(flicker)
        keep = f <= OFFSET_STOP * (1 + 1e-9)
        if offsets is None:
            offsets = f[keep]
        elif not np.allclose(offsets, f[keep]):
            raise MeasureError("the noise tables differ in frequency")
        h = node_h - footer_at_node if device.group == "pull-down" else node_h
        white_part = STAGES * sensitivity.white_phase_noise(h, weights, whites, offsets)
        flicker_part = STAGES * sensitivity.flicker_phase_noise(
            h, weights, np.array(flickers)[:, keep], offsets)
        for kind, part in (("thermal", white_part), ("flicker", flicker_part)):
            key = f"{device.group} {kind}"
            parts[key] = parts.get(key, 0) + part

    # band switches, through their capacitors, near each harmonic of the carrier
    coefficients = sensitivity.harmonics(node_h, node_phase, weights, HARMONICS)
    for k, device in enumerate(devices):
        if k in direct:
            continue
        spectra = []
        for j in range(len(points)):
            f, density = read_spectrum(noise_folder / f"noise_{j}_{k}.txt")
            if f.size != HARMONICS or not np.allclose(f, measured * np.arange(1, HARMONICS + 1)):
                raise MeasureError(f"noise_{j}_{k}.txt does not hold the carrier's harmonics")
            spectra.append(density)
        mean = np.concatenate([[0.0], weights @ np.array(spectra)])
        part = STAGES * sensitivity.filtered_phase_noise(coefficients, mean, offsets)
        parts["band switches"] = parts.get("band switches", 0) + part
    sphi = sum(parts.values())
    figures = np.concatenate([sphi, [power, footer_gain]])
    if not np.all(np.isfinite(figures)) or np.any(sphi <= 0) or power <= 0:
        raise MeasureError("the ring noise holds a zero or non-finite figure")
    np.savez(folder / "sensitivity.npz", node_phase=node_phase, node_h=node_h, weights=weights,
             footer_phase=footer_phase, footer_h=footer_h, offsets=offsets, sphi=sphi,
             **{name.replace(" ", "_").replace("-", "_"): part for name, part in parts.items()})
    if offsets[0] > 1e4 or offsets[-1] < 1e9 * (1 - 1e-9):
        raise MeasureError("the offsets do not span 10 kHz to 1 GHz")

    # figures at 1 MHz
    at = np.argmin(np.abs(np.log(offsets / 1e6)))
    level_1m = float(sensitivity.single_sideband(sphi)[at])
    fom = sensitivity.figure_of_merit(level_1m, offsets[at], measured, power)
    cpu = spice.cpu_seconds() - start_cpu
    lines = [
        f"# ring noise from its own devices, estimate: kicks and .noise of stage {NODE} on "
        f"transistors (schematic), band {band}, vctrl {vctrl:.4f} V, free-running "
        f"{measured / 1e9:.4f} GHz",
        f"# kicks: {NODE_KICKS} of {node_charge * 1e15:g} fC into {NODE} and {FOOTER_KICKS} of "
        f"{footer_charge * 1e15:g} fC into vbot, {sum(PULSE) * 1e12:g} ps pulses "
        f"{SPACING:g} cycles apart, trap at a {step * 1e12:.4g} ps maximum step",
        f"# {NODE} sensitivity from {node_h.min():.4g} to {node_h.max():.4g} rad/C, delays "
        f"within each kick's window spread by at most {np.max(node_spread) * 1e15:.2f} fs "
        f"against {np.max(np.abs(node_shift)) / (2 * math.pi * measured) * 1e15:.1f} fs of "
        f"largest shift, largest gap between kick phases {gap:.2f} spacings",
        f"# footer gain {footer_gain / (2 * math.pi) * 1e-12:.4f} MHz/uA from kicks, "
        f"{dc_gain * 1e-12:.4f} MHz/uA from a {FOOTER_CURRENT * 1e6:g} uA step into vbot "
        f"(ratio {footer_gain / (2 * math.pi) / dc_gain:.4f})",
        f"# ring power {power * 1e3:.4f} mW from vdd_ring (stages and starving network)",
        f"# estimate: L(1 MHz) {level_1m:.2f} dBc/Hz free-running, FoM {fom:.2f} dB",
        "# estimate: shares of L(1 MHz): " + ", ".join(
            f"{name} {part[at] / sphi[at] * 100:.1f}%" for name, part in sorted(parts.items())),
        f"# ring noise cpu_s {cpu:.1f}",
    ]
    return RingNoise(frequency=measured, offsets=offsets, sphi=sphi, shares=parts, power=power,
                     footer_gain=footer_gain, kick=node_charge, step=step, lines=lines)


def halved_kick(full, half):
    """Changes when the kicks are halved, from the sensitivity.npz of two measure folders.

    Returns the rms of the node sensitivity's change over the cycle against its rms (the half
    run interpolated at the full run's phases), the changes of the node sensitivity's rms and
    mean over the cycle and of the footer's mean (shares), and the change of L(1 MHz) in dB.
    """
    tables = [np.load(Path(folder) / "sensitivity.npz") for folder in (full, half)]
    first, second = tables
    moved = sensitivity.periodic_interp(second["node_phase"], second["node_h"],
                                        first["node_phase"])
    weights = first["weights"]
    pointwise = math.sqrt(np.sum(weights * (moved - first["node_h"]) ** 2)
                          / np.sum(weights * first["node_h"] ** 2))
    rms = [math.sqrt(np.sum(table["weights"] * table["node_h"] ** 2)) for table in tables]
    mean = [np.sum(table["weights"] * table["node_h"]) for table in tables]
    footer = [np.sum(sensitivity.cycle_weights(table["footer_phase"], 1 / FOOTER_FOLD)
                     * table["footer_h"]) for table in tables]
    at = [np.argmin(np.abs(np.log(table["offsets"] / 1e6))) for table in tables]
    level = 10 * math.log10(second["sphi"][at[1]] / first["sphi"][at[0]])
    return dict(pointwise=pointwise, rms=rms[1] / rms[0] - 1, mean=mean[1] / mean[0] - 1,
                footer=footer[1] / footer[0] - 1, level=level)


def main():
    settings = spice.corner()
    folder = spice.workdir("build/jitter_ring") / "ring_noise"
    # --half also runs half the kicks, --double twice them, and compares the pair
    scale = 0.5 if "--half" in sys.argv[1:] else 2.0 if "--double" in sys.argv[1:] else None
    workers = int(os.environ.get("MAJOR_WORKERS", 1))
    try:
        if "MAJOR_LOCK_POINT" in os.environ:
            band, vctrl = os.environ["MAJOR_LOCK_POINT"].split(",")
            band, vctrl = int(band), float(vctrl)
        else:
            band, vctrl = ring.find_lock_point(4.0, folder / "lock")
        result = measure(folder / "full", band, vctrl, 4e9, workers=workers)
        if scale is not None:
            name = "half" if scale < 1 else "double"
            other = measure(folder / name, band, vctrl, 4e9, NODE_CHARGE * scale,
                            FOOTER_CHARGE * scale, workers=workers)
            pair = (folder / "full", folder / name) if scale < 1 else (folder / name,
                                                                         folder / "full")
            change = halved_kick(*pair)
            kicks = sorted([NODE_CHARGE, NODE_CHARGE * scale], reverse=True)
    except (spice.SimulationError, MeasureError, ValueError) as error:
        print(f"ring noise failed: {error}")
        return 1
    print(f"# corner {settings['name']}, vdd {settings['vdd']:g} V, {settings['temp']:g} C, "
          f"wire {settings['wire']:g}, lock point band {band}, vctrl {vctrl:.4f} V")
    for line in result.lines:
        print(line)
    at = np.argmin(np.abs(np.log(result.offsets / 1e6)))
    print(f"ring_l1mhz_dbc = {10 * math.log10(result.sphi[at] / 2):.2f}")
    print(f"ring_power_mw = {result.power * 1e3:.4f}")
    print(f"footer_gain_mhz_per_ua = {result.footer_gain / (2 * math.pi) * 1e-12:.4f}")
    print(f"kick_fc = {result.kick * 1e15:g}")
    print(f"time_step_ps = {result.step * 1e12:.4g}")
    if scale is not None:
        print(f"# kicks {scale:g} times as large, estimate:")
        for line in other.lines:
            print(line)
        print(f"# halving the {NODE} kicks from {kicks[0] * 1e15:g} to {kicks[1] * 1e15:g} fC "
              f"moves the {NODE} sensitivity by "
              f"{change['pointwise'] * 100:.2f}% rms point by point, its rms over the cycle by "
              f"{change['rms'] * 100:+.2f}% and its mean by {change['mean'] * 100:+.2f}%, the "
              f"footer's mean by {change['footer'] * 100:+.2f}% and L(1 MHz) by "
              f"{change['level']:+.3f} dB")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
