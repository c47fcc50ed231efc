"""Critical charge of the cell in hold, by bisection on the charge of a current pulse."""

import math
import sys
from collections.abc import Callable
from pathlib import Path

from aucell import spice
from aucell.corners import Corner
from aucell.sizing import Sizing

TEMPLATE = "qcrit"

BOTTOM_FC = 0.1
TOP_FC = 100.0
STEPS = 10

# Qcrit,e draws the pulse out of the node at 1, Qcrit,h drives it into the node at 0.
MECHANISMS = {"electron": "qcrit_e_fc", "hole": "qcrit_h_fc"}


class ChargeError(RuntimeError):
    pass


def bisect(flips: Callable[[float], bool], mechanism: str, bottom: float = BOTTOM_FC, top: float = TOP_FC,
           steps: int = STEPS) -> float:
    """The lowest charge found to flip the cell, after the bracket's checks and a fixed count of
    steps on the logarithm of the charge."""
    if not flips(top):
        raise ChargeError(f"{mechanism}: the top charge of {top:.4g} fC does not flip the cell")
    if flips(bottom):
        raise ChargeError(f"{mechanism}: the bottom charge of {bottom:.4g} fC already flips the cell, "
                          "so its critical charge lies outside the bracket")
    low, high = math.log(bottom), math.log(top)
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(math.exp(middle)):
            high = middle
        else:
            low = middle
    return math.exp(high)


def reading(output: str, name: str) -> float:
    """A value that a step printed once as "name = number"."""
    try:
        return spice.printed_once(output, name)
    except ValueError as error:
        raise ChargeError(f"the step's {error}") from None


class Steps:
    """The runs of both bisections in one folder, each step's deck from a function of its mechanism and charge."""

    def __init__(self, deck: Callable[..., str], folder, vdd: float, init: bool = True):
        self.deck, self.folder, self.vdd, self.init = deck, Path(folder), vdd, init
        self.count = 0
        self.states = []
        self.folder.mkdir(parents=True, exist_ok=True)

    def flips(self, mechanism: str, charge: float) -> bool:
        name = f"{mechanism}{self.count:02d}"
        self.count += 1
        output = spice.run(self.deck(mechanism=mechanism, charge=f"{charge:.6g}"), self.folder, name, init=self.init)

        state = reading(output, "state_mv")
        if state < 500 * self.vdd:
            raise ChargeError(f"{name} at {charge:.4g} fC: the cell holds no state before the pulse "
                              f"(state_mv = {state:.1f} mV, below VDD/2)")
        self.states.append(state)

        # Q starts at 1, so a flipped cell ends with Q below QB.
        end = reading(output, "end_mv")
        if abs(end) < 500 * self.vdd:
            raise ChargeError(f"{name} at {charge:.4g} fC: the cell has not settled at the end of the run "
                              f"(Q - QB = {end:.1f} mV)")
        return end < 0

    def measure(self) -> dict[str, float]:
        figures = {}
        for mechanism, figure in MECHANISMS.items():
            figures[figure] = bisect(lambda charge: self.flips(mechanism, charge), mechanism)
        figures["qcrit_fc"] = min(figures.values())
        figures["state_mv"] = min(self.states)
        return figures


def signoff_deck(header: str, cells: str, vdd: float) -> Callable[..., str]:
    def deck(mechanism, charge):
        return spice.render(TEMPLATE, header=header, netlist=cells, vdd=vdd, mechanism=mechanism, charge=charge)
    return deck


def batch_deck(corner: Corner, sizing: Sizing, kit_root=None, schematics: str | None = None) -> Callable[..., str]:
    def deck(mechanism, charge):
        return spice.batch_deck(TEMPLATE, corner, [sizing], kit_root=kit_root, schematics=schematics,
                                mechanism=mechanism, charge=charge)
    return deck


def main() -> int:
    # signoff's own start-up file holds the thread count, so the steps write none.
    def measure(header, cells, folder, vdd):
        return Steps(signoff_deck(header, cells, vdd), folder, vdd, init=False).measure()
    return spice.command_bench("aucell.qcrit", measure, (ChargeError,))


if __name__ == "__main__":
    sys.exit(main())
