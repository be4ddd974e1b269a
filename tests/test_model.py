import copy
import json
import math
import re

import numpy as np
import pytest

from hamstack import MeasureError
from hamstack.eye import zero_crossings
from hamstack.model import (STEP, STEPS_PER_UI, Fit, crossing_wave, evaluate, is_stable, left_half_poles, limited,
                            loss_split, mismatch_loss, overshoot, pattern_jitter, prbs15, prbs15_run, rational_fit,
                            read_params, shaped, shaping_sections, side_stress, supply_loss, thermal_offset,
                            thermal_voltage, window_ratio, worst_stress)
from hamstack.stimulus import DIFF_LEVEL, RAMP, T_START, UI, bit_points

FREQ = 10 ** np.arange(7.0, math.log10(50e9) + 1e-9, 0.02)
GHZ = 2 * np.pi * 1e9
TAIL = 37.5e-3
R_OUT = 46.9
AMPLITUDE = TAIL * R_OUT
KEEPALIVE = 1e-3
HARD_GAIN = 1e4  # the limiter then switches within a few fs of the EMF's zero crossing
NODES = ("outp", "outn", "b3p", "b2p", "x2p", "x1p", "b3n", "b2n", "x2n", "x1n",
         "tail", "vx3", "vx2", "pdp", "pdn", "swp", "swn", "vcc")

# The hard limiter switches between the two samples around the middle of the EMF ramp,
# and the first-order hold joins them by a straight line, so the edge sits between them.
EDGE = (math.floor(RAMP / 2 / STEP) + 0.5) * STEP


def response(zeros, poles, gain=10.0, delay=0.0, freq=FREQ):
    s = 2j * np.pi * freq
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    return value * np.exp(-s * delay)


def single_pole(tau):
    return Fit(zeros=np.array([]), poles=np.array([-1 / tau]), dc=1.0, delay=0.0,
               error_db=0.0, error_deg=0.0, band_hz=50e9)


# STATIC LEVELS
def state_levels(vdd, swing, one, off_vbe=0.8, on_vbe=0.9, tail=0.55):
    """One static state: the on side a swing below the off side, bases on k3 = 0.53 and k2 = 0.21 dividers."""
    high, low = vdd - 0.16, vdd - 0.16 - swing
    outp, outn = (low, high) if one else (high, low)
    levels = {"outp": outp, "outn": outn, "tail": tail, "vcc": vdd, "vx3": 0.73 * vdd, "vx2": 0.47 * vdd}
    for side, output in (("p", outp), ("n", outn)):
        vbe = on_vbe if output == low else off_vbe
        levels["b3" + side] = 0.53 * output + 0.47 * levels["vx3"]
        levels["b2" + side] = 0.21 * output + 0.79 * levels["vx2"]
        levels["x2" + side] = levels["b3" + side] - vbe
        levels["x1" + side] = levels["b2" + side] - vbe
        levels["pd" + side] = 2.42 - (0.25 if (side == "p") == one else 0.0)
        levels["sw" + side] = levels["pd" + side] - 0.85
    return levels


def both_states(vdd, swing):
    return {"one": state_levels(vdd, swing, True), "zero": state_levels(vdd, swing, False)}


def mirrored(levels):
    """The same circuit with its sides swapped: p and n trade nodes, one and zero trade states."""
    swapped = {}
    for state, other in (("one", "zero"), ("zero", "one")):
        swapped[state] = {}
        for node, value in levels[other].items():
            if node[-1] in "pn":
                node = node[:-1] + ("n" if node[-1] == "p" else "p")
            swapped[state][node] = value
    return swapped


# Self-heating of the devices puts a pole-zero pair near 30 MHz into the balanced-point response
SELF_HEATING_ZERO = -2 * np.pi * 27e6
SELF_HEATING_POLE = -2 * np.pi * 33e6


def chain_params(zeros=(SELF_HEATING_ZERO,), poles=(SELF_HEATING_POLE, -12 * GHZ, -40 * GHZ), gain=10.0,
                 delay=20e-12):
    value = response(zeros, poles, gain, delay)
    swing = 2 * AMPLITUDE
    return {
        "corner": "tt", "process": "tt", "vdd": 4.5, "temp": 27.0,
        "ac": {"freq_hz": FREQ.tolist(), "re": value.real.tolist(), "im": value.imag.tolist()},
        "gain": float(np.interp(math.log(100e6), np.log(FREQ), np.abs(value))),
        "tail_a": TAIL, "r_out_ohm": R_OUT, "keepalive_a": KEEPALIVE,
        "levels": both_states(4.5, swing / 2),
        "levels_4v7": both_states(4.7, swing / 2),
        "supply_swing_v": {"4.3": swing - 0.03, "4.5": swing, "4.7": swing + 0.01},
        "mismatch": {"seeds": [1, 2, 3, 4], "swing_v": [swing, swing + 0.01, swing - 0.012, swing + 0.004],
                     "predrv_offset_v": [0.001, -0.002, 0.0015, 0.0]},
        "noise": {"freq_hz": FREQ.tolist(), "output_v_per_rthz": [1e-8] * len(FREQ)},
        "rppd_noise_ratio": 1.0,
        "transistor_prbs7": {"file": "prbs7.txt", "eye_v": 3.32, "bit_errors": 0},
    }


@pytest.fixture(scope="module")
def two_pole_result():
    return evaluate(chain_params())


# PRBS15
def circular_runs(bits):
    """Value and length of every run of the repeated pattern, started at a transition."""
    bits = np.roll(bits, -int(np.nonzero(bits != np.roll(bits, 1))[0][0]))
    changes = np.concatenate([[0], np.nonzero(np.diff(bits))[0] + 1, [len(bits)]])
    return bits[changes[:-1]], np.diff(changes)


def test_prbs15_period_and_balance():
    bits = prbs15(2 * 32767)
    period = bits[:32767]
    assert np.array_equal(period, bits[32767:])
    # 32767 = 7 x 31 x 151, so no shorter period means none at its largest divisors
    for shift in (7 * 31, 7 * 151, 31 * 151):
        assert not np.array_equal(period, np.roll(period, shift))
    assert period.sum() == 16384
    assert np.all(bits[15:] == bits[:-15] ^ bits[1:-14])


def test_prbs15_longest_runs_and_every_word_once():
    period = prbs15()
    values, lengths = circular_runs(period)
    assert lengths[values == 1].max() == 15
    assert lengths[values == 0].max() == 14
    assert np.count_nonzero(lengths[values == 1] == 15) == 1

    words = np.zeros(len(period), dtype=int)
    for position in range(15):
        words = 2 * words + np.roll(period, -position)
    assert len(np.unique(words)) == 32767
    assert words.min() == 1


# SINGLE POLE
def test_single_pole_fit_and_step_response():
    tau = 30e-12
    fit = rational_fit(FREQ, response([], [-1 / tau], gain=8.0), 8.0)
    assert len(fit.poles) == 1
    assert fit.poles[0].real == pytest.approx(-1 / tau, rel=1e-4)
    assert fit.shape(0.0) == pytest.approx(1.0)

    step = np.zeros(4000)
    step[1000:] = 1.0
    output = shaped(step, shaping_sections(fit))
    # a sampled step is a one-sample ramp to the first-order hold, centred half a sample early
    elapsed = (np.arange(len(step)) - 999.5) * STEP
    after = elapsed > 0
    assert np.allclose(output[after], 1 - np.exp(-elapsed[after] / tau), atol=2e-4)
    assert np.allclose(output[:999], 0.0, atol=1e-12)


def test_single_pole_isi_and_bandwidth_loss():
    tau = 40e-12
    pattern = prbs15_run(AMPLITUDE, HARD_GAIN, single_pole(tau))

    # a first-order eye opens until the next edge, so its centre is the last sample before it
    assert pattern.offset == STEPS_PER_UI + math.floor(RAMP / 2 / STEP)
    sampled = pattern.offset * STEP - EDGE
    tail = math.exp(-sampled / tau)
    settled = pattern.settled
    assert settled == pytest.approx(AMPLITUDE, rel=1e-9)
    assert pattern.pulse[pattern.offset] == pytest.approx(1 - tail, rel=1e-3)
    assert pattern.height == pytest.approx(2 * settled * (1 - 2 * tail), rel=1e-3)

    # a lone one rises from its edge and decays from the next
    elapsed = np.arange(len(pattern.pulse)) * STEP - EDGE
    rising = (elapsed > STEP) & (elapsed < UI - STEP)
    falling = elapsed > UI + STEP
    assert np.allclose(pattern.pulse[rising], 1 - np.exp(-elapsed[rising] / tau), atol=1e-4)
    assert np.allclose(pattern.pulse[falling], (1 - math.exp(-UI / tau)) * np.exp(-(elapsed[falling] - UI) / tau),
                       atol=1e-4)

    losses = loss_split(AMPLITUDE, pattern, 0.0, 0.0)
    assert losses["isi_loss_v"] == pytest.approx(2 * settled * tail, rel=1e-3)
    assert losses["bandwidth_loss_v"] == pytest.approx(2 * AMPLITUDE - 2 * settled * (1 - tail), rel=1e-3)
    assert losses["eye_height_v"] == pytest.approx(pattern.height, rel=1e-9)


def test_single_pole_jitter_against_direct_sum():
    tau = 40e-12
    pattern = prbs15_run(AMPLITUDE, HARD_GAIN, single_pole(tau))
    dj, slope = pattern_jitter(pattern)

    # level at each edge, by the exact first-order recursion over two periods
    levels = 2.0 * prbs15(2 * 32767) - 1
    decay = math.exp(-UI / tau)
    value = levels[-1]
    crossings = []
    for index, level in enumerate(levels):
        if index >= 32767 and level != levels[index - 1]:
            crossings.append(tau * math.log(1 - value / level))
        value = level + (value - level) * decay
    expected = (max(crossings) - min(crossings)) / UI

    assert expected == pytest.approx(0.103, abs=0.002)
    assert dj == pytest.approx(expected, rel=0.01)
    # every crossing of a first-order response leaves zero at settled / tau
    assert slope == pytest.approx(pattern.settled / tau, rel=0.005)


def test_single_pole_overshoot_is_zero():
    pattern = prbs15_run(AMPLITUDE, HARD_GAIN, single_pole(30e-12))
    assert overshoot(pattern) == {"one": 0.0, "zero": 0.0}


def test_limiter_rails_at_the_amplitude_with_the_small_signal_gain():
    x = np.array([-DIFF_LEVEL, -1e-6, 0.0, 1e-6, DIFF_LEVEL])
    y = limited(x, 1.76, 10.0)
    assert y[4] == pytest.approx(1.76 * math.tanh(10.0 * DIFF_LEVEL / 1.76), rel=1e-12)
    assert y[0] == -y[4]
    assert (y[3] - y[1]) / 2e-6 == pytest.approx(10.0, rel=1e-6)
    assert limited(100.0, 1.76, 10.0) == pytest.approx(1.76, rel=1e-12)


# RATIONAL FIT
def test_fit_recovers_three_poles_and_a_zero():
    poles = [-6 * GHZ, -18 * GHZ * (0.5 + 0.87j), -18 * GHZ * (0.5 - 0.87j)]
    measured = response([-8 * GHZ], poles, gain=10.0, delay=25e-12)
    fit = rational_fit(FREQ, measured, 10.0)

    assert len(fit.poles) == 3
    assert np.allclose(np.sort_complex(fit.poles), np.sort_complex(np.array(poles)), rtol=1e-3)
    assert len(fit.zeros) == 1
    assert fit.zeros[0].real == pytest.approx(-8 * GHZ, rel=1e-3)
    assert fit.delay == pytest.approx(25e-12, rel=1e-3)
    assert fit.dc == pytest.approx(10.0, rel=1e-4)
    assert fit.error_db < 0.01 and fit.error_deg < 0.1
    assert np.allclose(fit.response(FREQ), measured, rtol=1e-3)


def test_fit_of_an_inverting_chain_is_normalised_to_plus_one():
    measured = response([], [-10 * GHZ, -30 * GHZ], gain=-10.0)
    fit = rational_fit(FREQ, measured, 10.0)
    assert fit.dc == pytest.approx(-10.0, rel=1e-4)
    assert fit.shape(0.0) == pytest.approx(1.0, abs=1e-12)
    assert abs(fit.shape(1e6) - 1) < 1e-3


def test_self_heating_pair_is_fitted_and_left_out_of_the_shape():
    fast = response([], [-12 * GHZ, -40 * GHZ], gain=1.0)
    measured = 10.0 * fast * response([SELF_HEATING_ZERO], [SELF_HEATING_POLE], gain=1.0)
    fit = rational_fit(FREQ, measured, 10.0 * 33 / 27)

    assert fit.slow_zeros == pytest.approx([SELF_HEATING_ZERO], rel=0.01)
    assert fit.slow_poles == pytest.approx([SELF_HEATING_POLE], rel=0.01)
    assert len(fit.poles) == 2
    assert np.allclose(np.sort(fit.poles.real), [-40 * GHZ, -12 * GHZ], rtol=0.01)
    assert np.allclose(fit.shape(FREQ), fast, atol=0.005)
    assert np.allclose(fit.response(FREQ), measured, rtol=0.01)


def test_mirrored_poles_keep_the_magnitude_and_become_stable():
    # (1 + 0.5 s) over (1 - 0.8 s)(1 + 0.3 s + 0.5 s^2): one real pole in the right half-plane
    denominator = np.polynomial.polynomial.polymul([1.0, -0.8], [1.0, 0.3, 0.5])
    x = np.concatenate([[1.0, 0.5], denominator[1:], [0.0]])
    assert not is_stable(x, 1)

    flipped = left_half_poles(x, 1)
    assert is_stable(flipped, 1)
    s = 1j * np.linspace(0.0, 5.0, 51)
    before = np.abs(np.polynomial.polynomial.polyval(s, denominator))
    after = np.abs(np.polynomial.polynomial.polyval(s, np.concatenate([[1.0], flipped[2:-1]])))
    assert after == pytest.approx(before, rel=1e-9)
    assert np.sort(np.roots(np.concatenate([[1.0], flipped[2:-1]])[::-1]).real) == pytest.approx([-1.25, -0.3, -0.3])


def test_fit_refuses_an_unpaired_slow_pole():
    measured = response([], [-2 * np.pi * 50e6, -12 * GHZ], gain=10.0)
    with pytest.raises(MeasureError, match="not pole-zero pairs"):
        rational_fit(FREQ, measured, 10.0)


def test_fit_refuses_a_response_with_ripple():
    # an echo 200 ps late puts 9.5 dB of ripple every 5 GHz across the band
    measured = response([], [-20 * GHZ], gain=10.0) * (1 + 0.5 * np.exp(-2j * np.pi * FREQ * 200e-12))
    with pytest.raises(MeasureError, match="no rational fit of up to 6 poles"):
        rational_fit(FREQ, measured, 10.0 * 1.5)


def test_fit_refuses_a_band_too_narrow():
    measured = response([], [-20 * GHZ], gain=10.0, freq=FREQ[:8])
    with pytest.raises(MeasureError, match="8 points .* too few to fit"):
        rational_fit(FREQ[:8], measured, 10.0)


# CROSSING PATH
# A slow pair with its pole at twice its zero gives the thermal loop T(s) = 1/(1 - s/zero)
THERMAL_ZERO = -2 * np.pi * 27e6
THERMAL_POLE = 2 * THERMAL_ZERO
SOFT_GAIN = 4.0


def thermal_fit(slow_zeros=(THERMAL_ZERO,), slow_poles=(THERMAL_POLE,)):
    # a 1 ps pole follows the limiter closely, so an output crossing is the limiter's plus a fixed lag
    return Fit(zeros=np.array([]), poles=np.array([-1 / 1e-12]), dc=1.0, delay=0.0, error_db=0.0, error_deg=0.0,
               band_hz=50e9, slow_zeros=np.array(slow_zeros), slow_poles=np.array(slow_poles))


def edge_crossing(bits, fit, edge):
    corners, emf = bit_points(bits)
    time = np.arange(int((T_START + (len(bits) + 2) * UI) / STEP)) * STEP
    crossings, _ = zero_crossings(time, crossing_wave(np.interp(time, corners, emf), AMPLITUDE, SOFT_GAIN, fit))
    return crossings[np.argmin(np.abs(crossings - (T_START + edge * UI + RAMP / 2)))]


@pytest.mark.parametrize("run", [10, 40])
@pytest.mark.parametrize("level", [1, 0])
def test_thermal_pair_delays_the_edge_after_a_run_by_a_known_amount(run, level):
    bits = [level] * run + [1 - level] * 10
    shift = edge_crossing(bits, thermal_fit(), run) - edge_crossing(bits, thermal_fit((), ()), run)

    # The held limiter output steps to +-A_lim about a quarter ramp after the start and feeds
    # 1/(1 - s/zero) - 1 of itself back over G; the EMF then crosses minus that offset late.
    held = AMPLITUDE * math.tanh(SOFT_GAIN * DIFF_LEVEL / AMPLITUDE)
    elapsed = run * UI + RAMP / 2 - RAMP / 4
    offset = held * (1 - math.exp(elapsed * THERMAL_ZERO)) / SOFT_GAIN
    assert shift == pytest.approx(RAMP * offset / (2 * DIFF_LEVEL), rel=0.01)
    assert shift > 0


def test_thermal_pairs_in_either_order():
    zeros, poles = (THERMAL_ZERO, 3 * THERMAL_ZERO), (1.5 * THERMAL_ZERO, 4 * THERMAL_ZERO)
    corners, emf = bit_points(prbs15()[:200])
    time = np.arange(int(T_START / STEP) + 200 * STEPS_PER_UI) * STEP
    held = limited(np.interp(time, corners, emf), AMPLITUDE, 10.0)
    forward = thermal_offset(held, 10.0, thermal_fit(zeros, poles))
    backward = thermal_offset(held, 10.0, thermal_fit(zeros[::-1], poles[::-1]))
    assert np.allclose(forward, backward, rtol=0, atol=1e-9)
    # T at DC is 1.5 x 4 / 3 - 1 = 1, so a long run of ones settles towards +A_lim / G
    assert 0 < forward.max() < held.max() / 10.0


def test_crossing_path_without_slow_pairs_is_the_shape():
    corners, emf = bit_points(prbs15()[:100])
    time = np.arange(int(T_START / STEP) + 100 * STEPS_PER_UI) * STEP
    x = np.interp(time, corners, emf)
    fit = single_pole(30e-12)
    assert np.array_equal(crossing_wave(x, AMPLITUDE, 10.0, fit),
                          shaped(limited(x, AMPLITUDE, 10.0), shaping_sections(fit)))


def test_slow_zero_in_the_right_half_plane_fails():
    with pytest.raises(MeasureError, match="right half-plane"):
        thermal_offset(np.ones(100), 10.0, thermal_fit((-THERMAL_ZERO,), (THERMAL_POLE,)))


def test_window_ratio_known_values_either_order():
    # the scale is a quarter of the transistors' spread, not the model's
    assert window_ratio(0.020, 0.016) == pytest.approx(0.004 / 0.005, rel=1e-9)
    assert window_ratio(0.016, 0.020) == pytest.approx(0.004 / 0.004, rel=1e-9)
    # below 0.012 UI the 0.003 UI floor sets the scale
    assert window_ratio(0.004, 0.006) == pytest.approx(0.002 / 0.003, rel=1e-9)
    assert window_ratio(0.006, 0.004) == pytest.approx(0.002 / 0.003, rel=1e-9)


# LOSS SPLIT
def test_losses_sum_to_ideal_swing_less_eye(two_pole_result):
    figures = two_pole_result.figures
    terms = ("bandwidth_loss_v", "isi_loss_v", "mismatch_loss_v", "supply_loss_v")
    assert figures["ideal_swing_v"] == pytest.approx(2 * TAIL * R_OUT, rel=1e-12)
    assert figures["ideal_swing_v"] - sum(figures[name] for name in terms) == pytest.approx(
        figures["eye_height_v"], abs=1e-12)
    for name in terms:
        assert figures[name] > 0, name
    assert figures["supply_loss_v"] == pytest.approx(0.03, rel=1e-9)
    assert figures["eye_height_v"] < figures["model_prbs7_eye_v"]


def test_agreement_and_prbs7_eye(two_pole_result):
    figures = two_pole_result.figures
    prbs15_eye = figures["eye_height_v"] + figures["mismatch_loss_v"] + figures["supply_loss_v"]
    # a two-pole chain forgets within seven bits, so PRBS7 holds the PRBS15 worst cases
    assert figures["model_prbs7_eye_v"] == pytest.approx(prbs15_eye, rel=0.005)
    expected = abs(figures["model_prbs7_eye_v"] - 3.32) / 3.32 * 100
    assert figures["agreement_pct"] == pytest.approx(expected, rel=1e-9)
    assert figures["transistor_eye_v"] == 3.32


def test_figures_and_curves(two_pole_result):
    figures, curves = two_pole_result.figures, two_pole_result.curves
    assert figures["fit_poles"] == 3
    assert figures["gain_db"] == pytest.approx(20 * math.log10(chain_params()["gain"]), rel=1e-12)
    assert figures["tail_ma"] == pytest.approx(37.5)
    assert figures["keepalive_ua"] == pytest.approx(1000.0)
    # flat 10 nV/rtHz over the table
    assert figures["noise_rms_mv"] == pytest.approx(1e-8 * math.sqrt(FREQ[-1] - FREQ[0]) * 1e3, rel=1e-9)
    assert 0 < figures["rj_estimate_ps"] < 1
    assert 0 < figures["dj_ui"] < 0.2
    assert len(curves["eye15_v"]) % len(curves["eye15_time_ui"]) == 0
    assert len(curves["ac_fitted_db"]) == len(curves["ac_freq_hz"]) == len(FREQ)
    assert len(curves["pulse_time_s"]) == len(curves["pulse_v"])
    json.dumps({"figures": figures, "curves": curves})


def test_window_figures_only_with_a_transistor_window(two_pole_result):
    assert "dj_window_ratio" not in two_pole_result.figures
    params = chain_params()
    params["transistor_window"] = {"file": "prbs15_window.txt", "dj_ui": 0.0134}
    figures = evaluate(params).figures
    assert figures["dj_window_transistor_ui"] == 0.0134
    assert 0 < figures["dj_window_model_ui"] < 0.2
    assert figures["dj_window_ratio"] == pytest.approx(window_ratio(0.0134, figures["dj_window_model_ui"]), rel=1e-12)
    assert figures["dj_ui"] == two_pole_result.figures["dj_ui"]


@pytest.mark.parametrize("value, message", [(float("nan"), "is not finite"), (-0.01, "must be positive"),
                                            ("0.0134", "is not a number")])
def test_bad_transistor_window_raises(value, message):
    params = chain_params()
    params["transistor_window"] = {"file": "prbs15_window.txt", "dj_ui": value}
    with pytest.raises(MeasureError, match=message):
        evaluate(params)
    del params["transistor_window"]["dj_ui"]
    with pytest.raises(MeasureError, match="transistor_window.dj_ui is missing"):
        evaluate(params)


def test_self_heating_lengthens_the_prbs15_jitter():
    # the same chain with its slow pair and without it
    with_pair = evaluate(chain_params()).figures["dj_ui"]
    without = evaluate(chain_params(zeros=(), poles=(-12 * GHZ, -40 * GHZ))).figures["dj_ui"]
    assert with_pair > 1.5 * without


def test_supply_loss_is_zero_when_the_corner_is_lowest():
    assert supply_loss({4.3: 3.52, 4.5: 3.50, 4.7: 3.55}, 4.5) == 0.0
    assert supply_loss({4.3: 3.40, 4.5: 3.50, 4.7: 3.55}, 4.5) == pytest.approx(0.10)


def test_mismatch_loss_known_values():
    swings = [3.50, 3.52, 3.51, 3.53]
    sigma = np.std(swings, ddof=1)
    assert mismatch_loss(swings, [0.002] * 4, 0.5, 1.7, 27.0) == pytest.approx(3 * sigma, rel=1e-12)

    # 0.1 V pre-driver swing, offsets of sigma 10 mV: tanh(0.05 / 2VT) - tanh(0.02 / 2VT) at 300.15 K
    offsets = [0.01, -0.01, 0.01, -0.01]
    sigma_offset = np.std(offsets, ddof=1)
    twice_vt = 2 * 0.0258648
    expected = 3 * sigma + 2 * 1.7 * (math.tanh(0.05 / twice_vt) - math.tanh((0.05 - 3 * sigma_offset) / twice_vt))
    assert mismatch_loss(swings, offsets, 0.1, 1.7, 27.0) == pytest.approx(expected, rel=1e-5)
    assert mismatch_loss(swings, offsets, -0.1, 1.7, 27.0) == pytest.approx(expected, rel=1e-5)
    assert thermal_voltage(27.0) == pytest.approx(0.0258648, rel=1e-5)


# STRESS
def test_stress_known_levels():
    levels = both_states(4.7, 1.8)
    stress = side_stress(levels, "p", {"one": 0.0, "zero": 0.05}, TAIL + KEEPALIVE, KEEPALIVE, 27.0)

    # outp is off in state zero at 4.54 V, the off Vbe is the on 0.9 V less VT ln(38.5)
    vbe_off = 0.9 - 0.0258648 * math.log(38.5)
    peak = 4.54 + 0.05
    top_base = 0.53 * 4.54 + 0.47 * 0.73 * 4.7 + 0.53 * 0.05
    middle_base = 0.21 * 4.54 + 0.79 * 0.47 * 4.7 + 0.21 * 0.05
    assert stress.k3 == pytest.approx(0.53, rel=1e-9)
    assert stress.k2 == pytest.approx(0.21, rel=1e-9)
    assert stress.top == pytest.approx(peak - (top_base - vbe_off), abs=1e-5)
    assert stress.middle == pytest.approx(top_base - middle_base, abs=1e-5)
    assert stress.pair == pytest.approx(middle_base - vbe_off - 0.55, abs=1e-5)
    assert stress.peak == max(stress.top, stress.middle, stress.pair)


def test_stress_picks_the_worse_side_in_both_orders():
    levels = both_states(4.7, 1.8)
    # outn is off in state one; lift it 40 mV so the n side is the worse one
    levels["one"]["outn"] += 0.04
    overshoot_by_state = {"one": 0.02, "zero": 0.02}
    worst = worst_stress(levels, overshoot_by_state, TAIL + KEEPALIVE, KEEPALIVE, 27.0)
    assert worst.side == "n"

    swapped = worst_stress(mirrored(levels), overshoot_by_state, TAIL + KEEPALIVE, KEEPALIVE, 27.0)
    assert swapped.side == "p"
    assert swapped.peak == pytest.approx(worst.peak, abs=1e-12)
    assert swapped.top == pytest.approx(worst.top, abs=1e-12)


def test_overshoot_lifts_the_side_off_in_its_state_in_both_orders():
    levels = both_states(4.7, 1.8)
    current = TAIL + KEEPALIVE
    one = worst_stress(levels, {"one": 0.06, "zero": 0.0}, current, KEEPALIVE, 27.0)
    zero = worst_stress(levels, {"one": 0.0, "zero": 0.06}, current, KEEPALIVE, 27.0)
    assert (one.side, zero.side) == ("n", "p")
    assert one.peak == pytest.approx(zero.peak, abs=1e-12)


def test_supply_minimum_in_both_orders():
    assert supply_loss({4.3: 3.40, 4.5: 3.50, 4.7: 3.45}, 4.5) == pytest.approx(0.10)
    assert supply_loss({4.3: 3.45, 4.5: 3.50, 4.7: 3.40}, 4.5) == pytest.approx(0.10)


def test_mismatch_seeds_in_both_orders():
    swings = [3.50, 3.56, 3.51, 3.49, 3.52]
    offsets = [0.004, -0.001, 0.0, 0.002, -0.003]
    forward = mismatch_loss(swings, offsets, 0.25, 1.76, 27.0)
    backward = mismatch_loss(swings[::-1], offsets[::-1], 0.25, 1.76, 27.0)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward > 3 * np.std(swings, ddof=1)


# PARAMS
def without(params, path):
    params = copy.deepcopy(params)
    *parents, last = path.split(".")
    table = params
    for key in parents:
        table = table[key]
    del table[last]
    return params


def replaced(params, path, value):
    params = copy.deepcopy(params)
    *parents, last = path.split(".")
    table = params
    for key in parents:
        table = table[key]
    if isinstance(table, list):
        table[int(last)] = value
    else:
        table[last] = value
    return params


@pytest.mark.parametrize("path", ["tail_a", "ac.im", "levels.one.b3p", "levels_4v7.zero.tail",
                                  "mismatch.predrv_offset_v", "noise", "transistor_prbs7.eye_v"])
def test_missing_key_raises(path):
    with pytest.raises(MeasureError, match=re.escape(path) + r"[\w.]* is missing"):
        evaluate(without(chain_params(), path))


@pytest.mark.parametrize("path", ["gain", "ac.re.3", "levels_4v7.zero.tail", "noise.output_v_per_rthz.0"])
def test_nan_raises(path):
    with pytest.raises(MeasureError, match="is not finite"):
        evaluate(replaced(chain_params(), path, float("nan")))


@pytest.mark.parametrize("path", ["ac.freq_hz", "mismatch.seeds", "noise.freq_hz"])
def test_empty_array_raises(path):
    with pytest.raises(MeasureError, match=f"{path} is empty"):
        evaluate(replaced(chain_params(), path, []))


def test_inconsistent_inputs_raise():
    params = chain_params()
    with pytest.raises(MeasureError, match="disagrees with the ac table"):
        evaluate(replaced(params, "gain", 2 * params["gain"]))
    with pytest.raises(MeasureError, match="holds 3 values, expected 4"):
        evaluate(replaced(params, "mismatch.swing_v", [3.5, 3.5, 3.5]))
    del params["supply_swing_v"]["4.7"]
    with pytest.raises(MeasureError, match="no swing at 4.7 V"):
        evaluate(params)
    with pytest.raises(MeasureError, match="is not a number"):
        evaluate(replaced(params, "tail_a", "37.5m"))
    with pytest.raises(MeasureError, match="must be positive and rising"):
        evaluate(replaced(params, "ac.freq_hz", FREQ[::-1].tolist()))


def test_a_stage_that_did_not_switch_raises():
    params = chain_params()
    with pytest.raises(MeasureError, match="has bit errors"):
        evaluate(replaced(params, "transistor_prbs7.bit_errors", 3))
    with pytest.raises(MeasureError, match="did not switch"):
        evaluate(replaced(params, "supply_swing_v", {"4.3": -3.49, "4.5": 3.5, "4.7": 3.51}))
    swings = list(params["mismatch"]["swing_v"])
    swings[-1] = -swings[-1]
    with pytest.raises(MeasureError, match="did not switch"):
        evaluate(replaced(params, "mismatch.swing_v", swings))


def test_garbled_params_file_raises(tmp_path):
    garbled = tmp_path / "params.json"
    garbled.write_text('{"gain": 10.3, "ac": {"freq_hz": [1e7,')
    with pytest.raises(MeasureError, match="cannot read"):
        read_params(garbled)

    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2, 3]")
    with pytest.raises(MeasureError, match="not a JSON object"):
        read_params(listed)

    with pytest.raises(MeasureError, match="cannot read"):
        read_params(tmp_path / "absent.json")
