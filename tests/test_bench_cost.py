"""Tests of the bench cost table."""
import os

import pytest

from tools.bench_cost import CostError, bench_of, costs, table


def run_pair(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    cmd, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    cmd.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_known_sums(tmp_path):
    run_pair(tmp_path / "spec" / "trim" / "tt", "search", 1000, 90)
    run_pair(tmp_path / "spec" / "trim" / "tt_sample_1", "command", 1000, 30)
    run_pair(tmp_path / "spec" / "supply" / "tt", "run", 2000, 12)
    run_pair(tmp_path / "faults" / "late_strobe" / "spec" / "logic" / "-", "command", 3000, 60)
    seconds, counts = costs(tmp_path)
    assert seconds == pytest.approx({"trim": 120, "supply": 12, "fault late_strobe": 60})
    assert counts == {"trim": 2, "supply": 1, "fault late_strobe": 1}
    text = table(seconds, counts)
    lines = text.splitlines()
    # the largest first, shares of the whole
    assert lines[1].split()[0] == "trim" and lines[1].endswith("62.5%")
    assert lines[2].startswith("fault late_strobe")
    assert lines[-1].split()[:3] == ["all", "4", "3.2"]


def test_unequal_benches_in_either_order(tmp_path):
    run_pair(tmp_path / "spec" / "a" / "tt", "run", 0, 10)
    run_pair(tmp_path / "spec" / "b" / "tt", "run", 0, 50)
    assert table(*costs(tmp_path)).splitlines()[1].startswith("b ")
    run_pair(tmp_path / "spec" / "a" / "ss_cold", "run", 0, 80)
    assert table(*costs(tmp_path)).splitlines()[1].startswith("a ")


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(CostError, match="not a folder"):
        costs(tmp_path / "none")
    with pytest.raises(CostError, match="holds no runs"):
        costs(tmp_path)
    run_pair(tmp_path / "spec" / "trim" / "tt", "search", 1000, 90)
    (tmp_path / "spec" / "trim" / "tt" / "search.log").unlink()
    with pytest.raises(CostError, match="did not finish"):
        costs(tmp_path)
    run_pair(tmp_path / "spec" / "trim" / "tt", "search", 1000, -5)
    with pytest.raises(CostError, match="older"):
        costs(tmp_path)


def test_run_outside_a_bench_fails():
    from pathlib import Path
    with pytest.raises(CostError):
        bench_of(Path("extract.log.cmd"))
    with pytest.raises(CostError):
        bench_of(Path("spec/trim.log.cmd"))
    assert bench_of(Path("drc/magic_drc.log.cmd")) == "check drc"
    assert bench_of(Path("cells/opamp/extract.log.cmd")) == "cell opamp"
    assert bench_of(Path("spec/trim/tt/search.log.cmd")) == "trim"
