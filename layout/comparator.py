"""Trim comparator layout"""

import math
import sys

import gdstk

from common import M1, M2, M3, M4, Drawing, finger_row, guarded, magic_cells, resistor_pads, shapes, snap, spread, write

# Transistors as in circuits/comparator.spice: model, finger width and length (um), fingers, terminals d g s b
MOS = {
    # bias and tails
    "XPB": ("pfet_01v8_lvt", 4, 1, 3, "ibias ibias vdd vdd"),
    "XPM": ("pfet_01v8_lvt", 4, 1, 3, "nbias ibias vdd vdd"),
    "XNB": ("nfet_01v8_lvt", 1, 1, 2, "nbias nbias vss vss"),
    "XNT1": ("nfet_01v8_lvt", 1, 1, 8, "tail1 nbias vss vss"),
    "XNT2": ("nfet_01v8_lvt", 1, 1, 8, "tail2 nbias vss vss"),

    # az delay chain
    "XD1N": ("nfet_01v8", 0.42, 0.5, 1, "az1_n az vss vss"),
    "XD2N": ("nfet_01v8", 0.42, 0.5, 1, "az2 az1_n vss vss"),
    "XD3N": ("nfet_01v8", 0.42, 0.5, 1, "az3_n az2 vss vss"),
    "XD4N": ("nfet_01v8", 0.42, 0.5, 1, "az4 az3_n vss vss"),
    "XD5N": ("nfet_01v8", 0.42, 0.5, 1, "az5_n az4 vss vss"),
    "XD6N": ("nfet_01v8", 0.42, 0.5, 1, "az6 az5_n vss vss"),
    "XD1P": ("pfet_01v8", 0.84, 0.5, 1, "az1_n az vdd vdd"),
    "XD2P": ("pfet_01v8", 0.84, 0.5, 1, "az2 az1_n vdd vdd"),
    "XD3P": ("pfet_01v8", 0.84, 0.5, 1, "az3_n az2 vdd vdd"),
    "XD4P": ("pfet_01v8", 0.84, 0.5, 1, "az4 az3_n vdd vdd"),
    "XD5P": ("pfet_01v8", 0.84, 0.5, 1, "az5_n az4 vdd vdd"),
    "XD6P": ("pfet_01v8", 0.84, 0.5, 1, "az6 az5_n vdd vdd"),

    # phase logic and strobe buffer
    "XRN1": ("nfet_01v8", 0.42, 0.15, 1, "ref_n az4 ref_mid vss"),
    "XRN2": ("nfet_01v8", 0.42, 0.15, 1, "ref_mid az6 vss vss"),
    "XRIN": ("nfet_01v8", 0.42, 0.15, 1, "ref_on ref_n vss vss"),
    "XSN1": ("nfet_01v8", 0.42, 0.15, 1, "sample az4 vss vss"),
    "XSN2": ("nfet_01v8", 0.42, 0.15, 1, "sample az6 vss vss"),
    "XSIN": ("nfet_01v8", 0.42, 0.15, 1, "sample_n sample vss vss"),
    "XON": ("nfet_01v8", 0.42, 0.15, 2, "out q_n vss vss"),
    "XK1N": ("nfet_01v8", 0.42, 0.15, 4, "strobe_n strobe vss vss"),
    "XK2N": ("nfet_01v8", 0.42, 0.15, 8, "clock strobe_n vss vss"),
    "XRP1": ("pfet_01v8", 0.42, 0.15, 1, "ref_n az4 vdd vdd"),
    "XRP2": ("pfet_01v8", 0.42, 0.15, 1, "ref_n az6 vdd vdd"),
    "XRIP": ("pfet_01v8", 0.84, 0.15, 1, "ref_on ref_n vdd vdd"),
    "XSP1": ("pfet_01v8", 0.84, 0.15, 1, "sample_mid az4 vdd vdd"),
    "XSP2": ("pfet_01v8", 0.84, 0.15, 1, "sample az6 sample_mid vdd"),
    "XSIP": ("pfet_01v8", 0.84, 0.15, 1, "sample_n sample vdd vdd"),
    "XOP": ("pfet_01v8", 0.84, 0.15, 2, "out q_n vdd vdd"),
    "XK1P": ("pfet_01v8", 0.84, 0.15, 4, "strobe_n strobe vdd vdd"),
    "XK2P": ("pfet_01v8", 0.84, 0.15, 8, "clock strobe_n vdd vdd"),

    # outer plate switches
    "XTRPN": ("nfet_03v3_nvt", 2, 0.5, 2, "refp ref_on outer_p vss"),
    "XTSPN": ("nfet_03v3_nvt", 2, 0.5, 2, "inp sample outer_p vss"),
    "XTRNN": ("nfet_03v3_nvt", 2, 0.5, 2, "refn ref_on outer_n vss"),
    "XTSNN": ("nfet_03v3_nvt", 2, 0.5, 2, "inn sample outer_n vss"),
    "XTRPP": ("pfet_01v8_lvt", 2, 0.35, 1, "refp ref_n outer_p vdd"),
    "XTSPP": ("pfet_01v8_lvt", 2, 0.35, 1, "inp sample_n outer_p vdd"),
    "XTRNP": ("pfet_01v8_lvt", 2, 0.35, 1, "refn ref_n outer_n vdd"),
    "XTSNP": ("pfet_01v8_lvt", 2, 0.35, 1, "inn sample_n outer_n vdd"),

    # preamplifier stages and their auto-zero switches
    "XA1P": ("nfet_01v8_lvt", 1, 0.35, 4, "out1_n in1_p tail1 vss"),
    "XA1N": ("nfet_01v8_lvt", 1, 0.35, 4, "out1_p in1_n tail1 vss"),
    "XZ1P": ("pfet_01v8", 0.42, 0.15, 1, "in1_p az1_n out1_n vdd"),
    "XZ1N": ("pfet_01v8", 0.42, 0.15, 1, "in1_n az1_n out1_p vdd"),
    "XA2P": ("nfet_01v8", 1, 0.15, 2, "out2_n in2_p tail2 vss"),
    "XA2N": ("nfet_01v8", 1, 0.15, 2, "out2_p in2_n tail2 vss"),
    "XZ2P": ("pfet_01v8", 0.42, 0.15, 1, "in2_p az3_n out2_n vdd"),
    "XZ2N": ("pfet_01v8", 0.42, 0.15, 1, "in2_n az3_n out2_p vdd"),

    # regenerative latch
    "XLT": ("nfet_01v8", 0.84, 0.5, 2, "latch_tail clock vss vss"),
    "XLIP": ("nfet_01v8_lvt", 2, 0.35, 4, "node_p out2_p latch_tail vss"),
    "XLIN": ("nfet_01v8_lvt", 2, 0.35, 4, "node_n out2_n latch_tail vss"),
    "XLNP": ("nfet_01v8", 2, 0.15, 8, "set_n reset_n node_p vss"),
    "XLNN": ("nfet_01v8", 2, 0.15, 8, "reset_n set_n node_n vss"),
    "XLPP": ("pfet_01v8", 2, 0.15, 8, "set_n reset_n vdd vdd"),
    "XLPN": ("pfet_01v8", 2, 0.15, 8, "reset_n set_n vdd vdd"),
    "XLRA": ("pfet_01v8", 2, 0.15, 1, "set_n clock vdd vdd"),
    "XLRB": ("pfet_01v8", 2, 0.15, 1, "reset_n clock vdd vdd"),
    "XLRC": ("pfet_01v8", 0.84, 0.15, 1, "node_p clock vdd vdd"),
    "XLRD": ("pfet_01v8", 0.84, 0.15, 1, "node_n clock vdd vdd"),

    # output latch
    "XQN1": ("nfet_01v8", 0.42, 0.15, 1, "q set_n q_mid vss"),
    "XQN2": ("nfet_01v8", 0.42, 0.15, 1, "q_mid q_n vss vss"),
    "XQN3": ("nfet_01v8", 0.42, 0.15, 1, "q_n reset_n qb_mid vss"),
    "XQN4": ("nfet_01v8", 0.42, 0.15, 1, "qb_mid q vss vss"),
    "XQP1": ("pfet_01v8", 0.42, 0.15, 1, "q set_n vdd vdd"),
    "XQP2": ("pfet_01v8", 0.42, 0.15, 1, "q q_n vdd vdd"),
    "XQP3": ("pfet_01v8", 0.42, 0.15, 1, "q_n reset_n vdd vdd"),
    "XQP4": ("pfet_01v8", 0.42, 0.15, 1, "q_n q vdd vdd"),
}

# Load resistors, w 0.35: length, then for each the net at its top end and at its bottom end
RESISTORS = {
    "XR1P": (25.9, "out1_n", "vdd"),
    "XR1N": (25.9, "out1_p", "vdd"),
    "XR2P": (20.5, "out2_n", "vdd"),
    "XR2N": (20.5, "out2_p", "vdd"),
}

# MIM capacitors: side (um), top plate net, bottom plate net
CAPS = {
    "XCIP": (11, "in1_p", "outer_p"),
    "XCIN": (11, "in1_n", "outer_n"),
    "XC2P": (8.5, "in2_p", "out1_p"),
    "XC2N": (8.5, "in2_n", "out1_n"),
}

# The two halves of the signal path: each device, resistor and net of the left half and its image on the right
SWAP = {
    "XTRPN": "XTRNN", "XTSPN": "XTSNN", "XTRPP": "XTRNP", "XTSPP": "XTSNP", "XA1P": "XA1N", "XZ1P": "XZ1N",
    "XA2N": "XA2P", "XZ2N": "XZ2P", "XR1P": "XR1N", "XR2N": "XR2P", "XCIP": "XCIN", "XC2N": "XC2P",
    "XLIP": "XLIN", "XLNP": "XLNN", "XLPP": "XLPN", "XLRA": "XLRB", "XLRC": "XLRD",
    "XQN1": "XQN3", "XQN2": "XQN4", "XQP1": "XQP3", "XQP2": "XQP4",
}
SWAP |= {right: left for left, right in SWAP.items()}
MIRRORED = {
    "inp": "inn", "refp": "refn", "outer_p": "outer_n", "in1_p": "in1_n", "out1_n": "out1_p", "in2_n": "in2_p",
    "out2_p": "out2_n", "node_p": "node_n", "set_n": "reset_n", "q": "q_n", "q_mid": "qb_mid",
}
PARTNER = MIRRORED | {right: left for left, right in MIRRORED.items()}


def mirrored(left, centre=0):
    """A finger order whose right half is the left half's mirror image with each device's image."""
    return left + [None] * centre + [SWAP[device] for device in reversed(left)]


def common_centroid(a, b):
    """Four fingers of each device, ABBA BAAB, both centred on the middle."""
    return [a, b, b, a, b, a, a, b]


# Finger arrays: name and finger order, None for a dummy. A pair laid ABBA on the left and BAAB on the
# right is common centroid and a mirror image of itself with the sides exchanged.
ARRAYS = {
    "plate_native": [None] + mirrored(["XTRPN"] * 2 + ["XTSPN"] * 2) + [None],
    "plate_pfets": [None] + mirrored(["XTRPP", "XTSPP"]) + [None],
    "stage1_pair": [None] * 2 + mirrored(["XA1P", "XA1N", "XA1N", "XA1P"]) + [None] * 2,
    "zero1": [None] * 2 + mirrored(["XZ1P"], 1) + [None] * 2,
    "zero2": [None] * 2 + mirrored(["XZ2N"], 1) + [None] * 2,
    "stage2_pair": [None] * 2 + mirrored(["XA2N", "XA2P"], 1) + [None] * 2,
    "tails": "spread XNB XNT1 XNT2",
    "bias_sources": "spread XPB XPM",
    "latch_tail": [None, "XLT", "XLT", None],
    "latch_inputs": [None] * 2 + mirrored(["XLIP", "XLIN", "XLIN", "XLIP"]) + [None] * 2,
    "latch_nfets": [None] * 2 + mirrored(common_centroid("XLNP", "XLNN"), 1) + [None] * 2,
    "latch_pfets": [None] * 2 + mirrored(["XLRA"] + common_centroid("XLPP", "XLPN"), 1) + [None] * 2,
    "latch_resets": [None] * 2 + mirrored(["XLRC"], 1) + [None] * 2,
    "output_nfets": [None] + mirrored(["XQN2", "XQN1"], 1) + [None],
    "output_pfets": [None] + mirrored(["XQP2", "XQP1"], 1) + [None],
    "logic_nfets": [None] + ["XRN1", "XRN2", "XRIN", "XSN1", "XSN2", "XSIN"] + [None] * 2,
    "logic_pfets": [None] + ["XRIP", "XSP1", "XSP2", "XSIP"] + [None] * 2,
    "nand_pfets": [None, "XRP1", None, "XRP2", None],
    "strobe_nfets": [None] + ["XON"] * 2 + ["XK1N"] * 4 + ["XK2N"] * 8 + [None] * 2,
    "strobe_pfets": [None] + ["XOP"] * 2 + ["XK1P"] * 4 + ["XK2P"] * 8 + [None] * 2,
    "delay_nfets": [None] + [f"XD{stage}N" for stage in range(1, 7)] + [None],
    "delay_pfets": [None] + [f"XD{stage}P" for stage in range(1, 7)] + [None],
}

# Bands, bottom to top, each a row of cells left to right, centred on the cell's centre line
BANDS = [
    ["logic_nfets", "delay_nfets"], ["nand_pfets", "logic_pfets", "delay_pfets"], ["tails"], ["bias_sources"],
    ["plate_native"], ["plate_pfets"], ["input_caps"], ["zero1"],
    ["stage1_load_left", "stage1_pair", "stage1_load_right"], ["coupling_caps"], ["zero2"],
    ["stage2_load_left", "stage2_pair", "stage2_load_right"], ["latch_tail"], ["latch_inputs"], ["latch_nfets"],
    ["latch_pfets"], ["latch_resets"], ["output_nfets"], ["output_pfets"], ["strobe_nfets"], ["strobe_pfets"],
]
ONE_SIDED = {"logic_nfets", "delay_nfets", "nand_pfets", "logic_pfets", "delay_pfets", "tails", "bias_sources",
             "strobe_nfets", "strobe_pfets"}
# Load resistors lie on their sides beside their pair, the end on the output inwards
LOADS = {
    "stage1_load_left": (["XR1P"], -1), "stage1_load_right": (["XR1N"], 1),
    "stage2_load_left": (["XR2N"], -1), "stage2_load_right": (["XR2P"], 1),
}
CAP_ROWS = {"input_caps": ["XCIP", "XCIN"], "coupling_caps": ["XC2N", "XC2P"]}

# Preamplifier nodes, on short trunks beside their own bands
LOCAL = {"outer_p", "in1_p", "out1_n", "in2_n", "out2_p"}

PORTS = "inp inn refp refn az strobe out ibias vdd vss".split()
POWER = {"vdd", "vss"}

# Wiring, um
LINE = 0.38
LEVEL = 0.7
RISER = 0.26
PLATE_RISER = 0.5
BAND_GAP = 1.2
CELL_GAP = 1.6
LOAD_GAP = 4.0
TRUNK_CLEARANCE = 0.3
CAP_GAP = 2.0
CAP_CLEARANCE = 1.6
TRUNK = 0.4
POWER_TRUNK = 1.2
TRUNK_GAP = 0.35
CHANNEL_GAP = 1.5


def finger_order(name):
    order = ARRAYS[name]
    if isinstance(order, str):
        fingers = {device: MOS[device][3] for device in MOS}
        return [None] * 2 + spread(order.split()[1:], fingers) + [None] * 2
    return order


class Fingers:
    """Devices of one model and size in a row of separate fingers in one guard ring. A finger whose
    gate contact is at the bottom takes its gate down to the lines below and its stripes up to the lines
    above, and one contacted at the top the other way round. Dummies are tied to the ring."""

    def __init__(self, name):
        self.name = name
        self.order = finger_order(name)
        devices = [device for device in self.order if device]
        models = {MOS[device][:3] for device in devices}
        if len(models) != 1:
            sys.exit(f"layout: array {name} mixes models or sizes {sorted(models)}")
        for device in set(devices):
            if self.order.count(device) != MOS[device][3]:
                sys.exit(f"layout: array {name} draws {self.order.count(device)} fingers of {device}")
        self.model, self.width, self.length = models.pop()
        self.bulk = MOS[devices[0]][4].split()[3]
        self.cell_name = f"comparator_{name}"
        self.params = guarded({"w": self.width, "l": self.length, "nf": len(self.order), "doverlap": 0})
        self.device = f"sky130_fd_pr__{self.model}"

    def measure(self, cell):
        self.stripes, _, self.ring_top, self.ring_bottom, pads = finger_row(cell, self.cell_name, self.width,
                                                                           len(self.order))

        # the gate contact of each finger, at the bottom where there is one
        self.pads = []
        for finger in range(len(self.order)):
            left, right = self.stripes[2 * finger:2 * finger + 2]
            found = sorted(((y0 + y1) / 2, (x0 + x1) / 2) for x0, y0, x1, y1 in pads if left < (x0 + x1) / 2 < right)
            if not found:
                sys.exit(f"layout: {self.cell_name} finger {finger} has no gate contact")
            pad_y, pad_x = found[0]
            self.pads.append((pad_x, pad_y, [y for y, _ in found[1:]]))
        if self.order[-1] is None and self.pads[-1][1] > 0:
            sys.exit(f"layout: {self.cell_name} needs an odd finger count to end on a dummy contacted at the bottom")
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    def draw(self, drawing, x, y):
        """Draw the wiring inside the ring and return the connections as (net, x, y, 1 up or -1 down)."""
        connections = []
        half = self.width / 2
        riser = max(0.0, half - 0.2)
        centre = len(self.order) / 2
        for finger, device in enumerate(self.order):
            left, right = (x + stripe for stripe in self.stripes[2 * finger:2 * finger + 2])
            pad_x, pad_y, others = self.pads[finger]
            side = 1 if pad_y < 0 else -1

            # widen the unused gate contacts, which alone are under the first metal's minimum area
            for other_y in others:
                drawing.box(M1, x + pad_x, y + other_y, 0.32, 0.26)

            # tie a dummy's stripes and gate to the ring beside its gate contact
            if device is None:
                ring = self.ring_bottom if pad_y < 0 else self.ring_top
                edge = -half + 0.05 if pad_y < 0 else half - 0.05
                drawing.rect(M1, left - 0.115, y + ring, right + 0.115, y + edge)
                continue

            # stripes away from the gate contact, the drain on the side nearer the row's end
            drain, gate, source, _ = MOS[device][4].split()
            nets = (drain, source) if finger + 0.5 < centre else (source, drain)
            for stripe_x, net in zip((left, right), nets):
                drawing.stripe_via(stripe_x, y + side * riser)
                connections.append((net, stripe_x, y + side * riser, side))
            drawing.via1(x + pad_x, y + pad_y, across=True)
            connections.append((gate, x + pad_x, y + pad_y, -side))

        # take the ring to its bulk net at both ends, through the end dummies
        for finger in (0, len(self.order) - 1):
            if self.order[finger] is not None:
                sys.exit(f"layout: {self.cell_name} must end in dummies")
            drawing.via1(x + self.pads[finger][0], y + self.ring_bottom, across=True)
            connections.append((self.bulk, x + self.pads[finger][0], y + self.ring_bottom, -1))
        return connections


class Resistors:
    """Load resistors side by side in one guard ring with a dummy at each end. Upright, each runs from
    its top end up and its bottom end down. Turned a quarter (1 anticlockwise, -1 clockwise), the top
    end faces the centre line and rises, and the bottom end drops."""

    def __init__(self, name, devices, turn=0):
        self.name, self.devices, self.turn = name, devices, turn
        self.rotation = turn * math.pi / 2
        lengths = {RESISTORS[device][0] for device in devices}
        if len(lengths) != 1:
            sys.exit(f"layout: resistor row {name} mixes lengths")
        self.length = lengths.pop()
        self.count = len(devices) + 2
        self.cell_name = f"comparator_{name}"
        self.device = "sky130_fd_pr__res_high_po_0p35"
        self.params = guarded({"w": 0.35, "l": self.length, "nx": self.count})

    def measure(self, cell):
        metal, pads, self.top_pads, self.bottom_pads = resistor_pads(cell, self.cell_name, self.count, 0.3)
        x0, self.pad_y0, x1, self.pad_y1 = next(pad for pad in pads if pad[1] > 0)
        self.pad_half = (x1 - x0) / 2
        self.ring_top = max(y1 for _, _, _, y1 in metal) - 0.115
        self.ring_bottom = -self.ring_top
        (left, bottom), (right, top) = cell.bounding_box()
        corners = [self.point(0, 0, x, y) for x in (left, right) for y in (bottom, top)]
        self.left, self.right = min(x for x, _ in corners), max(x for x, _ in corners)
        self.bottom, self.top = min(y for _, y in corners), max(y for _, y in corners)

    def point(self, x, y, cell_x, cell_y):
        """A point of the cell, placed at (x, y) and turned."""
        if self.turn == 1:
            return x - cell_y, y + cell_x
        if self.turn == -1:
            return x + cell_y, y - cell_x
        return x + cell_x, y + cell_y

    def draw(self, drawing, x, y):
        pad_y = (self.pad_y0 + self.pad_y1) / 2

        # tie the dummies' ends to the ring
        for index in (0, self.count - 1):
            for pad_x, sign in ((self.top_pads[index], 1), (self.bottom_pads[index], -1)):
                drawing.rect(M1, *self.point(x, y, pad_x - self.pad_half, sign * pad_y),
                             *self.point(x, y, pad_x + self.pad_half, sign * self.ring_top))

        # each resistor's ends, top end up and bottom end down
        connections = []
        for index, device in enumerate(self.devices, start=1):
            _, top_net, bottom_net = RESISTORS[device]
            for pad_x, sign, net in ((self.top_pads[index], 1, top_net), (self.bottom_pads[index], -1, bottom_net)):
                point_x, point_y = self.point(x, y, pad_x, sign * pad_y)
                if self.turn:
                    drawing.via1(point_x, point_y, across=True)
                else:
                    drawing.stripe_via(point_x, point_y)
                connections.append((net, point_x, point_y, sign))

        # take the ring down to ground through the dummies
        for index in (0, self.count - 1):
            point_x, point_y = self.point(x, y, self.bottom_pads[index], self.ring_bottom)
            drawing.via1(point_x, point_y, across=not self.turn)
            connections.append(("vss", point_x, point_y, -1))
        return connections


class Capacitors:
    """The coupling and input capacitors in a row, the right half a mirror image of the left. Both
    plates are reached on the fourth metal from above."""

    def __init__(self, name, order, cells):
        self.name = name
        self.order = order
        self.cells = cells
        self.widths = []
        for device in self.order:
            (x0, y0), (x1, y1) = self.cell(device).bounding_box()
            self.widths.append(x1 - x0)
        self.half = (sum(self.widths) + CAP_GAP * (len(self.order) - 1)) / 2
        self.left, self.right = -self.half, self.half
        self.bottom = min(self.cell(device).bounding_box()[0][1] for device in self.order)
        self.top = max(self.cell(device).bounding_box()[1][1] for device in self.order)

    def cell(self, device):
        return self.cells[f"comparator_cap_{CAPS[device][0]}".replace(".", "p")]

    def place(self, top, drawing, x, y):
        connections, cursor = [], x
        for device, width in zip(self.order, self.widths):
            cell = self.cell(device)
            plates = sorted(shapes(cell, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            strip, plate = plates[0], plates[-1]
            (x0, _), (x1, _) = cell.bounding_box()
            right_half = cursor - x >= self.half
            # the right half's cells are mirrored, so that their bottom plate strips face outwards too
            centre = snap(cursor + (x1 if right_half else -x0))
            sign = -1 if right_half else 1
            top.add(gdstk.Reference(cell, (centre, y), rotation=math.pi if right_half else 0, x_reflection=right_half))
            _, top_net, bottom_net = CAPS[device]
            for rect, net, width_x in ((plate, top_net, 2 * PLATE_RISER), (strip, bottom_net, PLATE_RISER)):
                rect_x = centre + sign * (rect[0] + rect[2]) / 2
                rect_y = y + rect[3] - (1.0 if rect is plate else 0.3)
                connections.append((net, snap(rect_x), rect_y, 1, width_x))
            cursor += width + CAP_GAP
        return connections


def stack(connections):
    """Lines of one side of a band, as lists of the nets that share each line. A mirrored pair whose
    halves lie apart shares one line, so that both see the same neighbours. An interleaved pair takes
    two lines between shield lines of the band's supply, for the same reason."""
    nets, spans = [], {}
    for net, x, *_ in connections:
        if net not in nets:
            nets.append(net)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    shared, interleaved, done = [], [], set()
    for net in nets:
        if net in done:
            continue
        partner = PARTNER.get(net)
        if partner in nets:
            left, right = (net, partner) if net in MIRRORED else (partner, net)
            done |= {left, right}
            # each line runs out to its own side's trunk
            if spans[left][1] + 1.0 < spans[right][0]:
                shared.append([left, right])
            else:
                interleaved.append((left, right))
            continue
        done.add(net)
        shared.append([net])
    if not interleaved:
        return shared
    shield = "vdd" if "vdd" in nets and "vss" not in nets else "vss"
    lines = [[shield]]
    for left, right in interleaved:
        lines += [[left], [right], [shield]]
    return lines + [group for group in shared if group != [shield]]


def place_band(top, drawing, cells, generated, y_base, lines):
    """Place one band of cells above y_base, centred, with the lines of the nets that leave them downwards
    below and those that leave upwards above; returns the top of the band, its half width and the cells'
    spans across."""
    gap = LOAD_GAP if any(isinstance(cell, Resistors) and cell.turn for cell in cells) else CELL_GAP
    width = sum(cell.right - cell.left for cell in cells) + gap * (len(cells) - 1)
    lefts, x = [], -width / 2
    for cell in cells:
        lefts.append(x)
        x += cell.right - cell.left + gap
    # the capacitors have no second metal, so trunks on it may pass them
    spans = [(left, left + cell.right - cell.left) for cell, left in zip(cells, lefts) if not isinstance(cell, Capacitors)]

    # draw the local wiring once on a scratch cell to learn the nets below and above
    scratch = Drawing(gdstk.Cell("scratch"))
    found = []
    for cell, left in zip(cells, lefts):
        if isinstance(cell, Capacitors):
            found += [connection[:4] for connection in cell.place(gdstk.Cell("scratch"), scratch, left, 0.0)]
        else:
            found += cell.draw(scratch, snap(left - cell.left), 0.0)
    below = stack([c for c in found if c[3] < 0])
    above = stack([c for c in found if c[3] > 0])

    # place the cells in a row, centred and on the grid
    y = snap(y_base + max(len(below) - 1, 0) * LEVEL + LINE / 2 + BAND_GAP - min(cell.bottom for cell in cells))
    connections = []
    for cell, left in zip(cells, lefts):
        if isinstance(cell, Capacitors):
            print(f"layout: {cell.name} at y {y:.2f}")
            connections += cell.place(top, drawing, left, y)
            continue
        centre = snap(left - cell.left)
        print(f"layout: {cell.cell_name} at ({centre:.2f}, {y:.2f})")
        top.add(gdstk.Reference(generated[cell.cell_name], (centre, y), rotation=getattr(cell, "rotation", 0)))
        connections += [(*connection, RISER) for connection in cell.draw(drawing, centre, y)]
    # keep the lines above capacitors clear of their bottom plates, the third metal itself
    clearance = CAP_CLEARANCE if any(isinstance(cell, Capacitors) for cell in cells) else BAND_GAP
    first_above = y + max(cell.top for cell in cells) + clearance
    levels, levels_above = {}, {}
    for table, groups, start in ((levels, below, y_base), (levels_above, above, first_above)):
        for index, group in enumerate(groups):
            for net in group:
                table.setdefault(net, start + index * LEVEL)
                lines.setdefault(net, []).append((start + index * LEVEL, None))

    # run risers and drops on the second metal into their lines on the third; plates rise on the fourth
    for net, x, y_from, direction, riser in connections:
        level = (levels_above if direction > 0 else levels)[net]
        if riser == RISER:
            drawing.rect(M2, x - RISER / 2, y_from, x + RISER / 2, level)
            drawing.level_via(x, level)
        else:
            drawing.rect(M4, x - riser / 2, y_from, x + riser / 2, level + 0.19)
            drawing.via3(x, level)
        lines[net].append((level, x))
    return first_above + max(len(above) - 1, 0) * LEVEL + LINE / 2, width / 2, spans


def sides(net):
    """Trunk sides: a mirrored net on its own half's side, the supplies on both, ports on the left and
    the logic's nets on the right, beside the delay chain."""
    if net in MIRRORED:
        return "L"
    if net in MIRRORED.values():
        return "R"
    if net in POWER:
        return "LR"
    return "L" if net in PORTS else "R"


def main():
    blocks = {name: Fingers(name) for name in ARRAYS}
    blocks |= {name: Resistors(name, devices, turn) for name, (devices, turn) in LOADS.items()}
    specs = [(block.cell_name, block.device, block.params) for block in blocks.values()]
    specs += [(f"comparator_cap_{side}".replace(".", "p"), "sky130_fd_pr__cap_mim_m3_1", {"w": side, "l": side})
              for side in sorted({cap[0] for cap in CAPS.values()})]
    generated = magic_cells("comparator", specs)
    for block in blocks.values():
        block.measure(generated[block.cell_name])
    blocks |= {name: Capacitors(name, order, generated) for name, order in CAP_ROWS.items()}

    library = gdstk.Library("comparator")
    top = gdstk.Cell("comparator")
    library.add(top, *generated.values())
    drawing = Drawing(top)

    # place the bands bottom to top, collecting lines as net -> [(y, x)]
    lines, y, widest, symmetric, groups, extents = {}, 0.0, 0.0, [], [], []
    for band in BANDS:
        start = y
        y, half, spans = place_band(top, drawing, [blocks[name] for name in band], generated, y, lines)
        extents.append((start, y, spans))
        if not set(band) & ONE_SIDED:
            symmetric.append((start, y))
        elif groups and groups[-1][1] == start - BAND_GAP:
            groups[-1] = (groups[-1][0], y, max(groups[-1][2], half))
        else:
            groups.append((start, y, half))
        y, widest = y + BAND_GAP, max(widest, half)

    # give a trunk to every net in more than one line, to its image, and to every port
    rows = {net: sorted({level for level, _ in points}) for net, points in lines.items()}
    missing = [net for net in PORTS if net not in lines]
    if missing:
        sys.exit(f"layout: ports with no wiring: {' '.join(missing)}")
    needed = {net for net in lines if len(rows[net]) > 1 or net in PORTS or net in PARTNER}
    edge = widest + CHANNEL_GAP
    offsets = {"L": edge, "R": edge}
    trunks = {}

    # Nets of the logic alone take short trunks on the right of its rows, inside the main channel. The
    # delay chain is as slow as its wiring, and a trunk out in the channel more than doubled it.
    local = {}
    for net in sorted(needed - POWER - set(PORTS) - set(PARTNER)):
        group = next((g for g in groups if g[0] <= rows[net][0] and rows[net][-1] <= g[1]), None)
        if group:
            local.setdefault(group, []).append(net)
    for (_, _, half), nets in local.items():
        x = half + CHANNEL_GAP
        for net in nets:
            trunks[net] = [x + TRUNK / 2]
            x += TRUNK + TRUNK_GAP
            needed.discard(net)
        if x > edge:
            sys.exit("layout: the logic's trunks reach into the main channel")

    # The preamplifier's nodes take trunks in the first clear space beside their own devices, each pair at
    # equal distances from the centre line. Out in the main channel they carried about 50 fF, which delayed
    # the decision on a ramp by 2 % of the trim window.
    placed = []
    for net in sorted(LOCAL, key=lambda n: (len(rows[n]), n)):
        image = MIRRORED[net]
        if len(rows[net]) == 1 and len(rows[image]) == 1:
            needed -= {net, image}
            continue
        low, high = min(rows[net] + rows[image]) - 0.3, max(rows[net] + rows[image]) + 0.3
        blocked = []
        for start, end, spans in extents:
            if start <= high and end >= low:
                blocked += [(0 if x0 < 0 < x1 else min(abs(x0), abs(x1)), max(abs(x0), abs(x1))) for x0, x1 in spans]
        blocked += [(other_x - TRUNK - TRUNK_GAP + TRUNK_CLEARANCE, other_x + TRUNK + TRUNK_GAP - TRUNK_CLEARANCE)
                    for other_x, other_low, other_high in placed if other_low < high + 1 and low < other_high + 1]
        x = TRUNK / 2
        while any(a - TRUNK_CLEARANCE < x + TRUNK / 2 and x - TRUNK / 2 < b + TRUNK_CLEARANCE for a, b in blocked):
            x = snap(x + 0.05)
        if x > edge:
            sys.exit(f"layout: the trunk of {net} reaches into the main channel")
        print(f"layout: trunks of {net} and {image} at -+{x:.2f}")
        placed.append((x, low, high))
        trunks[net], trunks[image] = [-x], [x]
        needed -= {net, image}

    def allocate(net, side):
        width = POWER_TRUNK if net in POWER else TRUNK
        x = offsets[side] + width / 2
        offsets[side] += width + TRUNK_GAP
        trunks.setdefault(net, []).append(-x if side == "L" else x)

    # mirrored nets nearest the cell at equal distances from the centre line, then the supplies, which
    # shield them from the rest
    for net in sorted(needed, key=lambda n: (n not in MIRRORED, n not in POWER, n)):
        if net in MIRRORED.values():
            continue
        if net in MIRRORED:
            offsets["L"] = offsets["R"] = max(offsets.values())
            allocate(net, "L")
            allocate(MIRRORED[net], "R")
            continue
        for side in sides(net):
            allocate(net, side)

    # draw the lines on the third metal, stretched to their trunks
    for net, points in lines.items():
        for level in rows[net]:
            xs = [x for line_y, x in points if line_y == level and x is not None]
            for trunk in trunks.get(net, []):
                xs.append(trunk)
                drawing.level_via(trunk, level)
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            # A shared net's line in a mirrored band runs as far right as left, so that it crosses both
            # halves' trunks alike.
            if net not in PARTNER and any(low <= level <= high for low, high in symmetric):
                x0, x1 = min(x0, -x1), max(x1, -x0)
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            drawing.rect(M3, x0, level - LINE / 2, x1, level + LINE / 2)

    # draw the trunks on the second metal and label the ports on them
    for net, columns in trunks.items():
        width = POWER_TRUNK if net in POWER else TRUNK
        for x in columns:
            drawing.rect(M2, x - width / 2, min(rows[net]) - 0.3, x + width / 2, max(rows[net]) + 0.3)
    for net in PORTS:
        drawing.label(net, trunks[net][0], (min(rows[net]) + max(rows[net])) / 2, layer=M2)

    write(library, top, "comparator")


if __name__ == "__main__":
    main()
