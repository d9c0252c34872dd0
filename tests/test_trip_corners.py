"""Tests of the trip table over corners."""
import pytest

from tools.trip import FIGURES, TripError, figures, report, spread

LINE = ("trip {corner}: code={code}, bw_mhz=10, trip_window_ns=99.5, crossing_ns=99, lag_pct=0.5, "
        "release_mv=1.6, trip_bw_mhz={bw}, replica_trip_bw_mhz=10")


def results(bandwidths):
    return {corner: figures(corner, LINE.format(corner=corner, code=12, bw=bw)) for corner, bw in bandwidths.items()}


def test_figures_are_read():
    values = figures("tt", LINE.format(corner="tt", code=12, bw=9.95))
    assert values["trip_bw_mhz"] == 9.95
    assert values["code"] == 12
    assert set(values) == set(FIGURES)


def test_spread_in_both_orders():
    rising = results({"tt": 9.9, "ss_cold": 10.0, "ff_hot": 10.1})
    falling = results({"tt": 10.1, "ss_cold": 10.0, "ff_hot": 9.9})
    assert spread(rising, "trip_bw_mhz", ["tt", "ss_cold", "ff_hot"]) == ("tt", "ff_hot", pytest.approx(2.0))
    assert spread(falling, "trip_bw_mhz", ["tt", "ss_cold", "ff_hot"]) == ("ff_hot", "tt", pytest.approx(2.0))


def test_report_names_the_extremes():
    text = report(results({"tt": 9.9, "ss_cold": 10.0, "ff_hot": 10.1, "ss_cold_low": 9.7}),
                  ["tt", "ss_cold", "ff_hot", "ss_cold_low"])
    assert "trip_bw_mhz over CI corners: 9.9 (tt) to 10.1 MHz (ff_hot), spread 2.00 %" in text
    assert "trip_bw_mhz over every corner: 9.7 (ss_cold_low) to 10.1 MHz (ff_hot), spread 4.03 %" in text


def test_missing_figure_fails():
    with pytest.raises(TripError, match="no lag_pct"):
        figures("tt", LINE.format(corner="tt", code=12, bw=9.9).replace("lag_pct=0.5, ", ""))
    with pytest.raises(TripError, match="no code"):
        figures("tt", "")


def test_crash_fails():
    with pytest.raises(TripError, match="crashed"):
        figures("tt", "trip tt: the command of bench trip exited with 1: trip: every decision is low")


def test_garbled_figure_fails():
    with pytest.raises(TripError, match="crashed"):
        figures("tt", LINE.format(corner="tt", code="twelve", bw=9.9))


def test_spread_needs_two_corners():
    with pytest.raises(TripError, match="2 corners"):
        spread(results({"tt": 9.9}), "trip_bw_mhz", ["tt"])
