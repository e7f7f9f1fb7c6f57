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
CYCLES = 10

# rough tt speed of band 0, used only to size each run
BAND0_GHZ = 7.4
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


def band_levels(band):
    if band not in BANDS:
        raise ValueError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def run_length(band, slack=1.0):
    slowest = 0.6 * BAND0_GHZ * 1e9 / BAND_STEP ** band
    return SETTLE + slack * (CYCLES + 2) / slowest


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


def deck(band, vctrl_points, header, cells, name, start="running", slack=1.0):
    """One deck that runs every vctrl point in turn and writes name_<k>.txt for each."""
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
    for k, vctrl in enumerate(vctrl_points):
        runs += [f"alterparam vc={vctrl:g}", "reset",
                 f"tran {TIME_STEP} {run_length(band, slack):.4g}",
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
    ghz = float("nan")
    if swing > 0.1:
        edges = measure.crossings(t[window], n0, 0.5 * (n0.max() + n0.min()), "rise")[1:]
        if edges.size > CYCLES - 2:
            ghz = (edges.size - 1) / (edges[-1] - edges[0]) / 1e9
    return Point(vctrl, ghz, power, swing)


def sweep(band, vctrl_points, folder, start="running"):
    """Frequency (GHz), IP supply power (mW) and n0 swing at each vctrl point of one band."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.header(folder), spice.cells(folder, BLOCKS)
    name = f"ring_b{band}_{start}"
    points = []
    for slack in (1.0, 2.5):
        spice.run(deck(band, vctrl_points, header, cells, name, start, slack), folder, name)
        points = [measure_point(folder / f"{name}_{k}.txt", v) for k, v in enumerate(vctrl_points)]
        if start == "latched" or all(np.isfinite(p.ghz) for p in points):
            break
    return points
