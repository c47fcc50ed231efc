import dataclasses
import math

import numpy as np
import pytest

from aucell import cli, corners, hand, sizing

# Parameters near the fitted tt_room pull-down, used to make synthetic points.
KNOWN_DEVICE = hand.Device(threshold=0.74, body=0.19, dibl=0.054, current=3.0e-4, alpha=1.9,
                           saturation=0.74, slope=1.4, mobility=0.87, temperature=27.0)
KNOWN_LEAKAGE = hand.Leakage(current=2.7e-6, slope=1.4, eta=-0.05, threshold=0.74, temperature=27.0)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    chosen = corners.pick(["tt_cold", "tt_room", "tt_hot"])
    results = hand.characterise(chosen, sizing.load(cli.SIZING), tmp_path_factory.mktemp("hand"))
    return {result.corner.name: result for result in results}


def grid(vdd=1.8):
    return np.array(hand.biases(vdd)).T


# comparison helper

@pytest.mark.parametrize("hand_value, simulated", [(1.1001, 1.0), (0.8999, 1.0)])
def test_just_past_ten_percent_fails(hand_value, simulated):
    assert not hand.agrees(hand_value, simulated, 0.10)


@pytest.mark.parametrize("hand_value, simulated", [(1.0999, 1.0), (0.9001, 1.0)])
def test_just_inside_ten_percent_passes(hand_value, simulated):
    assert hand.agrees(hand_value, simulated, 0.10)


def test_deviation_is_taken_from_the_simulation():
    assert hand.deviation(0.8, 1.0) == pytest.approx(0.2)
    assert hand.deviation(1.0, 0.8) == pytest.approx(0.25)


@pytest.mark.parametrize("hand_value, simulated", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_comparison_refuses_a_garbled_figure(hand_value, simulated):
    with pytest.raises(hand.HandError):
        hand.agrees(hand_value, simulated, 0.10)


# fits on synthetic points

def test_device_fit_gives_back_known_parameters():
    vgs, vds, vsb = grid()
    strong = vgs >= min(hand.STRONG_GATES)
    vgs, vds, vsb = vgs[strong], vds[strong], vsb[strong]
    fitted = hand.fit_device(vgs, vds, vsb, KNOWN_DEVICE.drain_current(vgs, vds, vsb), 27.0)
    for field in dataclasses.fields(hand.Device):
        assert getattr(fitted, field.name) == pytest.approx(getattr(KNOWN_DEVICE, field.name), rel=0.01), field.name


def test_leakage_fit_gives_back_known_parameters():
    vgs, vds, vsb = grid()
    weak = vgs <= max(hand.SUBTHRESHOLD_GATES)
    vgs, vds = vgs[weak], vds[weak]
    assert vgs.min() == pytest.approx(0.1)
    fitted = hand.fit_leakage(vgs, vds, KNOWN_LEAKAGE.drain_current(vgs, vds), 0.74, 27.0)
    for field in dataclasses.fields(hand.Leakage):
        assert getattr(fitted, field.name) == pytest.approx(getattr(KNOWN_LEAKAGE, field.name), rel=0.01), field.name


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "few"])
def test_fits_refuse_garbled_points(garble):
    vgs, vds, vsb = grid()
    current = KNOWN_DEVICE.drain_current(vgs, vds, vsb)
    if garble == "nan":
        current[3] = math.nan
    elif garble == "negative":
        current[3] = -current[3]
    elif garble == "short":
        current = current[:-1]
    else:
        vgs, vds, vsb, current = vgs[:5], vds[:5], vsb[:5], current[:5]
    with pytest.raises(hand.HandError):
        hand.fit_device(vgs, vds, vsb, current, 27.0)
    with pytest.raises(hand.HandError):
        hand.fit_leakage(vgs, vds, current, 0.74, 27.0)


def test_fit_points_keep_every_node_inside_the_supply():
    vgs, vds, vsb = grid()
    assert np.all(vgs + vsb <= 1.8 + 1e-9) and np.all(vds + vsb <= 1.8 + 1e-9)
    assert not np.any(vgs == 0)


# models by hand

def test_matched_inverter_trips_at_half_supply():
    assert hand.trip_point(KNOWN_DEVICE, KNOWN_DEVICE, 1.8) == pytest.approx(0.9, abs=1e-6)


def test_stronger_pull_up_raises_the_trip_point():
    stronger = dataclasses.replace(KNOWN_DEVICE, current=2 * KNOWN_DEVICE.current)
    assert hand.trip_point(KNOWN_DEVICE, stronger, 1.8) > 0.9 > hand.trip_point(stronger, KNOWN_DEVICE, 1.8)


def test_read_level_falls_with_a_stronger_pull_down_and_a_lower_word_line():
    stronger = dataclasses.replace(KNOWN_DEVICE, current=2 * KNOWN_DEVICE.current)
    level = hand.read_level(KNOWN_DEVICE, KNOWN_DEVICE, 1.8)
    assert 0 < hand.read_level(KNOWN_DEVICE, stronger, 1.8) < level
    assert hand.read_level(KNOWN_DEVICE, KNOWN_DEVICE, 1.8, wordline=1.5) < level


def test_leakage_follows_eq_4_at_one_point():
    # By hand: 2.7 uA * exp((0 - 0.74 + 0.05 * 1.8) / (1.4 * 25.865 mV)), the last factor of Eq. (4) being 1.
    thermal = 8.617333262e-5 * 300.15
    assert thermal == pytest.approx(0.025865, rel=1e-4)
    by_hand = 2.7e-6 * math.exp(-0.65 / (1.4 * thermal))
    assert KNOWN_LEAKAGE.drain_current(0.0, 1.8) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(4.5e-14, rel=0.05)


# proofs against ngspice at tt_room

def test_trip_point_agrees_with_dc(typical):
    result = typical["tt_room"]
    assert hand.agrees(result.trip, result.simulated["trip"], 0.10)


def test_read_level_agrees_with_op(typical):
    result = typical["tt_room"]
    assert hand.agrees(result.read, result.simulated["read_level"], 0.10)
    assert result.read < result.trip


@pytest.mark.parametrize("role", ["pd", "pu"])
def test_leakage_agrees_with_op(typical, role):
    result = typical["tt_room"]
    assert hand.agrees(result.leakage(role), result.simulated[hand.OFF_DEVICES[role]], 0.30)


@pytest.mark.parametrize("role", hand.ROLES)
def test_leakage_rises_from_cold_to_hot(typical, role):
    cold, room, hot = typical["tt_cold"], typical["tt_room"], typical["tt_hot"]
    assert cold.leakage(role) < room.leakage(role) < hot.leakage(role)
    figure = hand.OFF_DEVICES[role]
    assert cold.simulated[figure] < room.simulated[figure] < hot.simulated[figure]


def test_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["hand", "--corners", "tt_room,nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err


def test_cell_without_its_state_reports_nothing(monkeypatch, tmp_path):
    (tt_room,) = corners.pick(["tt_room"])
    grid_points = hand.biases(tt_room.vdd)
    simulated = {figure: 1.0 for figure in hand.HAND_FIGURES} | {"read_state_mv": 1400.0, "hold_state_mv": 12.0}

    def fake(name, chosen, candidates, folder, names, points=1, workers=2, **values):
        if name == "devices":
            rows = [dict(zip(("vgs", "vds", "vsb"), point)) | {role: 1e-6 for role in hand.ROLES} for point in grid_points]
            return {corner.name: [rows] for corner in chosen}
        return {corner.name: [[simulated]] for corner in chosen}

    monkeypatch.setattr(hand.spice, "batch_corners", fake)
    with pytest.raises(hand.HandError, match="tt_room: the cell loses its state .*hold_state_mv = 12 mV"):
        hand.characterise([tt_room], sizing.default(), tmp_path)
