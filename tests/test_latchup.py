import math
from pathlib import Path

import gdstk
import pytest

from aucell import cli, latchup, sizing
from aucell.layout import rules, write_all

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["sram6t_cell", "sram6t_tile2x2", "sram6t_column16", "sram6t_wldrv", "sram6t_colckt"]

# A reported distance lies at or above the true one and at most 1 nm and the disk's shortfall above it.
ABOVE_UM = 0.002


def n_transistor(x0, y0, x1, y1):
    """An n-diffusion with a poly gate across its middle."""
    middle = (x0 + x1) / 2
    return [(rules.DIFF, x0, y0, x1, y1), (rules.POLY, middle - 0.075, y0 - 0.13, middle + 0.075, y1 + 0.13),
            (rules.NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)]


def p_transistor(x0, y0, x1, y1):
    """A p-diffusion with its gate, in an n-well of its own."""
    middle = (x0 + x1) / 2
    return [(rules.DIFF, x0, y0, x1, y1), (rules.POLY, middle - 0.075, y0 - 0.13, middle + 0.075, y1 + 0.13),
            (rules.PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125),
            (rules.NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)]


def p_tap(x0, y0, x1, y1):
    return [(rules.TAP, x0, y0, x1, y1), (rules.PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)]


def n_tap(x0, y0, x1, y1):
    return [(rules.TAP, x0, y0, x1, y1), (rules.NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125),
            (rules.NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)]


# The two kinds, each as its transistor, its tap and the other kind's pair, which keeps the other rule met.
# The p-diffusions and their n-tap also share one n-well, as in a real block.
KINDS = {
    "n": (n_transistor, p_tap, p_transistor(0, -20, 1, -19) + n_tap(2, -20, 2.5, -19)),
    "p": (p_transistor, n_tap, n_transistor(0, -20, 1, -19) + p_tap(2, -20, 2.5, -19) + [(rules.NWELL, -10, -2, 45, 3)]),
}
RULE = {"n": "LU.2", "p": "LU.3"}


def draw(folder, *groups, name="block"):
    cell = gdstk.Cell(name)
    for group in groups:
        for layer, x0, y0, x1, y1 in group:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def result(path, kind, cell="block"):
    results = latchup.check(path, cell)
    return results[0] if kind == "n" else results[1]


def near(value, true):
    return true <= value <= true + ABOVE_UM


# limit, both kinds

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("distance, met", [(14.999, True), (15.0, False), (15.001, False)])
def test_a_diffusion_passes_only_less_than_the_limit_from_its_tap(kind, distance, met, tmp_path, capsys):
    transistor, tap, other = KINDS[kind]
    path = draw(tmp_path, tap(0, 0, 0.5, 1), transistor(5, 0, 0.5 + distance, 1), other)
    found = result(path, kind)
    assert found.met is met
    assert near(found.distance_um, distance)

    assert cli.main(["check", "latchup", str(path), "block"]) == (0 if met else 1)
    printed = capsys.readouterr().out
    assert (f"{RULE[kind]} failed" in printed) is not met


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("order", ["near first", "far first"])
def test_the_farthest_of_two_diffusions_is_reported(kind, order, tmp_path):
    transistor, tap, other = KINDS[kind]
    near_one, far_one = transistor(2, 0, 5.5, 1), transistor(-8, 0, -2, 1)
    drawn = [near_one, far_one] if order == "near first" else [far_one, near_one]
    found = result(draw(tmp_path, tap(0, 0, 0.5, 1), *drawn, other), kind)
    assert found.diffusions == 2
    assert near(found.distance_um, 8.0)
    assert found.place[0] == pytest.approx(-8.0, abs=0.005)


def test_the_distance_to_a_tap_corner_is_straight_line(tmp_path):
    # The far corner (10, 9) lies 9 um right of and 8 um above the tap's corner (1, 1).
    transistor, tap, other = KINDS["n"]
    found = result(draw(tmp_path, tap(0, 0, 1, 1), transistor(6, 5, 10, 9), other), "n")
    assert found.met
    assert near(found.distance_um, math.sqrt(9 ** 2 + 8 ** 2))
    assert found.place == pytest.approx((10.0, 9.0), abs=0.005)


def test_a_far_corner_at_exactly_the_limit_fails(tmp_path):
    # 9 um across and 12 um up: 15.0 um on the diagonal, where the rule asks for less.
    transistor, tap, other = KINDS["n"]
    found = result(draw(tmp_path, tap(0, 0, 1, 1), transistor(6, 5, 10, 13), other), "n")
    assert not found.met
    assert near(found.distance_um, 15.0)


def test_the_farthest_point_may_lie_between_two_taps(tmp_path, capsys):
    # Both ends lie 0.5 um from a tap, and the middle 20.5 um from either.
    transistor, tap, other = KINDS["n"]
    path = draw(tmp_path, tap(-1, 0, -0.5, 1), tap(40.5, 0, 41, 1), transistor(0, 0, 40, 1), other)
    found = result(path, "n")
    assert not found.met
    assert near(found.distance_um, 20.5)
    assert found.place[0] == pytest.approx(20.0, abs=0.005)

    assert cli.main(["check", "latchup", str(path), "block"]) == 1
    assert "LU.2 failed: the farthest n-diffusion of block lies 20.50" in capsys.readouterr().out


def test_taps_are_found_through_the_hierarchy(tmp_path):
    leaf = gdstk.Cell("leaf")
    for layer, x0, y0, x1, y1 in p_tap(0, 0, 0.5, 1):
        leaf.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    top = gdstk.Cell("block")
    top.add(gdstk.Reference(leaf, (20, 0)))
    for layer, x0, y0, x1, y1 in n_transistor(12, 0, 15, 1) + KINDS["n"][2]:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, leaf)
    library.write_gds(tmp_path / "block.gds")

    found = result(tmp_path / "block.gds", "n")
    assert found.met
    assert near(found.distance_um, 8.0)
    assert found.taps == 1


# missing taps and diffusions

@pytest.mark.parametrize("kind", KINDS)
def test_a_block_without_a_tap_of_its_kind_fails(kind, tmp_path, capsys):
    transistor, _, other = KINDS[kind]
    path = draw(tmp_path, transistor(0, 0, 1, 1), other)
    assert cli.main(["check", "latchup", str(path), "block"]) == 1
    diffusion, tap = ("n-diffusion", "p-tap") if kind == "n" else ("p-diffusion", "n-tap")
    assert f"{RULE[kind]} failed: block has {diffusion} and no {tap}" in capsys.readouterr().out.splitlines()


def test_a_tap_under_the_wrong_implant_is_no_tap(tmp_path):
    tap = [(rules.TAP, 0, 0, 0.5, 1), (rules.NSDM, -0.125, -0.125, 0.625, 1.125)]
    found = result(draw(tmp_path, tap, n_transistor(2, 0, 3, 1), KINDS["n"][2]), "n")
    assert not found.met
    assert found.taps == 0


def test_a_block_without_a_kind_of_diffusion_has_none(tmp_path, capsys):
    path = draw(tmp_path, n_transistor(2, 0, 3, 1), p_tap(0, 0, 0.5, 1))
    assert cli.main(["check", "latchup", str(path), "block"]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("LU.3")][0]
    assert row.split()[-3:] == ["15.0", "no", "p-diffusion"]


# inputs that cannot be read

def garbled(folder):
    # a real GDS cut short in its first cell
    path = folder / "whole.gds"
    draw(folder, n_transistor(2, 0, 3, 1), p_tap(0, 0, 0.5, 1), name="whole")
    cut = folder / "block.gds"
    cut.write_bytes(path.read_bytes()[:200])
    return cut


def garbled_body(folder):
    # a GDS header followed by no valid record
    path = folder / "block.gds"
    path.write_bytes(latchup.GDS_HEADER + bytes([0, 0x80]) + bytes(range(255, 0, -1)) * 4)
    return path


def random_bytes(folder):
    path = folder / "block.gds"
    path.write_bytes(bytes(range(256)) * 4)
    return path


def empty_file(folder):
    path = folder / "block.gds"
    path.write_bytes(b"")
    return path


def empty_library(folder):
    path = folder / "block.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(path)
    return path


def empty_cell(folder):
    return draw(folder)


def missing(folder):
    return folder / "block.gds"


def other_name(folder):
    return draw(folder, n_transistor(2, 0, 3, 1), p_tap(0, 0, 0.5, 1), name="sram6t_other")


def deep_well(folder):
    return draw(folder, n_transistor(2, 0, 3, 1), p_tap(0, 0, 0.5, 1), [(latchup.DNWELL, -5, -5, 10, 5)])


INPUTS = {
    "missing": (missing, "does not exist"),
    "empty file": (empty_file, "is not a GDS file"),
    "empty library": (empty_library, "holds no cell block (its cells: none)"),
    "cell without shapes": (empty_cell, "holds no transistor diffusion"),
    "garbled": (garbled, "cannot be read"),
    "garbled body": (garbled_body, "cannot be read"),
    "random bytes": (random_bytes, "is not a GDS file"),
    "other cell name": (other_name, "holds no cell block (its cells: sram6t_other)"),
    "deep n-well": (deep_well, "deep n-well"),
}


@pytest.mark.parametrize("case", INPUTS)
def test_an_input_that_cannot_be_judged_is_an_error(case, tmp_path, capsys):
    make, message = INPUTS[case]
    path = make(tmp_path)
    assert cli.main(["check", "latchup", str(path), "block"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("aucell check latchup: ")
    assert message in printed.err


# the drawn blocks of the committed sizing

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    write_all(sizing.load(ROOT / "design/sizing.toml"), folder)
    return folder


@pytest.mark.parametrize("block", BLOCKS)
def test_the_drawn_blocks_keep_their_taps(block, drawn, capsys):
    assert cli.main(["check", "latchup", str(drawn / f"{block}.gds"), block]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("LU.")]
    assert [(row[0], row[-1]) for row in rows] == [("LU.2", "met"), ("LU.3", "met")]
