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


def _past_and_inside(step_nm):
    cases = []
    for key in sizing.KEYS:
        least, largest = sizing.bounds(key)
        step = step_nm / 1000
        cases.append((key, round(least - step, 3), round(least, 3)))
        cases.append((key, round(largest + step, 3), round(largest, 3)))
    return cases


@pytest.mark.parametrize("key, past, inside", _past_and_inside(5))
def test_every_bound_refuses_one_grid_step_past_and_takes_the_bound(key, past, inside):
    with pytest.raises(SizingError) as error:
        sizing.check(values(**{key: past}))
    message = str(error.value)
    assert f"{key} = {past!r} um" in message
    assert f"{inside} um" in message
    assert "\n" not in message
    assert getattr(sizing.check(values(**{key: inside})), key) == inside


@pytest.mark.parametrize("key, value, bound", [("wn", 1e9, "3.0"), ("wn", 42, "3.0"), ("la", 1.005, "1.0"),
                                               ("wpu", 5.005, "5.0"), ("lmas", 4.005, "4.0")])
def test_slip_of_units_is_refused_with_its_bound(key, value, bound):
    with pytest.raises(SizingError, match=rf"^{key} = {value!r} um is (wider|longer) than the largest "
                                          rf"(cell|periphery) (width|length), {bound} um$"):
        sizing.check(values(**{key: value}))


def test_least_width_names_difftap_2():
    with pytest.raises(SizingError, match="least gate width under difftap.2 outside standard-cell areas, 0.42 um"):
        sizing.check(values(wn=0.21))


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
