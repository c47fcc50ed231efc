# Hold and read figures of a butterfly run folder. With the cell supply lowered below the bit
# lines (signoff sim ... --at cell_supply=V) the write curves widen to the end of the range, so
# the bench's post script refuses the whole run, and this reads the other two pairs alone.

import sys
from pathlib import Path

from aucell import snm

FIGURES = {"snm_mv": snm.snm, "middle_state": snm.middle_state, "middle_lobe_mv": snm.middle_lobe}


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: read_margins.py RUN_FOLDER CELL_SUPPLY", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        supply = float(argv[1])
    except ValueError:
        print(f"read_margins.py: error: the cell supply {argv[1]!r} is not a number", file=sys.stderr)
        return 2
    try:
        for pair in ("hold", "read"):
            for name, function in FIGURES.items():
                value = snm.pair_margin(function, folder / pair, supply)
                print(f"{pair}_{name} = {1000 * value:.3f}" if name.endswith("_mv") else f"{pair}_{name} = {value}")
    except snm.CurveError as error:
        print(f"read_margins.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
