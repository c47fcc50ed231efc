import dataclasses
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.colors import to_rgba
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

from aucell import cli, corners, plot, snm
from aucell.snm import CurveError

CASES = Path(__file__).resolve().parent / "cases" / "snm"
SUPPLY = 1.8

# The committed cases hold no hold curves of the bench, so the hold pair is the ideal one.
SOURCES = {"hold": "good", "read": "bench_read", "write": "bench_write"}


# The first line of the deck that signoff sim writes into each run folder
RUN_TITLES = {"tt_room": "* run at tt, 1.8 V, 27 C", "sf_cold": "* run at sf, 1.8 V, -40 C"}


def run_folder(path, corner="tt_room"):
    path.mkdir(parents=True)
    for pair, source in SOURCES.items():
        for side in "ab":
            shutil.copy(CASES / f"{source}_{side}.dat", path / f"{pair}_{side}.dat")
    (path / "run.sp").write_text(f"{RUN_TITLES[corner]}\n.param MC_MM_SWITCH=0\n")
    return path


@pytest.fixture
def folder(tmp_path):
    return run_folder(tmp_path / "tt_room")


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


# the picture's path (case U17)

def test_a_picture_carries_the_mark_of_aucell(folder, tmp_path):
    out = plot.butterfly(folder, tmp_path / "butterfly.png", SUPPLY)
    assert plot.written_by_aucell(out)


def foreign_png(path):
    figure = Figure(figsize=(1, 1))
    FigureCanvasAgg(figure)
    figure.savefig(path, format="png")


@pytest.mark.parametrize("kind", ["sizing", "foreign_png", "garbled_png", "empty", "folder"])
def test_an_existing_path_that_is_no_picture_of_aucell_is_refused(folder, tmp_path, capsys, kind):
    out = tmp_path / "design" / "sizing.toml"
    out.parent.mkdir()
    if kind == "sizing":
        out.write_text("wn = 0.42\n")
    elif kind == "foreign_png":
        foreign_png(out)
    elif kind == "garbled_png":
        shutil.copy(plot.butterfly(folder, tmp_path / "ours.png", SUPPLY), out)
        out.write_bytes(out.read_bytes()[:60])
    elif kind == "empty":
        out.write_bytes(b"")
    else:
        out.mkdir()
    before = out.read_bytes() if out.is_file() else None

    assert cli.main(["plot", "butterfly", "--folder", str(folder), "--out", str(out)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"aucell plot: {out} exists and is not a picture that aucell plot wrote, so it is left as it is\n"
    assert (out.read_bytes() if out.is_file() else None) == before
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


def test_a_picture_of_aucell_is_replaced(folder, tmp_path, capsys):
    out = tmp_path / "butterfly.png"
    arguments = ["plot", "butterfly", "--folder", str(folder), "--out", str(out)]
    assert cli.main(arguments + ["--title", "first"]) == 0
    first = out.read_bytes()
    assert cli.main(arguments + ["--title", "second"]) == 0
    assert capsys.readouterr().out == f"wrote {out}\nwrote {out}\n"
    assert out.read_bytes() != first
    assert plot.written_by_aucell(out)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["butterfly.png", "tt_room"]


def test_an_interrupted_write_leaves_the_old_picture_whole(folder, tmp_path, monkeypatch):
    out = plot.butterfly(folder, tmp_path / "butterfly.png", SUPPLY)
    old = out.read_bytes()

    def broken(figure, target, **_):
        if hasattr(target, "write"):
            target.write(b"\x89PNG\r\n\x1a\n")
        else:
            Path(target).write_bytes(b"\x89PNG\r\n\x1a\n")
        raise KeyboardInterrupt

    monkeypatch.setattr(Figure, "savefig", broken)
    with pytest.raises(KeyboardInterrupt):
        plot.butterfly(folder, out, SUPPLY)
    assert out.read_bytes() == old
    assert sorted(path.name for path in tmp_path.iterdir()) == ["butterfly.png", "tt_room"]


# the corner of the curves (case U20)

def test_the_corner_is_read_from_the_run_folder(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "runs" / "somewhere", "sf_cold")
    drawn = []
    butterfly = plot.butterfly
    monkeypatch.setattr(plot, "butterfly", lambda *given, **named: drawn.append((given, named)) or butterfly(*given, **named))
    monkeypatch.chdir(tmp_path)

    assert cli.main(["plot", "butterfly", "--folder", str(folder)]) == 0
    out = Path("build/plot/butterfly_sf_cold.png")
    assert capsys.readouterr().out == f"wrote {out}\n"
    assert plot.written_by_aucell(out)
    (given, named), = drawn
    assert given[2] == 1.8
    assert named["title"] == f"butterfly bench at sf_cold, {folder}"


@pytest.mark.parametrize("found, named", [("tt_room", "sf_cold"), ("sf_cold", "tt_room")])
def test_a_corner_other_than_the_run_folders_is_refused(tmp_path, capsys, found, named):
    folder = run_folder(tmp_path / found, found)
    out = tmp_path / "butterfly.png"
    assert cli.main(["plot", "butterfly", "--corner", named, "--folder", str(folder), "--out", str(out)]) == 2
    assert capsys.readouterr().err == f"aucell plot: {folder} holds curves of {found}, not of {named}\n"
    assert not out.exists()


@pytest.mark.parametrize("title, message", [
    (None, "run.sp cannot be read, so the corner of the curves is unknown"),
    ("", "is not signoff's"),
    ("* run at tt, 1.8 V\n", "is not signoff's"),
    ("* run at tt, 1.8 V, warm C\n", "is not signoff's"),
    ("* run at tt, 1.79 V, 27 C\n", "ran at tt, 1.79 V, 27 C, which is no corner of the specification"),
    ("* run at sf, 1.8 V, -41 C\n", "ran at sf, 1.8 V, -41 C, which is no corner of the specification"),
    ("* run at xx, 1.8 V, 27 C\n", "ran at xx, 1.8 V, 27 C, which is no corner of the specification"),
], ids=["missing", "empty", "no_temperature", "temperature_text", "supply_off", "temperature_off", "process"])
def test_a_run_folder_of_unknown_corner_is_refused(folder, tmp_path, capsys, title, message):
    if title is None:
        (folder / "run.sp").unlink()
    else:
        (folder / "run.sp").write_text(title)
    out = tmp_path / "butterfly.png"
    assert cli.main(["plot", "butterfly", "--folder", str(folder), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not out.exists()


def test_a_run_folder_that_fits_two_corners_is_refused(folder):
    table = corners.load()
    table["tt_room_copy"] = dataclasses.replace(table["tt_room"], name="tt_room_copy")
    with pytest.raises(plot.PictureError, match="fits tt_room and tt_room_copy alike"):
        plot.run_corner(folder, table)
    assert plot.run_corner(folder, corners.load()).name == "tt_room"


def test_a_folder_of_batch_curves_gets_its_own_message(tmp_path, capsys):
    # The batch form names each curve after its candidate, as aucell's own runs leave them.
    batch = tmp_path / "butterfly"
    batch.mkdir()
    for pair, source in SOURCES.items():
        for side in "ab":
            shutil.copy(CASES / f"{source}_{side}.dat", batch / f"candidate0_{pair}_{side}.dat")
    (batch / "butterfly.sp").write_text("* batch butterfly\n")

    with pytest.raises(CurveError, match="batch form") as refused:
        plot.read_pairs(batch, SUPPLY)
    assert "balanced" not in str(refused.value)

    out = tmp_path / "butterfly.png"
    assert cli.main(["plot", "butterfly", "--folder", str(batch), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "batch form" in error and "balanced" not in error and error.count("\n") == 1
    assert not out.exists()


def test_a_folder_without_curves_still_names_a_balanced_cell(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(CurveError, match="a balanced cell leaves none"):
        plot.read_pairs(tmp_path / "empty", SUPPLY)
