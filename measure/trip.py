"""Trip point of the trim search."""
import numpy as np

from .response import MeasurementError

# capacitor units: fixed units of the replica's array, and the filter's extra half unit
FIXED_UNITS = 28
FILTER_EXTRA_UNITS = 0.5
DECIDED = 0.2


def decisions(levels, vdd):
    """Comparator output levels as decisions; a level between 20 % and 80 % of the supply is undecided."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise MeasurementError("decisions need a non-empty vector of finite levels")
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd:g} V is not positive")
    share = levels / vdd
    undecided = np.nonzero(np.abs(share - 0.5) < 0.5 - DECIDED)[0]
    if len(undecided):
        k = undecided[0]
        raise MeasurementError(f"decision {k} is undecided at {levels[k]:.3g} V")
    return share > 0.5


def flip(offsets, decided_high):
    """The two neighbouring offsets between which the decision turns from low to high.

    Offsets must rise, and the decisions must turn exactly once: a second turn is a decision
    that depends on something other than the residue.
    """
    offsets = np.asarray(offsets, dtype=float)
    decided_high = np.asarray(decided_high, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != decided_high.shape or len(offsets) < 2:
        raise MeasurementError("a flip needs equal-length offset and decision vectors of 2 points or more")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must be finite and rising")
    turns = np.nonzero(decided_high[1:] != decided_high[:-1])[0]
    if len(turns) == 0:
        side = "high" if decided_high[0] else "low"
        raise MeasurementError(f"every decision is {side} from {offsets[0]:g} to {offsets[-1]:g}")
    if len(turns) > 1:
        raise MeasurementError(f"the decision turns {len(turns)} times; it must turn once")
    k = turns[0]
    if decided_high[k]:
        raise MeasurementError(f"the decision falls between {offsets[k]:g} and {offsets[k + 1]:g}; it must rise")
    return float(offsets[k]), float(offsets[k + 1])


def rising_crossing(time, value, start, stop):
    """First time in start..stop where value rises through zero."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("a crossing needs equal-length time and value vectors")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than 2 points between {start:g} and {stop:g} s")
    t, v = time[inside], value[inside]
    if v[0] >= 0:
        raise MeasurementError(f"the value is already {v[0]:g} at {t[0]:g} s, not below zero")
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(k) == 0:
        raise MeasurementError(f"the value never rises through zero between {start:g} and {stop:g} s")
    k = k[0]
    return float(t[k] + -v[k] / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def trip_bandwidth(bandwidth, code, window, trip_window):
    """The filter's bandwidth with its capacitance where the replica trips in the window.

    The replica at code holds FIXED_UNITS + code units and trips after trip_window. Its
    capacitance scales with the window, so it would trip exactly at the window with
    (FIXED_UNITS + code) * window / trip_window units. The filter reads bandwidth with the same
    units plus its extra half unit, and its bandwidth scales inversely with capacitance.
    """
    if not 0 <= code <= 31 or int(code) != code:
        raise MeasurementError(f"code {code} is outside 0 to 31")
    if min(bandwidth, window, trip_window) <= 0:
        raise MeasurementError("bandwidth and windows must be positive")
    units = FIXED_UNITS + code
    return bandwidth * (units + FILTER_EXTRA_UNITS) / units * trip_window / window
