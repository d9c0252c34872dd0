#!/usr/bin/env python3
"""Noise bench: trim search, then .noise of the filter from 0.1 to 20 MHz."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import macro  # noqa: E402
from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

TOTAL = re.compile(r"^\s*(onoise_total|resistor_share)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def noise_deck(env, code):
    return "\n".join([
        "output noise",
        macro(env, trim_on=False, fuse_code=code),
        ".control",
        "noise v(outp, outn) vinp dec 40 100k 20Meg",
        "setplot noise2",
        "print onoise_total",
        ".endc", ".end",
    ])


def main():
    env = ngspice.Environment()
    ngspice.progress(f"noise: search at {env.corner}")
    code = search(env)["code"]
    ngspice.progress(f"noise: .noise at code {code}")
    log = ngspice.run(env.folder, "noise", noise_deck(env, code))
    found = dict((name, float(value)) for name, value in TOTAL.findall(log))
    if "onoise_total" not in found:
        raise MeasurementError("ngspice printed no onoise_total")
    ngspice.figure("code", code)
    ngspice.figure("noise_uv", found["onoise_total"] * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
