import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from aucell import netlist
from aucell.layout import array, rules, write_all
from aucell.layout.cell import draw_cell
from aucell.layout.column import draw_column
from aucell.layout.driver import draw_driver
from aucell.sizing import dump, load

ROOT = Path(__file__).resolve().parent.parent
SIGNED = load(ROOT / "design/sizing.toml")
CELL, DRIVER, COLUMN = draw_cell(SIGNED), draw_driver(SIGNED), draw_column(SIGNED)
PLAN = array.plan(CELL, DRIVER, COLUMN)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    write_all(SIGNED, folder)
    library = gdstk.read_gds(folder / f"{array.ARRAY}.gds")
    return next(cell for cell in library.top_level() if cell.name == array.ARRAY)


def nm(value):
    return round(value * 1000)


def references(top, name):
    return [reference for reference in top.references if reference.cell.name == name]


def shapes(top, layer, depth=None):
    return [polygon for polygon in top.get_polygons(depth=depth) if (polygon.layer, polygon.datatype) == layer]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return nm(x0), nm(y0), nm(x1), nm(y1)


def label(top, text):
    (found,) = [each for each in top.labels if each.text == text]
    return nm(found.origin[0]), nm(found.origin[1])


# the block

def test_the_cells_take_sixteen_pitches_each_way(drawn):
    (x0, y0), (x1, y1) = drawn.bounding_box()
    assert (nm(x0), nm(y0)) == (0, 0)
    assert nm(x1) - PLAN.cells_x == 16 * CELL.width
    assert nm(y1) - PLAN.cells_y == 16 * CELL.height
    columns = sorted(nm(reference.origin[0]) for reference in references(drawn, "sram6t_column16"))
    assert columns == [PLAN.cells_x + 2 * index * CELL.width for index in range(8)]
    assert {nm(reference.origin[1]) for reference in references(drawn, "sram6t_column16")} == {PLAN.cells_y}


def test_every_driver_sits_on_its_row(drawn):
    drivers = sorted(references(drawn, "sram6t_wldrv"), key=lambda reference: reference.origin[1])
    assert len(drivers) == 16
    for row, driver in enumerate(drivers):
        mirrored = bool(row % 2)
        assert driver.x_reflection is mirrored
        bottom = PLAN.cells_y + row * CELL.height
        assert (nm(driver.origin[0]), nm(driver.origin[1])) == (0, bottom + (CELL.height if mirrored else 0))
        x, y = label(drawn, f"SELB[{row}]")
        assert bottom < y < bottom + CELL.height and x < DRIVER.width


def test_each_word_line_is_bridged_at_its_row(drawn):
    (word_line,) = [box for box in CELL.boxes if box.layer == rules.MET1 and box.x0 == 0 and box.x1 == CELL.width]
    span = (DRIVER.width - rules.RULES["m1.1"], PLAN.cells_x + rules.RULES["m1.1"])
    bridges = sorted((y0, y1) for x0, y0, x1, y1 in map(box, shapes(drawn, rules.MET1, depth=0)) if (x0, x1) == span)
    rows = [sorted((PLAN.row_y(row, word_line.y0), PLAN.row_y(row, word_line.y1))) for row in range(16)]
    assert bridges == sorted(tuple(row) for row in rows)


def test_bit_line_ports_lie_on_the_cell_lines(drawn):
    for column in range(16):
        for name in ("BL", "BLB"):
            x, y = label(drawn, f"{name}[{column}]")
            assert x == PLAN.column_x(column, CELL.places[name])
            assert PLAN.column_height < y < PLAN.cells_y


def test_the_break_keeps_the_column_circuits_n_well_from_the_cells(drawn):
    wells = [box(polygon) for polygon in shapes(drawn, rules.NWELL)]
    below = max(y1 for _, _, _, y1 in wells if y1 <= PLAN.cells_y)
    above = min(y0 for _, y0, _, _ in wells if y0 >= PLAN.column_height)
    assert below == PLAN.column_height and above == PLAN.cells_y
    assert above - below >= rules.RULES["nwell.2a"]


def test_the_cell_supply_lines_stop_short_of_the_column_circuits(drawn):
    metal2 = [box(polygon) for polygon in shapes(drawn, rules.MET2)]
    for column in range(16):
        x = PLAN.column_x(column, CELL.places["VDD"])
        on_line = sorted((y0, y1) for x0, y0, x1, y1 in metal2 if x0 <= x <= x1 and y1 > PLAN.column_height - 1
                         and y0 < PLAN.cells_y + 1)
        gaps = [upper[0] - lower[1] for lower, upper in zip(on_line, on_line[1:]) if upper[0] > lower[1]]
        assert gaps and max(gaps) >= rules.RULES["m2.2"]


def test_a_refused_driver_sizing_draws_no_array(tmp_path):
    sizing = tmp_path / "refused.toml"
    dump(dataclasses.replace(SIGNED, wmas=0.84), sizing)
    done = subprocess.run([sys.executable, "-m", "aucell.cli", "draw", "--sizing", str(sizing), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0
    assert "wmas = 0.84" in done.stderr
    assert not (tmp_path / "out").exists()


# the schematic

def test_the_schematic_holds_one_line_a_cell_and_names_every_storage_node():
    text = netlist.array16x16(SIGNED)
    body = text[text.index(f".subckt {netlist.ARRAY} "):]
    cells = re.findall(r"^X\S+ .* sram6t_cell$", body, re.M)
    assert len(cells) == 256
    assert len(re.findall(r"^X\S+ .* sram6t_wldrv$", body, re.M)) == 16
    assert len(re.findall(r"^X\S+ .* sram6t_colckt$", body, re.M)) == 16
    assert "Xr3_c5 BL[5] BLB[5] wl_r3 q_r3_c5 qb_r3_c5 VDDC VSS sram6t_cell" in body
    assert "Xdriver_r3 SELB[3] RA wl_r3 VDD VSS sram6t_wldrv" in body
    assert "Xcolumn_c5 PCB WE D[5] DB[5] BL[5] BLB[5] VDD VSS sram6t_colckt" in body
    assert not re.search(r"\bm=", text)


def test_the_schematic_keeps_vdd_and_vddc_apart():
    body = netlist.array16x16(SIGNED).split(f".subckt {netlist.ARRAY} ")[1]
    for line in body.splitlines()[1:-1]:
        nets = line.split()[1:-1]
        if line.endswith("sram6t_cell"):
            assert "VDDC" in nets and "VDD" not in nets
        else:
            assert "VDD" in nets and "VDDC" not in nets
