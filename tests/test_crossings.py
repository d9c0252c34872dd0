"""Tests of the crossing table."""
import tomllib
from pathlib import Path

from tools.crossings import EXPECTED, EXTRA_CORNERS, collect, complete_lines, write_limits_copy

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"spec": [
    {"name": "bandwidth", "figure": "trim.bw_mhz", "min": 9.4, "max": 10.6},
    {"name": "bandwidth_mismatch", "figure": "trim.bw_mhz", "min": 9.4, "max": 10.6, "samples": 8},
    {"name": "startup", "figure": "startup.cm_error_mv", "max": 50},
]}
HALF = ("half_bw_mhz=5.3, half_ratio=0.5, half_atten_db=40, half_ripple_db=0.5, half_delay_spread_ns=70, ")
TRIM = ("trim ss_hot_high: code=3, bw_mhz=10.7, atten_db=40, ripple_db=0.5, delay_spread_ns=35, untrimmed_bw_mhz=8, "
        "untrimmed_error_pct=-20, " + HALF + "window_ns=100, vref_window_mv=400, vref_strobe_mv=400, replica_tau_ns=99, "
        "vref_kick_mv=80, vref_margin_ns=140")
MISMATCH = ("trim ss_hot_high mismatch: code=0..4(sigma 1.5), bw_mhz=9.8..10.2(sigma 0.1), atten_db=40..41(sigma 0.3), "
            "ripple_db=0.5, delay_spread_ns=35, untrimmed_bw_mhz=8, untrimmed_error_pct=-20, " + HALF +
            "window_ns=100, vref_window_mv=400, vref_strobe_mv=400, replica_tau_ns=99, vref_kick_mv=80, vref_margin_ns=140")
ROWS = ("row bandwidth, missed on the schematic: 10.7 MHz (at least 9.4, at most 10.6) at ss_hot_high\n"
        "row bandwidth_mismatch, met on the schematic: 9.8 MHz (at least 9.4, at most 10.6) at ss_hot_high sample 2")


def by_key(results):
    return {(r.where, r.bench, r.figure): r for r in results}


def test_figures_ranges_and_verdicts():
    results, crashed = collect("ss_hot_high", "\n".join([TRIM, MISMATCH, ROWS]), ["trim"], LIMITS, samples=True)
    table = by_key(results)
    assert not crashed
    assert table[("ss_hot_high", "trim", "bw_mhz")].status == "MISSED bandwidth"
    assert table[("ss_hot_high mismatch", "trim", "bw_mhz")].status == "met"
    spread = table[("ss_hot_high mismatch", "trim", "bw_mhz")]
    assert (spread.least, spread.greatest, spread.sigma) == ("9.8", "10.2", "0.1")
    assert table[("ss_hot_high", "trim", "code")].status == "met code range 1 to 30"
    assert table[("ss_hot_high mismatch", "trim", "code")].status == "MISSED code range 1 to 30"


def test_code_at_the_top_of_the_range_misses():
    text = TRIM.replace("code=3", "code=31")
    results, _ = collect("ff_cold_low", text, ["trim"], LIMITS, samples=False)
    assert by_key(results)[("ss_hot_high", "trim", "code")].status == "MISSED code range 1 to 30"
    results, _ = collect("ff_cold_low", text + "\n" + MISMATCH.replace("code=0..4", "code=27..30"), ["trim"],
                         LIMITS, samples=True)
    table = by_key(results)
    assert table[("ss_hot_high", "trim", "code")].status.startswith("MISSED")
    assert table[("ss_hot_high mismatch", "trim", "code")].status.startswith("met")


def test_crash_and_unmade_figures_fail():
    text = ("startup ss_cold: ngspice: Error: unknown subckt: xfoo, Simulation interrupted due to error!\n"
            "row startup, not measured: 1 of 1 runs gave no value\n"
            "comparator ss_cold: flip_mv=0.75, delay_ns=0.53")
    results, crashed = collect("ss_cold", text, ["startup", "comparator"], LIMITS, samples=False)
    table = by_key(results)
    assert crashed
    assert table[("ss_cold", "startup", "-")].status.startswith("FAIL crashed: ngspice: Error")
    assert table[("nominal", "startup", "cm_error_mv")].status == "FAIL not made"
    assert table[("ss_cold", "comparator", "flip_mv")].least == "0.75"


def test_a_missing_mismatch_run_fails():
    results, crashed = collect("ss_hot_high", TRIM, ["trim"], LIMITS, samples=True)
    assert crashed
    unmade = [r.figure for r in results if r.status == "FAIL not made"]
    assert unmade == EXPECTED["trim"]


def test_limits_copy_adds_the_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = write_limits_copy(tmp_path)
    limits = tomllib.loads((tmp_path / "lowpass.limits.toml").read_text())
    names = [corner["name"] for corner in limits["corner"]]
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert names[3:] == list(EXTRA_CORNERS)
    assert tomllib.loads(config.read_text())["include"] == str(tmp_path / "lowpass.limits.toml")


def write_log(folder, bench, corner, text):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_a_cut_line_is_completed_from_the_log(tmp_path):
    write_log(tmp_path, "startup", "ss_cold", "Circuit: x\ncm_int1 = 1.5\ncm_error_mv = 1.25\ncm_error_mv = 2.5\n")
    output = "startup ss_cold: cm_int1=1.5, cm_error_mv=1.25 and 1 more\nrow startup, met: 2.5 mV at ss_cold"
    completed = complete_lines(output, tmp_path)
    assert completed.splitlines()[0] == "startup ss_cold: cm_int1=1.5, cm_error_mv=1.25, cm_error_mv=2.5"
    results, crashed = collect("ss_cold", completed, ["startup"], LIMITS, samples=False)
    assert not crashed
    assert [r.least for r in results if r.figure == "cm_error_mv"] == ["1.25", "2.5"]


def test_a_cut_line_without_its_log_fails(tmp_path):
    output = "startup ss_cold: cm_int1=1.5, cm_error_mv=1.25 and 1 more"
    assert complete_lines(output, tmp_path) == output
    _, crashed = collect("ss_cold", complete_lines(output, tmp_path), ["startup"], LIMITS, samples=False)
    assert crashed
