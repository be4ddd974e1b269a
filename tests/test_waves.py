import numpy as np
import pytest

from hamstack.waves import Table, WaveError, read_table, window_mean

GOOD = (" time            v(a)            B               i(vsup)         v(a,b)\n"
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 -1.00000000e-03  5.00000000e-01\n"
        " 1.00000000e-12  1.50000000e+00  2.50000000e+00 -2.00000000e-03  6.00000000e-01\n"
        " 2.00000000e-12  2.00000000e+00  3.00000000e+00 -3.00000000e-03  7.00000000e-01\n")


def write(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


# NAMES
def test_names_match_either_form(generated):
    table = read_table(write(generated, GOOD))
    assert np.allclose(table.time, [0.0, 1e-12, 2e-12])
    assert np.allclose(table.column("a"), [1.0, 1.5, 2.0])
    assert np.allclose(table.column("V(A)"), [1.0, 1.5, 2.0])
    assert np.allclose(table.column("v(b)"), [2.0, 2.5, 3.0])
    assert np.allclose(table.column("i(vsup)"), [-1e-3, -2e-3, -3e-3])
    assert np.allclose(table.column("vsup#branch"), [-1e-3, -2e-3, -3e-3])
    assert np.allclose(table.column("v(a,b)"), [0.5, 0.6, 0.7])
    assert np.all(table.voltage("0") == 0.0) and np.all(table.voltage("GND") == 0.0)


def test_missing_column(generated):
    table = read_table(write(generated, GOOD))
    with pytest.raises(WaveError, match="no column 'c'"):
        table.column("c")


# BROKEN FILES
BROKEN = {
    "empty": ("", "empty file"),
    "blank": ("\n\n", "empty file"),
    "header_only": (" time v(a)\n", "header without data"),
    "no_header": (" 0.0 1.0\n 1.0 2.0\n", "not a header"),
    "short_row": (GOOD + " 3.00000000e-12  2.50000000e+00\n", "has 2 fields"),
    "long_row": (GOOD + " 3e-12 1 2 3 4 5\n", "has 6 fields"),
    "cut_last_row": (GOOD + " 3.00000000e-12  2.5000", "truncated"),
    "garbled": (GOOD.replace("2.50000000e+00", "2.5x000000e+00"), "is not a number"),
    "nan": (GOOD.replace("2.50000000e+00", "nan"), "non-finite"),
    "infinity": (GOOD.replace("-2.00000000e-03", "inf"), "non-finite"),
    "time_repeats": (GOOD.replace(" 2.00000000e-12  2.0", " 1.00000000e-12  2.0"), "does not increase"),
    "duplicate_column": (GOOD.replace("B     ", "v(a)  "), "appears twice"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_raises(generated, case):
    text, message = BROKEN[case]
    with pytest.raises(WaveError, match=message):
        read_table(write(generated, text))


def test_missing_file(generated):
    with pytest.raises(WaveError, match="no such file"):
        read_table(generated / "absent.txt")


# WINDOW MEAN
def test_window_mean_weights_by_time():
    time = np.concatenate([np.linspace(0.0, 1.0, 1001), [1.001, 2.0]])
    values = np.where(time < 1.0005, 1.0, 3.0)
    assert window_mean(time, values, 0.0, 2.0) == pytest.approx(2.0, rel=1e-3)


def test_window_outside_table():
    table = Table.from_columns({"time": [0.0, 1.0], "a": [0.0, 1.0]})
    with pytest.raises(WaveError):
        window_mean(table.time, table.column("a"), 0.5, 1.5)
