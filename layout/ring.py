import json
import os
import re

import klayout.db as db

SCHEMATIC = "spice/ring.spice"
OUTPUT = "build/layout/ring.gds"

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
top = layout.create_cell("ring")
index = {name: layout.layer(*number) for name, number in {**LAYER, **{f"{k}.text": v for k, v in TEXT.items()}}.items()}

# Device sizes come from the schematic, so that a resized device is redrawn as LVS expects.
SIZE, NETS = {}, {}
with open(SCHEMATIC) as handle:
    for line in handle:
        if line.startswith("X"):
            fields = line.split()
            NETS[fields[0]] = [field for field in fields[1:] if "=" not in field]
            SIZE[fields[0]] = {key: float(value.rstrip("u")) for key, value in re.findall(r"(\w+)=([\d.]+)u?", line)}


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
    """Vertical wire covering vias at y0 and y1."""
    rect(METAL[level], x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def label(level, text, x, y):
    top.shapes(index[f"{METAL[level]}.text"]).insert(db.Text(text, um(x), um(y)))


def vias(x, y, low, high):
    """Via stack from Metal{low} to Metal{high} with 0.19 um cuts and minimum-area pads."""
    for level in range(low, high):
        square(f"Via{level}", x, y, 0.19)
    for level in range(low, high + 1):
        square(METAL[level], x, y, 0.29 if level in (low, high) else 0.38)


def topvia(x, y):
    """TopVia1 on a Metal5 pad under a TopMetal1 pad."""
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.62)
    square("TopMetal1", x, y, 1.64)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if key in "wl" else str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))
    return cell


def mim(name, x, y):
    size = SIZE[name]
    pcell("cmim", x, y, w=size["w"], l=size["l"])
    return size["w"]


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


def stack(x, y):
    """Via1 and Via2 on a diffusion strip, for a net that joins in Metal3 inside the row."""
    square("Metal1", x, y, 0.31)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.38)
    square("Via2", x, y, 0.19)


# DEVICES
# A device faces the channel of its row: drains get Via1 at the row's channel edge, and the gate bar
# lies on the far side with its contact beside the fingers, or under a long single finger. Sources on
# a supply run through to the rail in Metal1. Strips 0, 2, ... are sources and 1, 3, ... drains.
def shape(name):
    """The kit's PCell for a device of the schematic, with its active and poly boxes and strip offsets."""
    size = SIZE[name]
    kind = "pmos" if NETS[name][4] == "sg13_lv_pmos" else "nmos"
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": str(int(size["ng"]))})
    strips = sorted({(each.bbox().left + each.bbox().right) / 2000 for each in cell.each_shape(index["Metal1"])})
    poly = cell.dbbox_per_layer(index["GatPoly"])
    gate = poly.center().x if size["ng"] == 1 and size["l"] >= 0.5 else strips[-1] + 0.5
    return cell, cell.dbbox_per_layer(index["Activ"]), poly, strips, gate


def mos(name, x, edge, face, source="rail", rail=None, drain="edge", inner=0.6):
    size = SIZE[name]
    cell, active, poly, strips, xg = shape(name)
    strips, xg = [x + each for each in strips], x + xg
    y0 = edge - active.height() if face > 0 else edge
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y0))))
    far = y0 if face > 0 else y0 + active.height()
    poly_end = y0 + (poly.bottom if face > 0 else poly.top)
    y_edge = edge - 0.155 * face
    y_inner = y_edge - inner * face

    yg = far - 0.45 * face
    rect("GatPoly", x + poly.left, yg - 0.15 * face, max(x + poly.right, xg + 0.15), poly_end)
    square("Cont", xg, yg, 0.16)
    square("Metal1", xg, yg, 0.31)

    drains, sources = strips[1::2], strips[0::2]
    for group, how in ((drains, drain), (sources, source)):
        if how == "edge":
            for xs in group:
                rect("Metal1", xs - 0.155, edge - 0.31 * face, xs + 0.155, edge)
                square("Via1", xs, y_edge, 0.19)
            if len(group) > 1:
                rect("Metal2", group[0] - 0.145, y_edge - 0.145, group[-1] + 0.145, y_edge + 0.145)
        elif how == "stack":
            for xs in group:
                square("Metal1", xs, y_inner, 0.31)
                square("Via1", xs, y_inner, 0.19)
                square("Metal2", xs, y_inner, 0.38)
                square("Via2", xs, y_inner, 0.19)
        elif how == "rail":
            for xs in group:
                rect("Metal1", xs - 0.08, far + 0.28 * face, xs + 0.08, rail)
    return {"drains": drains, "sources": sources, "y": y_edge, "inner": y_inner, "gate": (xg, yg),
            "right": max(x + active.right, xg + 0.15)}


terminals = {}  # net: [(x, y, kind)], kind 2, 3 or 4 for a vertical wire in that metal to the net's track
verticals = []  # (level, x, y0, y1, net) of wires that cross the channel, checked below


def terminal(net, x, y, kind):
    terminals.setdefault(net, []).append((x, y, kind))


def drops(name, x):
    """Metal and x of each wire that a device placed at x would drop to the channel."""
    _, _, _, strips, xg = shape(name)
    found = [(2, x + strips[1]), (4, x + xg)]
    return found if NETS[name][2] in ("VDD", "VSS", "VRING") else found + [(2, x + strips[0])]


def clear(name, x, taken):
    """The first x from x on at which the device's drops keep clear of those taken."""
    while any(level == other and abs(x_drop - x_other) < 0.5 for level, x_drop in drops(name, x) for other, x_other in taken):
        x += 0.05
    return x


def place(name, x, edge, face, rail):
    """A device whose drain, gate and any source off the supplies drop to the channel."""
    drain, gate, source = NETS[name][:3]
    on_rail = source in ("VDD", "VSS", "VRING")
    device = mos(name, x, edge, face, "rail" if on_rail else "edge", rail)
    terminal(drain, device["drains"][0], device["y"], 2)
    if not on_rail:
        terminal(source, device["sources"][0], device["y"], 2)
    vias(*device["gate"], 1, 4)
    terminal(gate, *device["gate"], 4)
    return device


# ROWS
# From the bottom: the PMOS row on its n-well taps, the channel, the NMOS row, the VSS taps shared with
# the band switches above them, the switches' gate lines, then a column of MIMs over each stage.
ORDER = [1, 5, 2, 4, 3]  # folded, so that no ring node spans more than two slots
CAPS = {k: [name for name in (f"XC{k}", f"XCZ{k}", f"XCB{k}", f"XCA{k}") if name in SIZE] for k in ORDER}
SWITCH = {"XCZ": "XSZ", "XCB": "XSB", "XCA": "XSA"}
TRACKS = 13
P_EDGE, P_TAP = 3.3, -1.2
TRACK_Y = [P_EDGE + 0.75 + number * 0.5 for number in range(TRACKS)]
N_EDGE = TRACK_Y[-1] + 0.75
VSS_TAP = N_EDGE + 3.3 + 0.84
S_EDGE = VSS_TAP + 0.36 + 0.84 + 3.3
CONTROL = {"BAND0": S_EDGE + 0.75, "BAND1": S_EDGE + 1.25, "BZ": S_EDGE + 1.75}
STACK_Y = S_EDGE + 2.85
COLUMN_Y = STACK_Y + 1.6
MIM_GAP = 2.0
P_RAIL, N_RAIL = P_TAP + 0.2, VSS_TAP + 0.16

slot_x, x = {}, 0.0
for k in ORDER:
    slot_x[k] = x
    x += max(SIZE[name]["w"] for name in CAPS[k]) + MIM_GAP
column_top = COLUMN_Y + max(sum(SIZE[name]["w"] + MIM_GAP for name in CAPS[k]) for k in ORDER) - MIM_GAP

# STAGES
# P and N start at the same x, so that their first drains share the node's column.
columns = {}
columns_net = [f"n{k}" for k in ORDER]
for k in ORDER:
    sx = slot_x[k] + 0.5
    p = mos(f"XP{k}", sx, P_EDGE, 1, "rail", P_RAIL)
    if k == 1:
        n = mos("XN1", sx, N_EDGE, -1, "stack")
        enable_p = mos("XP1E", p["right"] + 0.3, P_EDGE, 1, "rail", P_RAIL)
        enable_n = mos("XN1E", n["right"] + 0.3, N_EDGE, -1, "rail", N_RAIL, drain="stack")
        rect("Metal2", p["drains"][-1], p["y"] - 0.145, enable_p["drains"][0] + 0.145, p["y"] + 0.145)
        x1 = n["sources"] + enable_n["drains"]
        rect("Metal3", x1[0] - 0.19, n["inner"] - 0.145, x1[-1] + 0.19, n["inner"] + 0.145)
        for device in (enable_p, enable_n):
            vias(*device["gate"], 1, 4)
            terminal("ENL", *device["gate"], 4)
    else:
        n = mos(f"XN{k}", sx, N_EDGE, -1, "rail", N_RAIL)
    for device in (p, n):
        vias(*device["gate"], 1, 4)
        terminal(NETS[f"XP{k}"][1], *device["gate"], 4)
    columns[k] = p["drains"][0]
    if k == 3:
        logic_x = max(p["right"], n["right"]) + 0.35

# NODES
# Each node climbs in Metal2 from the PMOS drains through the NMOS drains to a stack under its column,
# whose MIMs share one top plate in TopMetal1. The VSS MIM is lowest, so that band lines pass under it.
control_x = {net: [] for net in CONTROL}
vss_line = {}
for k in ORDER:
    sx, xd = slot_x[k], columns[k]
    vwire(2, xd, P_EDGE - 0.155, STACK_Y)
    verticals.append((2, xd, P_EDGE - 0.155, STACK_Y, f"n{k}"))
    terminal(f"n{k}", xd, None, "via2")
    vias(xd, STACK_Y, 2, 5)
    topvia(xd, STACK_Y)
    rect("TopMetal1", xd - 0.82, STACK_Y, xd + 0.82, COLUMN_Y + 1.0)

    y, switches = COLUMN_Y, 0
    for number, name in enumerate(CAPS[k]):
        width = mim(name, sx + 0.3, y)
        if number:
            rect("TopMetal1", sx + 0.9, y - MIM_GAP - 1.0, sx + 4.9, y + 1.0)
        if name == f"XC{k}":
            xv = vss_line[k] = sx + 0.3 + width - 0.8
            vias(xv, VSS_TAP + 0.18, 1, 4)
            vwire(4, xv, VSS_TAP + 0.18, y + 0.5)
            square("Via4", xv, y + 0.5, 0.19)
        else:
            # band switch under the column, its drain straight up to this MIM's bottom plate
            xl = sx + 3.8 + 1.65 * switches
            switch_name = SWITCH[name[:3]] + str(k)
            switch = mos(switch_name, xl - 0.66, S_EDGE, 1, "rail", N_RAIL)
            vias(xl, switch["y"], 1, 4)
            vwire(4, xl, switch["y"], y + 0.5)
            square("Via4", xl, y + 0.5, 0.19)
            net = NETS[switch_name][1]
            xg, yg = switch["gate"]
            vias(xg, yg, 1, 4)
            vwire(4, xg, yg, CONTROL[net])
            square("Via3", xg, CONTROL[net], 0.19)
            control_x[net].append(xg)
            switches += 1
        y += width + MIM_GAP

# LEVEL RESTORE, ENABLE AND BAND LOGIC
# Right of stage 3, which drives n3. The tap inverter's PMOS stays in the ring's n-well on VRING. The
# NMOS are placed after the PMOS, each moved on until its drops clear theirs.
tap_inverter = place("XPT", logic_x, P_EDGE, 1, P_RAIL)
taken = drops("XPT", logic_x)
vring_right = tap_inverter["right"] + 1.0
vdd_left = vring_right + 1.9
px = vdd_left + 1.0
for name in ("XPL", "XPR", "XPO", "XLP1", "XLP2", "XLP3", "XIP", "XGP", "XZP0", "XZP1", "XZPI"):
    taken += drops(name, px)
    px = place(name, px, P_EDGE, 1, P_RAIL)["right"] + 0.35

# VDD tap to its track, left of the logic PMOS
xv = vdd_left + 0.45
vias(xv, P_TAP + 0.18, 1, 2)
terminal("VDD", xv, P_TAP + 0.18, 2)
taken.append((2, xv))

# BUCKET
# XBS is last in the PMOS row and XBD in the NMOS row under it, below the bucket MIM over the logic. cb
# rises in Metal4 from XBS's drains through XBD's drain to the MIM. XBS's sources reach VRING in
# Metal3 under the logic PMOS, whose gate stacks sit higher.
bucket_s = mos("XBS", px, P_EDGE, 1, "stack", inner=2.6)
xc = bucket_s["drains"][-1]
taken += [(4, xc), (4, bucket_s["gate"][0])]

nx = logic_x
for name in ("XNT", "XNL", "XNR", "XNO", "XLN", "XIN", "XGN", "XZN0", "XZN1", "XZNI"):
    nx = place(name, clear(name, nx, taken), N_EDGE, -1, N_RAIL)["right"] + 0.35
if nx > xc - 0.66:
    raise RuntimeError("ring: the NMOS row runs past the bucket switch")
bucket_d = mos("XBD", xc - 0.66, N_EDGE, -1, "rail", N_RAIL)
vias(xc, bucket_s["y"], 2, 4)
vias(xc, bucket_d["y"], 1, 4)
for device in (bucket_d, bucket_s):
    vias(*device["gate"], 1, 4)
    terminal("G", *device["gate"], 4)
xr = vring_right - 0.4
vias(xr, P_TAP + 0.18, 1, 3)
rect("Metal3", xr - 0.1, P_TAP + 0.035, xr + 0.1, bucket_s["inner"] + 0.145)
rect("Metal3", xr - 0.145, bucket_s["inner"] - 0.145, bucket_s["sources"][-1] + 0.145, bucket_s["inner"] + 0.145)
bucket_y = COLUMN_Y + SIZE["XC3"]["w"] + MIM_GAP
mim("XCB", min(vss_line[3] - 0.5, xc + 2.0 - SIZE["XCB"]["w"]), bucket_y)
vwire(4, xc, bucket_s["y"], bucket_y - 1.6)
verticals.append((4, xc, bucket_s["y"], bucket_y - 1.6, "cb"))
vias(xc, bucket_y - 1.6, 4, 5)
topvia(xc, bucket_y - 1.6)
rect("TopMetal1", xc - 0.82, bucket_y - 1.6, xc + 0.82, bucket_y + 1.0)
vwire(4, vss_line[3], COLUMN_Y + 0.5, bucket_y + 0.5)
square("Via4", vss_line[3], bucket_y + 0.5, 0.19)

# band lines rise from the channel to the switches' gate lines, right of everything
right = max(bucket_s["right"], bucket_d["right"]) + 0.4
for number, net in enumerate(CONTROL):
    xb = right + 0.6 * number
    hwire(3, min(control_x[net]), xb, CONTROL[net])
    square("Via3", xb, CONTROL[net], 0.19)
    terminal(net, xb, CONTROL[net], 4)

# TAPS AND WELLS
tap("n", -3.4, vring_right - 0.3, P_TAP)
rect("NWell", -3.7, P_TAP - 0.24, vring_right, P_EDGE + 0.31)
tap("n", vdd_left + 0.3, px - 0.6, P_TAP)
rect("NWell", vdd_left, P_TAP - 0.95, bucket_s["right"] + 0.4, P_EDGE + 0.31)
tap("p", -0.6, right + 1.5, VSS_TAP)
label(1, "VSS", right + 1.0, VSS_TAP + 0.18)

# SUPPLY
# Left of stage 1, above the channel: the pass PMOS on its degeneration and the supply switch in their
# own VDD n-well, then the VRING decap over them. VRING meets the ring's tap in one Metal2 line.
SUPPLY_Y = N_EDGE
pass_device = mos("XMP", -51.2, SUPPLY_Y, -1, "rail", SUPPLY_Y + 9.95)
rect("Metal1", pass_device["sources"][0] - 0.08, SUPPLY_Y + 9.8, pass_device["sources"][-1] + 0.08, SUPPLY_Y + 10.1)
label(1, "VCNTRL", *pass_device["gate"])
switch = mos("XSW", pass_device["right"] + 0.7, SUPPLY_Y, -1, "edge", drain="stack")
rect("Metal2", pass_device["drains"][-1], SUPPLY_Y + 0.01, switch["sources"][0], SUPPLY_Y + 0.3)
vias(*switch["gate"], 1, 4)
terminal("G", *switch["gate"], 4)
xw = -3.0  # VRING
rect("Metal3", switch["drains"][0] - 0.19, switch["inner"] - 0.145, xw + 0.145, switch["inner"] + 0.145)
square("Via2", xw, switch["inner"], 0.19)
tap("n", -51.2, switch["right"] - 0.3, SUPPLY_Y - 1.2)
rect("NWell", -51.6, SUPPLY_Y - 1.44, switch["right"] + 0.15, SUPPLY_Y + 9.31)
vias(-30.0, SUPPLY_Y - 1.02, 1, 2)
terminal("VDD", -30.0, SUPPLY_Y - 1.02, 2)

# degeneration along the pass PMOS, turned so that its ends meet vs and VDD
resistor_y = SUPPLY_Y + 11.0
pcell("rppd", -22.0, resistor_y, rotation=1, w=SIZE["XRS"]["w"], l=SIZE["XRS"]["l"])
rect("Metal1", -48.43, SUPPLY_Y + 9.8, -48.13, resistor_y + 1.0)
vias(-21.72, resistor_y + 1.65, 1, 3)
terminal("VDD", -21.72, resistor_y + 1.65, 3)

decap_y = column_top - SIZE["XCD"]["w"]
mim("XCD", -60.0, decap_y)
vias(xw, P_TAP + 0.18, 1, 2)
vwire(2, xw, P_TAP + 0.18, decap_y - 1.6)
verticals.append((2, xw, P_TAP + 0.18, decap_y - 1.6, "VRING"))
vias(xw, decap_y - 1.6, 2, 5)
topvia(xw, decap_y - 1.6)
rect("TopMetal1", xw - 0.82, decap_y - 1.6, xw + 0.82, decap_y + 1.0)
square("Via4", -2.0, decap_y + 0.5, 0.19)
vwire(4, -2.0, decap_y + 0.5, VSS_TAP + 0.18)
hwire(4, -2.0, -0.3, VSS_TAP + 0.18)
vias(-0.3, VSS_TAP + 0.18, 1, 4)

# CHANNEL
# One Metal3 track per net, nets that do not overlap sharing a track. The ring nodes take every other
# track next to the PMOS row, and the other nets the tracks beyond, so that the nodes run beside
# neither each other nor a long line.
RING_TRACKS = [0, 2, 4]
tracks = [[] for _ in TRACK_Y]
placed = {}
for net in sorted(terminals, key=lambda each: (each not in columns_net, min(x for x, _, _ in terminals[each]))):
    xs = [x for x, _, _ in terminals[net]]
    span = (min(xs) - 0.6, max(xs) + 0.6)
    allowed = RING_TRACKS if net in columns_net else range(RING_TRACKS[-1] + 2, TRACKS)
    number = next(number for number in allowed if all(span[0] > b or span[1] < a for a, b in tracks[number]))
    tracks[number].append(span)
    placed[net] = TRACK_Y[number]
for net, points in terminals.items():
    y = placed[net]
    hwire(3, min(x for x, _, _ in points), max(x for x, _, _ in points), y)
    for px, py, kind in points:
        if kind == "via2":
            square("Via2", px, y, 0.19)
            continue
        vwire(kind, px, py, y)
        verticals.append((kind, px, py, y, net))
        if kind == 2:
            square("Via2", px, y, 0.19)
        elif kind == 4:
            square("Via3", px, y, 0.19)
for net in ("EN", "RO", "BAND0", "BAND1", "VDD"):
    label(3, net, min(x for x, _, _ in terminals[net]), placed[net])

# Vertical wires of different nets in one metal must keep apart where they overlap.
for number, (level, x, y0, y1, net) in enumerate(verticals):
    for other_level, other_x, other_y0, other_y1, other in verticals[number + 1:]:
        if level == other_level and net != other and abs(x - other_x) < 0.46 \
                and min(y0, y1) < max(other_y0, other_y1) + 0.5 and min(other_y0, other_y1) < max(y0, y1) + 0.5:
            raise RuntimeError(f"ring: Metal{level} of {net} at x = {x:.2f} meets {other} at x = {other_x:.2f}")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

# drawn area for the area figure
box = top.dbbox()
with open(OUTPUT.replace(".gds", ".json"), "w") as handle:
    json.dump({"cell": "ring", "width_um": box.width(), "height_um": box.height(), "area_um2": box.area()}, handle)
    handle.write("\n")
print(f"ring: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2 -> {OUTPUT}")
