#!/usr/bin/env python3
"""Noise bench: trim search, then .noise of the filter from 0.1 to 20 MHz, or to 10 MHz with half_bw."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import macro  # noqa: E402
from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23


def noise_deck(env, code, half_bw=0):
    stop = "10Meg" if half_bw else "20Meg"
    return "\n".join([
        "output noise",
        macro(env, trim_on=False, fuse_code=code, half_bw=half_bw),
        ".control",
        f"noise v(outp, outn) vinp dec 40 100k {stop}",
        "set wr_singlescale", "set wr_vecnames",
        "setplot noise1",
        "wrdata density.dat onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
        ".endc", ".end",
    ])


def resistor_deck(env):
    # the filter's own R0, open at the far end through 1 fF, so the output is its own noise; a
    # second R0 from the source to ground gives the resistance at the corner, from its DC current
    return "\n".join([
        "resistor noise",
        env.includes("resistors"),
        "vin in 0 dc 1 ac 1",
        "xr0 in out 0 r0",
        "cout out 0 1f",
        "xr0_dc in 0 0 r0",
        ".control",
        "op",
        "let r0_ohm = -1 / i(vin)",
        "print r0_ohm",
        "noise v(out) vin lin 1 1Meg 1Meg",
        "print onoise_spectrum",
        ".endc", ".end",
    ])


def resistor_noise_ratio(env):
    """Noise of R0 in .noise against 4kTR at its own resistance, to show that the poly resistors make noise."""
    found = ngspice.printed(ngspice.run(env.folder, "resistor", resistor_deck(env)), ("onoise_spectrum", "r0_ohm"), "R0")
    if not found["r0_ohm"] > 0:
        raise MeasurementError(f"R0 reads {found['r0_ohm']:g} Ohm")
    if not os.environ.get("SIGNOFF_TEMP"):
        raise MeasurementError("SIGNOFF_TEMP is unset, so 4kTR has no temperature")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    return found["onoise_spectrum"] / math.sqrt(4 * BOLTZMANN * kelvin * found["r0_ohm"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--half-bw", action="store_true", help="the 5 MHz mode, noise to 10 MHz")
    args = parser.parse_args()

    env = ngspice.Environment()
    ngspice.progress(f"noise: search at {env.corner}")
    code = search(env, short=True)["code"]
    ngspice.progress(f"noise: .noise at code {code}, half_bw {int(args.half_bw)}")
    log = ngspice.run(env.folder, "noise", noise_deck(env, code, int(args.half_bw)), expect=["density.dat"])
    found = ngspice.printed(log, ("onoise_total",), "the filter")
    ngspice.figure("code", code)
    ngspice.figure("noise_uv", found["onoise_total"] * 1e6)
    ngspice.figure("resistor_noise_ratio", resistor_noise_ratio(env))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
