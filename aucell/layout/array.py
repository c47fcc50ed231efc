import dataclasses
import math

import gdstk

from aucell.netlist import ARRAY, bus
from aucell.netlist import ARRAY_COLUMNS as COLUMNS
from aucell.netlist import ARRAY_ROWS as ROWS

from . import rules
from .rules import RULES as R

COLUMN16_COLUMNS = 2

# Only the word lines cross the gap between the drivers and the cells, each on a met1 bridge of
# the array's own. The gap keeps both blocks' edges as they are judged alone.
DRIVER_GAP = 2 * R["m1.2"]

# The supply break between the column circuits and row 0 holds a VDD rail and a VDDC rail in met1,
# and its height keeps the column circuits' n-well nwell.2a from the cells'.
RAIL = R["via.1a"] + 2 * R["via.5a"]
RAIL_CLEARANCE = 300
BREAK = max(R["nwell.2a"], 3 * RAIL_CLEARANCE + 2 * RAIL) // rules.GRID * rules.GRID


@dataclasses.dataclass(frozen=True)
class Plan:
    """Where the parts of the array lie, in nm."""
    driver_width: int
    cell_width: int
    row_height: int
    column_height: int

    @property
    def cells_x(self) -> int:
        return self.driver_width + DRIVER_GAP

    @property
    def cells_y(self) -> int:
        return self.column_height + BREAK

    @property
    def width(self) -> int:
        return self.cells_x + COLUMNS * self.cell_width

    @property
    def height(self) -> int:
        return self.cells_y + ROWS * self.row_height

    def column_x(self, column: int, x: int) -> int:
        """A place of a cell or column circuit in its own x, in the array. Odd columns are mirrored."""
        if column % 2:
            return self.cells_x + (column + 1) * self.cell_width - x
        return self.cells_x + column * self.cell_width + x

    def row_y(self, row: int, y: int) -> int:
        """A place of a cell or driver in its own y, in the array. Odd rows are mirrored."""
        if row % 2:
            return self.cells_y + (row + 1) * self.row_height - y
        return self.cells_y + row * self.row_height + y


def plan(cell, driver, column) -> Plan:
    return Plan(driver.width, cell.width, cell.height, column.height)


def _rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000), (max(x0, x1) / 1000, max(y0, y1) / 1000),
                           layer=layer[0], datatype=layer[1])


def _label(layer, text, x, y):
    return gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1])


def _via(shapes, x, y):
    half = R["via.1a"] // 2
    shapes.append(_rectangle(rules.VIA, x - half, y - half, x + half, y + half))


def _line(drawing, x):
    """The met2 line of a drawing that runs through x."""
    lines = [box for box in drawing.boxes if box.layer == rules.MET2 and box.x0 <= x <= box.x1]
    return min(box.x0 for box in lines), max(box.x1 for box in lines)


def array16x16(cell, driver, column, column16_cell, driver_cell, column_cell) -> gdstk.Cell:
    """16 x 16 cells as eight 16-row columns, a driver left of each row and a column circuit under each column."""
    where = plan(cell, driver, column)
    array = gdstk.Cell(ARRAY)
    shapes = []

    # cells, drivers and column circuits
    for index in range(COLUMNS // COLUMN16_COLUMNS):
        array.add(gdstk.Reference(column16_cell, (where.column_x(2 * index, 0) / 1000, where.cells_y / 1000)))
    for row in range(ROWS):
        origin = (0, where.row_y(row, 0) / 1000)
        array.add(gdstk.Reference(driver_cell, origin, x_reflection=bool(row % 2)))
    for index in range(COLUMNS):
        origin = (where.column_x(index, 0) / 1000, 0)
        if index % 2:
            array.add(gdstk.Reference(column_cell, origin, rotation=math.pi, x_reflection=True))
        else:
            array.add(gdstk.Reference(column_cell, origin))

    # word-line bridges over the gap
    ends = [box for box in driver.boxes if box.layer == rules.MET1 and box.x1 >= driver.width]
    for row in range(ROWS):
        for end in ends:
            shapes.append(_rectangle(rules.MET1, driver.width - R["m1.1"], where.row_y(row, end.y0),
                                     where.cells_x + R["m1.1"], where.row_y(row, end.y1)))

    # rails of the supply break
    low = where.column_height
    vdd_rail = low + RAIL_CLEARANCE
    vddc_rail = vdd_rail + RAIL + RAIL_CLEARANCE
    via_half = R["via.1a"] // 2
    stub = via_half + R["m2.5"]
    vdd_y, vddc_y = vdd_rail + RAIL // 2, vddc_rail + RAIL // 2
    pad = via_half + R["via.4a"]
    shapes.append(_rectangle(rules.MET1, driver.places["VDD"] - pad, vdd_rail, where.width, vdd_rail + RAIL))
    shapes.append(_rectangle(rules.MET1, where.cells_x, vddc_rail, where.width, vddc_rail + RAIL))

    # The bit lines and the VSS lines run on through the break, and each VDD line stops at its rail.
    cell_lines = sorted((box.x0, box.x1) for box in cell.boxes if box.layer == rules.MET2)
    supply = _line(cell, cell.places["VDD"])
    for index in range(COLUMNS):
        for x0, x1 in cell_lines:
            left, right = where.column_x(index, x0), where.column_x(index, x1)
            if (x0, x1) == supply:
                shapes.append(_rectangle(rules.MET2, left, low, right, vdd_y + stub))
                shapes.append(_rectangle(rules.MET2, left, vddc_y - stub, right, where.cells_y))
            else:
                shapes.append(_rectangle(rules.MET2, left, low, right, where.cells_y))
        centre = where.column_x(index, cell.places["VDD"])
        _via(shapes, centre, vdd_y)
        _via(shapes, centre, vddc_y)

    # the drivers' VDD line down to its rail, and their VSS line down to the column circuits' VSS rail
    rail_low, rail_high = column.places["rail"]
    rail_y = (rail_low + rail_high) // 2
    driver_vdd = _line(driver, driver.places["VDD"])
    driver_vss = _line(driver, driver.places["VSS"])
    shapes.append(_rectangle(rules.MET2, driver_vdd[0], vdd_y - stub, driver_vdd[1], where.cells_y))
    _via(shapes, driver.places["VDD"], vdd_y)
    shapes.append(_rectangle(rules.MET2, driver_vss[0], rail_y - stub, driver_vss[1], where.cells_y))
    _via(shapes, driver.places["VSS"], rail_y)
    # The rail is as tall as the via and its pad, so the pad reaches via.5a past the via along it.
    shapes.append(_rectangle(rules.MET1, driver.places["VSS"] - via_half - R["via.5a"], rail_low, where.cells_x, rail_high))
    shapes.append(_rectangle(rules.BOUNDARY, 0, 0, where.width, where.height))
    for shape in shapes:
        array.add(shape)

    # ports
    labels = {label.text: label for label in driver.labels}
    selb = labels["SELB"]
    for row in range(ROWS):
        array.add(_label(selb.layer, bus("SELB", row), selb.x, where.row_y(row, selb.y)))
    for name in ("RA", "VDD", "VSS"):
        label = labels[name]
        array.add(_label(label.layer, name, label.x, where.row_y(0, label.y)))
    array.add(_label(rules.MET2_LABEL, "VDDC", where.column_x(0, cell.places["VDD"]), (vddc_y + where.cells_y) // 2))
    middle = low + BREAK // 2
    for index in range(COLUMNS):
        for name in ("BL", "BLB"):
            x = where.column_x(index, cell.places[name])
            array.add(_label(rules.MET2_LABEL, bus(name, index), x, middle))
        for label in column.labels:
            if label.text in ("D", "DB"):
                array.add(_label(label.layer, bus(label.text, index), where.column_x(index, label.x), label.y))
    for label in column.labels:
        if label.text in ("WE", "PCB"):
            array.add(_label(label.layer, label.text, where.column_x(0, label.x), label.y))
    return array
