#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_rules.py : LU.b and wide-metal spacing measured on a GDS
# ----------------------------------------------------------------------------
# Layers, derivations and values follow the kit's KLayout deck under
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc (layers_def.drc,
# 7_2_latchup.drc, 5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc and
# sg13g2_tech_default.json).

import argparse
import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD = (1, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
IND = (27, 0)

LU_B = 20.0
BISECT_STEP = 0.01   # um

# rule, layer, wider than, parallel run above, min space (um); deck checks the
# space from the layer to its wide part, sized(-w/2).sized(+w/2)
METALS = [("M1", (8, 0)), ("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))]
SPACING = ([(f"{name}.e", layer, 0.3 if name == "M1" else 0.39, 1.0,
             0.22 if name == "M1" else 0.24) for name, layer in METALS]
           + [(f"{name}.f", layer, 10.0, 10.0, 0.6) for name, layer in METALS]
           + [("TM2.bR", (134, 0), 5.0, 50.0, 5.0)])
WINDOW = 4           # report spaces up to this many times the rule value


class RuleError(Exception):
    pass


def load(path, cell_name):
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    if len(head) < 4 or head[2:4] != b"\x00\x02":   # a GDS opens with a HEADER record
        raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    """Polygon inscribed in the circle of `radius` (dbu), within 2 dbu of it."""
    sides = max(16, math.ceil(math.pi * math.sqrt(radius / 4)))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def covered(nplus, ties, radius):
    """Is every N+ point within `radius` (dbu) of a tie?  Sizing with cut corners
    (mode 0) lies inside the round sizing, so it clears most N+ cheaply; the round
    sizing (Minkowski sum with a disc) is done only for the ties near what is left."""
    rest = nplus - ties.sized(radius, 0)
    if rest.is_empty():
        return True
    near = ties.interacting(rest.sized(radius))
    return (rest - near.minkowski_sum(disc(radius))).is_empty()


def lub_worst(layout, cell):
    """Largest distance (um) from any N+ point to the nearest tie; None without N+."""
    activ, psd = flat(layout, cell, ACTIV), flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)
    # pwell = extent - PWell:block - NWell - the 1 nm rim of DigiSub (ihp-sg13g2.drc)
    not_pwell = flat(layout, cell, PWELL_BLOCK) + flat(layout, cell, NWELL) + (digisub - digisub.sized(-1))
    # nact_fet = Activ - (pSD + nSD:block), in pwell. The deck leaves out Activ under pSD
    # or nSD:block, in NWell (ntaps, PMOS), under PWell:block or on the DigiSub rim, and it
    # reads Activ 1/0 only: npn13G2's emitter area is Activ:mask 1/20 under nSD:block, so
    # its N+ is the collector strip, and its own pSD Activ ring is a tie.
    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) - not_pwell
    ties = (activ & psd) - not_pwell            # ptap = pactiv and pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no substrate tie (P+ Activ in PWell)")
    nplus.merge()
    ties.merge()
    # The rule's words, "any portion of N+Activ", are measured: the farthest N+ point from
    # its nearest tie. (The deck's LU.b is weaker: it flags an N+ polygon only when no tie
    # comes within 20 um of any part of it.) Bisection on the distance to 0.01 um; the disc
    # is inscribed in the circle, so the answer is an upper bound, high by at most 0.012 um.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    step = max(1, round(BISECT_STEP / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def on_edge(edge, other):
    """Length (dbu) of `other` that lies along `edge`, within 1 dbu of its line."""
    d, length = edge.d(), edge.length()
    if length == 0:
        return 0
    for p in (other.p1, other.p2):
        if abs(d.x * (p.y - edge.p1.y) - d.y * (p.x - edge.p1.x)) > length:
            return 0
    t = sorted(((p.x - edge.p1.x) * d.x + (p.y - edge.p1.y) * d.y) / length
               for p in (other.p1, other.p2))
    return max(0, min(length, t[1]) - max(0, t[0]))


def wide_space(layout, cell, layer, width, run, space):
    """Smallest space (um) beside a wide line over a run above `run`; 'no wide line',
    or 'none near' when no such space is below WINDOW x space."""
    dbu = layout.dbu
    metal = flat(layout, cell, layer)
    metal.merge()
    source = metal - flat(layout, cell, IND) if layer == (134, 0) else metal   # TM2.bR skips inductors
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)     # the deck's wide part: wider than `width`
    if wide.is_empty():
        return "no wide line"
    # Every space and notch of the layer, shielded, whose edges run side by side over more
    # than `run` (projection metric: the pair's edges are the parts that face each other),
    # kept when one side runs along a wide line for more than `run`. The deck's sep(metal,
    # wide) is not used: KLayout shields it with the wide line's own edges, so it never
    # sees the space between two wide lines.
    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(WINDOW * space / dbu), False, db.Region.Projection,
                              None, run_dbu + 1, None)
    index = db.Shapes()
    for edge in wide.edges().each():
        index.insert(edge)
    spaces = [pair.distance() for pair in pairs.each()
              if any(sum(on_edge(side, shape.edge) for shape in index.each_touching(side.bbox()))
                     > run_dbu for side in (pair.first, pair.second))]
    return min(spaces) * dbu if spaces else "none near"


def main(arguments):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)
    try:
        layout, cell = load(options.gds, options.cell)
        worst = lub_worst(layout, cell)
    except RuleError as error:
        print(f"pigra_rules: {error}", file=sys.stderr)
        return 2

    verdicts = []
    if worst is None:
        print("lub_worst_um = none")
        print("# LU.b: no N+ active outside NWell")
        verdicts.append(("LU.b", True))
    else:
        print(f"lub_worst_um = {worst:.2f}")
        verdicts.append(("LU.b", worst <= LU_B))

    for rule, layer, width, run, space in SPACING:
        name = rule.lower().replace(".", "_") + "_space_um"
        found = wide_space(layout, cell, layer, width, run, space)
        if isinstance(found, str):
            print(f"{name} = inf")
            if found == "no wide line":
                print(f"# {rule}: no line wider than {width:g} um on {layer[0]}/{layer[1]}")
            else:
                print(f"# {rule}: no space below {WINDOW * space:g} um beside a line wider than"
                      f" {width:g} um over a run above {run:g} um")
            verdicts.append((rule, True))
        else:
            print(f"{name} = {found:.3f}")
            verdicts.append((rule, found >= space - 1e-9))

    for rule, passed in verdicts:
        print(f"{rule}: {'pass' if passed else 'fail'}")
    return 0 if all(passed for _, passed in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
