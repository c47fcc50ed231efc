import dataclasses
import json
import subprocess
import re
import sys
from pathlib import Path

import gdstk
import pytest

from aucell import netlist
from aucell.layout import rules, write_all
from aucell.layout.cell import draw_cell
from aucell.layout.column import draw_column
from aucell.layout.driver import draw_driver
from aucell.sizing import SizingError, dump, load, starting

ROOT = Path(__file__).resolve().parent.parent

SIZINGS = {
    "starting": starting(),
    "cr2": dataclasses.replace(starting(), wn=0.84),
    "long": dataclasses.replace(starting(), wp=0.63, lp=0.2, la=0.18, ln=0.17),
    "wide_access": dataclasses.replace(starting(), wa=0.5),
}

DRIVER_SIZINGS = {
    "signed": load(ROOT / "design/sizing.toml"),
    "minimum": starting(),
    "short_assist": dataclasses.replace(starting(), wpu=0.84, lmas=0.40),
}

SIGNED = load(ROOT / "design/sizing.toml")

COLUMN_SIZINGS = {
    "signed": SIGNED,
    "long_precharge": dataclasses.replace(SIGNED, lpc=0.30),
    "wide_precharge": dataclasses.replace(SIGNED, wpc=1.26),
    "unequal_write": dataclasses.replace(SIGNED, wwd=0.63),
    "long_write": dataclasses.replace(SIGNED, lwe=0.25, lwd=0.25),
    "wide_equaliser": dataclasses.replace(SIGNED, weq=0.84, leq=0.20),
}

METALS = {rules.LI_LABEL: rules.LI, rules.MET1_LABEL: rules.MET1, rules.MET2_LABEL: rules.MET2}


def ports(subckt_text, name):
    return re.search(rf"^\.subckt {name} (.*)$", subckt_text, re.M)[1].split()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    write_all(load(ROOT / "design/sizing.toml"), folder)
    return {path.stem: gdstk.read_gds(path) for path in folder.glob("*.gds")}


def polygons(library, name, layer):
    top = next(cell for cell in library.top_level() if cell.name == name)
    return [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == layer]


@pytest.mark.parametrize("case", SIZINGS)
def test_bounding_box_is_the_pitch(case, tmp_path):
    drawing = draw_cell(SIZINGS[case])
    write_all(SIZINGS[case], tmp_path)
    cell = gdstk.read_gds(tmp_path / "sram6t_cell.gds").top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (round(x0 * 1000), round(y0 * 1000)) == (0, 0)
    assert (round(x1 * 1000), round(y1 * 1000)) == (drawing.width, drawing.height)
    assert drawing.width % rules.GRID == 0 and drawing.height % rules.GRID == 0
    boundary = [box for box in drawing.boxes if box.layer == rules.BOUNDARY]
    assert [(box.x0, box.y0, box.x1, box.y1) for box in boundary] == [(0, 0, drawing.width, drawing.height)]


def test_pitch_follows_the_sizing():
    base, wide = draw_cell(SIZINGS["starting"]), draw_cell(SIZINGS["cr2"])
    assert wide.width == base.width + 2 * 420
    assert wide.height == base.height


@pytest.mark.parametrize("name, schematic", [("sram6t_cell", netlist.cell), ("sram6t_tile2x2", netlist.tile2x2),
                                             ("sram6t_wldrv", netlist.wldrv), ("sram6t_colckt", netlist.colckt),
                                             ("sram6t_array16x16", netlist.array16x16)])
def test_every_port_is_labelled_on_metal(built, name, schematic):
    library = built[name]
    top = next(cell for cell in library.top_level() if cell.name == name)
    found = set()
    for label in top.labels:
        metal = METALS.get((label.layer, label.texttype))
        assert metal, f"label {label.text} on {label.layer}/{label.texttype} is not on a metal label layer"
        under = [polygon for polygon in polygons(library, name, metal) if polygon.contain(label.origin)]
        assert under, f"label {label.text} at {label.origin} has no metal under it"
        found.add(label.text)
    assert found == set(ports(schematic(starting()), name))


def rounded(polygon):
    return tuple(sorted((round(x * 1000), round(y * 1000)) for x, y in polygon.points))


def test_tile_is_mirrored_in_both_directions(built):
    drawing = draw_cell(starting())
    width, height = drawing.width, drawing.height
    library = built["sram6t_tile2x2"]
    top = next(cell for cell in library.top_level() if cell.name == "sram6t_tile2x2")
    assert [round(value * 1000) for corner in top.bounding_box() for value in corner] == [0, 0, 2 * width, 2 * height]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), set()).add(rounded(polygon))
    for layer, drawn in shapes.items():
        if layer == rules.BOUNDARY:
            continue
        across = {tuple(sorted((2 * width - x, y) for x, y in shape)) for shape in drawn}
        up = {tuple(sorted((x, 2 * height - y) for x, y in shape)) for shape in drawn}
        assert across == drawn, f"layer {layer} is not mirrored about the middle column line"
        assert up == drawn, f"layer {layer} is not mirrored about the middle row line"


def test_tile_quarters_are_the_cell(built):
    drawing = draw_cell(starting())
    library = built["sram6t_tile2x2"]
    top = next(cell for cell in library.top_level() if cell.name == "sram6t_tile2x2")
    cell = {(box.layer, box.x0, box.y0, box.x1, box.y1) for box in drawing.boxes if box.layer != rules.BOUNDARY}
    quarter = set()
    for polygon in top.get_polygons():
        points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        if max(xs) <= drawing.width and max(ys) <= drawing.height and (polygon.layer, polygon.datatype) != rules.BOUNDARY:
            quarter.add(((polygon.layer, polygon.datatype), min(xs), min(ys), max(xs), max(ys)))
    assert quarter == cell


@pytest.mark.parametrize("case", DRIVER_SIZINGS)
def test_driver_is_one_row_high(case, tmp_path):
    sizing = DRIVER_SIZINGS[case]
    drawing = draw_driver(sizing)
    write_all(sizing, tmp_path)
    driver = gdstk.read_gds(tmp_path / "sram6t_wldrv.gds").top_level()[0]
    assert drawing.height == draw_cell(sizing).height
    assert [round(value * 1000) for corner in driver.bounding_box() for value in corner] == [0, 0, drawing.width, drawing.height]
    assert drawing.width % rules.GRID == 0
    boundary = [box for box in drawing.boxes if box.layer == rules.BOUNDARY]
    assert [(box.x0, box.y0, box.x1, box.y1) for box in boundary] == [(0, 0, drawing.width, drawing.height)]


@pytest.mark.parametrize("case", DRIVER_SIZINGS)
def test_word_line_leaves_at_the_cell_height(case):
    sizing = DRIVER_SIZINGS[case]
    driver, cell = draw_driver(sizing), draw_cell(sizing)
    cell_word_line = {(box.y0, box.y1) for box in cell.boxes
                      if box.layer == rules.MET1 and box.x0 == 0 and box.x1 == cell.width}
    at_right_edge = [box for box in driver.boxes if box.x1 >= driver.width and box.layer != rules.BOUNDARY]
    assert len(cell_word_line) == 1
    assert [(box.layer, box.y0, box.y1) for box in at_right_edge] == [(rules.MET1, *cell_word_line.pop())]
    labels = [label for label in driver.labels if label.text == "WL"]
    assert [label.layer for label in labels] == [rules.MET1_LABEL]
    assert at_right_edge[0].x0 <= labels[0].x and at_right_edge[0].y0 <= labels[0].y <= at_right_edge[0].y1


def test_driver_refuses_what_does_not_fit_the_row(tmp_path):
    too_wide = dataclasses.replace(starting(), wmas=0.84)
    with pytest.raises(SizingError, match="wmas = 0.84"):
        draw_driver(too_wide)
    with pytest.raises(SizingError):
        write_all(too_wide, tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


# Another sizing is judged as the project judges a variant: drawn by aucell draw into a folder of
# its own, then signoff run on that folder. Each run reports into its own folder too, so that
# two test sessions never share one. Each case reads one block, and the layouts of the other
# blocks are removed before the run, so that signoff spends no time on them. Their items then
# fail on the missing layout, and no case reads them.
VARIANT_CHECKS = ("drc", "lvs", "pex")


def judged(sizing, variant, folder, block):
    dump(sizing, folder / "sizing.toml")
    drawn = subprocess.run([sys.executable, "-m", "aucell.cli", "draw", "--sizing", str(folder / "sizing.toml"),
                            "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert drawn.returncode == 0, drawn.stderr
    for layout in (folder / "gds").glob("*.gds"):
        if layout.stem != block:
            layout.unlink()
    run = subprocess.run(["signoff", "run", "signoff/sram6t.toml", "--only", ",".join(VARIANT_CHECKS),
                          "-D", f"variant=-{variant}", "-D", f"build={folder}", "-D", f"schematics={folder / 'cells'}",
                          "--out", str(folder / "signoff")],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    report = folder / "signoff/report.json"
    assert report.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    return json.loads(report.read_text())


def misses(report, cell):
    """What of one cell did not pass in the variant's checks. An item left open by a pending row is a miss too."""
    found = []
    for check in VARIANT_CHECKS:
        items = [item for item in report["checks"][check]["items"] if item["name"].split("/")[0] == cell]
        if not items:
            found.append(f"{check}: signoff judged nothing of {cell}")
        found += [f"{check} {item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
    return found


@pytest.mark.parametrize("case", [case for case in SIZINGS if case != "starting"])
def test_cell_variant_is_clean_in_signoff(case, tmp_path):
    found = misses(judged(SIZINGS[case], case, tmp_path, "sram6t_cell"), "sram6t_cell")
    assert not found, "\n".join(found)


@pytest.mark.parametrize("case", COLUMN_SIZINGS)
def test_column_circuit_is_the_cell_width(case, tmp_path):
    sizing = COLUMN_SIZINGS[case]
    drawing = draw_column(sizing)
    write_all(sizing, tmp_path)
    column = gdstk.read_gds(tmp_path / "sram6t_colckt.gds").top_level()[0]
    assert drawing.width == draw_cell(sizing).width
    assert [round(value * 1000) for corner in column.bounding_box() for value in corner] == [0, 0, drawing.width, drawing.height]
    assert drawing.height % rules.GRID == 0
    boundary = [box for box in drawing.boxes if box.layer == rules.BOUNDARY]
    assert [(box.x0, box.y0, box.x1, box.y1) for box in boundary] == [(0, 0, drawing.width, drawing.height)]


@pytest.mark.parametrize("case", COLUMN_SIZINGS)
def test_bit_lines_and_rails_meet_the_cell(case):
    sizing = COLUMN_SIZINGS[case]
    column, cell = draw_column(sizing), draw_cell(sizing)
    at_lower_edge = {(box.x0, box.x1) for box in cell.boxes if box.layer == rules.MET2 and box.y0 == 0}
    at_upper_edge = {(box.x0, box.x1) for box in column.boxes if box.layer == rules.MET2 and box.y1 == column.height}
    assert len(at_lower_edge) == 5
    assert at_upper_edge == at_lower_edge


def test_column_circuit_refuses_what_does_not_fit_the_pitch(tmp_path):
    with pytest.raises(SizingError, match="lpc = 0.685"):
        draw_column(dataclasses.replace(SIGNED, lpc=0.685))
    with pytest.raises(SizingError, match="lwe = 0.5 um and lwd = 0.5"):
        write_all(dataclasses.replace(SIGNED, lwe=0.5, lwd=0.5), tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("case", [case for case in COLUMN_SIZINGS if case != "signed"])
def test_column_circuit_variant_is_clean_in_signoff(case, tmp_path):
    found = misses(judged(COLUMN_SIZINGS[case], case, tmp_path, "sram6t_colckt"), "sram6t_colckt")
    assert not found, "\n".join(found)


# Before side B had a p-tap of its own, a pull-up 40 nm wider than the signed-off one failed LU.2
# in the 16-row column (case column_lu2_side_b).
def test_column_of_16_cells_with_a_wider_pull_up_keeps_its_latch_up_taps(tmp_path):
    found = misses(judged(dataclasses.replace(SIGNED, wp=0.46), "wide_pull_up", tmp_path, "sram6t_column16"),
                   "sram6t_column16")
    assert not found, "\n".join(found)
