"""How closely a time constant follows the array's code."""
import numpy as np

from .response import MeasurementError


def offset_units(codes, values, fixed_units, inverse=False):
    """Units that the array behaves as if it held beyond fixed_units + code.

    A quantity proportional to the array's capacitance, value = a * (fixed_units + code + offset),
    is fitted by least squares over the codes. With inverse the quantity falls as the capacitance
    rises (a bandwidth), and its reciprocal is fitted. A negative offset means that the circuit
    acts as if it had less capacitance than its units, by the same amount at every code.
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or len(codes) < 2:
        raise MeasurementError("a fit needs equal-length code and value vectors of 2 points or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("every value must be finite and positive")
    if len(set(codes)) < 2:
        raise MeasurementError("a fit needs 2 different codes or more")
    fitted = 1 / values if inverse else values
    slope, intercept = np.polyfit(codes, fitted, 1)
    if slope <= 0:
        raise MeasurementError("the fitted quantity does not rise with the code")
    return float(intercept / slope - fixed_units)


def ramp_slope(time, value, start, stop):
    """Least-squares slope of a waveform between two times."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("a slope needs equal-length time and value vectors")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 points between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(time[inside], value[inside], 1)
    return float(slope)
