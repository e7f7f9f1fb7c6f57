#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, spice  # noqa: E402

VDS = 0.35
VGS = np.round(np.arange(0.0, 0.7001, 0.01), 3)
LENGTHS = ("20n", "40n")
FLAVOURS = ("rvt", "lvt")
GMID_POINTS = (10, 15, 20)
NOISE_BIAS_GMID = 15
INVERTER_FINS = (1, 2, 4, 8)
FANOUTS = (1, 2, 4, 8)


def devices():
    return [(f"{kind}_{flavour}", length)
            for kind in ("nmos", "pmos") for flavour in FLAVOURS for length in LENGTHS]


def label(model, length):
    return f"{model}_l{length[:-1]}"


def instance(model, length, fins):
    return f"N{label(model, length)}_f{fins}"


def gmid_deck(header, vdd):
    lines = ["gm/id sweep, one fin and four fins", f".include {header}",
             f"vdd sup 0 {vdd}", f"vdn dn 0 {VDS}", f"vdp dp 0 {vdd - VDS}",
             "vgn gn 0 0", f"vgp gp 0 {vdd}"]
    for model, length in devices():
        for fins in (1, 4):
            name = instance(model, length, fins)
            if model.startswith("nmos"):
                lines.append(f"{name} dn gn 0 0 {model} l={length} nfin={fins}")
            else:
                lines.append(f"{name} dp gp sup sup {model} l={length} nfin={fins}")

    # the op loop gives cgg, which a dc sweep leaves empty
    lines += [".control", "let k = 0", f"while k < {VGS.size}",
              "let vgs = k * 0.01", "alter vgn = vgs", f"alter vgp = {vdd} - vgs", "op"]
    for model, length in devices():
        for fins in (1, 4):
            name = instance(model, length, fins)
            for quantity in ("ids", "gm", "gds", "cgg", "weffcv", "leffcv"):
                lines.append(f"let {quantity} = @{name}[{quantity}]")
            lines.append(f"echo row {name} $&k $&ids $&gm $&gds $&cgg $&weffcv $&leffcv")
    lines += ["destroy all", "let k = k + 1", "end", "echo MAJOR END", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_rows(log):
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 9 and words[0] == "row":
            rows.setdefault(words[1].lower(), []).append([float(x) for x in words[2:]])
    return {name: np.array(sorted(values)) for name, values in rows.items()}


def at_gmid(table, target, column):
    # take the falling side of gm/id, above the subthreshold plateau
    gmid = table["gmid"]
    above = np.nonzero(gmid >= target)[0]
    if above.size == 0 or above[-1] + 1 >= gmid.size:
        return float("nan")
    i = above[-1]
    fraction = (gmid[i] - target) / (gmid[i] - gmid[i + 1])
    return table[column][i] + fraction * (table[column][i + 1] - table[column][i])


def gmid_tables(folder, run_folder, header, vdd):
    rows = parse_rows(spice.run(gmid_deck(header, vdd), run_folder, "gmid"))
    tables, checks = {}, {}
    for model, length in devices():
        one = rows.get(instance(model, length, 1).lower())
        four = rows.get(instance(model, length, 4).lower())
        if one is None or four is None or len(one) != VGS.size or len(four) != VGS.size:
            raise spice.SimulationError(f"gmid: missing operating points for {model} {length}")
        ids, gm, gds, cgg = (np.abs(one[:, i]) for i in (1, 2, 3, 4))
        table = dict(vgs_v=VGS, id_ua=ids * 1e6, gm_us=gm * 1e6, gds_us=gds * 1e6,
                     gmid=gm / ids, gm_gds=gm / gds, cgg_af=cgg * 1e18,
                     ft_ghz=gm / (2 * np.pi * cgg) * 1e-9)
        tables[(model, length)] = table
        area = one[0, 5] * one[0, 6]
        on = VGS >= 0.2
        ratio = np.abs(four[on, 1]) / (4 * ids[on])
        checks[(model, length)] = dict(area=area, scale=float(np.max(np.abs(ratio - 1))))

        columns = list(table)
        data = np.column_stack([table[c] for c in columns])
        np.savetxt(folder / f"gmid_{label(model, length)}.csv", data, delimiter=",",
                   header=",".join(columns), comments="", fmt="%.6g")
    return tables, checks


def noise_deck(header, vdd, model, length, vgs):
    if model.startswith("nmos"):
        circuit = [f"vd d 0 {VDS}", f"vg g 0 {vgs:.4f} ac 1",
                   f"N1 d g 0 0 {model} l={length} nfin=1"]
    else:
        circuit = [f"vs s 0 {vdd}", f"vd d 0 {vdd - VDS}", f"vg g 0 {vdd - vgs:.4f} ac 1",
                   f"N1 d g s s {model} l={length} nfin=1"]

    # the drain current reaches the output through a noiseless transresistance of 1 ohm
    return "\n".join([f"input noise of {model} l={length}", f".include {header}", *circuit,
                      "hout out 0 vd 1", ".control", "noise v(out) vg dec 10 1e3 1e10",
                      "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                      "wrdata noise.txt inoise_spectrum", "echo MAJOR END", ".endc", ".end", ""])


def input_noise(run_folder, header, vdd, model, length, vgs):
    name = f"noise_{label(model, length)}"
    spice.run(noise_deck(header, vdd, model, length, vgs), run_folder, name)
    path = Path(run_folder) / "noise.txt"
    table = spice.read_table(path)
    path.rename(Path(run_folder) / f"{name}.txt")
    frequency, density = table["frequency"], table["inoise_spectrum"]
    floor = density[-1]
    at_1mhz = float(np.interp(6.0, np.log10(frequency), density))

    # corner where the flicker share equals the white floor
    excess = density ** 2 - 2 * floor ** 2
    below = np.nonzero(excess <= 0)[0]
    corner = float("nan")
    if below.size and below[0] > 0:
        i = below[0]
        logs = np.log10(frequency[i - 1:i + 1])
        corner = 10 ** float(np.interp(0.0, excess[i - 1:i + 1][::-1], logs[::-1]))
    return dict(at_1mhz=at_1mhz, floor=float(floor), corner=corner)


def delay_deck(header, vdd, flavour):
    # gmin stepping trips a singular-matrix warning on the unused thermal node of some
    # instances, which the runner treats as fatal, so the operating point uses source stepping
    lines = [f"inverter delay, {flavour}", f".include {header}",
             ".options method=trap gminsteps=0",
             ".subckt inv in out vdd vss nfin=1",
             f"Nn out in vss vss nmos_{flavour} l=20n nfin={{nfin}}",
             f"Np out in vdd vdd pmos_{flavour} l=20n nfin={{nfin}}", ".ends",
             f"vdd vdd 0 {vdd}",
             f"vsrc src 0 pulse(0 {vdd} 100p 25p 25p 475p 1.2n)"]
    saves = []
    for fins in INVERTER_FINS:
        for fanout in FANOUTS:
            case = f"{fins}_{fanout}"

            # driver chain gives the input the slew of a stage with the same fanout
            lines += [f"rs_{case} src a_{case} 200",
                      f"xa_{case} a_{case} b_{case} vdd 0 inv nfin={fins}",
                      f"xb_{case} b_{case} in_{case} vdd 0 inv nfin={fins}",
                      f"xdut_{case} in_{case} out_{case} vdd 0 inv nfin={fins}"]
            for j in range(fanout - 1):
                lines.append(f"xside_{case}_{j} in_{case} side_{case}_{j} vdd 0 inv nfin={fins}")
                lines.append(f"cw_side_{case}_{j} side_{case}_{j} 0 0.15f")
            for j in range(fanout):
                lines.append(f"xload_{case}_{j} out_{case} load_{case}_{j} vdd 0 inv nfin={fins}")
                lines.append(f"cw_load_{case}_{j} load_{case}_{j} 0 0.15f")
            for node in ("b", "in", "out"):
                lines.append(f"cw_{node}_{case} {node}_{case} 0 0.15f")
            saves += [f"v(in_{case})", f"v(out_{case})"]
    lines += [".control", "save " + " ".join(saves), "tran 0.2p 1.1n 0 0.5p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata delay_{flavour}.txt " + " ".join(saves),
              "echo MAJOR END", ".endc", ".end", ""]
    return "\n".join(lines)


def edge(t, v, level, direction, after):
    times = measure.crossings(t, v, level, direction)
    times = times[times > after]
    if times.size == 0:
        raise measure.MeasureError(f"no {direction} edge after {after * 1e12:.0f} ps")
    return times[0]


def slew(t, v, vdd, direction, after):
    first, last = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
    return edge(t, v, last * vdd, direction, after) - edge(t, v, first * vdd, direction, after)


def delay_table(folder, run_folder, header, vdd):
    rows = []
    for flavour in FLAVOURS:
        spice.run(delay_deck(header, vdd, flavour), run_folder, f"delay_{flavour}")
        waves = spice.read_table(Path(run_folder) / f"delay_{flavour}.txt")
        t = waves["time"]
        for fins in INVERTER_FINS:
            for fanout in FANOUTS:
                case = f"{fins}_{fanout}"
                vin, vout = waves[f"v(in_{case})"], waves[f"v(out_{case})"]
                in_rise = edge(t, vin, 0.5 * vdd, "rise", 100e-12)
                in_fall = edge(t, vin, 0.5 * vdd, "fall", 600e-12)

                # the output may start to move a little before the input reaches half supply
                early_rise, early_fall = in_rise - 20e-12, in_fall - 20e-12
                out_fall = edge(t, vout, 0.5 * vdd, "fall", early_rise)
                out_rise = edge(t, vout, 0.5 * vdd, "rise", early_fall)
                figures = (out_fall - in_rise, out_rise - in_fall,
                           slew(t, vout, vdd, "fall", early_rise),
                           slew(t, vout, vdd, "rise", early_fall),
                           slew(t, vin, vdd, "rise", 100e-12))
                rows.append((flavour, fins, fanout, *(x * 1e12 for x in figures)))
    with open(folder / "inverter_delay.csv", "w") as out:
        out.write("flavour,nfin,fanout,fall_delay_ps,rise_delay_ps,fall_slew_ps,"
                  "rise_slew_ps,input_rise_slew_ps\n")
        for row in rows:
            values = [f"{x:.2f}" for x in row[3:]]
            out.write(",".join([row[0], str(row[1]), str(row[2]), *values]) + "\n")
    return rows


def summary(folder, settings, tables, checks, noise, delays):
    condition = f"{settings['name']} ({settings['vdd']:g} V, {settings['temp']:g} C)"
    lines = [f"Sizing tables at {condition}, schematic, |vds| = {VDS} V, per fin.", "",
             "Bias at a given gm/id (vgs in V, id in uA per fin, gm/gds, ft in GHz).", "",
             f"{'device':<16}" + "".join(f"{'gm/id ' + str(g):>36}" for g in GMID_POINTS),
             f"{'':<16}" + f"{'vgs     id  gm/gds     ft':>36}" * len(GMID_POINTS)]
    for (model, length), table in tables.items():
        cells = []
        for g in GMID_POINTS:
            values = [at_gmid(table, g, c) for c in ("vgs_v", "id_ua", "gm_gds", "ft_ghz")]
            cells.append("{:>12.3f}{:>7.3f}{:>8.1f}{:>9.0f}".format(*values))
        lines.append(f"{label(model, length):<16}" + "".join(cells))

    lines += ["", f"Gate area and input noise at gm/id {NOISE_BIAS_GMID}, one fin "
              "(input noise scales as one over the root of the fin count).", "",
              f"{'device':<16}{'area nm2':>10}{'cgg aF':>8}{'nV/rtHz 1MHz':>14}"
              f"{'white nV/rtHz':>15}{'corner MHz':>12}{'nfin 4 error':>14}"]
    for key, table in tables.items():
        cgg = at_gmid(table, NOISE_BIAS_GMID, "cgg_af")
        lines.append(f"{label(*key):<16}{checks[key]['area'] * 1e18:>10.0f}{cgg:>8.1f}"
                     f"{noise[key]['at_1mhz'] * 1e9:>14.1f}{noise[key]['floor'] * 1e9:>15.1f}"
                     f"{noise[key]['corner'] * 1e-6:>12.1f}{checks[key]['scale'] * 100:>13.2f}%")

    lines += ["", "Inverter delay at l=20n, equal n and p fins, "
              "fanout of itself plus 0.15 fF (ps).", "",
              f"{'flavour':<8}{'nfin':>5}{'fanout':>7}{'fall':>8}{'rise':>8}{'fall slew':>11}"
              f"{'rise slew':>11}"]
    for row in delays:
        lines.append(f"{row[0]:<8}{row[1]:>5}{row[2]:>7}{row[3]:>8.2f}{row[4]:>8.2f}"
                     f"{row[5]:>11.2f}{row[6]:>11.2f}")
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description="gm/id and inverter delay tables from ngspice")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    for key in ("VDD", "TEMP", "RFAC", "CFAC", "WIRE"):
        os.environ.pop(f"MAJOR_{key}", None)
    os.environ["MAJOR_CORNER"] = args.corner

    folder = spice.ROOT / "build" / "sizing"
    if args.corner != "tt":
        folder = folder / args.corner
    run_folder = folder / "runs"
    run_folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner()
    header = spice.header(run_folder).resolve()
    vdd = settings["vdd"]

    tables, checks = gmid_tables(folder, run_folder, header, vdd)
    noise = {}
    for model, length in devices():
        vgs = at_gmid(tables[(model, length)], NOISE_BIAS_GMID, "vgs_v")
        noise[(model, length)] = input_noise(run_folder, header, vdd, model, length, vgs)
    delays = delay_table(folder, run_folder, header, vdd)
    print(summary(folder, settings, tables, checks, noise, delays), end="")


if __name__ == "__main__":
    main()
