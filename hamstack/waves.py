import re
from pathlib import Path

import numpy as np

from hamstack import MeasureError

GROUND_NODES = ("0", "gnd")
SCALE_NAMES = ("time", "frequency", "v-sweep")  # v-sweep: the rows of a dc sweep


class WaveError(MeasureError):
    pass


def normalise_name(name):
    """Column key: v(x) and x are the same, i(vsrc) and vsrc#branch are the same."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", name)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"i\(([^,()]+)\)", name)
    if match:
        return match.group(1).strip() + "#branch"
    return name


class Table:
    def __init__(self, names, data, source="table"):
        self.names = list(names)
        self.data = np.asarray(data, dtype=float)
        self.source = str(source)
        self.keys = {}
        for index, name in enumerate(self.names):
            key = normalise_name(name)
            if key in self.keys:
                raise WaveError(f"{self.source}: column {name!r} appears twice")
            self.keys[key] = index

    @classmethod
    def from_columns(cls, columns, source="table"):
        names = list(columns)
        data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
        table = cls(names, data, source)
        table.validate()
        return table

    def validate(self):
        if self.data.ndim != 2 or self.data.shape[0] == 0:
            raise WaveError(f"{self.source}: no data rows")
        bad = ~np.isfinite(self.data)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise WaveError(f"{self.source}: non-finite value in column {self.names[column]!r}, data row {row + 1}")
        # the rows of a nested dc sweep repeat the inner sweep, so only time and frequency must rise
        steps = np.diff(self.data[:, 0])
        if self.names[0].lower() != "v-sweep" and np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 2
            raise WaveError(f"{self.source}: {self.names[0]} does not increase at data row {row}")

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return normalise_name(name) in self.keys

    def column(self, name):
        key = normalise_name(name)
        if key not in self.keys:
            raise WaveError(f"{self.source}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, self.keys[key]]

    def voltage(self, node):
        if normalise_name(node) in GROUND_NODES:
            return np.zeros(len(self.data))
        return self.column(node)

    def covers(self, start, stop):
        return start >= self.time[0] and stop <= self.time[-1]

    def require(self, start, stop, what):
        if not self.covers(start, stop):
            raise WaveError(f"{self.source}: {what} needs {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                            f"the table holds {self.time[0] * 1e9:.4f} to {self.time[-1] * 1e9:.4f} ns")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from error
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    # wrdata ends every row with a newline, so a missing one marks a cut file
    if not text.endswith("\n"):
        raise WaveError(f"{path}: truncated, the last row has no end of line")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    header_number, header = lines[0]
    names = header.split()
    if names[0].lower() not in SCALE_NAMES:
        raise WaveError(f"{path}: line {header_number} is not a header starting with time or frequency")
    if len(lines) == 1:
        raise WaveError(f"{path}: header without data")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            field = next(field for field in fields if not _is_number(field))
            raise WaveError(f"{path}: line {number}: {field!r} is not a number") from None

    table = Table(names, rows, path)
    table.validate()
    return table


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# WINDOW HELPERS
def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def window_mean(time, values, start, stop):
    if not (stop > start and start >= time[0] and stop <= time[-1]):
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the table")
    times, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (stop - start))
