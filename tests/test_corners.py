import pytest

from aucell import corners
from aucell.corners import CornerError


def test_specification_corners():
    table = corners.load()
    assert len(table) == 11
    assert table["sf_cold"] == corners.Corner("sf_cold", "sf", 1.8, -40.0)
    assert {corner.vdd for corner in table.values()} == {1.8}


def test_pick_keeps_the_order_asked():
    assert [corner.name for corner in corners.pick(["tt_hot", "ss_cold"])] == ["tt_hot", "ss_cold"]


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="unknown corner nokit"):
        corners.pick(["tt_room", "nokit"])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners.load(tmp_path / "absent.toml")


def test_garbled_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(CornerError, match="garbles"):
        corners.load(path)


def test_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(CornerError, match="names no corner"):
        corners.load(path)
