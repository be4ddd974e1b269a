import numpy as np
import pytest

from conftest import shifted_edges
from hamstack import MeasureError
from hamstack.eye import LATENCY_STEPS_PER_UI, crossing_spread, edge_phases, input_levels, level_swing, measure_eye
from hamstack.stimulus import (DIFF_LEVEL, RAMP, SETTLED_BITS, T_START, UI, WINDOW_MEASURED, prbs7, prbs7_points,
                               prbs15, prbs15_window)

SETTLED = len(SETTLED_BITS)


def ramp_waveform(bits, early, late, amplitude):
    """+-amplitude bits with rising edges moved early and falling edges late, built from the bits alone."""
    times, values = [0.0], [-amplitude]
    current = -amplitude
    for index, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        if level != current:
            start = T_START + index * UI + (-early if level > current else late)
            times += [start, start + RAMP]
            values += [current, level]
            current = level
    times.append(30e-9)
    values.append(current)
    return np.array(times), np.array(values)


# KNOWN EYE
def test_height_width_crossing_of_known_eye(synthetic_eye):
    eye_model = synthetic_eye(taps=(0.4, 0.1), latency=150e-12)
    eye = measure_eye(eye_model.time, eye_model.output(), prbs7())

    # zeros are preceded by 32 ones and 31 zeros over the settled bits, ones by 32 of each
    main, post = 0.4, 0.1
    assert eye.height == pytest.approx(2 * (main - post), rel=0.01)
    assert eye.width == pytest.approx(1 - post / main * RAMP / (2 * UI), rel=0.01)
    assert eye.crossing_pct == pytest.approx(100 * (main - post / 63) / (2 * main - post / 63), rel=0.01)
    assert eye.one_level == pytest.approx(main, rel=0.01)
    assert eye.zero_level == pytest.approx(-main + post / 63, rel=0.01)
    assert eye.bit_errors == 0
    assert eye.latency == pytest.approx(150e-12 + RAMP / 2, abs=UI / LATENCY_STEPS_PER_UI)


def test_crossing_phase_half_a_bit_before_the_centre(synthetic_eye):
    # one tap: the crossing is the middle of every ramp, half a UI before the flat top's middle
    eye_model = synthetic_eye(taps=(0.5,), latency=150e-12)
    eye = measure_eye(eye_model.time, eye_model.output(), prbs7())
    assert eye.crossing_phase == pytest.approx(-0.5, abs=0.01)
    assert eye.phase == pytest.approx(0.0, abs=0.01)


def test_height_scales_with_amplitude(synthetic_eye):
    small = synthetic_eye(taps=(0.2, 0.05), latency=300e-12, stop=28.5e-9)
    eye = measure_eye(small.time, small.output(), prbs7())
    assert eye.height == pytest.approx(0.3, rel=0.01)
    assert eye.latency == pytest.approx(300e-12 + RAMP / 2, abs=UI / LATENCY_STEPS_PER_UI)


def test_raised_crossing():
    # rising edges 5 ps early and falling edges 5 ps late lift the crossing by 100 x 5 / RAMP points
    shift = 5e-12
    corners, values = ramp_waveform(prbs7(), shift, shift, 0.6)
    time = np.union1d(np.arange(0.0, 28e-9, 2e-12), corners[corners < 28e-9])
    eye = measure_eye(time, np.interp(time, corners, values), prbs7())
    assert eye.crossing_pct == pytest.approx(50 + 100 * shift / RAMP, rel=0.01)
    assert eye.height == pytest.approx(1.2, rel=0.01)
    assert eye.bit_errors == 0


def test_lowered_crossing():
    shift = 4e-12
    corners, values = ramp_waveform(prbs7(), -shift, -shift, 0.6)
    time = np.union1d(np.arange(0.0, 28e-9, 2e-12), corners[corners < 28e-9])
    eye = measure_eye(time, np.interp(time, corners, values), prbs7())
    assert eye.crossing_pct == pytest.approx(50 - 100 * shift / RAMP, rel=0.01)


# SWAPPED POLARITY
def test_swapped_polarity_gets_every_bit_wrong(synthetic_eye):
    eye_model = synthetic_eye(taps=(0.4, 0.1))
    eye = measure_eye(eye_model.time, -eye_model.output(), prbs7())
    assert eye.bit_errors == SETTLED
    assert eye.height < 0
    assert eye.height == pytest.approx(-2 * (0.4 + 0.1), rel=0.01)
    assert eye.width == 0.0


# CLOSED EYE
def test_closed_eye_reports_negative_height(synthetic_eye):
    # a third tap 3 UI late closes the eye while the main tap still sets the latency
    eye_model = synthetic_eye(taps=(0.3, 0.2, 0.0, 0.15))
    eye = measure_eye(eye_model.time, eye_model.output(), prbs7())
    assert eye.height == pytest.approx(2 * (0.3 - 0.2 - 0.15), rel=0.01)
    assert eye.latency == pytest.approx(150e-12 + RAMP / 2, abs=UI / LATENCY_STEPS_PER_UI)
    assert eye.width == 0.0


# INPUT LEVELS
def test_input_swing_and_its_sign():
    corners, emf = prbs7_points()
    time = np.union1d(np.arange(0.0, 28e-9, 2e-12), corners + 3e-12)
    pins = np.interp(time - 3e-12, corners, emf) / 2
    swing, _ = level_swing(time, pins, prbs7())
    assert swing == pytest.approx(DIFF_LEVEL, rel=0.01)
    swapped, _ = level_swing(time, -pins, prbs7())
    assert swapped == pytest.approx(-DIFF_LEVEL, rel=0.01)


def test_input_offset_of_a_frozen_level():
    corners, emf = prbs7_points()
    time = np.union1d(np.arange(0.0, 28e-9, 2e-12), corners + 3e-12)
    pins = np.interp(time - 3e-12, corners, emf) / 2
    one_level, zero_level, _ = input_levels(time, pins, prbs7())
    assert (one_level + zero_level) / 2 == pytest.approx(0.0, abs=0.005 * DIFF_LEVEL)

    # a source that starts on a bit level leaves that level frozen on the coupling capacitors
    frozen = pins + DIFF_LEVEL / 2
    one_level, zero_level, _ = input_levels(time, frozen, prbs7())
    assert (one_level + zero_level) / 2 == pytest.approx(DIFF_LEVEL / 2, rel=0.01)
    assert one_level - zero_level == pytest.approx(DIFF_LEVEL, rel=0.01)


# LIMITS OF THE WAVEFORM
def test_waveform_ending_early_fails(synthetic_eye):
    eye_model = synthetic_eye(stop=20e-9)
    with pytest.raises(MeasureError, match="before the last settled bit"):
        measure_eye(eye_model.time, eye_model.output(), prbs7())


def test_latency_beyond_the_table_fails(synthetic_eye):
    # the table stops 1 UI after the last settled bit, so a 3 UI latency cannot be found
    stop = T_START + (SETTLED_BITS[-1] + 2) * UI
    eye_model = synthetic_eye(latency=3 * UI, stop=stop)
    with pytest.raises(MeasureError, match="too early"):
        measure_eye(eye_model.time, eye_model.output(), prbs7())


def test_flat_output_fails():
    time = np.linspace(0.0, 30e-9, 3001)
    with pytest.raises(MeasureError, match="does not correlate"):
        measure_eye(time, np.full_like(time, 0.2), prbs7())


# CROSSINGS AGAINST THEIR OWN EDGES
WINDOW_BITS = prbs15_window()


@pytest.mark.parametrize("latency", [30e-12, 100e-12, 600e-12])
@pytest.mark.parametrize("late_rise", [False, True])
def test_edge_phases_known_offsets_either_edge(latency, late_rise):
    late, early = (lambda k: 1.5e-12), (lambda k: -0.5e-12)
    rising, falling = (late, early) if late_rise else (early, late)
    time, values = shifted_edges(WINDOW_BITS, latency, rising, falling)
    phases = edge_phases(time, values, WINDOW_BITS, WINDOW_MEASURED)

    edges = WINDOW_MEASURED[WINDOW_BITS[WINDOW_MEASURED] != WINDOW_BITS[WINDOW_MEASURED - 1]]
    rises = WINDOW_BITS[edges] == 1
    expected = (latency + RAMP / 2 + np.where(rises == late_rise, 1.5e-12, -0.5e-12)) / UI
    assert len(phases) == len(edges)
    assert phases == pytest.approx(expected, abs=1e-4)
    assert crossing_spread(time, values, WINDOW_BITS, WINDOW_MEASURED) == pytest.approx(2e-12 / UI, abs=1e-4)


@pytest.mark.parametrize("position", ["first", "last"])
def test_one_late_edge_sets_the_spread_wherever_it_is(position):
    edges = WINDOW_MEASURED[WINDOW_BITS[WINDOW_MEASURED] != WINDOW_BITS[WINDOW_MEASURED - 1]]
    late_edge = edges[0] if position == "first" else edges[-1]
    shift = lambda k: 3e-12 if k == late_edge else 0.0
    time, values = shifted_edges(WINDOW_BITS, 50e-12, shift, shift)
    assert crossing_spread(time, values, WINDOW_BITS, WINDOW_MEASURED) == pytest.approx(3e-12 / UI, abs=1e-4)


def test_edges_before_the_measured_bits_are_left_out():
    early = WINDOW_MEASURED[0] - 30
    shift = lambda k: -10e-12 if k < early else 0.0
    time, values = shifted_edges(WINDOW_BITS, 50e-12, shift, shift)
    assert crossing_spread(time, values, WINDOW_BITS, WINDOW_MEASURED) == pytest.approx(0.0, abs=1e-4)


def test_glitch_in_a_run_fails():
    run = WINDOW_MEASURED[0] + 30  # inside the 15 ones
    assert WINDOW_BITS[run] == WINDOW_BITS[run - 1] == 1
    time, values = shifted_edges(WINDOW_BITS, 50e-12, lambda k: 0.0, lambda k: 0.0, glitch=run)
    with pytest.raises(MeasureError, match="do not match the .* edges"):
        edge_phases(time, values, WINDOW_BITS, WINDOW_MEASURED)


def test_waveform_ending_before_the_last_edge_fails():
    time, values = shifted_edges(WINDOW_BITS, 50e-12, lambda k: 0.0, lambda k: 0.0)
    edges = WINDOW_MEASURED[WINDOW_BITS[WINDOW_MEASURED] != WINDOW_BITS[WINDOW_MEASURED - 1]]
    keep = time < T_START + edges[-1] * UI
    with pytest.raises(MeasureError, match="do not match"):
        edge_phases(time[keep], values[keep], WINDOW_BITS, WINDOW_MEASURED)


def test_other_bits_fail():
    time, values = shifted_edges(WINDOW_BITS, 50e-12, lambda k: 0.0, lambda k: 0.0)
    with pytest.raises(MeasureError, match="do not match"):
        edge_phases(time, values, 1 - prbs15()[:len(WINDOW_BITS)], WINDOW_MEASURED)


def test_measured_bits_without_edge_or_outside_the_pattern_fail():
    time, values = shifted_edges(WINDOW_BITS, 50e-12, lambda k: 0.0, lambda k: 0.0)
    run = np.arange(WINDOW_MEASURED[0] + 21, WINDOW_MEASURED[0] + 34)  # inside the 15 ones
    with pytest.raises(MeasureError, match="no edge"):
        edge_phases(time, values, WINDOW_BITS, run)
    with pytest.raises(MeasureError, match="must lie within"):
        edge_phases(time, values, WINDOW_BITS, np.arange(0, 20))
    with pytest.raises(MeasureError, match="does not cross zero"):
        edge_phases(time, np.full_like(time, 0.4), WINDOW_BITS, WINDOW_MEASURED)
