#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_pass.py : layout of the pass device, Miller network and bleed
# ----------------------------------------------------------------------------
from shapes import Canvas

OUTPUT = "build/layout/pigra_pass.gds"

# ============================================================================
# Floorplan (um)
# ============================================================================
# Current density limits from the kit's process specification (section 2.15,
# 11 years at 105 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.3 mA a
# contact and 0.4 mA a via. The 5 mA of OUT and VDDA leave MPASS on Metal3
# and Metal4 bars 5.6 um wide (0.45 mA/um on each), and each stripe's 0.5 mA
# reaches its bar through 11 Via2. Resistance extraction puts about 0.4 Ohm
# between the OUT pin and the drains (2 mV at 5 mA), most of it in the
# contacts and vias of the fingers.
LEFT         = -6.0                    # pin edge for OUT, VDDA, VSS and ENB
TOP          = 17.0                    # pin edge for G and ENH

# MPASS: 20 fingers of 10 um, source stripes even, drain stripes odd
FINGERS      = 20
FINGER_W     = 10.0
PITCH        = 0.83
STRIPE_M1    = 0.31                    # widened for the Via1 column
STRIPE_M2    = 0.45
RIGHT        = 17.0                    # right end of the bars
OUT_BAR      = (-0.9, 4.7)             # Metal3 and Metal4, drain half
VDDA_BAR     = (5.3, 10.9)             # Metal3 and Metal4, source half
GATE_BAR     = (10.18, 10.62)          # GatPoly across the gate ends
GATE_M1      = (10.25, 10.55)

# NWell and thick oxide around MPASS, MOFFG and the tie
WELL         = (-2.9, -1.9, 17.6, 16.7)
NTAP_X       = -2.2
MOFFG_X      = 0.5
MOFFG_Y      = 11.4

# G stack from the gate bar to the top plate of Cm2
G_STACK      = (17.6, 9.9, 18.6, 10.9)
G_TAB        = (9.58, 11.22)           # TopMetal1, 1.64 um

# Substrate tie row and MDIS under the well
TIE_Y        = -3.6
MDIS_X       = -4.9
MDIS_Y       = -8.6

# Resistors: bleed row of dummy, RBL to RBL4, dummy; Rz beside the capacitor
RES_W        = 2.0
RES_PITCH    = 2.85
BLEED_L      = 48.0
BLEED_Y      = -53.0
RZ_L         = 45.0
RZ_X         = 18.5
RZ_Y         = -48.0
OUT_JUMPER   = (-5.0, -4.45)           # Metal2 from the trunk to RBL
TRUNK_X      = (-5.0, -3.6)            # Metal3, OUT down to RBL and MDIS

# Cm2
CM_SIDE      = 68.0
CM_X         = 22.0
CM_Y         = -52.0

# ============================================================================
# Canvas
# ============================================================================
canvas = Canvas("pigra_pass")
rect, cuts, stack, place, device, port = canvas.rect, canvas.cuts, canvas.stack, canvas.place, canvas.device, canvas.port


def stripe_x(j):
    return 0.15 + PITCH * j


# ============================================================================
# Pass device
# ============================================================================
def pass_device():
    place(device("pmosHV", w=f"{FINGERS * FINGER_W:g}u", l="0.45u", ng=FINGERS), 0.0, 0.0)

    # stripes up to the bars
    for j in range(FINGERS + 1):
        x = stripe_x(j)
        rect("Metal1", x - STRIPE_M1 / 2, 0.0, x + STRIPE_M1 / 2, FINGER_W)
        cuts("Via1", x - STRIPE_M1 / 2, 0.0, x + STRIPE_M1 / 2, FINGER_W)
        rect("Metal2", x - STRIPE_M2 / 2, 0.0, x + STRIPE_M2 / 2, FINGER_W)
        bar = VDDA_BAR if j % 2 == 0 else OUT_BAR
        cuts("Via2", x - STRIPE_M2 / 2, max(bar[0], 0.0), x + STRIPE_M2 / 2, min(bar[1], FINGER_W))

    # bars, Via3 columns between the stripes
    columns = [stripe_x(j) + PITCH / 2 for j in range(-10, FINGERS + 1)]
    for bar in (OUT_BAR, VDDA_BAR):
        rect("Metal3", LEFT, bar[0], RIGHT, bar[1])
        rect("Metal4", LEFT, bar[0], RIGHT, bar[1])
        for x in columns:
            if LEFT + 0.3 < x < RIGHT - 0.3:
                cuts("Via3", x - 0.2, bar[0], x + 0.2, bar[1])

    # gate bar, one contact per gate
    first, last = 0.34, 0.34 + PITCH * (FINGERS - 1) + 0.45
    middle = (GATE_BAR[0] + GATE_BAR[1]) / 2
    rect("GatPoly", first, GATE_BAR[0], last, GATE_BAR[1])
    for k in range(FINGERS):
        x = first + PITCH * k + 0.225
        rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    rect("Metal1", first - 0.05, GATE_M1[0], G_STACK[2], GATE_M1[1])


def gate_stack():
    """G from the gate bar up to the top plate of Cm2, and out at the top edge."""
    x1, y1, x2, y2 = G_STACK
    stack(x1, y1, x2, y2, "Metal1", "Metal5")
    middle = (y1 + y2) / 2
    cuts("TopVia1", x1 + 0.29, middle - 0.21, x1 + 0.71, middle + 0.21, 0.0)
    rect("TopMetal1", x1 - 0.2, G_TAB[0], CM_X + 1.0, G_TAB[1])
    rect("Metal3", x1, y1, x2, TOP)
    port("G", "Metal3", x1 + 0.1, TOP - 0.9, x2 - 0.1, TOP - 0.1)


def gate_switch():
    """MOFFG over the gate bar: drain down to G, source to the well tie."""
    x, y = MOFFG_X, MOFFG_Y
    place(device("pmosHV", w="4u", l="0.45u", ng=1), x, y)
    rect("Metal1", x + 0.9, GATE_M1[0], x + 1.06, y)
    rect("Metal1", NTAP_X + 0.5, y + 1.5, x + 0.23, y + 2.0)

    # ENH contact above the finger
    rect("GatPoly", x + 0.24, y + 4.18, x + 0.89, y + 4.62)
    rect("Cont", x + 0.485, y + 4.32, x + 0.645, y + 4.48)
    rect("Metal1", x + 0.3, y + 4.25, x + 0.83, y + 4.55)
    rect("Via1", x + 0.47, y + 4.305, x + 0.66, y + 4.495)
    rect("Metal2", x + 0.3, y + 4.25, x + 0.83, TOP)
    port("ENH", "Metal2", x + 0.35, TOP - 0.9, x + 0.78, TOP - 0.1)


def well():
    x1, y1, x2, y2 = WELL
    rect("NWell", x1, y1, x2, y2)

    # One ThickGateOx over the whole well merges the devices' own, which lie
    # closer together than TGO.e allows. The tie then needs 0.62 um of NWell
    # around it (NW.e1).
    rect("ThickGateOx", x1, y1, x2, y2)

    # One tie strip on the left is enough for LU.a, since no P+ area of the
    # well lies more than 19 um from it. G leaves on the right side.
    length = y2 - y1 - 1.3
    place(device("ntap1", w="1u", l=f"{length:g}u"), NTAP_X, y1 + 0.65)
    stack(NTAP_X + 0.08, VDDA_BAR[0] + 0.2, NTAP_X + 0.92, VDDA_BAR[1] - 0.4, "Metal1", "Metal3")


# ============================================================================
# Discharge switch and tie row
# ============================================================================
def discharge():
    """MDIS under the tie row: source up to it, drain to the OUT jumper."""
    tie = canvas.tie
    tie(LEFT, TIE_Y, RIGHT, TIE_Y + 1.0)
    port("VSS", "Metal1", LEFT + 0.1, TIE_Y + 0.2, LEFT + 0.9, TIE_Y + 0.8)

    x, y = MDIS_X, MDIS_Y
    place(device("nmosHV", w="4u", l="0.45u", ng=1), x, y)
    rect("Metal1", x, y, x + 0.3, TIE_Y)
    drain = x + 0.98
    rect("Metal1", drain - STRIPE_M1 / 2, y, drain + STRIPE_M1 / 2, y + 4.0)
    cuts("Via1", drain - STRIPE_M1 / 2, y + 0.2, drain + STRIPE_M1 / 2, y + 4.0)
    rect("Metal2", drain - STRIPE_M2 / 2, y + 0.2, drain + STRIPE_M2 / 2, OUT_JUMPER[1])

    # ENB contact under the finger, out to the left edge on Metal1
    rect("GatPoly", x + 0.24, y - 0.62, x + 0.89, y - 0.18)
    rect("Cont", x + 0.485, y - 0.48, x + 0.645, y - 0.32)
    rect("Metal1", LEFT, y - 0.55, x + 0.83, y - 0.25)
    port("ENB", "Metal1", LEFT + 0.1, y - 0.55, LEFT + 0.9, y - 0.25)


# ============================================================================
# Resistors
# ============================================================================
def plate(x, y, length, side):
    """Metal1 end plate of a rppd placed at (x, y)."""
    if side == "bottom":
        return (x + 0.02, y - 0.43, x + RES_W - 0.02, y - 0.13)
    return (x + 0.02, y + length + 0.13, x + RES_W - 0.02, y + length + 0.43)


def join(a, b):
    rect("Metal1", a[0], a[1], b[2], b[3])


def bleed():
    """Four units in series, OUT on the first top plate, VSS on the last."""
    unit = device("rppd", w=f"{RES_W:g}u", l=f"{BLEED_L:g}u")
    xs = [slot * RES_PITCH for slot in range(6)]
    for x in xs:
        place(unit, x, BLEED_Y)
    top_plates = [plate(x, BLEED_Y, BLEED_L, "top") for x in xs]
    bottom_plates = [plate(x, BLEED_Y, BLEED_L, "bottom") for x in xs]

    join(bottom_plates[1], bottom_plates[2])
    join(top_plates[2], top_plates[3])
    join(bottom_plates[3], bottom_plates[4])

    # VSS end and both dummies up to the tie row
    for slot in (0, 4, 5):
        x1, _, x2, y2 = top_plates[slot]
        rect("Metal1", x1 + 0.5, y2 - 0.3, x2 - 0.5, TIE_Y)
    for slot in (0, 5):
        x = xs[slot]
        rect("Metal1", x + 0.5, BLEED_Y - 0.43, x + 1.5, BLEED_Y + BLEED_L + 0.43)

    # OUT jumper from the trunk to RBL
    x1, y1, x2, y2 = top_plates[1]
    rect("Metal2", TRUNK_X[0], OUT_JUMPER[0], x2, OUT_JUMPER[1])
    middle = (x1 + x2) / 2
    for dx in (-0.4, 0.4):
        rect("Via1", middle + dx - 0.095, (y1 + y2) / 2 - 0.095, middle + dx + 0.095, (y1 + y2) / 2 + 0.095)
    rect("Metal3", TRUNK_X[0], OUT_JUMPER[0], TRUNK_X[1], OUT_BAR[0])
    cuts("Via2", TRUNK_X[0], OUT_JUMPER[0], TRUNK_X[1], OUT_JUMPER[1], 0.08)


def zero_resistor():
    """Rz: its top plate on the OUT bar, its bottom plate on the Cm2 bottom plate."""
    place(device("rppd", w=f"{RES_W:g}u", l=f"{RZ_L:g}u"), RZ_X, RZ_Y)
    x1, y1, x2, y2 = plate(RZ_X, RZ_Y, RZ_L, "top")
    pad = (x1 + 0.4, y1, x1 + 1.4, y1 + 1.0)
    rect("Metal1", *pad)
    stack(*pad, "Metal1", "Metal3")
    rect("Metal3", pad[0], pad[1], pad[2], OUT_BAR[0] + 1.0)
    rect("Metal3", RIGHT - 0.5, OUT_BAR[0], pad[2], OUT_BAR[0] + 1.0)

    x1, y1, x2, y2 = plate(RZ_X, RZ_Y, RZ_L, "bottom")
    pad = (x1 + 0.4, y2 - 1.3, x1 + 1.4, y2)
    stack(*pad, "Metal1", "Metal5")
    rect("Metal5", pad[0], pad[1], CM_X, pad[3])


# ============================================================================
# Miller capacitor
# ============================================================================
def miller_capacitor():
    # G on the top plate, which keeps the substrate capacitance of the bottom
    # plate on GZ, away from the gate node
    place(device("cmim", w=f"{CM_SIDE:g}u", l=f"{CM_SIDE:g}u"), CM_X, CM_Y)


# ============================================================================
# Ports on the bars
# ============================================================================
def ports():
    port("OUT", "Metal3", LEFT + 0.1, OUT_BAR[0] + 2.0, LEFT + 0.9, OUT_BAR[1] - 1.0)
    port("VDDA", "Metal3", LEFT + 0.1, VDDA_BAR[0] + 1.0, LEFT + 0.9, VDDA_BAR[1] - 2.0)


# ============================================================================
# Build
# ============================================================================
def main():
    pass_device()
    gate_stack()
    gate_switch()
    well()
    discharge()
    bleed()
    zero_resistor()
    miller_capacitor()
    ports()
    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
