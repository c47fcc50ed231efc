import sys
import types
from pathlib import Path

import pytest

from aucell import cli, sizing
from aucell.sizing import Sizing, SizingError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "design" / "sizing.toml"


def values(**changes):
    table = sizing.starting().as_dict()
    table.update(changes)
    return table


def test_default_loads():
    assert sizing.load(DEFAULT) == sizing.default()


@pytest.mark.parametrize(
    "key, value",
    [("wn", 0.415), ("wmas", 0.415), ("la", 0.145), ("lpd", 0.145), ("wp", 0.4225), ("lp", 0.1501),
     ("wpc", 0.415), ("lwd", 0.145)],
)
def test_limit_just_past_fails(key, value):
    with pytest.raises(SizingError) as error:
        sizing.check(values(**{key: value}))
    assert key in str(error.value)
    assert str(value) in str(error.value)


def test_limits_themselves_pass():
    record = sizing.check(values(wn=0.42, ln=0.15))
    assert (record.wn, record.ln) == (0.42, 0.15)


@pytest.mark.parametrize("value", ["0.42", True, None, [0.42], float("nan")])
def test_non_numeric_value_fails(value):
    with pytest.raises(SizingError, match="wa"):
        sizing.check(values(wa=value))


@pytest.mark.parametrize("key", ["lmas", "lwd"])
def test_missing_key_fails(key):
    table = values()
    del table[key]
    with pytest.raises(SizingError, match=f"missing key {key}"):
        sizing.check(table)


def test_unknown_key_fails():
    with pytest.raises(SizingError, match="unknown key wx"):
        sizing.check(values(wx=0.42))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("wn = 0.42\nln = [0.15\n")
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        sizing.load(tmp_path / "absent.toml")


def test_dump_then_load(tmp_path):
    record = sizing.check(values(wn=0.84, wp=0.5, la=0.2, wmas=1.005))
    path = sizing.dump(record, tmp_path / "sizing.toml")
    assert sizing.load(path) == record
    assert list(sizing.load(path).as_dict()) == list(sizing.KEYS)


def test_ratios():
    record = sizing.check(values(wn=0.84, wa=0.42, wp=0.42))
    assert record.cr == pytest.approx(2)
    assert record.pr == pytest.approx(1)


def test_refused_draw_leaves_build_untouched(tmp_path, monkeypatch, capsys):
    # The layout generator is written separately and may not exist yet.
    try:
        import aucell.layout  # noqa: F401
    except ImportError:
        stand_in = types.ModuleType("aucell.layout")
        stand_in.write_all = lambda record, folder: pytest.fail("layout written for a refused sizing")
        monkeypatch.setitem(sys.modules, "aucell.layout", stand_in)
        monkeypatch.setattr("aucell.layout", stand_in, raising=False)

    out = tmp_path / "build"
    out.mkdir()
    marker = out / "marker"
    marker.write_text("earlier build\n")
    bad = tmp_path / "sizing.toml"
    sizing.dump(Sizing(**values(wn=0.415)), bad)

    assert cli.main(["draw", "--sizing", str(bad), "--out", str(out)]) == 2
    assert "wn = 0.415" in capsys.readouterr().err
    assert marker.read_text() == "earlier build\n"
    assert [path.name for path in out.rglob("*")] == ["marker"]
