"""The write and read pattern of the array, as templates/pattern.toml defines it."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

PATTERN = Path(__file__).resolve().parents[1] / "templates" / "pattern.toml"
OPERATIONS = ("write", "read")
DATA = ("checkerboard", "inverse")
TIMING = ("precharge", "data", "write_enable", "select")


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    operation: str
    row: int
    data: str | None = None


@dataclass(frozen=True)
class Pattern:
    rows: int
    columns: int
    cycle_ns: float
    timing: dict
    cycles: tuple

    def bit(self, data: str, row: int, column: int) -> int:
        checkerboard = (row + column) % 2
        return checkerboard if data == "checkerboard" else 1 - checkerboard

    def initial(self) -> dict:
        """The bit that each cell starts from: the inverse of a row's first write, or the checkerboard."""
        first = {}
        for cycle in self.cycles:
            if cycle.operation == "write":
                first.setdefault(cycle.row, cycle.data)
        start = {}
        for row in range(self.rows):
            for column in range(self.columns):
                if row in first:
                    start[row, column] = 1 - self.bit(first[row], row, column)
                else:
                    start[row, column] = self.bit("checkerboard", row, column)
        return start

    def contents(self) -> list:
        """What every cell must hold at the end of each cycle."""
        held = self.initial()
        after = []
        for cycle in self.cycles:
            if cycle.operation == "write":
                held = held | {(cycle.row, column): self.bit(cycle.data, cycle.row, column)
                               for column in range(self.columns)}
            after.append(dict(held))
        return after

    def expected_reads(self) -> list:
        """Each read as its cycle index, its row and the bits that it must return."""
        reads = []
        held = self.initial()
        for index, (cycle, after) in enumerate(zip(self.cycles, self.contents())):
            if cycle.operation == "read":
                reads.append((index, cycle.row, [held[cycle.row, column] for column in range(self.columns)]))
            held = after
        return reads

    def read_rows(self) -> list:
        return sorted({cycle.row for cycle in self.cycles if cycle.operation == "read"})

    def stop_ns(self) -> float:
        return self.cycle_ns * len(self.cycles)


def _whole(table: dict, key: str, least: int, largest: int | None = None) -> int:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (largest is not None and value > largest):
        span = f"{least} to {largest}" if largest is not None else f"{least} or more"
        raise PatternError(f"{key} = {value!r} is not a whole number from {span}")
    return value


def _span(value, name: str, cycle_ns: float) -> tuple:
    if (not isinstance(value, list) or len(value) != 2 or not all(isinstance(each, (int, float)) for each in value)
            or not 0 <= value[0] < value[1] <= cycle_ns):
        raise PatternError(f"timing {name} = {value!r} is not a start and an end within the cycle of {cycle_ns} ns")
    return tuple(float(each) for each in value)


def load(path=PATTERN) -> Pattern:
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise PatternError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PatternError(f"{path} cannot be read: {error}") from None

    rows = _whole(table, "rows", 1)
    columns = _whole(table, "columns", 1)
    cycle_ns = table.get("cycle_ns")
    if isinstance(cycle_ns, bool) or not isinstance(cycle_ns, (int, float)) or cycle_ns <= 0:
        raise PatternError(f"{path}: cycle_ns = {cycle_ns!r} is not a positive time")

    # timing within a cycle
    given = table.get("timing")
    if not isinstance(given, dict) or sorted(given) != sorted(TIMING):
        raise PatternError(f"{path}: [timing] must give exactly {', '.join(TIMING)}")
    timing = {name: _span(given[name], name, cycle_ns) for name in ("precharge", "write_enable", "select")}
    data = given["data"]
    if isinstance(data, bool) or not isinstance(data, (int, float)) or not 0 <= data < timing["write_enable"][0]:
        raise PatternError(f"{path}: timing data = {data!r} must come before the write enable")
    timing["data"] = float(data)
    if not timing["precharge"][1] <= timing["select"][0]:
        raise PatternError(f"{path}: the word line must rise after the precharge ends")

    # cycles
    cycles = []
    for index, entry in enumerate(table.get("cycle", [])):
        where = f"{path}: cycle {index + 1}"
        if not isinstance(entry, dict) or entry.get("operation") not in OPERATIONS:
            raise PatternError(f"{where} has no operation of {', '.join(OPERATIONS)}")
        try:
            row = _whole(entry, "row", 0, rows - 1)
        except PatternError as error:
            raise PatternError(f"{where}: {error}") from None
        if entry["operation"] == "write":
            if entry.get("data") not in DATA or sorted(entry) != ["data", "operation", "row"]:
                raise PatternError(f"{where} must write data of {', '.join(DATA)} and give nothing else")
            cycles.append(Cycle("write", row, entry["data"]))
        else:
            if sorted(entry) != ["operation", "row"]:
                raise PatternError(f"{where} is a read and takes no data")
            cycles.append(Cycle("read", row))
    if not cycles:
        raise PatternError(f"{path} holds no cycle")
    return Pattern(rows, columns, float(cycle_ns), timing, tuple(cycles))


def _pwl(edges: list, edge_s: float, start: bool = False) -> str:
    """A PWL source that starts at start and moves to each level at its time, in edge_s."""
    points, level = [(0.0, start)], start
    for when, high in sorted(edges):
        if high == level:
            continue
        points += [(when, level), (when + edge_s, high)]
        level = high
    return "PWL(" + " ".join(f"{when:.6g} {'{vdd}' if high else '0'}" for when, high in points) + ")"


def sources(pattern: Pattern, edge_s: float) -> dict:
    """The PWL text of every control source of the deck, by the net it drives."""
    ns = 1e-9
    timing = pattern.timing
    precharge, read_assist, enable = [], [], []
    select = {row: [] for row in range(pattern.rows)}
    data = {column: [] for column in range(pattern.columns)}
    for index, cycle in enumerate(pattern.cycles):
        start = index * pattern.cycle_ns
        precharge += [((start + timing["precharge"][0]) * ns, True), ((start + timing["precharge"][1]) * ns, False)]
        read_assist.append((start * ns, cycle.operation == "read"))
        select[cycle.row] += [((start + timing["select"][0]) * ns, True), ((start + timing["select"][1]) * ns, False)]
        if cycle.operation == "write":
            enable += [((start + timing["write_enable"][0]) * ns, True),
                       ((start + timing["write_enable"][1]) * ns, False)]
            for column in range(pattern.columns):
                data[column].append(((start + timing["data"]) * ns, bool(pattern.bit(cycle.data, cycle.row, column))))

    found = {"precharge": _pwl(precharge, edge_s, start=precharge[0][0] == 0),
             "ra": _pwl(read_assist, edge_s, start=read_assist[0][1]),
             "we": _pwl(enable, edge_s)}
    found |= {f"select{row}": _pwl(edges, edge_s) for row, edges in select.items() if edges}
    for column, edges in data.items():
        found[f"d{column}"] = _pwl(edges, edge_s)
        found[f"db{column}"] = _pwl([(when, not high) for when, high in edges], edge_s)
    return found
