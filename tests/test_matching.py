"""Known-answer tests of the offset budget."""
import numpy as np
import pytest

from measure.matching import (input_referred, kit_constants, matching_constants, pair_sigma, sample_sigma,
                              total)
from measure.response import MeasurementError

GLOBAL = """\
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
"""


def test_constants_are_read_by_device():
    constants = matching_constants(GLOBAL)
    assert constants == {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}


def test_constants_missing_fail():
    with pytest.raises(MeasurementError):
        matching_constants("* no constants here\n.param x = 1\n")


def test_header_without_global_models_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nowhere/models_fet.spice\n")
    with pytest.raises(MeasurementError):
        kit_constants(header)


def test_header_leads_to_constants(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(GLOBAL)
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.8\n.include {models}\n")
    assert kit_constants(header)["pfet_01v8_lvt"] == pytest.approx(1.089e-2)


def test_pair_sigma_of_a_known_area():
    # 10 mV um over 100 um2 is 1 mV a device, and the difference of two is sqrt(2) mV
    assert pair_sigma(10e-3, 50, 2) == pytest.approx(np.sqrt(2) * 1e-3, rel=1e-9)


def test_pair_sigma_falls_with_the_root_of_area():
    assert pair_sigma(10e-3, 200, 2) == pytest.approx(pair_sigma(10e-3, 50, 2) / 2, rel=1e-9)


def test_pair_sigma_rejects_a_zero_size():
    with pytest.raises(MeasurementError):
        pair_sigma(10e-3, 0, 1)


def test_referral_scales_with_the_gm_ratio_not_its_inverse():
    load = input_referred(10e-3, 50, 2, gm=0.5e-3, gm_input=1e-3)
    assert load == pytest.approx(pair_sigma(10e-3, 50, 2) / 2, rel=1e-9)


def test_referral_rejects_a_negative_gm():
    with pytest.raises(MeasurementError):
        input_referred(10e-3, 50, 2, gm=-1e-3, gm_input=1e-3)


def test_total_adds_in_power_in_either_order():
    assert total([3.0, 4.0]) == pytest.approx(5.0)
    assert total([4.0, 3.0]) == pytest.approx(5.0)


def test_total_rejects_garbled_contributions():
    with pytest.raises(MeasurementError):
        total([])
    with pytest.raises(MeasurementError):
        total([1.0, float("nan")])


def test_sample_sigma_of_known_values():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))


def test_sample_sigma_needs_three_finite_values():
    with pytest.raises(MeasurementError):
        sample_sigma([1.0, 2.0])
    with pytest.raises(MeasurementError):
        sample_sigma([1.0, 2.0, float("inf")])
