"""Known-answer tests of the settling measurement."""
import numpy as np
import pytest

from measure.response import MeasurementError
from measure.settling import peak_excursion, reference_kick, settling_error, settling_time, window_mean

TIME = np.linspace(0, 6e-6, 6001)


def step(height, tau, change=1e-6):
    rest = np.clip(TIME - change, 0, None)
    return np.where(TIME < change, 0.0, height * (1 - np.exp(-rest / tau)))


def test_error_of_an_exponential():
    # 100 mV with 0.5 us: 1.83 mV left 2 us after the step, the final value being 100 mV
    error = settling_error(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6)
    assert error == pytest.approx(0.1 * np.exp(-4), rel=0.05)


def test_error_has_no_sign_and_scales_with_the_step():
    up = settling_error(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6)
    assert settling_error(TIME, step(-0.1, 0.5e-6), 1e-6, 2e-6, 6e-6) == pytest.approx(up, rel=1e-6)
    assert settling_error(TIME, step(0.2, 0.5e-6), 1e-6, 2e-6, 6e-6) == pytest.approx(2 * up, rel=1e-6)


def test_error_takes_the_worst_point_after_the_wait():
    # a 20 mV glitch 3 us after the change counts, one before the wait does not
    late = step(0.0, 1e-6) + np.where(abs(TIME - 4e-6) < 5e-9, 0.02, 0.0)
    early = step(0.0, 1e-6) + np.where(abs(TIME - 2e-6) < 5e-9, 0.02, 0.0)
    assert settling_error(TIME, late, 1e-6, 2e-6, 6e-6) == pytest.approx(0.02, rel=0.05)
    assert settling_error(TIME, early, 1e-6, 2e-6, 6e-6) == pytest.approx(0.0, abs=1e-9)


def test_error_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        settling_error(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 7e-6)
    with pytest.raises(MeasurementError):
        settling_error(TIME[::-1], step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6)
    garbled = step(0.1, 0.5e-6)
    garbled[3000] = np.nan
    with pytest.raises(MeasurementError):
        settling_error(TIME, garbled, 1e-6, 2e-6, 6e-6)
    with pytest.raises(MeasurementError):
        settling_error(TIME[:-1], step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6)


def test_peak_excursion_of_a_glitch():
    # a 30 mV spike right after the change decays by 2 us; the peak is the spike, with its sign dropped
    rest = np.clip(TIME - 1e-6, 0, None)
    glitch = np.where(TIME < 1e-6, 0.05, 0.05 - 0.03 * np.exp(-rest / 0.1e-6))
    assert peak_excursion(TIME, glitch, 1e-6, 2e-6, 6e-6) == pytest.approx(0.03, rel=0.01)
    assert peak_excursion(TIME, -glitch, 1e-6, 2e-6, 6e-6) == pytest.approx(0.03, rel=0.01)
    assert peak_excursion(TIME, 2 * glitch, 1e-6, 2e-6, 6e-6) == pytest.approx(0.06, rel=0.01)
    # the level before the change does not count
    before = glitch + np.where(TIME < 0.9e-6, 0.5, 0.0)
    assert peak_excursion(TIME, before, 1e-6, 2e-6, 6e-6) == pytest.approx(0.03, rel=0.01)
    assert settling_error(TIME, glitch, 1e-6, 2e-6, 6e-6) < 1e-3


def test_peak_excursion_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        peak_excursion(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 7e-6)
    garbled = step(0.1, 0.5e-6)
    garbled[10] = np.inf
    with pytest.raises(MeasurementError):
        peak_excursion(TIME, garbled, 1e-6, 2e-6, 6e-6)


def kick_record(depth, tau, at=0.5e-6, release=1e-6, tilt=0.0):
    # 400 mV reference with a dip of depth at `at` that recovers with tau, and a slow tilt
    rest = np.clip(TIME - at, 0, None)
    dip = np.where(TIME < at, 0.0, -depth * np.exp(-rest / tau))
    return 0.4 + dip + tilt * TIME


def test_reference_kick_known_answer():
    # 80 mV recovering with 10 ns is within 0.4 mV after 10 ns * ln(200) = 53 ns, so 447 ns
    # remain before the release at 1 us
    dip, margin = reference_kick(TIME, kick_record(0.08, 10e-9), [0.45e-6], [1e-6], 0.4e-3)
    assert dip == pytest.approx(0.08, rel=0.01)
    assert margin == pytest.approx(1e-6 - 0.5e-6 - 10e-9 * np.log(200), abs=3e-9)
    # twice the time constant takes twice as long
    _, slow = reference_kick(TIME, kick_record(0.08, 20e-9), [0.45e-6], [1e-6], 0.4e-3)
    assert 0.5e-6 - slow == pytest.approx(2 * (0.5e-6 - margin), rel=0.05)


def test_reference_kick_takes_the_worst_of_each():
    # a deep quick dip after the first strobe and a shallow slow one after the second; the worst
    # dip and the worst margin come from different strobes, in either order of the record. The slow
    # one is still 0.13 mV down at its release, against which its recovery is judged.
    slow = 0.5e-6 - 100e-9 * np.log(1 / (0.4e-3 / 0.02 + np.exp(-5)))
    wave = kick_record(0.08, 5e-9, at=0.5e-6) + kick_record(0.02, 100e-9, at=3e-6) - 0.4
    dip, margin = reference_kick(TIME, wave, [0.45e-6, 2.95e-6], [1e-6, 3.5e-6], 0.4e-3)
    assert dip == pytest.approx(0.08, rel=0.01)
    assert margin == pytest.approx(slow, abs=3e-9)
    swapped = kick_record(0.02, 100e-9, at=0.5e-6) + kick_record(0.08, 5e-9, at=3e-6) - 0.4
    dip, margin = reference_kick(TIME, swapped, [0.45e-6, 2.95e-6], [1e-6, 3.5e-6], 0.4e-3)
    assert dip == pytest.approx(0.08, rel=0.01)
    assert margin == pytest.approx(slow, abs=3e-9)


def test_reference_kick_rises_as_well():
    dip, _ = reference_kick(TIME, kick_record(-0.03, 10e-9), [0.45e-6], [1e-6], 0.4e-3)
    assert dip == pytest.approx(0.03, rel=0.01)


def test_reference_kick_rejects_garbled_input():
    wave = kick_record(0.08, 10e-9)
    with pytest.raises(MeasurementError):
        reference_kick(TIME, wave, [0.45e-6], [0.4e-6], 0.4e-3)
    with pytest.raises(MeasurementError):
        reference_kick(TIME, wave, [0.45e-6], [7e-6], 0.4e-3)
    with pytest.raises(MeasurementError):
        reference_kick(TIME, wave, [0.45e-6], [1e-6], 0)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        reference_kick(TIME, garbled, [0.45e-6], [1e-6], 0.4e-3)


def test_settling_time_of_an_exponential():
    # 100 mV with 0.5 us enters 10 mV of its final value after 0.5 us ln 10 = 1.151 us
    assert settling_time(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6, 0.01) == pytest.approx(1.151e-6, rel=0.01)
    assert settling_time(TIME, step(0.1, 0.25e-6), 1e-6, 2e-6, 6e-6, 0.01) == pytest.approx(0.576e-6, rel=0.01)
    assert settling_time(TIME, step(-0.1, 0.5e-6), 1e-6, 2e-6, 6e-6, 0.01) == pytest.approx(1.151e-6, rel=0.01)


def test_settling_time_counts_a_late_glitch():
    late = step(0.0, 1e-6) + np.where(abs(TIME - 4e-6) < 5e-9, 0.02, 0.0)
    assert settling_time(TIME, late, 1e-6, 2e-6, 6e-6, 0.01) == pytest.approx(3e-6, abs=1e-8)
    assert settling_time(TIME, step(0.0, 1e-6), 1e-6, 2e-6, 6e-6, 0.01) == 0.0


def test_settling_time_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        settling_time(TIME, step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(TIME[::-1], step(0.1, 0.5e-6), 1e-6, 2e-6, 6e-6, 0.01)
    # a ramp that never settles
    with pytest.raises(MeasurementError):
        settling_time(TIME, TIME * 1e5, 1e-6, 2e-6, 6e-6, 0.01)


def test_window_mean_of_a_ramp_and_a_step():
    # a ramp of 1 V/us has a mean of 3.5 V over 3 to 4 us; doubling the slope doubles it
    assert window_mean(TIME, TIME * 1e6, 3e-6, 4e-6) == pytest.approx(3.5, rel=1e-3)
    assert window_mean(TIME, -2 * TIME * 1e6, 3e-6, 4e-6) == pytest.approx(-7.0, rel=1e-3)
    # a step of 1 V at 3.5 us is 1 V for half of the window
    assert window_mean(TIME, np.where(TIME >= 3.5e-6, 1.0, 0.0), 3e-6, 4e-6) == pytest.approx(0.5, abs=0.01)


def test_window_mean_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        window_mean(TIME, TIME, 5e-6, 7e-6)
    with pytest.raises(MeasurementError):
        window_mean(TIME, TIME, 4e-6, 3e-6)
    with pytest.raises(MeasurementError):
        window_mean(TIME[::-1], TIME, 3e-6, 4e-6)
