import pytest

from aucell import benchmark, corners, optimise, search_bench, sizing, spice
from aucell.search_bench import Accounting, Form, Measurement, Run

# figures of a made-up candidate, in mV
RECORD = {"hold_snm_mv": 649.04, "read_snm_mv": 375.96, "v_wl_mv": 1430.21, "write_trip_mv": 866.0,
          "cr2_read_snm_mv": 375.16, "cr2_read_margin_mv": 0.80, "bl_diff_mv": 2054.47}

CORNER = corners.pick(["sf_cold"])[0]


def in_order(first, second, order):
    return (first, second) if order == "larger first" else (second, first)


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", ["read_snm_mv", "bl_diff_mv"])
def test_figure_inside_the_bound_passes(figure, order):
    library, batch = in_order(RECORD | {figure: RECORD[figure] + 0.09}, RECORD, order)
    assert search_bench.compare([RECORD, library], [RECORD, batch]) == []


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", ["read_snm_mv", "bl_diff_mv"])
def test_figure_just_past_the_bound_fails(figure, order):
    library, batch = in_order(RECORD | {figure: RECORD[figure] + 0.11}, RECORD, order)
    differences = search_bench.compare([RECORD, library], [RECORD, batch])
    assert differences == [benchmark.Difference(1, figure, library[figure], batch[figure])]


@pytest.mark.parametrize("side", ["library", "batch"])
def test_missing_figure_or_candidate_fails(side):
    short = {name: value for name, value in RECORD.items() if name != "write_trip_mv"}
    library, batch = ([short], [RECORD]) if side == "library" else ([RECORD], [short])
    assert [difference.figure for difference in search_bench.compare(library, batch)] == ["write_trip_mv"]
    library, batch = ([RECORD], [RECORD, RECORD]) if side == "library" else ([RECORD, RECORD], [RECORD])
    assert {difference.candidate for difference in search_bench.compare(library, batch)} == {1}


def test_value_that_is_not_a_number_fails_even_when_equal():
    record = RECORD | {"bl_diff_mv": float("nan")}
    assert len(search_bench.compare([record], [record])) == 1


def made_up() -> Measurement:
    batch = Form(12.5, [Run("butterfly", 2.0, Accounting(0.3, 1.2, 0.1, 1.8)),
                        Run("column", 10.0, Accounting(2.0, 6.0, 1.5, 9.8))], [RECORD, RECORD])
    library = Form(38.5, [Run("butterfly", 7.0, Accounting(6.0, 0.6, 0.0, 6.9)),
                          Run("column", 12.0, Accounting(8.0, 3.0, 0.0, 11.9))] * 2, [RECORD, RECORD])
    return Measurement(CORNER, 2, batch, library, include_load=0.25, library_load=5.0)


def test_ratio_and_floor_match_a_hand_calculation():
    butterfly, column, total = search_bench.rows(made_up())
    assert butterfly == search_bench.Row("butterfly", 2.0, 14.0, 1, 0.3, 2, 12.0, pytest.approx(1.45))
    assert butterfly.ratio == pytest.approx(7.0)
    assert column == search_bench.Row("column", 10.0, 24.0, 1, 2.0, 2, 16.0, pytest.approx(6.25))
    assert column.ratio == pytest.approx(2.4)
    assert total == search_bench.Row("total", 12.5, 38.5, 2, pytest.approx(2.3), 4, 28.0, pytest.approx(7.7))
    assert total.ratio == pytest.approx(3.08)


def test_shares_of_the_batch_time_match_a_hand_calculation():
    shares = search_bench.breakdown(made_up().batch)
    assert list(shares.values()) == pytest.approx([2.3, 7.2, 1.6, 0.5, 0.4, 0.5])
    assert sum(shares.values()) == pytest.approx(12.5)


def probes(*readings) -> str:
    lines = []
    for elapsed, analysis in readings:
        lines += [f"Total elapsed time (seconds) = {elapsed} ", f"Total analysis time (seconds) = {analysis}"]
    return "\n".join(lines) + "\n"


# start of candidate 0, start of candidate 1, end of its reset, end
GOOD = (("0.400", "0"), ("1.200", "0.75"), ("1.250", "0"), ("2.000", "0.7"))


def test_accounting_of_two_candidates_matches_a_hand_calculation():
    times = search_bench.accounting(probes(*GOOD), 2, "test.log")
    assert times == Accounting(0.4, pytest.approx(1.45), pytest.approx(0.05), 2.0)


@pytest.mark.parametrize("readings, message", [
    (GOOD[:3], "3 elapsed and 3 analysis times, not 4"),
    ((), "0 elapsed and 0 analysis times"),
    ((GOOD[0], ("1.2x", "0.75"), *GOOD[2:]), "'1.2x', which is not a number"),
    ((GOOD[0], ("1.200", "nan"), *GOOD[2:]), "'nan', which is not a time"),
    ((GOOD[0], ("1.300", "0.75"), *GOOD[2:]), "runs backwards"),
    ((("0.400", "0.1"), *GOOD[1:]), "has not run"),
    ((GOOD[0], ("1.200", "1.5"), *GOOD[2:]), "add up to more than"),
])
def test_missing_or_garbled_accounting_fails(readings, message):
    with pytest.raises(search_bench.BenchError, match=message):
        search_bench.accounting(probes(*readings), 2, "test.log")


def test_garbled_accounting_line_fails():
    text = probes(*GOOD).replace("(seconds) = 0.7\n", "(seconds)= 0.7\n")
    with pytest.raises(search_bench.BenchError, match="4 elapsed and 3 analysis times"):
        search_bench.accounting(text, 2, "test.log")


def ran(output):
    """Stands in for spice._execute: leaves the deck and the given log in the run folder, as spice does."""
    def execute(deck, folder, name, init=True):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        (folder / f"{name}.log").write_text(output)
        return 0, output
    return execute


def test_garbled_log_of_a_run_fails_the_screen(monkeypatch, tmp_path):
    def screen(corner, group, folder, library, probe):
        spice._execute("\n".join(f"echo aucell candidate={index}" for index in range(len(group))), folder, "write")
        return [dict(RECORD) for _ in group]

    monkeypatch.setattr(optimise, "_screen", screen)
    monkeypatch.setattr(spice, "_execute", ran(probes(*GOOD)))
    form = search_bench.screen(CORNER, [[sizing.default()] * 2], [tmp_path], library=False)
    assert [(run.deck, run.times.load) for run in form.runs] == [("write", 0.4)]

    monkeypatch.setattr(spice, "_execute", ran(probes(*GOOD[:3])))
    with pytest.raises(search_bench.BenchError, match=r"sf_cold, .*write\.log: ngspice printed 3 elapsed"):
        search_bench.screen(CORNER, [[sizing.default()] * 2], [tmp_path], library=False)


def test_the_screen_gets_the_lib_form_and_the_probe_as_parameters(monkeypatch, tmp_path):
    given = []

    make_deck, execute = spice.batch_deck, spice._execute

    def screen(corner, group, folder, library, probe):
        given.append((len(group), library, probe, spice.batch_deck is make_deck and spice._execute is execute))
        return [dict(RECORD) for _ in group]

    monkeypatch.setattr(optimise, "_screen", screen)
    search_bench.screen(CORNER, [[sizing.default()]] * 2, [tmp_path / "one", tmp_path / "two"], library=True)
    assert given == [(1, True, search_bench.PROBE, True)] * 2


def test_candidates_are_the_starting_points_with_one_finger_count():
    chosen = search_bench.candidates()
    assert len(set(chosen)) == len(optimise.STARTING_POINTS)
    assert chosen[0].wn == chosen[0].wa == 0.42 and chosen[0].lmas == sizing.default().lmas


def test_starting_points_of_two_finger_counts_fail(monkeypatch):
    def starting_points(base):
        return [{key: optimise.steps(key, value) for key, value in (base.as_dict() | {"wpu": wpu}).items()
                 if key in optimise.SPACE} for wpu in (0.84, 1.26)]

    monkeypatch.setattr(optimise, "starting_points", starting_points)
    with pytest.raises(search_bench.BenchError, match="1 and 2 fingers"):
        search_bench.candidates()


def test_run_with_equal_figures_prints_the_table_and_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(search_bench, "measure", lambda corner, chosen, out, progress=None: made_up())
    assert search_bench.main(["--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    total = next(line for line in out.splitlines() if line.startswith("total"))
    assert total.split() == ["total", "12.50", "38.50", "3.08", "2", "2.30", "4", "28.00", "7.70"]
    assert "the figures of all 2 candidates agree within 0.1 mV" in out


def test_run_with_a_difference_exits_one(monkeypatch, tmp_path, capsys):
    measurement = made_up()
    measurement.batch.figures[1] = RECORD | {"bl_diff_mv": RECORD["bl_diff_mv"] + 0.2}
    monkeypatch.setattr(search_bench, "measure", lambda corner, chosen, out, progress=None: measurement)
    assert search_bench.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "where the batch time goes" in captured.out
    assert captured.err.splitlines()[1].startswith("candidate  1 bl_diff_mv ")


def test_run_with_a_garbled_log_exits_two_with_one_line(monkeypatch, tmp_path, capsys):
    def garbled(corner, chosen, out, progress=None):
        search_bench.accounting(probes(*GOOD[:3]), 2, "sf_cold, batch/write/write.log")

    monkeypatch.setattr(search_bench, "measure", garbled)
    assert search_bench.main(["--out", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and "write.log: ngspice printed 3 elapsed" in captured.err


def test_real_screen_of_two_candidates(tmp_path):
    measurement = search_bench.measure(corners.pick(["tt_room"])[0], search_bench.candidates()[:2], tmp_path,
                                       workers=2)
    assert search_bench.compare(measurement.library.figures, measurement.batch.figures) == []
    assert [set(figures) for figures in measurement.batch.figures] == [set(search_bench.FIGURES)] * 2

    found = search_bench.rows(measurement)
    assert [(row.deck, row.batch_loads, row.library_loads) for row in found] == [
        ("butterfly", 1, 2), ("write", 1, 2), ("wordline", 1, 2), ("column", 1, 2), ("total", 4, 8)]
    assert all(row.batch > 0 and row.library > 0 and row.batch_load > 0 and row.library_load > 0 for row in found)
    assert 0 < found[-1].floor < found[-1].batch
    assert sum(search_bench.breakdown(measurement.batch).values()) == pytest.approx(measurement.batch.seconds)
    assert (tmp_path / "batch" / "column" / "column.log").is_file()
    assert (tmp_path / "library" / "candidate1" / "column" / "column.log").is_file()
