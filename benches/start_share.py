"""The ring's fixed share at the band search with the ring oscillating and the loop filter in
preset, against the bias bench's figure. Too slow for CI."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
from major import measure, ring, spice  # noqa: E402

SPAN = 60e-9
LIMIT = 0.05

# the ring runs at up to 8.8 GHz in band 0 and a node rises in under 10 ps, so the ring bench's
# step puts four points on an edge
MAX_STEP = ring.TIME_STEP

# the ring leaves its start levels within about 1 ns, and the short run gives its nodes and loads
# a running state to start from
RING_START = 3e-9

# the share and the filter node are read as means over whole ring periods before the search
CYCLES = 16

BLOCKS = ["bias", "ring", "loop_filter", "phase_buffer", "tap", "sspd", "div16"]
LEFT_OUT = {"vdd", "preset", "hold", "band0", "band1", "band2", "samp", "sampb"}
STARVE = "x2.xstarve"
SHARE = [f"@n.{STARVE}.{name}[ids]" for name in bias.SHARE_DEVICES]
GAIN = [f"@n.{STARVE}.{name}[gm]" for name in bias.SHARE_DEVICES]
FILTER_NODE = f"v({STARVE}.vbf)"
FOOTER = "v(x2.vbot)"
CONTROL = "v(vctrl)"
CLOCK = "v(n0)"
DIVIDER_STATE = re.compile(r"^\.ic v\(xdivider\..*$", re.M)


def bias_deck_nodes(cells):
    """Nodes of the bias bench's share deck that the ring runs take over, by their names there.

    The ring's fast nodes are left out, because in the share deck the footer is a source.
    """
    ports = set(bias.PINS)
    inside = [f"x1.{net}" for net in bias.bias_nets(cells) if net not in ports]
    fixed = ["x2.vbf", "x2.bandb0", "x2.bandb1", "x2.bandb2"]
    return ["ring", "cp", "ss", "vmid", "cp_load", "ss_load", "vctrl"] + inside + fixed


def renamed(state):
    """A share deck state under the ring deck's names; the filter's preset holds c1 at vctrl."""
    nodes = {}
    for node, value in state.items():
        if node.startswith("x2."):
            node = f"{STARVE}.{node[3:]}"
        nodes[node] = value
    nodes["xfilter.vc1"] = state["vctrl"]
    return nodes


def printed(log, names):
    """Values printed as name = value in an ngspice log."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"{name} was not printed")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise spice.SimulationError(f"{name} reads {match.group(1)}") from error
    return values


def state_at(table, names, instant):
    """Voltages of names at instant, linear between the points of a share deck table."""
    time = table["time"]
    if not time[0] <= instant <= time[-1]:
        raise spice.SimulationError(f"the share deck's run misses {instant:g} s")
    missing = [name for name in names if f"v({name})" not in table]
    if missing:
        raise spice.SimulationError(f"share.dat lacks {', '.join(missing)}")
    return {name: float(np.interp(instant, time, table[f"v({name})"])) for name in names}


def last_state(table):
    """Every node voltage at the end of a run written with wrdata all, branch currents left out."""
    state = {}
    for name, values in table.items():
        node = name.lower()
        if node == "time" or "#" in node or node.startswith("@"):
            continue
        state[node[2:-1] if node.startswith("v(") else node] = float(values[-1])
    if not state:
        raise spice.SimulationError("the ring's start run wrote no node voltages")
    return state


def initial_lines(values):
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in sorted(values.items()))


def ring_deck(header, cells, title, preset, initial, control):
    """The share deck's bias and ring_starve, now inside the ring with its loads and the filter.

    The filter's switches stay in preset in every run, so that the end run holds vctrl at vmid
    as the share deck's .op does.
    """
    phases = " ".join(f"n{k}" for k in range(8))
    loads = ""
    for k in range(8):
        loads += (f"xbuffer{k} n{k} ph{k} vdd 0 phase_buffer\nxlane{k} ph{k} vdd 0 lane_load\n"
                  f"xtap{k} n{k} tap{k} vdd 0 tap\n")
    for k in (1, 3, 5, 6, 7):
        loads += f"rdummy{k} tap{k} dummy{k} {{13k*rfac}}\ncdummy{k} dummy{k} 0 {{8f*cfac}}\n"
    body = f""".include {ring.LANES}
Vdd vdd 0 {{vdd}}
Vpreset preset 0 {preset}
Vhold hold 0 {{vdd}}
{bias.loads(["ibias_cp", "ibias_ss"])}Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
X2 vctrl band0 band1 band2 ring preset {phases} vdd 0 ring
Xfilter vctrl hold vmid vdd 0 loop_filter
{loads}xsspd tap0 tap4 samp sampb vsp vsn vdd 0 sspd
xdivider tap2 fbk8 fbk vdd 0 div16

* sampling switches open, as between reference edges
Vsamp samp 0 0
Vsampb sampb 0 {{vdd}}
{initial}"""
    return bias.deck(header, cells, body, control, title, filter_load="0.15f")


def start_run(header, cells, folder, state, vdd, step):
    """Node voltages of the ring and its loads after RING_START from its running start levels."""
    levels = ring.START_LEVELS["running"]
    initial = initial_lines(renamed(state))
    initial += ".ic " + " ".join(f"v(n{k})={vdd * level:g}" for k, level in enumerate(levels))
    initial += "\n" + "\n".join(DIVIDER_STATE.findall(ring.DECK.read_text())) + "\n"
    control = f"tran 1p {RING_START:.4g} 0 {step:.4g}\nwrdata start.dat all"
    spice.run(ring_deck(header, cells, "ring start", "{vdd}", initial, control), folder, "start")
    return last_state(spice.read_table(Path(folder) / "start.dat"))


def share_deck(header, folder, cycles, nodes, footer=bias.FOOTER):
    """The bias bench's share deck with nodes kept: its signed figure and step, its waveforms and
    the .op voltages of nodes."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    error, step = bias.start_share(header, folder, cycles, nodes=nodes, footer=footer)
    log = (Path(folder) / "share.log").read_text(errors="replace")
    voltages = printed(log, [f"v({node})" for node in nodes])
    return error, step, spice.read_table(Path(folder) / "share.dat"), {
        name[2:-1]: value for name, value in voltages.items()}


def span_run(header, cells, folder, name, preset, state, ring_state, step):
    """The span before the search from state, with the ring and its loads at ring_state."""
    values = {node: value for node, value in ring_state.items() if node not in LEFT_OUT}
    values.update(renamed(state))
    vectors = [CLOCK, CONTROL, FOOTER, FILTER_NODE] + SHARE + GAIN
    control = (f"save {' '.join(vectors)}\ntran 1p {SPAN:.4g} 0 {step:.4g}\n"
               f"wrdata {name}.dat {' '.join(vectors)}")
    deck = ring_deck(header, cells, name, preset, initial_lines(values), control)
    spice.run(deck, folder, name, timeout=7200)
    table = spice.read_table(Path(folder) / f"{name}.dat")
    missing = [vector for vector in vectors if vector not in table]
    if missing:
        raise spice.SimulationError(f"{name}.dat lacks {', '.join(missing)}")
    return table


def cycle_value(time, signal, clock, level, instant, cycles=CYCLES):
    """Signal at instant from its means over the last cycles whole clock periods before it.

    Each period's mean is placed at its middle and a line through them is read at instant, so
    a slow drift over the periods does not shift the value by half their span.
    """
    time, signal = measure._waveform(time, signal, "signal")
    clock = measure._series(clock, "clock", 2)
    if clock.shape != time.shape or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the clock and signal need one rising time axis")
    if int(cycles) != cycles or cycles < 2:
        raise measure.MeasureError(f"{cycles} cycles, at least 2 whole ones are needed")
    instant = measure._scalar(instant, "instant")
    if not time[0] <= instant <= time[-1]:
        raise measure.MeasureError(f"{instant:g} s lies outside the run")
    edges = measure.crossings(time, clock, measure._scalar(level, "level"), "rise")
    edges = edges[edges <= instant]
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"{edges.size} rising clock edges before {instant:g} s, "
                                   f"{cycles + 1} are needed")
    edges = edges[-cycles - 1:]
    means = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [end]])
        means.append(np.trapezoid(np.interp(points, time, signal), points) / (end - start))
    slope, offset = np.polyfit((edges[:-1] + edges[1:]) / 2, means, 1)
    return float(offset + slope * instant)


def ring_figure(start, end, gain, shift):
    """Signed error of the share at the search start, in percent of its end value.

    start and end are the mean share with the preset high from the bias bench's state and with
    the preset low from its .op state. The gate of the end run sits where the leakage of the
    share's gates settles it with the footer held at 0.4 vdd, so shift moves it to where the
    same leakage settles it with the footer at the ring's mean, and gain carries that to the
    share.
    """
    values = [measure._scalar(value, name) for value, name in
              ((start, "start share"), (end, "end share"), (gain, "gain"), (shift, "shift"))]
    start, end, gain, shift = values
    if start <= 0 or end <= 0 or gain <= 0:
        raise measure.MeasureError("the shares and gain must be positive")
    settled = end + gain * shift
    if settled <= 0:
        raise measure.MeasureError(f"the end share {settled:g} A is not positive")
    return (start / settled - 1) * 100


def run_step():
    value = os.environ.get("MAJOR_SHARE_STEP")
    if value is None:
        return MAX_STEP
    try:
        step = float(value)
    except ValueError as error:
        raise spice.SimulationError(f"MAJOR_SHARE_STEP {value!r} is not a number") from error
    if not 0 < step <= MAX_STEP:
        raise spice.SimulationError(f"MAJOR_SHARE_STEP {value} is not in (0, {MAX_STEP:g}]")
    return step


def main():
    folder = spice.workdir("build/start-share").resolve()
    settings = spice.corner()
    vdd = settings["vdd"]
    step = run_step()
    header = Path(spice.header(folder)).resolve()

    # the bias bench's share deck, with its state kept
    cpu = spice.child_cpu_seconds()
    share_folder = folder / "share"
    share_folder.mkdir(exist_ok=True)
    cells = Path(spice.cells(share_folder, ["bias", "ring"])).resolve()
    nodes = bias_deck_nodes(cells)
    cycles = bias.preset_cycles()
    error, share_step, table, end_state = share_deck(header, share_folder, cycles, nodes)
    search = bias.SHARE_RAMP + bias.REFERENCE_PERIOD * (1 + cycles)
    start_state = state_at(table, nodes, search - SPAN)
    log = (share_folder / "share.log").read_text(errors="replace")
    end_op = bias.share_end(log, [f"@n.x2.{name}[ids]" for name in bias.SHARE_DEVICES])
    cpu_share = spice.child_cpu_seconds() - cpu

    # the ring's running state, then the span with the preset high and with it low
    cells = Path(spice.cells(folder, BLOCKS)).resolve()
    cpu = spice.child_cpu_seconds()
    ring_state = start_run(header, cells, folder / "start", start_state, vdd, step)
    cpu_start = spice.child_cpu_seconds() - cpu
    runs, cpu_runs = {}, {}
    for name, preset, state in (("preset", "{vdd}", start_state), ("end", "0", end_state)):
        cpu = spice.child_cpu_seconds()
        runs[name] = span_run(header, cells, folder / name, name, preset, state, ring_state, step)
        cpu_runs[name] = spice.child_cpu_seconds() - cpu

    # means at the search start
    level = vdd / 2
    means = {}
    for name, wave in runs.items():
        time, clock = wave["time"], wave[CLOCK]
        total = sum(wave[vector] for vector in SHARE)
        gain = sum(wave[vector] for vector in GAIN)
        edges = measure.crossings(time, clock, level, "rise")
        edges = edges[edges <= SPAN][-CYCLES - 1:]
        means[name] = dict(
            share=cycle_value(time, total, clock, level, SPAN),
            gain=cycle_value(time, gain, clock, level, SPAN),
            gate=cycle_value(time, wave[FILTER_NODE], clock, level, SPAN),
            footer=cycle_value(time, wave[FOOTER], clock, level, SPAN),
            vctrl=cycle_value(time, wave[CONTROL], clock, level, SPAN),
            ghz=(edges.size - 1) / (edges[-1] - edges[0]) / 1e9)
    preset, end = means["preset"], means["end"]

    # where the leakage settles the gate with the footer at the ring's mean
    cpu = spice.child_cpu_seconds()
    footer = end["footer"] / vdd
    footer_error, _, _, footer_state = share_deck(header, folder / "footer", cycles, ["x2.vbf"],
                                                  footer)
    cpu_footer = spice.child_cpu_seconds() - cpu
    shift = footer_state["x2.vbf"] - end["gate"]
    figure = ring_figure(preset["share"], end["share"], end["gain"], shift)
    gate_ci = np.interp(search, table["time"], table["v(x2.vbf)"])

    print(f"# ring fixed share at the band search with the ring oscillating in band 0 and the "
          f"loop filter in preset, schematic, corner {settings['name']}, vdd {vdd:g} V, "
          f"{settings['temp']:g} C, wire {settings['wire']:g}")
    print(f"# search {search * 1e9:g} ns after the start of a {bias.SHARE_RAMP * 1e9:g} ns supply "
          f"ramp ({cycles} cycles of preset); the last {SPAN * 1e9:g} ns run from the bias "
          f"bench's share deck state at {(search - SPAN) * 1e9:g} ns, the ring and its loads "
          f"from a {RING_START * 1e9:g} ns start run")
    print(f"# share and filter node as means over the last {CYCLES} ring periods before the "
          "search; the end run starts from the share deck's .op state with the ring's preset "
          "low and the filter's high")
    print("# run        ghz   vctrl_v  footer_v   share_ua    gate_mv    gm_ms")
    for name, values in means.items():
        print(f"# {name:7s} {values['ghz']:6.3f}   {values['vctrl']:.5f}  {values['footer']:.5f}  "
              f"{values['share'] * 1e6:9.3f}  {values['gate'] * 1e3:9.4f}  "
              f"{values['gain'] * 1e3:7.3f}")
    print(f"# share deck: footer {bias.FOOTER * vdd:.4f} V, share {end_op * 1e6:.3f} uA and gate "
          f"{end_state['x2.vbf'] * 1e3:.4f} mV at its .op, gate {gate_ci * 1e3:.4f} mV at the "
          f"search; the ring's footer moves the end share by "
          f"{(end['share'] / end_op - 1) * 100:+.3f}%, which the ratio cancels")
    print(f"# share deck with the footer at the ring's {end['footer']:.4f} V: gate "
          f"{footer_state['x2.vbf'] * 1e3:.4f} mV at its .op, {footer_error:+.4f}% at the "
          f"search; the end run's gate moved by {shift * 1e6:+.2f} uV, "
          f"{end['gain'] * shift / end['share'] * 100:+.4f}% of the share")
    print(f"bias_share_start_signed_pct = {error:+.4f}")
    print(f"ring_share_start_signed_pct = {figure:+.4f}")
    moved = figure - error
    print(f"share_moved_pct = {moved:+.4f}")
    print(f"ring_share_start_pct = {abs(figure):.4f}")
    print(f"bias_share_step_ps = {share_step * 1e12:g}")
    print(f"ring_share_step_ps = {step * 1e12:g}")
    print(f"# cpu_s by run: share deck {cpu_share:.1f}, ring start {cpu_start:.1f}, "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu_runs.items())
          + f", share deck at the ring's footer {cpu_footer:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if not abs(moved) < LIMIT:
        print(f"# the share moved by {abs(moved):.4f} points, not under {LIMIT:g}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"start share bench: {error}", file=sys.stderr)
        sys.exit(1)
