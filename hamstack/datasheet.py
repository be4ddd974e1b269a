import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hamstack import MeasureError
from hamstack.plot import eye_diagram
from hamstack.post import NOMINAL_VCC, difference
from hamstack.post import parser as post_parser
from hamstack.step import measure_step
from hamstack.stress import level_vce, parse_stack
from hamstack.waves import read_table

TEMPLATE = Path(__file__).with_name("datasheet.md.in")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+))?(?P<condition>(?: [A-Za-z_]\w*=\S+)*)")
LIMIT_TEXT = re.compile(r"\((at (?:least|most) [^()]*)\)")
EXTRACTED = re.compile(r"\*\s*(\S+), extracted by (?:Magic|the project)\s*$")
SCHEMATIC = re.compile(r"\*\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LEVEL_NAMES = ("top", "middle", "pair")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
DESIGN_LINE = re.compile(r"^\s*let\s+design\[(\d+)\]\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

MODEL_FIGURES = (
    "agreement_pct", "dj_ui", "eye_height_v", "ideal_swing_v", "model_prbs7_eye_v", "transistor_eye_v",
    "isi_loss_v", "bandwidth_loss_v", "mismatch_loss_v", "supply_loss_v", "rj_estimate_ps", "noise_rms_mv",
    "vce_peak_v", "vce_top_v", "vce_mid_v", "vce_pair_v", "k3", "k2", "tail_ma", "r_out_ohm",
    "keepalive_ua", "gain_db", "fit_poles", "fit_error_db",
)
MODEL_CURVES = {
    "eye15_time_ui": None, "eye15_v": "eye15_time_ui",
    "ac_freq_hz": None, "ac_measured_db": "ac_freq_hz", "ac_fitted_db": "ac_freq_hz", "ac_phase_deg": "ac_freq_hz",
    "pulse_time_s": None, "pulse_v": "pulse_time_s",
    "noise_freq_hz": None, "noise_v_per_rthz": "noise_freq_hz",
}
NOISE_BAND = (10e6, 50e9)
NOISE_STEP = 10 ** (1 / 50)  # the bench's grid, 50 points a decade
BAND_TOLERANCE = 0.01
BUDGET_TOLERANCE = 1e-9  # V
LOSSES = (("bandwidth_loss_v", "bandwidth"), ("isi_loss_v", "ISI"), ("mismatch_loss_v", "mismatch"),
          ("supply_loss_v", "supply"))
MODEL_MATCH = 1e-5  # relative, values.csv holds six digits
IDEAL_MATCH = 1e-9  # V

# SW1 and SW0 of each setting, smallest swing first
SETTING_PINS = (("tied to VCC", "tied to VCC"), ("tied to VCC", "open"), ("open", "tied to VCC"), ("open", "open"))
SETTING_NAMES = ("0 (smallest)", "1", "2", "3 (largest, default)")
SETTINGS = range(len(SETTING_PINS))
RAMP_VDD = 4.7  # V, the supply that the ramp bench's rows run it to
# the default is the largest setting, so the eye bench measures it
EYE_SETTINGS = (("eye_min", 0), ("eye", 3))


class DatasheetError(MeasureError):
    pass


@dataclass
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    condition: dict
    value: float
    unit: str
    line: int


# READING THE RUN
def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


def read_report(run):
    report = read_json(Path(run) / "report.json")
    for key in ("name", "version", "verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{run}/report.json: no {key!r}")
    if not report["inputs"]:
        raise DatasheetError(f"{run}/report.json lists no inputs, so the run cannot be tied to a tree")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{run}/report.json: no spec check")
    return report


def check_inputs(report, root):
    """Fail unless every input of the run still has its recorded hash in the tree at root."""
    for name, recorded in report["inputs"].items():
        path = Path(root) / name
        if not path.is_file():
            raise DatasheetError(f"input {name} of the run is missing from the tree, so the run is not of this tree")
        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        if digest != recorded:
            raise DatasheetError(f"input {name} has changed since the run (sha256 {digest[:12]}, "
                                 f"the run read {recorded[:12]}), so the run is not of this tree")


def block_figures(run, cell, root):
    """Area, wiring capacitance and verdict of a drawn block, from its own configuration's run beside this one."""
    path = Path(run).parent / cell / "report.json"
    block = read_json(path)
    figures = block.get("figures", {})
    area, wiring = figures.get(f"{cell}.area_um2"), figures.get(f"{cell}.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError(f"{path} gives no area or wiring capacitance of {cell}")
    if not block.get("inputs"):
        raise DatasheetError(f"{path} lists no inputs, so the run cannot be tied to a tree")
    check_inputs(block, root)
    return area, wiring, block.get("verdict", "none recorded")


def describe(root):
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"git describe failed in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def parse_where(text):
    match = WHERE.fullmatch(text)
    if not match:
        return None
    condition = {}
    for item in match.group("condition").split():
        key, value = item.split("=", 1)
        try:
            condition[key] = float(value)
        except ValueError:
            return None
    sample = match.group("sample")
    return match.group("corner"), int(sample) if sample else None, condition


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: line 1 is not the header {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        place = parse_where(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or place is None or not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is not understood: {','.join(fields)}")
        values.append(Value(row, where, *place, value, unit, number))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def netlist_kinds(run):
    """Cell name to 'extracted' or 'schematic', from the first line of each netlist the run used."""
    folder = Path(run) / "netlists"
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise DatasheetError(f"{folder}: no netlists")
    kinds = {}
    for path in paths:
        first = path.read_text().split("\n", 1)[0]
        extracted, schematic = EXTRACTED.fullmatch(first), SCHEMATIC.fullmatch(first)
        if extracted:
            cell, kind = extracted.group(1), "extracted"
        elif schematic:
            cell, kind = schematic.group(1), "schematic"
        else:
            raise DatasheetError(f"{path}: first line {first!r} names no cell")
        if cell in kinds:
            raise DatasheetError(f"{folder}: two netlists of {cell}")
        kinds[cell] = kind
    return kinds


def bench_cells(run, bench, where):
    path = Path(run) / "spec" / bench / folder_name(where) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    cells = SUBCKT.findall(path.read_text())
    if not cells:
        raise DatasheetError(f"{path}: no .subckt")
    return cells


# CONFIGURATION
def read_configuration(root, name):
    root = Path(root)
    path = root / "signoff" / f"{name}.toml"
    merged = {"corner": [], "spec": [], "bench": [], "cells": []}

    # included files first, so that rows keep the order of the run's report
    def load(current):
        if not current.is_file():
            raise DatasheetError(f"{current}: no such configuration")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from error
        included = data.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            load(root / item)
        for key in ("corner", "spec", "bench"):
            merged[key] += data.get(key, [])
        merged["cells"] += data.get("library", {}).get("cells", [])

    load(path)
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{path}: no corners or no rows")
    return merged


def bench_entry(configuration, bench):
    for entry in configuration["bench"]:
        if entry["name"] == bench:
            return entry
    raise DatasheetError(f"the configuration has no bench {bench}")


def post_arguments(configuration, bench):
    words = shlex.split(bench_entry(configuration, bench).get("post", ""))
    if "hamstack.post" not in words:
        raise DatasheetError(f"bench {bench} of the configuration has no hamstack.post command")
    return post_parser().parse_args(words[words.index("hamstack.post") + 1:])


def stacks_of(configuration, bench="eye"):
    """The --stack options of the eye bench's post command, top collector to bottom emitter."""
    return [parse_stack(text) for text in post_arguments(configuration, bench).stack]


def spec_row(configuration, name):
    for spec in configuration["spec"]:
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"the configuration has no row {name}")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}{unit}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def report_limit(text):
    """(min, max) from a report item such as '3.05 V (at least 2.8) at fast_hot'."""
    match = LIMIT_TEXT.search(text)
    if not match:
        return None
    low = high = None
    for part in match.group(1).split(","):
        words = part.split()
        number = float(words[-1])
        if words[1] == "least":
            low = number
        else:
            high = number
    return low, high


# RESULTS TABLE
def report_item(report, name):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            return item
    return None


def stretch_note(report, name):
    prefix = f"stretch row {name}, "
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith(prefix):
            return note[len(prefix):]
    return None


def row_status(report, spec):
    item = report_item(report, spec["name"])
    if item is not None:
        if item["status"] == "pass":
            return "met"
        return "open" if item.get("pending") else "missed"
    note = stretch_note(report, spec["name"])
    if note is None:
        raise DatasheetError(f"report.json says nothing of row {spec['name']}")
    return note.split(":", 1)[0].split(" on ")[0]


def unmeasured_reason(report, spec):
    item = report_item(report, spec["name"])
    if item is not None:
        if item["status"] == "pass":
            raise DatasheetError(f"row {spec['name']} passed in report.json but has no value in values.csv")
        return item.get("pending") or item["text"]
    note = stretch_note(report, spec["name"])
    if note is None or ":" not in note:
        raise DatasheetError(f"row {spec['name']} has no value in values.csv and report.json gives no reason")
    return note.split(":", 1)[1].strip()


def check_limit(report, spec):
    item = report_item(report, spec["name"])
    if item is None:
        return
    found = report_limit(item["text"])
    if found is None:
        return
    if found != (spec.get("min"), spec.get("max")):
        raise DatasheetError(f"row {spec['name']}: the configuration's limit ({limit_text(spec)}) differs from "
                             f"the run's ({item['text']})")


def worst(values, spec):
    if "min" in spec and "max" not in spec:
        return min(values, key=lambda value: value.value)
    if "max" in spec and "min" not in spec:
        return max(values, key=lambda value: value.value)
    centre = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value.value - centre))


def conditions(spec):
    """Every combination of the row's at = {...}, a list value giving one condition per entry."""
    combos = [{}]
    for key, setting in spec.get("at", {}).items():
        choices = setting if isinstance(setting, list) else [setting]
        combos = [{**combo, key: float(choice)} for combo in combos for choice in choices]
    return combos


def check_coverage(spec, values, corners):
    name = spec["name"]
    if spec.get("samples"):
        samples = sorted(value.sample or 0 for value in values)
        if samples != list(range(1, spec["samples"] + 1)) or len({value.corner for value in values}) != 1:
            raise DatasheetError(f"row {name}: values.csv holds {', '.join(v.where for v in values)}, "
                                 f"not {spec['samples']} samples of one corner")
        return
    combos = conditions(spec)
    expected = [corner for corner in spec.get("corners", corners) for _ in combos]
    found = [value.corner for value in values]
    if sorted(found) != sorted(expected) or any(value.sample for value in values):
        missing = sorted(set(expected) - set(found))
        each = ", ".join(dict.fromkeys(expected))
        raise DatasheetError(f"row {name}: values.csv holds {', '.join(v.where for v in values)}"
                             + (f", no value at {', '.join(missing)}" if missing else f", not one of each of {each}"
                                + (f" at each of {len(combos)} conditions" if len(combos) > 1 else "")))
    for value in values:
        if value.condition not in combos:
            raise DatasheetError(f"row {name}: line {value.line} is at {value.where!r}, not at {spec.get('at', {})}")
    for corner in dict.fromkeys(expected):
        held = [value.condition for value in values if value.corner == corner]
        if any(combo not in held for combo in combos):
            raise DatasheetError(f"row {name}: values.csv holds {', '.join(v.where for v in values)}, "
                                 f"not every condition of {spec.get('at', {})} at {corner}")


def netlist_label(run, places, kinds, what):
    """'extracted CELLS' or 'schematic CELLS' for bench runs, given as (bench, where), that must share it."""
    labels = set()
    for bench, where in places:
        cells = bench_cells(run, bench, where)
        unknown = [cell for cell in cells if cell not in kinds]
        if unknown:
            raise DatasheetError(f"bench {bench} at {where} has {', '.join(unknown)}, which the run's netlists lack")
        extracted = [cell for cell in cells if kinds[cell] == "extracted"]
        if extracted and len(extracted) == len(cells):
            labels.add("all extracted")
        else:
            labels.add(f"extracted {', '.join(extracted)}" if extracted else f"schematic {', '.join(cells)}")
    if len(labels) != 1:
        raise DatasheetError(f"{what} comes from different netlists at different corners: {sorted(labels)}")
    return labels.pop()


def source_label(spec, values, run, kinds):
    bench = spec["figure"].split(".", 1)[0]
    if bench == "model":
        return "model"
    return netlist_label(run, [(bench, value.where) for value in values], kinds, f"row {spec['name']}")


def results(configuration, values, report, run, kinds):
    """One line a row of the configuration: limit, value per corner, source and status."""
    corners = [corner["name"] for corner in configuration["corner"]]
    names = {spec["name"] for spec in configuration["spec"]}
    for value in values:
        if value.row not in names:
            raise DatasheetError(f"values.csv line {value.line}: {value.row} is not a row of the configuration")
        if value.corner not in corners:
            raise DatasheetError(f"values.csv line {value.line}: {value.corner} is not a corner of the configuration")

    lines, notes = [], []
    for spec in configuration["spec"]:
        check_limit(report, spec)
        own = [value for value in values if value.row == spec["name"]]
        cells = dict.fromkeys(corners, "-")
        if not own:
            reason = unmeasured_reason(report, spec)
            for corner in spec.get("corners", corners):
                cells[corner] = "not measured"
            notes.append(f"`{spec['name']}` is not measured in this run: {reason}.")
            source, status = "model" if spec["figure"].startswith("model.") else "-", "not measured"
        else:
            check_coverage(spec, own, corners)
            for value in own:
                if value.unit != spec.get("unit", ""):
                    raise DatasheetError(f"values.csv line {value.line}: unit {value.unit!r}, "
                                         f"the configuration's is {spec.get('unit', '')!r}")
            if spec.get("samples"):
                bad = worst(own, spec)
                cells[bad.corner] = f"{bad.value:.5g} (sample {bad.sample}, worst of {len(own)})"
            elif len(conditions(spec)) > 1:
                # several conditions a corner: the worst of them, and where it was
                for corner in dict.fromkeys(value.corner for value in own):
                    bad = worst([value for value in own if value.corner == corner], spec)
                    where = ", ".join(f"{key} {number:g}" for key, number in bad.condition.items())
                    cells[corner] = f"{bad.value:.5g} ({where})"
            else:
                for value in own:
                    cells[value.corner] = f"{value.value:.5g}"
            source, status = source_label(spec, own, run, kinds), row_status(report, spec)
        name = f"`{spec['name']}`" + "".join(
            f" at {key} = " + (", ".join(f"{number:g}" for number in setting) if isinstance(setting, list)
                               else f"{setting:g}")
            for key, setting in spec.get("at", {}).items())
        lines.append([name, spec.get("about", ""), limit_text(spec), *cells.values(), source, status])
    header = ["row", "quantity", "limit", *corners, "from", "status"]
    return table(header, lines), notes


def table(header, lines):
    rows = [header, ["---"] * len(header), *lines]
    return "\n".join("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows)


# MODEL
def finite_list(values):
    return isinstance(values, list) and values and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values)


def read_model(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model.json"
    model = read_json(path)
    if not isinstance(model, dict) or set(model) != {"figures", "curves", "params"}:
        raise DatasheetError(f"{path}: must hold exactly figures, curves and params")

    figures, curves, params = model["figures"], model["curves"], model["params"]
    for name in MODEL_FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is missing or not a finite number ({value!r})")
    for name, axis in MODEL_CURVES.items():
        if not finite_list(curves.get(name)):
            raise DatasheetError(f"{path}: curve {name} is missing or not a list of finite numbers")
        if axis and len(curves[name]) % len(curves[axis]):
            raise DatasheetError(f"{path}: curve {name} has {len(curves[name])} points, "
                                 f"not a multiple of {axis}'s {len(curves[axis])}")
        if axis and axis != "eye15_time_ui" and len(curves[name]) != len(curves[axis]):
            raise DatasheetError(f"{path}: curve {name} has {len(curves[name])} points, {axis} {len(curves[axis])}")
    if not isinstance(params, dict) or params.get("corner") != corner:
        raise DatasheetError(f"{path}: params name corner {params.get('corner')!r}, not {corner}")

    losses = sum(figures[name] for name, _ in LOSSES)
    if abs(figures["ideal_swing_v"] - losses - figures["eye_height_v"]) > BUDGET_TOLERANCE:
        raise DatasheetError(f"{path}: the losses do not sum to the ideal swing less the eye")
    # .noise ends on the last point of its grid below the stop, up to one step short
    frequency = curves["noise_freq_hz"]
    for edge, wanted, short in zip((frequency[0], frequency[-1]), NOISE_BAND, (1.0, NOISE_STEP)):
        if not wanted / short * (1 - BAND_TOLERANCE) <= edge <= wanted * (1 + BAND_TOLERANCE):
            raise DatasheetError(f"{path}: the noise curve spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                 f"not {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    return model


def check_model_rows(configuration, values, models):
    """Model rows of values.csv must be the figures of the model.json files beside them."""
    for spec in configuration["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        if bench != "model":
            continue
        for value in values:
            if value.row != spec["name"]:
                continue
            found = models[value.corner]["figures"].get(figure)
            if found is None or abs(found - value.value) > MODEL_MATCH * max(abs(found), abs(value.value), 1e-12):
                raise DatasheetError(f"values.csv line {value.line} gives {figure} = {value.value:g} at "
                                     f"{value.corner}, its model.json {found!r}, so that file is not of this run")


def corner_table(corners, models, lines):
    header = ["", *corners]
    return table(header, [[label, *(fmt(models[corner]["figures"][name]) for corner in corners)]
                          for label, name, fmt in lines])


def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def volts(value):
    return f"{value:.3f}"


def general(value):
    return f"{value:.4g}"


def decimals(places):
    return lambda value: f"{value:.{places}f}"


# STRESS
def stack_peaks(folder, stacks):
    """Peak Vce of each stacked level over the whole run, the worse of the two sides."""
    table_ = read_table(Path(folder) / "eye.txt")
    sides = [[float(vce.max()) for _, vce in level_vce(table_, stack, table_.time[0], table_.time[-1])]
             for stack in stacks]
    return [max(level) for level in zip(*sides)]


# SWING SETTINGS
def read_figures(folder, names, post=False):
    """The named figures that a bench folder's run.log, and post.log if it has a post, print as name = number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such bench folder")
    logs = [folder / "run.log"] + ([folder / "post.log"] if post else [])
    found = {}
    for path in logs:
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        # an undecodable byte can only garble a line, and a garbled figure fails below
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.fullmatch(line)

            # ngspice writes free text around the deck's figures, the post writes figures and notes only
            if match is None:
                if path.name == "post.log" and line.strip() and not line.startswith("#"):
                    raise DatasheetError(f"{path}: line {number} is not understood: {line!r}")
                continue
            name, text = match.groups()
            if name not in names:
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: line {number} gives {name} as {text!r}, not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number} gives {name} as {text}")
            place = f"{path.name} line {number}"
            if name in found and found[name][0] != value:
                raise DatasheetError(f"{folder}: {name} is printed twice with different values, "
                                     f"{found[name][0]:g} ({found[name][1]}) and {value:g} ({place})")
            found.setdefault(name, (value, place))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{folder}: {', '.join(missing)} not printed in {' or '.join(path.name for path in logs)}")
    return {name: found[name][0] for name in names}


def bench_figures(run, configuration, bench, where, names):
    post = "post" in bench_entry(configuration, bench)
    return read_figures(Path(run) / "spec" / bench / folder_name(where), names, post)


def setting_design(root, configuration):
    """Ideal swing of each setting at 4.5 V, as the swing bench's deck holds it, smallest first."""
    deck = Path(root) / bench_entry(configuration, "swing")["deck"]
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such file")
    lines = DESIGN_LINE.findall(deck.read_text())
    try:
        design = {int(index): float(value) for index, value in lines}
    except ValueError:
        raise DatasheetError(f"{deck}: a design value is not a number: {lines}") from None
    if len(lines) != len(SETTINGS) or sorted(design) != list(SETTINGS):
        found = ", ".join(f"design[{index}]" for index, _ in lines)
        raise DatasheetError(f"{deck}: sets {found or 'no design value'}, not one design value for each of the "
                             f"{len(SETTINGS)} settings")
    design = [design[setting] for setting in SETTINGS]

    # the eye benches' share of the ideal swing must use the same design values
    for bench, setting in EYE_SETTINGS:
        ideal = post_arguments(configuration, bench).ideal
        if ideal is None or abs(ideal - design[setting]) > IDEAL_MATCH:
            raise DatasheetError(f"bench {bench} takes its ideal swing as {ideal}, the swing bench's setting "
                                 f"{setting} is {design[setting]:g} V")
    return design


def settings_tables(run, configuration, design, kinds, run_name):
    """The swing bench's table and the eye table of the smallest and largest settings, at every corner."""
    corners = [corner["name"] for corner in configuration["corner"]]
    supply = {corner["name"]: corner["vdd"] for corner in configuration["corner"]}
    per_setting = (("swing_s{}_v", "static swing", "V", volts), ("tail_s{}_ma", "tail current", "mA", decimals(2)),
                   ("power_s{}_mw", "supply power", "mW", decimals(1)))
    pins = (("pin_sw1_ua", "SW1"), ("pin_sw0_ua", "SW0"))
    names = [name.format(setting) for name, *_ in per_setting for setting in SETTINGS] + [name for name, _ in pins]
    swing = {corner: bench_figures(run, configuration, "swing", corner, names) for corner in corners}
    eyes = {bench: {corner: bench_figures(run, configuration, bench, corner, ["eye_height_v", "eye_to_ideal_pct"])
                    for corner in corners}
            for bench, _ in EYE_SETTINGS}

    def line(label, value, form):
        return [label, *(form(value(corner)) for corner in corners)]

    swing_lines = [line("VCC (V)", supply.get, lambda value: f"{value:g}")]
    for name, label, unit, form in per_setting:
        swing_lines += [line(f"{label}, setting {setting} ({unit})",
                             lambda corner: swing[corner][name.format(setting)], form)
                        for setting in SETTINGS]
    swing_lines += [line(f"current of a tied {pin}, largest (uA)", lambda corner: swing[corner][name],
                         decimals(1)) for name, pin in pins]

    eye_lines = []
    for bench, setting in EYE_SETTINGS:
        eye_lines += [
            line(f"ideal swing, setting {setting} (V)",
                 lambda corner: design[setting] * supply[corner] / NOMINAL_VCC, volts),
            line(f"eye height, setting {setting} (V)", lambda corner: eyes[bench][corner]["eye_height_v"], volts),
            line(f"eye to ideal, setting {setting} (%)", lambda corner: eyes[bench][corner]["eye_to_ideal_pct"],
                 decimals(1)),
        ]

    swing_label = netlist_label(run, [("swing", corner) for corner in corners], kinds, "the swing table")
    eye_label = netlist_label(run, [(bench, corner) for bench, _ in EYE_SETTINGS for corner in corners], kinds,
                              "the eye table of the settings")
    swings = {corner: [swing[corner][f"swing_s{setting}_v"] for setting in SETTINGS] for corner in corners}
    return {
        "swing_table": table(["", *corners], swing_lines),
        "swing_caption": (f"From the `swing` bench of {run_name}, {swing_label}, at each corner's own supply. The "
                          f"static swing is the change of OUTP - OUTN between the two bit levels, and the tail "
                          f"current and supply power are the means of the two. A tied pin's current is the "
                          f"largest over the settings."),
        "eye_table": table(["", *corners], eye_lines),
        "eye_caption": (f"From the `eye_min` (setting 0) and `eye` (setting 3) benches of {run_name}, "
                        f"{eye_label}, PRBS7 at 14 Gb/s at each corner's own supply. The ideal swing is the "
                        f"setting's design value times VCC/4.5."),
    }, swings


def bench_table(run, configuration, bench, lines, kinds, what, vdd=None):
    """A bench's figures at every corner, at the corner's own supply or at vdd, one line a figure."""
    corners = [corner["name"] for corner in configuration["corner"]]
    places = {corner: corner if vdd is None else f"{corner} vdd={vdd:g}" for corner in corners}
    names = [name for _, name, _ in lines]
    figures = {corner: bench_figures(run, configuration, bench, place, names) for corner, place in places.items()}
    label = netlist_label(run, [(bench, place) for place in places.values()], kinds, what)
    text = table(["", *corners], [[title, *(form(figures[corner][name]) for corner in corners)]
                                  for title, name, form in lines])
    return text, label


# PLOTS
def finish(figure, axes, path):
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def model_eye_plot(model, path, title):
    curves = model["curves"]
    time = np.asarray(curves["eye15_time_ui"])
    traces = np.asarray(curves["eye15_v"]).reshape(-1, len(time))
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for trace in traces:
        axes.plot(time, trace, color="tab:green", lw=0.5, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(title, fontsize=9)
    finish(figure, axes, path)


def bode_plot(model, path, title):
    curves = model["curves"]
    frequency = np.asarray(curves["ac_freq_hz"]) / 1e9
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    magnitude.semilogx(frequency, curves["ac_measured_db"], color="tab:blue", lw=1.2, label="measured")
    magnitude.semilogx(frequency, curves["ac_fitted_db"], color="tab:orange", lw=1.0, ls="--", label="fitted")
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title(title, fontsize=9)
    magnitude.legend(fontsize=8)
    magnitude.grid(lw=0.3)
    phase.semilogx(frequency, curves["ac_phase_deg"], color="tab:blue", lw=1.2)
    phase.set_xlabel("frequency (GHz)")
    phase.set_ylabel("phase (deg)")
    finish(figure, phase, path)


def step_plot(folder, path, title):
    table_ = read_table(Path(folder) / "step.txt")
    output = difference(table_, ("outp", "outn"))
    step = measure_step(table_.time, output)
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.plot(table_.time * 1e9, output, color="tab:blue", lw=1.0)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title(f"{title}: overshoot {step.overshoot_pct:.2f} %, rise {step.rise * 1e12:.1f} ps, "
                   f"fall {step.fall * 1e12:.1f} ps", fontsize=9)
    finish(figure, axes, path)
    return step


def stress_plot(peaks, limit, path, title):
    corners = list(peaks)
    figure, axes = plt.subplots(figsize=(5.4, 3.2), dpi=100)
    width = 0.27
    for index, level in enumerate(LEVEL_NAMES):
        positions = np.arange(len(corners)) + (index - 1) * width
        axes.bar(positions, [peaks[corner][index] for corner in corners], width, label=level)
    axes.axhline(limit, color="tab:red", lw=1.0, label=f"limit {limit:g} V")
    axes.set_xticks(np.arange(len(corners)), corners, fontsize=8)
    axes.set_ylabel("peak Vce (V)")
    axes.set_ylim(1.0, limit + 0.1)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncols=4, loc="lower center")
    finish(figure, axes, path)


def settings_plot(swings, nominals, path, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(swings):
        color = f"C{index}"
        axes.plot(SETTINGS, swings[corner], color=color, lw=1.0, marker="o", ms=3, label=corner)
        axes.plot(SETTINGS, nominals[corner], color=color, lw=0.8, ls="--")
    axes.set_xticks(list(SETTINGS))
    axes.set_xlabel("setting")
    axes.set_ylabel("static swing (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    finish(figure, axes, path)


# DATASHEET
def generate(run, target, root):
    run, target, root = Path(run), Path(target), Path(root)
    report = read_report(run)
    check_inputs(report, root)
    commit = describe(root)
    configuration = read_configuration(root, report["name"])
    corners = [corner["name"] for corner in configuration["corner"]]
    values = read_values(run / "spec" / "values.csv")
    kinds = netlist_kinds(run)
    results_table, results_notes = results(configuration, values, report, run, kinds)
    models = {corner: read_model(run, corner) for corner in corners}
    check_model_rows(configuration, values, models)
    stacks = stacks_of(configuration)
    design = setting_design(root, configuration)
    if not configuration["cells"]:
        raise DatasheetError("the configuration lists no cells, so the layout section has nothing to show")
    layouts = {}
    for cell in configuration["cells"]:
        layouts[cell] = root / "doc" / f"{cell}_layout.png"
        if not layouts[cell].is_file():
            raise DatasheetError(f"{layouts[cell]}: no such file (make layout-png draws it)")

    run_name = f"the sign-off run of commit {commit}"
    eye_rows = [value for value in values if value.row == "eye_height" and value.sample is None]
    if not eye_rows:
        raise DatasheetError("values.csv has no eye_height row")
    worst_eye = min(eye_rows, key=lambda value: value.value)
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    schematic = sorted(cell for cell, kind in kinds.items() if kind == "schematic")
    if not extracted:
        raise DatasheetError("no netlist of the run is extracted, so no figure comes from the layout")
    drawn = "all five leaves extracted" if not schematic else f"extracted {', '.join(extracted)}"
    if schematic:
        netlists = (f"{spoken(extracted)} simulated from their extracted layouts, as the run's netlists show, and "
                    f"{spoken(schematic)} from their schematics with estimated wire loads")
    else:
        netlists = (f"every leaf ({spoken(extracted)}) is simulated from its extracted layout, as the run's "
                    f"netlists show, and only the routes between the blocks are estimated")
    layout_rows = []
    for cell in configuration["cells"]:
        area, wiring, verdict = block_figures(run, cell, root)
        layout_rows.append([cell, f"`layout/{cell}.tcl`", f"{area:.0f}", f"{wiring:.0f}", verdict])
    settings, swings = settings_tables(run, configuration, design, kinds, run_name)
    nominals = {corner["name"]: [value * corner["vdd"] / NOMINAL_VCC for value in design]
                for corner in configuration["corner"]}

    # plots are drawn in a scratch folder and moved only when every one has been written
    if target.suffix != ".md":
        raise DatasheetError(f"{target}: the datasheet must be a .md file")
    plots = target.with_suffix("")
    if plots.exists() and any(path.suffix != ".png" for path in plots.iterdir()):
        raise DatasheetError(f"{plots} holds files other than plots, so it is not replaced")
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=target.parent))
    try:
        files = {}

        def plot_path(name):
            files[name] = scratch / name
            return files[name]

        eye_diagram(run / "spec" / "eye" / "tt", plot_path("eye_tt.png"), "Extracted eye at tt")
        if worst_eye.corner != "tt":
            eye_diagram(run / "spec" / "eye" / folder_name(worst_eye.where),
                        plot_path(f"eye_{worst_eye.corner}.png"), f"Extracted eye at {worst_eye.corner}")
        step_plot(run / "spec" / "step" / "tt", plot_path("step_tt.png"), "Step at tt")

        peaks = {corner: stack_peaks(run / "spec" / "eye" / f"{corner}_vdd_4.7", stacks) for corner in corners}
        vce_limit = spec_row(configuration, "vce_peak")["max"]
        stress_plot(peaks, vce_limit, plot_path("vce_4v7.png"), "Peak Vce of the stacked levels at 4.7 V")

        settings_plot(swings, nominals, plot_path("swing_settings.png"),
                      "Static swing at each corner's supply, nominal dashed")

        tt = models["tt"]
        model_eye_plot(tt, plot_path("model_eye15_tt.png"),
                       f"Model PRBS15 eye at tt: budgeted eye {tt['figures']['eye_height_v']:.2f} V")
        bode_plot(tt, plot_path("bode_tt.png"), "Differential gain at tt, measured and fitted")

        link = os.path.relpath(plots, target.parent)
        layout_links = "\n\n".join(f"![{cell}]({os.path.relpath(path, target.parent)})" for cell, path in layouts.items())
        if worst_eye.corner != "tt":
            eye_worst = (f"![Extracted eye at {worst_eye.corner}]({link}/eye_{worst_eye.corner}.png)\n\n"
                         f"The eye at {worst_eye.corner}, the corner with the least eye height "
                         f"({worst_eye.value:.4g} V), from the `eye` bench of {run_name}, {drawn}.")
        else:
            eye_worst = "tt is also the corner with the least eye height."

        noise = tt["curves"]["noise_freq_hz"]
        levels, levels_label = bench_table(run, configuration, "ac", [
            ("VPD (V)", "vpd_v", volts), ("TAIL (V)", "tail_v", volts),
            ("VX3 (V)", "vx3_v", volts), ("VX2 (V)", "vx2_v", volts)], kinds, "the level table")
        predriver, predriver_label = bench_table(run, configuration, "swing", [
            ("least static swing over the settings (mV)", "predrv_swing_mv", decimals(1)),
            ("worst against its nominal (%)", "predrv_err_pct", decimals(2))], kinds, "the pre-driver table")
        power_up, power_up_label = bench_table(run, configuration, "ramp", [
            ("peak Vce of any npn13G2 (V)", "vce_peak_v", volts),
            ("at (ns)", "vce_peak_time_ns", decimals(1)),
            ("largest MOS voltage against its rating (%)", "mos_stress_pct", decimals(1)),
            ("final tail current (mA)", "tail_final_ma", decimals(2)),
            ("tail settled to 1 % after the ramp (ns)", "settle_ns", decimals(1))],
            kinds, "the power-up table", vdd=RAMP_VDD)
        fields = {
            "origin": (f"Generated by `make datasheet` from {run_name} (`{run}`, signoff {report['version']}, "
                       f"verdict {report['verdict']}). Every input of that run has the same hash in this tree. "
                       f"Do not edit this file."),
            "corners": table(["corner", "process", "res, cap, hbt", "VCC (V)", "temperature (C)"],
                             [[corner["name"], corner["process"],
                               ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt")),
                               f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in configuration["corner"]]),
            "results_intro": (f"Every figure below is from {run_name}. In that run {netlists}. The "
                              f"column \"from\" gives the source of each row, \"all extracted\" the whole driver "
                              f"with every leaf from its extraction. A dash marks a corner where the row "
                              f"does not apply."),
            "results_table": results_table,
            "results_notes": "\n".join(f"- {note}" for note in results_notes),
            "eye_tt_png": f"{link}/eye_tt.png",
            "eye_tt_caption": (f"The eye at tt from the `eye` bench of {run_name}, {drawn}. The "
                               f"crossings sit at 0.5 and 1.5 UI, and the grey line marks the sampling phase of "
                               f"the height figure."),
            "eye_worst": eye_worst,
            "step_png": f"{link}/step_tt.png",
            "step_caption": f"The step at tt from the `step` bench of {run_name}, {drawn}.",
            "settings_pins": table(
                ["SW1", "SW0", "setting", "ideal swing at 4.5 V"],
                [[*pins, name, f"{value:.2f} V"] for pins, name, value in zip(SETTING_PINS, SETTING_NAMES, design)]),
            "settings_table": settings["swing_table"],
            "settings_caption": settings["swing_caption"],
            "settings_png": f"{link}/swing_settings.png",
            "settings_plot_caption": (f"Static swing against the setting at every corner, from the `swing` bench "
                                      f"of {run_name}. The dashed lines are the nominals at each corner's supply."),
            "settings_eye_table": settings["eye_table"],
            "settings_eye_caption": settings["eye_caption"],
            "stress_table": table(
                ["level", *corners],
                [[level, *(f"{peaks[corner][index]:.3f}" for corner in corners)]
                 for index, level in enumerate(LEVEL_NAMES)]
                + [["model, worst level", *(f"{models[corner]['figures']['vce_peak_v']:.3f}" for corner in corners)]]),
            "stress_png": f"{link}/vce_4v7.png",
            "stress_caption": (f"Peak Vce in volts from the `eye` bench at 4.7 V of {run_name}, {drawn}, "
                               f"against the limit of {vce_limit:g} V. The model's line is from the "
                               f"model bench of the same run."),
            "budget_table": corner_table(corners, models, [
                ("ideal swing (V)", "ideal_swing_v", volts),
                *((f"{label} loss (V)", name, volts) for name, label in LOSSES),
                ("PRBS15 eye (V)", "eye_height_v", volts),
                ("deterministic jitter (UI)", "dj_ui", general),
            ]),
            "budget_caption": f"From the model bench of {run_name} (model).",
            "model_eye_png": f"{link}/model_eye15_tt.png",
            "model_eye_caption": (f"The model's PRBS15 eye at tt, from the model bench of {run_name} (model). "
                                  f"It is drawn from a subsample of the settled pattern's traces, with the sampling phase of its height at 1 UI."),
            "agreement_table": corner_table(corners, models, [
                ("transistor PRBS7 eye (V)", "transistor_eye_v", volts),
                ("model PRBS7 eye (V)", "model_prbs7_eye_v", volts),
                ("difference (%)", "agreement_pct", general),
                ("tail current (mA)", "tail_ma", general),
                ("R' per side (ohm)", "r_out_ohm", general),
                ("gain at 100 MHz (dB)", "gain_db", general),
                ("k3", "k3", general),
                ("k2", "k2", general),
                ("poles of the fit", "fit_poles", general),
                ("fit error (dB)", "fit_error_db", general),
            ]),
            "bode_png": f"{link}/bode_tt.png",
            "bode_caption": (f"The differential response at tt from the model bench of {run_name}. The measured "
                             f"curve is the whole driver with {', '.join(extracted)} extracted, and the fitted one "
                             f"is the model's rational fit (model)."),
            "noise_band": f"{noise[0] / 1e6:.3g} MHz to {noise[-1] / 1e9:.3g} GHz",
            "jitter_table": corner_table(corners, models, [
                ("output noise, rms (mV)", "noise_rms_mv", general),
                ("random jitter estimate, rms (ps)", "rj_estimate_ps", general),
            ]) + f"\n\nFrom the model bench of {run_name} (model, from `.noise` of the whole driver).",
            "layout_pngs": layout_links,
            "layout_table": table(["block", "script", "area (um2)", "wiring capacitance as simulated (fF)",
                                   "verdict of its configuration"], layout_rows),
            "levels_table": levels,
            "levels_caption": (f"Operating point of the whole driver at zero differential input, from the `ac` "
                               f"bench of {run_name}, {levels_label}, at each corner's own supply."),
            "predriver_table": predriver,
            "predriver_caption": (f"From the `swing` bench of {run_name}, {predriver_label}, at each corner's own "
                                  f"supply. The nominal is 500 mVpp times VCC/4.3."),
            "power_up_table": power_up,
            "power_up_caption": (f"From the `ramp` bench of {run_name}, {power_up_label}, with VCC and IREF "
                                 f"ramped from 0 V to 4.7 V in 100 ns. The peak and the MOS figure are over the "
                                 f"whole run, and the settling time counts from the ramp's end."),
        }
        text = Template(TEMPLATE.read_text()).substitute(fields)

        if plots.exists():
            shutil.rmtree(plots)
        scratch.chmod(0o755)
        scratch.rename(plots)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    target.write_text(text)
    return {name: (plots / name).stat().st_size for name in files}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hamstack.datasheet")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/hamstack")
    parser.add_argument("target", help="datasheet to write; its plots go to the folder of the same name")
    parser.add_argument("--root", default=".", help="project tree that the run must be of")
    args = parser.parse_args(argv)
    try:
        sizes = generate(args.run, args.target, args.root)
    except MeasureError as error:
        print(f"hamstack.datasheet: {error}", file=sys.stderr)
        return 1
    for name, size in sizes.items():
        print(f"{name} = {size / 1e3:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
