"""Phase spacing of the eight phase lines, their duty cycle, and the mismatched copies of the
ring, phase buffers and taps behind them."""

import math

import numpy as np

from major import measure, pumpmap

LINES = 8


# mismatched copies

def instance_cell(line):
    """Index among the words of an instance line, and name, of the subcircuit it instantiates."""
    words = line.partition("$")[0].split()
    cells = [k for k, word in enumerate(words) if "=" not in word]
    if len(cells) < 2:
        raise pumpmap.NetlistError(f"instance line without a subcircuit: {line}")
    return cells[-1], words[cells[-1]]


def copy_with_mismatch(lines, name, seed, cells=None, sigma=pumpmap.SIGMA_VT):
    """pumpmap.with_mismatch on a subcircuit that may hold instances.

    Each instance line is set aside before the draw and put back with its subcircuit renamed
    through cells, which must name every subcircuit instantiated. The transistors draw in line
    order, as in pumpmap.with_mismatch.
    """
    renames = {key.lower(): value for key, value in (cells or {}).items()}
    kept, instances = [lines[0]], []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "xX":
            index, cell = instance_cell(line)
            if cell.lower() not in renames:
                raise pumpmap.NetlistError(f"{words[0]} instantiates {cell}, which has no copy")
            words = line.partition("$")[0].split()
            words[index] = renames[cell.lower()]
            instances.append(" ".join(words))
        else:
            kept.append(line)
    drawn = pumpmap.with_mismatch(kept, name, seed, sigma)
    return drawn[:1] + instances + drawn[1:]


def draw_seeds(seed):
    """The generator seed of each mismatched copy for one seed of the bench."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 1:
        raise pumpmap.NetlistError(f"a seed must be a positive integer, not {seed!r}")
    seeds = {"ring": 100 * seed, "ring_starve": 100 * seed + 1}
    seeds.update({f"phase_buffer{k}": 100 * seed + 10 + k for k in range(LINES)})
    seeds.update({f"tap{k}": 100 * seed + 20 + k for k in range(LINES)})
    return seeds


def copies(netlist, seed, sigma=pumpmap.SIGMA_VT):
    """Netlist text of ring_copy (with ring_starve_copy), phase_buffer_copy0..7 and tap_copy0..7,
    every transistor offset by a draw of sigma / sqrt(nfin); sigma 0 gives the nominal copies."""
    seeds = draw_seeds(seed)
    ring = pumpmap.subcircuit(netlist, "ring")
    starve = pumpmap.subcircuit(netlist, "ring_starve")
    buffer = pumpmap.subcircuit(netlist, "phase_buffer")
    tap = pumpmap.subcircuit(netlist, "tap")
    lines = copy_with_mismatch(ring, "ring_copy", seeds["ring"],
                               {"ring_starve": "ring_starve_copy"}, sigma)
    lines += pumpmap.with_mismatch(starve, "ring_starve_copy", seeds["ring_starve"], sigma)
    for k in range(LINES):
        lines += pumpmap.with_mismatch(buffer, f"phase_buffer_copy{k}",
                                       seeds[f"phase_buffer{k}"], sigma)
        lines += pumpmap.with_mismatch(tap, f"tap_copy{k}", seeds[f"tap{k}"], sigma)
    return "\n".join(lines) + "\n"


# edges and spacing

def _lines(t, lines):
    if lines is None or len(lines) != LINES:
        raise measure.MeasureError(f"{LINES} phase lines are needed")
    return [measure._waveform(t, v, f"ph{k}")[1] for k, v in enumerate(lines)]


def cycle_edges(t, lines, level, edge="rise"):
    """Edge times of every phase line in each whole cycle of ph0, as rows of LINES + 1 times.

    A row holds the ph0 edge that opens the cycle, the one edge of ph1 to ph7 that follows it
    within the cycle, and the ph0 edge that closes it. A line without exactly one edge of the kind
    in a cycle fails, so a line that stops or glitches is never read as a spacing.
    """
    if edge not in ("rise", "fall"):
        raise measure.MeasureError(f"edge must be rise or fall, not {edge}")
    t = measure._series(t, "time", 2)
    lines = _lines(t, lines)
    edges = [measure.crossings(t, v, level, edge) for v in lines]
    anchors = edges[0]
    if anchors.size < 2:
        raise measure.MeasureError(f"ph0 has {anchors.size} {edge} edges, a whole cycle needs 2")
    rows = []
    for start, stop in zip(anchors[:-1], anchors[1:]):
        row = [start]
        for k in range(1, LINES):
            inside = edges[k][(edges[k] >= start) & (edges[k] < stop)]
            if inside.size != 1:
                raise measure.MeasureError(f"ph{k} has {inside.size} {edge} edges in the cycle "
                                           f"from {start * 1e9:.4f} ns")
            row.append(float(inside[0]))
        rows.append(row + [stop])
    return np.array(rows)


def spacing_errors(rows):
    """Each adjacent pair's spacing less an eighth of its cycle (s), ph7 to ph0 last."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != LINES + 1 or rows.shape[0] < 1:
        raise measure.MeasureError(f"edge rows must hold {LINES + 1} times each")
    if not np.all(np.isfinite(rows)):
        raise measure.MeasureError("edge rows hold non-finite times")
    period = rows[:, -1] - rows[:, 0]
    if np.any(period <= 0):
        raise measure.MeasureError("a cycle does not move forward")
    return np.diff(rows, axis=1) - period[:, None] / LINES


def phase_offsets(rows):
    """Each line's edge against its ideal place k T / 8 in its cycle (s), less the mean over
    the lines, so that a common delay drops out."""
    errors = spacing_errors(rows)
    places = np.concatenate([np.zeros((errors.shape[0], 1)),
                             np.cumsum(errors[:, :-1], axis=1)], axis=1)
    return places - places.mean(axis=1, keepdims=True)


def duty_cycles(t, v, level):
    """Share of each whole cycle of one line (rising edge to rising edge) spent above level."""
    t, v = measure._waveform(t, v, "line")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 2:
        raise measure.MeasureError(f"the line has {rises.size} rising edges, a whole cycle needs 2")
    duty = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle from "
                                       f"{start * 1e9:.4f} ns")
        duty.append((inside[0] - start) / (stop - start))
    return np.array(duty)


def mean_period(t, lines, level):
    """Mean period (s) over every pair of successive rising edges of any line, so that a run
    a little longer than one cycle gives it."""
    t = measure._series(t, "time", 2)
    periods = [np.diff(measure.crossings(t, v, level, "rise")) for v in _lines(t, lines)]
    periods = np.concatenate(periods)
    if periods.size == 0:
        raise measure.MeasureError("no line has two rising edges")
    return float(periods.mean())


# judged cycles and figures

def settled(rows, count=2):
    """The last count rows and the largest change of any spacing between the last two (s)."""
    rows = np.asarray(rows, float)
    errors = spacing_errors(rows)
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise measure.MeasureError(f"count must be an integer of at least 2, not {count!r}")
    if errors.shape[0] < count:
        raise measure.MeasureError(f"{errors.shape[0]} whole cycles, {count} are judged")
    return rows[-count:], float(np.max(np.abs(errors[-1] - errors[-2])))


def worst_error(rows):
    """Largest spacing error of any pair in any row (s), as a magnitude."""
    return float(np.max(np.abs(spacing_errors(rows))))


def worst(values):
    """Index and value of the largest of values; the first wins a tie."""
    values = measure._series(values, "values")
    index = int(np.argmax(values))
    return index, float(values[index])


def farthest_from_half(duty):
    """The duty cycle farthest from one half among duty."""
    duty = measure._series(duty, "duty cycles")
    if np.any((duty <= 0) | (duty >= 1)):
        raise measure.MeasureError("a duty cycle lies outside 0 to 1")
    return float(duty[int(np.argmax(np.abs(duty - 0.5)))])


def phase_sigma(offsets):
    """Sigma (ddof 1) over the seeds of each line's offset, from one row of offsets a seed."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 2 or offsets.shape[1] != LINES or offsets.shape[0] < 2:
        raise measure.MeasureError(f"phase offsets need two or more rows of {LINES} values")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("phase offsets hold non-finite values")
    return np.std(offsets, axis=0, ddof=1)


def switching_threshold(vin, vout):
    """Input voltage at which an inverter's output equals its input, from a dc sweep."""
    vin, vout = measure._waveform(vin, vout, "inverter output")
    if np.any(np.diff(vin) <= 0):
        raise measure.MeasureError("the input sweep must rise")
    found = measure.crossings(vin, vout - vin, 0.0, "fall")
    if found.size != 1 or measure.crossings(vin, vout - vin, 0.0, "rise").size:
        raise measure.MeasureError("the inverter's output does not cross its input exactly once, "
                                   "falling")
    return float(found[0])


# start and retune of the mismatched runs

def start_state(vectors):
    """Every node voltage at the last point of a run, by node name.

    Names holding # are the devices' internal nodes, which an operating point solves.
    """
    state = {}
    for name, values in vectors.items():
        if not name.startswith("v(") or "#" in name:
            continue
        values = np.asarray(values, float)
        if values.ndim != 1 or values.size == 0 or not math.isfinite(values[-1]):
            raise measure.MeasureError(f"{name} has no finite last value")
        state[name[2:-1].lower()] = float(values[-1])
    if not state:
        raise measure.MeasureError("the run holds no node voltage")
    return state


def start_lines(state, free=(), values=None):
    """.ic lines for every node of state except those in free, with values put in place of the
    state's own, and .nodeset lines at the state's values for those in free.

    A free node is solved by the operating point, and its .nodeset is only Newton's first guess,
    given because without it the operating point fell back to gmin stepping, which took about
    0.6 s of each run's 3.4 s.
    """
    free = {node.lower() for node in free}
    values = {node.lower(): value for node, value in (values or {}).items()}
    unknown = (free | set(values)) - set(state)
    if unknown:
        raise measure.MeasureError(f"the state holds no node {', '.join(sorted(unknown))}")
    lines = []
    for node, value in state.items():
        kind = ".nodeset" if node in free else ".ic"
        value = measure._scalar(values.get(node, value), f"the start of {node}")
        lines.append(f"{kind} v({node})={value:.6g}")
    return "\n".join(lines) + "\n"


def retuned(vctrl, frequency, target, gain):
    """vctrl moved by one step of gain (Hz/V) from a run at frequency towards target."""
    gain = measure._scalar(gain, "ring gain")
    if gain <= 0:
        raise measure.MeasureError("the ring gain must be positive")
    frequency = measure._scalar(frequency, "frequency")
    if frequency <= 0:
        raise measure.MeasureError("the frequency must be positive")
    return measure._scalar(vctrl, "vctrl") + (measure._scalar(target, "target") - frequency) / gain



def secant(first, second, target):
    """vctrl for target on the line through two (vctrl, frequency) points."""
    (v1, f1), (v2, f2) = [(measure._scalar(v, "vctrl"), measure._scalar(f, "frequency"))
                          for v, f in (first, second)]
    if v1 == v2 or (f2 - f1) / (v2 - v1) <= 0:
        raise measure.MeasureError("the two points give no rising frequency with vctrl")
    return v1 + (measure._scalar(target, "target") - f1) * (v2 - v1) / (f2 - f1)
