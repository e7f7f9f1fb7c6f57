"""Charge pump currents and divide-by-16 range, from the schematic at MAJOR_CORNER."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import spice  # noqa: E402
from major.measure import MeasureError, crossings, frequency  # noqa: E402

IBIAS = 10e-6
VCTRL = (0.2, 0.35, 0.5)
DIVIDER_INPUTS = (2.5e9, 3e9, 4e9, 5e9, 6e9, 7e9)
DIVIDER_CYCLES = 80
RATIO_TOLERANCE = 0.002


def pump_currents(folder):
    """Static up, dn and off currents into a forced vctrl.

    ibias comes from an ideal 10 uA current source here, in place of the bias block.
    """
    vdd = spice.corner()["vdd"]
    cases = {"up": (1, 0, 1), "dn": (0, 1, 1), "off": (1, 1, 0)}
    sweep = " ".join(f"{v:g}" for v in VCTRL)
    control = []
    for name, (up, dn, enable) in cases.items():
        control += [f"alter vup = {up * vdd:g}", f"alter vdn = {dn * vdd:g}",
                    f"alter ven = {enable * vdd:g}",
                    f"foreach level {sweep}", "alter vfilter = $level", "op",
                    f"echo CURRENT {name} $level $&i(vfilter)", "end"]
    deck = (f"* cp currents\n.include {spice.header(folder)}\n.include {spice.cells(folder, ['cp'])}\n"
            f"vdd vdd 0 {vdd}\nvss vss 0 0\nvup up 0 0\nvdn dn 0 0\nven fll_en 0 0\n"
            f"ibias vdd ibias {IBIAS:g}\nvfilter vctrl 0 0.35\n"
            "Xcp up dn fll_en ibias vctrl vdd vss cp\n"
            ".control\n" + "\n".join(control) + "\necho MAJOR END\n.endc\n.end\n")
    log = spice.run(deck, folder, "cp_currents")
    currents = {}
    for line in log.splitlines():
        if line.startswith("CURRENT"):
            _, name, level, value = line.split()
            # positive when the pump sources current into vctrl
            currents[(name, round(float(level), 3))] = float(value)
    if len(currents) != len(cases) * len(VCTRL):
        raise spice.SimulationError("cp currents: missing operating points")
    return currents


def divider(folder, f_in):
    """Ratios of the input to fbk8 and fbk, driven through a tap-like inverter."""
    vdd = spice.corner()["vdd"]
    stop = DIVIDER_CYCLES / f_in
    deck = (f"* div16 at {f_in / 1e9:g} GHz\n.include {spice.header(folder)}\n"
            f".include {spice.cells(folder, ['div16'])}\n"
            f"vdd vdd 0 {vdd}\nvss vss 0 0\n"
            f"vsrc src 0 sin({vdd / 2:g} {vdd / 2:g} {f_in:g})\nrsrc src pad 200\n"
            "Ntapn in pad vss vss nmos_rvt l=20n nfin=2\nNtapp in pad vdd vdd pmos_rvt l=20n nfin=2\n"
            "Xdiv in fbk8 fbk vdd vss div16\n"
            "Cfbk8 fbk8 vss 1f\nCfbk fbk vss 1f\n"
            f".options method=trap\n.param max_step=2p\n.tran 1p {stop:.6g} 0 {{max_step}} uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata div.txt v(in) v(fbk8) v(fbk)\n"
            "echo MAJOR END\n.endc\n.end\n")
    name = f"div16_{f_in / 1e9:g}g"

    step = min(2e-12, 1 / f_in / 60)
    spice.run_with_steps(deck, folder, name, [step * scale for scale in (1.0, 0.8, 0.63, 0.5)])
    table = spice.read_table(Path(folder) / "div.txt")
    t = table["time"]
    keep = t > 16 / f_in
    f_tap = frequency(t[keep], table["v(in)"][keep], vdd / 2)
    f8 = frequency(t[keep], table["v(fbk8)"][keep], vdd / 2, skip=1)
    f16 = frequency(t[keep], table["v(fbk)"][keep], vdd / 2, skip=1)
    rise_in = crossings(t, table["v(in)"], vdd / 2, "rise")
    rise_fbk = crossings(t[keep], table["v(fbk)"][keep], vdd / 2, "rise")

    # taken from the last earlier edge of in, so it is only the true delay while under a period
    delay = rise_fbk[-1] - rise_in[rise_in < rise_fbk[-1]][-1]
    return f_tap / f8, f_tap / f16, delay


def main():
    c = spice.corner()
    folder = spice.workdir(f"build/pfd/acq_{c['name']}")
    try:
        currents = pump_currents(folder)
        results = {f: divider(folder, f) for f in DIVIDER_INPUTS}
    except (spice.SimulationError, MeasureError) as error:
        print(f"acqblocks failed: {error}", file=sys.stderr)
        return 1
    print(f"figures from the transistor schematic, corner {c['name']}, vdd {c['vdd']:g} V, {c['temp']:g} C, "
          f"wire {c['wire']:g}, ibias from a 10 uA current source")
    for level in VCTRL:
        key = round(level, 3)
        up, dn, off = currents[("up", key)], -currents[("dn", key)], currents[("off", key)]
        print(f"cp_up_ua_{level * 1e3:.0f}mv = {up * 1e6:.3f}")
        print(f"cp_dn_ua_{level * 1e3:.0f}mv = {dn * 1e6:.3f}")
        print(f"cp_mismatch_pct_{level * 1e3:.0f}mv = {100 * (up - dn) / (0.5 * (up + dn)):.2f}")
        print(f"cp_off_na_{level * 1e3:.0f}mv = {off * 1e9:.4f}")
    failures = 0
    for f_in, (ratio8, ratio16, delay) in results.items():
        good = abs(ratio8 / 8 - 1) < RATIO_TOLERANCE and abs(ratio16 / 16 - 1) < RATIO_TOLERANCE
        failures += not good
        print(f"div16_ratio_{f_in / 1e9:g}ghz = {ratio16:.4f}")
        print(f"div8_ratio_{f_in / 1e9:g}ghz = {ratio8:.4f}")
        print(f"div16_delay_ps_{f_in / 1e9:g}ghz = {delay * 1e12:.1f}")
    print(f"div16_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
