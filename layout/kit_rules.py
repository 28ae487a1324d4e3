#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing measured on SG13G2 GDS, apart from the kit's DRC deck."""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
                    / "klayout" / "tech" / "sg13g2.lyp")

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in (
        SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

# Spaces are searched out to this multiple of the rule's limit, so a wide line
# with nothing closer is reported as a pass without a smallest space.
SEARCH_FACTOR = 4

# LU.b refinement stops when a cell's bounds are this close (database units),
# and gives up past this many cells, which makes the rule fail.
LATCHUP_TOLERANCE = 0.5
LATCHUP_CELL_LIMIT = 2_000_000
DISTANCE_BLOCK = 4_000_000

MAX_PLACES = 10


class KitRuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    limit: float
    status: str
    worst: float | None = None
    reason: str = ""
    places: list = field(default_factory=list)


# kit layers

def kit_layers(path=LAYER_PROPERTIES):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitRuleError(f"cannot read the kit's layer properties {path}: {error}") from error
    sources = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        if name and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES.values() if name not in sources]
    if missing:
        raise KitRuleError(f"layers missing from {path}: {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


# reading

def read_gds(path, layers):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise KitRuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: cannot read GDS ({error})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:5])
        raise KitRuleError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    top.flatten(True)

    regions = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        region.merge()
        regions[key] = region
    return top.name, layout.dbu, regions


# LU.b

def latchup_areas(regions):
    # Activ without pSD is n+ in SG13G2 whether nSD is drawn or not, so an N+ area is Activ
    # outside pSD and nSD.block and outside NWell. A substrate tie is P+ Activ outside NWell holding a Cont.
    activ = regions["Activ"]
    nwell = regions["NWell"]
    n_plus = activ - regions["pSD"] - regions["nSD.block"] - nwell
    p_plus = (activ & regions["pSD"]) - nwell
    ties = p_plus.overlapping(regions["Cont"])
    return n_plus, ties


def trapezoids(region):
    cells = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            y_bottom = min(y for _, y in points)
            y_top = max(y for _, y in points)
            bottom = [x for x, y in points if y == y_bottom]
            top = [x for x, y in points if y == y_top]
            cells.append((y_bottom, y_top, min(bottom), max(bottom), min(top), max(top)))
    return cells


def tie_edges(ties):
    starts, edges = [], []
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            starts.append(len(edges))
            edges.extend((e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in piece.each_edge())
    return np.array(starts, dtype=np.intp), np.array(edges, dtype=float).reshape(-1, 4)


def piece_distances(points, starts, edges):
    """Distance from each point to each convex tie piece, which no point lies inside."""
    ax, ay, bx, by = (edges[:, column] for column in range(4))
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    rows = max(1, DISTANCE_BLOCK // max(1, len(edges)))
    result = np.empty((len(points), len(starts)))
    for first in range(0, len(points), rows):
        px = points[first:first + rows, 0:1]
        py = points[first:first + rows, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        distance = np.hypot(px - ax - t * dx, py - ay - t * dy)
        result[first:first + rows] = np.minimum.reduceat(distance, starts, axis=1)
    return result


def split(cells):
    y0, y1, xl0, xr0, xl1, xr1 = cells.T
    tall = (y1 - y0) >= np.maximum(xr0 - xl0, xr1 - xl1)
    ym, xlm, xrm = (y0 + y1) / 2, (xl0 + xl1) / 2, (xr0 + xr1) / 2
    xm0, xm1 = (xl0 + xr0) / 2, (xl1 + xr1) / 2
    lower = np.where(tall[:, None], np.stack([y0, ym, xl0, xr0, xlm, xrm], 1),
                     np.stack([y0, y1, xl0, xm0, xl1, xm1], 1))
    upper = np.where(tall[:, None], np.stack([ym, y1, xlm, xrm, xl1, xr1], 1),
                     np.stack([y0, y1, xm0, xr0, xm1, xr1], 1))
    return np.concatenate([lower, upper])


def farthest_points(n_plus, ties, limit, tolerance=LATCHUP_TOLERANCE, cell_limit=None):
    """Largest tie distance in every N+ polygon, to within tolerance, in database units.

    Each polygon is cut into trapezoids, which are halved until their bounds meet.
    The distance to one convex tie piece is convex, so over a cell it peaks at a
    vertex, and the smallest of those peaks bounds the cell from above.
    """
    cell_limit = LATCHUP_CELL_LIMIT if cell_limit is None else cell_limit
    starts, edges = tie_edges(ties)
    polygons = list(n_plus.each())
    cells, owners = [], []
    for index, polygon in enumerate(polygons):
        pieces = trapezoids(db.Region(polygon))
        cells.extend(pieces)
        owners.extend([index] * len(pieces))
    cells = np.array(cells, dtype=float).reshape(-1, 6)
    owners = np.array(owners, dtype=np.intp)

    best = np.full(len(polygons), -1.0)
    best_points = np.zeros((len(polygons), 2))
    worst = -1.0
    evaluated = 0
    while len(cells):
        evaluated += len(cells)
        if evaluated > cell_limit:
            raise KitRuleError(f"{LATCHUP_RULE} not resolved within {cell_limit} cells")
        y0, y1, xl0, xr0, xl1, xr1 = cells.T
        vertices = np.stack([np.stack([xl0, y0], 1), np.stack([xr0, y0], 1),
                             np.stack([xr1, y1], 1), np.stack([xl1, y1], 1)], 1)
        distances = piece_distances(vertices.reshape(-1, 2), starts, edges).reshape(len(cells), 4, -1)
        nearest = distances.min(axis=2)
        corner = nearest.argmax(axis=1)
        lower = nearest[np.arange(len(cells)), corner]
        upper = distances.max(axis=1).min(axis=1)

        for cell in np.flatnonzero(lower > best[owners]):
            owner = owners[cell]
            if lower[cell] > best[owner]:
                best[owner] = lower[cell]
                best_points[owner] = vertices[cell, corner[cell]]
        worst = max(worst, best.max())

        open_cells = upper - lower > tolerance
        may_raise_worst = upper > worst + tolerance
        may_prove_violation = (upper > limit) & (best[owners] <= limit)
        keep = open_cells & (may_raise_worst | may_prove_violation)
        cells = split(cells[keep])
        owners = np.concatenate([owners[keep], owners[keep]])
    return polygons, best, best_points


def check_latchup(regions, dbu):
    limit = LATCHUP_DISTANCE
    n_plus, ties = latchup_areas(regions)
    if n_plus.is_empty():
        return Result(LATCHUP_RULE, limit, "nothing to judge", reason="no N+ Activ outside NWell")
    if ties.is_empty():
        places = [f"N+ area {box_text(polygon.bbox(), dbu)}" for polygon in n_plus.each()]
        return Result(LATCHUP_RULE, limit, "fail", math.inf, "no contacted P+ Activ outside NWell", places)

    polygons, best, points = farthest_points(n_plus, ties, limit / dbu)
    places = []
    for index in np.argsort(-best):
        if best[index] * dbu <= limit:
            break
        x, y = points[index] * dbu
        places.append(f"({x:.3f}, {y:.3f}) um, {best[index] * dbu:.3f} um from a tie,"
                      f" in N+ area {box_text(polygons[index].bbox(), dbu)}")
    status = "fail" if places else "pass"
    return Result(LATCHUP_RULE, limit, status, float(best.max()) * dbu, places=places)


# wide-metal spacing

def to_dbu(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise KitRuleError(f"{what} {value} um is not on the {dbu} um grid")
    return int(round(count))


def projection(edge, onto):
    length = onto.length()
    ux, uy = (onto.p2.x - onto.p1.x) / length, (onto.p2.y - onto.p1.y) / length
    first = (edge.p1.x - onto.p1.x) * ux + (edge.p1.y - onto.p1.y) * uy
    second = (edge.p2.x - onto.p1.x) * ux + (edge.p2.y - onto.p1.y) * uy
    return max(0.0, min(max(first, second), length) - max(min(first, second), 0.0))


def check_spacing(regions, rule, dbu):
    layer = regions[rule.layer]
    if layer.is_empty():
        return Result(rule.name, rule.space, "nothing to judge", reason=f"no {rule.layer} shapes")

    # A wide line is what survives an opening by half the width, which removes exactly the
    # parts no wider than the threshold. Every facing pair of the merged layer (notches too)
    # over a run above the threshold is found, and judged on the part of its edge that bounds a wide line.
    half_width = to_dbu(rule.width / 2, dbu, "half width")
    run = to_dbu(rule.run, dbu, "run")
    search = to_dbu(SEARCH_FACTOR * rule.space, dbu, "search distance")
    limit = to_dbu(rule.space, dbu, "space")
    wide = layer.sized(-half_width).sized(half_width) & layer
    if wide.is_empty():
        return Result(rule.name, rule.space, "nothing to judge",
                      reason=f"no {rule.layer} wider than {rule.width:g} um")

    pairs = layer.space_check(search, False, db.Metrics.Projection, None, run)
    spaces = {}
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges(edge) & wide).each():
                if projection(piece, other) > run:
                    judged = db.EdgePair(piece, other)
                    spaces[str(judged.bbox())] = (judged.distance(), judged.bbox())

    note = f"{rule.layer} wider than {rule.width:g} um over runs above {rule.run:g} um"
    if not spaces:
        return Result(rule.name, rule.space, "pass",
                      reason=f"no space under {search * dbu:.3f} um beside {note}")
    ordered = sorted(spaces.values(), key=lambda item: item[0])
    places = [f"{box_text(box, dbu)}, space {distance * dbu:.3f} um"
              for distance, box in ordered if distance < limit]
    status = "fail" if places else "pass"
    return Result(rule.name, rule.space, status, ordered[0][0] * dbu, places=places)


# report

def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check_file(path, layers):
    name, dbu, regions = read_gds(path, layers)
    results = []
    for rule, evaluate in [(LATCHUP_RULE, lambda: check_latchup(regions, dbu))] + [
            (spacing.name, lambda spacing=spacing: check_spacing(regions, spacing, dbu))
            for spacing in SPACING_RULES]:
        try:
            results.append(evaluate())
        except (KitRuleError, RuntimeError, MemoryError) as error:
            results.append(Result(rule, math.nan, "error", reason=str(error)))
    return name, results


def result_line(result):
    if result.status == "error":
        return f"{result.rule:7s} ERROR, not evaluated: {result.reason}"
    if result.status == "nothing to judge":
        return f"{result.rule:7s} nothing to judge: {result.reason}"
    if result.rule == LATCHUP_RULE:
        figure = "no tie" if result.worst == math.inf else f"{result.worst:.3f} um"
        text = f"largest tie distance {figure}, limit {result.limit:.3f} um"
    elif result.worst is None:
        text = f"{result.reason}, limit {result.limit:.3f} um"
    else:
        text = f"smallest space {result.worst:.3f} um, limit {result.limit:.3f} um"
    return f"{result.rule:7s} {result.status.upper():4s} {text}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: kit_rules.py A.gds [B.gds ...]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except KitRuleError as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2

    status = 0
    for path in argv:
        try:
            name, results = check_file(path, layers)
        except KitRuleError as error:
            print(f"{path}: ERROR {error}")
            status = 2
            continue
        print(f"{path} (top cell {name})")
        for result in results:
            print("  " + result_line(result))
            if result.status == "fail" and result.reason and result.rule == LATCHUP_RULE:
                print(f"    {result.reason}")
            for place in result.places[:MAX_PLACES]:
                print(f"    violation at {place}")
            if len(result.places) > MAX_PLACES:
                print(f"    and {len(result.places) - MAX_PLACES} more")
            if result.status == "error":
                status = 2
            elif result.status == "fail":
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
