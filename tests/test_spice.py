import dataclasses

import pytest

from aucell import corners, hand, sizing, spice
from aucell.corners import Corner

FIGURES = ("trip", "read_level")
GOOD = "\n".join([
    "Circuit: batch",
    "aucell candidate=0",
    "aucell candidate=0 trip=0.83069 read_level=0.315244",
    "aucell candidate=1",
    "Reset re-loads circuit",
    "aucell candidate=1 trip=0.788797 read_level=0.164681",
])


@pytest.fixture(scope="module")
def tt_room():
    return corners.pick(["tt_room"])[0]


def wider_pulldown():
    return dataclasses.replace(sizing.default(), wn=0.84)


def run_hand(corner, candidates, folder):
    return spice.batch("hand", corner, candidates, folder, hand.HAND_FIGURES, step=hand.TRIP_STEP)


def test_parse_reads_every_candidate():
    records = spice.parse(GOOD, "tt_room", 2, FIGURES)
    assert records == [[{"trip": 0.83069, "read_level": 0.315244}], [{"trip": 0.788797, "read_level": 0.164681}]]


@pytest.mark.parametrize("text, message", [
    (GOOD.rsplit("\n", 1)[0], "candidate 1: 0 of 1 records"),
    (GOOD.replace(" read_level=0.164681", ""), "candidate 1: the measure read_level is missing"),
    (GOOD.replace("trip=0.788797", "trip="), "candidate 1: the line .* not a number"),
    (GOOD.replace("trip=0.788797", "trip=nan"), "candidate 1: the line .* not finite"),
    (GOOD.replace("trip=0.83069", "trip=0.83069x"), "candidate 0: the line .* not a number"),
    (GOOD.replace("trip=0.83069", "trip 0.83069"), "candidate 0: cannot read"),
    (GOOD.replace("aucell candidate=1 trip", "aucell candidate=one trip"), "names no candidate"),
    (GOOD.replace("aucell candidate=1 trip", "aucell candidate=2 trip"), "outside 0 to 1"),
    (GOOD.replace("Reset re-loads circuit", "Error: no such vector trip"), "tt_room, candidate 1: ngspice says Error"),
    (GOOD.replace("Circuit: batch", "Undefined parameter [corner_factor]"), "tt_room, before the first candidate"),
    (GOOD.replace("Reset re-loads circuit", " meas dc trip when v(out)=v(in) failed!"), "candidate 1: ngspice says"),
])
def test_parse_fails_on_a_bad_output(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, "tt_room", 2, FIGURES)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner nokit"):
        corners.pick(["nokit"])


def test_corner_of_an_unknown_process_fails(tmp_path):
    nokit = Corner("nokit", "nokit", 1.8, 27.0)
    with pytest.raises(spice.SpiceError, match="nokit: process 'nokit' is not one of the kit's sections"):
        run_hand(nokit, [sizing.default()], tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_kit_path_fails(tmp_path, tt_room):
    absent = tmp_path / "nokit"
    with pytest.raises(spice.SpiceError, match=f"tt_room: the kit root {absent} holds no {spice.KIT_LIBRARY}"):
        spice.batch_deck("hand", tt_room, [sizing.default()], kit_root=absent, step=hand.TRIP_STEP)
    with pytest.raises(spice.SpiceError, match=f"holds no {spice.KIT_LIBRARY}"):
        spice.batch_deck("hand", tt_room, [sizing.default()], kit_root=absent, library=True, step=hand.TRIP_STEP)


def test_every_corner_runs_on_its_section_cards(tmp_path):
    # Second review, case B6: the section's .param lines must come with its includes.
    every = list(corners.load().values())
    results = spice.batch_corners("hand", every, [sizing.default()], tmp_path, hand.HAND_FIGURES, step=hand.TRIP_STEP)
    assert list(results) == [corner.name for corner in every]
    for records in results.values():
        assert records[0][0]["hold_state_mv"] > 1700


def test_includes_without_the_section_parameters_fail(tmp_path, tt_room):
    deck = spice.batch_deck("hand", tt_room, [sizing.default()], step=hand.TRIP_STEP)
    cut = "\n".join(line for line in deck.splitlines() if not line.startswith(".param") or line.startswith(".param size_"))
    status, output = spice._execute(cut, tmp_path, "hand")
    with pytest.raises(spice.SpiceError, match="tt_room, before the first candidate: ngspice says .*[Uu]ndefined parameter"):
        spice.parse(output, "tt_room", 1, hand.HAND_FIGURES)


def test_failed_measure_fails_the_run(tmp_path, tt_room):
    deck = spice.batch_deck("hand", tt_room, [sizing.default()], step=hand.TRIP_STEP)
    assert "when v(out)=v(in)" in deck
    status, output = spice._execute(deck.replace("when v(out)=v(in)", "when v(out)=5"), tmp_path, "hand")
    with pytest.raises(spice.SpiceError, match="tt_room, candidate 0: ngspice says"):
        spice.parse(output, "tt_room", 1, hand.HAND_FIGURES)


def test_batch_of_two_equals_two_single_runs(tmp_path, tt_room):
    candidates = [sizing.default(), wider_pulldown()]
    together = run_hand(tt_room, candidates, tmp_path / "together")
    apart = [run_hand(tt_room, [candidate], tmp_path / f"apart{index}")[0] for index, candidate in enumerate(candidates)]
    assert together == apart

    # the wider pull-down holds the read node lower
    assert together[1][0]["read_level"] < together[0][0]["read_level"] - 0.1


def test_library_form_runs_one_candidate(tt_room):
    with pytest.raises(spice.SpiceError, match="one candidate"):
        spice.batch_deck("hand", tt_room, [sizing.default(), wider_pulldown()], library=True, step=hand.TRIP_STEP)
    deck = spice.batch_deck("hand", tt_room, [sizing.default()], library=True, step=hand.TRIP_STEP)
    assert ".lib " in deck and "corner_factor" not in deck


PROBE = "rusage totalcputime time"


def test_probes_go_to_every_start_reset_and_end(tt_room):
    candidates = [sizing.default(), wider_pulldown(), dataclasses.replace(sizing.default(), lmas=0.6)]
    options = {"levels": (1.8,), "low": -0.1, "high": 1.9, "step": "5m"}
    deck = spice.batch_deck("wordline", tt_room, candidates, **options)
    text = spice.probed(deck, PROBE, 3)
    assert text.count(PROBE) == 6
    assert spice.batch_deck("wordline", tt_room, candidates, probe=PROBE, **options) == text
    with pytest.raises(spice.SpiceError, match="2 resets"):
        spice.probed(deck, PROBE, 4)


def test_candidates_with_other_finger_counts_are_refused(tt_room):
    wider_driver = dataclasses.replace(sizing.default(), wpu=0.42)
    with pytest.raises(spice.SpiceError, match="tt_room: the sizings draw MPU with 1 and 2 fingers"):
        spice.batch_deck("hand", tt_room, [sizing.default(), wider_driver], step=hand.TRIP_STEP)


def test_a_command_bench_reads_signoffs_environment(under_signoff):
    assert spice.command_inputs()[3] == 1.8


@pytest.mark.parametrize("name, value, message", [("VDD", None, "SIGNOFF_VDD is not set"),
                                                  ("DIR", None, "SIGNOFF_DIR is not set"),
                                                  ("VDD", "1.8V", "is not a number")])
def test_a_command_bench_outside_signoff_fails(under_signoff, monkeypatch, name, value, message):
    if value is None:
        monkeypatch.delenv(f"SIGNOFF_{name}")
    else:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(spice.SpiceError, match=message):
        spice.command_inputs()


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"), ("1.8V", "is not a number"),
                                          ("nan", "not a positive supply"), ("0", "not a positive supply"),
                                          ("-1.8", "not a positive supply")])
def test_a_missing_or_garbled_signoff_supply_fails(monkeypatch, vdd, message):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(spice.SpiceError, match=message):
        spice.signoff_vdd()


def test_the_signoff_supply_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert spice.signoff_vdd() == 1.62


@pytest.mark.parametrize("text, value", [("9n", 9e-9), ("1p", 1e-12), ("5m", 5e-3), ("1meg", 1e6), ("0.1", 0.1),
                                         ("2E-9", 2e-9), (".5u", 5e-7), (2e-9, 2e-9)])
def test_a_setting_reads_with_its_scale(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "9 n", "9x", "fast", "1.8V"])
def test_a_setting_that_is_not_a_number_fails(text):
    with pytest.raises(ValueError, match="not a number"):
        spice.number(text)


@pytest.mark.parametrize("text, message", [("y = 1\n", "0 times"), ("x = 1\nx = 2\n", "2 times"),
                                           ("x = fast\n", "not a number"), ("x = inf\n", "not finite")])
def test_a_figure_printed_wrongly_fails(text, message):
    with pytest.raises(ValueError, match=message):
        spice.printed_once(text, "x")


def test_a_figure_printed_once_is_read():
    assert spice.printed_once("y = 2\nx = -1.5e-3\n", "x") == -1.5e-3
