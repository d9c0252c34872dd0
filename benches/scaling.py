#!/usr/bin/env python3
"""Scaling bench: filter and replica against the code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.trim import response  # noqa: E402
from benches.trip import AZ_FALL, FIRST_RELEASE, pwl, replica_deck  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.scaling import offset_units, ramp_slope  # noqa: E402
from measure.trip import FILTER_EXTRA_UNITS, FIXED_UNITS  # noqa: E402

FILTER_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
REPLICA_CODES = (0, 8, 16, 24, 31)
# ramp read after the release settles and before the comparator's plates join the outputs
RAMP_START = 20e-9
RAMP_STOP = 70e-9


def ramp_deck(env, code):
    vdd = env.vdd
    return replica_deck(env, f"replica ramp, code {code}", code, pwl([(FIRST_RELEASE, 0)], vdd, 1),
                        (pwl([(FIRST_RELEASE + AZ_FALL, 0)], vdd, 1), "0"), "v(rep_outp) v(rep_outn) v(vrefp) v(vrefn)",
                        FIRST_RELEASE + 100e-9, f"ramp{code}.dat")


def replica_time_constant(env, code):
    """vref over the replica's ramp rate, before the comparator loads it."""
    name = f"ramp{code}"
    ngspice.run(env.folder, name, ramp_deck(env, code), expect=[f"{name}.dat"])
    wave = ngspice.read_table(env.folder / f"{name}.dat")
    time = wave["time"]
    output = wave["v(rep_outp)"] - wave["v(rep_outn)"]
    slope = ramp_slope(time, output, FIRST_RELEASE + RAMP_START, FIRST_RELEASE + RAMP_STOP)
    if slope <= 0:
        raise MeasurementError(f"the replica at code {code} does not ramp up")
    vref = np.interp(FIRST_RELEASE + RAMP_STOP, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    return vref / slope


def main():
    env = ngspice.Environment()
    ngspice.progress(f"scaling: filter at codes {FILTER_CODES}")
    figures = response(env, [(code, 0) for code in FILTER_CODES])
    bandwidths = [figures[code, 0].bandwidth for code in FILTER_CODES]
    ngspice.progress(f"scaling: replica at codes {REPLICA_CODES}")
    constants = [replica_time_constant(env, code) for code in REPLICA_CODES]

    filter_offset = offset_units(FILTER_CODES, bandwidths, FIXED_UNITS + FILTER_EXTRA_UNITS, inverse=True)
    replica_offset = offset_units(REPLICA_CODES, constants, FIXED_UNITS)
    for code, bandwidth in zip(FILTER_CODES, bandwidths):
        ngspice.figure(f"bw_c{code}_mhz", bandwidth / 1e6)
    for code, constant in zip(REPLICA_CODES, constants):
        ngspice.figure(f"tau_c{code}_ns", constant * 1e9)
    ngspice.figure("filter_offset_units", filter_offset)
    ngspice.figure("replica_offset_units", replica_offset)

    # trip from the two fits, from one end of the array to the other
    def trip(code):
        return (FIXED_UNITS + code + replica_offset) / (FIXED_UNITS + FILTER_EXTRA_UNITS + code + filter_offset)
    ngspice.figure("tracking_pct", (trip(0) / trip(31) - 1) * 100)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"scaling: {error}")
