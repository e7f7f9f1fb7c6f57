"""Closed loop on transistors: preset to the lock point, start with a phase error, settle.

The circuit is benches/loop.sp. The run starts from the preset state without an operating
point (uic). Its .ic lines come from the operating point of benches/preset.sp, the whole macro
with vctrl held at its preset value, because the operating point of the closed loop itself has
no solution without a global shunt.

Where the loop equations need more than LONGEST_CYCLES to settle, two runs stand in for the
whole transistor run:

settling run (benches/settle.sp)
    The macro with the ring, div16 and phase buffers in behavioural forms fitted at the corner
    and every other block on transistors, from the same preset state and START_OFFSET late
    against lock, for run_cycles() reference cycles. Its ring runs at the frequency and fine
    gain of the bench's own free-running points with the reference running, and its nodes
    take the levels and 20-80% edges of n0 in the transistor placement run. Its divider has
    the delay of the transistor div16 at 4 GHz. wander_ps and start_error_ps come from it.

ten-cycle runs (benches/loop.sp)
    Transistors alone, for TEN_CYCLES reference cycles, twice from the same preset state: the
    first reference edge TEN_OFFSET late against the lock estimate, then TEN_OFFSET early. The
    lock estimate places the sampling instant where the tracked vsp - vsn falls through the
    held level at which the block bench's pump current is zero. In each run the count is right
    when every reference period holds exactly 16 rising ph0 edges (from half a ring period
    before one reference edge to as much before the next) and one rising fbk edge (from half a
    reference period before). The correction is right when the phase error against the lock
    estimate is smaller in magnitude at the last reference edge than at the first, and vctrl
    (its mean over the last reference period against its value at the first edge) moves the
    way that pulls the ring towards the reference. The difference of the two runs (phase
    errors and vctrl changes, late less early) must correct the right way. Each run's own signs
    are printed only, because at ss a leakage into vctrl settles the loop up to 12 ps ahead of
    the estimate, so a run started 10 ps from it can start on either side.
    power_mw comes from the last POWER_CYCLES of the late run.

    ten_cycle_error_pct compares the correction over the ten cycles of the difference of the
    two runs (late less early) with that of the loop equations from a step. A start frequency
    off the target and an error of the lock estimate are common to both runs, so they cancel
    in the difference to first order. MAJOR_START_SHIFT moves the start frequency of both runs
    by a fraction of the target, through vctrl and Kvco, to show that.

Ring runs. The ring bench's own deck runs only to start the search: major.ring.find_lock_point
bisects the bands at the centre vctrl and adds the fewest points that place the target (5 to 7
runs). The behavioural ring then takes its frequency and fine gain from the secant search on the
whole macro and its node shape from the placement run, so it needs no other ring run. The
detector and pump block bench runs one more ring point, whose n0 drives its taps.

settle_error_pct compares the settling time of the loop run (the whole transistor run, or the
settling run) with that of the loop equations (major.fit.linear_step) at the corner's own
constants: Kss from the detector and pump block bench (benches/ssblocks.py), Kvco from the
free-running points, R, C1 and C2 of the filter scaled by rfac and cfac. The model bench shows
its behavioural loop following these equations within a few percent. Both responses start
from the loop run's first phase error and are taken against the mean of their last
WANDER_COUNT cycles, and the settling time is the time after which the error stays within 5%
of that start (major.fit.settling). The figure is 100 |t_model - t_loop| / t_loop.
"""

import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acqblocks  # noqa: E402
import blockfit  # noqa: E402
from major import fit, lockrun, loopfilter, loopgain, loopmodel, measure, pump, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREF = 250e6
TARGET = 16 * FREF
START_OFFSET = 45e-12
OPEN_LOOP_TIME = 12.6e-9
REFERENCE_START = 2e-9
FREE_TIME = 14e-9
FREE_SETTLE = 5e-9
LATE_EDGE = 12e-9
SETTLE = 1.5e-9
FIRST_EDGE = 4e-9
LEAST_LEAD = 15e-12
WANDER_COUNT = 16
LEAST_CYCLES = 48
WANDER_AIM = 0.5e-12
HORIZON_CYCLES = 400

# a whole transistor run past this many cycles costs over 30 minutes of one core (20 to 36 s a
# cycle in the sign-off run at 3 and 2 ps steps)
LONGEST_CYCLES = 80

# the whole transistor runs outside CI, 190 cycles for the handover, pass the hour of one
# ngspice run
LONG_RUN_TIMEOUT = 4 * 3600
STEPS = (3e-12, 2e-12)

# the settling run's own steps, tried in turn; MAJOR_SETTLE_STEPS (comma-separated) replaces them.
# 5 ps collapsed at tt and saved only 8% at ss (time-step note), so it stays at 3 ps
SETTLE_STEPS = (3e-12, 2e-12)

# solver tolerance of the settling and ten-cycle runs; the preparation keeps that of its decks.
# MAJOR_RELTOLS (comma-separated) gives the tolerance study its list
SETTLE_RELTOL = 1e-4
TEN_RELTOL = 1e-4

# ring run that settles the floating nodes of the switched-off band capacitors before a whole
# transistor run, and the window at its end from which their levels are taken
RING_SETTLE_TIME = 120e-9
RING_SETTLE_WINDOW = 2e-9
BAND_NODE = re.compile(r"xring\.x([0-7])([0-2])$")

# a start 2e-4 off the target at ss drifts 6 ps over the ten cycles, as much as the loop corrects
TOLERANCE = 1e-4
PROBE_STEP = 0.01
ACQUISITION_CYCLES = 64
ACQUISITION_LEAD = 30e-12

# the pfd leaves the ring up to half a ring period from the sub-sampling lock point; the run at
# tt on the final ring handed over 77 ps from it
HANDOVER_START = 80e-12
ICP = 12.5e-6
WALK = 10e-12
WALK_SETTLE = 3
WALK_POINTS = 26

# two-run form
TEN_CYCLES = 10
TEN_OFFSET = 10e-12
POWER_CYCLES = 8

# filter at tt, scaled by rfac and cfac at the corner
R, C1, C2 = loopfilter.passives()

# the sscp pushes current into vctrl for vsp above vsn, so the loop settles where the
# sampling instant meets a falling crossing of vsp - vsn
STABLE_CROSSING = "fall"

# blocks taken in their behavioural form for the preset operating point only
SWAPPED = ("sscp", "cp", "pfd", "div16")

# stand-ins of the settling run
FITTED = {"ring": "ring_fitted", "div16": "div16_fitted", "phase_buffer": "phase_buffer_fitted"}

# nodes of the preset state that the settling run leaves out or drives from its stand-ins
SETTLE_LEFT_OUT = ("xmajor.xring.", "xmajor.xbuffer", "xlane", "vdd_lane", "xmajor.n", "ph")


def subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.I | re.M | re.S):
        name = match.group(1).lower()
        if name in blocks:
            raise spice.SimulationError(f"subcircuit {name} is defined twice")
        blocks[name] = match.group(0)
    return blocks


def swap(leaves, blocks, stand_ins):
    """The leaf cells with each named block replaced by its file in model/behavioural/."""
    missing = [name for name in stand_ins if name not in blocks]
    if missing:
        raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}")
    for name, file in stand_ins.items():
        leaves = leaves.replace(blocks[name],
                                (spice.ROOT / "model" / "behavioural" / f"{file}.sp").read_text())
    return leaves


def prepare(folder, cells):
    """header.spice and the three circuit files shared by every run of this bench."""
    header = Path(spice.header(folder)).resolve()
    if header != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    leaves = Path(cells).read_text()
    top = (spice.ROOT / "ip" / "major.sp").read_text() + (BENCHES / "lanes.sp").read_text()
    (folder / "circuit.spice").write_text(leaves + "\n" + top)

    blocks = subcircuits(leaves)
    preset = swap(leaves, blocks, {name: name for name in SWAPPED})
    (folder / "preset_circuit.spice").write_text(preset + "\n" + top)
    settle = swap(leaves, blocks, FITTED)
    (folder / "settle_circuit.spice").write_text(
        settle + "\n" + (spice.ROOT / "ip" / "major.sp").read_text())


def run_folder(folder, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    shutil.copyfile(folder / "header.spice", path / "header.spice")
    return path


def preset_state(folder, band, vctrl):
    """Node voltages of the preset operating point, with vctrl held."""
    path = run_folder(folder, "preset")
    shutil.copyfile(folder / "preset_circuit.spice", path / "circuit.spice")
    deck = spice.set_params((BENCHES / "preset.sp").read_text(), vctrl0=vctrl,
                            **band_bits(band))
    spice.run(deck, path, "preset", timeout=600)
    table = spice.read_table(path / "preset.txt")
    state = {name.lower(): float(values[0]) for name, values in table.items()
             if name != "time" and "#" not in name}
    if "vctrl" not in state or abs(state["vctrl"] - vctrl) > 1e-6:
        raise spice.SimulationError("the preset operating point holds no vctrl")
    if not all(np.isfinite(list(state.values()))):
        raise spice.SimulationError("the preset operating point holds non-finite voltages")
    return state


def initial_lines(state, left_out=()):
    """.ic lines for every node of the preset state, except those starting with left_out.

    Every node is set, supplies included, because a capacitor from a node to vdd would
    otherwise start with the whole supply across it. The internal nodes of the swapped blocks
    are left out, because their behavioural forms have other nodes. Those blocks start at 0 V
    and settle long before the first reference edge, except the sscp's held inputs, which
    change only during a pulse and so start at the sampled vsp and vsn.
    """
    prefixes = tuple(f"xmajor.x{name}." for name in ("sscp", "cp", "pfd", "divider"))
    values = {node: value for node, value in state.items()
              if not node.startswith(prefixes + tuple(left_out))}
    values["xmajor.xfilter.vc1"] = state["vctrl"]
    values["xmajor.xsscp.inp"] = state["xmajor.vsp"]
    values["xmajor.xsscp.inn"] = state["xmajor.vsn"]
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(values.items()))


def band_bits(band):
    return {f"band{k}": (band >> k) & 1 for k in range(3)}


def with_reltol(deck, reltol):
    """The deck with reltol of its .options line replaced."""
    if not (math.isfinite(reltol) and reltol > 0):
        raise spice.SimulationError(f"reltol {reltol} is not a positive number")
    pattern = re.compile(r"^(\.options\b[^\n]*?\breltol\s*=\s*)[^\s]+", re.I | re.M)
    deck, count = pattern.subn(lambda match: match.group(1) + f"{reltol:g}", deck)
    if count != 1:
        raise spice.SimulationError(f"the deck holds {count} .options lines with reltol")
    return deck


def simulate(folder, name, state, c, steps, deck="loop.sp", circuit="circuit.spice",
             left_out=(), timeout=3600, reltol=None, **params):
    """One run of a loop deck from the preset state. Returns the waveforms and the step used.

    Steps longer than the one that ran are dropped from the list, so that later runs of the
    same circuit start at a step that has run through. reltol replaces the deck's own.
    """
    path = run_folder(folder, name)
    shutil.copyfile(folder / circuit, path / "circuit.spice")
    (path / "initial.spice").write_text(initial_lines(state, left_out))
    text = spice.set_params((BENCHES / deck).read_text(), **params)
    if reltol is not None:
        text = with_reltol(text, reltol)
    _, step = spice.run_with_steps(text, path, "loop", steps, timeout=timeout)
    del steps[:steps.index(step)]
    return spice.read_table(path / "waves.txt"), step


def open_loop(folder, c, band, vctrl, name, steps, state=None):
    """The closed-loop deck with its first reference edge held back until LATE_EDGE.

    Up to that edge the run is the same circuit as the closed loop before its own first edge,
    so the ring, divider and tracked detector waveforms can be read off to place that edge.
    state is the preset state at band and vctrl where a run before has found it.
    """
    if state is None:
        state = preset_state(folder, band, vctrl)
    waves, step = simulate(folder, name, state, c, steps, ref_delay=LATE_EDGE,
                           stop=OPEN_LOOP_TIME, fll_time=LATE_EDGE + 0.5 / FREF,
                           **band_bits(band))
    t = waves["time"]
    keep = (t > SETTLE) & (t < LATE_EDGE)
    frequency = measure.frequency(t[keep], waves["v(ph0)"][keep], c["vdd"] / 2)
    return frequency, waves, state, step


def free_running(folder, c, band, vctrl, name, steps, levels=None):
    """Ring frequency with the reference running from REFERENCE_START and both pumps off.

    The sampling switches and the pulser pull the ring by about 0.1% once the reference runs,
    which is more than the sub-sampling pump can take up through the filter resistor alone, so
    the preset is refined with the reference running. With levels the band capacitor nodes
    start from them (ring_settle) instead of the preset state.
    """
    state = preset_state(folder, band, vctrl) if levels is None else \
        settled_state(folder, band, vctrl, levels)
    waves, step = simulate(folder, name, state, c, steps, ref_delay=REFERENCE_START,
                           stop=FREE_TIME, fll_to=0, ss_from=0, ss_to=0, **band_bits(band))
    t = waves["time"]
    keep = t > FREE_SETTLE
    return measure.frequency(t[keep], waves["v(ph0)"][keep], c["vdd"] / 2), state, step


def refine(folder, c, band, vctrl, steps, levels=None):
    """Secant search on the whole circuit, with the reference running, for the target frequency.

    The first two points lie PROBE_STEP apart, so that the fine gain at the lock point is
    measured on the whole circuit as well. Returns vctrl, its preset state, the fine gain and
    the frequency there (Hz/V, Hz). levels go to free_running.
    """
    points = []
    for attempt in range(5):
        frequency, state, step = free_running(folder, c, band, vctrl, f"free{attempt}", steps,
                                              levels)
        points.append((vctrl, frequency))
        print(f"# free running {attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz, "
              f"step {step * 1e12:g} ps")
        if len(points) >= 2 and abs(frequency / TARGET - 1) < TOLERANCE:
            (v1, f1), (v2, f2) = points[0], points[1]
            return vctrl, state, (f2 - f1) / (v2 - v1), frequency
        if len(points) == 1:
            vctrl += PROBE_STEP if frequency < TARGET else -PROBE_STEP
            continue
        (v1, f1), (v2, f2) = points[-2], points[-1]
        vctrl = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
    raise spice.SimulationError("the ring frequency did not converge on the target")


def reference_delay(c, waves, offset=START_OFFSET, lock_level=0.0, earliest=None):
    """The first reference edge: offset late against a lock point, with fbk just ahead.

    The lock point puts the sampling instant where the tracked vsp - vsn falls through lock_level,
    the held difference at which the pump's mean current is zero. The edge is the candidate with
    the least divider lead, or with earliest the first candidate from earliest on.

    The divider runs before the first reference edge, so the PFD starts with dn set. With fbk
    leading, the next fbk edge is ignored and the first reference edge pairs the two correctly.
    With the reference leading, that edge would only clear the stale dn and the PFD would stay
    one divider cycle off.
    """
    t = waves["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")[0]
    sampling_delay = measure.crossings(t, waves["v(xmajor.samp)"], level, "fall")[0] - ref
    clock_delay = measure.crossings(t, waves["v(xmajor.sampb)"], level, "rise")[0] - ref
    ring = measure.crossings(t, waves["v(ph0)"], level, "rise")
    ring = ring[(ring > SETTLE) & (ring < LATE_EDGE)]
    if ring.size < 2:
        raise spice.SimulationError("ph0 does not cross vdd/2 in the placement run, so the phase "
                                    "line does not follow the ring")
    period = np.mean(np.diff(ring))

    # tracked difference between its crossings and the ph0 edges
    before = (t > SETTLE) & (t < LATE_EDGE)
    difference = waves["v(xmajor.vsp)"] - waves["v(xmajor.vsn)"]
    zero = measure.crossings(t[before], difference[before], lock_level, STABLE_CROSSING)
    zero = zero[zero > ring[0]]
    lag = np.median([(z - ring[ring <= z].max()) % period for z in zero])

    fbk = measure.crossings(t, waves["v(xmajor.fbk)"], level, "rise")
    fbk = fbk[fbk < LATE_EDGE]
    candidates = ring + lag - sampling_delay + offset
    candidates = candidates[(candidates > FIRST_EDGE) & (candidates < LATE_EDGE - 0.5e-9)]
    lead = np.array([x + clock_delay - fbk[fbk < x + clock_delay].max() for x in candidates])
    usable = lead > LEAST_LEAD
    if earliest is None:
        pick = np.flatnonzero(usable)[np.argmin(lead[usable])]
    else:
        # a rounding tolerance, so that a candidate at earliest itself is kept
        later = np.flatnonzero(usable & (candidates >= earliest + (ref - LATE_EDGE) - 1e-13))
        if later.size == 0:
            raise spice.SimulationError(f"no reference edge with fbk ahead from "
                                        f"{earliest * 1e9:.4f} ns")
        pick = later[0]
    choice = candidates[pick]
    print(f"# lock estimate: sampling delay {sampling_delay * 1e12:.1f} ps, lag of the "
          f"{lock_level * 1e3:.2f} mV crossing {lag * 1e12:.1f} ps, pfd clock delay "
          f"{clock_delay * 1e12:.1f} ps")
    print(f"# first reference edge {choice * 1e9:.4f} ns, divider lead {lead[pick] * 1e12:.1f} ps")
    return choice - (ref - LATE_EDGE)


def acquisition_delay(c, waves):
    """The first reference edge, with the PFD's reference input ACQUISITION_LEAD after fbk."""
    t = waves["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")[0]
    clock_delay = measure.crossings(t, waves["v(xmajor.sampb)"], level, "rise")[0] - ref
    fbk = measure.crossings(t, waves["v(xmajor.fbk)"], level, "rise")
    fbk = fbk[(fbk > FIRST_EDGE) & (fbk < LATE_EDGE - 0.5e-9)]
    if fbk.size == 0:
        raise spice.SimulationError("no divider edge before the held-back reference edge")
    choice = fbk[0] + ACQUISITION_LEAD - clock_delay
    print(f"# first reference edge {choice * 1e9:.4f} ns, divider lead "
          f"{ACQUISITION_LEAD * 1e12:.1f} ps")
    return choice - (ref - LATE_EDGE)


def block_kss(folder, band, vctrl):
    """Kss in A/rad from the detector and pump block bench at the lock point, as the model bench
    takes it, and the held vsp - vsn at its lock offset (nan where the pump has none)."""
    c = spice.corner()
    constants = loopmodel.Constants(corner=c["name"], vdd=float(c["vdd"]), wire=float(c["wire"]))
    path = folder / "subsampling"
    path.mkdir(exist_ok=True)
    blockfit.measure_subsampling(path, constants, band, vctrl)
    return constants.kss, constants.lock_level


def slowest_pole(c, kvco, kss):
    """Time constant of the slowest closed-loop pole from the loop equations at this corner."""
    loop = loopgain.Loop(kss=kss, kvco=2 * math.pi * kvco, r=R * c["rfac"],
                         c1=C1 * c["cfac"], c2=C2 * c["cfac"], tref=1 / FREF)
    return loopgain.slowest_time_constant(loop), loop


def preparation(folder, c, band, vctrl, steps):
    """vctrl refined on the whole macro, its placement run and the loop equations at the block
    bench's Kss: (vctrl, preset state, Kvco, frequency, placement waves, Kss, slowest time
    constant, loop, held level at the pump's lock offset)."""
    before = spice.cpu_seconds()
    vctrl, state, kvco, frequency = refine(folder, c, band, vctrl, steps)
    print(f"start_ppm = {(frequency / TARGET - 1) * 1e6:.1f}")
    _, waves, _, _ = open_loop(folder, c, band, vctrl, "placement", steps, state)
    print(f"# refine and placement: {spice.cpu_seconds() - before:.0f} s of cpu")
    before = spice.cpu_seconds()
    kss, level = block_kss(folder, band, vctrl)
    print(f"# detector and pump block bench (schematic): {spice.cpu_seconds() - before:.0f} s of cpu")
    tau, loop = slowest_pole(c, kvco, kss)
    return vctrl, state, kvco, frequency, waves, kss, tau, loop, level


def characteristic(folder, c, band, vctrl, state, period, steps):
    """Mean sscp current against the sampling offset, in the whole macro with vctrl held.

    Returns the offsets of the reference edges after the last ph0 edge and the mean current
    into vctrl over each reference cycle, from WALK_SETTLE cycles on.
    """
    cycles = WALK_SETTLE + WALK_POINTS
    tref = 16 * period + WALK
    waves, step = simulate(folder, "characteristic", state, c, steps, deck="characteristic.sp",
                           fref=1 / tref, ref_delay=FIRST_EDGE, stop=FIRST_EDGE + cycles * tref,
                           vctrl_hold=vctrl, **band_bits(band))
    t = waves["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ring = measure.crossings(t, waves["v(ph0)"], level, "rise")
    if ref.size < cycles:
        raise spice.SimulationError(f"{ref.size} reference edges of {cycles}")
    offsets, currents = [], []
    for k in range(WALK_SETTLE, cycles - 1):
        offsets.append(ref[k] - ring[ring <= ref[k]].max())
        window = (t >= ref[k] - tref / 4) & (t <= ref[k + 1] - tref / 4)
        currents.append(np.trapezoid(waves["i(vmeter)"][window], t[window]) / tref)
    return np.array(offsets), np.array(currents), step


def settled_length(errors, count=WANDER_COUNT, aim=WANDER_AIM):
    """Fewest cycles of a run whose last count phase errors, and those of every longer run,
    lie within aim peak to peak."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size <= count or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"need more than {count} finite phase errors")
    spans = np.array([np.ptp(errors[n - count:n]) for n in range(count, errors.size + 1)])
    over = np.nonzero(spans > aim)[0]
    if over.size == 0:
        return count
    if over[-1] == spans.size - 1:
        raise measure.MeasureError("the phase error does not settle within the horizon")
    return int(over[-1] + 1 + count)


def run_cycles(loop, start):
    """Cycles for the loop equations to settle from a start error, no fewer than LEAST_CYCLES."""
    errors = fit.linear_step(loop, start, np.arange(HORIZON_CYCLES) / FREF)
    return max(LEAST_CYCLES, settled_length(errors))


def step_list():
    """Maximum steps to try in turn, or the one that MAJOR_MAX_STEP names."""
    if "MAJOR_MAX_STEP" in os.environ:
        return [float(os.environ["MAJOR_MAX_STEP"])]
    return list(STEPS)


def settle_step_list():
    """Maximum steps of the settling run, or those that MAJOR_SETTLE_STEPS names."""
    if os.environ.get("MAJOR_SETTLE_STEPS"):
        return [float(step) for step in os.environ["MAJOR_SETTLE_STEPS"].split(",")]
    return list(SETTLE_STEPS)


def reltol_list():
    """Solver tolerances of MAJOR_RELTOLS (comma-separated), each between 1e-6 and 1e-2."""
    text = os.environ.get("MAJOR_RELTOLS", "").strip()
    if not text:
        raise spice.SimulationError("MAJOR_RELTOLS is not set (comma-separated tolerances)")
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError as error:
        raise spice.SimulationError(f"MAJOR_RELTOLS is not a list of numbers: {text}") from error
    if not all(math.isfinite(value) and 1e-6 <= value <= 1e-2 for value in values):
        raise spice.SimulationError(f"MAJOR_RELTOLS lies outside 1e-6 to 1e-2: {text}")
    if len(set(values)) != len(values):
        raise spice.SimulationError(f"MAJOR_RELTOLS names a tolerance twice: {text}")
    return values


def study_decks():
    """Decks of MAJOR_STUDY_DECKS (comma-separated, ten and settle) that the tolerance study
    runs; both where it is unset."""
    text = os.environ.get("MAJOR_STUDY_DECKS", "").strip()
    if not text:
        return ["ten", "settle"]
    decks = [deck.strip() for deck in text.split(",")]
    if not set(decks) <= {"ten", "settle"} or len(set(decks)) != len(decks):
        raise spice.SimulationError(f"MAJOR_STUDY_DECKS is not a list of ten and settle: {text}")
    return decks


def lock_point():
    """Band and vctrl of MAJOR_LOCK_POINT, written as band,vctrl."""
    if not os.environ.get("MAJOR_LOCK_POINT"):
        raise spice.SimulationError("MAJOR_LOCK_POINT is not set (band,vctrl)")
    band, vctrl = os.environ["MAJOR_LOCK_POINT"].split(",")
    return int(band), float(vctrl)


def phase_offsets(c, waves, cycles):
    """Reference edges and the ph0 offset at each, at least cycles of them."""
    t = waves["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ring_edges = measure.crossings(t, waves["v(ph0)"], level, "rise")
    offsets = measure.edge_offsets(ref, ring_edges, 1 / TARGET)
    if offsets.size < cycles:
        raise spice.SimulationError(f"{offsets.size} reference cycles measured of {cycles}")
    return ref, offsets


def trace(waves, ref, offsets):
    t = waves["time"]
    for k in range(0, len(offsets), 4):
        print(f"# cycle {k:3d}: offset {offsets[k] * 1e12:8.2f} ps, "
              f"vctrl {np.interp(ref[k], t, waves['v(vctrl)']):.5f} V")


def ring_fit(waves, vctrl, frequency, kvco):
    """.param values of the behavioural ring from the free-running points and n0 of a
    transistor run before its first reference edge."""
    t = waves["time"]
    keep = (t > SETTLE) & (t < LATE_EDGE)
    shape = measure.node_shape(t[keep], waves["v(xmajor.n0)"][keep])
    values = dict(ring_frequency=frequency, ring_vctrl=vctrl, ring_kvco=kvco,
                  ring_low=shape["low"], ring_high=shape["high"],
                  ring_rise=measure.edge_sharpness(shape["rise"], shape["period"]),
                  ring_fall=measure.edge_sharpness(shape["fall"], shape["period"]))
    return values, shape


def divider_delay(folder):
    """Delay of the transistor div16 from its input edge to fbk at 4 GHz (benches/acqblocks.py)."""
    path = folder / "divider"
    path.mkdir(exist_ok=True)
    ratio8, ratio16, delay = acqblocks.divider(path, TARGET)
    if abs(ratio8 / 8 - 1) > acqblocks.RATIO_TOLERANCE or \
            abs(ratio16 / 16 - 1) > acqblocks.RATIO_TOLERANCE:
        raise spice.SimulationError(f"div16 divides by {ratio16:.3f} and {ratio8:.3f} at 4 GHz")
    if not 10e-12 < delay < 1 / TARGET:
        raise spice.SimulationError(f"div16 delay {delay * 1e12:.1f} ps lies outside its fit")
    return delay


def settling_run(folder, c, band, state, values, cycles, steps, tag="",
                 reltol=SETTLE_RELTOL):
    """Placement and settling run of the behavioural ring and divider in the macro."""
    steps = list(steps)
    common = dict(deck="settle.sp", circuit="settle_circuit.spice", left_out=SETTLE_LEFT_OUT,
                  reltol=reltol, **values, **band_bits(band))
    before = spice.child_cpu_seconds()
    placement, _ = simulate(folder, f"settle_placement{tag}", state, c, steps, ref_delay=LATE_EDGE,
                            stop=OPEN_LOOP_TIME, fll_time=LATE_EDGE + 0.5 / FREF, **common)
    print(f"# settling run's placement: {spice.child_cpu_seconds() - before:.0f} s of cpu")
    delay = reference_delay(c, placement)
    before = spice.child_cpu_seconds()
    stop = delay + cycles / FREF + 0.2e-9
    waves, step = simulate(folder, f"settle{tag}", state, c, steps, ref_delay=delay, stop=stop,
                           fll_time=delay + 0.5 / FREF, **common)
    return waves, step, spice.child_cpu_seconds() - before, stop * FREF


def settle_figures(folder, c, band, state, values, cycles, steps, loop, tag="",
                   reltol=SETTLE_RELTOL):
    """The settling run's lock figures, printed; returns settle_error_pct's parts."""
    settle, step, settle_cpu, settle_cycles = settling_run(folder, c, band, state, values,
                                                           cycles, steps, tag, reltol)
    ref, offsets = phase_offsets(c, settle, cycles)
    trace(settle, ref, offsets)
    print(f"# settling run at {c['name']}, wire {c['wire']:g}, band {band}: behavioural ring "
          f"and div16 fitted at this corner, every other block on transistors (schematic), "
          f"{cycles} cycles from the preset state, no operating point and no shunt")
    print(f"settle_step_ps{tag} = {step * 1e12:g}")
    print(f"settle_reltol{tag} = {reltol:g}")
    print(f"wander_ps{tag} = {measure.wander(offsets, WANDER_COUNT) * 1e12:.4f}")
    print(f"start_error_ps{tag} = {measure.start_error(offsets, WANDER_COUNT) * 1e12:.3f}")
    print(f"settle_run_cpu_s{tag} = {settle_cpu:.0f}")
    print(f"settle_cpu_per_cycle_s{tag} = {settle_cpu / settle_cycles:.1f}")
    return lockrun.settle_error(ref[:cycles], offsets[:cycles], loop)


def ten_cycle_figures(c, waves, kvco, offset=TEN_OFFSET):
    """Counts, phase errors against the lock estimate, vctrl change and power of a ten-cycle
    run, whose first reference edge sits offset late against the lock estimate."""
    t = waves["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ring_edges = measure.crossings(t, waves["v(ph0)"], level, "rise")
    fbk = measure.crossings(t, waves["v(xmajor.fbk)"], level, "rise")
    if ref.size < TEN_CYCLES + 1:
        raise spice.SimulationError(f"{ref.size} reference edges of {TEN_CYCLES + 1}")
    ref = ref[:TEN_CYCLES + 1]
    ring_counts, fbk_counts = lockrun.cycle_counts(ref, ring_edges, fbk, 1 / TARGET)
    offsets = measure.edge_offsets(ref, ring_edges, 1 / TARGET)

    # the ring leads the reference by offset at the first edge
    errors = offsets - (offsets[0] + offset)
    last = (t >= ref[-2]) & (t <= ref[-1])
    change = np.mean(waves["v(vctrl)"][last]) - np.interp(ref[0], t, waves["v(vctrl)"])
    result = lockrun.correction(errors, change, kvco)
    window = (ref[-POWER_CYCLES - 1], ref[-1])
    power = measure.average_power(t, np.full_like(t, c["vdd"]), -waves["i(vsupply)"], *window)
    for k, (ring_count, fbk_count) in enumerate(zip(ring_counts, fbk_counts)):
        print(f"# cycle {k:2d}: {ring_count} ph0 edges, {fbk_count} fbk, error "
              f"{errors[k] * 1e12:7.2f} ps, vctrl {np.interp(ref[k], t, waves['v(vctrl)']):.5f} V")
    counts = int(np.count_nonzero(ring_counts != 16) + np.count_nonzero(fbk_counts != 1))
    return dict(result, counts=counts, change=change, power=power, errors=errors)


def main():
    if os.environ.get("MAJOR_LOCK_FORM") == "transistor":
        return whole_main()
    c = spice.corner()
    folder = spice.workdir("build/loop")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()

    if os.environ.get("MAJOR_LOCK_POINT"):
        band, vctrl = lock_point()
    else:
        from major import ring
        band, vctrl = ring.find_lock_point(TARGET / 1e9, folder / "ring")
    print(f"# ring bench lock point: band {band}, vctrl {vctrl:.4f} V, "
          f"{spice.cpu_seconds() - start:.0f} s of cpu")
    # run length from the loop equations at the block-fitted Kss
    vctrl, state, kvco, frequency, waves, kss, tau, loop, level = preparation(folder, c, band,
                                                                              vctrl, steps)
    cycles = run_cycles(loop, START_OFFSET)
    summary = loopgain.summary(loop)
    print(f"# loop equations at {c['name']}, wire {c['wire']:g}: Kss from the block bench, Kvco "
          f"from the free-running points, filter scaled by rfac and cfac: bandwidth "
          f"{summary['bandwidth_mhz']:.2f} MHz, phase margin {summary['phase_margin_deg']:.1f} deg")
    print(f"kss_ua_per_rad = {kss * 1e6:.5f}")
    print(f"kss_max_step_ps = {blockfit.ssblocks.MAX_STEP * 1e12:g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"slowest_tau_ns = {tau * 1e9:.1f}")
    print(f"run_ns = {cycles / FREF * 1e9:.1f}")
    print(f"run_over_tau = {cycles / FREF / tau:.2f}")

    if cycles <= LONGEST_CYCLES or os.environ.get("MAJOR_LOCK_FORM") == "transistor":
        delay = reference_delay(c, waves)
        before = spice.child_cpu_seconds()
        stop = delay + cycles / FREF + 0.2e-9
        closed, step = simulate(folder, "closed", state, c, steps, timeout=LONG_RUN_TIMEOUT,
                                ref_delay=delay, stop=stop,
                                fll_time=delay + 0.5 / FREF, **band_bits(band))
        run_cpu = spice.child_cpu_seconds() - before
        ref, offsets = phase_offsets(c, closed, cycles)
        t = closed["time"]
        window = (ref[-WANDER_COUNT - 1], ref[-1])
        power = measure.average_power(t, np.full_like(t, c["vdd"]), -closed["i(vsupply)"],
                                      *window)
        trace(closed, ref, offsets)
        t_loop, t_model, agreement = lockrun.settle_error(ref[:cycles], offsets[:cycles], loop)
        print(f"# whole transistor run (schematic) at {c['name']}, wire {c['wire']:g}, band "
              f"{band}, {cycles} cycles from the preset state, no operating point and no shunt")
        print(f"step_ps = {step * 1e12:g}")
        print(f"wander_ps = {measure.wander(offsets, WANDER_COUNT) * 1e12:.4f}")
        print(f"start_error_ps = {measure.start_error(offsets, WANDER_COUNT) * 1e12:.3f}")
        print(f"power_mw = {power * 1e3:.4f}")
        print(f"transistor_cpu_per_cycle_s = {run_cpu / (stop * FREF):.1f}")
    else:
        print(f"# {cycles} cycles are over the {LONGEST_CYCLES} of a whole transistor run, so "
              f"the settling run and the ten-cycle run stand in")
        values, shape = ring_fit(waves, vctrl, frequency, kvco)
        before = spice.child_cpu_seconds()
        values["divider_delay"] = divider_delay(folder)
        print(f"# div16 bench (schematic) at 4 GHz: {spice.child_cpu_seconds() - before:.0f} s of cpu")
        print(f"# behavioural ring: {frequency / 1e9:.5f} GHz at {vctrl:.5f} V, "
              f"{kvco / 1e9:.4f} GHz/V, n0 of the transistor placement run from "
              f"{shape['low']:.3f} to {shape['high']:.3f} V, 20-80% rise {shape['rise'] * 1e12:.1f}"
              f" ps and fall {shape['fall'] * 1e12:.1f} ps; div16 delay "
              f"{values['divider_delay'] * 1e12:.1f} ps")

        # ten-cycle runs first, so that a wrong count or sign stops the bench before any figure
        shift = start_shifts(single=True)[0]
        ten_state, ten_waves = shifted_start(folder, c, band, vctrl, kvco, shift, state, waves,
                                             steps)
        figures = ten_cycle_pair(folder, c, band, ten_state, ten_waves, kvco, level, loop, steps)
        if figures["failures"]:
            raise spice.SimulationError("; ".join(figures["failures"])
                                        + "; no lock figures at this corner")
        print(f"# ten-cycle run, transistors alone (schematic), last {POWER_CYCLES} cycles")
        print(f"power_mw = {figures['power'] * 1e3:.4f}")

        # the settling run starts no longer than the step that the transistor runs ended on: at
        # ff, wire 1 it collapsed from 3 ps after 11 minutes where they had fallen back to 2 ps
        settle_steps = [step for step in settle_step_list() if step <= steps[0]] or steps[-1:]
        t_loop, t_model, agreement = settle_figures(folder, c, band, state, values, cycles,
                                                    settle_steps, loop)

    print(f"# settling time to 5% of the start error: loop run {t_loop * 1e9:.1f} ns, loop "
          f"equations (model) {t_model * 1e9:.1f} ns")
    print(f"settle_error_pct = {agreement:.2f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


def ring_settle_deck(band, vctrl, stop, window):
    """The ring with its bias, taps, phase buffers and lane loads, vctrl held, from the preset
    pattern of preset.sp; writes the last window of the run."""
    bits = band_bits(band)
    stages = "".join(f"xbuffer{k} n{k} ph{k} vdd 0 phase_buffer\n"
                     f"xtap{k} n{k} tap{k} vdd 0 tap\n"
                     f"xlane{k} ph{k} vdd 0 lane_load\n" for k in range(8))
    dummies = "".join(f"rdummy{k} tap{k} dummy{k} {{13k*rfac}}\ncdummy{k} dummy{k} 0 {{8f*cfac}}\n"
                      for k in (1, 3, 5, 6, 7))
    band_nodes = " ".join(f"v(xring.x{k}{b})" for k in range(8) for b in range(3))
    return f"""major ring settling of the band capacitor nodes
* run by benches/loop.py before a whole transistor run, in a folder that holds header.spice and
* circuit.spice

.include header.spice
.include circuit.spice

vsupply vdd 0 {{vdd}}
vhold vctrl 0 {vctrl:.6f}
vband0 band0 0 {{{bits['band0']}*vdd}}
vband1 band1 0 {{{bits['band1']}*vdd}}
vband2 band2 0 {{{bits['band2']}*vdd}}
vpreset preset 0 0

xbias ibias_ring ibias_cp ibias_ss vmid vdd 0 bias
ncp_load ibias_cp ibias_cp 0 0 nmos_rvt l=40n nfin=8
nss_load ibias_ss ibias_ss 0 0 nmos_rvt l=40n nfin=192
xring vctrl band0 band1 band2 ibias_ring preset n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 ring
{stages}{dummies}
.ic v(n0)={{vdd}} v(n1)=0 v(n2)=0 v(n3)=0
.ic v(n4)=0 v(n5)={{vdd}} v(n6)={{vdd}} v(n7)={{vdd}}

.param max_step=3p
.options method=trap reltol=1e-4
.tran 1p {stop:.6g} {stop - window:.6g} {{max_step}}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) {band_nodes}
echo MAJOR END
.endc
.end
"""


def band_levels(waves, ring_nodes):
    """Start levels of the band capacitor nodes, from the end of a ring run.

    Each node follows its ring node through the band capacitor, so over the window it is taken
    as mean + k (v_ring - mean_ring), with k fitted by least squares, and placed where the
    preset holds its ring node (ring_nodes, by stage).
    """
    levels = {}
    for name, values in waves.items():
        match = BAND_NODE.search(name.strip("v()").lower())
        if not match:
            continue
        if f"v(n{match.group(1)})" not in waves:
            raise spice.SimulationError(f"the ring run holds no n{match.group(1)}")
        ring = waves[f"v(n{match.group(1)})"]
        slope = np.polyfit(ring - ring.mean(), values - values.mean(), 1)[0]
        node = f"xmajor.xring.x{match.group(1)}{match.group(2)}"
        levels[node] = float(values.mean() + slope * (ring_nodes[int(match.group(1))]
                                                      - ring.mean()))
    if len(levels) != 24:
        raise spice.SimulationError(f"{len(levels)} band capacitor nodes of 24 in the ring run")
    return levels


def ring_settle(folder, band, vctrl, state, steps):
    """Levels of the band capacitor nodes once the ring has run RING_SETTLE_TIME at vctrl.

    The node between a band capacitor and its switched-off switch floats. The preset holds the
    ring still, so these nodes start near ground, and once the ring runs they charge over
    tens to hundreds of nanoseconds as the switch clips their low swing, which speeds the ring
    up by 50 to 200 ppm at a fixed vctrl. The free-running points and the whole run start from
    the levels of this run instead.
    """
    path = run_folder(folder, "ring_settle")
    shutil.copyfile(folder / "circuit.spice", path / "circuit.spice")
    deck = ring_settle_deck(band, vctrl, RING_SETTLE_TIME, RING_SETTLE_WINDOW)
    _, step = spice.run_with_steps(deck, path, "ring_settle", list(steps), timeout=3600)
    waves = spice.read_table(path / "waves.txt")
    levels = band_levels(waves, [state[f"xmajor.n{k}"] for k in range(8)])
    for node in sorted(levels):
        print(f"# {node}: preset {state[node] * 1e3:7.2f} mV, after the ring run "
              f"{levels[node] * 1e3:7.2f} mV")
    print(f"# ring run of {RING_SETTLE_TIME * 1e9:g} ns at vctrl {vctrl:.5f} V, step "
          f"{step * 1e12:g} ps")
    return levels


def settled_state(folder, band, vctrl, levels):
    state = preset_state(folder, band, vctrl)
    missing = [node for node in levels if node not in state]
    if missing:
        raise spice.SimulationError(f"the preset state lacks {', '.join(missing)}")
    state.update(levels)
    return state


def whole_preparation(folder, c, band, vctrl, steps):
    """preparation() for the whole transistor run, with the band capacitor nodes settled."""
    before = spice.cpu_seconds()
    levels = ring_settle(folder, band, vctrl, preset_state(folder, band, vctrl), steps)
    print(f"# ring run: {spice.cpu_seconds() - before:.0f} s of cpu")
    vctrl, state, kvco, frequency = refine(folder, c, band, vctrl, steps, levels)
    print(f"start_ppm = {(frequency / TARGET - 1) * 1e6:.1f}")
    waves, step = simulate(folder, "placement", state, c, steps, ref_delay=LATE_EDGE,
                           stop=OPEN_LOOP_TIME, fll_time=LATE_EDGE + 0.5 / FREF,
                           **band_bits(band))
    print(f"# refine and placement: {spice.cpu_seconds() - before:.0f} s of cpu")
    before = spice.cpu_seconds()
    kss, level = block_kss(folder, band, vctrl)
    print(f"# detector and pump block bench (schematic): {spice.cpu_seconds() - before:.0f} s of cpu")
    tau, loop = slowest_pole(c, kvco, kss)
    return vctrl, state, kvco, frequency, waves, kss, tau, loop, level


def save_loop(folder, loop, cycles):
    """The loop equations and run length of a whole transistor run, for whole_fit_main."""
    values = dict(kss=loop.kss, kvco=loop.kvco, r=loop.r, c1=loop.c1, c2=loop.c2, tref=loop.tref,
                  delay=loop.delay, cycles=cycles, start_offset=START_OFFSET)
    (folder / "whole_loop.json").write_text(json.dumps(values, indent=1) + "\n")


def whole_figures(c, closed, cycles, loop, start_offset=START_OFFSET):
    """The loop equations fitted to a whole transistor run (major.lockrun.whole_run_fit),
    printed. The lock offset is taken against the lock estimate, start_offset ahead of the
    ring's first offset."""
    ref, offsets = phase_offsets(c, closed, cycles)
    ref, offsets = ref[:cycles], offsets[:cycles]
    result = lockrun.whole_run_fit(ref, offsets, loop)
    residual = offsets - result["fitted"]
    for k in range(0, cycles, 4):
        print(f"# cycle {k:3d}: offset {offsets[k] * 1e12:8.2f} ps, fitted "
              f"{result['fitted'][k] * 1e12:8.2f} ps, residual {residual[k] * 1e12:6.2f} ps")
    tail = slice(cycles - 3 * WANDER_COUNT, cycles)
    slope = np.polyfit(ref[tail] - ref[tail][0], residual[tail], 1)[0]
    print(f"# loop equations fitted to the whole run with the gain, start error, start "
          f"frequency and lock offset free; settling of the run with the fitted start frequency "
          f"and offset taken out, {result['t_run'] * 1e9:.1f} ns, against the equations at the "
          f"model's gain, {result['t_model'] * 1e9:.1f} ns")
    print(f"fit_gain_ratio = {result['gain_ratio']:.3f}")
    print(f"fit_start_ppm = {result['start_ppm']:.1f}")
    print(f"fit_start_error_ps = {result['start_error'] * 1e12:.2f}")
    print(f"fit_lock_offset_ps = {(result['lock_offset'] - offsets[0] - start_offset) * 1e12:.2f}")
    print(f"fit_rms_ps = {result['rms'] * 1e12:.3f}")
    print(f"fit_tail_drift_ps_per_cycle = {slope / FREF * 1e12:.4f}")
    print(f"fit_settle_error_pct = {result['settle_pct']:.2f}")
    return result


def whole_main():
    """The whole loop on transistors alone (MAJOR_LOCK_FORM=transistor) for as long as the loop
    equations need to settle from START_OFFSET, from the preset state with the band capacitor
    nodes settled, held to the loop equations by settle_error_pct and by their fit."""
    c = spice.corner()
    folder = spice.workdir("build/loop")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()

    if os.environ.get("MAJOR_LOCK_POINT"):
        band, vctrl = lock_point()
    else:
        from major import ring
        band, vctrl = ring.find_lock_point(TARGET / 1e9, folder / "ring")
    print(f"# ring bench lock point: band {band}, vctrl {vctrl:.4f} V")
    vctrl, state, kvco, frequency, waves, kss, tau, loop, level = whole_preparation(
        folder, c, band, vctrl, steps)
    cycles = run_cycles(loop, START_OFFSET)
    summary = loopgain.summary(loop)
    print(f"# loop equations at {c['name']}, wire {c['wire']:g}: Kss from the block bench, Kvco "
          f"from the free-running points, filter scaled by rfac and cfac: bandwidth "
          f"{summary['bandwidth_mhz']:.2f} MHz, phase margin {summary['phase_margin_deg']:.1f} deg")
    print(f"kss_ua_per_rad = {kss * 1e6:.5f}")
    print(f"kss_max_step_ps = {blockfit.ssblocks.MAX_STEP * 1e12:g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"slowest_tau_ns = {tau * 1e9:.1f}")
    print(f"run_ns = {cycles / FREF * 1e9:.1f}")
    print(f"run_over_tau = {cycles / FREF / tau:.2f}")
    save_loop(folder, loop, cycles)

    delay = reference_delay(c, waves)
    before = spice.child_cpu_seconds()
    stop = delay + cycles / FREF + 0.2e-9
    closed, step = simulate(folder, "closed", state, c, steps, timeout=LONG_RUN_TIMEOUT,
                            ref_delay=delay, stop=stop, fll_time=delay + 0.5 / FREF,
                            **band_bits(band))
    run_cpu = spice.child_cpu_seconds() - before
    ref, offsets = phase_offsets(c, closed, cycles)
    t = closed["time"]
    window = (ref[-WANDER_COUNT - 1], ref[-1])
    power = measure.average_power(t, np.full_like(t, c["vdd"]), -closed["i(vsupply)"], *window)
    trace(closed, ref, offsets)
    t_loop, t_model, agreement = lockrun.settle_error(ref[:cycles], offsets[:cycles], loop)
    print(f"# whole transistor run (schematic) at {c['name']}, wire {c['wire']:g}, band {band}, "
          f"{cycles} cycles from the preset state with the band capacitor nodes settled, no "
          f"operating point and no shunt")
    print(f"step_ps = {step * 1e12:g}")
    print(f"wander_ps = {measure.wander(offsets, WANDER_COUNT) * 1e12:.4f}")
    print(f"start_error_ps = {measure.start_error(offsets, WANDER_COUNT) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"run_cpu_s = {run_cpu:.0f}")
    print(f"transistor_cpu_per_cycle_s = {run_cpu / (stop * FREF):.1f}")
    print(f"# settling time to 5% of the start error: loop run {t_loop * 1e9:.1f} ns, loop "
          f"equations (model) {t_model * 1e9:.1f} ns")
    print(f"settle_error_pct = {agreement:.2f}", flush=True)
    whole_figures(c, closed, cycles, loop)
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


def whole_fit_main():
    """The fit of a whole transistor run again, from the waves and loop equations it saved."""
    c = spice.corner()
    folder = spice.workdir("build/loop")
    path = folder / "whole_loop.json"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    try:
        values = json.loads(path.read_text())
        cycles, start_offset = int(values.pop("cycles")), float(values.pop("start_offset"))
        loop = loopgain.Loop(**values)
    except (ValueError, KeyError, TypeError) as error:
        raise spice.SimulationError(f"{path.name} is not a loop of a whole run: {error}") \
            from error
    closed = spice.read_table(folder / "closed" / "waves.txt")
    whole_figures(c, closed, cycles, loop, start_offset)


def start_shifts(single=False):
    """Fractions of the target by which MAJOR_START_SHIFT (comma-separated) moves the start
    frequency of the ten-cycle runs; none moves it by 0."""
    text = os.environ.get("MAJOR_START_SHIFT", "").strip()
    if not text:
        return [0.0]
    try:
        shifts = [float(value) for value in text.split(",")]
    except ValueError as error:
        raise spice.SimulationError(f"MAJOR_START_SHIFT is not a list of numbers: {text}") \
            from error
    if not all(math.isfinite(value) and abs(value) < 0.01 for value in shifts):
        raise spice.SimulationError(f"MAJOR_START_SHIFT lies outside +-1%: {text}")
    if single and len(shifts) != 1:
        raise spice.SimulationError("the whole bench takes one MAJOR_START_SHIFT")
    return shifts


def shifted_start(folder, c, band, vctrl, kvco, shift, state, waves, steps):
    """Preset state and placement waves with vctrl moved by shift * TARGET / kvco, not refined
    again; the refined ones for a shift of 0."""
    if shift == 0:
        return state, waves
    moved = vctrl + shift * TARGET / kvco
    _, waves, state, _ = open_loop(folder, c, band, moved, f"placement_{shift:+g}", steps)
    print(f"# start moved by {shift * 1e6:+.0f} ppm: vctrl {moved:.5f} V, not refined")
    return state, waves


def ten_cycle_pair(folder, c, band, state, waves, kvco, level, loop, steps, tag="",
                   reltol=TEN_RELTOL):
    """The late and the early ten-cycle run from one preset state, their checks and
    ten_cycle_error_pct, printed. Returns the late run's figures with the failures of both."""
    if not math.isfinite(level):
        raise spice.SimulationError("the block bench's pump has no lock offset, so the lock "
                                    "estimate has no level")
    print(f"lock_level_mv{tag} = {level * 1e3:.3f}")
    # the early run pairs with the same ring and fbk edges where fbk still leads, else with the
    # next ring edge; ties between fbk periods would otherwise start it a reference period apart
    runs = {}
    late_delay = reference_delay(c, waves, TEN_OFFSET, level)
    for name, offset in (("late", TEN_OFFSET), ("early", -TEN_OFFSET)):
        delay = late_delay if name == "late" else \
            reference_delay(c, waves, offset, level, earliest=late_delay - 2 * TEN_OFFSET)
        before = spice.child_cpu_seconds()
        stop = delay + TEN_CYCLES / FREF + 0.2e-9
        run_name = "ten" if name == "late" else "ten_early"
        waves_run, step = simulate(folder, f"{run_name}{tag}", state, c, steps, ref_delay=delay,
                                   stop=stop, fll_time=delay + 0.5 / FREF, reltol=reltol,
                                   **band_bits(band))
        cpu = spice.child_cpu_seconds() - before
        runs[name] = dict(ten_cycle_figures(c, waves_run, kvco, offset), step=step, cpu=cpu,
                          cycles=stop * FREF)

    late, early = runs["late"], runs["early"]
    difference = lockrun.ten_cycle_difference(late["errors"], early["errors"])
    gain = lockrun.ten_cycle_gain(difference, loop)
    for k, value in enumerate(difference):
        print(f"# edge {k:2d}: late {late['errors'][k] * 1e12:7.2f} ps, early "
              f"{early['errors'][k] * 1e12:7.2f} ps, difference {value * 1e12:7.2f} ps")
    print(f"# ten-cycle runs at {c['name']}, wire {c['wire']:g}, band {band}: transistors alone "
          f"(schematic), first reference edge {TEN_OFFSET * 1e12:g} ps late and "
          f"{TEN_OFFSET * 1e12:g} ps early against the lock estimate; loop equations from "
          f"major.fit.linear_step at the block bench's Kss")
    print(f"ten_step_ps{tag} = {late['step'] * 1e12:g}")
    print(f"ten_early_step_ps{tag} = {early['step'] * 1e12:g}")
    print(f"ten_reltol{tag} = {reltol:g}")
    print(f"ten_count_errors{tag} = {late['counts'] + early['counts']}")
    print(f"ten_first_error_ps{tag} = {late['first'] * 1e12:.3f}")
    print(f"ten_last_error_ps{tag} = {late['last'] * 1e12:.3f}")
    print(f"ten_early_last_error_ps{tag} = {early['last'] * 1e12:.3f}")
    print(f"ten_vctrl_change_mv{tag} = {late['change'] * 1e3:.4f}")
    print(f"ten_early_vctrl_change_mv{tag} = {early['change'] * 1e3:.4f}")
    print(f"ten_difference_first_ps{tag} = {difference[0] * 1e12:.3f}")
    print(f"ten_difference_last_ps{tag} = {difference[-1] * 1e12:.3f}")
    print(f"ten_correction_run{tag} = {gain['run']:.4f}")
    print(f"ten_correction_equations{tag} = {gain['equations']:.4f}")
    print(f"ten_cycle_error_pct{tag} = {gain['error_pct']:.2f}")
    print(f"ten_run_cpu_s{tag} = {late['cpu']:.0f}")
    print(f"ten_early_run_cpu_s{tag} = {early['cpu']:.0f}")
    print(f"transistor_cpu_per_cycle_s{tag} = {late['cpu'] / late['cycles']:.1f}")

    # each run alone also carries what both share: the filter's relaxation from the start, and
    # at ss a leakage into vctrl of 10 to 19 nA that settles the loop 8 to 12 ps ahead of the
    # estimate, so a run started 10 ps from it can start on either side. the correction's sign
    # is judged on the difference, where both cancel
    pair = lockrun.correction(difference, late["change"] - early["change"], kvco)
    for name, run in runs.items():
        print(f"# {name} run alone: the error {'falls' if run['falls'] else 'does not fall'}, "
              f"vctrl {'moves the right way' if run['right_sign'] else 'moves the wrong way'}")
    failures = [f"{run['counts']} wrong counts in the {name} ten-cycle run"
                for name, run in runs.items() if run["counts"]]
    if not pair["falls"]:
        failures.append("the phase error does not fall over the difference of the ten-cycle runs")
    if not pair["right_sign"]:
        failures.append("vctrl moves the wrong way in the difference of the ten-cycle runs")
    return dict(late, failures=failures, gain=gain)


def ten_main():
    """Preparation and the two ten-cycle runs alone, at MAJOR_LOCK_POINT, for each start shift
    of MAJOR_START_SHIFT."""
    c = spice.corner()
    folder = spice.workdir("build/loop-ten")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()
    band, vctrl = lock_point()
    shifts = start_shifts()
    vctrl, state, kvco, _, waves, kss, _, loop, level = preparation(folder, c, band, vctrl, steps)
    print(f"kss_ua_per_rad = {kss * 1e6:.5f}")
    print(f"kss_max_step_ps = {blockfit.ssblocks.MAX_STEP * 1e12:g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    failures = []
    for shift in shifts:
        tag = "" if len(shifts) == 1 else f"_shift{shift * 1e6:+.0f}ppm"
        ten_state, ten_waves = shifted_start(folder, c, band, vctrl, kvco, shift, state, waves,
                                             steps)
        print(f"start_shift_ppm{tag} = {shift * 1e6:.1f}", flush=True)
        figures = ten_cycle_pair(folder, c, band, ten_state, ten_waves, kvco, level, loop, steps,
                                 tag)
        print(f"power_mw{tag} = {figures['power'] * 1e3:.4f}", flush=True)
        failures += figures["failures"]
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    if failures:
        raise spice.SimulationError("; ".join(failures))


def pump_gain(offsets, currents, frequency, span=pump.WINDOW):
    """Kss in A/rad and the lock offset, from the characteristic about its falling zero crossing.

    The loop settles where the current falls through zero as the reference edge comes later.
    Kss is the slope of major.pump.gain, and the current must fall steadily within span of the
    crossing.
    """
    offsets = np.asarray(offsets, float)
    currents = np.asarray(currents, float)
    if offsets.shape != currents.shape or offsets.ndim != 1:
        raise measure.MeasureError("offsets and currents must be of equal length")
    order = np.argsort(offsets)
    period = 1 / frequency
    detector = pump.gain(offsets[order], currents[order], period, span)
    if not detector.locks:
        raise measure.MeasureError("no falling zero crossing in the characteristic")

    shifted = (offsets[order] - detector.lock + period / 2) % period - period / 2
    near = np.abs(shifted) <= span
    if near.sum() < 4:
        raise measure.MeasureError("too few points about the lock offset")
    inside = np.argsort(shifted[near])
    if np.any(np.diff(currents[order][near][inside]) >= 0):
        raise measure.MeasureError("the current does not fall steadily through the lock offset")
    return detector.kss, detector.lock


def characteristic_main():
    """Kss as the loop sees it, from the detector and pump characteristic in the whole macro."""
    c = spice.corner()
    folder = spice.workdir("build/characteristic")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()
    band, vctrl = lock_point()
    frequency, state, _ = free_running(folder, c, band, vctrl, "free", steps)
    _, waves, _, _ = open_loop(folder, c, band, vctrl, "open", steps, state)
    offsets, currents, step = characteristic(folder, c, band, vctrl, state, 1 / frequency, steps)
    for offset, current in sorted(zip(offsets, currents)):
        print(f"# offset {offset * 1e12:7.1f} ps  current {current * 1e6:8.4f} uA")

    kss, lock = pump_gain(offsets, currents, frequency)

    t = waves["time"]
    track = (t > SETTLE) & (t < LATE_EDGE)
    common = 0.5 * (waves["v(xmajor.vsp)"][track] + waves["v(xmajor.vsn)"][track])
    print(f"# detector and pump in the whole macro (schematic) at {c['name']}, "
          f"wire {c['wire']:g}, band {band}, vctrl {vctrl:.4f} V, ring {frequency / 1e9:.4f} GHz")
    print(f"kss_ua_per_rad = {kss * 1e6:.5f}")
    print(f"lock_offset_ps = {lock * 1e12:.2f}")
    print(f"peak_current_ua = {np.max(np.abs(currents)) * 1e6:.4f}")
    print(f"common_mode_v = {np.mean(common):.4f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


def handover():
    """Acquisition on the charge pump, then dz_en and ss_en raised together on a falling edge.

    The run starts from the preset state with the PFD in charge (dead zone off, ss_en low) and
    fbk ACQUISITION_LEAD ahead of the reference, as at the end of acquisition. It hands over
    after ACQUISITION_CYCLES, the sequencer's handover settle with its register at 16, and runs on
    for as long as the loop equations need to settle from HANDOVER_START.
    """
    c = spice.corner()
    folder = spice.workdir("build/handover")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()

    band, vctrl = lock_point()
    vctrl, state, kvco, _, waves, _, tau, loop, _ = preparation(folder, c, band, vctrl, steps)
    delay = acquisition_delay(c, waves)
    cycles = ACQUISITION_CYCLES + run_cycles(loop, HANDOVER_START)
    switch = delay + (ACQUISITION_CYCLES + 0.5) / FREF
    stop = delay + cycles / FREF + 0.2e-9
    run, step = simulate(folder, "handover", state, c, steps, timeout=LONG_RUN_TIMEOUT,
                         ref_delay=delay, stop=stop,
                         fll_time=delay + 0.5 / FREF, dz_from=0, dz_time=switch, ss_from=0,
                         ss_time=switch, clear_time=delay, **band_bits(band))

    t = run["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, run["v(ref)"], level, "rise")
    clock = measure.crossings(t, run["v(xmajor.sampb)"], level, "rise")
    fbk = measure.crossings(t, run["v(xmajor.fbk)"], level, "rise")
    ring_edges = measure.crossings(t, run["v(ph0)"], level, "rise")
    offsets = measure.edge_offsets(ref, ring_edges, 1 / TARGET)
    if offsets.size < cycles:
        raise spice.SimulationError(f"{offsets.size} reference cycles measured of {cycles}")

    # phase error of the pfd, fbk after the reference positive
    before = clock[clock < switch]
    pfd_error = np.array([fbk[np.argmin(np.abs(fbk - x))] - x for x in before[-4:]])
    residual = ICP * np.mean(pfd_error) * FREF

    # the logic reads wide just before it toggles wide_clr on each falling edge
    reads = delay + (np.arange(ACQUISITION_CYCLES + 1, cycles) + 0.5) / FREF - 20e-12
    wide = np.interp(reads, t, run["v(wide)"]) > level

    for k in range(0, len(offsets), 4):
        print(f"# cycle {k:3d}: offset {offsets[k] * 1e12:8.2f} ps, "
              f"vctrl {np.interp(ref[k], t, run['v(vctrl)']):.5f} V")
    print(f"# transistor handover (schematic) at {c['name']}, wire {c['wire']:g}, band {band}, "
          f"handover after {ACQUISITION_CYCLES} cycles at {switch * 1e9:.3f} ns")
    print(f"handover_pfd_error_ps = {np.mean(pfd_error) * 1e12:.2f}")
    print(f"handover_residual_ua = {residual * 1e6:.4f}")
    print(f"wide_cycles_after_handover = {int(wide.sum())}")
    print(f"slowest_tau_ns = {tau * 1e9:.1f}")
    print(f"run_after_handover_ns = {(cycles - ACQUISITION_CYCLES) / FREF * 1e9:.1f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"wander_ps = {measure.wander(offsets, WANDER_COUNT) * 1e12:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    if wide.any():
        raise spice.SimulationError("wide set after the handover")


def settle_study():
    """The settling run at each step of MAJOR_SETTLE_STEPS, from one preparation at
    MAJOR_LOCK_POINT, to compare the lock figures at each step."""
    c = spice.corner()
    folder = spice.workdir("build/settle-study")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()
    band, vctrl = lock_point()
    vctrl, state, kvco, frequency, waves, _, tau, loop, _ = preparation(folder, c, band, vctrl,
                                                                        steps)
    cycles = run_cycles(loop, START_OFFSET)
    values, _ = ring_fit(waves, vctrl, frequency, kvco)
    values["divider_delay"] = divider_delay(folder)
    print(f"# settle study at {c['name']}, wire {c['wire']:g}, band {band}, vctrl {vctrl:.5f} V, "
          f"{cycles} cycles, slowest pole {tau * 1e9:.1f} ns", flush=True)
    for step in settle_step_list():
        tag = f"_{step * 1e12:g}ps"
        t_loop, t_model, agreement = settle_figures(folder, c, band, state, values, cycles,
                                                    [step], loop, tag)
        print(f"settle_error_pct{tag} = {agreement:.2f}", flush=True)
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


def tolerance_study():
    """The ten-cycle pair and then the settling run at each solver tolerance of MAJOR_RELTOLS,
    from one preparation at MAJOR_LOCK_POINT, to compare the lock figures at each tolerance;
    MAJOR_STUDY_DECKS can leave either deck out."""
    c = spice.corner()
    folder = spice.workdir("build/tolerance-study")
    prepare(folder, spice.cells(folder))
    start = spice.cpu_seconds()
    steps = step_list()
    band, vctrl = lock_point()
    reltols = reltol_list()
    decks = study_decks()
    vctrl, state, kvco, frequency, waves, kss, tau, loop, level = preparation(folder, c, band,
                                                                              vctrl, steps)
    cycles = run_cycles(loop, START_OFFSET)
    values, _ = ring_fit(waves, vctrl, frequency, kvco)
    before = spice.child_cpu_seconds()
    values["divider_delay"] = divider_delay(folder)
    print(f"# div16 bench (schematic) at 4 GHz: {spice.child_cpu_seconds() - before:.0f} s of cpu")
    print(f"kss_ua_per_rad = {kss * 1e6:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"# tolerance study at {c['name']}, wire {c['wire']:g}, band {band}, vctrl {vctrl:.5f} "
          f"V, {cycles} cycles from {START_OFFSET * 1e12:g} ps, slowest pole {tau * 1e9:.1f} ns",
          flush=True)

    # every tolerance starts from the steps that the preparation ran at
    failures = []
    for reltol in reltols if "ten" in decks else []:
        tag = f"_reltol{reltol:g}"
        figures = ten_cycle_pair(folder, c, band, state, waves, kvco, level, loop, list(steps),
                                 tag, reltol)
        print(f"power_mw{tag} = {figures['power'] * 1e3:.4f}", flush=True)
        failures += [f"reltol {reltol:g}: {failure}" for failure in figures["failures"]]
    settle_steps = [step for step in settle_step_list() if step <= steps[0]] or steps[-1:]
    for reltol in reltols if "settle" in decks else []:
        tag = f"_reltol{reltol:g}"
        _, _, agreement = settle_figures(folder, c, band, state, values, cycles, settle_steps,
                                         loop, tag, reltol)
        print(f"settle_error_pct{tag} = {agreement:.2f}", flush=True)
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        modes = {"handover": handover, "characteristic": characteristic_main,
                 "settle-study": settle_study, "ten": ten_main,
                 "tolerance-study": tolerance_study, "whole-fit": whole_fit_main}
        modes[sys.argv[1]]() if sys.argv[1:] else main()
    except (spice.SimulationError, measure.MeasureError, loopgain.LoopError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
