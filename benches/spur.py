#!/usr/bin/env python3
"""Reference spur bench: the detector, pumps, divider, filter and bias on transistors in lock,
driven by the ring's own node shape at its 4 GHz lock point, with the ring's gain measured at
the same corner."""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import ssblocks  # noqa: E402
from major import measure, ring, spice, spur  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREF = 250e6
TREF = 1 / FREF
TARGET = 16 * FREF
RING_PERIOD = 1 / TARGET

# lock vctrl on the ring runs: secant steps until the ring lies within FREQUENCY_TOLERANCE of
# 4 GHz, the first step KVCO_STEP
KVCO_STEP = 0.01
FREQUENCY_TOLERANCE = 1e-3
RING_RUNS = 4

# the placement run holds its one reference edge back to PLACEMENT_EDGE; the first reference
# edge of a lock run pairs with the first fbk edge from EARLIEST on, once the blocks have left
# their start state
PLACEMENT_EDGE = 7e-9
EARLIEST = 2.5e-9
LEAST_LEAD = 15e-12

# the reference moves until the mean current into vctrl over the last two cycles of a probe
# run is under CURRENT_TOLERANCE, at most PROBES runs of PROBE_CYCLES. the first step takes the
# pump's gain as PUMP_SLOPE (A/s of reference delay), between the 1.0 nA/ps of ss and the 2.0
# of ff. by the fifth cycle the pump's charge at ss lies within 0.2 nA of its end value
CURRENT_TOLERANCE = 1e-9
PROBES = 2
PROBE_CYCLES = 5
PUMP_SLOPE = 1.4e3
MOST_OFFSET = 40e-12

# the ripple must repeat within REPEAT_LIMIT of its peak between the last two cycles; a run
# that does not is run once more, RUN_CYCLES[1] long
RUN_CYCLES = (8, 14)
REPEAT_LIMIT = 0.02

# the drift is taken over the last two cycles only, because vctrl still relaxes towards C1 from
# the start (R C2 is 3.5 ns at ss), and over four cycles that tail left a curve in the last one
DRIFT_CYCLES = 2
HARMONICS = 3

# maximum steps that divide the ring period, so that every reference cycle falls on the same
# lattice of steps: at 3 ps the ripple repeated only every third cycle, within 8% of its peak
STEPS = (RING_PERIOD / 84, RING_PERIOD / 125)

# blocks taken in their behavioural form for the preset operating point only, because with the
# pumps on transistors it did not converge at ff (floating source-switch nodes)
SWAPPED = ("sscp", "cp", "pfd", "div16")

METERS = {"sscp": "i(vsscp)", "cp": "i(vcp)", "filter": "i(vfilter)", "ring gate": "i(vring)"}
DECK = BENCHES / "spur.sp"
PRESET_DECK = BENCHES / "spur_preset.sp"
GATE_DECK = BENCHES / "spur_gate.sp"
MACRO = BENCHES / "spur_macro.sp"


def lock_point(folder):
    """Band and vctrl of MAJOR_LOCK_POINT (band,vctrl), else of the ring bench's own search."""
    if os.environ.get("MAJOR_LOCK_POINT"):
        band, vctrl = os.environ["MAJOR_LOCK_POINT"].split(",")
        return int(band), float(vctrl)
    return ring.find_lock_point(TARGET / 1e9, folder / "search")


def ring_at_lock(band, vctrl, folder):
    """vctrl at which the transistor ring runs within FREQUENCY_TOLERANCE of 4 GHz, its gain
    there (Hz/V) from the last two ring runs, and the node shape of the last run."""
    points = []
    for attempt in range(RING_RUNS):
        drive = ssblocks.ring_drive(band, vctrl, folder / f"ring{attempt}")
        frequency = drive["ghz"] * 1e9
        points.append((vctrl, frequency))
        print(f"# ring run {attempt}: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz")
        if len(points) >= 2 and abs(frequency / TARGET - 1) < FREQUENCY_TOLERANCE:
            break
        if len(points) == 1:
            vctrl += KVCO_STEP if frequency < TARGET else -KVCO_STEP
            continue
        (v1, f1), (v2, f2) = points[-2:]
        vctrl = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
    else:
        raise spice.SimulationError(f"the ring did not reach 4 GHz within {RING_RUNS} runs")
    (v1, f1), (v2, f2) = points[-2:]
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco > 0:
        raise spice.SimulationError(f"the ring's gain at the lock point is {kvco:g} Hz/V")
    return vctrl, frequency, kvco, drive


def gate_capacitance(band, vctrl, folder):
    """Capacitance (F) that the ring's control gate puts on vctrl at the lock point (.ac)."""
    path = ring.prepare(folder / "gate", ("ring", "bias"))
    deck = spice.set_params(GATE_DECK.read_text(), vctrl0=vctrl, fref=FREF,
                            **{f"band{k}": (band >> k) & 1 for k in range(3)})
    log = spice.run(deck, path, "gate")
    values = {}
    for name in ("gate_cap", "gate_vbot"):
        found = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"{name} =")]
        if len(found) != 1:
            raise spice.SimulationError(f"the gate run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    if not 0 < values["gate_cap"] < 1e-12:
        raise spice.SimulationError(f"the ring's gate capacitance {values['gate_cap']:g} F is "
                                    "not a gate's")
    return values["gate_cap"], values["gate_vbot"]


def prepare(folder):
    """header.spice, and the circuits of the lock runs and of the preset operating point."""
    header = Path(spice.header(folder)).resolve()
    if header != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    leaves = Path(spice.cells(folder)).read_text()
    top = MACRO.read_text()
    (folder / "circuit.spice").write_text(leaves + "\n" + top)
    blocks = loop.subcircuits(leaves)
    preset = loop.swap(leaves, blocks, {name: name for name in SWAPPED})
    (folder / "preset_circuit.spice").write_text(preset + "\n" + top)


def drive_levels(drive):
    """Levels of the node sources n0, n2 and n4 of spur.sp at time zero."""
    low, high = drive["ring_low"], drive["ring_high"]
    middle = (low + high) / 2
    quarter = low + (high - low) / 2 * (1 - math.tanh((drive["ring_rise"] + drive["ring_fall"]) / 2))
    return dict(level0=middle, level2=quarter, level4=middle)


def preset_state(folder, vctrl, drive):
    """Node voltages of the operating point with vctrl held and the ring nodes still."""
    path = loop.run_folder(folder, "preset")
    shutil.copyfile(folder / "preset_circuit.spice", path / "circuit.spice")
    deck = spice.set_params(PRESET_DECK.read_text(), vctrl0=vctrl, **drive_levels(drive))
    spice.run(deck, path, "preset", timeout=600)
    table = spice.read_table(path / "preset.txt")
    state = {name.lower(): float(values[0]) for name, values in table.items()
             if name != "time" and "#" not in name}
    if "vctrl" not in state or abs(state["vctrl"] - vctrl) > 1e-6:
        raise spice.SimulationError("the preset operating point holds no vctrl")
    if "xmajor.vsp" not in state or "xmajor.vsn" not in state:
        raise spice.SimulationError("the preset operating point lacks the held vsp and vsn")
    return state


def initial_lines(state):
    """.ic lines of the preset state (major.loop's), with the ring's gate at vctrl."""
    return loop.initial_lines(state) + f".ic v(ring_gate)={state['vctrl']:.6g}\n"


def simulate(folder, name, state, steps, **params):
    """One run of spur.sp from the preset state; the waves and the step that ran."""
    path = loop.run_folder(folder, name)
    shutil.copyfile(folder / "circuit.spice", path / "circuit.spice")
    (path / "initial.spice").write_text(initial_lines(state))
    text = spice.set_params(DECK.read_text(), **params)
    _, step = spice.run_with_steps(text, path, "spur", steps)
    del steps[:steps.index(step)]
    return spice.read_table(path / "waves.txt"), step


def placement(waves, vdd):
    """Delays of the pulser, the lag of the tracked detector's falling zero crossing behind the
    ring's rising mid-level crossings, and the fbk edges, from a run whose one reference edge
    comes at PLACEMENT_EDGE. The node sources cross their mid level rising at whole ring
    periods."""
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    if ref.size != 1:
        raise spice.SimulationError(f"the placement run holds {ref.size} reference edges, not one")
    samples = measure.crossings(t, waves["v(xmajor.samp)"], level, "fall")
    clocks = measure.crossings(t, waves["v(xmajor.sampb)"], level, "rise")
    if not (np.any(samples > ref[0]) and np.any(clocks > ref[0])):
        raise spice.SimulationError("the pulser does not answer the reference edge")
    tracked = (t > EARLIEST) & (t < ref[0] - 0.5e-9)
    difference = waves["v(xmajor.vsp)"] - waves["v(xmajor.vsn)"]
    zero = measure.crossings(t[tracked], difference[tracked], 0.0, "fall")
    if zero.size < 4:
        raise spice.SimulationError("vsp - vsn does not fall through zero before the reference")
    phase = np.angle(np.mean(np.exp(2j * np.pi * zero / RING_PERIOD)))
    fbk = measure.crossings(t, waves["v(xmajor.fbk)"], level, "rise")
    return dict(sampling_delay=samples[samples > ref[0]][0] - ref[0],
                clock_delay=clocks[clocks > ref[0]][0] - ref[0],
                lag=(phase / (2 * np.pi) % 1) * RING_PERIOD,
                spread=float(np.ptp((zero - phase / (2 * np.pi) * RING_PERIOD + RING_PERIOD / 2)
                                    % RING_PERIOD)),
                fbk=fbk)


def first_edge(place):
    """First reference edge of the lock runs at the lock estimate, and the fbk lead at the pfd.

    The pfd pairs its reference input with the first fbk edge from EARLIEST on. Where an fbk
    edge came before it, the pfd already holds dn, so fbk must lead, and the least lead over
    LEAST_LEAD is taken; otherwise the least lead of either sign.
    """
    fbk = place["fbk"]
    later = fbk[fbk >= EARLIEST]
    if later.size == 0 or later[0] > PLACEMENT_EDGE - place["clock_delay"]:
        raise spice.SimulationError("no fbk edge to pair with before the placement edge")
    pairing = later[0]
    count = int(PLACEMENT_EDGE / RING_PERIOD) + 2
    edges = (np.arange(count) * RING_PERIOD + place["lag"] - place["sampling_delay"])
    edges = edges[edges > 1.2 / (4 * FREF)]
    lead = edges + place["clock_delay"] - pairing
    if np.any(fbk < pairing):
        usable = np.flatnonzero(lead > LEAST_LEAD)
        pick = usable[np.argmin(lead[usable])]
    else:
        pick = int(np.argmin(np.abs(lead)))
    return float(edges[pick]), float(lead[pick])


def analyse(waves, delay, cycles, vdd):
    """Ripple, drift, repeat and charge account over the last DRIFT_CYCLES reference cycles,
    each cycle from a quarter period before its reference edge."""
    t = waves["time"]
    starts = spur.cycle_starts(delay - TREF / 4, TREF, cycles)[-DRIFT_CYCLES:]
    times, samples = spur.resample(t, waves["v(vctrl)"], starts, TREF)
    slope, flat = spur.drift(times, samples)
    figures = dict(drift=slope, repeat=spur.repeat_error(flat),
                   amplitudes=spur.harmonics(flat[-1], HARMONICS), ripple=float(np.ptp(flat[-1])),
                   vctrl=float(samples[-1].mean()))
    account = {}
    for name, column in METERS.items():
        charges, peaks = spur.cycle_charges(t, waves[column], starts, TREF)
        account[name] = dict(charge=float(charges[-1]), mean=float(charges.mean()),
                             peak=float(peaks[-1]))
    figures["account"] = account
    figures["current"] = (account["sscp"]["mean"] + account["cp"]["mean"]) / TREF
    pulse, rest = spur.gated_charges(t, waves["i(vsscp)"], waves["v(xmajor.pulse)"], vdd / 2,
                                     starts[-1], TREF)
    quiet = (t > starts[-1] + TREF - 0.6e-9) & (t < starts[-1] + TREF - 0.1e-9)
    figures["sscp_split"] = (pulse, rest, float(np.mean(waves["i(vsscp)"][quiet])))
    window = t >= starts[0]
    figures["pfd_fires"] = bool(max(waves["v(xmajor.up)"][window].max(),
                                    waves["v(xmajor.dn)"][window].max()) > vdd / 2)
    figures["time_step"] = float(np.max(np.diff(t[window])))
    return figures


def lock_runs(folder, state, steps, base, common, vdd):
    """Probe runs of PROBE_CYCLES at the lock estimate and moved from it, then runs of each length
    of RUN_CYCLES at the offset where the mean current into vctrl is zero, until the ripple
    repeats. The last must leave the current under CURRENT_TOLERANCE. Returns its figures, its
    offset against the estimate, its length in cycles and the step it ran at."""
    def run(name, offset, length):
        delay = base + offset
        waves, step = simulate(folder, name, state, steps, ref_delay=delay,
                               stop=delay + (length - 0.25) * TREF + 20e-12, clear_time=delay,
                               fll_time=delay + TREF / 2, **common)
        figures = analyse(waves, delay, length, vdd)
        print(f"# {name}: reference {offset * 1e12:+.2f} ps from the estimate, "
              f"{figures['current'] * 1e9:+.3f} nA into vctrl, drift "
              f"{figures['drift'] * 1e-3:+.4f} mV/us, {length} cycles, step {step * 1e12:g} ps",
              flush=True)
        return figures, step

    offset, history = 0.0, []
    for attempt in range(PROBES):
        figures, _ = run(f"probe{attempt}", offset, PROBE_CYCLES)
        current = figures["current"]
        history.append((offset, current))
        if abs(current) < CURRENT_TOLERANCE:
            break
        if len(history) == 1:
            offset += current / PUMP_SLOPE
        else:
            (o1, i1), (o2, i2) = history[-2:]
            if i1 == i2:
                raise spice.SimulationError("two probe runs give the same current into vctrl")
            offset = o2 - i2 * (o2 - o1) / (i2 - i1)
        if abs(offset) > MOST_OFFSET:
            raise spice.SimulationError(f"{current * 1e9:+.1f} nA into vctrl puts the lock point "
                                        f"{offset * 1e12:+.1f} ps from the estimate")

    for cycles in RUN_CYCLES:
        figures, step = run(f"lock{cycles}", offset, cycles)
        if figures["repeat"] < REPEAT_LIMIT:
            break
        print(f"# the ripple of the last two cycles differs by {figures['repeat'] * 100:.2f}% of "
              f"its peak after {cycles} cycles")
    else:
        raise spice.SimulationError(f"the ripple does not repeat within {RUN_CYCLES[-1]} cycles")
    if abs(figures["current"]) >= CURRENT_TOLERANCE:
        raise spice.SimulationError(f"{figures['current'] * 1e9:+.3f} nA flow into vctrl at the "
                                    f"lock point found by {len(history)} probe runs")
    return figures, offset, cycles, step


def main():
    c = spice.corner()
    vdd = c["vdd"]
    folder = spice.workdir("build/spur")
    start = spice.cpu_seconds()

    band, vctrl = lock_point(folder)
    search_cpu = spice.cpu_seconds() - start
    before = spice.cpu_seconds()
    vctrl, frequency, kvco, drive = ring_at_lock(band, vctrl, folder)
    gate, vbot = gate_capacitance(band, vctrl, folder)
    ring_cpu = spice.cpu_seconds() - before

    # the logic keeps fll_en high in lock; the pfd's gated outputs hold the cp's switches off
    fll = float(os.environ.get("MAJOR_FLL_EN", 1))
    prepare(folder)
    state = preset_state(folder, vctrl, drive)
    steps = list(STEPS)
    if os.environ.get("MAJOR_MAX_STEP"):
        steps = [float(os.environ["MAJOR_MAX_STEP"])]
    common = dict(ring_period=RING_PERIOD, gate_cap=gate, fref=FREF, fll=fll,
                  **{name: drive[name] for name in ("ring_low", "ring_high", "ring_rise",
                                                    "ring_fall")})

    before = spice.cpu_seconds()
    waves, _ = simulate(folder, "placement", state, steps, ref_delay=PLACEMENT_EDGE,
                        stop=PLACEMENT_EDGE + 0.6e-9, clear_time=1, fll_time=1, **common)
    place = placement(waves, vdd)
    base, lead = first_edge(place)
    print(f"# lock estimate: sampling delay {place['sampling_delay'] * 1e12:.1f} ps, vsp - vsn "
          f"falls through zero {place['lag'] * 1e12:.1f} ps after the ring's rising mid level "
          f"(spread {place['spread'] * 1e12:.2f} ps), pfd clock delay "
          f"{place['clock_delay'] * 1e12:.1f} ps, fbk lead at the pfd {lead * 1e12:.1f} ps",
          flush=True)

    figures, offset, cycles, step = lock_runs(folder, state, steps, base, common, vdd)
    lock_cpu = spice.cpu_seconds() - before
    if figures["pfd_fires"]:
        raise spice.SimulationError("up or dn rises in lock, so the dead zone does not hold the "
                                    "cp off")

    amplitudes = figures["amplitudes"]
    spurs = [spur.spur_dbc(kvco, amplitude, FREF, n + 1) for n, amplitude in enumerate(amplitudes)]
    pulse, rest, quiet = figures["sscp_split"]
    print(f"# schematic, corner {c['name']}, vdd {vdd:g} V, {c['temp']:g} C, rfac {c['rfac']:g}, "
          f"cfac {c['cfac']:g}, wire {c['wire']:g}")
    print(f"# ring at the lock point: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz "
          f"(transistor ring run), gain {kvco / 1e9:.4f} GHz/V, n0 from {drive['ring_low']:.3f} to "
          f"{drive['ring_high']:.3f} V with 20-80% edges of {drive['rise'] * 1e12:.1f} and "
          f"{drive['fall'] * 1e12:.1f} ps; control gate {gate * 1e15:.3f} fF at vbot "
          f"{vbot:.3f} V (.ac at the operating point)")
    print(f"# lock run: pulser, sspd, sscp, pfd (dead zone on), cp (fll_en {fll:g}), div16, loop "
          f"filter, bias and three taps on transistors, vctrl floating from the lock state, "
          f"{cycles} reference cycles, figures over the last {DRIFT_CYCLES}, the ripple from the "
          f"last; no operating point and no shunt")
    for name, account in figures["account"].items():
        print(f"# {name}: {account['charge'] * 1e15:+.5f} fC into vctrl in the last cycle, "
              f"{account['mean'] / TREF * 1e9:+.3f} nA on average, peak {account['peak'] * 1e6:.3f} uA")
    print(f"# sscp in the last cycle: {pulse * 1e15:+.5f} fC during the pulse, {rest * 1e15:+.5f} "
          f"fC outside it, {quiet * 1e9:+.3f} nA just before the next reference edge")
    values = dict(
        spur_dbc=spurs[0],
        spur_h2_dbc=spurs[1],
        spur_h3_dbc=spurs[2],
        ripple_a1_uv=amplitudes[0] * 1e6,
        ripple_a2_uv=amplitudes[1] * 1e6,
        ripple_a3_uv=amplitudes[2] * 1e6,
        ripple_pp_uv=figures["ripple"] * 1e6,
        drift_mv_per_us=figures["drift"] * 1e-3,
        repeat_pct=figures["repeat"] * 100,
        net_current_na=figures["current"] * 1e9,
        sscp_charge_fc=figures["account"]["sscp"]["charge"] * 1e15,
        sscp_peak_ua=figures["account"]["sscp"]["peak"] * 1e6,
        sscp_pulse_charge_fc=pulse * 1e15,
        sscp_outside_charge_fc=rest * 1e15,
        sscp_quiet_current_na=quiet * 1e9,
        cp_charge_fc=figures["account"]["cp"]["charge"] * 1e15,
        cp_peak_ua=figures["account"]["cp"]["peak"] * 1e6,
        filter_charge_fc=figures["account"]["filter"]["charge"] * 1e15,
        filter_peak_ua=figures["account"]["filter"]["peak"] * 1e6,
        gate_charge_fc=figures["account"]["ring gate"]["charge"] * 1e15,
        kvco_ghz_per_v=kvco / 1e9,
        lock_band=band,
        lock_vctrl_v=vctrl,
        vctrl_mean_v=figures["vctrl"],
        gate_cap_ff=gate * 1e15,
        lock_offset_ps=offset * 1e12,
        fbk_lead_ps=lead * 1e12,
        cycles=cycles,
        max_step_ps=step * 1e12,
        time_step_ps=figures["time_step"] * 1e12,
        search_cpu_s=search_cpu,
        ring_cpu_s=ring_cpu,
        lock_cpu_s=lock_cpu,
    )
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
