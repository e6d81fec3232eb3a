# Latch-up and wide-metal spacing on a drawn GDS

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# Drawing layers, from the layer table of the SG13G2 Layout Rules (chapter 2)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_MAX = 20.0
GRID = 0.05

# Wide-line spacing rules: name, layer, wider than, run above, space (um).
# Values are those of sg13g2_tech_default.json (M1_e, M1_f, Mn_e, Mn_f, TM2_bR).
# The deck (rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc)
# defines a wide line as what survives sizing the metal down and up by half the
# width, and the parallel run as the projection of one facing edge on the other,
# at least run + 0.001 um. TM2.bR leaves out TopMetal2 under IND (Note 1 of
# section 5.25 of the Layout Rules), and the deck runs it only as a recommended rule.
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Search this many rule spaces away for the nearest neighbour
SEARCH = 4


class Unreadable(Exception):
    pass


def say(text):
    print(f"layout_rules: {text}", flush=True)


def figure_line(rule, what, measured, limit, verdict):
    print(f"{rule:<7} {what:<62} {measured:>10}  {limit:<11} {verdict}", flush=True)


def um(value):
    return f"{value:.3f} um"


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path} cannot be read: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise Unreadable(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


# Latch-up rule LU.b

def derive_substrate(layout, cell):
    """N+ active and substrate ties as section 4.2 of the Layout Rules derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    if activ.is_empty():
        raise Unreadable(f"layer Activ {ACTIV[0]}/{ACTIV[1]} is empty")
    if psd.is_empty():
        raise Unreadable(f"layer pSD {PSD[0]}/{PSD[1]} is empty, so the layout has no substrate tie")

    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing, nSD likewise.
    # The kit's deck (ihp-sg13g2.drc, common derivations) leaves out the drawn terms.
    extent = db.Region(cell.bbox())
    pwell = (extent - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)) + region(layout, cell, PWELL)
    nsd = (extent - psd - region(layout, cell, NSD_BLOCK)) + region(layout, cell, NSD)
    pwell.merge()
    nsd.merge()

    nplus = activ & nsd & pwell
    ties = activ & psd & pwell
    return nplus, ties


def sample_points(polygon, step):
    """Points on a grid of the given step inside every trapezoid of the polygon, edges included."""
    chunks = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
        points = [(point.x, point.y) for point in piece.each_point()]
        ys = [y for _, y in points]
        bottom, top = min(ys), max(ys)
        rows = np.linspace(bottom, top, max(2, math.ceil((top - bottom) / step) + 1))
        for y in rows:
            xs = crossings_at(points, y)
            left, right = min(xs), max(xs)
            columns = np.linspace(left, right, max(2, math.ceil((right - left) / step) + 1))
            chunks.append(np.column_stack((columns, np.full(len(columns), y))))
    return np.vstack(chunks)


def crossings_at(points, y):
    xs = []
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        if min(y1, y2) <= y <= max(y1, y2):
            if y1 == y2:
                xs += [x1, x2]
            else:
                xs.append(x1 + (x2 - x1) * (y - y1) / (y2 - y1))
    return xs


def tie_edges(ties):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each() for edge in polygon.each_edge()]
    return np.array(edges, dtype=float)


def nearest_distance(points, edges):
    """Distance from each point to the nearest of the edges, in the units of both."""
    start = edges[:, 0:2]
    direction = edges[:, 2:4] - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    for first in range(0, len(points), 1024):
        block = points[first:first + 1024]
        offset = block[:, None, :] - start[None, :, :]
        along = np.clip((offset * direction[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
        foot = start[None, :, :] + along[:, :, None] * direction[None, :, :]
        result[first:first + 1024] = np.sqrt(((block[:, None, :] - foot) ** 2).sum(axis=2)).min(axis=1)
    return result


def farthest_point(area, edges, step):
    """The sample of the area farthest from its nearest edge: distance, point and sample count."""
    low = np.minimum(edges[:, 0:2], edges[:, 2:4])
    high = np.maximum(edges[:, 0:2], edges[:, 2:4])
    worst, where, count = -1.0, None, 0
    for polygon in area.each():
        points = sample_points(polygon, step)
        count += len(points)

        # Keep the edges that could be nearest to some point of the polygon
        box = polygon.bbox()
        reach = nearest_distance(points[:1], edges)[0] + math.hypot(box.width(), box.height())
        near = ((low[:, 0] <= box.right + reach) & (high[:, 0] >= box.left - reach)
                & (low[:, 1] <= box.top + reach) & (high[:, 1] >= box.bottom - reach))
        distance = nearest_distance(points, edges[near])
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, where = distance[index], points[index]
    return worst, where, count


def check_latchup(layout, cell):
    dbu = layout.dbu
    nplus, ties = derive_substrate(layout, cell)
    if nplus.is_empty():
        raise Unreadable("no N+ active outside NWell, so LU.b has nothing to measure")
    say(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")

    what = "N+ active outside NWell to a substrate tie, farthest part"
    if ties.is_empty():
        figure_line("LU.b", what, "no tie", f"<= {LU_B_MAX:g} um", "FAIL")
        return False

    # Points that lie on a tie are at zero distance, so sample only the rest
    free = nplus - ties
    if free.is_empty():
        figure_line("LU.b", what, um(0.0), f"<= {LU_B_MAX:g} um", "pass")
        return True
    edges = tie_edges(ties)
    worst, (x, y), count = farthest_point(free, edges, GRID / dbu)
    worst *= dbu
    say(f"LU.b: {count} sample points against {len(edges)} tie edges")

    # A point of the area lies at most half a grid diagonal from a sample
    resolution = GRID / math.sqrt(2)
    passed = worst <= LU_B_MAX
    figure_line("LU.b", what, um(worst), f"<= {LU_B_MAX:g} um", "pass" if passed else "FAIL")
    say(f"LU.b: farthest point ({x * dbu:.3f}, {y * dbu:.3f}), sampled every {GRID:g} um, "
        f"so the true worst is at most {resolution:.3f} um above it")
    return passed


# Wide-line spacing

def check_wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        raise Unreadable(f"layer Metal1 {METALS['Metal1'][0]}/{METALS['Metal1'][1]} is empty")
    inductor = region(layout, cell, IND)

    failed = []
    for rule, name, wider, run, space in WIDE_RULES:
        metal = metals[name]
        lines = metal - inductor if rule == "TM2.bR" else metal
        half = round(wider / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        limit = f">= {space:g} um"
        outside = " outside IND" if rule == "TM2.bR" else ""
        if wide.is_empty():
            figure_line(rule, f"no {name} line wider than {wider:g} um{outside}", "-", limit, "pass")
            continue

        # Measure the nearest facing edge with the deck's width and run filters.
        # Shielding stays off because a wide line's own edge would shield it from
        # a wide neighbour, so that a pair of wide lines went unseen (the kit's deck
        # keeps it on and passes two 12 um Metal3 squares 0.5 um apart).
        search = round(SEARCH * space / dbu)
        pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        what = f"space beside {name} wider than {wider:g} um, run above {run:g} um"
        if pairs.is_empty():
            figure_line(rule, what, f"> {um(search * dbu)}", limit, "pass")
            continue
        closest = min(pairs.each(), key=lambda pair: pair.distance())
        smallest = closest.distance()
        passed = smallest >= round(space / dbu)
        figure_line(rule, what, um(smallest * dbu), limit, "pass" if passed else "FAIL")
        if not passed:
            box = closest.bbox()
            say(f"{rule}: {pairs.count()} facing edge pairs within {SEARCH} spaces, closest at "
                f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
            failed.append(rule)
    return failed


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to flatten, if the GDS has more than one top cell")
    options = parser.parse_args()

    try:
        layout, cell = load(options.gds, options.cell)
        say(f"reading {options.gds}, cell {cell.name} flattened, {layout.dbu * 1000:g} nm grid")
        print(f"{'rule':<7} {'figure':<62} {'measured':>10}  {'limit':<11} verdict", flush=True)
        failed = [] if check_latchup(layout, cell) else ["LU.b"]
        failed += check_wide_spacing(layout, cell)
    except Unreadable as error:
        say(f"ERROR: {error}")
        return 2

    if failed:
        say(f"FAIL: {', '.join(failed)}")
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
