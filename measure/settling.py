"""Settling of a waveform after a step."""
import numpy as np

from measure.response import MeasurementError, rising_samples


def settling_error(time, value, change, after, end):
    """Largest distance from the final value between change + after and end.

    The final value is the mean over the last tenth of that interval.
    """
    time, value = rising_samples(time, value, "waveform", "time", "value")
    start = change + after
    if not time[0] <= change < start < end <= time[-1]:
        raise MeasurementError(f"interval {start:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, end, 1001)
    settled = np.interp(grid, time, value)
    final = settled[-101:].mean()
    return float(np.abs(settled - final).max())
