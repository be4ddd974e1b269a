import numpy as np
import pytest

from conftest import shifted_edges, write_table
from hamstack import MeasureError
from hamstack import modelbench
from hamstack.modelbench import (BAND, LEVEL_NETS, TEST_CURRENT, check_band, check_log, check_operating_point, levels,
                                 mismatch_header, output_resistance, predriver_offset, read_keepalive, read_static,
                                 read_tail, read_values, read_window, render, supply_header, swing, window_runs)
from hamstack.stimulus import UI, WINDOW_MEASURED, prbs15_window, window_stop
from hamstack.waves import normalise_name

# STATE AS NGSPICE PRINTS IT
ONE = {
    "v(inp)": 2.14, "v(inn)": 1.89, "v(outp)": 4.34, "v(outn)": 2.59,
    "v(xdut.xout.b3p)": 3.86, "v(xdut.xout.b2p)": 2.62, "v(xdut.xout.x2p)": 3.09, "v(xdut.xout.x1p)": 1.85,
    "v(xdut.xout.b3n)": 2.90, "v(xdut.xout.b2n)": 2.23, "v(xdut.xout.x2n)": 1.98, "v(xdut.xout.x1n)": 1.31,
    "v(xdut.tail)": 0.62, "v(xdut.vx3)": 3.32, "v(xdut.vx2)": 2.16, "v(xdut.vka)": 1.57, "v(xdut.vbn)": 1.05,
    "v(xdut.pdp)": 2.42, "v(xdut.pdn)": 2.17, "v(xdut.swp)": 1.54, "v(xdut.swn)": 1.29,
    "v(vcc)": 4.5, "i(vsup)": -76.3e-3,
}
SWAPPED = {"outp": "outn", "b3p": "b3n", "b2p": "b2n", "x2p": "x2n", "x1p": "x1n", "pdp": "pdn", "swp": "swn"}
SWAPPED.update({value: key for key, value in SWAPPED.items()})

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.include /kit/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=4.5
"""


def zero_state():
    values = {}
    for name, value in ONE.items():
        node = name[2:-1] if name.startswith("v(") else None
        if node is not None:
            prefix, _, leaf = node.rpartition(".")
            leaf = SWAPPED.get(leaf, leaf)
            name = f"v({prefix}.{leaf})" if prefix else f"v({leaf})"
        values[name] = value
    return values


def text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def write(folder, name, content):
    path = folder / name
    path.write_text(content)
    return path


def write_static(folder, name="static", resistance=47.0, supply=-76.3e-3):
    states = {"one": dict(ONE), "zero": zero_state()}
    for state in states.values():
        state["i(vsup)"] = supply
    write(folder, f"{name}_balanced.txt",
          text({"v(outp)": 3.46, "v(outn)": 3.46, "v(vcc)": 4.5, "i(vsup)": supply, "v(xdut.tail)": 0.62}))
    for state, values in states.items():
        write(folder, f"{name}_{state}.txt", text(values))
        for side in ("outp", "outn"):
            for sign, current in (("plus", TEST_CURRENT), ("minus", -TEST_CURRENT)):
                shifted = {key: values[key] for key in ("v(outp)", "v(outn)", "v(vcc)", "i(vsup)", "v(xdut.tail)")}
                shifted[f"v({side})"] += resistance * current
                write(folder, f"{name}_{state}_{side}_{sign}.txt", text(shifted))


# VALUE FILES
def test_good_file_parses(generated):
    values = read_values(write(generated, "one.txt", text(ONE)), ONE)
    assert values["outp"] == pytest.approx(4.34)
    assert values["xdut.xout.b3p"] == pytest.approx(3.86)
    assert values["vsup#branch"] == pytest.approx(-76.3e-3)
    check_operating_point(values, "one")


def test_missing_file_fails(generated):
    with pytest.raises(MeasureError, match="no such file"):
        read_values(generated / "absent.txt", ONE)


BROKEN = {
    "garbled_line": (text(ONE).replace("v(outn) = ", "v(outn) "), "is not 'name = number'"),
    "garbled_number": (text(ONE).replace("4.5000000000e+00", "4.5x00000000e+00"), "is not a number"),
    "nan": (text(ONE).replace("4.3400000000e+00", "nan"), "v\\(outp\\) is nan"),
    "negative_nan": (text(ONE).replace("4.3400000000e+00", "-nan"), "v\\(outp\\) is -nan"),
    "infinity": (text(ONE).replace("4.5000000000e+00", "inf"), "v\\(vcc\\) is inf"),
    "missing_value": (text({key: value for key, value in ONE.items() if key != "v(xdut.tail)"}),
                      "no value for v\\(xdut.tail\\)"),
    "twice": (text(ONE) + "v(outp) = 4.0\n", "appears twice"),
    "ngspice_message": (text(ONE) + "Error: no such vector v(xdut.tail)\n", "is not 'name = number'"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_fails(generated, case):
    content, message = BROKEN[case]
    with pytest.raises(MeasureError, match=message):
        read_values(write(generated, "one.txt", content), ONE)


# OPERATING POINT
@pytest.mark.parametrize("change, message", [
    ({"i(vsup)": 0.0}, "supply current"),
    ({"i(vsup)": -0.2}, "supply current"),
    ({"i(vsup)": 76.3e-3}, "supply current"),
    ({"v(xdut.tail)": 0.05}, "TAIL at"),
    ({"v(xdut.tail)": 1.3}, "TAIL at"),
    ({"v(outp)": 4.5, "v(outn)": 4.5}, "common mode"),
    ({"v(outp)": 1.5, "v(outn)": 1.5}, "common mode"),
])
def test_failed_operating_point_fails(change, message):
    values = {normalise_name(name): value for name, value in dict(ONE, **change).items()}
    with pytest.raises(MeasureError, match=message):
        check_operating_point(values, "one")


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error on line 78 or its substitute:",
    "Error: no such vector op1.inp0",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node",
    "tran simulation(s) aborted",
])
def test_log_with_a_fault_fails(generated, line):
    log = write(generated, "run.log", f"Circuit: * deck\n{line}\nNote: Simulation executed from .control section\n")
    with pytest.raises(MeasureError, match="line 2"):
        check_log(log)


def test_clean_log_passes(generated):
    log = write(generated, "run.log", "The temperature limiting function received NaN.\n"
                                      "OSDI(debug) n.xdut.xout.x0.nr1: WARNING: V(i2,c) voltage is greater than "
                                      "specified by vmax\nNote: Dynamic gmin stepping completed\n")
    check_log(log)


@pytest.mark.parametrize("after", ["No. of Data Rows : 1\n", "",
                                   "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n"])
def test_unrecovered_singular_matrix_fails(generated, after):
    log = write(generated, "run.log", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                                      f"Warning: singular matrix:  check node xdut.vterm\n{after}")
    with pytest.raises(MeasureError, match="line 3: Warning: singular matrix"):
        check_log(log)


def test_singular_matrix_that_the_stepping_recovers_passes(generated):
    log = write(generated, "run.log", "Warning: singular matrix:  check node xdut.vterm\n\n"
                                      "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                                      "No. of Data Rows : 1\n")
    check_log(log)


def test_missing_log_fails(generated):
    with pytest.raises(MeasureError, match="no such file"):
        check_log(generated / "run.log")


# FREQUENCY GRIDS
def test_band_may_end_one_step_short():
    check_band(10e6 * 10 ** (np.arange(185) / 50), BAND, "noise")
    check_band(np.geomspace(10e6, 50e9, 185), BAND, "ac")
    with pytest.raises(MeasureError, match="runs from"):
        check_band(10e6 * 10 ** (np.arange(184) / 50), BAND, "noise")
    with pytest.raises(MeasureError, match="runs from"):
        check_band(np.geomspace(20e6, 50e9, 185), BAND, "ac")


# STATIC STATES
def test_static_states(generated):
    write_static(generated)
    states = read_static(generated, "static")
    assert swing(states) == pytest.approx(2 * (4.34 - 2.59))
    assert predriver_offset(states) == pytest.approx(0.0)
    assert levels(states)["zero"]["outp"] == pytest.approx(2.59)
    assert set(levels(states)["one"]) == set(LEVEL_NETS)
    assert output_resistance(generated, "static") == pytest.approx({"outp": 47.0, "outn": 47.0})


def test_static_state_with_failed_operating_point_fails(generated):
    write_static(generated, supply=0.0)
    with pytest.raises(MeasureError, match="static_balanced.txt: supply current"):
        read_static(generated, "static")


def test_static_state_with_missing_file_fails(generated):
    write_static(generated)
    (generated / "static_zero.txt").unlink()
    with pytest.raises(MeasureError, match="static_zero.txt: no such file"):
        read_static(generated, "static")


def test_output_resistance_with_missing_file_fails(generated):
    write_static(generated)
    (generated / "static_one_outn_minus.txt").unlink()
    with pytest.raises(MeasureError, match="static_one_outn_minus.txt: no such file"):
        output_resistance(generated, "static")


def test_output_resistance_of_wrong_sign_fails(generated):
    write_static(generated, resistance=-47.0)
    with pytest.raises(MeasureError, match="rises by"):
        output_resistance(generated, "static")


# SINGLE BLOCKS
def test_tail(generated):
    good = "tail_current = 3.7683e-02\nv(vcc) = 4.5\nv(xtail.vset) = 2.4000\nv(xtail.vref) = 2.3965\n"
    assert read_tail(write(generated, "tail_op.txt", good)) == pytest.approx(3.7683e-2)
    for vref in ("2.3700", "2.4300", "0"):
        with pytest.raises(MeasureError, match="out of regulation"):
            read_tail(write(generated, "tail_op.txt", good.replace("2.3965", vref)))
    with pytest.raises(MeasureError, match="out of regulation"):
        read_tail(write(generated, "tail_op.txt", good.replace("v(xtail.vset) = 2.4000", "v(xtail.vset) = 0")))
    with pytest.raises(MeasureError, match="no value for v\\(xtail.vref\\)"):
        read_tail(write(generated, "tail_op.txt", good.replace("v(xtail.vref) = 2.3965\n", "")))
    with pytest.raises(MeasureError, match="tail current"):
        read_tail(write(generated, "tail_op.txt", good.replace("3.7683e-02", "-1e-9")))


def test_keepalive_is_half_the_ground_current(generated):
    good = "ground_current = 2.034e-03\ntail_current = -3.3e-16\nv(outp) = 4.342\nv(outn) = 4.342\nv(vcc) = 4.5\n"
    assert read_keepalive(write(generated, "keepalive_op.txt", good)) == pytest.approx(1.017e-3)
    with pytest.raises(MeasureError, match="GND pin current"):
        read_keepalive(write(generated, "keepalive_op.txt", good.replace("2.034e-03", "0")))
    with pytest.raises(MeasureError, match="TAIL current"):
        read_keepalive(write(generated, "keepalive_op.txt", good.replace("-3.3e-16", "1e-3")))
    with pytest.raises(MeasureError, match="outn at"):
        read_keepalive(write(generated, "keepalive_op.txt", good.replace("v(outn) = 4.342", "v(outn) = 2.6")))


# HEADERS AND DECKS
def test_mismatch_header():
    header = mismatch_header(HEADER, 5)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in header
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in header
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in header
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in header
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in header
    assert ".option seed=5\n" in header and "seed=1" not in header
    assert mismatch_header(header, 5) == header


def test_mismatch_header_needs_every_section():
    with pytest.raises(MeasureError, match="no hbt section"):
        mismatch_header(HEADER.replace(".lib /kit/cornerHBT.lib hbt_typ\n", ""), 2)
    with pytest.raises(MeasureError, match="0 '.option seed' lines"):
        mismatch_header(HEADER.replace(".option seed=1 \n", ""), 2)


def test_supply_header():
    header = supply_header(HEADER, 4.7)
    assert header.count(".param vdd") == 1 and header.endswith(".param vdd=4.7\n")
    with pytest.raises(MeasureError, match="0 '.param vdd' lines"):
        supply_header(HEADER.replace(".param vdd=4.5\n", ""), 4.7)


def test_render_leaves_no_placeholder():
    assert render("vtail tail 0 @VTAIL@\n", {"VTAIL": "0.62"}) == "vtail tail 0 0.62\n"
    with pytest.raises(MeasureError, match="@VX3@"):
        render("vx3 vx3 0 @VX3@\n", {"VTAIL": "0.62"})


def test_every_template_is_filled():
    names = {"HEADER", "NETLIST", "ROOT", "RUN", "TEST_CURRENT", "VTAIL", "VBN", "VX3", "VX2", "VKA", "VCC", "STOP"}
    for template in sorted(modelbench.DECKS.glob("*.sp")):
        render(template.read_text(), {name: "1" for name in names})


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(key, raising=False)
    assert modelbench.main() == 1
    assert "not set" in capsys.readouterr().err


# PRBS15 WINDOW
def test_window_runs_at_tt_alone():
    runs = window_runs("tt")
    assert [run.template for run in runs] == ["prbs15_window"]
    assert runs[0].numbers["STOP"] == pytest.approx(window_stop())
    for corner in ("slow_cold", "slow_hot", "fast_hot", "fast_cold", "slow_bcs_hot_4v3"):
        assert window_runs(corner) == []


def write_window(folder, late_rise=1e-12, supply=-76.3e-3, drop=None):
    bits = prbs15_window()
    time, values = shifted_edges(bits, 45e-12, lambda k: late_rise, lambda k: 0.0)
    columns = {"time": time, "v(outp)": 3.5 + values / 2, "v(outn)": 3.5 - values / 2}
    if drop:
        del columns[drop]
    write_table(folder / "prbs15_window.txt", columns)
    write(folder, "prbs15_window_op.txt",
          text({"v(outp)": 3.46, "v(outn)": 3.46, "v(vcc)": 4.5, "i(vsup)": supply, "v(xdut.tail)": 0.62}))


@pytest.mark.parametrize("late_rise", [1e-12, -2e-12])
def test_window_spread_either_edge_late(generated, late_rise):
    write_window(generated, late_rise)
    window = read_window(generated)
    assert window["file"] == "prbs15_window.txt"
    assert window["dj_ui"] == pytest.approx(abs(late_rise) / UI, abs=1e-4)


def test_window_with_failed_operating_point_fails(generated):
    write_window(generated, supply=0.0)
    with pytest.raises(MeasureError, match="prbs15_window_op.txt: supply current"):
        read_window(generated)


def test_window_missing_or_garbled_fails(generated):
    write_window(generated, drop="v(outn)")
    with pytest.raises(MeasureError, match="no column 'outn'"):
        read_window(generated)

    write_window(generated)
    path = generated / "prbs15_window.txt"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="is not a number"):
        read_window(generated)

    path.unlink()
    with pytest.raises(MeasureError, match="no such file"):
        read_window(generated)


def test_window_of_a_stage_that_does_not_switch_fails(generated):
    write_window(generated)
    flat = {"time": np.linspace(0.0, window_stop(), 1000)}
    flat["v(outp)"] = np.full_like(flat["time"], 3.0)
    flat["v(outn)"] = np.full_like(flat["time"], 3.5)
    write_table(generated / "prbs15_window.txt", flat)
    with pytest.raises(MeasureError, match="does not cross zero"):
        read_window(generated)
