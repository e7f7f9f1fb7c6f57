"""Sub-sampling pump under mismatch: the nominal detector characteristic, mapped through the DC
transfer of 20 mismatched copies of the sscp and its bias, judged in the loop equations."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockfit  # noqa: E402
import loop  # noqa: E402
import ssblocks  # noqa: E402
from major import loopgain, measure, pumpmap, spice  # noqa: E402

SEEDS = range(1, 21)
BIAS_SEED = 100
DC_STEP = 4e-3
SPAN = 1.1
ITERATIONS = (500, 200)


def nodesets(start, copies):
    """.nodeset lines for every bias copy from the .ic lines of the nominal bias."""
    outputs = dict(ibias_ring="ring", ibias_cp="cp", ibias_ss="ss", ibias="ibias", vmid="vmid")
    lines = []
    for line in start.splitlines():
        match = re.fullmatch(r"\.ic v\(([^)]+)\)=(\S+)", line.strip())
        if not match:
            raise spice.SimulationError(f"unreadable line of the bias operating point: {line}")
        node, value = match.groups()
        for copy in copies:
            if node.startswith("xbias."):
                lines.append(f".nodeset v(xbias{copy}.{node[6:]})={value}")
            elif node in outputs:
                lines.append(f".nodeset v({outputs[node]}{copy})={value}")
    if not lines:
        raise spice.SimulationError("the bias operating point holds no node")
    return lines


def copies_deck(folder, common, vctrl, reach, start=()):
    """The DC deck of copy 0 (the cells as they stand) and the mismatched copies, vsp - vsn
    swept from 0 to reach and from 0 to -reach, with the .nodeset lines of start."""
    cells = Path(spice.cells(folder, ["sscp", "bias"])).resolve()
    netlist = cells.read_text()
    sscp = pumpmap.subcircuit(netlist, "sscp")
    bias = pumpmap.subcircuit(netlist, "bias")
    mismatch = []
    for seed in SEEDS:
        mismatch += pumpmap.with_mismatch(sscp, f"sscp_{seed}", seed)
        mismatch += pumpmap.with_mismatch(bias, f"bias_{seed}", BIAS_SEED + seed)
    (Path(folder) / "mismatch.spice").write_text("\n".join(mismatch) + "\n")

    lines = ["* major sscp and bias copies under mismatch, held inputs swept at dc",
             f".include {spice.header(folder)}",
             f".include {cells}",
             ".include mismatch.spice",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "vpulse pulse 0 {vdd}",
             "vpulseb pulseb 0 0",
             "venable enable 0 {vdd}",
             f"vcommon common 0 {common:.6g}",
             "vdiff pos common 0",
             "ediff neg common pos common -1",
             f"vhold hold 0 {vctrl:.6g}"]
    meters = []
    for copy in (0, *SEEDS):
        suffix = "" if copy == 0 else f"_{copy}"
        lines += [f"xbias{copy} ring{copy} cp{copy} ss{copy} vmid{copy} vdd vss bias{suffix}",
                  f"nring_load{copy} ring{copy} ring{copy} vss vss nmos_rvt l=40n nfin=6",
                  f"ncp_load{copy} cp{copy} cp{copy} vss vss nmos_rvt l=40n nfin=2",
                  f"vbias{copy} ss{copy} ibias{copy} 0",
                  f"xsscp{copy} pos neg pulse pulseb enable ibias{copy} out{copy} vdd vss sscp{suffix}",
                  f"vmeter{copy} out{copy} hold 0"]
        meters += [f"i(vmeter{copy})", f"i(vbias{copy})"]
    # each sweep starts at zero difference, the bias nodes start near their nominal values and
    # Newton gets more iterations a point, because at ff and -40 C the copies' operating point
    # failed with a time step too small; vdiff is half the difference
    lines += list(start)
    lines += [f".options itl1={ITERATIONS[0]} itl2={ITERATIONS[1]}",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, sign in (("rising", 1), ("falling", -1)):
        lines += [f"dc vdiff 0 {sign * (reach / 2 + DC_STEP / 8):.6g} {sign * DC_STEP / 2:.6g}",
                  f"wrdata {name}.txt v(pos) v(neg) {' '.join(meters)}"]
    lines += ["echo MAJOR END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer(folder, common, vctrl, reach):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = nodesets(ssblocks.bias_start(folder), (0, *SEEDS))
    for name in ("rising", "falling"):
        (folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run(copies_deck(folder, common, vctrl, reach, start), folder, "copies")

    # both sweeps in one rising table, zero difference once
    rising = spice.read_table(folder / "rising.txt")
    falling = spice.read_table(folder / "falling.txt")
    table = {name: np.concatenate([falling[name][:0:-1], rising[name]]) for name in rising}
    difference = table["v(pos)"] - table["v(neg)"]
    currents = {copy: table[f"i(vmeter{copy})"] for copy in (0, *SEEDS)}
    bias = {copy: float(np.median(table[f"i(vbias{copy})"])) for copy in (0, *SEEDS)}
    return difference, currents, bias


def figures(folder, constants):
    """The seeds' figures from the characteristic that measure_subsampling took at the lock
    point, with Kvco of the lock band's fitted tuning there."""
    settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(folder)
    if constants.characteristic is None or constants.drive is None or constants.detector is None:
        raise measure.MeasureError("the seeds need the detector and pump characteristic at the "
                                   "lock point, which was not taken")
    table, period = constants.characteristic
    missing = [name for name in ("time", "v(pulse)", "v(vsp)", "v(vsn)", "i(vmeter)")
               if name not in table]
    if missing:
        raise measure.MeasureError(f"the characteristic holds no {', '.join(missing)}")
    drive = constants.drive
    band, lock_vctrl = drive["band"], drive["vctrl"]
    _, ring_gain = blockfit.fine_kvco(constants, band)
    width = constants.pulse_width
    detector = constants.detector
    kss_nominal = constants.kss
    offsets, _ = ssblocks.sweep_currents(table, period)
    held_offsets, held, common = pumpmap.held_samples(
        table["time"], table["v(pulse)"], table["v(vsp)"], table["v(vsn)"],
        ssblocks.sweep_edges(), period, vdd)
    if not np.allclose(held_offsets, offsets, rtol=0, atol=1e-15):
        raise measure.MeasureError("the held samples and the pump currents differ in offset")

    # dc transfer of the copies
    reach = math.ceil(SPAN * float(np.abs(held).max()) / 0.01) * 0.01
    difference, transfers, bias = transfer(folder / "copies", common, lock_vctrl, reach)

    # mapping
    zeros = {copy: pumpmap.zero(difference, current) for copy, current in transfers.items()}
    lock_sets = {copy: pumpmap.locks(offsets,
                                     pumpmap.mapped_currents(difference, current, held, width,
                                                             ssblocks.TREF), period,
                                     ssblocks.KSS_WINDOW)
                 for copy, current in transfers.items()}
    if len(lock_sets[0]) != 1:
        raise measure.MeasureError(f"copy 0 maps to {len(lock_sets[0])} lock points, not one")
    nominal = lock_sets[0][0].kss
    sigma, half, ratio = pumpmap.offset_spread([zeros[seed] for seed in SEEDS], zeros[0], held)

    r = loop.R * settings["rfac"]
    c1, c2 = loop.C1 * settings["cfac"], loop.C2 * settings["cfac"]
    judged, lines, kss_values = [], [], []
    for seed in SEEDS:
        points = []
        start = (f"# seed {seed}: offset {(zeros[seed] - zeros[0]) * 1e3:+.2f} mV, bias "
                 f"{bias[seed] * 1e6:.2f} uA")
        for found in lock_sets[seed]:
            kss = kss_nominal * found.kss / nominal
            result = loopgain.summary(loopgain.Loop(kss, 2 * math.pi * ring_gain, r, c1, c2,
                                                    ssblocks.TREF))
            points.append((result["bandwidth_mhz"], result["phase_margin_deg"]))
            kss_values.append(kss)
            lines.append(f"{start}, lock at {found.offset * 1e12:.1f} ps (one of "
                         f"{len(lock_sets[seed])}), Kss {kss * 1e6:.4f} uA/rad, bandwidth "
                         f"{points[-1][0]:.3f} MHz, phase margin {points[-1][1]:.2f} deg")
        if not points:
            lines.append(f"{start}, no lock point because the mapped current keeps one sign, "
                         f"so its bandwidth and phase margin count as 0")
        judged.append(points)
    worst = pumpmap.extremes(judged)

    print(f"# pump under mismatch: delvtrand on every transistor of sscp and bias, normal with "
          f"sigma {pumpmap.SIGMA_VT * 1e3:g} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]} for "
          f"the sscp and {BIAS_SEED + SEEDS[0]} to {BIAS_SEED + SEEDS[-1]} for its bias, copy 0 "
          "without")
    print(f"# lock point band {band}, vctrl {lock_vctrl:.4f} V ({drive['ghz']:.4f} GHz), Kvco "
          f"{ring_gain / 1e9:.4f} GHz/V of the band's cubic through "
          f"{', '.join(f'{v:g}' for v in blockfit.LOCK_POINTS)} V, filter R, C1 and C2 as designed "
          "with the corner's rfac and cfac")
    lock_text = f"lock at {detector.lock * 1e12:.1f} ps" if detector.locks else "no lock point"
    print(f"# characteristic above: Tp {width * 1e12:.1f} ps, Kss {kss_nominal * 1e6:.4f} uA/rad, "
          f"{lock_text}, sampled common mode {common:.4f} V, vsp - vsn "
          f"{held.min() * 1e3:.1f} to {held.max() * 1e3:.1f} mV")
    print(f"# dc sweep of vsp - vsn from 0 to -+{reach * 1e3:.0f} mV ({SPAN:g} times its "
          f"largest sampled value) in {DC_STEP * 1e3:g} mV steps, itl1 {ITERATIONS[0]}, itl2 "
          f"{ITERATIONS[1]}, no shunt, vctrl held at the lock point, pulse high; bias into sscp "
          f"{min(bias.values()) * 1e6:.3f} to {max(bias.values()) * 1e6:.3f} uA")
    print(f"# copy 0: bias {bias[0] * 1e6:.2f} uA, zero at {zeros[0] * 1e3:+.2f} mV, lock at "
          f"{lock_sets[0][0].offset * 1e12:.1f} ps, mapped Kss over the characteristic's "
          f"{nominal / kss_nominal:.4f}")
    print(f"# offset sigma {sigma * 1e3:.2f} mV, systematic {zeros[0] * 1e3:+.2f} mV, half swing "
          f"{half * 1e3:.1f} mV")
    if kss_values:
        print(f"# Kss {min(kss_values) * 1e6:.4f} to {max(kss_values) * 1e6:.4f} uA/rad over the "
              f"seeds, {kss_nominal * 1e6:.4f} at copy 0")
    for line in lines:
        print(line)

    values = dict(
        lock_points_min=worst["lock_points_min"],
        offset_3sigma_ratio=ratio,
        offset_sigma_mv=sigma * 1e3,
        systematic_offset_mv=zeros[0] * 1e3,
        half_swing_mv=half * 1e3,
        kss_min_ua_per_rad=min(kss_values, default=0.0) * 1e6,
        kss_max_ua_per_rad=max(kss_values, default=0.0) * 1e6,
        worst_bandwidth_mhz=worst["worst_bandwidth"],
        highest_bandwidth_mhz=worst["highest_bandwidth"],
        least_phase_margin_deg=worst["least_phase_margin"],
        kvco_ghz_per_v=ring_gain / 1e9,
    )
    for name, value in values.items():
        print(f"pump_{name} = {value:.5g}")
