import re
from pathlib import Path

import pytest

from aucell import spice

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("pub_pa", "pda_pa", "pga_pa", "pgb_pa")
DEVICE = {"pub": "xpub.msky130_fd_pr__pfet_01v8", "pgb": "xpgb.msky130_fd_pr__nfet_01v8"}


def bench():
    return (ROOT / "benches" / "leakage.sp").read_text()


def printed(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = (\S+)$", output, re.M)}


def run(deck, folder, process="tt", temperature=27):
    return printed(spice.run(spice.standalone(deck, process, temperature, ROOT / "cells"), folder))


@pytest.fixture(scope="module")
def tt_hot(tmp_path_factory):
    # The device probes reach the schematic's names, which the extracted cell does not keep.
    probes = " ".join(f"@m.xcell.{DEVICE['pub']}[{name}]" for name in ("id", "igidl", "ibd"))
    probes += " " + " ".join(f"@m.xcell.{DEVICE['pgb']}[{name}]" for name in ("id", "ibd"))
    deck = bench().replace("  print pub_pa pda_pa pga_pa pgb_pa\n", f"  print pub_pa pda_pa pga_pa pgb_pa\n  print {probes}\n")
    return run(deck, tmp_path_factory.mktemp("leakage"), temperature=125)


def test_the_leakage_sum_equals_its_parts(tmp_path):
    figures = run(bench(), tmp_path)
    assert figures["hold_leak_pa"] > 0
    assert sum(figures[name] for name in PARTS) == pytest.approx(figures["hold_leak_pa"], rel=1e-3)


def test_each_part_is_its_device(tt_hot):
    # PUB's part is its channel, its gate-induced drain leakage and its drain junction.
    pub = tt_hot[f"@m.xcell.{DEVICE['pub']}[id]"] + tt_hot[f"@m.xcell.{DEVICE['pub']}[igidl]"] \
        - tt_hot[f"@m.xcell.{DEVICE['pub']}[ibd]"]
    pgb = tt_hot[f"@m.xcell.{DEVICE['pgb']}[id]"] - tt_hot[f"@m.xcell.{DEVICE['pgb']}[ibd]"]
    assert tt_hot["pub_pa"] == pytest.approx(1e12 * pub, rel=0.01)
    assert tt_hot["pgb_pa"] == pytest.approx(1e12 * pgb, rel=0.01)
    assert tt_hot["pda_pa"] == pytest.approx(tt_hot["pgb_pa"], rel=0.01)


def test_a_bench_without_its_nodeset_prints_no_figures(tmp_path):
    deck = bench()
    assert ".nodeset" in deck
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".nodeset"))
    figures = run(deck, tmp_path)
    assert figures["state_mv"] < 900
    assert not set(figures) & {"hold_leak_pa", *PARTS}


def test_the_default_gmin_would_swamp_the_cold_leakage(tmp_path):
    lowered = run(bench(), tmp_path / "lowered", temperature=-40)
    deck = "\n".join(line for line in bench().splitlines() if not line.startswith(".option gmin"))
    default = run(deck, tmp_path / "default", temperature=-40)
    assert lowered["hold_leak_pa"] < 2
    assert default["hold_leak_pa"] > lowered["hold_leak_pa"] + 3 * 1.8
