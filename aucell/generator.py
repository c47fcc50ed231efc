"""The word-line level generator of case assist_window, on schematics: a rail for the drivers'
pull-ups that two diode-connected nfets clamp during a read, beside the level that the least cell
needs to read like the cell of CR = 2 at full word line."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aucell import bench_steps, fingers, mismatch, optimise, spice
from aucell.corners import Corner
from aucell.sizing import Generator, Sizing, check

FIGURES = ("idle_ua", "standby_ua", "rail_mv", "v_wl_mv", "read_ua", "write_wl_mv", "rail_at_select_mv",
           "rail_low_mv", "wl_peak_mv", "wl_strobe_mv")

# Timing of the selection transient, in s. RA leads SELB as in the pattern bench's read cycles,
# and the word line is read at the column bench's strobe after SELB falls.
TIMING = {"ra_rise": 1e-9, "lead": 2e-9, "edge": 50e-12, "strobe": spice.BENCHES["column"]["strobe"],
          "step": "1p", "stop": 6e-9}
ROW_CELLS = 16
SAMPLES = 40

# MPU draws from the rail, whose level lies some 300 mV below VDD, and so loses much of its
# overdrive. MAS must then be long, or it pulls the word line far below the rail at sf_cold
# (to 0.46 V with 1.5 um).
MAS_LENGTH_UM = 4.0


class GeneratorError(RuntimeError):
    pass


def driver(base: Sizing) -> Sizing:
    """The sizing with the study's MAS."""
    return check(base.as_dict() | {"lmas": MAS_LENGTH_UM})


def run(corner: Corner, sizing: Sizing, generator: Generator, folder, seed: int | None = None) -> dict[str, float]:
    """Every figure of the generator deck at one corner, with the kit's mismatch when a seed is given."""
    count, width_nm = fingers.pull_up_fingers(sizing)
    timing = TIMING | {"select": TIMING["ra_rise"] + TIMING["lead"]}
    extra = {} if seed is None else {"seed": seed}
    try:
        ((record,),) = spice.batch("generator", corner, [sizing], folder, FIGURES, generator=generator.as_dict(),
                                   pull_up_fingers=count, pull_up_width=width_nm / 1000, row_cells=ROW_CELLS,
                                   **timing, **extra)
    except spice.SpiceError as error:
        raise GeneratorError(f"{corner.name}: {error}") from None
    return record


def needed_level(corner: Corner, sizing: Sizing, folder) -> float:
    """The forced word line in mV at which the sizing reads with the read SNM of its cell of CR = 2
    at full word line, as the CR sweep finds it."""
    reference = optimise.reference(sizing)
    try:
        ((target_mv, _),) = bench_steps.full_word_line(corner, [reference.cr], [reference], Path(folder) / "cr2_read")
        return 1000 * bench_steps.equal_level(corner, sizing, target_mv, reference.cr, Path(folder) / "equal_level")
    except bench_steps.BenchError as error:
        raise GeneratorError(str(error)) from None


@dataclass(frozen=True)
class Row:
    corner: str
    need_mv: float
    figures: dict[str, float]

    @property
    def margin_mv(self) -> float:
        """The drop below the needed level. A word line above that level reads worse than CR = 2."""
        return self.need_mv - self.figures["v_wl_mv"]


def table(chosen: list[Corner], sizing: Sizing, generator: Generator, folder, workers: int = spice.WORKERS) -> list[Row]:
    """The generator's figures and the needed level at each corner, one run folder a corner."""
    folder = Path(folder)

    def one(corner):
        where = folder / corner.name
        return Row(corner.name, needed_level(corner, sizing, where / "need"), run(corner, sizing, generator, where))

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, chosen))


def least_margin(rows: list[Row]) -> Row:
    """The row of the least margin, the first of equal ones."""
    if not rows:
        raise GeneratorError("no corner to judge")
    for row in rows:
        if not math.isfinite(row.margin_mv):
            raise GeneratorError(f"{row.corner}: the margin {row.margin_mv!r} is not a number")
    return min(rows, key=lambda row: row.margin_mv)


def samples(corner: Corner, sizing: Sizing, generator: Generator, folder, count: int = SAMPLES,
            workers: int = spice.WORKERS) -> mismatch.Statistics:
    """Mean and sigma of the word line over mismatch samples with seeds 1 to count."""
    folder = Path(folder)
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda seed: run(corner, sizing, generator, folder / f"sample_{seed}", seed)["v_wl_mv"],
                              range(1, count + 1)))
    return mismatch.statistics(found)


def report(rows: list[Row], spread: mismatch.Statistics | None = None) -> str:
    """The table of every corner, and the samples at the corner of the least margin when given."""
    lines = [f"{'corner':<9}{'need':>7}{'V_WL':>7}{'margin':>8}{'rail':>7}{'read':>7}{'standby':>8}{'idle':>8}"
             f"{'write WL':>9}{'at strobe':>10}",
             f"{'':<9}{'mV':>7}{'mV':>7}{'mV':>8}{'mV':>7}{'uA':>7}{'uA':>8}{'uA':>8}{'mV':>9}{'mV':>10}"]
    for row in rows:
        figures = row.figures
        lines.append(f"{row.corner:<9}{row.need_mv:>7.1f}{figures['v_wl_mv']:>7.1f}{row.margin_mv:>8.1f}"
                     f"{figures['rail_mv']:>7.1f}{figures['read_ua']:>7.1f}{figures['standby_ua']:>8.1f}"
                     f"{figures['idle_ua']:>8.3f}{figures['write_wl_mv']:>9.1f}{figures['wl_strobe_mv']:>10.1f}")
    worst = least_margin(rows)
    lines.append(f"least margin {worst.margin_mv:.1f} mV at {worst.corner}")
    if spread is not None:
        lines.append(f"{spread.count} samples at {worst.corner}: V_WL mean {spread.mean:.1f} mV, sigma "
                     f"{spread.sigma:.1f} mV, mean plus 3 sigma {spread.high:.1f} mV, "
                     f"{worst.need_mv - spread.high:.1f} mV below the need")
    return "\n".join(lines)
