#!/usr/bin/env python3
"""Own measurement of the SG13G2 substrate-tie distance (LU.b) and wide-line spacing on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

import cell_ports

GDS_HEADER = b"\x00\x06\x00\x02"

# drawn layers, as the kit numbers them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)

LUB_LIMIT_UM = 20.0

# layer, (layer, datatype), wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

COARSE_SIDES = 64
FINE_SIDES = 512


class MeasureError(Exception):
    pass


# reading

def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeasureError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({error})") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MeasureError(f"{path}: several top cells ({names}), name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b

def substrate_regions(layout, cell):
    """N+ Activ in PWell and the pSD-PWell ties, derived as the kit's DRC deck does.

    The kit takes N+ as Activ outside pSD and nSD:block, so the nSD drawing
    itself does not enter. PWell is the cell extent less NWell, PWell:block
    and the 1-DBU rim of DigiSub.
    """
    active = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    extent = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap

    nactiv = active - (psd + shapes(layout, cell, NSD_BLOCK))
    pactiv = active & psd
    return nactiv & pwell, pactiv & pwell


def disk(radius, sides):
    """Polygon inscribed in the circle of the given radius (DBU)."""
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius, sides):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius, sides))


def bisect(nplus, ties, low, high, sides):
    """Least radius in (low, high] whose grown ties cover every N+ point, high known to cover."""
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle, sides).is_empty():
            high = middle
        else:
            low = middle
    return high


def lub_worst(layout, cell):
    """Largest distance (DBU) from any point of N+ in PWell to the nearest tie, and where it is.

    The figure is the directed Hausdorff distance from the N+ region to the tie
    region: the least radius r for which the ties, grown by a disk of radius r,
    cover every N+ point. We bisect on r to one DBU. The disk is an inscribed
    polygon, so a coarse 64-gon brackets r and a 512-gon settles it, and the
    figure reads at most about a nanometre high. This is stricter than the
    kit's LU.b, which passes an N+ area that merely reaches into the grown ties.
    """
    nplus, ties = substrate_regions(layout, cell)
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        spot = nplus.bbox().center()
        raise MeasureError(f"N+ Activ in PWell near ({spot.x * layout.dbu:.3f}, {spot.y * layout.dbu:.3f}) um has no substrate tie")
    if uncovered(nplus, ties, 0, FINE_SIDES).is_empty():
        return 0, None

    reach = (nplus + ties).bbox()
    high = math.ceil(math.hypot(reach.width(), reach.height())) + 1
    coarse = bisect(nplus, ties, 0, high, COARSE_SIDES)
    low = max(0, math.floor(coarse * math.cos(math.pi / COARSE_SIDES)) - 2)
    worst = bisect(nplus, ties, low, coarse, FINE_SIDES)

    spot = uncovered(nplus, ties, worst - 1, FINE_SIDES).bbox().center()
    return worst, spot


# wide-line spacing

def segment_distance(first, second):
    """Least distance (DBU) between two edges."""
    def point_to_edge(point, edge):
        dx, dy = edge.dx(), edge.dy()
        length2 = dx * dx + dy * dy
        if length2 == 0:
            return math.hypot(point.x - edge.p1.x, point.y - edge.p1.y)
        t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
        t = min(1.0, max(0.0, t))
        return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)

    if first.intersects(second):
        return 0.0
    return min(point_to_edge(first.p1, second), point_to_edge(first.p2, second),
               point_to_edge(second.p1, first), point_to_edge(second.p2, first))


def interval(edge, direction, origin):
    """Span of an edge projected onto a unit direction from an origin."""
    ends = [(point.x - origin.x) * direction[0] + (point.y - origin.y) * direction[1] for point in (edge.p1, edge.p2)]
    return min(ends), max(ends)


def coincident_part(edge, boundary):
    """The part of edge that lies on a boundary edge, or None."""
    length = edge.length()
    if length == 0 or boundary.length() == 0:
        return None
    direction = (edge.dx() / length, edge.dy() / length)
    cross = abs(direction[0] * boundary.dy() - direction[1] * boundary.dx()) / boundary.length()
    if cross > 1e-3:
        return None

    # Allow one DBU off the line, because grown and shrunk off-grid edges snap.
    if abs(boundary.distance(edge.p1)) > 1 or abs(boundary.distance(edge.p2)) > 1:
        return None
    low, high = interval(boundary, direction, edge.p1)
    low, high = max(low, 0.0), min(high, length)
    if high - low < 1:
        return None
    start = db.Point(round(edge.p1.x + direction[0] * low), round(edge.p1.y + direction[1] * low))
    end = db.Point(round(edge.p1.x + direction[0] * high), round(edge.p1.y + direction[1] * high))
    return db.Edge(start, end)


def parallel_run(part, facing):
    """Length of part's projection that falls onto the facing edge."""
    length = facing.length()
    direction = (facing.dx() / length, facing.dy() / length)
    low, high = interval(part, direction, facing.p1)
    return min(high, length) - max(low, 0.0)


class BoundaryIndex:
    """Edges of the wide parts, bucketed on a grid for lookup near an edge."""

    def __init__(self, region, pitch):
        self.pitch = pitch
        self.buckets = {}
        for edge in region.edges().each():
            for key in self.keys(edge.bbox()):
                self.buckets.setdefault(key, []).append(edge)

    def keys(self, box):
        for column in range(box.left // self.pitch, box.right // self.pitch + 1):
            for row in range(box.bottom // self.pitch, box.top // self.pitch + 1):
                yield column, row

    def near(self, edge):
        found = {}
        for key in self.keys(edge.bbox().enlarged(2, 2)):
            for candidate in self.buckets.get(key, ()):
                found[str(candidate)] = candidate
        return found.values()


def wide_violations(layout, cell):
    """Count of places that break a wide-line rule, and each violation as (layer name, layer, shortfall um, marker)."""
    dbu = layout.dbu
    found = []
    markers = {}
    for name, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        # Inductor turns are left out of the wide TopMetal2 lines, as in the kit's TM2.bR.
        candidates = metal
        if name == "TopMetal2":
            candidates = metal - shapes(layout, cell, INDUCTOR)

        # Wide parts are what survives shrinking and regrowing by half the width.
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue
        index = BoundaryIndex(wide, max(round(50 / dbu), 1))

        # A one-layer space check keeps shielding and sees two wide lines
        # facing each other, which a wide-to-all separation check misses.
        limit = round(space / dbu)
        least_run = round(run / dbu) + 1
        pairs = metal.space_check(limit, min_projection=least_run)
        for pair in pairs.each():
            distance = None
            for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
                for boundary in index.near(edge):
                    part = coincident_part(edge, boundary)
                    if part is None or parallel_run(part, facing) < least_run:
                        continue
                    gap = segment_distance(part, facing)
                    distance = gap if distance is None else min(distance, gap)
            if distance is None or distance >= limit:
                continue
            marker = pair.polygon(1)
            found.append((name, layer, space - distance * dbu, marker))
            markers.setdefault(name, db.Region()).insert(marker)

    places = sum(region.merged().count() for region in markers.values())
    return places, found


# report

def measure(path, top_name=None):
    layout, cell = read_layout(path, top_name)
    dbu = layout.dbu
    figures = {}
    remarks = []
    problems = []

    try:
        worst, spot = lub_worst(layout, cell)
        figures["lub_worst_um"] = f"{worst * dbu:.3f}"
        if spot is not None:
            remarks.append(f"farthest N+ point from a tie near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) um, limit {LUB_LIMIT_UM:g} um")
    except MeasureError as error:
        problems.append(str(error))

    places, found = wide_violations(layout, cell)
    figures["wide_space_violations"] = str(places)
    if found:
        name, layer, shortfall, marker = max(found, key=lambda item: item[2])
        center = marker.bbox().center()
        figures["wide_space_worst_um"] = f"{shortfall:.3f}"
        remarks.append(f"worst wide-line space on {name} ({layer[0]}/{layer[1]}) near "
                       f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um, {shortfall:.3f} um short")
    else:
        figures["wide_space_worst_um"] = "0"
    return figures, remarks, problems


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the file's single top cell)")
    cell_ports.add_option(parser)
    options = parser.parse_args(argv)
    try:
        cell_ports.check_option(options)
    except cell_ports.PortError as error:
        sys.exit(f"{Path(__file__).stem}: {error}")

    try:
        figures, remarks, problems = measure(options.gds, options.top)
    except MeasureError as error:
        sys.exit(f"kit_rules: {error}")

    for remark in remarks:
        print(remark)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if problems:
        sys.exit("kit_rules: " + "; ".join(problems))


if __name__ == "__main__":
    main(sys.argv[1:])
