"""Shared layout helpers"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# GDS layers
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABELS = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
BOUNDARY = (235, 4)

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def spread(devices, fingers):
    """Finger order with every device's fingers spread evenly along the row, mirrored about its centre.

    fingers gives each device's finger count.
    """
    # put the largest device's middle finger at the centre and the other middle fingers alternately outwards
    middle = sorted((device for device in devices if fingers[device] % 2), key=lambda d: -fingers[d])
    centre = {device: (i + 1) // 2 * (1 if i % 2 else -1) for i, device in enumerate(middle)}

    places = []
    for order, device in enumerate(devices):
        count = fingers[device]
        for index in range(count):
            fraction = round((index + 0.5) / count, 6)
            tie = order if fraction < 0.5 else -order if fraction > 0.5 else centre[device]
            places.append((fraction, tie, device))
    return [device for _, _, device in sorted(places)]


class Drawing:
    """Shapes of a top cell, and the second-metal lines that a script later stretches to its trunks."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.shift, self.side = 0.0, None

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0 + self.shift), snap(x1 + self.shift)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, across=False):
        self.box(M1, x, y, *((0.32, 0.26) if across else (0.26, 0.32)))
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M2, x, y, 0.32, 0.32)

    def stripe_via(self, x, y):
        """A via from a diffusion stripe to the second metal, narrow across so that stripes 0.44 um apart fit."""
        self.box(M1, x, y, 0.26, 0.32)
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M2, x, y, 0.26, 0.32)

    def level_via(self, x, y):
        """A via from a second-metal riser to a third-metal line."""
        self.box(M2, x, y, 0.28, 0.37)
        self.box(VIA2, x, y, 0.2, 0.2)
        self.box(M3, x, y, 0.37, 0.37)

    def via2(self, x, y):
        self.box(M2, x, y, 0.37, 0.28)
        self.box(VIA2, x, y, 0.2, 0.2)
        self.box(M3, x, y, 0.37, 0.37)

    def via3(self, x, y):
        self.box(M3, x, y, 0.38, 0.38)
        self.box(VIA3, x, y, 0.2, 0.2)
        self.box(M4, x, y, 0.38, 0.38)

    def stack(self, x, y, top):
        """Vias from the first metal up to the metal named, one above the other."""
        levels = [M1, M2, M3, M4]
        if top not in levels[1:]:
            sys.exit(f"layout: no via stack up to layer {top}")
        for via in (self.via1, self.via2, self.via3)[:levels.index(top)]:
            via(x, y)

    def line(self, net, y, xs, height=0.4):
        self.lines.append((net, y, min(xs) + self.shift, max(xs) + self.shift, height, self.side))

    def riser(self, x, y0, level_y):
        self.via1(x, y0)
        self.via2(x, y0)
        self.via2(x, level_y)
        self.rect(M3, x - 0.185, min(y0, level_y) - 0.185, x + 0.185, max(y0, level_y) + 0.185)

    def label(self, net, x, y, layer=M3):
        """A port's text on the metal that carries it; the shape under it must be drawn too."""
        text = LABELS[layer]
        self.cell.add(gdstk.Label(net, (snap(x + self.shift), snap(y)), layer=text[0], texttype=text[1]))


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, rounded to the nanometre."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def finger_row(cell, name, width, count):
    """First metal of a transistor row's cell: its diffusion stripes' centres left to right, its ring's
    inner top and bottom edges, the ring's two long sides and the gate contacts inside the ring.
    Stops unless the row has two stripes for each of its count fingers."""
    metal = shapes(cell, M1)
    stripes = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in metal if abs(y1 - y0 - width) < 0.01 and x1 - x0 < 0.3)
    if len(stripes) != 2 * count:
        sys.exit(f"layout: {name} has {len(stripes)} stripes")
    ring = sorted(metal, key=lambda r: r[2] - r[0])[-2:]
    ring_top = max(r[3] for r in ring) - 0.115
    ring_bottom = min(r[1] for r in ring) + 0.115
    pads = [r for r in metal if abs(r[3] - r[1] - 0.23) < 0.01 and ring_bottom + 0.2 < r[1] < ring_top - 0.2]
    return stripes, ring, ring_top, ring_bottom, pads


def resistor_pads(cell, name, count, max_width):
    """First metal of a resistor row's cell, its segments' end pads, and the pads' centres above and below
    the middle, left to right. Stops unless the row has count segments."""
    metal = shapes(cell, M1)
    pads = [(x0, y0, x1, y1) for x0, y0, x1, y1 in metal if 1.0 < y1 - y0 < 5 and x1 - x0 < max_width]
    top = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in pads if y0 > 0)
    bottom = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in pads if y1 < 0)
    if len(top) != count or len(bottom) != count:
        sys.exit(f"layout: {name} has {len(top)} segments")
    return metal, pads, top, bottom


def guarded(params):
    """A generator's parameters with its guard ring, contacts on the ring's top and bottom sides only.
    With the side arrays too, the arrays' corner contacts come closer than the contact spacing."""
    return {**params, "guard": 1, "viagb": 100, "viagt": 100}


def magic_cells(block, specs):
    """Have Magic's device generators write one GDS file for each (name, device, params) spec into
    build/layout/cells/BLOCK, and read them in, keyed by name."""
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set")
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    folder = BUILD / "cells" / block
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc generate {name device params} {",
              "    load $name -silent",
              "    box values 0 0 0 0",
              "    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]",
              "    gds write $name.gds",
              "}"]
    for name, device, params in specs:
        values = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"generate {name} {device} {{{values}}}")
        (folder / f"{name}.gds").unlink(missing_ok=True)
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")

    print(f"layout: generating {len(specs)} device cells for {block} with Magic")
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "generate.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for name, _, _ in specs:
        path = folder / f"{name}.gds"
        if not path.exists():
            sys.exit(f"layout: Magic wrote no {path.name}, see {folder / 'magic.log'}")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        # drop the generator's boundary, which Magic reports as redefined once the cells are flattened
        cells[name] = cell.filter([BOUNDARY])
    return cells


def write(library, top, name):
    """Write the top cell and the cells that it uses to build/layout/NAME.gds, and print its size."""
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.gds"
    # leave out generated cells that this top cell does not place, which would be top cells too
    used = gdstk.Library(library.name, unit=library.unit, precision=library.precision)
    used.add(top, *top.dependencies(True))
    used.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {path.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return path
