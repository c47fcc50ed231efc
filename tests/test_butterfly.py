import re
from pathlib import Path

import pytest

from aucell import corners, sizing, snm, spice, sweep

ROOT = Path(__file__).resolve().parents[1]
CURVES = [f"{condition}_{side}.dat" for condition in ("hold", "read", "write") for side in "ab"]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run_bench(tmp_path, deck):
    folder = tmp_path / "run"
    output = spice.run(spice.standalone(deck, "tt", 27, ROOT / "cells"), folder)
    return folder, output


def test_committed_deck_is_fresh():
    committed = (ROOT / "benches" / "butterfly.sp").read_text()
    assert committed == spice.render("butterfly")
    assert committed.splitlines()[1] == "* rendered by aucell benches from templates/butterfly.sp.j2; do not edit"


def test_bench_at_tt_room(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    folder, output = run_bench(tmp_path, spice.render("butterfly"))
    printed = figures(output)
    assert printed["state_mv"] > 1700
    assert 1000 < printed["v_wl_mv"] < 1800
    assert printed["driver_read_ua"] > 0

    assert snm.main(["butterfly", str(folder)]) == 0
    margins = figures(capsys.readouterr().out)
    assert margins["hold_snm_mv"] > margins["read_snm_mv"] > 100
    assert margins["wnm_mv"] > 0
    assert margins["hold_middle_state"] == margins["read_middle_state"] == 0
    assert margins["hold_middle_lobe_mv"] == margins["read_middle_lobe_mv"] == 0


def test_wordline_sweep_agrees_with_the_bench(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # A second simulation of the read SNM: the cell alone, with the word line forced to the
    # level that the bench's driver gave.
    folder, output = run_bench(tmp_path, spice.render("butterfly"))
    level = figures(output)["v_wl_mv"] / 1000
    assert snm.main(["butterfly", str(folder)]) == 0
    read_snm = figures(capsys.readouterr().out)["read_snm_mv"] / 1000

    (tt_room,) = corners.pick(["tt_room"])
    record = sizing.load(ROOT / "design" / "sizing.toml")
    (margin, middle), (full_margin, full_middle) = sweep.wordline(tt_room, [level, 1.8], record, tmp_path / "sweep")
    assert margin == pytest.approx(read_snm, abs=1e-3)
    assert full_margin < margin - 0.03
    assert middle == full_middle == 0


def test_balanced_cell_prints_no_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    deck = spice.render("butterfly")
    assert ".nodeset" in deck
    balanced = "\n".join(line for line in deck.splitlines() if not line.startswith(".nodeset"))
    folder, output = run_bench(tmp_path, balanced)

    printed = figures(output)
    assert printed["state_mv"] < 900
    assert "v_wl_mv" not in printed and "driver_read_ua" not in printed
    assert not [name for name in CURVES if (folder / name).exists()]

    assert snm.main(["butterfly", str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "state_mv" in captured.err


@pytest.mark.parametrize("process", spice.PROCESSES)
def test_model_cards_carry_the_section_parameters(process):
    cards = spice.model_cards(process)
    assert any(re.match(r"\.param corner_factor\s*=", card) for card in cards)
    assert any(card.startswith(".include ") and card.endswith("models_fet.spice") for card in cards)


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.model_cards("nokit")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="holds no"):
        spice.model_cards("tt", kit_root=tmp_path / "nokit")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n", tmp_path)
