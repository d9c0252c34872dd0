"""Known-answer tests of the trip measurement."""
import numpy as np
import pytest

from benches.trip import pwl
from measure.response import MeasurementError
from measure.trip import decisions, flip, rising_crossing, trip_bandwidth


def test_decisions_read_levels_against_the_supply():
    assert list(decisions([0.05, 1.75, 0.3, 1.5], 1.8)) == [False, True, False, True]


def test_undecided_level_fails():
    with pytest.raises(MeasurementError, match="decision 1 is undecided"):
        decisions([0.0, 0.9, 1.8], 1.8)
    with pytest.raises(MeasurementError, match="undecided"):
        decisions([1.2], 1.8)


def test_garbled_levels_fail():
    for levels in ([], [0.0, float("nan")], [[0.0, 1.8]]):
        with pytest.raises(MeasurementError):
            decisions(levels, 1.8)
    with pytest.raises(MeasurementError, match="not positive"):
        decisions([0.0], 0)


def test_flip_brackets_the_turn():
    offsets = [-4, -2, 0, 2, 4]
    assert flip(offsets, [False, False, False, True, True]) == (0, 2)
    assert flip(offsets, [False, True, True, True, True]) == (-4, -2)


def test_flip_must_rise_once():
    offsets = [-4, -2, 0, 2, 4]
    with pytest.raises(MeasurementError, match="must rise"):
        flip(offsets, [True, True, False, False, False])
    with pytest.raises(MeasurementError, match="turns 3 times"):
        flip(offsets, [False, True, False, True, True])
    with pytest.raises(MeasurementError, match="every decision is low"):
        flip(offsets, [False] * 5)
    with pytest.raises(MeasurementError, match="every decision is high"):
        flip(offsets, [True] * 5)


def test_flip_rejects_garbled_offsets():
    with pytest.raises(MeasurementError, match="rising"):
        flip([2, 0, 4], [False, True, True])
    with pytest.raises(MeasurementError, match="equal-length"):
        flip([0, 2], [False, True, True])
    with pytest.raises(MeasurementError):
        flip([0], [True])


def test_crossing_of_a_ramp():
    time = np.linspace(0, 200e-9, 2001)
    residue = 4e6 * time - 0.4
    assert rising_crossing(time, residue, 10e-9, 150e-9) == pytest.approx(100e-9, abs=1e-12)


def test_crossing_takes_the_first_rise_in_its_span():
    time = np.linspace(0, 200e-9, 2001)
    residue = np.sin(2 * np.pi * time / 100e-9 - np.pi / 2)
    assert rising_crossing(time, residue, 10e-9, 200e-9) == pytest.approx(25e-9, abs=1e-11)
    assert rising_crossing(time, -residue, 55e-9, 200e-9) == pytest.approx(75e-9, abs=1e-11)


def test_crossing_fails_without_a_rise():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasurementError, match="never rises"):
        rising_crossing(time, -np.ones_like(time), 10e-9, 150e-9)
    with pytest.raises(MeasurementError, match="already"):
        rising_crossing(time, 4e6 * time - 0.4, 120e-9, 190e-9)
    with pytest.raises(MeasurementError, match="fewer than 2"):
        rising_crossing(time, 4e6 * time - 0.4, 300e-9, 400e-9)
    with pytest.raises(MeasurementError, match="equal-length"):
        rising_crossing(time, time[:-1], 0, 1)


def test_trip_bandwidth_scales_with_the_trip():
    # a trip exactly at the window leaves only the filter's half unit
    assert trip_bandwidth(10e6, 12, 100e-9, 100e-9) == pytest.approx(10e6 * 40.5 / 40)
    # a replica that trips early needs more capacitance, so the filter would read lower
    assert trip_bandwidth(10e6, 12, 100e-9, 98e-9) == pytest.approx(10e6 * 40.5 / 40 * 0.98)
    assert trip_bandwidth(10e6, 0, 100e-9, 102e-9) == pytest.approx(10e6 * 28.5 / 28 * 1.02)


def test_trip_bandwidth_rejects_bad_input():
    for code in (-1, 32, 3.5):
        with pytest.raises(MeasurementError, match="outside"):
            trip_bandwidth(10e6, code, 100e-9, 100e-9)
    with pytest.raises(MeasurementError, match="positive"):
        trip_bandwidth(10e6, 12, 100e-9, 0)


def test_pwl_steps_with_edges():
    assert pwl([(1e-9, 1), (5e-9, 0)], 1.8) == "pwl(0 0 1e-09 0 1.15e-09 1.8 5e-09 1.8 5.15e-09 0)"
    assert pwl([], 1.8, start=1) == "pwl(0 1.8)"
