# Our hold and read butterflies beside the peer's for doc/peer.rst, from the curves that
# aucell peer leaves in its run folder. make doc-pictures runs the peer at tt_room first.

import json
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

import palette_png
from aucell import butterfly, corners, plot, snm

PAIRS = {"hold": "hold_snm_mv", "read": "read_snm_assist_mv"}
CELLS = {"ours": "sram6t_cell", "peer": "openram_dp_cell"}
RESULTS = "peer.json"

# The squares must show the margins that aucell peer printed, to the tenth of a mV of its tables.
AGREEMENT_MV = 0.05

DPI = 100


def curves(folder: Path, cell: str, corner, pair: str):
    run = folder / cell / corner.name / "butterfly"
    return tuple(snm.read_curve(butterfly.curve_file(run, 0, pair, side), corner.vdd) for side in "ab")


def printed(folder: Path, cell: str, corner: str) -> dict:
    """The figures of one cell and corner in the results file of aucell peer."""
    record = json.loads((folder / RESULTS).read_text(encoding="utf-8"))
    for entry in record["records"]:
        if entry["cell"] == cell and entry["corner"] == corner:
            return entry["figures"]
    raise SystemExit(f"peer_butterflies.py: {folder / RESULTS} holds no record of {cell} at {corner}")


def draw(folder: Path, corner) -> Figure:
    figure = Figure(figsize=(8.0, 7.4), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(2, 2, sharex=True, sharey=True)
    for column, cell in enumerate(CELLS):
        figures = printed(folder, cell, corner.name)
        for row, (pair, name) in enumerate(PAIRS.items()):
            axes = panels[row][column]
            curve_a, curve_b = curves(folder, cell, corner, pair)
            margin_mv = 1000 * snm.snm(curve_a, curve_b)
            if abs(margin_mv - figures[name]) > AGREEMENT_MV:
                raise SystemExit(f"peer_butterflies.py: {cell} {pair} SNM is {margin_mv:.2f} mV from the curves "
                                 f"and {figures[name]:.2f} mV in {folder / RESULTS}")

            # curve A as swept, curve B mirrored into the same plane
            (forced_a, output_a), (forced_b, output_b) = curve_a, curve_b
            axes.plot(forced_a, output_a, color="tab:blue", linewidth=1, label="A, QB forced")
            axes.plot(output_b, forced_b, color="tab:orange", linewidth=1, label="B, Q forced")
            for square in plot.lobe_squares(curve_a, curve_b):
                colour = "tab:red" if square.middle else "black"
                axes.add_patch(Rectangle((square.x, square.y), square.side, square.side, fill=False,
                                         edgecolor=colour, linewidth=0.8, linestyle="--" if square.middle else "-"))
                axes.annotate(f"{1000 * square.side:.0f} mV", (square.x + square.side / 2, square.y + square.side / 2),
                              ha="center", va="center", fontsize=7, color=colour)

            level = "word line low" if pair == "hold" else f"word line at our V_WL, {figures['v_wl_mv']:.0f} mV"
            axes.set_title(f"{cell} ({CELLS[cell]}), {pair}, {level}\nSNM {margin_mv:.1f} mV", fontsize=8)
            axes.set_aspect("equal")
            axes.grid(linewidth=0.3)
            axes.tick_params(labelsize=7)
    for axes in panels[1]:
        axes.set_xlabel("QB (V)", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("Q (V)", fontsize=8)
    panels[0][0].legend(loc="upper right", fontsize=7, frameon=False)
    figure.suptitle(f"Butterfly bench in its batch form at {corner.name}, ours beside the peer", fontsize=9)
    figure.get_layout_engine().set(rect=(0, 0.02, 1, 0.98))
    figure.text(0.995, 0.003, f"drawn by scripts/peer_butterflies.py from {folder}", ha="right", va="bottom",
                fontsize=6, color="grey")
    return figure


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: peer_butterflies.py PEER_FOLDER CORNER OUT_PNG", file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[2])
    try:
        (corner,) = corners.pick([argv[1]])
        figure = draw(folder, corner)
        print(f"wrote {palette_png.save(figure, out, DPI, 'scripts/peer_butterflies.py')}")
    except (corners.CornerError, snm.CurveError, OSError, ValueError) as error:
        print(f"peer_butterflies.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
