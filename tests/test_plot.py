import shutil
import struct
from pathlib import Path

import numpy as np
import pytest
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.colors import to_rgba
from matplotlib.patches import Rectangle

from aucell import cli, plot, snm
from aucell.snm import CurveError

CASES = Path(__file__).resolve().parent / "cases" / "snm"
SUPPLY = 1.8

# The committed cases hold no hold curves of the bench, so the hold pair is the ideal one.
SOURCES = {"hold": "good", "read": "bench_read", "write": "bench_write"}


@pytest.fixture
def folder(tmp_path):
    run = tmp_path / "tt_room"
    run.mkdir()
    for pair, source in SOURCES.items():
        for side in "ab":
            shutil.copy(CASES / f"{source}_{side}.dat", run / f"{pair}_{side}.dat")
    return run


def pair(source):
    return snm.read_curve(CASES / f"{source}_a.dat", SUPPLY), snm.read_curve(CASES / f"{source}_b.dat", SUPPLY)


def assert_on_the_curves(square, curve_a, curve_b):
    # One corner of the diagonal on curve A, y(x), and the other on curve B, x(y).
    (forced_a, output_a), (forced_b, output_b) = curve_a, curve_b
    corners = [(square.x, square.y), (square.x + square.side, square.y + square.side)]
    on_a = [abs(np.interp(x, forced_a, output_a) - y) < 1e-9 for x, y in corners]
    on_b = [abs(np.interp(y, forced_b, output_b) - x) < 1e-9 for x, y in corners]
    assert on_a in ([True, False], [False, True])
    assert on_b == on_a[::-1]


def test_picture_is_a_small_png(folder, tmp_path):
    out = plot.butterfly(folder, tmp_path / "picture" / "butterfly.png", SUPPLY)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    assert struct.unpack(">II", data[16:24]) == (900, 320)
    assert 10_000 < len(data) < 100_000


def test_drawn_squares_have_the_extractor_sides(folder):
    figure = plot.draw(folder, SUPPLY)
    assert isinstance(figure.canvas, FigureCanvasAgg)
    drawn = [[patch for patch in axes.patches if isinstance(patch, Rectangle)] for axes in figure.axes]
    expected = [snm.lobes(*pair("good")), snm.lobes(*pair("bench_read")), [snm.wnm(*pair("bench_write"))]]
    for rectangles, sides in zip(drawn, expected, strict=True):
        assert [rectangle.get_width() for rectangle in rectangles] == pytest.approx(sides, abs=1e-9)
        assert [rectangle.get_height() for rectangle in rectangles] == pytest.approx(sides, abs=1e-9)
    assert [axes.get_title() for axes in figure.axes] == ["hold, SNM 810 mV", "read, SNM 388 mV", "write, WNM 705 mV"]


@pytest.mark.parametrize("source", ["good", "bench_read", "symmetric_1v20_read", "offset_1v08_read", "offset_1v15_read",
                                    "wordline_1v80_sf_cold_read"])
def test_lobe_squares_touch_both_curves(source):
    curve_a, curve_b = pair(source)
    squares = plot.lobe_squares(curve_a, curve_b)
    assert [square.side for square in squares] == pytest.approx(snm.lobes(curve_a, curve_b), abs=1e-12)
    assert [square.middle for square in squares] == snm.middle_lobes(curve_a, curve_b)
    for square in squares:
        assert_on_the_curves(square, curve_a, curve_b)


def test_middle_lobes_are_dashed_and_named(folder):
    # The read pair of case D1, at sf_cold with the word line at VDD.
    for side in "ab":
        shutil.copy(CASES / f"wordline_1v80_sf_cold_read_{side}.dat", folder / f"read_{side}.dat")
    figure = plot.draw(folder, SUPPLY)
    hold, read, _ = figure.axes
    rectangles = [patch for patch in read.patches if isinstance(patch, Rectangle)]
    sides = snm.lobes(*pair("wordline_1v80_sf_cold_read"))
    assert [rectangle.get_width() for rectangle in rectangles] == pytest.approx(sides, abs=1e-9)
    assert [rectangle.get_linestyle() for rectangle in rectangles] == ["-", "--", "--", "-"]
    colours = [plot.SQUARE_COLOUR, plot.MIDDLE_COLOUR, plot.MIDDLE_COLOUR, plot.SQUARE_COLOUR]
    assert [rectangle.get_edgecolor() for rectangle in rectangles] == [to_rgba(colour) for colour in colours]
    assert read.get_title() == "read, SNM 231 mV"

    legends = [[text.get_text() for text in axes.get_legend().get_texts()] for axes in (hold, read)]
    assert legends == [["A, QB forced", "B, Q forced"], ["A, QB forced", "B, Q forced", "middle point's lobes"]]


@pytest.mark.parametrize("mirrored", [False, True])
def test_write_square_sits_at_the_neck(mirrored):
    curve_a, curve_b = pair("bench_write")
    if mirrored:
        curve_a, curve_b = curve_b, curve_a
    square = plot.write_square(curve_a, curve_b)
    assert square.side == pytest.approx(snm.wnm(curve_a, curve_b), abs=1e-12)
    assert_on_the_curves(square, curve_a, curve_b)


def test_a_cell_that_cannot_be_written_has_no_write_square():
    assert plot.write_square(*pair("good")) is None


@pytest.mark.parametrize("case", ["missing", "truncated", "not_a_number", "steps_back", "empty"])
def test_a_bad_curve_file_fails_without_a_picture(folder, tmp_path, case):
    if case == "missing":
        (folder / "read_b.dat").unlink()
    else:
        shutil.copy(CASES / f"{case}.dat", folder / "read_b.dat")
    out = tmp_path / "butterfly.png"
    with pytest.raises(CurveError, match="read_b.dat"):
        plot.butterfly(folder, out, SUPPLY)
    assert not out.exists()


@pytest.mark.parametrize("pair", ["hold", "read", "write"])
def test_a_pair_cut_at_the_same_line_fails_without_a_picture(folder, tmp_path, pair):
    # Whole files of half the sweep, as of a run that stopped early.
    for side in "ab":
        lines = (folder / f"{pair}_{side}.dat").read_text().splitlines()
        (folder / f"{pair}_{side}.dat").write_text("\n".join(lines[:200]) + "\n")
    out = tmp_path / "butterfly.png"
    with pytest.raises(CurveError, match=f"{pair}_a.dat: the forced axis stops at .* short of the sweep's end at 1.9 V"):
        plot.butterfly(folder, out, SUPPLY)
    assert not out.exists()


def test_a_missing_folder_fails(tmp_path, capsys):
    out = tmp_path / "butterfly.png"
    with pytest.raises(CurveError, match="no such folder"):
        plot.butterfly(tmp_path / "absent", out, SUPPLY)

    arguments = ["plot", "butterfly", "--corner", "tt_room", "--folder", str(tmp_path / "absent"), "--out", str(out)]
    assert cli.main(arguments) == 2
    assert "no such folder" in capsys.readouterr().err
    assert not out.exists()


def test_command_writes_the_picture(folder, tmp_path, capsys):
    out = tmp_path / "butterfly_tt_room.png"
    assert cli.main(["plot", "butterfly", "--corner", "tt_room", "--folder", str(folder), "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"wrote {out}\n"
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    assert cli.main(["plot", "butterfly", "--corner", "tt_warm", "--folder", str(folder), "--out", str(out)]) == 2
    assert "unknown corner tt_warm" in capsys.readouterr().err
