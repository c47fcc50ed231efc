import dataclasses
import hashlib
from pathlib import Path

import pytest

from aucell import sizing
from aucell.layout import draw_column, draw_driver, rules
from aucell.layout.cell import draw_cell
from aucell.layout.rules import RULES as R
from aucell.sizing import CELL_KEYS, SizingError, bounds, default, load

ROOT = Path(__file__).resolve().parent.parent

# The signed-off cell as the generator draws it with a p-tap inside each side: width and height in nm,
# the number of boxes, and the digest of its boxes and labels. It must be taken anew when the
# cell is signed off again.
SIGNED_CELL = (4920, 1550, 85, "54ca013304ef541e9784b6c05edce979027f91e404cf73b66eda9a664ce537b0")

LARGEST = {key: bounds(key)[1] for key in CELL_KEYS}

# each cell key at either end with the others at their defaults, and three corners
POINTS = {f"{key}_{end}": {key: bounds(key)[index]} for key in CELL_KEYS for index, end in ((0, "least"), (1, "largest"))}
POINTS |= {
    "all_largest": LARGEST,
    "wn_wa_largest": {"wn": LARGEST["wn"], "wa": LARGEST["wa"]},
    "ln_la_largest": {"ln": LARGEST["ln"], "la": LARGEST["la"]},
}

# A shape either runs to the edge, where it merges with the mirrored neighbour's, or keeps half the spacing from it.
HALF_SPACING = {
    rules.NWELL: R["nwell.2a"] // 2,
    rules.DIFF: R["difftap.3"] // 2,
    rules.TAP: R["difftap.3"] // 2,
    rules.POLY: R["poly.2"] // 2,
    rules.LICON: R["licon.2"] // 2,
    rules.LI: R["li.3"] // 2,
    rules.MCON: R["ct.2"] // 2,
    rules.MET1: R["m1.2"] // 2,
    rules.VIA: R["via.2"] // 2,
    rules.MET2: R["m2.2"] // 2,
    rules.NSDM: R["nsd.1"] // 2,
    rules.PSDM: R["nsd.1"] // 2,
    rules.NPC: R["npc.2"] // 2,
}


def digest(drawing):
    boxes = [(box.layer, box.x0, box.y0, box.x1, box.y1) for box in drawing.boxes]
    labels = [(label.layer, label.text, label.x, label.y) for label in drawing.labels]
    return drawing.width, drawing.height, len(boxes), hashlib.sha256(repr((boxes, labels)).encode()).hexdigest()


def drawn_at(point):
    return draw_cell(dataclasses.replace(default(), **POINTS[point]))


@pytest.mark.parametrize("sizing", [load(ROOT / "design/sizing.toml"), default()], ids=["signed", "default"])
def test_signed_cell_is_unchanged(sizing):
    assert digest(draw_cell(sizing)) == SIGNED_CELL


@pytest.mark.parametrize("point", POINTS)
def test_cell_lies_within_its_boundary(point):
    drawing = drawn_at(point)
    width, height = drawing.width, drawing.height
    assert width % rules.GRID == 0 and height % rules.GRID == 0
    boundary = [box for box in drawing.boxes if box.layer == rules.BOUNDARY]
    assert [(box.x0, box.y0, box.x1, box.y1) for box in boundary] == [(0, 0, width, height)]
    outside = [box for box in drawing.boxes if box.x0 < 0 or box.y0 < 0 or box.x1 > width or box.y1 > height]
    assert not outside, f"{len(outside)} boxes of {width} x {height} nm lie outside it, first {outside[0]}"


@pytest.mark.parametrize("point", POINTS)
def test_cell_keeps_half_spacing_from_its_edges(point):
    drawing = drawn_at(point)
    near = []
    for box in drawing.boxes:
        half = HALF_SPACING.get(box.layer)
        if half is None:
            continue
        gaps = (box.x0, box.y0, drawing.width - box.x1, drawing.height - box.y1)
        near += [(box, gap) for gap in gaps if 0 < gap < half]
    assert not near, f"{len(near)} shapes lie nearer an edge than half their spacing, first {near[0]}"


PERIPHERY = sizing.DRIVER_KEYS + sizing.COLUMN_KEYS


@pytest.mark.parametrize("key", PERIPHERY)
@pytest.mark.parametrize("end", [0, 1])
def test_periphery_at_each_bound_is_drawn_inside_its_boundary_or_refused(key, end):
    value = sizing.bounds(key)[end]
    record = sizing.check(dataclasses.replace(sizing.default(), **{key: value}).as_dict())
    draw = draw_driver if key in sizing.DRIVER_KEYS else draw_column
    try:
        drawing = draw(record)
    except SizingError as error:
        assert key in str(error) and "\n" not in str(error)
        return
    for box in drawing.boxes:
        assert 0 <= box.x0 < box.x1 <= drawing.width, (box.layer, box.x0, box.x1)
        assert 0 <= box.y0 < box.y1 <= drawing.height, (box.layer, box.y0, box.y1)
