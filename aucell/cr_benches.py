"""SRRV, read delay and equal read level of candidate cells for the CR sweep, on schematics made
from each sizing in the batch form of the benches."""

import math
import re
from pathlib import Path

from aucell import column, snm, spice, sweep
from aucell import srrv as srrv_bench
from aucell.corners import Corner
from aucell.sizing import Sizing

COLUMN = "column"

# Fig. 8 of the reference sweeps the word line down to 1.0 V.
LOW_LEVEL_V = 1.0

# 12 steps narrow a bracket of 0.8 V to 0.2 mV, and the level returned is its middle.
LEVEL_STEPS = 12


class BenchError(RuntimeError):
    pass


class NoDelay(BenchError):
    """The read has no delay to 100 mV: the differential never reaches it, or is past it at the half point."""


class OutsideBracket(BenchError):
    """SRRV lies outside the bracket of the bisection: above bound_mv when above is set, below it otherwise."""

    def __init__(self, message: str, bound_mv: float, above: bool):
        super().__init__(message)
        self.bound_mv, self.above = bound_mv, above


def describe(sizing: Sizing) -> str:
    return f"wn {sizing.wn:g} um, CR {sizing.cr:.2f}"


def _check(corner, sizings) -> None:
    if not isinstance(corner, Corner):
        raise BenchError(f"{corner!r} is not a corner of the specification")
    if not sizings:
        raise BenchError(f"{corner.name}: no candidate sizing given")
    for index, sizing in enumerate(sizings):
        if not isinstance(sizing, Sizing):
            raise BenchError(f"{corner.name}, candidate {index}: {sizing!r} is not a checked sizing")


def srrv(corner: Corner, sizing: Sizing, folder, full_word_line: bool, bottom: float = srrv_bench.BOTTOM_V,
         **values) -> float:
    """SRRV in mV by the srrv bench's bisection of the cell supply, with the word line forced at
    VDD when full_word_line is set, and from the drawn driver with RA high otherwise.

    A cell that keeps both states at the bottom of the bracket, or loses one at VDD, raises
    OutsideBracket with the bound that the bracket gives. values go to the step decks, as
    srrv.batch_deck takes them.
    """
    _check(corner, [sizing])
    if not isinstance(full_word_line, bool):
        raise BenchError(f"{corner.name}: full_word_line = {full_word_line!r} is not True or False")
    if not 0 <= bottom < corner.vdd:
        raise BenchError(f"{corner.name}: the bottom of the bracket, {bottom!r} V, does not lie between 0 and VDD")
    where = f"{corner.name}, {describe(sizing)}, word line {'at VDD' if full_word_line else 'from the driver'}"

    deck = srrv_bench.batch_deck(corner, sizing, full_word_line=full_word_line, **values)
    steps = srrv_bench.Steps(deck, folder, corner.vdd)
    try:
        return steps.measure(bottom)["srrv_mv"]
    except srrv_bench.RetentionError as error:
        if steps.known.get(corner.vdd) is False:
            raise OutsideBracket(f"{where}: {error}", 0.0, above=False) from None
        if steps.known.get(bottom):
            raise OutsideBracket(f"{where}: {error}", 1000 * (corner.vdd - bottom), above=True) from None
        raise BenchError(f"{where}: {error}") from None
    except (spice.SpiceError, snm.CurveError) as error:
        raise BenchError(f"{where}: {error}") from None


def _legend(sizings) -> str:
    return "; ".join(f"candidate {index} is {describe(sizing)}" for index, sizing in enumerate(sizings))


def run_column(corner: Corner, sizings: list[Sizing], folder) -> None:
    """The column bench in its batch form, every candidate in one deck, each writing its own transient."""
    _check(corner, sizings)
    folder = Path(folder)

    # Transients of an earlier run must not stand in for the ones this run did not write.
    for stale in folder.glob(f"candidate*_{column.FILE}"):
        stale.unlink()

    try:
        deck = spice.batch_deck(COLUMN, corner, sizings)
    except spice.SpiceError as error:
        raise BenchError(f"{error} ({_legend(sizings)})") from None
    try:
        output = spice.run(deck, folder, COLUMN)
    except spice.SpiceError as failure:
        # The log names the candidate of an error line. A deck that only exits non-zero was
        # running the last candidate that it announced.
        log = folder / f"{COLUMN}.log"
        output = log.read_text(encoding="utf-8", errors="replace") if log.exists() else ""
        try:
            spice.parse(output, corner.name, len(sizings), (), points=0)
        except spice.SpiceError as error:
            raise BenchError(f"{error} ({_legend(sizings)})") from None
        started = re.findall(rf"^{spice.REPORT} candidate=(\d+)\s*$", output, re.M)
        where = f"candidate {started[-1]}" if started else "before the first candidate"
        raise BenchError(f"{corner.name}, {where}: {failure} ({_legend(sizings)})") from None

    try:
        spice.parse(output, corner.name, len(sizings), (), points=0)
    except spice.SpiceError as error:
        raise BenchError(f"{error} ({_legend(sizings)})") from None


def delays(corner: Corner, sizings: list[Sizing], folder) -> list[float]:
    """Each candidate's read delay in ps from its transient in a run folder of run_column."""
    _check(corner, sizings)
    results = []
    for index, sizing in enumerate(sizings):
        where = f"{corner.name}, candidate {index} ({describe(sizing)})"
        try:
            figures = column.figures(folder, name=f"candidate{index}_{column.FILE}")
        except snm.CurveError as error:
            raise BenchError(f"{where}: {error}") from None
        if "read_delay_ps" not in figures:
            # The search for 100 mV starts at the half point, so a read that is past it there is missed too.
            if figures["bl_offset_mv"] >= 1000 * column.READ_V:
                raise NoDelay(f"{where}: the differential is already {figures['bl_offset_mv']:.1f} mV at the "
                              f"word line's half point, so the read has no delay to {1000 * column.READ_V:.0f} mV")
            raise NoDelay(f"{where}: {figures['missing']}")
        results.append(figures["read_delay_ps"])
    return results


def read_delays(corner: Corner, sizings: list[Sizing], folder) -> list[float]:
    """The column bench's read delay of each sizing in ps, from the word line's half point to
    100 mV of differential, with all the sizings in one deck."""
    run_column(corner, sizings, folder)
    return delays(corner, sizings, folder)


def read_snm(corner: Corner, sizing: Sizing, levels, folder) -> list[float]:
    """The read SNM in V at each forced word-line level, from one deck of the word-line sweep."""
    _check(corner, [sizing])
    try:
        return [margin for margin, _ in sweep.wordline(corner, levels, sizing, folder)]
    except (spice.SpiceError, snm.CurveError) as error:
        raise BenchError(f"{corner.name}, {describe(sizing)}: {error}") from None


def equal_read_level(corner: Corner, sizing: Sizing, target_snm_v: float, folder,
                     low: float = LOW_LEVEL_V, steps: int = LEVEL_STEPS) -> float:
    """The forced word-line level in V at which the read SNM equals target_snm_v, by bisection
    between low and VDD. The read SNM falls as the word line rises, so the target must lie
    between the margins at the two ends."""
    _check(corner, [sizing])
    if isinstance(target_snm_v, bool) or not isinstance(target_snm_v, (int, float)) \
            or not math.isfinite(target_snm_v) or target_snm_v <= 0:
        raise BenchError(f"{corner.name}: the target read SNM {target_snm_v!r} is not a positive number of volts")
    if not 0 < low < corner.vdd:
        raise BenchError(f"{corner.name}: the low level {low!r} V does not lie between 0 and VDD, {corner.vdd} V")
    folder = Path(folder)

    # bracket
    at_low, at_top = read_snm(corner, sizing, [low, corner.vdd], folder / "bracket")
    if not at_low >= target_snm_v >= at_top:
        raise BenchError(f"{corner.name}, {describe(sizing)}: the target read SNM of {1000 * target_snm_v:.1f} mV "
                         f"is not bracketed by {1000 * at_low:.1f} mV at {low:g} V and "
                         f"{1000 * at_top:.1f} mV at {corner.vdd:g} V")

    # bisection
    bottom, top = low, corner.vdd
    for step in range(steps):
        middle = round((bottom + top) / 2, 9)
        (margin,) = read_snm(corner, sizing, [middle], folder / f"step{step:02d}")
        if margin >= target_snm_v:
            bottom = middle
        else:
            top = middle
    return (bottom + top) / 2
