import re
import subprocess
import sys

import numpy as np
import pytest

from hamstack.stimulus import (DIFF_LEVEL, PRBS7_LENGTH, PRBS15_LENGTH, RAMP, STEP_SPAN, T_START, UI, WINDOW_LEAD,
                               WINDOW_MEASURED, WINDOW_TRAIL, prbs7, prbs7_points, prbs15, prbs15_window,
                               step_points, window_stop, write_stimulus)
from hamstack.waves import read_table

KNOWN_START = "1111111000000100000110000101000111100100"


def parse_pwl(path):
    """Sources of a written subcircuit as {name: (times, values)}."""
    text = path.read_text()
    sources = {}
    for match in re.finditer(r"^(v\w+) (\w+) (\w+) pwl\(\n((?:\+.*\n)+)", text, re.MULTILINE):
        numbers = [float(token) for line in match.group(4).splitlines()
                   for token in line[1:].split() if token != ")"]
        sources[match.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


# PATTERN
def test_prbs7_known_start_and_period():
    bits = prbs7(3)
    assert len(bits) == 3 * PRBS7_LENGTH
    assert "".join(map(str, bits[:len(KNOWN_START)])) == KNOWN_START
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64


def test_prbs7_period_is_exactly_127():
    bits = prbs7(2)
    for shift in range(1, PRBS7_LENGTH):
        assert not np.array_equal(bits[:PRBS7_LENGTH], bits[shift:shift + PRBS7_LENGTH])


def test_prbs7_runs():
    text = "".join(map(str, prbs7(2)))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


# WAVEFORM
def test_zero_before_start():
    times, diff = prbs7_points()
    early = np.linspace(0.0, T_START, 101)
    assert np.all(np.interp(early, times, diff) == 0.0)
    assert times[1] == pytest.approx(T_START, abs=1e-18)


def test_levels_at_bit_centres():
    times, diff = prbs7_points()
    bits = prbs7()
    centres = T_START + (np.arange(len(bits)) + 0.5) * UI
    expected = np.where(bits == 1, DIFF_LEVEL, -DIFF_LEVEL)
    assert np.allclose(np.interp(centres, times, diff), expected, rtol=0, atol=1e-12)
    assert DIFF_LEVEL == pytest.approx(0.5)
    assert set(np.round(diff, 12)) == {0.0, 0.5, -0.5}


def test_first_edges():
    times, diff = prbs7_points()
    # first bit ramps from 0 to +0.5 over the full ramp time
    assert np.interp(T_START + RAMP / 2, times, diff) == pytest.approx(0.25)
    assert np.interp(T_START + RAMP, times, diff) == pytest.approx(0.5)
    # seven ones, then the first fall starts at bit 7
    fall = T_START + 7 * UI
    assert np.interp(fall, times, diff) == pytest.approx(0.5)
    assert np.interp(fall + 0.2 * RAMP, times, diff) == pytest.approx(0.5 - 0.2)
    assert np.interp(fall + 0.8 * RAMP, times, diff) == pytest.approx(0.5 - 0.8)
    assert np.interp(fall + RAMP, times, diff) == pytest.approx(-0.5)


def test_edge_is_20ps_from_20_to_80_percent():
    times, diff = prbs7_points()
    fall = T_START + 7 * UI
    level_80 = fall + 0.2 * RAMP
    level_20 = fall + 0.8 * RAMP
    assert np.interp(level_80, times, diff) == pytest.approx(0.3)
    assert np.interp(level_20, times, diff) == pytest.approx(-0.3)
    assert level_20 - level_80 == pytest.approx(20e-12, rel=1e-9)


def test_step_pattern():
    times, diff = step_points()
    probe = T_START + np.array([1.0, 3.0, 5.0]) * 1e-9
    assert np.allclose(np.interp(probe, times, diff), [-0.5, 0.5, -0.5])
    assert np.interp(T_START + STEP_SPAN + RAMP / 2, times, diff) == pytest.approx(0.0)
    assert np.all(np.interp(np.linspace(0, T_START, 11), times, diff) == 0.0)
    assert times[-1] == pytest.approx(T_START + 3 * STEP_SPAN)


# PRBS15 WINDOW
def test_window_holds_the_longest_runs_after_its_lead():
    bits = prbs15_window()
    period = prbs15()
    assert len(bits) == WINDOW_LEAD + WINDOW_TRAIL
    assert np.array_equal(bits[:WINDOW_LEAD], period[PRBS15_LENGTH - WINDOW_LEAD:])
    assert np.array_equal(bits[WINDOW_LEAD:], period[:WINDOW_TRAIL])

    # 15 ones, then 14 zeros, each bounded by the other level
    text = "".join(map(str, bits))
    assert text[WINDOW_LEAD - 1:WINDOW_LEAD + 31] == "0" + "1" * 15 + "0" * 14 + "1" + "0"
    assert "1" * 16 not in text and "0" * 15 not in text

    # five thermal time constants of 77 UI ahead, and the runs inside the measured bits
    assert WINDOW_LEAD >= 5 * 77
    assert WINDOW_MEASURED[0] < WINDOW_LEAD and WINDOW_MEASURED[-1] == len(bits) - 1
    assert window_stop() > T_START + len(bits) * UI


def test_written_window_parses_back(generated):
    path = generated / "prbs15_window.pwl"
    write_stimulus("prbs15_window", path)
    assert ".subckt prbs15_window_emf p n ref" in path.read_text()
    times_p, values_p = parse_pwl(path)["vp"]
    times_n, values_n = parse_pwl(path)["vn"]
    bits = prbs15_window()
    centres = T_START + (np.arange(len(bits)) + 0.5) * UI
    diff = np.interp(centres, times_p, values_p) - np.interp(centres, times_n, values_n)
    assert np.array_equal((diff > 0).astype(int), bits)
    assert np.allclose(np.abs(diff), DIFF_LEVEL)
    early = np.linspace(0.0, T_START, 11)
    assert np.all(np.interp(early, times_p, values_p) == 0.0)


# FILE
def test_written_file_parses_back_to_prbs7(generated):
    path = generated / "prbs7.pwl"
    write_stimulus("prbs7", path)
    text = path.read_text()
    assert text.startswith("* generated by hamstack.stimulus")
    assert ".subckt prbs7_emf p n ref" in text and ".ends prbs7_emf" in text

    sources = parse_pwl(path)
    assert set(sources) == {"vp", "vn"}
    times_p, values_p = sources["vp"]
    times_n, values_n = sources["vn"]
    assert np.array_equal(times_p, times_n)
    assert np.all(np.diff(times_p) > 0)

    bits = prbs7()
    centres = T_START + (np.arange(len(bits)) + 0.5) * UI
    diff = np.interp(centres, times_p, values_p) - np.interp(centres, times_n, values_n)
    assert np.array_equal((diff > 0).astype(int), bits)
    assert np.allclose(np.abs(diff), 0.5)
    assert np.allclose(values_p, -values_n)


def test_command_line_writes_step(generated):
    path = generated / "step.pwl"
    result = subprocess.run([sys.executable, "-m", "hamstack.stimulus", "step", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt step_emf p n ref" in path.read_text()


def test_ngspice_reads_the_stimulus(generated, stack_case):
    write_stimulus("prbs7", generated / "prbs7.pwl")
    (generated / "stimulus.sp").write_text(
        "* stimulus read back through ngspice\n"
        ".include prbs7.pwl\n"
        "xemf p n 0 prbs7_emf\n"
        "rp p 0 1k\n"
        "rn n 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1p 27.3n 0 5p\n"
        "wrdata emf.txt v(p) v(n)\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", "stimulus.sp"], cwd=generated, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    table = read_table(generated / "emf.txt")
    diff = table.column("p") - table.column("n")
    bits = prbs7()
    centres = T_START + (np.arange(len(bits)) + 0.5) * UI
    assert np.allclose(np.interp(centres, table.time, diff), np.where(bits == 1, 0.5, -0.5), atol=1e-6)
    early = table.time <= T_START
    assert np.all(np.abs(diff[early]) < 1e-9)
