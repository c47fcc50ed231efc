"""Write the bench curves of tests/cases/snm from the butterfly, srrv and word-line decks on the cell schematics."""

import shutil
import sys
import tempfile
from pathlib import Path

from aucell import corners, sizing, spice, srrv, sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

# Read curves at a lowered cell supply, with and without an offset on one pull-down gate, in V.
# With 20 mV the cell keeps both states and a middle point at 1.15 V, with unequal outer lobes,
# and at 1.08 V it has lost its weaker state and still shows two lobes. With 500 mV at 1.4 V
# only the stronger state is left.
LOWERED = {
    "offset_1v08": (0.02, 1.08),
    "offset_1v15": (0.02, 1.15),
    "large_offset_1v40": (0.5, 1.4),
    "symmetric_1v20": (0.0, 1.2),
}

# The read curves of case D1, at sf_cold with the word line forced to VDD.
FULL_WORDLINE = "wordline_1v80_sf_cold"


def main() -> int:
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder) / "run"
        spice.run(spice.standalone(spice.render("butterfly"), "tt", 27, ROOT / "cells"), folder)
        for name in ("read_a", "read_b", "write_a", "write_b"):
            shutil.copyfile(folder / f"{name}.dat", CASES / f"bench_{name}.dat")

        corner, record = corners.pick(["tt_room"])[0], sizing.load(ROOT / "design" / "sizing.toml")
        for case, (offset, supply) in LOWERED.items():
            schematics = srrv.offset_schematics(record, offset) if offset else None
            steps = srrv.Steps(srrv.batch_deck(corner, record, schematics), folder / case, corner.vdd)
            _, stem = steps.run(supply)
            for side in "ab":
                shutil.copyfile(stem.parent / f"{stem.name}_{side}.dat", CASES / f"{case}_read_{side}.dat")

        (sf_cold,) = corners.pick(["sf_cold"])
        sweep.wordline(sf_cold, [sf_cold.vdd], record, folder / FULL_WORDLINE)
        for side in "ab":
            shutil.copyfile(folder / FULL_WORDLINE / f"candidate0_read_0_{side}.dat",
                            CASES / f"{FULL_WORDLINE}_read_{side}.dat")
    print(f"wrote the bench curves at tt_room and sf_cold to {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
