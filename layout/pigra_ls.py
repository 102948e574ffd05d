#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_ls.py : layout of the enable level shifter and trim drivers
# ----------------------------------------------------------------------------
from rows import Rows
from shapes import Canvas

OUTPUT = "build/layout/pigra_ls.gds"

# ============================================================================
# Floorplan
# ============================================================================
PORTS = ["VDDD", "VDDA", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "ENH", "ENB", "T0", "T1", "T2"]
NETS  = PORTS + ["en_n", "latch", "latch_n", "latch_buffer_n", "bleed4"]

# Rows from the bottom up, each device as layout/rows.py reads it.
# The thin-oxide rows on VDDD come first, then the thick-oxide rows on VDDA,
# so the two NWells stay well over NW.b1 apart.
ROWS = [
    dict(kind="nmos", tie="VSS", devices=[
        ("XM1",  "nmos", 0.5, 0.13, ["VSS", "en_n"], "EN", False),
        ("XM22", "nmos", 0.5, 0.13, ["VSS", "T0"], "TRIM0", False),
        ("XM24", "nmos", 0.5, 0.13, ["VSS", "T1"], "TRIM1", False),
        ("XM26", "nmos", 0.5, 0.13, ["VSS", "T2"], "TRIM2", False),
    ]),
    dict(kind="pmos", tie="VDDD", devices=[
        ("XM2",  "pmos", 1.0, 0.13, ["VDDD", "en_n"], "EN", False),
        ("XM23", "pmos", 1.0, 0.13, ["VDDD", "T0"], "TRIM0", False),
        ("XM25", "pmos", 1.0, 0.13, ["VDDD", "T1"], "TRIM1", False),
        ("XM27", "pmos", 1.0, 0.13, ["VDDD", "T2"], "TRIM2", False),
    ]),
    dict(kind="nmosHV", tie="VSS", devices=[
        ("XM3",  "nmosHV", 2.0, 0.45, ["VSS", "latch_n"], "EN", False),
        ("XM4",  "nmosHV", 2.0, 0.45, ["VSS", "latch"], "en_n", False),
        ("XM7",  "nmosHV", 0.3, 0.45, ["VSS", "latch"], "latch_n", False),
        ("XM16", "nmosHV", 0.3, 0.45, ["VSS", "latch_buffer_n"], "latch", False),
        ("XM18", "nmosHV", 1.0, 0.45, ["VSS", "ENH"], "latch_buffer_n", False),
        ("XM20", "nmosHV", 1.0, 0.45, ["VSS", "ENB"], "ENH", False),
    ]),
    # The bleeder stack shares its diffusion from device to device and is
    # split over two rows of one well at bleed4. The short devices come first
    # in the upper row to keep the ENH and ENB tracks short.
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XM8",  "pmosHV", 0.3, 20.0, ["VDDA", None], "VDDD", False),
        ("XM9",  "pmosHV", 0.3, 20.0, [None, None], "VDDD", True),
        ("XM10", "pmosHV", 0.3, 20.0, [None, None], "VDDD", True),
        ("XM11", "pmosHV", 0.3, 20.0, [None, "bleed4"], "VDDD", True),
    ]),
    dict(kind="pmosHV", tie="VDDA", devices=[
        ("XM5",  "pmosHV", 0.3, 2.0, ["VDDA", "latch_n"], "latch", False),
        ("XM6",  "pmosHV", 0.3, 2.0, ["VDDA", "latch"], "latch_n", False),
        ("XM17", "pmosHV", 0.6, 0.45, ["VDDA", "latch_buffer_n"], "latch", False),
        ("XM19", "pmosHV", 2.0, 0.45, ["VDDA", "ENH"], "latch_buffer_n", False),
        ("XM21", "pmosHV", 2.0, 0.45, ["VDDA", "ENB"], "ENH", False),
        ("XM12", "pmosHV", 0.3, 20.0, ["bleed4", None], "VDDD", False),
        ("XM13", "pmosHV", 0.3, 20.0, [None, None], "VDDD", True),
        ("XM14", "pmosHV", 0.3, 20.0, [None, None], "VDDD", True),
        ("XM15", "pmosHV", 0.3, 20.0, [None, "latch_n"], "VDDD", True),
    ]),
]


# ============================================================================
# Build
# ============================================================================
def main():
    canvas = Canvas("pigra_ls")
    Rows(canvas, NETS).draw(ROWS, PORTS)
    canvas.write(OUTPUT)


if __name__ == "__main__":
    main()
