"""Writes the boxes of a sizing's cell drawing, one per line, for the latch-up tests."""
import sys

from aucell import sizing
from aucell.layout.cell import draw_cell

drawing = draw_cell(sizing.load(sys.argv[1]))
print(f"# sram6t_cell of {sys.argv[1]}, as aucell.layout.cell.draw_cell drew it, written by tests/cases/latchup/cell_boxes.py")
print(f"# width height (nm): {drawing.width} {drawing.height}")
print("# layer datatype x0 y0 x1 y1 (nm)")
for box in drawing.boxes:
    print(box.layer[0], box.layer[1], box.x0, box.y0, box.x1, box.y1)
