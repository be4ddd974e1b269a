import hashlib
import importlib.util
import json
import shutil
import subprocess
from functools import partial

import pytest

from hamstack.datasheet import (DatasheetError, check_inputs, check_model_rows, generate, netlist_kinds,
                                bench_table, read_figures, read_model, read_values, results, setting_design,
                                settings_tables)
from conftest import CASES, ROOT, STEP_TIME, SyntheticEye, edges, second_order, write_table

MODELS = CASES / "datasheet" / "model"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
DRIVER = ["hs_outstage", "hs_bias", "hs_predrv", "hs_lvlshift", "hs_tail"]

CONFIGURATION = {
    "corner": [{"name": "tt"}, {"name": "slow_hot"}],
    "bench": [],
    "spec": [
        {"name": "eye_height", "figure": "eye.eye_height_v", "min": 2.8, "unit": "V", "about": "eye"},
        {"name": "eye_height_mismatch", "figure": "eye.eye_height_v", "min": 2.8, "samples": 3, "unit": "V",
         "about": "eye with mismatch"},
        {"name": "vce_peak", "figure": "eye.vce_peak_v", "max": 1.5, "at": {"vdd": 4.7}, "unit": "V",
         "about": "peak Vce"},
        {"name": "power", "figure": "eye.power_mw", "max": 600, "unit": "mW", "corners": ["tt"], "about": "power"},
        {"name": "tail_compliance", "figure": "tail_dc.tail_error_pct", "max": 2, "unit": "%", "about": "tail"},
        {"name": "model_agreement", "figure": "model.agreement_pct", "max": 10, "unit": "%", "corners": ["tt"],
         "about": "agreement"},
    ],
}

VALUES = """row,where,value,unit,netlist
eye_height,tt,3.32111,V,schematic
eye_height,slow_hot,3.05129,V,schematic
eye_height_mismatch,tt sample 1,3.33759,V,schematic
eye_height_mismatch,tt sample 2,3.29598,V,schematic
eye_height_mismatch,tt sample 3,3.34758,V,schematic
vce_peak,tt vdd=4.7,1.36672,V,schematic
vce_peak,slow_hot vdd=4.7,1.40068,V,schematic
power,tt,343.381,mW,schematic
tail_compliance,tt,0.817956,%,schematic
tail_compliance,slow_hot,1.51545,%,schematic
"""


def report(pending="the model bench is not built"):
    items = [{"name": name, "status": "pass", "text": text} for name, text in [
        ("eye_height", "3.05129 V (at least 2.8) at slow_hot"),
        ("eye_height_mismatch", "3.29598 V (at least 2.8) at tt sample 2"),
        ("vce_peak", "1.40068 V (at most 1.5) at slow_hot vdd=4.7"),
        ("power", "343.381 mW (at most 600) at tt"),
        ("tail_compliance", "1.51545 % (at most 2) at slow_hot"),
    ]]
    items.append({"name": "model_agreement", "status": "fail", "text": "no model bench", "pending": pending})
    return {"checks": {"spec": {"items": items, "notes": []}}}


def write_run(folder, values=VALUES, outstage_header="* hs_outstage, extracted by Magic"):
    """A run folder with the netlists and the cells.spice of each bench folder that VALUES names."""
    netlists = folder / "netlists"
    netlists.mkdir(parents=True)
    for cell in DRIVER:
        if cell == "hs_outstage":
            (netlists / "hs_outstage.spice").write_text(f"{outstage_header}\n.subckt hs_outstage A B\n.ends\n")
        else:
            (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n.subckt {cell} A B\n.ends\n")

    for bench, cells, places in [
        ("eye", DRIVER, ["tt", "slow_hot", "tt_sample_1", "tt_sample_2", "tt_sample_3", "tt_vdd_4.7",
                         "slow_hot_vdd_4.7"]),
        ("tail_dc", ["hs_tail"], ["tt", "slow_hot"]),
    ]:
        for place in places:
            path = folder / "spec" / bench / place
            path.mkdir(parents=True)
            text = f"* The cells of bench {bench}\n" + "".join(f".subckt {cell} A B\n.ends\n" for cell in cells)
            (path / "cells.spice").write_text(text)
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def table_lines(text):
    return {line.split(" | ")[0].strip("| `"): [cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines()[2:]}


# RESULTS TABLE
def test_table_from_small_values_csv(generated):
    run = write_run(generated)
    text, notes = results(CONFIGURATION, read_values(run / "spec" / "values.csv"), report(), run,
                          netlist_kinds(run))
    lines = text.splitlines()
    assert lines[0] == "| row | quantity | limit | tt | slow_hot | from | status |"
    rows = table_lines(text)

    assert rows["eye_height"][2:] == ["at least 2.8 V", "3.3211", "3.0513", "extracted hs_outstage", "met"]
    # least of the samples for a lower limit, in the tt column
    assert rows["eye_height_mismatch"][3:5] == ["3.296 (sample 2, worst of 3)", "-"]
    assert rows["vce_peak` at vdd = 4.7"][2:5] == ["at most 1.5 V", "1.3667", "1.4007"]
    assert rows["power"][3:5] == ["343.38", "-"]
    assert rows["tail_compliance"][5] == "schematic hs_tail"
    assert rows["model_agreement"][3:] == ["not measured", "-", "model", "not measured"]
    assert notes == ["`model_agreement` is not measured in this run: the model bench is not built."]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("eye_height,slow_hot,3.05129,V,schematic\n", ""), "no value at slow_hot"),
    (lambda text: text.replace("power,tt,343.381", "power,tt,3x43"), "line 9 is not understood"),
    (lambda text: text.replace("power,tt,343.381,mW,schematic", "power,tt,343.381,mW"), "line 9 has 4 fields"),
    (lambda text: text.replace("vce_peak,tt vdd=4.7", "vce_peak,tt"), "not at {'vdd': 4.7}"),
    (lambda text: text.replace("tt sample 3", "slow_hot sample 3"), "not 3 samples of one corner"),
    (lambda text: text + "bandwidth,tt,11.2,GHz,schematic\n", "not a row of the configuration"),
    (lambda text: text.replace("power,tt,343.381,mW", "power,tt,343.381,W"), "unit 'W'"),
])
def test_faulty_values_csv_fails(generated, edit, message):
    run = write_run(generated, edit(VALUES))
    with pytest.raises(DatasheetError, match=message):
        results(CONFIGURATION, read_values(run / "spec" / "values.csv"), report(), run, netlist_kinds(run))


def test_unmeasured_row_that_passed_fails(generated):
    run = write_run(generated)
    passed = report()
    passed["checks"]["spec"]["items"][-1] = {"name": "model_agreement", "status": "pass", "text": "2 %"}
    with pytest.raises(DatasheetError, match="passed in report.json but has no value"):
        results(CONFIGURATION, read_values(run / "spec" / "values.csv"), passed, run, netlist_kinds(run))


def test_limit_that_differs_from_the_run_fails(generated):
    run = write_run(generated)
    changed = report()
    changed["checks"]["spec"]["items"][0]["text"] = "3.05129 V (at least 2.7) at slow_hot"
    with pytest.raises(DatasheetError, match="differs from the run's"):
        results(CONFIGURATION, read_values(run / "spec" / "values.csv"), changed, run, netlist_kinds(run))


# NETLIST KIND
def test_netlist_kind_is_read_from_the_run(generated):
    kinds = netlist_kinds(write_run(generated / "extracted"))
    assert kinds["hs_outstage"] == "extracted"
    assert {kinds[cell] for cell in DRIVER[1:]} == {"schematic"}

    # the same cell from its schematic must be labelled so
    run = write_run(generated / "schematic", outstage_header="* hs_outstage")
    assert netlist_kinds(run)["hs_outstage"] == "schematic"
    text, _ = results(CONFIGURATION, read_values(run / "spec" / "values.csv"), report(), run, netlist_kinds(run))
    assert table_lines(text)["eye_height"][5] == "schematic hs_outstage, hs_bias, hs_predrv, hs_lvlshift, hs_tail"


def test_unnamed_netlist_fails(generated):
    run = write_run(generated, outstage_header="hs_outstage from somewhere")
    with pytest.raises(DatasheetError, match="names no cell"):
        netlist_kinds(run)


# INPUTS OF THE RUN
def write_inputs(folder, text="original"):
    root = folder / "tree"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "eye.sp").write_text("* eye\n")
    (root / "cells").mkdir()
    (root / "cells" / "hs_driver.spice").write_text(text)
    inputs = {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
              for name in ("benches/eye.sp", "cells/hs_driver.spice")}
    return root, {"name": "hamstack", "version": "1", "verdict": "PASS", "inputs": inputs,
                  "checks": {"spec": {"items": []}}}


def test_inputs_of_this_tree_pass(generated):
    root, run_report = write_inputs(generated)
    check_inputs(run_report, root)


def test_stale_input_hash_fails(generated):
    root, run_report = write_inputs(generated)
    (root / "cells" / "hs_driver.spice").write_text("changed")
    run = generated / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps(run_report))
    target = generated / "doc" / "datasheet.md"
    target.parent.mkdir()
    with pytest.raises(DatasheetError, match="cells/hs_driver.spice has changed since the run"):
        generate(run, target, root)
    assert not target.exists()
    assert list(target.parent.iterdir()) == []


def test_missing_input_fails(generated):
    root, run_report = write_inputs(generated)
    (root / "benches" / "eye.sp").unlink()
    with pytest.raises(DatasheetError, match="benches/eye.sp of the run is missing"):
        check_inputs(run_report, root)


# MODEL FILES
def copy_models(folder):
    run = folder / "run"
    shutil.copytree(MODELS, run / "spec" / "model")
    return run


def test_synthetic_models_read(generated):
    run = copy_models(generated)
    for corner in CORNERS:
        model = read_model(run, corner)
        figures = model["figures"]
        assert figures["ideal_swing_v"] - figures["eye_height_v"] == pytest.approx(
            sum(figures[name] for name in ("bandwidth_loss_v", "isi_loss_v", "mismatch_loss_v", "supply_loss_v")))


def test_missing_model_json_fails(generated):
    run = copy_models(generated)
    (run / "spec" / "model" / "slow_hot" / "model.json").unlink()
    with pytest.raises(DatasheetError, match="slow_hot/model.json: no such file"):
        read_model(run, "slow_hot")


@pytest.mark.parametrize("edit, message", [
    (lambda model: model["curves"].pop("ac_fitted_db"), "curve ac_fitted_db is missing"),
    (lambda model: model["figures"].update(rj_estimate_ps=None), "figure rj_estimate_ps is missing"),
    (lambda model: model["figures"].update(isi_loss_v=model["figures"]["isi_loss_v"] + 0.01), "do not sum"),
    (lambda model: model["curves"].update(noise_freq_hz=model["curves"]["noise_freq_hz"][:-20]), "spans"),
    (lambda model: model["params"].update(corner="slow_hot"), "not tt"),
    (lambda model: model.update(extra={}), "exactly figures, curves and params"),
])
def test_faulty_model_json_fails(generated, edit, message):
    run = copy_models(generated)
    path = run / "spec" / "model" / "tt" / "model.json"
    model = json.loads(path.read_text())
    edit(model)
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match=message):
        read_model(run, "tt")


def test_noise_curve_one_grid_step_short_reads(generated):
    run = copy_models(generated)
    path = run / "spec" / "model" / "tt" / "model.json"
    model = json.loads(path.read_text())
    frequency = model["curves"]["noise_freq_hz"]
    frequency[-1] = 50e9 / 10 ** (1 / 50)
    path.write_text(json.dumps(model))
    read_model(run, "tt")


def test_model_row_from_another_run_fails(generated):
    run = copy_models(generated)
    models = {"tt": read_model(run, "tt")}
    path = generated / "values.csv"
    agreement = models["tt"]["figures"]["agreement_pct"]
    path.write_text(f"row,where,value,unit,netlist\nmodel_agreement,tt,{agreement:.6g},%,schematic\n")
    check_model_rows(CONFIGURATION, read_values(path), models)

    path.write_text(f"row,where,value,unit,netlist\nmodel_agreement,tt,{agreement + 1:.6g},%,schematic\n")
    with pytest.raises(DatasheetError, match="not of this run"):
        check_model_rows(CONFIGURATION, read_values(path), models)


def test_synthetic_models_match_their_generator():
    spec = importlib.util.spec_from_file_location("synthetic_model", CASES / "datasheet" / "synthetic_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for corner in CORNERS:
        expected = json.loads(json.dumps(module.model(corner)))
        assert json.loads((MODELS / corner / "model.json").read_text()) == expected


# FIGURES OF A BENCH FOLDER
RUN_LOG = """Circuit: * hamstack swing
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 8
swing_s0_v = 2.96073
swing_s1_v = 3.15735
  low                 =  1.250000e-01
tail_s0_ma = 31.7927
Note: Simulation executed from .control section
"""

POST_LOG = """
# mos_stress_device = xdut.xtail.mf
# mos_stress_nodes = vcc xdut.xtail.nao
mos_stress_pct = 71.4
mos_stress_v = 2.5704
"""


def write_logs(folder, run_log=RUN_LOG, post_log=POST_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_figures_of_run_log_and_post_log(generated):
    folder = write_logs(generated / "swing" / "tt")
    figures = read_figures(folder, ["swing_s1_v", "tail_s0_ma", "mos_stress_pct", "swing_s0_v"], post=True)
    assert figures == {"swing_s1_v": 3.15735, "tail_s0_ma": 31.7927, "mos_stress_pct": 71.4, "swing_s0_v": 2.96073}
    assert read_figures(folder, ["low"]) == {"low": 0.125}

    # the same value printed again is the same figure
    write_logs(folder, RUN_LOG + "swing_s0_v = 2.96073\n")
    assert read_figures(folder, ["swing_s0_v"])["swing_s0_v"] == 2.96073


@pytest.mark.parametrize("run_log, post_log, names, message", [
    (RUN_LOG, POST_LOG, ["swing_s2_v"], "swing_s2_v not printed in run.log or post.log"),
    (RUN_LOG, None, ["mos_stress_pct"], "post.log: no such file"),
    (RUN_LOG.replace("= 3.15735", "= 3.1x735"), POST_LOG, ["swing_s1_v"], "line 7 gives swing_s1_v as '3.1x735'"),
    (RUN_LOG.replace("= 3.15735", "= nan"), POST_LOG, ["swing_s1_v"], "line 7 gives swing_s1_v as nan"),
    (RUN_LOG.replace("= 3.15735", "= -inf"), POST_LOG, ["swing_s1_v"], "gives swing_s1_v as -inf"),
    (RUN_LOG, POST_LOG + "mos_stress_pct 71.4\n", ["mos_stress_pct"], "post.log: line 6 is not understood"),
    (RUN_LOG + "swing_s0_v = 2.97\n", POST_LOG, ["swing_s0_v"], r"printed twice with different values, 2\.96073 \(run.log"),
    (RUN_LOG, POST_LOG + "tail_s0_ma = 31.7\n", ["tail_s0_ma"], r"31\.7927 \(run.log line 9\) and 31\.7 \(post.log"),
])
def test_faulty_bench_folder_fails(generated, run_log, post_log, names, message):
    folder = write_logs(generated / "swing" / "tt", run_log, post_log)
    with pytest.raises(DatasheetError, match=message):
        read_figures(folder, names, post=True)


def test_missing_bench_folder_or_run_log_fails(generated):
    with pytest.raises(DatasheetError, match="no such bench folder"):
        read_figures(generated / "swing" / "tt", ["swing_s0_v"])
    folder = write_logs(generated / "swing" / "slow_hot")
    (folder / "run.log").unlink()
    with pytest.raises(DatasheetError, match="run.log: no such file"):
        read_figures(folder, ["mos_stress_pct"], post=True)


# SWING SETTINGS
STACKS = ("--stack outp,xdut.xout.x2p,xdut.xout.x1p,xdut.tail --stack outn,xdut.xout.x2n,xdut.xout.x1n,xdut.tail")
SETTINGS_CONFIGURATION = {
    "corner": [{"name": "tt", "process": "tt", "vdd": 4.5, "temp": 27},
               {"name": "slow_hot", "process": "ss", "vdd": 4.3, "temp": 85, "res": "wcs", "cap": "wcs",
                "hbt": "wcs"}],
    "bench": [
        {"name": "eye", "deck": "benches/eye.sp", "post": f"python3 -m hamstack.post eye --ideal 3.600 {STACKS}"},
        {"name": "swing", "deck": "benches/swing.sp", "post": "python3 -m hamstack.post swing"},
        {"name": "eye_min", "deck": "benches/eye_min.sp",
         "post": f"python3 -m hamstack.post eye --ideal 2.700 {STACKS}"},
    ],
    "spec": [],
}

# made-up figures, unequal over corners and settings
SWING = {
    "tt": {"swing": [2.70283, 3.00441, 3.30397, 3.60352], "tail": [29.0021, 32.2503, 35.4791, 38.7124],
           "power": [309.012, 323.781, 338.477, 353.204], "pin_sw1_ua": 174.331, "pin_sw0_ua": 87.3322,
           "predrv_swing_mv": 532.44, "predrv_err_pct": 1.7565},
    "slow_hot": {"swing": [2.55441, 2.83752, 3.11834, 3.39841], "tail": [24.9274, 27.7113, 30.4802, 33.2497],
                 "power": [266.118, 278.406, 290.633, 302.848], "pin_sw1_ua": 149.951, "pin_sw0_ua": 75.1012,
                 "predrv_swing_mv": 503.76, "predrv_err_pct": 0.758},
}
EYES = {
    "eye_min": {"tt": (2.71222, 90.4073), "slow_hot": (2.54117, 88.6222)},
    "eye": {"tt": (3.15308, 87.5856), "slow_hot": (2.98813, 86.7131)},
}


def swing_log(figures):
    lines = [f"{name}_s{setting}_{unit} = {figures[name][setting]:g}"
             for name, unit in (("swing", "v"), ("tail", "ma"), ("power", "mw")) for setting in range(4)]
    lines += [f"{name} = {figures[name]:g}" for name in ("pin_sw1_ua", "pin_sw0_ua", "predrv_swing_mv",
                                                          "predrv_err_pct")]
    return "Circuit: * hamstack swing\nNo. of Data Rows : 8\n" + "\n".join(lines) + "\nNote: done\n"


def eye_log(height, share):
    return (f"\n# vce_peak_device = xdut.xout.x32\neye_height_v = {height:g}\neye_width_ui = 0.81\n"
            f"vce_peak_v = 1.31\nstack_on_min_v = 0.60\npower_mw = 343.4\neye_to_ideal_pct = {share:g}\n")


def write_cells(folder, cells=DRIVER):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* cells\n" + "".join(f".subckt {cell} A B\n.ends\n" for cell in cells))


def write_settings(run):
    for corner, figures in SWING.items():
        folder = write_logs(run / "spec" / "swing" / corner, swing_log(figures), POST_LOG)
        write_cells(folder)
        for bench, eyes in EYES.items():
            folder = write_logs(run / "spec" / bench / corner, "Circuit: * eye\n", eye_log(*eyes[corner]))
            write_cells(folder)
    return run


def settings_run(folder):
    run = write_run(folder)
    return write_settings(run), netlist_kinds(run)


def test_design_values_of_the_swing_deck():
    assert setting_design(ROOT, SETTINGS_CONFIGURATION) == [2.7, 3.0, 3.3, 3.6]


def test_eye_bench_with_another_ideal_swing_fails():
    configuration = json.loads(json.dumps(SETTINGS_CONFIGURATION))
    configuration["bench"][0]["post"] = configuration["bench"][0]["post"].replace("3.600", "3.750")
    with pytest.raises(DatasheetError, match="eye takes its ideal swing as 3.75, the swing bench's setting 3"):
        setting_design(ROOT, configuration)


def test_deck_without_four_design_values_fails(generated):
    deck = (ROOT / "benches" / "swing.sp").read_text()
    (generated / "benches").mkdir()
    (generated / "benches" / "swing.sp").write_text(deck.replace("let design[2] = 3.300\n", ""))
    with pytest.raises(DatasheetError, match=r"sets design\[0\], design\[1\], design\[3\], not one"):
        setting_design(generated, SETTINGS_CONFIGURATION)


def test_settings_tables_from_bench_folders(generated):
    run, kinds = settings_run(generated)
    fields, swings = settings_tables(run, SETTINGS_CONFIGURATION, [2.7, 3.0, 3.3, 3.6], kinds, "run A")
    assert fields["swing_table"].splitlines()[0] == "|  | tt | slow_hot |"
    rows = table_lines(fields["swing_table"])
    assert rows["VCC (V)"][1:] == ["4.5", "4.3"]
    assert rows["static swing, setting 0 (V)"][1:] == ["2.703", "2.554"]
    assert rows["static swing, setting 3 (V)"][1:] == ["3.604", "3.398"]
    assert rows["tail current, setting 1 (mA)"][1:] == ["32.25", "27.71"]
    assert rows["supply power, setting 2 (mW)"][1:] == ["338.5", "290.6"]
    assert rows["current of a tied SW1, largest (uA)"][1:] == ["174.3", "150.0"]
    assert rows["current of a tied SW0, largest (uA)"][1:] == ["87.3", "75.1"]
    assert swings == {corner: figures["swing"] for corner, figures in SWING.items()}

    rows = table_lines(fields["eye_table"])
    assert rows["ideal swing, setting 0 (V)"][1:] == ["2.700", "2.580"]
    assert rows["ideal swing, setting 3 (V)"][1:] == ["3.600", "3.440"]
    assert rows["eye height, setting 0 (V)"][1:] == ["2.712", "2.541"]
    assert rows["eye height, setting 3 (V)"][1:] == ["3.153", "2.988"]
    assert rows["eye to ideal, setting 0 (%)"][1:] == ["90.4", "88.6"]
    assert rows["eye to ideal, setting 3 (%)"][1:] == ["87.6", "86.7"]
    assert fields["swing_caption"].startswith("From the `swing` bench of run A, extracted hs_outstage,")
    assert fields["eye_caption"].startswith("From the `eye_min` (setting 0) and `eye` (setting 3) benches of "
                                            "run A, extracted hs_outstage,")


@pytest.mark.parametrize("bench", ["swing", "eye_min", "eye"])
def test_settings_table_with_a_missing_corner_fails(generated, bench):
    run, kinds = settings_run(generated)
    shutil.rmtree(run / "spec" / bench / "slow_hot")
    with pytest.raises(DatasheetError, match=f"{bench}/slow_hot: no such bench folder"):
        settings_tables(run, SETTINGS_CONFIGURATION, [2.7, 3.0, 3.3, 3.6], kinds, "run A")


def test_settings_table_with_a_missing_figure_fails(generated):
    run, kinds = settings_run(generated)
    log = run / "spec" / "eye" / "tt" / "post.log"
    log.write_text(log.read_text().replace("eye_to_ideal_pct", "# eye_to_ideal_pct"))
    with pytest.raises(DatasheetError, match="eye/tt: eye_to_ideal_pct not printed"):
        settings_tables(run, SETTINGS_CONFIGURATION, [2.7, 3.0, 3.3, 3.6], kinds, "run A")


# WHOLE DATASHEET
E2E_CONFIGURATION = f"""[library]
cells = ["hs_outstage"]

[[corner]]
name = "tt"
process = "tt"
vdd = 4.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 4.3
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[bench]]
name = "eye"
deck = "benches/eye.sp"
post = "python3 -m hamstack.post eye --ideal 3.600 {STACKS}"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "python3 -m hamstack.post step"

[[bench]]
name = "swing"
deck = "benches/swing.sp"
post = "python3 -m hamstack.post swing"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
post = "python3 -m hamstack.post ramp"

[[bench]]
name = "eye_min"
deck = "benches/eye_min.sp"
post = "python3 -m hamstack.post eye --ideal 2.700 {STACKS}"

[[spec]]
name = "eye_height"
figure = "eye.eye_height_v"
min = 2.8
unit = "V"
about = "eye"

[[spec]]
name = "vce_peak"
figure = "eye.vce_peak_v"
max = 1.5
at = {{vdd = 4.7}}
unit = "V"
about = "peak Vce"

[[spec]]
name = "swing_accuracy"
figure = "swing.swing_err_pct"
max = 5
unit = "%"
about = "swing against its nominal"
"""

E2E_VALUES = """row,where,value,unit,netlist
eye_height,tt,3.32111,V,extracted
eye_height,slow_hot,3.05129,V,extracted
vce_peak,tt vdd=4.7,1.31818,V,extracted
vce_peak,slow_hot vdd=4.7,1.40068,V,extracted
swing_accuracy,tt,1.41137,%,extracted
swing_accuracy,slow_hot,1.52004,%,extracted
"""


def write_tree(folder):
    """A project tree with one commit, holding the configuration, the swing deck and the layout plot."""
    root = folder / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "hamstack.toml").write_text(E2E_CONFIGURATION)
    (root / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "swing.sp", root / "benches" / "swing.sp")
    (root / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "hs_outstage_layout.png", root / "doc" / "hs_outstage_layout.png")
    identity = ["-c", "user.name=hamstack maintainers", "-c", "user.email=maintainers@users.noreply.hamstack.example",
                "-c", "commit.gpgsign=false"]
    for command in (["init", "-q"], ["add", "."], [*identity, "commit", "-q", "-m", "Tree of the run"]):
        subprocess.run(["git", *command], cwd=root, check=True, capture_output=True)
    return root


def write_waves(run):
    """Eye, stack and step waveforms of a made-up driver, exact at their corners."""
    eye = SyntheticEye()
    output = 3.0 * eye.output()
    columns = {"time": eye.time, "outp": 3.6 + output / 2, "outn": 3.6 - output / 2,
               "xdut.xout.x2p": 2.4 + output / 4, "xdut.xout.x1p": 1.3 + output / 8,
               "xdut.xout.x2n": 2.4 - output / 4, "xdut.xout.x1n": 1.3 - output / 8, "xdut.tail": 0.55 + 0 * output}
    for place in ("tt", "slow_hot", "tt_vdd_4.7", "slow_hot_vdd_4.7"):
        write_table(run / "spec" / "eye" / place / "eye.txt", columns)

    rise = partial(second_order, damping=0.5, frequency=5e9)
    step = edges(STEP_TIME, -1.6, 1.75, rise, rise)
    folder = run / "spec" / "step" / "tt"
    write_cells(folder)
    write_table(folder / "step.txt", {"time": STEP_TIME, "outp": 3.6 + step / 2, "outn": 3.6 - step / 2})


def e2e_report(root):
    items = [{"name": name, "status": "pass", "text": text} for name, text in [
        ("eye_height", "3.05129 V (at least 2.8) at slow_hot"),
        ("vce_peak", "1.40068 V (at most 1.5) at slow_hot vdd=4.7"),
        ("swing_accuracy", "1.52004 % (at most 5) at slow_hot"),
    ]]
    inputs = {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
              for name in ("signoff/hamstack.toml", "benches/swing.sp")}
    return {"name": "hamstack", "version": "1", "verdict": "PASS", "inputs": inputs,
            "checks": {"spec": {"items": items, "notes": []}}}


LEVELS = {"tt": (2.451, 0.5648, 3.2866, 2.1751), "slow_hot": (2.3214, 0.5075, 3.0861, 2.0229)}


def write_levels(run):
    for corner, levels in LEVELS.items():
        text = "".join(f"{name} = {value}\n" for name, value in zip(("vpd_v", "tail_v", "vx3_v", "vx2_v"), levels))
        write_cells(write_logs(run / "spec" / "ac" / corner, "Circuit: * ac\nbw_ghz = 11.3\n" + text, None))
    return run


def e2e_run(folder):
    root = write_tree(folder)
    run = write_settings(write_run(folder / "run", E2E_VALUES))
    write_levels(run)
    write_ramp(run, {"tt": (1.3481, 25.52), "slow_hot": (1.4048, 37.03)})
    (run / "report.json").write_text(json.dumps(e2e_report(root)))
    block = {**e2e_report(root), "name": "hs_outstage",
             "figures": {"hs_outstage.area_um2": 7084.2, "hs_outstage.wiring_fF": 487.8}}
    (folder / "hs_outstage").mkdir()
    (folder / "hs_outstage" / "report.json").write_text(json.dumps(block))
    for corner in ("tt", "slow_hot"):
        shutil.copytree(MODELS / corner, run / "spec" / "model" / corner)
    write_waves(run)
    target = folder / "doc" / "datasheet.md"
    target.parent.mkdir()
    return root, run, target


def test_datasheet_of_a_synthetic_run(generated):
    root, run, target = e2e_run(generated)
    sizes = generate(run, target, root)
    assert set(sizes) == {"eye_tt.png", "eye_slow_hot.png", "step_tt.png", "vce_4v7.png", "swing_settings.png",
                          "model_eye15_tt.png", "bode_tt.png"}
    assert all(size > 1000 for size in sizes.values())
    text = target.read_text()
    assert "$" not in text
    assert "| open | open | 3 (largest, default) | 3.60 V |" in text
    assert "| tied to VCC | tied to VCC | 0 (smallest) | 2.70 V |" in text
    assert "| open | tied to VCC | 2 | 3.30 V |" in text
    assert "| static swing, setting 3 (V) | 3.604 | 3.398 |" in text
    assert "| eye to ideal, setting 0 (%) | 90.4 | 88.6 |" in text
    assert "![Static swing per setting](datasheet/swing_settings.png)" in text
    commit = subprocess.run(["git", "describe", "--always"], cwd=root, capture_output=True, text=True).stdout.strip()
    assert f"From the `swing` bench of the sign-off run of commit {commit}, extracted hs_outstage," in text
    assert text.index("## Results") < text.index("## Swing settings") < text.index("## Device stress")
    assert "| VX3 (V) | 3.287 | 3.086 |" in text
    assert "| hs_outstage | `layout/hs_outstage.tcl` | 7084 | 488 | PASS |" in text
    assert "![hs_outstage](../tree/doc/hs_outstage_layout.png)" in text
    assert "| least static swing over the settings (mV) | 532.4 | 503.8 |" in text
    assert "| peak Vce of any npn13G2 (V) | 1.348 | 1.405 |" in text


def test_datasheet_of_a_run_without_an_eye_min_corner_fails(generated):
    root, run, target = e2e_run(generated)
    shutil.rmtree(run / "spec" / "eye_min" / "slow_hot")
    with pytest.raises(DatasheetError, match="eye_min/slow_hot: no such bench folder"):
        generate(run, target, root)
    assert list(target.parent.iterdir()) == []


# BENCH TABLES
RAMP_CONFIGURATION = {
    "corner": SETTINGS_CONFIGURATION["corner"],
    "bench": [{"name": "ramp", "deck": "benches/ramp.sp", "post": "python3 -m hamstack.post ramp"}],
    "spec": [],
}
RAMP_LINES = [("peak (V)", "vce_peak_v", lambda value: f"{value:.3f}"),
              ("settled (ns)", "settle_ns", lambda value: f"{value:.1f}")]


def write_ramp(run, figures):
    for corner, (peak, settle) in figures.items():
        folder = write_logs(run / "spec" / "ramp" / f"{corner}_vdd_4.7", "Circuit: * ramp\n",
                            f"# vce_peak_device = xdut.xbias.xq0\nvce_peak_v = {peak}\nsettle_ns = {settle}\n"
                            f"vce_peak_time_ns = 100.5\nmos_stress_pct = 95.9\ntail_final_ma = 37.06\n")
        write_cells(folder)
    return run


def test_bench_table_at_a_supply_of_its_own(generated):
    run = write_ramp(write_run(generated), {"tt": (1.3481, 25.52), "slow_hot": (1.4048, 37.03)})
    text, label = bench_table(run, RAMP_CONFIGURATION, "ramp", RAMP_LINES, netlist_kinds(run), "the ramp table",
                              vdd=4.7)
    rows = table_lines(text)
    assert text.splitlines()[0] == "|  | tt | slow_hot |"
    assert rows["peak (V)"][1:] == ["1.348", "1.405"]
    assert rows["settled (ns)"][1:] == ["25.5", "37.0"]
    assert label == "extracted hs_outstage"


def test_bench_table_reads_the_corner_supply_folder_only(generated):
    run = write_ramp(write_run(generated), {"tt": (1.3481, 25.52), "slow_hot": (1.4048, 37.03)})
    with pytest.raises(DatasheetError, match="ramp/tt: no such bench folder"):
        bench_table(run, RAMP_CONFIGURATION, "ramp", RAMP_LINES, netlist_kinds(run), "the ramp table")


def test_bench_table_with_a_missing_figure_fails(generated):
    run = write_ramp(write_run(generated), {"tt": (1.3481, 25.52), "slow_hot": (1.4048, 37.03)})
    log = run / "spec" / "ramp" / "slow_hot_vdd_4.7" / "post.log"
    log.write_text(log.read_text().replace("settle_ns = 37.03", "settle_ns = 3x.03"))
    with pytest.raises(DatasheetError, match="gives settle_ns as '3x.03'"):
        bench_table(run, RAMP_CONFIGURATION, "ramp", RAMP_LINES, netlist_kinds(run), "the ramp table", vdd=4.7)


# ROWS AT SEVERAL CONDITIONS
HEADROOM = {"name": "reference_npn_headroom", "figure": "eye.ref_npn_vce_min_v", "min": 0.5,
            "at": {"vdd": [4.3, 4.7]}, "unit": "V", "about": "headroom"}
HEADROOM_VALUES = """row,where,value,unit,netlist
reference_npn_headroom,tt vdd=4.3,0.83388,V,schematic
reference_npn_headroom,tt vdd=4.7,1.0164,V,schematic
reference_npn_headroom,slow_hot vdd=4.7,0.9112,V,schematic
reference_npn_headroom,slow_hot vdd=4.3,0.75139,V,schematic
"""


def headroom_run(folder, values):
    run = write_run(folder, values)
    for place in ("tt_vdd_4.3", "slow_hot_vdd_4.3"):
        write_cells(run / "spec" / "eye" / place, ["hs_bias", "hs_predrv", "hs_lvlshift", "hs_tail", "hs_outstage"])
    configuration = {"corner": CONFIGURATION["corner"], "bench": [], "spec": [HEADROOM]}
    passed = {"checks": {"spec": {"items": [{"name": "reference_npn_headroom", "status": "pass",
                                              "text": "0.75139 V (at least 0.5) at slow_hot vdd=4.3"}],
                                   "notes": []}}}
    return run, configuration, passed


def test_row_at_several_supplies_gives_the_worst_of_each_corner(generated):
    run, configuration, passed = headroom_run(generated, HEADROOM_VALUES)
    text, _ = results(configuration, read_values(run / "spec" / "values.csv"), passed, run, netlist_kinds(run))
    row = table_lines(text)["reference_npn_headroom` at vdd = 4.3, 4.7"]
    assert row[3:5] == ["0.83388 (vdd 4.3)", "0.75139 (vdd 4.3)"]


def test_row_at_several_supplies_with_one_missing_fails(generated):
    run, configuration, passed = headroom_run(
        generated, HEADROOM_VALUES.replace("reference_npn_headroom,slow_hot vdd=4.7,0.9112,V,schematic\n",
                                           "reference_npn_headroom,tt vdd=4.7,0.9112,V,schematic\n"))
    with pytest.raises(DatasheetError, match="not every condition of .* at slow_hot|not one of each"):
        results(configuration, read_values(run / "spec" / "values.csv"), passed, run, netlist_kinds(run))


def test_row_at_a_supply_outside_its_list_fails(generated):
    run, configuration, passed = headroom_run(generated, HEADROOM_VALUES.replace("tt vdd=4.7", "tt vdd=4.5"))
    with pytest.raises(DatasheetError, match="is at 'tt vdd=4.5', not at"):
        results(configuration, read_values(run / "spec" / "values.csv"), passed, run, netlist_kinds(run))


def test_datasheet_needs_the_layout_figures(generated):
    root, run, target = e2e_run(generated)
    path = run.parent / "hs_outstage" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["hs_outstage.wiring_fF"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no area or wiring capacitance of hs_outstage"):
        generate(run, target, root)


def test_datasheet_needs_the_block_run_of_this_tree(generated):
    root, run, target = e2e_run(generated)
    path = run.parent / "hs_outstage" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["benches/swing.sp"] = "0" * 64
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="benches/swing.sp has changed since the run"):
        generate(run, target, root)
