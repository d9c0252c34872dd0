#!/usr/bin/env python3
"""Mismatch statistics of the trim bench."""
import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

NOMINAL_MHZ = 10.0
BANDWIDTH_ROW = "bandwidth_mismatch"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
CODE = re.compile(r"^code = (\S+)\s*$", re.MULTILINE)


class MismatchError(Exception):
    pass


def read_bandwidths(run):
    """Bandwidth in MHz of each sample, from the values that signoff wrote."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MismatchError(f"{path}: no row, where and value columns")
        bandwidths = {}
        for line in reader:
            if line["row"] != BANDWIDTH_ROW:
                continue
            found = SAMPLE.match(line["where"] or "")
            if not found:
                raise MismatchError(f"{path}: {BANDWIDTH_ROW} at '{line['where']}' is not a sample")
            try:
                bandwidths[(found.group(1), int(found.group(2)))] = float(line["value"])
            except (TypeError, ValueError):
                raise MismatchError(f"{path}: '{line['value']}' is not a number") from None
    if not bandwidths:
        raise MismatchError(f"{path} holds no {BANDWIDTH_ROW} sample")
    return bandwidths


def read_codes(run, samples):
    """Searched code of each sample, from the figures that its trim run printed."""
    codes = {}
    for corner, number in samples:
        path = Path(run) / "spec" / "trim" / f"{corner}_sample_{number}" / "command.log"
        if not path.is_file():
            raise MismatchError(f"{path} is missing")
        found = CODE.findall(path.read_text())
        if len(found) != 1:
            raise MismatchError(f"{path}: {len(found)} code lines, not 1")
        try:
            codes[(corner, number)] = int(found[0])
        except ValueError:
            raise MismatchError(f"{path}: code '{found[0]}' is not an integer") from None
    return codes


def summary(values):
    if len(values) < 2:
        raise MismatchError(f"{len(values)} sample, at least 2 are needed for a sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "mean-3sigma": mean - 3 * sigma, "mean+3sigma": mean + 3 * sigma,
            "min": min(values), "max": max(values)}


def report(run, expected=None):
    """Statistics of bandwidth and code, and the lines that print them."""
    bandwidths = read_bandwidths(run)
    if expected is not None and len(bandwidths) != expected:
        raise MismatchError(f"{len(bandwidths)} samples in {run}, not {expected}")
    codes = read_codes(run, sorted(bandwidths))
    bandwidth = summary(list(bandwidths.values()))
    code = summary([float(value) for value in codes.values()])
    lines = [f"{len(bandwidths)} samples in {run}",
             f"{'':12} {'bw_mhz':>9} {'vs 10 MHz':>10} {'code':>7}"]
    for key in bandwidth:
        if key == "sigma":
            percent = f"{bandwidth[key] / NOMINAL_MHZ * 100:9.2f}%"
        else:
            percent = f"{(bandwidth[key] / NOMINAL_MHZ - 1) * 100:+9.2f}%"
        lines.append(f"{key:12} {bandwidth[key]:9.4f} {percent} {code[key]:7.2f}")
    return bandwidth, code, lines


def main():
    parser = argparse.ArgumentParser(description="Bandwidth and code statistics of a trim run with samples.")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, help="number of samples that the run must hold")
    args = parser.parse_args()
    print(f"mismatch: reading {args.run}", flush=True)
    try:
        _, _, lines = report(args.run, args.samples)
    except MismatchError as error:
        sys.exit(f"mismatch: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
