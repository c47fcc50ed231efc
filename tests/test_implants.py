import re
from pathlib import Path

import gdstk
import pytest

from aucell import cli, implants, sizing
from aucell.layout import rules, write_all

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["sram6t_cell", "sram6t_tile2x2", "sram6t_column16", "sram6t_wldrv", "sram6t_colckt", "sram6t_array16x16"]
SIZINGS = sorted(path.stem for path in (ROOT / "tests/cases/sizing").glob("*.toml"))
SHAPES = {"diffusion": rules.DIFF, "tap": rules.TAP}
IMPLANTS = {"psdm": (implants.P_IMPLANT, 0), "nsdm": (implants.N_IMPLANT, 1)}


def draw(folder, *shapes, name="block"):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def enclosed(layer, implant, x0, y0, x1, y1, margin):
    """A shape with its implant around it by margin on every side."""
    return [(layer, x0, y0, x1, y1), (implant.layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)]


def judged(path, implant, cell="block"):
    _, index = IMPLANTS[implant]
    return implants.check(path, cell).results[index]


# limit, each implant on diffusion and on tap

@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("implant", IMPLANTS)
@pytest.mark.parametrize("margin, met", [(0.124, False), (0.125, True), (0.126, True)])
def test_an_enclosure_passes_from_the_limit_on(implant, shape, margin, met, tmp_path):
    path = draw(tmp_path, *enclosed(SHAPES[shape], IMPLANTS[implant][0], 0, 0, 1, 1, margin))
    result = judged(path, implant)
    assert result.shapes == 1
    assert result.met == met
    if not met:
        assert len(result.shorts) == 4
        assert result.least.enclosure_um == pytest.approx(margin)


def test_one_short_side_is_found_at_its_middle(tmp_path):
    # 0.125 um on three sides, and 0.1 um on the right, whose middle is (1, 0.5)
    path = draw(tmp_path, (rules.TAP, 0, 0, 1, 1), (rules.PSDM, -0.125, -0.125, 1.1, 1.125))
    result = judged(path, "psdm")
    assert [(short.enclosure_um, short.place) for short in result.shorts] == [(0.1, (1.0, 0.5))]


def test_a_tap_on_the_edge_of_its_implant_has_none(tmp_path):
    # the cell's p-tap as it was drawn up to commit 0506ebf, on the left edge of its psdm
    path = draw(tmp_path, (rules.TAP, 0, 0.14, 0.305, 0.55), (rules.PSDM, 0, 0, 0.43, 0.675))
    result = judged(path, "psdm")
    assert [(short.enclosure_um, short.place) for short in result.shorts] == [(0.0, (0.0, 0.345))]


def test_a_part_outside_the_implant_fails(tmp_path):
    path = draw(tmp_path, (rules.DIFF, 0, 0, 1, 1), (rules.NSDM, -0.125, -0.125, 0.5, 1.125))
    result = judged(path, "nsdm")
    assert not result.met
    assert result.least.enclosure_um is None
    assert result.least.place == (0.75, 0.5)


def test_a_shape_under_no_implant_fails(tmp_path, capsys):
    path = draw(tmp_path, *enclosed(rules.TAP, implants.P_IMPLANT, 0, 0, 1, 1, 0.125), (rules.DIFF, 3, 0, 4, 1))
    report = implants.check(path, "block")
    assert all(result.met for result in report.results)
    assert report.bare == [(3.5, 0.5)]
    assert cli.main(["check", "implants", str(path), "block"]) == 1
    assert "block has diffusion or tap under no implant at (3.500, 0.500) um" in capsys.readouterr().out


# the least of two, in both orders

@pytest.mark.parametrize("order", ["narrow left", "narrow right"])
def test_the_least_enclosure_is_reported_in_either_order(order, tmp_path):
    narrow = enclosed(rules.TAP, implants.P_IMPLANT, 0, 0, 1, 1, 0.05)
    wide = enclosed(rules.TAP, implants.P_IMPLANT, 5, 0, 6, 1, 0.1)
    if order == "narrow right":
        narrow = [(layer, x0 + 5, y0, x1 + 5, y1) for layer, x0, y0, x1, y1 in narrow]
        wide = [(layer, x0 - 5, y0, x1 - 5, y1) for layer, x0, y0, x1, y1 in wide]
    result = judged(draw(tmp_path, *narrow, *wide), "psdm")
    assert len(result.shorts) == 8
    assert result.least.enclosure_um == pytest.approx(0.05)
    assert result.least.place[0] in ((0.0, 0.5, 1.0) if order == "narrow left" else (5.0, 5.5, 6.0))


@pytest.mark.parametrize("order", ["outside left", "outside right"])
def test_a_part_outside_comes_before_any_enclosure(order, tmp_path):
    short = enclosed(rules.DIFF, implants.N_IMPLANT, 0, 0, 1, 1, 0.05)
    outside = [(rules.DIFF, 5, 0, 6, 1), (rules.NSDM, 4.875, -0.125, 5.5, 1.125)]
    if order == "outside left":
        short = [(layer, x0 + 5, y0, x1 + 5, y1) for layer, x0, y0, x1, y1 in short]
        outside = [(layer, x0 - 5, y0, x1 - 5, y1) for layer, x0, y0, x1, y1 in outside]
    result = judged(draw(tmp_path, *short, *outside), "nsdm")
    assert result.least.enclosure_um is None
    assert result.least.place == ((0.75, 0.5) if order == "outside left" else (5.75, 0.5))


# the command

def test_the_command_prints_a_row_for_each_rule_and_a_line_for_each_failure(tmp_path, capsys):
    path = draw(tmp_path, *enclosed(rules.TAP, implants.P_IMPLANT, 0, 0, 1, 1, 0.1),
                *enclosed(rules.DIFF, implants.N_IMPLANT, 3, 0, 4, 1, 0.125))
    assert cli.main(["check", "implants", str(path), "block"]) == 1
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines() if re.match(r"[np]sd\.5a +[np]sdm ", line)]
    assert rows == [["psd.5a", "psdm", "1", "4", "0.100", "(0.000,", "0.500)", "failed"],
                    ["nsd.5a", "nsdm", "1", "0", "-", "-", "met"]]
    assert ("psd.5a failed: block has 4 diffusion or tap edges that psdm encloses by less than 0.125 um, "
            "and the least is 0.100 um at (0.000, 0.500) um") in out


def test_the_command_passes_a_clean_block(tmp_path, capsys):
    path = draw(tmp_path, *enclosed(rules.TAP, implants.P_IMPLANT, 0, 0, 1, 1, 0.125))
    assert cli.main(["check", "implants", str(path), "block"]) == 0
    assert "failed" not in capsys.readouterr().out


# inputs that cannot be judged
# The reading of the file is aucell.gds, whose every case the latch-up tests hold.

def garbled(folder):
    # a real GDS cut short in its first cell
    path = draw(folder, *enclosed(rules.TAP, implants.P_IMPLANT, 0, 0, 1, 1, 0.125))
    path.write_bytes(path.read_bytes()[:200])
    return path


INPUTS = {
    "missing": (lambda folder: folder / "block.gds", "does not exist"),
    "garbled": (garbled, "cannot be read"),
    "other cell name": (lambda folder: draw(folder, (rules.TAP, 0, 0, 1, 1), name="sram6t_other"),
                        "holds no cell block (its cells: sram6t_other)"),
    "no diffusion or tap": (lambda folder: draw(folder, (rules.PSDM, 0, 0, 1, 1)), "holds no diffusion or tap"),
}


@pytest.mark.parametrize("case", INPUTS)
def test_an_input_that_cannot_be_judged_is_an_error(case, tmp_path, refused):
    make, message = INPUTS[case]
    path = make(tmp_path)
    with pytest.raises(implants.ImplantError, match=re.escape(message)):
        implants.check(path, "block")

    refused(["check", "implants", str(path), "block"], message)


# the cell as drawn at commit 0506ebf, against a KLayout report of the same commit

def report_lines():
    lines = (ROOT / "tests/fixtures/implants/klayout_psd_0506ebf.txt").read_text().splitlines()
    found = {}
    for line in lines[1:]:
        match = re.match(r"sram6t:drc:(\w+)/psd\.5a: KLayout: (\d+) of .* at (.*?)(?: and \d+ more)?$", line)
        assert match, line
        places = [tuple(float(value) for value in pair.split(", ")) for pair in re.findall(r"\(([^)]*)\)", match[3])]
        found[match[1]] = (int(match[2]), places)
    return found


@pytest.mark.parametrize("block", ["sram6t_cell", "sram6t_tile2x2", "sram6t_column16"])
def test_the_cell_of_0506ebf_fails_where_klayout_found_it(block, column_of_cells, tmp_path):
    count, places = report_lines()[block]
    path = column_of_cells(tmp_path, ROOT / "tests/cases/implants/cell_0506ebf.txt")
    result = implants.check(path, block).results[0]
    assert len(result.shorts) == count
    assert {short.enclosure_um for short in result.shorts} == {0.0}
    assert set(places) <= {short.place for short in result.shorts}


# the drawn blocks

@pytest.mark.parametrize("block", BLOCKS)
def test_the_drawn_blocks_enclose_every_diffusion_and_tap(block, drawn, capsys):
    assert cli.main(["check", "implants", str(drawn / f"{block}.gds"), block]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if re.match(r"[np]sd\.5a +[np]sdm ", line)]
    assert [(row[0], row[3], row[-1]) for row in rows] == [("psd.5a", "0", "met"), ("nsd.5a", "0", "met")]


@pytest.mark.parametrize("case", SIZINGS)
def test_every_sizing_of_the_cases_encloses_its_shapes(case, tmp_path):
    write_all(sizing.load(ROOT / f"tests/cases/sizing/{case}.toml"), tmp_path)
    for block in BLOCKS:
        report = implants.check(tmp_path / f"{block}.gds", block)
        assert all(result.met for result in report.results), implants.failures(block, report)
        assert not report.bare
