"""The kit's latch-up rules LU.2 and LU.3 on a drawn block, by the length of the shortest path to a tap.

A path from an n-diffusion to a p-tap must stay outside n-well, and one from a p-diffusion to an n-tap inside it.
Extraction joins a body to its tap however far the tap lies, so this check reads the layout itself.
"""
import dataclasses
import functools
import heapq
import math

import klayout.db as db

from aucell import gds
from aucell.layout import rules

LIMIT_UM = 15.0

# The disk that grows a tap or a corner is a polygon inscribed in the circle, so it falls short of the
# circle by at most 0.3 nm at 15 um, and the check errs on the failing side.
SIDES = 512
_DIRECTIONS = [(math.cos(2 * math.pi * (index + 0.5) / SIDES), math.sin(2 * math.pi * (index + 0.5) / SIDES))
               for index in range(SIDES)]

# The geometry is scaled to a 10 pm grid, so that rounding the disk's corners inward costs
# no more than 15 pm. Coordinates on that grid overflow past 21 mm.
GRID_UM = 1e-5
EXTENT_UM = 21000.0
NM = round(1e-3 / GRID_UM)

# Booleans round their crossings to the grid, so a leg may graze a well corner by part of a grid step.
# Each disk is drawn this many steps short of its radius, and each leg to a corner counted this many steps longer.
ROUNDING = 2

# The reported distance is bisected to whole nm, after a search that doubles from the first level.
STEP_NM = 1
FIRST_LEVEL_NM = 1000

# The free space is framed this far beyond the block, so that the space outside n-well surrounds every well.
MARGIN_UM = 1.0

# The kit's deep n-well, whose own rule LU.2.1 this check does not judge
DNWELL = (64, 18)


class LatchupError(gds.LayoutError):
    """An input that the check cannot judge."""


@dataclasses.dataclass(frozen=True)
class Kind:
    rule: str
    diffusion: str
    tap: str
    inside: bool

    @property
    def path(self) -> str:
        return "inside n-well" if self.inside else "outside n-well"


N_DIFFUSION = Kind("LU.2", "n-diffusion", "p-tap", inside=False)
P_DIFFUSION = Kind("LU.3", "p-diffusion", "n-tap", inside=True)


@dataclasses.dataclass(frozen=True)
class Result:
    """The farthest diffusion of one kind from a tap of its kind, with its place in um.

    A diffusion that no path reaches leaves the distance at None, and its place is that of the leftmost such diffusion.
    """
    kind: Kind
    diffusions: int
    taps: int
    met: bool
    distance_um: float | None = None
    place: tuple[float, float] | None = None
    unreached: int = 0


@dataclasses.dataclass(frozen=True)
class Shapes:
    """Transistor diffusions, taps of each kind and n-well, merged, on the 10 pm grid."""
    n_diffusion: db.Region
    p_diffusion: db.Region
    p_tap: db.Region
    n_tap: db.Region
    well: db.Region


def read(path, cell: str) -> Shapes:
    try:
        layout, top = gds.read_cell(path, cell)
    except gds.LayoutError as error:
        raise LatchupError(str(error)) from None

    extent = top.dbbox()
    if max(abs(extent.left), abs(extent.right), abs(extent.bottom), abs(extent.top)) + 2 * LIMIT_UM > EXTENT_UM:
        raise LatchupError(f"{cell} reaches beyond {EXTENT_UM:g} um of the origin, past the check's grid")

    # every layer flattened through the hierarchy, merged, and scaled to the grid
    scale = db.ICplxTrans(layout.dbu / GRID_UM, 0, False, 0, 0)

    def region(layer):
        shapes = db.Region(layout.begin_shapes(top, layout.layer(*layer)))
        return shapes.merged().transformed(scale)

    if not region(DNWELL).is_empty():
        raise LatchupError(f"{cell} holds deep n-well, whose rule LU.2.1 this check does not judge")
    well = region(rules.NWELL)
    tap = region(rules.TAP)

    # A transistor diffusion is one that a poly gate crosses. Its kind follows the well alone.
    transistors = region(rules.DIFF).overlapping(region(rules.POLY))
    if transistors.is_empty():
        raise LatchupError(f"{cell} holds no transistor diffusion, so there is nothing to check")

    # A tap counts only under its own implant.
    return Shapes(n_diffusion=transistors - well, p_diffusion=transistors & well,
                  p_tap=(tap & region(rules.PSDM)) - well, n_tap=tap & region(rules.NSDM) & well, well=well)


@functools.lru_cache(maxsize=4096)
def _disk(radius: int) -> db.Polygon:
    # Corners are set half a side off the axes and rounded toward the centre, so every one lies inside the circle.
    inscribed = radius - ROUNDING
    return db.Polygon([db.Point(int(inscribed * cosine), int(inscribed * sine)) for cosine, sine in _DIRECTIONS])


def _distance(first: db.Point, second: db.Point) -> float:
    return math.hypot(first.x - second.x, first.y - second.y)


class Field:
    """The space that the legs of a path may cross, outside n-well for LU.2 and inside it for LU.3."""

    def __init__(self, well: db.Region, inside: bool, frame: db.Box):
        outside = db.Region(frame) - well
        self.space = well if inside else outside
        self.obstacle = outside if inside else well
        self.edges = db.Shapes()
        self.edges.insert(well.edges())

        # A shortest path bends only at a reflex corner of the space, which is a convex corner of the well
        # for LU.2 and a concave one for LU.3.
        dots = well.corners_dots(0, 180, False, True) if inside else well.corners_dots(-180, 0, True, False)
        self.corners = [dot.p1 for dot in dots.each()]

    def clear(self, start: db.Point, end: db.Point) -> bool:
        """Whether the straight leg from start to end stays out of the obstacle. Touching its edge is allowed."""
        return db.Edges([db.Edge(start, end)]).inside_part(self.obstacle).is_empty()

    def shadow(self, source: db.Point, radius: int, box: db.Box) -> db.Region | None:
        """What the well's edges in the box hide from the source within the radius, or None."""
        polygons = []
        for shape in self.edges.each_touching(box):
            edge = shape.edge
            first, second = edge.p1 - source, edge.p2 - source
            if first.x * second.y - first.y * second.x == 0:
                continue

            # The far ends lie exactly on the rays through the edge's ends, at twice the radius or more, and a
            # third point on the middle ray keeps the far side at least 1.4 radii from the source.
            ends = []
            for vector in (first, second):
                times = max(2, math.ceil(2 * radius / vector.length()))
                ends.append(db.Point(source.x + times * vector.x, source.y + times * vector.y))
            middle_x = first.x / first.length() + second.x / second.length()
            middle_y = first.y / first.length() + second.y / second.length()
            reach = (max(_distance(end, source) for end in ends) + 2) / math.hypot(middle_x, middle_y)
            middle = db.Point(source.x + round(middle_x * reach), source.y + round(middle_y * reach))
            polygons.append(db.Polygon([edge.p1, edge.p2, ends[1], middle, ends[0]]))
        return db.Region(polygons) if polygons else None

    def blocked(self, strip: db.Polygon, sweep: db.Edge, box: db.Box) -> db.Region | None:
        """The part of a tap's strip whose perpendicular leg to the tap crosses the obstacle in the box, or None."""
        if next(iter(self.edges.each_touching(box)), None) is None:
            return None
        part = self.obstacle & db.Region(strip) & db.Region(box)
        if part.is_empty():
            return None
        return part.minkowski_sum(sweep) & db.Region(strip)


@dataclasses.dataclass(frozen=True)
class Side:
    """An edge of a tap, with the unit normal that points away from the tap."""
    edge: db.Edge
    normal: tuple[float, float]


@dataclasses.dataclass(frozen=True)
class Tap:
    box: db.Box
    sides: list[Side]
    corners: list[db.Point]


def _taps(taps: db.Region) -> list[Tap]:
    found = []
    for polygon in taps.each():
        sides, corners = [], []
        # Contours run with the tap on their right, so the normal on the left points away from it and
        # a right turn is a convex corner.
        for contour in range(polygon.holes() + 1):
            edges = list(polygon.each_edge(contour))
            for edge, following in zip(edges, edges[1:] + edges[:1]):
                length = edge.length()
                sides.append(Side(edge, (-edge.dy() / length, edge.dx() / length)))
                if edge.dx() * following.dy() - edge.dy() * following.dx() < 0:
                    corners.append(edge.p2)
        found.append(Tap(polygon.bbox(), sides, corners))
    return found


def _tap_legs(tap: Tap, point: db.Point):
    """The straight legs from a tap to a point that a shortest path may start with, as (length, start)."""
    for side in tap.sides:
        edge, (normal_x, normal_y) = side.edge, side.normal
        height = (point.x - edge.p1.x) * normal_x + (point.y - edge.p1.y) * normal_y
        along = ((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / edge.sq_length()
        if height > 0 and 0 < along < 1:
            # Rounding the foot to the grid may move it off the tap by less than one grid step.
            foot = db.Point(round(edge.p1.x + along * edge.dx()), round(edge.p1.y + along * edge.dy()))
            yield _distance(foot, point) + 1 + ROUNDING, foot
    for corner in tap.corners:
        yield _distance(corner, point) + ROUNDING, corner


def _box_distance(box: db.Box, point: db.Point) -> float:
    return math.hypot(max(box.left - point.x, 0, point.x - box.right), max(box.bottom - point.y, 0, point.y - box.top))


def _corner_lengths(field: Field, taps: list[Tap]) -> dict[tuple[int, int], float]:
    """The length of the shortest path from a tap to each corner of the field, in grid steps."""
    lengths = {}
    for corner in field.corners:
        best = math.inf
        for tap in sorted(taps, key=lambda tap: _box_distance(tap.box, corner)):
            if _box_distance(tap.box, corner) >= best:
                break
            for length, start in sorted(_tap_legs(tap, corner), key=lambda leg: leg[0]):
                if length < best and field.clear(start, corner):
                    best = length
                    break
        lengths[corner.x, corner.y] = best

    # Dijkstra's search over the legs between corners
    heap = [(length, place) for place, length in lengths.items() if length < math.inf]
    heapq.heapify(heap)
    done = set()
    while heap:
        length, place = heapq.heappop(heap)
        if place in done:
            continue
        done.add(place)
        for other in lengths:
            if other in done:
                continue
            through = length + math.hypot(other[0] - place[0], other[1] - place[1]) + ROUNDING
            if through < lengths[other] and field.clear(db.Point(*place), db.Point(*other)):
                lengths[other] = through
                heapq.heappush(heap, (through, other))
    return lengths


def uncovered(field: Field, taps: list[Tap], corners: dict[tuple[int, int], float], spots: db.Region,
              level: int) -> db.Region:
    """What of the spots lies at level grid steps or more from every tap, along paths in the field."""
    index = db.Shapes()
    index.insert(spots)
    covered = db.Region()
    # spots that a single disk covers whole, which need no more work
    done = set()

    # disks around corners, less their shadows
    sources = [(corner, 0.0) for tap in taps for corner in tap.corners]
    sources += [(db.Point(*place), length) for place, length in corners.items() if length < level]
    for source, length in sources:
        radius = math.floor(level - length)
        if radius <= ROUNDING:
            continue
        box = db.Box(source.x - radius, source.y - radius, source.x + radius, source.y + radius)

        # A spot well inside the disk's inscribed circle needs no boolean, and only one that the circle cuts does.
        inner = (radius - ROUNDING) * math.cos(math.pi / SIDES) - 2
        inside, cut = [], []
        for shape in index.each_touching(box):
            if shape.polygon in done:
                continue
            spot = shape.polygon.bbox()
            if max(_distance(corner, source) for corner in (spot.p1, spot.p2, db.Point(spot.left, spot.top),
                                                           db.Point(spot.right, spot.bottom))) < inner:
                inside.append(shape.polygon)
            elif _box_distance(spot, source) < radius:
                cut.append(shape.polygon)
        if not inside and not cut:
            continue
        piece = db.Region(inside)
        if cut:
            piece += db.Region(cut) & db.Region(_disk(radius).moved(source.x, source.y))

        # Only an edge in the box around the source and the spots near it can hide a spot.
        seen = (db.Region(inside + cut).bbox() + source) & box
        shadow = field.shadow(source, radius, seen)
        if shadow is None:
            done.update(inside)
        covered += piece - shadow if shadow is not None else piece

    # strips off the taps' edges, less what lies behind the well
    # A strip ends one grid step short of the level, so that a point at the level stays uncovered.
    for tap in taps:
        for side in tap.sides:
            edge, (normal_x, normal_y) = side.edge, side.normal
            far = db.Vector(int(normal_x * (level - 1)), int(normal_y * (level - 1)))
            strip = db.Polygon([edge.p1, edge.p2, edge.p2 + far, edge.p1 + far])
            near = db.Region([shape.polygon for shape in index.each_touching(strip.bbox())
                              if shape.polygon not in done])
            if near.is_empty():
                continue
            piece = near & db.Region(strip)
            seen = (near.bbox() + edge.bbox()) & strip.bbox()
            blocked = field.blocked(strip, db.Edge(db.Point(0, 0), db.Point(far.x, far.y)), seen)
            covered += piece - blocked if blocked is not None else piece
    return db.Region([spot for spot in spots.each() if spot not in done]) - covered


def _levels(limit: int, cap: int):
    """Levels in nm that double from the first one, with the limit among them, up to the cap."""
    level = FIRST_LEVEL_NM
    while level < limit:
        yield level
        level *= 2
    level = limit
    yield level
    while level < cap:
        level = min(2 * level, cap)
        yield level


def _leftmost(spots: db.Region) -> tuple[float, float]:
    # A symmetric block leaves several spots, and the leftmost, then lowest, is reported.
    centre = min((spot.bbox().center() for spot in spots.each()), key=lambda point: (point.x, point.y))
    return round(centre.x * GRID_UM, 3), round(centre.y * GRID_UM, 3)


def farthest(kind: Kind, diffusions: db.Region, taps: db.Region, well: db.Region) -> Result:
    count, tap_count = diffusions.count(), taps.count()
    if diffusions.is_empty() or taps.is_empty():
        return Result(kind, count, tap_count, met=diffusions.is_empty())

    frame = (diffusions + taps + well).bbox().enlarged(round(MARGIN_UM / GRID_UM))
    field = Field(well, kind.inside, frame)

    # diffusions in a part of the space that holds no tap
    unreached = diffusions - field.space.interacting(taps)
    if not unreached.is_empty():
        return Result(kind, count, tap_count, met=False, place=_leftmost(unreached),
                      unreached=diffusions.overlapping(unreached).count())

    # Every leg of a shortest path lies in the frame, and its last leg starts at a tap or a corner,
    # so no diffusion lies farther than the farthest corner and the frame's diagonal. The frame's margin
    # keeps that sum well above the disk's shortfall.
    tap_list = _taps(taps)
    corners = _corner_lengths(field, tap_list)
    diagonal = math.hypot(frame.width(), frame.height())
    cap = math.ceil((max((length for length in corners.values() if length < math.inf), default=0) + diagonal) / NM)
    # Shadows reach three times the cap from their source.
    reach = max(abs(frame.left), abs(frame.right), abs(frame.bottom), abs(frame.top)) + 4 * cap * NM
    if reach * GRID_UM > EXTENT_UM:
        raise LatchupError(f"the paths of {kind.rule} reach beyond {EXTENT_UM:g} um of the origin, past the check's grid")

    def remaining_at(spots, level_nm):
        return uncovered(field, tap_list, corners, spots, level_nm * NM)

    # first level that covers every diffusion
    limit = round(LIMIT_UM * 1000)
    low, spots = 0, diffusions - taps
    high = 0 if spots.is_empty() else None
    levels = _levels(limit, cap)
    while high is None:
        level = next(levels, None)
        if level is None:
            raise LatchupError(f"the {kind.diffusion} is not covered even at {cap / 1000:.3f} um, so no distance is found")
        remaining = remaining_at(spots, level)
        if remaining.is_empty():
            high = level
        else:
            low, spots = level, remaining

    # distance, bisected below that level
    while high - low > STEP_NM:
        middle = (low + high) // 2
        remaining = remaining_at(spots, middle)
        if remaining.is_empty():
            high = middle
        else:
            low, spots = middle, remaining

    # The limit is one of the levels, so the verdict is that of the limit itself.
    place = _leftmost(spots if not spots.is_empty() else diffusions)
    return Result(kind, count, tap_count, met=high <= limit, distance_um=high / 1000, place=place)


def check(path, cell: str) -> list[Result]:
    shapes = read(path, cell)
    return [farthest(N_DIFFUSION, shapes.n_diffusion, shapes.p_tap, shapes.well),
            farthest(P_DIFFUSION, shapes.p_diffusion, shapes.n_tap, shapes.well)]


def table(path, cell: str, results: list[Result]) -> str:
    lines = [f"Latch-up taps of {cell} in {path}, distance to the nearest tap of each kind along a path outside "
             f"n-well (LU.2) or inside it (LU.3)",
             "",
             f"{'rule':<6}{'diffusion':<13}{'tap':<7}{'diffusions':>10}{'taps':>6}  {'farthest at (um)':<20}"
             f"{'distance (um)':>14}{'limit (um)':>12}  verdict"]
    for result in results:
        kind = result.kind
        if not result.diffusions:
            place, distance, verdict = "none", "-", f"no {kind.diffusion}"
        elif not result.taps:
            place, distance, verdict = "-", "-", f"no {kind.tap}"
        else:
            place = f"({result.place[0]:.3f}, {result.place[1]:.3f})"
            distance = "no path" if result.unreached else f"{result.distance_um:.3f}"
            verdict = "met" if result.met else "failed"
        lines.append(f"{kind.rule:<6}{kind.diffusion:<13}{kind.tap:<7}{result.diffusions:>10}{result.taps:>6}  "
                     f"{place:<20}{distance:>14}{LIMIT_UM:>12.1f}  {verdict}")
    return "\n".join(lines)


def failure(cell: str, result: Result) -> str | None:
    """The failure line of one kind, or None when it is met."""
    kind = result.kind
    if result.met:
        return None
    if not result.taps:
        return f"{kind.rule} failed: {cell} has {kind.diffusion} and no {kind.tap}"
    x, y = result.place
    if result.unreached:
        more = f", nor from {result.unreached - 1} more" if result.unreached > 1 else ""
        return (f"{kind.rule} failed: no path {kind.path} leads from the {kind.diffusion} of {cell} at "
                f"({x:.3f}, {y:.3f}) um to any {kind.tap}{more}")
    return (f"{kind.rule} failed: the farthest {kind.diffusion} of {cell} lies {result.distance_um:.3f} um from "
            f"the nearest {kind.tap} along a path {kind.path}, at ({x:.3f}, {y:.3f}) um, not less than {LIMIT_UM:.1f} um")


def failures(cell: str, results: list[Result]) -> list[str]:
    return [line for line in (failure(cell, result) for result in results) if line]
