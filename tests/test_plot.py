import numpy as np
import pytest

from hamstack.eye import measure_eye
from hamstack.plot import trace_origin
from hamstack.stimulus import SETTLED_BITS, UI, prbs7


def test_traces_cross_at_half_and_one_and_a_half_ui(synthetic_eye):
    # a late sampling phase must not move the crossings off 0.5 and 1.5 UI
    eye_model = synthetic_eye(taps=(0.5,), latency=150e-12)
    output = eye_model.output()
    eye = measure_eye(eye_model.time, output, prbs7())
    eye.phase = 0.3

    bits = prbs7()
    for bit in SETTLED_BITS[:-2]:
        if bits[bit - 1] != bits[bit] and bits[bit] != bits[bit + 1]:
            origin = trace_origin(eye, bit)
            levels = np.interp(origin + np.array([0.5, 1.0, 1.5]) * UI, eye_model.time, output)
            assert levels[0] == pytest.approx(0.0, abs=0.01)
            assert abs(levels[1]) == pytest.approx(0.5, abs=0.01)
            assert levels[2] == pytest.approx(0.0, abs=0.01)
            break
    else:
        pytest.fail("no isolated bit in the settled patterns")
