#!/usr/bin/env python3
"""Jitter bench: the random jitter of the locked loop from 100 kHz to 125 MHz at 4 GHz, an
estimate. Each source is a one-sided phase spectrum from .noise or from the ring's impulse
sensitivity, shaped by the loop equations with the constants fitted at the corner."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockfit  # noqa: E402
import jitter_ring  # noqa: E402
import ssblocks  # noqa: E402
from major import fit, loopgain, loopmodel, measure, noise, pump, pumpmap, ring, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
PUMP_DECK = BENCHES / "jitter_pump.sp"
FILTER_DECK = BENCHES / "jitter_filter.sp"

TARGET_GHZ = 4.0
CARRIER = TARGET_GHZ * 1e9
TREF = loopmodel.TREF

# Kvco by a quadratic through the lock vctrl and points this far either side in the lock band
KVCO_STEP = 0.02

# the ring bench's control-path deck is run over a wider sweep than its own, because the
# figure integrates up to 125 MHz and the plot reaches beyond
NOISE_SWEEP = "dec 20 10k 1g"

# hold capacitor of each side of the sspd, as ip/sspd.sp states it with its wire
HOLD = 5e-15
HOLD_WIRE = 0.15e-15

# CSV spectra a decade, and the span written
CSV_PER_DECADE = 40
CSV_SPAN = (100e3, 125e6)

SOURCES = (
    ("ring", "ring devices, impulse sensitivity", "ring"),
    ("control", "control path with bias", "ring"),
    ("filter", "filter resistor", "ring"),
    ("pump", "sscp current during its pulse", "input"),
    ("sampler", "sspd kT/C", "input"),
)


class LockPoint:
    """The lock band and vctrl for 4 GHz, Kvco there (Hz/V) and the ring's power and footer."""

    def __init__(self, band, vctrl, kvco, points, runs):
        self.band = band
        self.vctrl = vctrl
        self.kvco = kvco
        self.points = points
        self.runs = runs

    def at_lock(self, name):
        grid = [p.vctrl for p in self.points]
        return float(np.interp(self.vctrl, grid, [getattr(p, name) for p in self.points]))


def lock_search(folder):
    """ring.search_lock_point on single ring runs, then three points around the found vctrl that
    give the lock vctrl for exactly 4 GHz and Kvco there by a quadratic."""
    measured = {}

    def frequency(band, vctrl):
        guess = ring.neighbour_guess(band, vctrl, measured)
        where = Path(folder) / "search" / f"b{band}_{vctrl:g}"
        measured[(band, vctrl)] = ring.tune(band, [vctrl], where, [guess])[0]
        return measured[(band, vctrl)]

    try:
        band, vctrl = ring.search_lock_point(TARGET_GHZ, frequency)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from error

    grid = [vctrl - KVCO_STEP, vctrl, vctrl + KVCO_STEP]
    guess = ring.neighbour_guess(band, vctrl, measured) / 1.1
    points = ring.sweep(band, grid, Path(folder) / "kvco", guesses=[guess] * 3)
    ghz = np.array([p.ghz for p in points])
    if not np.all(np.isfinite(ghz)) or np.any(np.diff(ghz) <= 0):
        raise measure.MeasureError(f"band {band} around {vctrl:.4f} V gives {ghz} GHz, not a "
                                   "rising frequency on every line")
    coefficients = np.polyfit(np.array(grid) - vctrl, ghz, 2)
    roots = np.roots(coefficients - np.array([0, 0, TARGET_GHZ]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and abs(r.real) <= 2 * KVCO_STEP]
    if len(roots) != 1:
        raise measure.MeasureError(f"the quadratic around {vctrl:.4f} V does not cross "
                                   f"{TARGET_GHZ:g} GHz once within {2 * KVCO_STEP:g} V")
    shift = roots[0]
    kvco = (2 * coefficients[0] * shift + coefficients[1]) * 1e9
    return LockPoint(band, vctrl + shift, float(kvco), points, len(measured) + len(points))


def supply_power(folder, lock):
    """Mean power (W) of the bias, the phase buffers and the taps (vdd of the ring deck) at the
    lock vctrl, from the runs around it."""
    values = []
    for k in range(len(lock.points)):
        table = spice.read_table(Path(folder) / "kvco" / f"b{lock.band}_running_{k}" / "ring.txt")
        t = table["time"]
        values.append(measure.average_power(t, table["v(vdd)"], -table["i(vsup)"], ring.SETTLE,
                                            t[-1]))
    return float(np.interp(lock.vctrl, [p.vctrl for p in lock.points], values))


def control_path(folder, lock):
    """Noise of the control path referred to vctrl (V^2/Hz), the ring bench's deck at the lock
    point over NOISE_SWEEP."""
    folder = ring.prepare(folder, ring.NOISE_BLOCKS)
    text = widened(ring.NOISE_DECK.read_text())
    values = {f"b{bit}": level for bit, level in enumerate(ring.band_levels(lock.band))}
    values.update(vc=f"{lock.vctrl:.6g}", vbot=f"{lock.at_lock('vbot'):.6g}")
    spice.run(text, folder, "ring_noise", defines=values)
    return noise.read_table(folder / "ring_noise.txt", "inoise_spectrum")


def widened(text):
    """A deck with its one noise analysis swept over NOISE_SWEEP, output and source kept."""
    lines = [line for line in text.splitlines() if line.strip().lower().startswith("noise ")]
    if len(lines) != 1:
        raise spice.SimulationError(f"the control-path deck holds {len(lines)} noise lines, not one")
    words = lines[0].split()
    if len(words) < 4:
        raise spice.SimulationError(f"the noise line {lines[0].strip()!r} names no sweep")
    return text.replace(lines[0], " ".join(words[:3] + [NOISE_SWEEP]))


def filter_noise(folder, lock):
    """Open-circuit noise of the loop filter at vctrl (V^2/Hz)."""
    folder = ring.prepare(folder, ["loop_filter"])
    text = spice.set_params(FILTER_DECK.read_text(), vctrl_hold=lock.vctrl)
    spice.run(text, folder, "jitter_filter")
    return noise.read_table(folder / "jitter_filter.txt", "onoise_spectrum")


def held_point(table, constants, period):
    """Held vsp - vsn at the lock offset, the held common mode and the detector's slope at the
    lock in V/rad of the held difference, from the characteristic."""
    offsets, held, common = pumpmap.held_samples(table["time"], table["v(pulse)"], table["v(vsp)"],
                                                table["v(vsn)"], ssblocks.sweep_edges(), period,
                                                constants.vdd, within=ssblocks.CYCLE / 2)
    lock = constants.detector.lock
    slope = abs(pump._slope(offsets, held, period, lock, ssblocks.KSS_WINDOW))
    kpd = slope * period / (2 * math.pi)
    return pump.level_at(offsets, held, lock, period), float(common), kpd


def pump_noise(folder, lock, difference, common):
    """Current noise (A^2/Hz) of the sscp into vctrl while its pulse is high."""
    folder = ring.prepare(folder, ["sscp", "bias"])
    text = spice.set_params(PUMP_DECK.read_text(), common=common, diff=difference,
                            vctrl_hold=lock.vctrl)
    spice.run(text, folder, "jitter_pump")
    return noise.read_table(folder / "jitter_pump.txt", "onoise_spectrum")


def write_spectra(folder, offsets, unshaped, shaped):
    """One small CSV a source: offset, free-running or input-referred S_phi, and S_phi in lock."""
    keep = (offsets >= CSV_SPAN[0] * (1 - 1e-9)) & (offsets <= CSV_SPAN[1] * (1 + 1e-9))
    step = max(int(round(noise.PER_DECADE / CSV_PER_DECADE)), 1)
    rows = np.nonzero(keep)[0][::step]
    for name, _, _ in SOURCES:
        with open(Path(folder) / f"spectrum_{name}.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["offset_hz", "unshaped_rad2_per_hz", "shaped_rad2_per_hz"])
            for k in rows:
                writer.writerow([f"{offsets[k]:.6e}", f"{unshaped[name][k]:.6e}",
                                 f"{shaped[name][k]:.6e}"])


def main():
    start = spice.cpu_seconds()
    c = spice.corner()
    suffix = "" if c["wire"] == 1 else f"_wire{c['wire']:g}"
    folder = spice.workdir(f"build/jitter/{c['name']}{suffix}").resolve()
    cpu = {}

    # lock point
    mark = spice.cpu_seconds()
    lock = lock_search(folder / "lock")
    vdd_power = supply_power(folder / "lock", lock)
    cpu["lock search"] = spice.cpu_seconds() - mark

    # loop constants as the model bench fits them
    mark = spice.cpu_seconds()
    constants = loopmodel.Constants(corner=c["name"], vdd=float(c["vdd"]), wire=float(c["wire"]))
    (folder / "filter").mkdir(parents=True, exist_ok=True)
    blockfit.measure_filter(folder / "filter", constants)
    blockfit.measure_subsampling(folder / "subsampling", constants, lock.band, lock.vctrl)
    if not constants.detector.locks:
        raise measure.MeasureError("the sub-sampling pump has no lock point at the lock vctrl, "
                                   "so the loop has no noise transfer to budget")
    period = (ssblocks.TREF - ssblocks.STEP) / 16
    table = spice.read_table(folder / "subsampling" / "characteristic.txt")
    difference, common, kpd = held_point(table, constants, period)
    blocks_power = {name: ssblocks.supply_power(table, name, constants.vdd, period,
                                                per_edge=name != "vddtaps")
                    for name in ("vddpulser", "vddpump")}
    loop = loopgain.Loop(constants.kss, loopgain.kvco_rad(lock.kvco), constants.filter_r,
                         constants.filter_c1, constants.filter_c2, TREF)
    summary = loopgain.summary(loop)
    cpu["loop constants"] = spice.cpu_seconds() - mark

    # ring devices
    mark = spice.cpu_seconds()
    ring_noise = jitter_ring.measure(folder / "ring", lock.band, lock.vctrl, CARRIER)
    ring_power = ring_noise.power
    cpu["ring impulse sensitivity"] = spice.cpu_seconds() - mark

    # .noise of the control path, the filter and the pump
    mark = spice.cpu_seconds()
    control_f, control_v = control_path(folder / "control", lock)
    filter_f, filter_v = filter_noise(folder / "filter_noise", lock)
    pump_f, pump_i = pump_noise(folder / "pump", lock, difference, common)
    cpu[".noise runs"] = spice.cpu_seconds() - mark

    # every source as S_phi on one grid
    offsets = noise.grid()
    temperature = float(c["temp"])
    hold = HOLD * float(c["cfac"]) + HOLD_WIRE * float(c["wire"])
    sampler_variance = noise.ktc_phase_variance(hold, temperature, kpd)
    unshaped = {
        "ring": noise.resample(ring_noise.offsets, ring_noise.sphi, offsets),
        "control": noise.vco_phase(offsets, noise.resample(control_f, control_v, offsets),
                                   lock.kvco),
        "filter": noise.vco_phase(offsets, noise.resample(filter_f, filter_v, offsets),
                                  lock.kvco),
        "pump": noise.current_to_phase(
            noise.duty_weighted(noise.resample(pump_f, pump_i, offsets), constants.pulse_width,
                                TREF), constants.kss),
        "sampler": np.full_like(offsets, noise.sampled_phase(sampler_variance, TREF)),
    }
    shaped = {name: noise.shaped(loop, offsets, unshaped[name], where)
              for name, _, where in SOURCES}
    variances = {name: noise.integrate(offsets, shaped[name]) for name in shaped}
    total = sum(variances.values())
    jitter = noise.jitter(total, CARRIER)
    write_spectra(folder, offsets, unshaped, shaped)

    # figures of merit
    one_mhz = float(noise.resample(ring_noise.offsets, ring_noise.sphi, [1e6])[0])
    ring_fom = noise.ring_merit(one_mhz, 1e6, CARRIER, ring_power)
    lock_power = ring_power + vdd_power + sum(blocks_power.values())
    pll_fom = noise.jitter_merit(jitter, lock_power)

    # prints
    print(f"# jitter bench, corner {c['name']}, vdd {c['vdd']:g} V, {c['temp']:g} C, rfac "
          f"{c['rfac']:g}, cfac {c['cfac']:g}, wire {c['wire']:g}; every noise figure below is "
          "an estimate from .noise and the ring's impulse sensitivity, since ngspice has no "
          "periodic noise analysis and its devices are silent in transient")
    print(f"# lock point from {lock.runs} ring runs (schematic, {ring.TIME_STEP * 1e12:g} ps "
          f"maximum step): band {lock.band} at {lock.vctrl:.4f} V for {TARGET_GHZ:g} GHz, "
          f"Kvco from a quadratic through {', '.join(f'{p.vctrl:.4f}' for p in lock.points)} V")
    print(f"lock_band = {lock.band}")
    print(f"lock_vctrl_v = {lock.vctrl:.4f}")
    print(f"kvco_ghz_per_v = {lock.kvco / 1e9:.4g}")
    print("# loop constants fitted to the schematic blocks as the model bench fits them: Kss from "
          "the detector and pump characteristic, R1, C1 and C2 from the filter's impedance, "
          f"Tref {TREF * 1e9:g} ns, sampling delay Tref/2 (model)")
    print(f"kss_ua_per_rad = {constants.kss * 1e6:.5g}")
    print(f"filter_r_kohm = {constants.filter_r / 1e3:.5g}")
    print(f"filter_c1_pf = {constants.filter_c1 * 1e12:.5g}")
    print(f"filter_c2_pf = {constants.filter_c2 * 1e12:.5g}")
    print(f"pulse_width_ps = {constants.pulse_width * 1e12:.5g}")
    print(f"kpd_v_per_rad = {kpd:.5g}")
    print(f"bandwidth_mhz = {summary['bandwidth_mhz']:.4g}")
    print(f"phase_margin_deg = {summary['phase_margin_deg']:.4g}")
    print(f"# held vsp - vsn at lock {difference * 1e3:.3f} mV, common mode {common:.4f} V; "
          f"hold capacitor {hold * 1e15:.3f} fF a side at {temperature:g} C")
    for line in ring_noise.lines:
        print(line if line.startswith("#") else f"# {line}")

    print("# sources, integrated from 100 kHz to 125 MHz at 4 GHz after the loop's shaping "
          "(estimate): ring, control path and filter by 1 - H, pump and sampler by H")
    for name, label, where in SOURCES:
        seconds = noise.jitter(variances[name], CARRIER)
        print(f"# {label}: {seconds * 1e12:.3f} ps, {variances[name] / total * 100:.1f}% of the "
              f"total square (estimate)")
        print(f"{name}_ps = {seconds * 1e12:.4g}")
    print("# the sampling instant's own timing noise (pulser) is not in the sum: the pulser has "
          "no dc operating point through its switching region for a .noise run; a white 100 fs "
          "rms at each sample would add "
          f"{timing_share(loop, offsets, 100e-15) * 1e12:.3f} ps in quadrature (estimate)")
    print(f"ring_l_1mhz_dbc = {float(noise.single_sideband(one_mhz)):.2f}")
    print(f"# ring figure of merit at 1 MHz with the ring's {ring_power * 1e3:.3f} mW (vdd_ring of "
          "its free-running run, starving network included) (estimate)")
    print(f"ring_fom_db = {ring_fom:.2f}")
    print(f"# PLL FoM_J with {lock_power * 1e3:.3f} mW in lock: ring {ring_power * 1e3:.3f}, "
          f"bias, phase buffers and taps {vdd_power * 1e3:.3f} (ring runs at the lock point), "
          f"pulser {blocks_power['vddpulser'] * 1e3:.4f} and sscp "
          f"{blocks_power['vddpump'] * 1e3:.4f} "
          "(characteristic at the lock point); the div16, pfd and cp are not counted (estimate)")
    print(f"pll_fom_db = {pll_fom:.2f}")
    print(f"# jitter from 100 kHz to 125 MHz at 4 GHz, every source above (estimate)")
    print(f"jitter_ps = {jitter * 1e12:.4g}")
    print(f"# spectra of each source in {folder}/spectrum_*.csv")

    print(f"ring_max_step_ps = {ring.TIME_STEP * 1e12:g}")
    print(f"characteristic_max_step_ps = {ssblocks.MAX_STEP * 1e12:g}")
    print(f"kick_max_step_ps = {ring_noise.step * 1e12:g}")
    for name, seconds in cpu.items():
        print(f"# {name}: {seconds:.1f} s of CPU")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0


def timing_share(loop, offsets, sigma):
    """Jitter (s) that a white timing error sigma of each sample adds through H."""
    density = noise.sampled_phase(noise.timing_to_phase(sigma, 1 / CARRIER) ** 2, TREF)
    spectrum = noise.shaped(loop, offsets, np.full_like(offsets, density), "input")
    return noise.jitter(noise.integrate(offsets, spectrum), CARRIER)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, fit.FitError, loopgain.LoopError,
            noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
