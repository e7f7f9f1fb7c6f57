import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import loopfilter, spice

RAMPS = [10e-9, 100e-9, 1e-6, 10e-6]
NORMAL_RAMP = 1e-6
HOLD = 3e-6
TOLERANCE = 0.10
ZERO_STATE = 0.2
NOMINAL_UA = {"ibias_ring": 26.0, "ibias_cp": 10.0, "ibias_ss": 10.0}
OUTPUTS = list(NOMINAL_UA)
FILTER = spice.ROOT / "ip" / "loop_filter.sp"
COMPLIANCE = (0.2, 0.5)
SETTLED = 5e-3
PINS = {"ibias_ring": "ring", "ibias_cp": "cp", "ibias_ss": "ss", "vmid": "vmid"}

# a 1 ns step stalls the start-up at ff with "timestep too small", so the step follows the run
MAX_STEP = 50e-12
STEPS = 20000

# every bias net preset to vdd stalled at its first time point at ff, -40 C and 1.2 passives with
# a 150 ps maximum step and ran through at 10 ps, which costs about a minute, so only as a retry
RETRY_STEP = 10e-12

# ring fixed share at the band search
SEQUENCER = spice.ROOT / "rtl" / "ctrl_sequencer.sv"
REFERENCE_PERIOD = 4e-9
SHARE_RAMP = RAMPS[0]
SHARE_DEVICES = ["nfix", "nfix0", "nfix1", "nfix2"]
FOOTER = 0.4


def bias_nets(netlist):
    """Every net of the bias subcircuit except the supplies."""
    nets = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == "bias":
            inside = True
            nets.update(words[2:])
            continue
        if inside and key == ".ends":
            break
        if not inside or key.startswith("*"):
            continue
        if key[0] == "n":
            nets.update(words[1:5])
        elif key[0] in "rc":
            nets.update(words[1:3])
    return sorted(n for n in nets if n.lower() not in ("vdd", "vss", "0"))


def vmid_load(netlist=FILTER):
    """C1 and C2 of the loop filter, which its preset switches hang on vmid, as a value such as
    20.2p."""
    _, c1, c2 = loopfilter.passives(netlist)
    return f"{(c1 + c2) * 1e12:g}p"


def deck(header, cells, body, control, title, filter_load=None):
    filter_load = vmid_load() if filter_load is None else filter_load
    return f"""{title}
.include {header}
.include {cells}
.options method=trap
{body}
X1 ring cp ss vmid vdd 0 bias
Cfilter vmid 0 {{{filter_load}*cfac}}
.control
set wr_singlescale
set wr_vecnames
{control}
echo MAJOR END
.endc
.end
"""


def probe(name, vectors):
    return f"wrdata {name}.dat {' '.join(vectors)}"


# each output sinks into the consuming block's diode, measured through a 0 V source
# the ring's diode has 6 fins so that its 26 uA sits near the same density as the others,
# because 2 fins would put the pin at 0.55 V at ss, past the cascode's headroom
LOAD_FINS = {"ibias_ring": 6, "ibias_cp": 2, "ibias_ss": 2}


def loads(outputs):
    return "".join(
        f"Vmeter_{n} {PINS[n]} {PINS[n]}_load 0\n"
        f"Nload_{n} {PINS[n]}_load {PINS[n]}_load 0 0 nmos_rvt l=40n nfin={LOAD_FINS[n]}\n"
        for n in outputs)


LOADS = loads(OUTPUTS)
CURRENTS = [f"i(vmeter_{n})" for n in OUTPUTS]


def final_values(table):
    return {n: abs(table[f"i(vmeter_{n})"][-1]) * 1e6 for n in OUTPUTS} | {
        "vmid": table["v(vmid)"][-1]}


def operating_point(header, cells, folder, vdd):
    body = f"Vdd vdd 0 {{vdd}}\n{LOADS}"
    vectors = CURRENTS + ["v(vmid)", "i(vdd)", "@r.x1.rstart[i]", "v(x1.sense)"]
    control = "save all @r.x1.rstart[i]\nop\nprint " + " ".join(vectors)
    log = spice.run(deck(header, cells, body, control, "op"), folder, "op")
    table = {}
    for name in vectors:
        match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"op: {name} was not printed")
        table[name] = np.array([float(match.group(1))])
    values = final_values(table)
    values["power_uw"] = abs(table["i(vdd)"][-1]) * vdd * 1e6
    values["startup_ua"] = abs(table["@r.x1.rstart[i]"][-1]) * 1e6
    values["startup_vsg_mv"] = (vdd - table["v(x1.sense)"][-1]) * 1e3
    return values


def transient(header, cells, folder, name, supply, stop, initial=""):
    body = f"Vdd vdd 0 {supply}\n{LOADS}{initial}"
    vectors = CURRENTS + ["v(vmid)"]
    steps = [max(MAX_STEP, stop / STEPS), RETRY_STEP]
    for count, step in enumerate(steps):
        control = (f"tran {stop / 1000:.4g} {stop:.4g} 0 {step:.4g} uic\n"
                   f"linearize {' '.join(vectors)}\n{probe(name, vectors)}")
        try:
            spice.run(deck(header, cells, body, control, name), folder, name)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or count == len(steps) - 1:
                raise
            print(f"# {name}: time step too small at a {step * 1e12:g} ps maximum step, rerun "
                  f"at {steps[count + 1] * 1e12:g} ps")
    return final_values(spice.read_table(folder / f"{name}.dat"))


def compliance(header, cells, folder):
    low, high = COMPLIANCE
    body = ("Vdd vdd 0 {vdd}\nVpin pin 0 0.35\n"
            + "".join(f"Vmeter_{n} {PINS[n]} pin 0\n" for n in OUTPUTS))
    control = f"dc Vpin {low} {high} 0.01\n{probe('compliance', CURRENTS)}"
    spice.run(deck(header, cells, body, control, "compliance"), folder, "compliance")
    table = spice.read_table(folder / "compliance.dat")
    pin = table[next(k for k in table if "sweep" in k)]
    worst = 0.0
    for n in OUTPUTS:
        current = np.abs(table[f"i(vmeter_{n})"])
        middle = np.interp(0.35, pin, current)
        worst = max(worst, np.max(np.abs(current - middle)) / middle * 100)
    return worst


def preset(header, folder):
    """Worst settling of vctrl and vc1 to vmid after preset rises, and the off-state leak."""
    cells = Path(spice.cells(folder, ["bias", "loop_filter"])).resolve()
    start, stop = 1e-6, 3e-6
    vectors = ["v(vctrl)", "v(xfilter.vc1)", "v(vmid)"]
    worst = 0.0
    for level, value in (("low", "0"), ("high", "{vdd}")):
        name = f"preset_{level}"
        body = f"""Vdd vdd 0 {{vdd}}
{LOADS}Vpreset preset_drive 0 pwl(0 0 {start:g} 0 {start + 25e-12:g} {{vdd}})
Rpreset preset_drive preset 200
Xfilter vctrl preset vmid vdd 0 loop_filter
.ic v(vctrl)={value} v(xfilter.vc1)={value}"""
        control = (f"tran 1n {stop:g} 0 100p uic\nlinearize {' '.join(vectors)}\n"
                   f"{probe(name, vectors)}")
        spice.run(deck(header, cells, body, control, name, "0.15f"), folder, name)
        table = spice.read_table(folder / f"{name}.dat")
        time = table["time"]
        final = table["v(vmid)"][-1]
        for node in vectors[:2]:
            away = np.nonzero((np.abs(table[node] - final) > SETTLED) & (time > start))[0]
            if away.size and away[-1] == time.size - 1:
                raise spice.SimulationError(f"{name}: {node} never settled")
            worst = max(worst, (time[away[-1]] - start) if away.size else 0.0)

    body = (f"Vdd vdd 0 {{vdd}}\n{LOADS}Vpreset preset 0 0\n"
            "Xfilter vctrl preset vmid vdd 0 loop_filter\nVctrl vctrl 0 0.35")
    low, high = COMPLIANCE
    control = f"dc Vctrl {low} {high} 0.05\n{probe('leak', ['i(vctrl)'])}"
    spice.run(deck(header, cells, body, control, "leak", "0.15f"), folder, "leak")
    leak = np.max(np.abs(spice.read_table(folder / "leak.dat")["i(vctrl)"]))
    return worst, leak


def preset_cycles(path=SEQUENCER):
    """Length of the sequencer's PRESET state in reference cycles, read from the RTL."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path.name} is missing")
    found = re.findall(r"^\s*localparam\s+int\s+PRESET_SETTLE\s*=\s*(\d+)\s*;",
                       path.read_text(), re.M)
    if len(found) != 1 or int(found[0]) < 1:
        raise spice.SimulationError(f"{path.name} holds no single PRESET_SETTLE")
    return int(found[0])


def share_error(time, share, end, instant):
    """Signed error of the share at instant against end, in percent of end."""
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    if time.ndim != 1 or time.shape != share.shape or time.size < 2 or time[-1] <= time[0]:
        raise spice.SimulationError("the share needs a waveform")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(share))) or np.any(np.diff(time) < 0):
        raise spice.SimulationError("the share waveform is not finite or not in time order")
    if not (np.isfinite(end) and end > 0):
        raise spice.SimulationError(f"the share's end value {end!r} is not positive")
    if not time[0] <= instant <= time[-1]:
        raise spice.SimulationError(f"the run from {time[0]:g} to {time[-1]:g} s misses "
                                    f"the search start at {instant:g} s")
    return (np.interp(instant, time, share) / end - 1) * 100


def share_end(log, names):
    """Sum of the printed operating-point values of names."""
    total = 0.0
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"share: {name} was not printed")
        try:
            total += float(match.group(1))
        except ValueError as error:
            raise spice.SimulationError(f"share: {name} reads {match.group(1)}") from error
    return total


def start_share(header, folder, cycles, bypass_cycles=None, nodes=(), footer=FOOTER):
    """Error of the ring's fixed share at the start of the band search, and the step behind it.

    The supply ramps from 0 V over SHARE_RAMP, and the preset rises at reset release, one
    reference period after the ramp. The search starts cycles periods after the release. With
    bypass_cycles the preset falls that many periods after the release instead of holding to
    the end of the run. The error is taken against the .op of the same deck with preset low.
    The voltages of nodes are printed after the .op and written beside the share in share.dat,
    and footer sets the footer as a share of the supply.
    """
    cells = Path(spice.cells(folder, ["bias", "ring"])).resolve()

    # a release on the ramp's last point stalls the time step at ff
    release = SHARE_RAMP + REFERENCE_PERIOD
    search = release + cycles * REFERENCE_PERIOD
    stop = search + 5 * REFERENCE_PERIOD
    fall = ""
    if bypass_cycles is not None:
        end = release + bypass_cycles * REFERENCE_PERIOD
        fall = f" {end:.6g} {{vdd}} {end + 25e-12:.6g} 0"
    step = max(MAX_STEP, stop / STEPS)
    share = [f"@n.x2.{name}[ids]" for name in SHARE_DEVICES]
    kept = share + [f"v({node})" for node in nodes]

    # the ring's diode is its own, vctrl follows vmid as under the preset, and the footer sits
    # near its mean in oscillation
    body = f"""Vdd vdd 0 dc {{vdd}} pwl(0 0 {SHARE_RAMP:.6g} {{vdd}})
Vpreset preset 0 dc 0 pwl(0 0 {release:.6g} 0 {release + 25e-12:.6g} {{vdd}}{fall})
{loads(["ibias_cp", "ibias_ss"])}Evctrl vctrl 0 vmid 0 1
Efooter vbot 0 vdd 0 {footer:.6g}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
X2 vctrl band0 band1 band2 ring preset vbot vdd 0 ring_starve"""
    control = (f"save {' '.join(kept)}\nop\nprint {' '.join(kept)}\n"
               f"tran {stop / 1000:.4g} {stop:.4g} 0 {step:.4g} uic\n{probe('share', kept)}")
    log = spice.run(deck(header, cells, body, control, "share"), folder, "share")

    end = share_end(log, share)
    table = spice.read_table(folder / "share.dat")
    missing = [name for name in share if name not in table]
    if missing:
        raise spice.SimulationError(f"share.dat lacks {', '.join(missing)}")
    current = sum(table[name] for name in share)
    return share_error(table["time"], current, end, search), step


def main():
    folder = spice.workdir("build/bias").resolve()
    header = Path(spice.header(folder)).resolve()
    cells = Path(spice.cells(folder, ["bias"])).resolve()
    corner = spice.corner()
    vdd = corner["vdd"]

    # reference point
    reference = operating_point(header, cells, folder, vdd)
    failures = 0
    for n in OUTPUTS:
        if reference[n] < ZERO_STATE * NOMINAL_UA[n]:
            print(f"# operating point {n} {reference[n]:.3g} uA is the zero-current state")
            failures += 1

    def reached(values):
        ok = all(abs(values[n] / reference[n] - 1) <= TOLERANCE for n in OUTPUTS)
        return ok and abs(values["vmid"] / reference["vmid"] - 1) <= TOLERANCE

    # supply ramps from 0 V
    normal = None
    for ramp in RAMPS:
        name = f"ramp_{ramp * 1e9:g}ns"
        values = transient(header, cells, folder, name,
                           f"pwl(0 0 {ramp:.4g} {{vdd}})", ramp + HOLD)
        status = "ok" if reached(values) else "FAILED"
        failures += status != "ok"
        print(f"# {name}: " + " ".join(f"{k} {v:.4g}" for k, v in values.items()) + f" {status}")
        if ramp == NORMAL_RAMP:
            normal = values

    # every bias net preset to 0 V and to vdd with the supply already up
    nets = bias_nets(cells)
    for level, value in (("low", "0"), ("high", "{vdd}")):
        # a pin and its load side of the meter must start equal, or the first point fails
        probes = [PINS.get(n, "x1." + n) for n in nets]
        probes += [f"{PINS[n]}_load" for n in OUTPUTS]
        initial = ".ic " + " ".join(f"v({p})={value}" for p in probes) + "\n"
        name = f"ic_{level}"
        values = transient(header, cells, folder, name, "{vdd}", HOLD, initial)
        status = "ok" if reached(values) else "FAILED"
        failures += status != "ok"
        print(f"# {name}: " + " ".join(f"{k} {v:.4g}" for k, v in values.items()) + f" {status}")

    worst = compliance(header, cells, folder)

    cycles = preset_cycles()
    error, step = start_share(header, folder / "share", cycles)

    print(f"# schematic, corner {corner['name']}, vdd {vdd:g} V, {corner['temp']:g} C, "
          f"wire {corner['wire']:g}; currents after the {NORMAL_RAMP * 1e6:g} us ramp")
    print(f"startup_failures = {failures}")
    for n in OUTPUTS:
        print(f"{n}_ua = {normal[n]:.3f}")
    print(f"vmid_v = {normal['vmid']:.4f}")
    print(f"startup_ua = {reference['startup_ua']:.3f}")
    print(f"startup_vsg_mv = {reference['startup_vsg_mv']:.1f}")
    print(f"power_uw = {reference['power_uw']:.1f}")
    print(f"compliance_pct = {worst:.2f}")
    print(f"# ring fixed share at the band search, {cycles} cycles of {REFERENCE_PERIOD * 1e9:g} ns "
          f"after reset release at the end of a {SHARE_RAMP * 1e9:g} ns supply ramp, "
          f"{error:+.3f}% against the .op with preset low")
    print(f"ring_share_start_pct = {abs(error):.3f}")
    print(f"ring_share_step_ps = {step * 1e12:g}")

    # the loop filter is not in this bench's signoff netlist, so its preset runs on request
    if "--preset" in sys.argv[1:]:
        settle, leak = preset(header, folder)
        print(f"preset_settle_us = {settle * 1e6:.3f}")
        print(f"preset_leak_na = {leak * 1e9:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
