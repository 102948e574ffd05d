#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_bias.py : layout of the sink bias, cascode gate and bleeds
# ----------------------------------------------------------------------------
from rows import Rows
from shapes import Canvas

OUTPUT = "build/layout/pigra_bias.gds"

# ============================================================================
# Floorplan
# ============================================================================
CAPS = [("XCG", 52.0, "VBF"), ("XCCAS", 58.0, "VCAS")]

PORTS = ["VDDA", "VSS", "D", "VB", "NB", "VCAS", "ENH", "ENB", "C1", "C2", "FD"]
NETS  = PORTS + ["VBF"]

# Rows from the bottom up, each device as layout/rows.py reads it.
# The follower sits in its own well on VCAS, kept from the VDDA well by the
# NMOS row between them.
ROWS = [
    dict(kind="pmosHV", tie="VCAS", devices=[
        ("XMPF",   "pmosHV", 20.0, 8.0, ["VCAS", "FD", "VCAS"], "VBF", False),
    ]),
    # MBL1 and MBL2 bleed C1 and C2 alike: side by side, same size and
    # orientation, sharing their source strip
    dict(kind="nmosHV", tie="VSS", devices=[
        ("XMNB",   "nmosHV", 4.0, 4.0, ["VSS", "NB"], "NB", False),
        ("XMBL1",  "nmosHV", 1.0, 20.0, ["C1", "VSS"], "NB", False),
        ("XMBL2",  "nmosHV", 1.0, 20.0, ["VSS", "C2"], "NB", True),
        ("XMOFFN", "nmosHV", 2.0, 0.45, ["VSS", "NB"], "ENB", False),
        ("XMOFFC", "nmosHV", 1.0, 0.45, ["VSS", "VCAS"], "ENB", False),
    ]),
    # MPB has MP1's W and L, in two 10 um fingers
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XMPB",   "pmosHV", 20.0, 4.0, ["VDDA", "NB", "VDDA"], "D", False),
        ("XMOFFD", "pmosHV", 2.0, 0.45, ["VDDA", "D"], "ENH", False),
        ("XMPC",   "pmosHV", 1.0, 30.0, ["VDDA", "VCAS"], "ENB", False),
    ]),
    dict(kind="rhigh", tie="VSS", devices=[
        ("XRG",    "rhigh", 0.5, 74.0, ["VB", "VBF"], None, False),
    ]),
]


# ============================================================================
# Build
# ============================================================================
def main():
    canvas = Canvas("pigra_bias")
    Rows(canvas, NETS).draw(ROWS, PORTS, CAPS)
    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
