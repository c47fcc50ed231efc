"""The cell-ratio sweep: the figures of the reference's CR study on sky130, and their verdicts
beside its 65 nm figures."""

import dataclasses
import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from aucell import bench_steps, column, spice, views
from aucell.corners import Corner
from aucell.sizing import Sizing, SizingError, check

RATIOS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)

# The reference compares its cell at CR = 1 with the conventional cell at CR = 2.
MINIMUM_RATIO = 1.0
CONVENTIONAL_RATIO = 2.0

# wa and wp of every point, and every cell length, in um
CELL_WIDTH_UM = 0.42
CELL_LENGTH_UM = 0.15

# forced word-line levels of the Fig. 8 curve of CR = 1, in V
LEVELS = tuple(round(1.8 - 0.05 * step, 2) for step in range(17))

SUMMARY_CORNER = "tt_room"

# the results file in the sweep's folder, which scripts/cr_plots.py reads
RESULTS = "cr.json"

# Each figure of a point, with its heading, unit and printed decimals.
FIGURES = {
    "area_um2": ("area", "um2", 3),
    "hold_snm_mv": ("hold SNM", "mV", 0),
    "read_snm_full_mv": ("read SNM full WL", "mV", 0),
    "read_snm_assist_mv": ("read SNM assist", "mV", 0),
    "v_wl_mv": ("V_WL", "mV", 0),
    "wnm_mv": ("WNM", "mV", 0),
    "write_trip_mv": ("write trip", "mV", 0),
    "wlvm_mv": ("WLVM", "mV", 0),
    "srrv_full_mv": ("SRRV full WL", "mV", 0),
    "srrv_assist_mv": ("SRRV assist", "mV", 0),
    "read_delay_ps": ("read delay", "ps", 1),
    "hold_leak_pa": ("hold leakage", "pA", 2),
}

# A trend is confirmed when it runs the reference's way and its size lies within this factor of
# the reference's.
FACTOR = 1.5

# A change of less than this fraction either way counts as none.
NOISE = 0.01

# The reference finds a low impact of CR on WNM and WLVM (Section III.A, Fig. 5) and prints no
# figure. We take a low impact as at most this change.
LOW_IMPACT = 0.10

VERDICTS = ("confirmed", "larger", "smaller", "opposite")


class SweepError(RuntimeError):
    pass


def ratio_sizing(base: Sizing, ratio: float) -> Sizing:
    """The point of a cell ratio: wn = CR x wa, wa = wp at the least width, every cell length least,
    the driver and the column circuit from the base sizing."""
    if not bench_steps.is_number(ratio) or ratio <= 0:
        raise SweepError(f"the cell ratio {ratio!r} is not a positive number")
    cell = {"wn": round(ratio * CELL_WIDTH_UM, 6), "wp": CELL_WIDTH_UM, "wa": CELL_WIDTH_UM,
            "ln": CELL_LENGTH_UM, "lp": CELL_LENGTH_UM, "la": CELL_LENGTH_UM}
    try:
        return check(base.as_dict() | cell)
    except SizingError as error:
        raise SweepError(f"CR = {ratio:.2f}: {error}") from None


def check_ratios(ratios) -> tuple[float, ...]:
    """The ratios in rising order. They must hold CR = 1 and CR = 2, which the summary compares."""
    ratios = tuple(ratios)
    for ratio in ratios:
        if not bench_steps.is_number(ratio):
            raise SweepError(f"the cell ratio {ratio!r} is not a number")
    if len(set(ratios)) != len(ratios):
        raise SweepError("a cell ratio is given twice")
    for needed in (MINIMUM_RATIO, CONVENTIONAL_RATIO):
        if needed not in ratios:
            raise SweepError(f"the ratios {', '.join(f'{ratio:g}' for ratio in ratios)} leave out CR = {needed:g}, "
                             "which the summary compares")
    return tuple(sorted(ratios))


def cell_area_um2(sizing: Sizing) -> float:
    """The bounding box of the drawn cell, taps included."""
    from aucell.layout import draw_cell

    drawing = draw_cell(sizing)
    return drawing.width * drawing.height / 1e6


def change(minimum: float, conventional: float) -> float:
    """The relative change of a figure from CR = 2 to CR = 1."""
    if not (math.isfinite(minimum) and math.isfinite(conventional)) or conventional == 0:
        raise SweepError(f"no relative change from {conventional!r} to {minimum!r}")
    return (minimum - conventional) / abs(conventional)


def drop(level: float, vdd: float) -> float:
    """How far a word-line level lies below VDD, as a fraction of VDD."""
    if not (math.isfinite(level) and 0 < level <= vdd):
        raise SweepError(f"the word-line level {level!r} V does not lie between 0 and VDD, {vdd} V")
    return (vdd - level) / vdd


@dataclass(frozen=True)
class Trend:
    """A trend of the reference from CR = 2 to CR = 1. direction is +1 when CR = 1 has more of the
    figure, and least and most bound its size in that direction for a confirmation."""

    figure: str
    name: str
    reference: str
    source: str
    direction: int
    least: float
    most: float


def band(size: float) -> tuple[float, float]:
    return size / FACTOR, size * FACTOR


TRENDS = (
    Trend("area_um2", "cell area", "-25%", "Abstract, Section II.B, Fig. 3", -1, *band(0.25)),
    Trend("read_snm_full_mv", "read SNM at full word line", "-25%", "Section III.B, Fig. 7", -1, *band(0.25)),
    Trend("hold_leak_pa", "hold leakage", "-35%", "Section IV, Fig. 10", -1, *band(0.35)),
    Trend("read_delay_ps", "read delay", "190 to 237 ps, +25%", "Section V, Fig. 11", 1, *band(237 / 190 - 1)),
    Trend("wnm_mv", "WNM", "low impact, best at CR = 1", "Section III.A, Fig. 5", 1, NOISE, LOW_IMPACT),
    Trend("wlvm_mv", "WLVM", "low impact, best at CR = 1", "Section III.A, Fig. 5", 1, NOISE, LOW_IMPACT),
    Trend("srrv_full_mv", "SRRV at full word line", "degraded at CR = 1", "Sections III.B and VII", -1,
          NOISE, math.inf),
    Trend("equal_level_drop", "word-line drop for equal read SNM", "about 10%", "Section III.B, Fig. 8", 1,
          *band(0.10)),
)


def verdict(size: float, trend: Trend) -> str:
    """confirmed, larger, smaller or opposite, for a change of the given size in the trend's direction."""
    if math.isnan(size):
        raise SweepError(f"{trend.name}: the change {size!r} is not a number")
    if size < -NOISE:
        return "opposite"
    if size < trend.least:
        return "smaller"
    if size > trend.most:
        return "larger"
    return "confirmed"


def worst(values: dict[str, float], least: bool = True) -> str:
    """The name of the least value, or of the greatest with least=False. A tie goes to the first."""
    if not values:
        raise SweepError("no values to pick the worst from")
    pick = min if least else max
    return pick(values, key=values.get)


@dataclass
class CornerSweep:
    corner: Corner
    ratios: tuple[float, ...]
    points: list[dict[str, float]]
    # 1 where the read butterfly at full word line has a middle point
    middle_full: list[int]
    # the figures of each point that are lower bounds, not measurements
    at_least: list[list[str]]
    levels: tuple[float, ...]
    level_snm_mv: list[float]
    level_middle: list[int]
    equal_level_v: float

    def point(self, ratio: float) -> dict[str, float]:
        return self.points[self.ratios.index(ratio)]


# the drawn points through signoff

def point_name(ratio: float) -> str:
    """The point's name, as tests/cases/sizing and make cr-views give it: cr1_00 for CR = 1."""
    return f"cr{ratio:.2f}".replace(".", "_")


def check_signoff() -> None:
    if shutil.which("signoff") is None:
        raise SweepError("signoff is not on PATH, and the sweep runs the extracted cells through signoff sim")


def draw_views(ratios, base: Sizing, folder) -> dict[float, Path]:
    """Each point's layouts and schematics in a folder of its own, as aucell draw writes them."""
    drawn = {}
    for ratio in ratios:
        try:
            drawn[ratio] = views.draw(ratio_sizing(base, ratio), Path(folder) / point_name(ratio))
        except (ValueError, RuntimeError, OSError) as error:
            raise SweepError(f"CR = {ratio:.2f}: the cell cannot be drawn: {error}") from error
    return drawn


def signoff_sim(ratio: float, benches, corner_names, view, out) -> views.Runs:
    """signoff's benches on the extracted cells of a point's view at the given corners, one tool
    run at a time."""
    try:
        return views.simulate(view, benches, corner_names, out, samples=0, jobs=1)
    except views.SignoffError as error:
        raise SweepError(f"CR = {ratio:.2f}, {error}") from None


# Where signoff's benches print each figure that the sweep also has: the bench, the log in its run
# folder, and the printed name.
PRINTED = {
    "hold_snm_mv": ("butterfly", "post.log", "hold_snm_mv"),
    "read_snm_assist_mv": ("butterfly", "post.log", "read_snm_mv"),
    "wnm_mv": ("butterfly", "post.log", "wnm_mv"),
    "v_wl_mv": ("butterfly", "run.log", "v_wl_mv"),
    "write_trip_mv": ("write", "post.log", "write_trip_mv"),
    "wlvm_mv": ("write", "post.log", "wlvm_mv"),
    "srrv_assist_mv": ("srrv", "command.log", "srrv_mv"),
    "hold_leak_pa": ("leakage", "run.log", "hold_leak_pa"),
    "read_delay_ps": ("column", "post.log", "read_delay_ps"),
}


def extracted_figure(runs: views.Runs, figure: str, corner_name: str, ratio: float) -> float:
    """A figure of the extracted cell from the log of its run folder under runs."""
    bench, log, name = PRINTED[figure]
    where = f"{corner_name}, CR = {ratio:.2f}, {bench} bench on the extracted cell"
    try:
        value = runs.figure(bench, corner_name, log, name)
    except views.RunError as error:
        # Where signoff exited with 1, what it said comes first.
        raise SweepError(f"CR = {ratio:.2f}, {error}" if runs.status else f"{where}: {error}") from None
    if value is not None:
        return value

    # The column bench lists read_delay_ps in may_fail, so its run passes without it.
    path = runs.log(bench, corner_name, log)
    said = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines()
            if column.DELAY_LEFT_OUT in line]
    if said:
        raise SweepError(f"{where}: {said[-1].strip()}")
    raise SweepError(f"{where}: {path} holds no {name}, and the log does not say why")


def extracted_delays(ratio: float, corner_names, view, out) -> dict[str, float]:
    """The read delay in ps at each corner from signoff's column bench on the point's extracted cells."""
    runs = signoff_sim(ratio, ["column"], corner_names, view, out)
    return {name: extracted_figure(runs, "read_delay_ps", name, ratio) for name in corner_names}


def complete(corner: str, ratio: float, point: dict[str, float]) -> dict[str, float]:
    """The point with every figure in FIGURES, each a finite number, in that order."""
    for name in FIGURES:
        value = point.get(name)
        if not bench_steps.is_number(value):
            raise SweepError(f"{corner}, CR = {ratio:.2f}: {name} is {'missing' if value is None else repr(value)}")
    return {name: float(point[name]) for name in FIGURES}


def measure(corner: Corner, ratios, base: Sizing, folder, areas: dict[float, float] | None = None) -> CornerSweep:
    """Every schematic figure of every ratio at one corner, one ngspice run at a time in the
    corner's folder. The points lack the read delay, which run adds from the extracted cells."""
    ratios = check_ratios(ratios)
    folder = Path(folder)
    sizings = [ratio_sizing(base, ratio) for ratio in ratios]
    if areas is None:
        areas = areas_um2(ratios, base)

    try:
        # batch decks, one model load each
        points = [{"area_um2": areas[ratio]} for ratio in ratios]
        for step, name in ((bench_steps.butterfly_figures, "butterfly"), (bench_steps.write_figures, "write"),
                           (bench_steps.leakage_figures, "leakage")):
            for point, figures in zip(points, step(corner, ratios, sizings, folder / name)):
                point.update(figures)
        full = bench_steps.full_word_line(corner, ratios, sizings, folder / "full_word_line")
        for point, (margin, _) in zip(points, full):
            point["read_snm_full_mv"] = margin

        # SRRV by bisection
        retention = bench_steps.retention_figures(corner, ratios, sizings, folder / "srrv")
        for point, (figures, _) in zip(points, retention):
            point.update(figures)

        # Fig. 8 of the reference
        minimum = sizings[ratios.index(MINIMUM_RATIO)]
        target = full[ratios.index(CONVENTIONAL_RATIO)][0]
        level = bench_steps.equal_level(corner, minimum, target, CONVENTIONAL_RATIO, folder / "equal_level")
        curve = bench_steps.level_curve(corner, minimum, LEVELS, folder / "levels")
    except bench_steps.BenchError as error:
        raise SweepError(str(error)) from error

    return CornerSweep(corner, ratios, points, [middle for _, middle in full], [bounds for _, bounds in retention],
                       LEVELS, [margin for margin, _ in curve], [middle for _, middle in curve], level)


def with_delays(result: CornerSweep, delays: dict[float, dict[str, float]]) -> CornerSweep:
    """The corner's sweep with the extracted read delay of each point, every figure checked."""
    name = result.corner.name
    points = [complete(name, ratio, point | {"read_delay_ps": delays[ratio][name]})
              for ratio, point in zip(result.ratios, result.points)]
    return dataclasses.replace(result, points=points)


def areas_um2(ratios, base: Sizing) -> dict[float, float]:
    areas = {}
    for ratio in ratios:
        try:
            areas[ratio] = cell_area_um2(ratio_sizing(base, ratio))
        except (ValueError, RuntimeError) as error:
            raise SweepError(f"CR = {ratio:.2f}: the cell cannot be drawn: {error}") from error
    return areas


def run(corners: list[Corner], ratios, base: Sizing, folder, workers: int = spice.WORKERS,
        progress=None) -> list[CornerSweep]:
    """The sweep at every corner, one run folder and one simulator run at a time a worker.

    Each point is drawn into folder/views, and its read delay at every corner comes from one
    signoff sim of the column bench on its extracted cells. A job that fails stops the sweep, and
    the jobs not yet started are dropped.
    """
    ratios = check_ratios(ratios)
    check_signoff()
    areas = areas_um2(ratios, base)
    folder = Path(folder)
    drawn = draw_views(ratios, base, folder / "views")
    names = [corner.name for corner in corners]

    # The column runs go first, so that a point without a read delay stops the sweep early.
    delays, partial = {}, {}
    with ThreadPoolExecutor(workers) as pool:
        jobs = {pool.submit(extracted_delays, ratio, names, drawn[ratio],
                            folder / "signoff" / point_name(ratio) / "column"): ratio for ratio in ratios}
        jobs |= {pool.submit(measure, corner, ratios, base, folder / corner.name, areas): corner for corner in corners}
        try:
            for job in as_completed(jobs):
                what = jobs[job]
                if isinstance(what, Corner):
                    partial[what.name] = job.result()
                    message = f"{what.name} done, {len(partial)} of {len(corners)} corners"
                else:
                    delays[what] = job.result()
                    message = f"CR = {what:.2f} read delay on the extracted cells done, {len(delays)} of {len(ratios)} points"
                if progress:
                    progress(message)
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return [with_delays(partial[corner.name], delays) for corner in corners]


# schematic beside extracted

# The figures that signoff's benches also give, with True where the least value is the worst. The
# worst V_WL is the greatest, the weakest assist.
COMPARED = {
    "hold_snm_mv": True,
    "read_snm_assist_mv": True,
    "wnm_mv": True,
    "v_wl_mv": False,
    "write_trip_mv": True,
    "wlvm_mv": True,
    "srrv_assist_mv": True,
    "read_delay_ps": False,
    "hold_leak_pa": False,
}

COMPARED_RATIOS = (MINIMUM_RATIO, CONVENTIONAL_RATIO)

# The read delay's extracted figure is the sweep's own, so only these benches run again.
COMPARED_BENCHES = ("butterfly", "write", "leakage", "srrv")


@dataclass(frozen=True)
class Comparison:
    """A figure of the schematic sweep beside the extracted cell's. schematic is None where the
    schematic bench gives no figure, and note then says why."""

    figure: str
    ratio: float
    corner: str
    schematic: float | None
    extracted: float
    note: str = ""

    @property
    def difference(self) -> float | None:
        return None if self.schematic is None else self.schematic - self.extracted


def compared_corners(results: list[CornerSweep], ratio: float) -> dict[str, list[str]]:
    """The corners of each compared figure at a ratio: tt_room, if the sweep ran it, and the worst."""
    by_name = {result.corner.name: result for result in results}
    places = {}
    for figure, least in COMPARED.items():
        chosen = [SUMMARY_CORNER] if SUMMARY_CORNER in by_name else []
        worst_corner = worst({name: result.point(ratio)[figure] for name, result in by_name.items()}, least)
        if worst_corner not in chosen:
            chosen.append(worst_corner)
        places[figure] = chosen
    return places


def schematic_delay(corner: Corner, ratio: float, sizing: Sizing, folder) -> tuple[float | None, str]:
    """The schematic column bench's read delay in ps, or None and the reason where the read has none."""
    where = f"{corner.name}, CR = {ratio:.2f}, schematic column bench"
    try:
        (delay,) = bench_steps.read_delays(corner, [sizing], folder)
    except bench_steps.NoDelay as error:
        return None, str(error)
    except (RuntimeError, ValueError, OSError) as error:
        raise SweepError(f"{where}: {error}") from error
    if not bench_steps.is_number(delay):
        raise SweepError(f"{where}: the figure {delay!r} is not a number")
    return float(delay), ""


def compare_point(results: list[CornerSweep], ratio: float, base: Sizing, folder) -> list[Comparison]:
    """One point's figures at their compared corners, schematic beside extracted."""
    folder = Path(folder)
    by_name = {result.corner.name: result for result in results}
    places = compared_corners(results, ratio)

    # Each bench runs only where one of its figures is compared. The srrv bench fails where the
    # cell keeps both states at the bottom of its bracket, as CR = 2 does at sf_hot.
    runs = {}
    for bench in COMPARED_BENCHES:
        figures = [figure for figure in COMPARED if PRINTED[figure][0] == bench]
        needed = [name for name in by_name if any(name in places[figure] for figure in figures)]
        runs[bench] = signoff_sim(ratio, [bench], needed, folder / "views" / point_name(ratio),
                                  folder / "signoff" / point_name(ratio) / bench)

    rows = []
    for figure in COMPARED:
        for name in places[figure]:
            result = by_name[name]
            point = result.point(ratio)
            if figure == "read_delay_ps":
                schematic, note = schematic_delay(result.corner, ratio, ratio_sizing(base, ratio),
                                                  folder / "schematic_delay" / point_name(ratio) / name)
                rows.append(Comparison(figure, ratio, name, schematic, point[figure], note))
            else:
                runs_of = runs[PRINTED[figure][0]]
                rows.append(Comparison(figure, ratio, name, point[figure], extracted_figure(runs_of, figure, name, ratio)))
    return rows


def compare(results: list[CornerSweep], base: Sizing, folder, workers: int = spice.WORKERS,
            progress=None) -> list[Comparison]:
    """The schematic sweep beside the extracted cells of CR = 1 and 2 that run drew into folder."""
    rows = {}
    with ThreadPoolExecutor(workers) as pool:
        jobs = {pool.submit(compare_point, results, ratio, base, folder): ratio for ratio in COMPARED_RATIOS}
        try:
            for job in as_completed(jobs):
                rows[jobs[job]] = job.result()
                if progress:
                    progress(f"CR = {jobs[job]:.2f} beside the extracted cells done")
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return [row for ratio in COMPARED_RATIOS for row in rows[ratio]]


# tables

def corner_table(result: CornerSweep) -> str:
    names = [name for name in FIGURES if name != "area_um2"]
    widths = {name: max(11, len(FIGURES[name][0]) + 2) for name in names}
    lines = [f"figures at {result.corner.name}",
             f"{'CR':>5}" + "".join(f"{FIGURES[name][0]:>{widths[name] - 1}} " for name in names),
             f"{'':>5}" + "".join(f"{FIGURES[name][1]:>{widths[name] - 1}} " for name in names)]
    for ratio, point, middle, bounds in zip(result.ratios, result.points, result.middle_full, result.at_least):
        row = f"{ratio:>5.2f}"
        for name in names:
            if name in bounds:
                mark = "+"
            elif name == "read_snm_full_mv" and middle:
                mark = "*"
            else:
                mark = " "
            row += f"{point[name]:>{widths[name] - 1}.{FIGURES[name][2]}f}{mark}"
        lines.append(row.rstrip())
    if any(result.middle_full):
        lines.append("* the butterfly also has a middle stable point, whose lobes hold no data and are left out")
    if any(result.at_least):
        lines.append("+ at least this: the cell keeps both states with its supply at 0 V")
    return "\n".join(line.rstrip() for line in lines)


def area_table(ratios, base: Sizing, areas: dict[float, float]) -> str:
    smallest = areas[MINIMUM_RATIO]
    lines = ["cell area, the drawn bounding box with its taps",
             f"{'CR':>5}{'wn (um)':>10}{'area (um2)':>12}{'to CR = 1':>11}"]
    for ratio in ratios:
        lines.append(f"{ratio:>5.2f}{ratio_sizing(base, ratio).wn:>10.3f}{areas[ratio]:>12.3f}"
                     f"{areas[ratio] / smallest:>11.3f}")
    return "\n".join(lines)


@dataclass(frozen=True)
class EqualRead:
    corner: str
    target_mv: float
    level_v: float
    needed: float
    drawn_v: float
    drawn: float
    assisted_mv: float

    @property
    def margin(self) -> float:
        """How much further the drawn driver lowers the word line than equal read SNM needs, a fraction of VDD."""
        return self.drawn - self.needed


def equal_reads(results: list[CornerSweep]) -> list[EqualRead]:
    rows = []
    for result in results:
        vdd = result.corner.vdd
        minimum, conventional = result.point(MINIMUM_RATIO), result.point(CONVENTIONAL_RATIO)
        drawn_v = minimum["v_wl_mv"] / 1000
        rows.append(EqualRead(result.corner.name, conventional["read_snm_full_mv"], result.equal_level_v,
                              drop(result.equal_level_v, vdd), drawn_v, drop(drawn_v, vdd),
                              minimum["read_snm_assist_mv"]))
    return rows


def equal_read_table(rows: list[EqualRead]) -> str:
    lines = ["word line at which CR = 1 reads with the read SNM of CR = 2 at full word line (Fig. 8 of the reference)",
             f"{'corner':<9}{'CR 2 SNM':>10}{'level':>8}{'drop':>7}{'drawn':>8}{'drop':>7}{'CR 1 assist':>13}"
             f"{'margin':>8}",
             f"{'':<9}{'mV':>10}{'V':>8}{'%':>7}{'V':>8}{'%':>7}{'mV':>13}{'%':>8}"]
    for row in rows:
        lines.append(f"{row.corner:<9}{row.target_mv:>10.0f}{row.level_v:>8.3f}{100 * row.needed:>7.1f}"
                     f"{row.drawn_v:>8.3f}{100 * row.drawn:>7.1f}{row.assisted_mv:>13.0f}{100 * row.margin:>8.1f}")
    needed = worst({row.corner: row.needed for row in rows}, least=False)
    tightest = worst({row.corner: row.margin for row in rows})
    by_name = {row.corner: row for row in rows}
    lines.append(f"margin is the drawn drop less the drop needed. The largest drop needed is "
                 f"{100 * by_name[needed].needed:.1f}% at {needed}, and the least margin "
                 f"{100 * by_name[tightest].margin:+.1f}% at {tightest}.")
    return "\n".join(lines)


@dataclass(frozen=True)
class TrendLine:
    trend: Trend
    conventional: float | None
    minimum: float | None
    change: float
    verdict: str


def bounded_verdict(trend: Trend, minimum: float, conventional: float, minimum_bound: bool = False,
                    conventional_bound: bool = False) -> str:
    """The verdict on the change from CR = 2 to CR = 1 where either figure may be a lower bound.

    A bound leaves the change anywhere between its value at the bound and its limit, and the
    verdict must be the same over all of it.
    """
    value = change(minimum, conventional)
    if minimum_bound and conventional_bound:
        raise SweepError(f"{trend.name}: both figures are bounds, so the change is undecided")
    if conventional_bound:
        limit = -1.0
    elif minimum_bound:
        limit = math.inf
    else:
        return verdict(trend.direction * value, trend)
    found = {verdict(trend.direction * value, trend), verdict(trend.direction * limit, trend)}
    if len(found) != 1:
        raise SweepError(f"{trend.name}: the change of {100 * value:+.1f}% rests on a bound, and it may be "
                         f"{' or '.join(sorted(found))}, so the verdict is undecided")
    return found.pop()


def trend_lines(result: CornerSweep) -> list[TrendLine]:
    """Each trend of the reference, from CR = 2 to CR = 1 at the result's corner, with its verdict."""
    minimum, conventional = result.point(MINIMUM_RATIO), result.point(CONVENTIONAL_RATIO)
    bounds = {ratio: bounds for ratio, bounds in zip(result.ratios, result.at_least)}
    lines = []
    for trend in TRENDS:
        if trend.figure == "equal_level_drop":
            size = drop(result.equal_level_v, result.corner.vdd)
            lines.append(TrendLine(trend, None, None, size, verdict(size, trend)))
            continue
        low, high = conventional[trend.figure], minimum[trend.figure]
        found = bounded_verdict(trend, high, low, trend.figure in bounds[MINIMUM_RATIO],
                                trend.figure in bounds[CONVENTIONAL_RATIO])
        lines.append(TrendLine(trend, low, high, change(high, low), found))
    return lines


def summary_table(result: CornerSweep) -> str:
    lines = [f"summary at {result.corner.name}, CR = 2 to CR = 1, beside the reference's 65 nm figures",
             f"{'figure':<46}{'CR = 2':>9}{'CR = 1':>9}{'change':>9}  {'65 nm':<52}{'verdict'}"]
    for line in trend_lines(result):
        trend = line.trend
        if line.conventional is None:
            name = f"{trend.name} (% of VDD)"
            values = f"{'':>18}{100 * line.change:>8.1f}%"
        else:
            _, unit, decimals = FIGURES[trend.figure]
            name = f"{trend.name} ({unit})"
            values = f"{line.conventional:>9.{decimals}f}{line.minimum:>9.{decimals}f}{100 * line.change:>+8.1f}%"
        reference = f"{trend.reference} ({trend.source})"
        lines.append(f"{name:<46}{values}  {reference:<52}{line.verdict}")
    return "\n".join(lines)


def comparison_table(rows: list[Comparison]) -> str:
    lines = ["the schematic sweep beside the extracted cells through signoff sim, at tt_room and at each figure's "
             "worst corner",
             f"{'figure':<24}{'CR':>5}  {'corner':<9}{'schematic':>10} {'extracted':>10}{'difference':>11} {'%':>6}"]
    notes = []
    for row in rows:
        heading, unit, decimals = FIGURES[row.figure]
        name = f"{heading} ({unit})"
        start = f"{name:<24}{row.ratio:>5.2f}  {row.corner:<9}"
        if row.schematic is None:
            notes.append(f"({len(notes) + 1}) schematic column bench: {row.note}")
            lines.append(f"{start}{f'none ({len(notes)})':>10} {row.extracted:>10.{decimals}f}")
            continue
        # one decimal more for the difference, and no -0
        difference = round(row.difference, decimals + 1) + 0.0
        share = round(100 * row.difference / abs(row.extracted), 1) + 0.0
        lines.append(f"{start}{row.schematic:>10.{decimals}f} {row.extracted:>10.{decimals}f}"
                     f"{difference:>+11.{decimals + 1}f} {share:>+6.1f}%")
    lines.append("difference is schematic minus extracted, and % is of the extracted figure")
    lines += [note.replace("\n", " ") for note in notes]
    return "\n".join(line.rstrip() for line in lines)


# results file

def save(results: list[CornerSweep], path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"ratios": list(results[0].ratios) if results else [],
            "corners": [{"name": result.corner.name, "process": result.corner.process, "vdd": result.corner.vdd,
                         "temperature": result.corner.temperature, "points": result.points,
                         "middle_full": result.middle_full, "at_least": result.at_least,
                         "levels": list(result.levels),
                         "level_snm_mv": result.level_snm_mv, "level_middle": result.level_middle,
                         "equal_level_v": result.equal_level_v} for result in results]}
    path.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
    return path


def _number(corner: str, name: str, value) -> float:
    if not bench_steps.is_number(value):
        raise SweepError(f"{corner}: {name} is {value!r}, not a number")
    return float(value)


def load(path) -> list[CornerSweep]:
    """The results that save wrote. A missing file, key or figure fails, naming it."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file; aucell sweep cr writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{path}: cannot be read: {error}") from None
    try:
        ratios = check_ratios(data["ratios"])
        results = []
        for entry in data["corners"]:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temperature"]))
            if len(entry["points"]) != len(ratios):
                raise SweepError(f"{corner.name}: {len(entry['points'])} points for {len(ratios)} ratios")
            points = [complete(corner.name, ratio, point) for ratio, point in zip(ratios, entry["points"])]
            levels = tuple(_number(corner.name, "a level", value) for value in entry["levels"])
            curve = [_number(corner.name, "a read SNM of the curve", value) for value in entry["level_snm_mv"]]
            if len(curve) != len(levels) or len(entry["level_middle"]) != len(levels) \
                    or len(entry["middle_full"]) != len(ratios):
                raise SweepError(f"{corner.name}: the word-line curve or the middle points do not match their levels")
            level = _number(corner.name, "equal_level_v", entry["equal_level_v"])
            drop(level, corner.vdd)
            at_least = [list(names) for names in entry["at_least"]]
            unknown = [name for names in at_least for name in names if name not in FIGURES]
            if len(at_least) != len(ratios) or unknown:
                raise SweepError(f"{corner.name}: the bounds do not match the points and their figures")
            results.append(CornerSweep(corner, ratios, points, list(entry["middle_full"]), at_least, levels, curve,
                                       list(entry["level_middle"]), level))
    except SweepError as error:
        raise SweepError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path}: a missing or garbled entry: {error!r}") from None
    if not results:
        raise SweepError(f"{path}: no corner")
    return results
