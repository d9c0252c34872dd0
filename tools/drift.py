#!/usr/bin/env python3
"""Drift of a single trim over temperature, on the fitted opamp model."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.trim import NOMINAL_BANDWIDTH, response  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from benches.model import osdi_init  # noqa: E402
from tools.im3_amplitude import searched_code  # noqa: E402


def temperature(run):
    found = re.findall(r"^\.temp ([-+0-9.eE]+)\s*$", (Path(run) / "header.spice").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{run}/header.spice sets {len(found)} temperatures, not one")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("search", help="model bench run at the temperature of the search")
    parser.add_argument("hold", nargs="+", help="model bench runs at the temperatures where the code is held")
    parser.add_argument("--out", required=True, help="folder for this record's decks")
    args = parser.parse_args()
    init = osdi_init(Path.cwd())

    code = searched_code(args.search)
    print(f"Single trim: code {code} searched at {temperature(args.search):g} C on transistors, "
          "then held; bandwidth from AC with model opamps fitted at each temperature", flush=True)
    print("| Temperature (C) | Bandwidth at the held code (MHz) | Drift | Code searched there | "
          "Bandwidth at that code (MHz) |", flush=True)
    print("|---|---|---|---|---|", flush=True)
    reference = None
    for run in [args.search, *args.hold]:
        celsius = temperature(run)
        own = searched_code(run)
        env = ngspice.Environment.from_run(run, Path(args.out) / f"temp{celsius:g}")
        figures = response(env, [(each, 0) for each in sorted({code, own})], init=init)
        held, retrimmed = figures[code, 0].bandwidth, figures[own, 0].bandwidth
        if reference is None:
            reference = held
        print(f"| {celsius:g} | {held / 1e6:.2f} | {(held / reference - 1) * 100:+.1f} % | {own} | "
              f"{retrimmed / 1e6:.2f} |", flush=True)
        if not 0.5 < held / NOMINAL_BANDWIDTH < 2:
            raise MeasurementError(f"{held / 1e6:.2f} MHz at {celsius:g} C is not a trimmed filter")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"drift: {error}")
