"""Capacitor array layouts"""

import math
import sys

import gdstk

from common import M1, M2, M3, M4, Drawing, guarded, magic_cells, shapes, snap, write

# Unit grid, rows bottom to top: F fixed, 0 to 4 the bits, C the half unit's place, S a spare
# shorted on vss. The bottom-left quadrant is written out and mirrored into the other three. Fixed
# units fill the outer column pairs and bit 4 the next columns, so most units join their
# neighbours on the third metal and need no track.
QUADRANT = [
    "SF43",
    "FF43",
    "FF42",
    "FF4C",
]
CENTRE = {(3, 3): "1", (3, 4): "C", (4, 3): "0", (4, 4): "1"}
# Fixed half units at two diagonal corners of the bank, spares in the array. They bring the bank's
# fixed part to 29.5 units, which keeps the 5 MHz mode at half the 10 MHz bandwidth.
BANK_CORNERS = {(0, 0): "H", (7, 7): "H"}
UNITS = {"F": 28, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}

# Tracks in the gaps between columns, gap g lying left of column g: each track's kind and the
# units whose stubs reach it, nearest the units first. An island of bridged units needs one.
TRACKS = {
    1: [("F", [(0, 1)])],
    3: [("4", [(0, 2)]), ("1", [(3, 3)]), ("0", [(4, 3)]), ("2", [(5, 3), (2, 3)]), ("3", [(6, 3), (1, 3)])],
    5: [("1", [(4, 4)]), ("C", [(3, 4)]), ("4", [(0, 5)])],
    7: [("F", [(0, 6)])],
}

# Wider gaps where fixed units face bit 4, since that coupling is a code error
WIDE_GAPS = {1: 3.2, 2: 4.0, 6: 4.0, 7: 3.2}

# Fourth-metal tab from each bit unit's top plate over its own bottom plate, towards the strip (um).
# It couples b to the bit's bottom plate, which makes up for the a net's coupling to the same plate.
TAB = {"0": 0.955, "1": 0.955, "2": 0.955, "3": 0.955, "4": 0.955}

# Switch sizes as in the schematics: finger width, length and fingers (um)
BIT_SWITCH = {"0": (3, 0.35, 1), "1": (5, 0.35, 1), "2": (5, 0.35, 2), "3": (5, 0.35, 4), "4": (5, 0.35, 8)}
MODE_SWITCH = (5, 0.35, 14)
TIE = (1, 0.15, 1)

# Switch pairs left to right; in the array the fixed units' bus joins a to the right of them
PAIRS = "34F210"

# MIM sides (um). The unit's plate is cut to about 38.5 fF because its fringe and wiring add
# about 3 fF once extracted. The half unit is cut to half the unit's extracted share, fringe and
# track included, not to half its area.
UNIT_SIDE = 4.24
HALF_SIDE = 2.70

# Wiring, um
TRACK = 0.4
TRACK_PITCH = 2.4
TRACK_MARGIN = 1.2
ROW_GAP = 1.6
COLUMN_GAP = 2.0
BRIDGE = 0.8
STUB = 0.8
STRAP = 2.0
BUS = 0.6
BUS_PITCH = 3.0
SHIELD = 0.5
EDGE_LINE = 1.0
PAIR_GAP = 2.0


def grid(bank):
    """Every place of the 8 x 8 grid with its kind."""
    places = {}
    for row in range(8):
        for column in range(8):
            source_row = row if row < 4 else 7 - row
            source_column = column if column < 4 else 7 - column
            places[row, column] = CENTRE.get((row, column), QUADRANT[source_row][source_column])
    if bank:
        places.update(BANK_CORNERS)
    counts = {kind: sum(1 for value in places.values() if value == kind) for kind in UNITS}
    if counts != UNITS:
        sys.exit(f"layout: the grid holds {counts}, expected {UNITS}")
    return places


class Switch:
    """One generated transistor in its guard ring, with its stripes and gate pads measured."""

    def __init__(self, name, size, nets, gate):
        self.name, (self.finger, self.length, self.nf) = name, size
        self.nets, self.gate = nets, gate
        self.params = guarded({"w": self.finger, "l": self.length, "nf": self.nf})

    def measure(self, cell):
        metal = shapes(cell, M1)
        self.stripes = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in metal
                              if abs(y1 - y0 - self.finger) < 0.01 and x1 - x0 < 0.3)
        if len(self.stripes) != self.nf + 1:
            sys.exit(f"layout: {self.name} has {len(self.stripes)} stripes")
        half = self.finger / 2
        self.pads = sorted(((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in metal
                           if y1 - y0 < 0.3 and x1 - x0 < 0.4 and abs((y0 + y1) / 2) > half)
        if len(self.pads) != 2 * self.nf:
            sys.exit(f"layout: {self.name} has {len(self.pads)} gate pads")
        self.ring = max(y1 for _, _, _, y1 in metal) - 0.115
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()

    def draw(self, drawing, x, y, wiring):
        """Wire the stripes: the inner ones up to the bit's node, the outer ones down to a or b,
        which puts the smaller junction on the node that the idle unit ties to b."""
        half = self.finger / 2
        up, down = [], []
        for index, stripe in enumerate(self.stripes):
            if (index % 2 == 1) == (self.nf % 2 == 0):
                drawing.via1(x + stripe, y + half - 0.2)
                up.append(x + stripe)
            else:
                drawing.via1(x + stripe, y - half + 0.2)
                down.append(x + stripe)
                wiring.down(self.nets[1], x + stripe, y - half + 0.2)
        for stripe in up:
            drawing.rect(M2, stripe - 0.16, y + half - 0.36, stripe + 0.16, wiring.local_y + 0.2)

        # gate bars along both rows of pads, the bottom one out to the gate's line
        for sign in (1, -1):
            pad_y = y + sign * abs(self.pads[0][1])
            xs = [x + pad_x for pad_x, pad_y_own in self.pads if pad_y_own * sign > 0]
            left = min(xs) - 0.155
            if sign < 0:
                left = x + self.stripes[0] - 0.75
                drawing.via1(left + 0.16, pad_y, across=True)
                wiring.down(self.gate, left + 0.16, pad_y, pin=True)
            drawing.rect(M1, left, pad_y - 0.115, max(max(xs) + 0.155, left + 0.5), pad_y + 0.115)
        return up


class Wiring:
    """Lines that leave the switch row downwards, collected by net."""

    def __init__(self, local_y):
        self.local_y = local_y
        self.drops = []

    def down(self, net, x, y, pin=False):
        self.drops.append((net, x, y, pin))


def unit_cells(generated, cell_name):
    """Copies of the generated cells under names of the top cell's own."""
    return {key: cell.copy(f"{cell_name}_{key}") for key, cell in generated.items()}


def gaps(plate_half_x):
    """Width of every gap between columns, gap g lying left of column g, mirrored to match."""
    widths = {}
    for gap in range(9):
        sides = {-1: 0, 1: 0}
        for _, units in TRACKS.get(gap, []):
            sides[-1 if units[0][1] < gap else 1] += 1
        tracks = [count for count in sides.values() if count]
        width = WIDE_GAPS.get(gap, COLUMN_GAP)
        if tracks:
            width = 2 * TRACK_MARGIN + sum(count - 1 for count in tracks) * TRACK_PITCH + (len(tracks) - 1) * TRACK_PITCH
            width = max(width, WIDE_GAPS.get(gap, COLUMN_GAP))
        widths[gap] = width
    return {gap: snap(max(widths[gap], widths[8 - gap])) for gap in range(9)}


def draw_cell(cell_name, generated):
    bank = cell_name == "cap_bank"
    fixed_net = "bottom_mode" if bank else "a"
    nets = {"F": fixed_net, "C": fixed_net, "H": fixed_net, **{bit: f"bottom{bit}" for bit in "01234"}}
    cells = unit_cells(generated, cell_name)
    library = gdstk.Library(cell_name)
    top = gdstk.Cell(cell_name)
    library.add(top, *cells.values())
    drawing = Drawing(top)

    unit = cells["unit"]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    plate_half_x, plate_half_y = (ux1 - ux0) / 2, (uy1 - uy0) / 2
    (hx0, hy0), (hx1, hy1) = cells["half"].bounding_box()
    half_plate, half_plate_y = (hx1 - hx0) / 2, (hy1 - hy0) / 2
    capm = shapes(unit, (89, 44))[0]
    plate_centre = (capm[0] + capm[2]) / 2
    places = grid(bank)
    halves = ("C", "H") if bank else ()

    def active(row, column):
        kind = places.get((row, column))
        if kind in ("F", "0", "1", "2", "3", "4") or kind in halves:
            return nets[kind]
        return None

    def plate_size(row, column):
        return (half_plate, half_plate_y) if places[row, column] in halves else (plate_half_x, plate_half_y)

    # column centres from the gaps
    widths = gaps(plate_half_x)
    xs, x = {}, 0.0
    for column in range(-1, 9):
        xs[column] = snap(x)
        x += 2 * plate_half_x + widths.get(column + 1, 0)
    middle = (xs[3] + xs[4]) / 2
    xs = {column: snap(value - middle) for column, value in xs.items()}
    pitch_y = snap(2 * plate_half_y + ROW_GAP)

    def place(cell, row, column):
        x, y = xs[column], row * pitch_y
        mirrored = column < 4
        top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if mirrored else 0, x_reflection=mirrored))
        return x, y, -1 if mirrored else 1

    def short(x, y, side):
        """Join a unit's top plate to its bottom-plate strip."""
        top_box = max(shapes(unit, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        strip_box = min(shapes(unit, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        drawing.rect(M4, x + side * (top_box[2] - 0.5), y - 1.0, x + side * (strip_box[0] + 0.1), y + 1.0)

    # dummy ring, plates shorted and joined on the third metal, to vss
    ring = [(row, column) for row in range(-1, 9) for column in range(-1, 9) if row in (-1, 8) or column in (-1, 8)]
    for row, column in ring:
        x, y, side = place(unit, row, column)
        short(x, y, side)
        if row in (-1, 8) and column < 8:
            drawing.rect(M3, x + plate_half_x - 0.1, y - 0.5, xs[column + 1] - plate_half_x + 0.1, y + 0.5)
        if column in (-1, 8) and row < 8:
            drawing.rect(M3, x - 0.5, y + plate_half_y - 0.1, x + 0.5, y + pitch_y - plate_half_y + 0.1)

    # units; neighbours on one net are bridged on the third metal, beside the strip
    for (row, column), kind in sorted(places.items()):
        if kind in halves:
            x, y, side = place(cells["half"], row, column)
            continue
        x, y, side = place(unit, row, column)
        if active(row, column) is None:
            short(x, y, side)

        # corner spares join the ring on vss, since a plate on b would load it with its substrate capacitance
        if kind == "S" and row in (0, 7):
            ring_row = -1 if row == 0 else 8
            low, high = sorted((y, ring_row * pitch_y))
            drawing.rect(M3, x - 0.5, low + plate_half_y - 0.1, x + 0.5, high - plate_half_y + 0.1)

        # tab over a bit unit's own bottom plate
        if kind in TAB:
            top_box = max(shapes(unit, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            strip_box = min(shapes(unit, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            end = min(top_box[2] + TAB[kind], strip_box[0] - 0.4)
            drawing.rect(M4, x + side * (top_box[2] - 0.1), y + top_box[1], x + side * end, y + top_box[3])
    for (row, column) in places:
        net = active(row, column)
        if net is None:
            continue
        x, y = xs[column], row * pitch_y
        side = -1 if column < 4 else 1
        own_x, own_y = plate_size(row, column)
        if active(row + 1, column) == net:
            above_x, above_y = plate_size(row + 1, column)
            bridge_x = x + side * (min(own_x, above_x) - 0.6)
            drawing.rect(M3, bridge_x - BRIDGE / 2, y + own_y - 0.1, bridge_x + BRIDGE / 2, y + pitch_y - above_y + 0.1)
        if column < 7 and active(row, column + 1) == net:
            right_x, _ = plate_size(row, column + 1)
            drawing.rect(M3, x + own_x - 0.1, y - BRIDGE / 2, xs[column + 1] - right_x + 0.1, y + BRIDGE / 2)

    # tracks in the gaps, each reached by stubs from its units
    spans = {}
    for gap, tracks in TRACKS.items():
        left_edge, right_edge = xs[gap - 1] + plate_half_x, xs[gap] - plate_half_x
        counts = {-1: 0, 1: 0}
        for kind, units in tracks:
            from_left = units[0][1] < gap
            order = counts[-1 if from_left else 1]
            counts[-1 if from_left else 1] += 1
            track = left_edge + TRACK_MARGIN + order * TRACK_PITCH if from_left else right_edge - TRACK_MARGIN - order * TRACK_PITCH
            if kind == "C" and not bank:
                continue
            net = nets[kind]
            for row, column in units:
                if active(row, column) != net:
                    sys.exit(f"layout: track {kind} in gap {gap} reaches ({row}, {column}), which is not on {net}")
                y = row * pitch_y
                edge = plate_size(row, column)[0]
                plate = xs[column] + (edge - 0.1 if from_left else -edge + 0.1)
                drawing.rect(M3, plate, y - STUB / 2, track + (0.2 if from_left else -0.2), y + STUB / 2)
                drawing.via2(track, y)
                spans.setdefault((track, net), []).append(y)

    # top plates: one strap a column, joined by a b line between rows 0 and 1; the outer columns
    # stop short of the corner spares
    plate_x = [xs[column] + (plate_centre if column >= 4 else -plate_centre) for column in range(8)]
    join_y = pitch_y / 2
    for column, x in enumerate(plate_x):
        rows = [row for row in range(8) if places[row, column] != "S"]
        low = min(min(rows) * pitch_y - 1.0, join_y)
        drawing.rect(M4, x - STRAP / 2, low, x + STRAP / 2, max(rows) * pitch_y + 1.0)
    drawing.rect(M4, plate_x[0] - STRAP / 2, join_y - 0.4, plate_x[-1] + STRAP / 2, join_y + 0.4)

    # buses under the ring, the fixed units' bus first
    bus_nets = [fixed_net] + [f"bottom{bit}" for bit in "43210"]
    bus_top = -pitch_y - plate_half_y - 1.6
    bus_y = {net: bus_top - index * BUS_PITCH for index, net in enumerate(bus_nets)}
    bus_x = {net: [] for net in bus_nets}
    track_xs = []
    for (x, net), ys in spans.items():
        drawing.rect(M2, x - TRACK / 2, bus_y[net] - 0.2, x + TRACK / 2, max(ys) + 0.2)
        drawing.via2(x, bus_y[net])
        bus_x[net].append(x)
        track_xs.append(x)

    # switch row: each bit's switch and tie side by side
    switches = []
    for bit in PAIRS:
        if bit == "F":
            if bank:
                switches.append([Switch("XSM", MODE_SWITCH, (fixed_net, "a"), "mode_gate"),
                                 Switch("XTM", TIE, (fixed_net, "b"), "mode_tie")])
            continue
        switches.append([Switch(f"XS{bit}", BIT_SWITCH[bit], (nets[bit], "a"), f"gate{bit}"),
                         Switch(f"XT{bit}", TIE, (nets[bit], "b"), f"tie{bit}")])
    for pair in switches:
        for switch in pair:
            key = "mode" if switch.name == "XSM" else ("tie" if switch.name.startswith("XT") else f"switch{switch.name[2:]}")
            switch.cell = cells[key]
            switch.measure(switch.cell)

    local_y = bus_y[bus_nets[-1]] - 1.4
    row_top = local_y - 1.2
    wiring = Wiring(local_y)
    ring_tops = []
    pair_widths = [sum(switch.x1 - switch.x0 + 0.6 for switch in pair) - 0.6 for pair in switches]
    x = -(sum(pair_widths) + PAIR_GAP * (len(switches) - 1)) / 2
    pair_spans = []
    for width in pair_widths:
        pair_spans.append((x, x + width))
        x += width + PAIR_GAP
    for index, (pair, (start, end)) in enumerate(zip(switches, pair_spans)):
        x = start
        ups = []
        for switch in pair:
            origin_x, origin_y = snap(x - switch.x0), snap(row_top - switch.y1)
            top.add(gdstk.Reference(switch.cell, (origin_x, origin_y)))
            ups += switch.draw(drawing, origin_x, origin_y, wiring)
            ring_tops.append(origin_y + switch.ring)
            x += switch.x1 - switch.x0 + 0.6

        # riser to the bus, anywhere between the neighbouring pairs that is clear of the tracks
        low = pair_spans[index - 1][1] + 0.6 if index else start - PAIR_GAP
        high = pair_spans[index + 1][0] - 0.6 if index + 1 < len(pair_spans) else end + PAIR_GAP
        riser = clear_x(low, high, track_xs, middle=(start + end) / 2)
        net = pair[0].nets[0]
        drawing.rect(M2, min(ups + [riser]) - 0.16, local_y - 0.2, max(ups + [riser]) + 0.16, local_y + 0.2)
        drawing.rect(M2, riser - 0.2, local_y - 0.2, riser + 0.2, bus_y[net] + 0.2)
        drawing.via2(riser, bus_y[net])
        bus_x[net].append(riser)
    x = pair_spans[-1][1] + PAIR_GAP
    right = x

    # vss along the rings' top sides, out to the dummy ring on the left
    ring_y = ring_tops[0]
    if any(abs(y - ring_y) > 0.001 for y in ring_tops):
        sys.exit("layout: switch rings are not aligned")
    vss_x = xs[-1]
    drawing.rect(M1, vss_x - 0.2, ring_y - 0.115, right, ring_y + 0.115)
    drawing.via1(vss_x, ring_y, across=True)
    drawing.via2(vss_x, ring_y)
    drawing.rect(M3, vss_x - 0.5, ring_y - 0.2, vss_x + 0.5, -pitch_y)
    drawing.label("vss", vss_x, (ring_y - pitch_y) / 2, M3)

    # a and b lines under the switches, gate pins at the bottom edge
    row_bottom = min(y for _, _, y, _ in wiring.drops) - 3.5
    a_y, b_y = row_bottom, row_bottom - 2.0
    pin_y = b_y - 2.0
    a_xs, b_xs = [], []
    for net, x, y, pin in wiring.drops:
        if pin:
            drawing.rect(M2, x - 0.16, pin_y, x + 0.16, y)
            drawing.rect(M2, x - 0.16, pin_y, x + 0.16, pin_y + 0.6)
            drawing.label(net, x, pin_y + 0.3, M2)
        elif net == "a":
            drawing.rect(M2, x - 0.16, a_y, x + 0.16, y)
            drawing.via2(x, a_y)
            a_xs.append(x)
        elif net == "b":
            drawing.rect(M2, x - 0.16, b_y, x + 0.16, y)
            drawing.via2(x, b_y)
            drawing.box(M3, x, b_y, 0.5, 0.5)
            drawing.via3(x, b_y)
            b_xs.append(x)
        else:
            sys.exit(f"layout: no line for {net}")

    # the array's a joins its fixed units' bus right of the switches
    if not bank:
        x = clear_x(right, right + 6.0, track_xs)
        drawing.via2(x, a_y)
        drawing.rect(M2, x - 0.2, a_y, x + 0.2, bus_y["a"])
        drawing.via2(x, bus_y["a"])
        bus_x["a"].append(x)
        a_xs.append(x)
    drawing.rect(M3, min(a_xs) - 0.3, a_y - 0.3, max(a_xs) + 0.3, a_y + 0.3)
    drawing.label("a", (min(a_xs) + max(a_xs)) / 2, a_y, M3)
    for net, xs_bus in bus_x.items():
        drawing.rect(M3, min(xs_bus) - 0.3, bus_y[net] - BUS / 2, max(xs_bus) + 0.3, bus_y[net] + BUS / 2)

    # shields on b between neighbouring buses, where both run, tied to the b drop
    for upper, lower in zip(bus_nets, bus_nets[1:]):
        shield_y = (bus_y[upper] + bus_y[lower]) / 2
        left = min(max(min(bus_x[upper]), min(bus_x[lower])), 0.0) - 0.3
        right = max(min(max(bus_x[upper]), max(bus_x[lower])), 0.0) + 0.3
        drawing.rect(M3, left, shield_y - SHIELD / 2, right, shield_y + SHIELD / 2)
        drawing.via3(0.0, shield_y)

    # shields on b in the gaps between the fixed columns and bit 4's, tied to the join line
    for gap in (2, 6):
        x = (xs[gap - 1] + xs[gap]) / 2
        drawing.rect(M3, x - SHIELD / 2, -plate_half_y, x + SHIELD / 2, 7 * pitch_y + plate_half_y)
        drawing.via3(x, join_y)

    # b: down the centre gap from the join line to the line under the switches
    drawing.rect(M4, -EDGE_LINE / 2, b_y - 0.3, EDGE_LINE / 2, join_y)
    drawing.rect(M4, min(b_xs + [0.0]) - 0.3, b_y - 0.3, max(b_xs + [0.0]) + 0.3, b_y + 0.3)
    drawing.label("b", 0.0, bus_top + 0.8, M4)

    return library, top


def clear_x(left, right, tracks, clearance=1.2, middle=None):
    """The x nearest the middle of a span that keeps clear of every track."""
    middle = (left + right) / 2 if middle is None else middle
    steps = int((right - left) / 0.05)
    for x in sorted((left + i * 0.05 for i in range(steps + 1)), key=lambda value: abs(value - middle)):
        if all(abs(x - track) >= clearance for track in tracks):
            return snap(x)
    sys.exit(f"layout: no riser place clear of the tracks between {left:.2f} and {right:.2f}")


def main():
    sizes = {"switch" + bit: size for bit, size in BIT_SWITCH.items()}
    sizes |= {"mode": MODE_SWITCH, "tie": TIE}
    specs = [("unit", "sky130_fd_pr__cap_mim_m3_1", {"w": UNIT_SIDE, "l": UNIT_SIDE}),
             ("half", "sky130_fd_pr__cap_mim_m3_1", {"w": HALF_SIDE, "l": HALF_SIDE})]
    specs += [(name, "sky130_fd_pr__nfet_01v8_lvt", guarded({"w": w, "l": l, "nf": nf}))
              for name, (w, l, nf) in sizes.items()]
    generated = magic_cells("cap_array", [(f"cap_array_{name}", device, params) for name, device, params in specs])
    generated = {name: generated[f"cap_array_{name}"] for name, _, _ in specs}
    for cell_name in ("cap_array", "cap_bank"):
        library, top = draw_cell(cell_name, generated)
        write(library, top, cell_name)


if __name__ == "__main__":
    main()
