"""Bench steps on candidate sizings at one corner, on schematics made from each sizing in the batch
form of the benches, for the CR sweep, the search and the studies beside them."""

import math
import re
from pathlib import Path

from aucell import butterfly, column, qcrit, snm, spice, sweep, write
from aucell import srrv as srrv_bench
from aucell.corners import Corner
from aucell.sizing import Sizing

COLUMN = "column"

# The srrv bench's bracket starts at 0.4 V. With the word line at VDD, the cells of the larger
# ratios keep both states below that at several corners, because their access devices and
# pull-downs alone then hold a state. Such a cell is bisected again from this cell supply, in V.
LOWEST_SUPPLY_V = 0.0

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


def is_number(value) -> bool:
    """A finite int or float, and not a bool, which Python counts as an int."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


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


def _named(corner: Corner, ratios, step: str, error: Exception) -> BenchError:
    """The error of a batch step, with the candidate that it names given as its CR, or every CR of the deck."""
    text = str(error)
    found = re.match(rf"{re.escape(corner.name)}, candidate (\d+)\b[:,]?\s*(.*)", text, re.S)
    if found and int(found[1]) < len(ratios):
        return BenchError(f"{corner.name}, CR = {ratios[int(found[1])]:.2f}, {step}: {found[2]}")
    every = ", ".join(f"{ratio:.2f}" for ratio in ratios)
    return BenchError(f"{corner.name}, CR = {every} (one deck), {step}: {text}")


def _state(corner: Corner, ratio: float, step: str, record: dict[str, float]) -> None:
    state = record["state_mv"]
    if state < 500 * corner.vdd:
        raise BenchError(f"{corner.name}, CR = {ratio:.2f}, {step}: the cell holds no state "
                         f"(state_mv = {state:.1f} mV, below VDD/2)")


def _figure(corner: Corner, ratio: float, step: str, value) -> float:
    if not is_number(value):
        raise BenchError(f"{corner.name}, CR = {ratio:.2f}, {step}: the figure {value!r} is not a number")
    return float(value)


# batch decks, every candidate in one deck

def butterfly_figures(corner: Corner, ratios, sizings, folder, library: bool = False,
                      probe: str | None = None) -> list[dict[str, float]]:
    """Hold SNM, read SNM with assist, WNM and V_WL from the butterfly bench's batch form.

    library=True loads the models with the kit's .lib call, one candidate a deck, and probe is a
    control command run at each candidate's start, after each reset and at the end, as
    spice.batch_deck takes them. full_word_line, write_figures and run_column take both alike.
    """
    try:
        results = butterfly.run(corner, sizings, folder, library=library, probe=probe)
    except (spice.SpiceError, snm.CurveError) as error:
        raise _named(corner, ratios, "butterfly bench", error) from error
    return [{"hold_snm_mv": result["hold_snm_mv"], "read_snm_assist_mv": result["read_snm_mv"],
             "wnm_mv": result["wnm_mv"], "v_wl_mv": result["v_wl_mv"]} for result in results]


def full_word_line(corner: Corner, ratios, sizings, folder, library: bool = False,
                   probe: str | None = None) -> list[tuple[float, int]]:
    """The read SNM in mV with the word line forced at VDD, and 1 where the butterfly has a middle point."""
    folder = Path(folder)
    sweep.clear_read_curves(folder)
    butterfly_settings = spice.BENCHES["butterfly"]
    overshoot = float(butterfly_settings["overshoot"])
    try:
        spice.batch("wordline", corner, sizings, folder, (), points=0, library=library, probe=probe,
                    levels=(corner.vdd,), low=-overshoot, high=round(corner.vdd + overshoot, 6),
                    step=butterfly_settings["step"])
    except spice.SpiceError as error:
        raise _named(corner, ratios, "read at full word line", error) from error

    results = []
    for index, ratio in enumerate(ratios):
        stem = folder / f"candidate{index}_read_0"
        try:
            results.append((1000 * snm.pair_margin(snm.snm, stem, corner.vdd),
                            snm.pair_margin(snm.middle_state, stem, corner.vdd)))
        except snm.CurveError as error:
            raise BenchError(f"{corner.name}, CR = {ratio:.2f}, read at full word line: {error}") from error
    return results


def write_figures(corner: Corner, ratios, sizings, folder, library: bool = False,
                  probe: str | None = None) -> list[dict[str, float]]:
    """Write trip and WLVM from the write bench's batch form, each candidate's sweeps in a folder of its own."""
    candidates = write.candidate_folders(folder, len(sizings))
    try:
        records = spice.batch("write", corner, sizings, folder, ("state_mv",), library=library, probe=probe)
    except spice.SpiceError as error:
        raise _named(corner, ratios, "write bench", error) from error

    results = []
    for ratio, (record,), candidate in zip(ratios, records, candidates):
        _state(corner, ratio, "write bench", record)
        try:
            results.append(write.figures(candidate))
        except snm.CurveError as error:
            raise BenchError(f"{corner.name}, CR = {ratio:.2f}, write bench: {error}") from error
    return results


def leakage_figures(corner: Corner, ratios, sizings, folder) -> list[dict[str, float]]:
    """The hold leakage in pA from the leakage bench's batch form."""
    try:
        records = spice.batch("leakage", corner, sizings, folder, ("state_mv",))
    except spice.SpiceError as error:
        raise _named(corner, ratios, "leakage bench", error) from error

    results = []
    for ratio, (record,) in zip(ratios, records):
        _state(corner, ratio, "leakage bench", record)
        if "hold_leak_pa" not in record:
            raise BenchError(f"{corner.name}, CR = {ratio:.2f}, leakage bench: the deck printed no hold_leak_pa")
        results.append({"hold_leak_pa": record["hold_leak_pa"]})
    return results


# read delay of the column bench

def _legend(sizings) -> str:
    return "; ".join(f"candidate {index} is {describe(sizing)}" for index, sizing in enumerate(sizings))


def run_column(corner: Corner, sizings: list[Sizing], folder, library: bool = False, probe: str | None = None) -> None:
    """The column bench in its batch form, every candidate in one deck, each writing its own transient."""
    _check(corner, sizings)
    folder = Path(folder)

    # Transients of an earlier run must not stand in for the ones this run did not write.
    for stale in folder.glob(f"candidate*_{column.FILE}"):
        stale.unlink()

    try:
        deck = spice.batch_deck(COLUMN, corner, sizings, library=library, probe=probe)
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


# SRRV by the srrv bench's bisection of the cell supply

def srrv_in_bracket(corner: Corner, sizing: Sizing, folder, full_word_line: bool, bottom: float = srrv_bench.BOTTOM_V,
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


def srrv(corner: Corner, sizing: Sizing, folder, full: bool, **values) -> tuple[float, bool]:
    """SRRV in mV, and whether it is a lower bound.

    A cell that keeps both states at the bottom of the srrv bench's own bracket is bisected again
    from LOWEST_SUPPLY_V. One that keeps both states even there has an SRRV of at least VDD less
    that supply, and that bound is its figure. values go to the step decks, as srrv_in_bracket
    takes them.
    """
    try:
        return srrv_in_bracket(corner, sizing, folder, full, **values), False
    except OutsideBracket as error:
        if not error.above:
            raise
    try:
        return srrv_in_bracket(corner, sizing, Path(folder) / "lowest", full, bottom=LOWEST_SUPPLY_V, **values), False
    except OutsideBracket as error:
        if not error.above:
            raise
        return error.bound_mv, True


def retention_figures(corner: Corner, ratios, sizings, folder) -> list[tuple[dict[str, float], list[str]]]:
    """SRRV in mV at full word line and with the driver's assist, and the names of those that are bounds."""
    folder = Path(folder)
    results = []
    for ratio, sizing in zip(ratios, sizings):
        figures, bounds = {}, []
        for name, full, step in (("srrv_full_mv", True, "SRRV at full word line"),
                                 ("srrv_assist_mv", False, "SRRV with assist")):
            run = folder / ("full" if full else "assist") / f"cr{ratio:.2f}"
            try:
                value, bound = srrv(corner, sizing, run, full)
            except (RuntimeError, ValueError, OSError) as error:
                raise BenchError(f"{corner.name}, CR = {ratio:.2f}, {step}: {error}") from error
            figures[name] = _figure(corner, ratio, step, value)
            if bound:
                bounds.append(name)
        results.append((figures, bounds))
    return results


# read SNM at forced word-line levels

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


def equal_level(corner: Corner, sizing: Sizing, target_mv: float, target_ratio: float, folder) -> float:
    """The forced word-line level in V at which the sizing reads with target_mv, the read SNM of
    the cell of target_ratio at full word line."""
    ratio = sizing.cr
    step = f"word line for the read SNM of CR = {target_ratio:g}"
    try:
        level = equal_read_level(corner, sizing, target_mv / 1000, folder)
    except (RuntimeError, ValueError, OSError) as error:
        raise BenchError(f"{corner.name}, CR = {ratio:.2f}, {step}: {error}") from error
    level = _figure(corner, ratio, step, level)
    if not 0 < level <= corner.vdd:
        raise BenchError(f"{corner.name}, CR = {ratio:.2f}, {step}: the level {level!r} V does not lie "
                         f"between 0 and VDD, {corner.vdd} V")
    return level


def level_curve(corner: Corner, sizing: Sizing, levels, folder) -> list[tuple[float, int]]:
    """The read SNM in mV at each forced level, with 1 where the butterfly has a middle point."""
    try:
        return [(1000 * margin, middle) for margin, middle in sweep.wordline(corner, levels, sizing, folder)]
    except (spice.SpiceError, snm.CurveError) as error:
        raise BenchError(f"{corner.name}, CR = {sizing.cr:.2f}, word-line levels: {error}") from error


# critical charge

def critical_charges(corner: Corner, sizing: Sizing, folder, **values) -> tuple[float, float]:
    """Qcrit,e and Qcrit,h in fC from the qcrit bench's bisection on the batch form of its template.
    values go to the step decks, as qcrit.batch_deck takes them."""
    figures = qcrit.Steps(qcrit.batch_deck(corner, sizing, **values), folder, corner.vdd).measure()
    return figures["qcrit_e_fc"], figures["qcrit_h_fc"]
