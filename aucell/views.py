"""Sizings drawn into folders of their own and run through signoff sim as variants of the committed
cells, and the rule by which their run folders are read."""

import re
import subprocess
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from aucell import netlist, spice
from aucell.sizing import Sizing

# signoff runs from the project's root, where its configuration names every path.
ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram6t.toml"

# The end of each of signoff's output streams that a message quotes, in characters.
QUOTED = 2000


class SignoffError(RuntimeError):
    """signoff did not run, or stopped with an exit status other than 0 and 1."""


class RunError(RuntimeError):
    """A run folder without its log, or whose log lacks a figure or prints it garbled."""


def draw(sizing: Sizing, folder) -> Path:
    """The sizing's layouts in folder/gds and its schematics in folder/cells, as aucell draw --out writes them."""
    from aucell import layout

    # The layout goes first, since the driver may still refuse a sizing that does not fit the row pitch.
    folder = Path(folder)
    layout.write_all(sizing, folder / "gds")
    netlist.write_all(sizing, folder / "cells")
    return folder


@cache
def _benches(config: Path) -> dict[str, dict]:
    try:
        table = tomllib.loads(config.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{config}: cannot be read: {error}") from None
    return {bench.get("name"): bench for bench in table.get("bench", [])}


def may_fail(bench: str, config=CONFIG) -> tuple[str, ...]:
    """The figures that the bench's may_fail in signoff's configuration names."""
    benches = _benches(Path(config).resolve())
    if bench not in benches:
        raise RunError(f"{config} has no bench {bench}")
    names = benches[bench].get("may_fail", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise RunError(f"{config}: the may_fail of the bench {bench} is not a list of figures")
    return tuple(names)


def figure(log, name: str, may_fail=()) -> float | None:
    """The figure that a run folder's log printed once as "name = number". A log that lacks the
    name gives None where may_fail names it, and is refused otherwise, as a missing log is."""
    path = Path(log)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise RunError(f"{path}: cannot be read, so its run did not run or did not finish") from None
    if name in may_fail and not re.search(rf"^{re.escape(name)}\b", text, re.M):
        return None
    try:
        return spice.printed_once(text, name)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Runs:
    """The run folders of one signoff sim, one a bench and corner or sample under folder."""

    folder: Path
    status: int = 0
    # what signoff said, where it exited with 1
    said: str = ""
    config: Path = CONFIG

    def log(self, bench: str, run: str, log: str) -> Path:
        return self.folder / bench / run / log

    def figure(self, bench: str, run: str, log: str, name: str) -> float | None:
        """A figure of a run folder by the rule of figure, with the bench's may_fail. Where signoff
        exited with 1, a refusal leads with what it said."""
        try:
            return figure(self.log(bench, run, log), name, may_fail(bench, self.config))
        except RunError as error:
            if self.status:
                raise RunError(f"{self.said}\n{error}") from None
            raise


def simulate(view, benches, corner_names, out, samples: int = 0, jobs: int | None = None, at: str | None = None,
             config=CONFIG) -> Runs:
    """signoff sim of benches at the corners on the extracted netlists of view, a folder that draw
    wrote, judged as a variant named after the folder. view None takes the committed build.

    signoff sim exits with 1 both when a run fails and when a figure misses its row, so a run
    folder is judged by its figures whatever the status, 0 or 1, and a candidate or a sample that
    misses a row is judged by its figure. Any other status fails, as does a missing signoff. at
    is one NAME=VALUE for --at, and out is emptied by signoff first.
    """
    config, out = Path(config).resolve(), Path(out).resolve()
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corner_names), "--samples", str(samples)]
    if at is not None:
        command += ["--at", at]
    if jobs is not None:
        command += ["-j", str(jobs)]
    command += ["--out", str(out)]
    if view is not None:
        view = Path(view).resolve()
        command += ["-D", f"variant=-{view.name}", "-D", f"build={view}", "-D", f"schematics={view / 'cells'}"]

    out.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SignoffError("signoff is not on PATH") from None
    said = (f"signoff sim {' '.join(benches)} stopped with exit code {done.returncode}:\n"
            f"{done.stdout[-QUOTED:]}{done.stderr[-QUOTED:]}")
    if done.returncode not in (0, 1):
        raise SignoffError(said if view is None else f"{view.name}: {said}")
    return Runs(out / "spec", done.returncode, said if done.returncode else "", config)
