import argparse
import errno
import os
import shlex
import shutil
import signal
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from aucell import corners, cr, folders, generator, hand, mismatch, netlist, optimise, ser, sizing, snm, spice, sweep, views
from aucell.sizing import Sizing, SizingError

SIZING = Path("design/sizing.toml")
BUTTERFLY_RUNS = Path("build/signoff/sram6t/spec/butterfly")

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
    out = Path(arguments.out)
    folders.check_writable(out, out / "gds", out / "cells")
    views.draw(record, out)

    print(_table(record))
    print()
    print(f"schematics in {out / 'cells'}, layouts in {out / 'gds'}")
    return 0


def netlists(arguments) -> int:
    record = sizing.load(arguments.sizing)
    folders.check_writable(arguments.out)
    for path in netlist.write_all(record, arguments.out):
        print(f"wrote {path}")
    return 0


def benches(arguments) -> int:
    folders.check_writable(arguments.out)
    for path in spice.write_benches(arguments.out):
        print(f"wrote {path}")
    return 0


def _progress(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def _needs_kit() -> None:
    spice.check_kit()
    spice.check_ngspice()


def _needs_signoff(why: str) -> None:
    if shutil.which("signoff") is None:
        raise spice.SpiceError(f"signoff is not on PATH, and {why}")


def _run_folder(arguments, folder):
    """The lock of a command's run folder, held for its whole run, after the check that the folder
    can be written. A second run into the folder is refused at once."""
    return folders.locked(folder, shlex.join(["aucell", *getattr(arguments, "argv", [arguments.command])]))


def _corners_said(chosen) -> str:
    """The corners of a run as its lines name them: every corner, or the names of those run."""
    names = [getattr(corner, "name", corner) for corner in chosen]
    return "every corner" if set(names) == set(corners.load()) else ",".join(names)


def wordline_sweep(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    _needs_kit()
    levels = sweep.LEVELS

    # one run folder a corner, one ngspice thread a run
    with _run_folder(arguments, arguments.out), ThreadPoolExecutor(arguments.workers) as pool:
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


def generator_sweep(arguments) -> int:
    chosen = corners.pick(_names(arguments.corners))
    record = generator.driver(sizing.load(arguments.sizing))
    _needs_kit()
    with _run_folder(arguments, arguments.out):
        rows = generator.table(chosen, record, sizing.GENERATOR, arguments.out, workers=arguments.workers)
        spread = None
        if arguments.samples:
            worst = generator.least_margin(rows)
            _progress(f"{arguments.samples} mismatch samples at {worst.corner}")
            spread = generator.samples(corners.pick([worst.corner])[0], record, sizing.GENERATOR,
                                       arguments.out / "samples", arguments.samples, workers=arguments.workers)
    print(f"word line from the level generator, MAS {generator.MAS_LENGTH_UM} um long, against the level of "
          "equal read SNM")
    print(generator.report(rows, spread))
    return 0


def cr_sweep(arguments) -> int:
    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    try:
        ratios = cr.check_ratios(arguments.ratios)
        _needs_kit()
        cr.check_signoff()
        areas = cr.areas_um2(ratios, record)
        with _run_folder(arguments, arguments.out):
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


def peer_study(arguments) -> int:
    from aucell import peer

    record = sizing.load(arguments.sizing)
    chosen = corners.pick(_names(arguments.corners))
    try:
        _needs_kit()
        with _run_folder(arguments, arguments.out):
            comparison = peer.compare(chosen, record, arguments.out, workers=arguments.workers, progress=_progress)
            path = peer.save(comparison, arguments.out / peer.RESULTS)
    except peer.PeerError as error:
        print(f"aucell peer: {error}", file=sys.stderr)
        return 2

    print(f"peer: {comparison.subcircuit} from {comparison.source}, {comparison.devices} devices of "
          f"{' and '.join(comparison.models)}, its second port idle")
    print("Both cells run as schematics in the batch form of our benches, with our word-line driver.")
    print()
    if peer.SUMMARY_CORNER in comparison.corners():
        print(peer.summary_table(comparison))
    else:
        print(f"The summary is made at {peer.SUMMARY_CORNER}, which this run left out.")
    for cell_name in peer.CELLS:
        print()
        print(f"{cell_name} at every corner")
        print()
        print(peer.corner_table(comparison, cell_name))
    print(f"results in {path}")
    return 0


def soft_errors(arguments) -> int:
    chosen = corners.pick(_names(arguments.corners))
    base = sizing.default()
    try:
        coefficients = ser.load(arguments.coefficients)
        model = ser.model_points(arguments.ratios, base, coefficients)
        _needs_kit()
        with _run_folder(arguments, arguments.out):
            measured = ser.measure(chosen, arguments.ratios, base, coefficients, arguments.out,
                                   workers=arguments.workers, progress=_progress)
    except (ser.CoefficientError, ser.SerError, cr.SweepError) as error:
        print(f"aucell ser: {error}", file=sys.stderr)
        return 2
    print(ser.model_table(model, coefficients))
    for name, points in measured.items():
        print()
        print(ser.measured_table(name, points))
    print()
    print(ser.summary_table({"Table I": model} | {f"sky130 {name}": points for name, points in measured.items()}))
    if len(measured) > 1:
        print()
        print(ser.worst_line(measured))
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
    with _run_folder(arguments, arguments.out):
        results = hand.characterise(chosen, record, arguments.out, workers=arguments.workers, progress=_progress)
    print(f"Hand models of {arguments.sizing}, fitted at {_corners_said(chosen)} from single devices")
    print()
    print(hand.tables(results))
    return 0


def mismatch_column(arguments) -> int:
    chosen = [corner.name for corner in corners.pick(_names(arguments.corners))]
    spice.check_kit()
    results = mismatch.column(chosen, arguments.samples, arguments.config, progress=_progress, views=arguments.views,
                              jobs=arguments.workers)
    limit = mismatch.COLUMN_LIMIT_MV
    views = "" if arguments.views is None else f" of {arguments.views}"
    print(f"bl_diff_mv of the column bench with mismatch, {arguments.samples} samples a corner, extracted netlists{views}")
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


def _tail(fraction: float) -> str:
    # Below about 1e-300 the normal tail underflows to zero.
    return f"{fraction:.2e}" if fraction > 0 else "< 1e-300"


def mismatch_study(arguments) -> int:
    spice.check_kit()
    _needs_signoff("the study runs its samples through signoff sim")
    with _run_folder(arguments, arguments.out):
        results = mismatch.study(count=arguments.samples, config=arguments.config, out=arguments.out,
                                 jobs=arguments.jobs, progress=_progress)
        path = mismatch.save(results, arguments.out / mismatch.RESULTS)
    print(f"Mismatch samples through signoff sim, {arguments.samples} a corner, extracted netlists, in mV")
    print()
    print(f"{'figure':<33}{'corner':<9}{'nominal':>8}{'mean':>8}{'sigma':>7}{'mean-3s':>9}{'least':>8}"
          f"{'limit':>7}{'P(< limit)':>12}  row")
    missed = False
    for result in results:
        figures = result.statistics
        if result.study.judged:
            verdict = f"{result.study.row}, {'met' if result.met else 'missed'}"
            missed = missed or not result.met
        else:
            verdict = f"beside {result.study.row}, not judged"
        print(f"{result.study.title:<33}{result.corner:<9}{result.nominal:>8.1f}{figures.mean:>8.1f}"
              f"{figures.sigma:>7.1f}{figures.low:>9.1f}{figures.least:>8.1f}{result.limit:>7g}"
              f"{_tail(figures.below(result.limit)):>12}  {verdict}")

    assisted = mismatch.find(results, "srrv", mismatch.REFERENCE_CORNER)
    full = mismatch.find(results, "srrv_full", mismatch.REFERENCE_CORNER)
    if assisted and full:
        print()
        print(reference_srrv(assisted, full))
    print()
    print(f"samples in {path}")
    return 1 if missed else 0


def reference_srrv(assisted, full) -> str:
    """SRRV with and without assist beside the reference's two word-line levels, with the normal
    tails at a full cell supply and at one 10% low."""
    corner = corners.pick([assisted.corner])[0]
    low = mismatch.LOW_CELL_SUPPLY
    lines = [f"SRRV at {corner.name} beside the 65 nm reference, measured at {mismatch.REFERENCE_VDD:g} V "
             "(Section VI), in mV", ""]
    lines.append(f"{'condition':<40}{'mean':>8}{'sigma':>7}{'P(SRRV < 0)':>13}{'P(SRRV < 10% VDD)':>19}")
    ours = {"word line at VDD": ("sky130, RA low, word line at VDD", full),
            "word line at 1.0 V": ("sky130, RA high, word line from MAS", assisted)}
    for condition, (mean, sigma, at_zero, at_low) in mismatch.REFERENCE_SRRV.items():
        lines.append(f"{'65 nm, ' + condition:<40}{mean:>8.1f}{sigma:>7.1f}{_tail(at_zero):>13}{_tail(at_low):>19}")
        title, result = ours[condition]
        figures = result.statistics
        lines.append(f"{title:<40}{figures.mean:>8.1f}{figures.sigma:>7.1f}{_tail(figures.below(0.0)):>13}"
                     f"{_tail(figures.below(1000 * low * corner.vdd)):>19}")
    lines.append("")
    lines.append(f"10% of VDD is {1000 * low * mismatch.REFERENCE_VDD:.0f} mV at 65 nm and "
                 f"{1000 * low * corner.vdd:.0f} mV here. The reference's tails are its own, as printed.")
    gain = assisted.statistics.mean - full.statistics.mean
    spread = assisted.statistics.sigma - full.statistics.sigma
    lines.append(f"The assist moves the mean by {gain:+.1f} mV and the sigma by {spread:+.1f} mV.")
    return "\n".join(lines)


LEVEL_NAMES = {"trip": "V_TRIP", "read_level": "V_READ"}


def mismatch_hand(arguments) -> int:
    record = sizing.load(arguments.sizing)
    corner = corners.pick([arguments.corner])[0]
    _needs_kit()
    with _run_folder(arguments, arguments.out):
        levels = mismatch.hand_levels(corner, record, arguments.samples, arguments.out, arguments.workers,
                                      progress=_progress)
    tolerance = mismatch.MEAN_TOLERANCE_MV
    print(f"Trip point and V_READ of the hand deck's circuits at {corner.name} with mismatch, "
          f"{arguments.samples} samples (seeds 1 to {arguments.samples}), in mV")
    print()
    print(f"{'level':<8}{'nominal':>9}{'mean':>9}{'shift':>8}{'sigma':>8}{'least':>9}{'65 nm sigma':>13}"
          f"  mean within {tolerance:g} mV")
    missed = False
    for name, label in LEVEL_NAMES.items():
        figures = levels.statistics(name)
        shift = levels.shift(name)
        near = abs(shift) <= tolerance
        missed = missed or not near
        print(f"{label:<8}{levels.nominal[name]:>9.1f}{figures.mean:>9.1f}{shift:>+8.1f}{figures.sigma:>8.1f}"
              f"{figures.least:>9.1f}{mismatch.REFERENCE_LEVEL_SIGMA[name]:>13.0f}  {'yes' if near else 'no'}")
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


def _answer_header(settings) -> str:
    bounds = ", ".join(f"{row} {bound:g}" for row, bound in settings.bounds.items())
    if optimise.CRITERION not in settings.bounds:
        bounds += f", with the criterion {optimise.CRITERION} off"
    mc_bounds = ", ".join(f"{row} {bound:g}" for row, bound in settings.mc_bounds.items())
    return ("# Written by aucell size --write from the search for the least cell. Target, in mV: "
            f"{bounds}.\n# Mean minus 3 sigma with mismatch, in mV: {mc_bounds}. Seed {settings.seed}, "
            f"{settings.screened} candidates screened and {settings.full} in full.\n")


def _answer_table(answer, settings) -> str:
    candidate = answer.candidate
    lines = [_table(candidate.sizing), "", f"cell area = {candidate.area_um2:.3f} um2", ""]

    lines.append(f"{'corner':<10}{'V_WL (mV)':>10}")
    for corner in settings.corners:
        lines.append(f"{corner.name:<10}{candidate.figures[corner.name]['v_wl_mv']:>10.1f}")

    lines += ["", f"{'row':<13}{'worst corner':<14}{'least (mV)':>11}{'bound (mV)':>11}"]
    for row, bound in settings.bounds.items():
        figure, names = optimise.ROWS[row]
        worst = candidate.worst(figure, names)
        if worst is not None:
            lines.append(f"{row:<13}{worst[0]:<14}{worst[1]:>11.1f}{bound:>11g}")

    samples = settings.mc_samples
    sampled = list(dict.fromkeys(name for _, name in answer.mismatch))
    at = f" at {','.join(sampled)}" if sampled else ""
    lines += ["", f"with mismatch, {samples} samples a corner{at} through signoff sim on the candidate's own views",
              f"{'row':<13}{'corner':<10}{'mean':>8}{'sigma':>8}{'mean-3s':>9}{'bound':>7}"]
    for (row, name), figures in answer.mismatch.items():
        lines.append(f"{row:<13}{name:<10}{figures.mean:>8.1f}{figures.sigma:>8.1f}{figures.low:>9.1f}"
                     f"{settings.mc_bounds[row]:>7g}")

    lines += ["", "second simulation, butterfly bench through signoff sim on the candidate's own views",
              f"{'corner':<10}{'hold SNM':>9}{'read SNM':>9}"]
    for name, figures in answer.proof.items():
        lines.append(f"{name:<10}{figures['hold_snm_mv']:>9.1f}{figures['read_snm_mv']:>9.1f}")

    for reason in answer.dropped:
        lines.append(f"dropped before the answer: {reason}")
    lines += ["", f"{answer.refused} proposals refused by the generators, "
                  f"{len(answer.screened)} candidates screened at {','.join(c.name for c in settings.screen)}, "
                  f"{len(answer.full)} at {_corners_said(settings.corners)}, "
                  f"{answer.decks} ngspice decks in the batch form, "
                  f"and {answer.signoff_runs} signoff sim runs of {answer.signoff_decks} decks"]
    return "\n".join(lines)


def size(arguments) -> int:
    # Every input is checked before any run, so a refused one writes nothing.
    try:
        bounds = optimise.parse_bounds(arguments.target, optimise.default_bounds())
        mc_bounds = optimise.parse_bounds(arguments.mc_target, optimise.default_mc_bounds())
        chosen = optimise.pick_corners(_names(arguments.corners))
        screen = optimise.pick_corners(_names(arguments.screen))
    except optimise.SearchError as error:
        print(f"aucell size: {error}", file=sys.stderr)
        return 2
    base = sizing.load(arguments.base)
    _needs_kit()
    optimise.check_tools()
    folders.check_writable(arguments.runs)
    if arguments.write:
        folders.check_file_writable(arguments.out)
    settings = optimise.Search(bounds=bounds, mc_bounds=mc_bounds, corners=chosen, screen=screen,
                               screened=arguments.screened, full=arguments.full, tries=arguments.tries,
                               seed=arguments.seed, batch=arguments.batch, mc_samples=arguments.mc_samples,
                               workers=arguments.workers, scheduler=arguments.scheduler, out=arguments.runs,
                               base=base)

    from tqdm import tqdm

    bar = tqdm(total=None, file=sys.stderr, dynamic_ncols=True, disable=arguments.quiet)

    def progress(text):
        bar.set_description_str(text, refresh=False)
        bar.update(1)

    try:
        with _run_folder(arguments, arguments.runs):
            answer = optimise.search(settings, progress)
    except optimise.Unreachable as error:
        bar.close()
        print(f"aucell size: {error}", file=sys.stderr)
        print(f"{'row':<13}{'best (mV)':>10}{'bound (mV)':>11}  candidate", file=sys.stderr)
        for row, (reached, index) in error.best.items():
            print(f"{row:<13}{reached:>10.1f}{bounds[row]:>11g}  {index}", file=sys.stderr)
        print(f"{arguments.out} is left as it is.", file=sys.stderr)
        return 1
    except optimise.SearchError as error:
        bar.close()
        print(f"aucell size: {error}", file=sys.stderr)
        return 2
    except BaseException:
        # a folder in use or a signal: the bar's line goes, and main prints one line
        bar.leave = False
        bar.close()
        raise
    bar.close()

    print(_answer_table(answer, settings))
    print()
    view = Path(settings.out) / "views" / f"candidate{answer.candidate.index}"
    print(f"schematics in {view / 'cells'}, layouts in {view / 'gds'}")
    if not arguments.write:
        print(f"{arguments.out} is left as it is. --write replaces it with this sizing.")
        return 0
    replace_file(arguments.out, sizing.dumps(answer.candidate.sizing, header=_answer_header(settings)))
    print(f"wrote the sizing to {arguments.out}")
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

    # The corner comes from the run folder, so that no title names another corner's curves.
    named = corners.pick([arguments.corner])[0] if arguments.corner else None
    folder = arguments.folder or BUTTERFLY_RUNS / (arguments.corner or "tt_room")
    try:
        corner = plot.run_corner(folder, corners.load())
        if named is not None and named.name != corner.name:
            raise plot.PictureError(f"{folder} holds curves of {corner.name}, not of {named.name}")
        out = arguments.out or Path("build/plot") / f"butterfly_{corner.name}.png"
        plot.butterfly(folder, out, corner.vdd, title=arguments.title or f"butterfly bench at {corner.name}, {folder}")
    except plot.PictureError as error:
        print(f"aucell plot: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


def _layout_check(name, module, arguments) -> int:
    from aucell import gds

    try:
        found = module.check(arguments.gds, arguments.cell)
    except gds.LayoutError as error:
        print(f"aucell check {name}: {error}", file=sys.stderr)
        return 2
    print(module.table(arguments.gds, arguments.cell, found))
    failures = module.failures(arguments.cell, found)
    if failures:
        print()
        print("\n".join(failures))
    return 1 if failures else 0


def check_latchup(arguments) -> int:
    from aucell import latchup

    return _layout_check("latchup", latchup, arguments)


def check_implants(arguments) -> int:
    from aucell import implants

    return _layout_check("implants", implants, arguments)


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
    study = studies.add_parser("generator", help="the word line from the level generator and the level that the "
                                                 "cell needs at each corner, and mismatch where they lie closest")
    corners_option(study, None, every_corner)
    sizing_option(study)
    study.add_argument("--samples", type=count(0), default=generator.SAMPLES, metavar="N",
                       help="mismatch samples at the corner of the least margin, 0 for none (default: %(default)s)")
    out_option(study, "build/sweep/generator", "runs, one a corner, and the samples")
    workers_option(study)
    study.set_defaults(run=generator_sweep)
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

    command = commands.add_parser("ser", help="soft-error rate against CR by Eqs. (1) to (3) of the reference, "
                                              "with its 65 nm Table I and with sky130 critical charges")
    corners_option(command, ",".join(ser.CORNERS), ",".join(ser.CORNERS))
    command.add_argument("--ratios", type=ratios_list, default=list(cr.RATIOS), metavar="LIST",
                         help="comma-separated cell ratios wn/wa at PR = 1, which must hold 1 and 2 "
                              f"(default: {','.join(f'{ratio:g}' for ratio in cr.RATIOS)})")
    command.add_argument("--coefficients", type=Path, default=ser.COEFFICIENTS, metavar="TOML",
                         help="coefficients of Eqs. (1) to (3) with their units (default: Table I of the "
                              "reference, aucell/ser_coefficients.toml)")
    out_option(command, "build/ser", "qcrit runs, one a corner and CR")
    workers_option(command)
    command.set_defaults(run=soft_errors)

    command = commands.add_parser("peer", help="the kit's SRAM bitcell beside ours through the same benches, "
                                               "for comparison only")
    sizing_option(command)
    corners_option(command, None, every_corner)
    out_option(command, "build/peer", "runs, one a cell and corner, and the results file")
    workers_option(command)
    command.set_defaults(run=peer_study)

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
    kind.add_argument("--views", type=Path, metavar="FOLDER",
                      help="layouts and schematics that aucell draw --out FOLDER wrote, judged as a variant, with "
                           "the runs in FOLDER/mc_column (default: build/gds, as make build leaves it, and cells/)")
    kind.add_argument("--workers", type=count(1), default=mismatch.default_jobs(), metavar="N",
                      help="ngspice runs at once, one thread each, passed to signoff sim as -j (default: the cores "
                           "this process may use, %(default)s)")
    kind.set_defaults(run=mismatch_column)
    kind = kinds.add_parser("study", help="500 samples of the read SNM, SRRV and bit-line differential rows at their "
                                          "corners, SRRV at full word line beside them, and the normal tails")
    kind.add_argument("--samples", type=count(2), default=mismatch.STUDY_SAMPLES, metavar="N",
                      help="mismatch samples a corner, at least 2 (default: %(default)s)")
    kind.add_argument("--config", type=Path, default=mismatch.CONFIG, metavar="TOML",
                      help="signoff configuration (default: %(default)s)")
    out_option(kind, mismatch.STUDY_OUT, "signoff runs, one a study, and the samples file")
    kind.add_argument("--jobs", type=count(1), default=mismatch.default_jobs(), metavar="N",
                      help="signoff sim -j, runs at once (default: the cores this process may use, %(default)s)")
    kind.set_defaults(run=mismatch_study)
    kind = kinds.add_parser("hand", help="sigma of the trip point and V_READ from the hand deck's circuits with mismatch")
    sizing_option(kind)
    kind.add_argument("--corner", default=mismatch.HAND_CORNER, help="corner of the samples (default: %(default)s)")
    kind.add_argument("--samples", type=count(2), default=mismatch.HAND_SAMPLES, metavar="N",
                      help="mismatch samples, seeds 1 to N, at least 2 (default: %(default)s)")
    out_option(kind, mismatch.HAND_OUT, "runs, one a sample")
    kind.add_argument("--workers", type=count(1), default=mismatch.default_jobs(), metavar="N",
                      help="ngspice runs at once, one thread each (default: the cores this process may use, "
                           "%(default)s)")
    kind.set_defaults(run=mismatch_hand)

    command = commands.add_parser("plot", help="pictures of a bench's own curves")
    pictures = command.add_subparsers(dest="picture", required=True, parser_class=Parser)
    picture = pictures.add_parser("butterfly", help="hold, read and write butterflies of one corner, with their squares")
    picture.add_argument("--corner",
                         help="corner of the run, which must be the one that the folder's deck names "
                              "(default: the folder's, and tt_room without --folder)")
    picture.add_argument("--folder", type=Path, metavar="FOLDER",
                         help=f"run folder of the bench's curves (default: {BUTTERFLY_RUNS}/CORNER, "
                              "as signoff run leaves it)")
    picture.add_argument("--out", type=Path, metavar="PNG",
                         help="picture to write, or one that aucell plot wrote to replace "
                              "(default: build/plot/butterfly_CORNER.png)")
    picture.add_argument("--title", help="title over the panels (default: the corner and the folder)")
    picture.set_defaults(run=plot_butterfly)

    command = commands.add_parser("check", help="our own checks of a drawn layout, beside signoff's")
    checks = command.add_subparsers(dest="check", required=True, parser_class=Parser)
    check = checks.add_parser("latchup", help="the farthest n- and p-diffusion from a tap of their kind along "
                                              "paths outside or inside n-well, against LU.2 and LU.3")
    check.add_argument("gds", type=Path, metavar="GDS", help="layout to read")
    check.add_argument("cell", metavar="CELL", help="cell of the block, with its hierarchy flattened")
    check.set_defaults(run=check_latchup)
    check = checks.add_parser("implants", help="the enclosure of each diffusion and tap by its implant, against "
                                               "psd.5a and nsd.5a")
    check.add_argument("gds", type=Path, metavar="GDS", help="layout to read")
    check.add_argument("cell", metavar="CELL", help="cell of the block, with its hierarchy flattened")
    check.set_defaults(run=check_implants)

    command = commands.add_parser("size", help="search for the least cell that meets a margin target, check the "
                                               "winner with mismatch and a second simulation, and print it")
    command.add_argument("--target", metavar="LIST",
                         help="lower bounds in mV that replace the default ones, such as read_snm=150,hold_snm=350; "
                              "the rows are " + ", ".join(optimise.ROWS) + "; cr2_read=off leaves out the "
                              "reference's criterion, so that the search meets the specification's rows alone "
                              "(default: the specification's rows, and cr2_read=0)")
    command.add_argument("--mc-target", metavar="LIST",
                         help="bounds in mV on mean minus 3 sigma, of read_snm_mc, srrv_mc and bl_diff_mc "
                              "(default: the specification's, 1, 1 and 100)")
    corners_option(command, None, every_corner)
    command.add_argument("--screen", default=",".join(optimise.SCREEN_CORNERS), metavar="LIST",
                         help="corners of the screen (default: %(default)s)")
    command.add_argument("--screened", type=count(1), default=optimise.SCREENED, metavar="N",
                         help="candidates screened (default: %(default)s)")
    command.add_argument("--full", type=count(1), default=optimise.FULL, metavar="N",
                         help="best screened candidates run at every corner (default: %(default)s)")
    command.add_argument("--tries", type=count(1), default=optimise.TRIES, metavar="N",
                         help="winners checked with mismatch in turn before the search gives up (default: %(default)s)")
    command.add_argument("--seed", type=count(0), default=optimise.SEED, metavar="N",
                         help="seed of the sampler (default: %(default)s)")
    command.add_argument("--batch", type=count(1), default=optimise.BATCH, metavar="N",
                         help="candidates asked of the sampler at once (default: %(default)s)")
    command.add_argument("--mc-samples", type=count(2), default=optimise.MC_SAMPLES, metavar="N",
                         help="mismatch samples a corner of each winner (default: %(default)s)")
    workers_option(command)
    command.add_argument("--scheduler", metavar="ADDRESS",
                         help="address of a running Dask scheduler to send the runs to (default: local workers)")
    command.add_argument("--base", type=Path, default=SIZING, metavar="TOML",
                         help="sizing of the devices that the search keeps (default: %(default)s)")
    command.add_argument("--runs", type=Path, default=Path("build/size"), metavar="FOLDER",
                         help="folder of the runs and of each winner's views (default: %(default)s)")
    command.add_argument("--out", type=Path, default=SIZING, metavar="TOML",
                         help="sizing file that --write replaces (default: %(default)s)")
    command.add_argument("--write", action="store_true",
                         help="replace --out with the answer, through a temporary file and a rename (default: print only)")
    command.add_argument("--quiet", action="store_true", help="no progress line (default: a line on stderr)")
    command.set_defaults(run=size)

    return parser


# Errors of the machine rather than of aucell, such as a folder that cannot be written, which are
# told in one line with the path and the reason.
SYSTEM_ERRORS = {errno.EACCES, errno.EPERM, errno.EROFS, errno.ENOSPC, errno.EDQUOT, errno.ENOTDIR,
                 errno.EISDIR, errno.EEXIST, errno.ENAMETOOLONG}


def _system_error(error: OSError) -> str:
    reason = error.strerror or str(error)
    path = Path(error.filename) if error.filename else None
    if path is not None and error.errno == errno.EEXIST and not path.is_dir():
        reason = "it is a file, not a folder"
    return f"{path}: {reason}" if path is not None else reason


def _interrupted(arguments, error: KeyboardInterrupt) -> int:
    """One line for a command stopped by a signal, whose runs spice.stopped_by_signals has stopped,
    and the shell's status for that signal, 130 for SIGINT."""
    number = getattr(error, "number", signal.SIGINT)
    line = f"aucell {arguments.command}: interrupted by {signal.Signals(number).name}; the runs it started are stopped"
    if arguments.command == "size":
        line += f", and {arguments.out} is left as it is"
    print(line, file=sys.stderr, flush=True)
    return 128 + number


def main(argv=None) -> int:
    arguments = _parser().parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    if getattr(arguments, "corners", "") is None:
        arguments.corners = ",".join(corners.load())
    with spice.stopped_by_signals():
        try:
            return arguments.run(arguments)
        except (SizingError, corners.CornerError, spice.SpiceError, snm.CurveError, hand.HandError,
                mismatch.MismatchError, optimise.SearchError, views.SignoffError, folders.FolderError,
                generator.GeneratorError) as error:
            print(f"aucell {arguments.command}: {error}", file=sys.stderr)
            return 2
        except OSError as error:
            if error.errno not in SYSTEM_ERRORS:
                raise
            print(f"aucell {arguments.command}: {_system_error(error)}", file=sys.stderr)
            return 2
        except KeyboardInterrupt as error:
            return _interrupted(arguments, error)


if __name__ == "__main__":
    sys.exit(main())
