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
START = spice.BENCHES["column"]["read_start"]

# synthetic read: the word line ramps to 1.2 V from 3.0 to 3.1 ns, so its half point is at
# 3.05 ns and the strobe at 5.05 ns, and the falling bit line drops 50 mV per ns from 3.05 ns
LEVEL = 1.2
HALF = 3.05e-9
RATE = 0.05e9


def synthetic(rate=RATE, level=LEVEL, end=9e-9, holds_zero=True):
    time = np.round(np.arange(0, end + 1e-13, 1e-12), 15)
    word_line = np.clip((time - START) / 0.1e-9, 0, 1) * level
    falling = SUPPLY - rate * np.clip(time - HALF, 0, None)
    steady = np.full(time.shape, SUPPLY)
    bit_line, bit_line_bar = (falling, steady) if holds_zero else (steady, falling)
    low, high = (0.0, SUPPLY) if holds_zero else (SUPPLY, 0.0)
    nodes = [(low, high)] + [(high, low)] * (ROWS - 1)
    return time, word_line, bit_line, bit_line_bar, nodes


def write_transient(folder, time, word_line, bit_line, bit_line_bar, nodes):
    folder.mkdir(parents=True, exist_ok=True)
    header = ["time", "v(wl0)", "v(bl)", "v(blb)", "v(vddc)"]
    header += [name for row in range(ROWS) for name in (f"v(q{row})", f"v(qb{row})")]
    columns = [time, word_line, bit_line, bit_line_bar, np.full(time.shape, SUPPLY)]
    for q, qb in nodes:
        columns += [np.full(time.shape, q), np.full(time.shape, qb)]
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / column.FILE).write_text("\n".join(lines) + "\n")
    return folder


# differential and delay finder

@pytest.mark.parametrize("holds_zero", [True, False])
def test_a_synthetic_read_gives_its_differential_and_delay(tmp_path, holds_zero):
    folder = write_transient(tmp_path, *synthetic(holds_zero=holds_zero))
    figures = column.figures(folder)
    assert figures["bl_diff_mv"] == pytest.approx(100.0, abs=0.1)
    assert figures["read_delay_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["v_wl_mv"] == pytest.approx(1200.0, abs=0.1)
    assert figures["state_mv"] == pytest.approx(1800.0)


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
    1 Tohm and probed by a 1 A AC current."""
    deck = (ROOT / "benches" / "column.sp").read_text()
    head, control = deck.split("\n.control\n")
    for line in ("Vpcb pcb 0 PWL", "Vselb0 selb0 0 PWL"):
        assert line in head
    lines = []
    for line in head.splitlines():
        if line.startswith(("Vpcb ", "Vselb0 ")):
            line = " ".join(line.split()[:3]) + " {vdd}"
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

    # the bit line's level halfway through the window
    middle = column.crossing(transient.time, difference, 0.2, half)
    bit_line = float(np.interp(middle, transient.time, transient.bit_line))

    output = spice.run(spice.standalone(capacitance_deck(bit_line), "tt", 27, extracted), tmp_path / "capacitance")
    capacitance = 1e-15 * printed(output, "capacitance_ff")
    deck = READ_CURRENT.read_text().replace(".param word_line=1.6", f".param word_line={level:.4f}")
    deck = deck.replace(".param bit_line=1.7", f".param bit_line={bit_line:.4f}")
    output = spice.run(spice.standalone(deck, "tt", 27, extracted), tmp_path / "current")
    assert printed(output, "state_mv") > 900
    current = 1e-6 * printed(output, "read_ua")

    assert measured == pytest.approx(current / capacitance, rel=0.15)
