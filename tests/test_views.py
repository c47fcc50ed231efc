import subprocess
from pathlib import Path

import pytest

from aucell import cli, column, corners, cr, mismatch, optimise, spice, views

# What signoff's benches leave in a run folder, in the log that holds each figure.
BL_DIFF = "state_mv = 1800.000\nbl_diff_mv = 1523.250\nread_delay_ps = 190.500\n"
LEFT_OUT = f"bl_diff_mv = 80.000\naucell.column: {column.DELAY_LEFT_OUT}: the differential never reaches 100 mV\n"
BUTTERFLY = "hold_snm_mv = 723.800\nread_snm_mv = 391.200\n"


def fake_signoff(monkeypatch, status, logs, said="row bl_diff, missed\n"):
    """Stands in for signoff sim: writes each log under the run folder that --out names, and exits
    with status. The commands that it was given are returned."""
    commands = []

    def run(command, **options):
        commands.append(command)
        spec = Path(command[command.index("--out") + 1]) / "spec"
        for path, text in logs.items():
            (spec / path).parent.mkdir(parents=True, exist_ok=True)
            (spec / path).write_text(text)
        return subprocess.CompletedProcess(command, status, said, "")

    monkeypatch.setattr(views.subprocess, "run", run)
    return commands


# exit status and run folders

@pytest.mark.parametrize("code, fails", [(0, False), (1, False), (2, True), (-9, True)],
                         ids=["passed", "failed_verdict", "error", "killed"])
def test_the_readers_judge_a_failed_verdict_and_an_error_stops(tmp_path, monkeypatch, code, fails):
    fake_signoff(monkeypatch, code, {})
    if fails:
        with pytest.raises(views.SignoffError, match=f"^candidate0: signoff sim column stopped with exit code {code}"):
            views.simulate(tmp_path / "candidate0", ["column"], ["sf_cold"], tmp_path / "out", samples=2, jobs=1)
    else:
        runs = views.simulate(tmp_path / "candidate0", ["column"], ["sf_cold"], tmp_path / "out", samples=2, jobs=1)
        assert runs.folder == (tmp_path / "out" / "spec").resolve()
        assert runs.status == code


def test_a_run_that_misses_its_row_returns_its_figure(tmp_path, monkeypatch):
    # 80 mV lies below the 100 mV of the row bl_diff, so signoff exits with 1.
    fake_signoff(monkeypatch, 1, {"column/sf_cold/post.log": LEFT_OUT.replace("80.000", "99.900")})
    runs = views.simulate(tmp_path / "cr2_00", ["column"], ["sf_cold"], tmp_path / "out")
    assert runs.figure("column", "sf_cold", "post.log", "bl_diff_mv") == 99.9


def test_a_run_that_fails_only_on_a_may_fail_measure_is_read(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1, {"column/sf_hot/post.log": LEFT_OUT})
    runs = views.simulate(tmp_path / "cr2_00", ["column"], ["sf_hot"], tmp_path / "out")
    assert runs.figure("column", "sf_hot", "post.log", "bl_diff_mv") == 80.0
    assert runs.figure("column", "sf_hot", "post.log", "read_delay_ps") is None


@pytest.mark.parametrize("status", [0, 1])
def test_a_folder_without_a_figure_that_may_fail_does_not_name_is_refused(tmp_path, monkeypatch, status):
    fake_signoff(monkeypatch, status, {"butterfly/tt_room/post.log": "hold_snm_mv = 723.800\n"}, "signoff says why\n")
    runs = views.simulate(tmp_path / "cr2_00", ["butterfly"], ["tt_room"], tmp_path / "out")
    assert runs.figure("butterfly", "tt_room", "post.log", "hold_snm_mv") == 723.8
    with pytest.raises(views.RunError, match=r"post\.log: read_snm_mv is printed 0 times, not once$") as refused:
        runs.figure("butterfly", "tt_room", "post.log", "read_snm_mv")
    # Where signoff exited with 1, what it said comes first.
    said = str(refused.value).startswith("signoff sim butterfly stopped with exit code 1:\nsignoff says why\n")
    assert said == bool(status)


@pytest.mark.parametrize("status", [0, 1])
def test_a_missing_report_fails(tmp_path, monkeypatch, status):
    fake_signoff(monkeypatch, status, {"column/sf_cold/post.log": BL_DIFF})
    runs = views.simulate(tmp_path / "cr2_00", ["column"], ["sf_cold", "ss_cold"], tmp_path / "out")
    with pytest.raises(views.RunError, match=r"ss_cold/post\.log: cannot be read"):
        runs.figure("column", "ss_cold", "post.log", "bl_diff_mv")
    with pytest.raises(views.RunError, match=r"ss_cold/post\.log: cannot be read"):
        runs.figure("column", "ss_cold", "post.log", "read_delay_ps")


@pytest.mark.parametrize("text, message", [
    ("bl_diff_mv = 1.0\nbl_diff_mv = 2.0\n", "2 times"),
    ("bl_diff_mv = fast\n", "not a number"),
    ("bl_diff_mv = nan\n", "not finite"),
    ("read_delay_ps = slow\nbl_diff_mv = 1.0\n", "read_delay_ps = slow is not a number"),
], ids=["twice", "text", "nan", "garbled_may_fail"])
def test_a_garbled_figure_is_refused(tmp_path, text, message):
    runs = views.Runs(tmp_path)
    (tmp_path / "column" / "sf_cold").mkdir(parents=True)
    (tmp_path / "column" / "sf_cold" / "post.log").write_text(text)
    figure = "read_delay_ps" if "read_delay_ps" in text else "bl_diff_mv"
    with pytest.raises(views.RunError, match=message):
        runs.figure("column", "sf_cold", "post.log", figure)


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    def run(command, **options):
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(views.subprocess, "run", run)
    with pytest.raises(views.SignoffError, match="^signoff is not on PATH$"):
        views.simulate(None, ["column"], ["sf_cold"], tmp_path / "out")


def test_a_view_runs_as_a_variant_and_none_as_the_committed_build(tmp_path, monkeypatch):
    commands = fake_signoff(monkeypatch, 0, {})
    views.simulate(tmp_path / "cr2_00", ["butterfly", "srrv"], ["tt_cold", "tt_hot"], tmp_path / "out", samples=40,
                   jobs=2, at="ra=0.0")
    views.simulate(None, ["column"], ["sf_cold"], tmp_path / "committed")
    view = (tmp_path / "cr2_00").resolve()
    assert commands[0] == ["signoff", "sim", str(views.CONFIG), "butterfly", "srrv", "--corner", "tt_cold,tt_hot",
                           "--samples", "40", "--at", "ra=0.0", "-j", "2", "--out", str((tmp_path / "out").resolve()),
                           "-D", "variant=-cr2_00", "-D", f"build={view}", "-D", f"schematics={view / 'cells'}"]
    assert "-D" not in commands[1]


# may_fail of signoff's configuration

def test_may_fail_is_the_configurations():
    assert views.may_fail("column") == ("read_delay_ps",)
    assert views.may_fail("butterfly") == ()


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "column"\nmay_fail = ["read_delay_ps"]\n', "has no bench butterfly"),
    ('[[bench]]\nname = "butterfly"\nmay_fail = "read_snm_mv"\n', "is not a list of figures"),
    ('[[bench]\nname = "butterfly"\n', "cannot be read"),
], ids=["no_bench", "not_a_list", "garbled"])
def test_a_missing_bench_or_a_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "sram6t.toml"
    config.write_text(text)
    with pytest.raises(views.RunError, match=message):
        views.may_fail("butterfly", config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(views.RunError, match="cannot be read"):
        views.may_fail("column", tmp_path / "sram6t.toml")


# the rule's users

def drawn(folder):
    """Empty stand-ins for what aucell draw writes of the column bench's cells."""
    for cell in mismatch.COLUMN_CELLS:
        for path in (folder / "gds" / f"{cell}.gds", folder / "cells" / f"{cell}.spice"):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return folder


def test_the_column_check_reports_a_tail_below_100_mv(tmp_path, monkeypatch, capsys):
    # One sample falls below 100 mV, so signoff exits with 1, and the table still gives the corner.
    logs = {f"column/sf_cold_sample_{index}/post.log": f"bl_diff_mv = {value}\nread_delay_ps = 190.0\n"
            for index, value in ((1, 90.0), (2, 1500.0))}
    fake_signoff(monkeypatch, 1, logs)
    monkeypatch.setattr(spice, "check_kit", lambda: None)
    views_folder = drawn(tmp_path / "cr1_00")
    assert cli.main(["mc", "column", "--corners", "sf_cold", "--samples", "2", "--views", str(views_folder)]) == 1
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("sf_cold"))
    # mean 795, sigma 1410 / sqrt(2) = 997.0, mean minus 3 sigma -2196.1
    assert row.split() == ["sf_cold", "795.0", "997.0", "-2196.1", "missed"]


def test_a_study_reads_samples_of_a_run_that_exits_with_1(tmp_path, monkeypatch):
    study = next(entry for entry in mismatch.STUDIES if entry.key == "bl_diff")
    logs = {f"column/{name}{suffix}/post.log": f"bl_diff_mv = {value}\n"
            for name in study.corners for suffix, value in (("", 1886.5), ("_sample_1", 99.0), ("_sample_2", 1887.0))}
    logs["values.csv"] = "row,where,value,unit,netlist\n"
    fake_signoff(monkeypatch, 1, logs)
    results = mismatch.study([study], 2, out=tmp_path)
    assert [result.values for result in results] == [(99.0, 1887.0)] * 2
    assert not any(result.met for result in results)


def test_the_search_judges_a_candidate_by_its_figures_when_signoff_exits_with_1(tmp_path, monkeypatch):
    (tt_room,) = corners.pick(["tt_room"])
    fake_signoff(monkeypatch, 1, {"butterfly/tt_room/post.log": BUTTERFLY.replace("391.200", "99.000")})
    proof = optimise.prove(None, tmp_path / "candidate0", [tt_room], 1)
    assert proof == {"tt_room": {"hold_snm_mv": 723.8, "read_snm_mv": 99.0}}
    assert optimise.proof_shortfalls(proof, optimise.default_bounds()) == ["read_snm at tt_room: 99.0 mV below 100"]


def test_the_sweep_reads_a_point_whose_signoff_exits_with_1(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1, {"column/tt_room/post.log": BL_DIFF, "column/sf_hot/post.log": LEFT_OUT})
    assert cr.extracted_delays(2.0, ["tt_room"], tmp_path / "cr2_00", tmp_path / "out") == {"tt_room": 190.5}
    with pytest.raises(cr.SweepError, match=r"^CR = 2\.00, signoff sim column stopped with exit code 1:\n"):
        cr.extracted_delays(2.0, ["tt_room", "ss_cold"], tmp_path / "cr2_00", tmp_path / "out")
    with pytest.raises(cr.SweepError, match=rf"^sf_hot, CR = 2\.00, column bench on the extracted cell: "
                                            rf"aucell\.column: {column.DELAY_LEFT_OUT}"):
        cr.extracted_delays(2.0, ["sf_hot"], tmp_path / "cr2_00", tmp_path / "out")
