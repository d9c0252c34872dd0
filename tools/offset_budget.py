#!/usr/bin/env python3
"""Opamp offset budget: kit matching constants against mismatch samples."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.matching import input_referred, kit_constants, sample_sigma, total  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

SAMPLES = 40
INPUT_PAIR = "XM1"
# first-stage pairs whose threshold error reaches the input through their own gm
PAIRS = {"XM1": "input pair", "XML1": "fixed load", "XMC1": "controlled load", "XMBL1": "bleed source"}
DEVICE = re.compile(r"^(X\w+)A \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+)", re.MULTILINE)

# opamp as an inverting amplifier of gain -1, so the output difference is twice the input offset
BENCH = """\
vdd vdd 0 {vdd}
vcm vcm 0 0.75
iib ib 0 10u
xr0p vcm inp 0 sky130_fd_pr__res_high_po w=1.41 l=38.6
xr0n vcm inn 0 sky130_fd_pr__res_high_po w=1.41 l=38.6
xrfp outp inn 0 sky130_fd_pr__res_high_po w=1.41 l=38.6
xrfn outn inp 0 sky130_fd_pr__res_high_po w=1.41 l=38.6
xdut inp inn outp outn vcm ib cm1 cm1 cm2 cm2 vdd vdd 0 opamp
"""


def devices(root):
    text = (root / "circuits" / "opamp.spice").read_text()
    found = {name: (model, float(width), float(length)) for name, model, width, length in DEVICE.findall(text)}
    missing = [name for name in PAIRS if name not in found]
    if missing:
        raise MeasurementError("circuits/opamp.spice has no pair " + ", ".join(missing))
    return found


def operating_point(env, found):
    probes = [f"@m.xdut.{name.lower()}a.msky130_fd_pr__{found[name][0]}[gm]" for name in PAIRS]
    control = [".control", "op"] + [f"print {probe}" for probe in probes] + [".endc", ".end"]
    log = ngspice.run(env.folder, "gm", "\n".join(["offset budget gm", env.includes(), BENCH, *control]))
    gm = {}
    for name, probe in zip(PAIRS, probes):
        match = re.search(re.escape(probe) + r"\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise MeasurementError(f"no gm printed for {name}; run with --schematic so device names hold")
        gm[name] = float(match.group(1))
    return gm


def sample_header(header, seed):
    text = header.read_text()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.MULTILINE):
        raise MeasurementError(f"{header} has no mismatch switch or seed line to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)


def measured_offsets(env):
    offsets = []
    for seed in range(1, SAMPLES + 1):
        header = env.folder / f"header_{seed}.spice"
        header.write_text(sample_header(env.header, seed))
        deck = "\n".join([f"offset sample {seed}", f".include {header}", f".include {env.netlist}", BENCH,
                          ".control", "op", "let vos = (v(outp) - v(outn)) / 2", "print vos", ".endc", ".end"])
        log = ngspice.run(env.folder, f"sample_{seed}", deck)
        match = re.search(r"^vos\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise MeasurementError(f"sample {seed} printed no offset")
        offsets.append(float(match.group(1)))
    return offsets


def main():
    env = ngspice.Environment()
    constants = kit_constants(env.header)
    found = devices(env.root)
    ngspice.progress("offset budget: operating point")
    gm = operating_point(env, found)
    rows = []
    for name, role in PAIRS.items():
        model, width, length = found[name]
        if model not in constants:
            raise MeasurementError(f"the kit gives no matching constant for {model}")
        sigma = input_referred(constants[model], width, length, gm[name], gm[INPUT_PAIR])
        rows.append((name, role, model, width, length, gm[name] / gm[INPUT_PAIR], sigma))
    ngspice.progress(f"offset budget: {SAMPLES} mismatch samples")
    measured = sample_sigma(measured_offsets(env))

    print(f"{'pair':8} {'role':16} {'device':14} {'W um':>7} {'L um':>5} {'gm ratio':>8} {'sigma mV':>8}")
    for name, role, model, width, length, ratio, sigma in rows:
        print(f"{name:8} {role:16} {model:14} {width:7g} {length:5g} {ratio:8.2f} {sigma * 1e3:8.2f}")
    for name, *_, sigma in rows:
        ngspice.figure(f"sigma_{name.lower()}_mv", sigma * 1e3)
    ngspice.figure("budget_mv", total(row[-1] for row in rows) * 1e3)
    ngspice.figure("measured_mv", measured * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"offset_budget: {error}")
