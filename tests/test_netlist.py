import re
from pathlib import Path

from aucell import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]

UNEQUAL = sizing.check(
    dict(wn=0.84, ln=0.16, wp=0.5, lp=0.17, wa=0.63, la=0.18,
         wpu=0.42, lpu=0.15, wpd=0.42, lpd=0.15, wmas=0.42, lmas=0.15) | sizing.COLUMN
)

DRIVEN = sizing.check(
    dict(wn=0.42, ln=0.15, wp=0.42, lp=0.15, wa=0.42, la=0.15,
         wpu=1.26, lpu=0.16, wpd=0.5, lpd=0.17, wmas=0.63, lmas=0.9) | sizing.COLUMN
)

COLUMN = sizing.check(
    sizing.starting().as_dict() | dict(wpc=1.0, lpc=0.16, weq=0.5, leq=0.17, wwe=0.63, lwe=0.18, wwd=0.84, lwd=0.2)
)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def instances(text, subckt):
    body = text.split(f".subckt {subckt} ", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_cell_devices():
    text = netlist.cell(UNEQUAL)
    assert text.splitlines()[:2] == ["* sram6t_cell", netlist.GENERATED]
    assert ".subckt sram6t_cell BL BLB WL Q QB VDD VSS" in text
    assert sorted(instances(text, "sram6t_cell")) == sorted([
        ["XPDA", "Q", "QB", "VSS", "VSS", NFET, "w=0.84", "l=0.16"],
        ["XPUA", "Q", "QB", "VDD", "VDD", PFET, "w=0.5", "l=0.17"],
        ["XPGA", "BL", "WL", "Q", "VSS", NFET, "w=0.63", "l=0.18"],
        ["XPDB", "QB", "Q", "VSS", "VSS", NFET, "w=0.84", "l=0.16"],
        ["XPUB", "QB", "Q", "VDD", "VDD", PFET, "w=0.5", "l=0.17"],
        ["XPGB", "BLB", "WL", "QB", "VSS", NFET, "w=0.63", "l=0.18"],
    ])


def test_driver_devices():
    text = netlist.wldrv(DRIVEN)
    assert text.splitlines()[:2] == ["* sram6t_wldrv", netlist.GENERATED]
    assert ".subckt sram6t_wldrv SELB RA WL VDD VSS" in text
    assert sorted(instances(text, "sram6t_wldrv")) == sorted([
        ["XMPU1", "WL", "SELB", "VDD", "VDD", PFET, "w=0.63", "l=0.16"],
        ["XMPU2", "WL", "SELB", "VDD", "VDD", PFET, "w=0.63", "l=0.16"],
        ["XMPD", "WL", "SELB", "VSS", "VSS", NFET, "w=0.5", "l=0.17"],
        ["XMAS", "WL", "RA", "VSS", "VSS", NFET, "w=0.63", "l=0.9"],
    ])


def test_column_devices():
    text = netlist.colckt(COLUMN)
    assert text.splitlines()[:2] == ["* sram6t_colckt", netlist.GENERATED]
    assert ".subckt sram6t_colckt PCB WE D DB BL BLB VDD VSS" in text
    assert sorted(instances(text, "sram6t_colckt")) == sorted([
        ["XPCA", "BL", "PCB", "VDD", "VDD", PFET, "w=1", "l=0.16"],
        ["XPCB", "BLB", "PCB", "VDD", "VDD", PFET, "w=1", "l=0.16"],
        ["XEQ", "BL", "PCB", "BLB", "VDD", PFET, "w=0.5", "l=0.17"],
        ["XWEA", "BL", "WE", "write_a", "VSS", NFET, "w=0.63", "l=0.18"],
        ["XWDA", "write_a", "DB", "VSS", "VSS", NFET, "w=0.84", "l=0.2"],
        ["XWEB", "BLB", "WE", "write_b", "VSS", NFET, "w=0.63", "l=0.18"],
        ["XWDB", "write_b", "D", "VSS", "VSS", NFET, "w=0.84", "l=0.2"],
    ])


def test_narrow_pull_up_is_one_device():
    text = netlist.wldrv(sizing.starting())
    assert [line[:2] for line in instances(text, "sram6t_wldrv")][0] == ["XMPU", "WL"]
    assert len(instances(text, "sram6t_wldrv")) == 3


def test_no_multiplier():
    for text in (netlist.cell(UNEQUAL), netlist.tile2x2(UNEQUAL), netlist.wldrv(DRIVEN), netlist.colckt(COLUMN)):
        assert not [line for line in text.splitlines() if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def test_tile_follows_rows_and_columns():
    text = netlist.tile2x2(UNEQUAL)
    assert ".subckt sram6t_tile2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS" in text
    assert len(instances(text, "sram6t_cell")) == 6
    assert instances(text, "sram6t_tile2x2") == [
        [f"X_r{row}_c{column}", f"BL{column}", f"BLB{column}", f"WL{row}",
         f"q_r{row}_c{column}", f"qb_r{row}_c{column}", "VDD", "VSS", "sram6t_cell"]
        for row in (0, 1) for column in (0, 1)
    ]


def test_committed_schematics_are_fresh(tmp_path):
    record = sizing.load(ROOT / "design" / "sizing.toml")
    for path in netlist.write_all(record, tmp_path):
        committed = ROOT / "cells" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} differs from a fresh render"


# The finger rule lives with the sizing, so that a schematic needs no drawing.
def test_the_schematic_generator_draws_nothing():
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-c", "import sys, aucell.netlist, aucell.fingers; "
                           "print(sorted(name for name in sys.modules if name.startswith('aucell.layout')))"],
                          capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "[]"


def test_the_finger_pitch_is_the_least_cell_height_and_its_rules():
    from aucell import fingers, sizing
    from aucell.layout.cell import draw_cell
    from aucell.layout.rules import RULES

    assert fingers.ROW_PITCH_NM == draw_cell(sizing.starting()).height
    half = fingers.ROW_PITCH_NM // 2
    assert fingers.WIDEST_FINGER_NM == 2 * min(half - RULES["poly.2"] // 2 - RULES["poly.4"] - RULES["poly.1a"],
                                               half - RULES["difftap.3"] // 2)
    assert fingers.pull_up_fingers(sizing.load("design/sizing.toml")) == (2, 630)
