import math

import numpy as np
import pytest

from major import measure, phases, pumpmap, spice

PERIOD = 250e-12
AMPLITUDE = 0.35
LEVEL = 0.35
T = np.arange(0.0, 4 * PERIOD + 20e-12, 0.05e-12)
SHIFT = 10e-12

# each line's delay from its ideal place k T / 8
DELAYS = np.array([0.0, 0.5, 0.0, 0.0, -1.0, 0.0, 0.0, 0.2]) * 1e-12


def lines(delays=DELAYS, t=T, shift=SHIFT):
    """Sines about LEVEL, rising through it at k T / 8 + delay + shift."""
    return [LEVEL + AMPLITUDE * np.sin(2 * math.pi * (t - k * PERIOD / 8 - d - shift) / PERIOD)
            for k, d in enumerate(delays)]


# spacing

def test_known_spacing_on_rising_and_falling_edges():
    expected = np.diff(np.append(DELAYS, DELAYS[0]))
    for edge in ("rise", "fall"):
        rows = phases.cycle_edges(T, lines(), LEVEL, edge)
        assert rows.shape == ((4, 9) if edge == "rise" else (3, 9))
        errors = phases.spacing_errors(rows)
        assert errors == pytest.approx(np.tile(expected, (len(rows), 1)), abs=0.005e-12)
        assert phases.worst_error(rows) == pytest.approx(1e-12, abs=0.005e-12)


def test_even_lines_have_no_error():
    rows = phases.cycle_edges(T, lines(np.zeros(8)), LEVEL, "rise")
    assert phases.worst_error(rows) < 0.005e-12
    assert rows[:, -1] - rows[:, 0] == pytest.approx([PERIOD] * 4, abs=0.005e-12)


def test_swapped_lines_show_two_eighths():
    waves = lines(np.zeros(8))
    waves[2], waves[3] = waves[3], waves[2]
    errors = phases.spacing_errors(phases.cycle_edges(T, waves, LEVEL, "rise"))
    assert errors[0] == pytest.approx([0, PERIOD / 8, -PERIOD / 4, PERIOD / 8, 0, 0, 0, 0],
                                      abs=0.005e-12)
    assert phases.worst_error(phases.cycle_edges(T, waves, LEVEL, "rise")) == \
        pytest.approx(PERIOD / 4, abs=0.005e-12)


def test_ph7_to_ph0_pair_is_judged():
    delays = np.zeros(8)
    delays[7] = 2e-12
    errors = phases.spacing_errors(phases.cycle_edges(T, lines(delays), LEVEL, "fall"))
    assert errors[-1, -1] == pytest.approx(-2e-12, abs=0.005e-12)
    assert errors[-1, -2] == pytest.approx(2e-12, abs=0.005e-12)


def test_phase_offsets_drop_a_common_delay():
    rows = phases.cycle_edges(T, lines(shift=7e-12), LEVEL, "rise")
    offsets = phases.phase_offsets(rows)[-1]
    assert offsets == pytest.approx(DELAYS - DELAYS.mean(), abs=0.005e-12)


def test_phase_sigma_over_seeds():
    offsets = np.zeros((3, 8))
    offsets[:, 2] = [-1e-12, 0.0, 1e-12]
    offsets[:, 5] = [0.0, 2e-12, 4e-12]
    sigma = phases.phase_sigma(offsets)
    assert sigma[2] == pytest.approx(1e-12)
    assert sigma[5] == pytest.approx(2e-12)
    assert sigma[0] == 0


def test_settled_gives_the_change_between_the_last_two_cycles():
    rows = phases.cycle_edges(T, lines(), LEVEL, "rise")
    moved = rows.copy()
    moved[-1, 3] += 0.05e-12
    kept, change = phases.settled(moved)
    assert kept.shape == (2, 9)
    assert change == pytest.approx(0.05e-12, abs=0.005e-12)
    moved = rows.copy()
    moved[-2, 3] += 0.05e-12
    assert phases.settled(moved)[1] == pytest.approx(0.05e-12, abs=0.005e-12)


# duty cycle and threshold

def test_duty_cycle_of_a_sine_above_half_its_amplitude():
    wave = lines(np.zeros(8))[0]
    duty = phases.duty_cycles(T, wave, LEVEL + AMPLITUDE / 2)
    assert duty == pytest.approx([1 / 3] * duty.size, abs=1e-4)
    duty = phases.duty_cycles(T, wave, LEVEL - AMPLITUDE / 2)
    assert duty == pytest.approx([2 / 3] * duty.size, abs=1e-4)


def test_switching_threshold_of_a_clipped_inverter():
    vin = np.linspace(0, 0.8, 1601)
    vout = np.clip(3.5 - 10 * vin, 0, 0.7)
    assert phases.switching_threshold(vin, vout) == pytest.approx(3.5 / 11, abs=1e-6)


# worst of several

@pytest.mark.parametrize("values, expected", [([1.0, 3.0], (1, 3.0)), ([3.0, 1.0], (0, 3.0))])
def test_worst_picks_the_largest_in_either_order(values, expected):
    assert phases.worst(values) == expected


@pytest.mark.parametrize("duty, expected", [([0.52, 0.45], 0.45), ([0.45, 0.52], 0.45),
                                            ([0.56, 0.47], 0.56), ([0.47, 0.56], 0.56)])
def test_duty_farthest_from_half_in_either_order(duty, expected):
    assert phases.farthest_from_half(duty) == expected


def test_worst_error_over_rows_in_either_order():
    rows = phases.cycle_edges(T, lines(), LEVEL, "rise")
    bigger = rows.copy()
    bigger[0, 4] -= 1e-12
    assert phases.worst_error(bigger) == pytest.approx(2e-12, abs=0.005e-12)
    assert phases.worst_error(bigger[::-1]) == pytest.approx(2e-12, abs=0.005e-12)


# retune

def test_retune_moves_vctrl_towards_the_target():
    assert phases.retuned(0.35, 3.9e9, 4e9, 5e9) == pytest.approx(0.37)
    assert phases.retuned(0.35, 4.1e9, 4e9, 5e9) == pytest.approx(0.33)


# missing and garbled input

def test_a_line_that_stops_fails():
    waves = lines()
    waves[5] = np.full(T.size, 0.1)
    with pytest.raises(measure.MeasureError, match="ph5"):
        phases.cycle_edges(T, waves, LEVEL, "rise")


def test_a_glitching_line_fails():
    waves = lines()
    glitch = (T > 1.6 * PERIOD) & (T < 1.61 * PERIOD)
    waves[3] = np.where(glitch, 0.0, waves[3])
    with pytest.raises(measure.MeasureError, match="ph3"):
        phases.cycle_edges(T, waves, LEVEL, "fall")


@pytest.mark.parametrize("waves", [None, lines()[:7]])
def test_missing_lines_fail(waves):
    with pytest.raises(measure.MeasureError):
        phases.cycle_edges(T, waves, LEVEL, "rise")


def test_garbled_input_fails():
    waves = lines()
    waves[1] = waves[1].copy()
    waves[1][100] = np.nan
    with pytest.raises(measure.MeasureError):
        phases.cycle_edges(T, waves, LEVEL, "rise")
    with pytest.raises(measure.MeasureError):
        phases.cycle_edges(T[:-1], lines(), LEVEL, "rise")
    with pytest.raises(measure.MeasureError):
        phases.cycle_edges(T, lines(), LEVEL, "both")
    with pytest.raises(measure.MeasureError):
        phases.cycle_edges(T, lines(), "high", "rise")


def test_too_short_a_run_fails():
    short = T[T < 0.8 * PERIOD]
    with pytest.raises(measure.MeasureError, match="whole cycle"):
        phases.cycle_edges(short, lines(t=short), LEVEL, "rise")
    rows = phases.cycle_edges(T, lines(), LEVEL, "rise")
    with pytest.raises(measure.MeasureError):
        phases.settled(rows[:1])
    with pytest.raises(measure.MeasureError):
        phases.spacing_errors(rows[:, :8])
    with pytest.raises(measure.MeasureError):
        phases.phase_sigma(np.zeros((1, 8)))


def test_bad_duty_and_threshold_inputs_fail():
    with pytest.raises(measure.MeasureError):
        phases.duty_cycles(T, np.full(T.size, 0.7), LEVEL)
    with pytest.raises(measure.MeasureError):
        phases.farthest_from_half([0.5, 1.2])
    vin = np.linspace(0, 0.8, 101)
    with pytest.raises(measure.MeasureError):
        phases.switching_threshold(vin, np.full(vin.size, 0.9))
    with pytest.raises(measure.MeasureError):
        phases.switching_threshold(vin[::-1], np.clip(3.5 - 10 * vin, 0, 0.7))
    with pytest.raises(measure.MeasureError):
        phases.retuned(0.35, 3.9e9, 4e9, -5e9)
    with pytest.raises(measure.MeasureError):
        phases.worst([])


# mismatched copies

NESTED = """.subckt outer a b vdd vss
xinner a mid vdd vss inner $ the inner stage
Nm1 b mid vss vss nmos_rvt l=20n nfin=4
.ends
"""


def test_copy_renames_instances_and_offsets_transistors():
    lines = pumpmap.subcircuit(NESTED, "outer")
    copy = phases.copy_with_mismatch(lines, "outer_copy", 5, {"inner": "inner_copy"})
    assert copy[0].split()[1] == "outer_copy"
    assert any(line.split() == ["xinner", "a", "mid", "vdd", "vss", "inner_copy"] for line in copy)
    drawn = [line for line in copy if line.startswith("Nm1")]
    assert len(drawn) == 1 and "delvtrand=" in drawn[0]
    with pytest.raises(pumpmap.NetlistError, match="no copy"):
        phases.copy_with_mismatch(lines, "outer_copy", 5)


def test_copies_offset_every_transistor_by_seed():
    netlist = "\n".join((spice.ROOT / "ip" / f"{cell}.sp").read_text()
                        for cell in ("ring", "tap", "phase_buffer"))
    first = phases.copies(netlist, 1)
    transistors = [line for line in first.splitlines() if line.startswith(("N", "n"))]
    assert len(transistors) == 123
    assert all("delvtrand=" in line for line in transistors)
    assert phases.copies(netlist, 1) == first
    assert phases.copies(netlist, 2) != first
    names = [line.split()[1] for line in first.splitlines() if line.startswith(".subckt")]
    assert names == (["ring_copy", "ring_starve_copy"]
                     + [f"{cell}_copy{k}" for k in range(8) for cell in ("phase_buffer", "tap")])
    plain = phases.copies(netlist, 1, sigma=0.0)
    values = [float(word.split("=")[1]) for line in plain.splitlines()
              for word in line.split() if word.startswith("delvtrand=")]
    assert len(values) == 123 and not any(values)
    with pytest.raises(pumpmap.NetlistError):
        phases.copies(netlist, 0)


# start of the mismatched runs

def test_start_lines_from_the_last_point():
    vectors = {"time": [0, 1], "v(n0)": [0.1, 0.7], "v(xring.vbot)": [0.2, 0.25],
               "v(ibias)": [0.3, 0.31], "v(n.xring.nm0#di)": [0, 0.1], "i(vsup)": [1, 2]}
    state = phases.start_state(vectors)
    assert state == {"n0": 0.7, "xring.vbot": 0.25, "ibias": 0.31}
    text = phases.start_lines(state, ("ibias",), {"n0": 0.5})
    assert text.splitlines() == [".ic v(n0)=0.5", ".ic v(xring.vbot)=0.25",
                                 ".nodeset v(ibias)=0.31"]
    with pytest.raises(measure.MeasureError):
        phases.start_lines(state, ("vctrl",))
    with pytest.raises(measure.MeasureError):
        phases.start_state({"v(n0)": [0.1, float("nan")]})
    with pytest.raises(measure.MeasureError):
        phases.start_state({"i(vsup)": [1, 2]})


def test_mean_period_from_a_run_of_little_more_than_a_cycle():
    short = T[T < 1.3 * PERIOD]
    assert phases.mean_period(short, lines(t=short), LEVEL) == pytest.approx(PERIOD, abs=0.005e-12)
    tiny = T[T < 0.5 * PERIOD]
    with pytest.raises(measure.MeasureError, match="two rising edges"):
        phases.mean_period(tiny, lines(t=tiny), LEVEL)


def test_secant_through_two_points():
    assert phases.secant((0.35, 3.5e9), (0.45, 4.1e9), 4e9) == pytest.approx(0.43333333)
    assert phases.secant((0.45, 4.1e9), (0.35, 3.5e9), 4e9) == pytest.approx(0.43333333)
    with pytest.raises(measure.MeasureError):
        phases.secant((0.35, 4.1e9), (0.45, 3.5e9), 4e9)
    with pytest.raises(measure.MeasureError):
        phases.secant((0.35, 4.1e9), (0.35, 3.5e9), 4e9)
