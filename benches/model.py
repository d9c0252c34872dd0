#!/usr/bin/env python3
"""Model bench: the opamp model fitted at both bias levels, and its IM3 against the transistors."""
import copy
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.im3 import HALF_RECORD, HALF_TONES, RECORD, SETTLE, TONES, two_tone_deck  # noqa: E402
from benches.macro import input_common_mode  # noqa: E402
from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.fit import slope, small_signal_tanh, triode_fit  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spectrum import im3_dbc  # noqa: E402

PORTS = "inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss".split()
OUTPUT_COMMON_MODE = 0.75
CAPACITANCE_FREQUENCY = 10e6
# the span round zero, in volts, in which the tanh takes the sweep's first- and third-order terms
SMALL_SIGNAL = 0.04
OSDI = Path("build") / "model" / "opamp.osdi"
# The 5 MHz mode's tones run at twice the 10 MHz mode's step, so each tone period holds as many
# points at half the cost of a 0.5 ns step. Both of that mode's IM3 figures moved by under 0.01 dB
# against 0.5 ns (tt, code 13, and ff_hot, code 25).
HALF_STEP = "1n"


class Bias:
    """One bias level of the filter opamps: the current into ibias, the full_bias pin's node and the
    half_bw level of the mode that runs at it."""

    def __init__(self, name, current, full_bias, half_bw, prefix, netlist):
        self.name = name
        self.current = current
        self.full_bias = full_bias
        self.half_bw = half_bw
        self.prefix = prefix
        self.netlist = netlist


# The 10 MHz mode's card keeps the figures' and files' old names, and the 5 MHz mode's take half.
FULL = Bias("full", 10e-6, "vdd", 0, "", "model_netlist.spice")
HALF = Bias("half", 5e-6, "0", 1, "half_", "model_netlist_half.spice")


def osdi_init(root):
    """The start-up line that loads the compiled model, which make must have built."""
    osdi = Path(root) / OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{osdi} is missing; run make first")
    return f"osdi {osdi}\n"


def subckt_block(text, name):
    """Start and end line indices of a subcircuit, continuation lines joined into its lines."""
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if start is None and len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise MeasurementError(f"no complete subcircuit {name} in the netlist")
    return lines, start, end


def devices(lines):
    """Element lines with their continuation lines joined, as field lists."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def inner_nets(block):
    """The first stage's outputs (the input pair's drains) and the feedforward pair's source.

    Each input drives two PMOS arrays. The input pair's drain and source are both inner nets, and
    its source is the tail that the two sides share. The feedforward pair drains into an output.
    """
    pair, feedforward = {}, set()
    for side in ("inp", "inn"):
        found = set()
        for fields in devices(block):
            if len(fields) < 6 or fields[2] != side or "pfet" not in fields[5]:
                continue
            terminals = {fields[1], fields[3]}
            inner = terminals - set(PORTS)
            if len(inner) == 2:
                found.add(frozenset(terminals))
            elif len(inner) == 1 and terminals & {"outp", "outn"}:
                feedforward |= inner
        if len(found) != 1:
            raise MeasurementError(f"expected one input-pair device on {side}, found {len(found)}")
        pair[side] = found.pop()
    tail = pair["inp"] & pair["inn"]
    if len(tail) != 1:
        raise MeasurementError("the two input devices share no single tail net")
    if len(feedforward) != 1:
        raise MeasurementError(f"expected one feedforward source net, found {len(feedforward)}")
    mid_n, = pair["inp"] - tail
    mid_p, = pair["inn"] - tail
    return mid_n, mid_p, feedforward.pop()


def probe_netlist(text):
    """A copy of the opamp named opamp_probe, with its inner nets as three more ports."""
    lines, start, end = subckt_block(text, "opamp")
    header = lines[start].split()
    if [field.lower() for field in header[2:]] != PORTS:
        raise MeasurementError("the opamp's ports are not " + " ".join(PORTS))
    body = lines[start + 1:end]
    return "\n".join([f".subckt opamp_probe {' '.join(PORTS)} {' '.join(inner_nets(body))}", *body,
                      ".ends opamp_probe"])


def model_netlist(text, parameters):
    """The netlist with the transistor opamp replaced by the fitted model."""
    lines, start, end = subckt_block(text, "opamp")
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    model = [f".subckt opamp {' '.join(PORTS)}",
             f"nmodel {' '.join(PORTS)} opamp_fit",
             ".ends opamp",
             f".model opamp_fit opamp_model {card}"]
    return "\n".join(lines[:start] + model + lines[end + 1:]) + "\n"


def values(log, names):
    """Values that ngspice printed as 'name = value'."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise MeasurementError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def operating_point(env, vicm, bias):
    """The opamp's operating point in unity-gain inverting feedback at the filter's common modes."""
    nodes = ["midn", "midp", "tailff", "cm1", "cm2", "outp", "outn", "ibias"]
    deck = "\n".join([
        "opamp operating point",
        env.includes(), ".include probe.spice",
        "vsupply vdd 0 {vdd}", f"vcm vcm 0 {OUTPUT_COMMON_MODE}", f"iib ibias 0 {bias.current:g}",
        f"vdrive drive 0 {vicm:g}",
        "rinp drive inp 10k", "rinn drive inn 10k", "rfp outp inn 10k", "rfn outn inp 10k",
        f"x1 inp inn outp outn vcm ibias cm1 cm1 cm2 cm2 {bias.full_bias} vdd 0 midn midp tailff opamp_probe",
        ".control", "op", *[f"print v({node})" for node in nodes], ".endc", ".end"])
    log = ngspice.run(env.folder, f"model_op_{bias.name}", deck)
    found = values(log, [f"v({node})" for node in nodes])
    return {node: found[f"v({node})"] for node in nodes}


def characterisation_deck(env, vicm, point, bias):
    """The opamp with every port and both mid nodes held by sources, for sweeps and admittances."""
    midcm = (point["midn"] + point["midp"]) / 2
    outcm = (point["outp"] + point["outn"]) / 2
    cm1, cm2 = point["cm1"], point["cm2"]
    step = 0.002
    sweeps = [
        ("in", "vvd -0.4 0.4 0.005", "i(emp) i(emn) i(eop) i(eon)"),
        ("mid", "vvm -0.3 0.3 0.005", "i(emp) i(emn) i(eop) i(eon)"),
        ("out", "vvo -0.4 0.4 0.005", "i(eop) i(eon)"),
        ("cm1_gate", f"vc1g {cm1 - 0.02:.6g} {cm1 + 0.02:.6g} {step}", "i(emp) i(emn)"),
        ("mid_cm", f"vmcm {midcm - 0.02:.6g} {midcm + 0.02:.6g} {step}", "i(vc1o)"),
        ("cm1_out", f"vc1o {cm1 - 0.02:.6g} {cm1 + 0.02:.6g} {step}", "i(vc1o)"),
        ("cm2_gate", f"vc2g {cm2 - 0.02:.6g} {cm2 + 0.02:.6g} {step}", "i(eop) i(eon)"),
        ("out_cm", f"vocm {outcm - 0.02:.6g} {outcm + 0.02:.6g} {step}", "i(vc2o)"),
        ("cm2_out", f"vc2o {cm2 - 0.02:.6g} {cm2 + 0.02:.6g} {step}", "i(vc2o)"),
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, sweep, saved in sweeps:
        control += [f"dc {sweep}", f"wrdata {bias.name}_dc_{name}.dat {saved}"]
    for source in ("vvd", "vvm", "vvo", "vc1o", "vc2o"):
        control += [f"alter @{source}[acmag]=1",
                    f"ac lin 3 {CAPACITANCE_FREQUENCY:g} {2 * CAPACITANCE_FREQUENCY:g}",
                    f"wrdata {bias.name}_ac_{source}.dat i(eip) i(emp) i(emn) i(eop) i(eon) i(vc1o) i(vc2o)",
                    f"alter @{source}[acmag]=0"]
    return "\n".join([
        "opamp characterisation",
        env.includes(), ".include probe.spice",
        "vsupply vdd 0 {vdd}", f"vcm vcm 0 {OUTPUT_COMMON_MODE}", f"iib ibias 0 {bias.current:g}",
        f"x1 ip in op on vcm ibias c1o c1g c2o c2g {bias.full_bias} vdd 0 mn mp tff opamp_probe",
        "* inputs, mid nodes and outputs, each as common mode plus half the difference",
        f"vicm icm 0 {vicm:g}", "vvd vd 0 dc 0 ac 0", "eip ip icm vd 0 0.5", "ein in icm vd 0 -0.5",
        f"vmcm mcm 0 {midcm:.6g}", "vvm vm 0 dc 0 ac 0", "emp mp mcm vm 0 0.5", "emn mn mcm vm 0 -0.5",
        f"vocm ocm 0 {outcm:.6g}", "vvo vo 0 dc 0 ac 0", "eop op ocm vo 0 0.5", "eon on ocm vo 0 -0.5",
        "* common-mode loops open, each pin at its operating point",
        f"vc1o c1o 0 dc {cm1:.6g} ac 0", f"vc1g c1g 0 {cm1:.6g}",
        f"vc2o c2o 0 dc {cm2:.6g} ac 0", f"vc2g c2g 0 {cm2:.6g}",
        *control, ".endc", ".end"]), [f"{bias.name}_dc_{name}.dat" for name, _, _ in sweeps] + [
        f"{bias.name}_ac_{source}.dat" for source in ("vvd", "vvm", "vvo", "vc1o", "vc2o")]


def fit(env, vicm, point, bias):
    """Model parameters from the sweeps and admittances of the held opamp.

    A source's current is the current that the opamp drives into that node.
    """
    deck, outputs = characterisation_deck(env, vicm, point, bias)
    ngspice.run(env.folder, f"model_fit_{bias.name}", deck, expect=outputs)

    def table(name):
        return ngspice.read_table(env.folder / f"{bias.name}_{name}")

    def susceptance(source, current):
        path = env.folder / f"{bias.name}_ac_{source}.dat"
        return float(np.imag(ngspice.read_table(path, complex_columns=True)[current][0]))

    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    parameters = {}

    # transconductors
    sweep = table("dc_in.dat")
    vin = sweep["v-sweep"]
    parameters["i1"], parameters["v1"], spread1 = small_signal_tanh(
        vin, sweep["i(emp)"] - sweep["i(emn)"], SMALL_SIGNAL)
    parameters["iff"], parameters["vff"], spread_ff = small_signal_tanh(
        vin, sweep["i(eop)"] - sweep["i(eon)"], SMALL_SIGNAL)
    sweep = table("dc_mid.dat")
    vmid = sweep["v-sweep"]
    parameters["i2"], parameters["v2"], spread2 = small_signal_tanh(
        vmid, sweep["i(eop)"] - sweep["i(eon)"], SMALL_SIGNAL)
    parameters["g1"] = -slope(vmid, sweep["i(emp)"] - sweep["i(emn)"], 0.02)
    outcm = (point["outp"] + point["outn"]) / 2
    parameters["vsff"] = point["tailff"]
    sweep = table("dc_out.dat")
    parameters["vsat"], parameters["g2"], spread_out = triode_fit(
        sweep["v-sweep"], sweep["i(eop)"] - sweep["i(eon)"], parameters["iff"], point["tailff"] - outcm)

    # common-mode loops
    sweep = table("dc_cm1_gate.dat")
    parameters["gc1"] = -slope(sweep["v-sweep"] - point["cm1"], (sweep["i(emp)"] + sweep["i(emn)"]) / 2, 0.02)
    midcm = (point["midn"] + point["midp"]) / 2
    sweep = table("dc_mid_cm.dat")
    parameters["ge1"] = slope(sweep["v-sweep"] - midcm, sweep["i(vc1o)"], 0.02)
    sweep = table("dc_cm1_out.dat")
    parameters["go1"] = -slope(sweep["v-sweep"] - point["cm1"], sweep["i(vc1o)"], 0.02)
    sweep = table("dc_cm2_gate.dat")
    parameters["gc2"] = -slope(sweep["v-sweep"] - point["cm2"], (sweep["i(eop)"] + sweep["i(eon)"]) / 2, 0.02)
    sweep = table("dc_out_cm.dat")
    parameters["ge2"] = slope(sweep["v-sweep"] - outcm, sweep["i(vc2o)"], 0.02)
    sweep = table("dc_cm2_out.dat")
    parameters["go2"] = -slope(sweep["v-sweep"] - point["cm2"], sweep["i(vc2o)"], 0.02)

    # capacitances at 10 MHz
    parameters["cc1"] = (susceptance("vc1o", "i(emp)") + susceptance("vc1o", "i(emn)")) / 2 / omega
    parameters["cc2"] = (susceptance("vc2o", "i(eop)") + susceptance("vc2o", "i(eon)")) / 2 / omega
    parameters["c1"] = -(susceptance("vvm", "i(emp)") - susceptance("vvm", "i(emn)")) / omega - parameters["cc1"]
    parameters["c2"] = -(susceptance("vvo", "i(eop)") - susceptance("vvo", "i(eon)")) / omega - parameters["cc2"]
    parameters["ce1"] = -susceptance("vc1o", "i(vc1o)") / omega - 2 * parameters["cc1"]
    parameters["ce2"] = -susceptance("vc2o", "i(vc2o)") / omega - 2 * parameters["cc2"]
    parameters["cin"] = -susceptance("vvd", "i(eip)") / omega

    # operating point
    parameters["v1cm"] = midcm
    parameters["vg1"] = point["cm1"]
    parameters["vg2"] = point["cm2"]
    parameters["ib"] = bias.current
    parameters["vb"] = env.vdd - point["ibias"]

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"fitted {name} is not finite")
    for name in ("g1", "g2", "go1", "go2", "gc1", "gc2", "ge1", "ge2"):
        if parameters[name] <= 0:
            raise MeasurementError(f"fitted {name} = {parameters[name]:g} S is not positive")
    for name in ("c1", "c2", "cc1", "cc2", "ce1", "ce2", "cin"):
        if parameters[name] < 0:
            ngspice.progress(f"model: {name} fitted negative ({parameters[name]:g} F) at {bias.name} bias, set to 0")
            parameters[name] = 0.0
    return parameters, {"stage1": spread1, "feedforward": spread_ff, "stage2": spread2, "output": spread_out}


def tones(env, code, name, half_bw, init=""):
    """IM3 of the two tones of the mode that half_bw selects."""
    if half_bw:
        tone_pair, record, step = HALF_TONES, HALF_RECORD, HALF_STEP
    else:
        tone_pair, record, step = TONES, RECORD, "0.5n"
    deck = two_tone_deck(env, code, tones=tone_pair, record=record, half_bw=half_bw, step=step)
    ngspice.run(env.folder, name, deck, expect=["tones.dat"], init=init)
    wave = ngspice.read_table(env.folder / "tones.dat")
    return im3_dbc(wave["time"], wave["out"], SETTLE, record, *tone_pair)


def open_loop(parameters):
    """DC gain in dB and the two stages' poles in MHz of a fitted card."""
    missing = [name for name in ("i1", "v1", "g1", "i2", "v2", "g2", "c1", "cc1", "c2", "cc2")
               if name not in parameters]
    if missing:
        raise MeasurementError("the card has no " + ", ".join(missing))
    gain = parameters["i1"] / parameters["v1"] / parameters["g1"] * (
        parameters["i2"] / parameters["v2"] / parameters["g2"])
    pole1 = parameters["g1"] / (2 * math.pi * (parameters["c1"] + parameters["cc1"]))
    pole2 = parameters["g2"] / (2 * math.pi * (parameters["c2"] + parameters["cc2"]))
    return 20 * math.log10(gain), pole1 / 1e6, pole2 / 1e6


def main():
    env = ngspice.Environment()
    init = osdi_init(env.root)
    vicm = input_common_mode()
    transistor_netlist = env.netlist.read_text()

    # characterise the opamp as signoff hands it, at both bias levels
    (env.folder / "probe.spice").write_text(probe_netlist(transistor_netlist) + "\n")
    cards, record = {}, {"corner": env.corner}
    for bias in (FULL, HALF):
        ngspice.progress(f"model: characterising the opamp at {env.corner}, {bias.current * 1e6:g} uA, "
                         f"full_bias on {bias.full_bias}")
        point = operating_point(env, vicm, bias)
        parameters, spreads = fit(env, vicm, point, bias)
        cards[bias.name] = parameters
        record[bias.name] = {"bias_current": bias.current, "full_bias": bias.full_bias,
                             "parameters": parameters, "fit_spread": spreads}
        for name, value in parameters.items():
            ngspice.progress(f"model: {bias.name} bias, {name} = {value:.4g}")
    (env.folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    # transistor reference, one search for both modes
    ngspice.progress(f"model: search at {env.corner}")
    code = search(env, short=True)["code"]
    transistor, model = {}, {}
    for bias in (FULL, HALF):
        ngspice.progress(f"model: two tones at code {code}, half_bw {bias.half_bw}, transistor opamps")
        transistor[bias.name] = tones(env, code, f"tones_{bias.name}_transistor", bias.half_bw)

    # same tones with the model in every opamp, each mode on the card of its bias
    for bias in (FULL, HALF):
        ngspice.progress(f"model: two tones at code {code}, half_bw {bias.half_bw}, model opamps")
        model_env = copy.copy(env)
        model_env.netlist = env.folder / bias.netlist
        model_env.netlist.write_text(model_netlist(transistor_netlist, cards[bias.name]))
        model[bias.name] = tones(model_env, code, f"tones_{bias.name}_model", bias.half_bw, init=init)

    ngspice.figure("code", code)
    for bias in (FULL, HALF):
        gain_db, pole1, pole2 = open_loop(cards[bias.name])
        ngspice.figure(f"{bias.prefix}dc_gain_db", gain_db)
        ngspice.figure(f"{bias.prefix}pole1_mhz", pole1)
        ngspice.figure(f"{bias.prefix}pole2_mhz", pole2)
    for bias in (FULL, HALF):
        ngspice.figure(f"{bias.prefix}im3_transistor_dbc", transistor[bias.name])
        ngspice.figure(f"{bias.prefix}im3_model_dbc", model[bias.name])
        ngspice.figure(f"{bias.prefix}im3_error_db", abs(model[bias.name] - transistor[bias.name]))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
