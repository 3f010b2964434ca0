# ==============================================================================
# alars_layout.py    drawn ladder and comparator of the ALARS core
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20),    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20),  "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),  "hvi": (75, 20),  "rpm": (86, 20),  "psdm": (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Via cut, and the metal squares drawn around it below and above
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.32, 0.32),
    "via2": ("met2", "met3", 0.20, 0.40, 0.50),
    "via3": ("met3", "met4", 0.20, 0.50, 0.50),
}
STACK = ["met1", "met2", "met3", "met4"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Sheet:
    """One cell being drawn, in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, key):
        return self.layout.layer(*LAYERS[key])

    def box(self, key, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(key)).insert(box)

    def hwire(self, key, x0, x1, y, width):
        self.box(key, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, key, x, y0, y1, width):
        self.box(key, x - width / 2, y0, x + width / 2, y1)

    def via(self, kind, x, y, below=None, above=None):
        """A via cut with its metal pads, each (width, height) or a square side."""
        lower, upper, cut, square_below, square_above = VIAS[kind]
        self.box(kind, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        for key, pad in ((lower, below or square_below), (upper, above or square_above)):
            width, height = pad if isinstance(pad, tuple) else (pad, pad)
            self.box(key, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stack(self, x, y, lower, upper):
        """Vias from metal `lower` up to metal `upper` at one point."""
        for index in range(STACK.index(lower), STACK.index(upper)):
            self.via("via%d" % (index + 1), x, y)

    def place(self, cell, trans):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(self, key, text, x, y, size=0.5):
        self.box(key, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        pin = self.layout.layer(*PINS[key])
        self.cell.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        label = self.layout.layer(*LABELS[key])
        self.cell.shapes(label).insert(db.DText(text, db.DTrans(x, y)))


class Device:
    """A generated kit device placed in a sheet, with its terminals read back.

    Stripes are the source and drain metal, pads the gate contacts above and
    below the channel, ring the metal on the right side of the guard ring. All
    coordinates are returned in the sheet's frame.
    """

    def __init__(self, sheet, name, x, y, rotation=0, flip=False):
        self.sheet = sheet
        layout = sheet.layout
        self.cell = layout.cell(name)
        # flip mirrors left to right about the device's own centre
        self.trans = db.DTrans(2, True, x, y) if flip else db.DTrans(rotation, False, x, y)
        sheet.place(self.cell, self.trans)

        def boxes(key):
            index = layout.find_layer(*LAYERS[key])
            if index is None:
                return []
            return [shape.dbox for shape in self.cell.shapes(index).each()]

        self.diff = boxes("diff")[0]
        tap = db.DBox()
        for box in boxes("tap"):
            tap += box
        self.tap = tap
        metal = boxes("met1")
        self.stripes = sorted((b for b in metal if b.bottom >= self.diff.bottom - 1e-3
                               and b.top <= self.diff.top + 1e-3), key=lambda b: b.left)
        self.top_pads = sorted((b for b in metal if b.bottom > self.diff.top), key=lambda b: b.left)
        self.bottom_pads = sorted((b for b in metal if b.top < self.diff.bottom), key=lambda b: b.left)
        rings = [b for b in metal if b.left > self.diff.right]
        self.ring = rings[0] if rings else None

        # The generator's gate contacts fall short of the met1 minimum area
        # (0.083 um2) when left alone, so each grows away from the channel.
        for pad in self.top_pads:
            self.box("met1", pad.left, pad.bottom, pad.right, pad.top + 0.08)
        for pad in self.bottom_pads:
            self.box("met1", pad.left, pad.bottom - 0.08, pad.right, pad.top)

    # Device frame to sheet frame
    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def box(self, key, x0, y0, x1, y1):
        box = self.trans * db.DBox(x0, y0, x1, y1)
        self.sheet.box(key, box.left, box.bottom, box.right, box.top)

    def via(self, kind, x, y, **pads):
        self.sheet.via(kind, *self.at(x, y), **pads)

    def patch(self, stripe, y):
        """Met1 widened on a narrow stripe so that a via1 fits at height y."""
        x = stripe.center().x
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.via("via1", x, y)
        return self.at(x, y)

    def gate_bar(self, reach):
        """Gate contacts joined on met1, brought out on the left past the ring.

        Returns the sheet point of the left end. When the contacts alternate
        top and bottom (short channels), both rows are joined on the left.
        """
        left = self.tap.left - reach
        top = self.top_pads
        self.box("met1", left, top[0].bottom, top[-1].right, top[0].top)
        bottom = self.bottom_pads
        covered = {round(p.center().x, 3) for p in top}
        if any(round(p.center().x, 3) not in covered for p in bottom):
            self.box("met1", left, bottom[0].bottom, bottom[-1].right, bottom[0].top)
            self.box("met1", left, bottom[0].bottom, left + 0.3, top[0].top)
        elif len(bottom) > 1:
            self.box("met1", bottom[0].left, bottom[0].bottom, bottom[-1].right, bottom[0].top)
        return self.at(left + 0.15, top[0].center().y)

    def gate_via(self):
        """Via1 on the first top gate contact, its met1 widened away from the channel."""
        pad = self.top_pads[0]
        x = pad.center().x
        y = pad.bottom + 0.16
        self.box("met1", x - 0.16, pad.bottom, x + 0.16, pad.bottom + 0.32)
        self.via("via1", x, y)
        return self.at(x, y)

    def pin(self, terminal, up):
        """Brings a single-finger terminal out past the top or bottom edge on met2.

        terminal is "G", "L" or "R" (left or right stripe), or "B" (guard ring).
        Returns the sheet point where the met2 stub starts.
        """
        bbox = self.cell.dbbox()
        edge = bbox.top + 0.35 if up else bbox.bottom - 0.35
        if terminal in "GB":
            if terminal == "G":
                pad = self.top_pads[0] if up else self.bottom_pads[0]
            else:
                pad = self.ring
            x = pad.center().x
            self.box("met1", x - 0.115, pad.center().y, x + 0.115, edge)
            self.via("via1", x, edge, below=(0.26, 0.32), above=(0.26, 0.32))
        else:
            stripe = self.stripes[0] if terminal == "L" else self.stripes[-1]
            x = stripe.center().x
            middle = self.diff.center().y
            self.patch(stripe, middle)
            self.box("met2", x - 0.1, middle, x + 0.1, edge)
        return self.at(x, edge)

    def tie(self, first):
        """Met1 across the channel middle from stripe `first` ("L" or "R") to the ring."""
        stripe = self.stripes[0] if first == "L" else self.stripes[-1]
        middle = self.diff.center().y
        self.box("met1", stripe.left, middle - 0.115, self.ring.right, middle + 0.115)

    def ring_via(self, y):
        x = self.ring.center().x
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.via("via1", x, y)
        return self.at(x, y)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
UNIT_PITCH = 3.33      # poly 2.85 plus the generator's own 0.48 spacing
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
SLICE_WIDTH = 10.0

# Slice rails (met4), heights in the slice frame
RAIL_VREF = (20.5, 21.7)
RAIL_VSS_LOW = (23.0, 24.3)
RAIL_VSS_HIGH = (43.5, 44.5)
RAIL_VCCD = (44.8, 45.8)

# Switch pair side by side, both centred at SWITCH_Y
NMOS_X = 2.5
PMOS_X = 6.8
SWITCH_Y = 19.6
INVERTER_Y = 43.5
L_DROP = (4.0, SWITCH_Y - 1.5)     # where the leg node leaves a slice on met3


def ladder_slice(layout, kind):
    """Switch pair of one leg, and its bit inverter for a switched leg.

    kind is "bit" (the ten bits and the half-LSB leg) or "term" (both gates on
    vccd, so the leg sits on ground).
    """
    sheet = Sheet(layout, "ladder_slice_" + kind)
    swn = Device(sheet, "ladder_swn", NMOS_X, SWITCH_Y)
    swp = Device(sheet, "ladder_swp", PMOS_X, SWITCH_Y)

    # Switch gates: both bars reach left to one met1 riser, which goes up to met3
    gx, gy = swn.gate_bar(0.7)
    reach = PMOS_X + swp.tap.left - (gx - 0.15)
    _, top = swp.gate_bar(reach)
    sheet.box("met1", gx - 0.15, gy, gx + 0.15, top)
    sheet.stack(gx, top, "met1", "met3")

    # Nmos switch: drain (left stripe) on the drain bar, source tied to the ring
    swn.patch(swn.stripes[0], -1.5)
    swn.tie("R")
    ring_x, ring_y = swn.ring_via(sum(RAIL_VSS_LOW) / 2 - SWITCH_Y)
    sheet.stack(ring_x, ring_y, "met2", "met4")

    # Pmos switch: source bar crosses the ring (vref), drain bar runs left to the nmos drain
    for index, stripe in enumerate(swp.stripes):
        swp.patch(stripe, 1.5 if index % 2 == 0 else -1.5)
    first_source = swp.stripes[0].center().x
    last_drain = swp.stripes[-2].center().x
    swp.box("met2", first_source - 0.16, 1.2, swp.ring.right + 0.1, 1.8)
    sheet.stack(*swp.ring_via(1.5), "met2", "met4")
    nmos_drain = NMOS_X + swn.stripes[0].center().x
    sheet.box("met2", nmos_drain - 0.16, L_DROP[1] - 0.3, PMOS_X + last_drain + 0.16, L_DROP[1] + 0.3)
    sheet.via("via2", *L_DROP)

    if kind == "bit":
        bit_inverter(sheet, gx, top)
    else:
        sheet.vwire("met3", gx, top - 0.2, sum(RAIL_VCCD) / 2, 0.4)
        sheet.stack(gx, sum(RAIL_VCCD) / 2, "met3", "met4")
    return sheet.cell


def bit_inverter(sheet, gate_x, gate_y):
    y = INVERTER_Y
    invn = Device(sheet, "ladder_invn", 2.5, y)
    invp = Device(sheet, "ladder_invp", 7.0, y)

    # Drains (left stripes) to the switch gates
    invn.patch(invn.stripes[0], -0.6)
    invp.patch(invp.stripes[0], -0.6)
    sheet.hwire("met2", gate_x - 0.2, 6.95, y - 0.6, 0.5)
    sheet.vwire("met3", gate_x, gate_y - 0.2, y - 0.4, 0.4)
    sheet.via("via2", gate_x, y - 0.6)

    # Sources (right stripes) to the ring and the rails
    invn.patch(invn.stripes[1], 0.5)
    nx, ny = invn.ring_via(0.5)
    sheet.hwire("met2", 2.6, nx + 0.16, ny, 0.4)
    sheet.stack(nx, ny, "met2", "met4")
    invp.patch(invp.stripes[1], 1.6)
    px, py = invp.ring_via(1.6)
    sheet.hwire("met2", 7.1, px + 0.16, py, 0.4)
    sheet.stack(px, py, "met2", "met4")

    # Gates to the bit input
    ax, ay = invn.gate_via()
    bx, by = invp.gate_via()
    sheet.box("met2", ax - 0.25, ay - 0.25, ax + 0.25, y + 3.75)
    sheet.box("met2", ax - 0.25, y + 3.25, bx + 0.25, y + 3.75)
    sheet.box("met2", bx - 0.25, by - 0.25, bx + 0.25, y + 3.75)


def ladder(layout):
    sheet = Sheet(layout, "alars_ladder")
    unit = layout.cell("ladder_unit")
    series = layout.cell("ladder_series")

    # Array order from the centre outwards: each leg's two units sit at equal
    # distance either side, the MSB innermost, with series units between the
    # upper legs. Two dummies close each end.
    legs = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "h", "t"]
    upper = {leg: node(int(leg) + 1) for leg in legs[:10]}
    upper.update(h="a0", t="a0")
    series_pairs = [(9, 8), (7, 6), (5, 4), (3, 2), (1, 0)]
    pairs = []
    for index, leg in enumerate(legs):
        pairs.append(((unit, upper[leg], "m" + leg), (unit, "l" + leg, "m" + leg)))
        if index < len(series_pairs):
            left, right = series_pairs[index]
            pairs.append(((series, node(left + 1), node(left)), (series, node(right + 1), node(right))))
    dummy = (unit, "vss", "vss")
    order = [dummy, dummy] + [p[0] for p in reversed(pairs)] + [p[1] for p in pairs] + [dummy, dummy]

    # Tracks above the array: the leg nodes on top, nearest the switches
    nets = ["vss"] + [node(k) for k in range(10)] + ["vdac"] + ["m" + leg for leg in reversed(legs)]
    nets += ["l" + leg for leg in reversed(legs)]
    track_base = 179.5
    track = {net: track_base + TRACK_PITCH * index for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    for index, (cell, top, bottom) in enumerate(order):
        x = index * UNIT_PITCH
        sheet.place(cell, db.DTrans(x, 0))
        head = cell.dbbox().top - 1.26     # middle of the contact head
        sheet.vwire("met1", x, head, track[top] + 0.25, 0.5)
        sheet.via("via1", x, track[top])
        sheet.stack(x, -head, "met1", "met3")
        sheet.vwire("met3", x, -head, track[bottom] + 0.25, 0.4)
        sheet.via("via2", x, track[bottom])
        reach[top].append(x)
        reach[bottom].append(x)

    # Implants of the units merged across the gaps
    width = (len(order) - 1) * UNIT_PITCH
    sheet.box("rpm", -1.625, -177.38, width + 1.625, 177.38)
    sheet.box("psdm", -1.535, -177.29, width + 1.535, 177.29)

    # Switch slices over the channel, MSB on the left
    slice_x0 = (width - SLICE_WIDTH * len(legs)) / 2
    slice_y0 = track["l" + legs[0]] + 2.5
    cells = {kind: ladder_slice(layout, kind) for kind in ("bit", "term")}
    for index, leg in enumerate(legs):
        kind = "term" if leg == "t" else "bit"
        x0 = slice_x0 + SLICE_WIDTH * index
        sheet.place(cells[kind], db.DTrans(x0, slice_y0))
        drop_x = x0 + L_DROP[0]
        sheet.vwire("met3", drop_x, track["l" + leg] - 0.2, slice_y0 + L_DROP[1], 0.4)
        sheet.via("via2", drop_x, track["l" + leg])
        reach["l" + leg].append(drop_x)
        if kind == "bit":
            sheet.pin("met2", "d" + leg, x0 + 4.75, slice_y0 + INVERTER_Y + 3.5)

    # Rails across the slices; the two vss rails meet left of the others
    slice_x1 = slice_x0 + SLICE_WIDTH * len(legs)
    join_x = min(slice_x0, -1.625) - 3.0
    for low, high in (RAIL_VSS_LOW, RAIL_VSS_HIGH):
        sheet.box("met4", join_x - 0.5, slice_y0 + low, slice_x1, slice_y0 + high)
    for low, high in (RAIL_VREF, RAIL_VCCD):
        sheet.box("met4", slice_x0, slice_y0 + low, slice_x1, slice_y0 + high)
    sheet.box("met4", join_x - 0.5, track["vss"] - 0.25, join_x + 0.5, slice_y0 + RAIL_VSS_HIGH[1])
    sheet.stack(join_x, track["vss"], "met2", "met4")
    reach["vss"].append(join_x)

    # Output capacitor right of the channel, top plate on vdac, bottom on vss
    cap = layout.cell("ladder_cap")
    cap_x = width + 14.5
    cap_y = track["vss"] + 9.55
    sheet.place(cap, db.DTrans(cap_x, cap_y))
    sheet.box("met3", cap_x - 1.0, track["vss"] - 0.25, cap_x + 1.0, cap_y - 8.55)
    sheet.via("via2", cap_x, track["vss"])
    reach["vss"].append(cap_x)
    vdac_x = cap_x - 11.5
    sheet.box("met4", vdac_x - 0.3, track["vdac"] - 0.3, cap_x - 7.5, track["vdac"] + 0.3)
    sheet.stack(vdac_x, track["vdac"], "met2", "met4")
    reach["vdac"].append(vdac_x)

    for net, xs in reach.items():
        sheet.hwire("met2", min(xs) - 0.25, max(xs) + 0.25, track[net], TRACK_WIDTH)

    # Ports
    sheet.pin("met2", "vdac", vdac_x - 1.0, track["vdac"])
    sheet.pin("met4", "vss", join_x, slice_y0 + sum(RAIL_VSS_HIGH) / 2)
    sheet.pin("met4", "vref", slice_x1 - 1.0, slice_y0 + sum(RAIL_VREF) / 2)
    sheet.pin("met4", "vccd", slice_x1 - 1.0, slice_y0 + sum(RAIL_VCCD) / 2)
    return sheet.cell


def node(k):
    """Series node below leg k; node 10 is the output."""
    return "vdac" if k == 10 else "a%d" % k


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# Rows from the top, each a list of devices: cell, centre x, flipped, terminals
# as {terminal: (net, exit)} and a tie. The exit "up", "down" or "both" names
# the channel that the met2 stub runs to. The tie "RB" joins the right stripe to
# the guard ring, "LRB" both stripes (dummies).
PAIR_PITCH = 3.58
LATCH_X = 3.01      # ring of each latch pmos right over its reset drain
NMOS_PITCH = 3.1
OUTPUT_PITCH = 3.08


def pair_unit(x, gate, drain):
    return ("comp_pair", x, False, {"G": (gate, "up"), "L": (drain, "down"),
                                    "R": ("s", "down"), "B": ("vdda", "up")}, None)


def pair_dummy(x):
    return ("comp_pair", x, False, {"G": ("vdda", "up"), "B": ("vdda", "up")}, "LRB")


def comparator_rows():
    # Input pair ABBAABBA, four units a side, between dummies
    pair = [pair_dummy(-4.5 * PAIR_PITCH),
            pair_unit(-3.5 * PAIR_PITCH, "inp", "p"),
            pair_unit(-2.5 * PAIR_PITCH, "inn", "q"),
            pair_unit(-1.5 * PAIR_PITCH, "inn", "q"),
            pair_unit(-0.5 * PAIR_PITCH, "inp", "p"),
            pair_unit(0.5 * PAIR_PITCH, "inp", "p"),
            pair_unit(1.5 * PAIR_PITCH, "inn", "q"),
            pair_unit(2.5 * PAIR_PITCH, "inn", "q"),
            pair_unit(3.5 * PAIR_PITCH, "inp", "p"),
            pair_dummy(4.5 * PAIR_PITCH)]
    tail = [("comp_bias", -4.58, False, {"L": ("ibias", "down"), "G": ("ibias", "down"),
                                         "B": ("vdda", "down")}, "RB"),
            ("comp_tail", 0.0, False, {"L": ("s", "up"), "R": ("nt", "down"), "G": ("ibias", "down"),
                                       "B": ("vdda", "down")}, None),
            ("comp_switch", 3.83, False, {"L": ("nt", "down"), "G": ("clkb", "down"),
                                          "B": ("vdda", "down")}, "RB")]
    # Integration capacitors at the ends of the tail row, 2 um clear of the
    # bias mirror's n-well, each with its gate on the p or q track above; two
    # units a side, abutted at the pair's pitch
    for cap_x in (10.66, 10.66 + PAIR_PITCH):
        tail += [("comp_cap", -cap_x, True, {"G": ("p", "up"), "B": ("vdda", "down")}, "LRB"),
                 ("comp_cap", cap_x, False, {"G": ("q", "up"), "B": ("vdda", "down")}, "LRB")]
    # Latch halves mirrored about the centre, each with the inverter that it drives
    # on the outside, so that o1 and o2 stay inside one channel
    inverter_x = LATCH_X + 1.54 + 2.5 + 1.54
    latch_p = [("comp_invp", -inverter_x, False, {"G": ("o1", "down"), "L": ("rb", "up"),
                                                  "B": ("vdda", "up")}, "RB"),
               ("comp_latchp", -LATCH_X, False, {"B": ("p", "both"), "L": ("o1", "down"),
                                                 "G": ("o2", "down")}, "RB"),
               ("comp_latchp", LATCH_X, True, {"B": ("q", "both"), "L": ("o2", "down"),
                                               "G": ("o1", "down")}, "RB"),
               ("comp_invp", inverter_x, True, {"G": ("o2", "down"), "L": ("sb", "up"),
                                                "B": ("vdda", "up")}, "RB")]
    latch_n = []
    left = [("comp_reset", "rb", "o1"), ("comp_reset", "o1", "clkb"), ("comp_latchn", "o1", "o2"),
            ("comp_reset", "p", "clkb")]
    right = [("comp_reset", "q", "clkb"), ("comp_latchn", "o2", "o1"), ("comp_reset", "o2", "clkb"),
             ("comp_reset", "sb", "o2")]
    for index, (cell, drain, gate) in enumerate(left + right):
        inverter = drain in ("rb", "sb")
        gate_exit = "up" if cell == "comp_latchn" or inverter else "down"
        latch_n.append((cell, (index - 3.5) * NMOS_PITCH, index > 3,
                        {"L": (drain, "down" if inverter else "up"), "G": (gate, gate_exit),
                         "B": ("vss", "down")}, "RB"))

    # Output latch: two NAND gates, each a pair of pmos and a series pair of nmos
    columns = [("sb", "out", "na"), ("outb", "out", "na"), ("rb", "outb", "nb"), ("out", "outb", "nb")]
    output_p, output_n = [], []
    for index, (gate, drain, stack) in enumerate(columns):
        x = (index - 1.5) * OUTPUT_PITCH
        output_p.append(("comp_nandp", x, False, {"G": (gate, "down"), "L": (drain, "down"),
                                                  "B": ("vdda", "up")}, "RB"))
        if index in (0, 2):
            # upper device of the series pair: drain on the output, source on the stack node
            output_n.append(("comp_nandn", x, False, {"G": (gate, "up"), "L": (drain, "up"),
                                                      "R": (stack, "down"), "B": ("vss", "down")}, None))
        else:
            output_n.append(("comp_nandn", x, False, {"G": (gate, "up"), "L": (stack, "down"),
                                                      "B": ("vss", "down")}, "RB"))
    return [pair, tail, latch_p, latch_n, output_p, output_n]


# Nets joined between channels: supplies and clock on met2 spines beside the
# rows, the latch nodes on short met4 risers straight over the rows between.
SPINES = {"vdda": ("left", 0), "clkb": ("left", 1), "vss": ("right", 0),
          "p": ("riser", -LATCH_X + 1.065), "q": ("riser", LATCH_X - 1.065),
          "rb": ("riser", -6.0), "sb": ("riser", 6.0)}

# Channels that a riser joins, where it must stop short of the rest
RISER_CHANNELS = {"p": (1, 2), "q": (1, 2)}

# Track order where it matters, the two sides of the latch kept apart
ORDER = {1: ["p", "s", "q"], 3: ["o1", "p", "q", "o2"]}
CHANNEL_PITCH = 0.9
CHANNEL_MARGIN = 0.85


def comparator(layout):
    sheet = Sheet(layout, "alars_comparator")
    rows = comparator_rows()

    # Channel nets, read from the exits of the rows on either side
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for _, _, _, pins, _ in row:
            for net, exits in pins.values():
                for exit in (("up", "down") if exits == "both" else (exits,)):
                    channel = channels[index if exit == "up" else index + 1]
                    if net not in channel:
                        channel.append(net)
    for index, order in ORDER.items():
        channels[index].sort(key=lambda net: order.index(net) if net in order else len(order))

    # Heights, from the top down
    heights = [max(layout.cell(entry[0]).dbbox().height() for entry in row) for row in rows]
    track_y = []
    row_y = []
    y = 0.0
    for index, nets in enumerate(channels):
        y -= CHANNEL_MARGIN if nets else 0.0
        track_y.append({})
        for net in nets:
            track_y[index][net] = y
            y -= CHANNEL_PITCH
        y += CHANNEL_PITCH if nets else 0.0
        if index < len(rows):
            y -= CHANNEL_MARGIN + heights[index] / 2
            row_y.append(y)
            y -= heights[index] / 2

    # Devices and their stubs
    reach = {}
    stubs = []
    extent = db.DBox()
    for index, row in enumerate(rows):
        for cell, x, flip, pins, tie in row:
            device = Device(sheet, cell, x, row_y[index], flip=flip)
            extent += device.trans * device.cell.dbbox()
            if tie:
                device.tie("L" if tie == "LRB" else "R")
            for terminal, (net, exits) in pins.items():
                for exit in (("up", "down") if exits == "both" else (exits,)):
                    channel = index if exit == "up" else index + 1
                    px, py = device.pin(terminal, exit == "up")
                    ty = track_y[channel][net]
                    sheet.box("met2", px - 0.1, min(py, ty - 0.185), px + 0.1, max(py, ty + 0.185))
                    sheet.via("via2", px, ty, below=(0.28, 0.37), above=(0.33, 0.33))
                    reach.setdefault((channel, net), []).append(px)
                    stubs.append((channel, net, px, min(py, ty), max(py, ty)))
    check_stubs(stubs)

    # Spines and risers join the tracks of one net in several channels
    for net, (side, place) in SPINES.items():
        joined = [channel for channel in RISER_CHANNELS.get(net, range(len(channels)))
                  if net in track_y[channel]]
        ys = [track_y[channel][net] for channel in joined]
        if side == "riser":
            x = place
            sheet.box("met4", x - 0.165, min(ys) - 0.19, x + 0.165, max(ys) + 0.19)
        else:
            x = extent.left - 1.0 - CHANNEL_PITCH * place if side == "left" else \
                extent.right + 1.0 + CHANNEL_PITCH * place
            sheet.box("met2", x - 0.15, min(ys) - 0.185, x + 0.15, max(ys) + 0.185)
        for channel in joined:
            if side == "riser":
                sheet.via("via3", x, track_y[channel][net], below=(0.38, 0.38), above=(0.33, 0.38))
            else:
                sheet.via("via2", x, track_y[channel][net], below=(0.3, 0.37), above=(0.33, 0.33))
            reach[(channel, net)].append(x)

    # Tracks, at least 0.75 um long for the met3 minimum area
    for (channel, net), xs in reach.items():
        middle = (min(xs) + max(xs)) / 2
        half = max((max(xs) - min(xs)) / 2 + 0.165, 0.375)
        sheet.hwire("met3", middle - half, middle + half, track_y[channel][net], 0.33)

    # Thick-oxide marker over the whole block
    sheet.box("hvi", extent.left - 0.5, extent.bottom - 0.5, extent.right + 0.5, extent.top + 0.5)

    # Ports on the tracks; clk reaches no device and only has its own label
    ports = {"inp": 0, "inn": 0, "vdda": 0, "ibias": 2, "clkb": 2, "out": 5, "vss": 6}
    for net, channel in ports.items():
        xs = reach[(channel, net)]
        sheet.pin("met3", net, max(xs) - 0.3 if net != "vdda" else min(xs) + 0.3,
                  track_y[channel][net], size=0.33)
    clk_y = track_y[2]["clkb"]
    clk_x = max(reach[(2, "clkb")]) + 2.0
    sheet.pin("met3", "clk", clk_x, clk_y, size=0.6)
    return sheet.cell


def check_stubs(stubs):
    """Stubs of different nets in one channel must not meet."""
    for index, (channel, net, x, low, high) in enumerate(stubs):
        for other in stubs[index + 1:]:
            if other[0] == channel and other[1] != net and abs(other[2] - x) < 0.38 \
                    and other[3] < high + 0.4 and low < other[4] + 0.4:
                raise SystemExit("stubs of %s and %s meet at x=%.3f" % (net, other[1], x))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(layout, top, path):
    keep = {top.cell_index()} | set(top.called_cells())
    options = db.SaveLayoutOptions()
    options.select_all_cells = False
    options.clear_cells()
    for index in keep:
        options.add_cell(index)
    layout.write(str(path), options)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    layout = db.Layout()
    layout.read(str(folder / "devices.gds"))
    write(layout, ladder(layout), folder / "alars_ladder.gds")
    write(layout, comparator(layout), folder / "alars_comparator.gds")


if __name__ == "__main__":
    main()
