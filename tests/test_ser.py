import math

import pytest

from aucell import cli, corners, cr, qcrit, ser, sizing, spice
from aucell.layout import rules
from aucell.layout.cell import draw_cell
from aucell.layout.rules import RULES as R

(TT_ROOM,) = corners.pick(["tt_room"])

# signoff's qcrit bench at tt_room, in fC: on the extracted cell from "Benches", section Critical
# charge, and on the schematic from signoff sim signoff/sram6t.toml qcrit --schematic --corner
# tt_room,sf_cold --samples 0 on the working tree on top of commit 474eccc (doc/ser.rst).
EXTRACTED_FC = {"qcrit_e_fc": 13.4, "qcrit_h_fc": 28.3}
SCHEMATIC_FC = {"qcrit_e_fc": 11.165, "qcrit_h_fc": 26.298}

SHIPPED = ser.COEFFICIENTS.read_text(encoding="utf-8")


def base():
    return sizing.default()


def coefficients():
    return ser.load()


# coefficients

def test_beta_is_read_per_coulomb_and_held_per_femtocoulomb():
    loaded = coefficients()
    assert loaded.electron.beta_per_fc == pytest.approx(0.495, rel=1e-12)
    assert loaded.hole.beta_per_fc == pytest.approx(1.26, rel=1e-12)


def test_the_shipped_coefficients_are_those_of_table_i():
    loaded = coefficients()
    assert (loaded.electron.a_fc, loaded.electron.b_fc_per_um, loaded.electron.c_fc_per_um) == (0.45, 3.6, 6.5)
    assert (loaded.hole.a_fc, loaded.hole.b_fc_per_um, loaded.hole.c_fc_per_um) == (0.53, 11.3, 2.67)
    assert "Table I" in loaded.source and "65 nm" in loaded.source


BROKEN = {
    "missing": (('b = { value = 3.6, unit = "fC/um" }\n', ""), r"electron\.b is missing"),
    "negative": (("value = 0.53,", "value = -0.53,"), r"hole\.a is -0\.53 fC; it must be at least 0"),
    "zero_beta": (("value = 1.26e15,", "value = 0.0,"), r"hole\.beta is 0\.0 1/C; it must be positive"),
    "not_a_number": (("value = 6.5,", 'value = "6.5",'), r"electron\.c has the value '6\.5', which is not a number"),
    "a_bool": (("value = 0.45,", "value = true,"), r"electron\.a has the value True, which is not a number"),
    "no_unit": (('4.95e14, unit = "1/C" }', "4.95e14 }"), r"electron\.beta has no unit; it must be given in 1/C"),
    "another_unit": (('1.26e15, unit = "1/C"', '1.26, unit = "1/fC"'),
                     r"hole\.beta is given in '1/fC'; it must be given in 1/C"),
    "no_section": (("[hole]", "[holes]"), r"the section \[hole\] is missing"),
    "unknown": (('c = { value = 2.67', 'd = { value = 2.67'), r"hole\.d is not a coefficient"),
    "no_source": (("source = ", "origin = "), r"source is missing"),
}


@pytest.mark.parametrize("change, message", BROKEN.values(), ids=BROKEN.keys())
def test_a_broken_coefficient_file_names_the_coefficient(tmp_path, change, message):
    old, new = change
    assert SHIPPED.count(old) == 1
    path = tmp_path / "coefficients.toml"
    path.write_text(SHIPPED.replace(old, new), encoding="utf-8")
    with pytest.raises(ser.CoefficientError, match=message):
        ser.load(path)


def test_a_missing_coefficient_file_is_named(tmp_path):
    with pytest.raises(ser.CoefficientError, match=r"nothing\.toml: cannot be read"):
        ser.load(tmp_path / "nothing.toml")


# drain areas

def test_the_drain_areas_at_cr_1_by_hand():
    # The n drain of Q runs between the pull-down and access gates, licon.11, the storage-node
    # contact and licon.11 again. The p drain of QB runs from the pull-up gate over licon.11 and
    # the contact to the diffusion's end, licon.5c past the contact.
    n_length = 2 * R["licon.11"] + R["licon.1"]
    p_length = R["licon.11"] + R["licon.1"] + R["licon.5c"]
    assert (n_length, p_length) == (280, 285)
    area_n, area_p = ser.drain_areas_um2(cr.ratio_sizing(base(), 1.0))
    assert area_n == pytest.approx(0.42 * 0.280, rel=1e-9)
    assert area_p == pytest.approx(0.42 * 0.285, rel=1e-9)


@pytest.mark.parametrize("ratio", cr.RATIOS)
def test_the_drains_are_drawn_diffusion_between_the_gates(ratio):
    drawing = draw_cell(cr.ratio_sizing(base(), ratio))
    diffusion = [box for box in drawing.boxes if box.layer == rules.DIFF]
    poly = [box for box in drawing.boxes if box.layer == rules.POLY]

    def inside(box, outer):
        return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1

    def overlap(box, other):
        return min(box.x1, other.x1) > max(box.x0, other.x0) and min(box.y1, other.y1) > max(box.y0, other.y0)

    for node in ("Q", "QB"):
        for kind in ("n", "p"):
            drains = drawing.drains[node][kind]
            assert drains
            for box in drains:
                assert any(inside(box, outer) for outer in diffusion), f"{node} {kind}: {box} is off the diffusion"
                assert not any(overlap(box, gate) for gate in poly), f"{node} {kind}: {box} lies under a gate"
    for kind in ("n", "p"):
        assert drawing.drain_area_um2("Q", kind) == drawing.drain_area_um2("QB", kind)


def test_the_n_drain_grows_with_cr_and_the_p_drain_does_not():
    areas = [ser.drain_areas_um2(cr.ratio_sizing(base(), ratio)) for ratio in cr.RATIOS]
    assert all(after[0] > before[0] for before, after in zip(areas, areas[1:]))
    assert len({area_p for _, area_p in areas}) == 1


# Eqs. (1) to (3)

def test_the_hand_value_at_cr_1():
    # W in um: Qcrit,e = 0.45 + 3.6 x 0.42 + 6.5 x 0.42 = 4.692 fC and Qcrit,h = 0.53 + 11.3 x 0.42
    # + 2.67 x 0.42 = 6.3974 fC. exp(-0.495 x 4.692) = 0.098024 and exp(-1.26 x 6.3974) = 3.1570e-4,
    # so SER/flux = 0.1176 x 0.098024 + 0.1197 x 3.1570e-4 = 0.011528 + 0.0000378 = 0.011565 um2.
    point = ser.model_points([1.0, 2.0], base(), coefficients())[0]
    assert (point.wn_um, point.wp_um) == (0.42, 0.42)
    assert point.qcrit_e_fc == pytest.approx(4.692, rel=1e-3)
    assert point.qcrit_h_fc == pytest.approx(6.3974, rel=1e-3)
    assert math.exp(-0.495 * 4.692) == pytest.approx(0.098024, rel=1e-4)
    assert math.exp(-1.26 * 6.3974) == pytest.approx(3.1570e-4, rel=1e-4)
    assert point.rate_um2 == pytest.approx(0.011565, rel=1e-3)


SENSES = {
    "area_n": (0, 1), "area_p": (1, 1), "qcrit_e": (2, -1), "qcrit_h": (3, -1),
}


@pytest.mark.parametrize("values", [(0.1, 0.3), (0.3, 0.1), (2.0, 5.0), (5.0, 2.0)], ids=["small_up", "small_down", "large_up", "large_down"])
@pytest.mark.parametrize("argument", SENSES)
def test_a_larger_area_raises_ser_and_a_larger_charge_lowers_it(argument, values):
    # Both terms are kept near each other, so that either argument moves the sum.
    index, sense = SENSES[argument]
    arguments = [0.12, 0.12, 3.0, 1.2]
    rates = []
    for value in values:
        arguments[index] = value
        rates.append(ser.rate_um2(*arguments, coefficients()))
    assert rates[0] != rates[1]
    assert (rates[1] > rates[0]) == ((values[1] - values[0]) * sense > 0)


@pytest.mark.parametrize("value", [-0.1, math.nan, math.inf, None, "1"])
def test_a_garbled_argument_of_eq_1_is_refused(value):
    with pytest.raises(ser.SerError, match="Qcrit,h is"):
        ser.rate_um2(0.12, 0.12, 3.0, value, coefficients())


# beside the reference

def made_up(ratios, rates, electron, hole=None):
    hole = hole or electron
    return [ser.Point(ratio, 0.42 * ratio, 0.42, 0.1, 0.1, charge_e, charge_h, rate)
            for ratio, rate, charge_e, charge_h in zip(ratios, rates, electron, hole)]


def test_the_reference_s_trends_are_confirmed_where_they_hold():
    # SER 30% lower at CR = 1 and Qcrit 30% higher at CR = 2, both rising with CR
    lines = ser.beside_reference(made_up((1.0, 1.5, 2.0), (0.7, 0.85, 1.0), (10.0, 11.5, 13.0)))
    assert [(line.figure.split(", CR")[0], line.verdict, line.course) for line in lines] == [
        ("SER", "confirmed", "rises"), ("Qcrit,e", "confirmed", "rises"), ("Qcrit,h", "confirmed", "rises")]
    assert lines[0].change == pytest.approx(-0.30)
    assert lines[1].change == pytest.approx(0.30)


def test_the_reference_s_trends_are_opposite_where_they_turn_round():
    lines = ser.beside_reference(made_up((1.0, 1.5, 2.0), (1.0, 0.85, 0.7), (13.0, 11.5, 10.0)))
    assert [(line.verdict, line.course) for line in lines] == [("opposite", "falls")] * 3


@pytest.mark.parametrize("values, found", [((1, 2, 3), "rises"), ((3, 2, 1), "falls"), ((1, 3, 2), "turns"),
                                           ((2, 1, 3), "turns"), ((1, 1, 2), "turns")])
def test_the_course_over_cr(values, found):
    assert ser.course(values) == found


@pytest.mark.parametrize("order", ["tt_room_first", "sf_cold_first"])
def test_the_worst_corner_is_named_at_each_cr(order):
    low = made_up((1.0, 2.0), (1.0, 3.0), (10.0, 12.0))
    high = made_up((1.0, 2.0), (2.0, 2.0), (9.0, 11.0))
    measured = {"tt_room": low, "sf_cold": high}
    if order == "sf_cold_first":
        measured = {"sf_cold": high, "tt_room": low}
    assert ser.worst_line(measured) == "The largest SER of the corners run is at sf_cold at CR = 1.00, tt_room at CR = 2.00."
    assert ser.worst_line({"sf_cold": high}) == "The largest SER of the corners run is at sf_cold at every CR."


# the qcrit bench

def test_the_batch_qcrit_at_cr_1_and_tt_room_meets_the_signoff_bench(tmp_path):
    # The batch form runs the schematic, as signoff's bench does with --schematic, and takes the
    # same bisection steps, so the two agree within one step. The extracted cell adds the junction
    # capacitance of its nodes, and the schematic's charges lie 7% to 17% below its charges, well
    # inside a factor of 2.
    charge_e, charge_h = ser.measured_charges(TT_ROOM, 1.0, cr.ratio_sizing(base(), 1.0), tmp_path)
    for figure, value in (("qcrit_e_fc", charge_e), ("qcrit_h_fc", charge_h)):
        assert value == pytest.approx(SCHEMATIC_FC[figure], rel=0.01), figure
        assert 0.75 <= value / EXTRACTED_FC[figure] <= 1.0, figure


def test_a_failed_bisection_names_the_corner_and_the_cr(monkeypatch, tmp_path):
    def measure(steps):
        if "cr2_00" in str(steps.folder):
            raise qcrit.ChargeError("hole: the top charge of 100 fC does not flip the cell")
        return {"qcrit_e_fc": 10.0, "qcrit_h_fc": 20.0, "qcrit_fc": 10.0, "state_mv": 1800.0}

    monkeypatch.setattr(qcrit.Steps, "measure", measure)
    monkeypatch.setattr(qcrit, "batch_deck", lambda corner, sizing: None)
    with pytest.raises(ser.SerError, match=r"^tt_room, CR = 2\.00, qcrit bench: hole: the top charge"):
        ser.measure([TT_ROOM], (1.0, 2.0), base(), coefficients(), tmp_path, workers=1)


def test_a_corner_given_twice_is_refused_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(ser, "measured_charges", lambda *_: pytest.fail("a run started"))
    with pytest.raises(ser.SerError, match="^the corners tt_room, tt_room name one twice$"):
        ser.measure([TT_ROOM, TT_ROOM], (1.0, 2.0), base(), coefficients(), tmp_path)


# the command

def fake_charges(corner, ratio, sizing, folder):
    return {"tt_room": 11.0, "sf_cold": 9.0}[corner.name] + ratio, 25.0 + 10 * ratio


@pytest.fixture
def without_runs(monkeypatch):
    monkeypatch.setattr(ser, "measured_charges", fake_charges)
    monkeypatch.setattr(cli, "_needs_kit", lambda: None)


def test_the_command_labels_every_table_as_65_nm_context(without_runs, capsys, tmp_path):
    assert cli.main(["ser", "--ratios", "1,2", "--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    tables = output.split("\n\n")
    assert len(tables) == 5
    for table in tables[:4]:
        assert "65 nm" in table and "context only" in table
    assert "sky130 estimate at tt_room" in tables[1] and "sky130 estimate at sf_cold" in tables[2]
    assert "a 65 nm collection model applied to sky130 charges" in tables[1]
    assert "Table I" in tables[0] and "about -30%" in tables[3]
    assert tables[4].strip() == "The largest SER of the corners run is at sf_cold at every CR."


def test_the_command_stops_on_a_broken_coefficient_file(without_runs, capsys, tmp_path):
    path = tmp_path / "coefficients.toml"
    path.write_text(SHIPPED.replace(', unit = "fC" }\nb', ' }\nb', 1), encoding="utf-8")
    assert cli.main(["ser", "--coefficients", str(path), "--out", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err == f"aucell ser: {path}: electron.a has no unit; it must be given in fC\n"


def test_the_command_prints_no_table_when_a_point_fails(without_runs, monkeypatch, capsys, tmp_path):
    def failing(corner, ratio, sizing, folder):
        raise ser.SerError(f"{corner.name}, CR = {ratio:.2f}, qcrit bench: made up")

    monkeypatch.setattr(ser, "measured_charges", failing)
    assert cli.main(["ser", "--corners", "tt_room", "--ratios", "1,2", "--workers", "1", "--out", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "aucell ser: tt_room, CR = 1.00, qcrit bench: made up" in output.err


def test_the_command_needs_the_kit_before_any_run(monkeypatch, capsys, tmp_path):
    def ran(*_, **__):
        pytest.fail("a run started without the kit")

    monkeypatch.setattr(spice, "_execute", ran)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["ser", "--out", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
