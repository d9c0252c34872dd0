"""Known-answer tests of the intercept and figure of merit."""
import math

import pytest

from measure.merit import (figure_of_merit, intercept_from_im3, intermodulation_snr_db, printed_figure,
                           rms_dbm, tone_dbm, worst)
from measure.response import MeasurementError


# paper's 17 MHz column: 790 uV of noise is -49.0 dBm across 50 Ohm
def test_noise_in_dbm():
    assert rms_dbm(790e-6) == pytest.approx(-49.04, abs=0.01)


def test_tone_power_uses_its_rms_value():
    # 1 V peak is 0.707 V rms, 10 mW across 50 Ohm
    assert tone_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert tone_dbm(2.0) - tone_dbm(1.0) == pytest.approx(6.02, abs=0.01)


def test_intercept_from_one_amplitude():
    # 100 mV tones with IM3 at -80 dBc meet their products at 10 V, that is 30 dBm
    assert intercept_from_im3(0.1, -80.0) == pytest.approx(10.0, rel=1e-12)
    assert tone_dbm(intercept_from_im3(0.1, -80.0)) == pytest.approx(30.0, abs=1e-9)


def test_intercept_moves_half_as_fast_as_im3():
    assert intercept_from_im3(0.1, -60.0) == pytest.approx(10.0 / math.sqrt(10), rel=1e-12)


def test_paper_figure_of_merit():
    # 1.8 mW, third order, 17 MHz, 28.2 dBm and 790 uV give 51.5 dB and 0.25 fJ
    noise = rms_dbm(790e-6)
    assert intermodulation_snr_db(28.2, noise) == pytest.approx(51.5, abs=0.05)
    assert figure_of_merit(1.8e-3, 3, 17e6, 28.2, noise) == pytest.approx(0.25e-15, rel=0.01)


def test_figure_of_merit_falls_with_the_intercept():
    # 3 dB more IIP3 is 2 dB more SNR
    low = figure_of_merit(1e-3, 3, 10e6, 20.0, -50.0)
    high = figure_of_merit(1e-3, 3, 10e6, 23.0, -50.0)
    assert low / high == pytest.approx(10 ** 0.2, rel=1e-9)


def test_worst_picks_the_lowest_intercept_in_either_order():
    edge = {"low_tone": 9e6, "intercept": 4.0}
    middle = {"low_tone": 4e6, "intercept": 6.0}
    assert worst([edge, middle]) is edge
    assert worst([middle, edge]) is edge


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no results"):
        worst([])


def test_worst_rejects_a_missing_intercept():
    with pytest.raises(MeasurementError, match="not finite"):
        worst([{"intercept": 5.0}, {"intercept": float("nan")}])
    with pytest.raises(MeasurementError, match="no intercept"):
        worst([{"intercept": 5.0}, {"low_tone": 2e6}])


def test_im3_above_the_tones_fails():
    with pytest.raises(MeasurementError, match="not below the tones"):
        intercept_from_im3(0.1, 3.0)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        rms_dbm(0.0)
    with pytest.raises(MeasurementError):
        tone_dbm(-1.0)
    with pytest.raises(MeasurementError, match="not finite"):
        figure_of_merit(1e-3, 3, 10e6, float("nan"), -50.0)
    with pytest.raises(MeasurementError, match="not a number"):
        figure_of_merit(1e-3, 3, 10e6, 28.0, "garbled")
    with pytest.raises(MeasurementError, match="order"):
        figure_of_merit(1e-3, 0, 10e6, 28.0, -50.0)
    with pytest.raises(MeasurementError, match="bandwidth"):
        figure_of_merit(1e-3, 3, 0.0, 28.0, -50.0)


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd                 =  -3.115645e-03 from=  1.0e-06 to=  2.0e-06\nidd_ma = 3.11564\n")
    assert printed_figure(log, "idd_ma") == pytest.approx(3.11564)


def test_printed_figure_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        printed_figure(tmp_path / "absent.log", "noise_uv")
    log = tmp_path / "command.log"
    log.write_text("code = 12\n")
    with pytest.raises(MeasurementError, match="0 times"):
        printed_figure(log, "noise_uv")
    log.write_text("noise_uv = 282.5\nnoise_uv = 290.1\n")
    with pytest.raises(MeasurementError, match="2 times"):
        printed_figure(log, "noise_uv")
    log.write_text("noise_uv = 28x2\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        printed_figure(log, "noise_uv")
    log.write_text("noise_uv = nan\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        printed_figure(log, "noise_uv")
