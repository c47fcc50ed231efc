# The assist window of doc/optimiser.rst, V_WL at sf_cold and the criterion cr2_read at ff_hot
# against the MAS length for the least cell with the committed MPU and MAS width. make
# doc-pictures runs the points into build/ and then draws them.

import json
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

import palette_png
from aucell import bench_steps, butterfly, corners, optimise, sizing, snm, spice
from aucell.sizing import GRID_NM

SIZING = Path("design/sizing.toml")
LEVEL_CORNER = "sf_cold"
CRITERION_CORNER = "ff_hot"

# The screen's ladder of 25 nm steps from 0.3 to 0.6 um, carried on to the committed 0.9 um.
LENGTHS_UM = tuple(round(0.3 + 0.025 * step, 3) for step in range(25))

DPI = 100


def candidates(base: sizing.Sizing) -> list[sizing.Sizing]:
    """The least cell with the base's driver and each MAS length, as the search's starting points
    give it, each drawn by the cell and driver generators."""
    found = []
    for point in optimise.starting_points(base, [{"lmas": length} for length in LENGTHS_UM]):
        values = base.as_dict()
        for key, steps in point.items():
            values[key] = optimise.on_grid(optimise.SPACE[key][0] + steps * GRID_NM / 1000)
        candidate = optimise.drawn(len(found), sizing.Sizing(**values))
        if candidate.failure is not None:
            raise SystemExit(f"assist_window.py: lmas {values['lmas']} um: {candidate.failure}")
        found.append(candidate.sizing)
    return found


def points(out: Path) -> None:
    base = sizing.load(SIZING)
    cells = candidates(base)
    level_corner, criterion_corner = corners.pick([LEVEL_CORNER, CRITERION_CORNER])
    folder = out.parent / out.stem

    # butterfly bench at both corners, and the CR = 2 cells at full word line, as the screen runs them
    levels = butterfly.run(level_corner, cells, folder / level_corner.name / "butterfly")
    reads = butterfly.run(criterion_corner, cells, folder / criterion_corner.name / "butterfly")
    references = [optimise.reference(cell) for cell in cells]
    full = bench_steps.full_word_line(criterion_corner, [cell.cr for cell in references], references,
                                      folder / criterion_corner.name / "cr2_read")

    rows = []
    for cell, level, read, (reference_mv, _) in zip(cells, levels, reads, full):
        rows.append({"lmas_um": cell.lmas, "v_wl_mv": round(level["v_wl_mv"], 2),
                     "read_snm_mv": round(read["read_snm_mv"], 2), "cr2_read_snm_mv": round(reference_mv, 2),
                     "cr2_read_mv": round(read["read_snm_mv"] - reference_mv, 2)})
    driver = {key: getattr(base, key) for key in ("wpu", "lpu", "wpd", "lpd", "wmas")}
    record = {"sizing": str(SIZING), "driver_um": driver, "level_corner": LEVEL_CORNER,
              "criterion_corner": CRITERION_CORNER, "points": rows}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n", encoding="utf-8")
    print(f"wrote {out}")


def edge(rows) -> tuple[dict, dict]:
    """The longest MAS that meets the criterion and the shortest one that misses it."""
    meets = [row for row in rows if row["cr2_read_mv"] >= 0]
    misses = [row for row in rows if row["cr2_read_mv"] < 0]
    if not meets or not misses:
        raise SystemExit("assist_window.py: the criterion does not change sign over the lengths")
    return max(meets, key=lambda row: row["lmas_um"]), min(misses, key=lambda row: row["lmas_um"])


def plot(source: Path, out: Path) -> None:
    record = json.loads(source.read_text(encoding="utf-8"))
    rows = sorted(record["points"], key=lambda row: row["lmas_um"])
    lengths = [row["lmas_um"] for row in rows]
    last_met, first_missed = edge(rows)

    figure = Figure(figsize=(8.0, 5.0), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    level_axes, criterion_axes = figure.subplots(2, 1, sharex=True)

    level_axes.plot(lengths, [row["v_wl_mv"] for row in rows], color="black", marker="o", markersize=3, linewidth=1)
    level_axes.set_ylabel(f"V_WL at {record['level_corner']} (mV)", fontsize=8)

    criterion_axes.plot(lengths, [row["cr2_read_mv"] for row in rows], color="black", marker="o", markersize=3,
                        linewidth=1)
    criterion_axes.axhline(0, color="tab:red", linewidth=1.2)
    criterion_axes.annotate("criterion met above this line", (lengths[-1], 0), xytext=(0, 4),
                            textcoords="offset points", ha="right", va="bottom", fontsize=7, color="tab:red")
    criterion_axes.set_ylabel(f"cr2_read at {record['criterion_corner']} (mV)", fontsize=8)
    criterion_axes.set_xlabel("lmas, the MAS length (um)", fontsize=8)

    # the window's edge, each value written on the side of its point away from the curve and the zero line
    for axes, key, places in ((level_axes, "v_wl_mv", ((-5, 0, "right", "center"), (5, 0, "left", "center"))),
                              (criterion_axes, "cr2_read_mv", ((4, 3, "left", "bottom"), (-4, -3, "right", "top")))):
        for row, colour, (dx, dy, across, up) in zip((last_met, first_missed), ("tab:blue", "tab:orange"), places):
            axes.axvline(row["lmas_um"], color=colour, linewidth=1, linestyle="--")
            axes.annotate(f"{row[key]:.1f}", (row["lmas_um"], row[key]), xytext=(dx, dy), textcoords="offset points",
                          ha=across, va=up, fontsize=7, color=colour)
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=7)
    level_axes.annotate(f"lmas {last_met['lmas_um']:.3f} um, meets", (last_met["lmas_um"], 1), xytext=(-3, -3),
                        xycoords=("data", "axes fraction"), textcoords="offset points", ha="right", va="top",
                        fontsize=7, color="tab:blue")
    level_axes.annotate(f"lmas {first_missed['lmas_um']:.3f} um, misses", (first_missed["lmas_um"], 0),
                        xytext=(3, 3), xycoords=("data", "axes fraction"), textcoords="offset points", ha="left",
                        va="bottom", fontsize=7, color="tab:orange")

    driver = record["driver_um"]
    figure.suptitle(f"Least cell with wpu {driver['wpu']} um and wmas {driver['wmas']} um against the MAS length",
                    fontsize=9)
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.text(0.995, 0.005, f"drawn by scripts/assist_window.py from {source}", ha="right", va="bottom",
                fontsize=6, color="grey")
    print(f"wrote {palette_png.save(figure, out, DPI, 'scripts/assist_window.py')}")


def main(argv) -> int:
    if len(argv) == 2 and argv[0] == "points":
        try:
            points(Path(argv[1]))
        except (spice.SpiceError, snm.CurveError, bench_steps.BenchError, sizing.SizingError) as error:
            print(f"assist_window.py: error: {error}", file=sys.stderr)
            return 2
        return 0
    if len(argv) == 3 and argv[0] == "plot":
        try:
            plot(Path(argv[1]), Path(argv[2]))
        except (OSError, ValueError) as error:
            print(f"assist_window.py: error: {error}", file=sys.stderr)
            return 2
        return 0
    print("usage: assist_window.py points OUT_JSON | plot JSON OUT_PNG", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
