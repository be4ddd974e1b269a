import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hamstack import MeasureError
from hamstack.eye import SETTLED_BITS, measure_eye
from hamstack.post import difference
from hamstack.stimulus import T_START, UI, prbs7
from hamstack.waves import read_table


def trace_origin(eye, bit):
    """Start of the 2 UI trace of a bit, placed so that its crossings fall at 0.5 and 1.5 UI."""
    return T_START + eye.latency + (bit + eye.crossing_phase) * UI


def eye_diagram(folder, target, title):
    table = read_table(Path(folder) / "eye.txt")
    output = difference(table, ("outp", "outn"))
    eye = measure_eye(table.time, output, prbs7())

    start = T_START + eye.latency + SETTLED_BITS[0] * UI
    stop = T_START + eye.latency + (SETTLED_BITS[-1] + 1) * UI
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for bit in range(SETTLED_BITS[0], SETTLED_BITS[-1]):
        origin = trace_origin(eye, bit)
        times = np.linspace(origin, origin + 2 * UI, 200)
        if times[0] < start or times[-1] > stop:
            continue
        axes.plot((times - origin) / UI, np.interp(times, table.time, output), color="tab:blue", lw=0.5, alpha=0.4)

    # sampling phase of the height figure
    axes.axvline(eye.phase - eye.crossing_phase + 0.5, color="grey", lw=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title(f"{title}: height {eye.height:.2f} V, width {eye.width:.2f} UI", fontsize=9)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hamstack.plot")
    parser.add_argument("folder", help="run folder holding eye.txt")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--title", default="PRBS7, 14 Gb/s")
    args = parser.parse_args(argv)
    try:
        eye_diagram(args.folder, args.target, args.title)
    except MeasureError as error:
        print(f"hamstack.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
