"""Tests of the opamp model's fits and of the model bench's netlist surgery."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import FULL, HALF, inner_nets, model_netlist, open_loop, probe_netlist  # noqa: E402
from measure.fit import drain_factor, odd_part, slope, small_signal_tanh, triode_fit  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

SWEEP = np.linspace(-0.4, 0.4, 161)


def test_tanh_recovered():
    current = 120e-6 * np.tanh(SWEEP / 0.115)
    peak, knee, spread = small_signal_tanh(SWEEP, current, 0.04)
    assert peak == pytest.approx(120e-6, rel=1e-3)
    assert knee == pytest.approx(0.115, rel=1e-3)
    assert spread < 1e-3


def test_tanh_takes_the_terms_at_zero():
    # a1 = 1 mS and a3 / a1 = -20 per V^2: knee sqrt(1 / 60) V and peak 1 mS times the knee, however
    # the curve goes on beyond the span
    current = np.where(np.abs(SWEEP) <= 0.1, 1e-3 * SWEEP - 20e-3 * SWEEP ** 3, 0.5e-3 * np.tanh(SWEEP / 0.02))
    peak, knee, spread = small_signal_tanh(SWEEP, current, 0.04)
    assert knee == pytest.approx(np.sqrt(1 / 60), rel=1e-3)
    assert peak == pytest.approx(1e-3 * np.sqrt(1 / 60), rel=1e-3)
    assert spread > 0.05


def test_tanh_ignores_offset_and_even_terms():
    current = 5e-6 + 560e-6 * np.tanh(SWEEP / 0.16) + 2e-3 * SWEEP ** 2
    peak, knee, _ = small_signal_tanh(SWEEP, current, 0.04)
    assert peak == pytest.approx(560e-6, rel=1e-3)
    assert knee == pytest.approx(0.16, rel=1e-3)


def test_tanh_of_inverted_sweep_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        small_signal_tanh(SWEEP, -120e-6 * np.tanh(SWEEP / 0.115), 0.04)


def test_tanh_of_expanding_sweep_fails():
    with pytest.raises(MeasurementError, match="does not compress"):
        small_signal_tanh(SWEEP, 1e-3 * SWEEP + 5e-3 * SWEEP ** 3, 0.04)


def test_tanh_span_without_points_fails():
    with pytest.raises(MeasurementError, match="fewer than 6 points"):
        small_signal_tanh(SWEEP, 120e-6 * np.tanh(SWEEP / 0.115), 0.01)


def test_garbled_sweeps_fail():
    current = 120e-6 * np.tanh(SWEEP / 0.115)
    garbled = current.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        small_signal_tanh(SWEEP, garbled, 0.04)
    with pytest.raises(MeasurementError, match="equal-length"):
        small_signal_tanh(SWEEP, current[:-1], 0.04)
    with pytest.raises(MeasurementError, match="rise"):
        small_signal_tanh(SWEEP[::-1], current, 0.04)
    with pytest.raises(MeasurementError, match="symmetric"):
        small_signal_tanh(SWEEP + 0.1, current, 0.04)
    with pytest.raises(MeasurementError, match="not positive"):
        small_signal_tanh(SWEEP, np.ones_like(SWEEP), 0.04)


def test_odd_part():
    positive, odd = odd_part(SWEEP, 3 + 2 * SWEEP + SWEEP ** 2)
    assert np.allclose(odd, 2 * positive)


def test_slope():
    assert slope(SWEEP, 1e-6 - 250e-6 * SWEEP, 0.02) == pytest.approx(-250e-6, rel=1e-9)
    with pytest.raises(MeasurementError, match="fewer than 3"):
        slope(SWEEP, SWEEP, 0.001)


def test_drain_factor_sign():
    # the side whose drain rises loses current
    assert drain_factor(0.45, 0.1, 0.2) < 0
    assert drain_factor(0.45, 0.1, -0.2) == pytest.approx(-drain_factor(0.45, 0.1, 0.2))


def test_triode_recovered():
    current = 560e-6 * drain_factor(0.42, 0.09, SWEEP) - 120e-6 * SWEEP
    saturation, conductance, spread = triode_fit(SWEEP, current, 560e-6, 0.42)
    assert saturation == pytest.approx(0.09, rel=1e-2)
    assert conductance == pytest.approx(120e-6, rel=1e-2)
    assert spread < 1e-3


def test_triode_bad_input_fails():
    current = 560e-6 * drain_factor(0.42, 0.09, SWEEP) - 120e-6 * SWEEP
    with pytest.raises(MeasurementError, match="positive tail"):
        triode_fit(SWEEP, current, 560e-6, -0.1)
    with pytest.raises(MeasurementError, match="symmetric"):
        triode_fit(SWEEP[20:], current[20:], 560e-6, 0.42)
    with pytest.raises(MeasurementError, match="not positive"):
        triode_fit(SWEEP, 120e-6 * SWEEP, 560e-6, 0.42)
    with pytest.raises(MeasurementError, match="not positive"):
        triode_fit(SWEEP, 560e-6 * drain_factor(0.42, 0.09, SWEEP) + 20e-6 * SWEEP, 560e-6, 0.42)


OPAMP = """* some opamp
.subckt opamp inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss
XM2 a_1 inp a_tail a_well sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5
XM3 a_tail inn
+ a_2 a_well sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5
XM4 outp inn a_ff a_ff sky130_fd_pr__pfet_01v8_lvt w=384 l=0.5
XM5 outn inp a_ff a_ff sky130_fd_pr__pfet_01v8_lvt w=384 l=0.5
XM6 outp a_1 a_n vss sky130_fd_pr__nfet_01v8_lvt w=248 l=0.7
.ends
.subckt other a b
R1 a b 1k
.ends
"""


def test_inner_nets_either_terminal_order():
    lines = OPAMP.splitlines()[2:8]
    assert inner_nets(lines) == ("a_1", "a_2", "a_ff")


def test_inner_nets_missing_pair_fails():
    lines = [line for line in OPAMP.splitlines()[2:8] if not line.startswith("XM2")]
    with pytest.raises(MeasurementError, match="on inp"):
        inner_nets(lines)


def test_probe_and_model_netlists():
    probe = probe_netlist(OPAMP)
    assert probe.splitlines()[0].endswith("vdd vss a_1 a_2 a_ff")
    assert "XM6 outp a_1" in probe and "R1" not in probe
    model = model_netlist(OPAMP, {"i1": 1.2e-4, "v1": 0.1})
    assert "XM2" not in model and "R1 a b 1k" in model
    assert ".model opamp_fit opamp_model i1=0.00012 v1=0.1" in model
    with pytest.raises(MeasurementError, match="no complete subcircuit"):
        probe_netlist(OPAMP.replace(".subckt opamp", ".subckt amp"))
    with pytest.raises(MeasurementError, match="ports are not"):
        probe_netlist(OPAMP.replace(" full_bias vdd", " vdd"))


def test_model_takes_every_port():
    model = model_netlist(OPAMP, {"i1": 1.2e-4})
    assert "nmodel inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss opamp_fit" in model


def test_bias_levels():
    # the 5 MHz mode's card: half the current, full_bias low
    assert HALF.current == pytest.approx(FULL.current / 2)
    assert (FULL.full_bias, HALF.full_bias) == ("vdd", "0")
    assert (FULL.half_bw, HALF.half_bw) == (0, 1)
    assert (FULL.prefix, HALF.prefix) == ("", "half_")
    assert (FULL.netlist, HALF.netlist) == ("model_netlist.spice", "model_netlist_half.spice")


CARD = {"i1": 100e-6, "v1": 0.1, "g1": 10e-6, "i2": 500e-6, "v2": 0.1, "g2": 50e-6,
        "c1": 100e-15, "cc1": 100e-15, "c2": 200e-15, "cc2": 200e-15}


def test_open_loop_known_answer():
    # 1 mS / 10 uS times 5 mS / 50 uS is 80 dB; 10 uS on 200 fF and 50 uS on 400 fF
    gain_db, pole1, pole2 = open_loop(CARD)
    assert gain_db == pytest.approx(80.0, abs=1e-9)
    assert pole1 == pytest.approx(10e-6 / (2 * np.pi * 200e-15) / 1e6, rel=1e-12)
    assert pole2 == pytest.approx(50e-6 / (2 * np.pi * 400e-15) / 1e6, rel=1e-12)
    # halving g2 doubles the gain and halves the second pole only
    halved = open_loop({**CARD, "g2": 25e-6})
    assert halved[0] - gain_db == pytest.approx(6.02, abs=0.01)
    assert halved[1] == pytest.approx(pole1) and halved[2] == pytest.approx(pole2 / 2)


def test_open_loop_missing_parameter_fails():
    card = dict(CARD)
    del card["cc2"]
    with pytest.raises(MeasurementError, match="no cc2"):
        open_loop(card)
