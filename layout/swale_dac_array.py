# ------------------------------------------------------------------------------
# swale_dac_array.py  common-centroid DAC unit array from the kit's PCells
# ------------------------------------------------------------------------------

import math

import klayout.db as db

BITS       = 8
REFERENCE  = 8
COLUMNS    = 16
ROWS       = 17
PITCH_X    = 12.2
PITCH_Y    = 11.4

# Rail centres in a unit, bottom to top
RAILS = {"vbn": 8.5, "vbc": 9.1, "vss": 9.7, "vdd": 10.3, "iout": 10.9}
RAIL_WIDTH = 0.3

# Switch gate stubs, and the bit-line tracks they reach
ON_Y        = 7.04
OFF_Y       = 7.64
TRACK_X     = 0.6
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.2

# Edge buses and rail straps
BUS_Y       = -0.8
BUS_PITCH   = 0.6
STRAP_PITCH = 0.8
STRAP_WIDTH = 0.4

# Via halves, and metal landings with the 0.05 um end cap
VIA_HALF  = 0.095
LAND_HALF = 0.145
PAD_HALF  = 0.15

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(number, datatype=0):
    return layout.layer(number, datatype)


POLY   = layer(5)
CONT   = layer(6)
METAL1 = layer(8)
VIA1   = layer(19)
METAL2 = layer(10)
VIA2   = layer(29)
METAL3 = layer(30)
TGO    = layer(44)
PIN    = {METAL2: layer(10, 2), METAL3: layer(30, 2)}
TEXT   = {METAL2: layer(10, 25), METAL3: layer(30, 25)}


def box(cell, target, x1, y1, x2, y2):
    cell.shapes(target).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, target, x, y, half):
    box(cell, target, x - half, y - half, x + half, y + half)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


# ==============================================================================
# Devices
# ==============================================================================

source  = layout.create_cell("nmosHV", "SG13_dev", {"w": "5u", "l": "10u", "ng": 1})
cascode = layout.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "1u", "ng": 1})
switch  = layout.create_cell("nmosHV", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": 1})
tie     = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# Device origins in a unit (lower left of the active area)
SOURCE_AT  = (1.2, 0.0)
OFF_AT     = (7.04, 5.8)
ON_AT      = (8.62, 5.8)
CASCODE_AT = (10.2, 5.8)
TIE_AT     = (0.12, 0.0)

# ==============================================================================
# Unit stack
# ==============================================================================
# Terminals are (x centre, y where the riser starts, riser width): the PCells'
# source and drain strips, and the drawn gate contacts.

TERMINALS = {
    "source_s":  (1.35,  4.9,  0.21),
    "source_g":  (2.35,  5.15, 0.30),
    "off_d":     (7.19,  6.7,  0.21),
    "off_g":     (7.63,  7.49, 0.30),
    "nc":        (8.07,  6.7,  0.21),
    "on_g":      (9.21,  6.89, 0.30),
    "on_d":      (9.65,  6.7,  0.21),
    "cascode_g": (11.04, 7.89, 0.30),
    "ns":        (11.73, 7.7,  0.21),
}

# Gate contacts: centre height, and the gate edge the poly tab grows from
GATES = {
    "source_g":  (5.30,  5.0),
    "off_g":     (OFF_Y, 6.8),
    "on_g":      (ON_Y,  6.8),
    "cascode_g": (8.04,  7.8),
}


def gate_contact(cell, terminal):
    x = TERMINALS[terminal][0]
    y, edge = GATES[terminal]
    box(cell, POLY, x - PAD_HALF, edge, x + PAD_HALF, y + PAD_HALF)
    square(cell, CONT, x, y, 0.08)
    square(cell, METAL1, x, y, PAD_HALF)


def stack(name):
    cell = layout.create_cell(name)
    place(cell, source, *SOURCE_AT)
    place(cell, switch, *OFF_AT)
    place(cell, switch, *ON_AT)
    place(cell, cascode, *CASCODE_AT)
    place(cell, tie, *TIE_AT)

    for terminal in GATES:
        gate_contact(cell, terminal)

    # tie to source
    box(cell, METAL1, 0.26, 0.14, 1.43, 0.64)

    # ns: source drain up to the cascode source
    box(cell, METAL1, 11.65, 5.0, 11.81, 5.8)

    # nc: cascode drain and both switch sources, joined under the switches
    box(cell, METAL1, 7.99, 5.26, 10.43, 5.44)
    for left in (7.99, 8.69, 10.27):
        box(cell, METAL1, left, 5.26, left + 0.16, 5.8)
    return cell


def riser(cell, terminal, rail):
    x, bottom, width = TERMINALS[terminal]
    y = RAILS[rail]
    box(cell, METAL1, x - width / 2, bottom, x + width / 2, y + LAND_HALF)
    square(cell, VIA1, x, y, VIA_HALF)


def gate_via(cell, terminal):
    x, y = TERMINALS[terminal][0], GATES[terminal][0]
    square(cell, VIA1, x, y, VIA_HALF)
    square(cell, METAL2, x, y, PAD_HALF)


def unit(name, wiring):
    cell = stack(name)
    for terminal, rail in wiring.items():
        riser(cell, terminal, rail)
    return cell


COMMON = {"source_s": "vss", "source_g": "vbn", "off_d": "vdd", "cascode_g": "vbc"}

code = unit("dac_unit", COMMON | {"on_d": "iout"})
gate_via(code, "on_g")
gate_via(code, "off_g")

reference = unit("dac_reference", COMMON | {"on_d": "vbn", "on_g": "vdd", "off_g": "vss"})

# Every terminal of a dummy goes to vss; nc and ns need their own risers.
dummy = unit("dac_dummy", {terminal: "vss" for terminal in TERMINALS})

# ==============================================================================
# Placement
# ==============================================================================
# The inner grid is filled in pairs (row, column) and its mirror through the
# centre. Pairs nearest the centre go first: the reference leg, then bit 0
# with a dummy, then bits 1 to 7, each taking the next pair when it lags its
# share most; the outermost pairs are dummies.


def mirror(position):
    row, column = position
    return ROWS - 1 - row, COLUMNS - 1 - column


def radius(position):
    row, column = position
    dx = (column - (COLUMNS - 1) / 2) * PITCH_X
    dy = (row - (ROWS - 1) / 2) * PITCH_Y
    return round(math.hypot(dx, dy), 6), math.atan2(dy, dx)


halves = sorted((position for position in ((r, c) for r in range(ROWS) for c in range(COLUMNS))
                 if position < mirror(position)), key=radius)

pairs = {bit: 2 ** (bit - 1) for bit in range(1, BITS)}
shares = sum(pairs.values())
taken = dict.fromkeys(pairs, 0)
order = ["reference"] * (REFERENCE // 2) + [(0, "dummy")]
for step in range(shares):
    bit = max(pairs, key=lambda b: ((step + 1) * pairs[b] / shares - taken[b], b))
    taken[bit] += 1
    order.append(bit)
order += ["dummy"] * (len(halves) - len(order))

grid = {}
for position, kind in zip(halves, order):
    first, second = kind if isinstance(kind, tuple) else (kind, kind)
    grid[position] = first
    grid[mirror(position)] = second

# ==============================================================================
# Array
# ==============================================================================

top = layout.create_cell("swale_dac_array")
cells = {"reference": reference, "dummy": dummy}
right = (COLUMNS + 2) * PITCH_X
tracks = {}

for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        kind = grid.get((row, column), "dummy")
        x, y = (column + 1) * PITCH_X, (row + 1) * PITCH_Y
        place(top, cells.get(kind, code), x, y)
        if kind in cells:
            continue

        # switch gate stubs to the bit-line tracks
        for slot, stub_y, gate in ((kind, ON_Y, "on_g"), (BITS + kind, OFF_Y, "off_g")):
            track = x + TRACK_X + slot * TRACK_PITCH
            box(top, METAL2, track - LAND_HALF, y + stub_y - PAD_HALF, x + TERMINALS[gate][0], y + stub_y + PAD_HALF)
            square(top, VIA2, track, y + stub_y, VIA_HALF)
            tracks[track, slot] = max(tracks.get((track, slot), 0.0), y + stub_y)

# Bit-line tracks down to the edge buses
for (track, slot), highest in tracks.items():
    bus = BUS_Y - slot * BUS_PITCH
    box(top, METAL3, track - TRACK_WIDTH / 2, bus - LAND_HALF, track + TRACK_WIDTH / 2, highest + LAND_HALF)
    square(top, VIA2, track, bus, VIA_HALF)

for slot in range(2 * BITS):
    bus = BUS_Y - slot * BUS_PITCH
    box(top, METAL2, 0.0, bus - PAD_HALF, right, bus + PAD_HALF)

# Row rails, joined by straps left of the array
straps = {net: -1.0 - index * STRAP_PITCH for index, net in enumerate(RAILS)}
for row in range(ROWS + 2):
    for net, rail in RAILS.items():
        y = row * PITCH_Y + rail
        box(top, METAL2, min(straps.values()) - 0.3, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2)
        square(top, VIA2, straps[net], y, VIA_HALF)

for net, x in straps.items():
    low, high = RAILS[net] - 0.2, (ROWS + 1) * PITCH_Y + RAILS[net] + 0.2
    box(top, METAL3, x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)

# One thick-oxide region over the whole array. Each tie sits 0.03 um from its
# source's own oxide edge, against 0.27 um in TGO.b, so the ties go inside too.
box(top, TGO, -0.3, -0.6, right, (ROWS + 1) * PITCH_Y + 8.4)

# ==============================================================================
# Ports
# ==============================================================================


def port(name, metal, x1, y1, x2, y2):
    box(top, PIN[metal], x1, y1, x2, y2)
    top.shapes(TEXT[metal]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


for slot in range(2 * BITS):
    bus = BUS_Y - slot * BUS_PITCH
    name = f"b{slot}" if slot < BITS else f"bb{slot - BITS}"
    port(name, METAL2, 0.0, bus - PAD_HALF, 0.6, bus + PAD_HALF)

for net, x in straps.items():
    low = RAILS[net] - 0.2
    port(net, METAL3, x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, low + 0.6)

layout.write(out)
