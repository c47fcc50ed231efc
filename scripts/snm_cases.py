"""Write the bench curves of tests/cases/snm from the butterfly and srrv decks on the cell schematics."""

import shutil
import sys
import tempfile
from pathlib import Path

from aucell import corners, sizing, spice, srrv

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

# Read curves at a lowered cell supply, with and without a 20 mV offset on one pull-down gate.
# At 1.08 V the offset cell has lost its weaker state and still shows two lobes.
LOWERED = {"offset_1v08": (0.02, 1.08), "symmetric_1v20": (0.0, 1.2)}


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
    print(f"wrote the bench curves at tt_room to {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
