import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from aucell import butterfly, corners, sizing, snm, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

# The word-line level and the margins must agree with the signoff deck's within this, in mV.
AGREEMENT_MV = 0.1

(TT_ROOM,) = corners.pick(["tt_room"])


def printed(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def records_of(results):
    return [[{name: result[name] for name in butterfly.PRINTED}] for result in results]


def cr2():
    return dataclasses.replace(sizing.default(), wn=0.84)


@pytest.fixture(scope="module")
def two_candidates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two") / "run"
    return folder, butterfly.run(TT_ROOM, [sizing.default(), cr2()], folder)


def test_batch_agrees_with_the_signoff_deck(tmp_path, capsys, monkeypatch):
    # A second simulation of the same figures, through the committed cells and aucell.snm as signoff runs them.
    monkeypatch.setenv("SIGNOFF_VDD", str(TT_ROOM.vdd))
    folder = tmp_path / "signoff"
    output = spice.run(spice.standalone(spice.render("butterfly"), "tt", 27, ROOT / "cells"), folder)
    v_wl_mv = printed(output)["v_wl_mv"]
    assert snm.main(["butterfly", str(folder)]) == 0
    margins = printed(capsys.readouterr().out)

    (batch,) = butterfly.run(TT_ROOM, [sizing.load(ROOT / "design" / "sizing.toml")], tmp_path / "batch")
    assert batch["v_wl_mv"] == pytest.approx(v_wl_mv, abs=AGREEMENT_MV)
    assert set(margins) == set(snm.FIGURES)
    for name in snm.FIGURES:
        assert batch[name] == pytest.approx(margins[name], abs=AGREEMENT_MV), name


def test_two_candidates_agree_with_single_runs(tmp_path, two_candidates):
    _, together = two_candidates
    alone = [butterfly.run(TT_ROOM, [candidate], tmp_path / f"alone{index}")[0]
             for index, candidate in enumerate((sizing.default(), cr2()))]
    for index, (batch, single) in enumerate(zip(together, alone)):
        assert set(batch) == set(butterfly.FIGURES)
        for name in butterfly.FIGURES:
            assert batch[name] == pytest.approx(single[name], rel=1e-9, abs=1e-9), f"candidate {index}, {name}"

    # CR = 2 must read with the larger margin.
    assert together[1]["read_snm_mv"] > together[0]["read_snm_mv"]


def test_batch_without_nodeset_withholds_the_curves(tmp_path):
    deck = spice.batch_deck("butterfly", TT_ROOM, [sizing.default()])
    assert ".nodeset" in deck
    balanced = "\n".join(line for line in deck.splitlines() if not line.startswith(".nodeset"))
    folder = tmp_path / "run"
    records = spice.parse(spice.run(balanced, folder, "butterfly"), TT_ROOM.name, 1, ("state_mv",))

    assert records[0][0]["state_mv"] < 500 * TT_ROOM.vdd
    assert "v_wl_mv" not in records[0][0]
    assert not list(folder.glob("candidate0_*.dat"))
    with pytest.raises(snm.CurveError, match="tt_room, candidate 0: the cell holds no state"):
        butterfly.figures(TT_ROOM, records, folder)


def test_missing_curve_file_names_the_candidate(tmp_path, two_candidates):
    source, results = two_candidates
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    butterfly.curve_file(folder, 1, "read", "a").unlink()
    with pytest.raises(snm.CurveError, match=r"tt_room, candidate 1, read curves: .*candidate1_read_a\.dat: no such file"):
        butterfly.figures(TT_ROOM, records_of(results), folder)


def test_garbled_curve_file_names_the_candidate(tmp_path, two_candidates):
    source, results = two_candidates
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    shutil.copyfile(CASES / "truncated.dat", butterfly.curve_file(folder, 1, "write", "b"))
    with pytest.raises(snm.CurveError, match=r"tt_room, candidate 1, write curves: .*candidate1_write_b\.dat: line"):
        butterfly.figures(TT_ROOM, records_of(results), folder)


@pytest.fixture
def bench_curves(tmp_path):
    # The hold pair is stood in for by the read pair, which the extractor reads the same way.
    for pair, case in (("hold", "read"), ("read", "read"), ("write", "write")):
        for side in "ab":
            shutil.copyfile(CASES / f"bench_{case}_{side}.dat", butterfly.curve_file(tmp_path, 0, pair, side))
    return tmp_path


def test_state_at_half_the_supply_is_kept(bench_curves):
    record = {"state_mv": 500 * TT_ROOM.vdd, "v_wl_mv": 1600.0, "driver_read_ua": 60.0}
    (result,) = butterfly.figures(TT_ROOM, [[record]], bench_curves)
    assert result["state_mv"] == 900.0
    assert result["read_snm_mv"] == result["hold_snm_mv"] > 100
    assert result["wnm_mv"] > 0
    assert [result[f"{pair}_middle_{name}"] for pair in ("hold", "read") for name in ("state", "lobe_mv")] == [0] * 4


def test_a_middle_point_is_reported_apart(bench_curves):
    # The read pair of case D1, at sf_cold with the word line at VDD.
    for side in "ab":
        shutil.copyfile(CASES / f"wordline_1v80_sf_cold_read_{side}.dat",
                        butterfly.curve_file(bench_curves, 0, "read", side))
    record = {"state_mv": 1800.0, "v_wl_mv": 1800.0, "driver_read_ua": 60.0}
    (result,) = butterfly.figures(TT_ROOM, [[record]], bench_curves)
    assert result["read_snm_mv"] == pytest.approx(230.679, abs=1e-3)
    assert result["read_middle_state"] == 1
    assert result["read_middle_lobe_mv"] == pytest.approx(18.389, abs=1e-3)
    assert (result["hold_middle_state"], result["hold_middle_lobe_mv"]) == (0, 0.0)


def test_state_just_below_half_the_supply_fails(bench_curves):
    record = {"state_mv": 500 * TT_ROOM.vdd - 0.1, "v_wl_mv": 1600.0, "driver_read_ua": 60.0}
    with pytest.raises(snm.CurveError, match=r"tt_room, candidate 0: the cell holds no state \(state_mv = 899\.9 mV"):
        butterfly.figures(TT_ROOM, [[record]], bench_curves)


def test_missing_figure_fails(bench_curves):
    record = {"state_mv": 1800.0, "v_wl_mv": 1600.0}
    with pytest.raises(snm.CurveError, match="tt_room, candidate 0: the deck printed no driver_read_ua"):
        butterfly.figures(TT_ROOM, [[record]], bench_curves)


@pytest.mark.parametrize("pair", snm.PAIRS)
def test_a_pair_cut_at_the_same_line_names_the_candidate(bench_curves, pair):
    for side in "ab":
        path = butterfly.curve_file(bench_curves, 0, pair, side)
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:250]))
    record = {"state_mv": 1800.0, "v_wl_mv": 1600.0, "driver_read_ua": 60.0}
    with pytest.raises(snm.CurveError, match=rf"tt_room, candidate 0, {pair} curves: .*candidate0_{pair}_a\.dat: "
                       r"the forced axis stops at 1\.14 V, short of the sweep's end at 1\.9 V$"):
        butterfly.figures(TT_ROOM, [[record]], bench_curves)


def test_stale_curves_are_removed_before_the_run(tmp_path):
    stale = butterfly.curve_file(tmp_path, 0, "hold", "a")
    stale.write_text("stale\n")
    with pytest.raises(spice.SpiceError, match="nokit holds no"):
        butterfly.run(TT_ROOM, [sizing.default()], tmp_path, kit_root=tmp_path / "nokit")
    assert not stale.exists()
