"""Write the bench curves of tests/cases/snm from the butterfly deck on the cell schematics."""

import shutil
import sys
import tempfile
from pathlib import Path

from aucell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"


def main() -> int:
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder) / "run"
        spice.run(spice.standalone(spice.render("butterfly"), "tt", 27, ROOT / "cells"), folder)
        for name in ("read_a", "read_b", "write_a", "write_b"):
            shutil.copyfile(folder / f"{name}.dat", CASES / f"bench_{name}.dat")
    print(f"wrote the bench curves at tt_room to {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
