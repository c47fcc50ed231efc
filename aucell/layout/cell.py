import dataclasses
import math

from . import rules
from .rules import RULES as R


def nm(value_um):
    return round(value_um * 1000)


def on_grid(value):
    return value // rules.GRID * rules.GRID


def up_to_grid(value):
    return -(-value // rules.GRID) * rules.GRID


def centred(low, high, size):
    return low + on_grid((high - low - size) // 2)


@dataclasses.dataclass(frozen=True)
class Box:
    layer: tuple
    x0: int
    y0: int
    x1: int
    y1: int

    def reflected(self, centre_x):
        return Box(self.layer, 2 * centre_x - self.x1, -self.y1, 2 * centre_x - self.x0, -self.y0)

    def moved(self, dy):
        return Box(self.layer, self.x0, self.y0 + dy, self.x1, self.y1 + dy)


@dataclasses.dataclass(frozen=True)
class Label:
    layer: tuple
    text: str
    x: int
    y: int


@dataclasses.dataclass(frozen=True)
class Jog:
    """The step in side A's n-diffusion, in nm: the wider device, how far its diffusion runs past its
    own gate, and the clearance of the step's corner to the other gate's poly."""
    y: int
    wider: str
    overhang: int
    to_poly: int


@dataclasses.dataclass
class CellDrawing:
    name: str
    width: int
    height: int
    boxes: list
    labels: list
    places: dict
    jog: Jog | None = None
    # drain diffusion of each storage node, by node and "n" or "p", kept out of boxes so that the GDS is unchanged
    drains: dict = dataclasses.field(default_factory=dict)

    def drain_area_um2(self, node, kind):
        """The n or p drain diffusion of a storage node between its gates, in um2."""
        return sum((box.x1 - box.x0) * (box.y1 - box.y0) for box in self.drains[node][kind]) / 1e6


def _box(boxes, layer, x0, y0, x1, y1):
    boxes.append(Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _square(boxes, layer, x, y, size):
    _box(boxes, layer, x, y, x + size, y + size)


def _between(boxes, low, high):
    """The parts of the boxes between two heights."""
    return [Box(box.layer, box.x0, max(box.y0, low), box.x1, min(box.y1, high))
            for box in boxes if box.y0 < high and box.y1 > low]


def draw_cell(sizing):
    """The bitcell in nm, with y = 0 on the storage-node contacts until the last step moves it to the lower edge."""
    wn, ln = nm(sizing.wn), nm(sizing.ln)
    wp, lp = nm(sizing.wp), nm(sizing.lp)
    wa, la = nm(sizing.wa), nm(sizing.la)
    wide = max(wn, wa)
    contact = R["licon.1"]
    to_gate = R["licon.11"]
    diff_end = R["licon.5c"]

    # contact and gate stack along each strip
    q_low, q_high = -contact // 2, contact // 2
    pd_high = q_low - to_gate
    pd_low = pd_high - ln
    vss_high = pd_low - to_gate
    vss_low = vss_high - contact
    n_bottom = vss_low - diff_end

    # A strip whose pull-down and access device differ in width steps at poly.7 past the wider one's
    # gate, and the step's corner must keep poly.4 from the other gate's poly. The access gate and the
    # bit-line contact move up by the 45 nm that this lacks. At the least lengths the n-tap already
    # sets the height with more room than that above the contact, so the pitch holds.
    between = 2 * to_gate + contact
    rise = max(R["poly.7"] + R["poly.4"] - between, 0) if wn != wa else 0
    pg_low = q_high + to_gate + rise
    pg_high = pg_low + la
    bl_low = pg_high + to_gate
    bl_high = bl_low + contact
    n_top = bl_high + diff_end
    pu_high = q_low - to_gate
    pu_low = pu_high - lp
    vdd_high = pu_low - to_gate
    vdd_low = vdd_high - contact
    p_bottom = vdd_low - diff_end
    p_top = q_high + diff_end

    # word-line contact beside the access device, clear of the storage-node li
    pg_contact_low = max(q_high + R["li.3"], q_high + R["licon.4"] + R["licon.15"])
    pg_contact_high = pg_contact_low + contact

    # gate contact below the opposite pull-up
    gate_contact_high = -p_top - rules.POLY_LICON_TO_PDIFF
    gate_contact_low = gate_contact_high - contact
    gate_pad_low = gate_contact_low - R["licon.8a"]
    gate_pad_high = -p_top - R["poly.4"]
    bar = R["poly.1a"]

    # columns, left to right
    # The p-tap keeps its psdm enclosure inside the edge and half of difftap.3 from its mirrored twin. Across
    # the cell it is no wider than its contact, which a tap may be, so it is drawn taller to meet Magic's tap area.
    ptap_contact_x = up_to_grid(max(R["nsd.5a"], -(-R["difftap.3"] // 2)))
    ptap_right = ptap_contact_x + contact
    ptap_low = vss_low - R["licon.7"]
    ptap_height = max(contact + 2 * R["licon.7"], -(-R["psd.10b"] // contact))
    ptap_high = ptap_low + up_to_grid(ptap_height)
    n_left = ptap_right + R["difftap.3"]
    n_right = n_left + wide
    pg_contact_x = n_right + R["licon.14"]
    pg_pad_right = pg_contact_x + contact + R["licon.8"]
    # A pad of one contact with li.5 on two sides would just meet li.6, so the pads get 5 nm more.
    li_end = R["li.5"] + 5
    pg_li_right = pg_contact_x + contact + li_end
    dy = pg_contact_low - p_top
    to_pdiff = math.ceil(math.sqrt(max(rules.POLY_LICON_TO_PDIFF ** 2 - dy ** 2, 0)) / rules.GRID) * rules.GRID
    p_offset = centred(0, wp, contact)
    p_left = max(
        n_right + R["difftap.9"] + R["difftap.8"],
        pg_contact_x + contact + to_pdiff,
        pg_pad_right + R["poly.2"] + R["licon.8"] - p_offset,
        pg_li_right + R["li.3"] - p_offset,
    )
    p_left = up_to_grid(p_left)
    p_right = p_left + wp
    ntap_half = contact // 2 + R["licon.7"]
    # the gap must clear the gate bar of side B on one side of the n-tap and a pull-up on the other
    ntap_clear = max(R["poly.4"] + bar + R["poly.5"], 2 * R["nsd.5a"], R["difftap.3"])
    gap = 2 * (ntap_clear + ntap_half)
    gap = -(-gap // (2 * rules.GRID)) * 2 * rules.GRID
    centre = p_right + gap // 2
    pb_left = p_right + gap
    n_far = 2 * centre - n_left

    boxes, labels = [], []
    half = []

    # storage side A: strips, gates and node wiring
    a_contact_x = n_left + centred(0, wa, contact)
    # The step may cross the storage-node contact, which therefore sits within the narrower width.
    q_contact_x = n_left + centred(0, min(wn, wa), contact)
    a_source_x = n_left + centred(0, wn, contact)
    p_contact_x = p_left + p_offset
    pb_contact_x = 2 * centre - p_contact_x - contact
    jog = None
    if wn == wa:
        _box(half, rules.DIFF, n_left, n_bottom, n_left + wn, n_top)
    else:
        if wn > wa:
            step = pd_high + R["poly.7"]
            jog = Jog(step, "PDA", overhang=step - pd_high, to_poly=pg_low - step)
        else:
            step = pg_low - R["poly.7"]
            jog = Jog(step, "PGA", overhang=pg_low - step, to_poly=step - pd_high)
        _box(half, rules.DIFF, n_left, n_bottom, n_left + wn, step)
        _box(half, rules.DIFF, n_left, step, n_left + wa, n_top)
    _box(half, rules.DIFF, p_left, p_bottom, p_right, p_top)

    # drains of node Q, which the mirror gives node QB
    n_strip = [box for box in half if box.layer == rules.DIFF and box.x0 == n_left]
    p_strip = [box for box in half if box.layer == rules.DIFF and box.x0 == p_left]
    drains = {"n": _between(n_strip, pd_high, pg_low), "p": _between(p_strip, pu_high, p_top)}

    for x, y in [(q_contact_x, q_low), (a_contact_x, bl_low), (a_source_x, vss_low), (p_contact_x, q_low), (p_contact_x, vdd_low)]:
        _square(half, rules.LICON, x, y, contact)

    # gate of PDA and PUA, run on to its contact under PUB
    middle = (n_right + p_left) // 2
    bar_right = pb_left - R["poly.4"]
    _box(half, rules.POLY, n_left - R["poly.8"], pd_low, middle, pd_high)
    _box(half, rules.POLY, middle, pu_low, bar_right, pu_high)
    _box(half, rules.POLY, bar_right - bar, gate_pad_low, bar_right, pu_high)
    _box(half, rules.POLY, bar_right - bar, gate_pad_low, pb_contact_x + contact + R["licon.8"], gate_pad_high)
    _square(half, rules.LICON, pb_contact_x, gate_contact_low, contact)

    # access gate PGA and its word-line contact
    _box(half, rules.POLY, n_left - R["poly.8"], pg_low, pg_pad_right, pg_high)
    _box(half, rules.POLY, pg_contact_x - R["licon.8"], pg_contact_low - R["licon.8a"], pg_pad_right, pg_contact_high + R["licon.8a"])
    _square(half, rules.LICON, pg_contact_x, pg_contact_low, contact)
    _square(half, rules.MCON, pg_contact_x, pg_contact_low, contact)
    _box(half, rules.LI, pg_contact_x - li_end, pg_contact_low, pg_li_right, pg_contact_high)

    # node Q from both drains to the gate contact of side B
    b_gate_contact_high = -gate_contact_low
    _box(half, rules.LI, q_contact_x - R["li.5"], q_low, p_contact_x + contact + R["li.5"], q_high)
    _box(half, rules.LI, p_contact_x, q_low, p_contact_x + contact, b_gate_contact_high + R["li.5"])

    # bit-line contact: li, mcon, met1 and via up to BL
    via = R["via.1a"]
    via_inset = (contact - via) // 2
    _box(half, rules.LI, a_contact_x, bl_low - li_end, a_contact_x + contact, bl_high + li_end)
    _square(half, rules.MCON, a_contact_x, bl_low, contact)
    bl_x = a_contact_x + contact // 2
    _box(half, rules.MET1, bl_x - via // 2 - R["via.5a"], bl_low + via_inset - R["via.4a"],
         bl_x + via // 2 + R["via.5a"], bl_high - via_inset + R["via.4a"])
    _box(half, rules.VIA, bl_x - via // 2, bl_low + via_inset, bl_x + via // 2, bl_high - via_inset)

    # p-tap by the left edge, joined to the source of PDA
    # The mirror puts its twin by the right edge for PDB, so that side B in a column has a tap of its own.
    _box(half, rules.TAP, ptap_contact_x, ptap_low, ptap_right, ptap_high)
    _square(half, rules.LICON, ptap_contact_x, vss_low, contact)
    _square(half, rules.MCON, ptap_contact_x, vss_low, contact)
    _box(half, rules.LI, 0, vss_low, a_source_x + contact + R["li.5"], vss_high)
    left_via_x = ptap_contact_x + via_inset
    _box(half, rules.MET1, 0, vss_low + via_inset - R["via.4a"], left_via_x + via + R["via.5a"], vss_high - via_inset + R["via.4a"])
    _box(half, rules.VIA, left_via_x, vss_low + via_inset, left_via_x + via, vss_high - via_inset)

    # word-line tab up to the PGA contact
    wl_half = 100
    _box(half, rules.MET1, pg_contact_x - R["m1.4"], wl_half - 10, pg_contact_x + contact + R["m1.4"], pg_contact_high + R["m1.5"])

    boxes += half + [box.reflected(centre) for box in half]
    width = 2 * centre

    # n-tap in the middle of the well, with the VDD li that joins both pull-up sources
    ntap_low = -pu_low + R["poly.5"]
    ntap_high = ntap_low + contact + 2 * R["licon.5a"]
    ntap_contact_low = ntap_low + R["licon.5a"]
    _box(boxes, rules.TAP, centre - ntap_half, ntap_low, centre + ntap_half, ntap_high)
    _square(boxes, rules.LICON, centre - contact // 2, ntap_contact_low, contact)
    _square(boxes, rules.MCON, centre - contact // 2, ntap_contact_low, contact)
    _box(boxes, rules.LI, p_contact_x - R["li.5"], vdd_low, centre + contact // 2, vdd_high)
    _box(boxes, rules.LI, centre - contact // 2, vdd_low, centre + contact // 2, ntap_contact_low + contact + R["li.5"])
    _box(boxes, rules.LI, centre - contact // 2, -vdd_high, pb_contact_x + contact + R["li.5"], -vdd_low)
    _box(boxes, rules.MET1, centre - via // 2 - R["via.5a"], ntap_contact_low + via_inset - R["via.4a"],
         centre + via // 2 + R["via.5a"], ntap_contact_low + contact - via_inset + R["via.4a"])
    _box(boxes, rules.VIA, centre - via // 2, ntap_contact_low + via_inset, centre + via // 2, ntap_contact_low + contact - via_inset)

    # half height: the well must hold the n-tap and the pull-ups, and mirrored neighbours keep their spacings
    # The p-tap is the lowest shape under the source of PDA. Its term also covers the source end of PDB
    # at the upper edge, which lies 60 nm nearer the middle.
    half_height = max(
        ntap_high + R["difftap.10"],
        -p_bottom + R["difftap.8"],
        n_top + R["difftap.3"] // 2,
        -ptap_low + R["difftap.3"] // 2,
        -gate_pad_low + R["poly.2"] // 2,
        b_gate_contact_high + R["li.5"] + R["li.3"] // 2,
    )
    half_height = up_to_grid(half_height)

    # wells and implants, run to the edges so that mirrored neighbours merge
    implant = R["nsd.5a"]
    _box(boxes, rules.NWELL, p_left - R["difftap.8"], -half_height, pb_left + wp + R["difftap.8"], half_height)
    ptap_implant = Box(rules.PSDM, 0, -half_height, ptap_right + implant, ptap_high + implant)
    boxes += [ptap_implant, ptap_implant.reflected(centre)]
    for left in (n_left, n_far - wide):
        _box(boxes, rules.NSDM, left - implant, -half_height, left + wide + implant, half_height)
    _box(boxes, rules.PSDM, p_left - implant, -half_height, p_right + implant, p_top + implant)
    _box(boxes, rules.PSDM, pb_left - implant, -p_top - implant, pb_left + wp + implant, half_height)
    _box(boxes, rules.NSDM, centre - ntap_half - implant, ntap_low - implant, centre + ntap_half + implant, half_height)

    # word line and vertical lines
    blb_x = 2 * centre - bl_x
    metal2_half = via // 2 + R["m2.4"]
    vss_line = left_via_x + via + R["m2.4"]
    _box(boxes, rules.MET1, 0, -wl_half, width, wl_half)
    for x0, x1 in [(0, vss_line), (bl_x - metal2_half, bl_x + metal2_half),
                   (centre - metal2_half, centre + metal2_half), (blb_x - metal2_half, blb_x + metal2_half),
                   (width - vss_line, width)]:
        _box(boxes, rules.MET2, x0, -half_height, x1, half_height)
    _box(boxes, rules.BOUNDARY, 0, -half_height, width, half_height)

    # One npc over the word-line contact and the gate contact beside it, since the two lie closer than npc.2.
    # It runs to the edge, where it merges with the mirrored neighbour's.
    npc = Box(rules.NPC, pg_contact_x - R["licon.15"], pg_contact_low - R["licon.15"],
              2 * centre - pb_contact_x + R["licon.15"], half_height)
    boxes += [npc, npc.reflected(centre)]

    q_x = (q_contact_x + p_contact_x + contact) // 2
    labels += [
        Label(rules.MET2_LABEL, "BL", bl_x, 0),
        Label(rules.MET2_LABEL, "BLB", blb_x, 0),
        Label(rules.MET2_LABEL, "VDD", centre, 0),
        Label(rules.MET2_LABEL, "VSS", (left_via_x + via) // 2, 0),
        Label(rules.MET2_LABEL, "VSS", width - (left_via_x + via) // 2, 0),
        Label(rules.MET1_LABEL, "WL", (bl_x + pg_contact_x) // 2, 0),
        Label(rules.LI_LABEL, "Q", q_x, 0),
        Label(rules.LI_LABEL, "QB", 2 * centre - q_x, 0),
    ]

    places = {"BL": bl_x, "BLB": blb_x, "VDD": centre, "WL": (bl_x + pg_contact_x) // 2,
              "VSS_left": (left_via_x + via) // 2}
    boxes = [box.moved(half_height) for box in boxes]
    labels = [dataclasses.replace(label, y=label.y + half_height) for label in labels]
    if jog:
        jog = dataclasses.replace(jog, y=jog.y + half_height)
    drains = {"Q": {kind: [box.moved(half_height) for box in parts] for kind, parts in drains.items()},
              "QB": {kind: [box.reflected(centre).moved(half_height) for box in parts] for kind, parts in drains.items()}}
    return CellDrawing("sram6t_cell", width, 2 * half_height, boxes, labels, places, jog, drains)
