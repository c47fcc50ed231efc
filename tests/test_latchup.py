import math
from pathlib import Path

import gdstk
import pytest

from aucell import cli, gds, latchup, sizing
from aucell.layout import rules, write_all

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["sram6t_cell", "sram6t_tile2x2", "sram6t_column16", "sram6t_wldrv", "sram6t_colckt"]
CASES = ROOT / "tests/cases/latchup"

# A reported distance lies at or above the true one, and above it by at most 1 nm, the disk's shortfall and
# the margins for the grid.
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


def well(x0, y0, x1, y1):
    return [(rules.NWELL, x0, y0, x1, y1)]


# The two kinds, each as its transistor, its tap and the other kind's pair, which keeps the other rule met.
# The p-diffusions and their n-tap share one n-well, as in a real block, since a path to an n-tap must stay inside it.
KINDS = {
    "n": (n_transistor, p_tap, p_transistor(0, -20, 1, -19) + n_tap(2, -20, 2.5, -19) + well(-1, -21, 4, -18)),
    "p": (p_transistor, n_tap, n_transistor(0, -20, 1, -19) + p_tap(2, -20, 2.5, -19) + well(-10, -2, 45, 3)),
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


def test_in_open_field_the_distance_to_a_tap_corner_is_straight(tmp_path):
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


# paths around a well

# An n-well wall from x = 0 to 1 um that ends at y = 0 and runs 40 um down, with a p-tap to its left
# and an n-diffusion to its right, whose far corner lies at (1 + 5u, -12u).
WALL = well(0, -40, 1, 0)
WALL_TAP = p_tap(-1, -1.7, -0.5, -1.2)


def wall_diffusion(scale):
    x, y = 1 + 5 * scale, -12 * scale
    return n_transistor(round(x - 0.5, 3), round(y, 3), round(x, 3), round(y + 0.5, 3))


@pytest.mark.parametrize("scale, length, met", [
    # 1.3 um from the tap's corner (-0.5, -1.2) up to the wall's corner (0, 0), as 0.5 across and 1.2 up,
    # then 1.0 um across the wall's end to (1, 0), and 13u down to the far corner, 12.74 um at u = 0.98.
    (0.98, 1.3 + 1.0 + 12.74, False),
    (0.975, 1.3 + 1.0 + 12.675, True),
])
def test_a_path_goes_around_the_end_of_a_well(scale, length, met, tmp_path, capsys):
    path = draw(tmp_path, WALL, WALL_TAP, wall_diffusion(scale), KINDS["n"][2])
    found = result(path, "n")
    assert found.met is met
    assert near(found.distance_um, length)
    assert found.place == pytest.approx((1 + 5 * scale, -12 * scale), abs=0.005)

    # A straight line from the tap's corner (-0.5, -1.7) would cross the wall and be 11.9 um long.
    assert cli.main(["check", "latchup", str(path), "block"]) == (0 if met else 1)
    assert ("LU.2 failed: the farthest n-diffusion of block lies 15.04" in capsys.readouterr().out) is not met


# An L of n-well, whose arms are 3 um wide, with its concave corner at (3, 3). The n-tap's corner (7.8, 1.6)
# lies 4.8 um right of and 1.4 um below it, 5.0 um away inside the lower arm. The p-diffusion's far corner
# (0.2, top) lies 2.8 um left of it and up the other arm.
L_WELL = well(0, 0, 20, 3) + well(0, 0, 3, 20)


@pytest.mark.parametrize("top, length, met", [
    # 2.8 across and 9.6 up is 10.0 um, so 15.0 um in all, where the rule asks for less.
    (12.6, 5.0 + 10.0, False),
    (12.59, 5.0 + math.hypot(2.8, 9.59), True),
])
def test_a_path_to_an_n_tap_turns_inside_the_well(top, length, met, tmp_path):
    path = draw(tmp_path, L_WELL, n_tap(7.8, 1.1, 8.3, 1.6), p_transistor(0.2, top - 0.5, 0.7, top))
    found = result(path, "p")
    assert found.met is met
    assert near(found.distance_um, length)
    assert found.place == pytest.approx((0.2, top), abs=0.005)
    # A straight line from the n-tap's corner would leave the well and be 13.4 um long.


@pytest.mark.parametrize("order", ["behind the wall first", "in the open first"])
def test_the_farthest_diffusion_is_the_farthest_along_its_path(order, tmp_path):
    # The n-diffusion behind a wall that ends at y = 5 is 2.5 um from the tap in a straight line, but its path
    # runs from the tap's corner (-0.5, 0.5) to the wall's corners (0, 5) and (1, 5), then down to its
    # corner (2, 0). The one in the open lies 7.0 um left of the tap.
    behind, open_field = n_transistor(1.5, 0, 2, 0.5), n_transistor(-8, 0, -6, 0.5)
    drawn = [behind, open_field] if order == "behind the wall first" else [open_field, behind]
    path = draw(tmp_path, well(0, -20, 1, 5), p_tap(-1, 0, -0.5, 0.5), *drawn, KINDS["n"][2])
    found = result(path, "n")
    assert found.diffusions == 2
    assert near(found.distance_um, math.hypot(0.5, 4.5) + 1.0 + math.hypot(1, 5))
    assert found.place == pytest.approx((2.0, 0.0), abs=0.005)


# taps that no path reaches

def test_a_p_tap_across_a_ring_of_n_well_does_not_count(tmp_path, capsys):
    # The ring is 1 um wide, and the p-tap lies 4 um from the n-diffusion inside it in a straight line.
    ring = well(-3, -3, 4, -2) + well(-3, 3, 4, 4) + well(-3, -3, -2, 4) + well(3, -3, 4, 4)
    path = draw(tmp_path, ring, n_transistor(0, 0, 1, 1), p_tap(5, 0, 5.5, 1), KINDS["n"][2])
    found = result(path, "n")
    assert not found.met
    assert found.unreached == 1
    assert found.distance_um is None

    assert cli.main(["check", "latchup", str(path), "block"]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert ("LU.2 failed: no path outside n-well leads from the n-diffusion of block at (0.500, 0.500) um "
            "to any p-tap") in printed
    row = [line.split() for line in printed if line.startswith("LU.2  n-diffusion")][0]
    assert row[-4:] == ["no", "path", "15.0", "failed"]


def test_an_n_tap_in_another_n_well_does_not_count(tmp_path, capsys):
    # The two n-wells lie 2.14 um apart, and the n-tap 2.5 um from the p-diffusion.
    path = draw(tmp_path, p_transistor(0, 0, 1, 1), n_tap(3.5, 0, 4, 1),
                n_transistor(0, -20, 1, -19), p_tap(2, -20, 2.5, -19))
    found = result(path, "p")
    assert not found.met
    assert found.unreached == 1

    assert cli.main(["check", "latchup", str(path), "block"]) == 1
    assert "LU.3 failed: no path inside n-well leads from the p-diffusion of block at (0.500, 0.500) um to any n-tap" \
        in capsys.readouterr().out.splitlines()


def test_every_diffusion_that_no_path_reaches_is_counted(tmp_path, capsys):
    # Two rings side by side, each around an n-diffusion, and the p-tap outside both.
    rings = []
    for left in (-3, 5):
        rings += well(left, -3, left + 7, -2) + well(left, 3, left + 7, 4)
        rings += well(left, -3, left + 1, 4) + well(left + 6, -3, left + 7, 4)
    path = draw(tmp_path, rings, n_transistor(8, 0, 9, 1), n_transistor(0, 0, 1, 1), p_tap(0, 6, 1, 6.5),
                KINDS["n"][2])
    found = result(path, "n")
    assert found.unreached == 2
    assert found.place == pytest.approx((0.5, 0.5), abs=0.005)

    assert cli.main(["check", "latchup", str(path), "block"]) == 1
    assert "LU.2 failed: no path outside n-well leads from the n-diffusion of block at (0.500, 0.500) um to any p-tap, " \
           "nor from 1 more" in capsys.readouterr().out.splitlines()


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
    path.write_bytes(gds.GDS_HEADER + bytes([0, 0x80]) + bytes(range(255, 0, -1)) * 4)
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
def test_an_input_that_cannot_be_judged_is_an_error(case, tmp_path, refused):
    make, message = INPUTS[case]
    path = make(tmp_path)
    with pytest.raises(latchup.LatchupError, match=message.replace("(", r"\(").replace(")", r"\)")):
        latchup.check(path, "block")

    refused(["check", "latchup", str(path), "block"], message)


# the drawn blocks of the committed sizing

@pytest.mark.parametrize("block", BLOCKS)
def test_the_drawn_blocks_keep_their_taps(block, drawn, capsys):
    assert cli.main(["check", "latchup", str(drawn / f"{block}.gds"), block]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("LU.")]
    assert [(row[0], row[-1]) for row in rows] == [("LU.2", "met"), ("LU.3", "met")]


# the 16-row column of the CR = 2 cell

def test_side_b_without_its_tap_fails_in_a_column(column_of_cells, tmp_path):
    # Side B's n-diffusions lie between two n-well stripes 24.8 um long and reach a p-tap only around their ends.
    # The top corner of side B's strip in row 7, (5.185, 12.245), runs 1.22 um left and 12.245 um down to the
    # stripe's corner (3.965, 0), 2.17 um along its end to (1.795, 0), and to the p-tap's corner (0.305, 0.14).
    path = column_of_cells(tmp_path, CASES / "cr2_00_without_side_b_tap.txt")
    n_result, p_result = latchup.check(path, "sram6t_column16")
    assert not n_result.met
    assert near(n_result.distance_um, math.hypot(1.22, 12.245) + 2.17 + math.hypot(1.49, 0.14))
    assert n_result.place == pytest.approx((5.185, 12.245), abs=0.005)
    assert p_result.met


def test_the_column_of_the_cr2_cell_keeps_its_taps(tmp_path, capsys):
    write_all(sizing.load(ROOT / "tests/cases/sizing/cr2_00.toml"), tmp_path)
    assert cli.main(["check", "latchup", str(tmp_path / "sram6t_column16.gds"), "sram6t_column16"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("LU.")]
    assert [(row[0], row[-1]) for row in rows] == [("LU.2", "met"), ("LU.3", "met")]
