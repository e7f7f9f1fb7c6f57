import math

import numpy as np
import pytest

from major import measure
from major.measure import MeasureError

FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY


def node(rise, fall, low=0.15, high=0.7, cycles=12, step=0.25e-12):
    # the node waveform of model/behavioural/ring_fitted.sp
    t = np.arange(0, cycles * PERIOD, step)
    theta = 2 * math.pi * FREQUENCY * t
    sharpness = (rise + fall + (rise - fall) * np.cos(theta)) / 2
    return t, low + (high - low) / 2 * (1 + np.tanh(sharpness * np.sin(theta)))


# node_shape and edge_sharpness

@pytest.mark.parametrize("rise, fall", [(8.0, 4.0), (4.0, 8.0)])
def test_node_shape_recovers_the_fitted_ring(rise, fall):
    shape = measure.node_shape(*node(rise, fall))
    assert shape["low"] == pytest.approx(0.15, abs=2e-3)
    assert shape["high"] == pytest.approx(0.7, abs=2e-3)
    assert shape["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert measure.edge_sharpness(shape["rise"], shape["period"]) == pytest.approx(rise, rel=0.03)
    assert measure.edge_sharpness(shape["fall"], shape["period"]) == pytest.approx(fall, rel=0.03)


def test_node_shape_of_a_ramp():
    # 0 to 0.7 V in 50 ps each way, flat 75 ps at each level, so 20-80% takes 30 ps
    t = np.arange(0, 10 * PERIOD, 0.5e-12)
    v = np.interp(t % PERIOD, [0, 50e-12, 125e-12, 175e-12, PERIOD], [0, 0.7, 0.7, 0, 0])
    shape = measure.node_shape(t, v)
    assert (shape["low"], shape["high"]) == (pytest.approx(0.0, abs=1e-6), pytest.approx(0.7))
    assert shape["rise"] == pytest.approx(30e-12, abs=0.1e-12)
    assert shape["fall"] == pytest.approx(30e-12, abs=0.1e-12)


def test_node_shape_bad_input():
    t, v = node(6.0, 6.0)
    with pytest.raises(MeasureError):
        measure.node_shape(t, np.full_like(t, 0.3))
    with pytest.raises(MeasureError):
        measure.node_shape(t[:-1], v)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.node_shape(t, v)
    with pytest.raises(MeasureError):
        measure.node_shape(None, v)


def test_edge_sharpness_known_value():
    assert measure.edge_sharpness(PERIOD / 4, PERIOD) == pytest.approx(
        math.atanh(0.6) / math.sin(math.pi / 4))
    # a faster edge needs a larger sharpness
    assert measure.edge_sharpness(10e-12, PERIOD) > 2 * measure.edge_sharpness(25e-12, PERIOD)


@pytest.mark.parametrize("transition", [0.0, -5e-12, PERIOD / 2, "x", math.nan])
def test_edge_sharpness_bad_input(transition):
    with pytest.raises(MeasureError):
        measure.edge_sharpness(transition, PERIOD)
