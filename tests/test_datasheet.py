"""Tests of the datasheet plots and their computations."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from measure.response import MeasurementError, attenuation_db, bandwidth_3db, group_delay_spread
from measure.spectrum import im3_dbc
from tools.datasheet import (DatasheetError, bench_folder, density_nv, footnote, integrated_uv, load_response, main,
                             read_figures, read_limits, relative_db, spectrum_dbc)

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(5, 8, 121)
CORNERS = ("tt", "ss_cold", "ff_hot")


def write_table(path, columns):
    names = list(columns)
    rows = [" " + " ".join(f"{columns[name][k]:.10e}" for name in names) for k in range(len(columns[names[0]]))]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def bench_run(folder, bench, corner, figures):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"{bench}: search at {corner}\n"
                                     + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return run


def third_order(corner_hz, dc_db=2.0):
    return dc_db - 10 * np.log10(1 + (FREQ / corner_hz) ** 6)


def third_order_phase(corner_hz):
    normal = FREQ / corner_hz
    return -(np.arctan(normal) + np.arctan2(normal, 1 - normal ** 2))


def third_order_delay(corner_hz, freq):
    """Group delay of the Butterworth response of third_order."""
    normal = np.asarray(freq) / corner_hz
    return (1 / (1 + normal ** 2) + (1 + normal ** 2) / (1 - normal ** 2 + normal ** 4)) / (2 * np.pi * corner_hz)


def mode_response(corner_hz, stopband_hz, prefix):
    gain, phase = third_order(corner_hz), third_order_phase(corner_hz)
    bandwidth = bandwidth_3db(FREQ, gain)
    figures = {f"{prefix}bw_mhz": bandwidth / 1e6, f"{prefix}atten_db": attenuation_db(FREQ, gain, stopband_hz),
               f"{prefix}delay_spread_ns": group_delay_spread(FREQ, phase, 0.1e6, 0.85 * bandwidth) * 1e9}
    return {"frequency": FREQ, "gain": gain, "phase": phase}, figures


def trim_run(folder, corner, corner_hz=10e6, code=12):
    full, full_figures = mode_response(corner_hz, 20e6, "")
    half, half_figures = mode_response(corner_hz / 2, 10e6, "half_")
    run = bench_run(folder, "trim", corner, {"code": code, **full_figures, **half_figures})
    write_table(run / f"ac{code}.dat", full)
    write_table(run / f"ac{code}_half.dat", half)
    return folder


def two_tone(a1, a2, low_product, high_product, points=20000):
    time = np.linspace(0, 3e-6, points)
    value = (a1 * np.sin(2 * np.pi * 4e6 * time) + a2 * np.sin(2 * np.pi * 5e6 * time + 0.3)
             + low_product * np.sin(2 * np.pi * 3e6 * time + 1.0)
             + high_product * np.sin(2 * np.pi * 6e6 * time + 2.0))
    return time, value


def im3_run(folder, low_product=0.15e-3):
    time, value = two_tone(0.15, 0.15, low_product, 0.0)
    figures = {"code": 12, "im3_dbc": im3_dbc(time, value, 2e-6, 1e-6, 4e6, 5e6)}
    write_table(bench_run(folder, "im3", "tt", figures) / "tones.dat", {"time": time, "out": value})
    return folder


def noise_run(folder):
    freq = np.logspace(5, np.log10(20e6), 94)
    density = 60e-9 / np.sqrt(1 + (freq / 10e6) ** 6)
    figures = {"code": 12, "noise_uv": integrated_uv(freq, density), "resistor_noise_ratio": 1.0}
    write_table(bench_run(folder, "noise", "tt", figures) / "density.dat",
                {"frequency": freq, "onoise_spectrum": density})
    return folder


def mismatch_run(folder, samples=30):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    bandwidths = 10.0 + 0.05 * np.sin(np.arange(samples))
    lines = ["row,where,value,unit,netlist", "bandwidth,tt,10.0,MHz,extracted"]
    for number, bandwidth in enumerate(bandwidths, start=1):
        lines.append(f"bandwidth_mismatch,tt sample {number},{bandwidth:.4f},MHz,extracted")
        bench_run(folder, "trim", f"tt_sample_{number}", {"code": 11 + number % 3, "bw_mhz": bandwidth})
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def all_runs(folder):
    runs = {f"trim_{corner}": trim_run(folder / f"trim_{corner}", corner, 9.8e6 + 0.2e6 * k)
            for k, corner in enumerate(CORNERS)}
    runs["im3_tt"] = im3_run(folder / "im3_tt")
    runs["noise_tt"] = noise_run(folder / "noise_tt")
    runs["mismatch"] = mismatch_run(folder / "mismatch")
    return runs


def arguments(runs, out):
    return ["--response", *(str(runs[f"trim_{corner}"]) for corner in CORNERS), "--im3", str(runs["im3_tt"]),
            "--noise", str(runs["noise_tt"]), "--mismatch", str(runs["mismatch"]), "--out", str(out)]


def test_relative_gain_starts_at_zero():
    gain = relative_db(FREQ, third_order(10e6, dc_db=6.0))
    assert gain[0] == 0.0
    assert np.interp(10e6, FREQ, gain) == pytest.approx(-3.01, abs=0.05)
    assert np.interp(20e6, FREQ, gain) == pytest.approx(-18.1, abs=0.1)


def test_spectrum_in_dbc_against_the_stronger_tone():
    time, value = two_tone(0.15, 0.075, 0.15e-3, 0.0)
    freq, level = spectrum_dbc(time, value, 1e-6, 1e-6, (4e6, 5e6))
    assert freq[0] == pytest.approx(1e6)
    at = {round(f / 1e6): dbc for f, dbc in zip(freq, level) if f <= 7e6}
    assert at[4] == pytest.approx(0.0, abs=0.01)
    assert at[5] == pytest.approx(-6.02, abs=0.05)
    assert at[3] == pytest.approx(-60.0, abs=0.1)
    assert at[6] < -100


def test_spectrum_rejects_missing_tones_and_short_records():
    time, value = two_tone(0.15, 0.15, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        spectrum_dbc(time, np.zeros_like(value), 1e-6, 1e-6, (4e6, 5e6))
    with pytest.raises(MeasurementError):
        spectrum_dbc(time, value, 2.5e-6, 1e-6, (4e6, 5e6))
    with pytest.raises(MeasurementError):
        spectrum_dbc(time, value, 1e-6, 1e-6, (4.1e6, 5e6))


def test_density_and_integrated_noise():
    assert density_nv([12.87e-9, 0.0])[0] == pytest.approx(12.87)
    freq = np.linspace(0.1e6, 20e6, 200)
    assert integrated_uv(freq, np.full_like(freq, 10e-9)) == pytest.approx(44.61, abs=0.01)
    pole = np.logspace(5, np.log10(20e6), 200)
    density = 10e-9 / np.sqrt(1 + (pole / 1e6) ** 2)
    expected = 10e-9 * np.sqrt(1e6 * (np.arctan(20) - np.arctan(0.1))) * 1e6
    assert integrated_uv(pole, density) == pytest.approx(expected, rel=2e-3)


def test_noise_rejects_garbled_densities():
    freq = np.linspace(0.1e6, 20e6, 5)
    for density in ([1e-8, -1e-8, 1e-8, 1e-8, 1e-8], [1e-8, np.nan, 1e-8, 1e-8, 1e-8], [1e-8]):
        with pytest.raises(MeasurementError):
            integrated_uv(freq[:len(density)], density)
    with pytest.raises(MeasurementError):
        integrated_uv(freq[::-1], np.full(5, 1e-8))


def test_bench_folder_finds_the_one_corner(tmp_path):
    run = trim_run(tmp_path / "trim_ss_cold", "ss_cold")
    corner, folder = bench_folder(run, "trim")
    assert corner == "ss_cold"
    assert folder == run / "spec" / "trim" / "ss_cold"


def test_bench_folder_rejects_missing_and_mixed_runs(tmp_path):
    with pytest.raises(DatasheetError, match="run folder .* is missing"):
        bench_folder(tmp_path / "nothing", "trim")
    run = trim_run(tmp_path / "trim", "tt")
    with pytest.raises(DatasheetError, match="no im3 run"):
        bench_folder(run, "im3")
    trim_run(run, "ff_hot")
    with pytest.raises(DatasheetError, match="2 corner folders"):
        bench_folder(run, "trim")


def test_figures_of_a_failed_or_garbled_run(tmp_path):
    folder = bench_run(tmp_path, "trim", "tt", {"code": 12, "bw_mhz": 10.06})
    assert read_figures(folder, ["code", "bw_mhz"]) == {"code": 12, "bw_mhz": 10.06}
    (folder / "command.log").write_text("trim: search at tt\ntrim: trim_done never rose\n")
    with pytest.raises(DatasheetError, match="stopped before it printed its figures"):
        read_figures(folder, ["code"])
    (folder / "command.log").write_text("code = twelve\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_figures(folder, ["code"])
    (folder / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log is missing"):
        read_figures(folder, ["code"])


def test_limits_come_from_the_configuration(tmp_path):
    limits = read_limits("signoff/lowpass.toml")
    assert (limits["bandwidth_min"], limits["bandwidth_max"]) == (9.4, 10.6)
    assert limits["attenuation_min"] == 28
    assert (limits["half_bandwidth_min"], limits["half_bandwidth_max"]) == (4.7, 5.3)
    assert limits["half_attenuation_min"] == 28
    assert limits["im3_max"] == -50
    config = tmp_path / "lowpass.toml"
    config.write_text(f'include = "{ROOT / "signoff/opamp.limits.toml"}"\n')
    with pytest.raises(DatasheetError, match="no min"):
        read_limits(config)
    with pytest.raises(DatasheetError, match="missing"):
        read_limits(tmp_path / "nothing.toml")


def test_footnote_names_the_command():
    runs = [(corner, Path(f"build/datasheet/trim_{corner}")) for corner in CORNERS]
    assert footnote("signoff/lowpass.toml", "trim", runs, 0) == (
        "trim bench at C = tt, ss_cold, ff_hot: "
        "signoff sim signoff/lowpass.toml trim --corner C --samples 0 --out build/datasheet/trim_C")
    assert footnote("signoff/lowpass.toml", "trim", [("tt", Path("build/mismatch"))], 30) == (
        "trim bench at tt: signoff sim signoff/lowpass.toml trim --corner tt --samples 30 --out build/mismatch")


def test_plots_are_small_and_say_who_made_them(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    main(arguments(all_runs(tmp_path), out))
    names = sorted(path.name for path in out.iterdir())
    assert names == ["datasheet_group_delay.png", "datasheet_im3.png", "datasheet_mismatch.png", "datasheet_noise.png",
                     "datasheet_response.png"]
    for name in names:
        path = out / name
        print(f"checking {name}: {path.stat().st_size} bytes")
        assert path.stat().st_size < 80_000
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert image.text["Software"] == "tools/datasheet.py"
            assert "signoff sim signoff/lowpass.toml" in image.text["Source"]
            samples = "--samples 30" if name == "datasheet_mismatch.png" else "--samples 0"
            assert samples in image.text["Source"]


def test_both_modes_and_their_group_delay(tmp_path):
    entry, = load_response([trim_run(tmp_path / "trim_tt", "tt")])
    assert entry["code"] == 12
    for sweep, corner_hz, stopband_hz in zip(entry["modes"], (10e6, 5e6), (20e6, 10e6)):
        print(f"checking the {corner_hz / 1e6:g} MHz mode")
        assert sweep["bandwidth"] == pytest.approx(0.99914 * corner_hz, rel=1e-3)
        assert sweep["stopband"] == stopband_hz
        assert sweep["attenuation"] == pytest.approx(18.1, abs=0.1)

        # check the flat delay of 2 / (2 pi fc) at low frequency and the spread up to 0.85 f3
        assert sweep["delay"][0] == pytest.approx(2 / (2 * np.pi * corner_hz), rel=1e-3)
        assert sweep["delay_freq"][0] >= 0.1e6
        assert 0.8 * sweep["bandwidth"] <= sweep["delay_freq"][-1] <= 0.85 * sweep["bandwidth"]
        band = np.linspace(0.1e6, 0.85 * sweep["bandwidth"], 10_000)
        expected = np.ptp(third_order_delay(corner_hz, band))
        assert sweep["spread"] == pytest.approx(expected, rel=0.01)
        assert sweep["delay"].max() - sweep["delay"].min() == sweep["spread"]


def test_delay_band_short_of_the_named_band_fails(tmp_path, monkeypatch):
    # ten points a decade leave the last midpoint below 0.85 f3 at 0.71 f3 in both modes
    monkeypatch.setattr(sys.modules[__name__], "FREQ", np.logspace(5, 8, 31))
    with pytest.raises(DatasheetError, match="last midpoint lies at 0.70[0-9] f3, short of the 0.8 f3"):
        load_response([trim_run(tmp_path / "trim_tt", "tt")])


def test_missing_half_bandwidth_response_fails(tmp_path):
    runs = all_runs(tmp_path)
    folder = runs["trim_ss_cold"] / "spec" / "trim" / "ss_cold"
    (folder / "ac12_half.dat").unlink()
    with pytest.raises(SystemExit, match="ac12_half.dat is missing"):
        main(arguments(runs, tmp_path))

    # try a sweep from before the phase column
    write_table(folder / "ac12_half.dat", {"frequency": FREQ, "gain": third_order(4.95e6)})
    with pytest.raises(SystemExit, match="ac12_half.dat holds no phase column"):
        main(arguments(runs, tmp_path))


def test_missing_delay_figure_fails(tmp_path):
    runs = all_runs(tmp_path)
    log = runs["trim_ff_hot"] / "spec" / "trim" / "ff_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("half_delay_spread_ns")))
    with pytest.raises(SystemExit, match="holds no half_delay_spread_ns"):
        main(arguments(runs, tmp_path))


@pytest.mark.parametrize("name, scale", [("half_bw_mhz", 1.0), ("half_delay_spread_ns", 1.05),
                                         ("delay_spread_ns", 0.97)])
def test_disagreeing_mode_figure_fails(tmp_path, name, scale):
    runs = all_runs(tmp_path)
    folder = runs["trim_tt"] / "spec" / "trim" / "tt"
    if name == "half_bw_mhz":
        table, _ = mode_response(5.2e6, 10e6, "half_")
        write_table(folder / "ac12_half.dat", table)
    else:
        # scale the phase only, so that the bandwidth and attenuation still agree
        path = folder / ("ac12_half.dat" if name.startswith("half_") else "ac12.dat")
        corner_hz = 4.9e6 if name.startswith("half_") else 9.8e6
        write_table(path, {"frequency": FREQ, "gain": third_order(corner_hz),
                           "phase": scale * third_order_phase(corner_hz)})
    with pytest.raises(SystemExit, match=f"ac12(_half)?.dat: {name} is .* not one run"):
        main(arguments(runs, tmp_path))


def test_missing_run_writes_nothing(tmp_path):
    runs = all_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    (out / "datasheet_response.png").write_bytes(b"old plot")
    (runs["noise_tt"] / "spec" / "noise" / "tt" / "density.dat").unlink()
    with pytest.raises(SystemExit, match="density.dat is missing"):
        main(arguments(runs, out))
    assert sorted(path.name for path in out.iterdir()) == ["datasheet_response.png"]
    assert (out / "datasheet_response.png").read_bytes() == b"old plot"


def test_waveform_of_another_run_fails(tmp_path):
    runs = all_runs(tmp_path)
    other = im3_run(tmp_path / "other", low_product=1.5e-3)
    (runs["im3_tt"] / "spec" / "im3" / "tt" / "tones.dat").write_bytes(
        (other / "spec" / "im3" / "tt" / "tones.dat").read_bytes())
    with pytest.raises(SystemExit, match="not one run"):
        main(arguments(runs, tmp_path))


def test_short_mismatch_run_fails(tmp_path):
    runs = all_runs(tmp_path)
    runs["mismatch"] = mismatch_run(tmp_path / "short", samples=8)
    with pytest.raises(SystemExit, match="8 samples .* not 30"):
        main(arguments(runs, tmp_path))


def test_command_exits_with_a_message(tmp_path):
    runs = all_runs(tmp_path)
    runs["trim_tt"] = tmp_path / "nothing"
    result = subprocess.run([sys.executable, "tools/datasheet.py", *arguments(runs, tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nothing is missing" in result.stderr
