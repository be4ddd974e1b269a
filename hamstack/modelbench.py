import importlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hamstack import MeasureError
from hamstack.eye import crossing_spread, measure_eye
from hamstack.stimulus import WINDOW_MEASURED, prbs7, prbs15_window, window_stop
from hamstack.waves import normalise_name, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STIMULUS = ROOT / "build" / "stimuli" / "prbs7.pwl"
WINDOW_STIMULUS = ROOT / "build" / "stimuli" / "prbs15_window.pwl"

PARALLEL_RUNS = 4
MISMATCH_SEEDS = tuple(range(1, 9))
CHECK_SUPPLIES = (4.3, 4.7)
STRESS_SUPPLY = 4.7
TEST_CURRENT = 100e-6  # A into one output at a time, both signs
GAIN_FREQUENCY = 100e6
BAND = (10e6, 50e9)
POINTS_PER_DECADE = 50
RPPD_BAND = (10e6, 1e9)
RPPD_RATIO_MIN = 0.5
BOLTZMANN = 1.380649e-23

# The transistors' PRBS15 window costs a transient as long as the PRBS7 eye, so it runs at
# tt alone, the one corner at which the model's jitter is held against it.
WINDOW_CORNER = "tt"

# OPERATING POINT WINDOW
# Wider than the ac bench's, because the model must measure and judge a driver whose tail a
# fault has moved (half the tail lifts the output common mode to 0.49 V below VCC) rather than
# take it for a failed operating point. A failed point leaves the outputs at VCC or far below,
# and TAIL near 0 V or near VPD.
SUPPLY_RANGE_MA = (20, 150)
OP_COMMON_BELOW_VCC = (0.2, 2.5)
TAIL_RANGE_V = (0.1, 1.2)
COMMON_BELOW_VCC = (0.5, 1.5)
REFERENCE_ERROR_MAX = 0.01  # VREF against VSET in hs_tail

# LEVEL NAMES AND THEIR NETS
LEVEL_NETS = {
    "outp": "outp",
    "outn": "outn",
    "b3p": "xdut.xout.b3p",
    "b2p": "xdut.xout.b2p",
    "x2p": "xdut.xout.x2p",
    "x1p": "xdut.xout.x1p",
    "b3n": "xdut.xout.b3n",
    "b2n": "xdut.xout.b2n",
    "x2n": "xdut.xout.x2n",
    "x1n": "xdut.xout.x1n",
    "tail": "xdut.tail",
    "vx3": "xdut.vx3",
    "vx2": "xdut.vx2",
    "pdp": "xdut.pdp",
    "pdn": "xdut.pdn",
    "swp": "xdut.swp",
    "swn": "xdut.swn",
    "vcc": "vcc",
}
OP_VECTORS = ("v(outp)", "v(outn)", "v(vcc)", "i(vsup)", "v(xdut.tail)")
STATE_VECTORS = OP_VECTORS + tuple(f"v({net})" for net in LEVEL_NETS.values()) + ("v(xdut.vka)", "v(xdut.vbn)")
STATES = ("one", "zero")
SIDES = ("outp", "outn")

# NGSPICE LOG
# The HBT model's "temperature limiting function received NaN" note comes from an
# iterate of the gmin stepping in every run of this driver, so it is not matched.
LOG_FAULT = re.compile(r"error|transient op|aborted|timestep too small", re.IGNORECASE)
# A singular matrix during gmin stepping makes ngspice start the stepping again. It is a fault
# unless a later stepping completes before the analysis reports its data.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
DATA_ROWS = re.compile(r"no\. of data rows", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"@[A-Z][A-Z0-9_]*@")
PARAM_VDD = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)
SEED_OPTION = re.compile(r"^\s*\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)
KIT_SECTION = re.compile(r"^(\s*\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", re.IGNORECASE)
MISMATCH_KINDS = ("mos", "res", "cap", "hbt")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


@dataclass
class Run:
    name: str
    template: str
    outputs: list
    header: Path = None
    numbers: dict = field(default_factory=dict)


# ENVIRONMENT
def read_corner(environ):
    keys = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [key for key in keys if not environ.get(key)]
    if missing:
        raise MeasureError(f"{' '.join(missing)} not set; the bench runs under signoff")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number ({error})") from None
    corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], vdd, temp,
                    Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if not corner.folder.is_dir():
        raise MeasureError(f"{corner.folder}: no such folder")
    return corner


# HEADERS
def supply_header(text, vdd):
    lines = text.splitlines()
    kept = [line for line in lines if not PARAM_VDD.match(line)]
    if len(lines) - len(kept) != 1:
        raise MeasureError(f"the header holds {len(lines) - len(kept)} '.param vdd' lines, expected one")
    return "\n".join(kept + [f".param vdd={vdd:g}"]) + "\n"


def mismatch_header(text, seed):
    """The kit's mismatch sections in place of the corner's, as signoff's own samples have them."""
    lines = []
    swapped = set()
    seeds = 0
    for line in text.splitlines():
        section = KIT_SECTION.match(line)
        if section:
            lines.append(f"{section.group(1)}{section.group(2)}_mismatch")
            swapped.add(section.group(3).lower())
        elif SEED_OPTION.match(line):
            lines.append(f".option seed={seed}")
            seeds += 1
        else:
            lines.append(line)
    missing = [kind for kind in MISMATCH_KINDS if kind not in swapped]
    if missing:
        raise MeasureError(f"the header has no {', '.join(missing)} section to swap for its mismatch form")
    if seeds != 1:
        raise MeasureError(f"the header holds {seeds} '.option seed' lines, expected one")
    return "\n".join(lines) + "\n"


# DECKS
def render(text, substitutions):
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise MeasureError(f"no value for {' '.join(left)}")
    return text


def check_log(path):
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    singular = None
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if LOG_FAULT.search(line):
            raise MeasureError(f"{path}: line {number}: {line.strip()}")
        if SINGULAR.search(line):
            singular = singular or (number, line.strip())
        elif STEPPING_DONE.search(line):
            singular = None
        elif singular and DATA_ROWS.search(line):
            break
    if singular:
        raise MeasureError(f"{path}: line {singular[0]}: {singular[1]}")


def run_deck(corner, run):
    template = DECKS / f"{run.template}.sp"
    if not template.is_file():
        raise MeasureError(f"{template}: no such file")
    substitutions = {"HEADER": str(run.header or corner.header), "NETLIST": str(corner.netlist),
                     "ROOT": str(ROOT), "RUN": run.name}
    substitutions.update({key: f"{value:.10g}" for key, value in run.numbers.items()})
    deck = corner.folder / f"{run.name}.sp"
    deck.write_text(render(template.read_text(), substitutions))

    # a file left by an earlier run must not stand in for this one's
    for output in run.outputs:
        (corner.folder / output).unlink(missing_ok=True)

    log = corner.folder / f"{run.name}.log"
    with open(log, "w") as handle:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise MeasureError(f"{run.name}: ngspice exited with {finished.returncode}, see {log}")
    check_log(log)
    missing = [output for output in run.outputs if not (corner.folder / output).is_file()]
    if missing:
        raise MeasureError(f"{run.name}: ngspice wrote no {' '.join(missing)}, see {log}")


def run_decks(corner, runs):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [(run.name, pool.submit(run_deck, corner, run)) for run in runs]
    failures = []
    for name, future in futures:
        error = future.exception()
        if isinstance(error, MeasureError):
            failures.append(str(error))
        elif error is not None:
            failures.append(f"{name}: {type(error).__name__}: {error}")
    if failures:
        raise MeasureError("\n".join(failures))


# RESULT FILES
def read_values(path, names):
    """'name = number' lines as ngspice's print writes them, keyed as hamstack.waves keys columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: {name} is {text}")
        key = normalise_name(name)
        if key in values:
            raise MeasureError(f"{path}: line {number}: {name} appears twice")
        values[key] = value
    missing = [name for name in names if normalise_name(name) not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return values


def check_operating_point(values, what):
    """Supply current, TAIL level and output common mode in the window of the ac bench."""
    supply_ma = -values["vsup#branch"] * 1e3
    tail = values["xdut.tail"]
    vcc = values["vcc"]
    common = (values["outp"] + values["outn"]) / 2
    if not SUPPLY_RANGE_MA[0] < supply_ma < SUPPLY_RANGE_MA[1]:
        raise MeasureError(f"{what}: supply current {supply_ma:.4g} mA, so the operating point failed")
    if not TAIL_RANGE_V[0] < tail < TAIL_RANGE_V[1]:
        raise MeasureError(f"{what}: TAIL at {tail:.4g} V, so the operating point failed")
    if not vcc - OP_COMMON_BELOW_VCC[1] < common < vcc - OP_COMMON_BELOW_VCC[0]:
        raise MeasureError(f"{what}: output common mode {common:.4g} V at VCC {vcc:.4g} V, "
                           f"so the operating point failed")


def read_operating_point(path, names=OP_VECTORS):
    values = read_values(path, names)
    check_operating_point(values, Path(path).name)
    return values


def check_band(frequency, band, source):
    # .noise stops at the last point of its grid below the stop frequency, where .ac
    # stretches its grid to end on it, so the last point may lie up to one step short
    low, high = band
    first = math.isclose(frequency[0], low, rel_tol=1e-6)
    last = high / 10 ** (1 / POINTS_PER_DECADE) * (1 - 1e-6) <= frequency[-1] <= high * (1 + 1e-6)
    if not (first and last):
        raise MeasureError(f"{source}: runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"not {low:.4g} to {high:.4g} Hz")


# STATIC STATES
def static_outputs(name):
    tests = [f"{name}_{state}_{side}_{sign}.txt" for state in STATES for side in SIDES for sign in ("plus", "minus")]
    return [f"{name}_balanced.txt"] + [f"{name}_{state}.txt" for state in STATES] + tests


def read_static(folder, name):
    read_operating_point(folder / f"{name}_balanced.txt")
    return {state: read_operating_point(folder / f"{name}_{state}.txt", STATE_VECTORS) for state in STATES}


def levels(states):
    return {state: {node: states[state][net] for node, net in LEVEL_NETS.items()} for state in STATES}


def swing(states):
    difference = {state: states[state]["outp"] - states[state]["outn"] for state in STATES}
    return difference["one"] - difference["zero"]


def predriver_offset(states):
    return sum(states[state]["xdut.pdp"] - states[state]["xdut.pdn"] for state in STATES) / 2


def output_resistance(folder, name):
    """R' of each side from test currents of both signs, in both states."""
    sides = {}
    for side in SIDES:
        values = []
        for state in STATES:
            plus = read_operating_point(folder / f"{name}_{state}_{side}_plus.txt")
            minus = read_operating_point(folder / f"{name}_{state}_{side}_minus.txt")
            resistance = (plus[side] - minus[side]) / (2 * TEST_CURRENT)
            if not resistance > 0:
                raise MeasureError(f"{name}: {side} in the {state} state rises by {resistance:.4g} ohm a current")
            values.append(resistance)
        sides[side] = float(np.mean(values))
    return sides


# SINGLE BLOCKS
def read_tail(path):
    values = read_values(path, ("tail_current", "v(vcc)", "v(xtail.vset)", "v(xtail.vref)"))
    vset, vref = values["xtail.vset"], values["xtail.vref"]
    if not (vset > 0 and abs(vref / vset - 1) < REFERENCE_ERROR_MAX):
        raise MeasureError(f"{Path(path).name}: VREF {vref:.4g} V against VSET {vset:.4g} V, "
                           f"so the swing reference is out of regulation")
    if not values["tail_current"] > 0:
        raise MeasureError(f"{Path(path).name}: tail current {values['tail_current']:.4g} A")
    return values["tail_current"]


def read_keepalive(path):
    values = read_values(path, ("ground_current", "tail_current", "v(outp)", "v(outn)", "v(vcc)"))
    ground = values["ground_current"]
    if not ground > 0:
        raise MeasureError(f"{Path(path).name}: GND pin current {ground:.4g} A")

    # with the pair off, the tail carries no more than the keep-alive path
    if abs(values["tail_current"]) > 0.01 * ground:
        raise MeasureError(f"{Path(path).name}: TAIL current {values['tail_current']:.4g} A with the pair off")
    for side in SIDES:
        if not values["vcc"] - COMMON_BELOW_VCC[0] < values[side] <= values["vcc"]:
            raise MeasureError(f"{Path(path).name}: {side} at {values[side]:.4g} V with the pair off, "
                               f"so the operating point failed")
    return ground / 2


# SMALL SIGNAL AND NOISE
def read_response(path):
    table = read_table(path)
    frequency = table.time
    check_band(frequency, BAND, path)
    response = table.column("re_diff") + 1j * table.column("im_diff")
    gain = float(np.interp(np.log10(GAIN_FREQUENCY), np.log10(frequency), np.abs(response)))
    if not gain > 0:
        raise MeasureError(f"{path}: gain {gain:.4g} at {GAIN_FREQUENCY:.4g} Hz")
    return frequency, response, gain


def read_density(path, band):
    table = read_table(path)
    check_band(table.time, band, path)
    density = table.column("onoise_spectrum")
    if not np.all(density > 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    return table.time, density


def rppd_noise_ratio(folder, name, temp):
    resistance = read_values(folder / f"{name}_op.txt", ("resistance",))["resistance"]
    if not resistance > 0:
        raise MeasureError(f"{name}: resistance {resistance:.4g} ohm")
    _, density = read_density(folder / f"{name}_density.txt", RPPD_BAND)
    thermal = 4 * BOLTZMANN * (temp + 273.15) * resistance
    ratio = float(np.mean(density ** 2) / thermal)
    if ratio < RPPD_RATIO_MIN:
        raise MeasureError(f"{name}: the lone rppd makes {ratio:.3g} of its 4kTR noise, so .noise leaves the "
                           f"resistors quiet")
    return ratio


# PRBS15 WINDOW
def window_runs(corner_name):
    if corner_name != WINDOW_CORNER:
        return []
    if not WINDOW_STIMULUS.is_file():
        raise MeasureError(f"{WINDOW_STIMULUS}: no such file, run make stimuli")
    return [Run("prbs15_window", "prbs15_window", ["prbs15_window_op.txt", "prbs15_window.txt"],
                numbers={"STOP": window_stop()})]


def read_window(folder):
    """Crossing spread of the transistors over the window's measured bits."""
    read_operating_point(folder / "prbs15_window_op.txt")
    table = read_table(folder / "prbs15_window.txt")
    spread = crossing_spread(table.time, table.column("outp") - table.column("outn"), prbs15_window(),
                             WINDOW_MEASURED)
    return {"file": "prbs15_window.txt", "dj_ui": spread}


# WHOLE BENCH
def supply_name(vdd):
    return f"{vdd:g}"


def simulate(corner):
    folder = corner.folder
    if not STIMULUS.is_file():
        raise MeasureError(f"{STIMULUS}: no such file, run make stimuli")
    window = window_runs(corner.name)
    header = corner.header.read_text()

    # HEADER COPIES
    supplies = {}
    for vdd in CHECK_SUPPLIES:
        if math.isclose(vdd, corner.vdd):
            continue
        path = folder / f"header_{supply_name(vdd).replace('.', 'v')}.spice"
        path.write_text(supply_header(header, vdd))
        supplies[vdd] = (f"static_{supply_name(vdd).replace('.', 'v')}", path)
    seeds = {}
    for seed in MISMATCH_SEEDS:
        path = folder / f"header_mismatch_{seed}.spice"
        path.write_text(mismatch_header(header, seed))
        seeds[seed] = (f"mismatch_{seed}", path)

    # WHOLE DRIVER RUNS, LONGEST FIRST
    numbers = {"TEST_CURRENT": TEST_CURRENT}
    runs = window + [
        Run("prbs7", "prbs7", ["prbs7_op.txt", "prbs7.txt"]),
        Run("static", "static", static_outputs("static"), numbers=numbers),
        Run("ac", "ac", ["ac_op.txt", "ac_response.txt"]),
        Run("noise", "noise", ["noise_op.txt", "noise_density.txt"]),
        Run("rppd_noise", "rppd_noise", ["rppd_noise_op.txt", "rppd_noise_density.txt"]),
    ]
    runs += [Run(name, "static", static_outputs(name), path, numbers) for name, path in supplies.values()]
    runs += [Run(name, "static", static_outputs(name), path, numbers) for name, path in seeds.values()]
    run_decks(corner, runs)

    states = read_static(folder, "static")
    resistance = output_resistance(folder, "static")
    swings = {supply_name(corner.vdd): swing(states)}
    stress_states = states
    for vdd, (name, _) in supplies.items():
        supply_states = read_static(folder, name)
        swings[supply_name(vdd)] = swing(supply_states)
        if math.isclose(vdd, STRESS_SUPPLY):
            stress_states = supply_states
    mismatch_states = [read_static(folder, name) for name, _ in seeds.values()]

    # SINGLE BLOCKS AT THE STATIC POINT
    hold = {key: float(np.mean([states[state][net] for state in STATES]))
            for key, net in (("tail", "xdut.tail"), ("vx3", "xdut.vx3"), ("vx2", "xdut.vx2"),
                             ("vka", "xdut.vka"), ("vbn", "xdut.vbn"), ("vcc", "vcc"))}
    run_decks(corner, [
        Run("tail", "tail", ["tail_op.txt"], numbers={"VTAIL": hold["tail"], "VBN": hold["vbn"]}),
        Run("keepalive", "keepalive", ["keepalive_op.txt"],
            numbers={"VTAIL": hold["tail"], "VX3": hold["vx3"], "VX2": hold["vx2"], "VKA": hold["vka"],
                     "VCC": hold["vcc"]}),
    ])

    # SMALL SIGNAL, NOISE AND EYE
    read_operating_point(folder / "ac_op.txt")
    frequency, response, gain = read_response(folder / "ac_response.txt")
    read_operating_point(folder / "noise_op.txt")
    noise_frequency, density = read_density(folder / "noise_density.txt", BAND)
    read_operating_point(folder / "prbs7_op.txt")
    table = read_table(folder / "prbs7.txt")
    eye = measure_eye(table.time, table.column("outp") - table.column("outn"), prbs7())

    params = {
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "ac": {"freq_hz": frequency.tolist(), "re": response.real.tolist(), "im": response.imag.tolist()},
        "gain": gain,
        "tail_a": read_tail(folder / "tail_op.txt"),
        "r_out_ohm": float(np.mean(list(resistance.values()))),
        "keepalive_a": read_keepalive(folder / "keepalive_op.txt"),
        "levels": levels(states),
        "levels_4v7": levels(stress_states),
        "supply_swing_v": dict(sorted(swings.items(), key=lambda item: float(item[0]))),
        "mismatch": {
            "seeds": list(MISMATCH_SEEDS),
            "swing_v": [swing(seed_states) for seed_states in mismatch_states],
            "predrv_offset_v": [predriver_offset(seed_states) for seed_states in mismatch_states],
        },
        "noise": {"freq_hz": noise_frequency.tolist(), "output_v_per_rthz": density.tolist()},
        "rppd_noise_ratio": rppd_noise_ratio(folder, "rppd_noise", corner.temp),
        "transistor_prbs7": {"file": "prbs7.txt", "eye_v": eye.height, "bit_errors": eye.bit_errors},
        "static_hold_v": hold,
    }
    if window:
        params["transistor_window"] = read_window(folder)
    return params


# OUTPUT
def check_finite(data, where="params"):
    if isinstance(data, dict):
        for key, value in data.items():
            check_finite(value, f"{where}.{key}")
    elif isinstance(data, (list, tuple)):
        for index, value in enumerate(data):
            check_finite(value, f"{where}[{index}]")
    elif isinstance(data, (float, np.floating)) and not math.isfinite(data):
        raise MeasureError(f"{where} is {data}")


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON-serialisable")


def write_json(path, data):
    check_finite(data)
    Path(path).write_text(json.dumps(data, indent=1, allow_nan=False, default=plain) + "\n")


def simulation_figures(params):
    figures = {
        "tail_ma": params["tail_a"] * 1e3,
        "r_out_ohm": params["r_out_ohm"],
        "keepalive_ua": params["keepalive_a"] * 1e6,
        "gain_db": 20 * math.log10(params["gain"]),
        "transistor_eye_v": params["transistor_prbs7"]["eye_v"],
    }
    for vdd, value in params["supply_swing_v"].items():
        figures[f"swing_{vdd.replace('.', 'v')}_v"] = value
    return figures


def format_figure(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return f"{float(value):.6g}"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


def main():
    try:
        corner = read_corner(os.environ)
        params = simulate(corner)
        write_json(corner.folder / "params.json", params)
    except MeasureError as error:
        print(f"hamstack.modelbench: {error}", file=sys.stderr)
        return 1

    # The model is a module of its own. Without it the bench prints the simulations'
    # figures and still fails, because the model's rows need its figures.
    try:
        model = importlib.import_module("hamstack.model")
    except ModuleNotFoundError as error:
        if error.name != "hamstack.model":
            raise
        print_figures(simulation_figures(params))
        print("hamstack.modelbench: hamstack.model is missing, so the model was not evaluated", file=sys.stderr)
        return 1

    try:
        result = model.evaluate(params)
        for name, value in result.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"model figure {name} is {value}")
        large = ("ac", "noise")
        write_json(corner.folder / "model.json",
                   {"figures": result.figures, "curves": result.curves,
                    "params": {key: value for key, value in params.items() if key not in large}})
    except (MeasureError, ValueError) as error:
        print(f"hamstack.modelbench: model: {error}", file=sys.stderr)
        return 1
    print_figures(result.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
