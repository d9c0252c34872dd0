"""Settling of a waveform after a step."""
import numpy as np

from measure.response import MeasurementError, rising_samples

GRID = 1001


def _settled(time, value, change, after, end):
    """The record checked, the final value (mean over the last tenth from change + after to end),
    and the interval's start."""
    time, value = rising_samples(time, value, "waveform", "time", "value")
    start = change + after
    if not time[0] <= change < start < end <= time[-1]:
        raise MeasurementError(f"interval {start:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    final = np.interp(np.linspace(start, end, GRID), time, value)[-(GRID // 10):].mean()
    return time, value, final


def settling_error(time, value, change, after, end):
    """Largest distance from the final value between change + after and end.

    The final value is the mean over the last tenth of that interval.
    """
    time, value, final = _settled(time, value, change, after, end)
    settled = np.interp(np.linspace(change + after, end, GRID), time, value)
    return float(np.abs(settled - final).max())


def peak_excursion(time, value, change, after, end):
    """Largest distance from the same final value between change and end, samples included."""
    time, value, final = _settled(time, value, change, after, end)
    inside = (time >= change) & (time <= end)
    return float(np.abs(value[inside] - final).max())


def reference_kick(time, value, strobes, releases, tolerance):
    """The reference's dip after each strobe, and the margin left before the next window.

    For each strobe that a release follows, the dip is the largest distance, below or above, from
    the value just before the strobe, up to that release. The reference has recovered at the last
    moment at which it lies farther than tolerance from its value at the release; the margin is the
    time from then to the release. Returns the largest dip and the smallest margin, in the units of
    value and time.
    """
    time, value = rising_samples(time, value, "reference", "time", "value")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance:g} is not positive")
    strobes, releases = sorted(strobes), sorted(releases)
    pairs = []
    for strobe in strobes:
        later = [release for release in releases if release > strobe]
        if later:
            pairs.append((strobe, later[0]))
    if not pairs:
        raise MeasurementError("no strobe is followed by a release")
    if pairs[0][0] <= time[0] or pairs[-1][1] > time[-1]:
        raise MeasurementError("the strobes and releases lie outside the record")
    dips, margins = [], []
    for strobe, release in pairs:
        before = np.interp(strobe, time, value)
        inside = (time >= strobe) & (time <= release)
        span, wave = time[inside], value[inside]
        dips.append(float(np.abs(wave - before).max()))
        away = np.nonzero(np.abs(wave - np.interp(release, time, value)) > tolerance)[0]
        recovered = span[away[-1]] if len(away) else strobe
        margins.append(float(release - recovered))
    return max(dips), min(margins)


def settling_time(time, value, change, after, end, tolerance):
    """Time from change until value stays within tolerance of the final value up to end.

    The final value is settling_error's, from the interval change + after to end, and a record that
    is still outside the band at the start of that interval's last tenth has not settled.
    """
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance:g} is not positive")
    time, value, final = _settled(time, value, change, after, end)
    inside = (time >= change) & (time <= end)
    span, wave = time[inside], value[inside]
    away = np.nonzero(np.abs(wave - final) > tolerance)[0]
    if not len(away):
        return 0.0
    last = span[away[-1]]
    if last >= end - (end - change - after) / 10:
        raise MeasurementError(f"the record is still {abs(wave[away[-1]] - final):g} from its final value at {last:g} s")
    # where the last excursion crosses back into the band
    following = min(away[-1] + 1, len(span) - 1)
    before, after_value = abs(wave[away[-1]] - final), abs(wave[following] - final)
    crossing = span[away[-1]]
    if before != after_value and following != away[-1]:
        crossing += (before - tolerance) / (before - after_value) * (span[following] - span[away[-1]])
    return float(crossing - change)


def window_mean(time, value, start, stop):
    """Mean of value over start to stop, from the samples interpolated on a fine grid."""
    time, value = rising_samples(time, value, "waveform", "time", "value")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    return float(np.interp(np.linspace(start, stop, 501), time, value).mean())
