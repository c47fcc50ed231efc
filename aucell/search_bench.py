"""Run time of the search's screen at one corner: the batch decks of optimise._screen against the
same decks run one ngspice process a candidate with the kit's .lib call."""

import argparse
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aucell import bench_steps, benchmark, corners, fingers, optimise, sizing, snm, spice
from aucell.corners import Corner
from aucell.sizing import Sizing, SizingError

CORNER = "sf_cold"

# The screen's figures, all in mV, and the bound within which both forms must agree.
FIGURES = ("hold_snm_mv", "read_snm_mv", "v_wl_mv", "write_trip_mv", "cr2_read_snm_mv", "cr2_read_margin_mv",
           "bl_diff_mv")
BOUND_MV = 0.1

# In ngspice 45, rusage totalcputime prints the wall time since ngspice started, in whole
# milliseconds, and rusage time the analysis time of the circuit loaded now. reset loads a new
# circuit, so the analysis time starts again from zero after it.
PROBE = "rusage totalcputime time"
RESOLUTION = 1e-3
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (.*)$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M)
START = re.compile(r"^echo aucell candidate=\d+$", re.M)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Accounting:
    """ngspice's own times of one run, in s."""
    load: float
    analyses: float
    resets: float
    elapsed: float


@dataclass(frozen=True)
class Run:
    deck: str
    seconds: float
    times: Accounting


@dataclass(frozen=True)
class Form:
    seconds: float
    runs: list[Run]
    figures: list[dict[str, float]]


@dataclass(frozen=True)
class Measurement:
    corner: Corner
    count: int
    batch: Form
    library: Form
    include_load: float
    library_load: float


@dataclass(frozen=True)
class Row:
    deck: str
    batch: float
    library: float
    batch_loads: int
    batch_load: float
    library_loads: int
    library_load: float
    floor: float

    @property
    def ratio(self) -> float:
        return self.library / self.batch


def candidates(base: Sizing | None = None) -> list[Sizing]:
    """The search's starting points, made into sizings as the sampler's trials are."""
    from optuna.trial import FixedTrial

    base = base or sizing.default()
    chosen = [optimise.propose(FixedTrial(point), base) for point in optimise.starting_points(base)]
    counts = {fingers.pull_up_fingers(candidate)[0] for candidate in chosen}
    if len(counts) != 1:
        raise BenchError(f"the starting candidates draw MPU with {' and '.join(map(str, sorted(counts)))} fingers, "
                         "and one batch deck takes one finger count")
    return chosen


def _seconds(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: ngspice's accounting reads {text.strip()!r}, which is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{where}: ngspice's accounting reads {text.strip()!r}, which is not a time")
    return value


def accounting(output: str, count: int, where: str) -> Accounting:
    """The times of a probed run of count candidates. The probes read, in order, the start of
    candidate 0, then the start of each later candidate and the end of its reset, and the end."""
    elapsed = [_seconds(text, where) for text in ELAPSED.findall(output)]
    analysis = [_seconds(text, where) for text in ANALYSIS.findall(output)]
    if not len(elapsed) == len(analysis) == 2 * count:
        raise BenchError(f"{where}: ngspice printed {len(elapsed)} elapsed and {len(analysis)} analysis times, "
                         f"not {2 * count} of each")
    if any(later < earlier for earlier, later in zip(elapsed, elapsed[1:])):
        raise BenchError(f"{where}: ngspice's elapsed time runs backwards")
    if any(analysis[0::2]):
        raise BenchError(f"{where}: ngspice counts analysis time for a circuit that has not run")

    load = elapsed[0]
    analyses = sum(analysis[1::2])
    resets = sum(elapsed[index] - elapsed[index - 1] for index in range(2, 2 * count, 2))
    if elapsed[-1] - load - analyses - resets < -RESOLUTION * 2 * count:
        raise BenchError(f"{where}: ngspice's analysis and reset times add up to more than its elapsed time")
    return Accounting(load, analyses, resets, elapsed[-1])


def ran(corner: Corner, folder: Path) -> list[Run]:
    """Each ngspice run under a folder in the order of their decks, from the deck and the log that
    spice leaves in each run folder. A run's time is from its deck's write to its log's write, so
    it takes in the process's start and exit."""
    runs = []
    for deck in sorted(Path(folder).rglob("*.sp"), key=lambda path: path.stat().st_mtime_ns):
        log = deck.with_suffix(".log")
        where = f"{corner.name}, {log}"
        try:
            output = log.read_text(encoding="utf-8", errors="replace")
        except OSError:
            raise BenchError(f"{where}: cannot be read, so the run did not finish") from None
        seconds = (log.stat().st_mtime_ns - deck.stat().st_mtime_ns) / 1e9
        count = len(START.findall(deck.read_text(encoding="utf-8")))
        runs.append(Run(deck.stem, seconds, accounting(output, count, where)))
    return runs


def screen(corner: Corner, groups: list[list[Sizing]], folders: list[Path], library: bool, workers: int = 1) -> Form:
    """The screen of each group in its folder with probes in every deck, timed whole and run by run."""
    def one(group, folder):
        return optimise._screen(corner, group, folder, library=library, probe=PROBE)

    with ThreadPoolExecutor(workers) as pool:
        start = time.perf_counter()
        found = list(pool.map(one, groups, folders))
        seconds = time.perf_counter() - start
    runs = [run for folder in folders for run in ran(corner, folder)]
    return Form(seconds, runs, [figures for group in found for figures in group])


def load_alone(corner: Corner, folder: Path, library: bool) -> float:
    """The wall time of an ngspice run that loads the corner's models and solves one resistor."""
    models = spice.library_call(corner.process) if library else spice.model_cards(corner.process)
    deck = "\n".join(["* model load alone", *models, f".temp {corner.temperature}",
                      "Vsupply supply 0 1", "Rload supply 0 1k", ".op", ".end", ""])
    start = time.perf_counter()
    spice.run(deck, folder, "load")
    return time.perf_counter() - start


def measure(corner: Corner, chosen: list[Sizing], out: Path, workers: int = 1, progress=None) -> Measurement:
    """Both forms of the screen and the model loads alone. More than one worker runs the .lib form's
    candidates side by side, which shortens a check of the bench, but its times then no longer
    compare with the batch form's."""
    out = Path(out)
    report = progress or (lambda text: None)

    for stale in ("load", "batch", "library"):
        shutil.rmtree(out / stale, ignore_errors=True)

    include_load = load_alone(corner, out / "load" / "include", library=False)
    library_load = load_alone(corner, out / "load" / "library", library=True)
    report("model loads alone done")
    batch = screen(corner, [chosen], [out / "batch"], library=False)
    report(f"batch form of {len(chosen)} candidates done")
    library = screen(corner, [[candidate] for candidate in chosen],
                     [out / "library" / f"candidate{index}" for index in range(len(chosen))], library=True,
                     workers=workers)
    report(f".lib form of {len(chosen)} candidates done")

    # Each form must have run every deck of the screen once a group.
    decks = [run.deck for run in batch.runs]
    if sorted(run.deck for run in library.runs) != sorted(decks * len(chosen)):
        raise BenchError(f"{corner.name}: the batch form ran the decks {', '.join(decks)} once, and the .lib form "
                         "did not run each of them once a candidate")
    return Measurement(corner, len(chosen), batch, library, include_load, library_load)


def _total(runs: list[Run]) -> Run:
    sums = [sum(getattr(run.times, name) for run in runs) for name in ("load", "analyses", "resets", "elapsed")]
    return Run("", sum(run.seconds for run in runs), Accounting(*sums))


def rows(measurement: Measurement) -> list[Row]:
    """A row a deck and a total. A deck's times are those of its ngspice processes, and the total
    is the whole screen, Python between the runs included. The floor of a deck is one model load
    alone with the section's includes and the batch deck's analyses."""
    batch, library = measurement.batch, measurement.library
    found = []
    for deck in dict.fromkeys(run.deck for run in batch.runs):
        ours = [run for run in batch.runs if run.deck == deck]
        theirs = [run for run in library.runs if run.deck == deck]
        our_total, their_total = _total(ours), _total(theirs)
        found.append(Row(deck, our_total.seconds, their_total.seconds, len(ours), our_total.times.load,
                         len(theirs), their_total.times.load,
                         len(ours) * measurement.include_load + our_total.times.analyses))
    found.append(Row("total", batch.seconds, library.seconds,
                     sum(row.batch_loads for row in found), sum(row.batch_load for row in found),
                     sum(row.library_loads for row in found), sum(row.library_load for row in found),
                     sum(row.floor for row in found)))
    return found


def breakdown(form: Form) -> dict[str, float]:
    """The shares of a form's whole time, which add up to it."""
    total = _total(form.runs)
    times = total.times
    return {
        f"model loads, {len(form.runs)}": times.load,
        "analyses": times.analyses,
        "alterparam and reset": times.resets,
        "wrdata files and the other control commands": times.elapsed - times.load - times.analyses - times.resets,
        "process start and exit, deck and log files": total.seconds - times.elapsed,
        "Python between the runs: rendering, reading the figures": form.seconds - total.seconds,
    }


def compare(library: list[dict], batch: list[dict]) -> list[benchmark.Difference]:
    """Every figure of every candidate that differs between the two forms by more than BOUND_MV.

    A candidate or a figure missing on either side and a value that is not a finite number all
    count as differences.
    """
    differences = []
    for index in range(max(len(library), len(batch))):
        first = library[index] if index < len(library) else {}
        second = batch[index] if index < len(batch) else {}
        for figure in [*FIGURES, *sorted({*first, *second} - set(FIGURES))]:
            one, other = first.get(figure), second.get(figure)
            if not (benchmark._number(one) and benchmark._number(other) and abs(one - other) <= BOUND_MV):
                differences.append(benchmark.Difference(index, figure, one, other))
    return differences


def table(measurement: Measurement) -> list[str]:
    corner = measurement.corner
    found = rows(measurement)
    total = found[-1]
    lines = [f"screen of aucell.optimise at {corner.name}, {measurement.count} candidates, one ngspice thread a run",
             "",
             f"{'':42}{'batch loads':>18}{'.lib loads':>18}",
             f"{'deck':<12}{'batch (s)':>11}{'.lib (s)':>11}{'ratio':>8}{'count':>8}{'time (s)':>10}"
             f"{'count':>8}{'time (s)':>10}{'floor (s)':>11}"]
    for row in found:
        lines.append(f"{row.deck:<12}{row.batch:>11.2f}{row.library:>11.2f}{row.ratio:>8.2f}"
                     f"{row.batch_loads:>8d}{row.batch_load:>10.2f}{row.library_loads:>8d}{row.library_load:>10.2f}"
                     f"{row.floor:>11.2f}")
    lines += [
        "",
        "A deck's times are those of its ngspice processes, and the total is the whole screen with the Python",
        "between the runs. Load, analysis and reset times are ngspice's own accounting, from rusage probes in",
        "each control block, not the slope of the batch time against the candidate count.",
        f"One model load alone, an .op of a resistor, took {measurement.include_load:.2f} s with the section's "
        f"includes and {measurement.library_load:.2f} s with the .lib call.",
        "The floor of a deck is one load alone with the includes and the batch deck's analyses.",
        f"A batch at the floor would be {total.library / total.floor:.2f} times faster than the .lib form.",
        "",
        "where the batch time goes",
    ]
    for share, seconds in breakdown(measurement.batch).items():
        lines.append(f"  {share:<58}{seconds:>8.2f}")
    lines.append(f"  {'whole':<58}{measurement.batch.seconds:>8.2f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucell.search_bench",
                                     description="Time the search's screen at one corner in its batch decks and one "
                                                 "process a candidate with the .lib call, and check their figures.")
    parser.add_argument("--corner", default=CORNER, help="corner of the screen (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=Path("build/search_bench"),
                        help="folder of the runs (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        corner = corners.pick([arguments.corner])[0]
        chosen = candidates()
        spice.check_kit()
        spice.check_ngspice()
        measurement = measure(corner, chosen, arguments.out,
                              progress=lambda text: print(text, file=sys.stderr, flush=True))
    except (BenchError, SizingError, corners.CornerError, spice.SpiceError, snm.CurveError, bench_steps.BenchError,
            OSError) as error:
        print(f"aucell search_bench: {error}", file=sys.stderr)
        return 2

    print("\n".join(table(measurement)))
    print()
    differences = compare(measurement.library.figures, measurement.batch.figures)
    if differences:
        print(f"{len(differences)} figures differ between the two forms by more than {BOUND_MV} mV", file=sys.stderr)
        for difference in differences:
            library, batch = benchmark._value(difference.library), benchmark._value(difference.batch)
            print(f"candidate {difference.candidate:2d} {difference.figure:<20} .lib {library:<24}batch {batch}",
                  file=sys.stderr)
        return 1
    largest = max(abs(first[figure] - second[figure])
                  for first, second in zip(measurement.library.figures, measurement.batch.figures) for figure in first)
    print(f"the figures of all {measurement.count} candidates agree within {BOUND_MV} mV, and the largest difference is "
          f"{largest:.2g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
