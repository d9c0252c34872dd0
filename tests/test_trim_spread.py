"""Known-answer tests of the trim bench's mismatch statistics."""
import subprocess
import sys
from pathlib import Path

import pytest

from tools.mismatch import MismatchError, report

ROOT = Path(__file__).resolve().parent.parent


def make_run(folder, bandwidths, codes, corner="tt"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", f"bandwidth,{corner},9.95,MHz,schematic"]
    for number, bandwidth in enumerate(bandwidths, start=1):
        lines.append(f"bandwidth_mismatch,{corner} sample {number},{bandwidth},MHz,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for number, code in enumerate(codes, start=1):
        sample = spec / "trim" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"trim: search at {corner}\ncode = {code}\nbw_mhz = 9.9\n")
    return folder


def test_known_statistics(tmp_path):
    bandwidth, code, lines = report(make_run(tmp_path, [9.0, 10.0, 11.0], [10, 12, 17]), expected=3)
    assert bandwidth["mean"] == pytest.approx(10.0)
    assert bandwidth["sigma"] == pytest.approx(1.0)
    assert bandwidth["mean-3sigma"] == pytest.approx(7.0)
    assert bandwidth["mean+3sigma"] == pytest.approx(13.0)
    assert (bandwidth["min"], bandwidth["max"]) == (9.0, 11.0)
    assert code["mean"] == pytest.approx(13.0)
    assert code["sigma"] == pytest.approx(13 ** 0.5)
    assert (code["min"], code["max"]) == (10, 17)
    assert any(line.startswith("min") and "-10.00%" in line for line in lines)
    assert any(line.startswith("max") and "+10.00%" in line for line in lines)


def test_extremes_in_both_orders(tmp_path):
    rising, _, _ = report(make_run(tmp_path / "rising", [9.5, 10.4], [11, 13]))
    falling, code, _ = report(make_run(tmp_path / "falling", [10.4, 9.5], [13, 11]))
    assert (rising["min"], rising["max"]) == (falling["min"], falling["max"]) == (9.5, 10.4)
    assert (code["min"], code["max"]) == (11, 13)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        report(tmp_path)


def test_garbled_values_fail(tmp_path):
    run = make_run(tmp_path, [9.0, 10.0], [10, 12])
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("10.0,MHz", "ten,MHz"))
    with pytest.raises(MismatchError, match="not a number"):
        report(run)
    values.write_text("bandwidth_mismatch;tt sample 1;9.9\n")
    with pytest.raises(MismatchError, match="columns"):
        report(run)


def test_missing_or_garbled_code_fails(tmp_path):
    run = make_run(tmp_path, [9.0, 10.0], [10, 12])
    log = run / "spec" / "trim" / "tt_sample_2" / "command.log"
    log.write_text("trim: search at tt\ntrim: trim_done never rose\n")
    with pytest.raises(MismatchError, match="0 code lines"):
        report(run)
    log.unlink()
    with pytest.raises(MismatchError, match="missing"):
        report(run)


def test_short_run_fails(tmp_path):
    with pytest.raises(MismatchError, match="not 30"):
        report(make_run(tmp_path, [9.0, 10.0, 11.0], [10, 12, 17]), expected=30)


def test_command_exits_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, "tools/mismatch.py", str(tmp_path / "nothing")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
