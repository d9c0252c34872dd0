"""Frequency-response figures."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _check(freq, magnitude_db):
    freq = np.asarray(freq, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if freq.ndim != 1 or freq.shape != magnitude_db.shape or len(freq) < 3:
        raise MeasurementError("response needs equal-length frequency and magnitude vectors of 3 points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(magnitude_db)):
        raise MeasurementError("response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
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
