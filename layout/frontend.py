# BOTAQ front-end layout

import os

import pya

# Bootstrap transistors: name, model, w, l (um), drain, gate, source, bulk.
# Each row is placed in this order from the outer edge towards the axis.
BOOTSTRAP_MOS = [
    ("MI1N", "nmos", 0.5, 0.13, "SMPB", "SMP", "VSS", "VSS"),
    ("MI1P", "pmos", 1.0, 0.13, "SMPB", "SMP", "VDD", "VDD"),
    ("MDAN", "nmos", 0.15, 2.0, "SLOW", "SMPB", "VSS", "VSS"),
    ("MDAP", "pmos", 0.5, 0.13, "SLOW", "SMPB", "VDD", "VDD"),
    ("MDBN", "nmos", 0.3, 0.13, "SLOWB", "SLOW", "VSS", "VSS"),
    ("MDBP", "pmos", 0.6, 0.13, "SLOWB", "SLOW", "VDD", "VDD"),
    ("MI2N", "nmos", 1.0, 0.13, "EN", "SLOWB", "VSS", "VSS"),
    ("MI2P", "pmos", 2.6, 0.18, "EN", "SLOWB", "VDD", "VDD"),
    ("MI3N", "nmos", 0.15, 1.0, "SMPL", "EN", "SMPLF", "VSS"),
    ("MI3F", "nmos", 0.15, 0.13, "SMPLF", "EN", "VSS", "VSS"),
    ("MI3H", "pmos", 0.15, 0.13, "SMPLF", "EN", "VDD", "VDD"),
    ("MI3P", "pmos", 0.15, 1.0, "SMPL", "EN", "VDD", "VDD"),
    ("MI4N", "nmos", 0.3, 0.13, "MIDB", "SMPL", "VSS", "VSS"),
    ("MI4P", "pmos", 0.6, 0.13, "MIDB", "SMPL", "VDD", "VDD"),
    ("MC1", "nmos", 2.0, 0.13, "BB", "SMPB", "VSS", "VSS"),
    ("MC2", "pmos", 0.15, 1.0, "BT", "GATE", "VDD", "BT"),
    ("MPG", "pmos", 0.5, 0.13, "GATE", "YB", "BT", "BT"),
    ("MPY", "pmos", 0.3, 0.5, "YB", "GATE", "BT", "BT"),
    ("MNY1", "nmos", 0.5, 0.13, "YB", "EN", "BB", "VSS"),
    ("MNY2", "nmos", 0.15, 0.13, "YB", "GATE", "BB", "VSS"),
    ("MS1", "nmos", 0.15, 10.0, "VIN", "GATE", "BB", "VSS"),
    ("MGD", "nmos", 0.5, 0.13, "GATE", "VDD", "EN", "VSS"),
    ("MSWA", "nmos", 0.3, 0.13, "VIN", "GATE", "MID", "VSS"),
    ("MPM", "pmos", 0.15, 0.13, "MID", "MIDB", "VDD", "VDD"),
    ("MSWB", "nmos", 0.3, 0.13, "MID", "GATE", "VOUT", "VSS"),
]

# Bootstrap MIM capacitors from the outer edge inward: name, w, l (um), top plate, bottom plate
BOOTSTRAP_CAPS = [
    ("CB", 20.0, 20.0, "BT", "BB"),
    ("CBB", 16.0, 16.0, "BB", "VSS"),
    ("CD", 6.0, 6.0, "SLOW", "VSS"),
    ("CL", 5.0, 5.0, "SMPL", "VSS"),
    ("CY", 3.0, 3.0, "YB", "VSS"),
    ("CM", 3.0, 3.0, "MID", "VSS"),
]

# Nets of the boosted domain: they move together, so their tracks need no shield between them
BOOSTED = ["BB", "GATE", "BT", "YB"]

# Array parts a column, bottom row first, outer column first. Columns c and 15 - c hold
# the same groups with the rows reversed, so every group shares the block's centre.
# M6 and L6 share the outer columns, and M3 and L3 the ends of the middle ones, because
# a unit beside the ring loses part of its fringe to TOP.
PLACEMENT = [
    "M6 L6 M6 L6 M6 L6 M6 L6",
    "L6 M6 L6 M6 L6 M6 L6 M6",
    "M5 M5 M5 M5 M5 M5 M5 M5",
    "M6 M6 M6 M6 M6 M6 M6 M6",
    "L6 L6 L6 L6 L6 L6 L6 L6",
    "L5 L5 L5 L5 L5 L5 L5 L5",
    "M4 L4 M4 L4 M4 L4 M4 L4",
    "M3 L3 M2 M1 L0 L2 M3 L3",
    "L3 M3 L2 L1 M0 M2 L3 M3",
    "L4 M4 L4 M4 L4 M4 L4 M4",
    "L5 L5 L5 L5 L5 L5 L5 L5",
    "L6 L6 L6 L6 L6 L6 L6 L6",
    "M6 M6 M6 M6 M6 M6 M6 M6",
    "M5 M5 M5 M5 M5 M5 M5 M5",
    "M6 L6 M6 L6 M6 L6 M6 L6",
    "L6 M6 L6 M6 L6 M6 L6 M6",
]
PARTS = ["M6", "M5", "M4", "M3", "M2", "M1", "M0", "L6", "L5", "L4", "L3", "L2", "L1", "L0"]
WEIGHTS = {"6": 32, "5": 16, "4": 8, "3": 4, "2": 2, "1": 1, "0": 1}

SIDES = {
    "P": {"top": "TOPP", "input": "VINP", "plate": "BP"},
    "N": {"top": "TOPN", "input": "VINN", "plate": "BN"},
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
LABEL_PURPOSE = 25

GRID = 0.005
PITCH = 5.45          # unit pitch: 0.25 um of Metal5 and 1.67 um of TopMetal1 between neighbours
UNIT = 4.0
COLUMNS = 16
ROWS = 8
STRAP = 1.64          # TopMetal1 minimum width
TRACK_PITCH = 0.44    # from a signal track to the VSS shield beside it
BUS_PITCH = 0.5


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws into one cell through a transformation, in um."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or pya.DTrans()

    def moved(self, dx, dy):
        return Pen(self.layout, self.cell, self.trans * pya.DTrans(snap(dx), snap(dy)))

    def flipped(self):
        return Pen(self.layout, self.cell, self.trans * pya.DTrans(pya.DTrans.M0))

    def mirrored(self):
        return Pen(self.layout, self.cell, self.trans * pya.DTrans(pya.DTrans.M90))

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box.transformed(self.trans))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        place = self.trans * pya.DPoint(snap(x), snap(y))
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(text, place.x, place.y))

    def place(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), self.trans * pya.DTrans(snap(x), snap(y))))


class Kit:
    """One variant of each PCell, created on first use."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.cells[key] is None:
                raise SystemExit(f"frontend: the kit has no PCell {name}")
        return self.cells[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: box.left)


def microns(value):
    return f"{value:g}u"


def vertical(pen, layer, x, y0, y1, width=0.2):
    """A wire from y0 to y1 whose ends cover a via cut at either point."""
    low, high = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    if high - low < 0.76:
        high = low + 0.76
    pen.box(layer, x - width / 2, low, x + width / 2, high)


# Transistor rows
def mos_outline(kit, device):
    """The PCell of one transistor, its active area's right and top edges, its gate and contact strips."""
    model, width, length = device[1:4]
    pcell = kit.cell(model, w=microns(width), l=microns(length), ng="1")
    active = kit.boxes(pcell, "Activ")
    strips = kit.boxes(pcell, "Metal1")
    right = max(box.right for box in active)
    top = max(box.top for box in active)
    return pcell, right, top, kit.boxes(pcell, "GatPoly")[0], (strips[0], strips[-1])


def mos_length(kit, device):
    return mos_outline(kit, device)[1] + 0.9


def draw_mos(pen, kit, device, x):
    """One transistor with its gate contact beside the drain: its pins as (net, x, y)."""
    pcell, right, top, poly, strips = mos_outline(kit, device)
    drain, gate, source = device[4:7]
    pen.place(pcell, x, 0)

    # Bring the gate out above the active area
    gate_x = x + right + 0.55
    gate_y = top + 0.35
    pen.box("GatPoly", x + poly.left, top, x + poly.right, gate_y + 0.15)
    pen.box("GatPoly", x + poly.left, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    pen.square("Cont", gate_x, gate_y, 0.16)
    pen.square("Metal1", gate_x, gate_y, 0.3)
    pins = [(gate, gate_x, gate_y)]

    # Widen the contact strips for a via
    for strip, net in zip(strips, (source, drain)):
        centre = strip.center()
        pen.box("Metal1", x + centre.x - 0.105, centre.y - 0.215, x + centre.x + 0.105, centre.y + 0.215)
        pins.append((net, x + centre.x, centre.y))
    return pins


def bootstrap_tracks():
    """Channel track of every bootstrap net from the NMOS row up.

    VOUT is highest, next to VSS. The switch's MID and the boosted domain are low, so
    that their drops run only a short way beside the VOUT drop.
    """
    nets = [net for device in BOOTSTRAP_MOS for net in device[4:8]]
    nets += [net for cap in BOOTSTRAP_CAPS for net in cap[3:5]]
    low, high = ["VIN", "MID"] + BOOSTED, ["VDD", "VSS", "VOUT"]
    order = low + [net for net in dict.fromkeys(nets) if net not in low + high] + high
    return {net: index for index, net in enumerate(order)}


def draw_bootstrap(pen, kit, names, top_x):
    """One bootstrapped switch in the P-side frame (axis at x = 0, outer edge at negative x).

    y = 0 is the NMOS row's baseline. Returns the bottom of the block, the top of its metal,
    its outer edge, the height of every track and the heights of the shields.
    """
    nmos = [device for device in BOOTSTRAP_MOS if device[1] == "nmos"]
    pmos = [device for device in BOOTSTRAP_MOS if device[1] == "pmos"]
    pins = []

    # Place the NMOS row, ending just short of the axis
    lengths = [mos_length(kit, device) for device in nmos]
    x = -0.6 - sum(lengths)
    nmos_left = x - 0.9
    nmos_top = 0
    for device, length in zip(nmos, lengths):
        pins += [(*pin, "low") for pin in draw_mos(pen, kit, device, x)]
        nmos_top = max(nmos_top, mos_outline(kit, device)[2])
        x += length

    # Tie the substrate along the whole row
    ptap = kit.cell("ptap1", w=microns(snap(-0.6 - nmos_left)), l="0.78u")
    pen.place(ptap, nmos_left, -1.4)
    pins.append(("VSS", nmos_left + 0.4, -1.0, "low"))

    # Stack the tracks above the NMOS row, with a VSS shield between each two but the boosted ones
    first_track = snap(nmos_top + 1.5)
    track_y = {net: first_track + 2 * index * TRACK_PITCH for net, index in bootstrap_tracks().items()}
    last_track = max(track_y.values())
    order = sorted(track_y, key=track_y.get)
    shield_y = [track_y[below] + TRACK_PITCH for below, above in zip(order, order[1:])
                if not (below in BOOSTED and above in BOOSTED)]

    # Place the PMOS wells, mirrored to face the tracks, the VDD well innermost
    face = max(device[2] for device in pmos) + 0.3
    upper_base = snap(last_track + 1.2 + face)
    upper = pen.moved(0, upper_base).flipped()
    groups = {}
    for device in pmos:
        groups.setdefault(device[7], []).append(device)
    x = top_x - 0.8
    for bulk in sorted(groups, key=lambda net: net != "VDD"):
        members = groups[bulk]
        well_right = x + 0.4
        x -= sum(mos_length(kit, device) for device in members)
        start = x
        for device in members:
            pins += [(net, px, upper_base - py, "high") for net, px, py in draw_mos(upper, kit, device, x)]
            x += mos_length(kit, device)
        tap_x = start - 2.0
        upper.place(kit.cell("ntap1", w="1u", l="1u"), tap_x, 0)
        pins.append((bulk, tap_x + 0.5, upper_base - 0.5, "high"))
        # Extend the well, because the nBuLay that the deck grows 1 um inside it must cover the tap's (NBL.a)
        well_left = tap_x - 1.3
        upper.box("NWell", well_left, -1.3, well_right, face + 0.35)
        pmos_left = well_left
        x = well_left - 3.2

    # Take every transistor and tap pin to its track: Metal2 from below, Metal4 from above
    for net, px, py, side in pins:
        ty = track_y[net]
        pen.square("Via1", px, py, 0.19)
        if side == "low":
            vertical(pen, "Metal2", px, py, ty)
            pen.square("Via2", px, ty, 0.19)
        else:
            pen.square("Via2", px, py, 0.19)
            pen.square("Via3", px, py, 0.19)
            pen.box("Metal2", px - 0.1, py + 0.145, px + 0.1, py - 0.615)
            pen.box("Metal3", px - 0.1, py + 0.145, px + 0.1, py - 0.615)
            vertical(pen, "Metal4", px, py, ty)
            pen.square("Via3", px, ty, 0.19)

    # Line up the capacitors outward from the transistors, centred on the tracks
    centre_y = snap((first_track + last_track) / 2)
    edge = min(nmos_left, pmos_left)
    bottom, top = -1.5, upper_base + 0.4
    cap_pins = []
    large = False
    for name, width, length, top_net, bottom_net in reversed(BOOTSTRAP_CAPS):
        # Metal5 plates over 10 um wide need 0.6 um to their neighbours (M5.f)
        large, was_large = width > 10, large
        left = edge - (0.6 if large or was_large else 0.25) - 0.6 - width
        outer = edge = left - 0.6
        low = snap(centre_y - length / 2)
        pcell = kit.cell("cmim", w=microns(width), l=microns(length))
        pen.place(pcell, left, low)
        inset = kit.boxes(pcell, "TopMetal1")[0].left

        # Take the top plate down to a Metal5 island under its inner side
        tab_x = left + width - inset - STRAP / 2
        island = low - 0.9
        pen.box("Metal5", tab_x - 0.31, island - 1.15, tab_x + 0.31, island)
        pen.square("TopVia1", tab_x, island - 0.8, 0.42)
        pen.box("TopMetal1", tab_x - STRAP / 2, island - 1.43, tab_x + STRAP / 2, low + inset + 0.5)
        cap_pins.append((top_net, tab_x, island - 0.25))
        cap_pins.append((bottom_net, left + 0.6, centre_y))
        bottom = min(bottom, island - 1.43)
        top = max(top, low + length + 0.6)
    for net, px, py in cap_pins:
        pen.square("Via4", px, py, 0.19)
        vertical(pen, "Metal4", px, py, track_y[net])
        pen.square("Via3", px, track_y[net], 0.19)

    # Bring VIN out at the bottom edge
    vin_x = min(px for net, px, py, side in pins if net == "VIN")
    pen.box("Metal4", vin_x - 0.15, bottom, vin_x + 0.15, track_y["VIN"] + 0.145)
    pen.square("Via3", vin_x, track_y["VIN"], 0.19)
    pen.label("Metal4", names["input"], vin_x, bottom + 0.3)

    # Draw each track between its outermost pins; the shared nets cross the axis
    reach = {net: [] for net in track_y}
    for net, px, *_ in pins + cap_pins:
        reach[net].append(px)
    reach["VOUT"].append(top_x)
    reach["VSS"].append(0.2)
    reach["SMP"].append(0.2)
    reach["VDD"].append(0.2)
    for net, xs in reach.items():
        y = track_y[net]
        pen.box("Metal3", min(xs) - 0.145, y - 0.11, max(xs) + 0.145, y + 0.11)
    shield_left = min(min(xs) for xs in reach.values()) - 0.145
    for y in shield_y:
        pen.box("Metal3", shield_left, y - 0.11, 0.2, y + 0.11)
    return bottom, top, outer, track_y, shield_y


# Capacitor array
def unit_centre(column, row, array_y):
    """Centre of a place in the grid: columns 0 to 17 from the outer edge, rows 0 to 9 from the bottom."""
    return -(COLUMNS + 1.5 - column) * PITCH, array_y + (row + 0.5) * PITCH


def draw_array(pen, kit, names, array_y):
    """One side's 128 units inside their ring of edge units, P-side frame."""
    unit = kit.cell("cmim", w=microns(UNIT), l=microns(UNIT))
    half_plate = kit.boxes(unit, "TopMetal1")[0].width() / 2
    half_bottom = UNIT / 2 + 0.6
    slot = (COLUMNS, 0)

    # Place every unit, the ring included, leaving the slot where TOP leaves
    ring = set()
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            if (column, row) == slot:
                continue
            x, y = unit_centre(column, row, array_y)
            pen.place(unit, x - UNIT / 2, y - UNIT / 2)
            if column in (0, COLUMNS + 1) or row in (0, ROWS + 1):
                ring.add((column, row))

    # Short the edge units' plates into one VSS band
    for column, row in ring:
        x, y = unit_centre(column, row, array_y)
        for step_x, step_y in ((1, 0), (0, 1)):
            if (column + step_x, row + step_y) not in ring:
                continue
            far_x, far_y = unit_centre(column + step_x, row + step_y, array_y)
            width_x = half_bottom if step_y else 0
            width_y = half_bottom if step_x else 0
            pen.box("Metal5", x - width_x, y - width_y, far_x + width_x, far_y + width_y)
            width_x = half_plate if step_y else 0
            width_y = half_plate if step_x else 0
            pen.box("TopMetal1", x - width_x, y - width_y, far_x + width_x, far_y + width_y)
            pen.square("TopVia1", (x + far_x) / 2, (y + far_y) / 2, 0.42)

    # Join the top plates along every row and up the innermost column
    for row in range(1, ROWS + 1):
        x, y = unit_centre(1, row, array_y)
        pen.box("TopMetal1", x, y - STRAP / 2, x + (COLUMNS - 1) * PITCH, y + STRAP / 2)
    spine_x, spine_low = unit_centre(COLUMNS, 1, array_y)
    spine_high = unit_centre(COLUMNS, ROWS, array_y)[1]
    pen.box("TopMetal1", spine_x - STRAP / 2, spine_low, spine_x + STRAP / 2, spine_high)

    # Leave through the slot and land on Metal4
    land_y = unit_centre(*slot, array_y)[1]
    pen.box("TopMetal1", spine_x - STRAP / 2, land_y - 0.28, spine_x + STRAP / 2, spine_low)
    pen.box("Metal5", spine_x - 0.31, land_y - 0.8, spine_x + 0.31, land_y + 0.8)
    pen.square("TopVia1", spine_x, land_y + 0.35, 0.42)
    pen.square("Via4", spine_x, land_y - 0.45, 0.19)
    pen.label("TopMetal1", names["top"], spine_x, land_y)

    # Collect each column's bottom plates on Metal4 tracks under the units
    bus_low = array_y + (ROWS + 2) * PITCH + 0.6
    bus_y = {part: bus_low + index * BUS_PITCH for index, part in enumerate(PARTS)}
    bus_reach = {part: [] for part in PARTS}
    for column, text in enumerate(PLACEMENT):
        parts = text.split()
        present = [part for part in PARTS if part in parts]
        width = 0.6 if len(present) == 1 else 0.3
        for index, part in enumerate(present):
            x = unit_centre(column + 1, 1, array_y)[0] + (index - (len(present) - 1) / 2) * 0.55
            rows = [row + 1 for row, name in enumerate(parts) if name == part]
            low = unit_centre(column + 1, min(rows), array_y)[1]
            pen.box("Metal4", x - width / 2, low - 0.3, x + width / 2, bus_y[part] + 0.145)
            for row in rows:
                pen.square("Via4", x, unit_centre(column + 1, row, array_y)[1], 0.19)
            pen.square("Via3", x, bus_y[part], 0.19)
            bus_reach[part].append(x)

    # Run each bottom-plate net along its bus track to a pin at the top edge
    pin_top = bus_y[PARTS[-1]] + 1.2
    left = unit_centre(1, 0, array_y)[0] - half_bottom
    right = unit_centre(COLUMNS, 0, array_y)[0] + half_bottom
    spacing = (right - left) / len(PARTS)
    for index, part in enumerate(PARTS):
        x = left + (index + 0.5) * spacing
        y = bus_y[part]
        bus_reach[part].append(x)
        pen.box("Metal3", min(bus_reach[part]) - 0.145, y - 0.13, max(bus_reach[part]) + 0.145, y + 0.13)
        pen.square("Via2", x, y, 0.19)
        pen.box("Metal2", x - 0.15, y - 0.145, x + 0.15, pin_top)
        pen.label("Metal2", names["plate"] + part, x, pin_top - 0.2)


def check_placement():
    counts = {}
    for text in PLACEMENT:
        for part in text.split():
            counts[part] = counts.get(part, 0) + 1
    wanted = {part: WEIGHTS[part[1]] for part in PARTS}
    if counts != wanted or len(PLACEMENT) != COLUMNS or any(len(text.split()) != ROWS for text in PLACEMENT):
        raise SystemExit(f"frontend: the placement holds {counts}, not {wanted}")
    for column, text in enumerate(PLACEMENT):
        for row, part in enumerate(text.split()):
            twin = PLACEMENT[COLUMNS - 1 - column].split()[ROWS - 1 - row]
            if twin[0] != part[0] or WEIGHTS[twin[1]] != WEIGHTS[part[1]]:
                raise SystemExit(f"frontend: {part} in column {column}, row {row} has {twin} opposite")


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("frontend")
    kit = Kit(layout)
    check_placement()

    # Draw the P side, then the N side as its mirror image about the axis
    root = Pen(layout, cell)
    top_x = unit_centre(COLUMNS, 0, 0)[0]
    for side, pen in (("P", root), ("N", root.mirrored())):
        names = SIDES[side]
        bottom, top, outer, track_y, shield_y = draw_bootstrap(pen, kit, names, top_x)
        array_y = snap(top + 0.6 - (PITCH - UNIT - 1.2) / 2)
        draw_array(pen, kit, names, array_y)

        # Take TOP down to the switch
        land_y = unit_centre(COLUMNS, 0, array_y)[1]
        vertical(pen, "Metal4", top_x, land_y - 0.45, track_y["VOUT"])
        pen.square("Via3", top_x, track_y["VOUT"], 0.19)

    # Join the two rings across the axis and tie them to the bootstraps' VSS and shields
    ring_x, ring_y = unit_centre(COLUMNS + 1, 0, array_y)
    root.box("Metal5", ring_x, ring_y - UNIT / 2 - 0.6, -ring_x, ring_y + UNIT / 2 + 0.6)
    root.square("Via4", 0, ring_y - 1.5, 0.19)
    vertical(root, "Metal4", 0, ring_y - 1.5, min(shield_y))
    for y in shield_y + [track_y["VSS"]]:
        root.square("Via3", 0, y, 0.19)
    root.label("Metal4", "VSS", 0, ring_y - 3.5)
    for net in ("SMP", "VDD"):
        root.label("Metal3", net, 0, track_y[net])

    # Put the lower left corner at the origin
    array_left = unit_centre(0, 0, 0)[0] - UNIT / 2 - 0.6
    cell.transform(pya.DTrans(snap(-min(outer, array_left)), snap(-bottom)))
    size = cell.dbbox()
    print(f"frontend: {size.width():.2f} um x {size.height():.2f} um, outer edges at {outer:.2f} um "
          f"(bootstrap) and {array_left:.2f} um (array) from the axis")

    output = "build/layout/frontend.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"frontend: wrote {output}")


main()
