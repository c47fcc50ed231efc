"""The sizing record of the cell, its word-line driver and its column circuit, in um."""

import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import tomli_w

# Least gate width and length. 0.42 um is the kit's difftap.2 outside standard-cell areas
# (nfet_01v8 is binned from 0.36 um, pfet_01v8 from 0.42 um), and 0.15 um is the least length
# that both models bin.
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15

# Largest sizes, in um. A cell device at its largest width or length, with the others least,
# already takes about the specification's 15 um2 of cell area. The driver and the column
# circuit serve one row and one column of 16 cells, and their generators refuse sooner
# whatever does not fit the row or column pitch.
MAX_CELL_WIDTH_UM = 3.0
MAX_CELL_LENGTH_UM = 1.0
MAX_PERIPHERY_WIDTH_UM = 5.0
MAX_PERIPHERY_LENGTH_UM = 4.0

GRID_NM = 5

CELL_KEYS = ("wn", "ln", "wp", "lp", "wa", "la")
DRIVER_KEYS = ("wpu", "lpu", "wpd", "lpd", "wmas", "lmas")
COLUMN_KEYS = ("wpc", "lpc", "weq", "leq", "wwe", "lwe", "wwd", "lwd")
KEYS = CELL_KEYS + DRIVER_KEYS + COLUMN_KEYS


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    wn: float
    ln: float
    wp: float
    lp: float
    wa: float
    la: float
    wpu: float
    lpu: float
    wpd: float
    lpd: float
    wmas: float
    lmas: float
    wpc: float
    lpc: float
    weq: float
    leq: float
    wwe: float
    lwe: float
    wwd: float
    lwd: float

    @property
    def cr(self) -> float:
        return self.wn / self.wa

    @property
    def pr(self) -> float:
        return self.wp / self.wa

    def as_dict(self) -> dict[str, float]:
        return asdict(self)


def _is_width(key: str) -> bool:
    return key.startswith("w")


def _part(key: str) -> str:
    return "cell" if key in CELL_KEYS else "periphery"


def bounds(key: str) -> tuple[float, float]:
    """The least and the largest size of a key, in um."""
    if key in CELL_KEYS:
        largest = MAX_CELL_WIDTH_UM if _is_width(key) else MAX_CELL_LENGTH_UM
    else:
        largest = MAX_PERIPHERY_WIDTH_UM if _is_width(key) else MAX_PERIPHERY_LENGTH_UM
    return (MIN_WIDTH_UM if _is_width(key) else MIN_LENGTH_UM), largest


def _checked_value(key: str, value) -> float:
    # bool is a subclass of int, so it must be refused by name.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise SizingError(f"{key} = {value!r} is not a finite number")

    least, largest = bounds(key)
    if value < least:
        size = "narrower" if _is_width(key) else "shorter"
        reason = ("the least gate width under difftap.2 outside standard-cell areas" if _is_width(key)
                  else "the least binned length")
        raise SizingError(f"{key} = {value!r} um is {size} than {reason}, {least} um")
    if value > largest:
        size = "wider" if _is_width(key) else "longer"
        raise SizingError(f"{key} = {value!r} um is {size} than the largest {_part(key)} "
                          f"{'width' if _is_width(key) else 'length'}, {largest} um")

    # A value on the grid is a whole number of nanometres, and that number is a multiple of the grid.
    nanometres = round(value * 1000)
    if nanometres % GRID_NM or not math.isclose(nanometres, value * 1000, rel_tol=0, abs_tol=1e-6):
        raise SizingError(f"{key} = {value!r} um is off the {GRID_NM} nm grid")
    return nanometres / 1000


def check(values: dict) -> Sizing:
    if not isinstance(values, dict):
        raise SizingError(f"a sizing is a table of keys, not {type(values).__name__}")

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise SizingError(f"missing key {missing[0]}")
    unknown = sorted(str(key) for key in values if key not in KEYS)
    if unknown:
        raise SizingError(f"unknown key {unknown[0]}")

    return Sizing(**{key: _checked_value(key, values[key]) for key in KEYS})


def starting() -> Sizing:
    """Every device at the least width and length."""
    return Sizing(**{key: MIN_WIDTH_UM if _is_width(key) else MIN_LENGTH_UM for key in KEYS})


# Driver sized against sf_cold, where its ratioed level is lowest. The word-line driver note,
# section Sizing, gives the sweep behind it.
DRIVER = {"wpu": 1.26, "lpu": 0.15, "wpd": 0.42, "lpd": 0.15, "wmas": 0.42, "lmas": 0.9}

# Precharge, equaliser, write-enable and write-data devices of the column circuit.
COLUMN = {"wpc": 0.84, "lpc": 0.15, "weq": 0.42, "leq": 0.15, "wwe": 0.84, "lwe": 0.15, "wwd": 0.84, "lwd": 0.15}


@dataclass(frozen=True)
class Generator:
    """The word-line level generator of one array, in um, each device drawn as fingers of the
    given width. It is no part of the search yet, so its sizes are fixed here."""
    switch_width: float = 0.63
    switch_length: float = 0.15
    switch_fingers: int = 4
    bias_width: float = 0.42
    bias_length: float = 0.15
    diode_width: float = 0.84
    diode_length: float = 0.15
    diode_fingers: int = 8
    enable_width: float = 0.84
    enable_length: float = 0.15
    enable_fingers: int = 2

    def as_dict(self) -> dict[str, float]:
        return asdict(self)


# Generator of the word-line level study ("Word-line level generator").
GENERATOR = Generator()


def default() -> Sizing:
    """The cell at the least sizes, with the driver sized from the word-line sweep."""
    return Sizing(**(starting().as_dict() | DRIVER | COLUMN))


def load(path) -> Sizing:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"sizing file {path} cannot be read: {error}") from None

    try:
        values = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid TOML: {error}") from None

    try:
        return check(values)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None


def dumps(sizing: Sizing, header: str = "") -> str:
    values = sizing.as_dict()
    cell = tomli_w.dumps({key: values[key] for key in CELL_KEYS})
    driver = tomli_w.dumps({key: values[key] for key in DRIVER_KEYS})
    column = tomli_w.dumps({key: values[key] for key in COLUMN_KEYS})
    return header + cell + "\n" + driver + "\n" + column


def dump(sizing: Sizing, path, header: str = "") -> Path:
    """Write the sizing as TOML. A header, if given, must be whole comment lines."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dumps(sizing, header), encoding="utf-8")
    return path
