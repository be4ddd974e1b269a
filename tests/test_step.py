from functools import partial

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import FALL_AT, STEP_TIME, edges, first_order, overshoot, second_order
from hamstack import MeasureError
from hamstack.step import RING_START, RING_STOP, measure_step


def reference_ring(response):
    """Peak-to-peak of a unit response over the ringing window, on a 10 fs grid."""
    middle = brentq(lambda elapsed: response(elapsed) - 0.5, 0.0, 200e-12)
    elapsed = np.arange(middle + RING_START, middle + RING_STOP, 10e-15)
    samples = response(elapsed)
    return 100 * (samples.max() - samples.min())


def reference_edge(response):
    early = brentq(lambda elapsed: response(elapsed) - 0.2, 0.0, 200e-12)
    late = brentq(lambda elapsed: response(elapsed) - 0.8, 0.0, 200e-12)
    return late - early


# SECOND ORDER
@pytest.mark.parametrize("rise_damping, fall_damping", [(0.3, 0.5), (0.5, 0.3)])
def test_overshoot_ring_and_edges(rise_damping, fall_damping):
    rise = partial(second_order, damping=rise_damping, frequency=3.5e9)
    fall = partial(second_order, damping=fall_damping, frequency=5e9)
    step = measure_step(STEP_TIME, edges(STEP_TIME, -0.8, 0.9, rise, fall))

    assert step.swing == pytest.approx(1.7, rel=0.01)
    assert step.overshoot_pct == pytest.approx(overshoot(min(rise_damping, fall_damping)), rel=0.01)
    worst_ring = max(reference_ring(rise), reference_ring(fall))
    assert step.ring_pct == pytest.approx(worst_ring, rel=0.01)
    assert step.rise * 1e12 == pytest.approx(reference_edge(rise) * 1e12, rel=0.01)
    assert step.fall * 1e12 == pytest.approx(reference_edge(fall) * 1e12, rel=0.01)


# FIRST ORDER
def test_edges_are_not_swapped():
    rise = partial(first_order, tau=15e-12)
    fall = partial(first_order, tau=30e-12)
    step = measure_step(STEP_TIME, edges(STEP_TIME, -0.5, 0.5, rise, fall))
    assert step.rise == pytest.approx(15e-12 * np.log(4), rel=0.01)
    assert step.fall == pytest.approx(30e-12 * np.log(4), rel=0.01)
    assert step.swing == pytest.approx(1.0, rel=0.01)
    assert abs(step.overshoot_pct) < 0.01
    assert step.ring_pct < 0.01


def test_inverted_step_fails():
    rise = partial(first_order, tau=15e-12)
    with pytest.raises(MeasureError, match="not above"):
        measure_step(STEP_TIME, -edges(STEP_TIME, -0.5, 0.5, rise, rise))


def test_short_table_fails():
    rise = partial(first_order, tau=15e-12)
    short = STEP_TIME[STEP_TIME < FALL_AT + 1e-9]
    with pytest.raises(MeasureError, match="ringing window"):
        measure_step(short, edges(short, -0.5, 0.5, rise, rise))
