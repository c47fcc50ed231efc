import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ARRAY = (ROOT / "tests" / "cases" / "array" / "array2x2.spice").read_text(encoding="utf-8")

specification = importlib.util.spec_from_file_location("array_timing", ROOT / "scripts" / "array_timing.py")
array_timing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(array_timing)


def test_the_map_follows_the_devices_from_the_ports_whatever_the_nets_are_called():
    word_lines, nodes = array_timing.storage_map(ARRAY, "array2x2")
    assert word_lines == {0: "a_512_155#", 1: "a_512_310#"}
    assert nodes == {(0, 0): ("a_640_90#", "a_700_90#"), (0, 1): ("xr0_c1/a_38_112#", "xr0_c1/a_98_112#"),
                     (1, 0): ("a_640_250#", "a_700_250#"), (1, 1): ("a_880_250#", "a_940_250#")}


def test_the_pieces_of_an_rc_extraction_are_taken_as_their_nets():
    pieces = ARRAY.replace("X10 BL[0] a_512_155# a_640_90# VSS", "X10 BL[0]__label3xt1 a_512_155#__a_254_1150t11 "
                           "a_640_90#__a_1151_1155t0 VSS__label18xt2")
    pieces = pieces.replace("X0 a_512_155# SELB[0] VDD", "X0 a_512_155#__a_98_12t3 SELB[0]__label1xt0 VDD__label2xt4")
    assert pieces.count("__") - ARRAY.count("__") == 7
    assert array_timing.storage_map(pieces, "array2x2") == array_timing.storage_map(ARRAY, "array2x2")


def test_a_missing_access_device_fails_the_map():
    cut = "\n".join(line for line in ARRAY.splitlines() if not line.startswith("X22 "))
    with pytest.raises(array_timing.TimingError, match="row 1, column 0: 0 nets"):
        array_timing.storage_map(cut, "array2x2")


def test_fingers_on_two_nets_fail_the_map():
    split = ARRAY.replace("X1 VDD SELB[0] a_512_155#", "X1 VDD SELB[0] a_512_156#")
    with pytest.raises(array_timing.TimingError, match="row 0: the pfets gated by SELB\\[0\\] drive 2 nets"):
        array_timing.storage_map(split, "array2x2")


def test_ports_in_another_order_fail_the_map():
    swapped = ARRAY.replace("BL[0] BL[1] BLB[0] BLB[1] VDD", "BLB[0] BLB[1] BL[0] BL[1] VDD", 1)
    with pytest.raises(array_timing.TimingError, match="ports"):
        array_timing.storage_map(swapped, "array2x2")


def test_the_times_come_from_both_probes():
    output = "\n".join(["Total elapsed time (seconds) = 4.622 ", "", "Total analysis time (seconds) = 0",
                        "Total elapsed time (seconds) = 183.621 ", "", "Total analysis time (seconds) = 178.999"])
    assert array_timing.times(output) == (4.622, 178.999)
    with pytest.raises(array_timing.TimingError, match="1 elapsed and 1 analysis"):
        array_timing.times(output.split("Total elapsed time (seconds) = 183")[0])
