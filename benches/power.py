#!/usr/bin/env python3
"""Power-down bench: the standby current and the outputs' level with en low, and the wake-up."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import held_input, macro  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.settling import settling_error, settling_time, window_mean  # noqa: E402

CODE = 12
EDGE = 2e-9
DIFFERENTIAL = 0.3  # V across the inputs, so the integrators hold charge
# standby: en falls from the working filter, current read 10 us later
ENTER, STANDBY_FROM, STANDBY_TO = 1e-6, 11e-6, 11.5e-6
SLEEP_WAIT = 1e-6
# wake-up: en rises from power-down, outputs judged 2 us later against their level at the end
WAKE, WAKE_WAIT, WAKE_END = 1e-6, 2e-6, 6e-6
WAKE_TOLERANCE = 0.01


def standby_deck(env):
    enable = f"pwl(0 {{vdd}} {ENTER:g} {{vdd}} {ENTER + EDGE:g} 0)"
    return "\n".join([
        "standby from the working filter",
        macro(env, trim_on=False, fuse_code=CODE, source=held_input(DIFFERENTIAL), enable=enable),
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(outp) v(outn) v(iref) v(comp_out) i(vsupply)",
        f"tran 2n {STANDBY_TO:g}",
        "let idd = -i(vsupply)",
        "wrdata standby.dat v(outp) v(outn) v(iref) v(comp_out) idd",
        ".endc", ".end",
    ])


def wake_deck(env, half_bw, iref_cap):
    enable = f"pwl(0 0 {WAKE:g} 0 {WAKE + EDGE:g} {{vdd}})"
    name = f"wake{half_bw}"
    return "\n".join([
        f"wake-up, half_bw {half_bw}, {iref_cap * 1e12:g} pF on iref",
        macro(env, trim_on=False, fuse_code=CODE, source=held_input(DIFFERENTIAL), half_bw=half_bw, enable=enable,
              iref_cap=iref_cap),
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(outp) v(outn)",
        f"tran 2n {WAKE_END:g}",
        "let diff = v(outp) - v(outn)",
        "let cm = (v(outp) + v(outn)) / 2",
        f"wrdata {name}.dat diff cm",
        ".endc", ".end",
    ])


def standby(env):
    ngspice.progress(f"standby: en falls at {ENTER * 1e6:g} us, current read from "
                     f"{STANDBY_FROM * 1e6:g} to {STANDBY_TO * 1e6:g} us")
    ngspice.run(env.folder, "standby", standby_deck(env), expect=["standby.dat"])
    wave = ngspice.read_table(env.folder / "standby.dat")
    time = wave["time"]
    current = window_mean(time, wave["idd"], STANDBY_FROM, STANDBY_TO)
    iref = window_mean(time, wave["v(iref)"], STANDBY_FROM, STANDBY_TO)
    # the comparator's output feeds trim_sar's gates, so it must rest at a rail
    decision = window_mean(time, wave["v(comp_out)"], STANDBY_FROM, STANDBY_TO)
    rail = min(abs(decision), abs(env.vdd - decision))
    asleep = time >= ENTER + SLEEP_WAIT
    if not asleep.any():
        raise MeasurementError("the record ends before the outputs are judged")
    level = float(np.maximum(wave["v(outp)"][asleep], wave["v(outn)"][asleep]).max())
    ngspice.progress(f"standby: {current * 1e6:.4f} uA, iref at {iref * 1e3:.2f} mV, "
                     f"outputs at most {level * 1e3:.2f} mV from {SLEEP_WAIT * 1e6:g} us after en fell")
    ngspice.figure("standby_ua", current * 1e6)
    ngspice.figure("iref_mv", iref * 1e3)
    ngspice.figure("sleep_mv", level * 1e3)
    ngspice.figure("comp_out_rail_mv", rail * 1e3)


def wake(env, iref_cap):
    for half_bw in (0, 1):
        name = f"wake{half_bw}"
        ngspice.progress(f"wake: en rises at {WAKE * 1e6:g} us, half_bw {half_bw}, {iref_cap * 1e12:g} pF on iref")
        ngspice.run(env.folder, name, wake_deck(env, half_bw, iref_cap), expect=[f"{name}.dat"])
        wave = ngspice.read_table(env.folder / f"{name}.dat")
        for signal in ("diff", "cm"):
            error = settling_error(wave["time"], wave[signal], WAKE, WAKE_WAIT, WAKE_END)
            took = settling_time(wave["time"], wave[signal], WAKE, WAKE_WAIT, WAKE_END, WAKE_TOLERANCE)
            ngspice.progress(f"wake: half_bw {half_bw}, {signal} {error * 1e3:.3f} mV off "
                             f"{WAKE_WAIT * 1e6:g} us after en rose, within {WAKE_TOLERANCE * 1e3:g} mV "
                             f"after {took * 1e9:.0f} ns")
            prefix = "half_" if half_bw else ""
            ngspice.figure(f"{prefix}wake_{signal}_mv", error * 1e3)
            ngspice.figure(f"{prefix}wake_{signal}_ns", took * 1e9)


def capacitance_pf(text):
    """A capacitance in pF from the command line: a finite number, zero or more."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of pF") from None
    if not np.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance of zero pF or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("standby", "wake"))
    parser.add_argument("--iref-pf", type=capacitance_pf, default=0.0,
                        help="capacitance on the iref pin for the wake-up, in pF (default none)")
    args = parser.parse_args(argv)
    if args.part == "standby" and args.iref_pf:
        parser.error("--iref-pf applies to the wake-up only")
    env = ngspice.Environment()
    if args.part == "standby":
        standby(env)
    else:
        wake(env, args.iref_pf * 1e-12)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"power: {error}")
