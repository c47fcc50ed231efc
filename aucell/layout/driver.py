import dataclasses

from aucell.fingers import pull_up_fingers
from aucell.sizing import SizingError

from . import rules
from .cell import CellDrawing, Label, _box, _square, centred, draw_cell, nm, on_grid
from .rules import RULES as R


def _up(value):
    return -(-value // rules.GRID) * rules.GRID


def _about_middle(width):
    """Lower and upper edge of a diffusion of this width centred on the word line, on the grid."""
    low = -on_grid(width // 2)
    return low, low + width


def _contact_rows(low, high):
    """Lower edges of as many contacts as fit in a column of diffusion from low to high."""
    contact, space = R["licon.1"], R["licon.2"]
    count = max(1, (high - low - 2 * R["licon.5a"] + space) // (contact + space))
    first = centred(low, high, count * contact + (count - 1) * space)
    return [first + row * (contact + space) for row in range(count)]


def draw_driver(sizing):
    """The word-line driver in nm, with y = 0 on the word line until the last step moves it to the lower edge."""
    half_height = draw_cell(sizing).height // 2
    lpu = nm(sizing.lpu)
    wpd, lpd = nm(sizing.wpd), nm(sizing.lpd)
    wmas, lmas = nm(sizing.wmas), nm(sizing.lmas)
    contact = R["licon.1"]
    to_gate = R["licon.11"]
    diff_end = R["licon.5c"]
    implant = R["nsd.5a"]
    via = R["via.1a"]
    li_end = R["li.5"] + 5
    bar = R["poly.1a"]

    # limits at the mirrored edges
    poly_top = half_height - R["poly.2"] // 2
    diff_top = half_height - R["difftap.3"] // 2
    li_top = half_height - R["li.3"] // 2
    metal1_top = half_height - R["m1.2"] // 2

    fingers, finger = pull_up_fingers(sizing)
    p_low, p_high = _about_middle(finger)
    mpd_low, mpd_high = _about_middle(wpd)
    mas_low, mas_high = _about_middle(wmas)
    bar_low = max(p_high, mpd_high, mas_high) + R["poly.4"]
    bar_high = bar_low + bar
    if bar_high > poly_top:
        raise SizingError(f"wpd = {sizing.wpd} um and wmas = {sizing.wmas} um leave no room for the SELB gate bar in the row pitch")

    # n-tap and SELB contact
    tap_half_x = contact // 2 + R["licon.5a"]
    tap_half_y = contact // 2 + R["licon.7"]
    pad_half_x = contact // 2 + R["licon.8a"]
    npc_half = contact // 2 + R["licon.15"]
    metal2_half = via // 2 + R["m2.4"]
    pad_metal1_half_x = via // 2 + R["via.5a"]
    pad_metal1_half_y = via // 2 + R["via.4a"]
    ntap_x = _up(max(
        tap_half_x + implant + R["nsd.1"] // 2,
        pad_half_x + R["poly.2"] // 2,
        npc_half + R["npc.2"] // 2,
        metal2_half + R["m2.2"] // 2,
        pad_metal1_half_x + R["m1.2"] // 2,
    ))
    selb_high = max(min((bar_low + bar_high) // 2 + contact // 2, poly_top - R["licon.8"]),
                    tap_half_y + R["licon.14"] + contact)
    selb_low = selb_high - contact

    # pull-up fingers
    # Even columns are sources and odd ones drains, so that neighbouring fingers share a drain.
    p_left = ntap_x + tap_half_x + R["difftap.3"]
    columns = [p_left + diff_end + column * (contact + 2 * to_gate + lpu) for column in range(fingers + 1)]
    p_right = columns[-1] + contact + diff_end
    well_right = p_right + R["difftap.8"]

    # p-tap and the n-strip
    ptap_left = max(well_right + R["difftap.11"], p_right + R["difftap.3"])
    ptap_x = ptap_left + tap_half_x
    n_left = ptap_left + 2 * tap_half_x + R["difftap.3"]
    # Where wpd and wmas differ, the jog keeps poly.7 from the wider gate and poly.4 from the other one.
    vss_x = n_left + diff_end
    mpd_x = vss_x + contact + to_gate
    drain = 2 * to_gate + contact
    if wpd != wmas:
        drain = max(drain, R["poly.7"] + R["poly.4"])
    mas_x = mpd_x + lpd + drain
    wl_x = mpd_x + lpd + to_gate if wpd > wmas else mas_x - to_gate - contact
    vss_far_x = mas_x + lmas + to_gate
    n_right = vss_far_x + contact + diff_end
    # A whole difftap.3 is kept at the right edge, since the cell that abuts there has its p-tap on its edge.
    width = _up(n_right + max(R["difftap.3"], implant + R["nsd.1"] // 2))

    # RA contact above MAS
    # A gate shorter than the pad takes the wider enclosure along the gate.
    ra_x = mas_x + centred(0, lmas, contact)
    ra_low = max(mpd_high, mas_high) + R["licon.14"]
    ra_high = ra_low + contact
    long_gate = lmas >= contact + 2 * R["licon.8a"]
    ra_pad_y = R["licon.8"] if long_gate else R["licon.8a"]
    ra_pad_x = R["licon.8a"] if long_gate else R["licon.8"]
    if ra_high + ra_pad_y > poly_top:
        raise SizingError(f"wpd = {sizing.wpd} um and wmas = {sizing.wmas} um leave no room for the RA contact in the row pitch")

    boxes = []

    # diffusion
    _box(boxes, rules.DIFF, p_left, p_low, p_right, p_high)
    if wpd == wmas:
        _box(boxes, rules.DIFF, n_left, mpd_low, n_right, mpd_high)
    else:
        jog = mpd_x + lpd + R["poly.7"] if wpd > wmas else mas_x - R["poly.7"]
        _box(boxes, rules.DIFF, n_left, mpd_low, jog, mpd_high)
        _box(boxes, rules.DIFF, jog, mas_low, n_right, mas_high)

    # gates and the SELB bar
    for column in columns[:-1]:
        gate_x = column + contact + to_gate
        _box(boxes, rules.POLY, gate_x, p_low - R["poly.8"], gate_x + lpu, bar_high)
    _box(boxes, rules.POLY, mpd_x, mpd_low - R["poly.8"], mpd_x + lpd, bar_high)
    _box(boxes, rules.POLY, ntap_x - pad_half_x, bar_low, mpd_x + lpd, bar_high)
    _box(boxes, rules.POLY, mas_x, mas_low - R["poly.8"], mas_x + lmas, ra_high + ra_pad_y)
    _box(boxes, rules.POLY, ra_x - ra_pad_x, ra_low - ra_pad_y, ra_x + contact + ra_pad_x, ra_high + ra_pad_y)

    # contact columns
    n_low, n_high = max(mpd_low, mas_low), min(mpd_high, mas_high)
    strips = [(x, p_low, p_high) for x in columns] + [(x, n_low, n_high) for x in (vss_x, wl_x, vss_far_x)]
    li_bottoms = {}
    for x, low, high in strips:
        rows = _contact_rows(low, high)
        for y in rows:
            _square(boxes, rules.LICON, x, y, contact)
        li_bottoms[x] = rows[0] - R["li.5"]
        _box(boxes, rules.LI, x, rows[0] - R["li.5"], x + contact, rows[-1] + contact + R["li.5"])

    # drains to the word line
    wl_half = 100
    drains = columns[1::2] + [wl_x]
    for x in drains:
        _square(boxes, rules.MCON, x, -contact // 2, contact)
        _box(boxes, rules.MET1, x - R["m1.5"], -contact // 2 - R["m1.4"], x + contact + R["m1.5"], contact // 2 + R["m1.4"])
    _box(boxes, rules.MET1, drains[0] - R["m1.5"], -wl_half, width, wl_half)

    # n-tap to the first source
    _box(boxes, rules.TAP, ntap_x - tap_half_x, -tap_half_y, ntap_x + tap_half_x, tap_half_y)
    _square(boxes, rules.LICON, ntap_x - contact // 2, -contact // 2, contact)
    _box(boxes, rules.LI, ntap_x - contact // 2 - li_end, -contact // 2, columns[0] + contact, contact // 2)
    stacks = [(ntap_x, 0)]

    # other sources below the strip
    sources = columns[::2]
    if len(sources) > 1:
        vdd_high = min(li_bottoms[x] for x in drains[:-1]) - R["li.3"]
        vdd_low = vdd_high - R["li.1"]
        if vdd_low < -li_top:
            raise SizingError(f"wpu = {sizing.wpu} um leaves no room for the VDD li in the row pitch")
        _box(boxes, rules.LI, sources[0], vdd_low, sources[-1] + contact, vdd_high)
        for x in sources:
            _box(boxes, rules.LI, x, vdd_low, x + contact, li_bottoms[x])

    # p-tap and the VSS strip
    vss_high = li_bottoms[wl_x] - R["li.3"]
    vss_low = vss_high - contact
    ptap_y = vss_low + contact // 2
    if ptap_y - tap_half_y < -diff_top or ptap_y - pad_metal1_half_y < -metal1_top:
        raise SizingError(f"wpd = {sizing.wpd} um and wmas = {sizing.wmas} um leave no room for the p-tap in the row pitch")
    _box(boxes, rules.TAP, ptap_x - tap_half_x, ptap_y - tap_half_y, ptap_x + tap_half_x, ptap_y + tap_half_y)
    _square(boxes, rules.LICON, ptap_x - contact // 2, vss_low, contact)
    _box(boxes, rules.LI, ptap_x - contact // 2 - li_end, vss_low, vss_far_x + contact, vss_high)
    for x in (vss_x, vss_far_x):
        _box(boxes, rules.LI, x, vss_low, x + contact, li_bottoms[x])
    stacks.append((ptap_x, ptap_y))

    # RA contact
    _square(boxes, rules.LICON, ra_x, ra_low, contact)
    _box(boxes, rules.LI, ra_x - li_end, ra_low, ra_x + contact + li_end, ra_high)
    stacks.append((ra_x + contact // 2, ra_low + contact // 2))

    # SELB contact and its li
    _box(boxes, rules.POLY, ntap_x - pad_half_x, selb_low - R["licon.8"], ntap_x + pad_half_x, selb_high + R["licon.8"])
    _square(boxes, rules.LICON, ntap_x - contact // 2, selb_low, contact)
    _box(boxes, rules.LI, 0, selb_low, ntap_x + contact // 2 + li_end, selb_high)

    # stacks up to the vertical lines
    for x, y in stacks:
        _square(boxes, rules.MCON, x - contact // 2, y - contact // 2, contact)
        _box(boxes, rules.MET1, x - pad_metal1_half_x, y - pad_metal1_half_y, x + pad_metal1_half_x, y + pad_metal1_half_y)
        _box(boxes, rules.VIA, x - via // 2, y - via // 2, x + via // 2, y + via // 2)
    ra_line = ra_x + contact // 2
    for x in (ntap_x, ptap_x, ra_line):
        _box(boxes, rules.MET2, x - metal2_half, -half_height, x + metal2_half, half_height)

    # wells and implants
    # The implants of the strips run to the edges, where the mirrored rows merge them.
    _box(boxes, rules.NWELL, 0, -half_height, well_right, half_height)
    _box(boxes, rules.NSDM, ntap_x - tap_half_x - implant, -tap_half_y - implant, ntap_x + tap_half_x + implant, tap_half_y + implant)
    _box(boxes, rules.PSDM, p_left - implant, -half_height, ptap_x + tap_half_x + implant, half_height)
    _box(boxes, rules.NSDM, n_left - implant, -half_height, n_right + implant, half_height)

    # npc over the gate contacts
    # It runs to the upper edge, where it merges with the mirrored row's.
    _box(boxes, rules.NPC, ntap_x - npc_half, selb_low + contact // 2 - npc_half, ntap_x + npc_half, half_height)
    _box(boxes, rules.NPC, ra_line - npc_half, ra_low + contact // 2 - npc_half, ra_line + npc_half, half_height)
    _box(boxes, rules.BOUNDARY, 0, -half_height, width, half_height)

    labels = [
        Label(rules.LI_LABEL, "SELB", R["li.1"] // 2, (selb_low + selb_high) // 2),
        Label(rules.MET2_LABEL, "RA", ra_line, 0),
        Label(rules.MET1_LABEL, "WL", (wl_x + contact + width) // 2, 0),
        Label(rules.MET2_LABEL, "VDD", ntap_x, 0),
        Label(rules.MET2_LABEL, "VSS", ptap_x, 0),
    ]

    places = {"VDD": ntap_x, "VSS": ptap_x, "RA": ra_line}
    boxes = [box.moved(half_height) for box in boxes]
    labels = [dataclasses.replace(label, y=label.y + half_height) for label in labels]
    return CellDrawing("sram6t_wldrv", width, 2 * half_height, boxes, labels, places)
