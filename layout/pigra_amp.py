#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_amp.py : layout of the mirror load, cascodes and capacitors
# ----------------------------------------------------------------------------
from shapes import Canvas

OUTPUT = "build/layout/pigra_amp.gds"

# ============================================================================
# Floorplan (um)
# ============================================================================
# The block is symmetric about x = 0: Cbal and C1 on the left, Cm1 and C2 on
# the right, the transistors in the middle of the lower row between the two
# halves of CX.

# Mirror row: pmosHV, 10 fingers of 5u/4u, dummies at both ends
MIRROR_W     = 5.0
MIRROR_L     = 4.0
MIRROR_PITCH = MIRROR_L + 0.38
MIRROR_X     = -22.05                  # PCell origin, so the row is centred
MIRROR_Y     = 26.0
# finger roles, left to right (A = MP1, B = MP2)
MIRROR_ROLES = ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]
# stripe nets, left to right: sources outside each pair, D and X in between
MIRROR_NETS  = ["VDDA", "VDDA", "D", "VDDA", "X", "VDDA", "X", "VDDA", "D", "VDDA", "VDDA"]
MIRROR_TAP   = (32.0, 33.0)            # ntap row over the mirror
X_TRACK      = (28.0, 28.5)            # Metal2 over the mirror, Metal3 to CX

# Cascode row: nmosHV units of 4u/1u, A = MC1, B = MC2
CASCODE_W    = 4.0
CASCODE_L    = 1.0
CASCODE_PITCH = 3.0
CASCODE_Y    = 18.0
# (left stripe, right stripe) per unit, mirrored about the middle
CASCODE_NETS = [("VSS", "VSS"), ("C1", "X"), ("C2", "D"), ("D", "C2"), ("X", "C1"), ("VSS", "VSS")]
C1_TRACK     = (17.2, 17.7)            # Metal2 under the cascodes
SHIELD       = (16.5, 16.9)            # Metal2 on VSS between C1 and C2
C2_TRACK     = (15.7, 16.2)
CASCODE_TIE  = (14.0, 15.0)
X_CASCODE    = (21.2, 21.7)            # Metal3 over the cascode drains
D_BRIDGE     = (20.5, 20.9)            # Metal1 between the two MC2 drains

# Second stage
MP3_X, MP3_Y = 5.5, 6.0                # pmosHV 2 x 5u/2u
MN3_X, MN3_Y = -10.0, 6.0              # nmosHV 4u/4u
STAGE_TIE    = (4.0, 5.0)              # ntap under MP3, ptap under MN3
G_LINE       = (8.0, 8.5)              # Metal2

# Metal4 columns down to the ports on the lower edge
COLUMN       = {"C1": -32.0, "VSS": -28.0, "NB": -8.0, "VCAS": -3.0, "D": 0.0,
                "G": 3.0, "VDDA": 20.0, "OUT": 28.0, "C2": 32.0}
COLUMN_W     = 1.0
VDDA_LINE    = MIRROR_TAP              # Metal3 from the mirror's ntap to CX

# Capacitors: cmim units, at most 5625 um2 each (MIM.g)
UNIT         = 63.0                    # Cm1 and Cbal: 2 x 2 units of 63 x 63
UNIT_GAP     = 2.0
RIM          = 0.6                     # Metal5 around a MIM
PLATE        = 2 * UNIT + UNIT_GAP + 2 * RIM
PLATE_GAP    = 3.0
CAP_Y        = 63.0
CX_W, CX_L   = 90.0, 58.94             # CX: one unit each side, 2 x 5304.6 um2
CX_X         = -PLATE - PLATE_GAP / 2  # left plate's outer edge
TAB_Y        = 61.5                    # bottom plate tabs reach down to here
STRAP_W      = 2.0                     # TopMetal1 straps (TM1.a 1.64)

PORTS        = ["VDDA", "VSS", "C1", "C2", "D", "G", "OUT", "VCAS", "NB"]

# ============================================================================
# Canvas
# ============================================================================
canvas = Canvas("pigra_amp")
rect, cuts, stack, place, device, port, tie, ntap = (canvas.rect, canvas.cuts, canvas.stack, canvas.place,
                                                     canvas.device, canvas.port, canvas.tie, canvas.ntap)


def tap(x, y1, y2, high="Metal2"):
    """Widen a 0.16 um source/drain stripe at x and take it up to metal high."""
    rect("Metal1", x - 0.155, y1, x + 0.155, y2)
    stack(x - 0.155, y1, x + 0.155, y2, "Metal1", high)


def gate_bar(x1, x2, y, contacts=None):
    """Poly bar with contacts and Metal1 over it, 0.44 um tall from y."""
    rect("GatPoly", x1, y, x2, y + 0.44)
    first, last = contacts or (x1, x2)
    cuts("Cont", first, y, last, y + 0.44, 0.14)
    rect("Metal1", first, y + 0.03, last, y + 0.41)


def well(x1, y1, x2, y2):
    rect("NWell", x1, y1, x2, y2)
    rect("ThickGateOx", x1, y1, x2, y2)


def column(net, y1, y2):
    x = COLUMN[net]
    rect("Metal4", x - COLUMN_W / 2, y1, x + COLUMN_W / 2, y2)


# ============================================================================
# Mirror MP1/MP2
# ============================================================================
def mirror():
    fingers = len(MIRROR_ROLES)
    place(device("pmosHV", w=f"{fingers * MIRROR_W}u", l=f"{MIRROR_L}u", ng=fingers), MIRROR_X, MIRROR_Y)
    stripe = [MIRROR_X + 0.15 + MIRROR_PITCH * k for k in range(fingers + 1)]
    poly = [(MIRROR_X + 0.34 + MIRROR_PITCH * k, MIRROR_X + 0.34 + MIRROR_PITCH * k + MIRROR_L)
            for k in range(fingers)]
    top, bar = MIRROR_Y + MIRROR_W, MIRROR_Y - 0.62
    right = stripe[-1] + 0.15

    # one well and oxide over the row and its ntap
    well(MIRROR_X - 0.62, bar, right + 0.62, MIRROR_TAP[1] + 0.62)
    ntap(MIRROR_X, MIRROR_TAP[0], right, MIRROR_TAP[1])

    # D gate bar under the active fingers; the D stripes drop onto it
    gate_bar(poly[1][0], poly[-2][1], bar, (poly[1][0] + 0.8, poly[-2][1] - 0.8))
    for x, net in zip(stripe, MIRROR_NETS):
        if net == "VDDA":
            rect("Metal1", x - 0.08, top, x + 0.08, MIRROR_TAP[0] + 0.5)
        elif net == "D":
            rect("Metal1", x - 0.08, bar + 0.03, x + 0.08, MIRROR_Y)
        else:
            tap(x, *X_TRACK)

    # dummy gates to their outer stripe
    for k, outer in ((0, stripe[0]), (fingers - 1, stripe[-1])):
        x1, x2 = poly[k]
        gate_bar(x1, x2, bar, (x1 + 0.2, x2 - 0.2))
        rect("Metal1", min(outer, x1 + 0.2) - 0.08, bar + 0.03, max(outer, x2 - 0.2) + 0.08, bar + 0.41)
        rect("Metal1", outer - 0.08, bar + 0.03, outer + 0.08, MIRROR_Y)

    # X track between the two MP2 drains, up to Metal3 for CX
    xs = [x for x, net in zip(stripe, MIRROR_NETS) if net == "X"]
    rect("Metal2", xs[0] - 0.155, X_TRACK[0], xs[-1] + 0.155, X_TRACK[1])
    cuts("Via2", xs[0] + 0.3, X_TRACK[0], xs[-1] - 0.3, X_TRACK[1])

    # VDDA from the ntap up to Metal3
    rect("Metal2", MIRROR_X, MIRROR_TAP[0], right, MIRROR_TAP[1])
    cuts("Via1", MIRROR_X + 2.0, MIRROR_TAP[0], right - 2.0, MIRROR_TAP[1])
    cuts("Via2", MIRROR_X + 2.0, MIRROR_TAP[0], right - 2.0, MIRROR_TAP[1])
    return bar


# ============================================================================
# Cascodes MC1/MC2
# ============================================================================
def cascodes():
    unit = device("nmosHV", w=f"{CASCODE_W}u", l=f"{CASCODE_L}u", ng=1)
    count = len(CASCODE_NETS)
    top = CASCODE_Y + CASCODE_W
    stripes = {}
    gates = []
    for k, nets in enumerate(CASCODE_NETS):
        origin = (k - (count - 1) / 2) * CASCODE_PITCH - 0.84
        place(unit, origin, CASCODE_Y)
        gates.append((origin + 0.34, origin + 0.34 + CASCODE_L))
        for x, net in zip((origin + 0.15, origin + 1.53), nets):
            stripes.setdefault(net, []).append(x)
    rect("ThickGateOx", gates[0][0] - 0.61, CASCODE_Y - 0.52, gates[-1][1] + 0.61, top + 0.52)

    # VCAS bar over the four active units
    gate_bar(gates[1][0], gates[-2][1], top + 0.18)

    # dummies: every terminal on VSS, down to the tie row
    for k, outer in ((0, stripes["VSS"][0]), (count - 1, stripes["VSS"][-1])):
        x1, x2 = gates[k]
        gate_bar(x1, x2, top + 0.18)
        rect("Metal1", min(outer, x1) - 0.08, top + 0.21, max(outer, x2) + 0.08, top + 0.59)
        rect("Metal1", outer - 0.08, CASCODE_Y, outer + 0.08, top + 0.21)
    for x in stripes["VSS"]:
        rect("Metal1", x - 0.08, CASCODE_TIE[0] + 0.5, x + 0.08, CASCODE_Y)
    inner = sorted(stripes["VSS"])[1:3]
    for x in inner:
        tap(x, *SHIELD)
    rect("Metal2", inner[0] - 0.155, SHIELD[0], inner[1] + 0.155, SHIELD[1])

    # C1 and C2 tracks, equal in length and layer: each runs from its column
    # to the far end of the other source pair, C2's with a short open stub
    for net, track in (("C1", C1_TRACK), ("C2", C2_TRACK)):
        for x in stripes[net]:
            rect("Metal1", x - 0.08, track[0], x + 0.08, CASCODE_Y)
            tap(x, *track)
    reach = max(stripes["C1"]) + 0.155
    column_x = abs(COLUMN["C1"]) + COLUMN_W / 2
    rect("Metal2", -column_x, C1_TRACK[0], reach, C1_TRACK[1])
    rect("Metal2", -reach, C2_TRACK[0], column_x, C2_TRACK[1])
    for net, track in (("C1", C1_TRACK), ("C2", C2_TRACK)):
        x = COLUMN[net]
        stack(x - COLUMN_W / 2, track[0], x + COLUMN_W / 2, track[1], "Metal2", "Metal4")

    # MC2 drains joined on Metal1, up to the mirror's D bar
    d1, d2 = sorted(stripes["D"])
    rect("Metal1", d1 - 0.08, D_BRIDGE[0], d2 + 0.08, D_BRIDGE[1])
    cuts("Via1", -0.2, D_BRIDGE[0], 0.2, D_BRIDGE[1], 0.1)

    # MC1 drains on the Metal3 X track
    for x in stripes["X"]:
        tap(x, *X_CASCODE, high="Metal3")
    return stripes


# ============================================================================
# Second stage MP3/MN3
# ============================================================================
def second_stage():
    # MP3 at the mirror's finger width, in its own well
    width = 2 * 2.38 + 0.3
    place(device("pmosHV", w="10u", l="2u", ng=2), MP3_X, MP3_Y)
    well(MP3_X - 0.62, STAGE_TIE[0] - 0.62, MP3_X + width + 0.62, MP3_Y + 5.62)
    ntap(MP3_X, STAGE_TIE[0], MP3_X + width, STAGE_TIE[1])
    rect("Metal1", MP3_X, STAGE_TIE[0], COLUMN["VDDA"] + 0.5, STAGE_TIE[1])
    for x in (MP3_X + 0.15, MP3_X + width - 0.15):
        rect("Metal1", x - 0.08, STAGE_TIE[1] - 0.5, x + 0.08, MP3_Y)
    gate_bar(MP3_X + 0.34, MP3_X + width - 0.34, MP3_Y + 5.18)
    mp3_drain = MP3_X + 2.53

    # MN3 with its ptap under it
    place(device("nmosHV", w="4u", l="4u", ng=1), MN3_X, MN3_Y)
    tie(COLUMN["VSS"] - 0.5, STAGE_TIE[0], MN3_X + 5.5, STAGE_TIE[1])
    rect("Metal1", MN3_X + 0.07, STAGE_TIE[1] - 0.5, MN3_X + 0.23, MN3_Y)
    gate_bar(MN3_X + 0.34, MN3_X + 4.34, MN3_Y + 4.18)
    mn3_drain = MN3_X + 4.53

    # G between the drains
    for x in (mp3_drain, mn3_drain):
        tap(x, *G_LINE)
    rect("Metal2", mn3_drain - 0.155, G_LINE[0], mp3_drain + 0.155, G_LINE[1])
    return MP3_Y + 5.18, MN3_Y + 4.18


# ============================================================================
# Capacitors
# ============================================================================
def cap_array(x0, y0, unit, side):
    """2 x 2 units of side x side on one Metal5 plate, top plates joined."""
    pitch = side + UNIT_GAP
    for i in range(2):
        for j in range(2):
            place(unit, x0 + RIM + i * pitch, y0 + RIM + j * pitch)
    rect("Metal5", x0, y0, x0 + PLATE, y0 + PLATE)
    middle = RIM + side / 2
    for j in range(2):
        y = y0 + RIM + j * pitch + side / 2
        rect("TopMetal1", x0 + middle, y - STRAP_W, x0 + middle + pitch, y + STRAP_W)
    for i in range(2):
        x = x0 + RIM + i * pitch + side / 2
        rect("TopMetal1", x - STRAP_W, y0 + middle, x + STRAP_W, y0 + middle + pitch)


def top_plate_drop(x, y_top, y1, y2):
    """TopMetal1 strap from a top plate down to a Metal5 pad over Metal4."""
    half = STRAP_W / 2
    rect("TopMetal1", x - half, y1, x + half, y_top)
    rect("Metal5", x - half, y1, x + half, y2)
    cuts("TopVia1", x - half, y1, x + half, y2, 0.45)
    rect("Metal4", x - half, y1, x + half, y2)
    # Via4 in two columns only: an array over 3 x 3 needs 0.29 um spacing (V4.b1)
    cuts("Via4", x - 0.5, y1, x + 0.5, y2)


def capacitors():
    # Cbal and Cm1 are drawn alike and placed alike, so their bottom plates
    # (Metal5, the plate with substrate capacitance) load C1 and C2 equally.
    # Their tabs and top plate drops mirror each other about x = 0.
    unit = device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for x0, tab, drop in ((-PLATE - PLATE_GAP / 2, COLUMN["C1"], COLUMN["VSS"]),
                          (PLATE_GAP / 2, COLUMN["C2"], COLUMN["OUT"])):
        cap_array(x0, CAP_Y, unit, UNIT)
        half = COLUMN_W / 2
        rect("Metal5", tab - half, TAB_Y, tab + half, CAP_Y + RIM)
        rect("Metal4", tab - half, TAB_Y, tab + half, CAP_Y - 0.5)
        cuts("Via4", tab - half, TAB_Y, tab + half, CAP_Y - 0.5)
        top_plate_drop(drop, CAP_Y + RIM + 2.0, CAP_Y - 2.4, CAP_Y - 0.6)

    # CX halves, with X on their bottom plates and VDDA on top
    cx = device("cmim", w=f"{CX_W}u", l=f"{CX_L}u")
    for sign in (-1, 1):
        inner = sign * (abs(CX_X) - CX_W - 2 * RIM)
        x0 = CX_X if sign < 0 else inner
        place(cx, x0 + RIM, RIM)
        rect("Metal5", x0, 0.0, x0 + CX_W + 2 * RIM, CX_L + 2 * RIM)

        # X: Metal3 under the inner edge of the plate
        x = inner + sign * 1.5
        stack(x - 0.5, X_TRACK[0], x + 0.5, X_TRACK[1], "Metal3", "Metal5")

        # VDDA: top plate strap out past the bottom plate to a pad
        pad = inner - sign * 3.5
        edge = inner + sign * (RIM + 2.0)
        y1, y2 = VDDA_LINE[0] - 0.5, VDDA_LINE[1] + 0.5
        rect("TopMetal1", edge, y1, pad - sign * 1.0, y2)
        rect("Metal5", pad - 1.0, y1, pad + 1.0, y2)
        cuts("TopVia1", pad - 1.0, y1, pad + 1.0, y2, 0.45)
        rect("Metal4", pad - 1.0, y1, pad + 1.0, y2)
        cuts("Via4", pad - 0.5, y1, pad + 0.5, y2)
        rect("Metal3", pad - 1.0, VDDA_LINE[0], pad + 1.0, VDDA_LINE[1])
        cuts("Via3", pad - 1.0, VDDA_LINE[0], pad + 1.0, VDDA_LINE[1])
    return abs(CX_X) - CX_W - 2 * RIM


# ============================================================================
# Wiring between the rows
# ============================================================================
def wiring(d_bar, cx_inner, mp3_bar, mn3_bar):
    # X: mirror track down to the cascode drains and MP3's gate, out to CX
    rect("Metal3", -cx_inner - 2.0, X_TRACK[0], cx_inner + 2.0, X_TRACK[1])
    rect("Metal2", 1.8, X_CASCODE[0], 2.2, X_TRACK[1])
    cuts("Via2", 1.8, X_CASCODE[0], 2.2, X_CASCODE[1], 0.1)
    rect("Metal3", -3.97, X_CASCODE[0], 7.2, X_CASCODE[1])
    rect("Metal3", 6.8, mp3_bar + 0.03, 7.2, X_CASCODE[1])
    stack(6.8, mp3_bar + 0.03, 7.2, mp3_bar + 0.41, "Metal1", "Metal3")

    # D: MC2 drains up to the mirror's gate bar, and down to its port
    rect("Metal2", -0.2, D_BRIDGE[0], 0.2, d_bar + 0.41)
    cuts("Via1", -0.2, d_bar + 0.03, 0.2, d_bar + 0.41, 0.1)
    stack(-0.5, 23.8, 0.5, 24.4, "Metal2", "Metal4")
    column("D", 0.0, 24.4)

    # VDDA: Metal3 from the mirror's ntap to both CX pads, down to MP3 and the port
    rect("Metal3", 2.5 - cx_inner, VDDA_LINE[0], cx_inner - 2.5, VDDA_LINE[1])
    x = COLUMN["VDDA"]
    stack(x - 0.5, VDDA_LINE[0], x + 0.5, VDDA_LINE[1], "Metal3", "Metal4")
    stack(x - 0.5, STAGE_TIE[0], x + 0.5, STAGE_TIE[1], "Metal1", "Metal4")
    column("VDDA", 0.0, VDDA_LINE[1])

    # VSS: both tie rows to the Cbal top plate drop and the port
    tie(COLUMN["VSS"] - 0.5, CASCODE_TIE[0], 9.0, CASCODE_TIE[1])
    x = COLUMN["VSS"]
    for y1, y2 in (STAGE_TIE, CASCODE_TIE):
        stack(x - 0.5, y1, x + 0.5, y2, "Metal1", "Metal4")
    column("VSS", 0.0, CAP_Y - 0.6)

    # gates of the cascodes and MN3, G, C1, C2 and OUT down to their ports
    top = CASCODE_Y + CASCODE_W + 0.18
    x = COLUMN["VCAS"]
    stack(x - 0.5, top + 0.03, x + 0.5, top + 0.41, "Metal1", "Metal4")
    column("VCAS", 0.0, top + 0.41)
    x = COLUMN["NB"]
    stack(x - 0.5, mn3_bar + 0.03, x + 0.5, mn3_bar + 0.41, "Metal1", "Metal4")
    column("NB", 0.0, mn3_bar + 0.41)
    x = COLUMN["G"]
    stack(x - 0.5, G_LINE[0], x + 0.5, G_LINE[1], "Metal2", "Metal4")
    column("G", 0.0, G_LINE[1])
    column("C1", 0.0, CAP_Y - 0.5)
    column("C2", 0.0, CAP_Y - 0.5)
    column("OUT", 0.0, CAP_Y - 0.6)


# ============================================================================
# Ports
# ============================================================================
def ports():
    for name in PORTS:
        x = COLUMN[name]
        port(name, "Metal4", x - 0.4, 0.1, x + 0.4, 0.9)


# ============================================================================
# Build
# ============================================================================
def main():
    d_bar = mirror()
    cascodes()
    mp3_bar, mn3_bar = second_stage()
    cx_inner = capacitors()
    wiring(d_bar, cx_inner, mp3_bar, mn3_bar)
    ports()

    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
