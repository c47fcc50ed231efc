# Pictures of the cell-ratio sweep for doc/cr_sweep.rst, from the results file of aucell sweep cr.
# make cr-figures runs the sweep and then this script.

import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from aucell import cr

DPI = 100
LARGEST_PNG_BYTES = 200_000
PROCESS_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}


def _style(corner) -> dict:
    if corner.temperature < 0:
        line = ":"
    elif corner.temperature > 50:
        line = "-"
    else:
        line = "--"
    return {"color": PROCESS_COLOURS.get(corner.process, "grey"), "linestyle": line, "linewidth": 1}


def _footer(figure, source: Path) -> None:
    # The layout keeps a strip at the foot for the line, which it would otherwise overlap.
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.text(0.995, 0.005, f"drawn by scripts/cr_plots.py from {source}", ha="right", va="bottom",
                fontsize=6, color="grey")


def read_snm_figure(results, source: Path) -> Figure:
    """Read SNM against CR at every corner, at full word line and with the drawn driver's assist."""
    figure = Figure(figsize=(9.0, 3.8), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, 2, sharey=True)
    for axes, name, title in zip(panels, ("read_snm_full_mv", "read_snm_assist_mv"),
                                 ("word line at VDD", "word line from the drawn driver, RA high")):
        for result in results:
            axes.plot(result.ratios, [point[name] for point in result.points], marker="o", markersize=2.5,
                      label=result.corner.name, **_style(result.corner))
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("CR = wn/wa", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("read SNM (mV)", fontsize=8)
    panels[1].legend(fontsize=6, ncols=2, frameon=False, loc="lower right")
    figure.suptitle("Read SNM against the cell ratio, on the schematics made from each sizing", fontsize=10)
    _footer(figure, source)
    return figure


def word_line_figure(results, source: Path) -> Figure:
    """Read SNM of CR = 1 against the forced word-line level, one panel a corner, with the read SNM
    of CR = 2 at full word line, the level that matches it and the drawn driver's level."""
    columns = 4
    rows = -(-len(results) // columns)
    figure = Figure(figsize=(10.0, 2.3 * rows + 0.6), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    panels = list(figure.subplots(rows, columns, sharex=True, sharey=True, squeeze=False).flat)
    legend = {}
    for axes, result in zip(panels, results):
        target = result.point(cr.CONVENTIONAL_RATIO)["read_snm_full_mv"]
        drawn = result.point(cr.MINIMUM_RATIO)["v_wl_mv"] / 1000
        axes.plot(result.levels, result.level_snm_mv, color="black", linewidth=1, marker="o", markersize=2,
                  label="CR = 1, forced word line")
        middle = [(level, margin) for level, margin, flag in zip(result.levels, result.level_snm_mv,
                                                                 result.level_middle) if flag]
        if middle:
            axes.plot(*zip(*middle), linestyle="none", marker="o", markersize=5, markerfacecolor="none",
                      color="tab:red", label="middle point")
        axes.axhline(target, color="tab:blue", linewidth=0.8, label="CR = 2 at full word line")
        axes.axvline(result.equal_level_v, color="tab:blue", linewidth=0.8, linestyle="--",
                     label="level of equal read SNM")
        axes.axvline(drawn, color="tab:orange", linewidth=0.8, linestyle=":", label="drawn driver's V_WL")
        axes.set_title(f"{result.corner.name}: equal at {result.equal_level_v:.3f} V", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
        for handle, label in zip(*axes.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    for axes in panels[len(results):]:
        axes.set_axis_off()
    figure.supxlabel("forced word-line level (V)", fontsize=8)
    figure.supylabel("read SNM (mV)", fontsize=8)

    # The legend takes the first free panel, or the foot of the figure when none is free.
    if len(panels) > len(results):
        panels[len(results)].legend(legend.values(), legend.keys(), loc="center", fontsize=7, frameon=False)
    else:
        figure.legend(legend.values(), legend.keys(), loc="outside lower center", ncols=5, fontsize=7, frameon=False)
    figure.suptitle("Read SNM of CR = 1 against the word line, and the level that matches CR = 2 "
                    "(Fig. 8 of the reference)", fontsize=10)
    _footer(figure, source)
    return figure


def save(figure: Figure, path: Path) -> Path:
    figure.savefig(path, format="png", dpi=DPI, metadata={"Software": "scripts/cr_plots.py"})
    size = path.stat().st_size
    if size > LARGEST_PNG_BYTES:
        raise cr.SweepError(f"{path} takes {size} bytes, more than {LARGEST_PNG_BYTES}")
    return path


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: cr_plots.py RESULTS_JSON OUT_FOLDER", file=sys.stderr)
        return 2
    source, folder = Path(argv[0]), Path(argv[1])
    try:
        results = cr.load(source)
        figures = {"cr_read_snm.png": read_snm_figure(results, source),
                   "cr_word_line.png": word_line_figure(results, source)}
        folder.mkdir(parents=True, exist_ok=True)
        for name, figure in figures.items():
            print(f"wrote {save(figure, folder / name)}")
    except cr.SweepError as error:
        print(f"cr_plots.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
