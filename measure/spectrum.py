"""Coherent spectrum and two-tone intermodulation."""
import numpy as np

from .response import MeasurementError


def resample(time, value, start, stop, points):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise MeasurementError("a waveform needs equal-length time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time must not run backwards")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def tone_amplitudes(time, value, start, period, frequencies, points=4096):
    """Peak amplitudes of tones that are whole multiples of 1/period, over one period from start."""
    samples = resample(time, value, start, start + period, points)
    spectrum = np.fft.rfft(samples) * 2 / points
    amplitudes = []
    for frequency in frequencies:
        index = frequency * period
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < points // 2:
            raise MeasurementError(f"{frequency:g} Hz is not a bin of a {period:g} s record")
        amplitudes.append(float(abs(spectrum[int(round(index))])))
    return amplitudes


def im3_dbc(time, value, start, period, f1, f2, points=4096):
    """Worst third-order product relative to its neighbouring tone, in dBc."""
    if f1 == f2:
        raise MeasurementError("two-tone test needs two frequencies")
    low, high = sorted((f1, f2))
    a_low, a_high, p_low, p_high = tone_amplitudes(
        time, value, start, period, [low, high, 2 * low - high, 2 * high - low], points)
    if min(a_low, a_high) <= 0:
        raise MeasurementError("a fundamental tone is missing from the record")
    floor = 1e-30
    return max(20 * np.log10(max(p_low, floor) / a_low), 20 * np.log10(max(p_high, floor) / a_high))


def third_order_intercept(amplitudes, im3):
    """Input intercept of third-order products and the slope of IM3 in dB per dB of amplitude.

    A pure third-order product sits at 40 log10(amplitude / intercept) dBc, so each point gives the
    intercept amplitude * 10^(-im3 / 40); the points' intercepts are averaged in dB. The slope of a
    least-squares line tells whether the points are in that region (2 dB per dB).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    im3 = np.asarray(im3, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != im3.shape or len(amplitudes) < 2:
        raise MeasurementError("an intercept needs two or more amplitudes, each with its IM3")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(im3))):
        raise MeasurementError("an amplitude or IM3 figure is not finite")
    if np.any(amplitudes <= 0) or len(np.unique(amplitudes)) != len(amplitudes):
        raise MeasurementError("amplitudes must be positive and distinct")
    level = 20 * np.log10(amplitudes)
    intercept = 10 ** (np.mean(level - im3 / 2) / 20)
    slope = float(np.polyfit(level, im3, 1)[0])
    return float(intercept), slope
