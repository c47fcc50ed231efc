# The floor plan of doc/array.rst, drawn to scale from the array that aucell.layout draws from
# design/sizing.toml, with its instances, its own rails and bridges, and its port labels.

import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

import palette_png
from aucell import layout, sizing
from aucell.layout import array, rules
from aucell.netlist import ARRAY, ARRAY_COLUMNS, ARRAY_ROWS

SIZING = Path("design/sizing.toml")
DPI = 100

DRIVER_COLOUR = "#f6d7a7"
CELL_COLOUR = "#cfe2f3"
COLUMN_COLOUR = "#d9ead3"
VDD_COLOUR = "tab:red"
VDDC_COLOUR = "tab:purple"
VSS_COLOUR = "tab:green"
METAL1_COLOUR = "tab:blue"
TEXT = {"fontsize": 7}


def drawn(path: Path):
    """The array as aucell draw builds it, with its plan and the drawings of its blocks."""
    values = sizing.load(path)
    cell, driver, column = layout.draw_cell(values), layout.draw_driver(values), layout.draw_column(values)
    cell_gds = layout._gds_cell(cell)
    top = layout.array16x16(cell, driver, column, layout.column16(cell, layout.tile2x2(cell, cell_gds)),
                            layout._gds_cell(driver), layout._gds_cell(column))
    return top, array.plan(cell, driver, column), driver, column


def um(value_nm: int) -> float:
    return value_nm / 1000


def boxes(top, layer) -> list[tuple[float, float, float, float]]:
    """The array's own shapes on a layer, not those of its instances, in um."""
    found = []
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def rectangle(axes, x0, y0, x1, y1, **style):
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, **style))


def label_at(top, text: str) -> tuple[float, float]:
    for label in top.labels:
        if label.text == text:
            return tuple(label.origin)
    raise SystemExit(f"array_plan.py: the array has no label {text}")


def draw(top, plan: array.Plan, driver, column) -> Figure:
    width, height = um(plan.width), um(plan.height)
    cells_x, cells_y = um(plan.cells_x), um(plan.cells_y)
    row, pitch = um(plan.row_height), um(plan.cell_width)
    column_top = um(plan.column_height)

    # The axes fill the figure, so that the plan keeps its scale without a margin of its own.
    left, right, low, high = -15.0, width + 31.0, -4.5, height + 7.0
    figure = Figure(figsize=(10.0, 10.0 * (high - low) / (right - left)), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_aspect("equal")
    axes.set_axis_off()
    axes.set_xlim(left, right)
    axes.set_ylim(low, high)

    # instances
    outline = {"edgecolor": "black", "linewidth": 0.5}
    for reference in top.references:
        x, y = reference.origin
        if reference.cell.name == driver.name:
            bottom = y - row if reference.x_reflection else y
            rectangle(axes, 0, bottom, um(driver.width), bottom + row, facecolor=DRIVER_COLOUR, **outline)
        elif reference.cell.name == column.name:
            start = x - pitch if reference.rotation else x
            rectangle(axes, start, 0, start + pitch, column_top, facecolor=COLUMN_COLOUR, **outline)
    for index in range(ARRAY_COLUMNS):
        for number in range(ARRAY_ROWS):
            x0, y0 = um(plan.column_x(index, 0)), um(plan.row_y(number, 0))
            x1, y1 = um(plan.column_x(index, plan.cell_width)), um(plan.row_y(number, plan.row_height))
            rectangle(axes, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), facecolor=CELL_COLOUR,
                      edgecolor="grey", linewidth=0.3)
    rectangle(axes, 0, 0, width, height, fill=False, edgecolor="black", linewidth=1)

    # the drivers' lines, from the driver's own places
    for name, colour in (("VDD", VDD_COLOUR), ("VSS", VSS_COLOUR), ("RA", "black")):
        x = um(driver.places[name])
        axes.plot([x, x], [cells_y, height], color=colour, linewidth=0.8)
        axes.text(x, height + 0.3, name, rotation=90, ha="center", va="bottom", color=colour, fontsize=6)

    # the array's own metal: word-line bridges, the break's rails and the lines through it
    rails = sorted((box for box in boxes(top, rules.MET1) if box[3] > column_top and box[1] < cells_y),
                   key=lambda box: box[1])
    if len(rails) != 2:
        raise SystemExit(f"array_plan.py: {len(rails)} met1 rails in the supply break, not 2")
    for box, colour in zip(rails, (VDD_COLOUR, VDDC_COLOUR)):
        rectangle(axes, *box, facecolor=colour, edgecolor="none")
    for x0, y0, x1, y1 in boxes(top, rules.MET1):
        if y1 <= column_top:
            rectangle(axes, x0, y0, x1, y1, facecolor=VSS_COLOUR, edgecolor="none")
        elif y0 >= cells_y:
            rectangle(axes, x0, y0, x1, y1, facecolor=METAL1_COLOUR, edgecolor="none")
    for x0, y0, x1, y1 in boxes(top, rules.MET2):
        rectangle(axes, x0, y0, x1, y1, facecolor="dimgrey", edgecolor="none")

    # row and column numbers
    for index in range(ARRAY_COLUMNS):
        axes.text(cells_x + (index + 0.5) * pitch, height + 0.3, str(index), ha="center", va="bottom", **TEXT)
    for number in range(ARRAY_ROWS):
        axes.text(width + 0.4, cells_y + (number + 0.5) * row, str(number), ha="left", va="center", **TEXT)
    axes.text(cells_x + ARRAY_COLUMNS * pitch / 2, height + 2.0, "column c, on BL[c] and BLB[c]", ha="center",
              va="bottom", **TEXT)
    axes.text(width + 2.4, cells_y + ARRAY_ROWS * row / 2, "row r, on word line r", rotation=90, ha="left",
              va="center", **TEXT)

    # parts
    box = {"boxstyle": "round,pad=0.2", "facecolor": "white", "edgecolor": "none", "alpha": 0.85}
    axes.text(um(driver.width) / 2, cells_y + ARRAY_ROWS * row / 2, "sram6t_wldrv, one a row", rotation=90,
              ha="center", va="center", bbox=box, **TEXT)
    axes.text(cells_x + ARRAY_COLUMNS * pitch / 2, cells_y + ARRAY_ROWS * row / 2,
              f"{ARRAY_ROWS} x {ARRAY_COLUMNS} sram6t_cell, as {ARRAY_COLUMNS // 2} sram6t_column16", ha="center",
              va="center", bbox=box, fontsize=9)
    gap = (um(driver.width) + cells_x) / 2
    axes.annotate(f"gap of {um(array.DRIVER_GAP):.2f} um,\ncrossed by the\nword-line bridges", (gap, height),
                  xytext=(-1.0, height + 2.0), textcoords="data", ha="right", va="center",
                  arrowprops={"arrowstyle": "-", "linewidth": 0.5}, **TEXT)

    # The break and the column circuits are too low for their names, so each is named in the
    # right margin with a leader to its place.
    margin = width + 6.0
    leaders = [
        ((column_top + cells_y) / 2, f"supply break of {um(array.BREAK):.2f} um,\nwith BL[15:0] and BLB[15:0]", "black"),
        ((rails[1][1] + rails[1][3]) / 2, "VDDC rail", VDDC_COLOUR),
        ((rails[0][1] + rails[0][3]) / 2, "VDD rail", VDD_COLOUR),
        (label_at(top, "PCB")[1], "PCB", METAL1_COLOUR),
        (label_at(top, "WE")[1], "WE", METAL1_COLOUR),
        (column_top / 6, "sram6t_colckt, one a column", "black"),
    ]
    for place, (y, text, colour) in enumerate(leaders):
        axes.annotate(text, (width, y), xytext=(margin, cells_y + 0.6 - 1.3 * place - (0.6 if place else 0)), textcoords="data",
                      ha="left", va="center", color=colour,
                      arrowprops={"arrowstyle": "-", "linewidth": 0.5, "color": colour}, **TEXT)
    for name in ("PCB", "WE"):
        _, y = label_at(top, name)
        axes.plot([cells_x, width], [y, y], color=METAL1_COLOUR, linewidth=0.6)

    # ports at the lower and left edges
    for name in ("D", "DB"):
        for index in range(ARRAY_COLUMNS):
            x, _ = label_at(top, f"{name}[{index}]")
            axes.plot([x, x], [-0.7, 0], color="black", linewidth=0.6)
    axes.text(cells_x + ARRAY_COLUMNS * pitch / 2, -1.1, "D[15:0] and DB[15:0] at the lower edge, one pair a column",
              ha="center", va="top", **TEXT)
    for number in range(ARRAY_ROWS):
        _, y = label_at(top, f"SELB[{number}]")
        axes.plot([-0.7, 0], [y, y], color="black", linewidth=0.6)
    axes.text(-1.1, cells_y + ARRAY_ROWS * row / 2, "SELB[15:0] at the left edge", rotation=90, ha="right",
              va="center", **TEXT)
    axes.annotate("drivers' VSS line\nto the column\ncircuits' VSS rail", (um(driver.places["VSS"]), 0.7),
                  xytext=(-1.1, 1.5), textcoords="data", ha="right", va="center", color=VSS_COLOUR,
                  arrowprops={"arrowstyle": "-", "linewidth": 0.5, "color": VSS_COLOUR}, **TEXT)

    axes.text(width / 2, high - 0.5, f"{ARRAY} floor plan, {width:.2f} um x {height:.2f} um, to scale",
              ha="center", va="top", fontsize=9)
    axes.text(right - 0.3, low + 0.2, f"drawn by scripts/array_plan.py from {SIZING}", ha="right", va="bottom",
              fontsize=6, color="grey")
    return figure


def main(argv) -> int:
    if len(argv) != 1:
        print("usage: array_plan.py OUT_PNG", file=sys.stderr)
        return 2
    out = Path(argv[0])
    try:
        figure = draw(*drawn(SIZING))
        print(f"wrote {palette_png.save(figure, out, DPI, 'scripts/array_plan.py')}")
    except (sizing.SizingError, ValueError, OSError) as error:
        print(f"array_plan.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
