from dataclasses import dataclass

import numpy as np

from hamstack import MeasureError
from hamstack.stimulus import SETTLED_BITS, T_START, UI

LATENCY_MAX_UI = 20
LATENCY_STEPS_PER_UI = 64
PHASE_STEPS = 512
TIE_TOLERANCE = 1e-9


@dataclass
class Eye:
    latency: float  # s
    phase: float  # UI from the bit centre
    height: float  # V
    width: float  # UI
    crossing_pct: float
    crossing_phase: float  # UI from the bit centre, the crossing before the eye
    bit_errors: int
    one_level: float
    zero_level: float
    polarity: int


def sample(time, values, times):
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"sampling needs {times.min() * 1e9:.4f} to {times.max() * 1e9:.4f} ns, "
                           f"the waveform holds {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
    return np.interp(times, time, values)


def centre_times(latency, phase, indices=SETTLED_BITS):
    return T_START + latency + (np.asarray(indices) + 0.5 + phase) * UI


def middle_of_best(scores):
    """Index of the maximum; a flat top gives its middle rather than its first point."""
    best = scores.max()
    peak = int(np.argmax(scores))
    tied = scores >= best - TIE_TOLERANCE * max(abs(best), 1e-30)
    first = peak
    while first > 0 and tied[first - 1]:
        first -= 1
    last = peak
    while last < len(scores) - 1 and tied[last + 1]:
        last += 1
    return (first + last) / 2


# LATENCY
def correlation(time, values, bits, delays):
    signs = 2.0 * bits[SETTLED_BITS] - 1.0
    samples = np.interp(centre_times(delays[:, None], 0.0), time, values)
    samples = samples - samples.mean(axis=1, keepdims=True)
    return samples @ signs


def find_latency(time, values, bits):
    """Delay of the strongest correlation, either sign, with the bit sequence at the bit centres."""
    delays = np.arange(LATENCY_MAX_UI * LATENCY_STEPS_PER_UI + 1) * UI / LATENCY_STEPS_PER_UI
    covered = T_START + delays + (SETTLED_BITS[-1] + 1) * UI <= time[-1]
    if not covered.any():
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.4f} ns, before the last settled bit")
    delays = delays[covered]
    scores = correlation(time, values, bits, delays)
    strength = np.abs(scores)
    if strength.max() <= 1e-9 * len(SETTLED_BITS) * np.abs(values).max():
        raise MeasureError("the waveform does not correlate with the bit sequence")

    position = middle_of_best(strength)
    latency = float(np.interp(position, np.arange(len(delays)), delays))
    polarity = 1 if scores[int(round(position))] > 0 else -1

    # a search cut short by the end of the table may have missed the real peak
    if not covered.all() and latency > delays[-1] - UI:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.4f} ns, too early to find the latency")
    return latency, polarity


# EYE
def opening(samples, ones):
    return samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)


def positive_fraction(phases, values):
    total = 0.0
    for left, right, low, high in zip(phases[:-1], phases[1:], values[:-1], values[1:]):
        if low > 0 and high > 0:
            total += right - left
        elif low > 0 or high > 0:
            total += (right - left) * max(low, high) / abs(high - low)
    return total / (phases[-1] - phases[0])


def crossing_level(time, values, bits, latency, phase):
    """Level and phase where the mean rising and mean falling traces meet before the eye centre."""
    indices = SETTLED_BITS
    previous = bits[indices - 1]
    current = bits[indices]
    rising = indices[(previous == 0) & (current == 1)]
    falling = indices[(previous == 1) & (current == 0)]
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the settled bits hold no rising or no falling transition")

    steps = np.linspace(0.0, 1.0, PHASE_STEPS + 1)
    start = latency + (phase - 1.0) * UI
    rise = sample(time, values, centre_times(start + steps[:, None] * UI, 0.0, rising)).mean(axis=1)
    fall = sample(time, values, centre_times(start + steps[:, None] * UI, 0.0, falling)).mean(axis=1)

    difference = rise - fall
    changes = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(changes) == 0:
        raise MeasureError("the rising and falling traces do not cross")
    index = changes[np.argmin(np.abs(steps[changes] - 0.5))]
    left, right = difference[index], difference[index + 1]
    fraction = left / (left - right) if left != right else 0.0
    level_rise = rise[index] + fraction * (rise[index + 1] - rise[index])
    level_fall = fall[index] + fraction * (fall[index + 1] - fall[index])
    crossing_phase = phase - 1.0 + steps[index] + fraction * (steps[index + 1] - steps[index])
    return 0.5 * (level_rise + level_fall), crossing_phase


def measure_eye(time, values, bits):
    """Eye of a differential output against its known bit sequence.

    The centre is searched on the output as the correlation sees it, so an
    inverted output is sampled in the middle of its own eye and every bit
    comes out wrong while the height stays negative.
    """
    bits = np.asarray(bits)
    latency, polarity = find_latency(time, values, bits)
    ones = bits[SETTLED_BITS] == 1
    if ones.all() or not ones.any():
        raise MeasureError("the settled bits are not a mix of ones and zeros")

    phases = np.linspace(-0.5, 0.5, PHASE_STEPS + 1)
    samples = sample(time, values, centre_times(latency, phases[:, None]))
    inner = opening(samples, ones)
    phase = float(np.interp(middle_of_best(opening(polarity * samples, ones)), np.arange(len(phases)), phases))

    centre = sample(time, values, centre_times(latency, phase))
    height = float(opening(centre[None, :], ones)[0])
    width = positive_fraction(phases, inner)
    errors = int(np.count_nonzero((centre > 0) != ones))
    one_level = float(centre[ones].mean())
    zero_level = float(centre[~ones].mean())
    if one_level == zero_level:
        raise MeasureError("the one and zero levels are equal")

    cross, crossing_phase = crossing_level(time, values, bits, latency, phase)
    crossing_pct = 100.0 * (cross - zero_level) / (one_level - zero_level)
    return Eye(latency, phase, height, width, crossing_pct, crossing_phase, errors, one_level, zero_level, polarity)


def input_levels(time, values, bits):
    """Mean of the ones and mean of the zeros at the bit centres, after the own latency."""
    bits = np.asarray(bits)
    latency, _ = find_latency(time, values, bits)
    ones = bits[SETTLED_BITS] == 1
    centre = sample(time, values, centre_times(latency, 0.0))
    return float(centre[ones].mean()), float(centre[~ones].mean()), latency


def level_swing(time, values, bits):
    """Mean of the ones minus mean of the zeros at the bit centres, after the own latency."""
    one_level, zero_level, latency = input_levels(time, values, bits)
    return one_level - zero_level, latency


# CROSSINGS
def zero_crossings(time, values):
    """Crossing times through zero, by linear interpolation, and the slope at each."""
    negative = values < 0
    index = np.nonzero(negative[:-1] != negative[1:])[0]
    step = time[index + 1] - time[index]
    slope = (values[index + 1] - values[index]) / step
    return time[index] - values[index] / slope, slope


def edge_phases(time, values, bits, measured):
    """UI from its own bit start to the zero crossing of every edge among the measured bits.

    Bit k starts at T_START + k UI. The crossings are matched to the edges at the one
    whole-UI latency for which every measured edge has exactly one crossing, so a missing
    or doubled crossing fails.
    """
    bits = np.asarray(bits)
    measured = np.asarray(measured)
    if len(measured) == 0 or measured[0] < 1 or measured[-1] >= len(bits):
        raise MeasureError(f"the measured bits must lie within bits 1 to {len(bits) - 1} of the pattern")
    edges = measured[bits[measured] != bits[measured - 1]]
    if len(edges) == 0:
        raise MeasureError("the measured bits hold no edge")

    crossings, _ = zero_crossings(time, values)
    if len(crossings) == 0:
        raise MeasureError("the waveform does not cross zero")
    position = (crossings - T_START) / UI

    # phases within one UI, taken about their circular mean so that no cluster wraps
    centre = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)
    index = np.round(position - centre).astype(int)
    for lag in range(LATENCY_MAX_UI + 1):
        chosen = (index - lag >= measured[0]) & (index - lag <= measured[-1])
        if np.array_equal(index[chosen] - lag, edges):
            return position[chosen] - edges
    raise MeasureError(f"the zero crossings do not match the {len(edges)} edges of bits {measured[0]} to "
                       f"{measured[-1]} at any latency up to {LATENCY_MAX_UI} UI")


def crossing_spread(time, values, bits, measured):
    """Peak-to-peak spread in UI of the measured edges' crossings, each against its own edge."""
    phases = edge_phases(time, values, bits, measured)
    return float(phases.max() - phases.min())
