"""Logic bench on the RTL, on planted faults and on bad testbench output."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import LogicBenchError, read_summary

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
FAULTS = ["late_strobe", "inverted_decision"]
FIGURE = re.compile(r"^(failures|reset_unknowns) = (\d+)$", re.MULTILINE)


def run_bench(rtl, folder):
    """Run the logic bench as signoff does, on the given RTL file."""
    print(f"test_logic: bench on {rtl}", flush=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    return subprocess.run([sys.executable, str(BENCH), "--rtl", str(rtl)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    assert set(found) == {"failures", "reset_unknowns"}, result.stdout
    return {name: int(value) for name, value in found.items()}


def copy_rtl(folder):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "trim_sar.sv", folder / "rtl" / "trim_sar.sv")
    return folder / "rtl" / "trim_sar.sv"


def test_clean_rtl_passes(tmp_path):
    rtl = copy_rtl(tmp_path)
    result = figures(run_bench(rtl, tmp_path))
    assert result == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails(tmp_path, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")

    # plant the fault in a copy, as signoff does
    rtl = copy_rtl(tmp_path)
    clean = rtl.read_text()
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    assert rtl.read_text() != clean

    result = figures(run_bench(rtl, tmp_path))
    assert result["failures"] > 0
    assert (ROOT / "rtl" / "trim_sar.sv").read_text() == clean


def test_summary_read():
    output = "trim_sar_tb: every code\nFAIL at 3.0 ns: x\ntrim_sar_tb: done, failures 7, reset unknowns 2\n"
    assert read_summary(output) == (7, 2)


@pytest.mark.parametrize("output", [
    "",
    "trim_sar_tb: every code\n",
    "trim_sar_tb: done, failures 0\n",
    "trim_sar_tb: done, failures x, reset unknowns 0\n",
    "trim_sar_tb: done, failures -1, reset unknowns 0\n",
    "trim_sar_tb: done, failures 0, reset unknowns 0 and more\n",
    "trim_sar_tb: done, failures 0, reset unknowns 0\ntrim_sar_tb: done, failures 0, reset unknowns 0\n",
])
def test_garbled_summary_fails(output):
    with pytest.raises(LogicBenchError):
        read_summary(output)


def test_missing_summary_fails_the_bench(tmp_path):
    # Stop the simulation before the testbench prints its summary.
    stub = tmp_path / "trim_sar.sv"
    stub.write_text(
        "`timescale 1ns / 1ps\n"
        "module trim_sar (input logic clk, rst_n, en, trim_start, comp_out, input logic [4:0] fuse_code,\n"
        "  input logic fuse_valid, output logic trim_en, replica_reset, comp_az, comp_strobe, trim_done,\n"
        "  output logic [4:0] trim_code, filter_code);\n"
        "  initial #10 $finish;\n"
        "endmodule\n")
    result = run_bench(stub, tmp_path)
    assert result.returncode != 0
    assert "summary" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_fails_the_bench(tmp_path):
    result = run_bench(tmp_path / "nothing.sv", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "failures =" not in result.stdout
