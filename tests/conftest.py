import pytest

from aucell import spice


@pytest.fixture
def under_signoff(tmp_path, monkeypatch):
    """signoff's environment for a command bench, with spice.run replaced by the given steps."""
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    def fake(steps):
        monkeypatch.setattr(spice, "run", steps)
        return steps
    return fake
