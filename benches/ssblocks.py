#!/usr/bin/env python3
"""Block bench of the sub-sampling path: pulser, sspd and sscp on transistors."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, pump, spice  # noqa: E402

TREF = 4e-9
TRING = TREF / 16
STEP = 10e-12
POINTS = int(round(TRING / STEP))
SETTLE = 3
VCTRL = 0.35
DIFF = 0.02
LEVELS = (0.2, VCTRL, 0.5)
EDGE = 25e-12
SUPPLIES = ("vdd", "vddtaps", "vddpulser", "vddpump")


def driver_cells(folder):
    blocks = ["pulser", "sspd", "sscp"]
    if (spice.ROOT / "ip" / "tap.sp").exists():
        blocks.append("tap")
    return spice.cells(folder, blocks), "tap" in blocks


def inverter():
    return (".subckt ring_tap in out vdd vss\n"
            "Nn out in vss vss nmos_rvt l=20n nfin=2\n"
            "Np out in vdd vdd pmos_rvt l=20n nfin=2\n"
            ".ends\n")


def preamble(folder, title):
    header = spice.header(folder)
    cells, has_tap = driver_cells(folder)
    tap = "tap" if has_tap else "ring_tap"
    text = (f"* {title}\n.include {header}\n.include {cells}\n"
            + ("" if has_tap else inverter())
            + ".options method=trap\n"
            # every run starts from zero with uic and a supply ramp, because the operating point
            # does not converge at ff and -40 C (pump nodes held only by off devices)
            + "".join(f"v{name} {name} 0 pwl(0 0 1n {{vdd}})\n" for name in SUPPLIES)
            + "vground vss 0 0\n")
    return text, tap


def reference(delay=0.0):
    # the reference rises at delay + k TREF, through 200 ohm into the pulser's receiver
    return (f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} "
            f"{TREF / 2 - EDGE:.6e} {TREF:.6e})\n"
            "rref refsrc ref 200\n")


def ring_drive(period, tap):
    # ph0 crosses mid-rail rising at k period, ph4 is its complement
    high = period / 2 - EDGE
    delay = period - EDGE / 2
    return (f"vph0 ph0src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {high:.6e} {period:.6e})\n"
            f"vph4 ph4src 0 pulse({{vdd}} 0 {delay:.6e} {EDGE:g} {EDGE:g} {high:.6e} {period:.6e})\n"
            "rph0 ph0src ph0 200\n"
            "rph4 ph4src ph4 200\n"
            f"xtap0 ph0 inp vddtaps vss {tap}\n"
            f"xtap4 ph4 inn vddtaps vss {tap}\n")


def pump_load():
    # vctrl held near 0.35 V, the pump current measured by a series meter
    return (f"vhold hold 0 {VCTRL}\n"
            "rhold vctrl hold 1k\n"
            "cfilter vctrl 0 0.55p\n"
            "vmeter out vctrl 0\n"
            "iss 0 ibias 10u\n")


def characteristic(folder):
    """One run in which the reference edge moves later against the ring by STEP a cycle."""
    period = (TREF - STEP) / 16
    text, tap = preamble(folder, "sub-sampling detector and pump characteristic")
    stop = (SETTLE + POINTS) * TREF + TREF / 2
    text += (reference(TREF / 2) + ring_drive(period, tap) + pump_load()
             + "xpulser ref samp sampb pulse pulseb vddpulser vss pulser\n"
             "xsspd inp inn samp sampb vsp vsn vdd vss sspd\n"
             "xsscp vsp vsn pulse pulseb vdd ibias out vddpump vss sscp\n"
             ".control\n"
             f"tran 0.5p {stop:.6e} 0 1p uic\n"
             "set wr_singlescale\nset wr_vecnames\n"
             "wrdata characteristic.txt v(ref) v(samp) v(pulse) v(vsp) v(vsn) i(vmeter) "
             "i(vvddtaps) i(vvddpulser) i(vvddpump)\n"
             "echo MAJOR END\n.endc\n.end\n")
    spice.run(text, folder, "characteristic")
    return spice.read_table(Path(folder) / "characteristic.txt"), period, tap


def pump_deck(folder, title, enable):
    text, tap = preamble(folder, title)
    return text + (reference(TREF / 2) + pump_load()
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


def charge(table, start, stop):
    t = table["time"]
    current = table["i(vmeter)"]
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 10:
        raise spice.SimulationError("too few samples in a charge window")
    return np.trapezoid(current[keep], t[keep])


def pulse_width(table, vdd):
    t, v = table["time"], table["v(pulse)"]
    rise = measure.crossings(t, v, vdd / 2, "rise")
    fall = measure.crossings(t, v, vdd / 2, "fall")
    rise = rise[rise > TREF]
    widths = [f - r for r in rise for f in fall[fall > r][:1]]
    if len(widths) < 2:
        raise spice.SimulationError("pulse edges not found")
    return float(np.median(widths)), rise


def sampling_delay(table, vdd, pulse_rise):
    t = table["time"]
    refs = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    samples = measure.crossings(t, table["v(samp)"], vdd / 2, "fall")
    first = refs[refs > TREF][0]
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


def sweep_currents(table, period):
    """Mean pump current over the reference cycle around each edge, by offset within the ring
    period. Reference edge k sits at TREF/2 + k TREF, and the ring edge walks by STEP a cycle."""
    offsets, currents = [], []
    for k in range(SETTLE, SETTLE + POINTS):
        edge = TREF / 2 + k * TREF
        offsets.append(edge % period)
        currents.append(charge(table, edge - TREF / 4, edge + 3 * TREF / 4) / TREF)
    order = np.argsort(offsets)
    return np.array(offsets)[order], np.array(currents)[order]


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    suffix = "" if settings["wire"] == 1 else f"_wire{settings['wire']:g}"
    folder = spice.workdir(f"build/ss/{settings['name']}{suffix}")

    table, period, tap = characteristic(folder)
    width, pulse_rise = pulse_width(table, vdd)
    sample_delay, pulse_delay = sampling_delay(table, vdd, pulse_rise)
    track = SETTLE * TREF + TREF / 2
    slope, swing = ramp_slope(table, track - 0.4 * TREF, track - 0.05 * TREF)
    kpd = 2 * slope * TRING / (2 * math.pi)

    offsets, currents = sweep_currents(table, period)

    charges, idle = transconductance(folder)
    off = disabled(folder)
    held = {}
    for vctrl in LEVELS:
        gain = (charges[vctrl, DIFF] - charges[vctrl, -DIFF]) / (2 * DIFF * width)
        held[vctrl] = (gain, charges[vctrl, 0.0], idle[vctrl, 0.0], off[vctrl])

    detector = pump.gain(offsets, currents, period)

    # supply power over the sweep, ibias itself not included
    sweep = (table["time"] >= SETTLE * TREF) & (table["time"] <= (SETTLE + POINTS) * TREF)
    duration = np.ptp(table["time"][sweep])
    power = {name: -vdd * np.trapezoid(table[f"i(v{name})"][sweep], table["time"][sweep]) / duration
             for name in SUPPLIES[1:]}

    print(f"# schematic, corner {settings['name']}, vdd {vdd:g} V, {settings['temp']:g} C, "
          f"rfac {settings['rfac']:g}, cfac {settings['cfac']:g}, wire {settings['wire']:g}")
    print("# ibias of sscp fed from a 10 uA current source, taps "
          + ("from ip/tap.sp" if tap == "tap" else "modelled by 2-fin inverters"))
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
