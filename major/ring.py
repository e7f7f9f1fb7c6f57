"""Ring oscillator testbench: frequency and power against band and vctrl."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from major import measure, spice

BLOCKS = ("ring", "tap", "phase_buffer", "bias")
LANES = spice.ROOT / "benches" / "lanes.sp"

SHAPER_RESISTANCE = "7k"
SHAPER_CAPACITANCE = "20f"

BANDS = range(8)
VCTRL_POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)
VCTRL_CENTRE = 0.35

TIME_STEP = "2p"
SETTLE = 0.5e-9
CYCLES = 8

# low guess of band 0 speed at any corner, used only to size a run when no better guess is given
BAND0_GHZ = 4.0
BAND_STEP = 1.126

# one node of the latched state starts 10 mV off, because a transient run has no noise and
# would otherwise hold the symmetric metastable point for ever
LATCH_IMBALANCE = 0.01


@dataclass
class Point:
    vctrl: float
    ghz: float
    mw: float
    swing: float
    edges_ghz: float = float("nan")


def band_levels(band):
    if band not in BANDS:
        raise ValueError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def run_length(ghz):
    return SETTLE + (CYCLES + 3.5) / (ghz * 1e9)


def initial_state(start):
    if start == "running":
        levels = [1, 0, 0, 0, 0, 1, 1, 1]
        return " ".join(f"v(n{j})={{vdd*{levels[j]}}}" for j in range(8))
    if start == "latched":
        levels = [1, 0, 1, 0, 1, 0, 1, 0]
        text = [f"v(n{j})={{vdd*{levels[j]}}}" for j in range(8)]
        text[4] = f"v(n4)={{vdd-{LATCH_IMBALANCE}}}"
        return " ".join(text)
    raise ValueError(f"unknown start {start}")


def deck(band, vctrl_points, header, cells, name, start, guesses):
    """One deck that runs every vctrl point in turn and writes name_<k>.txt for each.

    guesses holds a low estimate of the frequency (GHz) at each point, which sets its run length.
    """
    bits = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{level}}}"
                     for bit, level in enumerate(band_levels(band)))
    loads = []
    for j in range(8):
        loads += [f"xtap{j} n{j} tap{j} vdd vss tap",
                  f"rshaper{j} tap{j} shaper{j} {{{SHAPER_RESISTANCE}*rfac}}",
                  f"cshaper{j} shaper{j} vss {{{SHAPER_CAPACITANCE}*cfac}}",
                  f"xbuffer{j} n{j} ph{j} vdd vss phase_buffer",
                  f"xlane{j} ph{j} vdd_lane vss lane_load"]
    runs = []
    for k, (vctrl, ghz) in enumerate(zip(vctrl_points, guesses)):
        runs += [f"alterparam vc={vctrl:g}", "reset",
                 f"tran {TIME_STEP} {run_length(ghz):.4g}",
                 f"wrdata {name}_{k}.txt v(n0) v(n4) v(vdd) i(vsup)"]
    return f"""* ring band {band}, {start} start
.include {header}
.include {cells}
.include {LANES}
.param vc={vctrl_points[0]:g}

vsup vdd 0 {{vdd}}
vlane vdd_lane 0 {{vdd}}
vground vss 0 0
vctrl vctrl 0 {{vc}}
{bits}

xbias ibias ibias_cp ibias_ss vmid vdd vss bias
ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=4
nss_load ibias_ss ibias_ss vss vss nmos_rvt l=40n nfin=4

xring vctrl band0 band1 band2 ibias n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring
{chr(10).join(loads)}

.ic {initial_state(start)}
.options method=trap

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
echo MAJOR END
.endc
.end
"""


def measure_point(path, vctrl):
    """A point with frequency nan when n0 made fewer than the wanted cycles."""
    table = spice.read_table(path)
    t = table["time"]
    window = t >= SETTLE
    n0 = table["v(n0)"][window]
    swing = float(n0.max() - n0.min())
    power = measure.average_power(t, table["v(vdd)"], -table["i(vsup)"], SETTLE, t[-1]) * 1e3
    ghz = rough = float("nan")
    if swing > 0.1:
        edges = measure.crossings(t[window], n0, 0.5 * (n0.max() + n0.min()), "rise")[1:]
        if edges.size >= 2:
            rough = (edges.size - 1) / (edges[-1] - edges[0]) / 1e9
        elif edges.size == 1:
            rough = 0.5 / (t[-1] - SETTLE) / 1e9
        if edges.size > CYCLES:
            ghz = rough
    return Point(vctrl, ghz, power, swing, rough)


def sweep(band, vctrl_points, folder, start="running", guesses=None):
    """Frequency (GHz), IP supply power (mW) and n0 swing at each vctrl point of one band.

    guesses are low estimates of the frequency at each point that set the run lengths. When a
    point oscillates but falls short of the cycle count, the deck is run once more with guesses
    from the short run.
    """
    if guesses is None:
        guesses = [BAND0_GHZ / BAND_STEP ** band] * len(vctrl_points)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.header(folder), spice.cells(folder, BLOCKS)
    name = f"ring_b{band}_{start}"
    points = []
    for _ in range(2):
        spice.run(deck(band, vctrl_points, header, cells, name, start, guesses), folder, name)
        points = [measure_point(folder / f"{name}_{k}.txt", v) for k, v in enumerate(vctrl_points)]
        short = [not np.isfinite(p.ghz) and p.swing > 0.1 for p in points]
        if not any(short):
            break
        guesses = [min(guess, p.edges_ghz / 1.1) if retry and np.isfinite(p.edges_ghz)
                   else guess / 2.5 if retry else guess
                   for guess, p, retry in zip(guesses, points, short)]
    return points


def tune(band, vctrl_points, folder):
    """Frequency in GHz at each vctrl point of one band."""
    return [point.ghz for point in sweep(band, vctrl_points, folder)]


def vctrl_for(f_target, vctrl_points, frequencies):
    """vctrl that gives f_target by linear interpolation, or None outside the band."""
    frequencies = np.asarray(frequencies, float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        return None
    if not frequencies[0] <= f_target <= frequencies[-1]:
        return None
    return float(np.interp(f_target, frequencies, vctrl_points))


def find_lock_point(f_target, folder, vctrl_points=VCTRL_POINTS):
    """Band and vctrl for f_target (GHz), with vctrl nearest the centre of its range.

    The bands are bisected at the centre vctrl, then the two bands that bracket f_target are
    swept in full.
    """
    low, high = 0, 7
    while high - low > 1:
        band = (low + high) // 2
        if tune(band, [VCTRL_CENTRE], folder)[0] >= f_target:
            low = band
        else:
            high = band

    candidates = []
    for band in (low, high):
        vctrl = vctrl_for(f_target, vctrl_points, tune(band, vctrl_points, folder))
        if vctrl is not None:
            candidates.append((abs(vctrl - VCTRL_CENTRE), band, vctrl))
    if not candidates:
        raise spice.SimulationError(f"no band reaches {f_target:g} GHz between vctrl "
                                    f"{vctrl_points[0]:g} and {vctrl_points[-1]:g} V")
    _, band, vctrl = min(candidates)
    return band, vctrl
