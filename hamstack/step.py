from dataclasses import dataclass

import numpy as np

from hamstack import MeasureError
from hamstack.stimulus import STEP_SPAN, T_START
from hamstack.waves import window, window_mean

LEVEL_SPAN = 0.5e-9
RING_START = 0.3e-9
RING_STOP = 1.5e-9


@dataclass
class Step:
    low: float
    high: float
    swing: float
    overshoot_pct: float
    ring_pct: float
    rise: float
    fall: float


def crossing(time, values, level, start, rising):
    first = np.searchsorted(time, start)
    above = values[first:] > level if rising else values[first:] < level
    after = np.nonzero(above)[0]
    if len(after) == 0:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"the output does not {direction} through {level:.4g} V after {start * 1e9:.4f} ns")
    index = first + after[0]
    if index == 0:
        return time[0]
    return _interpolate(time, values, index - 1, level)


def last_crossing(time, values, level, stop, rising):
    last = np.searchsorted(time, stop)
    if rising:
        passes = (values[:last - 1] <= level) & (values[1:last] > level)
    else:
        passes = (values[:last - 1] >= level) & (values[1:last] < level)
    indices = np.nonzero(passes)[0]
    if len(indices) == 0:
        raise MeasureError(f"the output does not pass {level:.4g} V before {stop * 1e9:.4f} ns")
    return _interpolate(time, values, indices[-1], level)


def _interpolate(time, values, index, level):
    left, right = values[index], values[index + 1]
    if right == left:
        return float(time[index])
    return float(time[index] + (level - left) / (right - left) * (time[index + 1] - time[index]))


def edge_times(time, values, low, swing, start, rising):
    fractions = np.array([0.2, 0.5, 0.8]) if rising else np.array([0.8, 0.5, 0.2])
    early_level, middle_level, late_level = low + fractions * swing
    middle = crossing(time, values, middle_level, start, rising)
    early = last_crossing(time, values, early_level, middle, rising)
    late = crossing(time, values, late_level, middle, rising)
    return middle, late - early


def ring(time, values, middle, swing):
    start, stop = middle + RING_START, middle + RING_STOP
    if stop > time[-1]:
        raise MeasureError(f"the ringing window ends at {stop * 1e9:.4f} ns, after the table ends")
    _, samples = window(time, values, start, stop)
    return 100.0 * (samples.max() - samples.min()) / swing


def measure_step(time, values):
    rise_start = T_START + STEP_SPAN
    fall_start = T_START + 2 * STEP_SPAN
    low = window_mean(time, values, rise_start - LEVEL_SPAN, rise_start)
    high = window_mean(time, values, fall_start - LEVEL_SPAN, fall_start)
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"the settled high level {high:.4g} V is not above the low level {low:.4g} V")

    rise_middle, rise = edge_times(time, values, low, swing, rise_start, rising=True)
    fall_middle, fall = edge_times(time, values, low, swing, fall_start, rising=False)
    if rise_middle >= fall_start:
        raise MeasureError("the rising edge comes after the falling stimulus edge")

    _, after_rise = window(time, values, rise_start, fall_start)
    _, after_fall = window(time, values, fall_start, time[-1])
    overshoot = max(after_rise.max() - high, low - after_fall.min())
    ring_pct = max(ring(time, values, rise_middle, swing), ring(time, values, fall_middle, swing))
    return Step(low, high, swing, 100.0 * overshoot / swing, ring_pct, rise, fall)
