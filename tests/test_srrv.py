import re
from pathlib import Path

import numpy as np
import pytest

from aucell import corners, sizing, snm, spice, srrv

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# bisection

@pytest.mark.parametrize("boundary", [0.4013, 1.1007, 1.7991])
def test_bisection_finds_a_known_boundary_within_a_millivolt(boundary):
    # A synthetic SNM that closes at the boundary.
    def margin(supply):
        return max(0.0, 0.4 * (supply - boundary))

    found = srrv.bisect(lambda supply: margin(supply) > 0, srrv.BOTTOM_V, VDD)
    assert boundary < found <= boundary + 0.001


def test_bisection_takes_a_fixed_count_of_steps():
    asked = []

    def keeps(supply):
        asked.append(supply)
        return supply > 1.0

    srrv.bisect(keeps, srrv.BOTTOM_V, VDD)
    assert asked[:2] == [VDD, srrv.BOTTOM_V]
    assert len(asked) == 2 + srrv.STEPS
    assert srrv.BOTTOM_V < 0.45


def test_a_cell_with_one_state_at_the_top_fails_the_bracket():
    with pytest.raises(srrv.RetentionError, match="top of the bracket"):
        srrv.bisect(lambda supply: False, srrv.BOTTOM_V, VDD)


def test_a_cell_with_both_states_at_the_bottom_fails_the_bracket():
    with pytest.raises(srrv.RetentionError, match="bottom of the bracket"):
        srrv.bisect(lambda supply: True, srrv.BOTTOM_V, VDD)


# the command bench on synthetic curves

def tanh_curve(supply, boundary, sweep):
    """An inverter whose pair is bistable above the boundary supply: its gain at the middle is supply/boundary."""
    gain = 2 / boundary
    return supply / 2 * (1 - np.tanh(gain * (sweep - supply / 2)))


class FakeSteps:
    """Stands in for ngspice: writes a step's read curves from a synthetic cell and prints the hold state.

    cut = (step, lines) keeps only the first lines of both curves of that step.
    """

    def __init__(self, boundary, broken=None, state=VDD * 1000, cut=None):
        self.boundary, self.broken, self.state, self.cut, self.calls = boundary, broken, state, cut, 0

    def __call__(self, deck, folder, name, init=True):
        supply = float(re.search(r"(?m)^\.param supply=(\S+)$", deck)[1])
        prefix = re.search(r"(?m)^wrdata (\S+)read_b\.dat", deck)[1]
        sweep = np.linspace(-0.1, VDD + 0.1, 401)
        output = tanh_curve(supply, self.boundary, sweep)
        for side, names in (("a", "v(qb) v(q)"), ("b", "v(q) v(qb)")):
            lines = [f" v-sweep {names}"] + [f" {x:.8e} {x:.8e} {y:.8e}" for x, y in zip(sweep, output)]
            if self.calls == self.broken and side == "a":
                lines = lines[:100] + [lines[100].rsplit(" ", 1)[0]]
            if self.cut and self.calls == self.cut[0]:
                lines = lines[:self.cut[1]]
            (Path(folder) / f"{prefix}read_{side}.dat").write_text("\n".join(lines) + "\n")
        self.calls += 1
        return f"state_mv = {self.state:.3f}\n" if "print state_mv" in deck else ""


def test_the_bench_prints_its_figures(under_signoff, capsys):
    steps = under_signoff(FakeSteps(boundary=1.1))
    assert srrv.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["state_mv"]) == pytest.approx(1800)
    assert 1000 * (VDD - 1.1) - 15 < float(printed["srrv_mv"]) < 1000 * (VDD - 1.1)
    assert steps.calls == 2 + srrv.STEPS


@pytest.mark.parametrize("boundary", [2.5, 0.2], ids=["one_state_at_vdd", "both_states_at_the_bottom"])
def test_a_bracket_that_fails_exits_non_zero(under_signoff, capsys, boundary):
    under_signoff(FakeSteps(boundary))
    assert srrv.main() != 0
    printed = capsys.readouterr()
    assert "srrv_mv" not in printed.out
    assert "bracket" in printed.err


@pytest.mark.parametrize("step", [0, 1, 7, 12])
def test_a_garbled_curve_at_any_step_fails_the_bench(under_signoff, capsys, step):
    under_signoff(FakeSteps(boundary=1.1, broken=step))
    assert srrv.main() != 0
    printed = capsys.readouterr()
    assert "srrv_mv" not in printed.out
    assert f"step{step:02d}_read_a.dat" in printed.err


# Step 1 is at the bottom of the bracket, 0.4 V, and its deck still sweeps to 0.1 V above the full VDD.
@pytest.mark.parametrize("step, lines", [(0, 200), (0, 380), (1, 160), (7, 380), (7, 401)])
def test_curves_cut_at_the_same_line_fail_the_bench(under_signoff, capsys, step, lines):
    under_signoff(FakeSteps(boundary=1.1, cut=(step, lines)))
    assert srrv.main() == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    message = rf"step{step:02d}_read_a\.dat: the forced axis stops at \S+ V, short of the sweep's end at 1\.9 V$"
    assert re.search(message, printed.err)


def test_a_missing_curve_fails_the_bench(under_signoff, capsys, monkeypatch):
    steps = FakeSteps(boundary=1.1)

    def losing(deck, folder, name, init=True):
        output = steps(deck, folder, name, init)
        if steps.calls == 5:
            (Path(folder) / f"{name}_read_b.dat").unlink()
        return output
    under_signoff(losing)
    assert srrv.main() != 0
    assert "step04_read_b.dat: no such file" in capsys.readouterr().err


def test_a_balanced_cell_prints_no_figures(under_signoff, capsys):
    under_signoff(FakeSteps(boundary=1.1, state=0.01))
    assert srrv.main() != 0
    printed = capsys.readouterr()
    assert "_mv" not in printed.out
    assert "holds no state" in printed.err


@pytest.mark.parametrize("state, holds", [(900.0, True), (899.9, False)], ids=["at_half", "just_below_half"])
def test_the_hold_state_must_reach_half_the_supply(under_signoff, capsys, state, holds):
    under_signoff(FakeSteps(boundary=1.1, state=state))
    assert (srrv.main() == 0) == holds
    assert ("srrv_mv" in capsys.readouterr().out) == holds


def test_the_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert srrv.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "state_mv = 1800\nstate_mv = 1800\n", "state_mv = lots\n"],
                         ids=["missing", "twice", "not_a_number"])
def test_a_garbled_hold_state_fails(text):
    with pytest.raises(srrv.RetentionError):
        srrv.state_mv(text)


# the real step decks at tt_room, on the schematics

@pytest.fixture(scope="module")
def signoff_steps(tmp_path_factory):
    """Step decks in the signoff form, on a header and a netlist made as signoff makes them."""
    folder = tmp_path_factory.mktemp("srrv")
    header = folder / "header.spice"
    header.write_text("\n".join([*spice.model_cards("tt"), ".option seed=1", ".temp 27", f".param vdd={VDD}"]) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("sram6t_cell", "sram6t_wldrv")))
    return srrv.signoff_deck(str(header), str(cells), VDD), folder


def test_the_step_deck_at_the_bottom_of_the_bracket_reads_without_error(signoff_steps):
    # The read curves rise at low supply (case B1), and the extractor must still read them.
    deck, folder = signoff_steps
    steps = srrv.Steps(deck, folder / "bottom", VDD)
    _, stem = steps.run(srrv.BOTTOM_V)
    curve_a = snm.read_curve(stem.parent / f"{stem.name}_a.dat", VDD)
    curve_b = snm.read_curve(stem.parent / f"{stem.name}_b.dat", VDD)
    assert snm.lobes(curve_a, curve_b) == []
    assert not snm.keeps_both(curve_a, curve_b)


def test_a_hold_run_without_its_nodeset_prints_no_figures(signoff_steps):
    deck, folder = signoff_steps
    assert ".nodeset" in deck(supply=VDD, prefix="", hold=True)

    def without_nodeset(**values):
        return "\n".join(line for line in deck(**values).splitlines() if not line.startswith(".nodeset"))

    steps = srrv.Steps(without_nodeset, folder / "balanced", VDD)
    with pytest.raises(srrv.RetentionError, match="holds no state"):
        steps.measure()
    assert not list((folder / "balanced").glob("*.dat"))


# method test (case R6)

def test_a_cell_with_an_offset_keeps_its_weaker_state_only_above_the_bisected_boundary(tmp_path):
    corner = corners.pick(["tt_room"])[0]
    record = sizing.load(ROOT / "design" / "sizing.toml")
    schematics = srrv.offset_schematics(record, 0.02)
    figures = srrv.Steps(srrv.batch_deck(corner, record, schematics), tmp_path / "steps", corner.vdd).measure()
    boundary = corner.vdd - figures["srrv_mv"] / 1000

    above = srrv.retention(corner, record, boundary + 0.02, schematics, tmp_path / "above")
    below = srrv.retention(corner, record, boundary - 0.02, schematics, tmp_path / "below")
    assert above["low_mv"] < 0 and above["restored_mv"] < -500 * corner.vdd
    assert below["low_mv"] > 0 and below["restored_mv"] > 500 * corner.vdd
