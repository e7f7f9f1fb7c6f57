"""The behavioural loop: its constants as fitted at the corner, and the model's runs."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from major import fit, loopgain, measure, rawfile, ring, spice

BENCHES = spice.ROOT / "benches"
BUILD = spice.ROOT / "build" / "model"
OSDI_FILES = ("ring.osdi", "filter.osdi")

FREF = 250e6
TREF = 1 / FREF
TARGET = 16 * FREF

# the ends of the output range with the reference that gives each
RANGE_ENDS = ((4.0e9, 250e6), (4.8e9, 300e6))

# The ring model's span is wider than the ring bench's fine range, because a band forced 10%
# off the target swings vctrl about 0.13 V from vmid in acquisition. Only the lock band is run
# over the whole span. The search visits the other bands with vctrl held at vmid, so they are
# run over the fine range alone, and the range check judges every band there.
RING_VMID = ring.VCTRL_CENTRE
RING_VLOW, RING_VHIGH = 0.15, 0.55
FINE_LOW, FINE_HIGH = ring.VCTRL_POINTS[0], ring.VCTRL_POINTS[-1]
RING_SHARP = 0.4

# the pfd reset width drops out of the dead-zone filter, so it is not fitted
PFD_RESET = 60e-12

# maximum steps of the phase step and of the lock runs; MAJOR_MODEL_STEP and MAJOR_LOCK_STEP set
# others for a study outside sign-off. At tt the lock runs gave the same lock times at 5 ps as at
# 2 ps, for a third of the CPU.
MAX_STEP = float(os.environ.get("MAJOR_MODEL_STEP", 2e-12))
LOCK_STEP = float(os.environ.get("MAJOR_LOCK_STEP", 5e-12))

SUBSAMPLING_FIELDS = ("kss", "pulse_width", "sample_delay", "pulse_delay", "filter_r",
                      "filter_c1", "filter_c2")
ACQUISITION_FIELDS = ("icp_up", "icp_dn", "dead_zone", "divider_delay")


@dataclass
class Constants:
    corner: str
    vdd: float
    wire: float
    tuning: list = field(default_factory=list)
    kss: float = math.nan
    pulse_width: float = math.nan
    sample_delay: float = math.nan
    pulse_delay: float = math.nan
    icp_up: float = math.nan
    icp_dn: float = math.nan
    dead_zone: float = math.nan
    divider_delay: float = math.nan
    filter_r: float = math.nan
    filter_c1: float = math.nan
    filter_c2: float = math.nan
    ring_runs: int = field(default=0, compare=False)
    ring_points: dict = field(default_factory=dict, repr=False, compare=False)
    ring_cpu: float = field(default=math.nan, compare=False)
    spanned: frozenset = field(default=frozenset(), compare=False)
    lock_points: tuple = field(default=(), compare=False)
    span: tuple = field(default=(RING_VLOW, RING_VHIGH), compare=False)
    steps: dict = field(default_factory=dict, repr=False, compare=False)
    detector: object = field(default=None, repr=False, compare=False)
    drive: dict = field(default=None, repr=False, compare=False)
    lock_level: float = field(default=math.nan, compare=False)
    characteristic: tuple = field(default=None, repr=False, compare=False)

    def check(self, acquisition=True):
        """Every constant that a run needs must have been measured, finite and positive. The
        acquisition constants (pump currents, dead zone, divider delay) and the tuning of every
        band are needed only where the charge pump acts; elsewhere a band may stay None."""
        if len(self.tuning) != 8:
            raise fit.FitError(f"tuning holds {len(self.tuning)} bands, not 8")
        for band, coefficients in enumerate(self.tuning):
            if coefficients is None:
                if acquisition:
                    raise fit.FitError(f"band {band} was not measured")
                continue
            if len(coefficients) != 4 or not all(math.isfinite(c) for c in coefficients):
                raise fit.FitError(f"band {band} has no finite tuning ({coefficients!r})")
        if all(coefficients is None for coefficients in self.tuning):
            raise fit.FitError("no band was measured")
        names = SUBSAMPLING_FIELDS + (ACQUISITION_FIELDS if acquisition else ())
        for name in names:
            value = getattr(self, name)
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise fit.FitError(f"{name} was not measured ({value!r})")
        return self

    def lock(self):
        return fit.lock_point(self.tuning, TARGET, RING_VMID, *self.span)

    def loop(self):
        """Loop equations at the lock point, with the detector delay that loopgain assumes."""
        _, _, kvco = self.lock()
        return loopgain.Loop(self.kss, loopgain.kvco_rad(kvco), self.filter_r, self.filter_c1,
                             self.filter_c2, TREF)

    def band_loops(self, target, fref):
        """(band, vctrl, Kvco in Hz/V, loop equations) for every band that reaches target
        inside the ring bench's fine range.

        Kss is taken as measured at 4 GHz, because it goes as the ring period over the reference
        period, which is 1/16 at either end of the range.
        """
        loops = []
        for band, coefficients in enumerate(self.tuning):
            if coefficients is None:
                continue
            point = fit.band_lock(coefficients, target, RING_VMID, FINE_LOW, FINE_HIGH)
            if point is None:
                continue
            vctrl, kvco = point
            loops.append((band, vctrl, kvco,
                          loopgain.Loop(self.kss, loopgain.kvco_rad(kvco), self.filter_r,
                                        self.filter_c1, self.filter_c2, 1 / fref)))
        return loops

    def table(self):
        """Every constant as (name, value, unit), in the units printed by the bench."""
        rows = []
        for band, coefficients in enumerate(self.tuning):
            if coefficients is None:
                continue
            c0, c1, c2, c3 = coefficients
            rows += [(f"ring_f0_band{band}_ghz", c0 / 1e9, "GHz"),
                     (f"ring_kvco_band{band}_ghz_per_v", c1 / 1e9, "GHz/V"),
                     (f"ring_curvature_band{band}_ghz_per_v2", c2 / 1e9, "GHz/V^2"),
                     (f"ring_cubic_band{band}_ghz_per_v3", c3 / 1e9, "GHz/V^3")]
        rows += [("kss_ua_per_rad", self.kss * 1e6, "uA/rad"),
                 ("pulse_width_ps", self.pulse_width * 1e12, "ps"),
                 ("sample_delay_ps", self.sample_delay * 1e12, "ps"),
                 ("pulse_delay_ps", self.pulse_delay * 1e12, "ps"),
                 ("filter_r_kohm", self.filter_r / 1e3, "kOhm"),
                 ("filter_c1_pf", self.filter_c1 * 1e12, "pF"),
                 ("filter_c2_pf", self.filter_c2 * 1e12, "pF")]
        acquisition = [("icp_up_ua", self.icp_up * 1e6, "uA"),
                       ("icp_dn_ua", self.icp_dn * 1e6, "uA"),
                       ("dead_zone_ps", self.dead_zone * 1e12, "ps"),
                       ("divider_delay_ps", self.divider_delay * 1e12, "ps")]
        rows += [row for row in acquisition if math.isfinite(row[1])]
        return rows


def prepare(path, parameters, folder):
    """Deck text with the given .param values set, and its relative paths made absolute.

    .include header.spice and cells.spice name the corner's header and netlist, as signoff
    gives them; every other relative path is taken from the deck's own folder.
    """
    path = Path(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = path.read_text()
    known = {"header.spice": spice.header(folder), "cells.spice": None}

    def include(match):
        command, name = match.group(1), match.group(2)
        if name == "cells.spice":
            return f"{command} {spice.cells(folder)}"
        if name in known:
            return f"{command} {known[name]}"
        return f"{command} {(path.parent / name).resolve()}"

    text = re.sub(r"^(\.include|pre_osdi)\s+(\S+)", include, text, flags=re.M)

    missing = set(parameters)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            words = line.split()
            for index, word in enumerate(words[1:], 1):
                name = word.split("=", 1)[0]
                if "=" in word and name in parameters:
                    words[index] = f"{name}={parameters[name]:.9g}"
                    missing.discard(name)
            line = " ".join(words)
        lines.append(line)
    if missing:
        raise spice.SimulationError(f"{path.name} has no .param for {sorted(missing)}")
    return "\n".join(lines) + "\n"


def parameters(constants, acquisition=True):
    """Deck parameters of the model from the fitted constants; without acquisition, the charge
    pump's currents, the dead zone, the divider delay and the bands not measured are left to
    the deck."""
    constants.check(acquisition)
    values = dict(vdd=constants.vdd, tref=TREF, ring_vmid=RING_VMID, ring_vlow=RING_VLOW,
                  ring_vhigh=RING_VHIGH, ring_sharp=RING_SHARP, kss=constants.kss,
                  sample_delay=constants.sample_delay, pulse_delay=constants.pulse_delay,
                  pulse_width=constants.pulse_width, filter_r=constants.filter_r,
                  filter_c1=constants.filter_c1, filter_c2=constants.filter_c2)
    if acquisition:
        values.update(icp_up=constants.icp_up, icp_dn=constants.icp_dn,
                      dead_zone=constants.dead_zone, pfd_reset=PFD_RESET,
                      divider_delay=constants.divider_delay)
    for band, coefficients in enumerate(constants.tuning):
        if coefficients is not None:
            values.update({f"c{k}_{band}": c for k, c in enumerate(coefficients)})
    return values


def osdi_check():
    for name in OSDI_FILES:
        if not (BUILD / name).exists():
            raise spice.SimulationError(f"build/model/{name} is missing: run make first")


def ring_phase(start_error, constants):
    """Starting phase of the ring model for a ring start_error seconds late against lock.

    The detector settles where n0 - n4 falls through zero at the sampling instant, which is
    a ring phase of pi there.
    """
    lock = math.pi - 2 * math.pi * TARGET * (TREF / 2 + constants.sample_delay)
    return (lock - 2 * math.pi * TARGET * start_error) % (2 * math.pi)


def phase_step(constants, folder, start_error=40e-12, cycles=128, max_step=MAX_STEP):
    """Phase-step response of the behavioural loop in sub-sampling mode.

    The ring starts at its lock point in band and vctrl, start_error seconds late against the
    reference, which is the response to a reference phase step of that size. The charge pump
    is off (fll_en low), so the acquisition constants do not act and the deck keeps its own
    values for them. Returns the reference edges (s), the ring's phase error at each against its
    final lock point (s, positive when the ring is late, from the rising edges of ph0), and the
    static offset (s).
    """
    osdi_check()
    folder = Path(folder)
    band, vctrl, _ = constants.lock()
    values = parameters(constants, acquisition=False)
    values.update(band=band, vstart=vctrl, ring_phase=ring_phase(start_error, constants),
                  cycles=cycles, max_step=max_step, fll=0)
    text = prepare(BENCHES / "model_step.sp", values, folder)
    spice.run(text, folder, "model_step")
    waves = rawfile.read(folder / "model_step.raw")
    t = waves["time"]
    level = constants.vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ph0 = measure.crossings(t, waves["v(ph0)"], level, "rise")
    offsets = measure.edge_offsets(ref, ph0, 1 / TARGET)
    final = float(np.mean(offsets[-16:]))
    return ref, offsets - final, final


COSIM = spice.ROOT / "build" / "cosim" / "major_ctrl.so"
RELEASE = 14e-9
LOCK_RUN = 4e-6
TAIL_CYCLES = 32

# a lock run ends this long after the first rise of the lock flag, the lock qualification's
# 128 cycles and the tail that lock_figures reads
LOCK_HOLD = (128 + TAIL_CYCLES) * TREF

# register writes on the falling reference edges at 28 and 32 ns, inside the preset settle that
# follows the reset release at 14 ns; the band 0 preset must match its fit within PRESET_MATCH
WRITE = 26e-9
PRESET_MATCH = 1e-3

# Runs from sequencer start stalled where the ring model's phase vector grew while the ring ran
# below fgrid, which the model now prevents. A stall is still repeated with the next pair of
# ring starting phase and logic input delay, and its log is kept beside the run.
RETRIES = ((0.0, 1e-12), (1.0, 1e-12), (0.0, 3e-12), (1.0, 3e-12), (2.0, 3e-12), (2.0, 5e-12))


class LogicMissing(spice.SimulationError):
    pass


PRESET_ERROR = 0.1


@dataclass
class LockRun:
    name: str
    preset: float
    lock: object
    error: object
    max_step: float
    cpu: float


def preset_vctrl(vdd):
    """vctrl under the preset: the model's vmid is a divider across the supply, so it sits
    off the fit's centre at the ss and ff supplies."""
    return vdd / 2


def preset_frequency(tuning, band, vdd):
    return float(fit.band_frequency(tuning[band], preset_vctrl(vdd), RING_VMID, RING_VLOW, RING_VHIGH))


def preset_scale(tuning, band, vdd, error=PRESET_ERROR):
    """Factor on every band's tuning that puts the given band, at the preset vctrl, error (a
    signed share) away from the target."""
    if not 0 <= band < len(tuning):
        raise fit.FitError(f"band {band} is not among the {len(tuning)} fitted bands")
    frequency = preset_frequency(tuning, band, vdd)
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(error) and -1 < error):
        raise fit.FitError(f"no scale puts band {band} ({frequency!r} Hz at the preset) "
                           f"{error!r} from the target")
    return TARGET * (1 + error) / frequency


def scaled(constants, factor):
    """The constants with every band's tuning multiplied by factor."""
    copy = Constants(**{name: getattr(constants, name) for name in constants.__dataclass_fields__})
    copy.tuning = [None if coefficients is None else tuple(factor * c for c in coefficients)
                   for coefficients in constants.tuning]
    return copy


def trap_frequency(frequency, step):
    """Frequency at which the ring model runs under trap integration at the given step.

    The model's phase vector turns at f - fgrid, and trap integration turns a rotation of w
    at 2 atan(w h / 2) / h, slower by about (w h)^2 / 12: 0.15% for band 0 at ff, 9.63 GHz,
    at a 5 ps step, and 0.06% for band 0 at tt, 6.6 GHz.
    """
    offset = frequency - TARGET
    if not (math.isfinite(frequency) and step > 0):
        raise fit.FitError(f"no trap frequency for {frequency!r} Hz at a {step!r} s step")
    return TARGET + math.atan(math.pi * offset * step) / (math.pi * step)


def worst_lock(runs):
    """The run with the longest lock time; a run that did not lock counts as longest.

    A run whose figures are missing or not finite fails, so that a lost run is never taken
    for a short one.
    """
    runs = list(runs)
    if not runs:
        raise fit.FitError("no lock run to judge")
    for run in runs:
        if not isinstance(run, LockRun):
            raise fit.FitError(f"{run!r} is not a lock run")
        if not (math.isfinite(run.preset) and run.preset > 0):
            raise fit.FitError(f"lock run {run.name} has no preset frequency")
        if run.lock is not None and not (math.isfinite(run.lock) and run.lock > 0):
            raise fit.FitError(f"lock run {run.name} has a lock time of {run.lock!r}")
    return max(runs, key=lambda run: math.inf if run.lock is None else run.lock)


def lock_run(constants, folder, stop=LOCK_RUN, max_step=LOCK_STEP, band=None):
    """Lock of the behavioural loop with major_ctrl through d_cosim, from sequencer start.

    The run ends LOCK_HOLD after the first rise of the lock flag, or at stop. The sequencer
    starts when rst_n is released, with the preset holding vctrl at vmid. With no
    band it searches from band 0. With a band, the band register and the override bit are
    written within the sequencer's preset settle, which then skips the search and starts
    acquisition in that band. Returns the lock time (s, see lock_figures), the ring's phase
    error at the rise of the lock flag against the final lock point (s), the preset frequency
    (Hz) and the loop after the preset release (see released). The preset frequency is band 0
    at vmid as measured before release, or the override band's fitted frequency at vmid, after
    the band 0 measurement has matched its own fit.
    """
    osdi_check()
    if not COSIM.exists():
        raise LogicMissing("build/cosim/major_ctrl.so is missing, so the loop cannot run "
                           "from sequencer start")
    folder = Path(folder)
    values = parameters(constants)
    values.update(override=0 if band is None else 1, override_band=band or 0, twrite=WRITE)
    for count, (phase, delay) in enumerate(RETRIES):
        values.update(release=RELEASE, stop=stop, hold=LOCK_HOLD, max_step=max_step,
                      ring_phase=phase, logic_delay=delay)
        text = prepare(BENCHES / "model_lock.sp", values, folder)
        text = text.replace('simulation="../build/cosim/major_ctrl.so"', f'simulation="{COSIM}"')
        try:
            spice.run(text, folder, "model_lock")
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or count == len(RETRIES) - 1:
                raise
            (folder / "model_lock.log").replace(folder / f"model_lock_stall{count}.log")
            print(f"# model_lock: time step too small from ring phase {phase:g} rad with "
                  f"{delay * 1e12:g} ps logic input delay, rerun with the next pair")
    waves = rawfile.read(folder / "model_lock.raw")
    lock, error, preset = lock_figures(waves, constants.vdd, RELEASE)
    after = released(waves, constants.vdd)
    if band is None:
        return lock, error, preset, after
    expected = trap_frequency(preset_frequency(constants.tuning, 0, constants.vdd), max_step)
    if abs(preset / expected - 1) > PRESET_MATCH:
        raise spice.SimulationError(f"band 0 ran at {preset / 1e9:.4f} GHz before release against "
                                    f"{expected / 1e9:.4f} GHz fitted, so the deck did not get "
                                    "the tuning it was given")
    _check_override(waves, constants.vdd, band)
    return lock, error, preset_frequency(constants.tuning, band, constants.vdd), after


# a band code counts once it has held this long, because the three lines pass through other
# codes while the band changes
BAND_HOLD = 1e-9


@dataclass
class Release:
    vctrl: np.ndarray
    bands: tuple


def released(waves, vdd, release=RELEASE):
    """vctrl from the first release of the preset after sequencer start to the end of the run,
    and every band that the loop runs in over that time. Both are empty when the preset is
    never released."""
    t = waves["time"]
    level = vdd / 2
    falls = measure.crossings(t, waves["v(preset)"], level, "fall")
    falls = falls[falls > release]
    if falls.size == 0:
        return Release(np.empty(0), ())
    after = t >= falls[0]
    vctrl = np.asarray(waves["v(vctrl)"][after], float)

    times = t[after]
    code = sum((np.asarray(waves[f"v(band{bit})"])[after] > level).astype(int) << bit
               for bit in range(3))
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [code.size - 1]])
    held = times[ends] - times[starts] >= BAND_HOLD
    return Release(vctrl, tuple(sorted({int(code[k]) for k in starts[held]})))


def span_margin(vctrl, low=RING_VLOW, high=RING_VHIGH):
    """Least distance (V) of vctrl from either end of the fitted span, negative once it leaves."""
    try:
        vctrl = np.asarray(vctrl, float)
    except (TypeError, ValueError) as error:
        raise fit.FitError("vctrl is not numeric") from error
    if vctrl.ndim != 1 or vctrl.size == 0:
        raise fit.FitError("no vctrl after the preset release to check against the fitted span")
    if not np.all(np.isfinite(vctrl)):
        raise fit.FitError("vctrl holds non-finite values")
    if not low < high:
        raise fit.FitError(f"the fitted span {low!r} to {high!r} V is empty")
    return float(np.min(np.minimum(vctrl - low, high - vctrl)))


def _check_override(waves, vdd, band):
    """The band lines must show the override band from the first release of the preset, and
    the band search must not have run before it."""
    t = waves["time"]
    level = vdd / 2
    falls = measure.crossings(t, waves["v(preset)"], level, "fall")
    if falls.size == 0:
        raise spice.SimulationError("the preset is never released in the override run")
    after = t > falls[0] + 100e-12
    code = sum((waves[f"v(band{bit})"] > level).astype(int) << bit for bit in range(3))
    if code[after][0] != band:
        raise spice.SimulationError(f"band {int(code[after][0])} at the preset release, not the "
                                    f"override band {band}")
    if np.any(code[t < falls[0]] != 0):
        raise spice.SimulationError("the band moved before the preset release in the override run")


def lock_figures(waves, vdd, release, inside=5e-12):
    """Lock time from release: the rise of the lock flag, or, if the ring's phase error is not
    yet inside the given bound there, the reference edge after which it stays inside.

    The time is None when the flag never rises, or the error does not settle inside the
    bound, within the run; the phase error at the flag is then None too if there is no flag.
    """
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ph0 = measure.crossings(t, waves["v(ph0)"], level, "rise")

    # preset frequency on ph0 over the last 16 ring cycles before release
    before = ph0[ph0 < release]
    if before.size < 17:
        raise spice.SimulationError("too few ring cycles before the sequencer starts")
    preset = 16 / (before[-1] - before[-17])

    rises = measure.crossings(t, waves["v(locked)"], level, "rise")
    rises = rises[rises > release]
    if rises.size == 0:
        return None, None, preset
    locked = float(rises[0])
    for flag in ("v(lol)", "v(cal_fail)"):
        if np.any(waves[flag][t > locked] > level):
            return None, None, preset

    near = ref[ref > locked - 4 * TREF]
    if near.size < TAIL_CYCLES:
        return None, None, preset
    offsets = measure.edge_offsets(near, ph0[ph0 > near[0] - TREF], 1 / TARGET)
    errors = offsets - np.mean(offsets[-16:])
    at_flag = float(np.interp(locked, near, errors))
    outside = near[np.abs(errors) > inside]
    settled = max(locked, float(outside[-1]) + TREF) if outside.size else locked
    if settled > near[-TAIL_CYCLES // 2]:
        return None, at_flag, preset
    return settled - release, at_flag, preset
