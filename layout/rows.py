# ----------------------------------------------------------------------------
# rows.py : device rows, tracks and spines of the small blocks
# ----------------------------------------------------------------------------
# pigra_bias, pigra_start and pigra_ls place their devices in rows of PCells.
# Each row has its gate tracks below and its drain and source tracks above on
# Metal2, every net has one Metal3 spine on the left, and each port is
# labelled at the bottom of its spine. The block scripts hold the rows.

# ============================================================================
# Floorplan (um)
# ============================================================================
TRACK_W      = 0.3                     # Metal2 tracks, one per net and channel
TRACK_PITCH  = 0.6
PAD          = 0.15                    # half side of a Metal1 via landing
SPINE_W      = 0.5                     # Metal3 spines, one per net
SPINE_PITCH  = 1.0
DEVICE_GAP   = 1.0
TIE_W        = 1.0
ROW_X        = 0.0                     # left edge of the device rows
STRIP        = 0.38                    # finger pitch beyond L: 0.11 + 0.16 + 0.11

# Capacitors above the rows, each with its plates taken down to Metal4 bars
CAP_GAP      = 4.0
CAP_RISE     = 8.0                     # from the top row to the bottom plates
BAR_W        = 1.0


class Rows:
    """Rows of devices on one canvas, with a spine for every net of nets."""

    def __init__(self, canvas, nets):
        self.canvas = canvas
        self.rect, self.cuts, self.stack = canvas.rect, canvas.cuts, canvas.stack
        self.nets = nets
        self.spine_x = {net: ROW_X - 2.0 - index * SPINE_PITCH for index, net in enumerate(nets)}
        self.spine_span = {}

    def reach(self, net, y):
        low, high = self.spine_span.get(net, (y, y))
        self.spine_span[net] = (min(low, y), max(high, y))

    # ========================================================================
    # Wires
    # ========================================================================
    def landing(self, x, y):
        """Metal1 pad with one Via1 on a Metal2 track centred at y."""
        self.rect("Metal1", x - PAD, y - PAD, x + PAD, y + PAD)
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def track(self, net, y, right):
        x = self.spine_x[net]
        self.rect("Metal2", x - SPINE_W / 2, y - TRACK_W / 2, right + PAD, y + TRACK_W / 2)
        self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.reach(net, y)

    def tie_to_spine(self, net, y1, y2, right):
        """Run a tie strip's Metal1 left to its spine and stack up to Metal3."""
        x = self.spine_x[net]
        self.rect("Metal1", x - SPINE_W / 2, y1, right, y2)
        self.stack(x - SPINE_W / 2, y1, x + SPINE_W / 2, y2, "Metal1", "Metal3")
        self.reach(net, (y1 + y2) / 2)

    def gate_tab(self, x, y0, l, fingers):
        """Poly tab under the gates with one contact each; returns the tab's centre."""
        lefts = [x + 0.34 + k * (l + STRIP) for k in range(fingers)]
        span = min(l, 0.5)
        middles = [left + span / 2 for left in lefts]
        half = max(span / 2, 0.165)
        self.rect("GatPoly", middles[0] - half, y0 - 0.62, middles[-1] + half, y0 - 0.18)
        self.rect("Metal1", middles[0] - max(half, PAD), y0 - 0.59, middles[-1] + max(half, PAD), y0 - 0.21)
        for middle in middles:
            self.rect("Cont", middle - 0.08, y0 - 0.48, middle + 0.08, y0 - 0.32)
        return middles[0]

    # ========================================================================
    # Devices
    # ========================================================================
    def resistor(self, x, y0, w, l, nets, strip_y, right):
        """rhigh laid along the row, its ends taken up to their tracks; returns its right edge."""
        self.canvas.place(self.canvas.device("rhigh", w=f"{w}u", l=f"{l}u"), x + l + 0.41, y0, rotation=90)
        for sx, net in zip((x + 0.13, x + l + 0.69), nets):
            self.rect("Metal1", sx - 0.08, y0 + 0.3, sx + 0.08, strip_y[net])
            self.landing(sx, strip_y[net])
            right[net] = max(right.get(net, sx), sx)
        return x + l + 0.82

    def row(self, row, y_start):
        """One row of devices: gate tracks below, drain and source tracks above.

        A device is (name, PCell, w, l, strip nets, gate net, abut); an
        abutted device shares its first strip with the one before, and a strip
        net of None is a node inside such a stack.
        """
        devices = row["devices"]
        tall = max(entry[2] / max(1, len(entry[4]) - 1) for entry in devices)
        gate_nets = list(dict.fromkeys(entry[5] for entry in devices if entry[5]))
        strip_nets = list(dict.fromkeys(net for entry in devices for net in entry[4] if net))

        tie_y = y_start + 1.0
        gate_y = {net: tie_y + TIE_W + 0.75 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        y0 = max(gate_y.values(), default=tie_y + TIE_W) + TRACK_W / 2 + 1.05
        strip_y = {net: y0 + tall + 0.65 + index * TRACK_PITCH for index, net in enumerate(strip_nets)}
        right = {}

        x = ROW_X
        previous = None
        for name, cell, w, l, nets, gate, abut in devices:
            if abut:
                x = previous + (l + STRIP)
            elif previous is not None:
                x += DEVICE_GAP
            if cell == "rhigh":
                x = self.resistor(x, y0, w, l, nets, strip_y, right)
                continue
            self.canvas.place(self.canvas.device(cell, w=f"{w}u", l=f"{l}u", ng=len(nets) - 1), x, y0)
            previous = x

            for k, net in enumerate(nets):
                sx = x + 0.15 + k * (l + STRIP)
                if net is None:
                    # inner node of a stack: its Metal1 is grown to meet M1.d
                    self.rect("Metal1", sx - 0.08, y0, sx + 0.08, y0 + 0.6)
                    continue
                self.rect("Metal1", sx - 0.08, y0 + w / (len(nets) - 1) - 0.1, sx + 0.08, strip_y[net])
                self.landing(sx, strip_y[net])
                right[net] = max(right.get(net, sx), sx)

            gx = self.gate_tab(x, y0, l, len(nets) - 1)
            self.rect("Metal1", gx - 0.08, gate_y[gate], gx + 0.08, y0 - 0.5)
            self.landing(gx, gate_y[gate])
            right[("gate", gate)] = max(right.get(("gate", gate), gx), gx)
            x += (len(nets) - 1) * (l + STRIP) + 0.3

        for net, y in gate_y.items():
            self.track(net, y, right[("gate", net)])
        for net, y in strip_y.items():
            self.track(net, y, right[net])

        # substrate or well tie along the whole row
        x_end = x
        if row["kind"].startswith("pmos"):
            self.canvas.ntap(ROW_X, tie_y, x_end, tie_y + TIE_W)
        else:
            self.canvas.tie(ROW_X, tie_y, x_end, tie_y + TIE_W)
        self.tie_to_spine(row["tie"], tie_y, tie_y + TIE_W, ROW_X + 0.5)

        top = max(strip_y.values()) + TRACK_W / 2 + 0.6
        return dict(kind=row["kind"], tie=row["tie"], x_end=x_end, bottom=y_start, tie_y=tie_y,
                    y0=y0, active_top=y0 + tall, top=top)

    def wells(self, placed):
        """One NWell for each run of PMOS rows on the same net, and thick oxide over every HV row."""
        group = []
        for row in placed + [None]:
            if row and row["kind"].startswith("pmos") and (not group or group[-1]["tie"] == row["tie"]):
                group.append(row)
                continue
            if group:
                x_end = max(item["x_end"] for item in group)
                self.rect("NWell", ROW_X - 0.7, group[0]["tie_y"] - 0.7, x_end + 0.7, group[-1]["active_top"] + 0.7)
                group = []
            if row and row["kind"].startswith("pmos"):
                group = [row]
        for row in placed:
            if row["kind"].endswith("HV"):
                self.rect("ThickGateOx", ROW_X - 0.9, row["tie_y"] - 0.9, row["x_end"] + 0.9, row["active_top"] + 0.9)

    def capacitors(self, caps, rows_top):
        """MIM capacitors (name, side, top-plate net) over Metal4 bars, bottom plates on VSS."""
        bars = {"VSS": rows_top + 1.0}
        for index, (_, _, net) in enumerate(caps):
            bars[net] = rows_top + 1.0 + (index + 1) * 2 * BAR_W
        cap_y = max(bars.values()) + BAR_W + CAP_RISE
        right = {}

        x = ROW_X
        for name, side, net in caps:
            self.canvas.place(self.canvas.device("cmim", w=f"{side}u", l=f"{side}u"), x, cap_y)

            # top plate out past the bottom plate onto a Metal5 pad, down to its bar
            px = x + 4.0
            self.rect("TopMetal1", px, cap_y - 5.0, px + 3.2, cap_y + 1.0)
            self.rect("Metal5", px, bars[net], px + 3.2, cap_y - 2.4)
            self.cuts("TopVia1", px, cap_y - 5.0, px + 3.2, cap_y - 2.4, 0.45)
            self.cuts("Via4", px, bars[net], px + 3.2, bars[net] + BAR_W)
            right[net] = px + 3.2

            # bottom plate down to the VSS bar
            bx = x + 10.0
            self.rect("Metal5", bx, bars["VSS"], bx + 3.2, cap_y)
            self.cuts("Via4", bx, bars["VSS"], bx + 3.2, bars["VSS"] + BAR_W)
            right["VSS"] = bx + 3.2
            x += side + 1.2 + CAP_GAP

        for net, y in bars.items():
            sx = self.spine_x[net]
            self.rect("Metal4", sx - SPINE_W / 2, y, right[net], y + BAR_W)
            self.cuts("Via3", sx - SPINE_W / 2, y, sx + SPINE_W / 2, y + BAR_W)
            self.reach(net, y + BAR_W)

    # ========================================================================
    # Whole block
    # ========================================================================
    def draw(self, rows, ports, caps=()):
        placed = []
        y = 0.0
        for row in rows:
            placed.append(self.row(row, y))
            y = placed[-1]["top"]
        self.wells(placed)
        if caps:
            self.capacitors(caps, y)

        bottom = -1.0
        for net in self.nets:
            x = self.spine_x[net]
            # a port with no device in the block keeps a stub for its label
            low, high = self.spine_span.get(net, (bottom, bottom + 1.0))
            top = high + TRACK_W / 2
            self.rect("Metal3", x - SPINE_W / 2, bottom, x + SPINE_W / 2, top)
            if net in ports:
                self.canvas.port(net, "Metal3", x - 0.2, bottom + 0.1, x + 0.2, bottom + 0.6)
