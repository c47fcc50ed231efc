import filecmp
import importlib.util
from pathlib import Path

import pytest

from aucell import cycles, netlist, pattern, sizing, spice
from aucell.snm import CurveError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pattern"
SMALL = CASES / "small.toml"

specification = importlib.util.spec_from_file_location("pattern_cases", ROOT / "scripts" / "pattern_cases.py")
pattern_cases = importlib.util.module_from_spec(specification)
specification.loader.exec_module(pattern_cases)

# each committed file of a case by the name that it has in a run folder
FILES = {pattern.LINES: pattern.LINES, pattern.CELLS: pattern.CELLS, pattern.LOG: pattern_cases.LOG}


def run_folder(case, folder):
    """A committed case as the deck leaves it: each file without its first line, the log as run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, committed in FILES.items():
        first, rest = (CASES / case / committed).read_text(encoding="utf-8").split("\n", 1)
        assert first == pattern_cases.WRITTEN
        (folder / name).write_text(rest, encoding="utf-8")
    return folder


def change(path, edit):
    lines = path.read_text(encoding="utf-8").splitlines()
    path.write_text("\n".join(edit(lines)) + "\n", encoding="utf-8")


@pytest.fixture
def reader(monkeypatch, capsys):
    """The reader as signoff runs it after the deck: its exit code, standard output and error."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def run(folder, definition=SMALL):
        code = pattern.main([str(folder), "--pattern", str(definition)])
        printed = capsys.readouterr()
        return code, printed.out, printed.err
    return run


def refused(result, message):
    code, out, err = result
    assert code == 2
    assert out == ""
    assert err.count("\n") == 1 and err.startswith("aucell.pattern: error: ")
    assert message in err


# the committed cases

def test_the_committed_cases_are_those_that_the_script_writes(tmp_path):
    assert pattern_cases.main(tmp_path) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.iterdir() if path.is_dir())
    for case in written:
        match, mismatch, errors = filecmp.cmpfiles(tmp_path / case, CASES / case, list(FILES.values()), shallow=False)
        assert (mismatch, errors) == ([], []), case


# figures and wrong bits of each judged case

RIGHT = ["bit_errors = 0", "least_read_mv = 350.000", "slowest_read_ps = 400.000", "least_stored_mv = 1700.000"]
WRONG_READ = "wrong read: cycle {}, row {}, column {}, expected {}, differential {} mV"
WRONG_CELL = "wrong cell: row {}, column {}, expected {}, wrong from the end of cycle {}"

# In "right" the least differential is in column 1, the slowest read in column 0 and the least
# stored level in the last cell; "right_swapped" moves each to the other column or to the first
# cell. The least of two wrong reads or two wrong cells is in column 1, and in column 0 when swapped.
JUDGED = {
    "right": RIGHT,
    "right_swapped": RIGHT,
    "wrong_sign": [WRONG_READ.format(2, 1, 1, 0, "350.0"),
                   "bit_errors = 1", "least_read_mv = -350.000", "least_stored_mv = 1700.000"],
    "read_99mv": [WRONG_READ.format(3, 0, 1, 1, "99.0"),
                  "bit_errors = 1", "least_read_mv = 99.000", "least_stored_mv = 1700.000"],
    "read_100mv": ["bit_errors = 0", "least_read_mv = 100.000", "slowest_read_ps = 1000.000",
                   "least_stored_mv = 1700.000"],
    "read_made_after_strobe": [WRONG_READ.format(3, 0, 1, 1, "99.0"), "bit_errors = 1", "least_read_mv = 99.000",
                               "slowest_read_ps = 2020.202", "least_stored_mv = 1700.000"],
    "read_made_before_strobe": ["bit_errors = 0", "least_read_mv = 101.000", "slowest_read_ps = 1980.198",
                                "least_stored_mv = 1700.000"],
    "two_wrong_reads": [WRONG_READ.format(2, 1, 0, 1, "-50.0"), WRONG_READ.format(2, 1, 1, 0, "80.0"),
                        "bit_errors = 2", "least_read_mv = -80.000", "least_stored_mv = 1700.000"],
    "two_wrong_reads_swapped": [WRONG_READ.format(2, 1, 0, 1, "-80.0"), WRONG_READ.format(2, 1, 1, 0, "50.0"),
                                "bit_errors = 2", "least_read_mv = -80.000", "least_stored_mv = 1700.000"],
    "cell_flipped_at_end": [WRONG_CELL.format(0, 1, 1, 4), "bit_errors = 1", *RIGHT[1:3],
                            "least_stored_mv = -1800.000"],
    "cell_1mv_wrong_at_end": [WRONG_CELL.format(0, 1, 1, 4), "bit_errors = 1", *RIGHT[1:3],
                              "least_stored_mv = -1.000"],
    "cell_1mv_right_at_end": [*RIGHT[:3], "least_stored_mv = 1.000"],
    "lost_initial_value": [WRONG_CELL.format(0, 0, 0, 1), "bit_errors = 1", *RIGHT[1:3],
                           "least_stored_mv = -1800.000"],
    # wrong at the ends of cycles 2 and 3, and written over to the value that it holds in cycle 4
    "flipped_then_written_over": [WRONG_CELL.format(1, 0, 1, 2), "bit_errors = 1", *RIGHT[1:]],
    "two_wrong_cells": [WRONG_CELL.format(0, 0, 0, 4), WRONG_CELL.format(0, 1, 1, 4),
                        "bit_errors = 2", *RIGHT[1:3], "least_stored_mv = -1500.000"],
    "two_wrong_cells_swapped": [WRONG_CELL.format(0, 0, 0, 4), WRONG_CELL.format(0, 1, 1, 4),
                                "bit_errors = 2", *RIGHT[1:3], "least_stored_mv = -1500.000"],
    "word_line_181mv": RIGHT,
    "strobe_before_select_end": RIGHT,
}


@pytest.mark.parametrize("case", JUDGED)
def test_each_case_prints_its_wrong_bits_and_figures(case, reader, tmp_path):
    code, out, err = reader(run_folder(case, tmp_path))
    assert code == 0
    assert out.splitlines() == JUDGED[case]
    if any(line.startswith("slowest_read_ps") for line in JUDGED[case]):
        assert err == ""
    else:
        # A wrong read reaches 100 mV of its sign only in a later cycle, if at all.
        assert err.count("\n") == 1 and err.startswith(f"aucell.pattern: {pattern.DELAY_LEFT_OUT}: ")


def test_the_tables_hold_every_read_bit_and_every_cell(reader, tmp_path):
    folder = run_folder("wrong_sign", tmp_path / "wrong_sign")
    assert reader(folder)[0] == 0
    assert (folder / pattern.READS_TABLE).read_text(encoding="utf-8").splitlines() == [
        "cycle,row,column,expected,differential_mv,delay_ps,right",
        "2,1,0,1,400.000,250.000,1",
        "2,1,1,0,350.000,,0",
        "3,0,0,0,-450.000,400.000,1",
        "3,0,1,1,500.000,200.000,1",
    ]

    # A cell wrong at the end of an earlier cycle is wrong, whatever it holds at the end.
    folder = run_folder("flipped_then_written_over", tmp_path / "written_over")
    assert reader(folder)[0] == 0
    assert (folder / pattern.CELLS_TABLE).read_text(encoding="utf-8").splitlines() == [
        "row,column,expected,stored_mv,right",
        "0,0,0,-1800.000,1",
        "0,1,1,1800.000,1",
        "1,0,0,-1800.000,0",
        "1,1,1,1700.000,1",
    ]


# word lines and the strobe

REFUSED = {
    "word_line_never_rises": "cycle 3, row 0: the word line never rises; it holds 0.0 mV at the select end",
    "word_line_179mv": "cycle 3, row 0: the word line never rises; it holds 179.0 mV at the select end",
    "word_line_high_at_select_start": "cycle 2, row 1: the word line does not rise through half its level, 800.0 mV",
    "strobe_after_select_end": "cycle 2, row 1: the strobe at 9.401 ns comes at or after the select end at 9.4 ns",
}


@pytest.mark.parametrize("case", REFUSED)
def test_a_word_line_or_strobe_out_of_the_benchs_timing_is_refused(case, reader, tmp_path):
    folder = run_folder(case, tmp_path)
    refused(reader(folder), f"{pattern.LINES}: {REFUSED[case]}")
    assert not (folder / pattern.READS_TABLE).exists()


# missing, garbled and truncated files

@pytest.mark.parametrize("name", FILES)
def test_a_missing_file_is_refused(name, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    (folder / name).unlink()
    refused(reader(folder), f"{name}: no such file")


def garble(lines):
    fields = lines[9].split()
    fields[2] = "x" + fields[2]
    return lines[:9] + [" ".join(fields)] + lines[10:]


@pytest.mark.parametrize("name", [pattern.LINES, pattern.CELLS])
def test_a_garbled_file_is_refused(name, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    change(folder / name, garble)
    refused(reader(folder), f"{name}: line 10 has a field that is not a number")


@pytest.mark.parametrize("name, columns", [(pattern.LINES, 7), (pattern.CELLS, 9)])
def test_a_file_cut_within_a_line_is_refused(name, columns, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    path = folder / name
    text = path.read_text(encoding="utf-8")
    cut = text[: text.index("\n", len(text) // 2) + 2]
    path.write_text(cut, encoding="utf-8")
    number = cut.count("\n") + 1
    refused(reader(folder), f"{name}: line {number} has 1 fields, not {columns} (a truncated file?)")


LOGS = {
    "garbled": lambda text: text.replace(b"KLU", b"K\xffU"),
    "truncated": lambda text: text[: text.index(b"Using KLU")],
    "without_klu": lambda text: text.replace(pattern.KLU.encode() + b"\n", b""),
}


@pytest.mark.parametrize("edit", LOGS.values(), ids=LOGS.keys())
def test_a_log_that_does_not_name_klu_is_refused(edit, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    path = folder / pattern.LOG
    path.write_bytes(edit(path.read_bytes()))
    assert pattern.KLU.encode() not in path.read_bytes()
    refused(reader(folder), f"{pattern.LOG}: the run did not use KLU")


def test_the_klu_line_is_found_among_the_logs_other_lines(reader, tmp_path):
    folder = run_folder("right", tmp_path)
    change(folder / pattern.LOG, lambda lines: ["Circuit: * pattern bench", *lines, "Initial Transient Solution"])
    assert reader(folder)[1].splitlines() == RIGHT


# header names and time span

NAMES = {
    "word_line": (pattern.LINES, "v(xarray.wl_r0)", "v(xarray.wl_0)", "vector 2 of the header is v(xarray.wl_0), "
                  "not v(xarray.wl_r0)"),
    "bit_lines_swapped": (pattern.LINES, "v(bl0) v(blb0)", "v(blb0) v(bl0)", "vector 4 of the header is v(blb0), "
                          "not v(bl0)"),
    "storage_node": (pattern.CELLS, "v(xarray.q_r1_c0)", "v(xarray.q_1_0)", "vector 6 of the header is "
                     "v(xarray.q_1_0), not v(xarray.q_r1_c0)"),
    "storage_nodes_swapped": (pattern.CELLS, "v(xarray.q_r0_c1) v(xarray.qb_r0_c1)",
                              "v(xarray.qb_r0_c1) v(xarray.q_r0_c1)",
                              "vector 4 of the header is v(xarray.qb_r0_c1), not v(xarray.q_r0_c1)"),
}


@pytest.mark.parametrize("name, old, new, message", NAMES.values(), ids=NAMES.keys())
def test_a_header_with_other_names_is_refused(name, old, new, message, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    change(folder / name, lambda lines: [lines[0].replace(old, new)] + lines[1:])
    refused(reader(folder), f"{name}: {message}")


@pytest.mark.parametrize("name, columns", [(pattern.LINES, 7), (pattern.CELLS, 9)])
def test_a_file_without_its_last_column_is_refused(name, columns, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    change(folder / name, lambda lines: [line.rsplit(" ", 1)[0] for line in lines])
    refused(reader(folder), f"{name}: the first line is not a header of {columns} vector names")


def test_a_run_of_another_pattern_is_refused(reader, tmp_path):
    refused(reader(run_folder("right", tmp_path), ROOT / "templates" / "pattern_short.toml"),
            f"{pattern.LINES}: the first line is not a header of 34 vector names")


# Each limit is half of the deck's 0.25 ns step away from 0 or from the pattern's end at 20 ns.
SPANS = {
    "start_late": (1, 0.126e-9, "the transient starts at 0.126 ns instead of 0 ns"),
    "start_within": (1, 0.124e-9, None),
    "end_short": (-1, 19.874e-9, "the transient stops at 19.874 ns, not at the pattern's end at 20 ns"),
    "end_within_short": (-1, 19.876e-9, None),
    "end_late": (-1, 20.126e-9, "the transient stops at 20.126 ns, not at the pattern's end at 20 ns"),
    "end_within_late": (-1, 20.124e-9, None),
}


@pytest.mark.parametrize("name", [pattern.LINES, pattern.CELLS])
@pytest.mark.parametrize("line, time, message", SPANS.values(), ids=SPANS.keys())
def test_a_file_must_span_the_pattern(name, line, time, message, reader, tmp_path):
    folder = run_folder("right", tmp_path)

    def moved(lines):
        lines[line] = " ".join([f"{time:.10g}"] + lines[line].split()[1:])
        return lines

    change(folder / name, moved)
    if message:
        refused(reader(folder), f"{name}: {message}")
    else:
        assert reader(folder)[1].splitlines() == RIGHT


@pytest.mark.parametrize("name", [pattern.LINES, pattern.CELLS])
def test_a_time_column_that_steps_back_is_refused(name, reader, tmp_path):
    folder = run_folder("right", tmp_path)
    change(folder / name, lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:])
    refused(reader(folder), f"{name}: the time column does not increase")


# other inputs

def test_without_the_corners_supply_the_reader_fails(reader, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    refused(reader(run_folder("right", tmp_path)), "SIGNOFF_VDD is not set")


def test_a_pattern_without_a_read_is_refused(tmp_path):
    text = SMALL.read_text(encoding="utf-8")
    definition = tmp_path / "writes.toml"
    definition.write_text(text.split("[[cycle]]")[0] + "[[cycle]]" + text.split("[[cycle]]")[1], encoding="utf-8")
    writes = cycles.load(definition)
    assert [cycle.operation for cycle in writes.cycles] == ["write"]
    with pytest.raises(CurveError, match="holds no read"):
        pattern.judge(run_folder("right", tmp_path / "run"), writes, 1.8)


# the names that the deck writes

def written(deck, name):
    (line,) = [line for line in deck.splitlines() if line.startswith(f"wrdata {name} ")]
    return ["time"] + line.split()[2:]


@pytest.mark.parametrize("bench", sorted(spice.PATTERNS))
def test_the_deck_writes_and_saves_the_vectors_that_the_reader_expects(bench):
    deck = spice.render(bench)
    definition = cycles.load(spice.TEMPLATES / spice.PATTERNS[bench])
    assert written(deck, pattern.LINES) == pattern.line_names(definition)
    assert written(deck, pattern.CELLS) == pattern.cell_names(definition)
    (saved,) = [line.split()[1:] for line in deck.splitlines() if line.startswith(".save ")]
    assert set(saved) == set(pattern.line_names(definition)[1:] + pattern.cell_names(definition)[1:])


def array_instances():
    """The pins of each instance of the array's subckt, by instance."""
    text = netlist.array16x16(sizing.load(ROOT / "design" / "sizing.toml"))
    body = text.split(f".subckt {netlist.ARRAY} ")[1].split(f".ends {netlist.ARRAY}")[0]
    return {fields[0]: fields[1:-1] for fields in (line.split() for line in body.splitlines()[1:]) if fields}


def test_the_vectors_follow_the_arrays_names_of_storage_nodes_word_lines_and_bit_lines():
    instances = array_instances()
    deck = spice.render("pattern")
    definition = cycles.load()
    cells = pattern.cell_names(definition)[1:]
    for row in range(definition.rows):
        for column in range(definition.columns):
            # a cell's pins: BL BLB WL Q QB VDDC VSS
            pins = instances[f"Xr{row}_c{column}"]
            assert tuple(pins[3:5]) == netlist.storage_nodes(row, column)
            index = 2 * (row * definition.columns + column)
            assert cells[index:index + 2] == [f"v(xarray.{pins[3]})", f"v(xarray.{pins[4]})"]

    # a driver's pins: SELB RA WL VDD VSS
    lines = pattern.line_names(definition)[1:]
    word_lines = lines[:len(definition.read_rows())]
    assert definition.read_rows() == [0, 7, 15]
    for row, name in zip(definition.read_rows(), word_lines):
        net = instances[f"Xdriver_r{row}"][2]
        assert {instances[f"Xr{row}_c{column}"][2] for column in range(definition.columns)} == {net}
        assert name == f"v(xarray.{net})"

    (array,) = [line.split() for line in deck.splitlines() if line.startswith("Xarray ")]
    nets = dict(zip(netlist.ARRAY_PORTS, array[1:-1], strict=True))
    bit_lines = lines[len(word_lines):]
    for column in range(definition.columns):
        assert bit_lines[2 * column:2 * column + 2] == [f"v({nets[netlist.bus('BL', column)]})",
                                                        f"v({nets[netlist.bus('BLB', column)]})"]
