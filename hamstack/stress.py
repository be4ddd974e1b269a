from dataclasses import dataclass

import numpy as np

from hamstack import MeasureError
from hamstack.waves import GROUND_NODES, window

STACK_NODES = 4
LEVELS = ("top", "middle", "bottom")

# MOS RATINGS
# |Vds|, |Vgs| and |Vgd| limits of the kit's devices, in V
MOS_RATING_V = {
    "sg13_lv_nmos": 1.32,
    "sg13_lv_pmos": 1.32,
    "sg13_hv_nmos": 3.6,
    "sg13_hv_pmos": 3.6,
}
MOS_PAIRS = (("vds", "drain", "source"), ("vgs", "gate", "source"), ("vgd", "gate", "drain"))


@dataclass
class Peak:
    device: str
    parallel: list
    collector: str
    emitter: str
    value: float
    time: float


@dataclass
class Spread:
    stack: str
    value: float
    peaks: list


@dataclass
class OnMinimum:
    stack: str
    value: float
    time: float
    level: str = "bottom"


@dataclass
class MosPeak:
    device: str
    parallel: list
    model: str
    pair: str  # vds, vgs or vgd of the named device
    nodes: tuple
    value: float  # V, magnitude
    rating: float  # V
    row: int
    time: float  # the table's scale at that row

    @property
    def share(self):
        return self.value / self.rating


def device_groups(devices):
    """Devices keyed by (collector, emitter) in netlist order; parallel ones share the first name."""
    groups = {}
    for device in devices:
        groups.setdefault((device.collector, device.emitter), []).append(device.name)
    return groups


def vce_peak(table, devices):
    if not devices:
        raise MeasureError("the netlist holds no npn13G2")
    worst = None
    for (collector, emitter), names in device_groups(devices).items():
        vce = table.voltage(collector) - table.voltage(emitter)
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst.value:
            worst = Peak(names[0], names[1:], collector, emitter, float(vce[index]), float(table.time[index]))
    return worst


def stack_peak(table, stacks):
    """Highest Vce over the whole table of any level of the stacks, named by its nodes."""
    worst = None
    for stack in stacks:
        for collector, emitter in zip(stack[:-1], stack[1:]):
            vce = table.voltage(collector) - table.voltage(emitter)
            index = int(np.argmax(vce))
            if worst is None or vce[index] > worst.value:
                worst = Peak(f"{collector} {emitter}", [], collector, emitter, float(vce[index]), float(table.time[index]))
    return worst


def parse_stack(text):
    nodes = [node.strip().lower() for node in text.split(",")]
    if len(nodes) != STACK_NODES or not all(nodes):
        raise MeasureError(f"stack {text!r} must name {STACK_NODES} nodes, top collector to bottom emitter")
    return nodes


def check_stacks(stacks, devices):
    pairs = {(device.collector, device.emitter) for device in devices}
    for stack in stacks:
        for level, (collector, emitter) in zip(LEVELS, zip(stack[:-1], stack[1:])):
            if (collector, emitter) not in pairs:
                raise MeasureError(f"no npn13G2 in the netlist runs from {collector} to {emitter} "
                                   f"({level} of stack {stack[0]})")


def level_vce(table, stack, start, stop):
    for collector, emitter in zip(stack[:-1], stack[1:]):
        vce = table.voltage(collector) - table.voltage(emitter)
        yield window(table.time, vce, start, stop)


def vce_spread(table, stacks, start, stop):
    """Worst stack by spread of the peak Vce over its three levels in the settled window."""
    table.require(start, stop, "the settled window")
    worst = None
    for stack in stacks:
        peaks = [float(vce.max()) for _, vce in level_vce(table, stack, start, stop)]
        spread = max(peaks) - min(peaks)
        if worst is None or spread > worst.value:
            worst = Spread(stack[0], spread, peaks)
    return worst


def vce_on_minimum(table, stacks, start, stop):
    """Least Vce of the switching pair, the bottom level of every stack, in the settled window."""
    table.require(start, stop, "the settled window")
    worst = None
    for stack in stacks:
        times, vce = list(level_vce(table, stack, start, stop))[-1]
        index = int(np.argmin(vce))
        if worst is None or vce[index] < worst.value:
            worst = OnMinimum(stack[0], float(vce[index]), float(times[index]))
    return worst


def stack_on_minimum(table, stacks, start, stop):
    """Least Vce of any level of any stack in the settled window, named by stack and level."""
    table.require(start, stop, "the settled window")
    worst = None
    for stack in stacks:
        for level, (times, vce) in zip(LEVELS, level_vce(table, stack, start, stop)):
            index = int(np.argmin(vce))
            if worst is None or vce[index] < worst.value:
                worst = OnMinimum(stack[0], float(vce[index]), float(times[index]), level)
    return worst


def tail_minimum(table, stacks, start, stop):
    """Least voltage of the pair's common emitter node, the shared bottom of the stacks, in the settled window."""
    bottoms = {stack[-1] for stack in stacks}
    if len(bottoms) != 1:
        raise MeasureError(f"the stacks end on different nodes: {' '.join(sorted(bottoms))}")
    table.require(start, stop, "the settled window")
    _, tail = window(table.time, table.voltage(bottoms.pop()), start, stop)
    return float(tail.min())


# MOS STRESS
def mos_groups(devices):
    """MOS devices keyed by model, gate, bulk and their pair of channel nodes; parallel ones share the first name.

    Source and drain are interchangeable, as an extracted layout writes them either way round.
    """
    groups = {}
    for device in devices:
        key = (device.model, device.gate, device.bulk, frozenset((device.drain, device.source)))
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def check_mos_nodes(table, devices):
    missing = []
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node not in GROUND_NODES and node not in table:
                missing.append(f"{node} ({device.name})")
    if missing:
        raise MeasureError(f"{table.source}: no column for the MOS terminal {', '.join(dict.fromkeys(missing))}")


def mos_stress(table, devices):
    """Largest |Vds|, |Vgs| or |Vgd| of any MOS device as a share of its rating, over every row of the table."""
    if not devices:
        raise MeasureError("the netlist holds no MOS device")
    unrated = sorted({device.model for device in devices if device.model not in MOS_RATING_V})
    if unrated:
        raise MeasureError(f"no voltage rating for {' '.join(unrated)}")
    check_mos_nodes(table, devices)

    worst = None
    for group in mos_groups(devices):
        first = group[0]
        rating = MOS_RATING_V[first.model]
        for pair, high, low in MOS_PAIRS:
            nodes = (getattr(first, high), getattr(first, low))
            magnitude = np.abs(table.voltage(nodes[0]) - table.voltage(nodes[1]))
            row = int(np.argmax(magnitude))
            if worst is None or magnitude[row] / rating > worst.share:
                worst = MosPeak(first.name, [device.name for device in group[1:]], first.model, pair, nodes,
                                float(magnitude[row]), rating, row, float(table.time[row]))
    return worst
