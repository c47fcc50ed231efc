"""The search for the least cell that meets a margin target."""

import dataclasses
import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from aucell import bench_steps, butterfly, column, corners, fingers, folders, mismatch, sizing, snm, spice, views
from aucell import srrv as srrv_bench
from aucell.corners import Corner
from aucell.sizing import GRID_NM, Sizing, SizingError

# The searched sizes and their ranges in um. The driver's pull-down and every length but the
# assist's stay at the committed sizing, as do the column circuit's devices.
SPACE = {
    "wn": (0.42, 1.26),
    "ln": (0.15, 0.30),
    "wp": (0.42, 0.84),
    "lp": (0.15, 0.30),
    "wa": (0.42, 0.84),
    "la": (0.15, 0.30),
    "wpu": (0.42, 2.52),
    "wmas": (0.42, 1.26),
    "lmas": (0.15, 1.50),
}

# Default counts. The screen runs every candidate at the deciding corners, and the full set of
# corners, SRRV, the mismatch check and the second simulation go to the best few only.
SCREENED = 48
FULL = 8
TRIES = 12
ROUNDS = 3
SEED = 1
BATCH = 8
WORKERS = 2
STARTUP = 24
# ff_hot is where the criterion of the reference binds, and sf_cold where the word line falls lowest.
SCREEN_CORNERS = ("sf_cold", "ss_cold", "fs_hot", "ff_hot")
MC_SAMPLES = 40
MC_CELL_CORNERS = ("tt_cold", "tt_hot")
MC_COLUMN_CORNERS = mismatch.COLUMN_CORNERS

# Lower bounds of the search, each a figure at some corners. None takes every searched corner.
ROWS = {
    "hold_snm": ("hold_snm_mv", None),
    "read_snm": ("read_snm_mv", None),
    "write_trip": ("write_trip_mv", None),
    "bl_diff": ("bl_diff_mv", None),
    "srrv": ("srrv_mv", ("tt_cold", "tt_room", "tt_hot")),
    "cr2_read": ("cr2_read_margin_mv", None),
}

# The criterion of Section III.B of the reference: the read SNM with assist must reach that of
# the cell with CR = 2 at full word line. It is no row of the specification, so its bound is ours,
# and a target may leave it out with cr2_read=off.
CRITERION = "cr2_read"
OFF = "off"
CR2_BOUND_MV = 0.0
CR2_RATIO = 2

# Statistical bounds on mean minus 3 sigma, from the rows read_snm_mc and srrv_mc and from the
# column check of the second review's case S3.
MC_ROWS = {
    "read_snm_mc": ("butterfly", "read_snm_mv", "post.log", MC_CELL_CORNERS),
    "srrv_mc": ("srrv", "srrv_mv", "command.log", MC_CELL_CORNERS),
    "bl_diff_mc": ("column", "bl_diff_mv", "post.log", MC_COLUMN_CORNERS),
}


class SearchError(RuntimeError):
    pass


class TargetError(SearchError):
    pass


class CandidateFailure(SearchError):
    """A run of a candidate's own views gave no figure, which fails that candidate alone."""


class Unreachable(SearchError):
    def __init__(self, message: str, best: dict):
        super().__init__(message)
        self.best = best


# target

def default_bounds(config: Path = corners.LIMITS) -> dict[str, float]:
    rows = mismatch.spec_rows(config)
    bounds = {name: mismatch.row_limit(rows, name) for name in ROWS if name != CRITERION}
    return bounds | {CRITERION: CR2_BOUND_MV}


def default_mc_bounds(config: Path = corners.LIMITS) -> dict[str, float]:
    rows = mismatch.spec_rows(config)
    return {"read_snm_mc": mismatch.row_limit(rows, "read_snm_mc"), "srrv_mc": mismatch.row_limit(rows, "srrv_mc"),
            "bl_diff_mc": mismatch.COLUMN_LIMIT_MV}


def parse_bounds(text: str | None, defaults: dict[str, float]) -> dict[str, float]:
    """NAME=MV pairs, comma-separated, each replacing the default bound of its row. The criterion
    alone may be off, which leaves its row out of the bounds."""
    bounds = dict(defaults)
    if not text:
        return bounds
    for pair in text.split(","):
        name, equals, value = (part.strip() for part in pair.partition("="))
        if name not in defaults:
            raise TargetError(f"{name or pair!r} is not a row of the target; the rows are {', '.join(defaults)}")
        if not equals:
            raise TargetError(f"{pair.strip()!r} gives no bound, as in {name}=150")
        if value.lower() == OFF:
            if name != CRITERION:
                raise TargetError(f"{name} cannot be off; only the criterion {CRITERION} can")
            bounds.pop(name, None)
            continue
        try:
            bound = float(value)
        except ValueError:
            either = f"a number or {OFF}" if name == CRITERION else "a number"
            raise TargetError(f"the bound of {name}, {value!r}, is not {either}") from None
        if not math.isfinite(bound) or bound < 0:
            raise TargetError(f"the bound of {name}, {value}, must be a finite number of mV, zero or more")
        bounds[name] = bound
    return bounds


def pick_corners(names) -> list[Corner]:
    try:
        return corners.pick(names)
    except corners.CornerError as error:
        raise TargetError(str(error)) from None


# candidates

@dataclass
class Candidate:
    index: int
    sizing: Sizing
    area_um2: float
    side_um: float
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    failure: str | None = None

    def worst(self, figure: str, names=None) -> tuple[str, float] | None:
        """The corner of the least value of a figure, and the value. A tie goes to the first corner."""
        found = [(corner, values[figure]) for corner, values in self.figures.items()
                 if figure in values and (names is None or corner in names)]
        if not found:
            return None
        return min(found, key=lambda item: item[1])

    @property
    def v_wl_mv(self) -> float:
        worst = self.worst("v_wl_mv")
        if worst is None:
            raise SearchError(f"candidate {self.index} has no V_WL")
        return worst[1]

    def shortfalls(self, bounds: dict[str, float]) -> dict[str, float]:
        """For each row with a figure, the bound minus the least value, positive where it is missed."""
        found = {}
        for row, bound in bounds.items():
            figure, names = ROWS[row]
            worst = self.worst(figure, names)
            if worst is not None:
                found[row] = bound - worst[1]
        return found

    def meets(self, bounds: dict[str, float]) -> bool:
        return self.failure is None and all(short <= 0 for short in self.shortfalls(bounds).values())


def tie_um2(candidate: Candidate) -> float:
    """The area of one grid step of the cell's longer side."""
    return GRID_NM / 1000 * candidate.side_um


def pick(candidates: list[Candidate]) -> Candidate:
    """The least area, and among the candidates within one grid step of it the highest V_WL at
    its worst corner. A tie of both goes to the first candidate."""
    if not candidates:
        raise SearchError("no candidate to pick from")
    least = min(candidates, key=lambda candidate: candidate.area_um2)
    near = [candidate for candidate in candidates
            if candidate.area_um2 <= least.area_um2 + tie_um2(least) + 1e-9]
    return max(near, key=lambda candidate: candidate.v_wl_mv)


def ranked(candidates: list[Candidate]) -> list[Candidate]:
    """The candidates in the order in which pick takes them."""
    left, order = list(candidates), []
    while left:
        chosen = pick(left)
        order.append(chosen)
        left.remove(chosen)
    return order


def reference(sizing: Sizing) -> Sizing:
    """The cell with CR = 2 that the criterion sets beside a candidate: the same access, pull-up
    and lengths, with the pull-down twice the access width."""
    return dataclasses.replace(sizing, wn=round(CR2_RATIO * sizing.wa, 3))


def on_grid(value: float) -> float:
    return round(round(value * 1000 / GRID_NM) * GRID_NM / 1000, 3)


def drawn(index: int, sizing: Sizing) -> Candidate:
    """A candidate with its cell's area, or with the reason that the generators refuse it."""
    from aucell.layout import draw_cell
    from aucell.layout.driver import draw_driver

    try:
        cell = draw_cell(sizing)
        draw_driver(sizing)
    except (SizingError, ValueError) as error:
        return Candidate(index, sizing, math.inf, 0.0, failure=f"not drawn: {error}")
    return Candidate(index, sizing, cell.width * cell.height / 1e6, max(cell.width, cell.height) / 1000)


# jobs

@dataclass(frozen=True)
class Job:
    """One corner of one group of candidates that share the driver's finger count, in a run folder
    of its own. The figures are those of the screen, and srrv adds the SRRV bisection. A job of
    candidates already screened at its corner runs the SRRV bisection alone."""
    corner: Corner
    sizings: tuple[Sizing, ...]
    folder: str
    srrv: bool = False
    screened: bool = False


def _screen(corner: Corner, sizings: list[Sizing], folder: Path, library: bool = False,
            probe: str | None = None) -> list[dict[str, float]]:
    """The screen's figures of each sizing at one corner, from four decks in their batch form.
    library and probe go to every deck, as spice.batch_deck takes them, for the search bench."""
    results = [dict() for _ in sizings]
    form = {"library": library, "probe": probe}

    for result, figures in zip(results, butterfly.run(corner, sizings, folder / "butterfly", **form)):
        result.update({name: figures[name] for name in ("hold_snm_mv", "read_snm_mv", "v_wl_mv")})

    # write bench and the read of the CR = 2 cells at full word line, as the CR sweep runs them
    ratios = [sizing.cr for sizing in sizings]
    for result, figures in zip(results, bench_steps.write_figures(corner, ratios, sizings, folder / "write", **form)):
        result["write_trip_mv"] = figures["write_trip_mv"]
    references = [reference(sizing) for sizing in sizings]
    read = bench_steps.full_word_line(corner, [sizing.cr for sizing in references], references, folder / "cr2_read",
                                      **form)
    for result, (margin, _) in zip(results, read):
        result["cr2_read_snm_mv"] = margin
        result["cr2_read_margin_mv"] = result["read_snm_mv"] - margin

    # column read
    column_folder = folder / "column"
    bench_steps.run_column(corner, sizings, column_folder, **form)
    for index, result in enumerate(results):
        result["bl_diff_mv"] = column.figures(column_folder, name=f"candidate{index}_{column.FILE}")["bl_diff_mv"]
    return results


def _srrv(corner: Corner, sizing: Sizing, folder: Path) -> float:
    """SRRV with assist in mV. A cell that keeps both states at the bottom of the bracket gets the
    bracket's bound, which is a lower bound, and one that loses a state at VDD gets zero."""
    try:
        return bench_steps.srrv_in_bracket(corner, sizing, folder, full_word_line=False)
    except bench_steps.OutsideBracket as error:
        return error.bound_mv


def run_job(job: Job) -> list[dict[str, float] | str]:
    """Each candidate's figures, or the reason that it has none. A batch that fails is run again
    one candidate at a time, so that one failing candidate does not take the others with it."""
    folder = Path(job.folder)
    sizings = list(job.sizings)
    failures = (spice.SpiceError, snm.CurveError, bench_steps.BenchError, srrv_bench.RetentionError)

    def one_group(group, where):
        results = [{} for _ in group] if job.screened else _screen(job.corner, group, where)
        if job.srrv:
            for index, (sizing, result) in enumerate(zip(group, results)):
                result["srrv_mv"] = _srrv(job.corner, sizing, where / f"srrv{index}")
        return results

    try:
        return one_group(sizings, folder)
    except failures as error:
        if len(sizings) == 1:
            return [f"{job.corner.name}: {error}"]
    found = []
    for index, sizing in enumerate(sizings):
        try:
            found += one_group([sizing], folder / f"alone{index}")
        except failures as error:
            found.append(f"{job.corner.name}: {error}")
    return found


def groups(candidates: list[Candidate]) -> list[list[Candidate]]:
    """The drawn candidates in groups of one driver finger count, in their first order."""
    found: dict[int, list[Candidate]] = {}
    for candidate in candidates:
        if candidate.failure is None:
            found.setdefault(fingers.pull_up_fingers(candidate.sizing)[0], []).append(candidate)
    return list(found.values())


def execute(jobs: list[Job], workers: int = WORKERS, scheduler: str | None = None, progress=None) -> list:
    """Run jobs on local workers, or on a Dask cluster at scheduler, with the results in job order."""
    def gathered(futures):
        results = []
        for job, future in zip(jobs, futures):
            results.append(future.result())
            if progress:
                progress(job)
        return results

    if scheduler is None:
        with ThreadPoolExecutor(workers) as pool:
            return gathered([pool.submit(run_job, job) for job in jobs])

    from distributed import Client

    with Client(scheduler, set_as_default=False) as client:
        return gathered(client.map(run_job, jobs, pure=False))


def evaluate(candidates: list[Candidate], chosen: list[Corner], folder: Path, srrv_corners=(), workers: int = WORKERS,
             scheduler: str | None = None, progress=None) -> int:
    """Add each corner's figures to the drawn candidates, and return the ngspice decks that ran. A
    corner where every candidate of a group already has the screen's figures runs only SRRV, if
    it is an SRRV corner, and nothing otherwise."""
    jobs, owners = [], []
    for number, group in enumerate(groups(candidates)):
        for corner in chosen:
            screened = all(corner.name in candidate.figures for candidate in group)
            srrv = corner.name in srrv_corners
            if screened and not srrv:
                continue
            jobs.append(Job(corner, tuple(candidate.sizing for candidate in group),
                            str(folder / f"group{number}" / corner.name), srrv=srrv, screened=screened))
            owners.append(group)
    results = execute(jobs, workers, scheduler, progress)
    for job, group, found in zip(jobs, owners, results):
        for candidate, figures in zip(group, found):
            if isinstance(figures, str):
                candidate.failure = candidate.failure or figures
            else:
                candidate.figures.setdefault(job.corner.name, {}).update(figures)
    return decks(folder)


def decks(folder: Path) -> int:
    """The ngspice decks under a folder, SRRV steps included."""
    return sum(1 for _ in Path(folder).rglob("*.sp"))


# search

@dataclass
class Search:
    bounds: dict[str, float]
    mc_bounds: dict[str, float]
    corners: list[Corner]
    screen: list[Corner]
    screened: int = SCREENED
    full: int = FULL
    tries: int = TRIES
    seed: int = SEED
    batch: int = BATCH
    mc_samples: int = MC_SAMPLES
    workers: int = WORKERS
    scheduler: str | None = None
    out: Path = Path("build/size")
    base: Sizing | None = None
    starting: tuple[dict[str, float], ...] | None = None


@dataclass
class Answer:
    candidate: Candidate
    mismatch: dict[tuple[str, str], mismatch.Statistics]
    proof: dict[str, dict[str, float]]
    screened: list[Candidate]
    full: list[Candidate]
    decks: int
    signoff_runs: int
    signoff_decks: int
    refused: int = 0
    dropped: list[str] = field(default_factory=list)


# The screen starts from these cells before the sampler takes over: the least cell with the
# committed driver, the least cell at CR = 2, 1.5 and 1.25, and the least cell with MAS shortened
# in 25 nm steps from 0.6 to 0.3 um. A sampler alone would seldom draw every cell size at its least
# at once, and the assist's window between the criterion at ff_hot and the column's cliff at the
# cold corners is only a few tens of nm of MAS wide. The cell at CR = 2 meets the criterion with
# any assist, so a short search starts with an answer in reach.
STARTING_POINTS = (
    {},
    {"wn": 0.84},
    {"wn": 0.63},
    {"wn": 0.525},
    *({"lmas": round(0.6 - 0.025 * step, 3)} for step in range(13)),
)

# A proposal that the generators refuse is told to the sampler as failed and asked again, up to
# this many times a place in the screen, so that the screen's count is one of simulated cells.
ASKS = 25


def steps(key: str, value: float) -> int:
    low, high = SPACE[key]
    value = min(max(value, low), high)
    return round((value - low) * 1000 / GRID_NM)


def starting_points(base: Sizing, changes=STARTING_POINTS) -> list[dict[str, int]]:
    """The starting cells as the sampler's grid steps, the cell at its least sizes and the driver
    at the base's, each with its changes."""
    least = {key: SPACE[key][0] for key in ("wn", "ln", "wp", "lp", "wa", "la")}
    driver = {key: getattr(base, key) for key in ("wpu", "wmas", "lmas")}
    return [{key: steps(key, value) for key, value in (least | driver | change).items()} for change in changes]


def propose(trial, base: Sizing) -> Sizing:
    values = base.as_dict()
    for key, (low, high) in SPACE.items():
        steps = trial.suggest_int(key, 0, round((high - low) * 1000 / GRID_NM))
        values[key] = on_grid(low + steps * GRID_NM / 1000)
    return Sizing(**values)


def _objective(candidate: Candidate, bounds: dict[str, float]) -> tuple[float, dict[str, float]]:
    """The value that the sampler minimises and a constraint a row, each at most 0 when met. V_WL
    enters the value only a little, so that it orders cells of about the same area."""
    if candidate.failure is not None or not candidate.figures:
        return 1e3, {row: 1.0 for row in bounds}
    shortfalls = candidate.shortfalls(bounds)
    constraints = {row: shortfalls.get(row, 0.0) / max(bounds[row], 100.0) for row in bounds}
    return candidate.area_um2 - 1e-5 * candidate.v_wl_mv, constraints


def _teller(progress, stage: str, screened: list[Candidate], bounds: dict[str, float]):
    """A progress line for each finished job, with the least area that has met the bounds so far."""
    if progress is None:
        return None

    def tell(job):
        areas = [candidate.area_um2 for candidate in screened if candidate.figures and candidate.meets(bounds)]
        best = f"least area met {min(areas):.3f} um2" if areas else "no candidate met yet"
        progress(f"{stage}, {job.corner.name}, {best}")
    return tell


def explore(search: Search, progress=None) -> tuple[list[Candidate], list[Candidate], int, list[Candidate]]:
    """The screen and the full stage: every candidate screened, and the full figures of the best
    few that meet the bounds at the screen's corners. Returns both lists, the batch decks run and
    the proposals that the generators refused."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    base = search.base or sizing.default()
    sampler = optuna.samplers.TPESampler(seed=search.seed, n_startup_trials=min(STARTUP, search.screened),
                                         constant_liar=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    for point in starting_points(base, search.starting or STARTING_POINTS)[:search.screened]:
        study.enqueue_trial(point)

    # Dask workers may start in another folder, so every run folder is a whole path. Only the
    # folders that an earlier search made, each with its marker, are removed. A folder of the
    # user's under a name that the search writes stops it before anything is removed.
    out = Path(search.out).resolve()
    needed = [out / "screen", out / "views", *(full_folder(out, number) for number in range(1, ROUNDS + 1))]
    folders.clear(needed, [stale for stale in sorted(out.glob("full*")) if stale not in needed])
    folders.make(out / "screen")
    folders.make(out / "views")
    screened: list[Candidate] = []
    count = 0

    def ask(index):
        for _ in range(ASKS):
            trial = study.ask()
            candidate = drawn(index, propose(trial, base))
            if candidate.failure is None:
                return trial, candidate
            refused.append(candidate)
            tell(trial, candidate)
        return trial, candidate

    def tell(trial, candidate):
        value, constraints = _objective(candidate, search.bounds)
        for row, shortfall in constraints.items():
            trial.set_constraint(row, shortfall)
        study.tell(trial, value)

    refused: list[Candidate] = []
    while len(screened) < search.screened:
        size = min(search.batch, search.screened - len(screened))
        trials, batch = zip(*(ask(len(screened) + number) for number in range(size)))
        first = len(screened) + 1
        stage = f"screen, candidates {first} to {first + size - 1} of {search.screened}"
        told = _teller(progress, stage, screened, search.bounds)
        count += evaluate(batch, search.screen, out / "screen" / f"batch{len(screened) // search.batch:03d}",
                          workers=search.workers, scheduler=search.scheduler, progress=told)
        for trial, candidate in zip(trials, batch):
            tell(trial, candidate)
        screened += batch

    passing = [candidate for candidate in screened if candidate.meets(search.bounds)]
    chosen = [screen_figures(candidate) for candidate in ranked(passing)[:search.full]]
    count += full_stage(search, chosen, full_folder(out, 1), screened, progress)
    return screened, chosen, count, refused


def screen_figures(candidate: Candidate) -> Candidate:
    """A copy of a screened candidate for the full stage, which keeps the screen's figures at the
    screen's corners and runs the others."""
    return dataclasses.replace(candidate, figures={name: dict(figures) for name, figures in candidate.figures.items()})


def full_folder(out: Path, number: int) -> Path:
    """The folder of the full stage of a round: full, then full2, full3 and on."""
    return Path(out) / ("full" if number == 1 else f"full{number}")


def full_stage(search: Search, chosen: list[Candidate], folder: Path, screened: list[Candidate], progress=None) -> int:
    """Every corner and SRRV for the chosen candidates, and the differential of their extracted
    column. Returns the batch decks run."""
    if not chosen:
        return 0
    folders.make(folder)
    srrv_corners = [corner.name for corner in search.corners if corner.name in ROWS["srrv"][1]]
    count = evaluate(chosen, search.corners, folder, srrv_corners=srrv_corners, workers=search.workers,
                     scheduler=search.scheduler,
                     progress=_teller(progress, f"full, {len(chosen)} candidates", screened, search.bounds))
    for candidate in chosen:
        if candidate.failure is None:
            if progress:
                progress(f"full, extracted column of candidate {candidate.index}")
            extracted_column(candidate, Path(search.out).resolve() / "views", search.corners, search.workers)
    return count


def candidate_view(candidate: Candidate, folder: Path) -> Path:
    """The candidate's layouts and schematics in a folder of its own under folder."""
    return views.draw(candidate.sizing, Path(folder) / f"candidate{candidate.index}")


def extracted_column(candidate: Candidate, folder: Path, chosen: list[Corner], jobs: int) -> None:
    """Replace the bit-line differential of the schematic by that of signoff's column bench on the
    candidate's extracted views. The schematic carries no junction or wiring capacitance on its
    bit lines, and with a low word line it reads hundreds of mV more than the extracted column."""
    view = candidate_view(candidate, folder)
    runs = views.simulate(view, ["column"], [corner.name for corner in chosen], view / "column", jobs=jobs)
    for corner in chosen:
        try:
            value = runs.figure("column", corner.name, "post.log", "bl_diff_mv")
        except views.RunError as error:
            candidate.failure = f"{corner.name}: the extracted column gave no bl_diff_mv: {error}"
            return
        figures = candidate.figures[corner.name]
        figures["bl_diff_schematic_mv"] = figures["bl_diff_mv"]
        figures["bl_diff_mv"] = value


def best_figures(candidates: list[Candidate], bounds: dict[str, float]) -> dict[str, tuple[float, int]]:
    """For each row, the highest least value that any candidate reached, and that candidate."""
    best = {}
    for candidate in candidates:
        if candidate.failure is not None:
            continue
        for row, short in candidate.shortfalls(bounds).items():
            reached = bounds[row] - short
            if row not in best or reached > best[row][0]:
                best[row] = (reached, candidate.index)
    return best


SIGNOFF_MISSING = "signoff is not on PATH, and the answer is proved through signoff sim"


def check_tools() -> None:
    """Fail before the first run when a tool that the search calls is not on PATH: ngspice and
    stdbuf for the batch decks, and signoff for the extracted column, the mismatch check and the
    second simulation."""
    try:
        spice.check_ngspice()
    except spice.SpiceError as error:
        raise SearchError(str(error)) from None
    if shutil.which("signoff") is None:
        raise SearchError(SIGNOFF_MISSING)


def check_mismatch(candidate: Candidate, view: Path, samples: int, jobs: int,
                   bounds: dict[str, float]) -> dict[tuple[str, str], mismatch.Statistics]:
    """Mean and sigma of each statistical row's figure at its corners, from samples of the
    candidate's extracted views with the kit's mismatch and signoff's fixed seeds.

    The column runs first, since it is the shorter run and the one that fails near the cold
    cliff. A candidate that misses its bound there is not run further.
    """
    def read(runs, rows):
        found = {}
        for row in rows:
            bench, figure, log, names = MC_ROWS[row]
            for name in names:
                try:
                    values = [runs.figure(bench, f"{name}_sample_{index}", log, figure)
                              for index in range(1, samples + 1)]
                except views.RunError as error:
                    raise mismatch.MismatchError(str(error)) from None
                found[(row, name)] = mismatch.statistics(values)
        return found

    runs = views.simulate(view, ["column"], MC_COLUMN_CORNERS, view / "mc_column", samples=samples, jobs=jobs)
    found = read(runs, ["bl_diff_mc"])
    if mismatch_misses(found, bounds):
        return found
    runs = views.simulate(view, ["butterfly", "srrv"], MC_CELL_CORNERS, view / "mc_cell", samples=samples, jobs=jobs)
    return read(runs, ["read_snm_mc", "srrv_mc"]) | found


def mismatch_misses(found: dict[tuple[str, str], mismatch.Statistics], bounds: dict[str, float]) -> list[str]:
    """The rows and corners whose mean minus 3 sigma lies below its bound."""
    return [f"{row} at {name}: {statistics.low:.1f} mV below {bounds[row]:g}"
            for (row, name), statistics in found.items() if statistics.low < bounds[row]]


def prove(candidate: Candidate, view: Path, chosen: list[Corner], jobs: int) -> dict[str, dict[str, float]]:
    """Hold and read SNM of the butterfly bench in its signoff form on the candidate's own views."""
    runs = views.simulate(view, ["butterfly"], [corner.name for corner in chosen], view / "proof", jobs=jobs)
    proof = {}
    for corner in chosen:
        try:
            proof[corner.name] = {name: runs.figure("butterfly", corner.name, "post.log", name)
                                  for name in ("hold_snm_mv", "read_snm_mv")}
        except views.RunError as error:
            raise CandidateFailure(f"{corner.name}: the second simulation gave no figures: {error}") from None
    return proof


def proof_shortfalls(proof: dict[str, dict[str, float]], bounds: dict[str, float]) -> list[str]:
    missed = []
    for name, figures in proof.items():
        for row in ("hold_snm", "read_snm"):
            if figures[f"{row}_mv"] < bounds[row]:
                missed.append(f"{row} at {name}: {figures[f'{row}_mv']:.1f} mV below {bounds[row]:g}")
    return missed


def accept(candidate: Candidate, settings: Search, progress=None):
    """The mismatch check and the second simulation of a candidate on its own views. Returns the
    reason that it is dropped, or None, with the statistics and the second simulation's figures."""
    view = candidate_view(candidate, Path(settings.out).resolve() / "views")
    if progress:
        progress(f"mismatch check of candidate {candidate.index}")

    # A sample without its figure, such as a cell that lost its state, drops the candidate.
    try:
        found = check_mismatch(candidate, view, settings.mc_samples, settings.workers, settings.mc_bounds)
    except mismatch.MismatchError as error:
        return f", mismatch: {error}", None, None
    missed = mismatch_misses(found, settings.mc_bounds)
    if missed:
        return f": {missed[0]}", found, None

    if progress:
        progress(f"second simulation of candidate {candidate.index}")
    try:
        proof = prove(candidate, view, settings.corners, settings.workers)
    except CandidateFailure as error:
        return f", second simulation: {error}", found, None
    missed = proof_shortfalls(proof, settings.bounds)
    if missed:
        return f", second simulation: {missed[0]}", found, proof
    return None, found, proof


def search(settings: Search, progress=None) -> Answer:
    """The screen, the full stage, and the mismatch check and second simulation of the winners in
    turn, up to settings.tries of them. When every candidate of a full stage is dropped, the next
    ones of the screen's order run in full, up to ROUNDS full stages."""
    if settings.screened < 1 or settings.full < 1 or settings.tries < 1 or settings.batch < 1:
        raise SearchError("the counts of screened, full and tried candidates and the batch must be at least 1")
    if settings.mc_samples < 2:
        raise SearchError(f"{settings.mc_samples} mismatch samples, fewer than the 2 a sigma needs")
    screened, full, count, refused = explore(settings, progress)
    order = ranked([candidate for candidate in screened if candidate.meets(settings.bounds)])
    every_full = list(full)
    dropped = []
    tried = 0
    for round_number in range(1, ROUNDS + 1):
        for candidate in ranked([candidate for candidate in full if candidate.meets(settings.bounds)]):
            if tried == settings.tries:
                break
            tried += 1
            reason, found, proof = accept(candidate, settings, progress)
            if reason:
                dropped.append(f"candidate {candidate.index}{reason}")
                continue
            save(settings, screened, every_full, refused, dropped, candidate.index)
            runs, signoff_decks = signoff_counts(Path(settings.out).resolve() / "views")
            return Answer(candidate, found, proof, screened, every_full, count, runs, signoff_decks, len(refused),
                          dropped)

        # the next candidates of the screen's order
        following = order[round_number * settings.full:(round_number + 1) * settings.full]
        if tried == settings.tries or not following or round_number == ROUNDS:
            break
        full = [screen_figures(candidate) for candidate in following]
        count += full_stage(settings, full, full_folder(Path(settings.out).resolve(), round_number + 1), screened,
                            progress)
        every_full += full

    save(settings, screened, every_full, refused, dropped, None)
    best = best_figures(every_full or screened, settings.bounds)
    reasons = "; ".join(dropped) if dropped else "no candidate met every bound at every corner"
    raise Unreachable(f"the target is not reached: {reasons}", best)


RECORD = "search.json"


def signoff_counts(folder: Path) -> tuple[int, int]:
    """The signoff sim runs under the candidates' views, one a spec folder, and their decks."""
    runs = list(Path(folder).glob("candidate*/*/spec"))
    return len(runs), sum(decks(run) for run in runs)


def save(settings: Search, screened: list[Candidate], full: list[Candidate], refused: list[Candidate],
         dropped: list[str], answer: int | None) -> Path:
    """Every candidate of a search with its sizes, area, figures or failure, in the runs folder."""
    def entry(candidate):
        return {"index": candidate.index, "sizing": candidate.sizing.as_dict(),
                "area_um2": None if math.isinf(candidate.area_um2) else candidate.area_um2,
                "failure": candidate.failure, "figures": candidate.figures}

    record = {"bounds": settings.bounds, "mc_bounds": settings.mc_bounds, "seed": settings.seed,
              "corners": [corner.name for corner in settings.corners],
              "screen": [corner.name for corner in settings.screen],
              "screened": [entry(candidate) for candidate in screened], "full": [entry(candidate) for candidate in full],
              "refused": [entry(candidate) for candidate in refused],
              "dropped": dropped, "answer": answer}
    path = Path(settings.out) / RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n", encoding="utf-8")
    return path
