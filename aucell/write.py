"""Write trip and word-line margin from the sweeps of the write bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from aucell import spice
from aucell.snm import CurveError, read_table

# Each sweep, and whether it falls from the cell supply to 0 or rises from 0 to the cell supply.
SWEEPS = {"bit_line": True, "word_line": False}
COLUMNS = 4

# A sweep must reach each of its ends within half a step, in V.
END_TOLERANCE = spice.number(spice.BENCHES["write"]["step"]) / 2


def read_sweep(path, falling: bool) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
    """The swept level, Q, QB and the cell supply of a write sweep."""
    data = read_table(path, COLUMNS)
    levels = data[:, 0]
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"{Path(path)}: the swept level does not run one way")
    supply = data[:, 3]
    if np.ptp(supply) > 1e-9 or supply[0] <= 0:
        raise CurveError(f"{Path(path)}: the cell supply is not one positive level")

    # A run that stops early leaves whole lines, which read as a sweep of their own.
    start, end = (supply[0], 0.0) if falling else (0.0, supply[0])
    if abs(levels[0] - start) > END_TOLERANCE:
        raise CurveError(f"{Path(path)}: the sweep starts at {levels[0]:.5g} V instead of {start:.5g} V")
    if abs(levels[-1] - end) > END_TOLERANCE:
        raise CurveError(f"{Path(path)}: the sweep stops at {levels[-1]:.5g} V instead of {end:.5g} V")
    return levels, data[:, 1], data[:, 2], float(supply[0])


def flip_level(levels, q, qb, supply: float) -> float:
    """The first swept level at which the cell holds the written state, Q at 0.

    The sweep must start with Q at 1 by at least VDD/2, and must not hold that 1 again once it
    flips. A cell that never flips has no level, because the end of the sweep is not one.
    """
    levels, difference = np.asarray(levels, dtype=float), np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if difference[0] < supply / 2:
        raise CurveError(f"the sweep starts with Q - QB = {1000 * difference[0]:.1f} mV, "
                         "so the cell does not hold a 1 at its start")
    flipped = np.flatnonzero(difference < 0)
    if not len(flipped):
        raise CurveError(f"the cell never flips between {levels[0]:.4g} and {levels[-1]:.4g} V")
    first = int(flipped[0])

    # Next to the flip, the DC sweep may land for a step on the unstable middle point, with Q a
    # little above QB. Only a return to the stored 1 is a flip back.
    if np.any(difference[first:] >= supply / 2):
        raise CurveError(f"the cell flips at {levels[first]:.4g} V and flips back later in the sweep")
    return float(levels[first])


def candidate_folders(folder, count: int) -> list[Path]:
    """Empty sweep folders for the candidates of a batch deck.

    Sweeps of an earlier run must not stand in for the ones this run did not write, and ngspice
    writes nothing, without an error, into a folder that does not exist.
    """
    folders = [Path(folder) / f"candidate{index}" for index in range(count)]
    for candidate in folders:
        candidate.mkdir(parents=True, exist_ok=True)
        for stale in candidate.glob("*.dat"):
            stale.unlink()
    return folders


def figures(folder) -> dict[str, float]:
    """write_trip_mv and wlvm_mv from the two sweeps in a run folder."""
    folder = Path(folder)
    paths = [folder / f"{sweep}.dat" for sweep in SWEEPS]
    if not any(path.exists() for path in paths):
        raise CurveError(f"no sweep files in {folder}: the deck writes them only when its state_mv is at "
                         "least VDD/2, so a balanced cell leaves none")

    results = {}
    for (sweep, falling), path in zip(SWEEPS.items(), paths):
        levels, q, qb, supply = read_sweep(path, falling)
        try:
            level = flip_level(levels, q, qb, supply)
        except CurveError as error:
            raise CurveError(f"{path}: {error}") from None
        if sweep == "bit_line":
            results["write_trip_mv"] = 1000 * level
        else:
            results["wlvm_mv"] = 1000 * (supply - level)
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="aucell.write", description="Write trip and WLVM from the write bench's sweeps.")
    parser.add_argument("folder", metavar="DIR", type=Path)
    arguments = parser.parse_args(argv)
    try:
        results = figures(arguments.folder)
    except CurveError as error:
        print(f"aucell.write: error: {error}", file=sys.stderr)
        return 2
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
