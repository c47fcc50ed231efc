import os
import subprocess
import sys
from pathlib import Path

import pytest

from aucell import cli, mismatch, spice, views
from aucell.mismatch import MismatchError


def test_statistics_against_a_hand_calculation():
    # mean 2.5, sample variance (2.25 + 0.25 + 0.25 + 2.25) / 3 = 5/3
    result = mismatch.statistics([1, 2, 3, 4])
    assert result.mean == pytest.approx(2.5)
    assert result.sigma == pytest.approx((5 / 3) ** 0.5)
    assert result.low == pytest.approx(2.5 - 3 * (5 / 3) ** 0.5)
    assert result.least == 1


@pytest.mark.parametrize("values", [[412.5, 398.25], [398.25, 412.5]], ids=["falling", "rising"])
def test_the_least_sample_is_found_in_either_order(values):
    assert mismatch.statistics(values).least == 398.25


def test_the_tail_against_a_hand_calculation():
    # Phi(-1) = 0.158655 below the mean, and Phi(2) = 0.977250 for a limit 2 sigma above it
    assert mismatch.Statistics(500, 10.0, 2.0).below(8.0) == pytest.approx(0.158655, abs=1e-6)
    assert mismatch.Statistics(500, 10.0, 2.0).below(14.0) == pytest.approx(0.977250, abs=1e-6)


# The reference printed its tails with its mean and sigma rounded, so they agree to a few percent.
@pytest.mark.parametrize("mean, sigma, limit, printed", [
    (309.8, 51.6, 0.0, 1.00e-9), (309.8, 51.6, 120.0, 1.19e-4),
    (451.4, 47.8, 0.0, 1.893e-21), (451.4, 47.8, 120.0, 2.1e-12),
])
def test_the_tail_gives_the_reference_s_probabilities(mean, sigma, limit, printed):
    assert mismatch.Statistics(500, mean, sigma).below(limit) == pytest.approx(printed, rel=0.06)


def test_a_tail_needs_a_spread():
    with pytest.raises(MismatchError, match="no normal tail"):
        mismatch.statistics([250.0, 250.0]).below(1.0)


def test_signoffs_two_sample_figure_is_matched():
    # signoff sim printed mean minus 3 sigma of 367.74 mV for two read SNM samples of 452.44 and 504.68 mV
    assert mismatch.statistics([452.44, 504.68]).low == pytest.approx(367.74, abs=0.02)


@pytest.mark.parametrize("values, message", [
    ([], "0 samples"),
    ([120.0], "1 samples"),
    ([100.0, "fast"], "not a number"),
    ([100.0, None], "not a number"),
    ([100.0, float("nan")], "not finite"),
], ids=["empty", "one", "text", "none", "nan"])
def test_too_few_or_broken_samples_fail(values, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.statistics(values)


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_a_sample_figure_is_read(tmp_path):
    log = write_log(tmp_path / "post.log", "state_mv = 1800.000\nbl_diff_mv = 1523.250\n")
    assert mismatch.sample_figure(log, "bl_diff_mv") == 1523.25


@pytest.mark.parametrize("text, message", [
    ("state_mv = 1800.000\n", "0 times"),
    ("bl_diff_mv = 1.0\nbl_diff_mv = 2.0\n", "2 times"),
    ("bl_diff_mv = fast\n", "not a number"),
    ("bl_diff_mv = nan\n", "not finite"),
])
def test_a_broken_sample_log_fails(tmp_path, text, message):
    log = write_log(tmp_path / "post.log", text)
    with pytest.raises(MismatchError, match=message):
        mismatch.sample_figure(log, "bl_diff_mv")


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(MismatchError, match="did not run"):
        mismatch.sample_figure(tmp_path / "post.log", "bl_diff_mv")


def fake_column(low_by_corner, delay=mismatch.Statistics(40, 190.0, 10.0), without_delay=0):
    def column(corners, count, config, progress=None, views=None, jobs=None):
        results = {}
        for corner in corners:
            differential = mismatch.Statistics(count, low_by_corner[corner] + 30.0, 10.0)
            results[corner] = mismatch.ColumnRead(differential, delay, without_delay)
        return results
    return column


@pytest.mark.parametrize("lows, status", [
    ({"ss_cold": 100.1, "sf_cold": 250.0}, 0),
    ({"ss_cold": 99.9, "sf_cold": 250.0}, 1),
    ({"ss_cold": 250.0, "sf_cold": 99.9}, 1),
])
def test_the_check_sits_at_100_mv_at_either_corner(monkeypatch, capsys, lows, status):
    monkeypatch.setattr(mismatch, "column", fake_column(lows))
    assert cli.main(["mc", "column", "--samples", "40"]) == status
    assert ("missed" in capsys.readouterr().out) == bool(status)


# read delay of the same samples

SLOW_READ = "aucell.column: read_delay_ps is not printed: the differential never reaches 100 mV; it ends at 80.0 mV\n"


def sample_logs(folder, delays, differential=1886.5):
    logs = []
    for index, delay in enumerate(delays, 1):
        text = f"state_mv = 1800.000\nbl_diff_mv = {differential:.3f}\n"
        text += SLOW_READ if delay is None else f"read_delay_ps = {delay:.3f}\n"
        logs.append(write_log(folder / f"sample_{index}" / "post.log", text))
    return logs


def test_read_delay_statistics_against_a_hand_calculation(tmp_path):
    # mean 195, sample variance (225 + 25 + 25 + 225) / 3 = 500/3, sigma 12.910,
    # mean plus 3 sigma 233.730 and margin 2000 - 233.730 = 1766.270 ps
    result = mismatch.column_read(sample_logs(tmp_path, [180.0, 190.0, 200.0, 210.0]))
    assert result.without_delay == 0
    assert result.delay.mean == pytest.approx(195.0)
    assert result.delay.sigma == pytest.approx(12.910, abs=1e-3)
    assert result.delay.high == pytest.approx(233.730, abs=1e-3)
    assert result.delay_margin == pytest.approx(1766.270, abs=1e-3)
    assert result.differential.mean == pytest.approx(1886.5)


def test_a_sample_without_a_read_delay_is_counted_and_withholds_the_statistics(tmp_path):
    result = mismatch.column_read(sample_logs(tmp_path, [180.0, None, 200.0, 210.0]))
    assert result.without_delay == 1
    assert result.delay is None
    assert result.differential.count == 4
    with pytest.raises(MismatchError, match="1 samples have no read delay"):
        result.delay_margin


def test_a_missing_read_delay_without_its_reason_fails(tmp_path):
    logs = sample_logs(tmp_path, [180.0, 190.0])
    logs[1].write_text("state_mv = 1800.000\nbl_diff_mv = 1886.500\n")
    with pytest.raises(MismatchError, match="does not say why"):
        mismatch.column_read(logs)


@pytest.mark.parametrize("line, message", [
    ("read_delay_ps = slow\n", "not a number"),
    ("read_delay_ps = 180.0\nread_delay_ps = 190.0\n", "2 times"),
    ("read_delay_ps =\n", "0 times"),
])
def test_a_garbled_read_delay_fails(tmp_path, line, message):
    logs = sample_logs(tmp_path, [180.0, 190.0])
    logs[1].write_text("bl_diff_mv = 1886.500\n" + line + SLOW_READ)
    with pytest.raises(MismatchError, match=message):
        mismatch.column_read(logs)


def test_the_read_delay_and_its_margin_are_printed(monkeypatch, capsys):
    monkeypatch.setattr(mismatch, "column", fake_column({"ss_cold": 250.0, "sf_cold": 250.0}))
    assert cli.main(["mc", "column", "--samples", "40"]) == 0
    printed = capsys.readouterr().out.splitlines()
    title = printed.index("read_delay_ps of the same samples, judged by no row")
    assert "margin to the 2000 ps strobe" in printed[title + 1]
    assert printed[-2].split() == ["ss_cold", "190.0", "10.0", "220.0", "1780.0"]


@pytest.mark.parametrize("lows, status", [
    ({"ss_cold": 100.1, "sf_cold": 250.0}, 0),
    ({"ss_cold": 99.9, "sf_cold": 250.0}, 1),
])
def test_the_read_delay_leaves_the_exit_status_to_the_differential(monkeypatch, capsys, lows, status):
    # mean plus 3 sigma of 2030 ps lies past the strobe
    monkeypatch.setattr(mismatch, "column", fake_column(lows, delay=mismatch.Statistics(40, 2000.0, 10.0)))
    assert cli.main(["mc", "column", "--samples", "40"]) == status
    assert "-30.0" in capsys.readouterr().out


def test_samples_without_a_read_delay_are_named_in_the_table(monkeypatch, capsys):
    lows = {"ss_cold": 250.0, "sf_cold": 250.0}
    monkeypatch.setattr(mismatch, "column", fake_column(lows, delay=None, without_delay=3))
    assert cli.main(["mc", "column", "--samples", "40"]) == 0
    out = capsys.readouterr().out
    assert out.count("3 of 40 samples never reached 100 mV and have no read delay") == 2


# the signoff sim call (cases U18 and U19)

ROOT = Path(__file__).resolve().parents[1]
BENCH_CELLS = ("sram6t_cell", "sram6t_wldrv", "sram6t_colckt")


def drawn(folder, skip=None):
    """Empty stand-ins for what aucell draw writes of the column bench's cells, less one file."""
    for cell in BENCH_CELLS:
        for path in (folder / "gds" / f"{cell}.gds", folder / "cells" / f"{cell}.spice"):
            if path.relative_to(folder).as_posix() != skip:
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("")
    return folder


def signoff_command(monkeypatch, arguments):
    """The command line that mc column gives signoff sim, which is stopped there."""
    calls = []

    def run(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, 2, "", "stopped by the test\n")

    monkeypatch.setattr(spice, "check_kit", lambda: None)
    monkeypatch.setattr(views.subprocess, "run", run)
    assert cli.main(["mc", "column", "--corners", "sf_cold", "--samples", "2", *arguments]) == 2
    command, = calls
    return command


@pytest.mark.parametrize("arguments, jobs", [(["--workers", "3"], "3"), ([], str(len(os.sched_getaffinity(0))))],
                         ids=["given", "default"])
def test_workers_go_to_signoff_as_j(monkeypatch, tmp_path, arguments, jobs):
    # build/gds as make build leaves it, and the committed cells/
    drawn(tmp_path / "build")
    (tmp_path / "build" / "cells").rename(tmp_path / "cells")
    monkeypatch.chdir(tmp_path)
    command = signoff_command(monkeypatch, arguments)
    assert command[command.index("-j") + 1] == jobs
    assert "-D" not in command


def test_views_go_to_signoff_as_a_variant(monkeypatch, tmp_path):
    views = drawn(tmp_path / "cr2_00")
    command = signoff_command(monkeypatch, ["--views", str(views)])
    variables = [command[index + 1] for index, word in enumerate(command) if word == "-D"]
    assert variables == ["variant=-cr2_00", f"build={views}", f"schematics={views / 'cells'}"]
    assert command[command.index("--out") + 1] == str(views / "mc_column")


@pytest.mark.parametrize("skip, message", [
    ("gds/sram6t_cell.gds", "build/gds/sram6t_cell.gds is missing, so signoff has no layout to extract: "
                            "run make build first, or name drawn views with --views"),
    ("cells/sram6t_colckt.spice", "cells/sram6t_colckt.spice is missing: aucell runs from the project's root, "
                                  "which holds the committed cells/"),
], ids=["layout", "schematic"])
def test_a_missing_build_is_named_in_one_line(monkeypatch, tmp_path, capsys, skip, message):
    # make run alone leaves no build/gds.
    drawn(tmp_path / "build", skip)
    (tmp_path / "build" / "cells").rename(tmp_path / "cells")
    monkeypatch.setattr(spice, "check_kit", lambda: None)
    monkeypatch.setattr(mismatch, "run_samples", lambda *_, **__: pytest.fail("signoff ran"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["mc", "column", "--corners", "sf_cold", "--samples", "2"]) == 2
    assert capsys.readouterr().err == f"aucell mc: {message}\n"


@pytest.mark.parametrize("skip", [None, "gds/sram6t_colckt.gds", "cells/sram6t_wldrv.spice"],
                         ids=["no_folder", "no_layout", "no_schematic"])
def test_views_without_a_file_of_the_bench_are_refused(monkeypatch, tmp_path, capsys, skip):
    views = tmp_path / "views"
    if skip is not None:
        drawn(views, skip)
    monkeypatch.setattr(spice, "check_kit", lambda: None)
    monkeypatch.setattr(mismatch, "run_samples", lambda *_, **__: pytest.fail("signoff ran"))
    assert cli.main(["mc", "column", "--corners", "sf_cold", "--samples", "2", "--views", str(views)]) == 2
    missing = views / (skip or "gds/sram6t_cell.gds")
    assert capsys.readouterr().err == (f"aucell mc: {missing} is missing: --views takes a folder that "
                                       f"aucell draw --out FOLDER wrote\n")


def test_the_column_check_runs_on_drawn_views(tmp_path):
    # Two samples at one corner on the CR = 2 cell, about 15 s on two cores.
    views = tmp_path / "cr2_00"
    aucell = [sys.executable, "-m", "aucell.cli"]
    draw = subprocess.run([*aucell, "draw", "--sizing", "tests/cases/sizing/cr2_00.toml", "--out", str(views)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert draw.returncode == 0, draw.stderr

    run = subprocess.run([*aucell, "mc", "column", "--corners", "sf_cold", "--samples", "2", "--workers", "2",
                          "--views", str(views)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    row = next(line for line in run.stdout.splitlines() if line.startswith("sf_cold"))
    assert row.split()[-1] == "met"

    # The pull-downs of the extracted cell are the CR = 2 cell's, 0.84 um wide.
    extracted = (views / "mc_column" / "netlists" / "sram6t_cell.spice").read_text()
    assert extracted.count("w=0.84") == 2
    assert (views / "mc_column" / "spec" / "column" / "sf_cold_sample_2" / "post.log").is_file()
