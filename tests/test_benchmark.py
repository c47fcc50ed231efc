import pytest

from aucell import benchmark, hand, netlist, sizing, spice

# figures of the default sizing at tt_room, as the hand deck prints them
RECORD = {
    "trip": 0.83069,
    "read_level": 0.315244,
    "read_state_mv": 1484.75,
    "hold_state_mv": 1800.0,
    "leak_pd": 3.51842e-14,
    "leak_pu": 1.33627e-11,
    "leak_pg": 3.51841e-14,
}

VOLTAGES = ("trip", "read_level")
STATES = ("read_state_mv", "hold_state_mv")
CURRENTS = ("leak_pd", "leak_pu", "leak_pg")


def changed(figure, value):
    return RECORD | {figure: value}


def in_order(first, second, order):
    return (first, second) if order == "larger first" else (second, first)


def test_every_hand_figure_has_a_bound():
    assert set(hand.HAND_FIGURES) == {*VOLTAGES, *STATES, *CURRENTS}
    assert set(benchmark.ABSOLUTE) | set(benchmark.RELATIVE) == set(hand.HAND_FIGURES)


def test_equal_figures_pass():
    assert benchmark.compare([RECORD, RECORD], [dict(RECORD), dict(RECORD)]) == []


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", VOLTAGES)
def test_voltage_just_past_the_bound_fails(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] + 0.11e-3), RECORD, order)
    differences = benchmark.compare([RECORD, library], [RECORD, batch])
    assert differences == [benchmark.Difference(1, figure, library[figure], batch[figure])]


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", VOLTAGES)
def test_voltage_inside_the_bound_passes(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] + 0.09e-3), RECORD, order)
    assert benchmark.compare([library], [batch]) == []


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", STATES)
def test_state_just_past_the_bound_fails(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] + 0.11), RECORD, order)
    assert benchmark.compare([library], [batch]) == [benchmark.Difference(0, figure, library[figure], batch[figure])]


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", STATES)
def test_state_inside_the_bound_passes(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] + 0.09), RECORD, order)
    assert benchmark.compare([library], [batch]) == []


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", CURRENTS)
def test_current_just_past_the_bound_fails(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] * (1 + 1.1e-4)), RECORD, order)
    assert benchmark.compare([library], [batch]) == [benchmark.Difference(0, figure, library[figure], batch[figure])]


@pytest.mark.parametrize("order", ["larger first", "larger second"])
@pytest.mark.parametrize("figure", CURRENTS)
def test_current_inside_the_bound_passes(figure, order):
    library, batch = in_order(changed(figure, RECORD[figure] * (1 + 0.9e-4)), RECORD, order)
    assert benchmark.compare([library], [batch]) == []


@pytest.mark.parametrize("side", ["library", "batch"])
@pytest.mark.parametrize("figure", ["trip", "hold_state_mv", "leak_pg"])
def test_missing_figure_fails(figure, side):
    short = dict(RECORD)
    del short[figure]
    library, batch = (short, RECORD) if side == "library" else (RECORD, short)
    assert benchmark.compare([library], [batch]) == [benchmark.Difference(0, figure, library.get(figure), batch.get(figure))]


@pytest.mark.parametrize("side", ["library", "batch"])
def test_missing_candidate_fails(side):
    library, batch = ([RECORD], [RECORD, RECORD]) if side == "library" else ([RECORD, RECORD], [RECORD])
    differences = benchmark.compare(library, batch)
    assert {difference.candidate for difference in differences} == {1}
    assert {difference.figure for difference in differences} == set(RECORD)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.83069", None, True])
def test_garbled_value_fails_even_when_equal(value):
    record = changed("trip", value)
    assert benchmark.compare([record], [record]) == [benchmark.Difference(0, "trip", value, value)]


def test_figure_without_a_bound_fails():
    record = RECORD | {"state_mv": 1800.0}
    assert benchmark.compare([record], [record]) == [benchmark.Difference(0, "state_mv", 1800.0, 1800.0)]


def test_candidates_are_distinct_checked_and_take_one_deck():
    chosen = benchmark.candidates()
    assert len(chosen) == benchmark.COUNT == 20
    assert len(set(chosen)) == 20
    for candidate in chosen:
        assert sizing.check(candidate.as_dict()) == candidate
    assert chosen[0] == sizing.default()
    assert netlist.parameterised(chosen)


def fake_runs(monkeypatch, library, batch):
    monkeypatch.setattr(benchmark, "one_by_one", lambda corner, chosen, folder: library)
    monkeypatch.setattr(benchmark, "together", lambda corner, chosen, folder: batch)


def test_run_with_equal_figures_passes(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, [RECORD] * 20, [RECORD] * 20)
    assert benchmark.main(["--out", str(tmp_path)]) == 0
    assert "ratio" in capsys.readouterr().out


def test_run_prints_every_difference_and_fails(monkeypatch, tmp_path, capsys):
    batch = [RECORD] * 20
    batch[3] = changed("trip", RECORD["trip"] + 0.11e-3)
    batch[7] = {name: value for name, value in RECORD.items() if name != "leak_pu"}
    fake_runs(monkeypatch, [RECORD] * 20, batch)
    assert benchmark.main(["--out", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "2 figures differ between the two ways"
    assert lines[1].startswith("candidate  3 trip ")
    assert lines[2].startswith("candidate  7 leak_pu ") and lines[2].endswith("batch missing")


def test_run_that_ngspice_stops_fails(monkeypatch, tmp_path, capsys):
    def stopped(corner, chosen, folder):
        raise spice.SpiceError("tt_room: ngspice stopped with exit code 1")

    monkeypatch.setattr(benchmark, "one_by_one", stopped)
    assert benchmark.main(["--out", str(tmp_path)]) == 2
    assert "exit code 1" in capsys.readouterr().err
