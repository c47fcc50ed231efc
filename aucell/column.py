"""Bit-line differential and read delay from the column bench's transient."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aucell import spice
from aucell.snm import CurveError, read_table

SETTINGS = spice.BENCHES["column"]
FILE = "column.dat"

# The transient must start at 0 and reach the deck's stop time within half a step, in s.
END_TOLERANCE = spice.number(SETTINGS["step"]) / 2

# The word line counts as settled when its last nanosecond moves less than this, in V.
SETTLED_V = 5e-3
SETTLING_S = 1e-9

# A read is taken as made when the differential reaches this, in V.
READ_V = 0.1

# the message on standard error when read_delay_ps is left out, which aucell mc column looks for
DELAY_LEFT_OUT = "read_delay_ps is not printed"


class DelayError(CurveError):
    """The differential never reached READ_V. The bench's other figures still stand."""


@dataclass
class Transient:
    time: np.ndarray
    word_line: np.ndarray
    bit_line: np.ndarray
    bit_line_bar: np.ndarray
    supply: float
    q: np.ndarray
    qb: np.ndarray
    row_q: np.ndarray
    row_qb: np.ndarray


def read_transient(path, rows: int = SETTINGS["rows"], columns: int = SETTINGS["columns"],
                   stop: float = spice.number(SETTINGS["stop"])) -> Transient:
    """Time, the selected word line, BL, BLB, the cell supply, the storage nodes of the read column
    and those of the other cells of row 0."""
    data = read_table(path, 5 + 2 * (rows + columns - 1))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise CurveError(f"{Path(path)}: the time column does not increase")

    # A run that stops early leaves whole lines, and may still hold the strobe.
    if abs(time[0]) > END_TOLERANCE:
        raise CurveError(f"{Path(path)}: the transient starts at {1e9 * time[0]:.5g} ns instead of 0 ns")
    if time[-1] < stop - END_TOLERANCE:
        raise CurveError(f"{Path(path)}: the transient stops at {1e9 * time[-1]:.5g} ns, "
                         f"short of the deck's end at {1e9 * stop:.5g} ns")

    supply = data[:, 4]
    if np.ptp(supply) > 1e-9 or supply[0] <= 0:
        raise CurveError(f"{Path(path)}: the cell supply is not one positive level")
    column = data[:, 5:5 + 2 * rows]
    row = data[:, 5 + 2 * rows:]
    return Transient(time, data[:, 1], data[:, 2], data[:, 3], float(supply[0]),
                     column[:, 0::2].T, column[:, 1::2].T, row[:, 0::2].T, row[:, 1::2].T)


def _at(time, values, when):
    return float(np.interp(when, time, values))


def crossing(time, values, level, after):
    """The first time after a point at which values rise through level, interpolated. None when
    they start at or above the level, or never reach it."""
    before = _at(time, values, after)
    if before >= level:
        return None
    start = int(np.searchsorted(time, after))
    above = np.flatnonzero(values[start:] >= level)
    if not len(above):
        return None
    index = start + int(above[0])
    t0, v0 = (time[index - 1], values[index - 1]) if index > start else (after, before)
    t1, v1 = time[index], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def state_mv(transient: Transient, when: float) -> float:
    """The least margin of the bench's pattern at a point in time, in mV: abs(Q - QB) of the
    selected cell, Q - QB of every other cell of the read column taken with the sign of the
    opposite value, and Q - QB of every other cell of row 0 taken with the sign of the same value."""
    def stored(q, qb):
        return [_at(transient.time, node, when) - _at(transient.time, opposite, when) for node, opposite in zip(q, qb)]

    column, row = stored(transient.q, transient.qb), stored(transient.row_q, transient.row_qb)
    sense = 1 if column[0] >= 0 else -1
    return 1000 * min([abs(column[0])] + [-sense * value for value in column[1:]] + [sense * value for value in row])


def read_level(transient: Transient) -> float:
    """The word line's settled read level, its value at the end of the run."""
    time, word_line = transient.time, transient.word_line
    if time[-1] - time[0] <= SETTLING_S:
        raise CurveError(f"the run lasts {1e9 * (time[-1] - time[0]):.3g} ns, too short to see the word line settle")
    level = float(word_line[-1])
    drift = abs(level - _at(time, word_line, time[-1] - SETTLING_S))
    if drift > SETTLED_V:
        raise CurveError(f"the word line moves {1000 * drift:.1f} mV in the last nanosecond, so it has not settled")
    return level


def differential(transient: Transient, start: float) -> np.ndarray:
    """The read differential, positive for the value the selected cell held at the start of the read."""
    holds_zero = _at(transient.time, transient.q[0], start) < _at(transient.time, transient.qb[0], start)
    if holds_zero:
        return transient.bit_line_bar - transient.bit_line
    return transient.bit_line - transient.bit_line_bar


def half_point(transient: Transient, level: float, start: float) -> float:
    """When the word line first rises through half its read level after the start of the read."""
    if level <= 0.1 * transient.supply:
        raise CurveError(f"the word line settles at {1000 * level:.1f} mV, so it never rises for the read")
    half = crossing(transient.time, transient.word_line, level / 2, start)
    if half is None:
        raise CurveError(f"the word line never rises through half its read level, {500 * level:.1f} mV, "
                         f"after {1e9 * start:.3g} ns")
    return half


def read_delay(time, difference, half: float) -> float:
    """From the word line's half point until the differential reaches READ_V, in s."""
    made = crossing(time, difference, READ_V, half)
    if made is None:
        raise DelayError(f"the differential never reaches {1000 * READ_V:.0f} mV; "
                         f"it ends at {1000 * difference[-1]:.1f} mV")
    return made - half


def slope(time, difference, low: float = 0.1, high: float = 0.3, after: float = 0.0) -> float:
    """The mean slope of the differential between two levels, in V/s."""
    first, second = crossing(time, difference, low, after), crossing(time, difference, high, after)
    if first is None or second is None:
        raise CurveError(f"the differential does not rise through {1000 * low:.0f} and {1000 * high:.0f} mV")
    return (high - low) / (second - first)


def figures(folder, start: float = SETTINGS["read_start"], strobe: float = SETTINGS["strobe"],
            stop: float = spice.number(SETTINGS["stop"]), name: str = FILE) -> dict[str, float]:
    """The column bench's figures from its run folder, read from column.dat unless name gives a
    batch candidate's file. read_delay_ps is left out when the read never reaches READ_V, and the
    reason goes in the entry "missing"."""
    transient = read_transient(Path(folder) / name, stop=stop)
    results = {"state_mv": state_mv(transient, start)}
    if results["state_mv"] < 500 * transient.supply:
        raise CurveError(f"the cells do not hold the bench's pattern at the start of the read "
                         f"(state_mv = {results['state_mv']:.1f} mV, below VDD/2)")

    level = read_level(transient)
    half = half_point(transient, level, start)
    if half + strobe > transient.time[-1]:
        raise CurveError(f"the strobe at {1e9 * (half + strobe):.3g} ns lies past the end of the run")
    difference = differential(transient, start)
    results["v_wl_mv"] = 1000 * level
    results["bl_diff_mv"] = 1000 * _at(transient.time, difference, half + strobe)

    # Printed beside bl_diff_mv and judged by no row. Subtracting the offset would ease the row.
    results["bl_offset_mv"] = 1000 * _at(transient.time, difference, half)
    results["bl_diff_from_offset_mv"] = results["bl_diff_mv"] - results["bl_offset_mv"]
    try:
        results["read_delay_ps"] = 1e12 * read_delay(transient.time, difference, half)
    except DelayError as error:
        results["missing"] = str(error)
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="aucell.column", description="Figures of the column bench's transient.")
    parser.add_argument("folder", metavar="DIR", type=Path)
    arguments = parser.parse_args(argv)
    try:
        results = figures(arguments.folder)
    except CurveError as error:
        print(f"aucell.column: error: {error}", file=sys.stderr)
        return 2

    # The bench lists read_delay_ps in may_fail, so a slow read still reports its differential.
    missing = results.pop("missing", None)
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    if missing:
        print(f"aucell.column: {DELAY_LEFT_OUT}: {missing}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
