"""The corner table of the specification."""

import dataclasses
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sram6t.limits.toml"


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def load(path=LIMITS) -> dict[str, Corner]:
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners from {path}: {error}") from None

    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a corner lacks or garbles {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def pick(names, path=LIMITS) -> list[Corner]:
    corners = load(path)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {unknown[0]}; the specification has {', '.join(corners)}")
    return [corners[name] for name in names]
