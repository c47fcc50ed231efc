"""Static and write noise margins from the butterfly curves that ngspice writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from aucell import spice

PAIRS = ("hold", "read", "write")

# The butterfly, word-line and srrv decks force the node from this far below VSS to this far above VDD, in V.
# The srrv deck takes the same value from a setting of its own.
OVERSHOOT = float(spice.BENCHES["butterfly"]["overshoot"])

# A curve must reach each end of the deck's sweep, and the two curves of a pair each other's ends, within this, in V.
RANGE_TOLERANCE = 1e-3

# A fall of the write gap smaller than this, in V, is taken as round-off.
NECK_TOLERANCE = 1e-6


class CurveError(ValueError):
    pass


class NoNeck(CurveError):
    """The write curves leave the old state no neck inside the sweep."""


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path) -> str:
    """A run's text file, or a CurveError naming it."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise CurveError(f"{path}: no such file") from None
    except OSError as error:
        raise CurveError(f"{path}: cannot be read: {error.strerror}") from None


def read_table(path, columns: int) -> np.ndarray:
    """The rows of a file from wrdata with wr_singlescale and wr_vecnames, every value finite."""
    path = Path(path)
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty file")
    header = lines[0][1]
    if len(header) != columns or any(is_number(name) for name in header):
        raise CurveError(f"{path}: the first line is not a header of {columns} vector names")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != columns:
            raise CurveError(f"{path}: line {number} has {len(fields)} fields, not {columns} (a truncated file?)")
        if not all(is_number(field) for field in fields):
            raise CurveError(f"{path}: line {number} has a field that is not a number")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise CurveError(f"{path}: line {number} has a value that is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise CurveError(f"{path}: {len(rows)} rows, fewer than 3")
    return np.array(rows)


def read_curve(path, supply: float) -> tuple[np.ndarray, np.ndarray]:
    """The forced and output columns of a butterfly curve from a deck that sweeps the forced node
    from OVERSHOOT below VSS to OVERSHOOT above the supply."""
    data = read_table(path, 3)
    forced, output = data[:, 1], data[:, 2]
    if np.any(np.diff(forced) <= 0):
        step = int(np.argmax(np.diff(forced) <= 0))
        raise CurveError(f"{Path(path)}: the forced axis does not increase after {forced[step]:.6g} V")

    # A run that stops early leaves whole lines, and two curves cut alike still agree at their ends.
    low, high = -OVERSHOOT, supply + OVERSHOOT
    if forced[0] > low + RANGE_TOLERANCE:
        raise CurveError(f"{Path(path)}: the forced axis starts at {forced[0]:.5g} V, "
                         f"after the sweep's start at {low:.5g} V")
    if forced[-1] < high - RANGE_TOLERANCE:
        raise CurveError(f"{Path(path)}: the forced axis stops at {forced[-1]:.5g} V, "
                         f"short of the sweep's end at {high:.5g} V")
    return forced, output


def _check_ranges(forced_a: np.ndarray, forced_b: np.ndarray) -> None:
    if (abs(forced_a[0] - forced_b[0]) <= RANGE_TOLERANCE
            and abs(forced_a[-1] - forced_b[-1]) <= RANGE_TOLERANCE):
        return
    spans = {"A": forced_a[-1] - forced_a[0], "B": forced_b[-1] - forced_b[0]}
    short = min(spans, key=spans.get)
    raise CurveError(
        f"curve A is forced from {forced_a[0]:.4g} to {forced_a[-1]:.4g} V and curve B from "
        f"{forced_b[0]:.4g} to {forced_b[-1]:.4g} V: curve {short} looks truncated"
    )


def _along_diagonal(offset: np.ndarray, x: np.ndarray, name: str) -> tuple[np.ndarray, np.ndarray]:
    steps = np.diff(offset)
    if np.all(steps > 0):
        return offset, x
    if np.all(steps < 0):
        return offset[::-1], x[::-1]
    raise CurveError(f"curve {name} folds back along the diagonal")


def _gap(curve_a, curve_b) -> tuple[np.ndarray, np.ndarray]:
    """D(c) = x_A(c) - x_B(c) along the lines y = x + c, with x = QB and y = Q."""
    forced_a, output_a = (np.asarray(values, dtype=float) for values in curve_a)
    forced_b, output_b = (np.asarray(values, dtype=float) for values in curve_b)
    _check_ranges(forced_a, forced_b)

    # Curve A is (QB, Q) = (forced, output), curve B is (output, forced).
    offset_a, x_a = _along_diagonal(output_a - forced_a, forced_a, "A")
    offset_b, x_b = _along_diagonal(forced_b - output_b, output_b, "B")

    low, high = max(offset_a[0], offset_b[0]), min(offset_a[-1], offset_b[-1])
    if low >= high:
        raise CurveError("the two curves share no range along the diagonal")
    offset = np.union1d(offset_a, offset_b)
    offset = offset[(offset >= low) & (offset <= high)]
    return offset, np.interp(offset, offset_a, x_a) - np.interp(offset, offset_b, x_b)


def _crossings(gap: np.ndarray) -> list[tuple[int, int]]:
    """The nonzero samples on either side of each sign change."""
    nonzero = np.flatnonzero(gap)
    signs = np.sign(gap[nonzero])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    return [(int(nonzero[change]), int(nonzero[change + 1])) for change in changes]


def lobes(curve_a, curve_b) -> list[float]:
    """Side in V of the largest square in each lobe between two crossings, in order of c.

    The stable points count as crossings only when the sweep passes both rails, as the
    butterfly deck's does. A sweep that stops at the rails can lose the outer lobes.
    """
    _, gap = _gap(curve_a, curve_b)
    crossings = _crossings(gap)
    return [
        float(np.max(np.abs(gap[start:end + 1])))
        for (_, start), (end, _) in zip(crossings, crossings[1:])
    ]


def stable_states(curve_a, curve_b) -> list[float]:
    """Q - QB in V at each stable crossing, in order.

    Crossings alternate between stable points and saddles, and the outer two are stable when the
    sweep passes both rails. An even count means the sweep missed a stable point.
    """
    offset, gap = _gap(curve_a, curve_b)
    crossings = _crossings(gap)
    if len(crossings) % 2 == 0:
        raise CurveError(f"the curves cross {len(crossings)} times, an even count, so the sweep misses a stable point")
    return [
        float(offset[before] - gap[before] * (offset[after] - offset[before]) / (gap[after] - gap[before]))
        for before, after in crossings[::2]
    ]


def keeps_both(curve_a, curve_b) -> bool:
    """Whether the cell has a stable state on each side of the diagonal, Q above QB and Q below it.

    Below about 1.4 V of cell supply with the bit lines at VDD, a read butterfly gains a third
    stable point near Q = QB. Once the weaker state has gone, that point and the stronger state
    still make two lobes, so the count of lobes does not tell whether both states are kept.
    """
    states = stable_states(curve_a, curve_b)
    return min(states) < 0 < max(states)


def _stored(states: list[float]) -> list[bool]:
    last = len(states) - 1
    return [(index == 0 and state < 0) or (index == last and state > 0) for index, state in enumerate(states)]


def middle_lobes(curve_a, curve_b) -> list[bool]:
    """Whether each lobe, in the order of lobes, is a margin of a middle point.

    The stored states are the outermost stable point on each side of the diagonal, and any other
    stable point is a middle point, which holds no data. A lobe lies between a stable point and a
    saddle, so lobe i belongs to stable point (i + 1) // 2.
    """
    stored = _stored(stable_states(curve_a, curve_b))
    return [not stored[(index + 1) // 2] for index in range(2 * len(stored) - 2)]


def snm(curve_a, curve_b) -> float:
    """The smaller of the two lobes next to the stored states, or 0 when the cell does not keep both."""
    if not keeps_both(curve_a, curve_b):
        return 0.0
    sides = lobes(curve_a, curve_b)
    return min(sides[0], sides[-1])


def middle_state(curve_a, curve_b) -> int:
    """1 when the butterfly has a middle point, else 0."""
    return int(not all(_stored(stable_states(curve_a, curve_b))))


def middle_lobe(curve_a, curve_b) -> float:
    """The largest lobe of a middle point, or 0 when there is none."""
    sides = zip(lobes(curve_a, curve_b), middle_lobes(curve_a, curve_b), strict=True)
    return max((side for side, middle in sides if middle), default=0.0)


def wnm(curve_a, curve_b) -> float:
    """Write noise margin: the smallest square between the write curves, at the neck of the old state."""
    offset, gap = _gap(curve_a, curve_b)
    crossings = _crossings(gap)
    if len(crossings) >= 2:
        return 0.0
    if not crossings:
        raise CurveError("the write curves do not cross")

    # Walk away from the written state along its longer side.
    (before, after), = crossings
    if offset[-1] - offset[after] >= offset[before] - offset[0]:
        side = np.abs(gap[after:])
    else:
        side = np.abs(gap[:before + 1])[::-1]

    # The gap first widens over the new state's lobe. Past the old state's neck it may widen
    # again, to more than that lobe, so the neck is the least gap after the first fall.
    falls = np.flatnonzero(np.diff(side) < -NECK_TOLERANCE)
    if not len(falls):
        raise NoNeck("the write curves have no neck: the gap widens all the way to the end of the range")
    neck = int(falls[0]) + int(np.argmin(side[falls[0]:]))
    if neck == len(side) - 1:
        raise NoNeck("the write curves have no neck: the gap still narrows at the end of the range")
    return float(side[neck])


# The figures of the post script and of the batch form, each with its pair, the function of the
# pair's curves and the factor from V. The middle figures are printed for the record, and no row
# of the specification reads them.
FIGURES = {
    "hold_snm_mv": ("hold", snm, 1000),
    "read_snm_mv": ("read", snm, 1000),
    "wnm_mv": ("write", wnm, 1000),
    "hold_middle_state": ("hold", middle_state, 1),
    "hold_middle_lobe_mv": ("hold", middle_lobe, 1000),
    "read_middle_state": ("read", middle_state, 1),
    "read_middle_lobe_mv": ("read", middle_lobe, 1000),
}


def pair_margin(margin, stem: Path, supply: float) -> float:
    """A margin of the curve files stem_a.dat and stem_b.dat, swept to OVERSHOOT above the supply."""
    stem = Path(stem)
    curve_a = read_curve(stem.parent / f"{stem.name}_a.dat", supply)
    curve_b = read_curve(stem.parent / f"{stem.name}_b.dat", supply)
    try:
        return margin(curve_a, curve_b)
    except CurveError as error:
        raise type(error)(f"{stem}_a.dat and {stem.name}_b.dat: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="aucell.snm", description="Noise margins from butterfly curves.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "butterfly", help="hold and read SNM, their middle points and WNM from the six curves of the deck",
        description="The cell supply comes from SIGNOFF_CELL_SUPPLY where signoff sets it, "
                    "and from SIGNOFF_VDD otherwise.",
    )
    command.add_argument("folder", metavar="DIR", type=Path)
    arguments = parser.parse_args(argv)

    folder = arguments.folder
    files = [folder / f"{pair}_{side}.dat" for pair in PAIRS for side in "ab"]
    try:
        # signoff sim --at cell_supply=V lowers the cell's supply alone, and the deck sweeps to it.
        supply = spice.signoff_vdd("CELL_SUPPLY" if "SIGNOFF_CELL_SUPPLY" in os.environ else "VDD")
        if not any(path.exists() for path in files):
            raise CurveError(
                f"no curve files in {folder}: the deck writes them only when its state_mv is at "
                f"least VDD/2, so a balanced cell leaves none"
            )
        figures = {name: factor * pair_margin(function, folder / pair, supply)
                   for name, (pair, function, factor) in FIGURES.items()}
    except (CurveError, spice.SpiceError) as error:
        print(f"aucell.snm: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_mv") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
