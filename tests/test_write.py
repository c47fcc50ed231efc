from pathlib import Path

import numpy as np
import pytest

from aucell import spice, write
from aucell.snm import CurveError

ROOT = Path(__file__).resolve().parents[1]
TRANSIENT = ROOT / "tests" / "cases" / "write" / "transient.sp"
SUPPLY = 1.8


def flipping(levels, level, supply=SUPPLY):
    """Q and QB of a cell that holds a 1 on the start's side of a level and a 0 beyond it."""
    levels = np.asarray(levels)
    beyond = levels <= level if levels[0] > levels[-1] else levels >= level
    q = np.where(beyond, 0.05, supply - 0.01)
    return q, supply - q


# the bit-line sweep of the deck, from the supply down to 0 in steps of 1 mV
FALLING = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)


def write_sweep(path, levels, q, qb, supply=SUPPLY):
    lines = [" v-sweep v(q) v(qb) v(vddc)"]
    lines += [f" {level:.8e} {a:.8e} {b:.8e} {supply:.8e}" for level, a, b in zip(levels, q, qb)]
    path.write_text("\n".join(lines) + "\n")


# flip finder

@pytest.mark.parametrize("level", [0.7234, 0.2006, 1.6999])
def test_a_falling_sweep_gives_its_flip_within_a_millivolt(level):
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    found = write.flip_level(levels, *flipping(levels, level), SUPPLY)
    assert level - 0.001 <= found <= level


def test_a_rising_sweep_gives_its_flip_within_a_millivolt():
    levels = np.round(np.arange(0, SUPPLY + 0.0005, 0.001), 6)
    found = write.flip_level(levels, *flipping(levels, 1.1187), SUPPLY)
    assert 1.1187 <= found <= 1.1187 + 0.001


def test_a_flip_just_past_the_end_of_the_sweep_fails():
    levels = np.round(np.arange(SUPPLY, 0.7239, -0.001), 6)
    with pytest.raises(CurveError, match="never flips"):
        write.flip_level(levels, *flipping(levels, 0.7234), SUPPLY)


def test_a_cell_that_never_flips_fails():
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    q = np.full(levels.shape, SUPPLY)
    with pytest.raises(CurveError, match="never flips"):
        write.flip_level(levels, q, np.zeros(levels.shape), SUPPLY)


def test_a_sweep_that_starts_without_a_stored_one_fails():
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    q = np.full(levels.shape, 0.95)
    with pytest.raises(CurveError, match="does not hold a 1"):
        write.flip_level(levels, q, np.full(levels.shape, 0.85), SUPPLY)


@pytest.mark.parametrize("start, holds", [(SUPPLY / 2, True), (SUPPLY / 2 - 0.001, False)], ids=["at_half", "just_below_half"])
def test_the_start_state_must_reach_half_the_supply(start, holds):
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    q, qb = flipping(levels, 0.7)
    q[0], qb[0] = 0.5 * (SUPPLY + start), 0.5 * (SUPPLY - start)
    if holds:
        assert write.flip_level(levels, q, qb, SUPPLY) == pytest.approx(0.7)
    else:
        with pytest.raises(CurveError, match="does not hold a 1"):
            write.flip_level(levels, q, qb, SUPPLY)


def test_a_cell_that_flips_back_fails():
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    q, qb = flipping(levels, 0.7)
    q[-10:], qb[-10:] = SUPPLY, 0.0
    with pytest.raises(CurveError, match="flips back"):
        write.flip_level(levels, q, qb, SUPPLY)


# The peer bitcell's sweep at sf_cold lands on the middle point, Q - QB = 0.30 V, one step after its flip.
@pytest.mark.parametrize("gap, holds", [(SUPPLY / 2 - 0.001, True), (SUPPLY / 2, False)],
                         ids=["middle_point", "stored_one"])
def test_only_a_return_to_the_stored_one_is_a_flip_back(gap, holds):
    levels = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    q, qb = flipping(levels, 0.98)
    after = int(np.flatnonzero(levels < 0.98)[0])
    q[after], qb[after] = 0.5 * (SUPPLY + gap), 0.5 * (SUPPLY - gap)
    if holds:
        assert write.flip_level(levels, q, qb, SUPPLY) == pytest.approx(0.98)
    else:
        with pytest.raises(CurveError, match="flips at 0.98 V and flips back"):
            write.flip_level(levels, q, qb, SUPPLY)


# sweep files

def test_the_figures_come_from_both_sweeps(tmp_path):
    falling = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    rising = falling[::-1]
    write_sweep(tmp_path / "bit_line.dat", falling, *flipping(falling, 0.6504))
    write_sweep(tmp_path / "word_line.dat", rising, *flipping(rising, 1.2003))
    figures = write.figures(tmp_path)
    assert figures["write_trip_mv"] == pytest.approx(650, abs=1)
    assert figures["wlvm_mv"] == pytest.approx(SUPPLY * 1000 - 1201, abs=1)


GARBLED = {
    "empty": "",
    "three columns": " v-sweep v(q) v(qb)\n 1.8 1.8 0\n 1.7 1.8 0\n 1.6 1.8 0\n",
    "truncated": " v-sweep v(q) v(qb) v(vddc)\n 1.8 1.8 0 1.8\n 1.7 1.8 0 1.8\n 1.6 1.8\n",
    "not a number": " v-sweep v(q) v(qb) v(vddc)\n 1.8 1.8 0 1.8\n 1.7 1.8 x 1.8\n 1.6 0 1.8 1.8\n",
    "not finite": " v-sweep v(q) v(qb) v(vddc)\n 1.8 1.8 0 1.8\n 1.7 nan 0 1.8\n 1.6 0 1.8 1.8\n",
    "turns back": " v-sweep v(q) v(qb) v(vddc)\n 1.8 1.8 0 1.8\n 1.7 1.8 0 1.8\n 1.75 0 1.8 1.8\n",
    "two supplies": " v-sweep v(q) v(qb) v(vddc)\n 1.8 1.8 0 1.8\n 1.7 1.8 0 1.8\n 1.6 0 1.8 1.7\n",
    "no header": " 1.8 1.8 0 1.8\n 1.7 1.8 0 1.8\n 1.6 0 1.8 1.8\n 1.5 0 1.8 1.8\n",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_a_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "bit_line.dat"
    path.write_text(text)
    with pytest.raises(CurveError):
        write.read_sweep(path, falling=True)


def both_sweeps(folder, bit_line=FALLING, word_line=FALLING[::-1]):
    write_sweep(folder / "bit_line.dat", bit_line, *flipping(bit_line, 0.6504))
    write_sweep(folder / "word_line.dat", word_line, *flipping(word_line, 1.2003))


@pytest.mark.parametrize("sweep", write.SWEEPS)
def test_a_sweep_that_stops_short_fails(tmp_path, sweep):
    # Both are cut past the flip, so the flip itself is still in the file.
    short = {"bit_line": FALLING[FALLING >= 0.3], "word_line": FALLING[::-1][FALLING[::-1] <= 1.5]}
    both_sweeps(tmp_path, **{sweep: short[sweep]})
    end = {"bit_line": "0", "word_line": "1.8"}[sweep]
    message = rf"{sweep}\.dat: the sweep stops at {short[sweep][-1]:g} V instead of {end} V$"
    with pytest.raises(CurveError, match=message):
        write.figures(tmp_path)


# Each limit is half of the deck's 1 mV step away from the end or the start.
LIMITS = {
    "bit_line_end_within": ("bit_line", -1, 0.0004, False),
    "bit_line_end_short": ("bit_line", -1, 0.0006, True),
    "bit_line_start_within": ("bit_line", 0, SUPPLY - 0.0004, False),
    "bit_line_start_late": ("bit_line", 0, SUPPLY - 0.0006, True),
    "word_line_end_within": ("word_line", -1, SUPPLY - 0.0004, False),
    "word_line_end_short": ("word_line", -1, SUPPLY - 0.0006, True),
    "word_line_start_within": ("word_line", 0, 0.0004, False),
    "word_line_start_late": ("word_line", 0, 0.0006, True),
}


@pytest.mark.parametrize("sweep, row, level, refused", LIMITS.values(), ids=LIMITS.keys())
def test_a_sweep_must_reach_both_ends_within_half_a_step(tmp_path, sweep, row, level, refused):
    levels = {"bit_line": FALLING.copy(), "word_line": FALLING[::-1].copy()}
    levels[sweep][row] = level
    both_sweeps(tmp_path, **levels)
    if refused:
        with pytest.raises(CurveError, match=rf"{sweep}\.dat: the sweep (stops|starts) at {level:g} V"):
            write.figures(tmp_path)
    else:
        assert set(write.figures(tmp_path)) == {"write_trip_mv", "wlvm_mv"}


def test_a_missing_sweep_fails(tmp_path, capsys):
    falling = np.round(np.arange(SUPPLY, -0.0005, -0.001), 6)
    write_sweep(tmp_path / "bit_line.dat", falling, *flipping(falling, 0.65))
    assert write.main([str(tmp_path)]) == 2
    assert "word_line.dat: no such file" in capsys.readouterr().err


def test_a_folder_without_sweeps_prints_no_figures(tmp_path, capsys):
    assert write.main([str(tmp_path)]) == 2
    printed = capsys.readouterr()
    assert "_mv" not in printed.out
    assert "balanced cell" in printed.err


# the bench itself

def run_bench(folder, deck=None):
    deck = deck or (ROOT / "benches" / "write.sp").read_text()
    output = spice.run(spice.standalone(deck, "tt", 27, ROOT / "cells"), folder)
    return output, write.figures(folder)


def test_a_bench_without_its_nodeset_prints_no_figures(tmp_path):
    deck = (ROOT / "benches" / "write.sp").read_text()
    assert ".nodeset" in deck
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".nodeset"))
    output = spice.run(spice.standalone(deck, "tt", 27, ROOT / "cells"), tmp_path)
    state = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("state_mv")]
    assert state and state[0] < 900
    with pytest.raises(CurveError, match="balanced cell"):
        write.figures(tmp_path)


def test_a_transient_write_agrees_with_the_bench(tmp_path):
    # second simulation of the write trip, 20 mV either side of it, at tt_room on the schematics
    _, figures = run_bench(tmp_path / "bench")
    trip = figures["write_trip_mv"] / 1000
    written = {}
    for name, level in (("below", trip - 0.02), ("above", trip + 0.02)):
        deck = TRANSIENT.read_text().replace(".param bit_line=0.7", f".param bit_line={level:.4f}")
        output = spice.run(spice.standalone(deck, "tt", 27, ROOT / "cells"), tmp_path / name)
        written[name] = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("written_mv")][0]
    assert written["below"] > 900
    assert written["above"] < -900
