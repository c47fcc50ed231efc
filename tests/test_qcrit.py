import re
from pathlib import Path

import pytest

from aucell import corners, hand, qcrit, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
NODE = ROOT / "tests" / "cases" / "qcrit" / "node.sp"
VDD = 1.8


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", text)}


# bisection

@pytest.mark.parametrize("threshold", [0.1004, 3.17, 99.3])
def test_bisection_finds_a_known_threshold_within_one_percent(threshold):
    asked = []

    def flips(charge):
        asked.append(charge)
        return charge >= threshold

    found = qcrit.bisect(flips, "electron")
    assert threshold <= found < 1.01 * threshold
    assert asked[:2] == [qcrit.TOP_FC, qcrit.BOTTOM_FC]
    assert len(asked) == 2 + qcrit.STEPS


def test_a_top_charge_that_does_not_flip_fails():
    with pytest.raises(qcrit.ChargeError, match="hole: the top charge of 100 fC does not flip"):
        qcrit.bisect(lambda charge: False, "hole")


def test_a_bottom_charge_that_flips_fails():
    with pytest.raises(qcrit.ChargeError, match="electron: the bottom charge of 0.1 fC already flips"):
        qcrit.bisect(lambda charge: True, "electron")


def test_the_hand_figure_meets_its_limits():
    # Without a restoring current the pulse only moves the charge of the node, and without a
    # capacitance its peak only has to reach the restoring current.
    rise, fall = 10e-12, 100e-12
    assert hand.critical_charge(2e-15, 1.0, 1e-12, rise, fall) == pytest.approx(2e-15, rel=1e-3)
    floor = 50e-6 * (fall - rise) / hand.pulse_peak(rise, fall)
    assert hand.critical_charge(1e-21, 1.0, 50e-6, rise, fall) == pytest.approx(floor, rel=1e-3)
    assert hand.pulse_peak(rise, fall) == pytest.approx(0.6968, abs=1e-4)


# the command bench on synthetic steps

class FakeSteps:
    """Stands in for ngspice: a cell that flips at a known charge for each mechanism."""

    def __init__(self, electron=11.0, hole=26.0, garble=None):
        self.thresholds = {"electron": electron, "hole": hole}
        self.garble, self.calls = garble, 0

    def __call__(self, deck, folder, name, init=True):
        mechanism = re.search(r"(?m)^\* qcrit step of sram6t_cell in hold, (\w+) pulse", deck)[1]
        charge = float(re.search(r"(?m)^\.param charge=(\S+)f$", deck)[1])
        end = -1800 if charge >= self.thresholds[mechanism] else 1800
        output = f"state_mv = 1.800000e+03\nend_mv = {end:.6e}\n"
        if self.calls == self.garble:
            output = output.replace(f"end_mv = {end:.6e}", "end_mv = -nan")
        self.calls += 1
        return output


def test_the_bench_prints_its_figures(under_signoff, capsys):
    steps = under_signoff(FakeSteps(electron=11.0, hole=26.0))
    assert qcrit.main() == 0
    figures = printed(capsys.readouterr().out)
    assert 11.0 <= figures["qcrit_e_fc"] < 11.1
    assert 26.0 <= figures["qcrit_h_fc"] < 26.2
    assert figures["qcrit_fc"] == figures["qcrit_e_fc"]
    assert figures["state_mv"] == 1800
    assert steps.calls == 2 * (2 + qcrit.STEPS)


@pytest.mark.parametrize("electron, hole, message", [
    (11.0, 150.0, "hole: the top charge"),
    (0.05, 26.0, "electron: the bottom charge"),
], ids=["top_does_not_flip", "bottom_flips"])
def test_a_bracket_that_fails_exits_non_zero(under_signoff, capsys, electron, hole, message):
    under_signoff(FakeSteps(electron, hole))
    assert qcrit.main() != 0
    output = capsys.readouterr()
    assert "qcrit" not in output.out
    assert message in output.err


@pytest.mark.parametrize("step", [0, 5, 13, 23])
def test_a_garbled_step_fails_the_bench(under_signoff, capsys, step):
    under_signoff(FakeSteps(garble=step))
    assert qcrit.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "end_mv = -nan" in output.err


STEP_OUTPUTS = {
    "missing": "",
    "no_end": "state_mv = 1.8e+03\n",
    "end_twice": "state_mv = 1.8e+03\nend_mv = -1.8e+03\nend_mv = -1.8e+03\n",
    "not_a_number": "state_mv = lots\nend_mv = -1.8e+03\n",
    "undecided": "state_mv = 1.8e+03\nend_mv = -2.0e+02\n",
    "no_start_state": "state_mv = 8.999e+02\n",
}


@pytest.mark.parametrize("output", STEP_OUTPUTS.values(), ids=STEP_OUTPUTS.keys())
def test_a_missing_or_garbled_step_output_fails(under_signoff, capsys, output):
    under_signoff(lambda deck, folder, name, init=True: output)
    assert qcrit.main() != 0
    assert capsys.readouterr().out == ""


def test_the_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert qcrit.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# the real step decks at tt_room, on the schematic

@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    """A header and a netlist made as signoff makes them, and signoff's variables pointing at them."""
    header = tmp_path / "header.spice"
    header.write_text("\n".join([*spice.model_cards("tt"), ".option seed=1", ".temp 27", f".param vdd={VDD}"]) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "cells" / "sram6t_cell.spice").read_text())
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    for name, value in (("HEADER", header), ("NETLIST", cells), ("DIR", tmp_path / "run"), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return header, cells


def test_a_step_without_its_ic_prints_no_figures(signoff_files, monkeypatch, capsys, tmp_path):
    deck = qcrit.signoff_deck(*map(str, signoff_files), VDD)
    text = deck(mechanism="electron", charge="100")
    assert "\n.ic v(q)={vdd} v(qb)=0\n" in text and "uic" not in text

    def without_ic(header, cells, vdd):
        def stripped(**values):
            return "\n".join(line for line in deck(**values).splitlines() if not line.startswith(".ic"))
        return stripped

    monkeypatch.setattr(qcrit, "signoff_deck", without_ic)
    assert qcrit.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "holds no state" in output.err

    log = (tmp_path / "run" / "electron00.log").read_text()
    assert printed(log)["state_mv"] < 900
    assert "end_mv" not in log


@pytest.mark.parametrize("short", ["halfway", "by_one_step"])
def test_a_step_whose_transient_ends_early_prints_no_figures(signoff_files, monkeypatch, capsys, short):
    # The end state is measured at the deck's stop time, and ngspice fails a measure past the last point.
    deck = qcrit.signoff_deck(*map(str, signoff_files), VDD)
    (line,) = [line for line in deck(mechanism="electron", charge="100").splitlines() if line.startswith("tran ")]
    step, stop = line.split()[1:3]
    end = float(stop) / 2 if short == "halfway" else float(stop) - float(step)
    shortened = f"tran {step} {end:.6g} 0 {step}"

    def early(header, cells, vdd):
        return lambda **values: deck(**values).replace(line, shortened)

    monkeypatch.setattr(qcrit, "signoff_deck", early)
    assert qcrit.main() == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(r"electron00\.sp: Error: measure +q_end +find\(AT\) : out of interval$", output.err)


@pytest.fixture(scope="module")
def tt_room_bisection(tmp_path_factory):
    (corner,) = corners.pick(["tt_room"])
    record = sizing.load(ROOT / "design" / "sizing.toml")
    steps = qcrit.Steps(qcrit.batch_deck(corner, record), tmp_path_factory.mktemp("qcrit"), corner.vdd)
    return steps.measure()


def test_a_bisection_at_tt_room_gives_both_figures(tt_room_bisection):
    figures = tt_room_bisection
    assert figures["qcrit_e_fc"] > 0 and figures["qcrit_h_fc"] > 0
    assert figures["qcrit_fc"] == min(figures["qcrit_e_fc"], figures["qcrit_h_fc"])
    assert figures["state_mv"] >= 900


def test_a_pulse_into_the_node_at_1_does_not_flip_the_cell(tmp_path):
    # case R7: the hole pulse at the top charge, moved from QB to Q
    (corner,) = corners.pick(["tt_room"])
    record = sizing.load(ROOT / "design" / "sizing.toml")
    deck = qcrit.batch_deck(corner, record)(mechanism="hole", charge=f"{qcrit.TOP_FC:g}")
    assert deck.count("\nIupset 0 qb exp(") == 1
    steps = qcrit.Steps(lambda **values: deck.replace("\nIupset 0 qb exp(", "\nIupset 0 q exp("), tmp_path, corner.vdd)
    assert not steps.flips("hole", qcrit.TOP_FC)


def test_qcrit_e_at_tt_room_lies_in_the_hand_band(tt_room_bisection, tmp_path):
    # The hand figure takes the restoring current at the N-curve's peak all the way from VDD to
    # the trip point, which overstates it near VDD, so the bench should lie at or below it (10%
    # is left for the capacitance, taken in the stored state only). A pulse whose peak stays
    # under the N-curve's peak cannot flip the cell, which bounds the bench from below.
    node = printed(spice.run(spice.standalone(NODE.read_text(), "tt", 27, ROOT / "cells"), tmp_path))
    rise, fall = (spice.COMMANDS["qcrit"][key] for key in ("rise", "fall"))
    estimate = 1e15 * hand.critical_charge(node["c_node"], VDD - node["v_trip"], node["i_restore"], rise, fall)
    floor = 1e15 * node["i_restore"] * (fall - rise) / hand.pulse_peak(rise, fall)

    assert 1.0 < 1e15 * node["c_node"] < 3.0
    assert floor < 0.7 * estimate
    assert floor <= tt_room_bisection["qcrit_e_fc"] <= 1.1 * estimate
