import importlib.util
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from aucell import bench_steps, cli, column, corners, cr, mismatch, sizing, snm, spice, views, write

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sizing.toml"

# The sweep's CR = 1 row must agree with the signoff decks on the committed schematics within this, in mV.
AGREEMENT_MV = 2.0

(TT_ROOM,) = corners.pick(["tt_room"])
LEAKAGE_FIGURES = bench_steps.leakage_figures
EXTRACTED_DELAYS = cr.extracted_delays

specification = importlib.util.spec_from_file_location("cr_plots", ROOT / "scripts" / "cr_plots.py")
cr_plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cr_plots)


def base():
    return sizing.load(SIZING)


def printed(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def canned_point(scale=1.0):
    return {name: scale * (index + 1) for index, name in enumerate(cr.FIGURES)}


def canned(corner=TT_ROOM, ratios=(1.0, 2.0), equal_level_v=1.62, **figures):
    """A corner's sweep with made-up figures, for the code that only reads them."""
    points = [canned_point(ratio) for ratio in ratios]
    for name, values in figures.items():
        for point, value in zip(points, values):
            point[name] = value
    levels = (1.8, 1.6, 1.4)
    return cr.CornerSweep(corner, tuple(ratios), points, [0] * len(ratios), [[] for _ in ratios], levels,
                          [300.0, 380.0, 460.0], [1, 0, 0], equal_level_v)


# points of the sweep

def test_a_ratio_sets_the_pull_down_and_keeps_the_periphery():
    point = cr.ratio_sizing(base(), 2.0)
    assert (point.wn, point.wa, point.wp) == (0.84, 0.42, 0.42)
    assert (point.ln, point.la, point.lp) == (0.15, 0.15, 0.15)
    assert point.cr == pytest.approx(2.0)
    kept = sizing.DRIVER_KEYS + sizing.COLUMN_KEYS
    assert {key: getattr(point, key) for key in kept} == {key: getattr(base(), key) for key in kept}


def test_the_seven_ratios_give_the_issues_widths():
    widths = [cr.ratio_sizing(base(), ratio).wn for ratio in cr.RATIOS]
    assert widths == [0.42, 0.525, 0.63, 0.735, 0.84, 0.945, 1.05]


def test_a_ratio_off_the_grid_is_refused():
    with pytest.raises(cr.SweepError, match=r"^CR = 1\.10: wn = 0\.462 um is off the 5 nm grid$"):
        cr.ratio_sizing(base(), 1.1)


@pytest.mark.parametrize("ratios, message", [
    ((1.0, 1.5), "leave out CR = 2"),
    ((1.5, 2.0), "leave out CR = 1"),
    ((1.0, 2.0, 2.0), "given twice"),
    ((1.0, 2.0, math.nan), "is not a number"),
    ((1.0, 2.0, "2.5"), "is not a number"),
])
def test_ratios_without_both_ends_of_the_comparison_or_garbled_are_refused(ratios, message):
    with pytest.raises(cr.SweepError, match=message):
        cr.check_ratios(ratios)


def test_ratios_are_sorted():
    assert cr.check_ratios((2.0, 1.0, 1.5)) == (1.0, 1.5, 2.0)


def test_the_area_ratio_follows_the_drawn_widths():
    # The two n-strips are drawn max(wn, wa) wide side by side and nothing else moves, so CR = 2
    # widens the cell by 2 x (0.84 - 0.42) um and keeps its height.
    from aucell.layout import draw_cell

    minimum = draw_cell(cr.ratio_sizing(base(), 1.0))
    hand = (minimum.width / 1000 + 2 * (0.84 - 0.42)) / (minimum.width / 1000)
    areas = cr.areas_um2((1.0, 2.0), base())
    assert areas[2.0] / areas[1.0] == pytest.approx(hand, rel=1e-9)
    assert areas[1.0] == pytest.approx(minimum.width * minimum.height / 1e6)


# ratio, worst corner and verdict

@pytest.mark.parametrize("minimum, conventional, expected", [(3.0, 4.0, -0.25), (4.0, 3.0, 1 / 3)])
def test_the_change_runs_from_cr_2_to_cr_1(minimum, conventional, expected):
    assert cr.change(minimum, conventional) == pytest.approx(expected)


@pytest.mark.parametrize("minimum, conventional", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_a_change_without_a_base_fails(minimum, conventional):
    with pytest.raises(cr.SweepError, match="no relative change"):
        cr.change(minimum, conventional)


@pytest.mark.parametrize("values", [{"tt_room": 1.0, "sf_cold": 2.0}, {"sf_cold": 2.0, "tt_room": 1.0}])
def test_worst_picks_the_least_and_the_greatest_in_either_order(values):
    assert cr.worst(values) == "tt_room"
    assert cr.worst(values, least=False) == "sf_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(cr.SweepError, match="no values"):
        cr.worst({})


def test_the_drop_is_a_share_of_vdd():
    assert cr.drop(1.62, 1.8) == pytest.approx(0.10)
    assert cr.drop(1.8, 1.8) == 0.0


@pytest.mark.parametrize("level", [1.81, 0.0, math.nan])
def test_a_level_outside_the_supply_fails(level):
    with pytest.raises(cr.SweepError, match="does not lie between 0 and VDD"):
        cr.drop(level, 1.8)


EPSILON = 1e-6
NUMERIC = cr.TRENDS[0]
LOW_IMPACT = next(trend for trend in cr.TRENDS if trend.figure == "wnm_mv")
DIRECTION = next(trend for trend in cr.TRENDS if trend.figure == "srrv_full_mv")


@pytest.mark.parametrize("trend, size, expected", [
    (NUMERIC, -cr.NOISE - EPSILON, "opposite"),
    (NUMERIC, -cr.NOISE + EPSILON, "smaller"),
    (NUMERIC, 0.25 / cr.FACTOR - EPSILON, "smaller"),
    (NUMERIC, 0.25 / cr.FACTOR + EPSILON, "confirmed"),
    (NUMERIC, 0.25 * cr.FACTOR - EPSILON, "confirmed"),
    (NUMERIC, 0.25 * cr.FACTOR + EPSILON, "larger"),
    (LOW_IMPACT, cr.NOISE - EPSILON, "smaller"),
    (LOW_IMPACT, cr.NOISE + EPSILON, "confirmed"),
    (LOW_IMPACT, cr.LOW_IMPACT - EPSILON, "confirmed"),
    (LOW_IMPACT, cr.LOW_IMPACT + EPSILON, "larger"),
    (DIRECTION, cr.NOISE - EPSILON, "smaller"),
    (DIRECTION, cr.NOISE + EPSILON, "confirmed"),
    (DIRECTION, 100.0, "confirmed"),
    (DIRECTION, -cr.NOISE - EPSILON, "opposite"),
], ids=lambda value: f"{value:+.6f}" if isinstance(value, float) else getattr(value, "figure", value))
def test_each_verdict_boundary(trend, size, expected):
    assert cr.verdict(size, trend) == expected


def test_a_verdict_on_no_number_fails():
    with pytest.raises(cr.SweepError, match="is not a number"):
        cr.verdict(math.nan, NUMERIC)


def test_the_reference_figures_are_the_papers():
    trends = {trend.figure: trend for trend in cr.TRENDS}
    assert trends["area_um2"].least == pytest.approx(0.25 / 1.5)
    assert trends["hold_leak_pa"].most == pytest.approx(0.35 * 1.5)
    assert trends["read_delay_ps"].least == pytest.approx((237 / 190 - 1) / 1.5)
    assert trends["equal_level_drop"].least == pytest.approx(0.10 / 1.5)
    assert {trend.direction for trend in cr.TRENDS if trend.figure in ("area_um2", "read_snm_full_mv",
                                                                        "hold_leak_pa", "srrv_full_mv")} == {-1}


def test_trend_lines_take_each_figures_direction():
    # CR = 1 has 25% less area, 25% more delay, more SRRV than CR = 2 (opposite) and 0.5% more WNM
    result = canned(area_um2=(7.5, 10.0), read_delay_ps=(125.0, 100.0), srrv_full_mv=(600.0, 500.0),
                    wnm_mv=(100.5, 100.0), equal_level_v=1.62)
    lines = {line.trend.figure: line for line in cr.trend_lines(result)}
    assert lines["area_um2"].change == pytest.approx(-0.25) and lines["area_um2"].verdict == "confirmed"
    assert lines["read_delay_ps"].verdict == "confirmed"
    assert lines["srrv_full_mv"].verdict == "opposite"
    assert lines["wnm_mv"].verdict == "smaller"
    assert lines["equal_level_drop"].change == pytest.approx(0.10)
    assert lines["equal_level_drop"].verdict == "confirmed"
    assert "about 10%" in cr.summary_table(result)


def test_the_equal_read_table_names_the_worst_corners_in_either_order():
    (sf_cold,) = corners.pick(["sf_cold"])
    hot = canned(TT_ROOM, equal_level_v=1.55, v_wl_mv=(1600.0, 1600.0))
    cold = canned(sf_cold, equal_level_v=1.45, v_wl_mv=(1430.0, 1430.0))
    for results in ([hot, cold], [cold, hot]):
        rows = cr.equal_reads(results)
        table = cr.equal_read_table(rows)
        assert "largest drop needed is 19.4% at sf_cold" in table
        assert "least margin -2.8% at tt_room" in table


# failures name the corner and the CR

@pytest.fixture
def fast_steps(monkeypatch):
    """Every step of a corner with made-up figures, for the tests that fail one of them."""
    def figures(names):
        def step(corner, ratios, sizings, folder):
            return [{name: 100.0 + index for name in names} for index, _ in enumerate(ratios)]
        return step

    monkeypatch.setattr(bench_steps, "butterfly_figures", figures(("hold_snm_mv", "read_snm_assist_mv", "wnm_mv", "v_wl_mv")))
    monkeypatch.setattr(bench_steps, "write_figures", figures(("write_trip_mv", "wlvm_mv")))
    monkeypatch.setattr(bench_steps, "leakage_figures", figures(("hold_leak_pa",)))
    monkeypatch.setattr(bench_steps, "full_word_line", lambda corner, ratios, sizings, folder:
                        [(300.0 + 100 * index, 0) for index, _ in enumerate(ratios)])
    monkeypatch.setattr(bench_steps, "srrv_in_bracket", lambda corner, sizing, folder, full, bottom=None: 500.0)
    monkeypatch.setattr(bench_steps, "equal_read_level", lambda corner, sizing, target, folder: 1.55)
    monkeypatch.setattr(bench_steps, "level_curve", lambda corner, sizing, levels, folder: [(400.0, 0)] * len(levels))
    monkeypatch.setattr(cr, "check_signoff", lambda: None)
    monkeypatch.setattr(cr, "draw_views", lambda ratios, record, folder:
                        {ratio: Path(folder) / cr.point_name(ratio) for ratio in ratios})
    monkeypatch.setattr(cr, "extracted_delays", lambda ratio, names, view, out: {name: 80.0 for name in names})


def test_made_up_steps_make_a_whole_sweep(fast_steps, tmp_path):
    (result,) = cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)
    assert [point["srrv_assist_mv"] for point in result.points] == [500.0, 500.0]
    assert result.equal_level_v == 1.55


def test_a_deck_that_fails_at_one_point_fails_the_sweep_naming_it(fast_steps, monkeypatch, tmp_path):
    # the real leakage deck, with an error in the second candidate
    monkeypatch.setattr(bench_steps, "leakage_figures", LEAKAGE_FIGURES)
    render = spice.render

    def broken(name, **values):
        deck = render(name, **values)
        if name == "leakage":
            deck = deck.replace("echo aucell candidate=1\n", "echo aucell candidate=1\nprint no_such_vector\n")
        return deck

    monkeypatch.setattr(spice, "render", broken)
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = 2\.00, leakage bench: ngspice says .*no_such_vector"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


@pytest.mark.parametrize("full, step", [(True, "SRRV at full word line"), (False, "SRRV with assist")])
def test_a_bisection_that_fails_at_one_point_fails_the_sweep_naming_it(fast_steps, monkeypatch, tmp_path, full, step):
    def srrv(corner, point, folder, full_word_line, bottom=None):
        if point.cr == 2.0 and full_word_line == full:
            raise bench_steps.BenchError("the cell keeps both states at 0.4 V")
        return 500.0

    monkeypatch.setattr(bench_steps, "srrv_in_bracket", srrv)
    with pytest.raises(cr.SweepError, match=rf"^tt_room, CR = 2\.00, {step}: the cell keeps both states"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


def outside(bound_mv, above):
    return bench_steps.OutsideBracket("tt_room, wn 0.84 um, CR 2.00, word line at VDD: outside the bracket",
                                      bound_mv, above)


def test_a_cell_that_keeps_both_states_at_the_bottom_is_bisected_again_from_0_v(fast_steps, monkeypatch, tmp_path):
    calls = []

    def srrv(corner, point, folder, full_word_line, bottom=None):
        calls.append((point.cr, full_word_line, bottom))
        if point.cr == 2.0 and full_word_line and bottom is None:
            raise outside(1400.0, above=True)
        return 1570.0 if bottom == 0.0 else 500.0

    monkeypatch.setattr(bench_steps, "srrv_in_bracket", srrv)
    (result,) = cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)
    assert [point["srrv_full_mv"] for point in result.points] == [500.0, 1570.0]
    assert calls.count((2.0, True, bench_steps.LOWEST_SUPPLY_V)) == 1 and len(calls) == 5


def test_a_cell_that_keeps_both_states_at_0_v_gives_vdd_as_a_bound(fast_steps, monkeypatch, tmp_path):
    def srrv(corner, point, folder, full_word_line, bottom=None):
        if point.cr == 2.0 and full_word_line:
            raise outside(1400.0 if bottom is None else 1800.0, above=True)
        return 500.0

    monkeypatch.setattr(bench_steps, "srrv_in_bracket", srrv)
    (result,) = cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)
    assert result.point(2.0)["srrv_full_mv"] == 1800.0
    assert result.at_least == [[], ["srrv_full_mv"]]
    table = cr.corner_table(result).splitlines()
    assert "1800+" in table[4] and "+" not in table[3]
    assert table[-1].startswith("+ at least this")


def test_a_cell_that_loses_a_state_at_vdd_fails_naming_the_point(fast_steps, monkeypatch, tmp_path):
    def srrv(corner, point, folder, full_word_line, bottom=None):
        if point.cr == 2.0 and full_word_line:
            raise outside(0.0, above=False)
        return 500.0

    monkeypatch.setattr(bench_steps, "srrv_in_bracket", srrv)
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = 2\.00, SRRV at full word line: .*outside the bracket"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


SRRV = next(trend for trend in cr.TRENDS if trend.figure == "srrv_full_mv")


@pytest.mark.parametrize("trend, minimum, conventional, bounds, expected", [
    (SRRV, 567.0, 1800.0, (False, True), "confirmed"),
    (SRRV, 1800.0, 1569.0, (True, False), "opposite"),
    (NUMERIC, 7.5, 10.0, (False, False), "confirmed"),
], ids=["cr_2_bound_decides", "cr_1_bound_decides", "no_bound"])
def test_a_bound_that_decides_the_verdict_gives_it(trend, minimum, conventional, bounds, expected):
    assert cr.bounded_verdict(trend, minimum, conventional, *bounds) == expected


@pytest.mark.parametrize("bounds, message", [((False, True), "may be confirmed or larger"),
                                             ((True, True), "both figures are bounds")])
def test_a_bound_that_leaves_the_verdict_open_fails(bounds, message):
    # 25% less area at the bound, and anything up to 100% less beyond it
    with pytest.raises(cr.SweepError, match=message):
        cr.bounded_verdict(NUMERIC, 7.5, 10.0, *bounds)


@pytest.mark.parametrize("value", [None, math.nan, "567", True])
def test_a_garbled_figure_from_a_bisection_fails_naming_the_point(fast_steps, monkeypatch, tmp_path, value):
    monkeypatch.setattr(bench_steps, "srrv_in_bracket", lambda corner, point, folder, full, bottom=None:
                        value if point.cr == 1.0 else 500.0)
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = 1\.00, SRRV at full word line: the figure .* is not a number"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


# read delay of the extracted cells

def column_log(folder, corner, text):
    """A column run folder of signoff sim, as the sweep reads it, with the given post.log."""
    path = Path(folder) / "column" / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return views.Runs(Path(folder))


SAID = f"aucell.column: {column.DELAY_LEFT_OUT}: the differential never reaches 100 mV"


@pytest.mark.parametrize("text, message", [
    (f"bl_diff_mv = 1896.234\n{SAID}\n", f"{re.escape(SAID)}$"),
    ("bl_diff_mv = 1896.234\n", "holds no read_delay_ps, and the log does not say why"),
    ("read_delay_ps = fast\n", "read_delay_ps = fast is not a number"),
    ("read_delay_ps = 82.071\nread_delay_ps = 82.071\n", "printed 2 times, not once"),
    ("read_delay_ps = nan\n", "is not finite"),
], ids=["left_out", "left_out_unsaid", "garbled", "twice", "not_finite"])
def test_a_column_log_without_one_read_delay_fails_naming_the_corner_and_the_ratio(tmp_path, text, message):
    runs = column_log(tmp_path, "sf_hot", text)
    with pytest.raises(cr.SweepError, match=rf"^sf_hot, CR = 2\.00, column bench on the extracted cell: .*{message}"):
        cr.extracted_figure(runs, "read_delay_ps", "sf_hot", 2.0)


def test_a_column_run_that_left_no_log_fails_naming_the_corner_and_the_ratio(tmp_path):
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = 1\.00, column bench on the extracted cell: .* cannot be read"):
        cr.extracted_figure(views.Runs(tmp_path), "read_delay_ps", "tt_room", 1.0)


@pytest.mark.parametrize("names", [["tt_room", "sf_hot"], ["sf_hot", "tt_room"]])
def test_each_corner_gets_its_own_read_delay(tmp_path, monkeypatch, names):
    def simulated(ratio, benches, corner_names, view, out):
        assert benches == ["column"] and corner_names == names
        column_log(out, "tt_room", "bl_diff_mv = 1896.234\nread_delay_ps = 82.071\n")
        return column_log(out, "sf_hot", "bl_diff_mv = 1899.200\nread_delay_ps = 33.200\n")

    monkeypatch.setattr(cr, "signoff_sim", simulated)
    assert cr.extracted_delays(1.0, names, tmp_path / "view", tmp_path / "runs") == {"tt_room": 82.071,
                                                                                     "sf_hot": 33.2}


@pytest.mark.parametrize("names", [["tt_room", "sf_cold"], ["sf_cold", "tt_room"]])
def test_each_corner_of_the_sweep_takes_its_own_read_delay(fast_steps, monkeypatch, tmp_path, names):
    delays = {"tt_room": 82.1, "sf_cold": 101.7}
    monkeypatch.setattr(cr, "extracted_delays", lambda ratio, corner_names, view, out:
                        {name: delays[name] - 10 * (ratio - 1) for name in corner_names})
    results = cr.run(corners.pick(names), (1.0, 2.0), base(), tmp_path)
    for result in results:
        assert [point["read_delay_ps"] for point in result.points] == \
            [delays[result.corner.name], pytest.approx(delays[result.corner.name] - 10)]


def completed(returncode):
    def simulate(command, **options):
        return subprocess.CompletedProcess(command, returncode, "signoff says why\n", "")
    return simulate


def test_a_signoff_sim_that_exits_non_zero_fails_the_sweep_naming_the_ratio(fast_steps, monkeypatch, tmp_path):
    def simulate(command, **options):
        out = Path(command[command.index("--out") + 1])
        if "variant=-cr2_00" in command:
            return completed(1)(command)
        column_log(out / "spec", "tt_room", "read_delay_ps = 82.071\n")
        return completed(0)(command)

    monkeypatch.setattr(cr, "extracted_delays", EXTRACTED_DELAYS)
    monkeypatch.setattr(views.subprocess, "run", simulate)
    with pytest.raises(cr.SweepError, match=r"^CR = 2\.00, signoff sim column stopped with exit code 1:\nsignoff says why"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


def test_the_signoff_sim_runs_one_tool_at_a_time_on_the_points_view(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(views.subprocess, "run", lambda command, **options: seen.append((command, options))
                        or completed(0)(command))
    runs = cr.signoff_sim(2.0, ["column"], ["tt_room", "sf_hot"], tmp_path / "views" / "cr2_00", tmp_path / "runs")
    ((command, options),) = seen
    view = (tmp_path / "views" / "cr2_00").resolve()
    assert command[:4] == ["signoff", "sim", str(views.CONFIG), "column"]
    assert " ".join(command[4:]) == (f"--corner tt_room,sf_hot --samples 0 -j 1 --out {(tmp_path / 'runs').resolve()} "
                                     f"-D variant=-cr2_00 -D build={view} -D schematics={view / 'cells'}")
    assert options["cwd"] == views.ROOT and runs.folder == (tmp_path / "runs").resolve() / "spec"


def test_a_sweep_without_signoff_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(cr, "measure", lambda *_: pytest.fail("a corner started"))
    monkeypatch.setattr(cr.shutil, "which", lambda program: None)
    with pytest.raises(cr.SweepError, match="^signoff is not on PATH"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("level", [1.9, math.nan])
def test_an_equal_level_outside_the_supply_fails(fast_steps, monkeypatch, tmp_path, level):
    monkeypatch.setattr(bench_steps, "equal_read_level", lambda corner, point, target, folder: level)
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = 1\.00, word line for the read SNM of CR = 2"):
        cr.run([TT_ROOM], (1.0, 2.0), base(), tmp_path)


def test_a_missing_figure_fails_naming_the_point():
    point = canned_point()
    del point["wlvm_mv"]
    with pytest.raises(cr.SweepError, match=r"^sf_cold, CR = 1\.25: wlvm_mv is missing$"):
        cr.complete("sf_cold", 1.25, point)


# the schematic sweep beside the extracted cells

(SF_COLD,) = corners.pick(["sf_cold"])

# What the fake signoff benches print on the extracted cells, the same at every corner and point.
EXTRACTED = {"hold_snm_mv": 720.0, "read_snm_assist_mv": 390.0, "wnm_mv": 700.0, "v_wl_mv": 1603.6,
             "write_trip_mv": 705.0, "wlvm_mv": 681.0, "srrv_assist_mv": 715.0, "hold_leak_pa": 14.59}


def two_corners(order):
    # sf_cold has the lower hold SNM and the longer read delay, and tt_room the lower WNM
    sweeps = {"tt_room": canned(TT_ROOM, hold_snm_mv=(724.0, 705.0), read_delay_ps=(82.1, 74.6), wnm_mv=(600.0, 590.0)),
              "sf_cold": canned(SF_COLD, hold_snm_mv=(649.0, 646.0), read_delay_ps=(101.7, 95.0), wnm_mv=(647.0, 641.0))}
    return [sweeps[name] for name in order]


@pytest.mark.parametrize("order", [["tt_room", "sf_cold"], ["sf_cold", "tt_room"]])
def test_the_comparison_takes_tt_room_and_each_figures_worst_corner(order):
    places = cr.compared_corners(two_corners(order), 1.0)
    assert places["hold_snm_mv"] == ["tt_room", "sf_cold"]
    assert places["read_delay_ps"] == ["tt_room", "sf_cold"]
    assert places["wnm_mv"] == ["tt_room"]


@pytest.fixture
def fake_extracted(monkeypatch):
    """signoff sim of the compared benches with the figures of EXTRACTED, and the corners it was given."""
    given = {}

    def simulated(ratio, benches, corner_names, view, out):
        (bench,) = benches
        given[ratio, bench] = list(corner_names)
        for name in corner_names:
            for figure, value in EXTRACTED.items():
                if cr.PRINTED[figure][0] != bench:
                    continue
                _, log, printed = cr.PRINTED[figure]
                path = Path(out) / "spec" / bench / name / log
                path.parent.mkdir(parents=True, exist_ok=True)
                with path.open("a") as stream:
                    stream.write(f"{printed} = {value}\n")
        return views.Runs(Path(out) / "spec")

    monkeypatch.setattr(cr, "signoff_sim", simulated)
    return given


def test_the_difference_is_the_schematic_less_the_extracted(fake_extracted, monkeypatch, tmp_path):
    monkeypatch.setattr(bench_steps, "read_delays", lambda corner, sizings, folder: [20.4])
    rows = cr.compare(two_corners(["tt_room", "sf_cold"]), base(), tmp_path, workers=1)
    # Each bench runs where one of its figures is compared. Only hold SNM is worst at sf_cold.
    for ratio in (1.0, 2.0):
        assert [fake_extracted[ratio, bench] for bench in cr.COMPARED_BENCHES] == \
            [["tt_room", "sf_cold"], ["tt_room"], ["tt_room"], ["tt_room"]]
    found = {(row.figure, row.ratio, row.corner): row for row in rows}

    # by hand: 724 - 720 = +4.0 mV, and 20.4 - 82.1 = -61.7 ps
    assert found["hold_snm_mv", 1.0, "tt_room"].difference == pytest.approx(4.0)
    assert found["read_delay_ps", 1.0, "tt_room"].difference == pytest.approx(-61.7)
    table = cr.comparison_table(rows).splitlines()
    assert "hold SNM (mV)            1.00  tt_room         724        720       +4.0   +0.6%" in table
    assert "read delay (ps)          1.00  tt_room        20.4       82.1     -61.70  -75.2%" in table


def test_a_schematic_read_without_a_delay_is_shown_in_the_comparison(fake_extracted, monkeypatch, tmp_path):
    def delays(corner, sizings, folder):
        if corner.name == "sf_cold":
            raise bench_steps.NoDelay(f"sf_cold, candidate 0 ({bench_steps.describe(sizings[0])}): the differential "
                                      "is already 105.5 mV at the word line's half point")
        return [20.4]

    monkeypatch.setattr(bench_steps, "read_delays", delays)
    rows = cr.compare(two_corners(["sf_cold", "tt_room"]), base(), tmp_path, workers=1)
    missing = [row for row in rows if row.schematic is None]
    assert [(row.ratio, row.corner) for row in missing] == [(1.0, "sf_cold"), (2.0, "sf_cold")]
    table = cr.comparison_table(rows).splitlines()
    assert "read delay (ps)          1.00  sf_cold    none (1)      101.7" in table
    assert table[-2] == ("(1) schematic column bench: sf_cold, candidate 0 (wn 0.42 um, CR 1.00): the differential "
                         "is already 105.5 mV at the word line's half point")


def test_a_schematic_read_that_fails_otherwise_fails_the_comparison_naming_the_point(fake_extracted, monkeypatch,
                                                                                     tmp_path):
    def delays(corner, sizings, folder):
        raise bench_steps.BenchError(f"{corner.name}, candidate 0: ngspice says Timestep too small")

    monkeypatch.setattr(bench_steps, "read_delays", delays)
    with pytest.raises(cr.SweepError, match=r"^tt_room, CR = (1|2)\.00, schematic column bench: tt_room, candidate 0: "
                                            r"ngspice says"):
        cr.compare(two_corners(["tt_room", "sf_cold"]), base(), tmp_path, workers=1)


def test_a_comparison_whose_signoff_sim_fails_names_the_ratio(monkeypatch, tmp_path):
    monkeypatch.setattr(views.subprocess, "run", completed(1))
    with pytest.raises(cr.SweepError, match=r"^CR = (1|2)\.00, signoff sim butterfly stopped with exit code 1"):
        cr.compare(two_corners(["tt_room", "sf_cold"]), base(), tmp_path, workers=1)


# results file and pictures

def test_results_survive_the_file(tmp_path):
    result = canned()
    (loaded,) = cr.load(cr.save([result], tmp_path / "cr.json"))
    assert loaded == result


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["corners"][0]["points"][1].pop("read_delay_ps"), r"tt_room, CR = 2\.00: read_delay_ps is missing"),
    (lambda data: data["corners"][0]["points"][0].update(hold_snm_mv="724"), r"tt_room, CR = 1\.00: hold_snm_mv is '724'"),
    (lambda data: data["corners"][0].update(equal_level_v=None), "equal_level_v is None"),
    (lambda data: data["corners"][0]["level_snm_mv"].pop(), "do not match their levels"),
    (lambda data: data["corners"][0].pop("levels"), "a missing or garbled entry"),
    (lambda data: data.update(corners=[]), "no corner"),
])
def test_a_garbled_results_file_fails(tmp_path, edit, message):
    path = cr.save([canned()], tmp_path / "cr.json")
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(cr.SweepError, match=message):
        cr.load(path)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(cr.SweepError, match="no such file"):
        cr.load(tmp_path / "cr.json")


@pytest.mark.parametrize("names", [["tt_room", "sf_cold"], ["tt_room", "sf_cold", "ss_hot", "fs_cold"]],
                         ids=["a_free_panel", "no_free_panel"])
def test_the_pictures_are_drawn_and_kept_small(tmp_path, names):
    path = cr.save([canned(corner) for corner in corners.pick(names)], tmp_path / "cr.json")
    assert cr_plots.main([str(path), str(tmp_path / "doc")]) == 0
    for name in ("cr_read_snm.png", "cr_word_line.png"):
        picture = tmp_path / "doc" / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < cr_plots.LARGEST_PNG_BYTES


def test_the_pictures_need_a_results_file(tmp_path, capsys):
    assert cr_plots.main([str(tmp_path / "cr.json"), str(tmp_path / "doc")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# aucell sweep cr

def test_the_command_prints_the_tables_and_writes_the_results(monkeypatch, tmp_path, capsys):
    def run(chosen, ratios, record, folder, workers, progress):
        for corner in chosen:
            progress(f"{corner.name} done")
        return [canned(corner, ratios) for corner in chosen]

    monkeypatch.setattr(cr, "run", run)
    monkeypatch.setattr(cr, "check_signoff", lambda: None)
    monkeypatch.setattr(cr, "compare", lambda results, record, folder, workers, progress:
                        [cr.Comparison("read_delay_ps", 1.0, "tt_room", 20.4, 82.1)])
    out = tmp_path / "sweep"
    assert cli.main(["sweep", "cr", "--corners", "tt_room,sf_cold", "--ratios", "2,1", "--out", str(out)]) == 0
    captured = capsys.readouterr()
    assert captured.err.splitlines() == ["tt_room done", "sf_cold done"]
    assert "figures at sf_cold" in captured.out
    assert "summary at tt_room" in captured.out
    assert "the schematic sweep beside the extracted cells" in captured.out
    assert len(cr.load(out / cr.RESULTS)) == 2


def test_the_command_without_tt_room_says_where_the_summary_is(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cr, "run", lambda chosen, ratios, *_, **__: [canned(corner, ratios) for corner in chosen])
    monkeypatch.setattr(cr, "check_signoff", lambda: None)
    monkeypatch.setattr(cr, "compare", lambda *_, **__: [])
    assert cli.main(["sweep", "cr", "--corners", "sf_cold", "--out", str(tmp_path)]) == 0
    assert "The summary is made at tt_room, which this run left out." in capsys.readouterr().out


def test_the_command_refuses_ratios_without_cr_2_in_one_line(monkeypatch, capsys):
    monkeypatch.setattr(cr, "run", lambda *_, **__: pytest.fail("a run started"))
    assert cli.main(["sweep", "cr", "--ratios", "1,1.5"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "leave out CR = 2" in error


def test_the_command_refuses_a_garbled_ratio_as_the_arguments_are_read(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["sweep", "cr", "--ratios", "1,two"])
    assert stop.value.code == 2
    assert "is not a comma-separated list of numbers" in capsys.readouterr().err


def test_the_command_names_a_missing_kit(monkeypatch, capsys):
    monkeypatch.setattr(cr, "run", lambda *_, **__: pytest.fail("a run started"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["sweep", "cr", "--corners", "tt_room"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_the_command_names_a_missing_signoff(monkeypatch, capsys):
    monkeypatch.setattr(cr, "run", lambda *_, **__: pytest.fail("a run started"))
    which = cr.shutil.which
    monkeypatch.setattr(cr.shutil, "which", lambda program: None if program == "signoff" else which(program))
    assert cli.main(["sweep", "cr", "--corners", "tt_room"]) == 2
    assert "aucell sweep cr: signoff is not on PATH" in capsys.readouterr().err


# the short form of CI, CR = 1 and 2 at tt_room

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cr")
    (result,) = cr.run([TT_ROOM], (1.0, 2.0), base(), folder, workers=1)
    return folder, result


@pytest.fixture(scope="module")
def short_form(short_run):
    return short_run[1]


def test_the_short_form_gives_every_figure(short_form):
    assert [set(point) for point in short_form.points] == [set(cr.FIGURES)] * 2
    minimum, conventional = short_form.points
    assert conventional["read_snm_full_mv"] > minimum["read_snm_full_mv"]
    assert conventional["area_um2"] > minimum["area_um2"]
    assert conventional["read_delay_ps"] < minimum["read_delay_ps"]
    assert 0 < short_form.equal_level_v < TT_ROOM.vdd
    assert {line.verdict for line in cr.trend_lines(short_form)} <= set(cr.VERDICTS)


def test_the_cr_1_row_agrees_with_the_signoff_decks(short_form, tmp_path, capsys, monkeypatch):
    # A second simulation of the same figures, through the committed schematics and the post
    # scripts as signoff runs them. Those schematics are design/sizing.toml, whose cell is CR = 1.
    assert {key: getattr(base(), key) for key in sizing.CELL_KEYS} == \
        {key: getattr(cr.ratio_sizing(base(), 1.0), key) for key in sizing.CELL_KEYS}
    monkeypatch.setenv("SIGNOFF_VDD", str(TT_ROOM.vdd))
    minimum = short_form.point(1.0)

    def standalone(bench):
        folder = tmp_path / bench
        output = spice.run(spice.standalone(spice.render(bench), "tt", TT_ROOM.temperature, ROOT / "cells"), folder)
        return folder, printed(output)

    folder, figures = standalone("butterfly")
    assert snm.main(["butterfly", str(folder)]) == 0
    figures |= printed(capsys.readouterr().out)
    for name, signed in (("hold_snm_mv", "hold_snm_mv"), ("read_snm_assist_mv", "read_snm_mv"),
                         ("wnm_mv", "wnm_mv"), ("v_wl_mv", "v_wl_mv")):
        assert minimum[name] == pytest.approx(figures[signed], abs=AGREEMENT_MV), name

    folder, _ = standalone("write")
    for name, value in write.figures(folder).items():
        assert minimum[name] == pytest.approx(value, abs=AGREEMENT_MV), name

    _, figures = standalone("leakage")
    assert minimum["hold_leak_pa"] == pytest.approx(figures["hold_leak_pa"], rel=1e-3)


def test_the_short_forms_read_delay_comes_from_the_extracted_column_runs(short_run):
    folder, result = short_run
    for ratio in result.ratios:
        log = folder / "signoff" / cr.point_name(ratio) / "column" / "spec" / "column" / "tt_room" / "post.log"
        assert result.point(ratio)["read_delay_ps"] == mismatch.sample_figure(log, "read_delay_ps")
