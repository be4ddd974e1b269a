import argparse
import math
import os
import sys
from pathlib import Path

from hamstack import MeasureError
from hamstack.eye import input_levels, measure_eye
from hamstack.netlist import read_devices, read_mos_devices
from hamstack.power import pin_current, supply_power
from hamstack.ramp import settling
from hamstack.saturation import read_show, reference_margin
from hamstack.step import measure_step
from hamstack.stimulus import SETTLED_BITS, T_START, UI, prbs7
from hamstack.stress import (check_stacks, mos_stress, parse_stack, stack_on_minimum, stack_peak, tail_minimum,
                             vce_on_minimum, vce_peak, vce_spread)
from hamstack.waves import read_table, window_mean

NOMINAL_VCC = 4.5
SWING_POINTS = 8


def pair(text):
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} must name two columns, positive first")
    return names


def positive(what):
    """An argparse type for a positive, finite number, named as what in its error."""
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise argparse.ArgumentTypeError(f"{text!r} is not a positive {what}")
        return value
    return parse


volts = positive("swing")
nanoseconds = positive("time")


def difference(table, names):
    return table.column(names[0]) - table.column(names[1])


def run_directory(args):
    if args.dir is not None:
        return Path(args.dir)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")


# EYE BENCH
def eye_figures(args):
    folder = run_directory(args)
    stacks = [parse_stack(text) for text in args.stack]
    if len(stacks) != 2:
        raise MeasureError(f"the eye needs two --stack options, one a side, got {len(stacks)}")
    devices = read_devices(folder / "run.sp")
    check_stacks(stacks, devices)
    table = read_table(folder / "eye.txt")
    bits = prbs7()

    eye = measure_eye(table.time, difference(table, args.out), bits)
    start = T_START + eye.latency + SETTLED_BITS[0] * UI
    stop = T_START + eye.latency + (SETTLED_BITS[-1] + 1) * UI
    peak = vce_peak(table, devices)
    spread = vce_spread(table, stacks, start, stop)
    on_minimum = vce_on_minimum(table, stacks, start, stop)
    stack_minimum = stack_on_minimum(table, stacks, start, stop)
    tail_low = tail_minimum(table, stacks, start, stop)
    input_one, input_zero, _ = input_levels(table.time, difference(table, args.inputs), bits)

    figures = [
        ("eye_height_v", eye.height),
        ("eye_width_ui", eye.width),
        ("crossing_pct", eye.crossing_pct),
        ("bit_errors", eye.bit_errors),
        ("vce_peak_v", peak.value),
        ("vce_peak_time_ns", peak.time * 1e9),
        ("vce_spread_v", spread.value),
        ("vce_on_min_v", on_minimum.value),
        ("stack_on_min_v", stack_minimum.value),
        ("tail_min_v", tail_low),
        ("input_swing_mv", (input_one - input_zero) * 1e3),
        ("input_offset_mv", (input_one + input_zero) / 2 * 1e3),
        ("power_mw", supply_power(table, args.vcc, args.supply, start, stop) * 1e3),
        ("iref_ua", pin_current(table, args.iref, start, stop) * 1e6),
        ("latency_ps", eye.latency * 1e12),
    ]
    notes = [
        ("vce_peak_device", peak.device),
        ("vce_peak_nodes", f"{peak.collector} {peak.emitter}"),
        ("vce_spread_stack", spread.stack),
        ("vce_on_min_stack", on_minimum.stack),
        ("stack_on_min_level", f"{stack_minimum.stack} {stack_minimum.level}"),
    ]
    if peak.parallel:
        notes.insert(1, ("vce_peak_parallel", " ".join(peak.parallel)))

    mos_figures, mos_notes = mos_stress_figures(folder)
    figures += mos_figures
    if args.ideal is not None:
        # the setting's ideal swing follows VCC by its own ratio
        vcc = window_mean(table.time, table.voltage(args.vcc), start, stop)
        if not vcc > 0:
            raise MeasureError(f"{args.vcc} averages {vcc:.4g} V, so the ideal swing cannot follow it")
        figures.append(("eye_to_ideal_pct", 100 * eye.height / (args.ideal * vcc / NOMINAL_VCC)))
    return figures, notes + mos_notes


def mos_stress_figures(folder, table_name="mos.txt", scope=None, operating_points=False):
    """Worst MOS device against its rating; a table of operating points is named by row, not time."""
    devices = read_mos_devices(folder / "run.sp")
    if scope is not None:
        devices = [device for device in devices if device.name.startswith(scope + ".")]
    worst = mos_stress(read_table(folder / table_name), devices)
    figures = [
        ("mos_stress_pct", 100 * worst.share),
        ("mos_stress_v", worst.value),
    ]
    where = f"in data row {worst.row + 1}"
    if not operating_points:
        figures.append(("mos_stress_time_ns", worst.time * 1e9))
        where = f"at {worst.time * 1e9:.4g} ns"
    notes = [
        ("mos_stress_device", f"{worst.device} {worst.model}"),
        ("mos_stress_pair", f"{worst.pair} {' '.join(worst.nodes)} {worst.value:.4g} V of {worst.rating:g} V {where}"),
    ]
    if worst.parallel:
        notes.insert(1, ("mos_stress_parallel", " ".join(worst.parallel)))
    return figures, notes


# SWING BENCH
def swing_figures(args):
    """MOS stress and the reference's saturation margin over the swing bench's operating points."""
    folder = run_directory(args)
    figures, notes = mos_stress_figures(folder, "swing.txt", args.scope, operating_points=True)
    points = read_show(folder / "swing_mos.txt")
    margin = reference_margin(read_mos_devices(folder / "run.sp"), points, args.scope + ".xtail", SWING_POINTS)
    figures.append(("ref_mos_margin_min_v", margin.value))
    notes.append(("ref_mos_margin_device", f"{margin.name} ({margin.device}) at setting and level {margin.point}"))
    return figures, notes


# RAMP BENCH
def ramp_figures(args):
    """Peak Vce of every npn13G2 and stress of every MOS device of the driver over a supply ramp, and the tail's settling."""
    folder = run_directory(args)
    devices = [device for device in read_devices(folder / "run.sp") if device.name.startswith(args.scope + ".")]
    if not devices:
        raise MeasureError(f"the netlist holds no npn13G2 under {args.scope}")
    table = read_table(folder / "ramp.txt")
    peak = vce_peak(table, devices)
    settled = settling(table.time, table.voltage(args.vcc), table.column(args.tail), args.final * 1e-9)

    figures = [
        ("vce_peak_v", peak.value),
        ("vce_peak_time_ns", peak.time * 1e9),
        ("ramp_end_ns", settled.ramp_end * 1e9),
        ("tail_final_ma", settled.final * 1e3),
        ("settle_ns", settled.time * 1e9),
    ]
    notes = [
        ("vce_peak_device", peak.device),
        ("vce_peak_nodes", f"{peak.collector} {peak.emitter}"),
    ]
    if peak.parallel:
        notes.insert(1, ("vce_peak_parallel", " ".join(peak.parallel)))

    mos_figures, mos_notes = mos_stress_figures(folder, "mos.txt", args.scope)
    return figures + mos_figures, notes + mos_notes


# STAGE BENCH
def stage_figures(args):
    stacks = [parse_stack(text) for text in args.stack]
    if len(stacks) != 2:
        raise MeasureError(f"the stage needs two --stack options, one a side, got {len(stacks)}")
    table = read_table(run_directory(args) / "stage.txt")

    # A stack that does not switch shows a low peak, so the figure stands only when
    # the pattern gets through without an error.
    eye = measure_eye(table.time, difference(table, args.out), prbs7())
    if eye.bit_errors:
        raise MeasureError(f"the driver makes {eye.bit_errors} bit errors, so the stage's stress would be read "
                           f"from a stack that does not switch")

    peak = stack_peak(table, stacks)
    figures = [
        ("vce_peak_v", peak.value),
        ("vce_peak_time_ns", peak.time * 1e9),
        ("eye_height_v", eye.height),
    ]
    notes = [("vce_peak_nodes", f"{peak.collector} {peak.emitter}")]
    return figures, notes


# STEP BENCH
def step_figures(args):
    table = read_table(run_directory(args) / "step.txt")
    step = measure_step(table.time, difference(table, args.out))
    figures = [
        ("overshoot_pct", step.overshoot_pct),
        ("ring_pct", step.ring_pct),
        ("rise_ps", step.rise * 1e12),
        ("fall_ps", step.fall * 1e12),
        ("swing_v", step.swing),
    ]
    return figures, []


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def parser():
    main = argparse.ArgumentParser(prog="python3 -m hamstack.post",
                                   description="Measure a deck's waveforms and print name = number lines.")
    benches = main.add_subparsers(dest="bench", required=True)

    eye = benches.add_parser("eye", help="PRBS7 eye, npn and MOS stress, power and pin currents")
    eye.add_argument("--dir", help="run folder with eye.txt, mos.txt and run.sp (default $SIGNOFF_DIR)")
    eye.add_argument("--out", type=pair, default=["outp", "outn"])
    eye.add_argument("--in", dest="inputs", type=pair, default=["inp", "inn"])
    eye.add_argument("--vcc", default="vcc")
    eye.add_argument("--supply", default="i(vsup)")
    eye.add_argument("--iref", default="i(viref)")
    eye.add_argument("--ideal", type=volts, metavar="VOLTS",
                     help="the setting's ideal differential swing at 4.5 V; adds eye_to_ideal_pct")
    eye.add_argument("--stack", action="append", required=True,
                     help="top collector to bottom emitter, e.g. outp,xdut.xout.x2p,xdut.xout.x1p,xdut.tail")
    eye.set_defaults(measure=eye_figures)

    swing = benches.add_parser("swing", help="MOS stress over the operating points of the swing bench")
    swing.add_argument("--dir", help="run folder with swing.txt and run.sp (default $SIGNOFF_DIR)")
    swing.add_argument("--scope", default="xdut", help="instance whose MOS devices are read (default xdut)")
    swing.set_defaults(measure=swing_figures)

    ramp = benches.add_parser("ramp", help="peak npn Vce and MOS stress over a supply ramp from 0 V, and the tail's settling")
    ramp.add_argument("--dir", help="run folder with ramp.txt, mos.txt and run.sp (default $SIGNOFF_DIR)")
    ramp.add_argument("--scope", default="xdut", help="instance whose npn13G2 and MOS devices are read (default xdut)")
    ramp.add_argument("--vcc", default="vcc")
    ramp.add_argument("--tail", default="tail_current", help="column of the tail current, in A")
    ramp.add_argument("--final", type=nanoseconds, default=50, metavar="NS",
                      help="last stretch of the run that gives the final tail current and must be flat (default 50)")
    ramp.set_defaults(measure=ramp_figures)

    stage = benches.add_parser("stage", help="peak Vce of the six stacked devices of the output stage")
    stage.add_argument("--dir", help="run folder with stage.txt (default $SIGNOFF_DIR)")
    stage.add_argument("--out", type=pair, default=["outp", "outn"])
    stage.add_argument("--stack", action="append", required=True,
                       help="top collector to bottom emitter, e.g. outp,xdut.xout.x2p,xdut.xout.x1p,xdut.tail")
    stage.set_defaults(measure=stage_figures)

    step = benches.add_parser("step", help="step response of the output")
    step.add_argument("--dir", help="run folder with step.txt (default $SIGNOFF_DIR)")
    step.add_argument("--out", type=pair, default=["outp", "outn"])
    step.set_defaults(measure=step_figures)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures, notes = args.measure(args)
    except MeasureError as error:
        print(f"hamstack.post {args.bench}: {error}", file=sys.stderr)
        return 1

    # print nothing unless every figure is a real number
    for name, value in figures:
        if not math.isfinite(value):
            print(f"hamstack.post {args.bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, text in notes:
        print(f"# {name} = {text}")
    for name, value in figures:
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
