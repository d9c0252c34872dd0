"""Macro area: drawn blocks from their GDS, the parents' own devices estimated from the schematic.

    python3 tools/area.py [--top lowpass] [--circuits circuits] [--layouts build/layout]

Every instance below the top cell is expanded down to a drawn block (one with build/layout/CELL.gds)
or a kit device. A drawn block counts its top cell's bounding box. A resistor segment counts the
footprint of one column of the opamp's drawn resistor row, ring included. A MIM capacitor counts its
plate with 1 um all round for the bottom plate's enclosure and the spacing to its neighbour. A
transistor counts each finger's width plus 1 um of contacts, times its length plus 1 um, twice over
for its ring and spacing. The wiring is taken as 40 % on top of the summed area of the blocks and
devices, a figure of hand-drawn analog layout and not a measurement.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEGMENT_CELL = "cells/opamp/opamp_outputs_resistors.gds"
RESISTOR_BODY = (66, 13)
WIRING = 0.40


class AreaError(Exception):
    pass


def subcircuits(folder):
    """Every .subckt in the folder's .spice files: name -> list of (cell, parameters)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise AreaError(f"{path.name}: unnamed .subckt")
                current = fields[1]
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                names = [field for field in fields[1:] if "=" not in field]
                if not names:
                    raise AreaError(f"{path.name}: instance with no cell: {line}")
                values = {}
                for field in fields[1:]:
                    key, sep, value = field.partition("=")
                    if sep:
                        values[key.lower()] = value
                cells[current].append((names[-1], values))
    return cells


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match or match.group(2) not in ("", "u"):
        raise AreaError(f"unparsed size {text!r}")
    return float(match.group(1))


def expand(cells, top, drawn):
    """Counts of drawn blocks and the kit devices of every parent that is not drawn."""
    if top not in cells:
        raise AreaError(f"no .subckt {top}")
    blocks, devices = {}, []

    def walk(cell):
        for child, values in cells[cell]:
            if child in drawn:
                blocks[child] = blocks.get(child, 0) + 1
            elif child in cells:
                walk(child)
            elif child.startswith("sky130_fd_pr__"):
                devices.append((child, values))
            else:
                raise AreaError(f"{cell} instantiates {child}, which is neither a subcircuit nor a kit device")

    walk(top)
    return blocks, devices


def device_area(model, values, segment):
    if model.startswith("sky130_fd_pr__res_high_po"):
        return "resistor segments", segment
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "MIM capacitors", (number(values["w"]) + 2) * (number(values["l"]) + 2)
    if re.match(r"sky130_fd_pr__[np]fet", model):
        fingers = int(number(values.get("nf", "1")))
        width, length = number(values["w"]), number(values["l"])
        return "transistors", 2 * (width + fingers * 1.0) * (length + 1.0)
    raise AreaError(f"no area rule for {model}")


def bounding_area(path):
    import gdstk

    if not path.is_file():
        raise AreaError(f"{path} is missing: run make layout")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return x1 - x0, y1 - y0


def segment_area(path):
    import gdstk

    if not path.is_file():
        raise AreaError(f"{path} is missing: run make layout")
    cell = gdstk.read_gds(str(path)).top_level()[0]
    bodies = [p for p in cell.polygons if (p.layer, p.datatype) == RESISTOR_BODY]
    if not bodies:
        raise AreaError(f"{path}: no resistor bodies")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0) / len(bodies)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", default="lowpass")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--layouts", type=Path, default=ROOT / "build/layout")
    args = parser.parse_args()
    try:
        cells = subcircuits(args.circuits)
        drawn = {name for name in cells if (args.layouts / f"{name}.gds").is_file()}
        print(f"area: drawn blocks {' '.join(sorted(drawn))}")
        blocks, devices = expand(cells, args.top, drawn)
        segment = segment_area(args.layouts / SEGMENT_CELL)
        rows = []
        for name in sorted(blocks):
            width, height = bounding_area(args.layouts / f"{name}.gds")
            rows.append((name, blocks[name], f"{width:.1f} x {height:.1f}", width * height))
        groups = {}
        for model, values in devices:
            group, area = device_area(model, values, segment)
            count, total = groups.get(group, (0, 0.0))
            groups[group] = (count + 1, total + area)
    except (AreaError, KeyError, ValueError) as error:
        sys.exit(f"area: {error}")

    print(f"{'part':<22} {'count':>5} {'each (um)':>16} {'area (um2)':>11}")
    total = 0.0
    for name, count, size, each in rows:
        print(f"{name:<22} {count:>5} {size:>16} {count * each:>11.0f}")
        total += count * each
    parents = 0.0
    for group, (count, area) in sorted(groups.items()):
        print(f"{group:<22} {count:>5} {'estimate':>16} {area:>11.0f}")
        parents += area
    wiring = WIRING * (total + parents)
    print(f"{'wiring':<22} {'':>5} {'estimate':>16} {wiring:>11.0f}")
    print(f"{args.top:<22} {'':>5} {'':>16} {total + parents + wiring:>11.0f}")


if __name__ == "__main__":
    main()
