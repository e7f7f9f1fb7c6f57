"""Constants of the behavioural loop, measured on the schematic blocks at signoff's corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acqblocks  # noqa: E402
import pfd  # noqa: E402
import ssblocks  # noqa: E402
from major import fit, loopmodel, pump, ring, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# every band is fitted with a quadratic through the fine range, and the lock band with a cubic
# through the ring bench's five points, with the two ends of the model's span where lock runs
# take vctrl there
COARSE_POINTS = (ring.VCTRL_POINTS[0], ring.VCTRL_CENTRE, ring.VCTRL_POINTS[-1])
SPAN_POINTS = (loopmodel.RING_VLOW, *ring.VCTRL_POINTS, loopmodel.RING_VHIGH)
LOCK_POINTS = tuple(ring.VCTRL_POINTS)

# each band's runs are sized from the band before it, which runs about 13% faster, or else from
# its own nearest point
GUESS_MARGIN = 1.25

DIVIDER_INPUT = 4e9


class RingRuns:
    """Ring bench points, each run once, sized from the nearest measured band."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.ghz = {}
        self.first_guess = ring.FirstGuess()

    def guess(self, band, vctrl):
        faster = [b for b, v in self.ghz if v == vctrl and b < band]
        slower = [b for b, v in self.ghz if v == vctrl and b > band]
        if faster:
            nearest = max(faster)
            return self.ghz[nearest, vctrl] / GUESS_MARGIN ** (band - nearest)
        if slower:
            return self.ghz[min(slower), vctrl]
        lower = [v for b, v in self.ghz if b == band and v < vctrl]
        if lower:
            return self.ghz[band, max(lower)]
        higher = [v for b, v in self.ghz if b == band and v > vctrl]
        if higher:
            return self.ghz[band, min(higher)] / GUESS_MARGIN
        return None

    def __call__(self, band, vctrls):
        missing = [v for v in vctrls if (band, v) not in self.ghz]
        if missing:
            guesses = [self.guess(band, v) for v in missing]
            if any(guess is None for guess in guesses):
                guesses = None
            name = "_".join(f"{v:g}" for v in missing)
            points = ring.sweep(band, missing, self.folder / f"b{band}_{name}", guesses=guesses,
                                first_guess=self.first_guess)
            self.ghz.update({(band, v): point.ghz for v, point in zip(missing, points)})
        return [self.ghz[band, v] for v in vctrls]


def reaching_bands(runs, target_ghz):
    """Bands whose fine range holds the target: the bands are bisected at the centre for the
    last one that runs at the target or faster there, then followed outwards from it and the
    next while each still reaches the target."""
    low_end, centre, high_end = COARSE_POINTS
    bands = list(ring.BANDS)

    # an end band is run only where the bisection comes to it
    low, high = bands[0] - 1, bands[-1] + 1
    while high - low > 1:
        middle = (low + high) // 2
        if runs(middle, [centre])[0] >= target_ghz:
            low = middle
        else:
            high = middle
    found = []
    band = low
    while band >= bands[0] and runs(band, [low_end])[0] <= target_ghz:
        found.append(band)
        band -= 1
    band = high
    while band <= bands[-1] and runs(band, [high_end])[0] >= target_ghz:
        found.append(band)
        band += 1
    return sorted(found)


def measure_ring(folder, constants, every_band=True):
    """The ring's tuning, a quadratic through COARSE_POINTS in each band and a cubic through
    SPAN_POINTS in the lock band. Without every_band only the bands that reach an end of the
    output range or the lock target are measured, the others stay None, and the lock band's
    cubic goes through LOCK_POINTS alone, with the lock point sought inside the fine range,
    because no lock run takes vctrl beyond it there."""
    start = spice.child_cpu_seconds()
    runs = RingRuns(Path(folder) / "ring")
    if every_band:
        bands = list(ring.BANDS)
        lock_points = SPAN_POINTS
    else:
        targets = [end for end, _ in loopmodel.RANGE_ENDS] + [loopmodel.TARGET]
        bands = sorted({band for target in targets for band in reaching_bands(runs, target / 1e9)})
        lock_points = LOCK_POINTS
        constants.span = (loopmodel.FINE_LOW, loopmodel.FINE_HIGH)
    tuning = [None] * len(ring.BANDS)
    for band in bands:
        ghz = runs(band, list(COARSE_POINTS))
        tuning[band] = fit.band_tuning(COARSE_POINTS, np.array(ghz) * 1e9, loopmodel.RING_VMID)
    constants.tuning = tuning
    constants.spanned = frozenset()
    constants.lock_points = lock_points

    # The refit can move the lock point into another band, which is then run over its points too.
    for _ in range(len(ring.BANDS) + 1):
        band, _, _ = constants.lock()
        if band in constants.spanned:
            break
        ghz = runs(band, list(lock_points))
        tuning[band] = fit.band_tuning(lock_points, np.array(ghz) * 1e9, loopmodel.RING_VMID)
        constants.spanned = constants.spanned | {band}
    constants.ring_runs = len(runs.ghz)
    constants.ring_points = dict(runs.ghz)
    constants.ring_cpu = spice.child_cpu_seconds() - start
    constants.steps["ring"] = ring.TIME_STEP


def fine_kvco(constants, band):
    """vctrl and Kvco (Hz/V) at the target of a cubic through the band's LOCK_POINTS alone, the
    fit of the model bench. Over the whole span the cubic's slope at ff was 1.4% under the
    secant of two ring runs 10 mV about the lock point, and this fit was within 0.1% of it."""
    missing = [v for v in LOCK_POINTS if (band, v) not in constants.ring_points]
    if missing:
        raise fit.FitError(f"band {band} was not run at {', '.join(f'{v:g}' for v in missing)} V")
    ghz = np.array([constants.ring_points[band, v] for v in LOCK_POINTS])
    tuning = fit.band_tuning(LOCK_POINTS, ghz * 1e9, loopmodel.RING_VMID)
    point = fit.band_lock(tuning, loopmodel.TARGET, loopmodel.RING_VMID, LOCK_POINTS[0],
                          LOCK_POINTS[-1])
    if point is None:
        raise fit.FitError(f"band {band} does not reach the target between {LOCK_POINTS[0]:g} and "
                           f"{LOCK_POINTS[-1]:g} V")
    return point


def measure_subsampling(folder, constants, band, vctrl):
    """Kss, the pulse, the sampling delay and the held vsp - vsn at the lock offset from the
    detector and pump characteristic, its taps driven by n0 of a transistor ring run at the lock
    point (band, vctrl)."""
    start = spice.child_cpu_seconds()
    drive = ssblocks.ring_drive(band, vctrl, folder)
    ring_cpu = spice.child_cpu_seconds() - start
    table, period = ssblocks.characteristic(folder, drive, vctrl)
    width, pulse_rise = ssblocks.pulse_width(table, constants.vdd)
    sample_delay, pulse_delay = ssblocks.sampling_delay(table, constants.vdd, pulse_rise)

    offsets, currents = ssblocks.sweep_currents(table, period)
    constants.steps["characteristic"] = ssblocks.MAX_STEP
    constants.detector = pump.gain(offsets, currents, period, ssblocks.KSS_WINDOW)
    constants.kss = float(constants.detector.kss)
    if constants.detector.locks:
        constants.kss, _ = ssblocks.fine_gain(Path(folder) / "fine", drive, vctrl,
                                              constants.detector.lock)
        constants.lock_level = pump.level_at(*ssblocks.held_levels(table, constants.vdd, period),
                                             constants.detector.lock, period)
    constants.characteristic = (table, period)
    constants.pulse_width = float(width)
    constants.sample_delay = float(sample_delay)
    constants.pulse_delay = float(pulse_delay)
    constants.drive = dict(drive, band=band, vctrl=vctrl, ring_cpu=ring_cpu,
                           characteristic_cpu=spice.child_cpu_seconds() - start - ring_cpu,
                           node=pump.ring_drive(table["time"], table["v(n0)"],
                                                ssblocks.SETTLE * ssblocks.TREF),
                           bias=ssblocks.bias_current(table))


def measure_acquisition(folder, constants):
    currents = acqblocks.pump_currents(folder)
    key = round(loopmodel.RING_VMID, 3)
    constants.icp_up = float(currents[("up", key)])
    constants.icp_dn = float(-currents[("dn", key)])
    _, _, delay = acqblocks.divider(folder, DIVIDER_INPUT)
    constants.divider_delay = float(delay)


def measure_dead_zone(folder, constants):
    steps = []
    up, dn = pfd.dead_zones(folder, steps)
    constants.dead_zone = float(min(up, dn))
    constants.steps["dead_zone"] = max(steps)


def measure_filter(folder, constants):
    """R, C1 and C2 from the impedance of the filter block at vctrl, preset open."""
    text = loopmodel.prepare(BENCHES / "model_filter.sp", {}, folder)
    spice.run(text, folder, "model_filter")
    table = spice.read_table(folder / "model_filter.txt")
    impedance = table["zr"] + 1j * table["zi"]
    r, c1, c2 = fit.filter_values(table["frequency"], impedance)
    constants.filter_r, constants.filter_c1, constants.filter_c2 = r, c1, c2


def measure_blocks(folder, acquisition=True):
    """The model's constants at signoff's corner, from the block netlists: the filter, the ring
    and the sub-sampling path at the lock point, and with acquisition the ring in every band,
    the charge pump, the dead zone and the divider as well."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner()
    constants = loopmodel.Constants(corner=c["name"], vdd=float(c["vdd"]), wire=float(c["wire"]))
    for name in ("filter", "acquisition", "pfd", "subsampling"):
        (folder / name).mkdir(exist_ok=True)
    measure_filter(folder / "filter", constants)
    if acquisition:
        measure_acquisition(folder / "acquisition", constants)
        measure_dead_zone(folder / "pfd", constants)
    measure_ring(folder, constants, every_band=acquisition)
    band, vctrl, _ = constants.lock()
    measure_subsampling(folder / "subsampling", constants, band, vctrl)
    return constants.check(acquisition)
