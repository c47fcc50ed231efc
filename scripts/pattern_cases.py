"""Write the made-up runs of tests/cases/pattern on the pattern of tests/cases/pattern/small.toml."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aucell import cycles, pattern

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pattern"
SMALL = CASES / "small.toml"
WRITTEN = "* written by scripts/pattern_cases.py; the tests drop this line, which ngspice does not write"

# git ignores *.log, so each run's log is committed under this name and copied to run.log.
LOG = "run_log.txt"

VDD = 1.8

# every made-up rise and fall, and the deck's linearize step, in ns
EDGE = 0.2
LINEARIZED = 0.25

# Times in ns from the start of a cycle. The word line rises 50 ps after the select start and
# falls 50 ps after its end, and the read assist holds it lower in a read. A bit line falls
# from the word line's half point of a read, and at the write enable of a write.
RISE = 2.05
FALL = 4.45
HALF = RISE + EDGE / 2
WRITE_FALL = 1.55
READ_LEVEL = 1.6
FLIP = 2.3

# Each read bit by its cycle, from 1, and its column: how far the falling line drops, in V,
# over how long, in ns. The least differential is that of cycle 2, column 1, and the slowest
# read that of cycle 3, column 0; SWAPPED moves both to the other column.
READS = {(2, 0): (0.40, 1.0), (2, 1): (0.35, 1.05), (3, 0): (0.45, 1.8), (3, 1): (0.50, 1.0)}
SWAPPED = {(2, 0): READS[2, 1], (2, 1): READS[2, 0], (3, 0): READS[3, 1], (3, 1): READS[3, 0]}


@dataclass
class Run:
    reads: dict = field(default_factory=lambda: dict(READS))
    # bits whose other line falls, as if the cell held the other value
    against: tuple = ()
    # word lines by cycle and row: when they start to rise, in ns from the cycle's start, and their level
    word_lines: dict = field(default_factory=dict)
    # the level that a cell's high node holds where it is not VDD, by row and column
    highs: dict = field(default_factory=lambda: {(1, 1): 1.7})
    # by row and column, when a cell moves to other levels, in ns, and its Q and QB after the move
    flips: dict = field(default_factory=dict)


RUNS = {
    "right": Run(),
    "right_swapped": Run(reads=dict(SWAPPED), highs={(0, 0): 1.7}),
    "wrong_sign": Run(against=((2, 1),)),
    "read_99mv": Run(reads=READS | {(3, 1): (0.099, 1.0)}),
    "read_100mv": Run(reads=READS | {(3, 1): (0.100, 1.0)}),
    # still falling at the strobe, through 99 or 101 mV, so that they reach 100 mV about 20 ps
    # after or before it
    "read_made_after_strobe": Run(reads=READS | {(3, 1): (0.12375, 2.5)}),
    "read_made_before_strobe": Run(reads=READS | {(3, 1): (0.12625, 2.5)}),
    "two_wrong_reads": Run(reads=READS | {(2, 0): (0.05, 1.0), (2, 1): (0.08, 1.0)}, against=((2, 0), (2, 1))),
    "two_wrong_reads_swapped": Run(reads=READS | {(2, 0): (0.08, 1.0), (2, 1): (0.05, 1.0)},
                                   against=((2, 0), (2, 1))),
    "cell_flipped_at_end": Run(flips={(0, 1): [(17.0, 0.0, VDD)]}),
    "cell_1mv_wrong_at_end": Run(flips={(0, 1): [(17.0, 0.9, 0.901)]}),
    "cell_1mv_right_at_end": Run(flips={(0, 1): [(17.0, 0.901, 0.9)]}),
    "lost_initial_value": Run(flips={(0, 0): [(0.1, VDD, 0.0)]}),
    "flipped_then_written_over": Run(flips={(1, 0): [(9.5, 0.0, VDD)]}),
    "two_wrong_cells": Run(flips={(0, 0): [(17.0, 1.2, 0.0)], (0, 1): [(17.0, 0.0, 1.5)]}),
    "two_wrong_cells_swapped": Run(flips={(0, 0): [(17.0, 1.5, 0.0)], (0, 1): [(17.0, 0.0, 1.2)]}),
    "word_line_never_rises": Run(word_lines={(3, 0): (RISE, 0.0)}),
    # either side of a tenth of VDD, below which a word line counts as never risen
    "word_line_179mv": Run(word_lines={(3, 0): (RISE, 0.179)}),
    "word_line_181mv": Run(word_lines={(3, 0): (RISE, 0.181)}),
    "word_line_high_at_select_start": Run(word_lines={(2, 1): (1.5, READ_LEVEL)}),
    # half points 1 ps after and before 2.4 ns, so that the strobe 2 ns later comes 1 ps after or
    # before the select end at 4.4 ns
    "strobe_after_select_end": Run(word_lines={(2, 1): (2.301, READ_LEVEL)}),
    "strobe_before_select_end": Run(word_lines={(2, 1): (2.299, READ_LEVEL)}),
}


def word_line(run: Run, small: cycles.Pattern, row: int) -> list:
    points = [(0.0, 0.0)]
    for number, cycle in enumerate(small.cycles, 1):
        if cycle.row != row:
            continue
        start = (number - 1) * small.cycle_ns
        level = READ_LEVEL if cycle.operation == "read" else VDD
        rise, level = run.word_lines.get((number, row), (RISE, level))
        points += [(start + rise, 0.0), (start + rise + EDGE, level), (start + FALL, level),
                   (start + FALL + EDGE, 0.0)]
    return points + [(small.stop_ns(), 0.0)]


def bit_lines(run: Run, small: cycles.Pattern, column: int) -> tuple:
    """BL and BLB of a column: precharged at the start of each cycle, one of them pulled down by
    a write or a read."""
    reads = {index + 1: bits for index, _, bits in small.expected_reads()}
    lines = ([(0.0, VDD)], [(0.0, VDD)])
    for number, cycle in enumerate(small.cycles, 1):
        start = (number - 1) * small.cycle_ns
        for points in lines:
            if points[-1][1] != VDD:
                points += [(start, points[-1][1]), (start + EDGE, VDD)]
        if cycle.operation == "write":
            falling = lines[small.bit(cycle.data, cycle.row, column)]
            falling += [(start + WRITE_FALL, VDD), (start + WRITE_FALL + EDGE, 0.0)]
        else:
            swing, ramp = run.reads[number, column]
            falling = lines[reads[number][column] != ((number, column) in run.against)]
            falling += [(start + HALF, VDD), (start + HALF + ramp, round(VDD - swing, 9))]
    for points in lines:
        points.append((small.stop_ns(), points[-1][1]))
    return lines


def storage_nodes(run: Run, small: cycles.Pattern, row: int, column: int) -> tuple:
    """Q and QB of a cell: its start bit, each write of its row and the run's own flips."""
    high = run.highs.get((row, column), VDD)
    bit = small.initial()[row, column]
    changes = [(0.0, high * bit, high * (1 - bit))]
    for number, cycle in enumerate(small.cycles, 1):
        if cycle.operation == "write" and cycle.row == row:
            bit = small.bit(cycle.data, row, column)
            changes.append(((number - 1) * small.cycle_ns + FLIP, high * bit, high * (1 - bit)))
    changes = sorted(changes + run.flips.get((row, column), []))

    q, qb = [(0.0, changes[0][1])], [(0.0, changes[0][2])]
    for when, q_level, qb_level in changes[1:]:
        q += [(when, q[-1][1]), (when + EDGE, q_level)]
        qb += [(when, qb[-1][1]), (when + EDGE, qb_level)]
    return q, qb


def sampled(waveforms: list, time: np.ndarray) -> list:
    return [np.interp(time, [when for when, _ in points], [value for _, value in points]) for points in waveforms]


def write_table(path: Path, names: list, time: np.ndarray, columns: list) -> None:
    rows = [" ".join(f"{value:.10g}" for value in row) for row in np.column_stack([1e-9 * time, *columns])]
    path.write_text("\n".join([WRITTEN, " ".join(names), *rows]) + "\n", encoding="utf-8")


def write_run(folder: Path, run: Run, small: cycles.Pattern) -> None:
    folder.mkdir(parents=True, exist_ok=True)

    # pattern_lines.dat, at every corner of the made-up waveforms
    lines = [word_line(run, small, row) for row in small.read_rows()]
    lines += [points for column in range(small.columns) for points in bit_lines(run, small, column)]
    time = np.unique(np.round([when for points in lines for when, _ in points], 9))
    write_table(folder / pattern.LINES, pattern.line_names(small), time, sampled(lines, time))

    # pattern_cells.dat, linearized as the deck's
    cells = [points for row in range(small.rows) for column in range(small.columns)
             for points in storage_nodes(run, small, row, column)]
    time = np.round(np.arange(0.0, small.stop_ns() + LINEARIZED / 2, LINEARIZED), 9)
    write_table(folder / pattern.CELLS, pattern.cell_names(small), time, sampled(cells, time))

    (folder / LOG).write_text(f"{WRITTEN}\n\n{pattern.KLU}\n", encoding="utf-8")


def main(folder: Path = CASES) -> int:
    small = cycles.load(SMALL)
    for name, run in RUNS.items():
        write_run(Path(folder) / name, run, small)
    print(f"wrote {len(RUNS)} runs to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
