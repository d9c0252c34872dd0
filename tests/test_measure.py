"""Known-answer tests of the measurements."""
import numpy as np
import pytest

from measure import ngspice
from measure.loop import phase_margin, tian_loop_gain
from measure.response import (MeasurementError, attenuation_db, bandwidth_3db, group_delay_spread,
                              passband_ripple_db)
from measure.spectrum import im3_dbc, tone_amplitudes

FREQ = np.logspace(5, 8, 601)


def first_order(corner):
    return -10 * np.log10(1 + (FREQ / corner) ** 2)


def test_bandwidth_of_a_single_pole():
    assert bandwidth_3db(FREQ, first_order(10e6)) == pytest.approx(10e6 * 0.99763, rel=2e-3)


def test_bandwidth_is_relative_to_the_low_frequency_gain():
    assert bandwidth_3db(FREQ, first_order(5e6) + 6.0) == pytest.approx(5e6 * 0.99763, rel=2e-3)


def test_bandwidth_rejects_a_flat_response():
    with pytest.raises(MeasurementError):
        bandwidth_3db(FREQ, np.zeros_like(FREQ))


def test_attenuation_of_a_single_pole():
    assert attenuation_db(FREQ, first_order(10e6), 20e6) == pytest.approx(6.99, abs=0.02)


def test_attenuation_sign_follows_a_gain():
    rising = 10 * np.log10(1 + (FREQ / 10e6) ** 2)
    assert attenuation_db(FREQ, rising, 20e6) == pytest.approx(-6.99, abs=0.02)


def test_ripple_of_a_known_wave():
    # 0.3 dB sine in log frequency, four whole periods between 0.1 and 10 MHz
    wave = 0.3 * np.sin(4 * np.pi * np.log10(FREQ / 1e5))
    assert passband_ripple_db(FREQ, wave, 10e6 / 0.85) == pytest.approx(0.6, abs=0.01)


def test_ripple_ends_at_the_band_edge():
    # A second-order low-pass with Q 1 peaks at +1.249 dB (0.707 f0), and f3 is 1.272 f0. At the
    # band edge, 1.081 f0, it reads -0.781 dB, so the ripple is 2.030 dB.
    f0 = 10e6
    s = 1j * FREQ / f0
    gain = 20 * np.log10(abs(1 / (s * s + s + 1)))
    assert passband_ripple_db(FREQ, gain, 1.272 * f0) == pytest.approx(2.030, abs=0.01)
    # below the peak only the rise counts: +0.627 dB at 0.4 f0
    assert passband_ripple_db(FREQ, gain, 0.4 * f0 / 0.85) == pytest.approx(0.627, abs=0.005)


def test_ripple_rejects_a_band_outside_the_sweep():
    with pytest.raises(MeasurementError):
        passband_ripple_db(FREQ, first_order(10e6), 200e6)
    with pytest.raises(MeasurementError):
        passband_ripple_db(FREQ, first_order(10e6), 10e6, low=20e6)
    garbled = first_order(10e6)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        passband_ripple_db(FREQ, garbled, 10e6)


def test_group_delay_of_a_single_pole():
    pole = 10e6
    lag = -np.arctan(FREQ / pole)
    delay = lambda f: 1 / (2 * np.pi * pole) / (1 + (f / pole) ** 2)
    assert group_delay_spread(FREQ, lag, 0.1e6, 10e6) == pytest.approx(delay(0.1e6) - delay(10e6), rel=0.02)
    # a lead gives a negative delay of the same spread, and a delay is never read as its half
    assert group_delay_spread(FREQ, -lag, 0.1e6, 10e6) == pytest.approx(delay(0.1e6) - delay(10e6), rel=0.02)
    assert group_delay_spread(FREQ, 2 * lag, 0.1e6, 10e6) == pytest.approx(2 * (delay(0.1e6) - delay(10e6)), rel=0.02)


def test_group_delay_rejects_a_narrow_band_and_garbled_phase():
    with pytest.raises(MeasurementError):
        group_delay_spread(FREQ, -np.arctan(FREQ / 10e6), 5e6, 5.001e6)
    with pytest.raises(MeasurementError):
        group_delay_spread(FREQ[:-1], -np.arctan(FREQ / 10e6), 0.1e6, 10e6)


def test_response_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        bandwidth_3db(FREQ[:10], first_order(10e6))
    with pytest.raises(MeasurementError):
        bandwidth_3db(FREQ[::-1], first_order(10e6))
    garbled = first_order(10e6)
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        attenuation_db(FREQ, garbled, 20e6)
    with pytest.raises(MeasurementError):
        attenuation_db(FREQ, first_order(10e6), 200e6)


def two_tone(a1, a2, low_product, high_product, points=20000):
    time = np.linspace(0, 3e-6, points)
    value = (a1 * np.sin(2 * np.pi * 4e6 * time) + a2 * np.sin(2 * np.pi * 5e6 * time + 0.3)
             + low_product * np.sin(2 * np.pi * 3e6 * time + 1.0)
             + high_product * np.sin(2 * np.pi * 6e6 * time + 2.0) + 0.75)
    return time, value


def test_tone_amplitudes_are_peak_values():
    time, value = two_tone(0.15, 0.1, 0.0, 0.0)
    low, high = tone_amplitudes(time, value, 1e-6, 1e-6, [4e6, 5e6])
    assert low == pytest.approx(0.15, rel=1e-3)
    assert high == pytest.approx(0.1, rel=1e-3)


def test_im3_known_answer():
    time, value = two_tone(0.15, 0.15, 0.15e-3, 0.0)
    assert im3_dbc(time, value, 1e-6, 1e-6, 4e6, 5e6) == pytest.approx(-60.0, abs=0.1)


def test_im3_picks_the_worse_product_in_both_orders():
    time, value = two_tone(0.15, 0.15, 0.15e-3, 0.15e-2)
    assert im3_dbc(time, value, 1e-6, 1e-6, 4e6, 5e6) == pytest.approx(-40.0, abs=0.1)
    time, value = two_tone(0.15, 0.15, 0.15e-2, 0.15e-3)
    assert im3_dbc(time, value, 1e-6, 1e-6, 5e6, 4e6) == pytest.approx(-40.0, abs=0.1)


def test_im3_rejects_missing_or_garbled_records():
    time, value = two_tone(0.15, 0.15, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        im3_dbc(time, value, 2.5e-6, 1e-6, 4e6, 5e6)
    with pytest.raises(MeasurementError):
        im3_dbc(time, value, 1e-6, 1e-6, 4.1e6, 5e6)
    with pytest.raises(MeasurementError):
        im3_dbc(time[:1], value[:1], 0, 1e-6, 4e6, 5e6)
    with pytest.raises(MeasurementError):
        im3_dbc(time, np.zeros_like(value), 1e-6, 1e-6, 4e6, 5e6)


def two_pole_loop(dc_gain, first_pole, second_pole):
    s = 2j * np.pi * FREQ
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_phase_margin_of_a_two_pole_loop():
    # |T| = 1 at 42.5 MHz, where the poles take 89.9 and 64.8 degrees
    margin, crossover = phase_margin(FREQ, two_pole_loop(1000, 1e5, 20e6))
    assert crossover == pytest.approx(42.5e6, rel=0.01)
    assert margin == pytest.approx(25.3, abs=0.3)


def test_phase_margin_follows_the_second_pole():
    low, _ = phase_margin(FREQ, two_pole_loop(1000, 1e5, 20e6))
    high, _ = phase_margin(FREQ, two_pole_loop(1000, 1e5, 200e6))
    assert high > low + 30


def test_phase_margin_of_positive_feedback_is_negative():
    margin, _ = phase_margin(FREQ, -two_pole_loop(1000, 1e5, 20e6))
    assert margin == pytest.approx(25.3 - 180, abs=0.3)


def test_phase_margin_ignores_the_phase_below_crossover():
    # a loop through a second integrator starts at -90 degrees
    s = 2j * np.pi * FREQ
    loop = two_pole_loop(1000, 1e5, 20e6) * (1 + 2 * np.pi * 1e6 / s)
    margin, _ = phase_margin(FREQ, loop)
    assert margin == pytest.approx(24.0, abs=0.3)


def test_phase_margin_picks_the_worse_crossover_in_both_orders():
    freq = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    magnitude = np.array([4.0, 0.5, 4.0, 4.0, 0.5, 0.5])
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.array([first, first, first, second, second, second])
        margin, crossover = phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(30.0)
        assert crossover == pytest.approx(1.587e6 if first == -150.0 else 4.642e6, rel=0.01)


def test_phase_margin_rejects_no_crossover_and_garbled_input():
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, two_pole_loop(0.5, 1e5, 20e6))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, two_pole_loop(1e9, 1e9, 2e9))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ[::-1], two_pole_loop(1000, 1e5, 20e6))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ[:-1], two_pole_loop(1000, 1e5, 20e6))


def test_tian_recovers_a_known_loop():
    # probe between an amplifier output (Thevenin: -T0*v_load through Rout) and a load Zload
    s = 2j * np.pi * FREQ
    loop = two_pole_loop(200, 1e6, 50e6)
    r_out = 100.0
    z_load = 1 / (s * 1e-12 + 1 / 2e3)
    # solve both runs: v_drive = -loop*v_load - r_out*i_out, v_drive - v_load = vs, current i into load
    def solve(vs, inject):
        # unknowns v_drive, v_load, i (through the series source, drive to load)
        a = np.zeros((len(s), 3, 3), dtype=complex)
        b = np.zeros((len(s), 3, 1), dtype=complex)
        a[:, 0, 0] = 1
        a[:, 0, 1] = -1
        b[:, 0, 0] = vs
        a[:, 1, 1] = 1
        a[:, 1, 2] = -z_load
        # amplifier output node: current out of source into drive node = i - inject
        a[:, 2, 0] = 1
        a[:, 2, 1] = loop
        a[:, 2, 2] = r_out
        b[:, 2, 0] = r_out * inject
        x = np.linalg.solve(a, b)
        return x[:, 0, 0], x[:, 2, 0]
    v1, i1 = solve(1.0, 0.0)
    v2, i2 = solve(0.0, 1.0)
    expected = loop * z_load / (z_load + r_out)
    measured = tian_loop_gain(v1, i1, v2, i2)
    assert np.max(np.abs(measured - expected) / np.abs(expected)) < 1e-9


def test_tian_rejects_unequal_runs():
    with pytest.raises(MeasurementError):
        tian_loop_gain([1, 2], [1, 2], [1, 2, 3], [1, 2, 3])
    with pytest.raises(MeasurementError):
        tian_loop_gain([1, np.nan], [1, 2], [1, 2], [1, 2])


def test_read_table_pairs_complex_columns(tmp_path):
    table = tmp_path / "loop.dat"
    table.write_text(" frequency vt vt it it\n 1e4 2.0 -0.5 1e-4 3e-4\n 2e4 1.5 -1.0 2e-4 4e-4\n")
    columns = ngspice.read_table(table, complex_columns=True)
    assert columns["vt"][0] == complex(2.0, -0.5)
    assert columns["it"][1] == complex(2e-4, 4e-4)


def test_read_table_rejects_a_short_row(tmp_path):
    table = tmp_path / "loop.dat"
    table.write_text(" frequency vt vt\n 1e4 2.0 -0.5\n 2e4 1.5\n")
    with pytest.raises(MeasurementError):
        ngspice.read_table(table, complex_columns=True)


def test_third_order_intercept():
    from measure.spectrum import third_order_intercept
    amplitudes = [0.05, 0.1, 0.15]
    im3 = [40 * np.log10(a / 0.9) for a in amplitudes]
    intercept, slope = third_order_intercept(amplitudes, im3)
    assert intercept == pytest.approx(0.9, rel=1e-9)
    assert slope == pytest.approx(2.0, rel=1e-9)
    # reversed order gives the same answer; a 6 dB lower IM3 doubles the intercept's square
    intercept, _ = third_order_intercept(amplitudes[::-1], [x - 6 for x in im3[::-1]])
    assert intercept == pytest.approx(0.9 * 10 ** (3 / 20), rel=1e-9)


def test_third_order_intercept_bad_input():
    from measure.spectrum import third_order_intercept
    with pytest.raises(MeasurementError):
        third_order_intercept([0.1], [-80])
    with pytest.raises(MeasurementError):
        third_order_intercept([0.1, 0.2], [-80])
    with pytest.raises(MeasurementError):
        third_order_intercept([0.1, -0.2], [-80, -70])
    with pytest.raises(MeasurementError):
        third_order_intercept([0.1, 0.2], [-80, float("nan")])
