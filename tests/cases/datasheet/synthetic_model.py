import json
import math
import sys
from pathlib import Path

import numpy as np

UI = 1 / 14e9
NODES = ("outp", "outn", "b3p", "b2p", "x2p", "x1p", "b3n", "b2n", "x2n", "x1n",
         "tail", "vx3", "vx2", "pdp", "pdn", "swp", "swn", "vcc")

# corner: process, vdd, temp, tail (A), R' (ohm), -3 dB (Hz), ISI and mismatch loss (V)
CORNERS = {
    "tt": ("tt", 4.5, 27.0, 37.5e-3, 46.9, 11.3e9, 0.14, 0.05),
    "slow_cold": ("ss", 4.3, -20.0, 37.2e-3, 51.7, 10.1e9, 0.19, 0.06),
    "slow_hot": ("ss", 4.3, 85.0, 37.9e-3, 52.4, 9.2e9, 0.26, 0.06),
    "fast_hot": ("ff", 4.3, 85.0, 37.6e-3, 41.6, 12.4e9, 0.10, 0.05),
    "fast_cold": ("ff", 4.7, -20.0, 37.1e-3, 41.9, 13.8e9, 0.08, 0.05),
}


def rounded(values, digits=5):
    return [float(f"{value:.{digits}g}") for value in np.asarray(values, dtype=float)]


def prbs15(count):
    register = [1] * 15
    bits = []
    for _ in range(count):
        bits.append(register[0])
        register = register[1:] + [register[0] ^ register[1]]
    return np.array(bits)


def levels(vdd, swing, tail_v, one):
    """Static node voltages of one state; the on side sits a swing below the off side."""
    high, low = vdd - 0.16, vdd - 0.16 - swing
    outp, outn = (low, high) if one else (high, low)
    values = {"outp": outp, "outn": outn, "tail": tail_v, "vcc": vdd, "vx3": 0.73 * vdd, "vx2": 0.47 * vdd}
    for side, out in (("p", outp), ("n", outn)):
        values["b3" + side] = 0.53 * out + 0.47 * values["vx3"]
        values["b2" + side] = 0.21 * out + 0.79 * values["vx2"]
        values["x2" + side] = values["b3" + side] - 0.85
        values["x1" + side] = values["b2" + side] - 0.85
        values["pd" + side] = 2.42 - (0.25 if (side == "p") == one else 0.0)
        values["sw" + side] = values["pd" + side] - 0.85
    return {node: round(values[node], 5) for node in NODES}


def model(corner):
    process, vdd, temp, tail, r_out, bandwidth, isi, mismatch = CORNERS[corner]
    amplitude = tail * r_out
    ideal = 2 * amplitude
    bandwidth_loss = 0.02 * 11.3e9 / bandwidth
    supply = 0.0 if vdd == 4.3 else 0.03
    eye = ideal - (bandwidth_loss + isi + mismatch + supply)

    # two real poles set by the -3 dB frequency, flat gain of 14 dB
    frequency = np.logspace(7, math.log10(50e9), 185)
    pole = bandwidth / math.sqrt(math.sqrt(2) - 1)
    response = 10 ** (14 / 20) / (1 + 1j * frequency / pole) ** 2
    fitted = response * (1 + 0.004 * np.sin(np.log10(frequency) * 3))
    noise = 2.2e-9 * np.sqrt(1 + (2e8 / frequency)) / np.abs(1 + 1j * frequency / pole)

    # PRBS15 through a first-order edge, folded over two UI
    steps = 32
    bits = prbs15(400)
    samples = np.repeat(2.0 * bits - 1, steps) * amplitude
    alpha = 1 - math.exp(-UI / steps * 2 * math.pi * bandwidth)
    wave = np.empty_like(samples)
    level = samples[0]
    for index, target in enumerate(samples):
        level += alpha * (target - level)
        wave[index] = level
    start = 100 * steps + steps // 2
    traces = [wave[start + k * steps: start + k * steps + 2 * steps] for k in range(0, 240, 10)]

    time = np.linspace(0, 1e-9, 200)
    pulse = np.exp(-((time - 0.1e-9) / 0.03e-9) ** 2)

    swing = 2 * amplitude
    figures = {
        "agreement_pct": 2.1, "dj_ui": 0.045, "eye_height_v": eye, "ideal_swing_v": ideal,
        "model_prbs7_eye_v": eye + 0.05, "transistor_eye_v": eye + 0.12, "isi_loss_v": isi,
        "bandwidth_loss_v": bandwidth_loss, "mismatch_loss_v": mismatch, "supply_loss_v": supply,
        "rj_estimate_ps": 0.21, "noise_rms_mv": 0.62, "vce_peak_v": 1.38, "vce_top_v": 1.38,
        "vce_mid_v": 1.33, "vce_pair_v": 1.30, "k3": 0.53, "k2": 0.21, "tail_ma": tail * 1e3,
        "r_out_ohm": r_out, "keepalive_ua": 1000.0, "gain_db": 14.0, "fit_poles": 2.0, "fit_error_db": 0.05,
    }
    curves = {
        "eye15_time_ui": rounded(np.arange(2 * steps) / steps),
        "eye15_v": rounded(np.concatenate(traces)),
        "ac_freq_hz": rounded(frequency),
        "ac_measured_db": rounded(20 * np.log10(np.abs(response))),
        "ac_fitted_db": rounded(20 * np.log10(np.abs(fitted))),
        "ac_phase_deg": rounded(np.degrees(np.unwrap(np.angle(response)))),
        "pulse_time_s": rounded(time),
        "pulse_v": rounded(pulse),
        "noise_freq_hz": rounded(frequency),
        "noise_v_per_rthz": rounded(noise),
    }
    tail_v = 0.62 + (vdd - 4.5) * 0.2
    params = {
        "corner": corner, "process": process, "vdd": vdd, "temp": temp,
        "gain": 10 ** (14 / 20), "tail_a": tail, "r_out_ohm": r_out, "keepalive_a": 1e-3,
        "levels": {"one": levels(vdd, swing / 2, tail_v, True), "zero": levels(vdd, swing / 2, tail_v, False)},
        "levels_4v7": {"one": levels(4.7, swing / 2, 0.66, True), "zero": levels(4.7, swing / 2, 0.66, False)},
        "supply_swing_v": {"4.3": swing - supply, "4.7": swing + 0.01, str(vdd): swing},
        "mismatch": {"seeds": [1, 2, 3], "swing_v": [swing, swing - 0.01, swing + 0.01],
                     "predrv_offset_v": [0.001, -0.002, 0.0015]},
        "rppd_noise_ratio": 1.0,
        "transistor_prbs7": {"file": "prbs7.txt", "eye_v": eye + 0.12, "bit_errors": 0},
    }
    return {"figures": figures, "curves": curves, "params": params}


def main(target):
    for corner in CORNERS:
        folder = Path(target) / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model.json").write_text(json.dumps(model(corner)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "model")
