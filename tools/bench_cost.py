#!/usr/bin/env python3
"""Time that each bench of a signoff run took, summed over its runs.

signoff writes NAME.log.cmd as a simulation starts and NAME.log as it ends, one pair per deck or
command run, in a folder under the bench's name. A run is one ngspice or Python process on one
thread, so the sum of its runs' times is the bench's CPU time, as near as the machine's other load
allows. Runs under a fault's folder are summed under the fault's name, and a cell's extraction
and LVS under the cell's.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


MARKERS = {"faults": "fault ", "cells": "cell ", "spec": ""}


def bench_of(relative):
    """The bench, fault or cell that a run's folder belongs to: the folder after faults/, cells/ or spec/.

    A run in another folder of the run's top level (drc/, lvs/, pex/ in a cell's configuration) counts
    under that check's name.
    """
    parts = relative.parts
    for marker, prefix in MARKERS.items():
        if marker in parts[:-1]:
            index = parts.index(marker)
            if index + 2 < len(parts):
                return prefix + parts[index + 1]
    if len(parts) >= 2 and parts[0] not in MARKERS:
        return "check " + parts[0]
    raise CostError(f"{relative} lies under no folder of the run")


def costs(run):
    """Seconds and run count per bench, from the .log.cmd and .log pairs under run."""
    run = Path(run)
    if not run.is_dir():
        raise CostError(f"{run} is not a folder")
    seconds, counts = defaultdict(float), defaultdict(int)
    for start in sorted(run.rglob("*.log.cmd")):
        end = start.with_name(start.name[:-len(".cmd")])
        if not end.is_file():
            raise CostError(f"{end} is missing: the run did not finish")
        took = end.stat().st_mtime - start.stat().st_mtime
        if took < 0:
            raise CostError(f"{end} is older than {start.name}")
        bench = bench_of(start.relative_to(run))
        seconds[bench] += took
        counts[bench] += 1
    if not seconds:
        raise CostError(f"{run} holds no runs (no .log.cmd file)")
    return dict(seconds), dict(counts)


def table(seconds, counts):
    total = sum(seconds.values())
    lines = [f"{'bench':<28} {'runs':>5} {'minutes':>8} {'share':>6}"]
    for bench in sorted(seconds, key=lambda name: (-seconds[name], name)):
        lines.append(f"{bench:<28} {counts[bench]:>5} {seconds[bench] / 60:>8.1f} {seconds[bench] / total:>6.1%}")
    lines.append(f"{'all':<28} {sum(counts.values()):>5} {total / 60:>8.1f} {1:>6.1%}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="signoff run folders, such as build/signoff/lowpass")
    args = parser.parse_args()
    try:
        for run in args.runs:
            print(f"{run}:")
            print(table(*costs(run)))
    except CostError as error:
        sys.exit(f"bench_cost: {error}")


if __name__ == "__main__":
    main()
