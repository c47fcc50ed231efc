"""The kit's latch-up rules LU.2 and LU.3 on a drawn block, by straight-line distance to the taps.

Extraction joins a body to its tap however far the tap lies, so this check reads the layout itself.
"""
import dataclasses
import math
from pathlib import Path

import klayout.db as db

from aucell.layout import rules

LIMIT_UM = 15.0

# The disk that grows the taps is a polygon inscribed in the circle, so a grown tap falls short of
# the circle by at most 0.3 nm at 15 um, and the check errs on the failing side.
SIDES = 512

# The geometry is scaled to a 10 pm grid, so that rounding the disk's corners inward costs
# no more than 15 pm. Coordinates on that grid overflow past 21 mm.
GRID_UM = 1e-5
EXTENT_UM = 21000.0

# The reported distance is bisected to whole nm.
STEP_NM = 1

# The kit's deep n-well, whose own rule LU.2.1 this check does not judge
DNWELL = (64, 18)

GDS_HEADER = b"\x00\x06\x00\x02"


class LatchupError(Exception):
    """An input that the check cannot judge."""


@dataclasses.dataclass(frozen=True)
class Kind:
    rule: str
    diffusion: str
    tap: str


N_DIFFUSION = Kind("LU.2", "n-diffusion", "p-tap")
P_DIFFUSION = Kind("LU.3", "p-diffusion", "n-tap")


@dataclasses.dataclass(frozen=True)
class Result:
    """The farthest diffusion of one kind from a tap of its kind, with its place in um."""
    kind: Kind
    diffusions: int
    taps: int
    met: bool
    distance_um: float | None = None
    place: tuple[float, float] | None = None


@dataclasses.dataclass(frozen=True)
class Shapes:
    """Transistor diffusions and taps of each kind, merged, on the 10 pm grid."""
    n_diffusion: db.Region
    p_diffusion: db.Region
    p_tap: db.Region
    n_tap: db.Region


def read(path, cell: str) -> Shapes:
    path = Path(path)
    if not path.exists():
        raise LatchupError(f"{path} does not exist")
    try:
        with path.open("rb") as file:
            header = file.read(len(GDS_HEADER))
    except OSError as error:
        raise LatchupError(f"{path} cannot be read: {error.strerror}") from None
    if header != GDS_HEADER:
        raise LatchupError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path} cannot be read: {str(error).removesuffix(' in Layout.read')}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise LatchupError(f"{path} holds no cell {cell} (its cells: {names})")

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
                  p_tap=(tap & region(rules.PSDM)) - well, n_tap=tap & region(rules.NSDM) & well)


def _disk(radius_nm: int) -> db.Polygon:
    # Corners are set half a side off the axes and rounded toward the centre, so every one lies inside the circle.
    radius = radius_nm * 1e-3 / GRID_UM - 1
    corners = [2 * math.pi * (index + 0.5) / SIDES for index in range(SIDES)]
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))) for angle in corners])


def uncovered(diffusions: db.Region, taps: db.Region, distance_nm: int) -> db.Region:
    """What of the diffusions lies at distance_nm or more from every tap."""
    if distance_nm == 0:
        return diffusions - taps
    return diffusions - taps.minkowski_sum(_disk(distance_nm))


def farthest(kind: Kind, diffusions: db.Region, taps: db.Region) -> Result:
    count, tap_count = diffusions.count(), taps.count()
    if diffusions.is_empty() or taps.is_empty():
        return Result(kind, count, tap_count, met=diffusions.is_empty())

    # verdict at the limit
    limit_nm = round(LIMIT_UM * 1000)
    met = uncovered(diffusions, taps, limit_nm).is_empty()

    # The diagonal of the diffusions and taps together, past the disk's shortfall, surely covers.
    both = (diffusions + taps).bbox()
    diagonal_nm = math.hypot(both.width(), both.height()) * GRID_UM * 1000
    far_nm = math.ceil(diagonal_nm / math.cos(math.pi / SIDES)) + 2 * STEP_NM

    # distance, bisected on the side of the verdict
    low, high = (0, limit_nm) if met else (limit_nm, far_nm)
    if not met and not uncovered(diffusions, taps, high).is_empty():
        raise LatchupError(f"the {kind.diffusion} is not covered even at {high / 1000:.3f} um, so no distance is found")
    while high - low > STEP_NM:
        middle = (low + high) // 2
        if uncovered(diffusions, taps, middle).is_empty():
            high = middle
        else:
            low = middle

    # The place is what stays uncovered just below the distance. A symmetric block leaves several
    # such spots, and the leftmost, then lowest, is reported.
    spots = uncovered(diffusions, taps, low)
    if spots.is_empty():
        high, spots = 0, diffusions
    centre = min((spot.bbox().center() for spot in spots.each()), key=lambda point: (point.x, point.y))
    place = (round(centre.x * GRID_UM, 3), round(centre.y * GRID_UM, 3))
    return Result(kind, count, tap_count, met=met, distance_um=high / 1000, place=place)


def check(path, cell: str) -> list[Result]:
    shapes = read(path, cell)
    return [farthest(N_DIFFUSION, shapes.n_diffusion, shapes.p_tap),
            farthest(P_DIFFUSION, shapes.p_diffusion, shapes.n_tap)]


def table(path, cell: str, results: list[Result]) -> str:
    lines = [f"Latch-up taps of {cell} in {path}, straight-line distance to the nearest tap of each kind",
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
            distance = f"{result.distance_um:.3f}"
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
    return (f"{kind.rule} failed: the farthest {kind.diffusion} of {cell} lies {result.distance_um:.3f} um from "
            f"the nearest {kind.tap}, at ({x:.3f}, {y:.3f}) um, not less than {LIMIT_UM:.1f} um")
