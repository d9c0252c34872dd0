"""A drawn block's netlist for the filter's simulations: Magic's devices and wiring capacitance,
each array of parallel fingers merged into one device.

Magic extracts every finger and dummy as a transistor of its own: 444 in the drawn opamp against the
schematic's 34, and the filter's benches spend their time in those devices' model equations. With
capacitance only, the fingers of an array share all four nets, so one device with their count as nf,
their summed width and their summed junction areas is the same circuit: the kit's models bin on the
finger width and scale mismatch with the whole gate area, as for separate fingers. A dummy with all
four terminals on one net carries no current and no charge, and is left out. Resistors, MIM
capacitors and wiring capacitances are kept as Magic writes them; nets keep Magic's names without
its '#' (ngspice's mark of a device's inner node), and the ports take the schematic's order.

    python3 layout/extract.py [--cell opamp] [--gds build/layout/CELL.gds] [--schematic circuits/CELL.spice]
                              [--out build/layout/CELL_extracted.spice]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "opamp"
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
# the same extraction as for LVS: devices, capacitance to every threshold, no resistance
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {raw}
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def schematic_ports(path, cell=CELL):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ExtractionError(f"{path} holds no .subckt {cell}")


def net(name):
    return name.replace("#", "")


SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?$", re.IGNORECASE)


def spice_number(text, line):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ExtractionError(f"unparsed number {text!r} in: {line}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1)


def parameters(fields, line):
    values = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep:
            raise ExtractionError(f"unparsed parameter {field!r} in: {line}")
        values[key] = spice_number(value, line)
    return values


def number(value):
    return f"{value:.6g}"


def merge(text, ports, cell=CELL):
    """Magic's flat netlist of one cell with parallel transistors merged; returns the text and counts."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0].split()[:2] != [".subckt", cell]:
        raise ExtractionError(f"the netlist does not open with .subckt {cell}")
    if lines[-1].split()[:1] != [".ends"]:
        raise ExtractionError("the netlist does not end with .ends")
    groups, order, others, capacitors, nets = {}, [], [], [], set()
    count = shorted = 0
    for line in lines[1:-1]:
        body = line.split("$")[0].split()
        if line.startswith("+"):
            raise ExtractionError(f"continued line not expected from ext2spice: {line}")
        if not body:
            raise ExtractionError(f"unparsed line: {line}")
        kind = body[0][0].upper()
        if kind == "C":
            if len(body) != 4:
                raise ExtractionError(f"unparsed capacitor: {line}")
            farads = spice_number(body[3], line)
            if farads < 0:
                raise ExtractionError(f"negative capacitance in: {line}")
            a, b = net(body[1]), net(body[2])
            nets.update((a, b))
            if farads > 0 and a != b:
                capacitors.append((a, b, farads))
            continue
        if kind != "X":
            raise ExtractionError(f"unexpected element: {line}")
        model_index = next((k for k, field in enumerate(body) if field.startswith("sky130_fd_pr__")), None)
        if model_index is None:
            raise ExtractionError(f"no kit model in: {line}")
        model, terminals = body[model_index], [net(n) for n in body[1:model_index]]
        values = parameters(body[model_index + 1:], line)
        nets.update(terminals)
        if not MOS_MODEL.match(model):
            others.append((terminals, model, values))
            continue
        if len(terminals) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= values.keys():
            raise ExtractionError(f"transistor without four nets, w, l and junctions: {line}")
        count += 1
        drain, gate, source, bulk = terminals
        if len(set(terminals)) == 1:
            shorted += 1
            continue
        fingers = int(values.get("nf", 1))
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"] / fingers, values["l"])
        if key not in groups:
            groups[key] = {"nf": 0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["nf"] += fingers
        for side, terminal in (("d", drain), ("s", source)):
            group["area"][terminal] = group["area"].get(terminal, 0.0) + values["a" + side]
            group["perimeter"][terminal] = group["perimeter"].get(terminal, 0.0) + values["p" + side]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError("ports not found in the layout's nets: " + " ".join(missing))

    out = [f".subckt {cell} {' '.join(ports)}"]
    for index, key in enumerate(order):
        model, gate, bulk, (first, second), finger, length = key
        group = groups[key]
        nf = group["nf"]
        if first == second:
            area, perimeter = group["area"][first] / 2, group["perimeter"][first] / 2
            junctions = (area, area, perimeter, perimeter)
        else:
            junctions = (group["area"][first], group["area"][second],
                         group["perimeter"][first], group["perimeter"][second])
        out.append(f"XM{index} {first} {gate} {second} {bulk} {model} w={number(finger * nf)} l={number(length)} "
                   f"nf={nf} ad={number(junctions[0])} as={number(junctions[1])} "
                   f"pd={number(junctions[2])} ps={number(junctions[3])}")
    for index, (terminals, model, values) in enumerate(others):
        params = " ".join(f"{key}={number(value)}" for key, value in values.items())
        out.append(f"X{index} {' '.join(terminals)} {model} {params}")
    # Magic writes the capacitances in an order that changes from run to run; sorted, the netlist
    # and the figures simulated on it are the same for every build
    for index, (a, b, farads) in enumerate(sorted(capacitors)):
        out.append(f"C{index} {a} {b} {farads:.6g}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n", count, shorted, len(order)


def flatten(gds, flat, cell=CELL):
    import gdstk

    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if [top.name for top in tops] != [cell]:
        raise ExtractionError(f"{gds}: top cells {[top.name for top in tops]}, expected only {cell}")
    out = gdstk.Library(cell)
    out.add(tops[0].copy(cell).flatten())
    out.write_gds(str(flat))


def magic_extract(gds, folder, cell=CELL):
    if "PDK_ROOT" not in os.environ:
        raise ExtractionError("PDK_ROOT is not set")
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    folder.mkdir(parents=True, exist_ok=True)
    flat, raw = folder / f"{cell}_flat.gds", folder / f"{cell}_magic.spice"
    raw.unlink(missing_ok=True)
    flatten(gds, flat, cell)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=flat.name, cell=cell, raw=raw.name))
    with open(folder / "magic.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not raw.is_file():
        raise ExtractionError(f"Magic wrote no {raw.name} (exit {result.returncode}), see {folder / 'magic.log'}")
    return raw.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    cell = args.cell
    gds = args.gds or ROOT / f"build/layout/{cell}.gds"
    schematic = args.schematic or ROOT / f"circuits/{cell}.spice"
    out = args.out or ROOT / f"build/layout/{cell}_extracted.spice"
    try:
        if not gds.is_file():
            raise ExtractionError(f"{gds} is missing: run make layout")
        ports = schematic_ports(schematic, cell)
        raw = magic_extract(gds, out.parent / "extract" / cell, cell)
        text, fingers, shorted, devices = merge(raw, ports, cell)
    except ExtractionError as error:
        sys.exit(f"extract: {error}")
    header = (f"* {cell} extracted by Magic from {gds.name} (capacitance only), written by layout/extract.py;\n"
              f"* {fingers} transistor fingers and dummies: {shorted} dummies with all four terminals on one net\n"
              f"* left out, the rest merged into {devices} devices\n")
    out.write_text(header + text)
    print(f"extract: wrote {out}, {fingers} fingers: {shorted} shorted dummies left out, {devices} devices")


if __name__ == "__main__":
    main()
