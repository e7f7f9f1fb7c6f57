import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfd  # noqa: E402
from major import spice  # noqa: E402


# dead-zone runs of the pfd bench

def test_schedule_puts_the_lagging_clock_an_offset_late():
    period, starts, ref, fbk = pfd.schedule([300e-12, -200e-12])
    assert period == pytest.approx(600e-12 + pfd.GAP)
    np.testing.assert_allclose(starts, [1.5 * period, 2.5 * period])
    np.testing.assert_allclose(ref, [0.5 * period, 1.5 * period, 2.5 * period + 200e-12])
    np.testing.assert_allclose(fbk, [0.5 * period, 1.5 * period + 300e-12, 2.5 * period])


def test_schedule_leaves_each_clock_low_before_it_rises():
    offsets = [850e-12, -850e-12, 100e-12, -700e-12]
    period, _, ref, fbk = pfd.schedule(offsets)
    for edges in (ref, fbk):
        lows = np.diff(edges) - period / 2
        assert lows.min() == pytest.approx(pfd.GAP / 2)


def output_table(starts, period, up, dn):
    t = np.arange(0, starts[-1] + period, 1e-12)
    table = {"time": t, "v(up)": np.zeros(t.size), "v(dn)": np.zeros(t.size)}
    for start, (up_peak, dn_peak) in zip(starts, zip(up, dn)):
        pulse = (t > start + 300e-12) & (t < start + 320e-12)
        table["v(up)"][pulse] = up_peak
        table["v(dn)"][pulse] = dn_peak
    return table


@pytest.mark.parametrize("up, dn, expected", [
    ([0.5, 0.0], [0.0, 0.2], [False, True]),
    ([0.2, 0.0], [0.0, 0.5], [True, False]),
])
def test_quiet_reads_each_cycle_of_the_schedule(up, dn, expected):
    period, starts, _, _ = pfd.schedule([330e-12, -330e-12])
    table = output_table(starts, period, up, dn)
    assert list(pfd.quiet(table, starts, 0.7, period)) == expected


def test_quiet_fails_on_a_short_run():
    period, starts, _, _ = pfd.schedule([330e-12, -330e-12])
    table = output_table(starts[:1], period, [0.0], [0.0])
    table = {name: values[table["time"] < starts[1] - period] for name, values in table.items()}
    with pytest.raises(spice.SimulationError):
        pfd.quiet(table, starts, 0.7, period)
