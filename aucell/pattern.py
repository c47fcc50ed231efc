"""Bit errors, read differentials and stored levels from the pattern bench's transient."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aucell import cycles, spice
from aucell.column import READ_V, crossing
from aucell.snm import CurveError, read_table, read_text

SETTINGS = spice.BENCHES["pattern"]
LINES = "pattern_lines.dat"
CELLS = "pattern_cells.dat"
LOG = "run.log"
READS_TABLE = "reads.csv"
CELLS_TABLE = "cells.csv"
KLU = "Using KLU as Direct Linear Solver"
NS = 1e-9

# Both files must start at 0 and reach the pattern's end within half the deck's step, in s.
END_TOLERANCE = spice.number(SETTINGS["step"]) / 2

# A word line that holds less than this share of the supply at its select end never rose for
# the read. Without this floor, a half point of a few microvolts would be found in the noise.
RISEN = 0.1

# the message on standard error when slowest_read_ps is left out
DELAY_LEFT_OUT = "slowest_read_ps is not printed"


@dataclass(frozen=True)
class Read:
    """A read bit: its cycle counted from 1, BL - BLB at the strobe in V, and its read delay in s,
    None when the differential never reaches READ_V with the expected sign before the select end."""

    cycle: int
    row: int
    column: int
    expected: int
    differential: float
    delay: float | None

    @property
    def margin(self) -> float:
        """BL - BLB at the strobe taken with the sign of the expected bit, in V."""
        return self.differential if self.expected else -self.differential

    @property
    def right(self) -> bool:
        return self.margin >= READ_V


@dataclass(frozen=True)
class Cell:
    """A cell: its bit and Q - QB at the end in V, and the first cycle, counted from 1, at whose end
    Q - QB had the wrong sign, with the bit that it should have held then."""

    row: int
    column: int
    expected: int
    stored: float
    wrong_from: int | None = None
    expected_then: int | None = None

    @property
    def margin(self) -> float:
        """Q - QB at the end taken with the sign of the expected bit, in V."""
        return self.stored if self.expected else -self.stored


@dataclass(frozen=True)
class Judgment:
    reads: list
    cells: list


def line_names(pattern: cycles.Pattern) -> list[str]:
    """The header of pattern_lines.dat: the word line of each read row, then BL and BLB of each column."""
    names = ["time"] + [f"v(xarray.wl_r{row})" for row in pattern.read_rows()]
    return names + [name for column in range(pattern.columns) for name in (f"v(bl{column})", f"v(blb{column})")]


def cell_names(pattern: cycles.Pattern) -> list[str]:
    """The header of pattern_cells.dat: Q and QB of every cell, row by row."""
    return ["time"] + [name for row in range(pattern.rows) for column in range(pattern.columns)
                       for name in (f"v(xarray.q_r{row}_c{column})", f"v(xarray.qb_r{row}_c{column})")]


def check_log(path) -> None:
    path = Path(path)
    text = read_text(path)
    if KLU not in (line.strip() for line in text.splitlines()):
        raise CurveError(f"{path}: the run did not use KLU (no line \"{KLU}\"), "
                         f"and without it the three corners run past their time")


def read_vectors(path, names: list[str], stop: float) -> np.ndarray:
    """The columns of a wrdata file whose header must be names, from 0 to stop in s."""
    path = Path(path)
    data = read_table(path, len(names))
    header = next(line.split() for line in read_text(path).splitlines() if line.strip())
    for index, (found, expected) in enumerate(zip(header, names), 1):
        if found != expected:
            raise CurveError(f"{path}: vector {index} of the header is {found}, not {expected}")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise CurveError(f"{path}: the time column does not increase")
    if abs(time[0]) > END_TOLERANCE:
        raise CurveError(f"{path}: the transient starts at {time[0] / NS:.5g} ns instead of 0 ns")
    if abs(time[-1] - stop) > END_TOLERANCE:
        raise CurveError(f"{path}: the transient stops at {time[-1] / NS:.5g} ns, "
                         f"not at the pattern's end at {stop / NS:.5g} ns")
    return data


def half_point(time, word_line, select_start: float, select_end: float, supply: float, where: str) -> float:
    """When the word line first rises through half the level that it holds at its select end."""
    level = float(np.interp(select_end, time, word_line))
    if level <= RISEN * supply:
        raise CurveError(f"{where}: the word line never rises; it holds {1000 * level:.1f} mV at the select end")
    half = crossing(time, word_line, level / 2, select_start)
    if half is None:
        raise CurveError(f"{where}: the word line does not rise through half its level, {500 * level:.1f} mV, "
                         f"between the select start at {select_start / NS:.4g} ns and the select end")
    return half


def judge_reads(pattern: cycles.Pattern, lines: np.ndarray, supply: float, strobe: float, source) -> list[Read]:
    time = lines[:, 0]
    word_lines = {row: lines[:, 1 + index] for index, row in enumerate(pattern.read_rows())}
    bit_lines = lines[:, 1 + len(word_lines):]
    reads = []
    for index, row, bits in pattern.expected_reads():
        where = f"{source}: cycle {index + 1}, row {row}"
        start = index * pattern.cycle_ns
        select_start, select_end = ((start + edge) * NS for edge in pattern.timing["select"])
        half = half_point(time, word_lines[row], select_start, select_end, supply, where)
        if half + strobe >= select_end:
            raise CurveError(f"{where}: the strobe at {(half + strobe) / NS:.4g} ns comes at or after the select end "
                             f"at {select_end / NS:.4g} ns, so the bench's timing is wrong")

        for column, bit in enumerate(bits):
            difference = bit_lines[:, 2 * column] - bit_lines[:, 2 * column + 1]
            made = crossing(time, difference if bit else -difference, READ_V, half)
            delay = made - half if made is not None and made < select_end else None
            reads.append(Read(index + 1, row, column, bit, float(np.interp(half + strobe, time, difference)), delay))
    return reads


def judge_cells(pattern: cycles.Pattern, cells: np.ndarray) -> list[Cell]:
    time = cells[:, 0]
    ends = [(index + 1) * pattern.cycle_ns * NS for index in range(len(pattern.cycles))]
    contents = pattern.contents()
    places = [(row, column) for row in range(pattern.rows) for column in range(pattern.columns)]
    judged = []
    for index, (row, column) in enumerate(places):
        stored = np.interp(ends, time, cells[:, 1 + 2 * index] - cells[:, 2 + 2 * index])
        expected = [held[row, column] for held in contents]
        wrong = [cycle for cycle, (value, bit) in enumerate(zip(stored, expected), 1)
                 if (value if bit else -value) <= 0]
        if wrong:
            judged.append(Cell(row, column, expected[-1], float(stored[-1]), wrong[0], expected[wrong[0] - 1]))
        else:
            judged.append(Cell(row, column, expected[-1], float(stored[-1])))
    return judged


def judge(folder, pattern: cycles.Pattern, supply: float, strobe: float = SETTINGS["strobe"]) -> Judgment:
    folder = Path(folder)
    check_log(folder / LOG)
    if not pattern.read_rows():
        raise CurveError("the pattern holds no read, so the bench's reads cannot be judged")
    stop = pattern.stop_ns() * NS
    lines = read_vectors(folder / LINES, line_names(pattern), stop)
    cells = read_vectors(folder / CELLS, cell_names(pattern), stop)
    return Judgment(judge_reads(pattern, lines, supply, strobe, folder / LINES), judge_cells(pattern, cells))


def wrong_bits(judgment: Judgment) -> list[str]:
    """One line for each wrong bit, in the form that a fault's says matches."""
    lines = [f"wrong read: cycle {read.cycle}, row {read.row}, column {read.column}, expected {read.expected}, "
             f"differential {1000 * read.differential:.1f} mV" for read in judgment.reads if not read.right]
    return lines + [f"wrong cell: row {cell.row}, column {cell.column}, expected {cell.expected_then}, "
                    f"wrong from the end of cycle {cell.wrong_from}"
                    for cell in judgment.cells if cell.wrong_from is not None]


def figures(judgment: Judgment) -> dict:
    """The bench's figures. slowest_read_ps is left out when a read bit never reaches READ_V, and
    the reason goes in the entry "missing"."""
    reads, cells = judgment.reads, judgment.cells
    results = {"bit_errors": sum(not read.right for read in reads) + sum(cell.wrong_from is not None for cell in cells),
               "least_read_mv": 1000 * min(read.margin for read in reads)}
    slow = [read for read in reads if read.delay is None]
    if slow:
        first = slow[0]
        results["missing"] = (f"read bits that do not reach {1000 * READ_V:.0f} mV of the right sign before the "
                              f"select end: {len(slow)} of {len(reads)}, the first in cycle {first.cycle}, "
                              f"column {first.column}")
    else:
        results["slowest_read_ps"] = 1e12 * max(read.delay for read in reads)
    results["least_stored_mv"] = 1000 * min(cell.margin for cell in cells)
    return results


def write_tables(folder, judgment: Judgment) -> None:
    """reads.csv and cells.csv, for the comparison with the Verilog model."""
    folder = Path(folder)
    reads = [["cycle", "row", "column", "expected", "differential_mv", "delay_ps", "right"]]
    reads += [[read.cycle, read.row, read.column, read.expected, f"{1000 * read.differential:.3f}",
               "" if read.delay is None else f"{1e12 * read.delay:.3f}", int(read.right)] for read in judgment.reads]
    cells = [["row", "column", "expected", "stored_mv", "right"]]
    cells += [[cell.row, cell.column, cell.expected, f"{1000 * cell.stored:.3f}", int(cell.wrong_from is None)]
              for cell in judgment.cells]
    for name, rows in ((READS_TABLE, reads), (CELLS_TABLE, cells)):
        path = folder / name
        try:
            with path.open("w", encoding="utf-8", newline="") as file:
                csv.writer(file, lineterminator="\n").writerows(rows)
        except OSError as error:
            raise CurveError(f"{path}: cannot be written: {error.strerror}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="aucell.pattern", description="Bit errors and margins of the pattern bench.")
    parser.add_argument("folder", metavar="DIR", type=Path)
    parser.add_argument("--pattern", type=Path, default=cycles.PATTERN,
                        help="the pattern that the deck ran (default: templates/pattern.toml)")
    arguments = parser.parse_args(argv)
    try:
        pattern = cycles.load(arguments.pattern)
        judgment = judge(arguments.folder, pattern, spice.signoff_vdd())
        write_tables(arguments.folder, judgment)
    except (CurveError, cycles.PatternError, spice.SpiceError) as error:
        print(f"aucell.pattern: error: {error}", file=sys.stderr)
        return 2

    # The bench lists slowest_read_ps in may_fail, so a read that never reaches READ_V still
    # reports its bit errors.
    for line in wrong_bits(judgment):
        print(line)
    results = figures(judgment)
    missing = results.pop("missing", None)
    for name, value in results.items():
        print(f"{name} = {value}" if name == "bit_errors" else f"{name} = {value:.3f}")
    if missing:
        print(f"aucell.pattern: {DELAY_LEFT_OUT}: {missing}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
