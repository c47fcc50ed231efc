import pytest

from aucell import spice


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
