import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aucell import column, layout, sizing, spice
from aucell.snm import CurveError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.8
ROWS = spice.BENCHES["column"]["rows"]
COLUMNS = spice.BENCHES["column"]["columns"]
START = spice.BENCHES["column"]["read_start"]

# synthetic read: the word line ramps to 1.2 V from 3.0 to 3.1 ns, so its half point is at
# 3.05 ns and the strobe at 5.05 ns, and the falling bit line drops 50 mV per ns from 3.05 ns
LEVEL = 1.2
HALF = 3.05e-9
RATE = 0.05e9


def synthetic(rate=RATE, level=LEVEL, end=9e-9, holds_zero=True, offset=0.0, step=5e-12):
    """offset lifts the bit line that the read discharges, so the read starts against itself. Every
    edge lies on the 5 ps step, so a coarser step than the deck's gives the same figures."""
    time = np.round(np.arange(0, end + 1e-13, step), 15)
    word_line = np.clip((time - START) / 0.1e-9, 0, 1) * level
    falling = SUPPLY + offset - rate * np.clip(time - HALF, 0, None)
    steady = np.full(time.shape, SUPPLY)
    bit_line, bit_line_bar = (falling, steady) if holds_zero else (steady, falling)
    low, high = (0.0, SUPPLY) if holds_zero else (SUPPLY, 0.0)
    # the read column, then the rest of row 0, which holds the selected value
    nodes = [(low, high)] + [(high, low)] * (ROWS - 1) + [(low, high)] * (COLUMNS - 1)
    return time, word_line, bit_line, bit_line_bar, nodes


def write_transient(folder, time, word_line, bit_line, bit_line_bar, nodes):
    folder.mkdir(parents=True, exist_ok=True)
    header = ["time", "v(wl0)", "v(bl)", "v(blb)", "v(vddc)"]
    header += [name for row in range(ROWS) for name in (f"v(q{row})", f"v(qb{row})")]
    header += [name for other in range(1, COLUMNS) for name in (f"v(q0_{other})", f"v(qb0_{other})")]
    columns = [time, word_line, bit_line, bit_line_bar, np.full(time.shape, SUPPLY)]
    for q, qb in nodes:
        columns += [np.full(time.shape, q), np.full(time.shape, qb)]
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / column.FILE).write_text("\n".join(lines) + "\n")
    return folder


# the deck

def test_committed_deck_is_fresh():
    committed = (ROOT / "benches" / "column.sp").read_text()
    assert committed == spice.render("column")
    assert committed.splitlines()[1] == "* rendered by aucell benches from templates/column.sp.j2; do not edit"


def deck_lines():
    return [line.split() for line in (ROOT / "benches" / "column.sp").read_text().splitlines() if line.strip()]


def test_pcb_and_selb_come_from_inverters_of_kit_devices():
    lines = deck_lines()
    sources = [fields for fields in lines if fields[0].startswith("V")]
    assert not [fields for fields in sources if {"pcb", "selb0"} & set(fields[1:3])]
    instances = {fields[0]: fields for fields in lines}
    assert instances["Xprecharge"][2:] == ["pcb", "vddp", "0", "precharge_inverter"]
    assert instances["Xselect"][2:] == ["selb0", "vddp", "0", "select_inverter"]

    inside, devices = False, []
    for fields in lines:
        if fields[0] == ".subckt":
            inside = True
        elif fields[0] == ".ends":
            inside = False
        elif inside:
            devices.append(fields)
    assert devices
    for fields in devices:
        assert fields[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        sizes = dict(field.split("=") for field in fields[6:])
        assert set(sizes) == {"w", "l"}
        assert float(sizes["w"]) >= 0.42 and float(sizes["l"]) >= 0.15


def test_every_cell_of_row_0_has_a_pair_and_a_column_circuit_of_its_own():
    lines = deck_lines()
    row = [tuple(fields[1:3]) for fields in lines if fields[-1] == "sram6t_cell" and fields[3] == "wl0"]
    circuits = [tuple(fields[5:7]) for fields in lines if fields[-1] == "sram6t_colckt"]
    assert len(row) == len(set(row)) == COLUMNS
    assert sorted(circuits) == sorted(row)
    assert all(fields[1] == "pcb" for fields in lines if fields[-1] == "sram6t_colckt")


# differential and delay finder

@pytest.mark.parametrize("holds_zero", [True, False])
def test_a_synthetic_read_gives_its_differential_and_delay(tmp_path, holds_zero):
    folder = write_transient(tmp_path, *synthetic(holds_zero=holds_zero))
    figures = column.figures(folder)
    assert figures["bl_diff_mv"] == pytest.approx(100.0, abs=0.1)
    assert figures["read_delay_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["v_wl_mv"] == pytest.approx(1200.0, abs=0.1)
    assert figures["state_mv"] == pytest.approx(1800.0)


@pytest.mark.parametrize("holds_zero", [True, False])
@pytest.mark.parametrize("offset, expected", [(0.01, -10.0), (-0.01, 10.0)])
def test_the_offset_at_the_half_point_is_printed_beside_the_actual_differential(tmp_path, holds_zero, offset, expected):
    folder = write_transient(tmp_path, *synthetic(holds_zero=holds_zero, offset=offset))
    figures = column.figures(folder)
    assert figures["bl_offset_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["bl_diff_mv"] == pytest.approx(100.0 + expected, abs=0.1)
    assert figures["bl_diff_from_offset_mv"] == pytest.approx(100.0, abs=0.1)
    # the delay runs on the actual differential, from the offset up to 100 mV at 50 mV per ns
    assert figures["read_delay_ps"] == pytest.approx(2000.0 - 20 * expected, abs=1.0)


def test_the_offset_figures_are_printed_without_the_delay(tmp_path, capsys):
    folder = write_transient(tmp_path, *synthetic(rate=0.01e9, offset=0.01))
    assert column.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "bl_diff_mv = 10.000" in printed
    assert "bl_offset_mv = -10.000" in printed
    assert "bl_diff_from_offset_mv = 20.000" in printed
    assert "read_delay_ps" not in printed


def test_a_read_of_the_wrong_value_gives_a_negative_differential(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    folder = write_transient(tmp_path, time, word_line, bit_line_bar, bit_line, nodes)
    figures = column.figures(folder)
    assert figures["bl_diff_mv"] == pytest.approx(-100.0, abs=0.1)
    assert "read_delay_ps" not in figures


def test_a_read_that_never_reaches_100_mv_keeps_its_differential(tmp_path):
    folder = write_transient(tmp_path, *synthetic(rate=0.01e9))
    figures = column.figures(folder)
    assert figures["bl_diff_mv"] == pytest.approx(20.0, abs=0.1)
    assert "read_delay_ps" not in figures
    assert "never reaches 100 mV" in figures["missing"]


def test_the_delay_finder_alone_fails_on_a_slow_read():
    time, _, bit_line, bit_line_bar, _ = synthetic(rate=0.01e9)
    with pytest.raises(column.DelayError):
        column.read_delay(time, bit_line_bar - bit_line, HALF)


def test_a_slow_read_prints_its_differential_and_no_delay(tmp_path, capsys):
    folder = write_transient(tmp_path, *synthetic(rate=0.01e9))
    assert column.main([str(folder)]) == 0
    printed = capsys.readouterr()
    assert "bl_diff_mv = 20.000" in printed.out
    assert "read_delay_ps" not in printed.out
    assert "read_delay_ps is not printed" in printed.err


def test_a_word_line_that_never_rises_fails(tmp_path):
    folder = write_transient(tmp_path, *synthetic(level=0.0))
    with pytest.raises(CurveError, match="never rises"):
        column.figures(folder)


def test_a_word_line_high_before_the_read_fails(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    folder = write_transient(tmp_path, time, np.full(time.shape, LEVEL), bit_line, bit_line_bar, nodes)
    with pytest.raises(CurveError, match="half its read level"):
        column.figures(folder)


def test_a_word_line_still_moving_at_the_end_fails(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    word_line = word_line + 0.01e9 * time
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    with pytest.raises(CurveError, match="not settled"):
        column.figures(folder)


def test_a_strobe_past_the_end_of_the_run_fails(tmp_path):
    folder = write_transient(tmp_path, *synthetic())
    with pytest.raises(CurveError, match="past the end"):
        column.figures(folder, strobe=6e-9)


# The word line drifts at a steady rate, so it moves by that much in the last nanosecond.
@pytest.mark.parametrize("drift, refused", [(5.01e-3, True), (4.99e-3, False)])
def test_the_settling_guard_sits_at_5_mv_in_the_last_nanosecond(tmp_path, drift, refused):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    word_line = word_line + drift * time / 1e-9
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    if refused:
        with pytest.raises(CurveError, match=rf"moves {1000 * drift:.1f} mV in the last nanosecond"):
            column.figures(folder)
    else:
        assert column.figures(folder)["v_wl_mv"] == pytest.approx(1000 * (LEVEL + 9 * drift), abs=1e-3)


# The run ends 1 ps either side of the strobe at 5.05 ns, and the deck's stop time with it.
@pytest.mark.parametrize("end, refused", [(5.049e-9, True), (5.051e-9, False)])
def test_a_run_that_ends_before_the_strobe_fails(tmp_path, end, refused):
    folder = write_transient(tmp_path, *synthetic(end=end, step=1e-12))
    if refused:
        with pytest.raises(CurveError, match="strobe at 5.05 ns lies past the end of the run"):
            column.figures(folder, stop=end)
    else:
        assert column.figures(folder, stop=end)["bl_diff_mv"] == pytest.approx(100.0, abs=0.1)


# Each limit is half of the deck's 1 ps step away from its start or its end, 9 ns.
ENDS = {
    "ends_before_the_strobe": (0.0, 5e-9, True),
    "ends_after_the_strobe": (0.0, 6e-9, True),
    "end_short": (0.0, 9e-9 - 0.6e-12, True),
    "end_within": (0.0, 9e-9 - 0.4e-12, False),
    "start_late": (0.6e-12, 9e-9, True),
    "start_within": (0.4e-12, 9e-9, False),
}


@pytest.mark.parametrize("start, end, refused", ENDS.values(), ids=ENDS.keys())
def test_a_transient_must_run_from_0_to_the_decks_end(tmp_path, start, end, refused):
    time, *signals = synthetic(end=round(end, 12))
    time[0], time[-1] = start, end
    folder = write_transient(tmp_path, time, *signals)
    if not refused:
        assert column.figures(folder)["bl_diff_mv"] == pytest.approx(100.0, abs=0.1)
    elif start:
        with pytest.raises(CurveError, match=rf"column\.dat: the transient starts at {1e9 * start:g} ns instead of 0 ns$"):
            column.figures(folder)
    else:
        with pytest.raises(CurveError, match=rf"column\.dat: the transient stops at {1e9 * end:g} ns, "
                                             r"short of the deck's end at 9 ns$"):
            column.figures(folder)


@pytest.mark.parametrize("state, fails", [(0.899, True), (0.901, False)])
def test_the_state_guard_sits_at_half_the_supply(tmp_path, state, fails):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    nodes[7] = (0.45 + state, 0.45)
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    if fails:
        with pytest.raises(CurveError, match="pattern"):
            column.figures(folder)
    else:
        assert column.figures(folder)["state_mv"] == pytest.approx(1000 * state)


@pytest.mark.parametrize("state, fails", [(0.899, True), (0.901, False)])
def test_the_state_guard_covers_the_rest_of_row_0(tmp_path, state, fails):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    nodes[ROWS + 4] = (0.45, 0.45 + state)
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    if fails:
        with pytest.raises(CurveError, match="pattern"):
            column.figures(folder)
    else:
        assert column.figures(folder)["state_mv"] == pytest.approx(1000 * state)


def test_a_cell_of_row_0_that_holds_the_other_value_fails(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    nodes[-1] = nodes[1]
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    with pytest.raises(CurveError, match="pattern"):
        column.figures(folder)


def test_an_unselected_cell_that_holds_the_selected_value_fails(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    nodes[15] = nodes[0]
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    with pytest.raises(CurveError, match="pattern"):
        column.figures(folder)


def test_a_bench_without_its_start_state_prints_no_figures(tmp_path, capsys):
    deck = (ROOT / "benches" / "column.sp").read_text()
    assert ".ic " in deck
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".ic"))
    spice.run(spice.standalone(deck, "tt", 27, ROOT / "cells"), tmp_path)
    assert column.main([str(tmp_path)]) != 0
    assert "_mv" not in capsys.readouterr().out


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        column.figures(tmp_path)


def test_a_garbled_file_fails(tmp_path):
    folder = write_transient(tmp_path, *synthetic())
    path = folder / column.FILE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError, match="line 501"):
        column.figures(folder)


def test_a_file_without_the_rest_of_row_0_fails(tmp_path):
    time, word_line, bit_line, bit_line_bar, nodes = synthetic()
    folder = write_transient(tmp_path, time, word_line, bit_line, bit_line_bar, nodes)
    path = folder / column.FILE
    keep = 5 + 2 * ROWS
    path.write_text("\n".join(" ".join(line.split()[:keep]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(CurveError, match=f"not a header of {keep + 2 * (COLUMNS - 1)} vector names"):
        column.figures(folder)


def test_a_truncated_file_fails(tmp_path):
    folder = write_transient(tmp_path, *synthetic())
    path = folder / column.FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(CurveError):
        column.figures(folder)


def test_the_slope_between_100_and_300_mv():
    time, _, bit_line, bit_line_bar, _ = synthetic(end=12e-9)
    assert column.slope(time, bit_line_bar - bit_line) == pytest.approx(RATE, rel=1e-3)


# second simulation of the read (B3), on the extracted cells, driver and column circuit

EXTRACTED = ("sram6t_cell", "sram6t_wldrv", "sram6t_colckt")
READ_CURRENT = ROOT / "tests" / "cases" / "column" / "read_current.sp"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("project")
    for folder in ("signoff", "cells", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    layout.write_all(sizing.load(ROOT / "design" / "sizing.toml"), copy / "build" / "gds")
    done = subprocess.run(["signoff", "extract", "signoff/sram6t.toml", *EXTRACTED], cwd=copy,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "build" / "extracted"


def capacitance_deck(bias):
    """The column bench with precharge off and every row deselected, BL held at a level through
    1 Tohm and probed by a 1 A AC current. The inverters' inputs at 0 hold PCB and SELB high."""
    deck = (ROOT / "benches" / "column.sp").read_text()
    head, control = deck.split("\n.control\n")
    for line in ("Vprecharge precharge 0 PWL", "Vselect select0 0 PWL"):
        assert line in head
    lines = []
    for line in head.splitlines():
        if line.startswith(("Vprecharge ", "Vselect ")):
            line = " ".join(line.split()[:3]) + " 0"
        lines.append(line.replace(".ic ", ".nodeset "))
    lines += [f"Vbias bias 0 {bias:.4f}", "Rbias bias bl 1e12", "Vblb_level blb 0 {vdd}", "Iprobe 0 bl dc 0 ac 1",
              ".control", "ac lin 1 100e6 100e6", "let capacitance_ff = 1e15 / (2 * pi * 100e6 * mag(v(bl)))",
              "print capacitance_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(output, name):
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_the_read_slope_agrees_with_the_read_current_over_the_bit_line_capacitance(extracted, tmp_path):
    spice.run(spice.standalone((ROOT / "benches" / "column.sp").read_text(), "tt", 27, extracted), tmp_path / "bench")
    transient = column.read_transient(tmp_path / "bench" / column.FILE)
    figures = column.figures(tmp_path / "bench")
    level = figures["v_wl_mv"] / 1000
    half = column.half_point(transient, level, START)
    difference = column.differential(transient, START)
    measured = column.slope(transient.time, difference, after=half)

    # The loaded word line is still rising through the window, so the read current is taken at
    # its level halfway through, not at its settled level.
    middle = column.crossing(transient.time, difference, 0.2, half)
    word_line = float(np.interp(middle, transient.time, transient.word_line))
    bit_line = float(np.interp(middle, transient.time, transient.bit_line))

    output = spice.run(spice.standalone(capacitance_deck(bit_line), "tt", 27, extracted), tmp_path / "capacitance")
    capacitance = 1e-15 * printed(output, "capacitance_ff")
    deck = READ_CURRENT.read_text().replace(".param word_line=1.6", f".param word_line={word_line:.4f}")
    deck = deck.replace(".param bit_line=1.7", f".param bit_line={bit_line:.4f}")
    output = spice.run(spice.standalone(deck, "tt", 27, extracted), tmp_path / "current")
    assert printed(output, "state_mv") > 900
    current = 1e-6 * printed(output, "read_ua")

    assert measured == pytest.approx(current / capacitance, rel=0.15)
