import math
from pathlib import Path

import gdstk

from . import rules
from .array import array16x16
from .cell import draw_cell
from .column import draw_column
from .driver import draw_driver

CELL = "sram6t_cell"
TILE = "sram6t_tile2x2"
COLUMN16 = "sram6t_column16"
COLUMN16_TILES = 8


def _gds_cell(drawing):
    cell = gdstk.Cell(drawing.name)
    for box in drawing.boxes:
        cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                 layer=box.layer[0], datatype=box.layer[1]))
    for label in drawing.labels:
        cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=label.layer[0], texttype=label.layer[1]))
    return cell


def tile2x2(drawing, cell):
    """Four cells mirrored in both directions: row r on WLr, column c on BLc and BLBc."""
    width, height = drawing.width / 1000, drawing.height / 1000
    tile = gdstk.Cell(TILE)
    tile.add(gdstk.Reference(cell, (0, 0)))
    tile.add(gdstk.Reference(cell, (2 * width, 0), rotation=math.pi, x_reflection=True))
    tile.add(gdstk.Reference(cell, (0, 2 * height), x_reflection=True))
    tile.add(gdstk.Reference(cell, (2 * width, 2 * height), rotation=math.pi))
    tile.add(gdstk.rectangle((0, 0), (2 * width, 2 * height), layer=rules.BOUNDARY[0], datatype=rules.BOUNDARY[1]))

    # one label on each piece of every port, in the tile's own coordinates
    places = drawing.places
    metal2, metal1 = rules.MET2_LABEL, rules.MET1_LABEL
    texts = []
    for column, mirror in ((0, False), (1, True)):
        def x(value):
            return (2 * drawing.width - value if mirror else value) / 1000
        texts += [(metal2, f"BL{column}", x(places["BL"]), height), (metal2, f"BLB{column}", x(places["BLB"]), height),
                  (metal2, "VDD", x(places["VDD"]), height)]
    for row in (0, 1):
        texts.append((metal1, f"WL{row}", places["WL"] / 1000, (2 * row + 1) * height / 2))
    for x_um in (places["VSS_left"] / 1000, width, 2 * width - places["VSS_left"] / 1000):
        texts.append((metal2, "VSS", x_um, height))
    for layer, text, x_um, y_um in texts:
        tile.add(gdstk.Label(text, (x_um, y_um), layer=layer[0], texttype=layer[1]))
    return tile


def column16(drawing, tile):
    """Eight tiles stacked without a flip: two columns of 16 rows, tile t on WL2t and WL2t+1."""
    width, height = drawing.width / 1000, drawing.height / 1000
    column = gdstk.Cell(COLUMN16)
    for index in range(COLUMN16_TILES):
        column.add(gdstk.Reference(tile, (0, 2 * index * height)))
    column.add(gdstk.rectangle((0, 0), (2 * width, 2 * COLUMN16_TILES * height),
                               layer=rules.BOUNDARY[0], datatype=rules.BOUNDARY[1]))

    # Bit lines and rails run through the column, so the lowest tile's labels name them. Each row has its own word line.
    for label in tile.labels:
        if not label.text.startswith("WL"):
            column.add(label.copy())
            continue
        row = int(label.text[2:])
        x_um, y_um = label.origin
        for index in range(COLUMN16_TILES):
            column.add(gdstk.Label(f"WL{2 * index + row}", (x_um, y_um + 2 * index * height),
                                   layer=label.layer, texttype=label.texttype))
    return column


def write_all(sizing, folder):
    # All are drawn before anything is written, so that a sizing the driver or the column circuit refuses writes nothing.
    drawing = draw_cell(sizing)
    driver = draw_driver(sizing)
    column = draw_column(sizing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = _gds_cell(drawing)
    tile = tile2x2(drawing, cell)
    column_of_16 = column16(drawing, tile)
    driver_cell, column_cell = _gds_cell(driver), _gds_cell(column)
    array = array16x16(drawing, driver, column, column_of_16, driver_cell, column_cell)
    written = []
    for top in (cell, tile, column_of_16, driver_cell, column_cell, array):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = folder / f"{top.name}.gds"
        library.write_gds(path)
        written.append(path)
    return written
