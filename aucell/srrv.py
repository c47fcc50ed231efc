"""Static read retention voltage, by bisection of the cell supply on the read butterfly."""

import math
import os
import sys
from collections.abc import Callable
from pathlib import Path

from aucell import netlist, snm, spice
from aucell.corners import Corner
from aucell.sizing import Sizing

TEMPLATE = "srrv"

# The plan's cell with assist kept its states down to about 0.5 V at tt_cold, so the bracket starts lower.
BOTTOM_V = 0.4
STEPS = 11


class RetentionError(RuntimeError):
    pass


def bisect(keeps: Callable[[float], bool], bottom: float, top: float, steps: int = STEPS) -> float:
    """The lowest supply found to keep both states, after the bracket's checks and a fixed count of steps."""
    if not keeps(top):
        raise RetentionError(f"the cell loses a state already at {top:.4g} V, the top of the bracket")
    if keeps(bottom):
        raise RetentionError(f"the cell keeps both states at {bottom:.4g} V, the bottom of the bracket, "
                             "so its SRRV lies outside it")
    low, high = bottom, top
    for _ in range(steps):
        middle = (low + high) / 2
        if keeps(middle):
            high = middle
        else:
            low = middle
    return high


def keeps_both(stem: Path, vdd: float) -> bool:
    """Whether the read curves stem_a.dat and stem_b.dat keep both states.

    Every step sweeps the forced node to just above the full VDD, whatever its cell supply.
    """
    return snm.pair_margin(snm.keeps_both, stem, vdd)


def state_mv(output: str) -> float:
    try:
        return spice.printed_once(output, "state_mv")
    except ValueError as error:
        raise RetentionError(f"the hold run's {error}") from None


class Steps:
    """The runs of one bisection in one folder, each step's deck from a function of its supply."""

    def __init__(self, deck: Callable[..., str], folder, vdd: float, init: bool = True):
        self.deck, self.folder, self.vdd, self.init = deck, Path(folder), vdd, init
        self.count = 0
        self.known = {}
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, supply: float, hold: bool = False) -> tuple[str, Path]:
        name = f"step{self.count:02d}"
        self.count += 1
        stem = self.folder / f"{name}_read"

        # Curves of an earlier run must not stand in for the ones this step did not write.
        for side in "ab":
            (stem.parent / f"{stem.name}_{side}.dat").unlink(missing_ok=True)
        output = spice.run(self.deck(supply=supply, prefix=f"{name}_", hold=hold), self.folder, name, init=self.init)
        return output, stem

    def keeps(self, supply: float) -> bool:
        if supply not in self.known:
            _, stem = self.run(supply)
            self.known[supply] = keeps_both(stem, self.vdd)
        return self.known[supply]

    def measure(self, bottom: float = BOTTOM_V) -> dict[str, float]:
        """state_mv from hold at full supply, and srrv_mv. The hold run's read curves are the bracket's top."""
        output, top = self.run(self.vdd, hold=True)
        state = state_mv(output)
        if state < 500 * self.vdd:
            raise RetentionError(f"the cell holds no state at full supply (state_mv = {state:.1f} mV, below VDD/2), "
                                 "so the run wrote no curves")
        self.known[self.vdd] = keeps_both(top, self.vdd)
        lowest = bisect(self.keeps, bottom, self.vdd)
        return {"state_mv": state, "srrv_mv": 1000 * (self.vdd - lowest)}


def signoff_deck(header: str, cells: str, vdd: float, read_ra: float | None = None) -> Callable[..., str]:
    """Step decks in the signoff form. read_ra sets RA during the read in place of VDD."""
    level = None if read_ra is None else f"{read_ra:g}"

    def deck(supply, prefix, hold):
        return spice.render(TEMPLATE, header=header, netlist=cells, vdd=vdd, supply=f"{supply:.6f}", prefix=prefix,
                            hold=hold, read_ra=level)
    return deck


def signoff_ra(vdd: float) -> float | None:
    """The RA level that signoff sim --at ra=V exports as SIGNOFF_RA, or None without it.

    RA at 0 leaves MAS off, so the driver gives the full word line.
    """
    text = os.environ.get("SIGNOFF_RA")
    if text is None:
        return None
    try:
        level = float(text)
    except ValueError:
        raise RetentionError(f"SIGNOFF_RA = {text!r} is not a number") from None
    if not (math.isfinite(level) and 0 <= level <= vdd):
        raise RetentionError(f"SIGNOFF_RA = {text!r} lies outside 0 to VDD ({vdd:g} V)")
    return level


def batch_deck(corner: Corner, sizing: Sizing, schematics: str | None = None, kit_root=None,
               full_word_line: bool = False, **settings) -> Callable[..., str]:
    """Step decks in the batch form, for a sizing's schematic or for other schematics of the same cells.

    full_word_line=True forces the word line at VDD by a source and leaves the driver out.
    settings replace the bench's own, such as switch_on_ohm.
    """
    def deck(supply, prefix, hold):
        return spice.batch_deck(TEMPLATE, corner, [sizing], kit_root=kit_root, schematics=schematics,
                                supply=f"{supply:.6f}", prefix=prefix, hold=hold, full_word_line=full_word_line,
                                **settings)
    return deck


def offset_schematics(sizing: Sizing, volts: float) -> str:
    """The sizing's schematics with a source in series with the gate of pull-down A, which
    weakens the state with Q at 0 when volts is positive."""
    text = netlist.parameterised([sizing])
    device = "XPDA Q QB VSS VSS "
    if text.count(device) != 1:
        raise RetentionError("the cell's schematic has no single pull-down A to offset")
    text = text.replace(device, "XPDA Q QB_offset VSS VSS ")
    return text.replace(f".ends {netlist.CELL}", f"Voffset QB_offset QB {-volts:g}\n.ends {netlist.CELL}")


def retention(corner: Corner, sizing: Sizing, supply: float, schematics: str, folder, kit_root=None) -> dict[str, float]:
    """Q - QB in mV at the end of a read with the cell supply lowered to a level, and after it is restored.

    The cell starts with Q at 0, the state that offset_schematics weakens.
    """
    deck = spice.batch_deck("retention", corner, [sizing], kit_root=kit_root, schematics=schematics, supply=f"{supply:.6f}")
    output = spice.run(deck, folder, "retention")
    records = spice.parse(output, corner.name, 1, ("low_mv", "restored_mv"))
    return records[0][0]


def main() -> int:
    # signoff's own start-up file holds the thread count, so the steps write none.
    def measure(header, cells, folder, vdd):
        return Steps(signoff_deck(header, cells, vdd, signoff_ra(vdd)), folder, vdd, init=False).measure()
    return spice.command_bench("aucell.srrv", measure, (snm.CurveError, RetentionError))


if __name__ == "__main__":
    sys.exit(main())
