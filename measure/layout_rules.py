"""Latch-up tie reach (LU.a, LU.b) and wide-line spacing of an IHP SG13G2 layout, apart from the kit's deck."""
import argparse
import bisect
import math
import os
import sys

import klayout.db as kdb
import numpy as np

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.a and LU.b: farthest P+ active in NWell from a contacted well tie, and N+ active in PWell from a
# contacted substrate tie, um
TIE_REACH_UM = 20.0

# wide-line spacing: rule, layer, wider than (um), parallel run above (um), space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("Mn.e", "Metal2", 0.39, 1.0, 0.24),
    ("Mn.f", "Metal2", 10.0, 10.0, 0.60),
    ("Mn.e", "Metal3", 0.39, 1.0, 0.24),
    ("Mn.f", "Metal3", 10.0, 10.0, 0.60),
    ("Mn.e", "Metal4", 0.39, 1.0, 0.24),
    ("Mn.f", "Metal4", 10.0, 10.0, 0.60),
    ("Mn.e", "Metal5", 0.39, 1.0, 0.24),
    ("Mn.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# the N+ area is judged in pieces no larger than this a side, each one's farthest point found to within
# the tolerance
PIECE_UM = 0.5
TOLERANCE_UM = 0.005
# spaces are searched out to this multiple of the rule's space, so a clean layout still has a figure
SEARCH_FACTOR = 2.0
# stands for an unbounded distance: N+ with no tie, or no wide line
FAR_UM = 1e6
# point and segment pairs handled at once by the distance search, and its tile side in um
CHUNK = 2_000_000
TILE_UM = 4.0


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path} as a layout: {error}") from error

    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise ValueError(f"{len(tops)} top cells ({names}): name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise ValueError(f"no cell {cell_name} in {path}")

    top.flatten(True)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def split(low, high, step):
    count = max(1, math.ceil((high - low) / step))
    return np.rint(np.linspace(low, high, count + 1)).astype(np.int64)


def clip(shape, box):
    """Parts of a slanted piece inside box, as (box, None) or (bounding box, polygon)."""
    parts = []
    for part in (kdb.Region(shape) & kdb.Region(box)).each():
        frame = part.bbox()
        box = (frame.left, frame.bottom, frame.right, frame.top)
        parts.append((box, None if part.is_box() else part))
    return parts


def pieces(area, step):
    """Pieces no larger than step a side that tile area, as bounding boxes and, for slanted ones, polygons."""
    boxes = []
    shapes = []
    for trapezoid in area.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        bounds = trapezoid.bbox()
        xs = split(bounds.left, bounds.right, step)
        ys = split(bounds.bottom, bounds.top, step)

        if trapezoid.is_box():
            left, bottom = np.meshgrid(xs[:-1], ys[:-1])
            right, top = np.meshgrid(xs[1:], ys[1:])
            cells = np.stack([left, bottom, right, top], -1).reshape(-1, 4)
            boxes.append(cells)
            shapes.extend([None] * len(cells))
            continue

        for x_low, x_high in zip(xs[:-1], xs[1:]):
            for y_low, y_high in zip(ys[:-1], ys[1:]):
                for box, shape in clip(trapezoid, kdb.Box(int(x_low), int(y_low), int(x_high), int(y_high))):
                    boxes.append(np.array([box]))
                    shapes.append(shape)
    return np.concatenate(boxes), shapes


def quarter(boxes, shapes):
    """Each piece cut in four about its bounding box's centre."""
    children = []
    children_shapes = []
    owners = []
    for index, ((left, bottom, right, top), shape) in enumerate(zip(boxes.tolist(), shapes)):
        x_middle = (left + right) // 2
        y_middle = (bottom + top) // 2
        for box in [(left, bottom, x_middle, y_middle), (x_middle, bottom, right, y_middle),
                    (left, y_middle, x_middle, top), (x_middle, y_middle, right, top)]:
            if box[0] == box[2] or box[1] == box[3]:
                continue
            parts = [(box, None)] if shape is None else clip(shape, kdb.Box(*box))
            for part, part_shape in parts:
                children.append(part)
                children_shapes.append(part_shape)
                owners.append(index)
    children = np.array(children, dtype=np.int64).reshape(-1, 4)
    return children, children_shapes, np.array(owners, dtype=np.int64)


def nearest(points, edges):
    """Euclidean distance from each point to the nearest of the segments."""
    begin = edges[:, :2]
    direction = edges[:, 2:] - begin
    length = np.maximum(np.sum(direction ** 2, axis=1), 1e-12)
    best = np.empty(len(points))
    rows = max(1, CHUNK // len(edges))
    for first in range(0, len(points), rows):
        block = points[first:first + rows, None, :]
        share = np.clip(np.sum((block - begin) * direction, axis=2) / length, 0.0, 1.0)
        gap = block - (begin + share[..., None] * direction)
        best[first:first + rows] = np.sqrt(np.min(np.sum(gap ** 2, axis=2), axis=1))
    return best


def nearest_tiled(points, edges, tile):
    """As nearest, a tile of points at a time against only the segments around it.

    The margin around a tile doubles until every point of the tile lies closer to a segment than the margin,
    because a segment outside the margin is then farther from every point of the tile than its nearest one.
    """
    low_edge = np.minimum(edges[:, :2], edges[:, 2:])
    high_edge = np.maximum(edges[:, :2], edges[:, 2:])
    best = np.empty(len(points))
    _, group = np.unique(np.floor(points / tile), axis=0, return_inverse=True)
    group = group.ravel()
    order = np.argsort(group, kind="stable")
    for members in np.split(order, np.flatnonzero(np.diff(group[order])) + 1):
        block = points[members]
        low = block.min(axis=0)
        high = block.max(axis=0)
        margin = tile
        while True:
            near = np.all((high_edge >= low - margin) & (low_edge <= high + margin), axis=1)
            if near.any():
                distance = nearest(block, edges[near])
                if distance.max() <= margin or near.all():
                    break
            margin *= 2
        best[members] = distance
    return best


def bounds(boxes, shapes, edges, tile):
    """Lower and upper bounds of each piece's largest distance to the segments.

    The lower bound is the farthest vertex. The upper bound is the centre's distance plus half the diagonal,
    which holds because the distance to a set moves no faster than the point does.
    """
    corners = boxes[:, [0, 1, 2, 1, 2, 3, 0, 3]].reshape(-1, 2).astype(float)
    centres = 0.5 * (boxes[:, :2] + boxes[:, 2:])
    distance = nearest_tiled(np.concatenate([corners, centres]), edges, tile)
    lower = distance[:len(corners)].reshape(-1, 4).max(axis=1)
    upper = distance[len(corners):] + 0.5 * np.hypot(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1])

    # slanted pieces: their own vertices, as the box corners may lie outside them
    for index, shape in enumerate(shapes):
        if shape is not None:
            vertices = np.array([[point.x, point.y] for point in shape.each_point_hull()], dtype=float)
            lower[index] = nearest_tiled(vertices, edges, tile).max()
    return lower, upper


def farthest(area, ties, dbu):
    """Largest distance from any point of area to the ties, and the number of area pieces beyond the limit."""
    boxes, shapes = pieces(area, PIECE_UM / dbu)
    if ties.is_empty():
        return FAR_UM, len(boxes)

    edges = [[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()]
    edges = np.array(edges, dtype=float)
    tile = TILE_UM / dbu
    limit = TIE_REACH_UM / dbu
    tolerance = TOLERANCE_UM / dbu
    owner = np.arange(len(boxes))
    lower, upper = bounds(boxes, shapes, edges, tile)

    # the farthest point of a piece can lie inside it, between two ties, so pieces whose bounds still leave
    # the worst value or the limit open are cut in four until the bounds close
    while True:
        size = np.max(boxes[:, 2:] - boxes[:, :2], axis=1)
        unsettled = (upper - lower > tolerance) & (size > 1)
        unsettled &= (upper > lower.max()) | ((lower <= limit) & (upper > limit))
        if not unsettled.any():
            break
        refine = np.flatnonzero(unsettled)
        keep = np.flatnonzero(~unsettled)
        children, children_shapes, parents = quarter(boxes[refine], [shapes[index] for index in refine])
        children_lower, children_upper = bounds(children, children_shapes, edges, tile)
        boxes = np.concatenate([boxes[keep], children])
        shapes = [shapes[index] for index in keep] + children_shapes
        owner = np.concatenate([owner[keep], owner[refine][parents]])
        lower = np.concatenate([lower[keep], children_lower])
        upper = np.concatenate([upper[keep], children_upper])

    reach = np.zeros(owner.max() + 1)
    np.maximum.at(reach, owner, lower)
    return float(reach.max() * dbu), int(np.count_nonzero(reach > limit))


def substrate_tie_reach(layout, top, notes):
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    cont = region(layout, top, "Cont")

    n_active = activ - psd - nwell
    if n_active.is_empty():
        notes.append("LU.b: no N+ active outside NWell, reach 0")
        return 0.0, 0

    # a tie counts only with a contact on it; butted contacts that straddle pSD still count
    ties = ((activ & psd) - nwell).overlapping(cont)
    if ties.is_empty():
        notes.append("LU.b: N+ active in PWell but no contacted substrate tie")
    return farthest(n_active, ties, layout.dbu)


def well_tie_reach(layout, top, notes):
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    cont = region(layout, top, "Cont")

    p_active = activ & psd & nwell
    if p_active.is_empty():
        notes.append("LU.a: no P+ active in NWell, reach 0")
        return 0.0, 0

    # a well tie holds only its own well, so each well is judged against the ties inside it
    ties = ((activ & nwell) - psd).overlapping(cont)
    worst = 0.0
    far_pieces = 0
    for well in nwell.each():
        inside = kdb.Region(well)
        area = p_active & inside
        if area.is_empty():
            continue
        own = ties & inside
        if own.is_empty():
            corner = well.bbox().p1
            notes.append(f"LU.a: P+ active in the NWell at ({corner.x * layout.dbu:g}, "
                         f"{corner.y * layout.dbu:g}) but no contacted well tie in it")
        reach, count = farthest(area, own, layout.dbu)
        worst = max(worst, reach)
        far_pieces += count
    return worst, far_pieces


def line(edge):
    """The edge's carrier line as exact integers, and its two ends as positions along that line."""
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy)
    a, b = dx // step, dy // step
    key = (a, b, a * edge.p1.y - b * edge.p1.x)
    return key, a * edge.p1.x + b * edge.p1.y, a * edge.p2.x + b * edge.p2.y, math.hypot(a, b)


class Boundary:
    """The wide part's edges that lie on the layer's outline, to measure how far an edge runs along them."""

    def __init__(self, edges):
        self.edges = edges
        self.lines = {}
        for edge in edges.each():
            key, low, high, _ = line(edge)
            self.lines.setdefault(key, []).append((low, high))
        for spans in self.lines.values():
            spans.sort()

    def overlap(self, edge):
        if edge.is_degenerate():
            return 0
        # a clipped slanted edge is snapped to the grid and leaves its line, so klayout compares it
        if edge.dx() != 0 and edge.dy() != 0:
            return (kdb.Edges([edge]) & self.edges).length()
        key, low, high, scale = line(edge)
        spans = self.lines.get(key, [])
        total = 0
        for start, stop in spans[max(0, bisect.bisect_right(spans, (low,)) - 1):]:
            if start >= high:
                break
            total += max(0, min(stop, high) - max(start, low))
        return total / scale


def wide_spacing(layout, top, notes):
    dbu = layout.dbu
    smallest = math.inf
    violations = 0
    any_wide = False
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True

        # the whole layer is checked so that every line shields what lies behind it, then only pairs with a
        # side of a wide part over the run are kept; checking the layer against its wide part instead misses
        # two wide lines that face each other, because each one's copy shields the other
        limit = round(space / dbu)
        least_run = round(run / dbu) + 1
        boundary = Boundary(metal.edges() & wide.edges())
        window = round(SEARCH_FACTOR * limit)
        pairs = metal.space_check(window, False, kdb.Metrics.Projection, None, least_run, None)
        found = [
            pair.distance() for pair in pairs.each()
            if max(boundary.overlap(pair.first), boundary.overlap(pair.second)) >= least_run
        ]

        close = sum(1 for distance in found if distance < limit)
        if close:
            notes.append(f"{rule} on {layer}: edge pairs under {space:g} um = {close}")
        violations += close
        smallest = min([smallest, *found])

    if not any_wide:
        notes.append(f"wide spacing: no wide line on any layer, space {FAR_UM:g}")
        return FAR_UM, 0
    if smallest == math.inf:
        notes.append(f"wide spacing: no neighbour of a wide line over a qualifying run "
                     f"within {SEARCH_FACTOR:g} times the rule's space, space {FAR_UM:g}")
        return FAR_UM, violations
    return smallest * dbu, violations


def measure(path, cell_name=None):
    layout, top = load(path, cell_name)
    notes = []
    well_reach, far_from_well = well_tie_reach(layout, top, notes)
    substrate_reach, far_from_substrate = substrate_tie_reach(layout, top, notes)
    space, close_pairs = wide_spacing(layout, top, notes)
    return {
        "lua_reach_um": well_reach,
        "lua_violations": far_from_well,
        "lub_reach_um": substrate_reach,
        "lub_violations": far_from_substrate,
        "wide_space_um": space,
        "wide_space_violations": close_pairs,
        "notes": notes,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--check", action="store_true", help="exit 1 when a rule is broken")
    options = parser.parse_args(argv)
    try:
        figures = measure(options.gds, options.cell)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"lua_reach_um = {figures['lua_reach_um']:.3f}")
    print(f"lua_violations = {figures['lua_violations']}")
    print(f"lub_reach_um = {figures['lub_reach_um']:.3f}")
    print(f"lub_violations = {figures['lub_violations']}")
    print(f"wide_space_um = {figures['wide_space_um']:.3f}")
    print(f"wide_space_violations = {figures['wide_space_violations']}")
    for note in figures["notes"]:
        print(f"note: {note}", file=sys.stderr)

    broken = []
    if figures["lua_violations"]:
        broken.append(f"LU.a: P+ active up to {figures['lua_reach_um']:.3f} um from a well tie")
    if figures["lub_violations"]:
        broken.append(f"LU.b: N+ active up to {figures['lub_reach_um']:.3f} um from a substrate tie")
    if figures["wide_space_violations"]:
        broken.append(f"wide-line spacing: {figures['wide_space_violations']} edge pairs too close")
    for line in broken:
        print(f"fail: {line}")
    return 1 if options.check and broken else 0


if __name__ == "__main__":
    sys.exit(main())
