import dataclasses
import math

from aucell.sizing import SizingError

from . import rules
from .cell import CellDrawing, Label, _box, _square, draw_cell, nm, on_grid
from .driver import _contact_rows, _up
from .rules import RULES as R

# The circuit meets the cell as drawn, lower edge on upper edge, which is how row 0 of the tile stands.
# The mirrored cell meets it as well: only the met2 lines, the n-well and the p-implant reach the
# upper edge, and the cell's own reach its lower and upper edges over the same span.


def _mirrored(boxes, centre):
    return [dataclasses.replace(box, x0=2 * centre - box.x1, x1=2 * centre - box.x0) for box in boxes]


def _via_pad(boxes, x, y):
    """via1 centred on (x, y) in a met1 pad that may end there."""
    via = R["via.1a"]
    _box(boxes, rules.MET1, x - via // 2 - R["via.5a"], y - via // 2 - R["via.4a"], x + via // 2 + R["via.5a"], y + via // 2 + R["via.4a"])
    _box(boxes, rules.VIA, x - via // 2, y - via // 2, x + via // 2, y + via // 2)


def _gate_contact(boxes, x, low):
    """A poly contact at (x, low) with its pad, its li and its npc. The li runs along x, so that it stays low."""
    contact, li_end = R["licon.1"], R["li.5"] + 5
    _box(boxes, rules.POLY, x - R["licon.8"], low - R["licon.8a"], x + contact + R["licon.8"], low + contact + R["licon.8a"])
    _square(boxes, rules.LICON, x, low, contact)
    _box(boxes, rules.LI, x - li_end, low, x + contact + li_end, low + contact)
    _box(boxes, rules.NPC, x - R["licon.15"], low - R["licon.15"], x + contact + R["licon.15"], low + contact + R["licon.15"])


def _contact_column(boxes, x, rows):
    contact = R["licon.1"]
    for y in rows:
        _square(boxes, rules.LICON, x, y, contact)
    _box(boxes, rules.LI, x, rows[0] - R["li.5"], x + contact, rows[-1] + contact + R["li.5"])


def draw_column(sizing):
    """The column circuit in nm, with y = 0 on its lower edge, where D and DB arrive."""
    cell = draw_cell(sizing)
    width = cell.width
    bl_x, centre = cell.places["BL"], cell.places["VDD"]
    wpc, lpc = nm(sizing.wpc), nm(sizing.lpc)
    weq, leq = nm(sizing.weq), nm(sizing.leq)
    wwe, lwe = nm(sizing.wwe), nm(sizing.lwe)
    wwd, lwd = nm(sizing.wwd), nm(sizing.lwd)
    contact = R["licon.1"]
    to_gate = R["licon.11"]
    diff_end = R["licon.5c"]
    implant = R["nsd.5a"]
    via = R["via.1a"]
    pad_half_y = via // 2 + R["via.4a"]
    line_half = contact // 2 + R["m1.4"]
    tap_half_x = contact // 2 + R["licon.5a"]
    well = R["difftap.8"]

    # columns of the write stack under BL, from the BL contacts inward
    bl_contact_x = bl_x - contact // 2
    n_left = bl_contact_x - diff_end
    we_x = bl_contact_x + contact + to_gate
    # Where wwe and wwd differ, the strip jogs between the gates, poly.7 from the wider one.
    write_a = R["poly.2"] if wwe == wwd else R["poly.7"] + R["poly.4"]
    db_x = we_x + lwe + write_a
    vss_x = db_x + lwd + to_gate
    n_right = vss_x + contact + diff_end
    if n_right + R["difftap.3"] > centre - tap_half_x:
        raise SizingError(f"lwe = {sizing.lwe} um and lwd = {sizing.lwd} um leave no room for the p-tap between the write stacks")

    # Each gate contact keeps poly.2 from the end of the neighbouring gate, which runs past the strip beside it.
    db_contact_x = max(db_x + on_grid(lwd // 2) - contact // 2, we_x + lwe + R["poly.2"] + R["licon.8"])
    we_contact_x = min(we_x + on_grid(lwe // 2) - contact // 2, db_x - R["poly.2"] - R["licon.8"] - contact)
    db_line = db_contact_x + contact // 2
    metal2 = sorted((box.x0, box.x1) for box in cell.boxes if box.layer == rules.MET2)
    db_line_low, db_line_high = db_line - via // 2 - R["m2.4"], db_line + via // 2 + R["m2.4"]
    if any(x0 - R["m2.2"] < db_line_high and db_line_low < x1 + R["m2.2"] for x0, x1 in metal2):
        raise SizingError(f"lwe = {sizing.lwe} um and lwd = {sizing.lwd} um put the DB line on a line of the cell")

    # columns of the precharge devices, from the n-tap outward
    p_right = centre - tap_half_x - R["difftap.3"]
    vdd_contact_x = p_right - diff_end - contact
    pc_x = vdd_contact_x - to_gate - lpc
    pre_bl_x = pc_x - to_gate - contact
    p_left = pre_bl_x - diff_end
    pcb_contact_x = p_left - rules.POLY_LICON_TO_PDIFF - contact
    eq_x = centre - on_grid(leq // 2)
    eq_bl_x = eq_x - to_gate - contact
    eq_blb_x = eq_x + leq + to_gate
    eq_left, eq_right = eq_bl_x - diff_end, eq_blb_x + contact + diff_end
    well_left, well_right = p_left - well, 2 * centre - p_left + well
    if well_left < R["nwell.2a"] // 2 or well_right > width - R["nwell.2a"] // 2:
        raise SizingError(f"lpc = {sizing.lpc} um widens the n-well to less than half of nwell.2a from the column's side")
    cell_well = next(box for box in cell.boxes if box.layer == rules.NWELL)
    if eq_left - well < cell_well.x0 or eq_right + well > cell_well.x1:
        raise SizingError(f"leq = {sizing.leq} um makes EQ wider than the cell's n-well")

    # rows from the lower edge up: data contacts, VSS rail, write stacks
    data_low = _up(max(R["npc.2"] // 2 + R["licon.15"], R["poly.2"] // 2 + R["licon.8a"],
                       R["m1.2"] // 2 + pad_half_y - contact // 2))
    data_high = data_low + contact
    data_y = data_low + contact // 2
    rail_low = data_y + pad_half_y + R["m1.2"]
    rail_high = rail_low + 2 * pad_half_y
    rail_y = rail_low + pad_half_y
    we_rows, wd_rows = _contact_rows(0, wwe), _contact_rows(0, wwd)
    n_low = _up(max(
        data_high + R["licon.14"],
        data_high + R["li.3"] - min(we_rows[0], wd_rows[0]) + R["li.5"],
        rail_high + R["m1.2"] + pad_half_y - we_rows[-1] - contact // 2,
    ))
    n_high = n_low + max(wwe, wwd)
    we_rows = [n_low + y for y in we_rows]
    wd_rows = [n_low + y for y in wd_rows]
    strip_li_top = max(we_rows[-1], wd_rows[-1]) + contact + R["li.5"]

    # WE contacts above the strips
    we_low = _up(max(n_high + R["licon.14"], strip_li_top + R["li.3"]))
    we_y = we_low + contact // 2

    # precharge row, n-well and PCB bar
    # The n-tap's implant keeps nsd.1 from the strips' implant, and PCA keeps the poly contact's
    # spacing from the WE contact, both diagonally where the two nearly overlap in x.
    pre_rows = _contact_rows(0, wpc)
    apart = centre - tap_half_x - n_right - 2 * implant
    rise = math.ceil(math.sqrt(max(R["nsd.1"] ** 2 - apart ** 2, 0)) / rules.GRID) * rules.GRID
    beside = p_left - we_contact_x - contact
    above = math.ceil(math.sqrt(max(rules.POLY_LICON_TO_PDIFF ** 2 - beside ** 2, 0)) / rules.GRID) * rules.GRID
    pre_low = _up(max(
        n_high + R["difftap.9"] + max(well, R["difftap.10"] + R["licon.7"] - pre_rows[0]),
        n_high + 2 * implant + rise + R["licon.7"] - pre_rows[0],
        we_y + line_half + R["m1.2"] + pad_half_y - pre_rows[0] - contact // 2,
        we_low + contact + above,
    ))
    pre_high = pre_low + wpc
    pre_rows = [pre_low + y for y in pre_rows]
    pre_y = pre_rows[0] + contact // 2
    well_low = min(pre_low, pre_rows[0] - R["licon.7"]) - R["difftap.10"]
    pcb_y = _up(max(pre_high + R["poly.4"] + R["poly.1a"] // 2, pre_y + pad_half_y + R["m1.2"] + line_half))
    pcb_low = pcb_y - contact // 2
    bar_low = pcb_y - R["poly.1a"] // 2
    bar_high = bar_low + R["poly.1a"]
    strap_low = _up(pre_rows[-1] + contact + R["li.5"] + R["li.3"])

    # EQ row along the upper edge
    eq_low = _up(bar_high + R["poly.4"])
    eq_high = eq_low + weq
    eq_rows = _contact_rows(eq_low, eq_high)
    height = _up(max(eq_high + R["poly.8"] + R["poly.2"] // 2, eq_rows[-1] + contact + R["li.5"] + R["li.3"] // 2))

    half = []

    # write stack A: BL, WE, write_a, DB, VSS
    if wwe == wwd:
        _box(half, rules.DIFF, n_left, n_low, n_right, n_high)
    else:
        jog = we_x + lwe + R["poly.7"] if wwe > wwd else db_x - R["poly.7"]
        _box(half, rules.DIFF, n_left, n_low, jog, n_low + wwe)
        _box(half, rules.DIFF, jog, n_low, n_right, n_low + wwd)
    _contact_column(half, bl_contact_x, we_rows)
    _contact_column(half, vss_x, wd_rows)
    _box(half, rules.POLY, we_x, n_low - R["poly.8"], we_x + lwe, we_low)
    _box(half, rules.POLY, db_x, data_high, db_x + lwd, n_low + wwd + R["poly.8"])
    _box(half, rules.NSDM, n_left - implant, n_low - implant, n_right + implant, n_high + implant)

    # BL from the top contact, and WE and DB contacts
    _square(half, rules.MCON, bl_contact_x, we_rows[-1], contact)
    _via_pad(half, bl_x, we_rows[-1] + contact // 2)
    _gate_contact(half, we_contact_x, we_low)
    _square(half, rules.MCON, we_contact_x, we_low, contact)
    _gate_contact(half, db_contact_x, data_low)
    _square(half, rules.MCON, db_contact_x, data_low, contact)
    _via_pad(half, db_line, data_y)
    _box(half, rules.MET2, db_line_low, 0, db_line_high, data_y + via // 2 + R["m2.5"])

    # PCA, its BL strap and the li up to the BL side of EQ
    _box(half, rules.DIFF, p_left, pre_low, p_right, pre_high)
    _contact_column(half, pre_bl_x, pre_rows)
    _contact_column(half, vdd_contact_x, pre_rows)
    _box(half, rules.POLY, pc_x, pre_low - R["poly.8"], pc_x + lpc, bar_high)
    _square(half, rules.MCON, pre_bl_x, pre_rows[0], contact)
    _box(half, rules.MET1, bl_x - via // 2 - R["via.5a"], pre_y - pad_half_y, pre_bl_x + contact + R["m1.5"], pre_y + pad_half_y)
    _box(half, rules.VIA, bl_x - via // 2, pre_y - via // 2, bl_x + via // 2, pre_y + via // 2)
    _box(half, rules.LI, pre_bl_x, pre_rows[-1], pre_bl_x + contact, strap_low + contact)

    boxes = half + _mirrored(half, centre)

    # EQ, joined to both bit lines in li
    _box(boxes, rules.DIFF, eq_left, eq_low, eq_right, eq_high)
    _contact_column(boxes, eq_bl_x, eq_rows)
    _contact_column(boxes, eq_blb_x, eq_rows)
    _box(boxes, rules.POLY, eq_x, bar_low, eq_x + leq, eq_high + R["poly.8"])
    pre_blb_x = 2 * centre - pre_bl_x - contact
    for eq_contact_x, low, high in ((eq_bl_x, pre_bl_x, eq_bl_x + contact), (eq_blb_x, eq_blb_x, pre_blb_x + contact)):
        _box(boxes, rules.LI, low, strap_low, high, strap_low + contact)
        _box(boxes, rules.LI, eq_contact_x, strap_low, eq_contact_x + contact, eq_rows[0])

    # PCB bar and its contact left of PCA
    _box(boxes, rules.POLY, pcb_contact_x, bar_low, 2 * centre - pc_x, bar_high)
    _gate_contact(boxes, pcb_contact_x, pcb_low)
    _square(boxes, rules.MCON, pcb_contact_x, pcb_low, contact)

    # n-tap between the precharge devices, and VDD
    tap_low, tap_high = pre_rows[0] - R["licon.7"], pre_rows[0] + contact + R["licon.7"]
    _box(boxes, rules.TAP, centre - tap_half_x, tap_low, centre + tap_half_x, tap_high)
    _square(boxes, rules.LICON, centre - contact // 2, pre_rows[0], contact)
    _square(boxes, rules.MCON, centre - contact // 2, pre_rows[0], contact)
    _box(boxes, rules.LI, vdd_contact_x, pre_rows[0], 2 * centre - vdd_contact_x, pre_rows[0] + contact)
    _via_pad(boxes, centre, pre_y)

    # p-tap between the write stacks, on the VSS rail
    tap_contact_low = rail_y - contact // 2
    ptap_low, ptap_high = tap_contact_low - R["licon.7"], tap_contact_low + contact + R["licon.7"]
    _box(boxes, rules.TAP, centre - tap_half_x, ptap_low, centre + tap_half_x, ptap_high)
    _square(boxes, rules.LICON, centre - contact // 2, tap_contact_low, contact)
    _square(boxes, rules.MCON, centre - contact // 2, tap_contact_low, contact)
    _box(boxes, rules.LI, centre - contact // 2, tap_contact_low - R["li.5"], centre + contact // 2,
         max(tap_contact_low + contact + R["li.5"], wd_rows[0] + contact))
    _box(boxes, rules.LI, vss_x, wd_rows[0], 2 * centre - vss_x, wd_rows[0] + contact)

    # horizontal lines across the column, and the rail on both VSS lines
    _box(boxes, rules.MET1, 0, rail_low, width, rail_high)
    left_via_x = R["ct.2"] // 2 + (contact - via) // 2
    right_via_x = width - R["via.2"] // 2 - via
    for x in (left_via_x, right_via_x):
        _box(boxes, rules.VIA, x, rail_y - via // 2, x + via, rail_y + via // 2)
    _box(boxes, rules.MET1, 0, we_y - line_half, width, we_y + line_half)
    _box(boxes, rules.MET1, 0, pcb_y - line_half, width, pcb_y + line_half)
    for x0, x1 in metal2:
        _box(boxes, rules.MET2, x0, 0, x1, height)

    # wells and implants
    # The n-well and the p-implant of EQ run to the upper edge, where the cell's merge with them.
    _box(boxes, rules.NWELL, well_left, well_low, well_right, max(pre_high + well, well_low + R["nwell.1"]))
    _box(boxes, rules.NWELL, cell_well.x0, well_low, cell_well.x1, height)
    ntap_implant = (centre - tap_half_x - implant, tap_low - implant, centre + tap_half_x + implant, tap_high + implant)
    _box(boxes, rules.NSDM, *ntap_implant)
    p_far = 2 * centre - p_left
    _box(boxes, rules.PSDM, p_left - implant, pre_low - implant, ntap_implant[0], eq_low - implant)
    _box(boxes, rules.PSDM, ntap_implant[2], pre_low - implant, p_far + implant, eq_low - implant)
    _box(boxes, rules.PSDM, ntap_implant[0], ntap_implant[3], ntap_implant[2], eq_low - implant)
    # Along the upper edge the p-implant spans both pull-ups' implants, which reach that edge in one orientation each.
    pull_ups = [box for box in cell.boxes if box.layer == rules.PSDM and box.x0 >= cell_well.x0 and box.x1 <= cell_well.x1]
    _box(boxes, rules.PSDM, min([eq_left - implant] + [box.x0 for box in pull_ups]), eq_low - implant,
         max([eq_right + implant] + [box.x1 for box in pull_ups]), height)
    _box(boxes, rules.PSDM, centre - tap_half_x - implant, ptap_low - implant, centre + tap_half_x + implant, ptap_high + implant)
    _box(boxes, rules.BOUNDARY, 0, 0, width, height)

    d_line = 2 * centre - db_line
    middle = height // 2
    labels = [
        Label(rules.MET1_LABEL, "PCB", centre, pcb_y),
        Label(rules.MET1_LABEL, "WE", centre, we_y),
        Label(rules.MET2_LABEL, "D", d_line, data_y),
        Label(rules.MET2_LABEL, "DB", db_line, data_y),
        Label(rules.MET2_LABEL, "BL", bl_x, middle),
        Label(rules.MET2_LABEL, "BLB", 2 * centre - bl_x, middle),
        Label(rules.MET2_LABEL, "VDD", centre, middle),
        Label(rules.MET2_LABEL, "VSS", (metal2[0][0] + metal2[0][1]) // 2, middle),
        Label(rules.MET2_LABEL, "VSS", (metal2[-1][0] + metal2[-1][1]) // 2, middle),
    ]
    places = {"BL": bl_x, "BLB": 2 * centre - bl_x, "VDD": centre, "DB": db_line, "D": d_line, "rail": (rail_low, rail_high)}
    return CellDrawing("sram6t_colckt", width, height, boxes, labels, places)
