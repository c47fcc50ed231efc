"""Pictures of the butterfly bench's curves, with the squares that give its noise margins."""

import dataclasses
import math
import os
import re
import struct
import zlib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

from aucell import snm
from aucell.corners import Corner
from aucell.snm import CurveError

SIZE_IN = (9.0, 3.2)
DPI = 100
CURVE_A_COLOUR = "tab:blue"
CURVE_B_COLOUR = "tab:orange"
SQUARE_COLOUR = "black"
MIDDLE_COLOUR = "tab:red"

# Squares at least this large, in V, carry their side inside.
LABEL_INSIDE_V = 0.3

# The text chunk that marks a picture as ours. --out replaces no other file.
MARK = ("Software", "aucell plot")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# signoff's first line of the deck in each run folder, such as "* run at sf, 1.8 V, -40 C"
RUN_DECK = "run.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RUN_TITLE = re.compile(rf"\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C")


class PictureError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Square:
    """A square in the plane of QB and Q, in V, with (x, y) its corner at the lowest QB and Q.
    A square of a middle point's lobe is drawn dashed and in its own colour."""

    x: float
    y: float
    side: float
    middle: bool = False


# These use snm's private helpers rather than a copy of them, so that each square lies where
# snm measured its side. tests/test_plot.py holds the sides equal to snm's figures.
def _diagonal(curve_a, curve_b) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Offset c of each line y = x + c, the gap x_A - x_B along it, and x_B, as snm samples them."""
    offset, gap = snm._gap(curve_a, curve_b)
    forced_b, output_b = (np.asarray(values, dtype=float) for values in curve_b)
    offset_b, x_b = snm._along_diagonal(forced_b - output_b, output_b, "B")
    return offset, gap, np.interp(offset, offset_b, x_b)


def _square(offset, gap, x_b, index: int, middle: bool = False) -> Square:
    # The square's diagonal lies on the line, with one corner on each curve.
    x = min(x_b[index], x_b[index] + gap[index])
    return Square(float(x), float(x + offset[index]), float(abs(gap[index])), middle)


def lobe_squares(curve_a, curve_b) -> list[Square]:
    """The largest square of each lobe, in order of c, with the sides of snm.lobes and the
    middle points of snm.middle_lobes."""
    offset, gap, x_b = _diagonal(curve_a, curve_b)
    crossings = snm._crossings(gap)
    middle = snm.middle_lobes(curve_a, curve_b)
    squares = []
    for lobe, ((_, start), (end, _)) in enumerate(zip(crossings, crossings[1:])):
        index = start + int(np.argmax(np.abs(gap[start:end + 1])))
        squares.append(_square(offset, gap, x_b, index, middle[lobe]))
    return squares


def write_square(curve_a, curve_b) -> Square | None:
    """The square at the neck of the old state, with the side of snm.wnm, or None where that is 0."""
    if snm.wnm(curve_a, curve_b) == 0.0:
        return None

    # The same walk as snm.wnm, which has already refused a pair without a neck.
    offset, gap, x_b = _diagonal(curve_a, curve_b)
    (before, after), = snm._crossings(gap)
    if offset[-1] - offset[after] >= offset[before] - offset[0]:
        walk = np.arange(after, len(gap))
    else:
        walk = np.arange(before, -1, -1)
    side = np.abs(gap[walk])
    falls = np.flatnonzero(np.diff(side) < -snm.NECK_TOLERANCE)
    neck = int(falls[0]) + int(np.argmin(side[falls[0]:]))
    return _square(offset, gap, x_b, int(walk[neck]))


def check_folder(folder) -> None:
    """Refuse a folder that is not a run folder of the butterfly bench with curves in it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    if any((folder / f"{pair}_{side}.dat").exists() for pair in snm.PAIRS for side in "ab"):
        return
    if any(folder.glob("candidate*_*_[ab].dat")):
        raise CurveError(f"{folder} holds curves of the batch form, named candidateN_PAIR_a.dat and _b.dat, "
                         f"and only a run folder of signoff's butterfly bench is drawn")
    raise CurveError(
        f"no curve files in {folder}: the deck writes them only when its state_mv is at "
        f"least VDD/2, so a balanced cell leaves none"
    )


def read_pairs(folder, supply: float) -> dict[str, tuple]:
    """The curves A and B of hold, read and write from a run folder of the butterfly bench."""
    folder = Path(folder)
    check_folder(folder)
    return {pair: (snm.read_curve(folder / f"{pair}_a.dat", supply), snm.read_curve(folder / f"{pair}_b.dat", supply))
            for pair in snm.PAIRS}


def run_corner(folder, table: dict[str, Corner]) -> Corner:
    """The corner of the table at which signoff ran a run folder, from the title line of its deck."""
    folder = Path(folder)
    check_folder(folder)
    deck = folder / RUN_DECK
    try:
        with deck.open(encoding="utf-8", errors="replace") as file:
            title = file.readline().rstrip("\n")
    except OSError:
        raise PictureError(f"{deck} cannot be read, so the corner of the curves is unknown") from None
    match = RUN_TITLE.fullmatch(title)
    if match is None:
        raise PictureError(f"{deck}: the first line {title!r} is not signoff's \"* run at PROCESS, VDD V, TEMP C\", "
                           f"so the corner of the curves is unknown")

    process, vdd, temperature = match[1], float(match[2]), float(match[3])
    found = [corner for corner in table.values()
             if corner.process == process and math.isclose(corner.vdd, vdd, abs_tol=1e-9)
             and math.isclose(corner.temperature, temperature, abs_tol=1e-9)]
    if len(found) != 1:
        which = ("is no corner of the specification" if not found
                 else "fits " + " and ".join(corner.name for corner in found) + " alike")
        raise PictureError(f"{folder} ran at {process}, {vdd:g} V, {temperature:g} C, which {which}")
    return found[0]


def png_text(path) -> dict[str, str] | None:
    """The text chunks of a whole PNG file, or None for a file that is no PNG or is cut short or garbled."""
    try:
        with open(path, "rb") as file:
            if file.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
                return None
            data = file.read()
    except OSError:
        return None

    # Chunks of length, type, body and CRC, up to IEND
    text = {}
    at = 0
    while at + 12 <= len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        end = at + 12 + length
        body = data[at + 8:end - 4]
        if end > len(data) or struct.unpack(">I", data[end - 4:end])[0] != zlib.crc32(kind + body):
            return None
        if kind == b"tEXt" and b"\0" in body:
            key, value = body.split(b"\0", 1)
            text[key.decode("latin-1")] = value.decode("latin-1")
        if kind == b"IEND":
            return text
        at = end
    return None


def written_by_aucell(path) -> bool:
    text = png_text(path)
    return text is not None and text.get(MARK[0]) == MARK[1]


def _squares(folder: Path, pair: str, curves) -> tuple[float, list[Square]]:
    """The pair's margin in V and the squares that show it."""
    try:
        if pair == "write":
            square = write_square(*curves)
            return snm.wnm(*curves), [square] if square else []
        return snm.snm(*curves), lobe_squares(*curves)
    except CurveError as error:
        raise CurveError(f"{folder / pair}_a.dat and {pair}_b.dat: {error}") from None


def _colour(square: Square) -> str:
    return MIDDLE_COLOUR if square.middle else SQUARE_COLOUR


def _label(axes, square: Square) -> None:
    text = f"{1000 * square.side:.0f} mV"
    if square.side >= LABEL_INSIDE_V:
        axes.annotate(text, (square.x + square.side / 2, square.y + square.side / 2), ha="center", va="center",
                      fontsize=7, color=_colour(square))
        return

    # A small square is labelled past its corner farthest from the diagonal, away from the curves.
    if square.y > square.x:
        axes.annotate(text, (square.x, square.y + square.side), xytext=(-2, 2), textcoords="offset points",
                      ha="right", va="bottom", fontsize=7, color=_colour(square))
    else:
        axes.annotate(text, (square.x + square.side, square.y), xytext=(2, -2), textcoords="offset points",
                      ha="left", va="top", fontsize=7, color=_colour(square))


def draw(folder, supply: float, title=None) -> Figure:
    """The figure of the three pairs of one run folder, on the Agg canvas."""
    folder = Path(folder)
    pairs = read_pairs(folder, supply)
    panels = {pair: _squares(folder, pair, curves) for pair, curves in pairs.items()}

    figure = Figure(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    figure.suptitle(title if title is not None else f"butterfly bench, {folder.name}", fontsize=9)
    for axes, (pair, ((forced_a, output_a), (forced_b, output_b))) in zip(figure.subplots(1, 3), pairs.items()):
        margin, squares = panels[pair]

        # Curve A as swept, curve B mirrored into the same plane.
        axes.plot(forced_a, output_a, color=CURVE_A_COLOUR, linewidth=1, label="A, QB forced")
        axes.plot(output_b, forced_b, color=CURVE_B_COLOUR, linewidth=1, label="B, Q forced")

        # Squares, with one legend entry for the middle point's
        first_middle = next((square for square in squares if square.middle), None)
        for square in squares:
            axes.add_patch(Rectangle((square.x, square.y), square.side, square.side, fill=False,
                                     edgecolor=_colour(square), linewidth=0.8,
                                     linestyle="--" if square.middle else "-",
                                     label="middle point's lobes" if square is first_middle else None))
            _label(axes, square)

        name = "WNM" if pair == "write" else "SNM"
        axes.set_title(f"{pair}, {name} {1000 * margin:.0f} mV", fontsize=8)
        axes.set_xlabel("QB (V)", fontsize=8)
        axes.set_ylabel("Q (V)", fontsize=8)
        axes.set_aspect("equal")
        axes.tick_params(labelsize=7)
        axes.legend(loc="upper right", fontsize=6, frameon=False)
    return figure


def butterfly(folder, out_png, supply: float, title=None) -> Path:
    """Draw the hold, read and write pairs of one run folder into out_png.

    Every curve is read and every margin found before anything is written, so a missing or
    garbled curve file, a pair that the extractor refuses and a missing folder raise CurveError
    and leave no picture. An existing out_png that is not a picture of aucell's raises
    PictureError and is left as it is. The picture is written through a temporary file and a
    rename, so that an interrupted write leaves the old picture whole.
    """
    out_png = Path(out_png)
    if os.path.lexists(out_png) and not written_by_aucell(out_png):
        raise PictureError(f"{out_png} exists and is not a picture that aucell plot wrote, so it is left as it is")
    figure = draw(folder, supply, title)

    out_png.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_png.with_name(f".{out_png.name}.{os.getpid()}")
    try:
        figure.savefig(temporary, format="png", dpi=DPI, metadata=dict([MARK]))
        os.replace(temporary, out_png)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return out_png
