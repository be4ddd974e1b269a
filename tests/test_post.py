import math
import os
import shutil
from functools import partial

import numpy as np
import pytest

from conftest import (CASES, GENERATED, STEP_TIME, SyntheticEye, edges, first_order, overshoot, second_order,
                      write_table)
from hamstack.stimulus import RAMP, UI, prbs7_points

STACKS = ["--stack", "outp,xdut.xout.x2p,xdut.xout.x1p,xdut.tail",
          "--stack", "outn,xdut.xout.x2n,xdut.xout.x1n,xdut.tail"]
EYE_FIGURES = ["eye_height_v", "eye_width_ui", "crossing_pct", "bit_errors", "vce_peak_v", "vce_peak_time_ns",
               "vce_spread_v", "vce_on_min_v", "stack_on_min_v", "tail_min_v", "input_swing_mv", "input_offset_mv", "power_mw", "iref_ua", "latency_ps",
               "mos_stress_pct", "mos_stress_v", "mos_stress_time_ns"]


def eye_columns():
    """Every column the stack netlist needs, with known levels."""
    model = SyntheticEye(taps=(0.4, 0.1), latency=150e-12)
    time = model.time
    flat = np.ones_like(time)
    output = model.output()
    corners, emf = prbs7_points()

    columns = {"time": time, "v(outp)": 2.8 + output / 2, "v(outn)": 2.8 - output / 2,
               "v(inp)": 1.5 + np.interp(time - 3e-12, corners, emf) / 4,
               "v(inn)": 1.5 - np.interp(time - 3e-12, corners, emf) / 4,
               "v(vcc)": 3.3 * flat, "i(vsup)": -0.12 * flat, "i(viref)": 200e-6 * flat,
               "v(xdut.swp)": 2.0 * flat, "v(xdut.swn)": 2.0 * flat, "v(xdut.tail)": 0.9 * flat}
    columns["v(xdut.xtail.em)"] = 0.2 - 0.88 * np.exp(-((time - 5e-9) / 0.1e-9) ** 2)
    for side, sign, (top, middle, bottom) in (("p", 1, (1.25, 1.0, 0.75)), ("n", -1, (1.2, 1.05, 0.8))):
        columns[f"v(xdut.xout.x1{side})"] = 0.9 + bottom * flat
        columns[f"v(xdut.xout.x2{side})"] = 0.9 + (bottom + middle) * flat
        columns[f"v(out{side})"] = 0.9 + (bottom + middle + top) * flat + sign * output / 2
    return columns


def mos_columns():
    """Terminals of the stack netlist's one MOS device, the keep-alive sink, with its gate pulsed to 3 V at 8 ns."""
    time = eye_columns()["time"]
    return {"time": time, "v(xdut.xout.x1p)": np.full_like(time, 1.65),
            "v(xdut.xout.vka)": 1.2 + 1.8 * np.exp(-((time - 8e-9) / 0.1e-9) ** 2)}


@pytest.fixture(scope="module")
def eye_case():
    folder = GENERATED / "eye_case"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(CASES / "stack", folder)
    write_table(folder / "eye.txt", eye_columns())
    write_table(folder / "mos.txt", mos_columns())
    return folder


def copy_case(source, target):
    shutil.rmtree(target)
    shutil.copytree(source, target)
    return target


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == "", f"figures printed on failure: {result.stdout!r}"
    assert result.stderr.strip()


# EYE BENCH
def test_eye_figures(eye_case, post, parse_figures, parse_notes):
    result = post("eye", "--dir", eye_case, *STACKS)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert list(values) == EYE_FIGURES

    assert values["eye_height_v"] == pytest.approx(0.6, rel=0.01)
    assert values["eye_width_ui"] == pytest.approx(1 - 0.25 * RAMP / (2 * UI), rel=0.01)
    assert values["crossing_pct"] == pytest.approx(100 * (0.4 - 0.1 / 63) / (0.8 - 0.1 / 63), rel=0.01)
    assert values["bit_errors"] == 0
    assert values["latency_ps"] == pytest.approx((150e-12 + RAMP / 2) * 1e12, abs=UI / 64 * 1e12)
    assert values["vce_peak_v"] == pytest.approx(1.58, abs=1e-3)
    assert values["vce_peak_time_ns"] == pytest.approx(5.0, abs=0.002)
    # the top level carries half the differential output on top of its 1.25 V
    assert values["vce_spread_v"] == pytest.approx(1.25 + 0.25 - 0.75, abs=1e-3)
    assert values["vce_on_min_v"] == pytest.approx(0.75, abs=1e-3)
    assert values["stack_on_min_v"] == pytest.approx(0.75, abs=1e-3)
    assert values["tail_min_v"] == pytest.approx(0.9, abs=1e-3)
    assert values["input_swing_mv"] == pytest.approx(500, rel=0.01)
    assert values["input_offset_mv"] == pytest.approx(0, abs=5)
    assert values["power_mw"] == pytest.approx(396, rel=0.01)
    assert values["iref_ua"] == pytest.approx(200, rel=0.01)

    # gate to source of the HV NMOS, 3.0 V of 3.6 V
    assert values["mos_stress_pct"] == pytest.approx(100 * 3.0 / 3.6, abs=0.01)
    assert values["mos_stress_v"] == pytest.approx(3.0, abs=1e-3)
    assert values["mos_stress_time_ns"] == pytest.approx(8.0, abs=0.002)

    notes = parse_notes(result.stdout)
    assert notes["vce_peak_device"] == "xdut.xtail.xqm"
    assert notes["mos_stress_device"] == "xdut.xout.xmkap sg13_hv_nmos"
    assert notes["mos_stress_pair"].startswith("vgs xdut.xout.vka 0 3 V of 3.6 V at 8 ns")
    assert notes["vce_spread_stack"] == "outp"
    assert notes["vce_on_min_stack"] == "outp"
    assert notes["stack_on_min_level"] == "outp bottom"


# The ideal swing is given at 4.5 V and follows VCC, which is 3.3 V in the synthetic table.
@pytest.mark.parametrize("ideal, percent", [("0.75", 100 * 0.6 / (0.75 * 3.3 / 4.5)),
                                            ("1.5", 100 * 0.6 / (1.5 * 3.3 / 4.5))])
def test_eye_to_ideal(eye_case, post, parse_figures, ideal, percent):
    result = post("eye", "--dir", eye_case, "--ideal", ideal, *STACKS)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert list(values) == EYE_FIGURES + ["eye_to_ideal_pct"]
    assert values["eye_to_ideal_pct"] == pytest.approx(percent, rel=0.01)


@pytest.mark.parametrize("ideal", ["0", "-3.0", "nan", "three"])
def test_eye_with_a_bad_ideal_fails(eye_case, post, ideal):
    result = post("eye", "--dir", eye_case, "--ideal", ideal, *STACKS)
    assert result.returncode != 0
    assert result.stdout == ""


def test_eye_reads_signoff_dir(eye_case, post, parse_figures):
    environment = dict(os.environ, SIGNOFF_DIR=str(eye_case))
    result = post("eye", *STACKS, environment=environment)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["bit_errors"] == 0


def test_eye_without_folder_fails(post):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_failed(post("eye", *STACKS, environment=environment))


def test_swapped_outputs_get_every_bit_wrong(eye_case, post, parse_figures):
    result = post("eye", "--dir", eye_case, "--out", "outn,outp", *STACKS)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["bit_errors"] == 254
    assert values["eye_height_v"] < 0
    assert values["eye_width_ui"] == 0


def test_tail_dip_at_a_crossing(eye_case, generated, post, parse_figures):
    columns = eye_columns()
    time = columns["time"]
    dip = 0.07 * np.exp(-((time - 12e-9) / 20e-12) ** 2)
    columns["v(xdut.tail)"] = columns["v(xdut.tail)"] - dip
    folder = copy_case(eye_case, generated)
    write_table(folder / "eye.txt", columns)
    result = post("eye", "--dir", folder, *STACKS)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["tail_min_v"] == pytest.approx(0.83, abs=2e-3)


def rewrite(path, change):
    path.write_text(change(path.read_text()))


def cut_mid_row(text):
    return text[:-25]


def short_last_row(text):
    lines = text.splitlines()
    return "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-3])]) + "\n"


def garble(text):
    lines = text.splitlines()
    fields = lines[5000].split()
    fields[1] = "1.5O000000e+00"
    lines[5000] = " ".join(fields)
    return "\n".join(lines) + "\n"


def not_a_number(text):
    lines = text.splitlines()
    fields = lines[7000].split()
    fields[1] = "nan"
    lines[7000] = " ".join(fields)
    return "\n".join(lines) + "\n"


def drop_column(name):
    def change(text):
        lines = text.splitlines()
        index = lines[0].split().index(name)
        rows = [" ".join(field for position, field in enumerate(line.split()) if position != index)
                for line in lines]
        return "\n".join(rows) + "\n"
    return change


def keep_header(text):
    return text.splitlines()[0] + "\n"


def empty(text):
    return ""


def negate_column(name):
    def change(text):
        lines = text.splitlines()
        index = lines[0].split().index(name)
        rows = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            fields[index] = f"{-float(fields[index]):.8e}"
            rows.append(" ".join(fields))
        return "\n".join(rows) + "\n"
    return change


BROKEN_EYE = {
    "cut_mid_row": cut_mid_row,
    "short_last_row": short_last_row,
    "garbled": garble,
    "not_a_number": not_a_number,
    "missing_device_column": drop_column("v(xdut.xtail.em)"),
    "missing_stack_column": drop_column("v(xdut.xout.x1n)"),
    "missing_output_column": drop_column("v(outn)"),
    "missing_supply_column": drop_column("i(vsup)"),
    "header_only": keep_header,
    "empty": empty,
    "supply_sign": negate_column("i(vsup)"),
    "iref_sign": negate_column("i(viref)"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_EYE))
def test_broken_eye_table_prints_no_figure(eye_case, generated, post, case):
    folder = copy_case(eye_case, generated)
    rewrite(folder / "eye.txt", BROKEN_EYE[case])
    assert_failed(post("eye", "--dir", folder, *STACKS))


def test_missing_eye_table(eye_case, generated, post):
    folder = copy_case(eye_case, generated)
    (folder / "eye.txt").unlink()
    assert_failed(post("eye", "--dir", folder, *STACKS))


BROKEN_MOS = {
    "missing_terminal": drop_column("v(xdut.xout.vka)"),
    "garbled": garble,
    "cut_mid_row": cut_mid_row,
    "not_a_number": not_a_number,
    "empty": empty,
}


@pytest.mark.parametrize("case", sorted(BROKEN_MOS))
def test_broken_mos_table_prints_no_figure(eye_case, generated, post, case):
    folder = copy_case(eye_case, generated)
    rewrite(folder / "mos.txt", BROKEN_MOS[case])
    result = post("eye", "--dir", folder, *STACKS)
    assert_failed(result)
    if case == "missing_terminal":
        assert "xdut.xout.vka (xdut.xout.xmkap)" in result.stderr


def test_missing_mos_table(eye_case, generated, post):
    folder = copy_case(eye_case, generated)
    (folder / "mos.txt").unlink()
    assert_failed(post("eye", "--dir", folder, *STACKS))


def test_missing_netlist(eye_case, generated, post):
    folder = copy_case(eye_case, generated)
    (folder / "run.sp").unlink()
    assert_failed(post("eye", "--dir", folder, *STACKS))


def test_one_stack_is_not_enough(eye_case, post):
    assert_failed(post("eye", "--dir", eye_case, *STACKS[:2]))


def test_stack_off_the_netlist(eye_case, post):
    stacks = STACKS[:3] + ["outn,xdut.xout.x2n,xdut.xout.x1p,xdut.tail"]
    assert_failed(post("eye", "--dir", eye_case, *stacks))


# STEP BENCH
def step_columns(rise, fall):
    values = edges(STEP_TIME, -0.8, 0.9, rise, fall)
    return {"time": STEP_TIME, "v(outp)": 2.5 + values / 2, "v(outn)": 2.5 - values / 2}


def test_step_figures(generated, post, parse_figures):
    rise = partial(second_order, damping=0.3, frequency=3.5e9)
    fall = partial(first_order, tau=25e-12)
    write_table(generated / "step.txt", step_columns(rise, fall))
    result = post("step", "--dir", generated)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert list(values) == ["overshoot_pct", "ring_pct", "rise_ps", "fall_ps", "swing_v"]
    assert values["overshoot_pct"] == pytest.approx(overshoot(0.3), rel=0.01)
    assert values["fall_ps"] == pytest.approx(25 * np.log(4), rel=0.01)
    assert values["swing_v"] == pytest.approx(1.7, rel=0.01)


@pytest.mark.parametrize("case", ["cut_mid_row", "garbled", "missing_output_column"])
def test_broken_step_table_prints_no_figure(generated, post, case):
    rise = partial(first_order, tau=15e-12)
    write_table(generated / "step.txt", step_columns(rise, rise))
    change = {"cut_mid_row": cut_mid_row, "garbled": garble, "missing_output_column": drop_column("v(outp)")}[case]
    rewrite(generated / "step.txt", change)
    assert_failed(post("step", "--dir", generated))


def test_missing_step_table(generated, post):
    assert_failed(post("step", "--dir", generated))


# STAGE BENCH
def stage_columns():
    """The eye case's stack nodes alone, with a turn-on bump on the middle level of the N side."""
    columns = eye_columns()
    keep = ["time", "v(outp)", "v(outn)", "v(xdut.xout.x2p)", "v(xdut.xout.x1p)", "v(xdut.xout.x2n)",
            "v(xdut.xout.x1n)", "v(xdut.tail)"]
    stage = {name: columns[name] for name in keep}
    time = stage["time"]
    bump = 0.6 * np.exp(-((time - 9e-9) / 30e-12) ** 2)
    stage["v(xdut.xout.x2n)"] = stage["v(xdut.xout.x2n)"] + bump
    stage["v(outn)"] = stage["v(outn)"] + bump
    return stage


def test_stage_figures(generated, post, parse_figures, parse_notes):
    write_table(generated / "stage.txt", stage_columns())
    result = post("stage", "--dir", generated, *STACKS)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert list(values) == ["vce_peak_v", "vce_peak_time_ns", "eye_height_v"]
    assert values["vce_peak_v"] == pytest.approx(1.05 + 0.6, abs=1e-3)
    assert values["vce_peak_time_ns"] == pytest.approx(9.0, abs=0.002)
    assert parse_notes(result.stdout)["vce_peak_nodes"] == "xdut.xout.x2n xdut.xout.x1n"


def test_stage_either_stack_order(generated, post, parse_figures, parse_notes):
    write_table(generated / "stage.txt", stage_columns())
    result = post("stage", "--dir", generated, *STACKS[2:], *STACKS[:2])
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["vce_peak_v"] == pytest.approx(1.65, abs=1e-3)
    assert parse_notes(result.stdout)["vce_peak_nodes"] == "xdut.xout.x2n xdut.xout.x1n"


@pytest.mark.parametrize("case", ["cut_mid_row", "garbled", "not_a_number", "missing_stack_column", "empty"])
def test_broken_stage_table_prints_no_figure(generated, post, case):
    write_table(generated / "stage.txt", stage_columns())
    rewrite(generated / "stage.txt", BROKEN_EYE[case])
    assert_failed(post("stage", "--dir", generated, *STACKS))


def test_stage_that_does_not_transmit_prints_no_figure(generated, post):
    # swapped outputs get every bit wrong, as a dead or miswired stack would
    write_table(generated / "stage.txt", stage_columns())
    assert_failed(post("stage", "--dir", generated, "--out", "outn,outp", *STACKS))


def test_stage_with_flat_outputs_prints_no_figure(generated, post):
    columns = stage_columns()
    columns["v(outp)"] = np.full_like(columns["time"], 3.0)
    columns["v(outn)"] = np.full_like(columns["time"], 3.0)
    write_table(generated / "stage.txt", columns)
    assert_failed(post("stage", "--dir", generated, *STACKS))


def test_missing_stage_table(generated, post):
    assert_failed(post("stage", "--dir", generated, *STACKS))


def test_stage_needs_both_stacks(generated, post):
    write_table(generated / "stage.txt", stage_columns())
    assert_failed(post("stage", "--dir", generated, *STACKS[:2]))


# SWING BENCH
def swing_columns(hv_drain, lv_drain):
    """Eight operating points of the swing case: the HV and LV devices' drains, both gates at 0.3 V."""
    rows = np.arange(8)
    sweep = np.tile([-1.0, 1.0], 4)
    gate = np.full(8, 0.3)
    columns = {"v-sweep": sweep, "v(setting)": rows // 2, "v(state)": sweep,
               "v(na)": np.asarray(hv_drain, dtype=float), "v(nb)": gate,
               "v(nc)": np.asarray(lv_drain, dtype=float), "v(nd)": gate, "v(vcc)": np.full(8, 1.0)}
    # the reference's nodes sit at 0.3 V, under 20 % of the HV rating
    for node in REFERENCE_NODES:
        columns[f"v(xdut.xtail.{node})"] = gate
    return columns


REFERENCE_NODES = ["nad", "vset", "nat", "vref", "nao", "npg", "npd"]
# (name in the case, drain-source voltage in its own polarity); MI2 is drawn source first
REFERENCE = [("xmi1", 0.9), ("xmi2", -0.8), ("xml1", 1.1), ("xml2", 0.7), ("xmf", 1.3), ("xmp1", 1.2), ("xmp2", 0.95)]
VDSS = 0.25


def show_text(points=8, worst=None):
    """ngspice show output of the swing case: the reference's devices and a resistor block, a point each."""
    lines = []
    for point in range(points):
        lines.append(f"point {point // 2} {-1 if point % 2 == 0 else 1}")
        lines.append(" PSP103VA: A simulator independent device loaded with OSDI")
        for start in range(0, len(REFERENCE), 3):
            group = REFERENCE[start:start + 3]
            lines.append("     device " + " ".join(f"n.xdut.xtail.{name}.nsg13_hv"[:21].rjust(21) for name, _ in group))
            lines.append("      model " + " ".join(f"xdut.xtail.{name}:sg13g2_hv"[:21].rjust(21) for name, _ in group))
            values = [vds - math.copysign(0.2, vds) if worst == (point, name) else vds for name, vds in group]
            lines.append("        vds " + " ".join(f"{value:21.6g}" for value in values))
            lines.append("       vdss " + " ".join(f"{VDSS:21.6g}" for _ in group))
            lines.append("")
        lines.append(" r3_cmc: A simulator independent device loaded with OSDI")
        lines.append("     device      n.xdut.xr1.nr1")
        lines.append("        vds             ?????????")
        lines.append("")
    return "\n".join(lines) + "\n"


def swing_case(folder, hv_drain, lv_drain, show=None):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(CASES / "swing", folder)
    write_table(folder / "swing.txt", swing_columns(hv_drain, lv_drain))
    (folder / "swing_mos.txt").write_text(show_text() if show is None else show)
    return folder


@pytest.mark.parametrize("hv_peak, lv_peak, device, volts", [
    (3.0, 0.9, "xdut.xmh sg13_hv_nmos", 3.0),   # HV at 83 % of 3.6 V, LV at 68 % of 1.32 V
    (2.0, 1.1, "xdut.xml sg13_lv_nmos", 1.1),   # HV at 56 %, LV at 83 %
])
def test_swing_mos_stress_picks_the_worst_device(post, parse_figures, parse_notes, hv_peak, lv_peak, device, volts):
    hv = np.full(8, 0.5)
    hv[3] = hv_peak
    lv = np.full(8, 0.4)
    lv[6] = lv_peak
    folder = swing_case(GENERATED / f"swing_{hv_peak}_{lv_peak}", hv, lv)
    result = post("swing", "--dir", folder)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    rating = 3.6 if "hv" in device else 1.32
    assert values["mos_stress_pct"] == pytest.approx(100 * volts / rating, abs=1e-3)
    assert values["mos_stress_v"] == pytest.approx(volts, abs=1e-6)
    notes = parse_notes(result.stdout)
    assert notes["mos_stress_device"] == device
    assert notes["mos_stress_pair"].endswith(f"in data row {4 if 'hv' in device else 7}")


def test_swing_reads_the_driver_alone(post, parse_figures):
    # the probe copy's nodes are not in the table, and only the driver is judged
    folder = swing_case(GENERATED / "swing_scope", np.full(8, 1.0), np.full(8, 0.5))
    assert post("swing", "--dir", folder).returncode == 0
    assert post("swing", "--dir", folder, "--scope", "xprobe").returncode == 1


@pytest.mark.parametrize("worst, name, margin", [
    (None, "ML2", 0.45),              # the least |vds| of the case, 0.7 V, less 0.25 V
    ((5, "xmi2"), "MI2", 0.35),       # -0.8 V drawn source first, 0.2 V nearer zero at one point
    ((6, "xml2"), "ML2", 0.25),
])
def test_swing_reference_margin(post, parse_figures, parse_notes, worst, name, margin):
    folder = swing_case(GENERATED / "swing_margin", np.full(8, 1.0), np.full(8, 0.5), show_text(worst=worst))
    result = post("swing", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["ref_mos_margin_min_v"] == pytest.approx(margin, abs=1e-9)
    assert parse_notes(result.stdout)["ref_mos_margin_device"].startswith(f"{name} (xdut.xtail.x{name.lower()})")


@pytest.mark.parametrize("damage, message", [
    ("seven points", "holds 7 operating points, not 8"),
    ("one device lost", "gives no vds and vdss for xdut.xtail.xmp2"),
    ("garbled", "gives vdss of"),
    ("no show output", "cannot read"),
])
def test_swing_broken_show_output_fails(post, damage, message):
    text = show_text(points=7 if damage == "seven points" else 8)
    if damage == "one device lost":
        text = text.replace("n.xdut.xtail.xmp2.nsg", "n.xdut.xtail.xmp9.nsg", 1)
    elif damage == "garbled":
        text = text.replace("0.25", "0.2x", 1)
    folder = swing_case(GENERATED / f"swing_show_{damage.replace(' ', '_')}", np.full(8, 1.0), np.full(8, 0.5), text)
    if damage == "no show output":
        (folder / "swing_mos.txt").unlink()
    result = post("swing", "--dir", folder)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("damage", ["missing node", "garbled", "no table"])
def test_swing_broken_input_fails(post, damage):
    folder = swing_case(GENERATED / f"swing_{damage.replace(' ', '_')}", np.full(8, 1.0), np.full(8, 0.5))
    table = folder / "swing.txt"
    if damage == "missing node":
        columns = swing_columns(np.full(8, 1.0), np.full(8, 0.5))
        del columns["v(nb)"]
        write_table(table, columns)
    elif damage == "garbled":
        table.write_text(table.read_text().replace("e-01", "e-0x", 1))
    else:
        table.unlink()
    result = post("swing", "--dir", folder)
    assert result.returncode == 1
    assert "hamstack.post swing" in result.stderr
