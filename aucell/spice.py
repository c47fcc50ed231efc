"""Bench templates, and the kit's model cards for one corner."""

import os
import re
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
QUOTES = "\"'"
# ngspice goes on after some of these with a wrong value or none, so each one fails the run.
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such (vector|variable)|"
    r"Undefined parameter|Warning from checkvalid|bad syntax|(upper|lower) limit",
    re.I,
)

FORCING = {"switch_on_ohm": "1m", "switch_off_ohm": "1e15"}

BENCHES = {
    "butterfly": FORCING | {"step": "5m", "overshoot": "0.1"},
}

STUDIES = {
    "wordline": FORCING,
}


class SpiceError(RuntimeError):
    pass


def render(name: str, **values) -> str:
    """A deck from its template. For a bench this is its signoff form, a plain ngspice deck."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    source = f"{name}.sp.j2"
    return environment.get_template(source).render(template=f"templates/{source}", **(BENCHES.get(name, STUDIES.get(name, {})) | values))


def write_benches(folder) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name), encoding="utf-8")
        written.append(path)
    return written


def model_cards(process: str, kit_root=None) -> list[str]:
    """The .param and .include lines of the kit's section for a process, with whole paths.

    The included files use the section's parameters (corner_factor, the mismatch switches), so
    the .param lines must come too. The includes load about ten times faster than a .lib call.
    """
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of the kit's sections {', '.join(PROCESSES)}")
    root = Path(kit_root or os.environ.get("PDK_ROOT", ""))
    library = root / KIT_LIBRARY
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


def run(deck: str, folder, name: str = "run") -> str:
    """Run a whole deck in batch in its own folder, one thread, and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n", encoding="utf-8")
    (folder / f"{name}.sp").write_text(deck, encoding="utf-8")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output, encoding="utf-8")

    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        first = errors[0] if errors else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder / name}.sp: {first}")
    return output


def standalone(deck: str, process: str, temperature: float, cells_folder) -> str:
    """A signoff deck made runnable outside signoff: the corner's models, its temperature and whole paths to the cells."""
    title, _, body = deck.partition("\n")
    cells_folder = Path(cells_folder).resolve()
    body = re.sub(r"(?m)^\.include \.\./cells/(\S+)$", lambda match: f".include {cells_folder / match[1]}", body)
    return "\n".join([title, *model_cards(process), f".temp {temperature}", body])
