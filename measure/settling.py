"""Settling of a waveform after a step."""
import numpy as np

from measure.response import MeasurementError


def settling_error(time, value, change, after, end):
    """Largest distance from the final value between change + after and end.

    The final value is the mean over the last tenth of that interval.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasurementError("settling needs equal-length time and value vectors of 3 points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    start = change + after
    if not time[0] <= change < start < end <= time[-1]:
        raise MeasurementError(f"interval {start:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, end, 1001)
    settled = np.interp(grid, time, value)
    final = settled[-101:].mean()
    return float(np.abs(settled - final).max())
