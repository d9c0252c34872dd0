"""Bias cell layout"""

import sys

import gdstk

from common import M1, M2, M3, ROOT, Drawing, finger_row, guarded, magic_cells, resistor_pads, snap, spread, write

# Transistors as in circuits/bias.spice: model, finger width and length (um), fingers, terminals d g s b
MOS = {
    "XM": ("nfet_01v8_lvt", 1, 2, 6, "tail gate vss vss"),
    "XM1A": ("nfet_01v8_lvt", 1, 2, 3, "tail1a gate vss vss"),
    "XM1B": ("nfet_01v8_lvt", 1, 2, 3, "tail1b gate vss vss"),
    "XM2A": ("nfet_01v8_lvt", 1, 2, 3, "tail2a gate vss vss"),
    "XM2B": ("nfet_01v8_lvt", 1, 2, 3, "tail2b gate vss vss"),
    "XM3A": ("nfet_01v8_lvt", 1, 2, 3, "tail3a gate vss vss"),
    "XM3B": ("nfet_01v8_lvt", 1, 2, 3, "tail3b gate vss vss"),
    "XM4A": ("nfet_01v8_lvt", 1, 2, 3, "tail4a gate vss vss"),
    "XM4B": ("nfet_01v8_lvt", 1, 2, 3, "tail4b gate vss vss"),
    "XM5": ("nfet_01v8_lvt", 1, 2, 6, "tail5 gate vss vss"),
    "XM6": ("nfet_01v8_lvt", 1, 2, 6, "tail6 gate vss vss"),
    "XM8": ("nfet_01v8_lvt", 1, 2, 6, "tail8 gate vss vss"),
    "XM7": ("nfet_01v8_lvt", 1, 2, 26, "tail7 gate vss vss"),
    "XMC": ("nfet_01v8_lvt", 1, 0.5, 6, "gate iref tail vss"),
    "XC1A": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int1 cascode_on tail1a vss"),
    "XC1B": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int1 cascode_full tail1b vss"),
    "XC2A": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int2 cascode_on tail2a vss"),
    "XC2B": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int2 cascode_full tail2b vss"),
    "XC3A": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int3 cascode_on tail3a vss"),
    "XC3B": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_int3 cascode_full tail3b vss"),
    "XC4A": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_sum cascode_on tail4a vss"),
    "XC4B": ("nfet_01v8_lvt", 1, 0.5, 3, "ib_sum cascode_full tail4b vss"),
    "XC5": ("nfet_01v8_lvt", 1, 0.5, 6, "ib_rep cascode_trim tail5 vss"),
    "XC6": ("nfet_01v8_lvt", 1, 0.5, 6, "ib_cmp cascode_trim tail6 vss"),
    "XC8": ("nfet_01v8_lvt", 1, 0.5, 6, "source_gate cascode_trim tail8 vss"),
    "XC7": ("nfet_01v8_lvt", 1, 0.5, 26, "vrefn cascode_trim tail7 vss"),
    "XPD": ("pfet_01v8_lvt", 4, 1, 3, "source_gate source_gate vdd vdd"),
    "XPS": ("pfet_01v8_lvt", 4, 1, 13, "vrefp source_gate vdd vdd"),
    "XEP": ("pfet_01v8", 0.84, 0.15, 1, "en_n en vdd vdd"),
    "XTP1": ("pfet_01v8", 0.42, 0.15, 1, "trim_n trim_en vdd vdd"),
    "XTP2": ("pfet_01v8", 0.42, 0.15, 1, "trim_n en vdd vdd"),
    "XTIP": ("pfet_01v8", 0.84, 0.15, 1, "trim_on trim_n vdd vdd"),
    "XFP1": ("pfet_01v8", 0.84, 0.15, 1, "full_mid en_n vdd vdd"),
    "XFP2": ("pfet_01v8", 0.84, 0.15, 1, "full_on half_bw full_mid vdd"),
    "XFIP": ("pfet_01v8", 0.84, 0.15, 1, "full_n full_on vdd vdd"),
    "XENPP": ("pfet_01v8", 0.42, 0.15, 1, "iref en_n cascode_on vdd"),
    "XFUPP": ("pfet_01v8", 0.42, 0.15, 1, "iref full_n cascode_full vdd"),
    "XTRPP": ("pfet_01v8", 0.42, 0.15, 1, "iref trim_n cascode_trim vdd"),
    "XPOFF": ("pfet_01v8", 0.42, 0.15, 1, "source_gate trim_on vdd vdd"),
    "XPU1": ("pfet_01v8", 0.84, 0.15, 1, "ib_int1 en vdd vdd"),
    "XPU2": ("pfet_01v8", 0.84, 0.15, 1, "ib_int2 en vdd vdd"),
    "XPU3": ("pfet_01v8", 0.84, 0.15, 1, "ib_int3 en vdd vdd"),
    "XPU4": ("pfet_01v8", 0.84, 0.15, 1, "ib_sum en vdd vdd"),
    "XPU5": ("pfet_01v8", 0.84, 0.15, 1, "ib_rep trim_on vdd vdd"),
    "XPU6": ("pfet_01v8", 0.84, 0.15, 1, "ib_cmp trim_on vdd vdd"),
    "XEN": ("nfet_01v8", 0.42, 0.15, 1, "en_n en vss vss"),
    "XTN1": ("nfet_01v8", 0.42, 0.15, 1, "trim_n trim_en trim_mid vss"),
    "XTN2": ("nfet_01v8", 0.42, 0.15, 1, "trim_mid en vss vss"),
    "XTIN": ("nfet_01v8", 0.42, 0.15, 1, "trim_on trim_n vss vss"),
    "XFN1": ("nfet_01v8", 0.42, 0.15, 1, "full_on en_n vss vss"),
    "XFN2": ("nfet_01v8", 0.42, 0.15, 1, "full_on half_bw vss vss"),
    "XFIN": ("nfet_01v8", 0.42, 0.15, 1, "full_n full_on vss vss"),
    "XIOFF": ("nfet_01v8", 1, 0.15, 1, "iref en_n vss vss"),
    "XENPN": ("nfet_01v8", 0.42, 0.15, 1, "iref en cascode_on vss"),
    "XENOFF": ("nfet_01v8", 0.42, 0.15, 1, "cascode_on en_n vss vss"),
    "XFUPN": ("nfet_01v8", 0.42, 0.15, 1, "iref full_on cascode_full vss"),
    "XFUOFF": ("nfet_01v8", 0.42, 0.15, 1, "cascode_full full_n vss vss"),
    "XTRPN": ("nfet_01v8", 0.42, 0.15, 1, "iref trim_on cascode_trim vss"),
    "XTROFF": ("nfet_01v8", 0.42, 0.15, 1, "cascode_trim trim_n vss vss"),
}
SEGMENT = {"w": 1.41, "l": 9.65}

# Mirror and cascode arrays, each filter output in its two legs
LEGS = [f"{output}{leg}" for output in "1234" for leg in "AB"]
MIRRORS = ["XM"] + [f"XM{leg}" for leg in LEGS] + ["XM5", "XM6", "XM8", "XM7"]
CASCODES = ["XMC"] + [f"XC{leg}" for leg in LEGS] + ["XC5", "XC6", "XC8", "XC7"]

# Logic and switches, one device to a ring, pfets first
SINGLES = sorted((name for name, (model, *_) in MOS.items() if model in ("pfet_01v8", "nfet_01v8")),
                 key=lambda name: MOS[name][0] != "pfet_01v8")

# Finger arrays: name, devices and dummy fingers at each end. Devices of an array share model, width
# and length; every finger is a diffusion of its own, so devices of any finger count interleave.
ARRAYS = [
    ("mirror", MIRRORS, 2),
    ("cascodes", CASCODES, 2),
    ("sources", ["XPD", "XPS"], 2),
] + [(name.lower(), [name], 0) for name in SINGLES]

# Resistor chains left to right, each from its first net to its last. The reference string's halves
# alternate so that both have the same centroid.
CHAINS = [("iref", 12, "gate"), ("vrefp", 4, "vcm"), ("vcm", 4, "vrefn"), ("vrefn", 4, "vcm"), ("vcm", 4, "vrefp")]

# Bands, bottom to top, each a row of cells left to right
BANDS = [["resistors"], ["mirror"], ["cascodes"], ["sources"] + [name.lower() for name in SINGLES]]

PORTS = "iref en half_bw trim_en vcm ib_int1 ib_int2 ib_int3 ib_sum ib_rep ib_cmp vrefp vrefn vdd vss".split()
POWER = {"vdd", "vss"}

# Wiring, um
LINE = 0.4
LEVEL = 0.8
RISER = 0.26
BAND_GAP = 1.2
CELL_GAP = 1.6
TRUNK = 0.5
POWER_TRUNK = 1.2
TRUNK_GAP = 0.45
CHANNEL_GAP = 1.5


class Fingers:
    """Devices of one model in a row of separate fingers in one guard ring. Every finger's stripes go
    up to the lines above the ring, its gate goes down from the bottom contact to the lines below, and
    dummies are tied to the ring."""

    def __init__(self, name, devices, dummies):
        models = {MOS[device][:3] for device in devices}
        if len(models) != 1:
            sys.exit(f"layout: array {name} mixes models or sizes {sorted(models)}")
        self.name = name
        self.model, self.width, self.length = models.pop()
        fingers = {device: MOS[device][3] for device in devices}
        self.order = [None] * dummies + spread(devices, fingers) + [None] * dummies
        self.bulk = MOS[devices[0]][4].split()[3]
        self.cell_name = f"bias_{name}"
        self.params = guarded({"w": self.width, "l": self.length, "nf": len(self.order), "doverlap": 0})
        self.device = f"sky130_fd_pr__{self.model}"

    def measure(self, cell):
        self.stripes, ring, self.ring_top, self.ring_bottom, pads = finger_row(cell, self.cell_name, self.width,
                                                                              len(self.order))
        self.ring_x = min(r[0] for r in ring)
        self.pads = sorted((x0 + x1) / 2 for x0, y0, x1, _ in pads if y0 < 0)
        if len(self.pads) != len(self.order) or len(pads) != 2 * len(self.order):
            sys.exit(f"layout: {self.cell_name} has {len(pads)} gate contacts")
        self.pad_y = next((y0 + y1) / 2 for _, y0, _, y1 in pads if y0 < 0)
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    def draw(self, drawing, x, y):
        """Draw the wiring inside the ring and return the risers and drops as (net, x, y)."""
        risers, drops = [], []
        half = self.width / 2
        riser_y = y + max(0.0, half - 0.2)
        for finger, device in enumerate(self.order):
            left, right = (x + stripe for stripe in self.stripes[2 * finger:2 * finger + 2])
            pad_x = self.pads[finger]

            # widen the top gate contact, which alone is under the first metal's minimum area on a short gate
            drawing.box(M1, x + pad_x, y - self.pad_y, 0.32, 0.26)

            # tie a dummy's stripes and gate down to the ring
            if device is None:
                drawing.rect(M1, left - 0.115, y + self.ring_bottom, right + 0.115, y - half + 0.05)
                continue

            # take the stripes up and the gate down, the drain on the left of even fingers
            drain, gate, source, _ = MOS[device][4].split()
            for stripe_x, net in zip((left, right), (drain, source) if finger % 2 == 0 else (source, drain)):
                drawing.stripe_via(stripe_x, riser_y)
                risers.append((net, stripe_x, riser_y))
            drawing.via1(x + pad_x, y + self.pad_y, across=True)
            drops.append((gate, x + pad_x, y + self.pad_y))

        # take the ring down to its bulk net at both ends, through the outer dummies where there are some
        corners = (self.ring_x + 0.2, -self.ring_x - 0.2)
        if self.order[0] is None:
            corners = (self.pads[0], self.pads[-1])
        for corner in corners:
            drawing.via1(x + corner, y + self.ring_bottom, across=True)
            drops.append((self.bulk, x + corner, y + self.ring_bottom))
        return risers, drops


class Resistors:
    """A row of unit segments wired into chains, with two dummies at each end."""

    def __init__(self, name, chains):
        self.name, self.chains = name, chains
        self.count = sum(segments for _, segments, _ in chains)
        if any(segments % 2 for _, segments, _ in chains):
            sys.exit(f"layout: resistor row {name} needs even chains, to have both ends on top")
        self.cell_name = f"bias_{name}"
        self.device = "sky130_fd_pr__res_high_po_1p41"
        self.params = guarded({"w": SEGMENT["w"], "l": SEGMENT["l"], "nx": self.count + 4})

    def measure(self, cell):
        metal, pads, self.top_pads, self.bottom_pads = resistor_pads(cell, self.cell_name, self.count + 4,
                                                                     SEGMENT["w"] + 0.1)
        x0, self.pad_y0, x1, self.pad_y1 = next(pad for pad in pads if pad[1] > 0)
        self.pad_half = (x1 - x0) / 2
        self.ring_top = max(y1 for _, _, _, y1 in metal) - 0.115
        self.ring_bottom = -self.ring_top
        self.ring_x = min(x0 for x0, _, _, _ in metal)
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    def draw(self, drawing, x, y):
        pad_y = (self.pad_y0 + self.pad_y1) / 2

        # tie the dummies' ends to the ring
        for index in (0, 1, self.count + 2, self.count + 3):
            for pad_x, sign in ((self.top_pads[index], 1), (self.bottom_pads[index], -1)):
                drawing.rect(M1, x + pad_x - self.pad_half, y + sign * pad_y, x + pad_x + self.pad_half, y + sign * self.ring_top)

        # join the chains, their ends on top
        taps, index = {}, 2
        for start, segments, end in self.chains:
            for step in range(segments - 1):
                sign = 1 if step % 2 else -1
                drawing.rect(M1, x + self.top_pads[index + step], y + sign * self.pad_y0,
                             x + self.top_pads[index + step + 1], y + sign * self.pad_y1)
            taps.setdefault(start, []).append(self.top_pads[index])
            taps.setdefault(end, []).append(self.top_pads[index + segments - 1])
            index += segments

        # join neighbouring ends on one net on the first metal, and take every end up
        risers = []
        for net, xs in taps.items():
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                if b - a < 2 * SEGMENT["w"]:
                    drawing.rect(M1, x + a, y + self.pad_y0, x + b, y + self.pad_y1)
            for pad_x in xs:
                drawing.stripe_via(x + pad_x, y + pad_y)
                risers.append((net, x + pad_x, y + pad_y))

        # take the ring down to ground through the outer dummies
        drops = []
        for corner in (self.bottom_pads[0], self.bottom_pads[-1]):
            drawing.via1(x + corner, y + self.ring_bottom, across=True)
            drops.append(("vss", x + corner, y + self.ring_bottom))
        return risers, drops


def check_schematic():
    """Stop unless the schematic has exactly the transistors of MOS, with their nets, finger size and fingers."""
    found = {}
    for line in (ROOT / "circuits/bias.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[0][0] in "Xx" and "fet_" in fields[5]:
            values = dict(field.split("=", 1) for field in fields[6:])
            fingers = int(values.get("nf", 1))
            found[fields[0]] = (fields[5].removeprefix("sky130_fd_pr__"), round(float(values["w"]) / fingers, 4),
                                float(values["l"]), fingers, " ".join(fields[1:5]))
    drawn = {name: (model, width, length, fingers, nets) for name, (model, width, length, fingers, nets) in MOS.items()}
    differ = sorted(name for name in found.keys() | drawn.keys() if found.get(name) != drawn.get(name))
    if differ:
        sys.exit(f"layout: transistors drawn otherwise than in circuits/bias.spice: {' '.join(differ)}")


def ordered(connections):
    nets = []
    for net, *_ in connections:
        if net not in nets:
            nets.append(net)
    return nets


def place_band(top, drawing, cells, generated, x_start, y_base, lines):
    """Place one band of cells above y_base, its gate lines below the cells and its stripe lines above
    them; returns the top of the band."""
    # draw the local wiring once on a scratch cell to learn the nets below and above
    scratch = Drawing(gdstk.Cell("scratch"))
    below, above = [], []
    for cell in cells:
        risers, drops = cell.draw(scratch, 0.0, 0.0)
        below += drops
        above += risers
    below_nets, above_nets = ordered(below), ordered(above)

    # place the cells in a row, on the grid
    y = snap(y_base + (len(below_nets) - 1) * LEVEL + LINE / 2 + BAND_GAP - min(cell.bottom for cell in cells))
    x, risers, drops = x_start, [], []
    for cell in cells:
        centre = snap(x - cell.left)
        print(f"layout: {cell.cell_name} at ({centre:.2f}, {y:.2f})")
        top.add(gdstk.Reference(generated[cell.cell_name], (centre, y)))
        up, down = cell.draw(drawing, centre, y)
        risers += up
        drops += down
        x = centre + cell.right + CELL_GAP
    levels_below = {net: y_base + index * LEVEL for index, net in enumerate(below_nets)}
    first_above = y + max(cell.top for cell in cells) + BAND_GAP
    levels_above = {net: first_above + index * LEVEL for index, net in enumerate(above_nets)}

    # run risers and drops on the second metal into their lines on the third
    for connections, levels in ((risers, levels_above), (drops, levels_below)):
        for net, x, y_from in connections:
            level = levels[net]
            drawing.rect(M2, x - RISER / 2, y_from, x + RISER / 2, level)
            drawing.level_via(x, level)
            lines.setdefault(net, []).append((level, x))
    return first_above + (len(above_nets) - 1) * LEVEL + LINE / 2


def main():
    check_schematic()
    arrays = [Fingers(*spec) for spec in ARRAYS]
    resistors = Resistors("resistors", CHAINS)
    blocks = {block.name: block for block in arrays + [resistors]}
    specs = [(block.cell_name, block.device, block.params) for block in blocks.values()]
    generated = magic_cells("bias", specs)
    for block in blocks.values():
        block.measure(generated[block.cell_name])

    library = gdstk.Library("bias")
    top = gdstk.Cell("bias")
    library.add(top, *generated.values())
    drawing = Drawing(top)

    # place the bands bottom to top, collecting lines as net -> [(y, x)]
    lines, y = {}, 0.0
    for band in BANDS:
        y = place_band(top, drawing, [blocks[name] for name in band], generated, 0.0, y, lines) + BAND_GAP

    # give a trunk on the left to every net in more than one line, and to every port
    rows = {net: sorted({level for level, _ in points}) for net, points in lines.items()}
    needed = [net for net in lines if len(rows[net]) > 1 or net in PORTS]
    missing = [net for net in PORTS if net not in lines]
    if missing:
        sys.exit(f"layout: ports with no wiring: {' '.join(missing)}")
    trunks, edge = {}, -CHANNEL_GAP
    for net in sorted(needed, key=lambda n: (n not in POWER, n)):
        width = POWER_TRUNK if net in POWER else TRUNK
        trunks[net] = edge - width / 2
        edge -= width + TRUNK_GAP

    # draw the lines on the third metal, stretched to their trunks
    for net, points in lines.items():
        for level in rows[net]:
            xs = [x for line_y, x in points if line_y == level]
            if net in trunks:
                xs.append(trunks[net])
                drawing.level_via(trunks[net], level)
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            drawing.rect(M3, x0, level - LINE / 2, x1, level + LINE / 2)

    # draw the trunks on the second metal and label the ports on them
    for net, x in trunks.items():
        width = POWER_TRUNK if net in POWER else TRUNK
        drawing.rect(M2, x - width / 2, min(rows[net]) - 0.3, x + width / 2, max(rows[net]) + 0.3)
    for net in PORTS:
        drawing.label(net, trunks[net], (min(rows[net]) + max(rows[net])) / 2, layer=M2)

    write(library, top, "bias")


if __name__ == "__main__":
    main()
