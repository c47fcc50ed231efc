import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aucell.layout.cell import draw_cell
from aucell.sizing import load

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = ROOT / "tests/cases/sizing"
CELLS = ("sram6t_cell", "sram6t_tile2x2", "sram6t_column16", "sram6t_wldrv", "sram6t_colckt", "sram6t_array16x16")


def draw(sizing, folder):
    return subprocess.run([sys.executable, "-m", "aucell.cli", "draw", "--sizing", str(sizing), "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def signoff(variant, build, schematics, checks, out=None):
    command = ["signoff", "run", "signoff/sram6t.toml", "--only", checks, "-D", f"variant=-{variant}",
               "-D", f"build={build}", "-D", f"schematics={schematics}"]
    if out:
        command += ["--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def items(report, check):
    return {item["name"]: item for item in report["checks"][check]["items"]}


def test_a_missing_sizing_fails_the_cr_views():
    # env is taken as made, so that the test does not reinstall the environment under the session.
    # The missing sizing is the only one named, so that no other is drawn and judged into build/cr.
    done = subprocess.run(["make", "-o", "env", "cr-views", "VIEW_SIZINGS=cr_missing", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0
    assert "sizing file tests/cases/sizing/cr_missing.toml does not exist" in done.stderr
    assert not (ROOT / "build/cr/cr_missing").exists()
    assert not (ROOT / "build/signoff/sram6t-cr_missing").exists()


def test_a_variant_without_a_layout_fails_drc(tmp_path):
    drawn, empty = tmp_path / "drawn", tmp_path / "empty"
    assert draw(SIZINGS / "cr1_00.toml", drawn).returncode == 0
    shutil.copytree(drawn / "cells", empty / "cells")

    passed = signoff("drawn", drawn, drawn / "cells", "drc", tmp_path / "signoff_drawn")
    assert passed.returncode == 0, passed.stdout
    assert passed.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL")

    failed = signoff("empty", empty, empty / "cells", "drc", tmp_path / "signoff_empty")
    assert failed.returncode == 1, failed.stdout
    assert failed.stdout.splitlines()[-1].startswith("SIGNOFF FAIL")
    report = json.loads((tmp_path / "signoff_empty/report.json").read_text())
    judged = items(report, "drc")
    assert sorted(judged) == sorted(CELLS)
    for cell, item in judged.items():
        assert item["status"] == "error"
        assert str(empty / "gds" / f"{cell}.gds") in item["text"]


def test_a_variant_judges_its_own_schematics(tmp_path):
    assert draw(SIZINGS / "cr1_00.toml", tmp_path / "cr1_00").returncode == 0
    assert draw(SIZINGS / "cr2_00.toml", tmp_path / "cr2_00").returncode == 0

    # the layout at CR = 2 against the schematics at CR = 1
    signoff("mixed", tmp_path / "cr2_00", tmp_path / "cr1_00/cells", "lvs", tmp_path / "signoff_mixed")
    mixed = items(json.loads((tmp_path / "signoff_mixed/report.json").read_text()), "lvs")
    assert mixed["sram6t_cell"]["status"] == "fail"
    assert mixed["sram6t_wldrv"]["status"] == "pass"

    signoff("own", tmp_path / "cr2_00", tmp_path / "cr2_00/cells", "lvs", tmp_path / "signoff_own")
    report = json.loads((tmp_path / "signoff_own/report.json").read_text())
    assert all(item["status"] == "pass" for item in items(report, "lvs").values())
    cell = draw_cell(load(SIZINGS / "cr2_00.toml"))
    assert report["figures"]["sram6t_cell.area_um2"] == pytest.approx(cell.width * cell.height / 1e6, abs=1e-3)


def test_a_variant_reports_beside_the_main_run(tmp_path):
    main_report = ROOT / "build/signoff/sram6t/report.json"
    before = main_report.stat().st_mtime_ns if main_report.exists() else None
    variant = f"test{os.getpid()}"
    folder = ROOT / "build/signoff" / f"sram6t-{variant}"
    assert draw(SIZINGS / "cr1_00.toml", tmp_path).returncode == 0
    try:
        done = signoff(variant, tmp_path, tmp_path / "cells", "drc")
        assert done.returncode == 0, done.stdout
        assert json.loads((folder / "report.json").read_text())["name"] == f"sram6t-{variant}"
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    after = main_report.stat().st_mtime_ns if main_report.exists() else None
    assert after == before
