from dataclasses import dataclass

import numpy as np

from hamstack import MeasureError
from hamstack.waves import window_mean

SETTLE_BAND = 0.01
FLAT_BAND = SETTLE_BAND / 10
START_LEVEL = 1e-3  # of the final supply
END_LEVEL = 1e-6  # of the final supply


@dataclass
class Settling:
    ramp_end: float
    final: float
    time: float  # from the ramp's end


def ramp_end(time, supply):
    """First time the supply reaches its final level; it must rise from 0 V and stay there."""
    final = float(supply[-1])
    if not final > 0:
        raise MeasureError(f"the supply ends at {final:.4g} V, not above 0 V")
    if abs(supply[0]) > START_LEVEL * final:
        raise MeasureError(f"the supply starts at {supply[0]:.4g} V, not from 0 V")
    reached = np.nonzero(supply >= final * (1 - END_LEVEL))[0]
    index = int(reached[0])
    drift = np.abs(supply[index:] - final).max()
    if drift > END_LEVEL * final:
        raise MeasureError(f"the supply moves by {drift:.4g} V after its ramp ends at {time[index] * 1e9:.4g} ns")
    if index == 0:
        raise MeasureError("the supply does not ramp")
    return float(time[index])


def settling(time, supply, values, flat_span):
    """Time from the supply ramp's end until values stay within SETTLE_BAND of their final level.

    The final level is the mean of the last flat_span seconds, which must lie after the
    ramp and stay within FLAT_BAND of that mean, or the run is too short to show it.
    """
    end = ramp_end(time, supply)
    stop = float(time[-1])
    start = stop - flat_span
    if not flat_span > 0:
        raise MeasureError(f"the final stretch of {flat_span * 1e9:.4g} ns is not a span")
    if start < end:
        raise MeasureError(f"the final stretch of {flat_span * 1e9:.4g} ns reaches back before the ramp's end "
                           f"at {end * 1e9:.4g} ns, so the run is too short")

    final = window_mean(time, values, start, stop)
    if not final > 0:
        raise MeasureError(f"the final value is {final:.4g}, not above zero")
    last = time >= start
    flat = np.abs(values[last] / final - 1).max()
    if flat > FLAT_BAND:
        raise MeasureError(f"the last {flat_span * 1e9:.4g} ns move by {100 * flat:.3g}% of the final value, "
                           f"more than {100 * FLAT_BAND:g}%, so the run is too short to show it final")

    # last sample after the ramp outside the band, then the band's crossing after it
    deviation = np.abs(values / final - 1)
    outside = np.nonzero((time >= end) & (deviation > SETTLE_BAND))[0]
    if len(outside) == 0:
        return Settling(end, final, 0.0)
    index = int(outside[-1])
    step = deviation[index + 1] - deviation[index]
    crossing = time[index] + (SETTLE_BAND - deviation[index]) / step * (time[index + 1] - time[index])
    return Settling(end, final, float(crossing - end))
