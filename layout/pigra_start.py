#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_start.py : layout of the start-up, soft start and hold
# ----------------------------------------------------------------------------
from rows import Rows
from shapes import Canvas

OUTPUT = "build/layout/pigra_start.gds"

# ============================================================================
# Floorplan
# ============================================================================
CAPS = [("XCSS", 52.0, "SSN")]

PORTS = ["VDDA", "VSS", "D", "VB", "NB", "ENH", "ENB", "VCAS", "FD", "G"]
NETS  = PORTS + ["S", "LAG", "LAGB", "NS", "SSN"]

# Rows from the bottom up, each device as layout/rows.py reads it.
# The two 100 um gates take a row each, and the three PMOS rows share one
# well on VDDA.
ROWS = [
    # MFD and MFS form the 1:1 mirror of the follower current: side by side
    # on a shared source strip
    dict(kind="nmosHV", tie="VSS", devices=[
        ("XMSK", "nmosHV", 1.0, 40.0, ["VSS", "D"], "S", False),
        ("XMSN", "nmosHV", 1.0, 8.0, ["VSS", "S"], "NB", False),
        ("XMFD", "nmosHV", 2.0, 2.0, ["FD", "VSS"], "FD", False),
        ("XMFS", "nmosHV", 2.0, 2.0, ["VSS", "LAG"], "FD", True),
        ("XMSD", "nmosHV", 1.0, 0.45, ["VSS", "S"], "ENB", False),
        ("XMIN", "nmosHV", 1.0, 0.45, ["VSS", "LAGB"], "LAG", False),
        ("XMSZ", "nmosHV", 1.0, 0.45, ["VSS", "NS"], "ENB", False),
        ("XMSR", "nmosHV", 1.0, 0.45, ["VSS", "SSN"], "ENB", False),
    ]),
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XMSP", "pmosHV", 0.5, 100.0, ["VDDA", "S"], "ENB", False),
    ]),
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XMLP", "pmosHV", 0.5, 100.0, ["VDDA", "LAG"], "VSS", False),
    ]),
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XMSC", "pmosHV", 2.0, 10.0, ["VDDA", "SSN"], "D", False),
        ("XMBS", "pmosHV", 1.0, 4.0, ["NS", "VCAS"], "LAGB", False),
        ("XMSS", "pmosHV", 1.0, 2.0, ["NS", "VB"], "SSN", False),
        ("XMSW", "pmosHV", 1.0, 0.45, ["VDDA", "NS"], "ENB", False),
        ("XMIP", "pmosHV", 1.0, 0.45, ["VDDA", "LAGB"], "LAG", False),
        ("XMHL", "pmosHV", 2.0, 0.45, ["VDDA", "G"], "LAGB", False),
    ]),
]


# ============================================================================
# Build
# ============================================================================
def main():
    canvas = Canvas("pigra_start")
    Rows(canvas, NETS).draw(ROWS, PORTS, CAPS)
    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
