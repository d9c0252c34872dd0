#!/usr/bin/env python3
"""Short search bench: the trim branch's search against the whole macro's."""
import copy
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

FIGURES = ("code", "window_ns", "vref_window_mv", "vref_strobe_mv", "replica_tau_ns")


def timed_search(env, short):
    # keep each deck's waveforms in a folder of its own
    name = "short" if short else "whole"
    own = copy.copy(env)
    own.folder = env.folder / name
    start = time.monotonic()
    found = search(own, short)
    ngspice.progress(f"short_search: {name} search took {time.monotonic() - start:.1f} s")
    return found


def main():
    env = ngspice.Environment()
    ngspice.progress(f"short_search: whole macro and trim branch at {env.corner}")
    # run both decks
    whole = timed_search(env, short=False)
    short = timed_search(env, short=True)

    # print both decks' figures
    for name in FIGURES:
        ngspice.figure(f"whole_{name}", whole[name])
        ngspice.figure(f"short_{name}", short[name])
    ngspice.figure("code_difference", short["code"] - whole["code"])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"short_search: {error}")
