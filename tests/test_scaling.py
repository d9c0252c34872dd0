"""Known-answer tests of the array scaling fits."""
import numpy as np
import pytest

from measure.response import MeasurementError
from measure.scaling import offset_units, ramp_slope

CODES = np.array([0, 8, 16, 24, 31])


def test_time_constant_with_extra_units():
    constants = 2.5e-9 * (28 + CODES + 0.9)
    assert offset_units(CODES, constants, 28) == pytest.approx(0.9)


def test_bandwidth_with_missing_units():
    bandwidths = 400e6 / (28.5 + CODES - 1.7)
    assert offset_units(CODES, bandwidths, 28.5, inverse=True) == pytest.approx(-1.7)
    # read the wrong way up, a falling quantity cannot be fitted
    with pytest.raises(MeasurementError, match="does not rise"):
        offset_units(CODES, bandwidths, 28.5)


def test_offset_does_not_depend_on_order():
    constants = 2.5e-9 * (28 + CODES - 0.4)
    order = [3, 0, 4, 1, 2]
    assert offset_units(CODES[order], constants[order], 28) == pytest.approx(-0.4)


def test_garbled_fit_input_fails():
    with pytest.raises(MeasurementError, match="equal-length"):
        offset_units(CODES, CODES[:-1] + 1.0, 28)
    with pytest.raises(MeasurementError, match="positive"):
        offset_units(CODES, np.array([1.0, 2.0, float("nan"), 4.0, 5.0]), 28)
    with pytest.raises(MeasurementError, match="positive"):
        offset_units(CODES, np.array([1.0, 2.0, 0.0, 4.0, 5.0]), 28)
    with pytest.raises(MeasurementError, match="different codes"):
        offset_units([12, 12], [1.0, 1.0], 28)


def test_slope_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    value = 4e6 * time - 0.002
    assert ramp_slope(time, value, 20e-9, 70e-9) == pytest.approx(4e6)
    assert ramp_slope(time, -value, 20e-9, 70e-9) == pytest.approx(-4e6)


def test_slope_needs_points():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="fewer than 3"):
        ramp_slope(time, time, 200e-9, 300e-9)
    with pytest.raises(MeasurementError, match="equal-length"):
        ramp_slope(time, time[:-1], 0, 1)
