import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ssblocks  # noqa: E402
from major import measure  # noqa: E402

TIME = np.arange(0, 114e-9, 10e-12)
START = ssblocks.SETTLE * ssblocks.TREF
END = (ssblocks.SETTLE + ssblocks.POINTS) * ssblocks.TREF


def test_bias_current_ignores_the_start():
    current = np.where(TIME < START, 2e-6, 10e-6)
    assert ssblocks.bias_current({"time": TIME, "i(vbias)": current}) == pytest.approx(10e-6, rel=1e-3)


def test_bias_current_is_the_mean_over_the_sweep():
    # a ramp from 4 to 12 uA over the sweep averages 8 uA
    current = np.interp(TIME, [START, END], [4e-6, 12e-6])
    assert ssblocks.bias_current({"time": TIME, "i(vbias)": current}) == pytest.approx(8e-6, rel=1e-3)


@pytest.mark.parametrize("table", [
    {"time": TIME},
    {"time": TIME, "i(vbias)": np.where(TIME > 50e-9, np.nan, 10e-6)},
    {"time": TIME[TIME < START], "i(vbias)": np.full((TIME < START).sum(), 10e-6)},
    {"time": TIME, "i(vbias)": np.full(TIME.size - 1, 10e-6)},
])
def test_garbled_bias_current_fails(table):
    with pytest.raises(measure.MeasureError):
        ssblocks.bias_current(table)
