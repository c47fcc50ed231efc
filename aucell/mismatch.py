"""Mismatch samples of a bench at corners that signoff's sample rows do not reach."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from aucell import spice

CONFIG = Path("signoff/sram6t.toml")

# The column read must keep this much differential at mean minus 3 sigma (second review, case S3).
COLUMN_LIMIT_MV = 100.0
COLUMN_CORNERS = ("ss_cold", "sf_cold")
SAMPLES = 40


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


def column(corners=COLUMN_CORNERS, count: int = SAMPLES, config: Path = CONFIG, progress=None) -> dict[str, Statistics]:
    if count < 2:
        raise MismatchError(f"{count} samples a corner, fewer than the 2 a sigma needs")
    results = {}
    for number, corner in enumerate(corners, 1):
        if progress:
            progress(f"column bench at {corner}, {count} samples through signoff sim, corner {number} of {len(corners)}")
        root = run_samples("column", corner, count, config)
        values = [sample_figure(folder / "post.log", "bl_diff_mv") for folder in sample_folders(root, "column", corner, count)]
        results[corner] = statistics(values)
    return results
