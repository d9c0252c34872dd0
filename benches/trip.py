#!/usr/bin/env python3
"""Trip bench: the window at which the trim decision turns."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import trim_branch  # noqa: E402
from benches.trim import CLOCK_PERIOD, edges, response, search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.trip import decisions, flip, rising_crossing, trip_bandwidth  # noqa: E402

WINDOW = 2 * CLOCK_PERIOD
EDGE = 150e-12
TRIM_RISE = 200e-9
FIRST_RELEASE = 1.2e-6
PERIOD = 375e-9
AZ_FALL = 1.5 * CLOCK_PERIOD
STROBE_HIGH = CLOCK_PERIOD
AZ_RISE = 1.5 * CLOCK_PERIOD
SAMPLE = 40e-9

# strobe offsets from the window, coarse to fine; each later pass splits the bracket of the one before
COARSE = np.arange(-12, 13, 4) * 1e-9
REFINE = (8, 10)

# A first window far below the trip, so that every window that counts follows a low decision. The
# comparator remembers its last decision by a fraction of a millivolt, which is the size of the
# finest step, and the first window after power-up would otherwise follow none. Its auto-zero ends
# 25 ns before its strobe, as in the trim; the drawn comparator, strobed 5 ns after auto-zero,
# decided high on a residue about 70 mV below the reference at ss_cold.
WARM_UP = -20e-9


def pwl(events, vdd, start=0):
    """A pwl source value from (time, level) steps with EDGE rise and fall times."""
    points = [(0.0, start * vdd)]
    for time, level in events:
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{t:.10g} {v:.6g}" for t, v in points) + ")"


def sweep_deck(env, code, offsets):
    """Replica and comparator at the code, a warm-up window and then one for each strobe offset."""
    vdd = env.vdd
    reset, az, strobe = [], [], []
    for k, offset in enumerate([WARM_UP, *offsets]):
        release = FIRST_RELEASE + k * PERIOD
        strobe_rise = release + WINDOW + offset
        reset += [(release, 0), (strobe_rise + STROBE_HIGH, 1)]
        # auto-zero ends at least as long before the strobe as in the trim's own window
        az += [(min(release + AZ_FALL, strobe_rise - (WINDOW - AZ_FALL)), 0), (strobe_rise + AZ_RISE, 1)]
        strobe += [(strobe_rise, 1), (strobe_rise + STROBE_HIGH, 0)]
    return replica_deck(env, f"trip sweep, code {code}", code, pwl(reset, vdd, 1), (pwl(az, vdd, 1), pwl(strobe, vdd)),
                        "v(rep_reset) v(comp_strobe) v(comp_out) v(rep_outp) v(rep_outn) v(vrefp) v(vrefn)",
                        FIRST_RELEASE + (len(offsets) + 1) * PERIOD, "sweep.dat")


def replica_deck(env, title, code, reset, comparator, signals, stop, output):
    """A transient of the replica and bias cell at the code, trim enabled after the supply."""
    lines = trim_branch(env, code, "vrefp vrefn", trim=pwl([(TRIM_RISE, 1)], env.vdd), reset=reset,
                        comparator=comparator)
    replica = f".include {env.root / 'circuits' / 'replica.spice'}"
    return "\n".join([title, replica, *lines, ".control", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=12", f"save {signals}", f"tran 0.1n {stop:g}", f"wrdata {output} {signals}", ".endc", ".end"])


def sweep(env, code, offsets, name):
    """Decisions and windows for each strobe offset, and the replica's waveform."""
    ngspice.run(env.folder, name, sweep_deck(env, code, offsets), expect=["sweep.dat"])
    wave = ngspice.read_table(env.folder / "sweep.dat")
    (env.folder / "sweep.dat").rename(env.folder / f"{name}.dat")
    time, half = wave["time"], env.vdd / 2
    releases = edges(time, wave["v(rep_reset)"], half, rising=False)
    strobes = edges(time, wave["v(comp_strobe)"], half, rising=True)
    count = len(offsets) + 1
    if len(releases) != count or len(strobes) != count:
        raise MeasurementError(f"{name}: {len(releases)} releases and {len(strobes)} strobes for {count} windows")
    levels = [np.interp(strobe + SAMPLE, time, wave["v(comp_out)"]) for strobe in strobes]
    high = decisions(levels, env.vdd)
    if high[0]:
        raise MeasurementError(f"{name}: the warm-up window {WARM_UP * 1e9:g} ns from the window decided high")
    windows = np.array(strobes) - np.array(releases)
    return windows[1:], high[1:], wave, releases


def trip_window(env, code):
    """The window at which the decision turns, found coarse to fine, and the first sweep."""
    offsets = COARSE
    for number, split in enumerate((*REFINE, None)):
        windows, high, wave, releases = sweep(env, code, offsets, f"sweep{number}")
        if number == 0:
            first = wave, releases
        low_window, high_window = flip(windows, high)
        ngspice.progress(f"trip: pass {number}: the decision turns between {low_window * 1e9:.3f} and "
                         f"{high_window * 1e9:.3f} ns")
        if split:
            # The next pass starts one step below the last low window: a decision at the bracket's
            # own edge can go either way from one deck to the next, and the pass must begin low.
            step = offsets[1] - offsets[0]
            low = offsets[np.searchsorted(windows, low_window)] - step
            offsets = low + np.arange(2 * split + 1) * step / split
    return (low_window + high_window) / 2, first


def crossing(wave, release):
    """Time after the release at which the replica's output passes the reference.

    Also returns the replica's output just before the release.
    """
    time = wave["time"]
    residue = (wave["v(rep_outp)"] - wave["v(rep_outn)"]) - (wave["v(vrefp)"] - wave["v(vrefn)"])
    start = release + 0.1 * WINDOW
    passed = rising_crossing(time, residue, start, release + WINDOW + COARSE[-1])
    output = np.interp(release - 1e-9, time, wave["v(rep_outp)"] - wave["v(rep_outn)"])
    return passed - release, output


def main():
    env = ngspice.Environment()
    ngspice.progress(f"trip: search at {env.corner}")
    code = search(env, short=True)["code"]
    bandwidth = response(env, [(code, 0)])[code, 0].bandwidth

    ngspice.progress(f"trip: code {code}; strobe swept around the window")
    window, (wave, releases) = trip_window(env, code)

    # replica alone, in the window whose strobe comes latest
    passed, held = crossing(wave, releases[-1])
    ngspice.figure("code", code)
    ngspice.figure("bw_mhz", bandwidth / 1e6)
    ngspice.figure("trip_window_ns", window * 1e9)
    ngspice.figure("crossing_ns", passed * 1e9)
    ngspice.figure("lag_pct", (window - passed) / WINDOW * 100)
    ngspice.figure("release_mv", held * 1e3)
    ngspice.figure("trip_bw_mhz", trip_bandwidth(bandwidth, code, WINDOW, window) / 1e6)
    ngspice.figure("replica_trip_bw_mhz", trip_bandwidth(bandwidth, code, WINDOW, passed) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trip: {error}")
