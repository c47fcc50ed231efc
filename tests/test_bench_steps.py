import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from aucell import bench_steps, column, corners, netlist, sizing, spice, srrv

ROOT = Path(__file__).resolve().parents[1]
(TT_ROOM,) = corners.pick(["tt_room"])
SIGNED_OFF = sizing.load(ROOT / "design" / "sizing.toml")

# The srrv bench on the extracted cell and driver at tt_room, from "Benches", section Write and
# read margins: with the driver, and without MAS, where MPU holds the word line at VDD.
EXTRACTED_SRRV_MV = {False: 715.0, True: 566.7}

# The bisection's step is 0.68 mV. The schematic has no parasitics, which a DC bench barely sees.
SRRV_AGREEMENT_MV = 5.0

# The same schematic through the signoff deck and through the batch form.
DELAY_AGREEMENT_PS = 0.1


def with_cr(value):
    return dataclasses.replace(SIGNED_OFF, wn=round(SIGNED_OFF.wa * value, 3))


# srrv

def test_the_word_line_switch_replaces_the_driver_by_a_source():
    driven = srrv.batch_deck(TT_ROOM, SIGNED_OFF)(supply=1.2, prefix="step03_", hold=False)
    forced = srrv.batch_deck(TT_ROOM, SIGNED_OFF, full_word_line=True)(supply=1.2, prefix="step03_", hold=False)
    assert "Xdriver selb ra wl vddp 0 sram6t_wldrv" in driven and "Vwordline" not in driven
    assert "Vwordline wl 0 {vdd}" in forced and "Xdriver" not in forced and "Vra" not in forced

    hold = srrv.batch_deck(TT_ROOM, SIGNED_OFF, full_word_line=True)(supply=1.8, prefix="step00_", hold=True)
    assert "Vwordline wl 0 0" in hold and "alter vwordline dc = $periphery" in hold


@pytest.mark.parametrize("full_word_line", [False, True], ids=["driver", "word_line_at_vdd"])
def test_srrv_of_the_signed_off_cell_agrees_with_the_extracted_bench(tmp_path, full_word_line):
    found = bench_steps.srrv_in_bracket(TT_ROOM, SIGNED_OFF, tmp_path, full_word_line)
    assert found == pytest.approx(EXTRACTED_SRRV_MV[full_word_line], abs=SRRV_AGREEMENT_MV)


def test_a_cell_that_keeps_both_states_at_the_bottom_gives_a_bound(tmp_path):
    # CR = 2 with the word line at VDD keeps both states at 0.4 V at tt_room.
    with pytest.raises(bench_steps.OutsideBracket, match=r"tt_room, wn 0\.84 um, CR 2\.00, word line at VDD: "
                                                             r".*bottom of the bracket") as raised:
        bench_steps.srrv_in_bracket(TT_ROOM, with_cr(2), tmp_path, True)
    assert raised.value.above and raised.value.bound_mv == pytest.approx(1400.0)


def test_a_failing_srrv_step_names_the_corner_and_the_sizing(tmp_path, monkeypatch):
    def failing(deck, folder, name, init=True):
        raise spice.SpiceError(f"ngspice failed in {folder}/{name}.sp: Error: simulation(s) aborted")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(bench_steps.BenchError, match=r"^tt_room, wn 0\.84 um, CR 2\.00, word line from the driver: "
                                                          r"ngspice failed .*step00\.sp"):
        bench_steps.srrv_in_bracket(TT_ROOM, with_cr(2), tmp_path, False)


# read delay

@pytest.fixture(scope="module")
def column_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    return folder, bench_steps.read_delays(TT_ROOM, [SIGNED_OFF, with_cr(2)], folder)


def test_the_read_delay_agrees_with_the_signoff_deck_on_the_same_schematics(column_run, tmp_path):
    # The schematic has no junction or wiring capacitance, so its read is about four times as fast
    # as the extracted bench's 82.1 ps, and the signoff deck on the same schematics is the reference.
    _, (delay, _) = column_run
    netlist.write_all(SIGNED_OFF, tmp_path / "cells")
    spice.run(spice.standalone(spice.render("column"), "tt", 27, tmp_path / "cells"), tmp_path / "signoff")
    figures = column.figures(tmp_path / "signoff")
    assert delay == pytest.approx(figures["read_delay_ps"], abs=DELAY_AGREEMENT_PS)


def test_a_later_candidate_reads_as_it_does_alone(column_run, tmp_path):
    _, (delay_cr1, delay_cr2) = column_run
    (alone,) = bench_steps.read_delays(TT_ROOM, [with_cr(2)], tmp_path)
    assert delay_cr2 == pytest.approx(alone, abs=DELAY_AGREEMENT_PS)

    # The wider pull-down carries more read current.
    assert delay_cr2 < delay_cr1


# BL follows BLB at an offset, so the differential stays at that offset. At sf_hot the
# schematic's read is past 100 mV at the half point already.
@pytest.mark.parametrize("offset, message", [
    (0.0, "the differential never reaches 100 mV"),
    (0.15, "the differential is already 150.0 mV at the word line's half point"),
], ids=["never", "before_the_half_point"])
def test_a_read_without_a_delay_names_the_candidate(column_run, tmp_path, offset, message):
    source, _ = column_run
    shutil.copytree(source, tmp_path, dirs_exist_ok=True)
    path = tmp_path / f"candidate1_{column.FILE}"
    lines = path.read_text().splitlines()
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    rows[:, 2] = rows[:, 3] - offset
    path.write_text("\n".join([lines[0]] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n")
    with pytest.raises(bench_steps.BenchError, match=rf"^tt_room, candidate 1 \(wn 0\.84 um, CR 2\.00\): {message}"):
        bench_steps.delays(TT_ROOM, [SIGNED_OFF, with_cr(2)], tmp_path)


def test_a_truncated_transient_names_the_candidate(column_run, tmp_path):
    source, _ = column_run
    shutil.copytree(source, tmp_path, dirs_exist_ok=True)
    path = tmp_path / f"candidate0_{column.FILE}"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:1000]))
    with pytest.raises(bench_steps.BenchError, match=r"^tt_room, candidate 0 \(wn 0\.42 um, CR 1\.00\): "
                                                          r".*the transient stops at"):
        bench_steps.delays(TT_ROOM, [SIGNED_OFF, with_cr(2)], tmp_path)


@pytest.mark.parametrize("log, where", [
    ("aucell candidate=0\naucell candidate=1\ndoAnalyses: TRAN:  Timestep too small\n", "tt_room, candidate 1: ngspice says"),
    ("aucell candidate=0\naucell candidate=1\n", "tt_room, candidate 1: ngspice failed"),
], ids=["error_line", "exit_status"])
def test_a_failing_column_deck_names_the_corner_and_the_candidate(tmp_path, monkeypatch, log, where):
    def failing(deck, folder, name, init=True):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(log)
        raise spice.SpiceError(f"ngspice failed in {folder}/{name}.sp: exit code 1")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(bench_steps.BenchError, match=rf"^{where}.*candidate 1 is wn 0\.84 um, CR 2\.00\)$"):
        bench_steps.read_delays(TT_ROOM, [SIGNED_OFF, with_cr(2)], tmp_path)


def test_a_missing_kit_names_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench_steps.BenchError, match=r"^tt_room: PDK_ROOT .*\(candidate 0 is wn 0\.42 um"):
        bench_steps.read_delays(TT_ROOM, [SIGNED_OFF], tmp_path / "column")
    with pytest.raises(bench_steps.BenchError, match=r"^tt_room, wn 0\.42 um, CR 1\.00: tt_room: PDK_ROOT"):
        bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, 0.4, tmp_path / "level")


# equal read level

@pytest.fixture(scope="module")
def equal_level(tmp_path_factory):
    folder = tmp_path_factory.mktemp("level")
    (target,) = bench_steps.read_snm(TT_ROOM, with_cr(2), [TT_ROOM.vdd], folder / "target")
    return target, bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, target, folder / "level")


def test_the_read_snm_at_the_equal_level_is_the_target(equal_level, tmp_path):
    target, level = equal_level
    half = (TT_ROOM.vdd - bench_steps.LOW_LEVEL_V) / 2 ** (bench_steps.LEVEL_STEPS + 1)
    below, at, above = bench_steps.read_snm(TT_ROOM, SIGNED_OFF, [round(level + step, 9) for step in (-half, 0, half)],
                                                 tmp_path)
    assert below >= target >= above
    assert at == pytest.approx(target, abs=below - above)


@pytest.mark.parametrize("target", [0.9, 0.1], ids=["above_the_low_end", "below_vdd"])
def test_a_target_that_is_not_bracketed_raises(tmp_path, target):
    with pytest.raises(bench_steps.BenchError, match=rf"^tt_room, wn 0\.42 um, CR 1\.00: the target read SNM of "
                                                          rf"{1000 * target:.1f} mV is not bracketed"):
        bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, target, tmp_path)
    assert not (tmp_path / "step00").exists()


# garbled inputs

GARBLED = {
    "sizing_as_a_table": lambda folder: bench_steps.srrv_in_bracket(TT_ROOM, SIGNED_OFF.as_dict(), folder, True),
    "corner_by_name": lambda folder: bench_steps.srrv_in_bracket("tt_room", SIGNED_OFF, folder, True),
    "word_line_as_text": lambda folder: bench_steps.srrv_in_bracket(TT_ROOM, SIGNED_OFF, folder, "yes"),
    "no_candidates": lambda folder: bench_steps.read_delays(TT_ROOM, [], folder),
    "a_candidate_as_text": lambda folder: bench_steps.read_delays(TT_ROOM, [SIGNED_OFF, "wn=0.84"], folder),
    "target_not_finite": lambda folder: bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, float("nan"), folder),
    "target_negative": lambda folder: bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, -0.2, folder),
    "target_as_text": lambda folder: bench_steps.equal_read_level(TT_ROOM, SIGNED_OFF, "0.4", folder),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_a_garbled_input_fails_before_any_run(tmp_path, call):
    with pytest.raises(bench_steps.BenchError):
        call(tmp_path / "run")
    assert not (tmp_path / "run").exists()


# errors name the corner and the CR

def test_an_error_naming_a_candidate_names_its_ratio():
    error = bench_steps._named(TT_ROOM, (1.0, 2.0), "write bench", spice.SpiceError("tt_room, candidate 1: ngspice says x"))
    assert str(error) == "tt_room, CR = 2.00, write bench: ngspice says x"


def test_an_error_of_the_whole_deck_names_every_ratio():
    error = bench_steps._named(TT_ROOM, (1.0, 2.0), "write bench", spice.SpiceError("tt_room: ngspice stopped"))
    assert str(error) == "tt_room, CR = 1.00, 2.00 (one deck), write bench: tt_room: ngspice stopped"


def test_a_balanced_cell_fails_naming_the_point():
    with pytest.raises(bench_steps.BenchError, match=r"^tt_room, CR = 2\.00, write bench: the cell holds no state"):
        bench_steps._state(TT_ROOM, 2.0, "write bench", {"state_mv": 500 * TT_ROOM.vdd - 0.1})
