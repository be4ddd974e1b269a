import numpy as np
import pytest

from hamstack import MeasureError
from hamstack.netlist import Device, MosDevice
from hamstack.stress import (MOS_RATING_V, check_stacks, mos_stress, parse_stack, stack_on_minimum, vce_on_minimum,
                             vce_peak, vce_spread)
from hamstack.waves import Table, WaveError

TIME = np.linspace(0.0, 10e-9, 10001)


def bump(peak, centre, base=0.8, width=0.2e-9):
    return base + (peak - base) * np.exp(-((TIME - centre) / width) ** 2)


def device(name, collector, emitter):
    return Device(name, collector, "b", emitter, "0", "10")


def table(columns, reverse=False):
    names = list(columns)
    if reverse:
        names.reverse()
    return Table.from_columns({"time": TIME, **{name: columns[name] for name in names}})


# WORST DEVICE
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap_peaks", [False, True])
def test_worst_device_either_order(reverse, swap_peaks):
    first, second = (1.4, 1.2) if swap_peaks else (1.2, 1.4)
    columns = {"c1": bump(first, 3e-9), "e1": np.zeros_like(TIME),
               "c2": bump(second, 7e-9) + 0.5, "e2": np.full_like(TIME, 0.5)}
    devices = [device("xq1", "c1", "e1"), device("xq2", "c2", "e2")]
    if reverse:
        devices.reverse()
    peak = vce_peak(table(columns, reverse), devices)
    expected = ("xq1", 3e-9) if swap_peaks else ("xq2", 7e-9)
    assert peak.device == expected[0]
    assert peak.value == pytest.approx(1.4, abs=1e-6)
    assert peak.time == pytest.approx(expected[1], abs=2e-12)


def test_vce_is_collector_minus_emitter():
    columns = {"c": np.full_like(TIME, 2.0), "e": bump(1.5, 5e-9, base=0.2)}
    peak = vce_peak(table(columns), [device("xq", "c", "e")])
    assert peak.value == pytest.approx(1.8, abs=1e-6)
    assert peak.time == pytest.approx(0.0)


def test_parallel_devices_report_the_first_name():
    columns = {"c": bump(1.3, 4e-9)}
    peak = vce_peak(table(columns), [device("xq_a", "c", "0"), device("xq_b", "c", "0")])
    assert (peak.device, peak.parallel) == ("xq_a", ["xq_b"])


def test_missing_device_column():
    columns = {"c1": bump(1.2, 3e-9)}
    with pytest.raises(WaveError, match="no column 'e1'"):
        vce_peak(table(columns), [device("xq1", "c1", "e1")])


def test_no_devices():
    with pytest.raises(MeasureError, match="no npn13G2"):
        vce_peak(table({"c": TIME}), [])


# STACKS
STACK_P = ["outp", "x2p", "x1p", "tail"]
STACK_N = ["outn", "x2n", "x1n", "tail"]


def stack_columns(peaks_p, peaks_n, bottom_minimum_p, bottom_minimum_n):
    """Node voltages that give each level its own Vce peak inside 2 to 8 ns and a known bottom minimum."""
    columns = {"tail": np.full_like(TIME, 0.3)}
    for side, peaks, minimum in (("p", peaks_p, bottom_minimum_p), ("n", peaks_n, bottom_minimum_n)):
        top, middle, bottom = peaks
        bottom_vce = bump(bottom, 4e-9) + bump(minimum, 6e-9) - 0.8
        middle_vce = bump(middle, 5e-9)
        top_vce = bump(top, 6e-9) + bump(1.6, 9.5e-9, width=0.1e-9) - 0.8
        columns[f"x1{side}"] = columns["tail"] + bottom_vce
        columns[f"x2{side}"] = columns[f"x1{side}"] + middle_vce
        columns[f"out{side}"] = columns[f"x2{side}"] + top_vce
    return columns


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap_sides", [False, True])
def test_spread_picks_worst_side_either_order(reverse, swap_sides):
    wide, narrow = (1.2, 1.0, 0.9), (1.1, 1.05, 1.0)
    peaks_p, peaks_n = (narrow, wide) if swap_sides else (wide, narrow)
    data = table(stack_columns(peaks_p, peaks_n, 0.6, 0.7), reverse)
    stacks = [STACK_N, STACK_P] if reverse else [STACK_P, STACK_N]
    spread = vce_spread(data, stacks, 2e-9, 8e-9)
    assert spread.stack == ("outn" if swap_sides else "outp")
    assert spread.value == pytest.approx(0.3, abs=1e-4)
    assert spread.peaks == pytest.approx(list(wide), abs=1e-4)


def test_spread_ignores_peaks_outside_the_window():
    data = table(stack_columns((1.2, 1.0, 0.9), (1.1, 1.05, 1.0), 0.6, 0.7))
    spread = vce_spread(data, [STACK_P, STACK_N], 2e-9, 8e-9)
    peak = vce_peak(data, [device("xq3p", "outp", "x2p"), device("xq3n", "outn", "x2n")])
    assert spread.value == pytest.approx(0.3, abs=1e-4)
    assert peak.value == pytest.approx(1.6, abs=1e-4)
    assert peak.time == pytest.approx(9.5e-9, abs=2e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_on_minimum_either_order(reverse):
    data = table(stack_columns((1.0, 1.0, 1.0), (1.0, 1.0, 1.0), 0.7, 0.55), reverse)
    stacks = [STACK_N, STACK_P] if reverse else [STACK_P, STACK_N]
    minimum = vce_on_minimum(data, stacks, 2e-9, 8e-9)
    assert minimum.stack == "outn"
    assert minimum.value == pytest.approx(0.55, abs=1e-4)
    assert minimum.time == pytest.approx(6e-9, abs=2e-12)


def test_stack_must_match_devices():
    devices = [device("xq3", "outp", "x2p"), device("xq2", "x2p", "x1p"), device("xq1", "x1p", "tail")]
    check_stacks([STACK_P], devices)
    with pytest.raises(MeasureError, match="from x1p to xtail"):
        check_stacks([["outp", "x2p", "x1p", "xtail"]], devices)


def test_stack_needs_four_nodes():
    assert parse_stack("OUTP, x2p,x1p,tail") == STACK_P
    with pytest.raises(MeasureError, match="must name 4 nodes"):
        parse_stack("outp,x2p,tail")


# ON STATE OF EVERY LEVEL
def dip(low, centre, base=0.7, width=0.2e-9):
    return base - (base - low) * np.exp(-((TIME - centre) / width) ** 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_stack_on_minimum_finds_the_top_level_either_order(reverse):
    # the top of the N stack dips lowest, below both switching devices
    columns = {"tail": np.full_like(TIME, 0.5)}
    for side, (top, middle, bottom) in (("p", (0.62, 0.64, 0.55)), ("n", (0.44, 0.66, 0.58))):
        x1 = columns["tail"] + dip(bottom, 4e-9)
        x2 = x1 + dip(middle, 5e-9)
        columns[f"x1{side}"], columns[f"x2{side}"] = x1, x2
        columns[f"out{side}"] = x2 + dip(top, 6e-9)
    stacks = [["outp", "x2p", "x1p", "tail"], ["outn", "x2n", "x1n", "tail"]]
    if reverse:
        stacks.reverse()
    worst = stack_on_minimum(table(columns, reverse), stacks, 1e-9, 9e-9)
    assert (worst.stack, worst.level) == ("outn", "top")
    assert worst.value == pytest.approx(0.44, abs=1e-6)
    assert worst.time == pytest.approx(6e-9, abs=2e-12)
    assert vce_on_minimum(table(columns, reverse), stacks, 1e-9, 9e-9).value == pytest.approx(0.55, abs=1e-6)


def test_stack_on_minimum_ignores_dips_outside_the_window():
    columns = {"tail": np.full_like(TIME, 0.5)}
    for side in "pn":
        columns[f"x1{side}"] = columns["tail"] + 0.7
        columns[f"x2{side}"] = columns[f"x1{side}"] + 0.7
        columns[f"out{side}"] = columns[f"x2{side}"] + dip(0.3, 0.5e-9)
    stacks = [["outp", "x2p", "x1p", "tail"], ["outn", "x2n", "x1n", "tail"]]
    assert stack_on_minimum(table(columns), stacks, 2e-9, 9e-9).value == pytest.approx(0.7, abs=1e-6)


# MOS STRESS
def mos(name, model, drain, gate, source, bulk="0"):
    return MosDevice(name, model, drain, gate, source, bulk)


def test_mos_ratings():
    assert MOS_RATING_V == {"sg13_lv_nmos": 1.32, "sg13_lv_pmos": 1.32, "sg13_hv_nmos": 3.6, "sg13_hv_pmos": 3.6}


MOS_PEAKS = {
    # source, gate, drain at 6 ns, and the magnitude that wins
    "vds": ((4.7, 3.0, 1.0), 3.7),
    "vgs": ((4.7, 0.9, 2.0), 3.8),
    "vgd": ((2.5, 4.5, 0.8), 3.7),
}


@pytest.mark.parametrize("pair", sorted(MOS_PEAKS))
def test_mos_terminal_pair_and_magnitude(pair):
    (source, gate, drain), expected = MOS_PEAKS[pair]
    columns = {"s": bump(source, 6e-9, base=4.0), "g": bump(gate, 6e-9, base=3.0), "d": bump(drain, 6e-9, base=2.5)}
    worst = mos_stress(table(columns), [mos("xp", "sg13_hv_pmos", "d", "g", "s", "s")])
    assert worst.pair == pair
    assert worst.nodes == {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d")}[pair]
    assert worst.value == pytest.approx(expected, abs=1e-6)
    assert worst.share == pytest.approx(expected / 3.6, abs=1e-6)
    assert worst.time == pytest.approx(6e-9, abs=2e-12)
    assert worst.row == 6000


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("lv_worse", [False, True])
def test_worst_mos_by_share_of_rating_either_order(reverse, lv_worse):
    # 1.25 V on the LV device is 94.7 % of 1.32 V; 3.2 V on the HV device is 88.9 % of 3.6 V,
    # and 1.1 V on the LV device is 83.3 %, so the higher voltage loses in one case
    lv_peak = 1.25 if lv_worse else 1.1
    columns = {"lvd": bump(lv_peak, 3e-9, base=0.5), "lvg": np.full_like(TIME, 0.6),
               "hvd": bump(3.2, 7e-9, base=1.0), "hvg": np.full_like(TIME, 1.2)}
    devices = [mos("xlv", "sg13_lv_nmos", "lvd", "lvg", "0"), mos("xhv", "sg13_hv_nmos", "hvd", "hvg", "0")]
    if reverse:
        devices.reverse()
    worst = mos_stress(table(columns, reverse), devices)
    if lv_worse:
        assert (worst.device, worst.pair, worst.nodes) == ("xlv", "vds", ("lvd", "0"))
        assert worst.share == pytest.approx(1.25 / 1.32, abs=1e-6)
        assert worst.time == pytest.approx(3e-9, abs=2e-12)
    else:
        assert (worst.device, worst.pair, worst.nodes) == ("xhv", "vds", ("hvd", "0"))
        assert worst.share == pytest.approx(3.2 / 3.6, abs=1e-6)
        assert worst.time == pytest.approx(7e-9, abs=2e-12)


def test_parallel_mos_either_way_round_report_the_first_name():
    # an extracted layout writes some fingers with drain and source swapped
    columns = {"x1": bump(2.9, 4e-9, base=1.0), "vka": np.full_like(TIME, 1.6)}
    devices = [mos("x1", "sg13_hv_nmos", "x1", "vka", "0"), mos("x17", "sg13_hv_nmos", "0", "vka", "x1"),
               mos("x24", "sg13_hv_nmos", "x1", "vka", "0")]
    worst = mos_stress(table(columns), devices)
    assert (worst.device, worst.parallel) == ("x1", ["x17", "x24"])
    assert worst.value == pytest.approx(2.9, abs=1e-6)


def test_mos_node_missing_from_the_table_fails():
    columns = {"d": np.full_like(TIME, 1.0), "g": np.full_like(TIME, 0.7)}
    devices = [mos("xm1", "sg13_lv_nmos", "d", "g", "0"), mos("xm2", "sg13_lv_nmos", "d", "g", "casc")]
    with pytest.raises(MeasureError, match=r"no column for the MOS terminal casc \(xm2\)"):
        mos_stress(table(columns), devices)


def test_unrated_mos_fails():
    columns = {"d": np.full_like(TIME, 1.0)}
    with pytest.raises(MeasureError, match="no voltage rating for sg13_nokit_nmos"):
        mos_stress(table(columns), [mos("xm", "sg13_nokit_nmos", "d", "d", "0")])


def test_no_mos_devices_fails():
    with pytest.raises(MeasureError, match="no MOS device"):
        mos_stress(table({"d": TIME}), [])
