import importlib.util
from pathlib import Path

import pytest

from aucell import corners

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("pattern_table", ROOT / "scripts" / "pattern_table.py")
pattern_table = importlib.util.module_from_spec(specification)
specification.loader.exec_module(pattern_table)

FIGURES = "bit_errors = 0\nleast_read_mv = 1866.2\nslowest_read_ps = 183.1\nleast_stored_mv = 1799.9\n"


def runs(folder, logs):
    for name in corners.load():
        (folder / name).mkdir(parents=True)
        if name in logs:
            if logs[name] is not None:
                (folder / name / "post.log").write_text(logs[name], encoding="utf-8")
        else:
            (folder / name / "post.log").write_text(FIGURES, encoding="utf-8")
    return folder


def test_every_corner_gets_its_row_in_the_order_of_the_specification(tmp_path):
    folder = runs(tmp_path, {"ss_cold": FIGURES.replace("bit_errors = 0", "bit_errors = 3")})
    text = pattern_table.table(folder, "a run")
    names = [line.split("- ")[1] for line in text.splitlines() if line.startswith("   * - ")][1:]
    assert names == list(corners.load())
    assert "   * - ss_cold\n     - 3\n     - 1866.2" in text
    assert text.startswith(".. Written by scripts/pattern_table.py from the run folders of a run.")


def test_a_read_that_never_reached_100_mv_is_named(tmp_path):
    log = FIGURES.replace("slowest_read_ps = 183.1\n", "")
    text = pattern_table.table(runs(tmp_path, {"fs_hot": log}), "a run")
    assert "   * - fs_hot\n     - 0\n     - 1866.2\n     - never reached 100 mV" in text


@pytest.mark.parametrize("log, message", [(None, "post.log does not exist"),
                                          (FIGURES.replace("bit_errors = 0\n", ""), "prints no bit_errors"),
                                          (FIGURES.replace("least_stored_mv = 1799.9\n", ""), "prints no least_stored_mv"),
                                          ("garbled\n", "prints no bit_errors")])
def test_a_corner_without_its_figures_fails(log, message, tmp_path, capsys):
    folder = runs(tmp_path / "runs", {"tt_hot": log})
    assert pattern_table.main([str(folder), str(tmp_path / "table.rst"), "--run", "a run"]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()
