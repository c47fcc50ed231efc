import csv
import importlib.util
import json
import re
from pathlib import Path

import pytest

from aucell import cli, corners, hand, mismatch, sizing, spice, srrv
from aucell.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("mc_plots", ROOT / "scripts" / "mc_plots.py")
mc_plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mc_plots)

FULL = next(study for study in mismatch.STUDIES if study.key == "srrv_full")
ASSISTED = next(study for study in mismatch.STUDIES if study.key == "srrv")
COLUMN = next(study for study in mismatch.STUDIES if study.key == "bl_diff")


# the studies and the rows they stand beside

def test_the_limits_come_from_the_rows():
    rows = mismatch.spec_rows()
    assert mismatch.row_limit(rows, "read_snm_mc") == 1
    assert mismatch.row_limit(rows, "srrv_mc") == 1
    assert mismatch.row_limit(rows, "bl_diff") == 100
    with pytest.raises(MismatchError, match="no row cell_area"):
        mismatch.row_limit(rows, "cell_area")


def test_the_studies_run_at_the_rows_corners():
    rows = mismatch.spec_rows()
    by_key = {study.key: study for study in mismatch.STUDIES}
    assert by_key["read_snm"].corners == tuple(rows["read_snm_mc"]["corners"])
    assert set(rows["srrv_mc"]["corners"]) <= set(by_key["srrv"].corners)
    assert by_key["bl_diff"].corners == mismatch.COLUMN_CORNERS


def test_a_study_at_a_parameter_names_its_folders_as_signoff_does():
    # signoff sim --at ra=0.0 wrote tt_room_ra_0.0 and tt_room_ra_0.0_sample_1 ... at commit 474eccc
    assert FULL.at_option() == "ra=0.0"
    assert FULL.folder("tt_room") == "tt_room_ra_0.0"
    assert FULL.folder("tt_room", 7) == "tt_room_ra_0.0_sample_7"
    assert FULL.where("tt_room") == "tt_room ra=0.0"
    assert ASSISTED.folder("tt_cold", 3) == "tt_cold_sample_3"
    assert ASSISTED.at_option() is None


@pytest.mark.parametrize("statistic, values, met", [
    ("3sigma", (10.0, 12.0), True),      # mean 11, sigma 1.414, mean - 3 sigma 6.76 against 6
    ("3sigma", (6.5, 7.0, 7.5), False),  # mean 7, sigma 0.5, mean - 3 sigma 5.5 against 6
    (None, (6.0, 9.0), True),
    (None, (5.99, 100.0), False),
], ids=["3sigma_met", "3sigma_missed", "every_sample_met", "one_sample_missed"])
def test_a_row_is_judged_by_its_own_statistic(statistic, values, met):
    result = mismatch.Result(ASSISTED, "tt_cold", 6.0, statistic, 0.0, values)
    assert result.met == met


# study runs on a stand-in for signoff sim

def fake_signoff(values, signoff_sigma_factor=1.0, missing=None):
    """Stands in for run_samples: writes each sample's log and values.csv as signoff does.

    values maps a corner to its samples. signoff_sigma_factor scales the sigma in values.csv, and
    missing = (corner, sample) leaves that sample's log out.
    """
    calls = []

    def run(bench, corner, count, config, out=None, at=None, jobs=None):
        calls.append({"bench": bench, "corner": corner, "count": count, "at": at, "jobs": jobs})
        study = next(study for study in mismatch.STUDIES if study.bench == bench and study.at_option() == at)
        root = Path(out) / "spec"
        rows = mismatch.spec_rows()
        lines = [["row", "where", "value", "unit", "netlist"]]
        for name in corner.split(","):
            samples = values[name][:count]
            log = f"{study.figure} = {samples[0] + 5:.3f}\n"
            (root / bench / study.folder(name)).mkdir(parents=True)
            (root / bench / study.folder(name) / study.log).write_text(log)
            for index, value in enumerate(samples, 1):
                if missing == (name, index):
                    continue
                folder = root / bench / study.folder(name, index)
                folder.mkdir(parents=True)
                (folder / study.log).write_text(f"state_mv = 1800.000\n{study.figure} = {value:.3f}\n")
            if rows[study.row].get("statistic") == "3sigma":
                figures = mismatch.statistics(samples)
                sigma = signoff_sigma_factor * figures.sigma
                label = f"{study.where(name)}, 3sigma of {count} samples"
                lines += [[study.row, label, repr(figures.mean - 3 * sigma), "mV", "layout"],
                          [study.row, label, repr(figures.mean + 3 * sigma), "mV", "layout"]]
        with (root / "values.csv").open("w", newline="") as file:
            csv.writer(file).writerows(lines)
        return root
    return run, calls


SAMPLES = {"tt_cold": [700.0, 720.0, 760.0, 740.0], "tt_room": [650.0, 690.0, 670.0, 710.0],
           "tt_hot": [600.0, 640.0, 660.0, 620.0]}


def test_a_study_reads_every_sample_and_agrees_with_signoff(monkeypatch, tmp_path):
    run, calls = fake_signoff(SAMPLES)
    monkeypatch.setattr(mismatch, "run_samples", run)
    results = mismatch.study([ASSISTED], 4, out=tmp_path, jobs=4)
    assert calls == [{"bench": "srrv", "corner": "tt_cold,tt_room,tt_hot", "count": 4, "at": None, "jobs": 4}]
    assert [result.corner for result in results] == ["tt_cold", "tt_room", "tt_hot"]

    # tt_hot by hand: mean 630, sample variance (900 + 100 + 900 + 100) / 3, least 600
    hot = results[2]
    assert hot.values == (600.0, 640.0, 660.0, 620.0)
    assert hot.statistics.mean == pytest.approx(630.0)
    assert hot.statistics.sigma == pytest.approx((2000 / 3) ** 0.5)
    assert hot.statistics.least == 600.0
    assert hot.nominal == 605.0
    assert hot.limit == 1.0 and hot.statistic == "3sigma" and hot.met


def test_a_study_at_full_word_line_passes_ra_to_signoff(monkeypatch, tmp_path):
    run, calls = fake_signoff(SAMPLES)
    monkeypatch.setattr(mismatch, "run_samples", run)
    results = mismatch.study([FULL], 3, out=tmp_path)
    assert calls[0]["at"] == "ra=0.0" and calls[0]["corner"] == "tt_room"
    assert results[0].values == (650.0, 690.0, 670.0)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.01])
def test_a_statistic_that_differs_from_signoffs_fails(monkeypatch, tmp_path, factor):
    run, _ = fake_signoff(SAMPLES, signoff_sigma_factor=factor)
    monkeypatch.setattr(mismatch, "run_samples", run)
    with pytest.raises(MismatchError, match="against signoff's"):
        mismatch.study([ASSISTED], 4, out=tmp_path)


def test_a_missing_sample_fails_the_study(monkeypatch, tmp_path):
    run, _ = fake_signoff(SAMPLES, missing=("tt_room", 3))
    monkeypatch.setattr(mismatch, "run_samples", run)
    with pytest.raises(MismatchError, match=r"tt_room_sample_3/command.log: cannot be read"):
        mismatch.study([ASSISTED], 4, out=tmp_path)


def test_a_3sigma_row_without_signoffs_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsrrv,tt_cold,762.9,mV,layout\n")
    with pytest.raises(MismatchError, match="0 values of srrv_mc at tt_cold, 3sigma of 500 samples"):
        mismatch.signoff_statistic(path, "srrv_mc", "tt_cold", 500)


def test_a_row_without_a_statistic_is_not_set_beside_signoff(monkeypatch, tmp_path):
    values = {"ss_cold": [1886.2, 1886.5, 1886.0], "sf_cold": [1888.1, 1888.5, 1888.3]}
    run, _ = fake_signoff(values)
    monkeypatch.setattr(mismatch, "run_samples", run)
    results = mismatch.study([COLUMN], 3, out=tmp_path)
    assert [result.statistic for result in results] == [None, None]
    assert results[0].statistics.least == 1886.0


def test_one_sample_is_refused_before_signoff(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "run_samples", lambda *_, **__: pytest.fail("signoff ran"))
    with pytest.raises(MismatchError, match="1 samples a corner"):
        mismatch.study(count=1, out=tmp_path)


def test_the_samples_file_reads_back(tmp_path):
    results = [mismatch.Result(FULL, "tt_room", 1.0, "3sigma", 566.7, (540.0, 560.0, 580.0))]
    path = mismatch.save(results, tmp_path / "mc.json")
    records = mismatch.load(path)
    assert records[0]["where"] == "tt_room ra=0.0"
    assert records[0]["statistics"].mean == pytest.approx(560.0)


@pytest.mark.parametrize("text", ["", "{}", '{"results": [{"values": [1.0]}]}',
                                  '{"results": [{"values": [1.0, "fast"]}]}'],
                         ids=["empty", "no_results", "one_sample", "text_sample"])
def test_a_broken_samples_file_fails(tmp_path, text):
    path = tmp_path / "mc.json"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.load(path)


# the printed tables

def results_for_print(assisted_least=600.0, bl_diff_low=1885.0):
    return [
        mismatch.Result(ASSISTED, "tt_room", 1.0, "3sigma", 715.0, (650.0, 700.0, 750.0)),
        mismatch.Result(FULL, "tt_room", 1.0, "3sigma", 566.7, (500.0, 550.0, 600.0)),
        mismatch.Result(COLUMN, "ss_cold", 100.0, None, 1886.5, (bl_diff_low, 1886.0, 1887.0)),
        mismatch.Result(ASSISTED, "tt_hot", 1.0, "3sigma", 685.0, (assisted_least, 650.0, 700.0)),
    ]


def test_the_study_prints_its_table(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(mismatch, "study", lambda **_: results_for_print())
    assert cli.main(["mc", "study", "--samples", "3", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()

    # tt_room with assist: mean 700, sigma 50, mean - 3 sigma 550, least 650, P(< 1 mV) = Phi(-13.98)
    row = next(line for line in lines if line.startswith("SRRV with assist") and "tt_room" in line)
    assert row.split()[3:10] == ["tt_room", "715.0", "700.0", "50.0", "550.0", "650.0", "1"]
    assert "srrv_mc, met" in row
    assert "beside srrv_mc, not judged" in next(line for line in lines if line.startswith("SRRV at full"))
    assert (tmp_path / "mc.json").is_file()


def test_the_study_sets_srrv_beside_the_reference(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(mismatch, "study", lambda **_: results_for_print())
    cli.main(["mc", "study", "--samples", "3", "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()

    # full word line: mean 550, sigma 50, P(< 0) = Phi(-11) = 1.91e-28, P(< 180 mV) = Phi(-7.4) = 6.81e-14
    full = next(line for line in lines if line.startswith("sky130, RA low"))
    assert full.split()[-4:] == ["550.0", "50.0", "1.91e-28", "6.81e-14"]
    assert next(line for line in lines if line.startswith("65 nm, word line at VDD")).split()[-2:] == ["1.00e-09",
                                                                                                        "1.19e-04"]
    assert "The assist moves the mean by +150.0 mV and the sigma by +0.0 mV." in lines
    assert "10% of VDD is 120 mV at 65 nm and 180 mV here." in " ".join(lines)


@pytest.mark.parametrize("assisted_least, bl_diff_low, status", [
    (600.0, 1885.0, 0),
    (-1000.0, 1885.0, 1),   # tt_hot: mean - 3 sigma below 1 mV
    (600.0, 99.0, 1),       # ss_cold: one sample below 100 mV
], ids=["met", "srrv_missed", "bl_diff_missed"])
def test_the_study_exits_non_zero_when_a_row_misses(monkeypatch, capsys, tmp_path, assisted_least, bl_diff_low,
                                                    status):
    monkeypatch.setattr(mismatch, "study", lambda **_: results_for_print(assisted_least, bl_diff_low))
    assert cli.main(["mc", "study", "--samples", "3", "--out", str(tmp_path)]) == status
    assert ("missed" in capsys.readouterr().out) == bool(status)


def test_an_underflowed_tail_is_printed_as_a_bound(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(mismatch, "study", lambda **_: results_for_print())
    cli.main(["mc", "study", "--samples", "3", "--out", str(tmp_path)])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("bit-line"))
    assert "< 1e-300" in row


# RA from signoff sim --at ra=V

def test_ra_is_read_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RA", raising=False)
    assert srrv.signoff_ra(1.8) is None
    monkeypatch.setenv("SIGNOFF_RA", "0.0")
    assert srrv.signoff_ra(1.8) == 0.0


@pytest.mark.parametrize("text", ["low", "nan", "-0.1", "1.9"])
def test_a_bad_ra_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RA", text)
    with pytest.raises(srrv.RetentionError, match="SIGNOFF_RA"):
        srrv.signoff_ra(1.8)


def ra_lines(deck: str) -> list[str]:
    return [line.strip() for line in deck.splitlines() if re.match(r"\s*(Vra|alter vra)\b", line)]


def test_the_step_decks_take_ra_low_and_keep_vdd_without_it():
    assisted = srrv.signoff_deck("header.spice", "cells.spice", 1.8)
    full = srrv.signoff_deck("header.spice", "cells.spice", 1.8, 0.0)
    assert ra_lines(assisted(supply=1.8, prefix="", hold=True)) == ["Vra ra 0 0", "alter vra dc = $periphery"]
    assert ra_lines(assisted(supply=0.9, prefix="", hold=False)) == ["Vra ra 0 {vdd}"]
    assert ra_lines(full(supply=1.8, prefix="", hold=True)) == ["Vra ra 0 0", "alter vra dc = 0"]
    assert ra_lines(full(supply=0.9, prefix="", hold=False)) == ["Vra ra 0 0"]


def test_the_bench_under_signoff_reads_with_ra_low(under_signoff, monkeypatch):
    decks = []

    def steps(deck, folder, name, init=True):
        decks.append(deck)
        raise spice.SpiceError("stop after the first step")
    under_signoff(steps)
    monkeypatch.setenv("SIGNOFF_RA", "0")
    assert srrv.main() == 2
    assert ra_lines(decks[0]) == ["Vra ra 0 0", "alter vra dc = 0"]


# the hand deck with mismatch

TT_ROOM = corners.pick(["tt_room"])[0]


def test_the_hand_deck_switches_mismatch_on_with_a_seed():
    record = sizing.load(cli.SIZING)
    plain = spice.batch_deck("hand", TT_ROOM, [record], step=hand.TRIP_STEP)
    sampled = spice.batch_deck("hand", TT_ROOM, [record], step=hand.TRIP_STEP, seed=17)
    assert "MC_MM_SWITCH=1" not in plain and ".option seed" not in plain
    # The kit's section sets the switch to 0 first, and the later line wins.
    assert sampled.index(".param MC_MM_SWITCH=0") < sampled.index(".param MC_MM_SWITCH=1")
    assert ".option seed=17" in sampled.splitlines()


@pytest.fixture(scope="module")
def hand_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand_mc")
    record = sizing.load(cli.SIZING)
    return {name: mismatch.hand_run(TT_ROOM, record, folder / name, seed)
            for name, seed in (("nominal", None), ("first", 1), ("again", 1), ("second", 2))}


def test_a_seed_repeats_its_sample_and_another_seed_differs(hand_runs):
    assert hand_runs["first"] == hand_runs["again"]
    for name in mismatch.LEVELS:
        assert hand_runs["first"][name] != hand_runs["second"][name]
        assert hand_runs["first"][name] != hand_runs["nominal"][name]


def test_the_nominal_run_is_the_hand_models_proof(hand_runs, tmp_path):
    # aucell hand's own circuits at tt_room, without mismatch
    records = spice.batch("hand", TT_ROOM, [sizing.load(cli.SIZING)], tmp_path, hand.HAND_FIGURES, step=hand.TRIP_STEP)
    assert hand_runs["nominal"] == {name: 1000 * records[0][0][name] for name in mismatch.LEVELS}


def fake_hand_run(levels, lost=None):
    def run(corner, record, folder, seed=None):
        if lost is not None and seed == lost:
            raise MismatchError(f"{corner.name}, sample {seed}: the cell loses its state")
        return {"trip": 830.0, "read_level": 315.0} if seed is None else levels(seed)
    return run


def test_hand_levels_gather_every_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "hand_run", fake_hand_run(lambda seed: {"trip": 820.0 + seed, "read_level": 300.0}))
    levels = mismatch.hand_levels(TT_ROOM, sizing.load(cli.SIZING), 4, tmp_path, workers=2)
    assert levels.samples["trip"] == (821.0, 822.0, 823.0, 824.0)
    assert levels.shift("trip") == pytest.approx(-7.5)
    assert levels.shift("read_level") == pytest.approx(-15.0)


def test_a_sample_that_loses_its_state_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "hand_run", fake_hand_run(lambda seed: {"trip": 830.0, "read_level": 315.0}, lost=3))
    with pytest.raises(MismatchError, match="sample 3"):
        mismatch.hand_levels(TT_ROOM, sizing.load(cli.SIZING), 4, tmp_path, workers=2)


@pytest.mark.parametrize("trip, status", [(834.9, 0), (835.1, 1), (825.1, 0), (824.9, 1)])
def test_the_hand_command_holds_each_mean_within_5_mv(monkeypatch, capsys, tmp_path, trip, status):
    # two samples trip - 10 and trip + 10 give the mean trip against the nominal 830
    def levels(seed):
        return {"trip": trip + (10.0 if seed == 1 else -10.0), "read_level": 315.0 + (20.0 if seed == 1 else -20.0)}
    monkeypatch.setattr(mismatch, "hand_run", fake_hand_run(levels))
    assert cli.main(["mc", "hand", "--samples", "2", "--out", str(tmp_path)]) == status
    lines = capsys.readouterr().out.splitlines()
    trip_line = next(line for line in lines if line.startswith("V_TRIP"))
    assert trip_line.split()[1:4] == ["830.0", f"{trip:.1f}", f"{trip - 830.0:+.1f}"]
    read_line = next(line for line in lines if line.startswith("V_READ"))
    assert read_line.split()[4:7] == ["28.3", "295.0", "34"]


# the histograms

def test_the_histograms_are_drawn_small(tmp_path):
    results = [mismatch.Result(ASSISTED, "tt_cold", 1.0, "3sigma", 762.9, tuple(700.0 + 5 * (i % 20) for i in range(60))),
               mismatch.Result(COLUMN, "sf_cold", 100.0, None, 1888.5, tuple(1888.0 + 0.01 * i for i in range(60)))]
    path = mismatch.save(results, tmp_path / "mc.json")
    assert mc_plots.main([str(path), str(tmp_path / "doc")]) == 0
    picture = tmp_path / "doc" / mc_plots.NAME
    assert 0 < picture.stat().st_size < mc_plots.LARGEST_PNG_BYTES


def test_the_histograms_refuse_an_empty_file(tmp_path):
    path = tmp_path / "mc.json"
    path.write_text(json.dumps({"results": []}))
    assert mc_plots.main([str(path), str(tmp_path / "doc")]) == 2
