"""Opamp layout"""

import math
import sys

import gdstk

from common import M1, M2, M3, M4, Drawing, guarded, magic_cells, resistor_pads, shapes, snap, write

# Device sizes as in circuits/opamp.spice: model, total w and l (um), terminals d g s b
MOS = {
    "MB": ("pfet_01v8", 16, 0.5, "ibias ibias vdd vdd"),
    "MPN": ("pfet_01v8", 16, 0.5, "nbias ibias vdd vdd"),
    "MNB": ("nfet_01v8_lvt", 6, 1, "nbias nbias vss vss"),
    "MPR": ("pfet_01v8", 16, 0.5, "vref ibias vdd vdd"),
    "MT1": ("pfet_01v8", 192, 0.5, "tail1 ibias vdd vdd"),
    "M1A": ("pfet_01v8_lvt", 480, 0.5, "mid_n inp tail1 tail1"),
    "M1B": ("pfet_01v8_lvt", 480, 0.5, "mid_p inn tail1 tail1"),
    "ML1A": ("nfet_01v8_lvt", 6, 2, "mid_n nbias vss vss"),
    "ML1B": ("nfet_01v8_lvt", 6, 2, "mid_p nbias vss vss"),
    "MC1A": ("nfet_01v8_lvt", 96, 3, "mid_n cm1_gate vss vss"),
    "MC1B": ("nfet_01v8_lvt", 96, 3, "mid_p cm1_gate vss vss"),
    "MBL1A": ("pfet_01v8", 128, 1, "mid_n ibias vdd vdd"),
    "MBL1B": ("pfet_01v8", 128, 1, "mid_p ibias vdd vdd"),
    "MFA": ("nfet_01v8_lvt", 4, 0.35, "sense_n mid_n vdd vss"),
    "MFB": ("nfet_01v8_lvt", 4, 0.35, "sense_p mid_p vdd vss"),
    "MSA": ("nfet_01v8_lvt", 6, 1, "sense_n nbias vss vss"),
    "MSB": ("nfet_01v8_lvt", 6, 1, "sense_p nbias vss vss"),
    "MT3": ("pfet_01v8", 16, 0.5, "tail3 ibias vdd vdd"),
    "ME1A": ("pfet_01v8_lvt", 18, 0.5, "mirror1 sense1 tail3 vdd"),
    "ME1B": ("pfet_01v8_lvt", 18, 0.5, "cm1_out vref tail3 vdd"),
    "MD1A": ("nfet_01v8_lvt", 2, 1, "mirror1 mirror1 vss vss"),
    "MD1B": ("nfet_01v8_lvt", 2, 1, "cm1_out mirror1 vss vss"),
    "MT2": ("pfet_01v8", 960, 0.5, "tail_ff ibias vdd vdd"),
    "MFFA": ("pfet_01v8_lvt", 384, 0.5, "outn inp tail_ff tail_ff"),
    "MFFB": ("pfet_01v8_lvt", 384, 0.5, "outp inn tail_ff tail_ff"),
    "M2A": ("nfet_01v8_lvt", 248, 0.7, "outp mid_n tail_n vss"),
    "M2B": ("nfet_01v8_lvt", 248, 0.7, "outn mid_p tail_n vss"),
    "MT4": ("nfet_01v8_lvt", 240, 0.5, "tail_n cm2_gate vss vss"),
    "MT5": ("pfet_01v8", 32, 0.5, "tail5 ibias vdd vdd"),
    "ME2A": ("pfet_01v8_lvt", 36, 0.5, "mirror2 sense2 tail5 tail5"),
    "ME2B": ("pfet_01v8_lvt", 36, 0.5, "cm2_out vcm tail5 tail5"),
    "MD2A": ("nfet_01v8_lvt", 4, 0.5, "mirror2 mirror2 vss vss"),
    "MD2B": ("nfet_01v8_lvt", 4, 0.5, "cm2_out mirror2 vss vss"),
    "MRS": ("nfet_01v8", 2, 0.15, "rref_half full_bias vss vss"),
}
SEGMENT = {"w": 1.41, "l": 9.65}
CAP = {"CC1A": 16.4, "CC1B": 16.4, "CC2A": 11.03, "CC2B": 11.03}
CAP_NETS = {"CC1A": "mid_n cm1_out", "CC1B": "mid_p cm1_out", "CC2A": "outp cm2_out", "CC2B": "outn cm2_out"}

# Resistor rows, top to bottom: chains of unit segments, left to right, each from its first net to its last
CHAINS = {
    "outputs": [("outp", 8, "sa2"), ("sense_n", 4, "sense1"), ("sense1", 4, "sense_p"), ("sb2", 8, "outn")],
    "references": [("sa2", 8, "sense2"), ("vref", 4, "rref"), ("rref", 4, "rref_half"), ("rref_half", 4, "rref_low"),
                   ("rref_low", 4, "vss"), ("sense2", 8, "sb2")],
}

# Transistor rows, top to bottom: name, net shared by the units' outer stripes, pairs, single devices
# and the widest finger allowed (um)
ROWS = [
    ("tail_ff_source", "vdd", [], ["MT2"], 16),
    ("mirror_sources", "vdd", [], ["MT1", "MT5", "MPN", "MB", "MT3", "MPR"], 8),
    ("bleeds", "vdd", [("MBL1A", "MBL1B")], [], 8),
    ("cm1_pair", "tail3", [("ME1A", "ME1B")], [], 4.5),
    ("input_pair", "tail1", [("M1A", "M1B")], [], 15),
    ("feedforward_pair", "tail_ff", [("MFFA", "MFFB")], [], 12),
    ("cm2_pair", "tail5", [("ME2A", "ME2B")], [], 9),
    ("followers", "vdd", [("MFA", "MFB")], [], 1),
    ("second_pair", "tail_n", [("M2A", "M2B")], [], 15.5),
    ("controlled_loads", "vss", [("MC1A", "MC1B")], [], 24),
    ("fixed_loads", "vss", [("ML1A", "ML1B")], [], 1.5),
    ("bias_sinks", "vss", [("MSA", "MSB")], ["MNB"], 3),
    ("cm1_mirror", "vss", [("MD1A", "MD1B")], [], 1),
    ("second_tail", "vss", [], ["MT4"], 7.5),
    ("cm2_mirror", "vss", [("MD2A", "MD2B")], [], 1),
    ("reference_switch", "vss", [], ["MRS"], 1),
]

# Below this gate length (um) the generator alternates the gate contacts between the fingers' two
# ends. Such a row gets its finger pitch stretched instead, so that every finger keeps both contacts.
SHORT_GATE = 0.26

# Rows placed side by side, each wired to its own side's channel only
BESIDE = {"cm1_pair": "cm2_pair", "cm1_mirror": "cm2_mirror"}

PORTS = "inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss".split()

# Channel of each net's trunk, left unless listed; mirrored nets sit at equal distances from the centre
SIDES = {
    "vdd": "LR", "vss": "LR", "cm1_out": "LR", "cm2_out": "LR", "sense2": "LR",
    "nbias": "R", "tail5": "R", "cm2_gate": "R", "vcm": "R", "mirror2": "R", "full_bias": "R",
}
MIRRORED = {"inp": "inn", "mid_n": "mid_p", "outp": "outn", "sense_n": "sense_p", "sa2": "sb2"}
POWER = {"vdd", "vss"}

# Wiring, um
LINE = 0.4
LEVEL = 0.8
ROW_GAP = 2.0
BESIDE_GAP = 3.0
TRUNK = 0.5
POWER_TRUNK = 2.0
TRUNK_GAP = 0.45


def fingers(spec):
    """The widest finger, up to the row's limit, that splits every device of the row into two-finger units."""
    name, _, pairs, singles, widest = spec
    devices = [device for pair in pairs for device in pair] + singles
    models = {(MOS[device][0], MOS[device][2]) for device in devices}
    if len(models) != 1:
        sys.exit(f"layout: row {name} mixes models or lengths {sorted(models)}")
    for step in range(round(widest * 100), 41, -1):
        finger = step / 100
        counts = {device: MOS[device][1] / (2 * finger) for device in devices}
        if all(abs(count - round(count)) * 2 * finger <= 0.005 * MOS[device][1] and round(count) >= 1
               for device, count in counts.items()):
            return finger, {device: round(count) for device, count in counts.items()}, models.pop()
    sys.exit(f"layout: no finger width up to {widest} um splits the devices of row {name}")


def pattern(pairs, singles, units):
    """Unit order between two dummies. A lone pair with two units a side, or six, is laid ABBA; any
    other row has its left half mirrored to the right with each pair's sides swapped."""
    if len(pairs) == 1 and not singles and units[pairs[0][0]] % 4 == 2:
        a, b = pairs[0]
        return [None] + [a, b, b, a] * (units[a] // 2) + [None]
    groups, centre = [], []
    for a, b in pairs:
        groups.append(([a, b, b, a] * units[a])[:units[a]])
    for single in singles:
        groups.append([single] * (units[single] // 2))
        centre += [single] * (units[single] % 2)
    spread = sorted(((i + 0.5) / len(group), order, unit) for order, group in enumerate(groups) for i, unit in enumerate(group))
    left = [unit for _, _, unit in spread]
    swap = {a: b for a, b in pairs} | {b: a for a, b in pairs}
    right = [swap.get(unit, unit) for unit in reversed(left)]
    return [None] + left + centre + right + [None]


def wired():
    """Nets that leave a resistor row."""
    nets = {net for device in MOS.values() for net in device[3].split()}
    nets |= {net for pair in CAP_NETS.values() for net in pair.split()}
    rows = [{net for start, _, end in chains for net in (start, end)} for chains in CHAINS.values()]
    return nets | {net for row in rows for net in row if sum(net in other for other in rows) > 1}


class Row:
    """One generated multi-finger device in its guard ring. Every unit is two fingers with an outer
    stripe on each side and an inner one between them."""

    def __init__(self, spec):
        self.name, self.outer, self.pairs, self.singles, _ = spec
        self.finger, self.units, (self.model, self.length) = fingers(spec)
        self.order = pattern(self.pairs, self.singles, self.units)
        self.cell_name = f"opamp_{self.name}"
        self.params = guarded({"w": self.finger, "l": self.length, "nf": 2 * len(self.order)})
        if self.length < SHORT_GATE:
            self.params |= {"min_allc": 0, "min_effl": SHORT_GATE}

    def terminals(self, device):
        drain, gate, source, bulk = MOS[device][3].split()
        if source == self.outer:
            return drain, gate, bulk
        if drain == self.outer:
            return source, gate, bulk
        sys.exit(f"layout: {device} has neither end on {self.outer}")

    def measure(self, cell):
        metal = shapes(cell, M1)
        half = self.finger / 2
        self.stripes = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in metal if abs(y1 - y0 - self.finger) < 0.01 and x1 - x0 < 0.3)
        if len(self.stripes) != len(self.order) * 2 + 1:
            sys.exit(f"layout: {self.cell_name} has {len(self.stripes)} stripes")
        self.ring = max(y1 for _, _, _, y1 in metal) - 0.115
        self.ring_x = min(x0 for x0, _, _, _ in metal) + 0.115
        pads = [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in metal
                if y1 - y0 < 0.3 and half < (y0 + y1) / 2 < self.ring - 0.2]
        self.pads = sorted(x for x, _ in pads)
        self.pad_y = pads[0][1]
        if len(self.pads) != len(self.order) * 2:
            sys.exit(f"layout: {self.cell_name} has {len(self.pads)} gate pads")
        (x0, self.bottom), (x1, _) = cell.bounding_box()
        self.half_width = max(-x0, x1)

    def draw(self, drawing, y):
        half = self.finger / 2
        outer_y, riser_y = y - half + 0.2, y + half - 0.2
        gate_top, gate_bottom = y + self.pad_y, y - self.pad_y

        # outer stripes, and dummies tied to them
        inner_nets, gates = [], {}
        for unit, device in enumerate(self.order):
            left, middle, right = self.stripes[2 * unit:2 * unit + 3]
            pads = self.pads[2 * unit:2 * unit + 2]
            for x in (left, right):
                drawing.via1(x, outer_y)
            if device is None:
                drawing.via1(middle, outer_y)
                drawing.rect(M1, pads[0], y + half - 0.2, pads[1], gate_top + 0.16)
                continue
            inner, gate, _ = self.terminals(device)
            if inner not in inner_nets:
                inner_nets.append(inner)
            gates.setdefault(gate, []).extend(pads)
        drawing.line(self.outer, outer_y, self.stripes[::2], 0.32)

        # widen every gate pad, since the narrow ones alone are under the first metal's minimum area
        for x in self.pads:
            for pad_y in (gate_top, gate_bottom):
                drawing.box(M1, x, pad_y, 0.32, 0.26)

        # gate lines, the first along the top pads and the second along the bottom ones
        if len(gates) > 2:
            sys.exit(f"layout: row {self.name} has more than two gate nets")
        for (gate, xs), gate_y in zip(gates.items(), (gate_top, gate_bottom)):
            for x in xs:
                drawing.via1(x, gate_y, across=True)
            drawing.line(gate, gate_y, xs, 0.3)

        # bulk along the ring's top side
        bulk = self.terminals(next(device for device in self.order if device))[2]
        ring_y = y + self.ring
        ring_xs = [self.ring_x + 1.0 + i * (-2 * self.ring_x - 2.0) / 4 for i in range(5)]
        for x in ring_xs:
            drawing.via1(x, ring_y, across=True)
        drawing.line(bulk, ring_y, ring_xs, 0.32)

        # inner stripes up to lines above the ring
        for level, net in enumerate(inner_nets, start=1):
            level_y = ring_y + level * LEVEL
            xs = [self.stripes[2 * unit + 1] for unit, device in enumerate(self.order)
                  if device and self.terminals(device)[0] == net]
            for x in xs:
                drawing.riser(x, riser_y, level_y)
            drawing.line(net, level_y, xs)
        return ring_y + len(inner_nets) * LEVEL + LINE / 2


class Resistors:
    """A row of unit segments wired into chains, with two dummies at each end."""

    def __init__(self, name, chains):
        self.name, self.chains = name, chains
        self.count = sum(segments for _, segments, _ in chains)
        if any(segments % 2 for _, segments, _ in chains):
            sys.exit(f"layout: resistor row {name} needs even chains, to have both ends on top")
        self.cell_name = f"opamp_{name}_resistors"
        self.params = guarded({"w": SEGMENT["w"], "l": SEGMENT["l"], "nx": self.count + 4})

    def measure(self, cell):
        metal, pads, self.top_pads, self.bottom_pads = resistor_pads(cell, self.cell_name, self.count + 4,
                                                                     SEGMENT["w"] + 0.1)
        x0, self.pad_y0, x1, self.pad_y1 = next(pad for pad in pads if pad[1] > 0)
        self.pad_half = (x1 - x0) / 2
        self.ring = max(y1 for _, _, _, y1 in metal) - 0.115
        self.ring_x = min(x0 for x0, _, _, _ in metal) + 0.115
        (x0, self.bottom), (x1, _) = cell.bounding_box()
        self.half_width = max(-x0, x1)

    def draw(self, drawing, y):
        ring_y = y + self.ring
        pad_y = (self.pad_y0 + self.pad_y1) / 2

        # tie the dummies' ends to the ring
        for index in (0, 1, self.count + 2, self.count + 3):
            for x, sign in ((self.top_pads[index], 1), (self.bottom_pads[index], -1)):
                drawing.rect(M1, x - self.pad_half, y + sign * pad_y, x + self.pad_half, y + sign * self.ring)

        # chains, their taps on top
        taps, index = {}, 2
        for start, segments, end in self.chains:
            for step in range(segments - 1):
                sign = 1 if step % 2 else -1
                drawing.rect(M1, self.top_pads[index + step], y + sign * self.pad_y0,
                             self.top_pads[index + step + 1], y + sign * self.pad_y1)
            taps.setdefault(start, []).append(self.top_pads[index])
            taps.setdefault(end, []).append(self.top_pads[index + segments - 1])
            index += segments
        for net, xs in taps.items():
            if len(xs) == 2 and abs(xs[1] - xs[0]) < 2 * SEGMENT["w"] + 1.5:
                drawing.rect(M1, min(xs), y + self.pad_y0, max(xs), y + self.pad_y1)
                taps[net] = [sum(xs) / 2]
        for x in taps.pop("vss", []):
            drawing.rect(M1, x - self.pad_half, y + pad_y, x + self.pad_half, ring_y)
        taps = {net: xs for net, xs in taps.items() if net in wired()}

        # ring to ground
        ring_xs = [self.ring_x + 1.0 + i * (-2 * self.ring_x - 2.0) / 6 for i in range(7)]
        for x in ring_xs:
            drawing.via1(x, ring_y, across=True)
        drawing.line("vss", ring_y, ring_xs, 0.32)

        # taps up to lines above the ring
        for level, (net, xs) in enumerate(taps.items(), start=1):
            level_y = ring_y + level * LEVEL
            for x in xs:
                drawing.riser(x, y + pad_y, level_y)
            drawing.line(net, level_y, xs)
        return ring_y + len(taps) * LEVEL + LINE / 2


def place_caps(top, cells, inner):
    """Stack the compensation capacitors below the rows, the A side left and the B side right.
    Returns their terminals as (net, side, edge, y) and the top of the stack."""
    terminals, y = [], 0.0
    for left, right in (("CC2A", "CC2B"), ("CC1A", "CC1B")):
        cell = cells[CAP[left]]
        plates = sorted(shapes(cell, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        strip, plate = plates[0], plates[-1]
        (x0, _), (x1, y1) = cell.bounding_box()
        centre_y = y - x0
        for sign, name in ((-1, left), (1, right)):
            # a quarter turn puts the bottom plate's strip on top, and the right one is mirrored
            centre_x = sign * (inner - 3.0 - y1)
            top.add(gdstk.Reference(cell, (centre_x, centre_y), rotation=math.pi / 2, x_reflection=sign > 0))
            top_net, bottom_net = CAP_NETS[name].split()
            terminals.append((top_net, sign, centre_x + sign * (plate[3] - 1.0), centre_y + (plate[0] + plate[2]) / 2))
            terminals.append((bottom_net, sign, centre_x + sign * (strip[3] - 0.5), centre_y + (strip[0] + strip[2]) / 2))
        y = centre_y + x1 + 3.0
    return terminals, y


def allocate_trunks(drawing, caps, inner):
    """Trunk x positions of every net that joins more than one line or is a port."""
    uses = {}
    for net, *_, side in drawing.lines:
        uses[net] = uses.get(net, 0) + 1
        if side and side not in SIDES.get(net, "L"):
            sys.exit(f"layout: {net} needs a trunk on side {side}")
    for net, *_ in caps:
        uses[net] = uses.get(net, 0) + 1
    trunks, offsets = {}, {"L": inner, "R": inner}

    def allocate(net, side):
        width = POWER_TRUNK if net in POWER else TRUNK
        x = offsets[side] + width / 2
        offsets[side] += width + TRUNK_GAP
        trunks.setdefault(net, []).append(-x if side == "L" else x)

    # supplies nearest the rows, then nets on both sides, then the rest
    needed = [net for net in uses if uses[net] > 1 or net in PORTS]
    for net in sorted(needed, key=lambda n: (n not in POWER, SIDES.get(n, "L") != "LR", n)):
        if net in MIRRORED.values():
            continue
        if net in MIRRORED:
            offsets["L"] = offsets["R"] = max(offsets.values())
            allocate(net, "L")
            allocate(MIRRORED[net], "R")
            continue
        for side in SIDES.get(net, "L"):
            allocate(net, side)
    return trunks


def main():
    rows = [Row(spec) for spec in ROWS]
    resistors = [Resistors(name, chains) for name, chains in CHAINS.items()]
    sizes = sorted(set(CAP.values()))
    kind = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}.get(SEGMENT["w"], "0p35")
    specs = [(row.cell_name, f"sky130_fd_pr__{row.model}", row.params) for row in rows]
    specs += [(block.cell_name, f"sky130_fd_pr__res_high_po_{kind}", block.params) for block in resistors]
    specs += [(f"opamp_cap{index}", "sky130_fd_pr__cap_mim_m3_1", {"w": side, "l": side}) for index, side in enumerate(sizes)]
    generated = magic_cells("opamp", specs)

    library = gdstk.Library("opamp")
    top = gdstk.Cell("opamp")
    library.add(top, *generated.values())
    drawing = Drawing(top)

    # capacitors at the bottom
    blocks = resistors[::-1] + rows[::-1]
    for block in blocks:
        block.measure(generated[block.cell_name])
    inner = max(block.half_width for block in blocks) + 2.0
    caps, cursor = place_caps(top, {side: generated[f"opamp_cap{index}"] for index, side in enumerate(sizes)}, inner)

    # resistor and transistor rows above them
    named = {block.name: block for block in blocks}
    for block in blocks:
        if block.name in BESIDE.values():
            continue
        band = [(block, 0.0, None)]
        if block.name in BESIDE:
            other = named[BESIDE[block.name]]
            band = [(block, -BESIDE_GAP / 2 - block.half_width, "L"), (other, BESIDE_GAP / 2 + other.half_width, "R")]
        ends = []
        for part, x, side in band:
            # keep every cell on the grid: an offset cell rounds some spacings below the rules
            y = snap(cursor + ROW_GAP - part.bottom)
            print(f"layout: {part.cell_name} at ({x:.2f}, {y:.2f})")
            top.add(gdstk.Reference(generated[part.cell_name], (x, y)))
            drawing.shift, drawing.side = x, side
            ends.append(part.draw(drawing, y))
        drawing.shift, drawing.side = 0.0, None
        cursor = max(ends)
    trunks = allocate_trunks(drawing, caps, inner)

    # join the two trunks of a net that no full-width line joins, below the capacitors
    bridges = [net for net, columns in trunks.items()
               if len(columns) > 1 and all(side for name, *_, side in drawing.lines if name == net)]
    for count, net in enumerate(bridges, start=1):
        drawing.line(net, -count * LEVEL, [0.0])

    # capacitor terminals out to the trunk on their side
    spans = {}
    for net, sign, edge, y in caps:
        x = next(x for x in trunks[net] if x * sign > 0)
        drawing.rect(M4, x, y - 0.3, edge, y + 0.3)
        drawing.via3(x, y)
        spans.setdefault(net, []).append(y)

    # lines stretched to their trunks
    for net, y, x0, x1, height, side in drawing.lines:
        for x in trunks.get(net, []):
            if side and (x < 0) != (side == "L"):
                continue
            x0, x1 = min(x0, x), max(x1, x)
            drawing.via2(x, y)
        drawing.rect(M2, x0 - 0.2, y - height / 2, x1 + 0.2, y + height / 2)
        spans.setdefault(net, []).append(y)
    for net, columns in trunks.items():
        width = POWER_TRUNK if net in POWER else TRUNK
        for x in columns:
            drawing.rect(M3, x - width / 2, min(spans[net]) - 0.4, x + width / 2, max(spans[net]) + 0.4)

    # port labels on the trunks
    for net in PORTS:
        y = (min(spans[net]) + max(spans[net])) / 2
        drawing.label(net, trunks[net][0], y)

    write(library, top, "opamp")


if __name__ == "__main__":
    main()
