"""Phases bench: spacing of the eight phase lines at the 4 GHz lock point, nominal and with the
threshold offsets of ring, phase buffers and taps drawn at 20 fixed seeds."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, phases, pumpmap, rawfile, ring, spice  # noqa: E402

BLOCKS = ("ring", "tap", "phase_buffer", "bias", "sspd", "div16", "loop_filter")
DECK = spice.ROOT / "benches" / "phases.sp"
START = spice.ROOT / "benches" / "phases_start.inc"
THRESHOLD_DECK = spice.ROOT / "benches" / "lane_threshold.sp"

TARGET_GHZ = 4.0
SEEDS = range(1, 21)
STEPS_A_CYCLE = 200

# the nominal run settles from its running start within about 1 ns (4 cycles) to 0.01 ps
NOMINAL_CYCLES = 10
SKIP_CYCLES = 1
KEEP_CYCLES = 3.1
SETTLED_PS = 0.1

# a seed's ring runs up to about 12% off the target at the nominal vctrl, so each seed is run
# first for its frequency and then at vctrl moved by the nominal gain, as the loop would hold
# it. A run still more than RETUNE_AGAIN off is run once more at the secant of the two points,
# because the gain rises with vctrl and one step overshot by 2.2% at ff.
GAIN_STEP = 0.02
PROBE_CYCLES = 0.5
PROBE_KEEP = 1.3
RETUNE_AGAIN = 0.01
RETUNE_RUNS = 2
RETUNED = 0.02

# the bias block, its outputs and the ring's share filter hold no state that the ring's cycle
# moves, so each seed's operating point solves them with its own offsets (the ring's bias diode
# carries one). Held at the nominal's values, the filter's 30 us time constant would keep the
# nominal share for the whole run, and with the bias block held and its output free, the first
# time point of the nominal copies failed ("timestep too small" at xbias.nbias).
FREE = ("ibias", "ibias_cp", "ibias_ss", "vmid", "xring.xstarve.vbf")
FREE_BLOCK = "xbias."
CONTROL = ("vctrl", "xfilter.vc1")


@dataclass
class Run:
    rise: np.ndarray
    fall: np.ndarray
    settle: float
    duty: np.ndarray
    period: float

    @property
    def error(self):
        return max(phases.worst_error(self.rise), phases.worst_error(self.fall))


def measure_run(folder, level):
    table = spice.read_table(Path(folder) / "phases.txt")
    t = table["time"]
    lines = [table[f"v(ph{k})"] for k in range(phases.LINES)]
    rise, rise_change = phases.settled(phases.cycle_edges(t, lines, level, "rise"))
    fall, fall_change = phases.settled(phases.cycle_edges(t, lines, level, "fall"))
    duty = np.array([phases.duty_cycles(t, v, level)[-1] for v in lines])
    period = float(np.mean(rise[:, -1] - rise[:, 0]))
    return Run(rise, fall, max(rise_change, fall_change), duty, period)


def probe_period(folder, level):
    table = spice.read_table(Path(folder) / "phases.txt")
    return phases.mean_period(table["time"], [table[f"v(ph{k})"] for k in range(phases.LINES)],
                              level)


def lane_threshold(folder):
    folder = ring.prepare(folder, BLOCKS)
    (folder / "threshold.txt").unlink(missing_ok=True)
    spice.run(THRESHOLD_DECK.read_text(), folder, "threshold")
    table = spice.read_table(folder / "threshold.txt")
    return phases.switching_threshold(table["v(in)"], table["v(xlane.y0)"])


def simulate(folder, copies, start, band, stop, keep, step, snapshot=False, vctrl=0.35):
    """One run of the deck, keeping the phase lines (and with snapshot every node) from
    stop - keep on; vctrl matters only to the .ic lines of the nominal start."""
    folder = ring.prepare(folder, BLOCKS)
    (folder / "copies.spice").write_text(copies)
    (folder / "start.spice").write_text(start)
    for name in ("phases.txt", "snapshot.raw"):
        (folder / name).unlink(missing_ok=True)
    values = {f"b{bit}": level for bit, level in enumerate(ring.band_levels(band))}
    values.update(vc=f"{vctrl:.6g}", tstep=f"{step:.4g}", tstop=f"{stop:.4g}",
                  tstart=f"{stop - keep:.4g}")
    if snapshot:
        values["snapshot"] = 1
    spice.run(DECK.read_text(), folder, "phases", defines=values)
    return folder


def snapshot(folder):
    """The node voltages at the end of a run with snapshot, its raw file removed."""
    path = Path(folder) / "snapshot.raw"
    state = phases.start_state(rawfile.read(path))
    path.unlink()
    return state


def controlled(state, vctrl):
    free = FREE + tuple(node for node in state if node.startswith(FREE_BLOCK))
    return phases.start_lines(state, free, {node: vctrl for node in CONTROL})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=int, default=STEPS_A_CYCLE,
                        help="maximum time steps a cycle at the target frequency")
    steps = parser.parse_args().steps
    if steps < 1:
        parser.error("--steps must be a positive count")
    target = TARGET_GHZ * 1e9
    step = 1 / target / steps
    folder = spice.workdir("build/phases/bench")

    # lock point, lane threshold, nominal run and the ring's gain there
    try:
        settings = spice.corner()
        band, vctrl = ring.find_lock_point(TARGET_GHZ, folder / "lock")
        level = lane_threshold(folder / "threshold")
        (folder / "cells").mkdir(exist_ok=True)
        netlist = Path(spice.cells(folder / "cells", BLOCKS)).read_text()
        plain = phases.copies(netlist, SEEDS[0], sigma=0.0)
        where = simulate(folder / "nominal", plain, START.read_text(), band,
                         NOMINAL_CYCLES / target, (KEEP_CYCLES + 0.5) / target, step,
                         snapshot=True, vctrl=vctrl)
        nominal = measure_run(where, level)
        state = snapshot(where)
        period = nominal.period
        where = simulate(folder / "gain", plain, controlled(state, vctrl + GAIN_STEP), band,
                         (PROBE_CYCLES + PROBE_KEEP) * period, PROBE_KEEP * period, step)
        gain = (1 / probe_period(where, level) - 1 / period) / GAIN_STEP
    except (spice.SimulationError, measure.MeasureError, pumpmap.NetlistError,
            rawfile.RawError) as error:
        print(f"simulation failed: {error}")
        return 1

    # seeds, each probed at the nominal vctrl from the nominal's last state, then retuned
    runs, retunes = {}, {}
    for seed in SEEDS:
        try:
            copies = phases.copies(netlist, seed)
            where = simulate(folder / f"seed{seed}" / "probe", copies, controlled(state, vctrl),
                             band, (PROBE_CYCLES + PROBE_KEEP) * period, PROBE_KEEP * period,
                             step, snapshot=True)
            probed = probe_period(where, level)
            probe_state = snapshot(where)
            moved = phases.retuned(vctrl, 1 / probed, target, gain)
            for count in range(1, RETUNE_RUNS + 1):
                where = simulate(folder / f"seed{seed}" / f"run{count}", copies,
                                 controlled(probe_state, moved), band,
                                 (SKIP_CYCLES + KEEP_CYCLES) * period, KEEP_CYCLES * period, step)
                run = measure_run(where, level)
                if abs(1 / (run.period * target) - 1) <= RETUNE_AGAIN or count == RETUNE_RUNS:
                    break
                moved = phases.secant((vctrl, 1 / probed), (moved, 1 / run.period), target)
            runs[seed] = run
            retunes[seed] = (probed, moved, count)
        except (spice.SimulationError, measure.MeasureError, pumpmap.NetlistError,
                rawfile.RawError) as error:
            print(f"seed {seed} failed: {error}")
            return 1

    print(f"# phases bench on transistors (schematic), corner {settings['name']}, "
          f"vdd {settings['vdd']:g} V, {settings['temp']:g} C, wire {settings['wire']:g}")
    print(f"# lock point for {TARGET_GHZ:g} GHz from the ring deck's search: band {band}, "
          f"vctrl {vctrl:.4f} V; nominal period {nominal.period * 1e12:.3f} ps, gain "
          f"{gain / 1e9:.3f} GHz/V from a run at {GAIN_STEP * 1e3:g} mV more")
    print(f"# trap, maximum time step {step * 1e12:g} ps ({steps} steps a {TARGET_GHZ:g} GHz "
          "cycle)")
    print(f"# edges are read on ph0 to ph7, with their lane loads, at {level:.4f} V, the dc "
          "switching threshold of a lane inverter at this corner, where each lane's own timing "
          "begins")
    print(f"# mismatch: delvtrand on every transistor of the ring, phase buffers and taps, sigma "
          f"{pumpmap.SIGMA_VT * 1e3:g} mV / sqrt(nfin); bias, divider, shaper and lane loads "
          "nominal")
    print(f"# seeds {SEEDS[0]} to {SEEDS[-1]}: seed s draws the ring's stages from numpy's "
          "default_rng(100 s), its starving block from 100 s + 1, phase buffer k from "
          "100 s + 10 + k and tap k from 100 s + 20 + k, each in netlist line order")
    print(f"# the nominal run starts running from the .ic lines of phases_start.inc and lasts "
          f"{NOMINAL_CYCLES} cycles. Each seed starts from the nominal's last state (every node "
          f"but those of the bias block, {', '.join(FREE)}, which its operating point solves) "
          f"and runs {PROBE_CYCLES + PROBE_KEEP:g} cycles at the lock vctrl for its period. From "
          f"the end of that run it runs {SKIP_CYCLES + KEEP_CYCLES:g} cycles at vctrl moved by "
          f"that gain towards the target, once more at the secant vctrl when more than "
          f"{RETUNE_AGAIN * 100:g}% off, and is judged on its last two whole cycles of each edge")
    print("# settle: largest change of any spacing between those two cycles")
    print("# seed  probe_ps  vctrl_v  runs  period_ps  rise_error_ps  fall_error_ps  settle_ps")
    print(f"# nominal {'':8s} {vctrl:8.4f} {'':5s} {nominal.period * 1e12:9.3f}  "
          f"{phases.worst_error(nominal.rise) * 1e12:13.3f}  "
          f"{phases.worst_error(nominal.fall) * 1e12:13.3f}  {nominal.settle * 1e12:9.4f}")
    for seed, run in runs.items():
        probed, moved, count = retunes[seed]
        print(f"# {seed:4d} {probed * 1e12:9.3f} {moved:8.4f} {count:5d} {run.period * 1e12:9.3f}  "
              f"{phases.worst_error(run.rise) * 1e12:13.3f}  "
              f"{phases.worst_error(run.fall) * 1e12:13.3f}  {run.settle * 1e12:9.4f}")

    # spread over the seeds
    try:
        rise_sigma = phases.phase_sigma([phases.phase_offsets(run.rise)[-1]
                                         for run in runs.values()])
        fall_sigma = phases.phase_sigma([phases.phase_offsets(run.fall)[-1]
                                         for run in runs.values()])
        duty = [phases.farthest_from_half([run.duty[k] for run in runs.values()])
                for k in range(phases.LINES)]
        index, error = phases.worst([run.error for run in runs.values()])
        settle = max([nominal.settle] + [run.settle for run in runs.values()])
        off = max(abs(1 / (run.period * target) - 1) for run in runs.values())
    except measure.MeasureError as failure:
        print(f"measurement failed: {failure}")
        return 1
    print("# line  rise_sigma_ps  fall_sigma_ps  nominal_duty_pct  worst_duty_pct")
    for k in range(phases.LINES):
        print(f"# ph{k} {rise_sigma[k] * 1e12:14.3f} {fall_sigma[k] * 1e12:14.3f} "
              f"{nominal.duty[k] * 100:17.2f} {duty[k] * 100:15.2f}")

    print(f"spacing_error_ps = {error * 1e12:.4f}")
    print(f"worst_seed = {list(runs)[index]}")
    print(f"nominal_error_ps = {nominal.error * 1e12:.4f}")
    print(f"phase_sigma_ps = {max(rise_sigma.max(), fall_sigma.max()) * 1e12:.4f}")
    print(f"duty_worst_pct = {phases.farthest_from_half(duty) * 100:.3f}")
    print(f"settle_ps = {settle * 1e12:.4f}")
    print(f"retune_error_pct = {off * 100:.3f}")
    print(f"threshold_v = {level:.4f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"time_step_ps = {step * 1e12:g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    status = 0
    if settle > SETTLED_PS * 1e-12:
        print(f"# a spacing moved by {settle * 1e12:.4f} ps between the last two cycles, more "
              f"than {SETTLED_PS:g} ps, so a run has not settled")
        status = 1
    if off > RETUNED:
        print(f"# a seed ran {off * 100:.2f}% off {TARGET_GHZ:g} GHz after its retune, more than "
              f"{RETUNED * 100:g}%")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
