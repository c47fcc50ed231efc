import re

import pytest

from aucell import cycles, spice

TIMING = """
[timing]
precharge = [0.0, 1.5]
data = 0.5
write_enable = [1.5, 4.6]
select = [2.0, 4.4]
"""


def definition(tmp_path, body, head="rows = 2\ncolumns = 2\ncycle_ns = 5.0\n", timing=TIMING):
    path = tmp_path / "pattern.toml"
    path.write_text(head + timing + body, encoding="utf-8")
    return path


WRITE_READ = """
[[cycle]]
operation = "write"
row = 1
data = "checkerboard"

[[cycle]]
operation = "read"
row = 1

[[cycle]]
operation = "read"
row = 0
"""


# the committed pattern

def test_the_committed_pattern_writes_and_reads_every_corner_cell_both_ways():
    pattern = cycles.load()
    assert (pattern.rows, pattern.columns, len(pattern.cycles)) == (16, 16, 16)
    seen = {}
    held = pattern.initial()
    for cycle, after in zip(pattern.cycles, pattern.contents()):
        if cycle.operation == "read":
            for column in (0, 15):
                if (cycle.row, column) in seen:
                    seen[cycle.row, column].add(held[cycle.row, column])
        elif cycle.row in (0, 15):
            for column in (0, 15):
                seen.setdefault((cycle.row, column), set())
        held = after
    assert seen == {(row, column): {0, 1} for row in (0, 15) for column in (0, 15)}


def test_a_row_never_written_is_read_with_its_start_data():
    pattern = cycles.load()
    written = {cycle.row for cycle in pattern.cycles if cycle.operation == "write"}
    unwritten_reads = [read for read in pattern.expected_reads() if read[1] not in written]
    assert unwritten_reads
    start = pattern.initial()
    for _, row, bits in unwritten_reads:
        assert bits == [start[row, column] for column in range(pattern.columns)]


def test_a_written_row_starts_from_the_inverse_of_its_first_write():
    pattern = cycles.load()
    start = pattern.initial()
    assert [start[0, column] for column in range(4)] == [1, 0, 1, 0]
    assert [start[7, column] for column in range(4)] == [1, 0, 1, 0]
    assert [start[15, column] for column in range(4)] == [0, 1, 0, 1]


# expected data

def test_reads_return_what_the_last_write_left(tmp_path):
    pattern = cycles.load(definition(tmp_path, WRITE_READ))
    assert pattern.initial() == {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 1}
    assert pattern.expected_reads() == [(1, 1, [1, 0]), (2, 0, [0, 1])]
    assert pattern.contents()[0][1, 0] == 1 and pattern.contents()[-1][1, 1] == 0
    assert pattern.read_rows() == [0, 1]
    assert pattern.stop_ns() == 15.0


# sources of the deck

def edges(text):
    values = [float(value) if value != "{vdd}" else 1.0 for value in re.findall(r"\S+", text[4:-1])]
    return list(zip(values[0::2], values[1::2]))


def test_the_word_line_of_a_row_is_selected_only_in_its_own_cycles(tmp_path):
    pattern = cycles.load(definition(tmp_path, WRITE_READ))
    found = cycles.sources(pattern, 50e-12)
    assert edges(found["select1"]) == [(0, 0), (2e-9, 0), (2.05e-9, 1), (4.4e-9, 1), (4.45e-9, 0),
                                       (7e-9, 0), (7.05e-9, 1), (9.4e-9, 1), (9.45e-9, 0)]
    assert edges(found["select0"])[-2:] == [(14.4e-9, 1), (14.45e-9, 0)]


def test_the_read_assist_is_high_in_reads_and_low_in_writes(tmp_path):
    pattern = cycles.load(definition(tmp_path, WRITE_READ))
    found = cycles.sources(pattern, 50e-12)
    assert edges(found["ra"]) == [(0, 0), (5e-9, 0), (5.05e-9, 1)]
    assert edges(found["we"]) == [(0, 0), (1.5e-9, 0), (1.55e-9, 1), (4.6e-9, 1), (4.65e-9, 0)]


def test_the_data_of_a_write_is_set_before_its_enable(tmp_path):
    pattern = cycles.load(definition(tmp_path, WRITE_READ))
    found = cycles.sources(pattern, 50e-12)
    assert edges(found["d0"]) == [(0, 0), (0.5e-9, 0), (0.55e-9, 1)]
    assert edges(found["db0"]) == [(0, 0)]
    assert edges(found["d1"]) == [(0, 0)]
    assert edges(found["db1"]) == [(0, 0), (0.5e-9, 0), (0.55e-9, 1)]


def test_the_committed_deck_names_every_storage_node_once():
    deck = spice.render("pattern")
    assert len(re.findall(r"^\.ic ", deck, re.M)) == 256
    assert "\n.options klu\n" in deck
    assert "tran 0.25n 80n 0 5p" in deck


# bad definitions

BAD = {
    "missing rows": ("columns = 2\ncycle_ns = 5.0\n", TIMING, WRITE_READ, "rows = None"),
    "negative cycle": ("rows = 2\ncolumns = 2\ncycle_ns = -5.0\n", TIMING, WRITE_READ, "cycle_ns"),
    "row past the array": (None, TIMING, '[[cycle]]\noperation = "read"\nrow = 2\n', "row = 2"),
    "unknown operation": (None, TIMING, '[[cycle]]\noperation = "erase"\nrow = 0\n', "no operation"),
    "write without data": (None, TIMING, '[[cycle]]\noperation = "write"\nrow = 0\n', "must write data"),
    "read with data": (None, TIMING, '[[cycle]]\noperation = "read"\nrow = 0\ndata = "inverse"\n', "takes no data"),
    "no cycle": (None, TIMING, "", "holds no cycle"),
    "select past the cycle": (None, TIMING.replace("[2.0, 4.4]", "[2.0, 5.1]"), WRITE_READ, "timing select"),
    "select during precharge": (None, TIMING.replace("[2.0, 4.4]", "[1.4, 4.4]"), WRITE_READ, "after the precharge"),
    "data after the enable": (None, TIMING.replace("data = 0.5", "data = 1.5"), WRITE_READ, "timing data"),
    "timing missing": (None, TIMING.replace("data = 0.5\n", ""), WRITE_READ, r"\[timing\] must give"),
}


@pytest.mark.parametrize("case", BAD)
def test_a_bad_definition_is_refused_in_one_line(case, tmp_path):
    head, timing, body, message = BAD[case]
    path = definition(tmp_path, body, **({"head": head} if head else {}), timing=timing)
    with pytest.raises(cycles.PatternError, match=message) as error:
        cycles.load(path)
    assert "\n" not in str(error.value)


def test_a_missing_or_garbled_definition_is_refused(tmp_path):
    with pytest.raises(cycles.PatternError, match="does not exist"):
        cycles.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("rows = = 2\n", encoding="utf-8")
    with pytest.raises(cycles.PatternError, match="cannot be read"):
        cycles.load(garbled)
