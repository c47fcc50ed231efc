"""Read SNM of the cell against a forced word-line level, after Fig. 8 of the reference."""

from pathlib import Path

from aucell import snm, spice
from aucell.corners import Corner
from aucell.sizing import Sizing

LEVELS = (1.8, 1.7, 1.6, 1.58, 1.55, 1.5, 1.4, 1.3, 1.2, 1.0)


def clear_read_curves(folder) -> None:
    """Curves of an earlier run must not stand in for the ones this run did not write."""
    for stale in Path(folder).glob("candidate*_read_*.dat"):
        stale.unlink()


def wordline(corner: Corner, levels, sizing: Sizing, folder, schematics: str | None = None) -> list[tuple[float, int]]:
    """The read SNM in V at each level, with 1 where the butterfly has a middle point, on the
    sizing's cell schematic in the batch form, or on other schematics of the same cells."""
    # same sweep as the butterfly bench
    butterfly = spice.BENCHES["butterfly"]
    overshoot = float(butterfly["overshoot"])
    folder = Path(folder)
    clear_read_curves(folder)

    # The deck prints no figures, but the parse still fails the run on any ngspice error.
    spice.batch("wordline", corner, [sizing], folder, (), points=0, levels=levels, low=-overshoot,
                high=round(corner.vdd + overshoot, 6), step=butterfly["step"], schematics=schematics)

    results = []
    for index, level in enumerate(levels):
        stem = folder / f"candidate0_read_{index}"
        try:
            results.append((snm.pair_margin(snm.snm, stem, corner.vdd),
                            snm.pair_margin(snm.middle_state, stem, corner.vdd)))
        except snm.CurveError as error:
            raise snm.CurveError(f"{corner.name} at a word line of {level} V: {error}") from None
    return results
