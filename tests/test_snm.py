import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from aucell import snm
from aucell.snm import CurveError

# The files under tests/cases/snm were written for these tests. The bench_* ones are the
# curves of the butterfly deck at tt_room on the schematics, the *_1v08, *_1v15, *_1v20 and
# *_1v40 ones the read curves of srrv steps at tt_room, and the wordline_* ones the read curves
# of case D1, all written by scripts/snm_cases.py.
CASES = Path(__file__).resolve().parent / "cases" / "snm"

VDD = 1.8
SWEEP = np.linspace(-0.1, 1.9, 401)


def knee(trip, gain):
    return trip - VDD / (2 * gain)


def foot(trip, gain):
    return trip + VDD / (2 * gain)


def inverter(trip, gain, sweep=SWEEP):
    return sweep, np.clip(VDD - gain * (sweep - knee(trip, gain)), 0.0, VDD)


def hand_lobe(first, second):
    """Largest square between curve 1, y = f1(x), and curve 2, x = f2(y), in the lobe at high c."""
    knee_1, foot_2 = knee(*first), foot(*second)
    gain_1, gain_2 = first[1], second[1]

    # Near corner at curve 2's foot (0, b2), far corner on curve 1's slope.
    if VDD - foot_2 >= knee_1:
        return (VDD + gain_1 * knee_1 - foot_2) / (1 + gain_1)

    # Far corner at curve 1's knee (a1, VDD), near corner on curve 2's slope.
    return (knee_1 + gain_2 * (VDD - foot_2)) / (1 + gain_2)


def hand_lobes(inverter_a, inverter_b):
    return [hand_lobe(inverter_b, inverter_a), hand_lobe(inverter_a, inverter_b)]


def case_pair(case):
    return snm.read_curve(CASES / f"{case}_a.dat", VDD), snm.read_curve(CASES / f"{case}_b.dat", VDD)


def write_curve(path, curve, names=("v-sweep", "v(qb)", "v(q)")):
    # Columns as ngspice 45 writes them, with the trailing blank.
    forced, output = curve
    lines = [f" {names[0]:<16}{names[1]:<16}{names[2]:<15}"]
    lines += ["".join(f"{value: .8e} " for value in (x, x, y)) for x, y in zip(forced, output)]
    path.write_text("\n".join(lines) + "\n")


def read_inverter():
    # The low level sits at 0.15 V and rises by 1 mV per 5 mV step above 1.2 V.
    forced, output = inverter(0.9, 10)
    low = 0.15 + 0.2 * np.clip(forced - 1.2, 0.0, None)
    return forced, np.maximum(output, low)


def write_pull():
    # Q held near 0.3 V through the access device until QB passes 0.5 V.
    return SWEEP, np.clip(0.3 - 3 * (SWEEP - 0.5), 0.0, 0.3)


# Closest approach at the pull curve's knee (0.5, 0.3), on the line c = -0.2.
WRITE_GAP = (VDD + 10 * knee(0.9, 10) - 10 * -0.2) / 11 - 0.5


def test_hand_check_of_the_symmetric_cell():
    assert knee(0.9, 10) == pytest.approx(0.81)
    assert hand_lobe((0.9, 10), (0.9, 10)) == pytest.approx(0.81)
    assert snm.lobes(inverter(0.9, 10), inverter(0.9, 10)) == pytest.approx([0.81, 0.81], abs=2e-3)


@pytest.mark.parametrize(
    "inverter_a, inverter_b",
    [
        ((0.9, 10), (0.9, 10)),
        ((0.9, 3), (0.9, 3)),
        ((0.6, 10), (0.9, 10)),
        ((0.8, 4), (1.0, 6)),
        ((0.7, 2), (1.1, 5)),
    ],
)
def test_hand_cases_of_ideal_inverters(inverter_a, inverter_b):
    expected = hand_lobes(inverter_a, inverter_b)
    curve_a, curve_b = inverter(*inverter_a), inverter(*inverter_b)
    assert snm.lobes(curve_a, curve_b) == pytest.approx(expected, abs=2e-3)
    assert snm.snm(curve_a, curve_b) == pytest.approx(min(expected), abs=2e-3)


@pytest.mark.parametrize(
    "inverter_a, inverter_b, larger_first",
    [((0.9, 10), (1.2, 6), True), ((0.9, 10), (0.6, 8), False)],
    ids=["larger_first", "larger_second"],
)
def test_unequal_lobes_report_the_smaller(inverter_a, inverter_b, larger_first):
    expected = hand_lobes(inverter_a, inverter_b)
    first, second = snm.lobes(inverter(*inverter_a), inverter(*inverter_b))
    assert (first > second) == larger_first
    assert abs(first - second) > 0.2
    assert snm.snm(inverter(*inverter_a), inverter(*inverter_b)) == pytest.approx(min(expected), abs=1e-3)


# Two steep inverters on a coarse sweep, with every inner value a multiple of 1/16 V, so that
# both curves cross the diagonal lines at the same offsets and each lobe is three samples long.
# The gap runs 0.1, -0.125, -0.25, -0.375, 0.5, 0.375, 0.25, -0.1 along c, so each lobe is
# largest next to the saddle: the first at its last sample, the second at its first.
COARSE_A = (np.array([-0.1, 0.6875, 0.875, 1.0625, 1.125, 1.3125, 1.5, 1.9]),
            np.array([1.8, 1.4375, 1.375, 1.3125, 0.375, 0.3125, 0.25, 0.0]))
COARSE_B = (np.array([-0.1, 0.375, 0.5625, 0.75, 0.8125, 1.0, 1.1875, 1.9]),
            np.array([1.8, 1.625, 1.5625, 1.5, 0.5625, 0.5, 0.4375, 0.0]))


@pytest.mark.parametrize("mirrored", [False, True], ids=["as_drawn", "mirrored"])
def test_a_short_lobe_keeps_its_largest_gap_at_its_last_sample(mirrored):
    # Mirroring reverses the order of the lobes and of the samples in each, so in either order
    # the first lobe ends on its largest sample.
    curve_a, curve_b = (COARSE_B, COARSE_A) if mirrored else (COARSE_A, COARSE_B)
    _, gap = snm._gap(curve_a, curve_b)
    assert snm._crossings(gap) == [(0, 1), (3, 4), (6, 7)]
    first = np.abs(gap[1:4])
    assert np.argmax(first) == 2 and first[2] > first[1] + 0.1

    expected = [0.5, 0.375] if mirrored else [0.375, 0.5]
    assert snm.lobes(curve_a, curve_b) == pytest.approx(expected, abs=1e-12)
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.375, abs=1e-12)


@pytest.mark.parametrize("mirrored", [False, True], ids=["larger_last", "larger_first"])
def test_unequal_outer_lobes_around_a_middle_point_report_the_smaller(mirrored):
    # With a 20 mV offset at 1.15 V, one middle lobe is larger than the smaller outer lobe.
    curve_a, curve_b = case_pair("offset_1v15_read")
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    sides = snm.lobes(curve_a, curve_b)
    assert len(sides) == 4
    assert (sides[0] > sides[-1]) == mirrored
    assert abs(sides[0] - sides[-1]) > 0.01
    assert max(sides[1:3]) > min(sides[0], sides[-1]) > min(sides[1:3])
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.0308212, abs=1e-6)
    assert snm.middle_lobe(curve_a, curve_b) == pytest.approx(0.0360045, abs=1e-6)


def test_single_lobe_reports_zero():
    curve_a, curve_b = inverter(0.9, 10), inverter(1.85, 10)
    assert snm.lobes(curve_a, curve_b) == []
    assert snm.snm(curve_a, curve_b) == 0.0
    assert snm.middle_state(curve_a, curve_b) == 0
    assert snm.middle_lobe(curve_a, curve_b) == 0.0


def test_rising_read_curve_reads_from_a_file(tmp_path):
    curve = read_inverter()
    assert np.max(np.diff(curve[1])) == pytest.approx(1e-3)
    write_curve(tmp_path / "read_a.dat", curve)
    write_curve(tmp_path / "read_b.dat", curve, names=("v-sweep", "v(q)", "v(qb)"))

    curve_a = snm.read_curve(tmp_path / "read_a.dat", VDD)
    curve_b = snm.read_curve(tmp_path / "read_b.dat", VDD)
    assert np.allclose(curve_a, curve, atol=1e-9)
    margin = snm.snm(curve_a, curve_b)
    assert margin == pytest.approx(snm.snm(curve, curve), abs=1e-6)
    assert 0.3 < margin < 0.81


def test_good_pair_reads():
    curve_a = snm.read_curve(CASES / "good_a.dat", VDD)
    curve_b = snm.read_curve(CASES / "good_b.dat", VDD)
    assert len(curve_a[0]) == 201
    assert (curve_a[0][0], curve_a[0][-1]) == pytest.approx((-0.1, 1.9))
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.81, abs=2e-3)


def six_good_files(folder):
    for pair in ("hold", "read", "write"):
        for side in "ab":
            shutil.copy(CASES / f"good_{side}.dat", folder / f"{pair}_{side}.dat")


@pytest.fixture
def signoff_vdd(monkeypatch):
    """The supply that signoff hands the bench's post script."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


@pytest.mark.parametrize("case", ["truncated", "not_a_number", "steps_back", "empty", "missing"])
def test_bad_file_is_refused(case, tmp_path, capsys, signoff_vdd):
    with pytest.raises(CurveError, match=f"{case}.dat"):
        snm.read_curve(CASES / f"{case}.dat", VDD)

    six_good_files(tmp_path)
    if case == "missing":
        (tmp_path / "read_b.dat").unlink()
    else:
        shutil.copy(CASES / f"{case}.dat", tmp_path / "read_b.dat")
    assert snm.main(["butterfly", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("aucell.snm: error: ")
    assert "read_b.dat" in output.err


@pytest.mark.parametrize(
    "text, message",
    [
        (" v(qb) v(q)\n 0 0 1.8\n 0.1 0.1 1.8\n 0.2 0.2 1.8\n", "header"),
        (" 0 0 1.8\n 0.1 0.1 1.8\n 0.2 0.2 1.8\n 0.3 0.3 1.8\n", "header"),
        (" v-sweep v(qb) v(q)\n 0 0 1.8\n 0.1 0.1 nan\n 0.2 0.2 1.8\n", "not finite"),
        (" v-sweep v(qb) v(q)\n 0 0 1.8\n 0.1 0.1 inf\n 0.2 0.2 1.8\n", "not finite"),
        (" v-sweep v(qb) v(q)\n 0 0 1.8\n 0.1 0.1 1.8\n", "fewer than 3"),
        (" v-sweep v(qb) v(q)\n 0 0 1.8\n 0.1 0.1 1.8\n 0.1 0.1 1.8\n", "does not increase"),
    ],
)
def test_reader_refuses(tmp_path, text, message):
    path = tmp_path / "curve.dat"
    path.write_text(text)
    with pytest.raises(CurveError, match=message) as caught:
        snm.read_curve(path, VDD)
    assert "curve.dat" in str(caught.value)


def test_truncated_curve_of_a_pair():
    short = np.linspace(-0.1, 1.2, 261)
    with pytest.raises(CurveError, match="curve B looks truncated"):
        snm.snm(inverter(0.9, 10), inverter(0.9, 10, short))
    with pytest.raises(CurveError, match="curve A looks truncated"):
        snm.wnm(inverter(0.9, 10, short), inverter(0.9, 10))


def test_curve_that_folds_back_is_refused():
    folded = SWEEP, np.clip(2 * (SWEEP - 0.5), 0.0, VDD)
    with pytest.raises(CurveError, match="curve A folds back"):
        snm.snm(folded, inverter(0.9, 10))
    with pytest.raises(CurveError, match="curve B folds back"):
        snm.lobes(inverter(0.9, 10), folded)


def test_pair_without_a_common_range_is_refused():
    far = SWEEP, 0.5 * SWEEP + 5.0
    with pytest.raises(CurveError, match="no range"):
        snm.snm(far, inverter(0.9, 10))


@pytest.mark.parametrize("order", ["as_drawn", "mirrored"])
def test_write_gap(order):
    assert WRITE_GAP == pytest.approx(0.5818, abs=1e-4)
    pair = write_pull(), inverter(0.9, 10)
    if order == "mirrored":
        pair = pair[::-1]
    assert snm.wnm(*pair) == pytest.approx(WRITE_GAP, abs=1e-3)


@pytest.mark.parametrize("order", ["as_drawn", "mirrored"])
def test_write_hand_case_of_ideal_inverters(order):
    # Past its lobe, curve 2 runs above curve 1's knee (a1, VDD), and the neck is at that knee.
    knee_1, foot_2, gain_2 = knee(0.9, 10), foot(1.85, 10), 10
    line = VDD - knee_1
    expected = gain_2 * (foot_2 - line) / (1 + gain_2) - knee_1
    assert expected == pytest.approx(0.0536, abs=1e-4)

    pair = inverter(0.9, 10), inverter(1.85, 10)
    if order == "mirrored":
        pair = pair[::-1]
    assert snm.wnm(*pair) == pytest.approx(expected, abs=2e-3)


def test_write_pair_with_three_crossings_gives_zero():
    assert snm.wnm(inverter(0.9, 10), inverter(0.9, 10)) == 0.0


def test_write_pair_without_a_neck_is_refused():
    held_low = SWEEP, np.zeros_like(SWEEP)
    with pytest.raises(snm.NoNeck, match="no neck"):
        snm.wnm(held_low, inverter(0.9, 10))


def test_a_write_pair_without_a_neck_keeps_its_kind_through_the_files(tmp_path):
    write_curve(tmp_path / "write_a.dat", (SWEEP, np.zeros_like(SWEEP)))
    write_curve(tmp_path / "write_b.dat", inverter(0.9, 10))
    with pytest.raises(snm.NoNeck, match="write_a.dat and write_b.dat: the write curves have no neck"):
        snm.pair_margin(snm.wnm, tmp_path / "write", 1.8)


def test_write_pair_that_never_crosses_is_refused():
    held_low = SWEEP, np.zeros_like(SWEEP)
    beyond = SWEEP, np.full_like(SWEEP, 2.0)
    with pytest.raises(CurveError, match="do not cross") as refused:
        snm.wnm(held_low, beyond)
    assert not isinstance(refused.value, snm.NoNeck)


def test_main_prints_the_margins_and_the_middle_points(tmp_path, capsys, signoff_vdd):
    write_curve(tmp_path / "hold_a.dat", inverter(0.9, 10))
    write_curve(tmp_path / "hold_b.dat", inverter(0.9, 10), names=("v-sweep", "v(q)", "v(qb)"))
    write_curve(tmp_path / "read_a.dat", read_inverter())
    write_curve(tmp_path / "read_b.dat", read_inverter(), names=("v-sweep", "v(q)", "v(qb)"))
    write_curve(tmp_path / "write_a.dat", write_pull())
    write_curve(tmp_path / "write_b.dat", inverter(0.9, 10), names=("v-sweep", "v(q)", "v(qb)"))

    assert snm.main(["butterfly", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    lines = output.out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "hold_snm_mv", "read_snm_mv", "wnm_mv",
        "hold_middle_state", "hold_middle_lobe_mv", "read_middle_state", "read_middle_lobe_mv",
    ]
    assert all(re.fullmatch(r"\w+_mv = \d+\.\d{3}|\w+_state = [01]", line) for line in lines)

    figures = [float(line.split(" = ")[1]) for line in lines]
    read_margin = 1000 * snm.snm(read_inverter(), read_inverter())
    assert figures == pytest.approx([810.0, read_margin, 1000 * WRITE_GAP, 0, 0, 0, 0], abs=1.0)


def test_main_reports_the_middle_point_apart(tmp_path, capsys, signoff_vdd):
    six_good_files(tmp_path)
    for side in "ab":
        shutil.copyfile(CASES / f"wordline_1v80_sf_cold_read_{side}.dat", tmp_path / f"read_{side}.dat")
    assert snm.main(["butterfly", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert figures["read_snm_mv"] == "230.679"
    assert figures["read_middle_state"] == "1"
    assert figures["read_middle_lobe_mv"] == "18.389"
    assert figures["hold_snm_mv"] == "810.000"
    assert (figures["hold_middle_state"], figures["hold_middle_lobe_mv"]) == ("0", "0.000")


def test_main_on_a_folder_without_curves(tmp_path, capsys, signoff_vdd):
    assert snm.main(["butterfly", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("aucell.snm: error: ")
    assert "state_mv" in output.err
    assert "VDD/2" in output.err


# the deck's sweep

def bench_files(folder):
    # The hold pair is stood in for by the read pair, which the extractor reads the same way.
    for pair, case in (("hold", "read"), ("read", "read"), ("write", "write")):
        for side in "ab":
            shutil.copyfile(CASES / f"bench_{case}_{side}.dat", folder / f"{pair}_{side}.dat")


def cut(path, lines):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:lines]))


def move_forced(path, row, level):
    """Set the sweep and the forced node of one row of a curve file to a level."""
    lines = path.read_text().splitlines()
    index = row + 1 if row >= 0 else len(lines) + row
    fields = lines[index].split()
    fields[:2] = [f"{level:.8e}"] * 2
    lines[index] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_whole_bench_curves_read(tmp_path, capsys, signoff_vdd):
    bench_files(tmp_path)
    assert snm.main(["butterfly", str(tmp_path)]) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("lines", [200, 250, 380, 401])
@pytest.mark.parametrize("pair", snm.PAIRS)
def test_a_pair_cut_at_the_same_line_is_refused(tmp_path, capsys, signoff_vdd, pair, lines):
    # Cut alike, the two curves still start and end together.
    bench_files(tmp_path)
    for side in "ab":
        cut(tmp_path / f"{pair}_{side}.dat", lines)
    assert snm.main(["butterfly", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    stop = -0.1 + 0.005 * (lines - 2)
    assert re.fullmatch(rf"aucell\.snm: error: \S+/{pair}_a\.dat: the forced axis stops at (\S+) V, "
                        r"short of the sweep's end at 1\.9 V\n", output.err)
    assert float(output.err.split(" stops at ")[1].split()[0]) == pytest.approx(stop, abs=1e-4)


@pytest.mark.parametrize("side", "ab")
def test_one_curve_cut_is_refused_by_its_own_file(tmp_path, capsys, signoff_vdd, side):
    bench_files(tmp_path)
    cut(tmp_path / f"read_{side}.dat", 380)
    assert snm.main(["butterfly", str(tmp_path)]) == 2
    assert f"read_{side}.dat: the forced axis stops at" in capsys.readouterr().err


@pytest.mark.parametrize("row, level, vdd, refused", [
    (-1, 1.8991, "1.8", False),
    (-1, 1.8989, "1.8", True),
    (0, -0.0991, "1.8", False),
    (0, -0.0989, "1.8", True),
    (-1, 1.9, "1.8009", False),
    (-1, 1.9, "1.8011", True),
], ids=["end_within", "end_short", "start_within", "start_late", "supply_within", "supply_above"])
def test_the_sweep_must_reach_both_ends_within_a_millivolt(tmp_path, capsys, monkeypatch, row, level, vdd, refused):
    six_good_files(tmp_path)
    for side in "ab":
        move_forced(tmp_path / f"hold_{side}.dat", row, level)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert snm.main(["butterfly", str(tmp_path)]) == (2 if refused else 0)
    error = capsys.readouterr().err
    if refused:
        assert "hold_a.dat: the forced axis " + ("stops at" if row else "starts at") in error
    else:
        assert error == ""


@pytest.mark.parametrize("vdd", [None, "1.8V", "nan", "0", "-1.8"])
def test_main_needs_the_supply_from_signoff(tmp_path, capsys, monkeypatch, vdd):
    bench_files(tmp_path)
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert snm.main(["butterfly", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("aucell.snm: error: SIGNOFF_VDD")


@pytest.mark.parametrize("cell_supply, status", [("1.8", 0), ("1.62", 0), ("1.802", 2), ("low", 2)])
def test_main_takes_a_lowered_cell_supply_in_place_of_vdd(tmp_path, capsys, monkeypatch, cell_supply, status):
    # The bench curves run to 1.9 V, so a cell supply 2 mV above VDD wants more than they hold.
    bench_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CELL_SUPPLY", cell_supply)
    assert snm.main(["butterfly", str(tmp_path)]) == status
    error = capsys.readouterr().err
    if status:
        assert "SIGNOFF_CELL_SUPPLY" in error or "short of the sweep's end at 1.902 V" in error
    else:
        assert error == ""


def test_bench_write_curves_at_tt_room():
    # Past the neck the gap widens again, to more than the new state's lobe, at the far end.
    curve_a = snm.read_curve(CASES / "bench_write_a.dat", VDD)
    curve_b = snm.read_curve(CASES / "bench_write_b.dat", VDD)
    forced_a, output_a = curve_a
    forced_b, output_b = curve_b
    lines = np.linspace(-0.5, 0.1, 601)
    x_a = np.interp(lines, (output_a - forced_a)[::-1], forced_a[::-1])
    x_b = np.interp(lines, forced_b - output_b, output_b)
    neck = np.min(np.abs(x_a - x_b))
    assert 0.6 < neck < 0.75

    assert snm.wnm(curve_a, curve_b) == pytest.approx(neck, abs=1e-3)


def test_bench_read_curves_at_tt_room():
    curve_a = snm.read_curve(CASES / "bench_read_a.dat", VDD)
    curve_b = snm.read_curve(CASES / "bench_read_b.dat", VDD)
    assert len(snm.lobes(curve_a, curve_b)) == 2
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.3882, abs=1e-3)


# The figures of the smaller lobe, before the SNM was taken from the lobes of the stored states.
@pytest.mark.parametrize("case, figure", [("good", 0.81), ("bench_read", 0.38816126)])
@pytest.mark.parametrize("mirrored", [False, True], ids=["as_written", "mirrored"])
def test_two_lobe_cases_keep_their_figures(case, figure, mirrored):
    curve_a, curve_b = case_pair(case)
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    assert snm.middle_lobes(curve_a, curve_b) == [False, False]
    assert snm.snm(curve_a, curve_b) == pytest.approx(figure, abs=1e-8)
    assert snm.snm(curve_a, curve_b) == min(snm.lobes(curve_a, curve_b))
    assert snm.middle_state(curve_a, curve_b) == 0
    assert snm.middle_lobe(curve_a, curve_b) == 0.0


# middle points

@pytest.mark.parametrize("mirrored", [False, True], ids=["as_written", "mirrored"])
def test_four_lobes_of_case_d1_give_the_outer_lobe(mirrored):
    # At sf_cold with the word line at VDD, the two lobes of 18 mV belong to the middle point.
    curve_a, curve_b = case_pair("wordline_1v80_sf_cold_read")
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    assert snm.lobes(curve_a, curve_b) == pytest.approx([0.2307, 0.0184, 0.0184, 0.2307], abs=1e-4)
    assert snm.middle_lobes(curve_a, curve_b) == [False, True, True, False]
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.2306791, abs=1e-6)
    assert snm.middle_state(curve_a, curve_b) == 1
    assert snm.middle_lobe(curve_a, curve_b) == pytest.approx(0.0183889, abs=1e-6)


# states kept during a read

def test_stable_states_of_ideal_inverters():
    assert snm.stable_states(inverter(0.9, 10), inverter(0.9, 10)) == pytest.approx([-VDD, VDD], abs=1e-3)
    assert snm.keeps_both(inverter(0.9, 10), inverter(0.9, 10))


def test_a_single_state_is_not_both():
    assert snm.stable_states(inverter(0.9, 10), inverter(1.85, 10)) == pytest.approx([-VDD], abs=1e-3)
    assert not snm.keeps_both(inverter(0.9, 10), inverter(1.85, 10))
    assert not snm.keeps_both(inverter(1.85, 10), inverter(0.9, 10))


def test_curves_that_never_cross_are_refused():
    beyond = SWEEP, np.full_like(SWEEP, 2.0)
    with pytest.raises(CurveError, match="even count"):
        snm.stable_states(inverter(0.9, 10), beyond)
    for figure in (snm.snm, snm.middle_state, snm.middle_lobe):
        with pytest.raises(CurveError, match="even count"):
            figure(inverter(0.9, 10), beyond)


def test_a_third_state_near_the_diagonal_still_keeps_both():
    curve_a = snm.read_curve(CASES / "symmetric_1v20_read_a.dat", VDD)
    curve_b = snm.read_curve(CASES / "symmetric_1v20_read_b.dat", VDD)
    assert len(snm.lobes(curve_a, curve_b)) == 4
    states = snm.stable_states(curve_a, curve_b)
    assert len(states) == 3 and abs(states[1]) < 0.01
    assert snm.keeps_both(curve_a, curve_b)
    assert snm.snm(curve_a, curve_b) == pytest.approx(0.0690374, abs=1e-6)
    assert snm.middle_lobe(curve_a, curve_b) == pytest.approx(0.0224894, abs=1e-6)


@pytest.mark.parametrize("mirrored", [False, True], ids=["weak_q_low", "weak_q_high"])
def test_two_lobes_without_the_weaker_state_are_not_both(mirrored):
    # With a 20 mV offset at 1.08 V the weaker state has gone, and the stronger one with the
    # state near the diagonal still makes two lobes. Swapping the curves mirrors the cell.
    curve_a = snm.read_curve(CASES / "offset_1v08_read_a.dat", VDD)
    curve_b = snm.read_curve(CASES / "offset_1v08_read_b.dat", VDD)
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    assert len(snm.lobes(curve_a, curve_b)) == 2
    states = snm.stable_states(curve_a, curve_b)
    assert len(states) == 2
    assert all((state < 0) == mirrored for state in states)
    assert not snm.keeps_both(curve_a, curve_b)

    # The state near the diagonal is the middle point, and its lobe is the larger one.
    assert snm.middle_lobes(curve_a, curve_b) == [not mirrored, mirrored]
    assert snm.snm(curve_a, curve_b) == 0.0
    assert snm.middle_state(curve_a, curve_b) == 1
    assert snm.middle_lobe(curve_a, curve_b) == pytest.approx(0.024333, abs=1e-6)


@pytest.mark.parametrize("mirrored", [False, True], ids=["weak_q_low", "weak_q_high"])
def test_the_stronger_state_alone_gives_zero(mirrored):
    # With a 500 mV offset at 1.4 V only the stronger state is left, far from the diagonal.
    curve_a, curve_b = case_pair("large_offset_1v40_read")
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    assert snm.lobes(curve_a, curve_b) == []
    (state,) = snm.stable_states(curve_a, curve_b)
    assert abs(state) > 1.0 and (state < 0) == mirrored
    assert snm.snm(curve_a, curve_b) == 0.0
    assert snm.middle_state(curve_a, curve_b) == 0
    assert snm.middle_lobe(curve_a, curve_b) == 0.0
