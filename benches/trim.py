#!/usr/bin/env python3
"""Trim bench: transient search with the RTL in the loop, then AC at the searched code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import CODE_BITS, bits, macro, trim_branch  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import (MeasurementError, attenuation_db, bandwidth_3db, group_delay_spread,  # noqa: E402
                              passband_ripple_db)
from measure.settling import reference_kick  # noqa: E402

UNTRIMMED_CODE = 12
NOMINAL_BANDWIDTH = 10e6
CLOCK_PERIOD = 50e-9
SEARCH_END = 3.4e-6
# attenuation in each mode, at twice its bandwidth
ATTENUATION_AT = {0: 20e6, 1: 10e6}
RIPPLE_FROM, RIPPLE_TO = 0.1e6, 0.85
# the reference counts as recovered within this fraction of its level
KICK_TOLERANCE = 1e-3


def digital(names):
    return " ".join(f"d_{name}" for name in names.split())


def logic(env):
    """The tester's sources and trim_sar in Icarus, bridged to the trim pins of either search deck."""
    vvp = env.root / "build" / "rtl" / "trim_sar.vvp"
    if not vvp.is_file():
        raise MeasurementError(f"{vvp} is missing; run make first")
    half = env.vdd / 2
    msb_first = range(CODE_BITS - 1, -1, -1)
    fuse = " ".join(f"fuse{k}" for k in msb_first)
    inputs = f"clk rst_n en trim_start comp_out {fuse} fuse_valid"
    outputs = "trim_en rep_reset comp_az comp_strobe trim_done " + " ".join(
        f"code{k}" for k in msb_first) + " " + " ".join(f"fcode{k}" for k in msb_first)
    return [
        "* tester: 20 MHz clock, reset released before start rises; no valid fuse",
        f"vclk clk 0 pulse(0 {{vdd}} 25n 1n 1n 24n {CLOCK_PERIOD:g})",
        "vrst rst_n 0 pwl(0 0 90n 0 91n {vdd})",
        "vstart trim_start 0 pwl(0 0 300n 0 301n {vdd})",
        "vfuse_valid fuse_valid 0 0",
        "\n".join(f"vfuse{k} fuse{k} 0 0" for k in range(CODE_BITS)),
        "* trim_sar in Icarus; ports in declaration order, vector bits most significant first",
        f"alogic_in [{inputs}] [{digital(inputs)}] logic_in",
        f".model logic_in adc_bridge in_low={half:g} in_high={half:g} rise_delay=10p fall_delay=10p",
        f"alogic [{digital(inputs)}] [{digital(outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"alogic_out [{digital(outputs)}] [{outputs}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={env.vdd:g} t_rise=150p t_fall=150p",
    ]


def search_deck(env, short):
    """The search in the whole macro, or in the trim branch alone when short is set.

    The short deck holds the bias cell, the replica and the comparator with the macro's wire loads
    between them, and trim_sar drives their pins as it does in the macro. trim_sar's filter code
    outputs (fcode) are left open there.
    """
    if short:
        analog = [f".include {env.root / 'circuits' / 'replica.spice'}",
                  *trim_branch(env, None, "vrefp vrefn", trim=None, reset=None, comparator=(None, None))]
    else:
        analog = [macro(env, trim_on=True)]
    signals = " ".join(["v(rep_reset) v(comp_strobe) v(trim_done)", *probes(short).values(),
                        *[f"v(code{k})" for k in range(CODE_BITS)]])
    return "\n".join([
        "trim search" + (", trim branch only" if short else ""),
        *analog,
        *logic(env),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {signals}",
        f"tran 0.5n {SEARCH_END:g}",
        f"wrdata search.dat {signals}",
        ".endc",
        ".end",
    ])


def probes(short):
    """The reference and replica output nodes, which sit inside the macro in the whole deck."""
    prefix = "" if short else "xdut."
    return {node: f"v({prefix}{node})" for node in ("vrefp", "vrefn", "rep_outp", "rep_outn")}


def edges(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [k for k in index if above[k + 1] == rising]
    return [time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k]) for k in index]


def search(env, short):
    """Run the search in either deck; returns the code and the window figures."""
    ngspice.run(env.folder, "search", search_deck(env, short), expect=["search.dat"])
    wave = ngspice.read_table(env.folder / "search.dat")
    time = wave["time"]
    half = env.vdd / 2
    if wave["v(trim_done)"][-1] < half:
        raise MeasurementError("trim_done never rose; the search did not finish")
    code = sum(int(wave[f"v(code{k})"][-1] > half) << k for k in range(CODE_BITS))
    releases = edges(time, wave["v(rep_reset)"], half, rising=False)
    strobes = edges(time, wave["v(comp_strobe)"], half, rising=True)
    if len(releases) != CODE_BITS or len(strobes) != CODE_BITS:
        raise MeasurementError(f"{len(releases)} reset releases and {len(strobes)} strobes for {CODE_BITS} bits")
    probe = probes(short)
    vref = wave[probe["vrefp"]] - wave[probe["vrefn"]]
    output = wave[probe["rep_outp"]] - wave[probe["rep_outn"]]
    release, strobe = releases[-1], strobes[-1]
    result = {
        "code": code,
        "window_ns": (strobe - release) * 1e9,
        "vref_window_mv": np.interp((release + strobe) / 2, time, vref) * 1e3,
        "vref_strobe_mv": np.interp(strobe, time, vref) * 1e3,
    }
    # time constant the replica showed in its last window
    ramp = np.interp(strobe, time, output) - np.interp(release, time, output)
    if ramp <= 0:
        raise MeasurementError("the replica's output did not ramp up in its window")
    result["replica_tau_ns"] = result["vref_window_mv"] * 1e-3 * (strobe - release) / ramp * 1e9
    # The comparator's plates leave the replica's outputs for the reference when its auto-zero
    # starts, after each strobe, and pull the reference in. The margin is the time left before the
    # next release once the reference is back within 0.1 % of its level there.
    kick, margin = reference_kick(time, vref, strobes, releases, KICK_TOLERANCE * abs(result["vref_window_mv"]) * 1e-3)
    result["vref_kick_mv"] = kick * 1e3
    result["vref_margin_ns"] = margin * 1e9
    return result


def ac_deck(env, cases):
    lines = ["filter response", macro(env, trim_on=False, fuse_code=cases[0][0]), ".control",
             "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)"]
    for code, half_bw in cases:
        for k, bit in enumerate(bits(code)):
            lines.append(f"alterparam fbit{k}={bit}")
        lines += [f"alterparam halfbw={half_bw}", "reset", "ac dec 40 100k 100Meg",
                  "let gain = vdb(outp, outn)", "let phase = cph(v(outp) - v(outn))",
                  f"wrdata {response_name(code, half_bw)} gain phase"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def response_name(code, half_bw):
    return f"ac{code}{'_half' if half_bw else ''}.dat"


class Response:
    """One AC sweep of the filter, gain in dB and phase in radians."""

    def __init__(self, table, half_bw):
        self.freq, self.gain, self.phase = table["frequency"], table["gain"], table["phase"]
        self.bandwidth = bandwidth_3db(self.freq, self.gain)
        self.attenuation = attenuation_db(self.freq, self.gain, ATTENUATION_AT[half_bw])
        self.ripple = passband_ripple_db(self.freq, self.gain, self.bandwidth)
        self.delay_spread = group_delay_spread(self.freq, self.phase, RIPPLE_FROM, RIPPLE_TO * self.bandwidth)


def response(env, cases, init=""):
    """The filter's response for each (code, half_bw) case."""
    names = [response_name(code, half_bw) for code, half_bw in cases]
    ngspice.run(env.folder, "ac", ac_deck(env, cases), expect=names, init=init)
    return {case: Response(ngspice.read_table(env.folder / name), case[1]) for case, name in zip(cases, names)}


def main():
    env = ngspice.Environment()
    # Search in the trim branch alone for a mismatch sample only. The nominal run keeps the whole
    # macro, so that the typical and corner rows show the filter and the logic working together.
    # Note that ngspice draws mismatch in netlist order and the macro places the filter before the
    # replica, so a sample's replica and comparator get other draws here than in the macro. The
    # bias cell comes first in both and keeps its own.
    short = bool(env.seed)
    where = f"the trim branch, seed {env.seed}" if short else "the whole macro"
    ngspice.progress(f"trim: search at {env.corner} in {where}")
    found = search(env, short)
    code = found["code"]
    ngspice.progress(f"trim: code {code}; AC at codes {code} and {UNTRIMMED_CODE}, and at {code} with half_bw")
    cases = [(code, 0), (code, 1)] + ([(UNTRIMMED_CODE, 0)] if code != UNTRIMMED_CODE else [])
    figures = response(env, cases)
    full, half, untrimmed = figures[code, 0], figures[code, 1], figures[UNTRIMMED_CODE, 0].bandwidth
    ngspice.figure("code", code)
    ngspice.figure("bw_mhz", full.bandwidth / 1e6)
    ngspice.figure("atten_db", full.attenuation)
    ngspice.figure("ripple_db", full.ripple)
    ngspice.figure("delay_spread_ns", full.delay_spread * 1e9)
    ngspice.figure("untrimmed_bw_mhz", untrimmed / 1e6)
    ngspice.figure("untrimmed_error_pct", (untrimmed / NOMINAL_BANDWIDTH - 1) * 100)
    ngspice.figure("half_bw_mhz", half.bandwidth / 1e6)
    ngspice.figure("half_ratio", half.bandwidth / full.bandwidth)
    ngspice.figure("half_atten_db", half.attenuation)
    ngspice.figure("half_ripple_db", half.ripple)
    ngspice.figure("half_delay_spread_ns", half.delay_spread * 1e9)
    for name in ("window_ns", "vref_window_mv", "vref_strobe_mv", "replica_tau_ns", "vref_kick_mv", "vref_margin_ns"):
        ngspice.figure(name, found[name])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
