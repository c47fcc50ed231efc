import math
from pathlib import Path

import gdstk
import pytest

from aucell import cli, sizing, spice
from aucell.layout import write_all

ROOT = Path(__file__).resolve().parents[1]


def pytest_collection_modifyitems(items):
    """Under pytest -n 2 --dist loadgroup, the tests of a module that read one of its module-scoped
    runs go to one worker, so that the run is made once."""
    for item in items:
        definitions = [fixture for fixtures in item._fixtureinfo.name2fixturedefs.values() for fixture in fixtures]
        if any(fixture.baseid and fixture.scope != "function" for fixture in definitions):
            item.add_marker(pytest.mark.xdist_group(item.nodeid.split("::")[0]))


@pytest.fixture
def under_signoff(tmp_path, monkeypatch):
    """signoff's environment for a command bench, with spice.run replaced by the given steps."""
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    def fake(steps):
        monkeypatch.setattr(spice, "run", steps)
        return steps
    return fake


def _column_of_cells(folder, case):
    """The cell of a case file, placed as aucell.layout's tile2x2 and column16 place it."""
    lines = case.read_text().splitlines()
    width, height = (int(value) / 1000 for value in lines[1].split(":")[1].split())
    cell = gdstk.Cell("sram6t_cell")
    for line in lines[3:]:
        layer, datatype, x0, y0, x1, y1 = (int(value) for value in line.split())
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))

    tile = gdstk.Cell("sram6t_tile2x2")
    tile.add(gdstk.Reference(cell, (0, 0)))
    tile.add(gdstk.Reference(cell, (2 * width, 0), rotation=math.pi, x_reflection=True))
    tile.add(gdstk.Reference(cell, (0, 2 * height), x_reflection=True))
    tile.add(gdstk.Reference(cell, (2 * width, 2 * height), rotation=math.pi))
    column = gdstk.Cell("sram6t_column16")
    for index in range(8):
        column.add(gdstk.Reference(tile, (0, 2 * index * height)))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(column, tile, cell)
    path = folder / "sram6t_column16.gds"
    library.write_gds(path)
    return path


@pytest.fixture
def column_of_cells():
    """Builds the 16-row column of a cell's case file into a GDS, which holds the cell and the tile too."""
    return _column_of_cells


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The blocks of the committed sizing, drawn once for a module."""
    folder = tmp_path_factory.mktemp("gds")
    write_all(sizing.load(ROOT / "design/sizing.toml"), folder)
    return folder


@pytest.fixture
def refused(capsys):
    """Runs an aucell command that must refuse its input with exit status 2 and one line that holds the message."""
    def run(arguments, message):
        assert cli.main(arguments) == 2
        printed = capsys.readouterr()
        assert printed.out == ""
        assert printed.err.startswith(f"aucell {' '.join(arguments[:2])}: ")
        assert message in printed.err
        assert printed.err.count("\n") == 1
    return run
