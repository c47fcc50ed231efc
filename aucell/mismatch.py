"""Mismatch samples beyond signoff's own rows: other corners, more samples, and the hand deck's circuits."""

import csv
import json
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from aucell import hand, netlist, spice, views
from aucell.column import DELAY_LEFT_OUT, READ_V
from aucell.corners import Corner
from aucell.sizing import Sizing

CONFIG = Path("signoff/sram6t.toml")

# The column read must keep this much differential at mean minus 3 sigma (second review, case S3).
COLUMN_LIMIT_MV = 100.0
COLUMN_CORNERS = ("ss_cold", "sf_cold")
SAMPLES = 40

# The cells of the column bench, whose layouts signoff extracts. make build leaves them in
# build/gds beside the committed cells/, and aucell draw --out FOLDER in FOLDER/gds and FOLDER/cells.
COLUMN_CELLS = (netlist.CELL, netlist.DRIVER, netlist.COLUMN)
BUILD = Path("build")
SCHEMATICS = Path("cells")

# The read delay counts from the word line's half point, as the strobe does.
STROBE_PS = 1e12 * spice.BENCHES["column"]["strobe"]


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    least: float | None = None

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma

    def below(self, limit: float) -> float:
        """The normal-tail estimate of the fraction of cells below a limit."""
        if not self.sigma > 0:
            raise MismatchError(f"a sigma of {self.sigma} gives no normal tail")
        return 0.5 * math.erfc((self.mean - limit) / (self.sigma * math.sqrt(2)))


@dataclass(frozen=True)
class ColumnRead:
    """The differential and the read delay of one corner's samples. delay is None when any
    sample has no read delay, since the slowest reads would be the ones left out."""
    differential: Statistics
    delay: Statistics | None
    without_delay: int

    @property
    def delay_margin(self) -> float:
        """From mean plus 3 sigma of the read delay to the strobe, in ps."""
        if self.delay is None:
            raise MismatchError(f"{self.without_delay} samples have no read delay, so there is no margin")
        return STROBE_PS - self.delay.high


def statistics(values) -> Statistics:
    """Mean and sample standard deviation (n - 1), as signoff's 3sigma statistic takes them, and the least sample."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, fewer than the 2 a sigma needs")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MismatchError("a sample's figure is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a sample's figure is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Statistics(len(values), mean, sigma, min(values))


def sample_figure(log, figure: str) -> float:
    """The one value that a sample's post script printed under a name."""
    try:
        return views.figure(log, figure)
    except views.RunError as error:
        raise MismatchError(str(error)) from None


def sample_delay(log) -> float | None:
    """read_delay_ps of a sample, or None when aucell.column left it out and said why in the log."""
    path = Path(log)
    try:
        delay = views.figure(path, "read_delay_ps", views.may_fail("column"))
    except views.RunError as error:
        raise MismatchError(str(error)) from None
    if delay is None and DELAY_LEFT_OUT not in path.read_text(encoding="utf-8", errors="replace"):
        raise MismatchError(f"{path}: read_delay_ps is missing, and the log does not say why")
    return delay


def sample_folders(root, bench: str, corner: str, count: int) -> list[Path]:
    folder = Path(root) / bench
    return [folder / f"{corner}_sample_{index}" for index in range(1, count + 1)]


def run_samples(bench: str, corner: str, count: int, config: Path = CONFIG, out: Path | None = None,
                at: str | None = None, jobs: int | None = None, view: Path | None = None) -> Path:
    """Run a bench's mismatch samples with signoff sim, on the extracted netlists, and return the
    folder of its runs. corner may name several corners with commas between them.

    at is one NAME=VALUE for signoff sim --at. out is emptied by signoff first, and is signoff's
    own folder of the bench unless given. view is a folder that aucell draw wrote, judged as a
    variant in place of build/gds and cells/. A sample that misses a row is judged by its figure.
    """
    if out is None:
        out = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}"
    try:
        runs = views.simulate(view, [bench], corner.split(","), out, samples=count, jobs=jobs, at=at, config=config)
    except views.SignoffError as error:
        raise MismatchError(str(error)) from None
    return runs.folder


def column_read(logs) -> ColumnRead:
    """The statistics of bl_diff_mv and read_delay_ps over the post logs of one corner's samples."""
    logs = list(logs)
    differential = statistics([sample_figure(log, "bl_diff_mv") for log in logs])
    delays = [sample_delay(log) for log in logs]
    made = [delay for delay in delays if delay is not None]
    without = len(logs) - len(made)
    return ColumnRead(differential, None if without else statistics(made), without)


def check_views(views: Path | None) -> None:
    """Refuse, before signoff runs, views that lack a layout or schematic of the column bench."""
    layouts, schematics = (BUILD / "gds", SCHEMATICS) if views is None else (Path(views) / "gds", Path(views) / "cells")
    needed = [layouts / f"{cell}.gds" for cell in COLUMN_CELLS] + [schematics / f"{cell}.spice" for cell in COLUMN_CELLS]
    missing = next((path for path in needed if not path.is_file()), None)
    if missing is None:
        return
    if views is not None:
        raise MismatchError(f"{missing} is missing: --views takes a folder that aucell draw --out FOLDER wrote")
    if missing.suffix == ".gds":
        raise MismatchError(f"{missing} is missing, so signoff has no layout to extract: run make build first, "
                            f"or name drawn views with --views")
    raise MismatchError(f"{missing} is missing: aucell runs from the project's root, which holds the committed cells/")


def column(corners=COLUMN_CORNERS, count: int = SAMPLES, config: Path = CONFIG, progress=None,
           views: Path | None = None, jobs: int | None = None) -> dict[str, ColumnRead]:
    """The column bench's samples at each corner, one signoff sim a corner. Other views keep
    their runs in views/mc_column."""
    if count < 2:
        raise MismatchError(f"{count} samples a corner, fewer than the 2 a sigma needs")
    check_views(views)
    out = None if views is None else Path(views) / "mc_column"
    results = {}
    for number, corner in enumerate(corners, 1):
        if progress:
            progress(f"column bench at {corner}, {count} samples through signoff sim, corner {number} of {len(corners)}")
        root = run_samples("column", corner, count, config, out=out, jobs=jobs, view=views)
        results[corner] = column_read(folder / "post.log" for folder in sample_folders(root, "column", corner, count))
    return results


# 500 samples of the mismatch rows, outside CI

STUDY_SAMPLES = 500
STUDY_OUT = Path("build/mc")
RESULTS = "mc.json"

# Figures of the 65 nm reference's Section VI, measured at 1.2 V and room temperature: SRRV's mean
# and sigma in mV, and its normal-tail probabilities at a full and at a 10% low cell supply.
REFERENCE_SRRV = {
    "word line at VDD": (309.8, 51.6, 1.00e-9, 1.19e-4),
    "word line at 1.0 V": (451.4, 47.8, 1.893e-21, 2.1e-12),
}
REFERENCE_VDD = 1.2
REFERENCE_CORNER = "tt_room"
LOW_CELL_SUPPLY = 0.1


@dataclass(frozen=True)
class Study:
    """One figure's mismatch samples at some corners, beside a row's limit.

    at is one parameter that signoff sim sets with --at, as (name, value). A study that is no
    condition of its row is printed beside it and not judged.
    """
    key: str
    title: str
    row: str
    bench: str
    figure: str
    log: str
    corners: tuple[str, ...]
    at: tuple[str, float] | None = None
    judged: bool = True

    def at_option(self) -> str | None:
        return None if self.at is None else f"{self.at[0]}={self.at[1]!r}"

    def folder(self, corner: str, sample: int | None = None) -> str:
        """The run folder that signoff names, such as tt_room_ra_0.0_sample_7."""
        name = corner if self.at is None else f"{corner}_{self.at[0]}_{self.at[1]!r}"
        return name if sample is None else f"{name}_sample_{sample}"

    def where(self, corner: str) -> str:
        return corner if self.at is None else f"{corner} {self.at_option()}"


# SRRV with assist also runs at tt_room, and RA low gives the driver's full word line there, so
# that both read conditions of the reference have a counterpart at room temperature.
STUDIES = (
    Study("read_snm", "read SNM with assist", "read_snm_mc", "butterfly", "read_snm_mv", "post.log",
          ("tt_cold", "tt_hot")),
    Study("srrv", "SRRV with assist", "srrv_mc", "srrv", "srrv_mv", "command.log",
          ("tt_cold", "tt_room", "tt_hot")),
    Study("srrv_full", "SRRV at full word line (RA low)", "srrv_mc", "srrv", "srrv_mv", "command.log",
          ("tt_room",), at=("ra", 0.0), judged=False),
    Study("bl_diff", "bit-line differential", "bl_diff", "column", "bl_diff_mv", "post.log", COLUMN_CORNERS),
)


@dataclass(frozen=True)
class Result:
    study: Study
    corner: str
    limit: float
    statistic: str | None
    nominal: float
    values: tuple[float, ...]

    @property
    def statistics(self) -> Statistics:
        return statistics(self.values)

    @property
    def met(self) -> bool:
        """The row's own test: mean minus 3 sigma for a 3sigma row, and every sample otherwise."""
        figures = self.statistics
        return (figures.low if self.statistic == "3sigma" else figures.least) >= self.limit


def spec_rows(config: Path = CONFIG) -> dict[str, dict]:
    """The [[spec]] rows of a configuration and of the files that it includes."""
    def read(path):
        try:
            return tomllib.loads(Path(path).read_text(encoding="utf-8"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MismatchError(f"cannot read the rows from {path}: {error}") from None

    table = read(config)
    included = table.get("include", [])
    rows = list(table.get("spec", []))
    for path in [included] if isinstance(included, str) else included:
        rows += read(path).get("spec", [])
    return {row["name"]: row for row in rows}


def row_limit(rows: dict[str, dict], name: str) -> float:
    try:
        return float(rows[name]["min"])
    except KeyError:
        raise MismatchError(f"the specification has no row {name} with a lower limit") from None


def signoff_statistic(values_csv, row: str, where: str, count: int) -> tuple[float, float]:
    """Mean minus and plus 3 sigma that signoff wrote to values.csv for a 3sigma row at one corner."""
    path = Path(values_csv)
    label = f"{where}, 3sigma of {count} samples"
    try:
        with path.open(newline="", encoding="utf-8") as file:
            found = [entry["value"] for entry in csv.DictReader(file) if entry["row"] == row and entry["where"] == label]
    except (OSError, KeyError, csv.Error) as error:
        raise MismatchError(f"{path}: cannot be read: {error}") from None
    if len(found) != 2:
        raise MismatchError(f"{path}: {len(found)} values of {row} at {label}, not the two of mean minus and plus 3 sigma")
    try:
        low, high = sorted(float(value) for value in found)
    except ValueError:
        raise MismatchError(f"{path}: a value of {row} at {label} is not a number") from None
    return low, high


def check_against_signoff(result: Result, values_csv) -> None:
    """Our mean minus and plus 3 sigma must be signoff's own for a 3sigma row, to 1 uV."""
    if result.statistic != "3sigma":
        return
    figures = result.statistics
    theirs = signoff_statistic(values_csv, result.study.row, result.study.where(result.corner), figures.count)
    ours = (figures.low, figures.high)
    if any(abs(mine - other) > 1e-3 for mine, other in zip(ours, theirs)):
        raise MismatchError(f"{result.study.row} at {result.study.where(result.corner)}: mean -/+ 3 sigma of "
                            f"{ours[0]:.4f} and {ours[1]:.4f} mV, against signoff's {theirs[0]:.4f} and {theirs[1]:.4f}")


def default_jobs() -> int:
    """The cores that this process may run on, as taskset leaves them."""
    return len(os.sched_getaffinity(0))


def study(studies=STUDIES, count: int = STUDY_SAMPLES, config: Path = CONFIG, out: Path = STUDY_OUT,
          jobs: int | None = None, progress=None) -> list[Result]:
    """Run each study's samples with signoff sim, one signoff run and folder a study, and read
    every sample's figure."""
    if count < 2:
        raise MismatchError(f"{count} samples a corner, fewer than the 2 a sigma needs")
    rows = spec_rows(config)
    results = []
    for number, chosen in enumerate(studies, 1):
        if progress:
            progress(f"{chosen.title} at {','.join(chosen.corners)}, {count} samples through signoff sim, "
                     f"study {number} of {len(studies)}")
        limit = row_limit(rows, chosen.row)
        root = run_samples(chosen.bench, ",".join(chosen.corners), count, config, out=Path(out) / chosen.key,
                           at=chosen.at_option(), jobs=jobs)
        runs = root / chosen.bench
        for corner in chosen.corners:
            values = tuple(sample_figure(runs / chosen.folder(corner, index) / chosen.log, chosen.figure)
                           for index in range(1, count + 1))
            nominal = sample_figure(runs / chosen.folder(corner) / chosen.log, chosen.figure)
            result = Result(chosen, corner, limit, rows[chosen.row].get("statistic"), nominal, values)
            check_against_signoff(result, root / "values.csv")
            results.append(result)
    return results


def save(results: list[Result], path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    records = [{"key": result.study.key, "title": result.study.title, "row": result.study.row,
                "figure": result.study.figure, "corner": result.corner, "where": result.study.where(result.corner),
                "judged": result.study.judged, "limit": result.limit, "statistic": result.statistic,
                "nominal": result.nominal, "values": list(result.values)} for result in results]
    path.write_text(json.dumps({"results": records}, indent=1) + "\n", encoding="utf-8")
    return path


def load(path) -> list[dict]:
    """The records that save wrote, each with its statistics checked to be computable."""
    path = Path(path)
    try:
        records = json.loads(path.read_text(encoding="utf-8"))["results"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MismatchError(f"cannot read the results from {path}: {error}") from None
    for record in records:
        try:
            record["statistics"] = statistics(record["values"])
        except (KeyError, TypeError) as error:
            raise MismatchError(f"{path}: a record lacks {error}") from None
    return records


def find(results: list[Result], key: str, corner: str) -> Result | None:
    return next((result for result in results if result.study.key == key and result.corner == corner), None)


# sigma of the trip point and V_READ, from the hand deck with mismatch

HAND_SAMPLES = 200
HAND_CORNER = "tt_room"
HAND_OUT = Path("build/mc/hand")
LEVELS = ("trip", "read_level")
# The means of the samples must lie this close to the figures without mismatch, which are the
# ones that the hand models' proof sets beside its models.
MEAN_TOLERANCE_MV = 5.0
# Monte Carlo sigma of the 65 nm reference (Section III.B), in mV
REFERENCE_LEVEL_SIGMA = {"trip": 30.0, "read_level": 34.0}


@dataclass(frozen=True)
class Levels:
    corner: Corner
    nominal: dict[str, float]
    samples: dict[str, tuple[float, ...]]

    def statistics(self, name: str) -> Statistics:
        return statistics(self.samples[name])

    def shift(self, name: str) -> float:
        """Mean of the samples minus the nominal figure, in mV."""
        return self.statistics(name).mean - self.nominal[name]


def hand_run(corner: Corner, sizing: Sizing, folder, seed: int | None = None) -> dict[str, float]:
    """trip and read_level in mV from the hand deck's circuits, with mismatch when a seed is given."""
    extra = {} if seed is None else {"seed": seed}
    which = "the nominal run" if seed is None else f"sample {seed}"
    try:
        record = spice.batch("hand", corner, [sizing], folder, hand.HAND_FIGURES, step=hand.TRIP_STEP, **extra)[0][0]
    except spice.SpiceError as error:
        raise MismatchError(f"{which}: {error}") from None
    for state in ("read_state_mv", "hold_state_mv"):
        if record[state] < 500 * corner.vdd:
            raise MismatchError(f"{corner.name}, {which}: the cell loses its state ({state} = {record[state]:.0f} mV)")
    return {name: 1000 * record[name] for name in LEVELS}


def hand_levels(corner: Corner, sizing: Sizing, count: int = HAND_SAMPLES, folder=HAND_OUT,
                workers: int = spice.WORKERS, progress=None) -> Levels:
    """The hand deck once without mismatch and once a sample with seeds 1 to count, one ngspice
    process and run folder each."""
    if count < 2:
        raise MismatchError(f"{count} samples, fewer than the 2 a sigma needs")
    folder = Path(folder)
    nominal = hand_run(corner, sizing, folder / "nominal")
    found = {}
    with ThreadPoolExecutor(workers) as pool:
        jobs = {pool.submit(hand_run, corner, sizing, folder / f"sample_{seed}", seed): seed
                for seed in range(1, count + 1)}
        for job in as_completed(jobs):
            found[jobs[job]] = job.result()
            if progress and len(found) % 50 == 0:
                progress(f"hand deck at {corner.name}, {len(found)} of {count} samples")
    samples = {name: tuple(found[seed][name] for seed in range(1, count + 1)) for name in LEVELS}
    return Levels(corner, nominal, samples)
