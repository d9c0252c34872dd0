#!/usr/bin/env python3
"""Logic bench: the self-checking trim_sar testbench in Icarus."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
TESTBENCH = ROOT / "tests" / "logic" / "trim_sar_tb.sv"
SUMMARY_START = "trim_sar_tb: done"
SUMMARY = re.compile(r"trim_sar_tb: done, failures (\d+), reset unknowns (\d+)")


class LogicBenchError(Exception):
    pass


def read_summary(output):
    """Return (failures, reset unknowns) from the testbench's one summary line."""
    lines = [line.strip() for line in output.splitlines() if line.startswith(SUMMARY_START)]
    if len(lines) != 1:
        raise LogicBenchError(f"expected one summary line, found {len(lines)}")
    found = SUMMARY.fullmatch(lines[0])
    if not found:
        raise LogicBenchError(f"unreadable summary line: {lines[0]!r}")
    return int(found[1]), int(found[2])


def run_testbench(rtl, folder):
    """Compile rtl with the testbench, run it in folder and return its summary."""
    for source in (rtl, TESTBENCH):
        if not source.is_file():
            raise LogicBenchError(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # compile
    print(f"logic: compiling {rtl} with its testbench", file=sys.stderr, flush=True)
    image = folder / "trim_sar_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(TESTBENCH)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed:\n{compiled.stderr}")

    # run
    print("logic: running the testbench", file=sys.stderr, flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"logic: {line}", file=sys.stderr)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp exited with {run.returncode}")
    return read_summary(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="trim_sar source to test")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        failures, unknowns = run_testbench(args.rtl.resolve(), folder)
    except (LogicBenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
