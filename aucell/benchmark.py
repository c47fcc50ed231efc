"""Run time of the hand deck at one corner: one ngspice process a candidate with the kit's .lib
call, against one batch deck with the section's includes and alterparam."""

import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

from aucell import corners, hand, sizing, spice
from aucell.sizing import Sizing, SizingError

CORNER = "tt_room"
COUNT = 20

# wn moves neither the cell height nor MPU's finger count, so one batch deck takes every candidate.
FIRST_WN_NM = 420
STEP_WN_NM = 50

# Bounds of agreement, in the figure's unit (V or mV)
ABSOLUTE = {"trip": 1e-4, "read_level": 1e-4, "read_state_mv": 0.1, "hold_state_mv": 0.1}

# relative bounds of the currents
RELATIVE = {"leak_pd": 1e-4, "leak_pu": 1e-4, "leak_pg": 1e-4}


@dataclasses.dataclass(frozen=True)
class Difference:
    candidate: int
    figure: str
    library: object
    batch: object


def candidates() -> list[Sizing]:
    base = sizing.default()
    chosen = []
    for index in range(COUNT):
        wn = (FIRST_WN_NM + STEP_WN_NM * index) / 1000
        chosen.append(sizing.check(dataclasses.replace(base, wn=wn).as_dict()))
    return chosen


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _agree(figure: str, first, second) -> bool:
    if not (_number(first) and _number(second)):
        return False
    if figure in ABSOLUTE:
        return abs(first - second) <= ABSOLUTE[figure]
    if figure in RELATIVE:
        return abs(first - second) <= RELATIVE[figure] * max(abs(first), abs(second))
    return False


def compare(library: list[dict], batch: list[dict]) -> list[Difference]:
    """Every figure of every candidate that differs between the two ways beyond its bound.

    A candidate or a figure missing on either side, a value that is not a finite number and a
    figure with no bound all count as differences.
    """
    differences = []
    for index in range(max(len(library), len(batch))):
        first = library[index] if index < len(library) else {}
        second = batch[index] if index < len(batch) else {}
        figures = [*ABSOLUTE, *RELATIVE]
        figures += sorted(name for name in {*first, *second} if name not in figures)
        for figure in figures:
            if not _agree(figure, first.get(figure), second.get(figure)):
                differences.append(Difference(index, figure, first.get(figure), second.get(figure)))
    return differences


def _progress(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def one_by_one(corner, chosen: list[Sizing], folder: Path) -> list[dict]:
    """One ngspice process a candidate, each loading the models with the kit's .lib call."""
    figures = []
    for index, candidate in enumerate(chosen):
        figures.append(spice.batch("hand", corner, [candidate], folder / f"{index:02d}", hand.HAND_FIGURES,
                                   library=True, step=hand.TRIP_STEP)[0][0])
        _progress(f".lib call, candidate {index + 1} of {len(chosen)} done")
    return figures


def together(corner, chosen: list[Sizing], folder: Path) -> list[dict]:
    """One batch deck, which loads the section's includes once and sets each candidate with alterparam."""
    _progress(f"batch deck of {len(chosen)} candidates started")
    records = spice.batch("hand", corner, chosen, folder, hand.HAND_FIGURES, step=hand.TRIP_STEP)
    _progress("batch deck done")
    return [found[0] for found in records]


def _timed(work, *arguments):
    start = time.perf_counter()
    result = work(*arguments)
    return result, time.perf_counter() - start


def _value(value) -> str:
    return "missing" if value is None else f"{value!r}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucell.benchmark",
                                     description="Time the hand deck both ways and check that their figures agree.")
    parser.add_argument("--out", type=Path, default=Path("build/bench"),
                        help="folder of the runs (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        corner = corners.pick([CORNER])[0]
        chosen = candidates()
        spice.check_kit()
        spice.check_ngspice()
        library, library_time = _timed(one_by_one, corner, chosen, arguments.out / "library")
        batch, batch_time = _timed(together, corner, chosen, arguments.out / "batch")
    except (SizingError, corners.CornerError, spice.SpiceError) as error:
        print(f"aucell benchmark: {error}", file=sys.stderr)
        return 2

    print(f"hand deck at {corner.name}, {len(chosen)} candidates, one ngspice thread each way")
    print()
    print(f"{'way':<40}{'total (s)':>10}{'per candidate (s)':>19}")
    for way, seconds in ((".lib call, one process a candidate", library_time),
                         ("includes and alterparam, one deck", batch_time)):
        print(f"{way:<40}{seconds:>10.2f}{seconds / len(chosen):>19.3f}")
    print(f"{'ratio':<40}{library_time / batch_time:>10.1f}")
    print()

    differences = compare(library, batch)
    if differences:
        print(f"{len(differences)} figures differ between the two ways", file=sys.stderr)
        for difference in differences:
            print(f"candidate {difference.candidate:2d} {difference.figure:<14} .lib {_value(difference.library):<24}"
                  f"batch {_value(difference.batch)}", file=sys.stderr)
        return 1
    print(f"the figures of all {len(chosen)} candidates agree within the bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
