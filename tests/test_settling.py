"""Known-answer tests of the settling measurement."""
import numpy as np
import pytest

from measure.response import MeasurementError
from measure.settling import settling_error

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
