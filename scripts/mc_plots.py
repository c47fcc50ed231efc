# Histograms of the mismatch samples for doc/monte_carlo.rst, from the samples file of aucell mc study.
# make mc runs the study and then this script.

import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from aucell import mismatch

DPI = 100
LARGEST_PNG_BYTES = 200_000
NAME = "mc_histograms.png"
COLUMNS = 4
BINS = 30

# A limit further from the samples than this many times their span is named in the panel instead
# of drawn, since the histogram would shrink to one bar.
FARTHEST_LIMIT = 10


def panel(axes, record) -> None:
    figures = record["statistics"]
    values = np.array(record["values"])
    limit = record["limit"]
    span = max(values.max() - values.min(), 1e-9)
    drawn = limit > values.min() - FARTHEST_LIMIT * span

    counts, edges, _ = axes.hist(values, bins=BINS, color="tab:blue", alpha=0.7, label="samples")

    # normal density with the samples' mean and sigma, scaled to the counts
    grid = np.linspace(edges[0] - span, edges[-1] + span, 400)
    density = np.exp(-0.5 * ((grid - figures.mean) / figures.sigma) ** 2) / (figures.sigma * math.sqrt(2 * math.pi))
    axes.plot(grid, density * (edges[1] - edges[0]) * figures.count, color="black", linewidth=0.8, label="normal fit")

    right = max(values.max(), figures.high) + 0.05 * span
    axes.axvline(figures.low, color="grey", linewidth=0.8, linestyle="--", label="mean - 3 sigma")
    if drawn:
        axes.axvline(limit, color="tab:red", linewidth=1.2, label="limit")
        axes.set_xlim(min(limit, figures.low) - 0.05 * span, right)
    else:
        axes.set_xlim(min(values.min(), figures.low) - 0.05 * span, right)
        axes.annotate(f"limit {limit:g} mV,\n{figures.mean - limit:.0f} mV below the mean", xy=(0.0, 0.85),
                      xycoords="axes fraction", xytext=(0.06, 0.85), fontsize=6, color="tab:red",
                      arrowprops={"arrowstyle": "->", "color": "tab:red"}, va="center")
    axes.set_ylim(0, 1.15 * counts.max())
    tail = figures.below(limit)
    tail_text = f"{tail:.1e}" if tail > 0 else "< 1e-300"
    axes.set_title(f"{record['title']}, {record['where']}\n{figures.count} samples, P(< limit) {tail_text}",
                   fontsize=7)
    axes.set_xlabel(f"{record['figure']} (mV)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.xaxis.set_major_locator(MaxNLocator(5))
    axes.grid(linewidth=0.3)


def histograms(records, source: Path) -> Figure:
    rows = -(-len(records) // COLUMNS)
    figure = Figure(figsize=(11.0, 2.6 * rows + 0.6), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    panels = list(figure.subplots(rows, COLUMNS, squeeze=False).flat)
    for axes, record in zip(panels, records):
        panel(axes, record)
    for axes in panels[len(records):]:
        axes.set_axis_off()
    panels[0].set_ylabel("samples", fontsize=7)
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncols=4, fontsize=7, frameon=False)
    figure.suptitle("Mismatch samples of the extracted cell through signoff sim, with each row's limit", fontsize=10)
    figure.text(0.995, 0.005, f"drawn by scripts/mc_plots.py from {source}", ha="right", va="bottom",
                fontsize=6, color="grey")
    return figure


def save(figure: Figure, path: Path) -> Path:
    figure.savefig(path, format="png", dpi=DPI, metadata={"Software": "scripts/mc_plots.py"})
    size = path.stat().st_size
    if size > LARGEST_PNG_BYTES:
        raise mismatch.MismatchError(f"{path} takes {size} bytes, more than {LARGEST_PNG_BYTES}")
    return path


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: mc_plots.py SAMPLES_JSON OUT_FOLDER", file=sys.stderr)
        return 2
    source, folder = Path(argv[0]), Path(argv[1])
    try:
        records = mismatch.load(source)
        if not records:
            raise mismatch.MismatchError(f"{source} holds no samples")
        folder.mkdir(parents=True, exist_ok=True)
        print(f"wrote {save(histograms(records, source), folder / NAME)}")
    except mismatch.MismatchError as error:
        print(f"mc_plots.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
