import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucell import corners, hand, mismatch, netlist, sizing, snm, spice, sweep
from aucell.sizing import Sizing, SizingError

SIZING = Path("design/sizing.toml")

STARTING_HEADER = (
    "# Written by aucell size. The cell is at the smallest width and length that the nfet_01v8\n"
    "# and pfet_01v8 models bin, and the word-line driver is sized against sf_cold from the\n"
    "# word-line sweep. The last section sizes the column circuit.\n"
)

DEVICES = (
    ("pull-down PD", "wn", "ln"),
    ("pull-up PU", "wp", "lp"),
    ("access PG", "wa", "la"),
    ("driver pull-up MPU", "wpu", "lpu"),
    ("driver pull-down MPD", "wpd", "lpd"),
    ("assist MAS", "wmas", "lmas"),
    ("precharge PCA, PCB", "wpc", "lpc"),
    ("equaliser EQ", "weq", "leq"),
    ("write enable WEA, WEB", "wwe", "lwe"),
    ("write data WDA, WDB", "wwd", "lwd"),
)


def _table(record: Sizing) -> str:
    values = record.as_dict()
    lines = [f"{'device':<22}{'W (um)':>8}{'L (um)':>8}"]
    for label, width, length in DEVICES:
        lines.append(f"{label:<22}{values[width]:>8.3f}{values[length]:>8.3f}")
    lines.append("")
    lines.append(f"CR = wn/wa = {record.cr:.3f}")
    lines.append(f"PR = wp/wa = {record.pr:.3f}")
    return "\n".join(lines)


def draw(arguments) -> int:
    # Load and check first, so that a refused sizing writes nothing.
    record = sizing.load(arguments.sizing)
    from aucell import layout

    # The layout goes first, since the driver may still refuse a sizing that does not fit the row pitch.
    out = Path(arguments.out)
    layout.write_all(record, out / "gds")
    netlist.write_all(record, out / "cells")

    print(_table(record))
    print()
    print(f"schematics in {out / 'cells'}, layouts in {out / 'gds'}")
    return 0


def netlists(arguments) -> int:
    record = sizing.load(arguments.sizing)
    for path in netlist.write_all(record, arguments.out):
        print(f"wrote {path}")
    return 0


def benches(arguments) -> int:
    for path in spice.write_benches(arguments.out):
        print(f"wrote {path}")
    return 0


def wordline_sweep(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(arguments.corners.split(","))
    levels = sweep.LEVELS

    # one run folder a corner, one ngspice thread a run
    def one(corner):
        return sweep.wordline(corner, levels, record, arguments.out / corner.name)

    with ThreadPoolExecutor(arguments.workers) as pool:
        margins = list(pool.map(one, chosen))

    print("read SNM in mV of the cell schematic against a forced word-line level")
    print(f"{'V_WL (V)':>9}" + "".join(f"{corner.name:>9}" for corner in chosen))
    for index, level in enumerate(levels):
        print(f"{level:>9.2f}" + "".join(f"{1000 * column[index]:>9.0f}" for column in margins))
    return 0


def hand_models(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(arguments.corners.split(","))
    results = hand.characterise(chosen, record, arguments.out, workers=arguments.workers)
    print(f"Hand models of {arguments.sizing}, fitted at every corner from single devices")
    print()
    print(hand.tables(results))
    return 0


def mismatch_column(arguments) -> int:
    chosen = [corner.name for corner in corners.pick(arguments.corners.split(","))]
    results = mismatch.column(chosen, arguments.samples, arguments.config)
    limit = mismatch.COLUMN_LIMIT_MV
    print(f"bl_diff_mv of the column bench with mismatch, {arguments.samples} samples a corner, extracted netlists")
    print(f"{'corner':<10}{'mean':>10}{'sigma':>10}{'mean-3s':>10}  at least {limit:.0f} mV")
    missed = False
    for corner, result in results.items():
        met = result.low >= limit
        missed = missed or not met
        print(f"{corner:<10}{result.mean:>10.1f}{result.sigma:>10.1f}{result.low:>10.1f}  {'met' if met else 'missed'}")
    return 1 if missed else 0


def size(arguments) -> int:
    sizing.dump(sizing.default(), arguments.out, header=STARTING_HEADER)
    print("The optimiser is not built yet.")
    print(f"wrote the starting sizing to {arguments.out}, with every cell device at "
          f"{sizing.MIN_WIDTH_UM}/{sizing.MIN_LENGTH_UM} um and the driver sized from the word-line sweep")
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="aucell", description="Sizing tool for a 6T SRAM bitcell on sky130.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("draw", help="draw the layouts and schematics from a sizing")
    command.add_argument("--sizing", type=Path, default=SIZING)
    command.add_argument("--out", type=Path, default=Path("build"))
    command.set_defaults(run=draw)

    command = commands.add_parser("netlists", help="write only the schematics")
    command.add_argument("--sizing", type=Path, default=SIZING)
    command.add_argument("--out", type=Path, default=Path("cells"))
    command.set_defaults(run=netlists)

    command = commands.add_parser("benches", help="render the signoff decks of the benches")
    command.add_argument("--out", type=Path, default=Path("benches"))
    command.set_defaults(run=benches)

    command = commands.add_parser("sweep", help="studies that are printed, not signed off")
    studies = command.add_subparsers(dest="study", required=True)
    study = studies.add_parser("wordline", help="read SNM against a forced word-line level at each corner")
    study.add_argument("--corners", default=",".join(corners.load()))
    study.add_argument("--sizing", type=Path, default=SIZING)
    study.add_argument("--out", type=Path, default=Path("build/sweep/wordline"))
    study.add_argument("--workers", type=int, default=spice.WORKERS)
    study.set_defaults(run=wordline_sweep)

    command = commands.add_parser("hand", help="fit the hand models at each corner and set them beside ngspice")
    command.add_argument("--sizing", type=Path, default=SIZING)
    command.add_argument("--corners", default=",".join(corners.load()))
    command.add_argument("--out", type=Path, default=Path("build/hand"))
    command.add_argument("--workers", type=int, default=spice.WORKERS)
    command.set_defaults(run=hand_models)

    command = commands.add_parser("mc", help="mismatch samples of a bench through signoff sim, at corners of its own")
    kinds = command.add_subparsers(dest="bench", required=True)
    kind = kinds.add_parser("column", help="bl_diff_mv with mismatch, mean minus 3 sigma against 100 mV (case S3)")
    kind.add_argument("--corners", default=",".join(mismatch.COLUMN_CORNERS))
    kind.add_argument("--samples", type=int, default=mismatch.SAMPLES)
    kind.add_argument("--config", type=Path, default=mismatch.CONFIG)
    kind.set_defaults(run=mismatch_column)

    command = commands.add_parser("size", help="write the sizing (for now the starting cell and the driver sized from the word-line sweep)")
    command.add_argument("--out", type=Path, default=SIZING)
    command.set_defaults(run=size)

    return parser


def main(argv=None) -> int:
    arguments = _parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizingError, corners.CornerError, spice.SpiceError, snm.CurveError, hand.HandError,
            mismatch.MismatchError) as error:
        print(f"aucell {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
