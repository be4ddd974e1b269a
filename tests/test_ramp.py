import os
import shutil

import numpy as np
import pytest

from conftest import CASES, write_table
from hamstack import MeasureError
from hamstack.ramp import settling

RAMP_END = 100e-9
STOP = 400e-9
VDD = 4.7
TAIL = 36e-3
RAMP_FIGURES = ["vce_peak_v", "vce_peak_time_ns", "ramp_end_ns", "tail_final_ma", "settle_ns",
                "mos_stress_pct", "mos_stress_v", "mos_stress_time_ns"]


def grid(stop=STOP):
    return np.union1d(np.linspace(0, stop, 4001), [RAMP_END])


def supply(time):
    return VDD * np.clip(time / RAMP_END, 0, 1)


def rising_tail(time, tau):
    elapsed = np.clip(time - RAMP_END, 0, None)
    return TAIL * (1 - np.exp(-elapsed / tau))


def pulse(time, height, at, width=5e-9):
    return height * np.exp(-((time - at) / width) ** 2)


def ramp_columns(q0_peak=1.3, follower_peak=1.6, tail=None):
    """Q0 peaks at 40 ns and the VPD followers at 70 ns, each on a 0.5 V floor; the probe's device at 90 ns."""
    time = grid()
    vcc = supply(time)
    columns = {"time": time, "vcc": vcc,
               "xdut.nc0": 0.2 + 0.5 + pulse(time, q0_peak - 0.5, 40e-9), "xdut.ne0": np.full_like(time, 0.2),
               "xdut.nfc": vcc, "xdut.vpd": vcc - 0.5 - pulse(time, follower_peak - 0.5, 70e-9),
               "tail_copy": np.full_like(time, 0.6), "xprobe.nae": 0.6 - pulse(time, 2.0, 90e-9),
               "tail_current": rising_tail(time, 20e-9) if tail is None else tail}
    return columns


def mos_columns(hv_peak=2.7, lv_peak=0.66):
    """Drain pulses: the HV NMOS's Vds at 40 ns, the LV NMOS's at 80 ns; the probe's MOS has no column."""
    time = grid()
    flat = np.ones_like(time)
    return {"time": time, "xdut.nhd": 0.5 + pulse(time, hv_peak, 40e-9), "xdut.nhg": 1.5 * flat,
            "xdut.nhs": 0.5 * flat, "xdut.nld": pulse(time, lv_peak, 80e-9), "xdut.nlg": 0.5 * flat}


def ramp_case(folder, columns, mos=None):
    shutil.copy(CASES / "ramp" / "run.sp", folder / "run.sp")
    write_table(folder / "ramp.txt", columns)
    write_table(folder / "mos.txt", mos_columns() if mos is None else mos)
    return folder


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == "", f"figures printed on failure: {result.stdout!r}"
    assert result.stderr.strip()


# SETTLING
@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_rising_tail_settles_at_tau_ln100(tau):
    time = grid()
    result = settling(time, supply(time), rising_tail(time, tau), 50e-9)
    assert result.ramp_end == pytest.approx(RAMP_END, abs=1e-12)
    assert result.final == pytest.approx(TAIL, rel=1e-5)
    assert result.time == pytest.approx(tau * np.log(100), abs=0.2e-9)


def test_overshoot_settles_from_above():
    time = grid()
    elapsed = np.clip(time - RAMP_END, 0, None)
    tail = TAIL * (1 + 0.5 * np.exp(-elapsed / 10e-9))
    result = settling(time, supply(time), tail, 50e-9)
    assert result.time == pytest.approx(10e-9 * np.log(50), abs=0.2e-9)


def test_last_exit_from_the_band_counts():
    # inside the band from 130 ns, then a 2% bump at 200 ns that ends inside the band at 210 ns
    time = grid()
    tail = rising_tail(time, 5e-9) * (1 + 0.02 * ((time > 190e-9) & (time < 210e-9)))
    result = settling(time, supply(time), tail, 50e-9)
    assert result.time == pytest.approx(110e-9, abs=0.2e-9)


def test_settled_before_the_ramp_ends():
    time = grid()
    result = settling(time, supply(time), np.full_like(time, TAIL), 50e-9)
    assert result.time == 0


def test_slow_tail_is_not_shown_final():
    time = grid()
    with pytest.raises(MeasureError, match="too short"):
        settling(time, supply(time), rising_tail(time, 100e-9), 50e-9)


def test_final_stretch_before_the_ramp_end():
    time = grid()
    with pytest.raises(MeasureError, match="before the ramp"):
        settling(time, supply(time), rising_tail(time, 5e-9), 350e-9)


@pytest.mark.parametrize("change, message", [
    (lambda vcc: vcc + 1.0, "not from 0 V"),
    (lambda vcc: np.full_like(vcc, VDD), "not from 0 V"),
    (lambda vcc: vcc * 0, "not above 0 V"),
    (lambda vcc: np.where(np.arange(len(vcc)) == len(vcc) - 300, VDD * 0.98, vcc), "moves"),
])
def test_supply_that_is_not_a_ramp(change, message):
    time = grid()
    with pytest.raises(MeasureError, match=message):
        settling(time, change(supply(time)), rising_tail(time, 5e-9), 50e-9)


# POST
def test_ramp_figures(generated, post, parse_figures, parse_notes):
    folder = ramp_case(generated, ramp_columns())
    result = post("ramp", "--dir", folder)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert list(values) == RAMP_FIGURES
    assert values["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)
    assert values["vce_peak_time_ns"] == pytest.approx(70, abs=0.1)
    assert values["ramp_end_ns"] == pytest.approx(100, abs=1e-3)
    assert values["tail_final_ma"] == pytest.approx(36, rel=1e-4)
    assert values["settle_ns"] == pytest.approx(20 * np.log(100), abs=0.2)
    notes = parse_notes(result.stdout)
    assert notes["vce_peak_device"] == "xdut.xqf0"
    assert notes["vce_peak_parallel"] == "xdut.xqf1"
    assert notes["vce_peak_nodes"] == "xdut.nfc xdut.vpd"

    # drain to source of the HV NMOS, 2.7 V of 3.6 V
    assert values["mos_stress_pct"] == pytest.approx(75, abs=0.01)
    assert values["mos_stress_v"] == pytest.approx(2.7, abs=1e-3)
    assert values["mos_stress_time_ns"] == pytest.approx(40, abs=0.1)
    assert notes["mos_stress_device"] == "xdut.xmh sg13_hv_nmos"
    assert notes["mos_stress_pair"].startswith("vds xdut.nhd xdut.nhs 2.7 V of 3.6 V at 40 ns")


@pytest.mark.parametrize("q0_peak, follower_peak, device, when", [(1.3, 1.6, "xdut.xqf0", 70), (1.6, 1.3, "xdut.xq0", 40)])
def test_ramp_picks_the_worst_device(generated, post, parse_figures, parse_notes, q0_peak, follower_peak, device, when):
    folder = ramp_case(generated, ramp_columns(q0_peak, follower_peak))
    result = post("ramp", "--dir", folder)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)
    assert values["vce_peak_time_ns"] == pytest.approx(when, abs=0.1)
    assert parse_notes(result.stdout)["vce_peak_device"] == device


@pytest.mark.parametrize("hv_peak, lv_peak, device, when, percent",
                         [(2.7, 0.66, "xdut.xmh sg13_hv_nmos", 40, 75), (1.8, 0.99, "xdut.xml sg13_lv_nmos", 80, 75)])
def test_ramp_picks_the_worst_mos_device(generated, post, parse_figures, parse_notes, hv_peak, lv_peak, device, when,
                                         percent):
    folder = ramp_case(generated, ramp_columns(), mos_columns(hv_peak, lv_peak))
    result = post("ramp", "--dir", folder)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["mos_stress_pct"] == pytest.approx(percent, abs=0.01)
    assert values["mos_stress_time_ns"] == pytest.approx(when, abs=0.1)
    assert parse_notes(result.stdout)["mos_stress_device"] == device


def test_ramp_reads_signoff_dir(generated, post, parse_figures):
    folder = ramp_case(generated, ramp_columns())
    result = post("ramp", environment=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)


def drop(name):
    def change(columns):
        del columns[name]
        return columns
    return change


@pytest.mark.parametrize("change", [drop("xdut.ne0"), drop("tail_current"), drop("vcc"),
                                    lambda columns: {**columns, "tail_current": rising_tail(columns["time"], 100e-9)}],
                         ids=["device node", "tail", "supply", "unsettled"])
def test_ramp_with_a_missing_or_short_input_fails(generated, post, change):
    folder = ramp_case(generated, change(ramp_columns()))
    assert_failed(post("ramp", "--dir", folder))


def garble(table, row, column, text):
    """Put a number with a letter in it at one row and column of a written table."""
    lines = table.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["garble", "cut", "no table", "no netlist", "empty"])
def test_ramp_broken_input_fails(generated, post, damage):
    folder = ramp_case(generated, ramp_columns())
    table = folder / "ramp.txt"
    if damage == "garble":
        garble(table, 2000, 2, "4.7O000000e+00")
    elif damage == "cut":
        table.write_text(table.read_text()[:-30])
    elif damage == "no table":
        table.unlink()
    elif damage == "no netlist":
        (folder / "run.sp").unlink()
    elif damage == "empty":
        table.write_text("")
    assert_failed(post("ramp", "--dir", folder))


@pytest.mark.parametrize("damage", ["no table", "no column", "garble"])
def test_ramp_broken_mos_table_fails(generated, post, damage):
    mos = mos_columns()
    if damage == "no column":
        del mos["xdut.nlg"]
    folder = ramp_case(generated, ramp_columns(), mos)
    table = folder / "mos.txt"
    if damage == "no table":
        table.unlink()
    elif damage == "garble":
        garble(table, 1500, 1, "0.5O000000e+00")
    assert_failed(post("ramp", "--dir", folder))


def test_ramp_scope_without_devices_fails(generated, post):
    folder = ramp_case(generated, ramp_columns())
    assert_failed(post("ramp", "--dir", folder, "--scope", "xnone"))
