# ======================================================================
# capacitor_array.py  Common-centroid MIM array and its switches
# ======================================================================
"""Writes build/layout/capacitor_array.gds with klayout.db.

Run with the Python that carries the klayout module ($PYTHON_EXE).
Lengths are in um and are snapped to the 5 nm grid.
"""

import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/capacitor_array.gds"

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("capacitor_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def grid(value):
    return int(round(value / 0.005)) * 5


DRAWING = True        # cleared while a placement is only tried


def box(layer, x0, y0, x1, y1):
    if not DRAWING:
        return
    top.shapes(index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)),
                                           grid(max(x0, x1)), grid(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(label_index[layer]).insert(db.Text(text, db.Trans(grid(x), grid(y))))


# ----------------------------------------------------------------------
# Array grid
# ----------------------------------------------------------------------

UNIT = 2.09           # MIM side, w = l
COLUMN_PITCH = 5.2    # room for four bottom-plate tracks beside each column
ROW_PITCH = 3.7       # capm to a foreign plate at least 1.34
COLUMNS = 20
ROWS = 18
TRACK_FIRST = 2.39    # from the capm's left edge
TRACK_PITCH = 0.42
STRAP = (-0.8, -0.3)  # top-plate strap, left of the capm

P_COLUMNS = [c for c in range(COLUMNS) if c % 4 in (0, 3)]
N_COLUMNS = [c for c in range(COLUMNS) if c % 4 in (1, 2)]


def column_x(column):
    return (column + 1) * COLUMN_PITCH


def row_y(row):
    return (row + 1) * ROW_PITCH


def mirror(slot):
    return (ROWS - 1 - slot[0], COLUMNS - 1 - slot[1])


# ----------------------------------------------------------------------
# Unit assignment
# ----------------------------------------------------------------------

def assign_side(side, columns):
    """Map every inner slot of one side to (top plate, bottom plate)."""
    top_net = "sum" + side
    slots = {}

    # half units, a series pair each, in the top inner rows
    slots[(ROWS - 2, columns[0])] = ("middles" + side, "bottom" + side)
    slots[(ROWS - 1, columns[0])] = ("middles" + side, top_net)
    slots[(ROWS - 2, columns[-1])] = ("middlef" + side, "out" + side)
    slots[(ROWS - 1, columns[-1])] = ("middlef" + side, top_net)
    slots[mirror((ROWS - 2, columns[0]))] = (top_net, "bottom" + side)
    slots[mirror((ROWS - 1, columns[0]))] = (top_net, "bottom" + side)
    slots[mirror((ROWS - 2, columns[-1]))] = (top_net, "out" + side)
    slots[mirror((ROWS - 1, columns[-1]))] = (top_net, "out" + side)

    # spare slots next to the ring become dummies
    spare = (ROWS - 1, columns[1])
    slots[spare] = ("vss", "vss")
    slots[mirror(spare)] = ("vss", "vss")

    # merged groups in the central column pairs
    centre, inner = columns[4], columns[3]
    for row in (5, 7, 9, 11):
        slots[(row, centre)] = (top_net, "group3" + side)
        slots[mirror((row, centre))] = (top_net, "group3" + side)
    for row in (7, 10):
        slots[(row, inner)] = (top_net, "group2" + side)
        slots[mirror((row, inner))] = (top_net, "group2" + side)
    slots[(8, inner)] = (top_net, "group1" + side)
    slots[mirror((8, inner))] = (top_net, "group1" + side)

    # group 0 is one unit, and its mirror slot takes a sampling unit
    slots[(8, centre)] = (top_net, "group0" + side)
    slots[mirror((8, centre))] = (top_net, "bottom" + side)

    # Fixed units fill the remaining mirror pairs, interleaved. Three of the
    # 87 sampling units are already placed on the mirrors above.
    open_slots = sorted(slot for slot in ((r, c) for r in range(ROWS) for c in columns)
                        if slot not in slots and slot < mirror(slot))
    sampling_pairs = (87 - 3) // 2
    pairs = len(open_slots)
    for number, slot in enumerate(open_slots):
        take = (number + 1) * sampling_pairs // pairs > number * sampling_pairs // pairs
        net = "bottom" + side if take else "out" + side
        slots[slot] = (top_net, net)
        slots[mirror(slot)] = (top_net, net)

    counts = {}
    for top_plate, bottom_plate in slots.values():
        counts[(top_plate, bottom_plate)] = counts.get((top_plate, bottom_plate), 0) + 1
    expected = {(top_net, "bottom" + side): 87, (top_net, "out" + side): 72,
                (top_net, "group0" + side): 1, (top_net, "group1" + side): 2,
                (top_net, "group2" + side): 4, (top_net, "group3" + side): 8}
    for key, value in expected.items():
        assert counts.get(key) == value, (key, counts.get(key), value)
    return slots


SLOTS = {}
SLOTS.update(assign_side("p", P_COLUMNS))
SLOTS.update(assign_side("n", N_COLUMNS))
assert len(SLOTS) == ROWS * COLUMNS

# ----------------------------------------------------------------------
# Unit capacitor
# ----------------------------------------------------------------------

def draw_unit(x, y):
    box("capm", x, y, x + UNIT, y + UNIT)
    box("met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
    box("met4", x + 0.06, y + 0.06, x + UNIT - 0.06, y + UNIT - 0.06)
    for i in range(4):
        for j in range(4):
            square("via3", x + 0.445 + 0.4 * i, y + 0.445 + 0.4 * j, 0.2)


def tie_dummy(x, y):
    """Top plate to bottom plate, outside the capm."""
    middle = y + UNIT / 2
    box("met4", x + 1.9, middle - 0.25, x + 2.6, middle + 0.25)
    box("met3", x + 2.0, middle - 0.2, x + 2.6, middle + 0.2)
    square("via3", x + 2.4, middle, 0.2)


def via_stack(x, y, lowest, highest):
    """Cuts and pads from metal `lowest` up to metal `highest` at (x, y)."""
    pads = {2: 0.34, 3: 0.6, 4: 1.18}
    cuts = {1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2), 4: ("via4", 0.8)}
    for level in range(lowest, highest):
        square(cuts[level][0], x, y, cuts[level][1])
        if level + 1 < highest:
            square("met%d" % (level + 1), x, y, pads[level + 1])


# ----------------------------------------------------------------------
# Top region heights
# ----------------------------------------------------------------------

RING_TOP = row_y(ROWS) + UNIT + 0.14
RESET_DIFF = RING_TOP + 2.8
STACK_Y = RESET_DIFF + 4.0
BUS_Y = {"sumn": STACK_Y + 4.9, "sump": STACK_Y + 8.3}

# The reset lines lie above the buses, where no top-plate strap crosses them.
TOP_LINES = {"vcmtop": STACK_Y + 12.5, "p1e": STACK_Y + 13.2, "p1eb": STACK_Y + 13.9}
LEFT_EDGE = column_x(-1) - 0.14
RIGHT_EDGE = column_x(COLUMNS) + 2.6

# ----------------------------------------------------------------------
# Bottom-plate channel
# ----------------------------------------------------------------------

CHANNEL_NETS = ["bottomp", "bottomn", "outp", "outn"]
CHANNEL_NETS += ["group%d%s" % (k, side) for k in range(4) for side in "pn"]
CHANNEL_NETS += ["inp", "inn", "p1", "p1b", "p2", "p2b", "p1d", "p1db"]
CHANNEL_NETS += ["%s%d%s" % (kind, k, suffix) for k in range(4)
                 for kind in "shf" for suffix in ("", "b")]
CHANNEL_NETS += ["wellp", "welln"]
CHANNEL_NETS += ["well%d%s" % (k, side) for k in range(4) for side in "pn"]
LINE_PITCH = 0.7
FIRST_LINE = row_y(-1) - 1.6
LINE_Y = {net: FIRST_LINE - LINE_PITCH * i for i, net in enumerate(CHANNEL_NETS)}
LINE_LEFT = column_x(-1) + 3.0
LINE_RIGHT = column_x(COLUMNS) + 1.8
VSS_SPINE = column_x(-1) + 2.4
VDD_SPINE = column_x(COLUMNS) + 2.4

# well lines follow the rows, where their stubs are known
WELL_NETS = [net for net in CHANNEL_NETS if net.startswith("well")]
for net, y in LINE_Y.items():
    if net not in WELL_NETS:
        box("met3", LINE_LEFT, y - 0.2, LINE_RIGHT, y + 0.2)
        label("met3", net, LINE_LEFT + 0.3, y)

# ----------------------------------------------------------------------
# Met2 occupancy
# ----------------------------------------------------------------------

METAL2 = []
LANDINGS = {}         # x of every via2 on a line, by the line's height


def free(rect):
    for other in METAL2:
        dx = max(other[0] - rect[2], rect[0] - other[2])
        dy = max(other[1] - rect[3], rect[1] - other[3])
        if dx < 0.14 and dy < 0.14:
            return False
    return True


def metal2(x0, y0, x1, y1):
    METAL2.append((x0, y0, x1, y1))
    box("met2", x0, y0, x1, y1)


def stub(low, high, x_range, vias, wider=None):
    """A vertical met2 stub at the first free place in x_range, else in wider.

    vias holds (y, level) pairs: level 1 for a via1 down to met1, level 2
    for a via2 up to met3.
    """
    for left, right in [x_range] + ([wider] if wider else []):
        x = max(left, LINE_LEFT + 0.2)
        while x <= min(right, LINE_RIGHT - 0.2) + 1e-9:
            rect = (x - 0.14, low, x + 0.14, high)
            if free(rect):
                metal2(*rect)
                for y, level in vias:
                    square("via%d" % level, x, y, 0.15 if level == 1 else 0.2)
                    if level == 2 and DRAWING:
                        LANDINGS.setdefault(y, []).append(x)
                return x
            x += 0.02
    raise RuntimeError("no room for a stub in %s, %.2f to %.2f" % (x_range, low, high))

# ----------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------

for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        if 0 <= row < ROWS and 0 <= column < COLUMNS:
            continue
        draw_unit(column_x(column), row_y(row))
        tie_dummy(column_x(column), row_y(row))

# one met3 piece on vss, so every ring plate shares it
for row in (-1, ROWS):
    box("met3", LEFT_EDGE, row_y(row) - 0.14, RIGHT_EDGE, row_y(row) + UNIT + 0.14)
for column in (-1, COLUMNS):
    box("met3", column_x(column) - 0.14, row_y(-1) - 0.14,
        column_x(column) + 2.6, RING_TOP)
label("met3", "vss", column_x(-1) + 1.0, row_y(-1) + 1.0)

# ----------------------------------------------------------------------
# Inner units
# ----------------------------------------------------------------------

TRACKS = {}
for column in range(COLUMNS):
    nets = sorted({bottom for (row, c), (_, bottom) in SLOTS.items()
                   if c == column and bottom in LINE_Y})
    assert len(nets) <= 4, (column, nets)
    for i, net in enumerate(nets):
        TRACKS[(column, net)] = column_x(column) + TRACK_FIRST + TRACK_PITCH * i

TRACK_TOP = {}
for (row, column), (top_plate, bottom_plate) in sorted(SLOTS.items()):
    x, y = column_x(column), row_y(row)
    middle = y + UNIT / 2
    draw_unit(x, y)

    # top plate
    if top_plate.startswith("sum"):
        box("met4", x + STRAP[0], y + 0.545, x + 0.06, y + 1.545)

    # bottom plate
    if bottom_plate in LINE_Y:
        track = TRACKS[(column, bottom_plate)]
        box("met3", x + UNIT, middle - 0.165, track + 0.165, middle + 0.165)
        square("via2", track, middle, 0.2)
        TRACK_TOP[(column, bottom_plate)] = max(TRACK_TOP.get((column, bottom_plate), 0),
                                                middle + 0.185)
    elif bottom_plate.startswith("sum"):
        # half unit's outer plate, up to the strap
        box("met3", x - 0.9, middle - 0.2, x - 0.14, middle + 0.2)
        square("via3", x - 0.55, middle, 0.2)
    else:
        # spare dummy, its plate joined to the ring
        tie_dummy(x, y)
        if row == ROWS - 1:
            box("met3", x - 0.14, y + UNIT, x + UNIT + 0.14, row_y(ROWS))
        else:
            box("met3", x - 0.14, row_y(-1) + UNIT, x + UNIT + 0.14, y)

# series half units: top plates joined, middle node up on met5
HALF_COLUMNS = {}
for (row, column), (top_plate, _) in SLOTS.items():
    if top_plate.startswith("middle") and row == ROWS - 1:
        x = column_x(column)
        gap = row_y(ROWS - 1) - (ROW_PITCH - UNIT) / 2
        box("met4", x + 0.455, row_y(ROWS - 2) + UNIT - 0.06, x + 1.635, row_y(ROWS - 1) + 0.06)
        # via4 kept off the capm, where it would split Magic's MIM contact
        square("via4", x + 1.045, gap, 0.8)
        box("met5", x + 0.245, gap - 0.8, x + 1.845, STACK_Y + 0.8)
        HALF_COLUMNS[top_plate] = column

# bottom-plate tracks down to the channel
for (column, net), x in TRACKS.items():
    metal2(x - 0.14, LINE_Y[net] - 0.185, x + 0.14, TRACK_TOP[(column, net)])
    square("via2", x, LINE_Y[net], 0.2)

# Group tracks run under a vss met4 shield, because the next column's
# top-plate strap passes 0.6 um from a fourth track and read as up to
# 1.6% of a unit on group 0. The shield stops at the highest group unit
# and skips columns without groups, since along the top plates it adds
# to the summing-node load.
for column in range(COLUMNS):
    groups = [top for (c, net), top in TRACK_TOP.items()
              if c == column and net.startswith("group")]
    if not groups:
        continue
    x = column_x(column)
    right = max(track for (c, _), track in TRACKS.items() if c == column) + 0.3
    box("met4", x + 2.5, row_y(-1) + 0.8, right, max(groups) + 0.5)
    square("via3", (x + 2.5 + right) / 2, row_y(-1) + 1.2, 0.2)

# top-plate straps up to the summing-node buses
for column in range(COLUMNS):
    net = "sump" if column in P_COLUMNS else "sumn"
    x = column_x(column)
    box("met4", x + STRAP[0], row_y(0) + 0.545, x + STRAP[1], BUS_Y[net])
    box("met4", x - 1.14, BUS_Y[net] - 0.59, x + 0.04, BUS_Y[net] + 0.59)
    square("via4", x - 0.55, BUS_Y[net], 0.8)
for net, y in BUS_Y.items():
    box("met5", column_x(0) - 1.5, y - 0.8, column_x(COLUMNS - 1) + 2.5, y + 0.8)
    label("met5", net, column_x(0) - 0.7, y)

# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

FINGER = 0.33         # finger pitch less the gate length
DEVICE_GAP = 4.0


def device_length(fingers, gate=0.15):
    return 0.29 + (FINGER + gate) * fingers


def draw_mos(x0, y0, fingers, width, kind, gate=0.15, lvt=False, gate_side="left",
             joined=False):
    """Multi-finger MOS of gate length `gate`, diffusion corner at (x0, y0).

    Even source/drain columns run up to bus "a", odd ones down to bus "b".
    Returns the bus heights and ends, the x span for their stubs, a wider
    one for a stub that a bus is carried to, and the gate pad's via range.
    """
    length = device_length(fingers, gate)
    pitch = FINGER + gate
    bar = y0 + width + 0.2
    a_y = y0 + width + 0.98
    b_y = y0 - 0.65

    box("diff", x0, y0, x0 + length, y0 + width)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125,
        x0 + length + 0.125, y0 + width + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + width + 0.18)

    # contacts along the width
    count = max(1, int((width - 0.29) / 0.34 + 1e-9) + 1)
    span = 0.17 + 0.34 * (count - 1)
    rows = [y0 + (width - span) / 2 + 0.085 + 0.34 * j for j in range(count)]

    for k in range(fingers + 1):
        x = x0 + 0.145 + pitch * k
        for y in rows:
            square("licon", x, y, 0.17)
        if k % 2 == 0:
            box("li", x - 0.085, rows[0] - 0.165, x + 0.085, a_y + 0.165)
            square("mcon", x, a_y, 0.17)
        else:
            box("li", x - 0.085, b_y - 0.165, x + 0.085, rows[-1] + 0.165)
            square("mcon", x, b_y, 0.17)

    # gates and their bar
    for k in range(fingers):
        x = x0 + 0.145 + pitch * k
        box("poly", x + 0.165, y0 - 0.13, x + 0.165 + gate, bar + 0.33)
    pad = x0 - 0.585 if gate_side == "left" else x0 + length + 0.585
    box("poly", min(pad - 0.165, x0 + 0.31), bar, max(pad + 0.165, x0 + length - 0.31), bar + 0.33)
    square("licon", pad, bar + 0.165, 0.17)
    square("npc", pad, bar + 0.165, 0.37)
    box("li", pad - 0.085, bar - 0.02, pad + 0.085, bar + 0.35)
    square("mcon", pad, bar + 0.165, 0.17)
    box("met1", pad - 0.165, bar - 0.035, pad + 0.165, bar + 0.365)
    reach = DEVICE_GAP - 0.3 - 0.165
    if gate_side == "left":
        gate_range = (x0 - reach, pad)
    else:
        gate_range = (pad, x0 + length + reach)

    # source and drain buses
    box("met1", x0 - 1.0, a_y - 0.2, x0 + length + 1.0, a_y + 0.2)
    box("met1", x0 - 1.0, b_y - 0.2, x0 + length + 1.0, b_y + 0.2)
    if joined:
        box("met1", x0 + length + 0.5, b_y - 0.2, x0 + length + 0.9, a_y + 0.2)

    # A bus may be carried on to a stub beyond its span, but no closer to
    # the next device's bus than 0.14 um if that one is carried too.
    jog = (DEVICE_GAP - 0.14) / 2 - 0.165
    return {"a": a_y, "b": b_y, "span": (x0 - 0.84, x0 + length + 0.84),
            "bus": (x0 - 1.0, x0 + length + 1.0), "wider": (x0 - jog, x0 + length + jog),
            "gate": bar + 0.165, "pad": pad, "gate_range": gate_range}


def tap_strip(kind, x0, x1, y, rail=True):
    """Substrate or well tap, tap centred on y, on the met1 rail above it
    unless rail is False."""
    box("tap", x0, y - 0.17, x1, y + 0.17)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.295, x1 + 0.125, y + 0.295)
    box("li", x0, y - 0.17, x1, y + 0.17)
    x = x0 + 0.3
    while x + 0.3 <= x1:
        square("licon", x, y, 0.17)
        x += 0.34
    x = x0 + 0.3
    while rail and x + 0.3 <= x1:
        square("mcon", x, y, 0.17)
        x += 0.4


# ----------------------------------------------------------------------
# Reset row above the array
# ----------------------------------------------------------------------

RESETS = [
    # drain, source, gate, width
    ("middlesp", "vcmtop", "p1e", 0.42),
    ("middlesn", "vcmtop", "p1e", 0.42),
    ("middlefp", "vcmtop", "p1e", 0.42),
    ("middlefn", "vcmtop", "p1e", 0.42),
    ("sump", "vcmtop", "p1e", 2.0),
    ("sumn", "vcmtop", "p1e", 2.0),
    ("sump", "sump", "p1eb", 1.0),
    ("sumn", "sumn", "p1eb", 1.0),
]
RESET_COLUMNS = [HALF_COLUMNS["middlesp"], HALF_COLUMNS["middlesn"],
                 HALF_COLUMNS["middlefp"], HALF_COLUMNS["middlefn"],
                 P_COLUMNS[4], N_COLUMNS[4], P_COLUMNS[5], N_COLUMNS[5]]

rail = RESET_DIFF - 1.35
tap_strip("p", LINE_LEFT, RIGHT_EDGE - 0.5, rail)
box("met1", LEFT_EDGE + 3.2, rail - 0.25, RIGHT_EDGE - 0.5, rail + 0.25)
metal2(column_x(-1) + 3.36, RING_TOP - 0.585, column_x(-1) + 3.64, rail + 0.16)
square("via2", column_x(-1) + 3.5, RING_TOP - 0.4, 0.2)
square("via1", column_x(-1) + 3.5, rail, 0.15)

for (net, other, gate, width), column in zip(RESETS, RESET_COLUMNS):
    x0 = column_x(column) + (0.9 if net.startswith("middle") else 1.1)
    pins = draw_mos(x0, RESET_DIFF, 1, width, "n", joined=(net == other))
    a_x, b_x = x0 + 0.145, x0 + 0.625
    pad_x = pins["pad"]

    # drain: middle node from met5 above, or summing-node bus
    if net.startswith("middle"):
        metal2(a_x - 0.14, pins["a"] - 0.16, a_x + 0.14, STACK_Y + 0.185)
        square("via1", a_x, pins["a"], 0.15)
        via_stack(a_x, STACK_Y, 2, 5)
    else:
        metal2(a_x - 0.14, pins["a"] - 0.16, a_x + 0.14, BUS_Y[net] + 0.185)
        square("via1", a_x, pins["a"], 0.15)
        via_stack(a_x, BUS_Y[net], 2, 5)

    if net != other:
        metal2(b_x - 0.14, pins["b"] - 0.16, b_x + 0.14, TOP_LINES[other] + 0.185)
        square("via1", b_x, pins["b"], 0.15)
        square("via2", b_x, TOP_LINES[other], 0.2)

    metal2(pad_x - 0.14, pins["gate"] - 0.16, pad_x + 0.14, TOP_LINES[gate] + 0.185)
    square("via1", pad_x, pins["gate"], 0.15)
    square("via2", pad_x, TOP_LINES[gate], 0.2)

for net, y in TOP_LINES.items():
    box("met3", LEFT_EDGE + 3.0, y - 0.2, RIGHT_EDGE, y + 0.2)
    label("met3", net, LEFT_EDGE + 3.3, y)

# ----------------------------------------------------------------------
# Transmission gates below the channel
# ----------------------------------------------------------------------

GATES = [
    # bus a,   bus b,     NMOS gate, PMOS gate, fingers, NMOS w, PMOS w, PMOS l, PMOS body
    ("bottomp", "inp",     "p1",  "p1b",  88, 3.0, 4.5, 0.15, "wellp"),
    ("bottomn", "inn",     "p1",  "p1b",  88, 3.0, 4.5, 0.15, "welln"),
    ("outp",    "outn",    "p1d", "p1db", 94, 1.0, 1.5, 0.15, "vdd"),
    ("bottomp", "bottomn", "p2",  "p2b",  44, 1.0, 1.5, 0.15, "vdd"),
]
for k in (3, 2, 1, 0):
    units = 2 ** k
    GATES += [
        ("group%dp" % k, "inp", "s%d" % k, "s%db" % k, units, 3.0, 4.5, 0.15, "well%dp" % k),
        ("group%dn" % k, "inn", "s%d" % k, "s%db" % k, units, 3.0, 4.5, 0.15, "well%dn" % k),
        ("group%dp" % k, "outp", "f%d" % k, "f%db" % k, units, 1.0, 1.5, 0.15, "vdd"),
        ("group%dn" % k, "outn", "f%d" % k, "f%db" % k, units, 1.0, 1.5, 0.15, "vdd"),
        ("group%dp" % k, "group%dn" % k, "h%d" % k, "h%db" % k, max(1, units // 2),
         1.0, 1.5, 0.15, "vdd"),
    ]

# input-gate wells to the input in p1, P to N in p2
GATES += [
    ("wellp", "inp",   "p1", "p1b", 1, 1.0, 1.5, 0.15, "wellp"),
    ("welln", "inn",   "p1", "p1b", 1, 1.0, 1.5, 0.15, "welln"),
    ("wellp", "welln", "p2", "p2b", 1, 1.0, 1.5, 0.15, "vdd"),
]

# Group wells, to the side's well while sampling and to vdd in feedback.
# The PMOS of both switches are 0.5 um long, because the one that is off
# stands between vdd and the input's well (27 nA at ff_hot at 0.15 um,
# about 1 pA at 0.5 um). The switch to vdd is a PMOS alone.
for k in range(4):
    for side in "pn":
        well = "well%d%s" % (k, side)
        GATES += [
            (well, "well" + side, "f%db" % k, "f%d" % k, 1, 1.0, 1.5, 0.5, well),
            (well, "vdd",         None,       "f%db" % k, 1, None, 1.5, 0.5, "vdd"),
        ]


def gate_length(gate):
    return device_length(gate[4], gate[7])


# Rows are filled left to right, small gates first. The top rows are
# nearest the channel, and the wide gates below have room for their stubs.
# The well gates go last, into the bottom row, so that the rows above
# keep the order they had before the wells were switched.
GATES.sort(key=lambda gate: (gate[0].startswith("well"), gate[4]))
ROW_LEFT = LINE_LEFT + 5.0
ROW_RIGHT = LINE_RIGHT - 5.0
rows = [[]]
cursor = ROW_LEFT
for gate in GATES:
    length = gate_length(gate)
    if cursor + length > ROW_RIGHT:
        rows.append([])
        cursor = ROW_LEFT
    rows[-1].append((cursor, gate))
    cursor += length + DEVICE_GAP

# Odd rows are flush right, so that gate stubs of stacked rows fall apart.
# The bottom row starts at the left, because its gates slide right until
# their stubs find room between those of the rows above.
for number, placed in enumerate(rows):
    if number % 2 and number < len(rows) - 1:
        end = placed[-1][0] + gate_length(placed[-1][1])
        rows[number] = [(x + ROW_RIGHT - end, gate) for x, gate in placed]

# The PMOS of every input gate sits in an island of its own well, which
# follows the input while the gate samples, because with its body on vdd
# both devices of the gate were near threshold around 0.93 V at ss and
# -20 C, and the bottom plates lagged the input by up to 1.2 ns there
# (third harmonic near -71 dBc). An island's capacitance to the substrate
# is input charge, so it holds one gate's PMOS and its tap alone. Islands
# keep 1.27 um from each other and from the wells on vdd, which nwell.2a
# asks of any two wells that do not touch.
WELL_SPACE = 1.27
ISLAND_LEFT = 1.2     # room for the island's tap
ISLAND_RIGHT = 0.5


def island_wells(placed):
    return [(x0 - ISLAND_LEFT, x0 + gate_length(gate) + ISLAND_RIGHT, x0, gate)
            for x0, gate in placed if gate[8] != "vdd"]


def supply_wells(placed, islands):
    edges = [LINE_LEFT]
    for left, right, _, _ in islands:
        edges += [left - WELL_SPACE, right + WELL_SPACE]
    edges.append(LINE_RIGHT)
    wells = []
    for left, right in zip(edges[::2], edges[1::2]):
        devices = [(x0, x0 + gate_length(gate)) for x0, gate in placed
                   if gate[8] == "vdd" and left < x0 < right]
        if devices:
            assert all(left + 0.18 <= start and end + 0.18 <= right for start, end in devices)
            wells.append((left, right))
    return wells


def draw_gate(x0, gate, rails, previous):
    """One gate of a row and its stubs. Returns what the next gate needs
    to share its bus a."""
    net_a, net_b, gate_n, gate_p, fingers, n_w, p_w, p_l, _ = gate
    p_pins = draw_mos(x0, rails["p"], fingers, p_w, "p", gate=p_l, gate_side="right")
    devices = [(p_pins, gate_p)]
    if gate_n:
        n_pins = draw_mos(x0, rails["n"], fingers, n_w, "n", lvt=True, gate_side="left")
        devices.insert(0, (n_pins, gate_n))
    lowest = devices[0][0]

    # gates first, their room is the narrowest
    for pins, net in devices:
        x = stub(pins["gate"] - 0.16, LINE_Y[net] + 0.185, pins["gate_range"],
                 [(pins["gate"], 1), (LINE_Y[net], 2)])
        box("met1", min(x, pins["pad"]) - 0.165, pins["gate"] - 0.2,
            max(x, pins["pad"]) + 0.165, pins["gate"] + 0.2)

    # A PMOS alone takes its bus a from the gate before it on met1,
    # which saves a stub through the rows above.
    buses = (("a", net_a), ("b", net_b))
    if gate_n is None and previous and previous[0] == net_a:
        box("met1", previous[1]["bus"][1] - 0.4, p_pins["a"] - 0.2,
            p_pins["bus"][0] + 0.4, p_pins["a"] + 0.2)
        buses = buses[1:]

    # source and drain, down to the vdd rail or up to a line
    for bus, net in buses:
        vias = [(pins[bus], 1) for pins, _ in devices]
        vias.append((rails["vdd"], 1) if net == "vdd" else (LINE_Y[net], 2))
        x = stub(lowest[bus] - 0.16, vias[-1][0] + 0.185, lowest["span"], vias,
                 wider=lowest["wider"])
        for pins, _ in devices:
            left, right = pins["bus"]
            if not left + 0.165 <= x <= right - 0.165:
                box("met1", min(left, x - 0.165), pins[bus] - 0.2,
                    max(right, x + 0.165), pins[bus] + 0.2)
    return (net_a, p_pins)


def slide(placed, rails):
    """Moves a gate, and every gate after it, right until its stubs find
    room through the rows above, trying each place without drawing."""
    global DRAWING
    held = len(METAL2)
    DRAWING = False
    shift = 0.0
    moved = []
    previous = None
    try:
        for x0, gate in placed:
            while True:
                mark = len(METAL2)
                try:
                    next_previous = draw_gate(x0 + shift, gate, rails, previous)
                    break
                except RuntimeError:
                    del METAL2[mark:]
                    shift += 0.1
                    if x0 + shift + gate_length(gate) > ROW_RIGHT:
                        raise
            moved.append((x0 + shift, gate))
            previous = next_previous
    finally:
        del METAL2[held:]
        DRAWING = True
    return moved


row_top = LINE_Y[CHANNEL_NETS[-1]] - 1.2
for placed in rows:
    n_width = max(gate[5] or 0 for _, gate in placed)
    p_width = max(gate[6] for _, gate in placed)
    p_diff = row_top - 2.12 - p_width
    well_bottom = p_diff - 1.0
    n_diff = well_bottom - 1.3 - n_width
    tap_y = p_diff + p_width + 1.77
    rails = {"n": n_diff, "p": p_diff, "vdd": tap_y}
    placed = slide(placed, rails)

    # supply wells under the vdd rail
    islands = island_wells(placed)
    for left, right in supply_wells(placed, islands):
        box("nwell", left, well_bottom, right, row_top)
        tap_strip("n", left + 0.5, right - 0.5, tap_y)
    box("met1", LINE_LEFT + 0.5, p_diff + p_width + 1.52, VDD_SPINE + 0.3, p_diff + p_width + 2.02)
    square("via1", VDD_SPINE, tap_y, 0.15)

    # Islands, their tap passing under the vdd rail without a contact and
    # down on li to a met1 pad across the PMOS, whose stub goes up to the
    # well's line. The stub stays over the device, because the gaps carry
    # the gate stubs. A well that is the gate's own bus a takes the li
    # straight down to that bus's first contact column instead.
    for left, right, x0, gate in islands:
        net = gate[8]
        box("nwell", left, well_bottom, right, row_top)
        tap_strip("n", x0 - 0.9, right - 0.3, tap_y, rail=False)
        if net == gate[0]:
            box("li", x0 + 0.06, p_diff + gate[6] + 0.98, x0 + 0.23, tap_y)
            continue
        pad_y = p_diff + 1.0
        reach = min(right - ISLAND_RIGHT - x0, 3.0)
        box("li", x0 - 0.9, pad_y - 0.165, x0 - 0.56, tap_y)
        square("mcon", x0 - 0.73, pad_y, 0.17)
        box("met1", x0 - 0.95, pad_y - 0.2, x0 + reach, pad_y + 0.2)
        stub(pad_y - 0.16, LINE_Y[net] + 0.185, (x0, x0 + reach - 0.13),
             [(pad_y, 1), (LINE_Y[net], 2)])

    # substrate taps and rail
    tap_strip("p", LINE_LEFT + 0.5, LINE_RIGHT - 0.5, n_diff - 1.35)
    box("met1", VSS_SPINE - 0.3, n_diff - 1.6, LINE_RIGHT - 0.5, n_diff - 1.1)
    square("via1", VSS_SPINE, n_diff - 1.35, 0.15)

    previous = None
    for x0, gate in placed:
        previous = draw_gate(x0, gate, rails, previous)

    row_bottom = n_diff - 1.645
    row_top = row_bottom - 1.5

# Well lines reach only from their first stub to their last, because
# what they hold to the substrate and the clock lines is taken from the
# input.
for net in WELL_NETS:
    y = LINE_Y[net]
    left, right = min(LANDINGS[y]) - 0.3, max(LANDINGS[y]) + 0.3
    box("met3", left, y - 0.2, right, y + 0.2)
    label("met3", net, left + 0.1, y)

# supply spines
metal2(VSS_SPINE - 0.14, row_bottom + 0.1, VSS_SPINE + 0.14, row_y(-1) + 3.085)
square("via2", VSS_SPINE, row_y(-1) + 2.9, 0.2)
metal2(VDD_SPINE - 0.14, row_bottom + 0.1, VDD_SPINE + 0.14, LINE_Y[CHANNEL_NETS[-1]] - 1.2)
label("met2", "vdd", VDD_SPINE, row_bottom + 1.0)

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print("capacitor_array: %.1f x %.1f um, %d units with %d dummies, %d switch rows"
      % (bounds.width(), bounds.height(), (ROWS + 2) * (COLUMNS + 2),
         (ROWS + 2) * (COLUMNS + 2) - ROWS * COLUMNS
         + sum(1 for value in SLOTS.values() if value == ("vss", "vss")), len(rows)))
