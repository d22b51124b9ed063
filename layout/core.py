import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# CUT RULES
LICON = 0.17
LICON_SPACE = 0.19
MCON = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def ring(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside the box, at least one."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = grid((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = grid((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer + "_pin", x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def via1(self, x1, y1, x2, y2):
        """Vias where a met1 and a met2 box overlap, both drawn already."""
        self.cuts("via", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, VIA, VIA_SPACE)

    def tap_ring(self, kind, x1, y1, x2, y2, width=0.6):
        """Tap ring with li and met1 all round; kind is 'p' or 'n'."""
        implant = "psdm" if kind == "p" else "nsdm"
        self.ring("tap", x1, y1, x2, y2, width)
        self.ring(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, width + 0.25)
        self.ring("li", x1, y1, x2, y2, width)
        self.ring("met1", x1, y1, x2, y2, width)
        inner = (width - LICON) / 2
        for (a, b, c, d) in (
            (x1 + inner, y1 + inner, x2 - inner, y1 + width - inner),
            (x1 + inner, y2 - width + inner, x2 - inner, y2 - inner),
            (x1 + inner, y1 + width + 0.3, x1 + width - inner, y2 - width - 0.3),
            (x2 - width + inner, y1 + width + 0.3, x2 - inner, y2 - width - 0.3),
        ):
            self.cuts("licon", a, b, c, d, LICON, LICON_SPACE)
            self.cuts("mcon", a, b, c, d, MCON, MCON_SPACE)

    def boundary(self):
        box = self.cell.dbbox()
        self.box("boundary", box.left, box.bottom, box.right, box.top)


def grid(value, step=0.005):
    return round(value / step) * step


# RATIO ARMS
ARM_WIDTH = 2.0                 # w=2 of the schematic
ARM_LENGTH = 383.0              # body between the heads, extracted as l
ARM_HEAD = 2.08                 # poly beyond the body, holding the kit's 2 um licon slots
ARM_PITCH = 3.2
ARM_ORDER = "DULLUULLUULLUULLUD"  # upper, lower and dummy segments from the left
TRACK_PITCH = 1.6
TRACK_WIDTH = 1.0


def resistor(cell, x, y):
    """One res_high_po segment with its lower left corner at (x, y); returns the head pads."""
    top = y + 2 * ARM_HEAD + ARM_LENGTH
    cell.box("poly", x, y, x + ARM_WIDTH, top)
    cell.box("polyres", x, y + ARM_HEAD, x + ARM_WIDTH, top - ARM_HEAD)
    pads = []
    for bottom, slot in ((y, y + 0.08), (top - ARM_HEAD - 0.08, top - ARM_HEAD)):
        for centre in (0.29, 1.0, 1.71):
            cell.box("licon", x + centre - 0.095, slot, x + centre + 0.095, slot + 2.0)
        cell.box("li", x, bottom, x + ARM_WIDTH, bottom + ARM_HEAD + 0.08)
        cell.cuts("mcon", x + 0.06, bottom + 0.06, x + ARM_WIDTH - 0.06, bottom + ARM_HEAD + 0.02, MCON, MCON_SPACE)
        pad = (x + 0.05, bottom + 0.03, x + ARM_WIDTH - 0.05, bottom + ARM_HEAD + 0.05)
        cell.box("met1", *pad)
        pads.append(pad)
    return pads


def draw_arms(layout):
    cell = Cell(layout, "homir_arms")
    count = len(ARM_ORDER)
    body_top = 2 * ARM_HEAD + ARM_LENGTH
    pads = [resistor(cell, i * ARM_PITCH, 0.0) for i in range(count)]
    right = (count - 1) * ARM_PITCH + ARM_WIDTH

    # implants of the whole row
    cell.box("psdm", -0.11, -0.11, right + 0.11, body_top + 0.11)
    cell.box("npc", -0.095, -0.095, right + 0.095, body_top + 0.095)
    cell.box("rpm", -0.2, -0.2, right + 0.2, body_top + 0.2)

    # series chains
    # Each arm runs through its segments from left to right and turns at alternate ends, so
    # half of its segments carry current upwards and half downwards.
    upper = [i for i, kind in enumerate(ARM_ORDER) if kind == "U"]
    lower = [i for i, kind in enumerate(ARM_ORDER) if kind == "L"]
    dummies = [i for i, kind in enumerate(ARM_ORDER) if kind == "D"]
    joins = {"bottom": [], "top": []}
    for chain, first, last in ((upper, "VDD", "VA"), (lower, "VA", "VSS")):
        joins["bottom"].append((first, [chain[0]]))
        for k in range(len(chain) - 1):
            end = "top" if k % 2 == 0 else "bottom"
            joins[end].append((None, [chain[k], chain[k + 1]]))
        joins["bottom"].append((last, [chain[-1]]))

    # ports and inner joins on met2 tracks
    ring_gap = 2.0
    ring_width = 0.6
    nets = {}
    for end in ("bottom", "top"):
        named = {}
        inner = []
        for net, members in joins[end]:
            if net:
                named.setdefault(net, []).extend(members)
            else:
                inner.append(members)
        tracks = []
        for members in sorted(inner, key=lambda m: min(m)):
            span = (min(members), max(members))
            for track in tracks:
                if all(span[0] > b[1] or span[1] < b[0] for b in track):
                    track.append(span)
                    break
            else:
                tracks.append([span])
        rows = [(None, track) for track in tracks] + [(net, [(min(m), max(m))]) for net, m in named.items()]
        for level, (net, spans) in enumerate(rows):
            if end == "bottom":
                y1 = -1.0 - level * TRACK_PITCH - TRACK_WIDTH
            else:
                y1 = body_top + 1.0 + level * TRACK_PITCH
            y2 = y1 + TRACK_WIDTH
            for a, b in spans:
                members = [a, b] if net is None else named[net]
                x1 = min(members) * ARM_PITCH + 0.05
                x2 = max(members) * ARM_PITCH + ARM_WIDTH - 0.05
                if net == "VDD":
                    x1 = -ring_gap - ring_width - 1.0
                if net == "VSS":
                    x2 = right + ring_gap + ring_width
                cell.box("met2", x1, y1, x2, y2)
                for i in members:
                    pad = pads[i][0 if end == "bottom" else 1]
                    if end == "bottom":
                        cell.box("met1", pad[0], y1, pad[2], pad[1])
                    else:
                        cell.box("met1", pad[0], pad[3], pad[2], y2)
                    cell.via1(pad[0], y1, pad[2], y2)
                if net:
                    nets[net] = (x1, y1, x2, y2)

    # dummies to the ring
    box = cell.cell.dbbox()
    ring = (-ring_gap - ring_width, box.bottom - ring_gap - ring_width,
            right + ring_gap + ring_width, box.top + ring_gap + ring_width)
    for i in dummies:
        for pad in pads[i]:
            if i == dummies[0]:
                cell.box("met1", ring[0] + 0.1, pad[1], pad[2], pad[3])
            else:
                cell.box("met1", pad[0], pad[1], ring[2] - 0.1, pad[3])

    # substrate ring on VSS
    cell.tap_ring("p", *ring, width=ring_width)
    vss = nets["VSS"]
    cell.via1(ring[2] - ring_width, vss[1], ring[2], vss[3])

    for net in ("VDD", "VA"):
        x1, y1, x2, y2 = nets[net]
        cell.label("met2", net, x1, y1, x1 + 1.0, y2)
    cell.label("met1", "VSS", ring[0], ring[1], ring[0] + ring_width, ring[1] + ring_width)
    cell.boundary()
    return cell.cell


# TRANSISTORS
SD = 0.29                       # source and drain width between gates, one licon column


def fingers(cell, x, y, width, length, count):
    """Row of gates over one diffusion, contacted on every source and drain.

    Returns the centres of the count + 1 source and drain columns and the gates' x ranges."""
    pitch = length + SD
    right = x + count * pitch + SD
    cell.box("diff", x, y, right, y + width)
    columns = []
    gates = []
    for k in range(count + 1):
        left = x + k * pitch
        columns.append(left + SD / 2)
        cell.cuts("licon", left + 0.06, y + 0.08, left + SD - 0.06, y + width - 0.08, LICON, LICON_SPACE)
        cell.box("li", left + 0.06, y, left + SD - 0.06, y + width)
        cell.cuts("mcon", left + 0.06, y + 0.06, left + SD - 0.06, y + width - 0.06, MCON, MCON_SPACE)
        cell.box("met1", left + SD / 2 - 0.13, y, left + SD / 2 + 0.13, y + width)
        if k < count:
            gates.append((left + SD, left + SD + length))
            cell.box("poly", left + SD, y - 0.13, left + SD + length, y + width + 0.13)
    return columns, gates


def gate_contact(cell, x1, x2, edge, upwards):
    """Contact row on a wide gate beyond the diffusion edge; returns its met1 pad."""
    sign = 1 if upwards else -1
    near = edge + sign * 0.235
    far = near + sign * LICON
    cell.box("poly", x1, edge, x2, far + sign * 0.08)
    cell.cuts("licon", x1 + 0.08, min(near, far), x2 - 0.08, max(near, far), LICON, LICON_SPACE)
    cell.box("npc", x1, min(near, far) - 0.1, x2, max(near, far) + 0.1)
    cell.box("li", x1 + 0.05, min(near, far), x2 - 0.05, max(near, far))
    cell.cuts("mcon", x1 + 0.36, min(near, far), x2 - 0.36, max(near, far), MCON, MCON_SPACE)
    pad = (x1 + 0.3, min(near, far) - 0.03, x2 - 0.3, max(near, far) + 0.03)
    cell.box("met1", *pad)
    return pad


# INPUT PAIR
PAIR_WIDTH = 30.0               # one finger, half of w=60
PAIR_LENGTH = 14.0
TAP_WIDTH = 0.41
TAP_GAP = 0.3                   # p+ diffusion to n-tap, the implants meet halfway
# Each group shares its diffusion. The n-tap columns between groups keep every p+ point within
# the 15 um latch-up distance of a tap, which 30 um fingers would break at their middle.
PAIR_GROUPS = [
    ("D", ["BODY", "BODY"]),
    ("AB", ["DP", "TAIL", "DN"]),
    ("BA", ["DN", "TAIL", "DP"]),
    ("D", ["BODY", "BODY"]),
]
GATES = {"A": "INP", "B": "INN"}


def draw_pair(layout):
    cell = Cell(layout, "homir_pair")
    w, l = PAIR_WIDTH, PAIR_LENGTH
    tracks = {"INP": (w + 1.2, w + 2.2), "DP": (w + 2.8, w + 3.8), "TAIL": (w + 4.4, w + 5.4),
              "INN": (-2.2, -1.2), "DN": (-3.8, -2.8)}
    ring_width = 0.6
    ring_top = tracks["TAIL"][1] + 1.0

    # groups between n-tap columns
    x = 0.0
    taps = []
    placed = []
    for index, (gates, nets) in enumerate(PAIR_GROUPS):
        dummy = gates == "D"
        columns, ranges = fingers(cell, x, 0.0, w, l, len(gates))
        right = x + len(gates) * (l + SD) + SD
        cell.box("psdm", x - TAP_GAP / 2, -0.15, right + TAP_GAP / 2, w + 0.15)
        cell.box("lvtn", x, -0.18, right, w + 0.18)
        placed.append((columns, ranges, gates, nets, dummy))
        if index < len(PAIR_GROUPS) - 1:
            taps.append(right + TAP_GAP)
        x = right + TAP_GAP + TAP_WIDTH + TAP_GAP
    row_right = x - TAP_GAP - TAP_WIDTH - TAP_GAP

    # tracks
    track_left = -6.0
    track_right = row_right + 6.0
    for net, (y1, y2) in tracks.items():
        cell.box("met2", track_left, y1, track_right, y2)
        cell.label("met2", net, track_left, y1, track_left + 1.0, y2)

    for columns, ranges, gates, nets, dummy in placed:
        # gates: A and the dummies contacted above, B below
        for (x1, x2), gate in zip(ranges, gates):
            upwards = gate != "B"
            pad = gate_contact(cell, x1, x2, w if upwards else 0.0, upwards)
            if dummy:
                bar = (columns[0] - 0.13, pad[1], columns[-1] + 0.13, pad[3])
                cell.box("met1", *bar)
                for column in columns:
                    cell.box("met1", column - 0.13, w, column + 0.13, pad[3])
                continue
            y1, y2 = tracks[GATES[gate]]
            middle = (x1 + x2) / 2
            strap = (middle - 1.0, min(pad[1], y1), middle + 1.0, max(pad[3], y2))
            cell.box("met1", *strap)
            cell.via1(strap[0], y1, strap[2], y2)
        if dummy:
            continue

        # sources and drains up or down to their tracks
        for column, net in zip(columns, nets):
            y1, y2 = tracks[net]
            if y1 > 0:
                cell.box("met1", column - 0.13, w, column + 0.13, y2)
            else:
                cell.box("met1", column - 0.13, y1, column + 0.13, 0.0)
            cell.via1(column - 0.13 - 0.085, y1, column + 0.13 + 0.085, y2)

    # n-tap columns, strapped to the ring's top side
    for left in taps:
        right = left + TAP_WIDTH
        cell.box("tap", left, 0.0, right, w)
        cell.box("nsdm", left - TAP_GAP / 2, -0.15, right + TAP_GAP / 2, w + 0.15)
        cell.cuts("licon", left + 0.12, 0.12, right - 0.12, w - 0.12, LICON, LICON_SPACE)
        cell.box("li", left + 0.08, 0.0, right - 0.08, ring_top)
        cell.cuts("mcon", left + 0.08, 0.06, right - 0.08, w - 0.06, MCON, MCON_SPACE)
        cell.box("met1", left + 0.075, 0.0, right - 0.075, ring_top)

    # dummies join the tap beside them
    for columns, ranges, gates, nets, dummy in placed:
        if dummy:
            near = min(taps, key=lambda t: abs(t - columns[0]))
            y = w + 0.205
            cell.box("met1", min(columns[0] - 0.13, near), y, max(columns[-1] + 0.13, near + TAP_WIDTH), y + 0.23)

    # n-tap ring on BODY inside the well, p-tap ring on VSS outside it
    inner = (-TAP_GAP - ring_width, tracks["DN"][0] - 1.0 - ring_width,
             row_right + TAP_GAP + ring_width, ring_top + ring_width)
    cell.tap_ring("n", *inner, width=ring_width)
    cell.box("nwell", inner[0] - 0.4, inner[1] - 0.4, inner[2] + 0.4, inner[3] + 0.4)
    outer = (inner[0] - 2.0, inner[1] - 2.0, inner[2] + 2.0, inner[3] + 2.0)
    cell.tap_ring("p", *outer, width=ring_width)
    cell.label("met1", "BODY", inner[0], inner[1], inner[0] + ring_width, inner[1] + ring_width)
    cell.label("met1", "VSS", outer[0], outer[1], outer[0] + ring_width, outer[1] + ring_width)
    cell.boundary()
    return cell.cell


# SWITCH
FINGER = 5.0                    # every switch device is drawn in 5 um fingers
# name, gate length, fingers, gate net, source and drain nets from the left
SWITCH_N = [
    ("MN", 0.25, 8, "PH", ["VSS", "SW"]),
    ("MNP", 0.15, 12, "PRE", ["VPRE", "SW"]),
]
SWITCH_P = [
    ("MP", 0.25, 2, "PHB", ["VSS", "SW"]),
    ("MPP", 0.15, 24, "PREB", ["VPRE", "SW"]),
]
DEVICE_GAP = 1.0
BUS_GAP = 0.4                   # wide met2 needs 0.28


def comb(cell, ranges, edge, upwards):
    """Poly bar joining narrow gates beyond the diffusion edge; returns its met1 strap."""
    sign = 1 if upwards else -1
    near = edge + sign * 0.325
    far = near + sign * LICON
    x1, x2 = ranges[0][0], ranges[-1][1]
    for left, right in ranges:
        cell.box("poly", left, edge, right, far + sign * 0.08)
    cell.box("poly", x1, near - sign * 0.08, x2, far + sign * 0.08)
    cell.cuts("licon", x1 + 0.05, min(near, far), x2 - 0.05, max(near, far), LICON, LICON_SPACE)
    cell.box("npc", x1 - 0.1, min(near, far) - 0.1, x2 + 0.1, max(near, far) + 0.1)
    cell.box("li", x1 - 0.08, min(near, far), x2 + 0.08, max(near, far))
    cell.cuts("mcon", x1 + 0.05, min(near, far), x2 - 0.05, max(near, far), MCON, MCON_SPACE)
    strap = (x1 - 0.11, min(near, far) - 0.03 - (0 if upwards else 0.4),
             x2 + 0.11, max(near, far) + 0.03 + (0.4 if upwards else 0))
    cell.box("met1", *strap)
    return strap


def tap_strip(cell, kind, x1, y1, x2, y2):
    implant = "psdm" if kind == "p" else "nsdm"
    cell.box("tap", x1, y1, x2, y2)
    cell.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cell.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, LICON, LICON_SPACE)
    cell.box("li", x1, y1, x2, y2)
    cell.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, MCON, MCON_SPACE)
    cell.box("met1", x1, y1, x2, y2)


def switch_row(cell, devices, y, kind, upwards):
    """One row of multi-finger devices; returns each device's x range and its bus boxes."""
    implant = "nsdm" if kind == "n" else "psdm"
    half = FINGER / 2
    outer = (y, y + half - BUS_GAP / 2) if not upwards else (y + half + BUS_GAP / 2, y + FINGER)
    inner = (y + half + BUS_GAP / 2, y + FINGER) if not upwards else (y, y + half - BUS_GAP / 2)
    x = 0.0
    placed = {}
    for name, length, count, gate, (source, drain) in devices:
        columns, ranges = fingers(cell, x, y, FINGER, length, count)
        right = x + count * (length + SD) + SD
        cell.box(implant, x - 0.125, y - 0.125, right + 0.125, y + FINGER + 0.125)
        strap = comb(cell, ranges, y + FINGER if upwards else y, upwards)
        cell.label("met1", gate, *strap)

        # sources on the outer half, drains on the inner half
        for k, column in enumerate(columns):
            y1, y2 = outer if k % 2 == 0 else inner
            cell.via1(column - 0.215, y1, column + 0.215, y2)
        cell.box("met2", x, outer[0], right, outer[1])
        placed[name] = (x, right, source, outer)
        x = right + DEVICE_GAP
    return placed, inner


def draw_switch(layout):
    cell = Cell(layout, "homir_switch")
    n_row, n_inner = switch_row(cell, SWITCH_N, 0.0, "n", False)
    p_bottom = FINGER + 1.0
    p_row, p_inner = switch_row(cell, SWITCH_P, p_bottom, "p", True)
    left = 0.0
    right = max(device[1] for row in (n_row, p_row) for device in row.values())

    # SW between the rows
    cell.box("met2", left + 0.3, n_inner[0], right - 0.3, p_inner[1])
    cell.label("met2", "SW", left + 0.3, n_inner[0], right - 0.3, p_inner[1])

    # VSS on the left and VPRE on the right, each a wide strap joining its two buses
    strap_width = 1.5
    bottom_tap = (-2.1, -1.6)
    straps = {"VSS": (left - 0.6 - strap_width, left - 0.6), "VPRE": (right + 0.6, right + 0.6 + strap_width)}
    for net, (x1, x2) in straps.items():
        buses = [device for row in (n_row, p_row) for device in row.values() if device[2] == net]
        y1 = min(bus[3][0] for bus in buses)
        y2 = max(bus[3][1] for bus in buses)
        if net == "VSS":
            y1 = bottom_tap[0]
        cell.box("met2", x1, y1, x2, y2)
        for bus_left, bus_right, _, (b1, b2) in buses:
            cell.box("met2", min(x1, bus_left), b1, max(x2, bus_right), b2)
        cell.label("met2", net, x1, y2 - 1.0, x2, y2)

    # substrate tap on VSS, well tap on VDD
    tap_left = straps["VSS"][0]
    tap_right = straps["VPRE"][1]
    tap_strip(cell, "p", tap_left, bottom_tap[0], tap_right, bottom_tap[1])
    cell.via1(straps["VSS"][0], bottom_tap[0], straps["VSS"][1], bottom_tap[1])
    top_tap = (p_bottom + FINGER + 1.6, p_bottom + FINGER + 2.1)
    tap_strip(cell, "n", tap_left, top_tap[0], tap_right, top_tap[1])
    cell.label("met1", "VDD", tap_left, top_tap[0], tap_left + 1.0, top_tap[1])
    cell.box("nwell", tap_left - 0.4, p_bottom - 0.5, tap_right + 0.4, top_tap[1] + 0.4)
    cell.boundary()
    return cell.cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for draw in (draw_arms, draw_pair, draw_switch):
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout)
        layout.write(os.path.join(folder, top.name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
