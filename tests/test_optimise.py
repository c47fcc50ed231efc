import dataclasses
from pathlib import Path

import pytest

from aucell import cli, mismatch, optimise, sizing, views
from aucell.optimise import Candidate

ROOT = Path(__file__).resolve().parents[1]
LEAST = sizing.default()


def candidate(index, area, v_wl, figures=None, side=4.695, failure=None):
    """A made-up candidate with V_WL at one corner and any other figures given."""
    at = {"v_wl_mv": v_wl} | (figures or {})
    return Candidate(index, LEAST, area, side, {"tt_room": at}, failure)


# target

def test_the_default_bounds_are_the_specifications_rows():
    bounds = optimise.default_bounds()
    assert bounds == {"hold_snm": 300, "read_snm": 100, "write_trip": 200, "bl_diff": 100, "srrv": 250, "cr2_read": 0}
    assert optimise.default_mc_bounds() == {"read_snm_mc": 1, "srrv_mc": 1, "bl_diff_mc": 100}


def test_a_target_replaces_only_the_bounds_it_names():
    bounds = optimise.parse_bounds("read_snm=150, hold_snm=350", optimise.default_bounds())
    assert bounds["read_snm"] == 150 and bounds["hold_snm"] == 350
    assert bounds["write_trip"] == 200


@pytest.mark.parametrize("text, message", [
    ("read_margin=150", "'read_margin' is not a row of the target"),
    ("read_snm=-1", "must be a finite number of mV, zero or more"),
    ("read_snm=many", "the bound of read_snm, 'many', is not a number$"),
    ("read_snm=nan", "must be a finite number"),
    ("read_snm", "gives no bound"),
    ("cr2_read=of", "the bound of cr2_read, 'of', is not a number or off$"),
    ("cr2_read=", "the bound of cr2_read, '', is not a number or off$"),
], ids=["unknown_row", "negative", "non_numeric", "not_finite", "no_bound", "criterion_garbled", "criterion_empty"])
def test_a_bad_target_is_refused(text, message):
    with pytest.raises(optimise.TargetError, match=message):
        optimise.parse_bounds(text, optimise.default_bounds())


@pytest.mark.parametrize("text", ["cr2_read=off", "read_snm=150, cr2_read=Off", "cr2_read=off,read_snm=150"])
def test_the_criterion_alone_can_be_off(text):
    bounds = optimise.parse_bounds(text, optimise.default_bounds())
    assert "cr2_read" not in bounds
    assert set(bounds) == set(optimise.ROWS) - {"cr2_read"}
    assert bounds["write_trip"] == 200
    assert bounds["read_snm"] == (150 if "read_snm" in text else 100)


@pytest.mark.parametrize("row", ["hold_snm", "read_snm", "write_trip", "bl_diff", "srrv"])
def test_a_row_of_the_specification_cannot_be_off(row):
    with pytest.raises(optimise.TargetError, match=f"^{row} cannot be off; only the criterion cr2_read can$"):
        optimise.parse_bounds(f"{row}=off", optimise.default_bounds())


def test_a_candidate_short_only_of_the_criterion_meets_the_rows_alone():
    # The least cell with the committed driver misses the criterion at ff_hot by 66 mV.
    figures = {"read_snm_mv": 259.0, "cr2_read_margin_mv": -66.0}
    short = candidate(0, 7.626, 1430.0, figures)
    rows = optimise.parse_bounds("cr2_read=off", optimise.default_bounds())
    assert not short.meets(optimise.default_bounds())
    assert short.meets(rows)
    assert "cr2_read" not in short.shortfalls(rows)


def test_an_unknown_corner_is_refused():
    with pytest.raises(optimise.TargetError, match="unknown corner nokit_cold"):
        optimise.pick_corners(["tt_room", "nokit_cold"])


# objective and pick

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["smaller_first", "smaller_second"])
def test_the_smaller_area_wins_whatever_its_word_line(order):
    found = [candidate(0, 7.0, 1200.0), candidate(1, 7.5, 1600.0)]
    found = [found[index] for index in order]
    assert optimise.pick(found).index == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["lower_first", "lower_second"])
def test_among_equal_areas_the_higher_word_line_wins(order):
    found = [candidate(0, 7.0, 1200.0), candidate(1, 7.0, 1300.0)]
    found = [found[index] for index in order]
    assert optimise.pick(found).index == 1


def test_a_larger_cell_within_one_grid_step_wins_on_its_word_line():
    step = optimise.tie_um2(candidate(0, 7.0, 1200.0))
    assert step == pytest.approx(0.005 * 4.695)
    found = [candidate(0, 7.0, 1200.0), candidate(1, 7.0 + step - 1e-6, 1300.0)]
    assert optimise.pick(found).index == 1


def test_a_larger_cell_just_past_one_grid_step_loses_on_its_area():
    step = optimise.tie_um2(candidate(0, 7.0, 1200.0))
    found = [candidate(0, 7.0, 1200.0), candidate(1, 7.0 + step + 1e-6, 1300.0)]
    assert optimise.pick(found).index == 0


def test_the_worst_corner_sets_the_word_line():
    low_cold = Candidate(0, LEAST, 7.0, 4.695, {"tt_hot": {"v_wl_mv": 1700.0}, "sf_cold": {"v_wl_mv": 1100.0}})
    even = Candidate(1, LEAST, 7.0, 4.695, {"tt_hot": {"v_wl_mv": 1500.0}, "sf_cold": {"v_wl_mv": 1200.0}})
    for found in ([low_cold, even], [even, low_cold]):
        assert optimise.pick(found).index == 1


def test_ranked_takes_the_candidates_in_picking_order():
    found = [candidate(0, 7.5, 1600.0), candidate(1, 7.0, 1200.0), candidate(2, 7.0, 1300.0)]
    assert [entry.index for entry in optimise.ranked(found)] == [2, 1, 0]


def test_pick_of_nothing_fails():
    with pytest.raises(optimise.SearchError, match="no candidate"):
        optimise.pick([])


def test_a_candidate_just_below_a_bound_is_rejected():
    bounds = optimise.default_bounds()
    below = candidate(0, 7.0, 1200.0, {"read_snm_mv": 99.99})
    at = candidate(1, 7.0, 1200.0, {"read_snm_mv": 100.0})
    assert not below.meets(bounds)
    assert at.meets(bounds)
    assert below.shortfalls(bounds)["read_snm"] == pytest.approx(0.01)


def test_the_least_value_over_corners_is_judged_in_either_order():
    bounds = optimise.default_bounds()
    for order in (("tt_hot", "sf_cold"), ("sf_cold", "tt_hot")):
        values = {"tt_hot": 250.0, "sf_cold": 90.0}
        entry = Candidate(0, LEAST, 7.0, 4.695, {name: {"read_snm_mv": values[name]} for name in order})
        assert entry.worst("read_snm_mv") == ("sf_cold", 90.0)
        assert not entry.meets(bounds)


def test_srrv_is_judged_only_at_its_corners():
    bounds = optimise.default_bounds()
    entry = Candidate(0, LEAST, 7.0, 4.695, {"tt_room": {"srrv_mv": 300.0}, "sf_cold": {"srrv_mv": 10.0}})
    assert entry.meets(bounds)


def test_a_failed_candidate_meets_nothing_and_is_told_so():
    failed = candidate(0, 7.0, 1200.0, failure="tt_room: no state")
    assert not failed.meets(optimise.default_bounds())
    value, constraints = optimise._objective(failed, optimise.default_bounds())
    assert all(limit > 0 for limit in constraints.values())


def test_the_objective_orders_by_area_and_then_by_word_line():
    bounds = optimise.default_bounds()
    small, large = candidate(0, 7.0, 1200.0), candidate(1, 7.1, 1800.0)
    assert optimise._objective(small, bounds)[0] < optimise._objective(large, bounds)[0]
    low, high = candidate(0, 7.0, 1200.0), candidate(1, 7.0, 1300.0)
    assert optimise._objective(high, bounds)[0] < optimise._objective(low, bounds)[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["better_first", "better_second"])
def test_the_best_figure_of_each_row_names_its_candidate(order):
    found = [candidate(0, 7.0, 1200.0, {"hold_snm_mv": 700.0}), candidate(1, 7.0, 1200.0, {"hold_snm_mv": 650.0})]
    found = [found[index] for index in order]
    best = optimise.best_figures(found, {"hold_snm": 1000.0})
    assert best["hold_snm"] == (pytest.approx(700.0), 0)


def test_the_reference_cell_has_twice_the_access_width_in_its_pull_down():
    wide = dataclasses.replace(LEAST, wa=0.63, wn=0.42)
    assert optimise.reference(wide).wn == 1.26
    assert optimise.reference(wide).wa == 0.63


def test_the_starting_points_lie_in_the_space_and_start_from_the_least_cell():
    points = optimise.starting_points(LEAST)
    first = points[0]
    assert all(first[key] == 0 for key in ("wn", "ln", "wp", "lp", "wa", "la"))
    assert first["lmas"] == optimise.steps("lmas", LEAST.lmas)
    for point in points:
        for key, value in point.items():
            low, high = optimise.SPACE[key]
            assert 0 <= value <= round((high - low) * 1000 / 5)


def test_a_sizing_that_the_driver_refuses_is_not_simulated():
    refused = optimise.drawn(0, dataclasses.replace(LEAST, wpd=2.0, wmas=2.0))
    assert refused.failure.startswith("not drawn:")
    assert optimise.groups([refused]) == []


def test_a_drawn_candidate_has_its_cells_area():
    from aucell import cr

    assert optimise.drawn(0, LEAST).area_um2 == pytest.approx(cr.cell_area_um2(LEAST))


@pytest.mark.parametrize("low, message", [(1.1, None), (0.9, "0.9 mV below 1")], ids=["just_met", "just_missed"])
def test_the_mismatch_bound_sits_on_mean_minus_3_sigma(low, message):
    figures = mismatch.Statistics(40, 100.0 + low, 100.0 / 3)
    missed = optimise.mismatch_misses({("srrv_mc", "tt_hot"): figures}, {"srrv_mc": 1.0})
    assert (missed == []) if message is None else message in missed[0]


def test_a_second_simulation_below_a_bound_is_a_miss():
    proof = {"tt_room": {"hold_snm_mv": 300.0, "read_snm_mv": 99.9}}
    missed = optimise.proof_shortfalls(proof, optimise.default_bounds())
    assert missed == ["read_snm at tt_room: 99.9 mV below 100"]


# aucell size, with the search replaced

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "design").mkdir()
    path = tmp_path / "design" / "sizing.toml"
    path.write_text((ROOT / "design" / "sizing.toml").read_text())
    monkeypatch.chdir(tmp_path)
    return path


def _answer(settings):
    chosen = dataclasses.replace(LEAST, lmas=0.6)
    figures = {corner.name: {"v_wl_mv": 1500.0, "hold_snm_mv": 700.0, "read_snm_mv": 400.0, "write_trip_mv": 700.0,
                             "bl_diff_mv": 2000.0, "cr2_read_margin_mv": 5.0} for corner in settings.corners}
    winner = Candidate(3, chosen, 7.3, 4.695, figures)
    statistics = {(row, "tt_hot"): mismatch.Statistics(40, 400.0, 30.0) for row in optimise.MC_ROWS}
    proof = {corner.name: {"hold_snm_mv": 700.0, "read_snm_mv": 400.0} for corner in settings.corners}
    return optimise.Answer(winner, statistics, proof, [winner], [winner], 12, 3, 100, 5)


@pytest.fixture
def searched(monkeypatch):
    calls = []

    def search(settings, progress=None):
        calls.append(settings)
        return _answer(settings)
    monkeypatch.setattr(optimise, "search", search)
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)
    return calls


def test_size_prints_the_answer_and_leaves_the_sizing_alone(project, searched, capsys):
    text = project.read_text()
    assert cli.main(["size", "--quiet", "--corners", "tt_room,sf_cold"]) == 0
    assert project.read_text() == text
    printed = capsys.readouterr().out
    assert "CR = wn/wa = 1.000" in printed
    assert "cr2_read" in printed and "--write" in printed


def test_size_with_write_writes_the_answer_with_its_target(project, searched):
    assert cli.main(["size", "--quiet", "--write", "--target", "read_snm=200"]) == 0
    assert sizing.load(project).lmas == 0.6
    assert "read_snm 200" in project.read_text().splitlines()[0]
    assert [entry.name for entry in project.parent.iterdir()] == ["sizing.toml"]
    assert searched[0].bounds["read_snm"] == 200
    assert "off" not in project.read_text().splitlines()[0]


def test_size_with_write_says_that_the_criterion_was_off(project, searched, capsys):
    assert cli.main(["size", "--quiet", "--write", "--target", "cr2_read=off"]) == 0
    header = project.read_text().splitlines()[0]
    assert header.endswith("srrv 250, with the criterion cr2_read off.")
    assert "cr2_read" not in searched[0].bounds
    assert "cr2_read" not in capsys.readouterr().out


@pytest.mark.parametrize("options, message", [
    (["--target", "read_margin=1"], "is not a row of the target"),
    (["--target", "read_snm=-5"], "zero or more"),
    (["--target", "read_snm=x"], "is not a number"),
    (["--mc-target", "srrv_mc=x"], "is not a number"),
    (["--target", "hold_snm=off"], "hold_snm cannot be off"),
    (["--target", "cr2_read=offf"], "is not a number or off"),
    (["--mc-target", "srrv_mc=off"], "srrv_mc cannot be off"),
    (["--corners", "tt_room,nokit_cold"], "unknown corner nokit_cold"),
    (["--screen", "nokit_cold"], "unknown corner nokit_cold"),
], ids=["unknown_row", "negative", "non_numeric", "mc_non_numeric", "row_off", "criterion_garbled", "mc_row_off",
        "corner", "screen_corner"])
def test_size_refuses_bad_input_in_one_line_and_writes_nothing(project, searched, capsys, options, message):
    text = project.read_text()
    assert cli.main(["size", "--quiet", "--write", *options]) != 0
    error = capsys.readouterr().err.strip()
    assert message in error and "\n" not in error
    assert project.read_text() == text
    assert not searched
    assert not (project.parent.parent / "build").exists()


def test_an_unreachable_target_prints_the_best_figures_and_writes_nothing(project, monkeypatch, capsys):
    def search(settings, progress=None):
        raise optimise.Unreachable("the target is not reached: no candidate met every bound at every corner",
                                   {"hold_snm": (723.8, 5)})
    monkeypatch.setattr(optimise, "search", search)
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)
    text = project.read_text()
    assert cli.main(["size", "--quiet", "--write", "--target", "hold_snm=1000"]) == 1
    error = capsys.readouterr().err
    assert "hold_snm" in error and "723.8" in error and "1000" in error
    assert project.read_text() == text


# signoff sim of a candidate's views

def test_a_sample_without_its_figure_fails_the_check(tmp_path, monkeypatch):
    runs = tmp_path / "spec"
    for index in (1, 2):
        folder = runs / "column" / f"ss_cold_sample_{index}"
        folder.mkdir(parents=True)
        text = "bl_diff_mv = 900\n" if index == 1 else "aucell.column: error: the word line has not settled\n"
        (folder / "post.log").write_text(text)
    monkeypatch.setattr(views, "simulate", lambda *arguments, **options: views.Runs(runs))
    monkeypatch.setattr(optimise, "MC_COLUMN_CORNERS", ("ss_cold",))
    monkeypatch.setitem(optimise.MC_ROWS, "bl_diff_mc", ("column", "bl_diff_mv", "post.log", ("ss_cold",)))
    with pytest.raises(mismatch.MismatchError):
        optimise.check_mismatch(candidate(0, 7.0, 1200.0), tmp_path, 2, 1, optimise.default_mc_bounds())


def test_a_winner_whose_samples_lack_a_figure_is_dropped_for_the_next(tmp_path, monkeypatch):
    first = candidate(0, 7.0, 1400.0)
    second = candidate(1, 7.0, 1300.0)
    settings = optimise.Search(bounds=optimise.default_bounds(), mc_bounds=optimise.default_mc_bounds(),
                               corners=optimise.pick_corners(["tt_room"]), screen=optimise.pick_corners(["tt_room"]),
                               mc_samples=2, out=tmp_path)
    monkeypatch.setattr(optimise, "explore", lambda settings, progress=None: ([first, second], [first, second], 10, []))
    monkeypatch.setattr(optimise, "candidate_view", lambda chosen, folder: tmp_path / f"candidate{chosen.index}")

    def check(chosen, view, samples, jobs, bounds):
        if chosen.index == 0:
            raise mismatch.MismatchError("sample 2 printed no bl_diff_mv")
        return {("srrv_mc", "tt_hot"): mismatch.Statistics(2, 500.0, 10.0)}
    monkeypatch.setattr(optimise, "check_mismatch", check)
    monkeypatch.setattr(optimise, "prove", lambda chosen, view, chosen_corners, jobs:
                        {"tt_room": {"hold_snm_mv": 700.0, "read_snm_mv": 400.0}})
    answer = optimise.search(settings)
    assert answer.candidate.index == 1
    assert answer.dropped == ["candidate 0, mismatch: sample 2 printed no bl_diff_mv"]
    record = (tmp_path / optimise.RECORD).read_text()
    assert '"answer": 1' in record


def test_when_every_winner_is_dropped_the_next_of_the_screen_runs_in_full(tmp_path, monkeypatch):
    screened = [candidate(index, 7.0 + index, 1400.0) for index in range(5)]
    settings = optimise.Search(bounds=optimise.default_bounds(), mc_bounds=optimise.default_mc_bounds(),
                               corners=optimise.pick_corners(["tt_room"]), screen=optimise.pick_corners(["tt_room"]),
                               full=2, mc_samples=2, out=tmp_path)
    monkeypatch.setattr(optimise, "explore", lambda settings, progress=None: (screened, screened[:2], 10, []))
    rounds = []

    def full_stage(settings, chosen, folder, screened, progress=None):
        rounds.append([entry.index for entry in chosen])
        for entry in chosen:
            entry.figures = {"tt_room": {"v_wl_mv": 1400.0}}
        return 3
    monkeypatch.setattr(optimise, "full_stage", full_stage)
    monkeypatch.setattr(optimise, "accept", lambda chosen, settings, progress=None:
                        (None, {}, {}) if chosen.index == 3 else (": bl_diff_mc at sf_cold", None, None))
    answer = optimise.search(settings)
    assert answer.candidate.index == 3
    assert rounds == [[2, 3]]
    assert answer.dropped == ["candidate 0: bl_diff_mc at sf_cold", "candidate 1: bl_diff_mc at sf_cold",
                              "candidate 2: bl_diff_mc at sf_cold"]
    assert answer.decks == 13


def test_the_tries_stop_the_rounds(tmp_path, monkeypatch):
    screened = [candidate(index, 7.0 + index, 1400.0) for index in range(5)]
    settings = optimise.Search(bounds=optimise.default_bounds(), mc_bounds=optimise.default_mc_bounds(),
                               corners=optimise.pick_corners(["tt_room"]), screen=optimise.pick_corners(["tt_room"]),
                               full=2, tries=2, mc_samples=2, out=tmp_path)
    monkeypatch.setattr(optimise, "explore", lambda settings, progress=None: (screened, screened[:2], 10, []))
    monkeypatch.setattr(optimise, "full_stage", lambda *arguments, **options: pytest.fail("no second round"))
    monkeypatch.setattr(optimise, "accept", lambda chosen, settings, progress=None: (": dropped", None, None))
    with pytest.raises(optimise.Unreachable, match="candidate 0: dropped; candidate 1: dropped"):
        optimise.search(settings)


# full stage after the screen

@pytest.fixture
def jobs_run(monkeypatch):
    """The jobs that evaluate hands on, each answered with made-up figures of its corner."""
    given = []

    def execute(jobs, workers=2, scheduler=None, progress=None):
        given.extend(jobs)
        return [[{"srrv_mv": 700.0} if job.screened else {"read_snm_mv": 400.0, "srrv_mv": 700.0} if job.srrv
                 else {"read_snm_mv": 400.0} for _ in job.sizings] for job in jobs]
    monkeypatch.setattr(optimise, "execute", execute)
    return given


def test_a_screened_corner_runs_srrv_alone_and_keeps_the_screens_figures(tmp_path, jobs_run):
    screened = candidate(0, 7.0, 1400.0, {"read_snm_mv": 390.0})
    chosen = optimise.screen_figures(screened)
    optimise.evaluate([chosen], optimise.pick_corners(["tt_room", "tt_hot"]), tmp_path, srrv_corners=["tt_room", "tt_hot"])
    assert [(job.corner.name, job.srrv, job.screened) for job in jobs_run] == [("tt_room", True, True),
                                                                              ("tt_hot", True, False)]
    assert chosen.figures["tt_room"] == {"v_wl_mv": 1400.0, "read_snm_mv": 390.0, "srrv_mv": 700.0}
    assert chosen.figures["tt_hot"] == {"read_snm_mv": 400.0, "srrv_mv": 700.0}
    assert screened.figures["tt_room"] == {"v_wl_mv": 1400.0, "read_snm_mv": 390.0}


def test_a_screened_corner_without_srrv_runs_nothing(tmp_path, jobs_run):
    chosen = optimise.screen_figures(candidate(0, 7.0, 1400.0))
    optimise.evaluate([chosen], optimise.pick_corners(["tt_room", "sf_cold"]), tmp_path)
    assert [(job.corner.name, job.screened) for job in jobs_run] == [("sf_cold", False)]


def test_a_screened_job_runs_no_screen(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "_screen", lambda *arguments, **options: pytest.fail("the screen ran again"))
    monkeypatch.setattr(optimise, "_srrv", lambda corner, sizing, folder: 650.0)
    job = optimise.Job(optimise.pick_corners(["tt_room"])[0], (LEAST, LEAST), str(tmp_path), srrv=True, screened=True)
    assert optimise.run_job(job) == [{"srrv_mv": 650.0}] * 2
