import argparse
import os
from pathlib import Path

import pytest

from aucell import benchmark, cli, corners, hand, mismatch, sizing, spice, sweep

ROOT = Path(__file__).resolve().parents[1]
EDITED = "wn = 0.84\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the sizing and the limits in an empty folder, which is then the working folder."""
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "sizing.toml").write_text((ROOT / "design" / "sizing.toml").read_text())
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _edited(project):
    path = project / "design" / "sizing.toml"
    text = path.read_text().replace("wn = 0.42\n", EDITED)
    path.write_text(text)
    return path, text


# aucell size, with the search replaced by a made-up answer

@pytest.fixture
def searched(monkeypatch):
    from aucell import optimise

    def search(settings, progress=None):
        chosen = sizing.default()
        figures = {corner.name: {"v_wl_mv": 1500.0} for corner in settings.corners}
        winner = optimise.Candidate(0, chosen, 7.3, 4.695, figures)
        return optimise.Answer(winner, {}, {}, [winner], [winner], 1, 0, 0, 0)
    monkeypatch.setattr(optimise, "search", search)
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)
    monkeypatch.setattr(optimise, "check_tools", lambda: None, raising=False)


def test_size_leaves_the_sizing_alone_without_write(project, searched, capsys):
    path, text = _edited(project)
    assert cli.main(["size", "--quiet"]) == 0
    assert path.read_text() == text
    printed = capsys.readouterr().out
    assert "pull-down PD" in printed
    assert "--write" in printed


def test_size_with_write_replaces_the_sizing(project, searched):
    path, _ = _edited(project)
    assert cli.main(["size", "--quiet", "--write"]) == 0
    assert sizing.load(path) == sizing.default()
    assert [entry.name for entry in path.parent.iterdir()] == ["sizing.toml"]


def test_interrupted_write_leaves_the_old_sizing_whole(project, searched, monkeypatch, capsys):
    path, text = _edited(project)

    def interrupted(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", interrupted)
    assert cli.main(["size", "--quiet", "--write"]) == 130
    assert capsys.readouterr().err == ("aucell size: interrupted by SIGINT; the runs it started are stopped, "
                                       "and design/sizing.toml is left as it is\n")
    assert path.read_text() == text
    assert [entry.name for entry in path.parent.iterdir()] == ["sizing.toml"]


# the corners that ran, as the summaries name them (case U16)

def test_the_search_summary_names_the_corners_that_ran(project, monkeypatch, capsys):
    from aucell import optimise

    def search(settings, progress=None):
        figures = {corner.name: {"v_wl_mv": 1500.0} for corner in settings.corners}
        winner = optimise.Candidate(0, sizing.default(), 7.3, 4.695, figures)
        sampled = {(row, name): mismatch.Statistics(4, 400.0, 30.0)
                   for row, (_, _, _, names) in optimise.MC_ROWS.items() for name in names}
        return optimise.Answer(winner, sampled, {}, [winner], [winner], 1, 0, 0, 0)

    monkeypatch.setattr(optimise, "search", search)
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)
    monkeypatch.setattr(optimise, "check_tools", lambda: None, raising=False)
    assert cli.main(["size", "--quiet", "--corners", "tt_room"]) == 0
    printed = capsys.readouterr().out
    assert "at every corner" not in printed
    assert "1 candidates screened at sf_cold,ss_cold,fs_hot,ff_hot, 1 at tt_room, " in printed
    assert "samples a corner at tt_cold,tt_hot,ss_cold,sf_cold through signoff sim" in printed

    assert cli.main(["size", "--quiet"]) == 0
    assert ", 1 at every corner, " in capsys.readouterr().out


def test_the_hand_header_names_the_corners_that_ran(project, monkeypatch, capsys):
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)
    monkeypatch.setattr(hand, "characterise", lambda chosen, *_, **__: chosen)
    monkeypatch.setattr(hand, "tables", lambda results: ",".join(corner.name for corner in results))
    assert cli.main(["hand", "--corners", "tt_room"]) == 0
    header = capsys.readouterr().out.splitlines()[0]
    assert header == "Hand models of design/sizing.toml, fitted at tt_room from single devices"
    assert cli.main(["hand"]) == 0
    assert "fitted at every corner from single devices" in capsys.readouterr().out


# default output folders

def test_netlists_and_benches_write_into_build_by_default(project):
    assert cli.main(["netlists"]) == 0
    assert cli.main(["benches"]) == 0
    assert (project / "build" / "cells" / "sram6t_cell.spice").is_file()
    assert (project / "build" / "benches" / "butterfly.sp").is_file()
    assert not (project / "cells").exists()
    assert not (project / "benches").exists()


@pytest.mark.parametrize("value, read, bound", [("1e9", "1000000000.0", "3.0"), ("42", "42", "3.0")])
def test_draw_refuses_a_width_past_its_bound_in_one_line(project, capsys, value, read, bound):
    path = project / "design" / "sizing.toml"
    path.write_text(path.read_text().replace("wn = 0.42\n", f"wn = {value}\n"))
    assert cli.main(["draw"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"wn = {read} um is wider than the largest cell width, {bound} um" in error
    assert not (project / "build").exists()


# counts

@pytest.mark.parametrize("arguments", [["hand", "--workers", "0"], ["hand", "--workers", "-1"],
                                       ["sweep", "wordline", "--workers", "0"], ["hand", "--workers", "two"],
                                       ["mc", "column", "--samples", "1"], ["mc", "column", "--samples", "-5"],
                                       ["mc", "column", "--samples", "0"]])
def test_bad_counts_are_refused_as_the_arguments_are_read(monkeypatch, capsys, arguments):
    def ran(*_, **__):
        pytest.fail("a run started with a bad count")

    monkeypatch.setattr(mismatch, "run_samples", ran)
    monkeypatch.setattr(hand, "characterise", ran)
    monkeypatch.setattr(sweep, "wordline", ran)
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert arguments[-2] in error and "Traceback" not in error


def test_count_takes_its_least_value():
    assert cli.count(2)("2") == 2
    with pytest.raises(argparse.ArgumentTypeError, match="1 is less than 2"):
        cli.count(2)("1")


def test_mismatch_refuses_one_sample_before_signoff(monkeypatch):
    monkeypatch.setattr(mismatch, "run_samples", lambda *_: pytest.fail("signoff ran"))
    with pytest.raises(mismatch.MismatchError, match="1 samples a corner"):
        mismatch.column(["ss_cold"], 1)


# the kit and ngspice

KIT_COMMANDS = [["hand", "--corners", "tt_room"], ["sweep", "wordline", "--corners", "tt_room"],
                ["mc", "column", "--corners", "ss_cold", "--samples", "2"]]


def _no_runs(monkeypatch):
    def ran(*_, **__):
        pytest.fail("a run started without the kit or ngspice")

    monkeypatch.setattr(spice, "_execute", ran)
    monkeypatch.setattr(mismatch, "run_samples", ran)


@pytest.mark.parametrize("arguments", KIT_COMMANDS)
def test_unset_kit_root_is_named(monkeypatch, capsys, arguments):
    _no_runs(monkeypatch)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert "PDK_ROOT is not set" in error and error.count("\n") == 1


@pytest.mark.parametrize("arguments", KIT_COMMANDS)
def test_kit_root_without_the_kit_is_named(monkeypatch, capsys, tmp_path, arguments):
    _no_runs(monkeypatch)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert f"PDK_ROOT = {tmp_path / 'nokit'} holds no {spice.KIT_LIBRARY}" in error
    assert error.count("\n") == 1


@pytest.mark.parametrize("arguments", KIT_COMMANDS[:2])
def test_missing_ngspice_is_named(monkeypatch, capsys, tmp_path, arguments):
    _no_runs(monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err == f"aucell {arguments[0]}: ngspice is not on PATH\n"


def test_missing_ngspice_is_named_by_the_benchmark(monkeypatch, capsys, tmp_path):
    _no_runs(monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert benchmark.main(["--out", str(tmp_path / "bench")]) == 2
    assert capsys.readouterr().err == "aucell benchmark: ngspice is not on PATH\n"


def test_a_run_checks_for_ngspice_first(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="^ngspice is not on PATH$"):
        spice.run("* empty\n.end\n", tmp_path / "run")


# help

def _parsers(parser):
    yield parser
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for child in action.choices.values():
                yield from _parsers(child)


def test_every_option_has_a_help_line_with_its_default():
    for parser in _parsers(cli._parser()):
        for action in parser._actions:
            if not action.option_strings or action.dest == "help":
                continue
            assert action.help, f"{parser.prog} {action.option_strings[0]} has no help"
            assert "default" in action.help, f"{parser.prog} {action.option_strings[0]} shows no default"


def test_corners_option_says_comma_separated(capsys):
    with pytest.raises(SystemExit):
        cli.main(["hand", "--help"])
    assert "comma-separated" in capsys.readouterr().out


# progress and units

def test_sweep_prints_a_line_per_finished_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sweep, "wordline", lambda corner, levels, record, folder: [(0.1, 0)] * len(levels))
    assert cli.main(["sweep", "wordline", "--corners", "tt_room,sf_cold", "--out", str(tmp_path)]) == 0
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 2
    assert {line.split()[0] for line in error} == {"tt_room", "sf_cold"}
    assert error[-1].endswith("2 of 2 corners")


def test_hand_prints_a_line_per_finished_corner(monkeypatch, tmp_path):
    (tt_room,) = corners.pick(["tt_room"])
    lines = []

    def fake(name, chosen, candidates, folder, names, points=1, workers=2, progress=None, **values):
        for corner in chosen:
            progress(corner.name)
        raise spice.SpiceError("stop after the progress lines")

    monkeypatch.setattr(hand.spice, "batch_corners", fake)
    with pytest.raises(spice.SpiceError):
        hand.characterise([tt_room], sizing.default(), tmp_path, progress=lines.append)
    assert lines == ["devices deck at tt_room done, 1 of 1 corners"]


def test_hand_table_gives_every_parameter_a_unit():
    (tt_room,) = corners.pick(["tt_room"])
    device = hand.Device(threshold=0.74, body=0.19, dibl=0.054, current=3.0e-4, alpha=1.9,
                         saturation=0.74, slope=1.4, mobility=0.87, temperature=27.0)
    leakage = hand.Leakage(current=2.7e-6, slope=1.4, eta=-0.05, threshold=0.74, temperature=27.0)
    simulated = {figure: 1.0 for figure in hand.HAND_FIGURES} | {"trip": 0.9, "read_level": 0.2}
    simulated |= {figure: 1e-12 for figure in hand.OFF_DEVICES.values()}
    result = hand.Characterisation(tt_room, {role: device for role in hand.ROLES},
                                   {role: leakage for role in hand.ROLES}, simulated)
    header, units = hand.tables([result]).splitlines()[2:4]
    assert header.split()[2:] == ["Vt", "body", "DIBL", "beta", "alpha", "knee", "n", "theta", "I0", "n", "sub", "eta"]
    assert units.split() == ["V", "V/V", "V/V", "uA/V^a", "1", "V^(1-a/2)", "1", "1/V", "A", "1", "V/V"]
    row = hand.tables([result]).splitlines()[4].split()
    assert row[5] == "300.0"


def test_sweep_marks_a_level_with_a_middle_point(monkeypatch, capsys, tmp_path):
    def margins(corner, levels, record, folder):
        return [(0.231, 1) if corner.name == "sf_cold" and level == 1.8 else (0.3, 0) for level in levels]

    monkeypatch.setattr(sweep, "wordline", margins)
    assert cli.main(["sweep", "wordline", "--corners", "tt_room,sf_cold", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["1.80", "300", "231*"]
    assert lines[3].split() == ["1.70", "300", "300"]
    assert lines[-1].startswith("* the butterfly also has a middle stable point")
