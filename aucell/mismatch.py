"""Mismatch samples of a bench at corners that signoff's sample rows do not reach."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from aucell import spice
from aucell.column import DELAY_LEFT_OUT, READ_V

CONFIG = Path("signoff/sram6t.toml")

# The column read must keep this much differential at mean minus 3 sigma (second review, case S3).
COLUMN_LIMIT_MV = 100.0
COLUMN_CORNERS = ("ss_cold", "sf_cold")
SAMPLES = 40

# The read delay counts from the word line's half point, as the strobe does.
STROBE_PS = 1e12 * spice.BENCHES["column"]["strobe"]


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class ColumnRead:
    """The differential and the read delay of one corner's samples. delay is None when any
    sample has no read delay, since the slowest reads would be the ones left out."""
    differential: Statistics
    delay: Statistics | None
    without_delay: int

    @property
    def delay_margin(self) -> float:
        """From mean plus 3 sigma of the read delay to the strobe, in ps."""
        if self.delay is None:
            raise MismatchError(f"{self.without_delay} samples have no read delay, so there is no margin")
        return STROBE_PS - self.delay.high


def statistics(values) -> Statistics:
    """Mean and sample standard deviation (n - 1), as signoff's 3sigma statistic takes them."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, fewer than the 2 a sigma needs")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a sample's figure is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Statistics(len(values), mean, sigma)


def sample_figure(log, figure: str) -> float:
    """The one value that a sample's post script printed under a name."""
    path = Path(log)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise MismatchError(f"{path}: cannot be read, so the sample did not run") from None
    try:
        return spice.printed_once(text, figure)
    except ValueError as error:
        raise MismatchError(f"{path}: {error}") from None


def sample_delay(log) -> float | None:
    """read_delay_ps of a sample, or None when aucell.column left it out and said why in the log."""
    path = Path(log)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise MismatchError(f"{path}: cannot be read, so the sample did not run") from None
    if re.search(r"^read_delay_ps\b", text, re.M):
        return sample_figure(path, "read_delay_ps")
    if DELAY_LEFT_OUT not in text:
        raise MismatchError(f"{path}: read_delay_ps is missing, and the log does not say why")
    return None


def sample_folders(root, bench: str, corner: str, count: int) -> list[Path]:
    folder = Path(root) / bench
    return [folder / f"{corner}_sample_{index}" for index in range(1, count + 1)]


def run_samples(bench: str, corner: str, count: int, config: Path = CONFIG) -> Path:
    """Run a bench's mismatch samples at one corner with signoff sim, on the extracted netlists,
    and return the folder of its runs."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(count)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MismatchError("signoff is not on PATH") from None
    if done.returncode:
        raise MismatchError(f"{' '.join(command)} stopped with exit code {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return Path("build/signoff") / f"{config.stem}.sim.{bench}" / "spec"


def column_read(logs) -> ColumnRead:
    """The statistics of bl_diff_mv and read_delay_ps over the post logs of one corner's samples."""
    logs = list(logs)
    differential = statistics([sample_figure(log, "bl_diff_mv") for log in logs])
    delays = [sample_delay(log) for log in logs]
    made = [delay for delay in delays if delay is not None]
    without = len(logs) - len(made)
    return ColumnRead(differential, None if without else statistics(made), without)


def column(corners=COLUMN_CORNERS, count: int = SAMPLES, config: Path = CONFIG, progress=None) -> dict[str, ColumnRead]:
    if count < 2:
        raise MismatchError(f"{count} samples a corner, fewer than the 2 a sigma needs")
    results = {}
    for number, corner in enumerate(corners, 1):
        if progress:
            progress(f"column bench at {corner}, {count} samples through signoff sim, corner {number} of {len(corners)}")
        root = run_samples("column", corner, count, config)
        results[corner] = column_read(folder / "post.log" for folder in sample_folders(root, "column", corner, count))
    return results
