"""Bench templates in their signoff and batch forms, the kit's model cards, and ngspice runs."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import jinja2

from aucell import netlist
from aucell.corners import Corner
from aucell.sizing import Sizing, SizingError

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
QUOTES = "\"'"
# ngspice goes on after some of these with a wrong value or none, so each one fails the run.
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such (vector|variable)|"
    r"Undefined parameter|Warning from checkvalid|bad syntax|(upper|lower) limit|\bfailed!",
    re.I,
)

# Batch decks print their figures as "aucell candidate=N name=value ...".
REPORT = "aucell"
WORKERS = 2

FORCING = {"switch_on_ohm": "1m", "switch_off_ohm": "1e15"}

BENCHES = {
    "butterfly": FORCING | {"step": "5m", "overshoot": "0.1"},
    "write": FORCING | {"step": "1m"},
    "column": {"rows": 16, "columns": 16, "precharge_end": 2e-9, "read_start": 3e-9, "edge": 50e-12, "strobe": 2e-9,
               "step": "1p", "stop": "9n", "max_step": "5p",
               "precharge_inverter": {"pfet_count": 4, "pfet_width": 1.5, "nfet_count": 2, "nfet_width": 1.5,
                                      "length": 0.15},
               "select_inverter": {"pfet_count": 1, "pfet_width": 0.84, "nfet_count": 1, "nfet_width": 0.42,
                                   "length": 0.15}},
    "leakage": {"gmin": "1e-18", "switch_on_ohm": "1", "switch_off_ohm": "1e15"},
}

# The pattern benches run the array with the column bench's edges and inverters. The short form
# is the first write and read of the pattern, which the write-stack fault runs.
PATTERNS = {"pattern": "pattern.toml", "pattern_short": "pattern_short.toml"}
for _name in PATTERNS:
    BENCHES[_name] = {key: BENCHES["column"][key] for key in ("edge", "strobe", "precharge_inverter", "select_inverter")}
    BENCHES[_name] |= {"step": "0.25n", "max_step": "5p"}

STUDIES = {
    "wordline": FORCING,
    "retention": {"ramp": 10e-9, "low": 2e-6, "settle": 200e-9},
}

# Command benches render their step decks at run time, so none is committed.
COMMANDS = {
    "srrv": FORCING | {"step": "5m", "overshoot": 0.1},
    "qcrit": {"rise": 10e-12, "fall": 100e-12, "start": 200e-12, "settle": 2e-9},
}

# scale factors of the settings
SCALES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


class SpiceError(RuntimeError):
    pass


def number(text) -> float:
    """A setting such as 9n or 5m, a number with an optional scale and no unit. ValueError for anything else."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number with a scale")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def printed_once(text: str, name: str) -> float:
    """The one finite number that a run printed as "name = number". ValueError says what is wrong."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not finite")
    return value


def signoff_vdd(name: str = "VDD") -> float:
    """The supply of the corner that signoff runs a bench at, or another supply that it sets."""
    variable = f"SIGNOFF_{name}"
    try:
        vdd = os.environ[variable]
    except KeyError:
        raise SpiceError(f"{variable} is not set; the bench runs under signoff") from None
    try:
        value = float(vdd)
    except ValueError:
        raise SpiceError(f"{variable} = {vdd!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SpiceError(f"{variable} = {vdd!r} is not a positive supply")
    return value


def command_inputs() -> tuple[str, str, str, float]:
    """The header, netlist, run folder and supply that signoff hands a command bench."""
    try:
        header, cells, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    return header, cells, folder, signoff_vdd()


def command_bench(program: str, measure, errors: tuple = ()) -> int:
    """Run a command bench under signoff. measure(header, cells, folder, vdd) gives the figures,
    which go to standard output. Any error of the given kinds exits 2 with a message and no figure."""
    try:
        header, cells, folder, vdd = command_inputs()
        figures = measure(header, cells, folder, vdd)
    except (SpiceError, *errors) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


def _pattern_values(name: str) -> dict:
    from aucell import cycles

    pattern = cycles.load(TEMPLATES / PATTERNS[name])
    return {"definition": PATTERNS[name], "pattern": pattern, "initial": pattern.initial(),
            "sources": cycles.sources(pattern, BENCHES[name]["edge"])}


def render(name: str, **values) -> str:
    """A deck from its template. For a bench this is its signoff form, a plain ngspice deck."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    source = f"{'pattern' if name in PATTERNS else name}.sp.j2"
    settings = (BENCHES | STUDIES | COMMANDS).get(name, {})
    if name in PATTERNS:
        settings = settings | _pattern_values(name)
    return environment.get_template(source).render(template=f"templates/{source}", **({"batch": False} | settings | values))


def write_benches(folder) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name), encoding="utf-8")
        written.append(path)
    return written


def check_ngspice() -> None:
    """Fail before the first run when ngspice or stdbuf cannot be started."""
    for program in ("ngspice", "stdbuf"):
        if shutil.which(program) is None:
            raise SpiceError(f"{program} is not on PATH")


def kit_location(kit_root=None) -> tuple[Path, str]:
    """The kit's root, from PDK_ROOT unless given, and how a message names it."""
    if kit_root is not None:
        return Path(kit_root), f"the kit root {kit_root}"
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise SpiceError("PDK_ROOT is not set. It must name the folder that holds sky130A")
    return Path(value), f"PDK_ROOT = {value}"


def check_kit(kit_root=None) -> Path:
    """The kit's root, from PDK_ROOT unless given, checked to hold the model library."""
    root, where = kit_location(kit_root)
    if not (root / KIT_LIBRARY).is_file():
        raise SpiceError(f"{where} holds no {KIT_LIBRARY}, so it is not the folder that holds sky130A")
    return root


def model_cards(process: str, kit_root=None) -> list[str]:
    """The .param and .include lines of the kit's section for a process, with whole paths.

    The included files use the section's parameters (corner_factor, the mismatch switches), so
    the .param lines must come too. The includes load far faster than a .lib call, 0.18 s against
    5.11 s in the search bench of doc/performance.rst.
    """
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of the kit's sections {', '.join(PROCESSES)}")
    library = check_kit(kit_root) / KIT_LIBRARY
    try:
        text = library.read_text(encoding="utf-8")
    except OSError as error:
        raise SpiceError(f"process {process}: cannot read the kit's model library {library}: {error}") from None

    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SpiceError(f"process {process}: {library} has no section {process}")
    cards = []
    for line in section[1].splitlines():
        if line.startswith(".param"):
            cards.append(line)
        elif line.startswith(".include"):
            cards.append(f".include {library.parent / line.split()[1].strip(QUOTES)}")
    return cards


def library_call(process: str, kit_root=None) -> list[str]:
    """The kit's own .lib call for a process, which loads every model file of the combined library."""
    model_cards(process, kit_root)
    library = check_kit(kit_root) / KIT_LIBRARY
    return [f".lib {library} {process}"]


# stopping the child processes

# Set when a signal stops the command. No ngspice run starts after it.
_stopping = threading.Event()

# The signals that stop a command, and the time that a child is given to end before it is killed.
SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
GRACE_S = 1.0


class Interrupted(KeyboardInterrupt):
    """A signal that stopped the command, with its number."""

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number


def descendants(root: int | None = None) -> list[int]:
    """The processes under root (by default this one), children first, as /proc gives them."""
    root = os.getpid() if root is None else root
    children: dict[int, list[int]] = {}
    try:
        entries = list(os.scandir("/proc"))
    except OSError:
        return []
    for entry in entries:
        if not entry.name.isdigit():
            continue
        # the name in parentheses may hold spaces, and the state and the parent follow it
        try:
            with open(f"/proc/{entry.name}/stat", "rb") as file:
                parent = int(file.read().rsplit(b")", 1)[1].split()[1])
        except (OSError, ValueError, IndexError):
            continue
        children.setdefault(parent, []).append(int(entry.name))
    found, queue = [], [root]
    while queue:
        for child in children.get(queue.pop(0), []):
            found.append(child)
            queue.append(child)
    return found


def _signal(pid: int, number: int) -> None:
    try:
        os.kill(pid, number)
    except (ProcessLookupError, PermissionError):
        pass


def _reap(signalled: dict[int, float]) -> None:
    # A worker may start a run as the command unwinds, and a child may outlive its SIGTERM.
    while _stopping.is_set():
        time.sleep(0.05)
        now = time.monotonic()
        for pid in descendants():
            if pid not in signalled:
                signalled[pid] = now
                _signal(pid, signal.SIGTERM)
            elif now - signalled[pid] > GRACE_S:
                _signal(pid, signal.SIGKILL)


def stop_children() -> None:
    """Stop every process that this one started, with the processes that they started (ngspice,
    signoff and its tools), and start no more ngspice runs. The tree is taken whole at once, so
    that no grandchild is left behind when its parent ends first. Each gets SIGTERM, and SIGKILL
    if it still runs GRACE_S later."""
    _stopping.set()
    now = time.monotonic()
    signalled = {}
    for pid in descendants():
        signalled[pid] = now
        _signal(pid, signal.SIGTERM)
    threading.Thread(target=_reap, args=(signalled,), daemon=True).start()


@contextmanager
def stopped_by_signals():
    """While entered, SIGINT, SIGTERM or SIGHUP stop every child process first and then raise
    Interrupted in the main thread, so that the command unwinds, releases its run folder and
    leaves its files as they are. A second signal while it stops is ignored. SIGHUP stays ignored
    when it was ignored as the command started, as under nohup. SIGINT is taken even then, since a
    shell without job control starts a background command with SIGINT ignored, and kill -INT
    is then the user's own request."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    _stopping.clear()

    def handler(number, frame):
        if _stopping.is_set():
            return
        stop_children()
        raise Interrupted(number)

    previous = {}
    for number in SIGNALS:
        if number != signal.SIGHUP or signal.getsignal(number) is not signal.SIG_IGN:
            previous[number] = signal.signal(number, handler)
    try:
        yield
    finally:
        for number, handling in previous.items():
            # None is a handler that was not set from Python, which leaves the default
            signal.signal(number, signal.SIG_DFL if handling is None else handling)


# runs

def _execute(deck: str, folder: Path, name: str, init: bool = True) -> tuple[int, str]:
    if _stopping.is_set():
        raise SpiceError(f"{folder / name}.sp was not run, since the command is stopping")
    folder.mkdir(parents=True, exist_ok=True)

    # A start-up file in the run folder hides the one that SPICE_USERINIT_DIR names.
    if init:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n", encoding="utf-8")
    (folder / f"{name}.sp").write_text(deck, encoding="utf-8")
    check_ngspice()

    # ngspice buffers its standard output in a pipe, so an error on standard error would land
    # out of order. Line buffering keeps each error beside the candidate that made it.
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice or stdbuf is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout, encoding="utf-8")
    return done.returncode, done.stdout


def run(deck: str, folder, name: str = "run", init: bool = True) -> str:
    """Run a whole deck in batch in its own folder, one thread, and return what ngspice printed.

    init=False leaves the start-up file to the caller, as under signoff.
    """
    folder = Path(folder)
    status, output = _execute(deck, folder, name, init)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if status or errors:
        first = errors[0] if errors else f"exit code {status}"
        raise SpiceError(f"ngspice failed in {folder / name}.sp: {first}")
    return output


def probed(deck: str, probe: str, count: int) -> str:
    """A batch deck of count candidates that runs the control command probe at the start of each
    candidate, after each reset and at the end of its control block."""
    start = re.compile(rf"^echo {REPORT} candidate=\d+$", re.M)
    deck, starts = start.subn(lambda found: f"{probe}\n{found[0]}", deck)
    deck, resets = re.subn(r"^reset$", f"reset\n{probe}", deck, flags=re.M)
    deck, ends = re.subn(r"^\.endc$", f"{probe}\n.endc", deck, flags=re.M)
    if (starts, resets, ends) != (count, count - 1, 1):
        raise SpiceError(f"the deck of {count} candidates has {starts} starts, {resets} resets and {ends} ends "
                         "of its control block, so the probes cannot be placed")
    return deck


def batch_deck(name: str, corner: Corner, candidates: list[Sizing], kit_root=None, library: bool = False,
               schematics: str | None = None, probe: str | None = None, **values) -> str:
    """A template in its batch form: the corner's models and the sizing's schematic, loaded once,
    and the analysis repeated for every candidate with alterparam and reset.

    library=True loads the models with the kit's .lib call instead, as a one-candidate reference.
    schematics replaces the sizing's own, for a test circuit with the same parameters. probe is
    a control command placed as probed places it, such as the search bench's rusage.
    """
    if not candidates:
        raise SpiceError(f"{corner.name}: a batch deck needs at least one candidate")
    if library and len(candidates) > 1:
        raise SpiceError(f"{corner.name}: the .lib form runs one candidate a deck")
    try:
        models = library_call(corner.process, kit_root) if library else model_cards(corner.process, kit_root)
        schematics = schematics or netlist.parameterised(candidates)
    except (SpiceError, SizingError) as error:
        raise SpiceError(f"{corner.name}: {error}") from None
    sizes = [{netlist.parameter(key): value for key, value in candidate.as_dict().items()} for candidate in candidates]
    deck = render(name, batch=True, corner=corner.name, models=models, temperature=corner.temperature,
                  vdd=corner.vdd, candidates=sizes, schematics=schematics, **values)
    if probe is None:
        return deck
    try:
        return probed(deck, probe, len(candidates))
    except SpiceError as error:
        raise SpiceError(f"{corner.name}: {error}") from None


def parse(output: str, corner: str, count: int, names, points: int = 1) -> list[list[dict[str, float]]]:
    """The records that each candidate printed, points of them, each holding every name.

    Any error line, any report line that does not read as whole numbers, a missing name or a
    short count fails the whole run, so nothing is reported from it.
    """
    records = [[] for _ in range(count)]
    candidate = None

    def where():
        return f"{corner}, candidate {candidate}" if candidate is not None else f"{corner}, before the first candidate"

    for line in output.splitlines():
        if ERROR.search(line):
            raise SpiceError(f"{where()}: ngspice says {line.strip()}")
        fields = line.split()
        if not fields or fields[0] != REPORT:
            continue

        pairs = {}
        for field in fields[1:]:
            key, equals, value = field.partition("=")
            if not key or not equals or key in pairs:
                raise SpiceError(f"{where()}: cannot read the line {line.strip()!r}")
            pairs[key] = value
        try:
            index = int(pairs.pop("candidate"))
        except (KeyError, ValueError):
            raise SpiceError(f"{where()}: the line {line.strip()!r} names no candidate") from None
        if not 0 <= index < count:
            raise SpiceError(f"{corner}: the line {line.strip()!r} names a candidate outside 0 to {count - 1}")
        candidate = index
        if not pairs:
            continue

        try:
            values = {key: float(value) for key, value in pairs.items()}
        except ValueError:
            raise SpiceError(f"{where()}: the line {line.strip()!r} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise SpiceError(f"{where()}: the line {line.strip()!r} holds a value that is not finite")
        missing = [name for name in names if name not in values]
        if missing:
            raise SpiceError(f"{where()}: the measure {missing[0]} is missing from {line.strip()!r}")
        records[index].append(values)

    for index, found in enumerate(records):
        if len(found) != points:
            raise SpiceError(f"{corner}, candidate {index}: {len(found)} of {points} records printed, "
                             "so the output ends early or a measure is missing")
    return records


def batch(name: str, corner: Corner, candidates: list[Sizing], folder, names, points: int = 1,
          kit_root=None, library: bool = False, probe: str | None = None, **values) -> list[list[dict[str, float]]]:
    """Run a template's batch form at one corner in its own folder, and read each candidate's records."""
    deck = batch_deck(name, corner, candidates, kit_root=kit_root, library=library, probe=probe, **values)
    status, output = _execute(deck, Path(folder), name)
    records = parse(output, corner.name, len(candidates), names, points)
    if status:
        raise SpiceError(f"{corner.name}: ngspice stopped with exit code {status} in {Path(folder) / name}.sp")
    return records


def batch_corners(name: str, corners: list[Corner], candidates: list[Sizing], folder, names, points: int = 1,
                  workers: int = WORKERS, progress=None, **values) -> dict[str, list[list[dict[str, float]]]]:
    """The batch form at several corners, one run folder and one ngspice thread a corner.

    progress, if given, is called with each corner's name as its run finishes.
    """
    folder = Path(folder)

    def one(corner):
        records = batch(name, corner, candidates, folder / corner.name, names, points, **values)
        if progress:
            progress(corner.name)
        return records

    with ThreadPoolExecutor(workers) as pool:
        jobs = {corner.name: pool.submit(one, corner) for corner in corners}
        return {corner: job.result() for corner, job in jobs.items()}


def standalone(deck: str, process: str, temperature: float, cells_folder) -> str:
    """A signoff deck made runnable outside signoff: the corner's models, its temperature and whole paths to the cells."""
    title, _, body = deck.partition("\n")
    cells_folder = Path(cells_folder).resolve()
    body = re.sub(r"(?m)^\.include \.\./cells/(\S+)$", lambda match: f".include {cells_folder / match[1]}", body)
    return "\n".join([title, *model_cards(process), f".temp {temperature}", body])
