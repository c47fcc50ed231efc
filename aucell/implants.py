"""The kit's implant enclosure rules psd.5a and nsd.5a on a drawn block.

Magic rebuilds the implants from its own device layers and the kit's KLayout deck has no enclosure rule
for them, so neither of signoff's DRC runs sees a diffusion or tap at the edge of its implant.
"""
import dataclasses

import klayout.db as db

from aucell import gds
from aucell.layout import rules

ENCLOSURE_UM = 0.125


class ImplantError(gds.LayoutError):
    """An input that the check cannot judge."""


@dataclasses.dataclass(frozen=True)
class Implant:
    rule: str
    name: str
    layer: tuple


P_IMPLANT = Implant("psd.5a", "psdm", rules.PSDM)
N_IMPLANT = Implant("nsd.5a", "nsdm", rules.NSDM)


@dataclasses.dataclass(frozen=True)
class Short:
    """A stretch of a diffusion or tap edge that its implant encloses by less than the rule, with its middle in um.

    A part of a diffusion or tap that lies outside the implant has no enclosure, which is None, and the middle of its box.
    """
    enclosure_um: float | None
    place: tuple[float, float]


@dataclasses.dataclass(frozen=True)
class Result:
    implant: Implant
    shapes: int
    shorts: list[Short]

    @property
    def met(self) -> bool:
        return not self.shorts

    @property
    def least(self) -> Short | None:
        """The short stretch of least enclosure, outside the implant first, then the leftmost and lowest."""
        if not self.shorts:
            return None
        return min(self.shorts, key=lambda short: (short.enclosure_um is not None, short.enclosure_um or 0, short.place))


@dataclasses.dataclass(frozen=True)
class Report:
    results: list[Result]
    bare: list[tuple[float, float]]


def _um(layout: db.Layout, point: db.Point) -> tuple[float, float]:
    return round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3)


def _middle(edge: db.Edge) -> db.Point:
    return db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)


def judge(layout: db.Layout, implant: Implant, difftap: db.Region, region: db.Region) -> Result:
    under = difftap.overlapping(region)
    limit = round(ENCLOSURE_UM / layout.dbu)

    # enclosure within the implant, coincident edges included
    shorts = []
    pairs = region.enclosing_check(under, limit, False, db.Metrics.Euclidian)
    for pair in pairs.each():
        shorts.append(Short(round(pair.distance() * layout.dbu, 3), _um(layout, _middle(pair.second))))

    # parts outside it
    for polygon in (under - region).each():
        shorts.append(Short(None, _um(layout, polygon.bbox().center())))
    return Result(implant, under.count(), shorts)


def check(path, cell: str) -> Report:
    try:
        layout, top = gds.read_cell(path, cell)
    except gds.LayoutError as error:
        raise ImplantError(str(error)) from None

    def region(layer):
        return db.Region(layout.begin_shapes(top, layout.layer(*layer))).merged()

    difftap = (region(rules.DIFF) + region(rules.TAP)).merged()
    if difftap.is_empty():
        raise ImplantError(f"{cell} holds no diffusion or tap, so there is nothing to check")
    implants = {implant: region(implant.layer) for implant in (P_IMPLANT, N_IMPLANT)}
    results = [judge(layout, implant, difftap, shapes) for implant, shapes in implants.items()]

    bare = difftap.not_overlapping(implants[P_IMPLANT]).not_overlapping(implants[N_IMPLANT])
    places = sorted(_um(layout, polygon.bbox().center()) for polygon in bare.each())
    return Report(results, places)


def _place(place) -> str:
    return f"({place[0]:.3f}, {place[1]:.3f})"


def _enclosure(short: Short) -> str:
    return "outside" if short.enclosure_um is None else f"{short.enclosure_um:.3f}"


def table(path, cell: str, report: Report) -> str:
    lines = [f"Implant enclosure of {cell} in {path}, at least {ENCLOSURE_UM:.3f} um around each diffusion and tap",
             "",
             f"{'rule':<8}{'implant':<9}{'shapes':>7}{'short':>7}  {'least (um)':<12}{'at (um)':<20}verdict"]
    for result in report.results:
        least = result.least
        enclosure, place = (_enclosure(least), _place(least.place)) if least else ("-", "-")
        verdict = "met" if result.met else "failed"
        lines.append(f"{result.implant.rule:<8}{result.implant.name:<9}{result.shapes:>7}{len(result.shorts):>7}  "
                     f"{enclosure:<12}{place:<20}{verdict}")
    return "\n".join(lines)


def failures(cell: str, report: Report) -> list[str]:
    found = []
    for result in report.results:
        if result.met:
            continue
        implant, least = result.implant, result.least
        if least.enclosure_um is None:
            worst = f"the least lies outside it at {_place(least.place)} um"
        else:
            worst = f"the least is {least.enclosure_um:.3f} um at {_place(least.place)} um"
        found.append(f"{implant.rule} failed: {cell} has {len(result.shorts)} diffusion or tap edges that {implant.name} "
                     f"encloses by less than {ENCLOSURE_UM:.3f} um, and {worst}")
    if report.bare:
        more = f" and {len(report.bare) - 1} more" if len(report.bare) > 1 else ""
        found.append(f"{cell} has diffusion or tap under no implant at {_place(report.bare[0])} um{more}")
    return found
