from hamstack import MeasureError
from hamstack.waves import window_mean


def supply_power(table, vcc, supply, start, stop):
    """Mean power that the supply source delivers; its current flows into its + terminal."""
    table.require(start, stop, "the settled window")
    power = -window_mean(table.time, table.voltage(vcc) * table.column(supply), start, stop)
    if power <= 0:
        raise MeasureError(f"{supply} absorbs {-power * 1e3:.4g} mW, so the supply is wired or named wrong")
    return power


def pin_current(table, source, start, stop):
    """Current sunk by a pin fed through a source whose - terminal is on the pin."""
    table.require(start, stop, "the settled window")
    sunk = window_mean(table.time, table.column(source), start, stop)
    if sunk <= 0:
        raise MeasureError(f"the pin behind {source} sources {-sunk * 1e6:.4g} uA instead of sinking it")
    return sunk
