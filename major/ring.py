"""Ring oscillator testbench: phase-line frequency, swing and power against band and vctrl, and
the noise of the control path."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from major import measure, rawfile, spice

BLOCKS = ("ring", "tap", "phase_buffer", "bias", "sspd", "div16", "loop_filter")
NOISE_BLOCKS = ("ring", "bias")
DECK = spice.ROOT / "benches" / "ring.sp"
NOISE_DECK = spice.ROOT / "benches" / "ring_noise.sp"
LANES = spice.ROOT / "benches" / "lanes.sp"

LINES = tuple(f"v(ph{j})" for j in range(8))
TAPS = tuple(f"v(tap{j})" for j in range(8))

BANDS = range(8)
VCTRL_POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)
VCTRL_CENTRE = 0.35

TIME_STEP = 2.5e-12

# frequency is counted over CYCLES periods after SETTLE; against 0.5 ns and 6 periods it moved
# by at most 0.05% (band 0 at 7.3 GHz) for about 27% less simulated time
SETTLE = 0.3e-9
CYCLES = 4

# a point whose phase lines disagree by more than this share has a line that skips edges
LINE_SPREAD = 0.01

# low guess of band 0 speed at any corner, used only to size a run when no better guess is given
BAND0_GHZ = 4.0
BAND_STEP = 1.126

START_LEVELS = {"running": (1, 0, 0, 0, 0, 1, 1, 1), "latched": (1, 0, 1, 0, 1, 0, 1, 0)}

# the latched start takes up to about 1 ns to break away, so its count begins later
START_SETTLE = {"running": SETTLE, "latched": 2.0e-9}

# n4 of the latched start sits 10 mV below vdd, because a transient run has no noise and would
# otherwise hold the symmetric metastable point for ever
LATCH_IMBALANCE = 0.01

NOISE_FREQUENCIES = (1e6, 10e6)

DRIFT_TEMPERATURES = (-40.0, 125.0)


@dataclass
class Point:
    vctrl: float
    ghz: float
    mw: float
    swing_pct: float
    tap_swing_pct: float
    vbot: float
    rough_ghz: float = float("nan")
    line_ghz: list = field(default_factory=list)


def band_levels(band):
    if band not in BANDS:
        raise ValueError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def run_length(ghz, settle=SETTLE):
    return settle + (CYCLES + 2.5) / (ghz * 1e9)


def line_figures(t, lines, vdd, settle=SETTLE, cycles=CYCLES):
    """Frequency (Hz) and swing (share of vdd, in %) of each line after settle.

    A line with no more than cycles rising edges through vdd/2 gets frequency nan. lines is a
    sequence of waveforms sampled at t.
    """
    vdd = measure._scalar(vdd, "vdd")
    if vdd <= 0:
        raise measure.MeasureError("vdd must be positive")
    if lines is None or len(lines) == 0:
        raise measure.MeasureError("no lines given")
    t = measure._series(t, "time", 2)
    window = t >= settle
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("the run ends before the settling time")
    frequencies, swings = [], []
    for k, v in enumerate(lines):
        t_line, v_line = measure._waveform(t, v, f"line {k}")
        v_line = v_line[window]
        swings.append(float(v_line.max() - v_line.min()) / vdd * 100)
        edges = measure.crossings(t_line[window], v_line, vdd / 2, "rise")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]) if edges.size > cycles
                           else float("nan"))
    return np.array(frequencies), np.array(swings)


def common_frequency(frequencies, spread=LINE_SPREAD):
    """Mean frequency of lines that must run together, nan when one is missing or differs."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise measure.MeasureError("no line frequencies given")
    if not np.all(np.isfinite(frequencies)):
        return float("nan")
    mean = float(frequencies.mean())
    if mean <= 0 or np.any(np.abs(frequencies - mean) > spread * mean):
        return float("nan")
    return mean


def include_file(folder, name, target):
    (Path(folder) / name).write_text(f".include {Path(target).resolve()}\n")


def prepare(folder, blocks):
    folder = Path(folder).resolve()
    (folder / "corner").mkdir(parents=True, exist_ok=True)
    include_file(folder, "header.spice", spice.header(folder / "corner"))
    include_file(folder, "cells.spice", spice.cells(folder / "corner", blocks))
    include_file(folder, "lanes.sp", LANES)
    return folder


def defines(band, vctrl, start, stop):
    values = {f"b{bit}": level for bit, level in enumerate(band_levels(band))}
    values.update({f"s{j}": level for j, level in enumerate(START_LEVELS[start])})
    values.update(vc=f"{vctrl:g}", kick=LATCH_IMBALANCE if start == "latched" else 0,
                  tstep=f"{TIME_STEP:.4g}", tstop=f"{stop:.4g}")
    return values


def measure_point(path, vctrl, settle=SETTLE):
    """A point with frequency nan unless every phase line and tap toggles in step."""
    table = spice.read_table(path)
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    line_hz, swings = line_figures(t, [table[name] for name in LINES], vdd, settle)
    tap_hz, tap_swings = line_figures(t, [table[name] for name in TAPS], vdd, settle)
    ghz = common_frequency(np.concatenate([line_hz, tap_hz])) / 1e9
    rough = float(np.nanmax(line_hz)) / 1e9 if np.any(np.isfinite(line_hz)) else float("nan")
    window = t >= settle
    power = measure.average_power(t, table["v(vdd_ring)"], -table["i(vring)"], settle, t[-1]) * 1e3
    vbot = float(np.mean(table["v(xring.vbot)"][window]))
    if not np.isfinite(rough):
        edges = measure.crossings(t[window], table["v(ph0)"][window], vdd / 2, "rise")
        if edges.size >= 2:
            rough = (edges.size - 1) / (edges[-1] - edges[0]) / 1e9
        elif edges.size == 1:
            rough = 0.5 / (t[-1] - settle) / 1e9
    return Point(vctrl, ghz, power, float(swings.min()), float(tap_swings.min()), vbot, rough,
                 list(line_hz / 1e9))


OPTIONS_LINE = ".options method=trap\n"
END_LINE = "echo MAJOR END\n"


def start_nodesets(deck, waves):
    """.nodeset lines from the first time point of a ring run, for every node that neither an
    .ic line nor a voltage source of the deck sets."""
    held = set()
    for line in deck.lower().splitlines():
        words = line.split()
        if words and words[0] == ".ic":
            held.update(word.split("=", 1)[0] for word in words[1:])
        elif words and words[0].startswith("v") and len(words) >= 3:
            held.update(f"v({node})" for node in words[1:3])
    lines = []
    for name, values in waves.items():
        name = name.lower()
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name or name in held:
            continue
        value = float(np.asarray(values, float)[0])
        if not np.isfinite(value):
            raise spice.SimulationError(f"the ring run's start holds {name} = {value}")
        lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise spice.SimulationError("the ring run's start holds no node to set")
    return "".join(line + "\n" for line in lines)


class FirstGuess:
    """.nodeset lines of a first ring run, which later runs take as their operating point's
    first guess. They saved about a second of dynamic gmin stepping a run at tt and moved the
    frequency by 5e-8."""

    def __init__(self):
        self.lines = None


def run_point(band, vctrl, folder, start="running", ghz_guess=BAND0_GHZ, first_guess=None):
    folder = prepare(folder, BLOCKS)
    (folder / "ring.txt").unlink(missing_ok=True)
    settle = START_SETTLE[start]
    deck = DECK.read_text()
    text = deck
    if first_guess is not None:
        if deck.count(OPTIONS_LINE) != 1 or deck.count(END_LINE) != 1:
            raise spice.SimulationError("the ring deck's options or end line is not there once")
        if first_guess.lines is None:
            text = deck.replace(END_LINE, "set filetype=binary\nwrite start.raw\n" + END_LINE)
        else:
            text = deck.replace(OPTIONS_LINE, first_guess.lines + OPTIONS_LINE)
    spice.run(text, folder, "ring",
              defines=defines(band, vctrl, start, run_length(ghz_guess, settle)))
    if first_guess is not None and first_guess.lines is None:
        try:
            waves = rawfile.read(folder / "start.raw")
        except rawfile.RawError as error:
            raise spice.SimulationError(f"the ring run's start: {error}") from error
        first_guess.lines = start_nodesets(deck, waves)
        (folder / "start.raw").unlink()
    return measure_point(folder / "ring.txt", vctrl, settle)


def sweep(band, vctrl_points, folder, start="running", guesses=None, first_guess=None):
    """Phase-line frequency (GHz), ring power (mW) and swings at each vctrl point of one band.

    guesses are low estimates of the frequency at each point that set the run lengths. A point
    that toggles but falls short of the cycle count is run once more, longer. first_guess, a
    FirstGuess, starts each operating point from the first run's.
    """
    if guesses is None:
        guesses = [BAND0_GHZ / BAND_STEP ** band] * len(vctrl_points)
    folder = Path(folder)
    points = []
    for k, (vctrl, guess) in enumerate(zip(vctrl_points, guesses)):
        where = folder / f"b{band}_{start}_{k}"
        point = run_point(band, vctrl, where, start, guess, first_guess)
        if not np.isfinite(point.ghz) and point.swing_pct > 50:
            retry = point.rough_ghz / 1.1 if np.isfinite(point.rough_ghz) else guess / 2.5
            point = run_point(band, vctrl, where, start, min(guess, retry), first_guess)
        points.append(point)
    return points


def tune(band, vctrl_points, folder, guesses=None):
    """Frequency in GHz at each vctrl point of one band; guesses as for sweep."""
    return [point.ghz for point in sweep(band, vctrl_points, folder, guesses=guesses)]


def header_at(text, temp):
    """Header text with its one .temp line set to temp (C)."""
    changed, count = re.subn(r"^[ \t]*\.temp\b.*$", f".temp {temp:g}", text, flags=re.I | re.M)
    if count != 1:
        raise spice.SimulationError(f"the corner header holds {count} .temp lines, not one")
    return changed


def analysis_temperatures(log):
    """Every temperature (C) at which an ngspice log says an analysis was done."""
    values = re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", log)
    try:
        return [float(value) for value in values]
    except ValueError as error:
        raise spice.SimulationError("the log holds an unreadable analysis temperature") from error


def run_at_temperature(band, vctrl, temp, folder, ghz_guess):
    """A running start of one point at temp instead of the corner's temperature.

    The corner header is copied into the run folder with its .temp line replaced, and the run
    fails unless its log reports every analysis at temp.
    """
    folder = prepare(folder, BLOCKS)
    source = Path(spice.header(folder / "corner")).read_text()
    (folder / "header.spice").write_text(header_at(source, temp))
    (folder / "ring.txt").unlink(missing_ok=True)
    log = spice.run(DECK.read_text(), folder, "ring",
                    defines=defines(band, vctrl, "running", run_length(ghz_guess)))
    reported = analysis_temperatures(log)
    if not reported or any(abs(value - temp) > 1e-3 for value in reported):
        shown = ", ".join(f"{value:g}" for value in reported) or "none"
        raise spice.SimulationError(f"the run at {temp:g} C reports analysis temperatures {shown}")
    return measure_point(folder / "ring.txt", vctrl)


def point_at_temperature(band, vctrl, temp, folder, ghz_guess):
    """run_at_temperature, once more and longer when the point toggles but falls short, as in
    sweep."""
    point = run_at_temperature(band, vctrl, temp, folder, ghz_guess)
    if not np.isfinite(point.ghz) and point.swing_pct > 50:
        retry = point.rough_ghz / 1.1 if np.isfinite(point.rough_ghz) else ghz_guess / 2.5
        point = run_at_temperature(band, vctrl, temp, folder, min(ghz_guess, retry))
    return point


def at_own_temperature(settings):
    """True when settings hold the nominal temperature of their corner in spice.CORNERS."""
    name = settings.get("name")
    if name not in spice.CORNERS:
        raise spice.SimulationError(f"corner {name} has no nominal temperature")
    try:
        temp = float(settings["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise spice.SimulationError(f"corner {name} has no readable temperature") from error
    if not np.isfinite(temp):
        raise spice.SimulationError(f"corner {name} has temperature {temp}")
    return abs(temp - spice.CORNERS[name]["temp"]) < 0.5


def temperature_point(header):
    """True when the first line of signoff's corner header names the point's temperature
    (temp=...), as it does for the points of rows taken over temperature. None outside signoff
    gives False."""
    if header is None:
        return False
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"the corner header {header} cannot be read") from error
    if not lines or not lines[0].startswith("*"):
        raise spice.SimulationError(f"the corner header {header} does not begin with its point")
    return any(word.startswith("temp=") for word in lines[0][1:].split())


def whole_set(value):
    """True when MAJOR_RING_WHOLE asks for every figure away from the corner's own point.

    Only 1 and 0 are read, so that a misspelt setting stops the bench rather than leaving a
    crossing with its band ends alone.
    """
    if value is None or value == "0":
        return False
    if value == "1":
        return True
    raise spice.SimulationError(f"MAJOR_RING_WHOLE is {value!r}, not 1 or 0")


def vctrl_for(f_target, vctrl_points, frequencies):
    """vctrl that gives f_target by linear interpolation, or None outside the band."""
    frequencies = np.asarray(frequencies, float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        return None
    if not frequencies[0] <= f_target <= frequencies[-1]:
        return None
    return float(np.interp(f_target, frequencies, vctrl_points))


def lock_point(f_target, vctrl_points, table):
    """Band, vctrl and local gain (GHz/V) for f_target, with vctrl nearest the centre.

    table[band][point] holds frequencies in GHz. Raises MeasureError when no band reaches it.
    """
    table = measure._bands(table)
    vctrl_points = measure._series(vctrl_points, "vctrl", 2)
    if vctrl_points.size != table.shape[1]:
        raise measure.MeasureError("vctrl points and band table differ in length")
    centre = 0.5 * (vctrl_points[0] + vctrl_points[-1])
    candidates = []
    for band, frequencies in enumerate(table):
        vctrl = vctrl_for(f_target, vctrl_points, frequencies)
        if vctrl is not None:
            k = int(np.clip(np.searchsorted(vctrl_points, vctrl) - 1, 0, vctrl_points.size - 2))
            gain = (frequencies[k + 1] - frequencies[k]) / (vctrl_points[k + 1] - vctrl_points[k])
            candidates.append((abs(vctrl - centre), band, vctrl, float(gain)))
    if not candidates:
        raise measure.MeasureError(f"no band reaches {f_target:g} GHz")
    _, band, vctrl, gain = min(candidates)
    return band, vctrl, gain


def search_lock_point(f_target, frequency, vctrl_points=VCTRL_POINTS, centre=VCTRL_CENTRE):
    """Band and vctrl for f_target (GHz), with vctrl nearest the centre, from frequency(band,
    vctrl) in GHz.

    The bands are bisected at the centre. Each of the two bands that bracket f_target is then
    followed from the centre towards f_target, one point of vctrl_points at a time, and only
    while it can still lie nearer the centre than the other. Where each band rises with vctrl
    this gives the band and vctrl that lock_point gives on the whole table. Raises MeasureError
    when neither band reaches f_target.
    """
    grid = measure._series(vctrl_points, "vctrl", 2)
    if np.any(np.diff(grid) <= 0):
        raise measure.MeasureError("vctrl points must increase strictly")
    known = {}

    def ghz(band, vctrl):
        if (band, vctrl) not in known:
            known[(band, vctrl)] = float(frequency(band, vctrl))
        return known[(band, vctrl)]

    low, high = BANDS[0], BANDS[-1]
    while high - low > 1:
        band = (low + high) // 2
        if ghz(band, centre) >= f_target:
            low = band
        else:
            high = band

    # bound: least distance from the centre at which a band can still reach f_target (-1
    # before its centre is known); trail: its points run, as (GHz, vctrl); ahead: those still
    # to run, nearest the centre first
    bound = {low: -1.0, high: -1.0}
    trail = {low: [], high: []}
    ahead = {low: [centre], high: [centre]}
    found = []
    while bound:
        band = min(bound, key=lambda b: (bound[b], b))
        if found and min(found)[0] <= bound[band]:
            break
        if not ahead[band]:
            del bound[band]
            continue
        vctrl = ahead[band].pop(0)
        f = ghz(band, vctrl)
        if not np.isfinite(f):
            del bound[band]
            continue

        if not trail[band]:
            side = grid < centre if f > f_target else grid > centre
            ahead[band] = sorted(grid[side], key=lambda v: abs(v - centre))
            reached = f == f_target
        else:
            last_f, last_vctrl = trail[band][-1]
            if (f - last_f) * (vctrl - last_vctrl) <= 0:
                del bound[band]
                continue
            reached = min(f, last_f) <= f_target <= max(f, last_f)
        if reached:
            pair = sorted([(f, vctrl)] + trail[band][-1:])
            at = float(np.interp(f_target, [p[0] for p in pair], [p[1] for p in pair]))
            found.append((abs(at - centre), band, at))
            del bound[band]
            continue
        trail[band].append((f, vctrl))
        bound[band] = abs(vctrl - centre)

    if not found:
        raise measure.MeasureError(f"no band reaches {f_target:g} GHz between vctrl "
                                   f"{grid[0]:g} and {grid[-1]:g} V")
    _, band, vctrl = min(found)
    return band, vctrl


def neighbour_guess(band, vctrl, measured, margin=1.25):
    """Low guess (GHz) of the frequency at a point, from the nearest measured point.

    measured maps (band, vctrl) to GHz. A point of the same band is preferred; one of another
    band is scaled by BAND_STEP for each slower code. With nothing measured the default guess
    of sweep is returned.
    """
    usable = [(b, v, f) for (b, v), f in measured.items() if np.isfinite(f) and f > 0]
    if not usable:
        return BAND0_GHZ / BAND_STEP ** band
    b, v, f = min(usable, key=lambda item: (item[0] != band, abs(item[0] - band),
                                             abs(item[1] - vctrl)))
    return f / BAND_STEP ** max(band - b, 0) / margin


def find_lock_point(f_target, folder, vctrl_points=VCTRL_POINTS):
    """Band and vctrl for f_target (GHz), with vctrl nearest the centre of its range, by
    search_lock_point on single ring runs, each sized from the points measured before it."""
    measured = {}

    def frequency(band, vctrl):
        guess = neighbour_guess(band, vctrl, measured)
        where = Path(folder) / f"b{band}_{vctrl:g}"
        measured[(band, vctrl)] = tune(band, [vctrl], where, [guess])[0]
        return measured[(band, vctrl)]

    try:
        return search_lock_point(f_target, frequency, vctrl_points)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from error


def read_noise(path, frequencies=NOISE_FREQUENCIES):
    """Input-referred noise (V/sqrt(Hz)) at each of frequencies, from a wrdata noise table."""
    table = spice.read_table(path)
    if "frequency" not in table or "inoise_spectrum" not in table:
        raise measure.MeasureError(f"{Path(path).name} lacks frequency or inoise_spectrum")
    f = table["frequency"]
    density = table["inoise_spectrum"]
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(density < 0):
        raise measure.MeasureError(f"{Path(path).name} holds a garbled noise table")
    values = []
    for target in frequencies:
        if not f[0] <= target <= f[-1]:
            raise measure.MeasureError(f"{target:g} Hz lies outside the noise table")
        values.append(float(np.exp(np.interp(np.log(target), np.log(f), np.log(density)))))
    return values


def control_noise(band, vctrl, vbot, folder):
    """Noise of the control path at NOISE_FREQUENCIES in V/sqrt(Hz), referred to vctrl."""
    folder = prepare(folder, NOISE_BLOCKS)
    (folder / "ring_noise.txt").unlink(missing_ok=True)
    values = {f"b{bit}": level for bit, level in enumerate(band_levels(band))}
    values.update(vc=f"{vctrl:.6g}", vbot=f"{vbot:.6g}")
    spice.run(NOISE_DECK.read_text(), folder, "ring_noise", defines=values)
    return read_noise(folder / "ring_noise.txt")
