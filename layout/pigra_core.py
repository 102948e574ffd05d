#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_core.py : layout of the Brokaw pair, trim and divider
# ----------------------------------------------------------------------------
import os

import klayout.db as db

from shapes import PDK, Canvas

OUTPUT = "build/layout/pigra_core.gds"

# ============================================================================
# Floorplan (um)
# ============================================================================
TILES        = 7
TILE         = 3
SIZE         = TILES * TILE            # active units per side
RING         = SIZE + 2                # with the dummy ring
UNIT_X       = 6.7                     # npn13G2 outline, units abut
UNIT_Y       = 7.11

# Array frame: unit (row, col) sits at (col UNIT_X, row UNIT_Y)
ARRAY_BOTTOM = -3.33
ARRAY_TOP    = (RING - 1) * UNIT_Y + 3.78

# Row tracks, relative to a unit's origin
VB_STRIP     = (-1.60, -1.02)          # Metal1, through the B bars
VB_HOP       = (-1.60, -1.25)          # Metal2, over the dummy column
C2_TRACK     = (1.95, 2.35)            # Metal2
SHIELD       = (3.25, 3.55)            # Metal2 on VSS, Q1 rows only
C1_TRACK     = (4.35, 4.75)            # Metal2
E2_TRACK     = (-0.60, -0.20)          # Metal3, over the emitter pads
E_TRACK      = (0.15, 0.55)            # Metal3

# Spines (Metal4) left of the array, C1 and C2 kept apart
SPINE_W      = 1.0
SPINE_X      = {"C2": -6.35, "VB": -8.85, "E2": -11.35, "E": -13.85, "C1": -16.35}

# Resistor rows
RES_W        = 2.0
RES_L        = 13.8
RES_PITCH    = 2.85
R1_UNITS     = 3
R2_UNITS     = 11
RT_UNITS     = 19
RB_UNITS     = 43
ROW_A_X      = -19.0                   # divider
ROW_A_Y      = -23.5
ROW_B_X      = -19.0                   # R1 and R2
ROW_B_Y      = ROW_A_Y - 22.8
JUMP_TRACK   = 0.8                     # Metal1 jumper offset beyond a plate
BUS_GAP      = 1.4                     # Metal3 bus offset beyond a plate
BUS_W        = 0.6

# Trim segments and switches, right of R1 and R2
TRIM_W       = 4.0
TRIM         = [("RS4", 9.6), ("RS2", 4.8), ("RS1", 2.4)]
TRIM_X       = 28.0
TRIM_PITCH   = 5.6
SWITCH_X     = 46.0
SWITCH_PITCH = 7.0
S4_LINE      = ROW_B_Y + 11.0          # Metal2
S2_LINE      = ROW_B_Y + 12.5

# CF and the OUT riser
CF_SIDE      = 48.0
CF_X         = 108.0
CF_Y         = ROW_A_Y - 7.1 - CF_SIDE
OUT_X        = 160.0

# Tie ring (P+ on Metal1, VSS) and tie rows
TIE_W        = 1.0
RING_LEFT    = -21.5
RING_RIGHT   = 165.5
RING_TOP     = ARRAY_TOP + 1.5 + TIE_W
RING_BOTTOM  = CF_Y - 3.6
TIE_ROWS     = [ARRAY_BOTTOM - 2.5, ROW_A_Y - 5.5]

PORTS        = ["C1", "VB", "C2", "VSS", "T2", "T1", "T0", "OUT"]

# ============================================================================
# Canvas
# ============================================================================
canvas = Canvas("pigra_core")
layout, top = canvas.layout, canvas.top
rect, cuts, stack, place, device, port = canvas.rect, canvas.cuts, canvas.stack, canvas.place, canvas.device, canvas.port


# ============================================================================
# Pair array
# ============================================================================
def unit_role(row, col):
    if row in (0, RING - 1) or col in (0, RING - 1):
        return "dummy"
    if (row - 1) % TILE == 1 and (col - 1) % TILE == 1:
        return "Q1"
    return "Q2"


def q1_row(row):
    return 0 < row < RING - 1 and (row - 1) % TILE == 1


def pair_array():
    kit = db.Layout()
    kit.read(os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    for row in range(RING):
        for col in range(RING):
            place(npn, col * UNIT_X, row * UNIT_Y)


def pair_wiring():
    first, last = UNIT_X, SIZE * UNIT_X
    for row in range(1, RING - 1):
        y = row * UNIT_Y

        # base strip and its hop over the dummy column
        rect("Metal1", first - 2.9, y + VB_STRIP[0], last + 0.975, y + VB_STRIP[1])
        rect("Metal2", SPINE_X["VB"] - 0.5, y + VB_HOP[0], first - 2.5, y + VB_HOP[1])
        cuts("Via1", first - 2.9, y + VB_HOP[0], first - 2.5, y + VB_HOP[1], 0.08)
        stack(SPINE_X["VB"] - 0.5, y + VB_HOP[0], SPINE_X["VB"] + 0.5, y + VB_HOP[1], "Metal2", "Metal4")

        # collector and emitter tracks
        nets = [("C2", C2_TRACK, "E2", E2_TRACK)]
        if q1_row(row):
            nets.append(("C1", C1_TRACK, "E", E_TRACK))
        for collector, ctrack, emitter, etrack in nets:
            spine = SPINE_X[collector]
            rect("Metal2", spine - 0.5, y + ctrack[0], last + 0.5, y + ctrack[1])
            stack(spine - 0.5, y + ctrack[0], spine + 0.5, y + ctrack[1], "Metal2", "Metal4")
            spine = SPINE_X[emitter]
            rect("Metal3", spine - 0.5, y + etrack[0], last + 0.925, y + etrack[1])
            cuts("Via3", spine - 0.5, y + etrack[0], spine + 0.5, y + etrack[1])

        # VSS shield between the collector tracks, which halves their coupling
        if q1_row(row):
            rect("Metal2", RING_LEFT + 0.1, y + SHIELD[0], last + 2.5, y + SHIELD[1])
            cuts("Via1", RING_LEFT + 0.1, y + SHIELD[0], RING_LEFT + 0.9, y + SHIELD[1], 0.055)

            # Contact the units' P+ rings under the shield, so that a VSS tie
            # lies within 11 um of every unit. The deck would pass LU.b on the
            # bare rings, which have no contact.
            for col in range(1, RING - 1):
                x = col * UNIT_X + 1.6
                rect("Cont", x - 0.08, y + 3.25, x + 0.08, y + 3.41)
                rect("Metal1", x - 0.2, y + 3.13, x + 0.2, y + 3.53)
                rect("Via1", x - 0.095, y + 3.305, x + 0.095, y + 3.495)

        # unit taps, alike for Q1 and Q2
        for col in range(1, RING - 1):
            x = col * UNIT_X
            ctrack, etrack = (C1_TRACK, E_TRACK) if unit_role(row, col) == "Q1" else (C2_TRACK, E2_TRACK)
            rect("Metal1", x - 0.25, y + 1.01, x + 0.25, y + ctrack[1])
            cuts("Via1", x - 0.25, y + ctrack[0], x + 0.25, y + ctrack[1])
            for dx in (-0.55, 0.55):
                cuts("Via2", x + dx - 0.2, y + etrack[0], x + dx + 0.2, y + etrack[1], 0.005)

    # spines
    rows = [row for row in range(1, RING - 1)]
    q1_rows = [row for row in rows if q1_row(row)]
    tops = {"C2": rows[-1] * UNIT_Y + C2_TRACK[1], "VB": rows[-1] * UNIT_Y + VB_HOP[1],
            "E2": rows[-1] * UNIT_Y + E2_TRACK[1], "C1": q1_rows[-1] * UNIT_Y + C1_TRACK[1],
            "E": q1_rows[-1] * UNIT_Y + E_TRACK[1]}
    bottoms = {"C2": RING_BOTTOM - 0.1, "VB": RING_BOTTOM - 0.1, "C1": RING_BOTTOM - 0.1,
               "E2": ROW_B_Y + RES_L + 0.43 + BUS_GAP, "E": ROW_B_Y - 0.43 - BUS_GAP - BUS_W}
    for net, x in SPINE_X.items():
        rect("Metal4", x - SPINE_W / 2, bottoms[net], x + SPINE_W / 2, tops[net])


def dummy_ties():
    """Dummy units short C, B and E and run Metal1 out to the nearest tie."""
    for row in range(RING):
        for col in range(RING):
            if unit_role(row, col) != "dummy":
                continue
            x, y = col * UNIT_X, row * UNIT_Y
            rect("Metal1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
            if row == 0:
                rect("Metal1", x - 0.35, TIE_ROWS[0] + TIE_W, x + 0.35, y)
            elif row == RING - 1:
                rect("Metal1", x - 0.35, y, x + 0.35, RING_TOP - TIE_W)
            elif col == 0:
                rect("Metal1", RING_LEFT + TIE_W, y - 0.2, x, y + 0.2)
            else:
                rect("Metal1", x, y - 0.2, RING_RIGHT - TIE_W, y + 0.2)


# ============================================================================
# Resistor arrays
# ============================================================================
def spread(count, slots):
    """Slots 1..slots for a chain of count units, symmetric about the middle."""
    return [1 + int((k + 0.5) * slots / count) for k in range(count)]


def plate(x, y, length, side, width=RES_W):
    """Metal1 end plate of a rppd placed at (x, y)."""
    if side == "bottom":
        return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    return (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


def plate_vias(box, layer):
    x1, y1, x2, y2 = box
    middle = (x1 + x2) / 2
    for dx in (-0.4, 0.4):
        rect(layer, middle + dx - 0.095, (y1 + y2) / 2 - 0.095, middle + dx + 0.095, (y1 + y2) / 2 + 0.095)


def plate_to_metal3(box):
    x1, y1, x2, y2 = box
    rect("Metal2", x1, y1, x2, y2)
    rect("Metal3", x1, y1, x2, y2)
    plate_vias(box, "Via1")
    plate_vias(box, "Via2")


def serpentine(x0, y0, positions, start, upper):
    """Join a chain's units end to end, bottom and top in turn.

    The upper chain jumps on Metal2 at plate height, the lower one on Metal1
    just beyond the plates, so the two chains can interleave.
    Returns the free plates at the chain's two ends.
    """
    other = {"top": "bottom", "bottom": "top"}
    side = start
    for index in range(len(positions) - 1):
        side = other[side]
        a = plate(x0 + positions[index] * RES_PITCH, y0, RES_L, side)
        b = plate(x0 + positions[index + 1] * RES_PITCH, y0, RES_L, side)
        left, right = min(a[0], b[0]), max(a[2], b[2])
        if upper:
            rect("Metal2", left + 0.3, a[1], right - 0.3, a[3])
            plate_vias(a, "Via1")
            plate_vias(b, "Via1")
        else:
            inner, outer = (a[1], a[1] - JUMP_TRACK) if side == "bottom" else (a[3], a[3] + JUMP_TRACK)
            edge = outer - 0.4 if side == "bottom" else outer + 0.4
            for end in (a, b):
                rect("Metal1", end[0] + 0.5, inner, end[2] - 0.5, edge)
            rect("Metal1", left + 0.5, outer, right - 0.5, edge)
    first = plate(x0 + positions[0] * RES_PITCH, y0, RES_L, start)
    last = plate(x0 + positions[-1] * RES_PITCH, y0, RES_L, other[side])
    return first, last


def resistor_row(x0, y0, units, upper_count, lower_count):
    """Place units in a row: dummies at both ends, the upper chain spread through it."""
    slots = upper_count + lower_count
    upper = spread(upper_count, slots)
    lower = [slot for slot in range(1, slots + 1) if slot not in upper]
    for slot in range(slots + 2):
        place(units, x0 + slot * RES_PITCH, y0)
    for slot in (0, slots + 1):
        x = x0 + slot * RES_PITCH
        rect("Metal1", x + 0.5, y0 - 0.43, x + 1.5, y0 + RES_L + 0.43)
    return upper, lower


def divider(unit):
    """RT from OUT to VB and RB from VB to VSS, interleaved in row A."""
    y0 = ROW_A_Y
    upper, lower = resistor_row(ROW_A_X, y0, unit, RT_UNITS, RB_UNITS)
    out_plate, vb_plate_rt = serpentine(ROW_A_X, y0, upper[::-1], "top", upper=True)
    vb_plate_rb, vss_plate = serpentine(ROW_A_X, y0, lower, "bottom", upper=False)

    # dummies up to the tie row under the array
    for slot in (0, RT_UNITS + RB_UNITS + 1):
        x = ROW_A_X + slot * RES_PITCH
        rect("Metal1", x + 0.5, y0 + RES_L, x + 1.5, TIE_ROWS[0] + TIE_W)

    # VSS end to the right dummy, VB ends joined
    last = plate(ROW_A_X + (RT_UNITS + RB_UNITS + 1) * RES_PITCH, y0, RES_L, "top")
    rect("Metal1", vss_plate[0], vss_plate[1], last[2], vss_plate[3])
    rect("Metal1", min(vb_plate_rb[0], vb_plate_rt[0]), vb_plate_rb[1],
         max(vb_plate_rb[2], vb_plate_rt[2]), vb_plate_rb[3])

    # VB bus under the row, from the spine to CF
    vb_y = y0 - 0.43 - BUS_GAP - BUS_W
    plate_to_metal3(vb_plate_rb)
    rect("Metal3", vb_plate_rb[0] + 0.4, vb_y, vb_plate_rb[2] - 0.4, vb_plate_rb[3])
    rect("Metal3", vb_plate_rb[0], vb_y, CF_X + 14.0, vb_y + BUS_W)
    stack(SPINE_X["VB"] - 0.5, vb_y, SPINE_X["VB"] + 0.5, vb_y + BUS_W, "Metal3", "Metal4")

    # OUT bus over the row, to the riser
    out_y = y0 + RES_L + 0.43 + BUS_GAP
    plate_to_metal3(out_plate)
    rect("Metal3", out_plate[0] + 0.4, out_plate[1], out_plate[2] - 0.4, out_y + BUS_W)
    rect("Metal3", out_plate[0], out_y, OUT_X + 0.5, out_y + BUS_W)
    stack(OUT_X - 0.5, out_y, OUT_X + 0.5, out_y + BUS_W, "Metal3", "Metal4")
    return vb_y


def emitter_resistors(unit):
    """R1 from E2 to E and R2 from E to R2B, interleaved in row B."""
    y0 = ROW_B_Y
    upper, lower = resistor_row(ROW_B_X, y0, unit, R1_UNITS, R2_UNITS)
    e2_plate, e_plate_r1 = serpentine(ROW_B_X, y0, upper, "top", upper=True)
    e_plate_r2, r2b_plate = serpentine(ROW_B_X, y0, lower, "bottom", upper=False)

    for slot in (0, R1_UNITS + R2_UNITS + 1):
        x = ROW_B_X + slot * RES_PITCH
        rect("Metal1", x + 0.5, y0 + RES_L, x + 1.5, TIE_ROWS[1] + TIE_W)

    # E2 from its spine, E under the row
    top_bus = y0 + RES_L + 0.43 + BUS_GAP
    bottom_bus = y0 - 0.43 - BUS_GAP - BUS_W
    plate_to_metal3(e2_plate)
    rect("Metal3", e2_plate[0] + 0.4, e2_plate[1], e2_plate[2] - 0.4, top_bus + BUS_W)
    rect("Metal3", SPINE_X["E2"] - 0.5, top_bus, e2_plate[2], top_bus + BUS_W)
    cuts("Via3", SPINE_X["E2"] - 0.5, top_bus, SPINE_X["E2"] + 0.5, top_bus + BUS_W)
    for end in (e_plate_r1, e_plate_r2):
        plate_to_metal3(end)
        rect("Metal3", end[0] + 0.4, bottom_bus, end[2] - 0.4, end[3])
    rect("Metal3", min(SPINE_X["E"] - 0.5, e_plate_r2[0]), bottom_bus,
         max(e_plate_r1[2], e_plate_r2[2]), bottom_bus + BUS_W)
    cuts("Via3", SPINE_X["E"] - 0.5, bottom_bus, SPINE_X["E"] + 0.5, bottom_bus + BUS_W)

    # R2B bus over the row, on to the trim
    plate_to_metal3(r2b_plate)
    rect("Metal3", r2b_plate[0] + 0.4, r2b_plate[1], r2b_plate[2] - 0.4, top_bus + BUS_W)
    rect("Metal3", r2b_plate[0], top_bus, SWITCH_X + 1.5, top_bus + BUS_W)
    return top_bus


# ============================================================================
# Trim segments and switches
# ============================================================================
def riser(x, bottom, top_y, line=None):
    """Metal3 from a terminal up to a bus or a Metal2 line."""
    rect("Metal3", x - 0.3, bottom, x + 0.3, top_y)
    if line is not None:
        rect("Metal2", x - 0.3, line - 0.25, x + 0.3, line + 0.25)
        cuts("Via2", x - 0.3, line - 0.25, x + 0.3, line + 0.25)


def trim(top_bus):
    y0 = ROW_B_Y
    plates = {}
    for index, (name, length) in enumerate(TRIM):
        x = TRIM_X + index * TRIM_PITCH
        place(device("rppd", w="4u", l=f"{length}u"), x, y0)
        plates[name] = (plate(x, y0, length, "bottom", TRIM_W), plate(x, y0, length, "top", TRIM_W))

    # RS4 top is R2B, RS4 and RS2 bottoms are S4
    rs4, rs2, rs1 = plates["RS4"], plates["RS2"], plates["RS1"]
    plate_to_metal3(rs4[1])
    riser((rs4[1][0] + rs4[1][2]) / 2, rs4[1][1], top_bus + BUS_W)
    rect("Metal1", rs4[0][0], rs4[0][1], rs2[0][2], rs4[0][3])
    x1, y1, x2, y2 = rs2[0]
    plate_to_metal3((x1, y1, x1 + 1.2, y2))
    riser(x1 + 0.6, y1, S4_LINE + 0.25, S4_LINE)

    # RS2 top and RS1 bottom are S2, RS1 top is VSS
    x1, y1, x2, y2 = rs2[1]
    plate_to_metal3((x2 - 1.2, y1, x2, y2))
    riser(x2 - 0.6, y1, S2_LINE + 0.25, S2_LINE)
    x1, y1, x2, y2 = rs1[0]
    plate_to_metal3((x2 - 1.2, y1, x2, y2))
    riser(x2 - 0.6, y1, S2_LINE + 0.25, S2_LINE)
    x1, y1, x2, y2 = rs1[1]
    rect("Metal1", x1 + 1.0, y1, x2 - 1.0, TIE_ROWS[1] + TIE_W)

    first = rs2[0][0] + 0.3
    rect("Metal2", first, S4_LINE - 0.25, SWITCH_X + SWITCH_PITCH + 1.5, S4_LINE + 0.25)
    rect("Metal2", first, S2_LINE - 0.25, SWITCH_X + 2 * SWITCH_PITCH + 1.5, S2_LINE + 0.25)


def switch(x, y, drain, source):
    """One trim switch: gates joined under it, sources on Metal1 over it,
    drains on a Metal2 strap across the middle."""
    fingers = 8
    finger = 5.0
    place(device("nmos", w="40u", l="0.13u", ng=fingers), x, y)
    stripe = [x + 0.07 + 0.51 * k for k in range(fingers + 1)]
    gates = [x + 0.34 + 0.51 * k for k in range(fingers)]

    # gate bar
    rect("GatPoly", gates[0] - 0.1, y - 0.62, gates[-1] + 0.23, y - 0.18)
    for gx in gates:
        rect("Cont", gx - 0.015, y - 0.48, gx + 0.145, y - 0.32)
    rect("Metal1", gates[0] - 0.1, y - 0.59, gates[-1] + 0.23, y - 0.21)

    # sources
    for sx in stripe[::2]:
        rect("Metal1", sx, y + finger, sx + 0.16, y + finger + 0.6)
    rect("Metal1", stripe[0], y + finger + 0.3, stripe[-1] + 0.16, y + finger + 0.6)

    # drains
    middle = y + finger / 2
    for dx in stripe[1::2]:
        rect("Metal1", dx - 0.075, middle - 0.2, dx + 0.235, middle + 0.2)
        rect("Via1", dx - 0.015, middle - 0.095, dx + 0.175, middle + 0.095)
    rect("Metal2", stripe[1] - 0.1, middle - 0.2, stripe[-2] + 0.26, middle + 0.2)

    # drain and source up to their nets
    dx, sx = x + 1.2, x + 3.2
    rect("Metal2", dx - 0.3, middle - 0.2, dx + 0.3, middle + 0.2)
    cuts("Via2", dx - 0.3, middle - 0.2, dx + 0.3, middle + 0.2, 0.005)
    riser(dx, middle - 0.2, *drain)
    top_bar = (sx - 0.7, y + finger + 0.3, sx + 0.7, y + finger + 0.6)
    if source is None:
        rect("Metal1", sx - 0.4, top_bar[1], sx + 0.4, TIE_ROWS[1] + TIE_W)
    else:
        plate_to_metal3(top_bar)
        riser(sx, top_bar[1], *source)

    # gate down to its port
    gx = x + 2.19
    stack(gx - 0.5, y - 0.59, gx + 0.5, y - 0.21, "Metal1", "Metal4")
    rect("Metal4", gx - 0.5, RING_BOTTOM - 0.1, gx + 0.5, y - 0.21)
    return gx


def switches(top_bus):
    r2b = (top_bus + BUS_W,)
    s4 = (S4_LINE + 0.25, S4_LINE)
    s2 = (S2_LINE + 0.25, S2_LINE)
    gates = {}
    # MS4, MS2 and MS1 from left to right
    for index, (drain, source, gate) in enumerate([(r2b, s4, "T2"), (s4, s2, "T1"), (s2, None, "T0")]):
        gates[gate] = switch(SWITCH_X + index * SWITCH_PITCH, ROW_B_Y, drain, source)
    return gates


# ============================================================================
# Capacitor
# ============================================================================
def capacitor(vb_y):
    place(device("cmim", w=f"{CF_SIDE}u", l=f"{CF_SIDE}u"), CF_X, CF_Y)

    # bottom plate up to the VB bus
    tab = (CF_X + 10.0, CF_X + 14.0)
    rect("Metal5", tab[0], CF_Y + CF_SIDE, tab[1], vb_y + BUS_W)
    stack(tab[0], vb_y, tab[1], vb_y + BUS_W, "Metal3", "Metal5")

    # top plate out to the OUT riser
    y1, y2 = CF_Y + 20.0, CF_Y + 28.0
    rect("TopMetal1", CF_X + CF_SIDE - 1.0, y1, OUT_X + 1.6, y2)
    rect("Metal5", OUT_X - 1.6, y1, OUT_X + 1.6, y2)
    cuts("TopVia1", OUT_X - 1.6, y1, OUT_X + 1.6, y2, 0.45)
    cuts("Via4", OUT_X - 0.5, y1, OUT_X + 0.5, y2)


# ============================================================================
# Ties
# ============================================================================
tie = canvas.tie


def ties():
    tie(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + TIE_W)
    tie(RING_LEFT, RING_TOP - TIE_W, RING_RIGHT, RING_TOP)
    tie(RING_LEFT, RING_BOTTOM + TIE_W, RING_LEFT + TIE_W, RING_TOP - TIE_W)
    tie(RING_RIGHT - TIE_W, RING_BOTTOM + TIE_W, RING_RIGHT, RING_TOP - TIE_W)
    for y in TIE_ROWS:
        tie(RING_LEFT + TIE_W, y, RING_RIGHT - TIE_W, y + TIE_W)


# ============================================================================
# Ports
# ============================================================================
def ports(gates):
    edge = RING_BOTTOM - 0.1
    places = {net: SPINE_X[net] for net in ("C1", "VB", "C2")}
    places.update(gates)
    places["OUT"] = OUT_X
    places["VSS"] = 2.0
    rect("Metal4", OUT_X - 0.5, edge, OUT_X + 0.5, ROW_A_Y + RES_L + 0.43 + BUS_GAP + BUS_W)
    stack(1.0, RING_BOTTOM, 3.0, RING_BOTTOM + TIE_W, "Metal1", "Metal4")
    rect("Metal4", 1.0, edge, 3.0, RING_BOTTOM + TIE_W)
    for name in PORTS:
        x = places[name]
        port(name, "Metal4", x - 0.4, edge + 0.1, x + 0.4, edge + 0.9)


# ============================================================================
# Build
# ============================================================================
def main():
    unit = device("rppd", w=f"{RES_W}u", l=f"{RES_L}u")
    pair_array()
    pair_wiring()
    dummy_ties()
    vb_y = divider(unit)
    top_bus = emitter_resistors(unit)
    trim(top_bus)
    gates = switches(top_bus)
    capacitor(vb_y)
    ties()
    ports(gates)

    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
