#!/usr/bin/env python3
"""Block bench of the sub-sampling path: pulser, sspd and sscp on transistors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, pump, pumpmap, ring, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "ss_characteristic.sp"
BIAS_DECK = Path(__file__).resolve().parent / "ss_bias.sp"
BLOCKS = ("tap", "pulser", "sspd", "sscp", "bias")
# vdd is set as well, because with uic a capacitor from a node to vdd would otherwise start
# with the whole supply across it
BIAS_NODES = ("vdd", "ibias_ring", "ibias_cp", "ibias_ss", "ibias", "vmid")

TREF = 4e-9
TRING = TREF / 16
STEP = 5e-12

# the pump stays linear over only about 20 ps of the steep ff ramp, so Kss is fitted within 10 ps
# of lock, where the loop runs, and the walk steps 5 ps so that the fit holds four samples
KSS_WINDOW = 10e-12
POINTS = int(round(TRING / STEP))

# the characteristic's reference cycle is eight ring periods plus the walk, about half of TREF;
# the pump's current at rest is added back for the time that this leaves out (1.3 nA at ss)
RING_CYCLES = 8
CYCLE = RING_CYCLES * (TREF - STEP) / 16 + STEP

# the cycles after the supply ramp are left out while the bias settles: at ss and -40 C it took
# three cycles (6.42, 6.66, 6.74, 6.77 uA), and the second cycle read 64 to 66 nA off
SETTLE = 3

# maximum time step of the characteristic; 2 ps still puts two points on the 3.3 ps (20-80%)
# fall of samp at ff
MAX_STEP = 2e-12

# The 5 ps walk finds the lock point, and a second run walks 1 ps a cycle about it for Kss. The
# pump's held input carries part of the last cycle's sample, and on the 5 ps walk the lag reads
# the knee of the pump's saturation at ff, and the first cycles after uic read up to 17 nA low at
# ss with 0.8 passives, where the lock point lies next to the sweep's start.
# The same lag puts the 5 ps walk's lock 3.9 to 6.1 ps after the fine one, so the fine walk
# starts 19 steps ahead of it. Its far end stays 17 steps past it: the current at rest is the
# mean over the walk and falls with the offset, and a walk ending 9 steps past it read the lock
# up to 0.63 ps later.
FINE_STEP = 1e-12
FINE_SETTLE = 4
FINE_POINTS = 37
FINE_EARLY = 19

VCTRL = 0.35
DIFF = 0.02
LEVELS = (0.2, VCTRL, 0.5)
EDGE = 25e-12
SUPPLIES = ("vdd", "vddtaps", "vddpulser", "vddpump")


def preamble(folder, title):
    header = spice.header(folder)
    cells = spice.cells(folder, ["pulser", "sspd", "sscp"])
    return (f"* {title}\n.include {header}\n.include {cells}\n"
            ".options method=trap\n"
            # every run starts from zero with uic and a supply ramp, because the operating point
            # does not converge at ff and -40 C (pump nodes held only by off devices)
            + "".join(f"v{name} {name} 0 pwl(0 0 1n {{vdd}})\n" for name in SUPPLIES)
            + "vground vss 0 0\n")


def reference(delay=0.0):
    # the reference rises at delay + k TREF, through 200 ohm into the pulser's receiver
    return (f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} "
            f"{TREF / 2 - EDGE:.6e} {TREF:.6e})\n"
            "rref refsrc ref 200\n")


def lock_point(folder):
    """Band and vctrl of MAJOR_LOCK_POINT (band,vctrl), else the ring bench's own search."""
    if os.environ.get("MAJOR_LOCK_POINT"):
        band, vctrl = os.environ["MAJOR_LOCK_POINT"].split(",")
        return int(band), float(vctrl)
    return ring.find_lock_point(1 / TRING / 1e9, Path(folder) / "search")


def ring_drive(band, vctrl, folder):
    """The shape of n0 in a transistor ring run at the lock point, with the design's loads,
    as .param values of benches/ss_characteristic.sp."""
    path = Path(folder) / "ring"
    point = ring.run_point(band, vctrl, path)
    if not math.isfinite(point.ghz):
        raise spice.SimulationError(f"the ring does not run on every line at band {band}, "
                                    f"vctrl {vctrl:g} V")
    table = spice.read_table(path / "ring.txt")
    drive = pump.ring_drive(table["time"], table["v(n0)"], ring.SETTLE)
    drive["ghz"] = point.ghz
    return drive


def pump_load():
    # vctrl held near 0.35 V, the pump current measured by a series meter; the bias is a 10 uA
    # source here, in the held-input runs alone
    return (f"vhold hold 0 {VCTRL}\n"
            "rhold vctrl hold 1k\n"
            "cfilter vctrl 0 0.55p\n"
            "vmeter out vctrl 0\n"
            "iss 0 ibias 10u\n")


def bias_start(folder):
    """.ic lines of the bias block's operating point with the loads it sees in the macro."""
    path = ring.prepare(Path(folder) / "bias", BLOCKS)
    spice.run(BIAS_DECK.read_text(), path, "bias")
    table = spice.read_table(path / "bias.txt")
    nodes = {name.lower(): float(values[0]) for name, values in table.items()
             if name != "time" and "#" not in name}
    state = {node: value for node, value in nodes.items()
             if node.startswith("xbias.") or node in BIAS_NODES}
    missing = [node for node in BIAS_NODES if node not in state]
    if missing or not all(np.isfinite(list(state.values()))):
        raise spice.SimulationError(f"the bias operating point lacks {', '.join(missing) or 'a finite value'}")
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items()))


def characteristic(folder, drive, vctrl):
    """One run in which the reference edge moves later against the ring by STEP a cycle."""
    folder = ring.prepare(folder, BLOCKS)
    (folder / "bias_start.spice").write_text(bias_start(folder))
    period = (TREF - STEP) / 16
    values = dict(ring_period=period, tref=CYCLE, ref_delay=CYCLE / 2, ref_edge=EDGE,
                  vctrl_hold=vctrl, stop=(SETTLE + POINTS) * CYCLE + CYCLE / 2,
                  max_step=MAX_STEP,
                  **{name: drive[name] for name in ("ring_low", "ring_high", "ring_rise", "ring_fall")})
    spice.run(spice.set_params(DECK.read_text(), **values), folder, "characteristic")
    return spice.read_table(folder / "characteristic.txt"), period


def fine_edges(lock, points=FINE_POINTS, settle=FINE_SETTLE, early=FINE_EARLY):
    """Cycle, ring period, the edges of the fine walk and their offsets, unwrapped about lock,
    with the first measured edge early steps before lock and settle cycles after the start."""
    period = (TREF - FINE_STEP) / 16
    cycle = RING_CYCLES * period + FINE_STEP
    first = lock - early * FINE_STEP
    shift = (first - cycle / 2 - settle * cycle) % period
    edges = cycle / 2 + shift + cycle * np.arange(settle, settle + points)
    offsets = first + FINE_STEP * np.arange(points)
    return cycle, period, edges, offsets


def reference_rate(table, edges, cycle, rest):
    """Mean pump current at the reference rate 1/TREF for each edge of a walk whose cycle is
    shorter than TREF: each cycle's charge with rest added for the time that the walk leaves out."""
    charges = np.array([charge(table, edge - cycle / 4, edge + 3 * cycle / 4) for edge in edges])
    return (charges + rest * (TREF - cycle)) / TREF


def walk_currents(table, edges, cycle):
    """reference_rate of the fine walk, its current at rest taken over TREF / 8 that end 50 ps
    before each next edge."""
    rest = float(np.mean([mean_current(table, edge + cycle - 50e-12 - TREF / 8,
                                       edge + cycle - 50e-12) for edge in edges]))
    return reference_rate(table, edges, cycle, rest)


def local_gain(offsets, currents, period, window=KSS_WINDOW):
    """Kss (A/rad) and lock offset from a walk over part of the period: the one falling zero
    crossing, and a straight-line fit within window of it."""
    offsets = np.asarray(offsets, float)
    currents = np.asarray(currents, float)
    if offsets.ndim != 1 or offsets.shape != currents.shape or offsets.size < 5:
        raise measure.MeasureError("the walk needs at least five offsets with a current each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise measure.MeasureError("the walk holds a value that is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("the walk's offsets must rise")
    falling = np.nonzero((currents[:-1] > 0) & (currents[1:] <= 0))[0]
    if falling.size != 1:
        raise measure.MeasureError(f"{falling.size} falling zero crossings in the walk, not one")
    i = falling[0]
    lock = offsets[i] + currents[i] / (currents[i] - currents[i + 1]) * (offsets[i + 1] - offsets[i])
    near = np.abs(offsets - lock) <= window
    if offsets[0] > lock - window or offsets[-1] < lock + window:
        raise measure.MeasureError("the walk does not reach the fit window on both sides of lock")
    slope = np.polyfit(offsets[near], currents[near], 1)[0]
    return float(-slope * period / (2 * math.pi)), float(lock)


def fine_gain(folder, drive, vctrl, lock, points=FINE_POINTS, settle=FINE_SETTLE,
              early=FINE_EARLY):
    """Kss and lock offset from a walk of FINE_STEP a cycle about the coarse lock offset."""
    folder = ring.prepare(folder, BLOCKS)
    (folder / "bias_start.spice").write_text(bias_start(folder))
    cycle, period, edges, offsets = fine_edges(lock, points, settle, early)
    values = dict(ring_period=period, tref=cycle, ref_delay=edges[0] - settle * cycle,
                  ref_edge=EDGE, vctrl_hold=vctrl, stop=edges[-1] + cycle, max_step=MAX_STEP,
                  **{name: drive[name] for name in ("ring_low", "ring_high", "ring_rise", "ring_fall")})
    spice.run(spice.set_params(DECK.read_text(), **values), folder, "characteristic")
    table = spice.read_table(folder / "characteristic.txt")
    return local_gain(offsets, walk_currents(table, edges, cycle), period)


def pump_deck(folder, title, enable):
    return preamble(folder, title) + (reference(TREF / 2) + pump_load()
                   + "vcommon common 0 {vdd/2}\n"
                   "vdiff pos common 0\n"
                   "ediff neg common pos common -1\n"
                   f"venable enable 0 {enable}\n"
                   "xpulser ref samp sampb pulse pulseb vdd vss pulser\n"
                   "xsscp pos neg pulse pulseb enable ibias out vdd vss sscp\n"
                   ".control\nset wr_singlescale\nset wr_vecnames\n")


def transconductance(folder):
    """Pump charge per cycle for held inputs of -DIFF, 0 and +DIFF at each vctrl level."""
    stop = 4 * TREF + TREF / 2
    runs = [(vctrl, diff) for vctrl in LEVELS for diff in (-DIFF, 0.0, DIFF)]
    control = []
    for index, (vctrl, diff) in enumerate(runs):
        control += [f"alter vhold dc = {vctrl:g}",
                    f"alter vdiff dc = {diff / 2:g}",
                    f"tran 0.5p {stop:.6e} 0 1p uic",
                    f"wrdata gm{index}.txt v(pulse) i(vmeter)"]
    text = (pump_deck(folder, "sscp transconductance", "{vdd}")
            + "\n".join(control) + "\necho MAJOR END\n.endc\n.end\n")
    spice.run(text, folder, "transconductance")

    # charge per cycle over the last two cycles, and the current between pulses
    charges, idle = {}, {}
    for index, run in enumerate(runs):
        table = spice.read_table(Path(folder) / f"gm{index}.txt")
        charges[run] = charge(table, 2 * TREF + TREF / 4, 4 * TREF + TREF / 4) / 2
        start, end = 3 * TREF + TREF / 2 + 1e-9, 4 * TREF + TREF / 2 - 1e-10
        idle[run] = charge(table, start, end) / (end - start)
    return charges, idle


def disabled(folder):
    """Mean current into vctrl over the two cycles after ss_en falls, held inputs +DIFF."""
    stop = 4 * TREF + TREF / 2
    fall = 2 * TREF
    control = []
    for index, vctrl in enumerate(LEVELS):
        control += [f"alter vhold dc = {vctrl:g}",
                    f"alter vdiff dc = {DIFF / 2:g}",
                    f"tran 0.5p {stop:.6e} 0 1p uic",
                    f"wrdata off{index}.txt v(pulse) i(vmeter)"]
    # ss_en falls with the reference, as the control logic moves it
    enable = f"pwl(0 {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0)"
    text = (pump_deck(folder, "sscp with ss_en low", enable)
            + "\n".join(control) + "\necho MAJOR END\n.endc\n.end\n")
    spice.run(text, folder, "disabled")
    return {vctrl: charge(spice.read_table(Path(folder) / f"off{index}.txt"), fall, stop) / (stop - fall)
            for index, vctrl in enumerate(LEVELS)}


def window(table, start, stop, column="i(vmeter)"):
    if "time" not in table or column not in table:
        raise spice.SimulationError(f"the table holds no {column}")
    t = table["time"]
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 10:
        raise spice.SimulationError("too few samples in a charge window")
    return t[keep], table[column][keep]


def charge(table, start, stop, column="i(vmeter)"):
    t, current = window(table, start, stop, column)
    return np.trapezoid(current, t)


def mean_current(table, start, stop, column="i(vmeter)"):
    t, current = window(table, start, stop, column)
    return np.trapezoid(current, t) / np.ptp(t)


def pulse_width(table, vdd):
    t, v = table["time"], table["v(pulse)"]
    rise = measure.crossings(t, v, vdd / 2, "rise")
    fall = measure.crossings(t, v, vdd / 2, "fall")
    rise = rise[rise > CYCLE]
    widths = [f - r for r in rise for f in fall[fall > r][:1]]
    if len(widths) < 2:
        raise spice.SimulationError("pulse edges not found")
    return float(np.median(widths)), rise


def sampling_delay(table, vdd, pulse_rise):
    t = table["time"]
    refs = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    samples = measure.crossings(t, table["v(samp)"], vdd / 2, "fall")
    first = refs[refs > CYCLE][0]
    sample = samples[samples > first][0]
    start = pulse_rise[pulse_rise > sample][0]
    return sample - first, start - sample


def ramp_slope(table, start, stop):
    """Slope of the tracked ramp (vsp) where it crosses its own mid level, rising and falling."""
    t, v = table["time"], table["v(vsp)"]
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    level = (v.max() + v.min()) / 2
    slopes = []
    for edge in measure.crossings(t, v, level, "both"):
        near = np.abs(t - edge) <= 5e-12
        if near.sum() >= 3:
            slopes.append(abs(np.polyfit(t[near], v[near], 1)[0]))
    if len(slopes) < 4:
        raise spice.SimulationError("ramp crossings not found")
    return float(np.mean(slopes)), float(v.max() - v.min())


def bias_current(table):
    """Mean current of the bias block into the sscp over the sweep."""
    if "i(vbias)" not in table or "time" not in table:
        raise measure.MeasureError("the characteristic holds no bias current")
    t, current = measure._waveform(table["time"], table["i(vbias)"], "bias current")
    keep = (t >= SETTLE * CYCLE) & (t <= (SETTLE + POINTS) * CYCLE)
    if keep.sum() < 10:
        raise measure.MeasureError("too few samples of the bias current over the sweep")
    return float(np.trapezoid(current[keep], t[keep]) / np.ptp(t[keep]))


def sweep_edges():
    """Reference edges of the sweep in the characteristic run."""
    return CYCLE / 2 + CYCLE * np.arange(SETTLE, SETTLE + POINTS)


def rest_current(table, period, column="i(vmeter)"):
    """Mean current over the two ring periods that end 50 ps before the next edge, for each edge
    of the sweep; the sampler then tracks and the pump's pulse has ended."""
    ends = sweep_edges() + CYCLE - 50e-12
    return float(np.mean([mean_current(table, end - 2 * period, end, column) for end in ends]))


def supply_power(table, name, vdd, period, per_edge):
    """Mean power of a supply over the sweep at the reference rate 1/TREF. With per_edge, the
    charge that each cycle draws above the current at rest is spread over TREF."""
    column = f"i(v{name})"
    mean = mean_current(table, SETTLE * CYCLE, (SETTLE + POINTS) * CYCLE, column)
    if per_edge:
        rest = rest_current(table, period, column)
        mean = rest + (mean - rest) * CYCLE / TREF
    return -vdd * mean


def print_drive(drive, node):
    for name, shape in (("n0 of the ring run", drive), ("n0 at the taps", node)):
        print(f"# {name}: {shape['ring_low']:.4f} to {shape['ring_high']:.4f} V, 20-80% rise "
              f"{shape['rise'] * 1e12:.2f} ps, fall {shape['fall'] * 1e12:.2f} ps, period "
              f"{shape['period'] * 1e12:.2f} ps")


def sweep_currents(table, period):
    """Mean pump current at the reference rate 1/TREF around each edge, by offset within the ring
    period. Reference edge k sits at CYCLE/2 + k CYCLE, and the ring edge walks by STEP a cycle.
    Each cycle's charge gets the current at rest for the TREF - CYCLE that the deck leaves out."""
    edges = sweep_edges()
    offsets = edges % period
    currents = reference_rate(table, edges, CYCLE, rest_current(table, period))
    order = np.argsort(offsets)
    return offsets[order], currents[order]


def held_levels(table, vdd, period):
    """Held vsp - vsn against the offset within the ring period, for each edge of the sweep: its
    mean over the first pump pulse after the edge, the level that the pump compares."""
    for column in ("time", "v(pulse)", "v(vsp)", "v(vsn)"):
        if column not in table:
            raise measure.MeasureError(f"the characteristic holds no {column}")
    offsets, held, _ = pumpmap.held_samples(table["time"], table["v(pulse)"], table["v(vsp)"],
                                            table["v(vsn)"], sweep_edges(), period, vdd,
                                            within=CYCLE / 2)
    return offsets, held


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    suffix = "" if settings["wire"] == 1 else f"_wire{settings['wire']:g}"
    folder = spice.workdir(f"build/ss/{settings['name']}{suffix}")

    band, lock_vctrl = lock_point(folder)
    drive = ring_drive(band, lock_vctrl, folder)
    table, period = characteristic(folder, drive, lock_vctrl)
    node = pump.ring_drive(table["time"], table["v(n0)"], SETTLE * CYCLE)
    width, pulse_rise = pulse_width(table, vdd)
    sample_delay, pulse_delay = sampling_delay(table, vdd, pulse_rise)
    track = SETTLE * CYCLE + CYCLE / 2
    slope, swing = ramp_slope(table, track - 0.4 * CYCLE, track - 0.05 * CYCLE)
    kpd = 2 * slope * TRING / (2 * math.pi)

    offsets, currents = sweep_currents(table, period)

    charges, idle = transconductance(folder)
    off = disabled(folder)
    held = {}
    for vctrl in LEVELS:
        gain = (charges[vctrl, DIFF] - charges[vctrl, -DIFF]) / (2 * DIFF * width)
        held[vctrl] = (gain, charges[vctrl, 0.0], idle[vctrl, 0.0], off[vctrl])

    detector = pump.gain(offsets, currents, period, KSS_WINDOW)
    if detector.locks:
        detector.kss, _ = fine_gain(folder / "fine", drive, lock_vctrl, detector.lock)

    # supply power, ibias itself not included; the taps' current follows the ring and the
    # sspd's track half, which the shorter cycle keeps, while the pulser and the pump draw a
    # charge at each reference edge
    power = {name: supply_power(table, name, vdd, period, per_edge=name != "vddtaps")
             for name in SUPPLIES[1:]}

    print(f"# schematic, corner {settings['name']}, vdd {vdd:g} V, {settings['temp']:g} C, "
          f"rfac {settings['rfac']:g}, cfac {settings['cfac']:g}, wire {settings['wire']:g}")
    print(f"# characteristic: taps driven by n0 and n4 shaped as n0 of a transistor ring run at "
          f"band {band}, vctrl {lock_vctrl:.4f} V ({drive['ghz']:.4f} GHz), vctrl held there, "
          f"sscp fed by the bias block, reference cycle {CYCLE * 1e9:g} ns, maximum step "
          f"{MAX_STEP * 1e12:g} ps")
    print_drive(drive, node)
    print(f"# held-input runs: vctrl at {', '.join(f'{v:g}' for v in LEVELS)} V, ibias of sscp "
          f"from a 10 uA current source")
    for offset, current in zip(offsets, currents):
        print(f"# offset {offset * 1e12:7.1f} ps  current {current * 1e6:8.4f} uA")
    if not detector.locks:
        print(f"# no lock point: the current keeps one sign, from {detector.lowest * 1e6:.4f} to "
              f"{detector.highest * 1e6:.4f} uA, so Kss is that of the steepest falling stretch "
              f"(at {detector.fitted_at * 1e12:.1f} ps)")
    figures = dict(
        Tp_ps=width * 1e12,
        sample_delay_ps=sample_delay * 1e12,
        pulse_delay_ps=pulse_delay * 1e12,
        S_mv_per_ps=slope * 1e-9,
        ramp_swing_mv=swing * 1e3,
        Kpd_v_per_rad=kpd,
        S_Tp_mv=slope * width * 1e3,
        gm_us=held[VCTRL][0] * 1e6,
        gm_low_us=held[0.2][0] * 1e6,
        gm_high_us=held[0.5][0] * 1e6,
        offset_charge_fc=held[VCTRL][1] * 1e15,
        offset_charge_low_fc=held[0.2][1] * 1e15,
        offset_charge_high_fc=held[0.5][1] * 1e15,
        idle_current_na=max(abs(held[v][2]) for v in LEVELS) * 1e9,
        disabled_current_na=max(abs(held[v][3]) for v in LEVELS) * 1e9,
        Kss_ua_per_rad=detector.kss * 1e6,
        bias_ss_ua=bias_current(table) * 1e6,
        Kss_formula_ua_per_rad=held[VCTRL][0] * kpd * width / TREF * 1e6,
        monotonic_span_ps=detector.span * 1e12,
        taps_uw=power["vddtaps"] * 1e6,
        pulser_uw=power["vddpulser"] * 1e6,
        sscp_uw=power["vddpump"] * 1e6,
    )
    if detector.locks:
        figures["lock_offset_ps"] = detector.lock * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
