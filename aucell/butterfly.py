"""The butterfly bench in its batch form: the state, the read word line and the noise margins
of candidate sizings at one corner."""

from pathlib import Path

from aucell import snm, spice
from aucell.corners import Corner
from aucell.sizing import Sizing

BENCH = "butterfly"
PRINTED = ("state_mv", "v_wl_mv", "driver_read_ua")
FIGURES = PRINTED + tuple(snm.FIGURES)


def curve_stem(folder, index: int, pair: str) -> Path:
    return Path(folder) / f"candidate{index}_{pair}"


def curve_file(folder, index: int, pair: str, side: str) -> Path:
    stem = curve_stem(folder, index, pair)
    return stem.parent / f"{stem.name}_{side}.dat"


def records(corner: Corner, candidates: list[Sizing], folder, kit_root=None, schematics: str | None = None,
            library: bool = False, probe: str | None = None) -> list[list[dict[str, float]]]:
    """What each candidate printed, from one ngspice run in its own folder that also writes the curves.

    schematics, library and probe are those of spice.batch_deck.
    """
    folder = Path(folder)

    # Curves of an earlier run must not stand in for the ones this run did not write.
    for stale in folder.glob("candidate*_*.dat"):
        stale.unlink()

    # A candidate without a state prints state_mv alone, so that is all every record must hold.
    return spice.batch(BENCH, corner, candidates, folder, ("state_mv",), kit_root=kit_root, schematics=schematics,
                       library=library, probe=probe)


def run(corner: Corner, candidates: list[Sizing], folder, kit_root=None, library: bool = False,
        probe: str | None = None) -> list[dict[str, float]]:
    """Every figure of each candidate, from one ngspice run in its own folder."""
    return figures(corner, records(corner, candidates, folder, kit_root, library=library, probe=probe), folder)


def figures(corner: Corner, records: list[list[dict[str, float]]], folder) -> list[dict[str, float]]:
    """Each candidate's printed figures, and its noise margins and middle points from its curve files.

    The records are those of spice.parse, one a candidate. A candidate without a state, a
    missing figure and a missing or garbled curve file each fail, naming the candidate.
    """
    results = []
    for index, (printed,) in enumerate(records):
        where = f"{corner.name}, candidate {index}"
        state = printed["state_mv"]
        if state < 500 * corner.vdd:
            raise snm.CurveError(f"{where}: the cell holds no state (state_mv = {state:.1f} mV, below VDD/2), "
                                 "so the deck wrote no curves")
        missing = [name for name in PRINTED if name not in printed]
        if missing:
            raise snm.CurveError(f"{where}: the deck printed no {missing[0]}")

        result = {name: printed[name] for name in PRINTED}
        for name, (pair, margin, factor) in snm.FIGURES.items():
            try:
                result[name] = factor * snm.pair_margin(margin, curve_stem(folder, index, pair), corner.vdd)
            except snm.CurveError as error:
                raise snm.CurveError(f"{where}, {pair} curves: {error}") from None
        results.append(result)
    return results
