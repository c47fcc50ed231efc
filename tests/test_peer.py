import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from aucell import corners, peer, sizing, spice, sweep

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "peer" / "parser_latch.spice"
CASE_NAME = "parser_latch"
SIGNED_OFF = sizing.load(ROOT / "design" / "sizing.toml")
(TT_ROOM,) = corners.pick(["tt_room"])
MACRO_GDS = Path("sky130A/libs.ref/sky130_sram_macros/gds/sky130_sram_1kbyte_1rw1r_32x256_8.gds")
BOUNDARY = (235, 4)
NFET, PFET = "sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch"

# The butterfly's read at the driver's level against a forced word line at that level, read
# to 0.01 mV. Both sweep the same 5 mV grid.
READ_AGREEMENT_MV = 2.0

# A line that defines a subcircuit named as the kit names its cells.
KIT_CELL = re.compile(r"^[ \t]*\.subckt[ \t]+(sky130_fd_\S*)", re.IGNORECASE | re.MULTILINE)


def kit():
    return Path(os.environ["PDK_ROOT"])


def short_kit(tmp_path, netlist_text=None, layout_text=None) -> Path:
    """A kit folder with the macro files that a test gives, and no others."""
    root = tmp_path / "kit"
    (root / peer.MACROS).mkdir(parents=True)
    if netlist_text is not None:
        (root / peer.NETLIST).parent.mkdir(parents=True)
        (root / peer.NETLIST).write_text(netlist_text)
    if layout_text is not None:
        (root / peer.LAYOUT).parent.mkdir(parents=True)
        (root / peer.LAYOUT).write_text(layout_text)
    return root


def sizes(subcircuit, name):
    device = next(device for device in subcircuit.devices if device.name == name)
    return device.width, device.length


# the kit's files

def test_a_kit_root_without_the_macros_fails(tmp_path, monkeypatch):
    nokit = tmp_path / "nokit"
    (nokit / "sky130A").mkdir(parents=True)
    with pytest.raises(peer.PeerError, match="nokit holds no sky130A/libs.ref/sky130_sram_macros"):
        peer.read(nokit)
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(peer.PeerError, match=r"PDK_ROOT = .*nokit holds no"):
        peer.read()


def test_an_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(peer.PeerError, match="PDK_ROOT is not set"):
        peer.read()


def test_a_missing_macro_netlist_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="cannot read the macro's netlist .*sky130_sram_1kbyte_1rw1r_32x256_8.spice"):
        peer.read(short_kit(tmp_path))


def test_the_reader_takes_the_subcircuit_by_name_and_the_kits_by_default(tmp_path):
    root = short_kit(tmp_path, CASE.read_text())
    assert peer.read(root, name=CASE_NAME).name == CASE_NAME
    with pytest.raises(peer.PeerError, match=f"holds no subcircuit {peer.SUBCKT}$"):
        peer.read(root)


def test_a_netlist_without_the_subcircuit_fails(tmp_path):
    text = CASE.read_text().replace(f".SUBCKT {CASE_NAME} ", ".SUBCKT parser_other ")
    with pytest.raises(peer.PeerError, match=f"holds no subcircuit {CASE_NAME}$"):
        peer.read(short_kit(tmp_path, text), name=CASE_NAME)


# parsing

def test_the_short_case_gives_its_devices_and_sizes():
    subcircuit = peer.parse(CASE.read_text(), CASE_NAME, CASE)
    assert subcircuit.ports == ("bit", "bitn", "word", "pwr", "gnd")
    assert [device.name for device in subcircuit.devices] == ["XPGT", "XPGF", "XPDT", "XPUT", "XPDF", "XPUF"]
    assert subcircuit.count(NFET) == 4
    assert subcircuit.count(PFET) == 2

    # a continuation line, mult=1 and lower-case settings
    assert sizes(subcircuit, "XPDT") == (0.42, 0.16)
    assert sizes(subcircuit, "XPDF") == (0.44, 0.17)
    assert sizes(subcircuit, "XPUF") == (0.15, 0.18)
    assert sizes(subcircuit, "XPGF") == (0.24, 0.15)
    assert subcircuit.devices[0].nets == ("bit", "word", "t", "gnd")


def test_the_kit_netlist_gives_the_dual_port_cell():
    subcircuit = peer.read()
    assert len(subcircuit.devices) == 16
    assert subcircuit.count("sky130_fd_pr__special_nfet_latch") == 12
    assert subcircuit.count("sky130_fd_pr__special_pfet_latch") == 4

    # two pull-downs a side, an access device a port and side, a pull-up a side
    for name in ("X1", "X2", "X5", "X6", "X0", "X3", "X4", "X7"):
        assert sizes(subcircuit, name) == (0.21, 0.15)
    for name in ("X8", "X9"):
        assert sizes(subcircuit, name) == (0.14, 0.15)

    # the dummy devices at the cell's edges
    for name in ("X10", "X11", "X14", "X15"):
        assert sizes(subcircuit, name) == (0.21, 0.08)
    for name in ("X12", "X13"):
        assert sizes(subcircuit, name) == (0.14, 0.08)


@pytest.mark.parametrize("line, message", [
    ("XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch L=0.15", "gives no W"),
    ("XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch W=wide L=0.15", "'W=wide' is not a number"),
    ("XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=2", "m = 2 is not a setting"),
    ("XPUT T F PWR sky130_fd_pr__special_pfet_latch W=0.14 L=0.15", "needs 4 nets and a model"),
    ("XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch W=0.14 W=0.14 L=0.15", "cannot read 'W=0.14'"),
    ("RTF T F 1k", "cannot read 'RTF T F 1k' inside parser_latch"),
], ids=["no_width", "width_not_a_number", "multiplier", "three_nets", "width_twice", "resistor"])
def test_a_garbled_device_line_fails(line, message):
    good = "XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1"
    assert good in CASE.read_text()
    with pytest.raises(peer.PeerError, match=message):
        peer.parse(CASE.read_text().replace(good, line), CASE_NAME)


def test_a_subcircuit_without_its_end_fails():
    text = CASE.read_text().rstrip()
    assert text.endswith(".ENDS")
    with pytest.raises(peer.PeerError, match="has no .ends"):
        peer.parse(text[:-len(".ENDS")], CASE_NAME)


# rendering

def two_port_peer(rename=None, ports=tuple(peer.PORTS)) -> peer.Subcircuit:
    """A made-up two-port cell on the ports and storage nodes that the rendering maps, with the
    nets that a test renames and the ports that it gives."""
    devices = (("XPG0", ("bl0", "wl0", "q", "gnd"), NFET, 0.22), ("XPG0B", ("br0", "wl0", "q_bar", "gnd"), NFET, 0.22),
               ("XPG1", ("q", "wl1", "bl1", "gnd"), NFET, 0.2), ("XPG1B", ("q_bar", "wl1", "br1", "gnd"), NFET, 0.2),
               ("XPD", ("gnd", "q_bar", "q", "gnd"), NFET, 0.42), ("XPDB", ("gnd", "q", "q_bar", "gnd"), NFET, 0.42),
               ("XPU", ("q", "q_bar", "vdd", "vdd"), PFET, 0.14), ("XPUB", ("vdd", "q", "q_bar", "vdd"), PFET, 0.14))
    rename = rename or {}
    return peer.Subcircuit("made_up_peer", Path("made_up_peer.spice"), ports,
                           tuple(peer.Device(name, tuple(rename.get(net, net) for net in nets), model, width, 0.15)
                                 for name, nets, model, width in devices))


def test_the_peer_takes_our_ports_with_its_second_port_idle():
    text = peer.cell(two_port_peer())
    assert ".subckt sram6t_cell BL BLB WL Q QB VDD VSS" in text
    assert "XPG0 BL WL Q VSS sky130_fd_pr__special_nfet_latch w=0.22 l=0.15" in text
    assert "XPG0B BLB WL QB VSS" in text
    assert "XPG1 Q VSS peer_idle_bit VSS" in text
    assert "Vpeer_idle peer_idle_bit 0 {vdd}" in text and ".global peer_idle_bit" in text


def test_a_peer_without_a_storage_node_fails():
    with pytest.raises(peer.PeerError, match="no storage node q_bar"):
        peer.cell(two_port_peer({"q_bar": "qn"}))


def test_a_peer_with_other_ports_fails():
    with pytest.raises(peer.PeerError, match="the ports of made_up_peer are bl br wl vdd gnd, not"):
        peer.cell(two_port_peer(ports=("bl", "br", "wl", "vdd", "gnd")))


def test_the_leakage_bench_counts_the_idle_bit_lines_of_the_peer_alone():
    schematics = peer.schematics(two_port_peer(), SIGNED_OFF)
    with_peer = spice.batch_deck("leakage", TT_ROOM, [SIGNED_OFF], schematics=schematics,
                                 other_supplies=[peer.IDLE_SOURCE])
    ours = spice.batch_deck("leakage", TT_ROOM, [SIGNED_OFF])
    assert "(i(vcell) + i(vbl) + i(vblb) + i(vpeer_idle))" in with_peer
    assert "(i(vcell) + i(vbl) + i(vblb))" in ours


# area

def test_the_area_comes_from_the_fixed_bbox_in_the_file_units(tmp_path):
    layout = "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 400 200\n<< end >>\n"
    assert peer.area_um2(short_kit(tmp_path, layout_text=layout)) == pytest.approx(2.0 * 1.0)


@pytest.mark.parametrize("layout, message", [
    ("magic\nmagscale 1 2\n", "one magscale line and one FIXED_BBOX"),
    ("magic\nstring FIXED_BBOX 0 0 400 200\n", "one magscale line and one FIXED_BBOX"),
    ("magic\nmagscale 1 2\nstring FIXED_BBOX 0 0 0 200\n", "is empty"),
])
def test_a_layout_without_a_box_fails(tmp_path, layout, message):
    with pytest.raises(peer.PeerError, match=message):
        peer.area_um2(short_kit(tmp_path, layout_text=layout))


def test_the_area_equals_the_boundary_of_the_kit_gds():
    layout = db.Layout()
    layout.read(str(kit() / MACRO_GDS))
    cell = layout.cell(peer.SUBCKT)
    boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY)).to_dtype(layout.dbu)
    assert peer.area_um2() == pytest.approx(boundary.width() * boundary.height(), abs=1e-6)


# figures

def test_the_read_at_the_driver_level_agrees_with_a_forced_word_line(tmp_path):
    schematics = peer.schematics(peer.read(), SIGNED_OFF)
    record = peer.measure(TT_ROOM, SIGNED_OFF, tmp_path / "peer", schematics, "peer")
    level = record["figures"]["v_wl_mv"] / 1000
    ((forced, middle),) = sweep.wordline(TT_ROOM, (level,), SIGNED_OFF, tmp_path / "forced", schematics=schematics)
    assert not middle
    assert abs(1000 * forced - record["figures"]["read_snm_assist_mv"]) < READ_AGREEMENT_MV

    # A stronger word line reads worse, on either path.
    assert record["figures"]["read_snm_full_mv"] < record["figures"]["read_snm_assist_mv"]


def comparison(values: dict[str, float | None], name: str) -> peer.Comparison:
    """Records of the peer alone, where None stands for a figure that the curves did not give."""
    records = [{"cell": "peer", "corner": corner, "figures": {} if value is None else {name: value}, "bounds": [],
                "unfound": {name: "no neck"} if value is None else {}} for corner, value in values.items()]
    return peer.Comparison("cell", "netlist", [], 16, 6.0, 4.0, records)


@pytest.mark.parametrize("values, expected", [
    ({"tt_room": 300.0, "sf_cold": 250.0}, ("sf_cold", 250.0)),
    ({"sf_cold": 250.0, "tt_room": 300.0}, ("sf_cold", 250.0)),
    ({"tt_room": 250.0, "sf_cold": 250.0}, ("tt_room", 250.0)),
])
def test_the_worst_margin_is_the_least(values, expected):
    assert peer.worst(comparison(values, "read_snm_full_mv"), "peer", "read_snm_full_mv") == expected


@pytest.mark.parametrize("values, expected", [
    ({"ff_hot": 900.0, "tt_room": 1.0}, ("ff_hot", 900.0)),
    ({"tt_room": 1.0, "ff_hot": 900.0}, ("ff_hot", 900.0)),
])
def test_the_worst_leakage_is_the_greatest(values, expected):
    assert peer.worst(comparison(values, "hold_leak_pa"), "peer", "hold_leak_pa") == expected


def test_a_missing_record_fails():
    with pytest.raises(peer.PeerError, match="no record of ours at tt_room"):
        comparison({"tt_room": 1.0}, "hold_leak_pa").figure("ours", "tt_room", "hold_leak_pa")


def test_a_figure_not_found_is_left_out_of_the_worst():
    found = comparison({"tt_room": 600.0, "ff_hot": None, "sf_cold": 650.0}, "wnm_mv")
    assert peer.worst(found, "peer", "wnm_mv") == ("tt_room", 600.0)
    assert peer.shown(found, "peer", "ff_hot", "wnm_mv") == "not found"
    assert peer.worst(comparison({"ff_hot": None}, "wnm_mv"), "peer", "wnm_mv") is None


def test_a_lower_bound_is_shown_as_one():
    bounded = comparison({"tt_room": 1800.0}, "srrv_full_mv")
    bounded.records[0]["bounds"].append("srrv_full_mv")
    assert peer.shown(bounded, "peer", "tt_room", "srrv_full_mv") == "at least 1800.0"


def test_a_record_without_the_figure_fails():
    with pytest.raises(peer.PeerError, match="holds no hold_leak_pa"):
        comparison({"tt_room": 1.0}, "wnm_mv").figure("peer", "tt_room", "hold_leak_pa")


@pytest.mark.parametrize("value, text", [(20004.0, "20000"), (3071.0, "3070"), (0.7383, "0.738"), (14.63, "14.6")])
def test_leakage_is_shown_to_three_figures_without_an_exponent(value, text):
    assert peer.shown(comparison({"tt_room": value}, "hold_leak_pa"), "peer", "tt_room", "hold_leak_pa") == text


# no kit cell in the project

def kit_cells(folder) -> list[str]:
    """Each subcircuit of the kit that a file under the folder defines, with its file and line."""
    folder = Path(folder)
    files = sorted(path for path in folder.rglob("*") if path.is_file())
    if not files:
        raise FileNotFoundError(f"{folder} holds no file to scan")
    found = []
    for path in files:
        text = path.read_text(encoding="utf-8", errors="replace")
        for match in KIT_CELL.finditer(text):
            line = text.count("\n", 0, match.start()) + 1
            found.append(f"{path.relative_to(folder)}, line {line}: {match.group(1)}")
    return found


@pytest.mark.parametrize("line, found", [
    (".SUBCKT sky130_fd_any_cell A B", True),
    ("\t.subckt sky130_fd_any_cell A B", True),
    (".subckt sram6t_cell BL BLB WL Q QB VDD VSS", False),
    (".subckt our_sky130_fd_any_cell A B", False),
    ("* .subckt sky130_fd_any_cell A B", False),
    ("XPDA Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", False),
], ids=["upper_case", "indented", "ours", "prefix_inside", "comment", "kit_model"])
def test_the_scan_finds_a_kit_cell_only_where_a_line_defines_it(tmp_path, line, found):
    (tmp_path / "cell.spice").write_text(f"* a netlist\n\n{line}\n.ends\n")
    assert kit_cells(tmp_path) == (["cell.spice, line 3: sky130_fd_any_cell"] if found else [])


@pytest.mark.parametrize("folder", ["empty", "missing"])
def test_a_scan_of_no_file_fails(tmp_path, folder):
    (tmp_path / "empty").mkdir()
    with pytest.raises(FileNotFoundError, match=f"{folder} holds no file to scan"):
        kit_cells(tmp_path / folder)


@pytest.mark.parametrize("folder", ["tests", "cells"])
def test_no_kit_cell_is_copied_into_the_project(folder):
    assert kit_cells(ROOT / folder) == []
