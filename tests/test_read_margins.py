import importlib.util
import shutil
from pathlib import Path

import pytest

from aucell import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

specification = importlib.util.spec_from_file_location("read_margins", ROOT / "scripts" / "read_margins.py")
read_margins = importlib.util.module_from_spec(specification)
specification.loader.exec_module(read_margins)


@pytest.fixture
def folder(tmp_path):
    # D1 at full word line as the read pair, and the bench's read pair as the hold pair
    for pair, case in (("hold", "bench_read"), ("read", "wordline_1v80_sf_cold_read")):
        for side in "ab":
            shutil.copyfile(CASES / f"{case}_{side}.dat", tmp_path / f"{pair}_{side}.dat")
    return tmp_path


def test_figures_are_the_extractors(folder, capsys):
    assert read_margins.main([str(folder), "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    read = snm.read_curve(folder / "read_a.dat", 1.8), snm.read_curve(folder / "read_b.dat", 1.8)
    assert float(printed["read_snm_mv"]) == pytest.approx(1000 * snm.snm(*read), abs=1e-3)
    assert float(printed["read_snm_mv"]) == pytest.approx(230.68, abs=0.01)
    assert printed["read_middle_state"] == "1"
    assert float(printed["read_middle_lobe_mv"]) == pytest.approx(18.39, abs=0.01)
    assert printed["hold_middle_state"] == "0"


@pytest.mark.parametrize("arguments", [["absent", "1.8"], ["FOLDER", "1.8V"], ["FOLDER", "1.802"], ["FOLDER"]])
def test_bad_input_fails(folder, capsys, arguments):
    arguments = [str(folder) if argument == "FOLDER" else str(folder / argument) if argument == "absent" else argument
                 for argument in arguments]
    assert read_margins.main(arguments) == 2
    assert capsys.readouterr().out == ""
