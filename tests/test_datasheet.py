import hashlib
import importlib.util
import json
import shutil

import pytest

from hamstack.datasheet import (DatasheetError, check_inputs, check_model_rows, generate, netlist_kinds, read_model,
                                read_values, results)
from conftest import CASES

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
