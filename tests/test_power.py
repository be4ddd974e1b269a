import numpy as np
import pytest

from hamstack import MeasureError
from hamstack.power import pin_current, supply_power
from hamstack.waves import Table

# dense samples before 15 ns and sparse after, so a plain sample mean would be wrong
TIME = np.concatenate([np.linspace(0.0, 15e-9, 15001), np.linspace(15.001e-9, 30e-9, 16)])
START, STOP = 10e-9, 20e-9


def two_level(before, after):
    return np.where(TIME < 15.0005e-9, before, after)


def table(**columns):
    return Table.from_columns({"time": TIME, **columns})


def test_supply_power_is_time_weighted():
    data = table(vcc=np.full_like(TIME, 3.3), **{"i(vsup)": two_level(-0.1, -0.2)})
    assert supply_power(data, "vcc", "i(vsup)", START, STOP) == pytest.approx(3.3 * 0.15, rel=0.01)


def test_supply_power_uses_the_voltage():
    data = table(vcc=two_level(3.0, 3.6), **{"i(vsup)": np.full_like(TIME, -0.1)})
    assert supply_power(data, "vcc", "i(vsup)", START, STOP) == pytest.approx(0.33, rel=0.01)


def test_supply_absorbing_power_fails():
    data = table(vcc=np.full_like(TIME, 3.3), **{"i(vsup)": np.full_like(TIME, 0.1)})
    with pytest.raises(MeasureError, match="absorbs"):
        supply_power(data, "vcc", "i(vsup)", START, STOP)


def test_pin_currents_are_sunk_current():
    data = table(**{"i(viref)": two_level(200e-6, 100e-6), "visw#branch": np.full_like(TIME, 1e-3)})
    assert pin_current(data, "i(viref)", START, STOP) == pytest.approx(150e-6, rel=0.01)
    assert pin_current(data, "i(visw)", START, STOP) == pytest.approx(1e-3, rel=0.01)


def test_pin_that_sources_current_fails():
    data = table(**{"i(viref)": np.full_like(TIME, -200e-6)})
    with pytest.raises(MeasureError, match="sources"):
        pin_current(data, "i(viref)", START, STOP)


def test_window_must_lie_in_the_table():
    data = table(**{"i(viref)": np.full_like(TIME, 200e-6)})
    with pytest.raises(MeasureError, match="settled window"):
        pin_current(data, "i(viref)", START, 31e-9)
