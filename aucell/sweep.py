"""Read SNM of the cell against a forced word-line level, after Fig. 8 of the reference."""

from pathlib import Path

from aucell import snm, spice
from aucell.corners import Corner

LEVELS = (1.8, 1.7, 1.6, 1.58, 1.55, 1.5, 1.4, 1.3, 1.2, 1.0)


def wordline(corner: Corner, levels, cells_folder, folder) -> list[float]:
    """The read SNM in V at each level, on the schematic of the cell."""
    # same sweep as the butterfly bench
    butterfly = spice.BENCHES["butterfly"]
    overshoot = float(butterfly["overshoot"])
    deck = spice.render("wordline", levels=levels, vdd=corner.vdd, low=-overshoot,
                        high=corner.vdd + overshoot, step=butterfly["step"])
    folder = Path(folder)
    spice.run(spice.standalone(deck, corner.process, corner.temperature, cells_folder), folder)

    margins = []
    for index, level in enumerate(levels):
        try:
            curve_a = snm.read_curve(folder / f"read_{index}_a.dat")
            curve_b = snm.read_curve(folder / f"read_{index}_b.dat")
            margins.append(snm.snm(curve_a, curve_b))
        except snm.CurveError as error:
            raise snm.CurveError(f"{corner.name} at a word line of {level} V: {error}") from None
    return margins
