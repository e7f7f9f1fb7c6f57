"""Closed loop on transistors: preset to the lock point, start with a phase error, settle.

The charge pump is enabled on the first falling reference edge, as the sequencer would, because
divider edges that come before the first reference edge would otherwise hold dn for a whole cycle.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, spice  # noqa: E402

FREF = 250e6
TARGET = 16 * FREF
START_OFFSET = 45e-12
REFERENCE_CYCLES = 64
OPEN_LOOP_TIME = 12.6e-9
LATE_EDGE = 12e-9
SETTLE = 1.5e-9
FIRST_EDGE = 4e-9
LEAST_LEAD = 15e-12
WANDER_COUNT = 16
MAX_STEP = float(os.environ.get("MAJOR_MAX_STEP", 5e-12))
RETRY_STEPS = (3e-12, 2e-12)

# pulse and pwl breakpoints stalled the time step next to the OSDI devices, so the reference
# is a smooth source: tanh of a sine, 25 ps from 10% to 90% at 250 MHz
EDGE_SHARPNESS = 41
TOLERANCE = 2e-4

# the sscp pushes current into vctrl for vsp above vsn, so the loop settles where the
# sampling instant meets a falling crossing of vsp - vsn
STABLE_CROSSING = "fall"

RING_START = (1, 0, 0, 0, 0, 1, 1, 1)

# shunt and solver options tried for the operating point, the one that worked last first
OPERATING_POINT = ("rshunt=1e9", "rshunt=1e9 klu", "rshunt=1e8", "rshunt=1e8 klu",
                   "rshunt=1e9 noopiter")
converged = None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def circuit(c, cells, band, vctrl, reference_delay, ss_en, fll_en):
    bits = [((band >> k) & 1) * c["vdd"] for k in range(3)]
    lanes = "\n".join(f"xlane{k} ph{k} vdd_lane 0 lane_load" for k in range(8))
    return f"""major closed loop
.include {spice.header(cells.parent)}
.include {cells}
.include {spice.ROOT / 'ip' / 'major.sp'}
.include {spice.ROOT / 'benches' / 'lanes.sp'}

vsupply vdd 0 {{vdd}}
vlane vdd_lane 0 {{vdd}}
breference source 0 v={{time < {reference_delay - 0.25 / FREF:.6e} ? 0 : vdd / 2 * (1 + tanh({EDGE_SHARPNESS} * sin({2 * np.pi * FREF:.6e} * (time - {reference_delay:.6e}))))}}
rreference source ref 200
vband0 band0 0 {bits[0]}
vband1 band1 0 {bits[1]}
vband2 band2 0 {bits[2]}
bfll fll_en 0 v={{{fll_en} / 2 * (1 + tanh((time - {reference_delay + 0.5 / FREF:.6e}) / 10p))}}
vdz dz_en 0 {{vdd}}
vsampling ss_en 0 {ss_en}
vpreset preset 0 0
vclear wide_clr 0 0

xmajor ref band0 band1 band2 fll_en dz_en ss_en preset wide_clr fbk8 wide vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 major
{lanes}

.ic v(vctrl)={vctrl:.6f} v(xmajor.xfilter.vc1)={vctrl:.6f}
.ic {" ".join(f"v(xmajor.n{k})={c['vdd'] * level:g}" for k, level in enumerate(RING_START))}
"""


def deck(c, cells, band, vctrl, reference_delay, stop, ss_en, fll_en, probes, options,
         max_step=MAX_STEP):
    return circuit(c, cells, band, vctrl, reference_delay, ss_en, fll_en) + f"""
.options method=trap reltol=1e-4 {options}
.tran 1p {stop:.6e} 0 {max_step:.1e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {' '.join(probes)}
echo MAJOR END
.endc
.end
"""


def simulate(c, cells, name, **settings):
    """One run, with bounded retries for the two ways the OSDI devices stop a run.

    The latches of the pfd and the divider and the floating nodes of an idle sscp leave the
    operating point without a solution unless every node has a path to ground, and which
    shunt and solver converge depends on the corner and vctrl. The set that worked last is
    tried first, so that the closed loop starts from the same point as its open-loop run.
    The devices also return NaN now and then about 100 ps after a reference edge, while the
    PFD resets, which ngspice reports as a time step too small; the same deck at a shorter
    step has run through in the cases seen.
    """
    global converged
    folder = cells.parent / name
    folder.mkdir(exist_ok=True)
    choices = ([converged] if converged else []) + list(OPERATING_POINT)
    steps = [MAX_STEP] + [step for step in RETRY_STEPS if step < MAX_STEP]
    for options in dict.fromkeys(choices):
        for count, max_step in enumerate(steps):
            try:
                spice.run(deck(c, cells, options=options, max_step=max_step, **settings),
                          folder, name)
                converged = options
                return spice.read_table(folder / "waves.txt")
            except spice.SimulationError as error:
                text = str(error).lower()
                if "op failed" in text or "initial timepoint" in text:
                    print(f"# {name}: no operating point with {options}")
                    break
                if "timestep too small" not in text or count == len(steps) - 1:
                    raise
                print(f"# {name}: time step collapsed at {max_step * 1e12:g} ps, rerun at "
                      f"{steps[count + 1] * 1e12:g} ps")
    raise spice.SimulationError(f"{name}: no operating point with any shunt and solver tried")


def open_loop(c, cells, band, vctrl, name):
    """The closed-loop deck with its first reference edge held back until LATE_EDGE.

    Up to that edge the run is the same circuit as the closed loop before its own first edge,
    so the ring, divider and tracked detector waveforms can be read off to place that edge.
    """
    probes = ["v(ref)", "v(ph0)", "v(xmajor.fbk)", "v(xmajor.sampb)", "v(xmajor.vsp)",
              "v(xmajor.vsn)", "v(xmajor.samp)"]
    waves = simulate(c, cells, name, band=band, vctrl=vctrl, reference_delay=LATE_EDGE,
                     stop=OPEN_LOOP_TIME, ss_en=c["vdd"], fll_en=c["vdd"], probes=probes)
    t = waves["time"]
    keep = (t > SETTLE) & (t < LATE_EDGE)
    frequency = measure.frequency(t[keep], waves["v(ph0)"][keep], c["vdd"] / 2)
    return frequency, waves


def refine(c, cells, band, vctrl):
    """Secant search on the whole circuit, before any reference edge, for the target frequency."""
    points = []
    for attempt in range(4):
        frequency, waves = open_loop(c, cells, band, vctrl, f"open{attempt}")
        points.append((vctrl, frequency))
        print(f"# open loop {attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz")
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return vctrl, waves
        if len(points) == 1:
            vctrl += 0.01 if frequency < TARGET else -0.01
            continue
        (v1, f1), (v2, f2) = points[-2], points[-1]
        vctrl = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
    raise spice.SimulationError("the ring frequency did not converge on the target")


def reference_delay(c, waves):
    """The first reference edge: START_OFFSET late against a lock point, with fbk just ahead.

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
    period = np.mean(np.diff(ring))

    # tracked difference between its crossings and the ph0 edges
    before = (t > SETTLE) & (t < LATE_EDGE)
    difference = waves["v(xmajor.vsp)"] - waves["v(xmajor.vsn)"]
    zero = measure.crossings(t[before], difference[before], 0.0, STABLE_CROSSING)
    zero = zero[zero > ring[0]]
    lag = np.median([(z - ring[ring <= z].max()) % period for z in zero])

    fbk = measure.crossings(t, waves["v(xmajor.fbk)"], level, "rise")
    fbk = fbk[fbk < LATE_EDGE]
    candidates = ring + lag - sampling_delay + START_OFFSET
    candidates = candidates[(candidates > FIRST_EDGE) & (candidates < LATE_EDGE - 0.5e-9)]
    lead = np.array([x + clock_delay - fbk[fbk < x + clock_delay].max() for x in candidates])
    usable = lead > LEAST_LEAD
    choice = candidates[usable][np.argmin(lead[usable])]
    print(f"# lock estimate: sampling delay {sampling_delay * 1e12:.1f} ps, crossing lag "
          f"{lag * 1e12:.1f} ps, pfd clock delay {clock_delay * 1e12:.1f} ps")
    print(f"# first reference edge {choice * 1e9:.4f} ns, divider lead "
          f"{lead[usable].min() * 1e12:.1f} ps")
    return choice - (ref - LATE_EDGE)


def main():
    c = spice.corner()
    folder = spice.workdir("build/loop")
    cells = spice.cells(folder)
    start = cpu_seconds()

    if os.environ.get("MAJOR_LOCK_POINT"):
        band, vctrl = os.environ["MAJOR_LOCK_POINT"].split(",")
        band, vctrl = int(band), float(vctrl)
    else:
        from major import ring
        band, vctrl = ring.find_lock_point(TARGET / 1e9, folder / "ring")
    print(f"# ring bench lock point: band {band}, vctrl {vctrl:.4f} V")
    vctrl, waves = refine(c, cells, band, vctrl)
    delay = reference_delay(c, waves)

    stop = delay + REFERENCE_CYCLES / FREF + 0.2e-9
    probes = ["v(ref)", "v(ph0)", "v(vctrl)", "i(vsupply)"]
    closed = simulate(c, cells, "closed", band=band, vctrl=vctrl, reference_delay=delay,
                      stop=stop, ss_en=c["vdd"], fll_en=c["vdd"], probes=probes)
    t = closed["time"]
    level = c["vdd"] / 2
    ref = measure.crossings(t, closed["v(ref)"], level, "rise")
    ring_edges = measure.crossings(t, closed["v(ph0)"], level, "rise")
    offsets = measure.edge_offsets(ref, ring_edges, 1 / TARGET)
    wander = measure.wander(offsets, WANDER_COUNT)
    start_error = measure.start_error(offsets, WANDER_COUNT)
    window = (ref[-WANDER_COUNT - 1], ref[-1])
    power = measure.average_power(t, np.full_like(t, c["vdd"]), -closed["i(vsupply)"], *window)

    for k in range(0, len(offsets), 4):
        print(f"# cycle {k:3d}: offset {offsets[k] * 1e12:8.2f} ps, "
              f"vctrl {np.interp(ref[k], t, closed['v(vctrl)']):.5f} V")
    print(f"# transistor closed loop at {c['name']}, wire {c['wire']:g}, band {band}")
    print(f"wander_ps = {wander * 1e12:.4f}")
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    main()
