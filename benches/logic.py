#!/usr/bin/env python3
"""Logic bench: the self-checking trim_sar testbench in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_sar.sv", ROOT / "tests" / "logic" / "trim_sar_tb.sv"]
SUMMARY = re.compile(r"^trim_sar_tb: done, failures (\d+), reset unknowns (\d+)$", re.MULTILINE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            sys.exit(f"logic: {source} is missing")

    # compile and run the testbench
    print("logic: compiling trim_sar and its testbench", file=sys.stderr, flush=True)
    image = folder / "trim_sar_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic: iverilog failed:\n{compiled.stderr}")
    print("logic: running the testbench", file=sys.stderr, flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"logic: {line}", file=sys.stderr)

    # the testbench's own summary is the only result
    found = SUMMARY.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        sys.exit(f"logic: the testbench did not finish with one summary line (exit {run.returncode})")
    failures, unknowns = map(int, found[0])
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
