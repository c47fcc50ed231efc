import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from aucell import corners, cr, hand, mismatch, netlist, sizing, snm, spice, sweep
from aucell.sizing import Sizing, SizingError

SIZING = Path("design/sizing.toml")
BUTTERFLY_RUNS = Path("build/signoff/sram6t/spec/butterfly")

STARTING_HEADER = (
    "# Written by aucell size. The cell is at the least gate width and length, and the word-line\n"
    "# driver is sized against sf_cold from the word-line sweep. The last section sizes the\n"
    "# column circuit.\n"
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


def _progress(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def _needs_kit() -> None:
    spice.check_kit()
    spice.check_ngspice()


def wordline_sweep(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    _needs_kit()
    levels = sweep.LEVELS

    # one run folder a corner, one ngspice thread a run
    with ThreadPoolExecutor(arguments.workers) as pool:
        jobs = {pool.submit(sweep.wordline, corner, levels, record, arguments.out / corner.name): corner
                for corner in chosen}
        margins = {}
        for job in as_completed(jobs):
            margins[jobs[job].name] = job.result()
            _progress(f"{jobs[job].name} done, {len(margins)} of {len(chosen)} corners")

    def entry(margin, middle):
        return f"{1000 * margin:>8.0f}" + ("*" if middle else " ")

    print("read SNM in mV of the cell schematic against a forced word-line level")
    print(f"{'V_WL (V)':>9}" + "".join(f"{corner.name:>8} " for corner in chosen))
    for index, level in enumerate(levels):
        print(f"{level:>9.2f}" + "".join(entry(*margins[corner.name][index]) for corner in chosen))
    if any(middle for column in margins.values() for _, middle in column):
        print("* the butterfly also has a middle stable point, whose lobes hold no data and are left out")
    return 0


def cr_sweep(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    try:
        ratios = cr.check_ratios(arguments.ratios)
        _needs_kit()
        cr.check_signoff()
        areas = cr.areas_um2(ratios, record)
        results = cr.run(chosen, ratios, record, arguments.out, workers=arguments.workers, progress=_progress)
        path = cr.save(results, arguments.out / cr.RESULTS)
        comparison = cr.compare(results, record, arguments.out, workers=arguments.workers, progress=_progress)
        print(cr.area_table(ratios, record, areas))
        for result in results:
            print()
            print(cr.corner_table(result))
        print()
        print(cr.equal_read_table(cr.equal_reads(results)))
        print()
        summary = [result for result in results if result.corner.name == cr.SUMMARY_CORNER]
        if summary:
            print(cr.summary_table(summary[0]))
        else:
            print(f"The summary is made at {cr.SUMMARY_CORNER}, which this run left out.")
        print()
        print(cr.comparison_table(comparison))
    except cr.SweepError as error:
        print(f"aucell sweep cr: {error}", file=sys.stderr)
        return 2
    print()
    print(f"results in {path}")
    return 0


def ratios_list(text: str) -> list[float]:
    """An argparse type: comma-separated cell ratios."""
    try:
        return [float(ratio) for ratio in _names(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None


def hand_models(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    _needs_kit()
    results = hand.characterise(chosen, record, arguments.out, workers=arguments.workers, progress=_progress)
    print(f"Hand models of {arguments.sizing}, fitted at every corner from single devices")
    print()
    print(hand.tables(results))
    return 0


def mismatch_column(arguments) -> int:
    chosen = [corner.name for corner in corners.pick(_names(arguments.corners))]
    spice.check_kit()
    results = mismatch.column(chosen, arguments.samples, arguments.config, progress=_progress)
    limit = mismatch.COLUMN_LIMIT_MV
    print(f"bl_diff_mv of the column bench with mismatch, {arguments.samples} samples a corner, extracted netlists")
    print(f"{'corner':<10}{'mean':>10}{'sigma':>10}{'mean-3s':>10}  at least {limit:.0f} mV")
    missed = False
    for corner, result in results.items():
        differential = result.differential
        met = differential.low >= limit
        missed = missed or not met
        print(f"{corner:<10}{differential.mean:>10.1f}{differential.sigma:>10.1f}{differential.low:>10.1f}  "
              f"{'met' if met else 'missed'}")

    # The read delay is a figure of the project. It leaves the exit status to bl_diff_mv.
    print()
    print("read_delay_ps of the same samples, judged by no row")
    print(f"{'corner':<10}{'mean':>10}{'sigma':>10}{'mean+3s':>10}  margin to the {mismatch.STROBE_PS:.0f} ps strobe")
    for corner, result in results.items():
        delay = result.delay
        if delay is None:
            print(f"{corner:<10}  {result.without_delay} of {result.differential.count} samples never reached "
                  f"{1000 * mismatch.READ_V:.0f} mV and have no read delay, so no statistics are given")
            continue
        print(f"{corner:<10}{delay.mean:>10.1f}{delay.sigma:>10.1f}{delay.high:>10.1f}{result.delay_margin:>12.1f}")
    return 1 if missed else 0


def replace_file(path: Path, text: str) -> None:
    """Write through a temporary file and a rename, so that an interrupted write leaves the old file whole."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as file:
            file.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def size(arguments) -> int:
    text = sizing.dumps(sizing.default(), header=STARTING_HEADER)
    print("The optimiser is not built yet, so this is the starting sizing.")
    print()
    if not arguments.write:
        print(text, end="")
        print()
        print(f"{arguments.out} is left as it is. --write replaces it with this sizing.")
        return 0
    replace_file(arguments.out, text)
    print(_table(sizing.default()))
    print()
    print(f"wrote the starting sizing to {arguments.out}")
    return 0


def _names(text: str) -> list[str]:
    return [name.strip() for name in text.split(",")]


def count(least: int):
    """An argparse type: a whole number of at least least."""
    def parse(text: str) -> int:
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value} is less than {least}")
        return value
    return parse


class Parser(argparse.ArgumentParser):
    """Argument errors in one line, without the usage."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


def plot_butterfly(arguments) -> int:
    from aucell import plot

    corner = corners.pick([arguments.corner])[0]
    folder = arguments.folder or BUTTERFLY_RUNS / corner.name
    out = arguments.out or Path("build/plot") / f"butterfly_{corner.name}.png"
    plot.butterfly(folder, out, corner.vdd, title=arguments.title or f"butterfly bench at {corner.name}, {folder}")
    print(f"wrote {out}")
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = Parser(prog="aucell", description="Sizing tool for a 6T SRAM bitcell on sky130.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    every_corner = "every corner of the specification"

    def sizing_option(command):
        command.add_argument("--sizing", type=Path, default=SIZING, metavar="TOML",
                             help="sizing to read (default: %(default)s)")

    def corners_option(command, default, shown):
        command.add_argument("--corners", default=default, metavar="LIST",
                             help=f"comma-separated corner names, such as tt_room,sf_cold (default: {shown})")

    def workers_option(command):
        command.add_argument("--workers", type=count(1), default=spice.WORKERS, metavar="N",
                             help="ngspice runs at once, one thread each (default: %(default)s)")

    def out_option(command, default, what):
        command.add_argument("--out", type=Path, default=Path(default), metavar="FOLDER",
                             help=f"folder of the {what} (default: %(default)s)")

    command = commands.add_parser("draw", help="draw the layouts and schematics from a sizing")
    sizing_option(command)
    out_option(command, "build", "gds/ and cells/ folders")
    command.set_defaults(run=draw)

    command = commands.add_parser("netlists", help="write only the schematics")
    sizing_option(command)
    out_option(command, "build/cells", "schematics; make netlists names cells/")
    command.set_defaults(run=netlists)

    command = commands.add_parser("benches", help="render the signoff decks of the benches")
    out_option(command, "build/benches", "decks; make netlists names benches/")
    command.set_defaults(run=benches)

    command = commands.add_parser("sweep", help="studies that are printed, not signed off")
    studies = command.add_subparsers(dest="study", required=True, parser_class=Parser)
    study = studies.add_parser("wordline", help="read SNM against a forced word-line level at each corner")
    corners_option(study, None, every_corner)
    sizing_option(study)
    out_option(study, "build/sweep/wordline", "runs, one a corner")
    workers_option(study)
    study.set_defaults(run=wordline_sweep)
    study = studies.add_parser("cr", help="the reference's cell-ratio study: every figure at each CR and corner, "
                                          "its trends at tt_room beside the reference's, and CR = 1 and 2 beside "
                                          "their extracted cells")
    corners_option(study, None, every_corner)
    study.add_argument("--ratios", type=ratios_list, default=list(cr.RATIOS), metavar="LIST",
                       help="comma-separated cell ratios wn/wa, which must hold 1 and 2 "
                            f"(default: {','.join(f'{ratio:g}' for ratio in cr.RATIOS)})")
    study.add_argument("--sizing", type=Path, default=SIZING, metavar="TOML",
                       help="sizing of the driver and the column circuit (default: %(default)s)")
    out_option(study, "build/sweep/cr", "runs, one a corner, the drawn points in views/, their signoff runs in "
                                        "signoff/, and the results file")
    workers_option(study)
    study.set_defaults(run=cr_sweep)

    command = commands.add_parser("hand", help="fit the hand models at each corner and set them beside ngspice")
    sizing_option(command)
    corners_option(command, None, every_corner)
    out_option(command, "build/hand", "runs, one a corner")
    workers_option(command)
    command.set_defaults(run=hand_models)

    command = commands.add_parser("mc", help="mismatch samples of a bench through signoff sim, at corners of its own")
    kinds = command.add_subparsers(dest="bench", required=True, parser_class=Parser)
    kind = kinds.add_parser("column", help="bl_diff_mv with mismatch, mean minus 3 sigma against 100 mV (case S3), and the read delay beside it")
    corners_option(kind, ",".join(mismatch.COLUMN_CORNERS), ",".join(mismatch.COLUMN_CORNERS))
    kind.add_argument("--samples", type=count(2), default=mismatch.SAMPLES, metavar="N",
                      help="mismatch samples a corner, at least 2 (default: %(default)s)")
    kind.add_argument("--config", type=Path, default=mismatch.CONFIG, metavar="TOML",
                      help="signoff configuration (default: %(default)s)")
    kind.set_defaults(run=mismatch_column)

    command = commands.add_parser("plot", help="pictures of a bench's own curves")
    pictures = command.add_subparsers(dest="picture", required=True, parser_class=Parser)
    picture = pictures.add_parser("butterfly", help="hold, read and write butterflies of one corner, with their squares")
    picture.add_argument("--corner", default="tt_room", help="corner of the run (default: %(default)s)")
    picture.add_argument("--folder", type=Path, metavar="FOLDER",
                         help=f"run folder of the bench's curves (default: {BUTTERFLY_RUNS}/CORNER, "
                              "as signoff run leaves it)")
    picture.add_argument("--out", type=Path, metavar="PNG",
                         help="picture to write (default: build/plot/butterfly_CORNER.png)")
    picture.add_argument("--title", help="title over the panels (default: the corner and the folder)")
    picture.set_defaults(run=plot_butterfly)

    command = commands.add_parser("size", help="print the sizing, or write it with --write "
                                               "(for now the starting cell and the driver sized from the word-line sweep)")
    command.add_argument("--out", type=Path, default=SIZING, metavar="TOML",
                         help="sizing file that --write replaces (default: %(default)s)")
    command.add_argument("--write", action="store_true",
                         help="replace --out with the sizing, through a temporary file and a rename (default: print only)")
    command.set_defaults(run=size)

    return parser


def main(argv=None) -> int:
    arguments = _parser().parse_args(argv)
    if getattr(arguments, "corners", "") is None:
        arguments.corners = ",".join(corners.load())
    try:
        return arguments.run(arguments)
    except (SizingError, corners.CornerError, spice.SpiceError, snm.CurveError, hand.HandError,
            mismatch.MismatchError) as error:
        print(f"aucell {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
