import json
import os

import klayout.db as db

OUTPUT = "build/layout/fvc_core.gds"

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fvc_core")
index = {name: layout.layer(*number) for name, number in {**LAYER, **{f"{k}.text": v for k, v in TEXT.items()}}.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(level, x0, x1, y, width=0.2):
    """Horizontal wire covering vias at x0 and x1, at least 0.8 um long for minimum area."""
    x0, x1 = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    stretch = max(0.0, 0.8 - (x1 - x0)) / 2
    rect(METAL[level], x0 - stretch, y - width / 2, x1 + stretch, y + width / 2)


def vwire(level, x, y0, y1, width=0.2):
    rect(METAL[level], x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def label(level, text, x, y):
    top.shapes(index[f"{METAL[level]}.text"]).insert(db.Text(text, um(x), um(y)))


def vias(x, y, low, high):
    """Via stack from Metal{low} to Metal{high} with 0.19 um cuts and minimum-area pads."""
    for level in range(low, high):
        square(f"Via{level}", x, y, 0.19)
    for level in range(low, high + 1):
        square(METAL[level], x, y, 0.29 if level in (low, high) else 0.38)


def topvia(x, y):
    """TopVia1 on a Metal5 pad. The caller draws the TopMetal1 around it."""
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.62)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if key in "wl" else str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


# TRANSISTORS
# Nets are drain, gate and source as in spice/fvc_core.spice. Bodies are VDD (PMOS) and VSS (NMOS).
PMOS = [
    ("XMDP", "p1d PHSB VDD", 0.3, 0.13),
    ("XMRP", "PHSDB p1d VDD", 0.6, 0.13),
    ("XMG1P", "SG PHSB VDD", 1, 0.13),
    ("XMG2P", "SG PHSDB VDD", 1, 0.13),
    ("XMGIP", "SGB SG VDD", 2, 0.13),
    ("XMSP", "ct SGB VH", 4.8, 0.13),
    ("XM1P", "VCAP PH1B ct", 2, 0.13),
    ("XMIP", "VCAP PRE IIN", 2, 0.13),
]
NMOS = [
    ("XMIN", "VCAP PREB IIN", 1, 0.13),
    ("XM1N", "VCAP PH1 ct", 1, 0.13),
    ("XM2", "ct PH2 VSS", 1, 0.13),
    ("XMSN", "ct SG VH", 6, 0.13),
    ("XMSDN", "VH SGB VH", 1.2, 0.13),
    ("XMPH", "VH PRE VREF", 0.3, 0.5),
    ("XMPV", "VCAP PRE VREF", 0.3, 0.5),
    ("XMDS", "IIN PRE dmp", 0.5, 0.13),
    ("XMDD", "dmp dmp VSS", 1, 1),
    ("XMG1N", "SG PHSDB ng1", 2, 0.13),
    ("XMG2N", "ng1 PHSB VSS", 2, 0.13),
    ("XMGIN", "SGB SG VSS", 1, 0.13),
    ("XMRN", "PHSDB p1d VSS", 0.3, 0.13),
    ("XMDN", "p1d PHSB VSS", 0.3, 1.1),
]
# bank switches, bit k on the bottom plates of bit k
SWITCHES = [
    ("XMB0", "b0 CS0 VSS", 0.3),
    ("XMB1", "b1 CS1 VSS", 0.3),
    ("XMB2", "b2 CS2 VSS", 0.3),
    ("XMB3", "b3 CS3 VSS", 0.3),
    ("XMB4", "b4 CS4 VSS", 0.3),
    ("XMB5", "b5 CS5 VSS", 0.5),
    ("XMB6", "b6 CS6 VSS", 1),
]
# VH is placed between the supply tracks, which run the whole length of ct, VH and VCAP. Side by
# side, ct and VH coupled 6 fF, and still 3 fF with VDD only partly between them (F54).
TRACKS = ["ct", "VSS", "VH", "VDD", "VCAP", "VREF", "IIN", "PRE", "PREB", "PH1", "PH1B", "PH2", "PHSB", "SG", "SGB", "PHSDB", "p1d", "ng1", "dmp"]
GAP = 0.3  # between diffusions of neighbours
TRACK_PITCH = 0.5
ROW_Y = -8.4  # diffusion bottom of the row (y = 0 at the bottom of C_S and the bank)
TALLEST = max(w for _, _, w, _ in PMOS + NMOS)

terminals = {}  # net: [(x, y, level)], level 2 for a drain or source via, 4 for a gate stack


def mos(kind, w, l, x, y, gate_up=True):
    """One device with Via1 on both diffusions at one end and its gate pad at the other."""
    pcell(kind, x, y, w=w, l=l, ng=1)
    left, right, xg = x + 0.15, x + 0.53 + l, x + 0.34 + l / 2
    end = y if gate_up else y + w - 0.29
    for xs in (left, right):
        rect("Metal1", xs - 0.155, end - 0.01, xs + 0.155, end + 0.30)
        square("Via1", xs, end + 0.145, 0.19)
    yg = y + w + 0.40 if gate_up else y - 0.40
    edge = y + w if gate_up else y
    if l < 0.3:
        rect("GatPoly", x + 0.34, edge, x + 0.34 + l, yg)
        square("GatPoly", xg, yg, 0.30)
    else:
        rect("GatPoly", x + 0.34, edge, x + 0.34 + l, yg + (0.15 if gate_up else -0.15))
    square("Cont", xg, yg, 0.16)
    square("Metal1", xg, yg, 0.31)
    return (left, end + 0.145), (right, end + 0.145), (xg, yg)


def tap(kind, x0, x1, y):
    """Row of contacts on Activ, kind 'p' in the substrate or 'n' in the n-well."""
    rect("Activ", x0, y, x1, y + 0.36)
    count = int((x1 - x0 - 0.14 + 0.18) / 0.34)
    start = (x0 + x1) / 2 - (count * 0.34 - 0.18) / 2
    for n in range(count):
        rect("Cont", start + n * 0.34, y + 0.10, start + n * 0.34 + 0.16, y + 0.26)
    rect("Metal1", x0 + 0.02, y + 0.03, x1 - 0.02, y + 0.33)
    if kind == "p":
        rect("pSD", x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.54)


# ROW OF TRANSISTORS
# The row is placed under C_S with drain and source vias at the bottom and gate pads on top. Every
# terminal drops to its net's Metal3 track in the channel below, in Metal2 from a diffusion and in
# Metal4 from a gate.
def row(kind, devices, x):
    """Devices side by side from x, returning where the last one ends."""
    for name, nets, w, l in devices:
        drain, gate, source = nets.split()
        (xd, yd), (xs, ys), (xg, yg) = mos(kind, w, l, x, ROW_Y)
        vias(xg, yg, 1, 4)
        for net, point in ((drain, (xd, yd, 2)), (source, (xs, ys, 2)), (gate, (xg, yg, 4))):
            terminals.setdefault(net, []).append(point)
        x += 0.68 + l + GAP
    return x - GAP


row_start = -36.0
tap_y = ROW_Y + TALLEST + 0.9
pmos_end = row("pmos", PMOS, row_start)
rect("NWell", row_start - 1.1, ROW_Y - 0.5, pmos_end + 0.5, tap_y + 0.9)
tap("n", row_start - 0.8, pmos_end, tap_y)
nmos_start = pmos_end + 1.3
row_end = row("nmos", NMOS, nmos_start)
tap("p", nmos_start, row_end + 0.8, tap_y)

# taps to the supply tracks, outside the row
square("Via1", row_start - 0.55, tap_y + 0.18, 0.19)
terminals["VDD"].append((row_start - 0.55, tap_y + 0.18, 2))
square("Via1", row_end + 0.55, tap_y + 0.18, 0.19)
terminals["VSS"].append((row_end + 0.55, tap_y + 0.18, 2))

# CAPACITORS
# C_S is placed left of the bank, bottom plate on VSS, top plate in one TopMetal1 sheet with the bank
BANK_X, BANK_Y, PITCH = 0.0, 0.0, 4.85  # lower left dummy MIM of the bank, unit pitch
UNIT = 2.45
CS_SIZE, CL_SIZE, CH_SIZE, CD_SIZE = 29.6, 25.8, 12.85, 3.0  # C_S as spice/fvc_core.spice gives it
MARGIN = 0.6 + (PITCH - UNIT - 1.2) / 2  # from a MIM's edge to the middle of the mesh line beside it
HOLE = 0.5  # Metal5 space from a unit's plate to the ct mesh (0.24 um added 3 fF a unit)
FRAME = 0.4

frame_left = BANK_X - MARGIN - FRAME
cs_x = frame_left - 0.6 - 0.6 - CS_SIZE  # wide Metal5 keeps 0.6 um from other Metal5
pcell("cmim", cs_x, BANK_Y, w=CS_SIZE, l=CS_SIZE)

# C_L over the transistor row, its bottom plate joined to C_S's
vcap_x, vcap_y = row_end + 1.3, ROW_Y - 2.0  # C_L's top plate leaves through a via stack here
# TopMetal1 1.64 um below the ct sheet, Metal5 0.6 um clear of the VCAP stack
cl_x, cl_top = min(cs_x, vcap_x - 0.31 - 1.2 - CL_SIZE), BANK_Y - 1.71
pcell("cmim", cl_x, cl_top - CL_SIZE, w=CL_SIZE, l=CL_SIZE)
rect("Metal5", cl_x - 0.6, cl_top + 0.5, cl_x + CL_SIZE + 0.6, BANK_Y - 0.5)

# bottom plates of C_S and C_L to the VSS track, right of the row
vss_drop_x = row_end + 2.3
vias(vss_drop_x, BANK_Y - 0.3, 4, 5)
terminals["VSS"].append((vss_drop_x, BANK_Y - 0.3, 4))

# VCAP by a TopMetal1 arm to a Metal5 island right of C_L, then down in Metal4
rect("TopMetal1", cl_x + CL_SIZE - 1.0, vcap_y - 0.9, vcap_x + 0.9, vcap_y + 0.9)
topvia(vcap_x, vcap_y)
vias(vcap_x, vcap_y, 4, 5)
terminals["VCAP"].append((vcap_x, vcap_y, 4))

# BANK
# 16 columns of 8 units are placed inside a ring of dummies. Columns of bits 6, 5 and 4 are mirrored
# pairs about the centre, with bit 4 in the middle to keep its bus short. Bit 3 has a column of its
# own, and bits 2, 1 and 0 share the last with one dummy.
COLUMNS = [6, 5, 6, 6, 5, 6, 3, 4, 4, None, 6, 5, 6, 6, 5, 6]
SHARED = [0, 2, 1, 2, 2, 1, 2, None]  # column None from the bottom, dummy on top where no line runs under it
SHARED_LINE = {0: 0.0, 1: -0.7, 2: 0.7}  # x of each bit's Metal4 line under that column, from its centre
SHARED_DROP = {0: 0.0, 1: -1.5, 2: 1.5}  # the same below the bank, at their switches
RING_COLUMNS, RING_ROWS = len(COLUMNS) + 2, len(SHARED) + 2


def bit_at(column, row):
    bit = COLUMNS[column]
    return SHARED[row] if bit is None else bit


def centre(slot_x, slot_y):
    return BANK_X + slot_x * PITCH + UNIT / 2, BANK_Y + slot_y * PITCH + UNIT / 2


# Every slot holds a kit MIM. An active unit's bottom plate is its bit's, a dummy's is the ct mesh.
mesh = db.Region(db.Box(um(frame_left), um(BANK_Y - MARGIN - FRAME),
                        um(BANK_X + (RING_COLUMNS - 1) * PITCH + UNIT + MARGIN + FRAME),
                        um(BANK_Y + (RING_ROWS - 1) * PITCH + UNIT + MARGIN + FRAME)))
for slot_x in range(RING_COLUMNS):
    for slot_y in range(RING_ROWS):
        pcell("cmim", BANK_X + slot_x * PITCH, BANK_Y + slot_y * PITCH, w=UNIT, l=UNIT)
        column, row = slot_x - 1, slot_y - 1
        if 0 <= column < len(COLUMNS) and 0 <= row < len(SHARED) and bit_at(column, row) is not None:
            x0, y0 = BANK_X + slot_x * PITCH - 0.6 - HOLE, BANK_Y + slot_y * PITCH - 0.6 - HOLE
            size = UNIT + 1.2 + 2 * HOLE
            mesh -= db.Region(db.Box(um(x0), um(y0), um(x0 + size), um(y0 + size)))
top.shapes(index["Metal5"]).insert(mesh)

# ct sheet in TopMetal1 over C_S, bank and frame, tied to the frame by TopVia1
sheet_right = BANK_X + (RING_COLUMNS - 1) * PITCH + UNIT + MARGIN + FRAME + 0.4
sheet_top = BANK_Y + (RING_ROWS - 1) * PITCH + UNIT + MARGIN + FRAME + 0.4
frame_bottom = BANK_Y - MARGIN - FRAME
rect("TopMetal1", cs_x - 0.035, BANK_Y - 0.035, frame_left, BANK_Y + CS_SIZE + 0.035)
rect("TopMetal1", cs_x + CS_SIZE - 1.0, frame_bottom - 0.4, sheet_right, sheet_top)
for slot_y in range(0, RING_ROWS, 3):
    topvia(frame_left + 0.31, BANK_Y + slot_y * PITCH + UNIT / 2)
    topvia(sheet_right - 0.71, BANK_Y + slot_y * PITCH + UNIT / 2)
for slot_x in range(0, RING_COLUMNS, 3):
    topvia(BANK_X + slot_x * PITCH + UNIT / 2, frame_bottom + 0.31)
    topvia(BANK_X + slot_x * PITCH + UNIT / 2, sheet_top - 0.71)

# ct from the frame's lower left corner down to its track
ct_drop_x = frame_left + 0.31
vias(ct_drop_x, frame_bottom + 0.31, 4, 5)
terminals["ct"].append((ct_drop_x, frame_bottom + 0.31, 4))

# BOTTOM PLATES
# Each unit has a Via4 into a Metal4 line under its column. Bit 6's bus is placed beside the
# switches' VSS line and bit 4's nearest the bank, so that each bit's wiring capacitance to VSS stays
# near its weight, because an unselected bit adds that capacitance to C_S.
BUS_Y = {4: frame_bottom - 0.8, 5: frame_bottom - 3.8, 6: frame_bottom - 6.8}
SWITCH_VSS_Y = frame_bottom - 8.6
bank_lines = {}  # bit: [x] of the Metal4 lines that leave the bank downwards
for column, bit in enumerate(COLUMNS):
    cx, _ = centre(column + 1, 1)
    if bit is None:
        for row, shared_bit in enumerate(SHARED):
            if shared_bit is not None:
                square("Via4", cx + SHARED_LINE[shared_bit], centre(column + 1, row + 1)[1], 0.19)
        for shared_bit, offset in SHARED_LINE.items():
            highest = max(row for row, each in enumerate(SHARED) if each == shared_bit)
            jog = frame_bottom - 0.3
            vwire(4, cx + offset, centre(column + 1, highest + 1)[1] + 0.15, jog - 0.1)
            if SHARED_DROP[shared_bit] != offset:
                hwire(4, cx + offset, cx + SHARED_DROP[shared_bit], jog)
            vwire(4, cx + SHARED_DROP[shared_bit], jog + 0.1, SWITCH_VSS_Y + 0.6)
            bank_lines.setdefault(shared_bit, []).append(cx + SHARED_DROP[shared_bit])
        continue
    for row in range(len(SHARED)):
        square("Via4", cx, centre(column + 1, row + 1)[1], 0.19)
    bottom = BUS_Y[bit] - 0.15 if bit in BUS_Y else SWITCH_VSS_Y + 0.6
    vwire(4, cx, centre(column + 1, len(SHARED))[1] + 0.15, bottom)
    if bit in BUS_Y:
        square("Via3", cx, BUS_Y[bit], 0.19)
    bank_lines.setdefault(bit, []).append(cx)

# Metal4 ct lines between the columns keep each column's line from coupling to the next
for slot_x in range(1, RING_COLUMNS):
    x = BANK_X + slot_x * PITCH - (PITCH - UNIT) / 2
    vwire(4, x, BANK_Y + PITCH - (PITCH - UNIT) / 2 - 0.145, BANK_Y + (RING_ROWS - 1) * PITCH - (PITCH - UNIT) / 2 + 0.145)
    for slot_y in range(1, RING_ROWS):
        square("Via4", x, BANK_Y + slot_y * PITCH - (PITCH - UNIT) / 2, 0.19)

# buses of bits 4, 5 and 6 in Metal3, 3 um apart so that they barely couple
for bit, y in BUS_Y.items():
    hwire(3, min(bank_lines[bit]), max(bank_lines[bit]), y, 0.3)

# BANK SWITCHES
# one row under the buses, gates below with the CS ports
shared_x = centre(COLUMNS.index(None) + 1, 1)[0]
switch_drain_x = {0: bank_lines[0][0], 1: bank_lines[1][0], 2: bank_lines[2][0], 3: bank_lines[3][0],
                  4: sum(bank_lines[4]) / 2, 5: shared_x + 3.0, 6: shared_x + 4.4}
switch_top = SWITCH_VSS_Y - 0.6
switch_bottom = switch_top
for name, nets, w in SWITCHES:
    drain, gate, source = nets.split()
    bit = int(drain[1:])
    (xd, yd), (xs, ys), (xg, yg) = mos("nmos", w, 0.13, switch_drain_x[bit] - 0.15, switch_top - w, gate_up=False)
    vwire(2, xs, ys - 0.145, SWITCH_VSS_Y + 0.145)
    square("Via2", xs, SWITCH_VSS_Y, 0.19)
    if bit in BUS_Y:
        vwire(2, xd, yd - 0.145, BUS_Y[bit] + 0.145)
        square("Via2", xd, BUS_Y[bit], 0.19)
    else:
        vwire(2, xd, yd - 0.145, SWITCH_VSS_Y + 0.6)
        vias(xd, SWITCH_VSS_Y + 0.6, 2, 4)
    label(1, gate, xg, yg)
    switch_bottom = min(switch_bottom, switch_top - w)
switch_left = min(switch_drain_x.values()) - 0.9
switch_right = max(switch_drain_x.values()) + 0.9
switch_tap_y = switch_bottom - 1.3
tap("p", switch_left, switch_right + 0.6, switch_tap_y)
vwire(2, switch_right + 0.35, switch_tap_y + 0.035, SWITCH_VSS_Y + 0.145)
square("Via1", switch_right + 0.35, switch_tap_y + 0.18, 0.19)
square("Via2", switch_right + 0.35, SWITCH_VSS_Y, 0.19)

# their VSS line, joined to the VSS track left of the bank
vss_join_x = BANK_X + 1.2  # right of the VH drop, since this line runs at the height of the channel
hwire(3, vss_join_x, switch_right + 0.35, SWITCH_VSS_Y)
square("Via2", vss_join_x, SWITCH_VSS_Y, 0.19)
terminals["VSS"].append((vss_join_x, SWITCH_VSS_Y, 2))

# C_H and the delay MIM under the bank switches, bottom plates joined, top plates by arms to the left
ch_x, ch_top = BANK_X + 2.0, switch_tap_y - 1.2
pcell("cmim", ch_x, ch_top - CH_SIZE, w=CH_SIZE, l=CH_SIZE)
cd_x = ch_x + CH_SIZE + 2.5
pcell("cmim", cd_x, ch_top - CD_SIZE, w=CD_SIZE, l=CD_SIZE)
rect("Metal5", ch_x + CH_SIZE, ch_top - CD_SIZE - 0.6, cd_x, ch_top + 0.6)
vh_x, vh_y = ch_x - 1.45, ch_top - 3.0
rect("TopMetal1", vh_x - 0.9, vh_y - 0.9, ch_x + 1.0, vh_y + 0.9)
topvia(vh_x, vh_y)
vias(vh_x, vh_y, 4, 5)
terminals["VH"].append((vh_x, vh_y, 4))
p1d_x, p1d_y = cd_x + CD_SIZE + 1.45, ch_top - CD_SIZE / 2
rect("TopMetal1", cd_x + CD_SIZE - 1.0, p1d_y - 0.9, p1d_x + 0.9, p1d_y + 0.9)
topvia(p1d_x, p1d_y)
vias(p1d_x, p1d_y, 4, 5)
terminals["p1d"].append((p1d_x, p1d_y, 4))
ch_vss_x = ch_x + CH_SIZE / 2
vias(ch_vss_x, ch_top + 0.3, 4, 5)
terminals["VSS"].append((ch_vss_x, ch_top + 0.3, 4))

# CHANNEL
# one Metal3 track per net, with Via2 or Via3 under each drop
SHIELDS = ("VSS", "VDD")
for number, net in enumerate(TRACKS):
    y = ROW_Y - 0.6 - number * TRACK_PITCH
    points = terminals[net]
    xs = [px for px, _, _ in points]
    if net in SHIELDS:
        xs += [px for each in ("ct", "VH", "VCAP") for px, _, _ in terminals[each]]
    hwire(3, min(xs), max(xs), y)
    for px, py, level in points:
        if level == 2:
            vwire(2, px, py + (0.145 if py > y else -0.145), y + (-0.145 if py > y else 0.145))
            square("Via2", px, y, 0.19)
        else:
            vwire(4, px, py + (0.145 if py > y else -0.145), y + (-0.145 if py > y else 0.145))
            square("Via3", px, y, 0.19)
    label(3, net, min(xs), y)

# PH2B and PHS, ports that no device uses
for number, net in enumerate(["PH2B", "PHS"]):
    y = ROW_Y - 0.6 - (len(TRACKS) + number) * TRACK_PITCH - 0.4
    hwire(3, row_start, row_start + 1.0, y)
    label(3, net, row_start, y)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

# drawn area for the area figure
box = top.dbbox()
with open(OUTPUT.replace(".gds", ".json"), "w") as handle:
    json.dump({"cell": "fvc_core", "width_um": box.width(), "height_um": box.height(), "area_um2": box.area()}, handle)
    handle.write("\n")
print(f"fvc_core: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {top.dbbox().area():.0f} um2 -> {OUTPUT}")
