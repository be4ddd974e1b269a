import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hamstack.stimulus import DIFF_LEVEL, RAMP, STEP_SPAN, T_START, UI, prbs7_points

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GENERATED = CASES / "generated"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@pytest.fixture
def generated(request):
    folder = GENERATED / re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def stack_case():
    return CASES / "stack"


# WAVEFORM FILES
def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " ".join(f"{name:<15}" for name in names)
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")


@pytest.fixture
def table_writer():
    return write_table


# SYNTHETIC EYE
class SyntheticEye:
    """PRBS7 EMF x, normalised to +-1, through taps one UI apart after a latency, exact at its corners."""

    def __init__(self, taps=(0.4, 0.1), latency=150e-12, stop=27.6e-9, step=2e-12):
        self.taps, self.latency = taps, latency
        self.corners, self.emf = prbs7_points()
        kinks = np.concatenate([self.corners + latency + index * UI for index in range(len(taps))])
        time = np.union1d(np.arange(0.0, stop, step), kinks[kinks < stop])
        time = np.append(time, stop) if time[-1] < stop else time

        # corners that land on the grid differ from it by rounding only
        keep = np.concatenate(([True], np.diff(time) > 1e-14))
        self.time = time[keep]

    def x(self, time):
        return np.interp(time, self.corners, self.emf) / DIFF_LEVEL

    def output(self, time=None):
        time = self.time if time is None else time
        return sum(weight * self.x(time - self.latency - index * UI) for index, weight in enumerate(self.taps))


@pytest.fixture
def synthetic_eye():
    return SyntheticEye


# EDGES MOVED ONE BY ONE
def shifted_edges(bits, latency, rising, falling, glitch=None):
    """+-0.4 V output whose edges follow the bit starts by latency plus rising or falling, each a callable of k."""
    times, values = [0.0], [-0.4 if bits[0] == 0 else 0.4]
    current = values[0]
    for index in range(1, len(bits)):
        level = 0.4 if bits[index] else -0.4
        if level != current:
            start = T_START + index * UI + latency + (rising(index) if level > current else falling(index))
            times += [start, start + RAMP]
            values += [current, level]
            current = level
        elif glitch == index:
            start = T_START + index * UI + latency
            times += [start, start + RAMP, start + 2 * RAMP]
            values += [current, -current, current]
    times.append(T_START + (len(bits) + 12) * UI)
    values.append(current)
    time = np.arange(0.0, times[-1], 0.25e-12)
    return time, np.interp(time, times, values)


# SYNTHETIC STEP
DELAY = 40e-12
RISE_AT = T_START + STEP_SPAN + DELAY
FALL_AT = T_START + 2 * STEP_SPAN + DELAY
STEP_TIME = np.arange(0.0, T_START + 3 * STEP_SPAN + 0.1e-9, 0.25e-12)


def second_order(elapsed, damping, frequency):
    """Unit step response of a second-order low-pass, zero before the step."""
    natural = 2 * np.pi * frequency
    damped = natural * np.sqrt(1 - damping ** 2)
    elapsed = np.maximum(elapsed, 0.0)
    decay = np.exp(-damping * natural * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))


def first_order(elapsed, tau):
    return 1 - np.exp(-np.maximum(elapsed, 0.0) / tau)


def edges(time, low, high, rise, fall):
    """Settled low, a rising edge shaped by rise, a falling edge shaped by fall."""
    values = low + (high - low) * rise(time - RISE_AT)
    after = time >= FALL_AT
    values[after] = high - (high - low) * fall(time[after] - FALL_AT)
    return values


def overshoot(damping):
    return 100 * np.exp(-damping * np.pi / np.sqrt(1 - damping ** 2))


# COMMAND LINE
def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "hamstack.post", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed output line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def notes(stdout):
    return dict(line[1:].strip().split(" = ", 1) for line in stdout.splitlines() if line.startswith("# "))


@pytest.fixture
def post():
    return run_post


@pytest.fixture
def parse_figures():
    return figures


@pytest.fixture
def parse_notes():
    return notes
