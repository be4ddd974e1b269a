import json
import math
from dataclasses import dataclass, field
from numbers import Real

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares
from scipy.signal import cont2discrete, sosfilt, sosfilt_zi, zpk2sos

from hamstack import MeasureError
from hamstack.eye import crossing_spread, measure_eye, zero_crossings
from hamstack.stimulus import (DIFF_LEVEL, RAMP, T_START, UI, WINDOW_MEASURED, bit_points, emf_points, prbs7,
                               prbs7_points, prbs15, prbs15_window, window_stop)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# RATIONAL FIT
FIT_BAND_DB = 20.0
FIT_ERROR_DB = 0.5
FIT_ERROR_DEG = 5.0
MAX_POLES = 6
MIN_BAND_POINTS = 10
LINEAR_ITERATIONS = 30
DELAY_STEPS = 41
REFINED_STARTS = 2
GAIN_FREQUENCY = 100e6  # also the edge below which roots are self-heating
GAIN_TOLERANCE = 0.02  # params gain against the ac table at 100 MHz

# WAVEFORMS
STEPS_PER_UI = 64
STEP = UI / STEPS_PER_UI
PRBS7_STOP = 27.6e-9  # the eye bench's transient stop
SETTLING_TIME_CONSTANTS = 30
SEARCH_UI = 8
PULSE_UI = 8
EYE_TRACES = 128

# JITTER AGAINST THE TRANSISTORS' PRBS15 WINDOW
DJ_WINDOW_SHARE = 0.25
DJ_WINDOW_FLOOR_UI = 0.003

# STATIC LEVELS
STATES = ("one", "zero")
SIDES = ("p", "n")
NODES = ("outp", "outn", "b3p", "b2p", "x2p", "x1p", "b3n", "b2n", "x2n", "x1n",
         "tail", "vx3", "vx2", "pdp", "pdn", "swp", "swn", "vcc")
SUPPLY_ENDS = (4.3, 4.7)
MIN_SEEDS = 2


def factors(freq, zeros, poles):
    """Product of (1 - s/zero) over (1 - s/pole), unity at DC."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    value = np.ones_like(s)
    for zero in zeros:
        value = value * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    return value


@dataclass
class Fit:
    zeros: np.ndarray  # rad/s, shaping
    poles: np.ndarray  # rad/s, shaping
    dc: float  # V/V, signed
    delay: float  # s, fitted and then dropped
    error_db: float
    error_deg: float
    band_hz: float  # top of the fitted band
    slow_zeros: np.ndarray = field(default_factory=lambda: np.array([]))  # rad/s, fitted and then dropped
    slow_poles: np.ndarray = field(default_factory=lambda: np.array([]))

    def shape(self, freq):
        """Normalised shaping response without the delay and the slow pairs."""
        return factors(freq, self.zeros, self.poles)

    def response(self, freq):
        """The whole fit, as compared with the ac table."""
        freq = np.asarray(freq, dtype=float)
        slow = factors(freq, self.slow_zeros, self.slow_poles)
        return self.dc * slow * self.shape(freq) * np.exp(-2j * np.pi * freq * self.delay)


@dataclass
class Pattern:
    time: np.ndarray
    values: np.ndarray
    bits: np.ndarray
    first: int  # sample of the period's first bit start
    offset: int  # samples from a bit start to the eye centre
    height: float  # V, eye at the centre
    settled: float  # V, limiter output for a settled bit
    pulse: np.ndarray  # normalised, sampled from a bit start

    @property
    def centre(self):
        return self.first + self.offset

    @property
    def period(self):
        """One settled period from an eye centre, closed by the next centre."""
        return slice(self.centre, self.centre + len(self.bits) * STEPS_PER_UI + 1)

    @property
    def main_cursor(self):
        return 2 * self.settled * self.pulse[self.offset]


@dataclass
class Stress:
    side: str
    top: float
    middle: float
    pair: float
    k3: float
    k2: float

    @property
    def peak(self):
        return max(self.top, self.middle, self.pair)


@dataclass
class Result:
    figures: dict
    curves: dict


# PARAMS
def read_params(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the model parameters ({error})") from error
    if not isinstance(params, dict):
        raise MeasureError(f"{path}: the model parameters are not a JSON object")
    return params


def lookup(params, path):
    value = params
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise MeasureError(f"params: {path} is missing")
        value = value[key]
    return value


def finite(value, path):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasureError(f"params: {path} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"params: {path} is not finite")
    return float(value)


def number(params, path):
    return finite(lookup(params, path), path)


def positive(params, path):
    value = number(params, path)
    if value <= 0:
        raise MeasureError(f"params: {path} = {value:g} must be positive")
    return value


def array(params, path, length=None):
    values = lookup(params, path)
    if isinstance(values, np.ndarray) and values.ndim == 1:
        values = values.tolist()
    if not isinstance(values, (list, tuple)):
        raise MeasureError(f"params: {path} is not a list")
    if not values:
        raise MeasureError(f"params: {path} is empty")
    values = np.array([finite(value, path) for value in values])
    if length is not None and len(values) != length:
        raise MeasureError(f"params: {path} holds {len(values)} values, expected {length}")
    return values


def frequencies(params, path):
    freq = array(params, path)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"params: {path} must be positive and rising")
    return freq


def states(params, path):
    levels = {}
    for state in STATES:
        levels[state] = {node: number(params, f"{path}.{state}.{node}") for node in NODES}
    return levels


def supply_swings(params):
    swings = lookup(params, "supply_swing_v")
    if not isinstance(swings, dict) or not swings:
        raise MeasureError("params: supply_swing_v is not a table of supplies")
    table = {}
    for key in swings:
        try:
            supply = float(key)
        except ValueError:
            raise MeasureError(f"params: supply_swing_v key {key!r} is not a supply voltage") from None
        table[supply] = finite(swings[key], f"supply_swing_v[{key!r}]")
        if table[supply] <= 0:
            raise MeasureError(f"params: supply_swing_v[{key!r}] = {table[supply]:g}, so the stage did not switch")
    return table


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# RATIONAL FIT
def fit_band(freq, response, low_value):
    """Points from the low end up to where |H| first leaves 20 dB around its low-frequency value."""
    level = 20 * np.log10(np.abs(response) / low_value)
    outside = np.nonzero(np.abs(level) > FIT_BAND_DB)[0]
    stop = int(outside[0]) if len(outside) else len(freq)
    if stop < MIN_BAND_POINTS:
        raise MeasureError(f"the ac response holds {stop} points within {FIT_BAND_DB:g} dB "
                           f"of its low-frequency value, too few to fit")
    return stop


def polynomial(coefficients, s):
    return np.polynomial.polynomial.polyval(s, coefficients)


def linear_fit(s, response, poles, zeros):
    """Sanathanan-Koerner iteration of N(s) - H D(s) = 0, weighted for relative error."""
    denominator = np.zeros(poles + 1)
    denominator[0] = 1.0
    columns = np.column_stack([s ** power for power in range(zeros + 1)]
                              + [-response * s ** power for power in range(1, poles + 1)])
    for _ in range(LINEAR_ITERATIONS):
        weight = 1 / (np.abs(response) * np.abs(polynomial(denominator, s)))
        matrix = columns * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
    return np.concatenate([solution, [0.0]])


def fit_errors(x, s, response, zeros):
    """dB and degree errors of numerator, denominator and delay x, each scaled by its bound."""
    numerator = x[:zeros + 1]
    denominator = np.concatenate([[1.0], x[zeros + 1:-1]])
    fitted = polynomial(numerator, s) / polynomial(denominator, s) * np.exp(-s * x[-1])
    ratio = fitted / response
    return np.concatenate([20 * np.log10(np.abs(ratio)) / FIT_ERROR_DB,
                           np.degrees(np.angle(ratio)) / FIT_ERROR_DEG])


def is_stable(x, zeros):
    denominator = np.concatenate([[1.0], x[zeros + 1:-1]])
    return bool(np.all(np.roots(denominator[::-1]).real < 0))


def left_half_poles(x, zeros):
    """Fit vector with its right-half-plane poles mirrored into the left half, |D(jw)| unchanged."""
    denominator = np.concatenate([[1.0], x[zeros + 1:-1]])
    roots = np.roots(denominator[::-1])
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    flipped = np.real(np.poly(roots))[::-1]
    return np.concatenate([x[:zeros + 1], flipped[1:] / flipped[0], x[-1:]])


def fit_order(s, response, poles, zeros, delay_limit):
    """Linear fits over a grid of delays, then a least-squares refinement from the best few."""
    def start(delay):
        x = linear_fit(s, response * np.exp(s * delay), poles, zeros)
        x[-1] = delay
        return x

    def worst(x):
        return np.abs(fit_errors(x, s, response, zeros)).max()

    def refine(x):
        return least_squares(fit_errors, x, bounds=(lower, np.inf), args=(s, response, zeros)).x

    # The error is sharply multimodal in the delay, so a scalar search misses its minimum.
    starts = [start(delay) for delay in np.linspace(0.0, delay_limit, DELAY_STEPS)]
    starts.sort(key=worst)
    lower = np.full(poles + zeros + 2, -np.inf)
    lower[-1] = 0.0
    refined = [refine(x) for x in starts[:REFINED_STARTS]]

    # A fit can trade excess phase for poles in the right half-plane. Mirrored into the
    # left half and refined again, they give a stable fit with the same magnitude.
    refined += [refine(left_half_poles(x, zeros)) for x in refined if not is_stable(x, zeros)]
    stable = [x for x in refined if is_stable(x, zeros)]
    return min(stable or refined, key=worst)


def rational_fit(freq, response, low_value, max_poles=MAX_POLES):
    """Smallest stable pole count whose fit meets 0.5 dB and 5 degrees over the band."""
    stop = fit_band(freq, response, low_value)
    freq, response = freq[:stop], response[:stop]

    # Coefficients are fitted against s over the band's top, so that they stay near unity.
    scale = 2 * np.pi * freq[-1]
    s = 2j * np.pi * freq / scale
    phase = np.unwrap(np.angle(response))
    group_delay = -np.diff(phase) / np.diff(s.imag)
    delay_limit = max(0.0, float(group_delay.max()))

    best = None
    for poles in range(1, max_poles + 1):
        for zeros in range(poles):
            x = fit_order(s, response, poles, zeros, delay_limit)
            stable = is_stable(x, zeros)
            error = np.abs(fit_errors(x, s, response, zeros)).max()
            if stable and x[0] != 0 and (best is None or error < best[0]):
                best = (error, x, zeros)
        if best is not None and best[0] <= 1.0:
            break
    else:
        worst = "no stable fit" if best is None else f"the best misses by a factor {best[0]:.3g}"
        raise MeasureError(f"no rational fit of up to {max_poles} poles meets {FIT_ERROR_DB:g} dB "
                           f"and {FIT_ERROR_DEG:g} degrees up to {freq[-1] / 1e9:.4g} GHz ({worst})")

    _, x, zeros = best
    numerator = x[:zeros + 1]
    denominator = np.concatenate([[1.0], x[zeros + 1:-1]])
    errors = fit_errors(x, s, response, zeros)
    zeros = np.roots(numerator[::-1]) * scale
    poles = np.roots(denominator[::-1]) * scale

    # Pole-zero pairs below the gain frequency are the devices' self-heating at the balanced
    # point. A switched pair does not see them, so they are dropped like the delay.
    slow_edge = 2 * np.pi * GAIN_FREQUENCY
    slow_zeros, slow_poles = zeros[np.abs(zeros) < slow_edge], poles[np.abs(poles) < slow_edge]
    if len(slow_zeros) != len(slow_poles):
        raise MeasureError(f"the fit holds {len(slow_poles)} poles and {len(slow_zeros)} zeros "
                           f"below {GAIN_FREQUENCY / 1e6:g} MHz, not pole-zero pairs")
    if len(slow_poles) == len(poles):
        raise MeasureError(f"the fit holds no pole above {GAIN_FREQUENCY / 1e6:g} MHz")
    return Fit(zeros=zeros[np.abs(zeros) >= slow_edge],
               poles=poles[np.abs(poles) >= slow_edge],
               slow_zeros=slow_zeros,
               slow_poles=slow_poles,
               dc=float(numerator[0]),
               delay=float(x[-1] / scale),
               error_db=float(np.abs(errors[:stop]).max() * FIT_ERROR_DB),
               error_deg=float(np.abs(errors[stop:]).max() * FIT_ERROR_DEG),
               band_hz=float(freq[-1]))


# SHAPING FILTER
def unity_sections(zeros, poles, step=STEP):
    """First-order-hold discretisation of prod (1 - s/zero) over prod (1 - s/pole), unity at DC.

    The hold is exact for a waveform that is linear between samples.
    """
    # Poles and zeros are taken in units of the step, because companion matrices in rad/s overflow.
    zeros = np.asarray(zeros) * step
    poles = np.asarray(poles) * step
    gain = np.real(np.prod(-poles) / np.prod(-zeros))
    zeros_z, poles_z, gain_z, _ = cont2discrete((zeros, poles, gain), 1.0, method="foh")
    return zpk2sos(zeros_z, poles_z, gain_z)


def shaping_sections(fit, step=STEP):
    return unity_sections(fit.zeros, fit.poles, step)


def shaped(values, sections):
    """Filter output, started from the steady state of the first sample."""
    output, _ = sosfilt(sections, values, zi=sosfilt_zi(sections) * values[0])
    return output


def limited(emf, amplitude, gain):
    return amplitude * np.tanh(gain * emf / amplitude)


def settling_bits(fit, thermal=False):
    """Bits for the slowest pole to settle; with thermal, the slowest of the thermal loop too."""
    rates = np.abs(np.concatenate([fit.poles, fit.slow_zeros] if thermal else [fit.poles]).real)
    return int(math.ceil(SETTLING_TIME_CONSTANTS / rates.min() / UI)) + 1


# CROSSING PATH
# The slow pairs are the npn13G2 self-heating, which the eye height leaves out. Their product
# P(s) = prod (z/p)(1 - s/z)/(1 - s/p), unity above them, is the thermal loop 1/(1 + T(s)) with
# T(s) = 1/P(s) - 1. The swing of a switched stage is set by its tail current, not by its gain,
# so the loop acts as an offset T[y]/G at the limiter's input, from the limiter's output y.
def thermal_offset(held, gain, fit, step=STEP):
    """T(s) applied to the limiter output, over G: the thermal offset referred to the EMF."""
    if len(fit.slow_poles) == 0:
        return np.zeros_like(held)
    if np.any(fit.slow_zeros.real >= 0):
        raise MeasureError("a slow zero of the fit lies in the right half-plane, so the thermal loop is unstable")
    inverse = unity_sections(fit.slow_poles, fit.slow_zeros, step)
    scale = np.real(np.prod(fit.slow_poles / fit.slow_zeros))
    return (shaped(held, inverse) * scale - held) / gain


def crossing_wave(emf, amplitude, gain, fit):
    """Output with the thermal offset at the limiter's input, from which the crossings are taken.

    At the balanced point the pairs lower the gain, but in switching the offset turns sign.
    The device that holds a run is the hot one and its lower Vbe holds the state, which makes
    each edge after a run late, as the transistors' PRBS15 window at tt shows. The offset
    therefore adds to the EMF. It is taken from the limiter output without it, because it
    moves the edges by picoseconds, which the nanosecond thermal loop does not follow.
    """
    held = limited(emf, amplitude, gain)
    return shaped(limited(emf + thermal_offset(held, gain, fit), amplitude, gain), shaping_sections(fit))


# PATTERNS
def prbs7_wave(amplitude, gain, sections):
    time = np.arange(int(math.ceil(PRBS7_STOP / STEP)) + 1) * STEP
    corners, emf = prbs7_points()
    return time, shaped(limited(np.interp(time, corners, emf), amplitude, gain), sections)


def periodic_emf(bits, lead, trail):
    """One period of the pattern with lead bits of its tail ahead and trail bits of its head behind.

    Bit k of the period starts on sample (lead + k) x 64.
    """
    sequence = np.concatenate([bits[len(bits) - lead:], bits, bits[:trail]])
    starts = T_START + np.arange(len(sequence)) * UI
    corners, emf = emf_points(starts, np.where(sequence == 1, DIFF_LEVEL, -DIFF_LEVEL), starts[-1] + UI)
    time = T_START + np.arange(len(sequence) * STEPS_PER_UI) * STEP
    return time, np.interp(time, corners, emf)


def periodic_wave(bits, lead, trail, amplitude, gain, sections):
    time, emf = periodic_emf(bits, lead, trail)
    return time, shaped(limited(emf, amplitude, gain), sections)


def pulse_response(amplitude, gain, sections, length_ui=PULSE_UI):
    """Normalised response to a lone one among settled zeros, from the start of its bit.

    The limiter output is lifted by its settled level and scaled to run from 0 to 1,
    so the pattern waveform is exactly -A_lim plus 2 A_lim times the sum of shifted pulses.
    """
    time = (np.arange((length_ui + 1) * STEPS_PER_UI) - STEPS_PER_UI) * STEP
    corners = [-UI, 0.0, RAMP, UI, UI + RAMP, length_ui * UI]
    emf = [-DIFF_LEVEL, -DIFF_LEVEL, DIFF_LEVEL, DIFF_LEVEL, -DIFF_LEVEL, -DIFF_LEVEL]
    settled = limited(DIFF_LEVEL, amplitude, gain)
    lifted = (limited(np.interp(time, corners, emf), amplitude, gain) + settled) / (2 * settled)
    return shaped(lifted, sections)[STEPS_PER_UI:]


# PRBS15 EYE
def best_phase_eye(values, bits, first, search_ui=SEARCH_UI):
    """Worst one less worst zero at every sample offset from the bit starts; the best offset and its height."""
    count = len(bits)
    stop = first + (count + search_ui) * STEPS_PER_UI
    if first < 0 or stop > len(values):
        raise MeasureError("the waveform does not cover the period and its search window")
    window = values[first:stop].reshape(count + search_ui, STEPS_PER_UI)
    ones = np.asarray(bits) == 1
    if ones.all() or not ones.any():
        raise MeasureError("the pattern is not a mix of ones and zeros")

    heights = np.empty(search_ui * STEPS_PER_UI)
    for shift in range(search_ui):
        rows = window[shift:shift + count]
        heights[shift * STEPS_PER_UI:(shift + 1) * STEPS_PER_UI] = rows[ones].min(axis=0) - rows[~ones].max(axis=0)
    offset = int(np.argmax(heights))
    if offset >= (search_ui - 1) * STEPS_PER_UI:
        raise MeasureError(f"the eye centre lies in the last UI of the {search_ui} UI search window")
    return float(heights[offset]), offset


def prbs15_run(amplitude, gain, fit, bits=None, thermal=False):
    """PRBS15 through the shape alone, or with thermal through the crossing path."""
    bits = prbs15() if bits is None else np.asarray(bits)
    sections = shaping_sections(fit)
    lead = min(len(bits), settling_bits(fit, thermal))
    if thermal:
        time, emf = periodic_emf(bits, lead, SEARCH_UI)
        values = crossing_wave(emf, amplitude, gain, fit)
    else:
        time, values = periodic_wave(bits, lead, SEARCH_UI, amplitude, gain, sections)
    first = lead * STEPS_PER_UI
    height, offset = best_phase_eye(values, bits, first)
    pulse = pulse_response(amplitude, gain, sections, max(PULSE_UI, SEARCH_UI))
    settled = float(limited(DIFF_LEVEL, amplitude, gain))
    return Pattern(time, values, bits, first, offset, height, settled, pulse)


def eye_fold(pattern, traces=EYE_TRACES):
    """Traces over two UI, one UI either side of the eye centre, every other sample."""
    bits = np.linspace(0, len(pattern.bits) - 1, traces).astype(int)
    starts = pattern.centre - STEPS_PER_UI + bits * STEPS_PER_UI
    columns = np.arange(0, 2 * STEPS_PER_UI, 2)
    return columns / STEPS_PER_UI, pattern.values[starts[:, None] + columns[None, :]]


def overshoot(pattern):
    """Single-ended excursion beyond the settled level, per state, never below zero."""
    values = pattern.values[pattern.period]
    return {"one": max(0.0, values.max() - pattern.settled) / 2,
            "zero": max(0.0, -values.min() - pattern.settled) / 2}


# JITTER
def jitter_ui(crossings, centre):
    """Peak-to-peak spread of the crossings modulo the UI, counted from an eye centre so that no cluster wraps."""
    if len(crossings) == 0:
        raise MeasureError("the waveform does not cross zero")
    phases = np.mod((crossings - centre) / UI, 1.0)
    return float(phases.max() - phases.min())


def pattern_jitter(pattern):
    """Deterministic jitter in UI and the mean |dV/dt| at the crossings of one settled period."""
    crossings, slopes = zero_crossings(pattern.time[pattern.period], pattern.values[pattern.period])
    return jitter_ui(crossings, pattern.time[pattern.centre]), float(np.abs(slopes).mean())


def window_jitter(amplitude, gain, fit):
    """Crossing spread of the crossing path over the transistors' PRBS15 window, on the same bits."""
    bits = prbs15_window()
    corners, emf = bit_points(bits)
    time = np.arange(int(math.ceil(window_stop() / STEP)) + 1) * STEP
    values = crossing_wave(np.interp(time, corners, emf), amplitude, gain, fit)
    return crossing_spread(time, values, bits, WINDOW_MEASURED)


def window_ratio(transistor, model):
    """Distance of the two spreads in units of the larger of a quarter of the transistors' and a floor."""
    return abs(transistor - model) / max(DJ_WINDOW_SHARE * transistor, DJ_WINDOW_FLOOR_UI)


def noise_rms(freq, density):
    return math.sqrt(trapezoid(density ** 2, freq))


# EYE-LOSS SPLIT
def mismatch_loss(swing_v, offset_v, predriver_swing, amplitude, temp_c):
    """3 sigma of the swing, plus the swing lost by a 3 sigma pre-driver offset at the pair's tanh."""
    if len(swing_v) < MIN_SEEDS or len(offset_v) < MIN_SEEDS:
        raise MeasureError(f"the mismatch run needs at least {MIN_SEEDS} seeds")
    sigma_swing = np.std(swing_v, ddof=1)
    sigma_offset = np.std(offset_v, ddof=1)
    half = abs(predriver_swing) / 2
    twice_vt = 2 * thermal_voltage(temp_c)
    offset_loss = 2 * amplitude * (math.tanh(half / twice_vt) - math.tanh((half - 3 * sigma_offset) / twice_vt))
    return float(3 * sigma_swing + offset_loss)


def supply_loss(swings, vdd):
    """Swing at the corner supply less the least swing over the supply range, never below zero."""
    for supply in (*SUPPLY_ENDS, vdd):
        if not any(abs(key - supply) < 1e-6 for key in swings):
            raise MeasureError(f"params: supply_swing_v holds no swing at {supply:g} V")
    corner = next(value for key, value in swings.items() if abs(key - vdd) < 1e-6)
    return max(0.0, corner - min(swings.values()))


def loss_split(amplitude, pattern, mismatch, supply):
    """Losses from the ideal swing 2A down to the budgeted PRBS15 eye, in V."""
    bandwidth = 2 * amplitude - pattern.main_cursor
    isi = pattern.main_cursor - pattern.height
    return {"bandwidth_loss_v": bandwidth,
            "isi_loss_v": isi,
            "mismatch_loss_v": mismatch,
            "supply_loss_v": supply,
            "eye_height_v": 2 * amplitude - (bandwidth + isi + mismatch + supply),
            "ideal_swing_v": 2 * amplitude}


def predriver_swing(levels):
    return ((levels["one"]["pdp"] - levels["one"]["pdn"])
            - (levels["zero"]["pdp"] - levels["zero"]["pdn"]))


# STRESS
def side_stress(levels, side, excursion, on_current, keepalive, temp_c):
    """Vce of the off side's three devices with its output at the peak of the waveform.

    excursion maps each state to the single-ended overshoot beyond its settled level.
    """
    output = "out" + side
    top_base, middle_base = "b3" + side, "b2" + side
    top_emitter, middle_emitter = "x2" + side, "x1" + side
    off, on = ("one", "zero") if levels["one"][output] > levels["zero"][output] else ("zero", "one")
    moved = levels[off][output] - levels[on][output]
    if moved <= 0:
        raise MeasureError(f"out{side} does not move between the static states")

    k3 = (levels[off][top_base] - levels[on][top_base]) / moved
    k2 = (levels[off][middle_base] - levels[on][middle_base]) / moved

    # Off cascodes carry the keep-alive current only
    drop = thermal_voltage(temp_c) * math.log(on_current / keepalive)
    top_vbe = levels[on][top_base] - levels[on][top_emitter] - drop
    middle_vbe = levels[on][middle_base] - levels[on][middle_emitter] - drop

    rise = excursion[off]
    peak = levels[off][output] + rise
    top_node = levels[off][top_base] + k3 * rise - top_vbe
    middle_node = levels[off][middle_base] + k2 * rise - middle_vbe
    return Stress(side, peak - top_node, top_node - middle_node, middle_node - levels[off]["tail"], k3, k2)


def worst_stress(levels, excursion, on_current, keepalive, temp_c):
    if on_current <= keepalive:
        raise MeasureError("the on current must exceed the keep-alive current")
    stresses = [side_stress(levels, side, excursion, on_current, keepalive, temp_c) for side in SIDES]
    return max(stresses, key=lambda stress: stress.peak)


# MODEL
def evaluate(params):
    if not isinstance(params, dict):
        raise MeasureError("params: not a table of model parameters")

    # Inputs
    freq = frequencies(params, "ac.freq_hz")
    response = array(params, "ac.re", len(freq)) + 1j * array(params, "ac.im", len(freq))
    gain = positive(params, "gain")
    tail = positive(params, "tail_a")
    r_out = positive(params, "r_out_ohm")
    keepalive = positive(params, "keepalive_a")
    vdd = positive(params, "vdd")
    temp = number(params, "temp")
    levels = states(params, "levels")
    levels_4v7 = states(params, "levels_4v7")
    swings = supply_swings(params)
    seeds = array(params, "mismatch.seeds")
    seed_swings = array(params, "mismatch.swing_v", len(seeds))
    seed_offsets = array(params, "mismatch.predrv_offset_v", len(seeds))
    noise_freq = frequencies(params, "noise.freq_hz")
    noise_density = array(params, "noise.output_v_per_rthz", len(noise_freq))
    transistor_eye = positive(params, "transistor_prbs7.eye_v")
    transistor_dj = positive(params, "transistor_window.dj_ui") if "transistor_window" in params else None
    if number(params, "transistor_prbs7.bit_errors") != 0:
        raise MeasureError("params: the transistors' PRBS7 run has bit errors, so its eye is no reference")
    if np.any(seed_swings <= 0):
        raise MeasureError("params: a mismatch seed's static swing is not positive, so the stage did not switch")
    supply = supply_loss(swings, vdd)

    if not freq[0] <= GAIN_FREQUENCY <= freq[-1]:
        raise MeasureError(f"params: ac.freq_hz does not span {GAIN_FREQUENCY / 1e6:g} MHz")
    table_gain = np.interp(math.log(GAIN_FREQUENCY), np.log(freq), np.abs(response))
    if abs(table_gain / gain - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"params: gain {gain:.4g} disagrees with the ac table's {table_gain:.4g} "
                           f"at {GAIN_FREQUENCY / 1e6:g} MHz")

    # Swing and shaping
    amplitude = tail * r_out
    fit = rational_fit(freq, response, gain)

    # PRBS7 against the transistors
    time7, wave7 = prbs7_wave(amplitude, gain, shaping_sections(fit))
    model_eye = measure_eye(time7, wave7, prbs7()).height

    # PRBS15 and the loss split
    pattern = prbs15_run(amplitude, gain, fit)
    losses = loss_split(amplitude, pattern,
                        mismatch_loss(seed_swings, seed_offsets, predriver_swing(levels), amplitude, temp),
                        supply)
    dj, slope = pattern_jitter(prbs15_run(amplitude, gain, fit, thermal=True))
    noise = noise_rms(noise_freq, noise_density)
    stress = worst_stress(levels_4v7, overshoot(pattern), tail + keepalive, keepalive, temp)

    figures = {
        "agreement_pct": abs(model_eye - transistor_eye) / transistor_eye * 100,
        "dj_ui": dj,
        **losses,
        "model_prbs7_eye_v": model_eye,
        "transistor_eye_v": transistor_eye,
        "rj_estimate_ps": noise / slope * 1e12,
        "noise_rms_mv": noise * 1e3,
        "vce_peak_v": stress.peak,
        "vce_top_v": stress.top,
        "vce_mid_v": stress.middle,
        "vce_pair_v": stress.pair,
        "k3": stress.k3,
        "k2": stress.k2,
        "tail_ma": tail * 1e3,
        "r_out_ohm": r_out,
        "keepalive_ua": keepalive * 1e6,
        "gain_db": 20 * math.log10(gain),
        "fit_poles": len(fit.poles) + len(fit.slow_poles),
        "fit_error_db": fit.error_db,
    }

    if transistor_dj is not None:
        model_dj = window_jitter(amplitude, gain, fit)
        figures.update({"dj_window_transistor_ui": transistor_dj,
                        "dj_window_model_ui": model_dj,
                        "dj_window_ratio": window_ratio(transistor_dj, model_dj)})

    fold_time, fold = eye_fold(pattern)
    fitted = fit.response(freq)
    curves = {
        "eye15_time_ui": fold_time,
        "eye15_v": fold.ravel(),
        "ac_freq_hz": freq,
        "ac_measured_db": 20 * np.log10(np.abs(response)),
        "ac_fitted_db": 20 * np.log10(np.abs(fitted)),
        "ac_phase_deg": np.degrees(np.unwrap(np.angle(response))),
        "ac_fitted_phase_deg": np.degrees(np.unwrap(np.angle(fitted))),
        "pulse_time_s": np.arange(len(pattern.pulse)) * STEP,
        "pulse_v": 2 * pattern.settled * pattern.pulse,
        "noise_freq_hz": noise_freq,
        "noise_v_per_rthz": noise_density,
    }
    return Result({name: float(value) for name, value in figures.items()},
                  {name: [float(value) for value in values] for name, values in curves.items()})
