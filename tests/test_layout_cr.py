import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from aucell import netlist
from aucell.layout import rules, write_all
from aucell.layout.cell import draw_cell
from aucell.layout.rules import RULES as R
from aucell.sizing import MAX_CELL_WIDTH_UM, load

ROOT = Path(__file__).resolve().parent.parent
SIGNED = load(ROOT / "design/sizing.toml")

# CR from 1 to 2.5 in steps of 0.25 at wa = wp = 0.42 um, every length 0.15 um
SWEEP = {f"cr{cr:.2f}": dataclasses.replace(SIGNED, wn=round(0.42 * cr, 3), wa=0.42, wp=0.42,
                                            ln=0.15, lp=0.15, la=0.15)
         for cr in (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)}

# the access device wider (case D6), and each width at its largest
OTHERS = {
    "wide_access": dataclasses.replace(SWEEP["cr1.00"], wa=0.5),
    "wn_largest": dataclasses.replace(SWEEP["cr1.00"], wn=MAX_CELL_WIDTH_UM),
    "wa_largest": dataclasses.replace(SWEEP["cr1.00"], wa=MAX_CELL_WIDTH_UM),
}
ALL = SWEEP | OTHERS

METALS = {rules.LI_LABEL: rules.LI, rules.MET1_LABEL: rules.MET1, rules.MET2_LABEL: rules.MET2}


def ports(subckt_text, name):
    return re.search(rf"^\.subckt {name} (.*)$", subckt_text, re.M)[1].split()


def top_cell(path, name):
    return next(cell for cell in gdstk.read_gds(path).top_level() if cell.name == name)


def layer_boxes(drawing, layer):
    return [box for box in drawing.boxes if box.layer == layer]


def gap(first, second):
    """Gap of two boxes along the axis where they lie farthest apart, negative where they overlap.

    At a corner this is less than the straight distance, so a spacing checked on it is the stricter.
    """
    return max(first.x0 - second.x1, second.x0 - first.x1, first.y0 - second.y1, second.y0 - first.y1)


def side_a_strip(drawing):
    """The n-diffusion boxes of side A, lowest first: the leftmost diffusion in the cell."""
    diffusion = layer_boxes(drawing, rules.DIFF)
    left = min(box.x0 for box in diffusion)
    return sorted((box for box in diffusion if box.x0 == left), key=lambda box: box.y0)


def gate_over(drawing, strip_box):
    """The poly box that crosses a diffusion box from side to side."""
    gates = [box for box in layer_boxes(drawing, rules.POLY)
             if box.x0 < strip_box.x0 and box.x1 > strip_box.x1 and box.y0 < strip_box.y1 and box.y1 > strip_box.y0]
    assert len(gates) == 1, gates
    return gates[0]


def measured_jog(drawing, sizing):
    """The wider device, its overhang past its own gate and the step's gap to the other gate, from the boxes."""
    lower, upper = side_a_strip(drawing)
    assert lower.y1 == upper.y0
    pull_down, access = gate_over(drawing, lower), gate_over(drawing, upper)
    if sizing.wn > sizing.wa:
        return lower.y1, "PDA", lower.y1 - pull_down.y1, gap(access, lower)
    return upper.y0, "PGA", access.y0 - upper.y0, gap(pull_down, upper)


def assert_within_pitch(sizing, folder):
    drawing = draw_cell(sizing)
    write_all(sizing, folder)
    cell = top_cell(folder / "sram6t_cell.gds", "sram6t_cell")
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)) == (0, 0, drawing.width, drawing.height)
    assert drawing.width % rules.GRID == 0 and drawing.height % rules.GRID == 0
    assert [(box.x0, box.y0, box.x1, box.y1) for box in layer_boxes(drawing, rules.BOUNDARY)] == [(0, 0, drawing.width, drawing.height)]
    outside = [box for box in drawing.boxes if box.x0 < 0 or box.y0 < 0 or box.x1 > drawing.width or box.y1 > drawing.height]
    assert not outside, outside[0]


@pytest.mark.parametrize("point", SWEEP)
def test_every_box_lies_within_the_pitch(point, tmp_path):
    assert_within_pitch(SWEEP[point], tmp_path)


def test_width_follows_the_pull_down_and_the_row_pitch_holds():
    drawings = [draw_cell(sizing) for sizing in SWEEP.values()]
    widths = [drawing.width for drawing in drawings]
    assert widths == sorted(widths)
    for drawing, sizing in zip(drawings, SWEEP.values()):
        strips = side_a_strip(drawing)
        assert max(box.x1 - box.x0 for box in strips) == round(sizing.wn * 1000)
    assert {drawing.height for drawing in drawings} == {drawings[0].height}


@pytest.mark.parametrize("point", SWEEP)
def test_every_port_is_labelled_on_metal(point, tmp_path):
    sizing = SWEEP[point]
    write_all(sizing, tmp_path)
    for name, schematic in (("sram6t_cell", netlist.cell), ("sram6t_tile2x2", netlist.tile2x2)):
        top = top_cell(tmp_path / f"{name}.gds", name)
        metal = {}
        for polygon in top.get_polygons():
            metal.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        found = set()
        for label in top.labels:
            layer = METALS.get((label.layer, label.texttype))
            assert layer, f"{name}: label {label.text} on {label.layer}/{label.texttype} is not on a metal label layer"
            assert any(polygon.contain(label.origin) for polygon in metal.get(layer, [])), \
                f"{name}: label {label.text} at {label.origin} has no metal under it"
            found.add(label.text)
        assert found == set(ports(schematic(sizing), name))


@pytest.mark.parametrize("point", SWEEP)
def test_tile_places_are_the_cells_lines(point):
    drawing = draw_cell(SWEEP[point])
    width, height = drawing.width, drawing.height
    labels = {}
    for label in drawing.labels:
        labels.setdefault(label.text, []).append(label)

    # the vertical lines run edge to edge at their places, so that rows of the tile join
    metal2 = layer_boxes(drawing, rules.MET2)
    for port, place in (("BL", "BL"), ("BLB", "BLB"), ("VDD", "VDD"), ("VSS", "VSS_left")):
        x = drawing.places[place]
        assert x in [label.x for label in labels[port]], port
        assert [box for box in metal2 if box.x0 < x < box.x1 and box.y0 == 0 and box.y1 == height], port

    # the right VSS line is on the edge that the tile's middle VSS label takes
    assert [box for box in metal2 if box.x1 == width and box.y0 == 0 and box.y1 == height]

    # the word line runs edge to edge across the middle of the row
    x = drawing.places["WL"]
    [label] = labels["WL"]
    assert label.x == x
    assert [box for box in layer_boxes(drawing, rules.MET1)
            if box.x0 == 0 and box.x1 == width and box.y0 < height // 2 < box.y1 and box.y0 < label.y < box.y1]


@pytest.mark.parametrize("case", ALL)
def test_jog_keeps_its_spacings(case):
    sizing = ALL[case]
    drawing = draw_cell(sizing)
    if sizing.wn == sizing.wa:
        assert drawing.jog is None
        assert len(side_a_strip(drawing)) == 1
        return
    jog = drawing.jog
    assert jog.wider == ("PDA" if sizing.wn > sizing.wa else "PGA")
    assert jog.overhang >= R["poly.7"]
    assert jog.to_poly >= R["poly.4"]
    assert measured_jog(drawing, sizing) == (jog.y, jog.wider, jog.overhang, jog.to_poly)


# Poly keeps poly.4 from every diffusion box that it does not cross. Where two boxes of one strip
# meet this asks more than the rule does, and the drawing keeps it all the same.
@pytest.mark.parametrize("case", ALL)
def test_poly_on_field_keeps_its_spacing_to_diffusion(case):
    drawing = draw_cell(ALL[case])
    near = [(poly, diffusion, gap(poly, diffusion))
            for poly in layer_boxes(drawing, rules.POLY) for diffusion in layer_boxes(drawing, rules.DIFF)
            if 0 <= gap(poly, diffusion) < R["poly.4"]]
    assert not near, near[0]


@pytest.mark.parametrize("case", ALL)
def test_every_diffusion_contact_is_enclosed(case):
    drawing = draw_cell(ALL[case])
    diffusion = [gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)) for box in layer_boxes(drawing, rules.DIFF)]
    enclosure = R["licon.5a"]
    contacts = [box for box in layer_boxes(drawing, rules.LICON)
                if any(gap(box, other) < 0 for other in layer_boxes(drawing, rules.DIFF))]
    assert len(contacts) == 10
    for box in contacts:
        grown = gdstk.rectangle((box.x0 - enclosure, box.y0 - enclosure), (box.x1 + enclosure, box.y1 + enclosure))
        assert not gdstk.boolean(grown, diffusion, "not"), box


# The jog costs height only, within the row pitch, so no pull-down up to the sizing's bound is refused.
def test_largest_pull_down_is_drawn_within_its_pitch(tmp_path):
    sizing = OTHERS["wn_largest"]
    assert_within_pitch(sizing, tmp_path)
    drawing = draw_cell(sizing)
    assert drawing.height == draw_cell(SWEEP["cr1.00"]).height
    assert drawing.jog.to_poly >= R["poly.4"]
