# ----------------------------------------------------------------------------
# shapes.py : layers, boxes, cuts and ports for the block scripts
# ----------------------------------------------------------------------------
import os
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(PDK, "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401,E402 (registers SG13_dev)

# ============================================================================
# Layers and cut sizes (um)
# ============================================================================
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22),
        "Via3": (0.19, 0.22), "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42)}


def grid(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One top cell and the drawing calls that the block scripts share."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def cuts(self, layer, x1, y1, x2, y2, margin=0.06):
        """Fill a box with as many cuts as fit, each at least margin inside."""
        size, space = CUTS[layer]
        x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
        y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
        nx = max(1, int((x2 - x1 + space) // (size + space)))
        ny = max(1, int((y2 - y1 + space) // (size + space)))
        x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
        y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = grid(x0 + i * (size + space))
                y = grid(y0 + j * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal low to metal high over one box, with the vias between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
            if level < last:
                self.cuts(f"Via{level + 1}", x1, y1, x2, y2)

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, float(rotation), mirror, float(x), float(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def device(self, name, **params):
        """One of the kit's PCells (SG13_dev); values are passed as strings."""
        return self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})

    def port(self, name, layer, x1, y1, x2, y2):
        """Text and pin box on the metal's pin purposes; the box must lie inside the metal."""
        number = LAYERS[layer][0]
        box = db.DBox(grid(x1), grid(y1), grid(x2), grid(y2))
        self.top.shapes(self.layout.layer(number, 2)).insert(box)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(name, box.center().x, box.center().y))

    def tie(self, x1, y1, x2, y2):
        """P+ substrate tie strip with Metal1 over it and a contact each micron."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.rect("Metal1", x1, y1, x2, y2)
        horizontal = (x2 - x1) > (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        for k in range(int((length - 0.5) // 1.0)):
            offset = 0.5 + k * 1.0
            cx = x1 + offset if horizontal else (x1 + x2) / 2
            cy = (y1 + y2) / 2 if horizontal else y1 + offset
            self.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def ntap(self, x1, y1, x2, y2):
        """N+ well tie strip; no pSD, and no NBulay, which NBL.a would refuse."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("Metal1", x1, y1, x2, y2)
        for k in range(int((x2 - x1 - 0.5) // 1.0)):
            cx = x1 + 0.5 + k * 1.0
            self.rect("Cont", cx - 0.08, (y1 + y2) / 2 - 0.08, cx + 0.08, (y1 + y2) / 2 + 0.08)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{path}: {box.width():.1f} x {box.height():.1f} um")
