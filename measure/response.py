"""Frequency-response figures."""
import numpy as np


class MeasurementError(ValueError):
    pass


def rising_samples(x, y, what, x_name, y_name):
    """x and y as float vectors of equal length, 3 points or more, all finite, with x rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasurementError(f"{what} needs equal-length {x_name} and {y_name} vectors of 3 points or more")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasurementError(f"{what} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{x_name} must rise")
    return x, y


def _check(freq, magnitude_db):
    freq, magnitude_db = rising_samples(freq, magnitude_db, "response", "frequency", "magnitude")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    return freq, magnitude_db


def interpolate_db(freq, magnitude_db, at):
    """Magnitude at one frequency, linear in dB against log frequency."""
    freq, magnitude_db = _check(freq, magnitude_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(freq), magnitude_db))


def bandwidth_3db(freq, magnitude_db):
    """First frequency where the magnitude falls 3 dB below its value at the lowest frequency."""
    freq, magnitude_db = _check(freq, magnitude_db)
    level = magnitude_db[0] - 3.0
    below = np.nonzero(magnitude_db < level)[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB below its low-frequency value")
    k = below[0]
    low, high = magnitude_db[k - 1], magnitude_db[k]
    share = (low - level) / (low - high)
    return float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))


def attenuation_db(freq, magnitude_db, at):
    """Attenuation at one frequency relative to the lowest frequency of the sweep."""
    freq, magnitude_db = _check(freq, magnitude_db)
    return magnitude_db[0] - interpolate_db(freq, magnitude_db, at)


def passband_ripple_db(freq, magnitude_db, f3, low=0.1e6, fraction=0.85):
    """Peak-to-peak magnitude from low to fraction x f3, every sweep point in the band."""
    freq, magnitude_db = _check(freq, magnitude_db)
    high = fraction * f3
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    band = np.concatenate(([interpolate_db(freq, magnitude_db, low)], magnitude_db[inside],
                           [interpolate_db(freq, magnitude_db, high)]))
    return float(band.max() - band.min())


def group_delay(freq, phase_rad):
    """Group delay in seconds at the midpoints of the sweep, from the unwrapped phase."""
    freq, phase_rad = _check(freq, phase_rad)
    phase = np.unwrap(phase_rad)
    midpoints = np.sqrt(freq[1:] * freq[:-1])
    return midpoints, -np.diff(phase) / (2 * np.pi * np.diff(freq))


def group_delay_spread(freq, phase_rad, low, high):
    """Largest minus smallest group delay between low and high, in seconds."""
    midpoints, delay = group_delay(freq, phase_rad)
    inside = (midpoints >= low) & (midpoints <= high)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two sweep points between {low:g} and {high:g} Hz")
    return float(delay[inside].max() - delay[inside].min())
