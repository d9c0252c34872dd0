#!/usr/bin/env python3
"""Stability bench: Tian probes in copies of the filter and replica parents."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import TRIM_ON, input_common_mode, macro, trim_branch  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.loop import phase_margin, tian_loop_gain  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

CODES = (0, 31)
# opamp pins by position: inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss
INP, INN, OUTP, OUTN, CM1_OUT, CM1_GATE, CM2_OUT, CM2_GATE = 1, 2, 3, 4, 7, 8, 9, 10
LOOPS = ("loop", "cm1", "cm2")
TRIM_AFTER_SUPPLY = "vtrim trim_drive 0 pwl(0 0 1u 0 1.01u {vdd})"
POINTS_PER_DECADE = 20
START = "100k"
STOP = "5G"


def probed_parent(text, parent):
    """The parent with a Tian probe at the outputs and both loop breaks of every opamp."""
    lines = text.splitlines()
    probes, out = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "opamp":
            name = fields[0][1:].lower()
            if len(fields) != 15:
                raise MeasurementError(f"{parent}: opamp instance {fields[0]} has {len(fields) - 2} pins, not 13")
            outp, outn = fields[OUTP], fields[OUTN]
            cm1, cm2 = fields[CM1_OUT], fields[CM2_OUT]
            if fields[CM1_GATE] != cm1 or fields[CM2_GATE] != cm2:
                raise MeasurementError(f"{parent}: {fields[0]} does not join its loop pins")
            fields[OUTP], fields[OUTN] = f"{name}_drivep", f"{name}_driven"
            fields[CM1_GATE], fields[CM2_GATE] = f"{name}_cm1gate", f"{name}_cm2gate"
            line = " ".join(fields)
            tag = f"{parent}_{name}"
            probes.append((tag, name))
            out_probe = [
                f"vprobe_{name}_p {name}_drivep {outp} dc 0 ac 0",
                f"vprobe_{name}_n {name}_driven {outn} dc 0 ac 0 180",
                f"iprobe_{name}_p 0 {name}_drivep dc 0 ac 0",
                f"iprobe_{name}_n 0 {name}_driven dc 0 ac 0 180",
                f"vprobe_{name}_cm1 {cm1} {name}_cm1gate dc 0 ac 0",
                f"iprobe_{name}_cm1 0 {cm1} dc 0 ac 0",
                f"vprobe_{name}_cm2 {cm2} {name}_cm2gate dc 0 ac 0",
                f"iprobe_{name}_cm2 0 {cm2} dc 0 ac 0",
            ]
            out.append(line)
            out.extend(out_probe)
            continue
        out.append(line)
    if not probes:
        raise MeasurementError(f"{parent}: no opamp instance found")
    return "\n".join(out), probes


def injections(prefix, name, loop, kind):
    """The probe sources of one loop and the magnitude that each one injects."""
    if loop == "loop":
        return [(f"{kind}.{prefix}.{kind}probe_{name}_{side}", 0.5) for side in ("p", "n")]
    return [(f"{kind}.{prefix}.{kind}probe_{name}_{loop}", 1)]


def deck(env, label, parent, code, parent_text, probes, prefix, bench_lines, power_up):
    # Each run switches one probe's AC magnitude on and off again with alter, so the
    # circuit is set up once and the operating point is the same for every run.
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for tag, name in probes:
        for loop in LOOPS:
            for run, kind in enumerate(("v", "i"), start=1):
                sources = injections(prefix, name, loop, kind)
                control += [f"alter @{source}[acmag]={magnitude}" for source, magnitude in sources]
                control.append(f"ac dec {POINTS_PER_DECADE} {START} {STOP}")
                control += [f"alter @{source}[acmag]=0" for source, _ in sources]
                if loop == "loop":
                    control += [f"let vt = v({prefix}.{name}_drivep) - v({prefix}.{name}_driven)",
                                f"let it = i(v.{prefix}.vprobe_{name}_p) - i(v.{prefix}.vprobe_{name}_n)"]
                else:
                    node = f"{prefix}.{probe_node(parent_text, name, loop)}"
                    control += [f"let vt = v({node})", f"let it = i(v.{prefix}.vprobe_{name}_{loop})"]
                output = f"{label}_{tag}_{loop}_c{code}_r{run}.dat"
                control.append(f"wrdata {output} vt it")
                outputs.append(output)
    control += [".endc", ".end"]
    circuit = "\n".join([parent_text, *bench_lines])
    op_name = f"{label}_{parent}_c{code}_op"
    if power_up:
        # Start from the state that the trim branch reaches when trim_en rises after the supply,
        # as on the chip. An operating point from ngspice's own first guess once found the held
        # replica locked up.
        start = ngspice.nodesets(env.folder, op_name, circuit.replace(TRIM_ON, TRIM_AFTER_SUPPLY), settle=2e-6)
    else:
        start = ngspice.nodesets(env.folder, op_name, circuit)
    text = "\n".join([f"stability {parent} code {code}", circuit, start, *control])
    return text, outputs


def probe_node(parent_text, name, loop):
    for line in parent_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == f"x{name}" and fields[-1] == "opamp":
            return fields[{"cm1": CM1_OUT, "cm2": CM2_OUT}[loop]]
    raise MeasurementError(f"opamp {name} not found")


def filter_bench(env, code, half_bw=0):
    # the macro with trim off and the filter's code from the bench, inputs held at their common
    # mode so that the probe is the only AC source
    vincm = input_common_mode()
    quiet_inputs = [f"vinp inp_drive 0 dc {vincm:g}", f"vinn inn_drive 0 dc {vincm:g}"]
    return [macro(env, trim_on=False, fuse_code=code, source=quiet_inputs, half_bw=half_bw).replace(
        f".include {env.root / 'circuits' / 'filter.spice'}\n", "")]


def replica_bench(env, code):
    # replica held in reset on the vref string, loaded by the comparator
    return trim_branch(env, code, "vrefp vrefn", reset="{vdd}")


def integrating_bench(env, code):
    # replica alone with its reset open; equal inputs keep the open integrator at its common mode
    return [*trim_branch(env, code, "vin vin", reset="0", comparator=None), "rvin vcm_drive vin 3k"]


def gate_paths(text):
    """The replica with 1 GOhm from each opamp input to the output that feeds it back.

    Released, the replica's opamp inputs hold their level on the storage capacitors and have no DC
    path, so the operating point would leave them where junction leakage puts them (0.35 V at
    ff_hot). The resistors give the level that the held phase leaves, and their pole with the 10 pF
    storage capacitors lies near 16 Hz, four decades under the sweep's start at 100 kHz.
    """
    lines = text.splitlines()
    for k, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "opamp":
            paths = [f"rgate_path_p {fields[INP]} {fields[OUTN]} 1G", f"rgate_path_n {fields[INN]} {fields[OUTP]} 1G"]
            return "\n".join(lines[:k + 1] + paths + lines[k + 1:])
    raise MeasurementError("no opamp instance found for the gate paths")


def margins(env, name, outputs):
    result = {}
    for output in outputs[::2]:
        key = output.rsplit("_r1.dat", 1)[0]
        first = ngspice.read_table(env.folder / f"{key}_r1.dat", complex_columns=True)
        second = ngspice.read_table(env.folder / f"{key}_r2.dat", complex_columns=True)
        gain = tian_loop_gain(first["vt"], first["it"], second["vt"], second["it"])
        result[key] = phase_margin(first["frequency"], gain)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--half-bw", action="store_true", help="the filter alone in the 5 MHz mode")
    args = parser.parse_args()

    env = ngspice.Environment()
    worst = {(label, loop): [] for label in ("", "half_") for loop in LOOPS}
    if args.half_bw:
        cases = [("half", "filter", "xdut.xfilter", code, filter_bench(env, code, half_bw=1), False)
                 for code in CODES]
    else:
        cases = [("filter", "filter", "xdut.xfilter", code, filter_bench(env, code), False) for code in CODES]
        cases += [("held", "replica", "xdut", code, replica_bench(env, code), True) for code in CODES]
        cases += [("integrating", "replica", "xdut", code, integrating_bench(env, code), True) for code in CODES]
    for label, parent, prefix, code, bench_lines, power_up in cases:
        source = (env.root / "circuits" / f"{parent}.spice").read_text()
        if label == "integrating":
            source = gate_paths(source)
        text, probes = probed_parent(source, parent)
        body, outputs = deck(env, label, parent, code, text, probes, prefix, bench_lines, power_up)
        name = f"{label}_c{code}"
        ngspice.progress(f"stability: {label} {parent} at code {code}, {len(outputs) // 2} loops")
        ngspice.run(env.folder, name, body, expect=outputs)
        for key, (margin, crossover) in margins(env, name, outputs).items():
            ngspice.progress(f"stability: {key} margin {margin:.1f} deg at {crossover / 1e6:.0f} MHz")
            loop = next(loop for loop in LOOPS if f"_{loop}_c" in key)
            worst["half_" if label == "half" else "", loop].append(margin)
    for (mode, loop), margins_found in worst.items():
        for margin in margins_found:
            ngspice.figure(f"{mode}pm_{loop}_deg", margin)
        if not margins_found and (mode == "half_") == args.half_bw:
            raise MeasurementError(f"no {loop} loop was measured")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"stability: {error}")
