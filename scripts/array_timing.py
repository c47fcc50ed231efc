# One write and one read of row 0 on the extracted sram6t_array16x16 at one corner, timed by
# ngspice's own accounting. The pattern bench's run time is planned from these figures ("Performance", section Array).

import argparse
import re
import sys
from pathlib import Path
from time import perf_counter

import numpy as np

from aucell import corners, netlist, spice
from aucell.column import crossing
from aucell.snm import CurveError, read_table

ARRAY = netlist.ARRAY
ROWS, COLUMNS = netlist.ARRAY_ROWS, netlist.ARRAY_COLUMNS
INSTANCE = "xarray"
FILE = "array.dat"

# PCB and SELB come through the column bench's inverters, and the other controls have its edges.
SETTINGS = spice.BENCHES["column"]
EDGE = SETTINGS["edge"]
STROBE = SETTINGS["strobe"]
STEP, MAX_STEP = SETTINGS["step"], SETTINGS["max_step"]

# The write, then the read with the column bench's timing, in s.
WRITE = {"precharge_end": 2e-9, "word_line": (3e-9, 5e-9), "enable": (2e-9, 5.5e-9)}
READ = {"precharge": 6e-9, "precharge_end": 8e-9, "word_line": 9e-9}
STOP = 15e-9

# Row 0 takes alternating data, a 1 in column 0. Every cell starts with the opposite of its
# column's bit, so the write flips each cell of row 0 and the other rows leak against the read.
DATA = [1 - column % 2 for column in range(COLUMNS)]

# In ngspice 45, rusage totalcputime prints the wall time since ngspice started and rusage time
# the analysis time of the circuit. The first probe comes after parsing and before the transient.
PROBE = "rusage totalcputime time"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)

# A read bit is right at this differential, as in the pattern bench.
READ_V = 0.1

# signoff's start-up file, so that the run is timed as a bench under signoff would be
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


class TimingError(RuntimeError):
    pass


def subcircuit(text: str, name: str = ARRAY) -> tuple[list[str], list[list[str]]]:
    """The ports and the device lines of one subcircuit of a netlist, continuation lines joined.

    With parasitics = "rc" a device meets a piece of its net, NET__PIECE, and each piece is taken as its net.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            ports, body = fields[2:], []
        elif body is not None and fields[:1] == [".ends"]:
            return ports, body
        elif body is not None and fields and fields[0][0] in "Xx":
            body.append(fields[:1] + [net.partition("__")[0] for net in fields[1:5]] + fields[5:])
    raise TimingError(f"the netlist holds no whole subcircuit {name}")


def ports(rows: int, columns: int) -> tuple[str, ...]:
    bus = lambda name, count: tuple(f"{name}[{index}]" for index in range(count))
    return (*bus("SELB", rows), "RA", "PCB", "WE", *bus("D", columns), *bus("DB", columns), *bus("BL", columns),
            *bus("BLB", columns), "VDD", "VDDC", "VSS")


def storage_map(text: str, name: str = ARRAY) -> tuple[dict[int, str], dict[tuple[int, int], tuple[str, str]]]:
    """The word line of each row and the Q and QB nets of each cell, found from the ports.

    The word line of row r is the drain of the pfets gated by SELB[r], and Q of the cell in
    row r and column c lies across the nfet gated by that word line from BL[c] (QB from BLB[c]).
    """
    found, devices = subcircuit(text, name)
    rows, columns = sum(port.startswith("SELB[") for port in found), sum(port.startswith("BL[") for port in found)
    if tuple(found) != ports(rows, columns):
        raise TimingError(f"the ports of {name} are not those of an array")

    word_lines = {}
    for row in range(rows):
        drains = {fields[3] if fields[1] == "VDD" else fields[1]
                  for fields in devices if "pfet" in fields[5] and fields[2] == f"SELB[{row}]"}
        if len(drains) != 1:
            raise TimingError(f"row {row}: the pfets gated by SELB[{row}] drive {len(drains)} nets, not one")
        word_lines[row] = drains.pop()

    nodes = {}
    for row, word_line in word_lines.items():
        access = [fields for fields in devices if "nfet" in fields[5] and fields[2] == word_line]
        for column in range(columns):
            pair = []
            for bit_line in (f"BL[{column}]", f"BLB[{column}]"):
                across = {fields[3] if fields[1] == bit_line else fields[1]
                          for fields in access if bit_line in (fields[1], fields[3])}
                if len(across) != 1:
                    raise TimingError(f"row {row}, column {column}: {len(across)} nets lie across the access "
                                      f"devices from {bit_line}, not one")
                pair.append(across.pop())
            nodes[row, column] = tuple(pair)

    names = [net for pair in nodes.values() for net in pair]
    if len(set(names)) != len(names):
        raise TimingError("two cells share a storage net")
    return word_lines, nodes


def inverter(name: str, sizes: dict) -> list[str]:
    lines = [f".subckt {name} IN OUT VDD VSS"]
    for finger in range(sizes["pfet_count"]):
        lines.append(f"XP{finger} OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={sizes['pfet_width']} l={sizes['length']}")
    for finger in range(sizes["nfet_count"]):
        lines.append(f"XN{finger} OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={sizes['nfet_width']} l={sizes['length']}")
    return lines + [f".ends {name}"]


def pulses(*edges: tuple[float, bool], start: bool = False) -> str:
    """A PWL source that starts at start and moves to each level at its time, in EDGE."""
    points, level = [(0.0, start)], start
    for when, high in edges:
        points += [(when, level), (when + EDGE, high)]
        level = high
    return "PWL(" + " ".join(f"{when:.4g} {'{vdd}' if high else '0'}" for when, high in points) + ")"


def probes(word_lines, nodes, rows: int = ROWS) -> list[str]:
    """The vectors written out, in the order of the file's columns after time."""
    inner = [word_lines[0]] + [name for row in range(rows) for column in range(COLUMNS) for name in nodes[row, column]]
    return ([f"v({INSTANCE}.{name})" for name in inner]
            + [f"v({line}{column})" for column in range(COLUMNS) for line in ("bl", "blb")])


def deck(corner, cells: Path, word_lines, nodes, rows: int = ROWS, max_step: str = MAX_STEP,
         klu: bool = False) -> str:
    bus = lambda name, count: " ".join(f"{name}{index}" for index in range(count))
    selects = "selb0 " + " ".join(["deselect"] * (ROWS - 1))
    lines = [f"* write and read of row 0 on the extracted {ARRAY} at {corner.name}",
             *spice.model_cards(corner.process), f".temp {corner.temperature}", f".param vdd={corner.vdd}",
             f".include {cells.resolve()}", "",
             *inverter("precharge_inverter", SETTINGS["precharge_inverter"]),
             *inverter("select_inverter", SETTINGS["select_inverter"]), ""]

    # supplies, controls and data
    precharge = pulses((WRITE["precharge_end"], False), (READ["precharge"], True), (READ["precharge_end"], False),
                       start=True)
    select = pulses((WRITE["word_line"][0], True), (WRITE["word_line"][1], False), (READ["word_line"], True))
    lines += ["Vcell vddc 0 {vdd}", "Vperiphery vddp 0 {vdd}", "Vdeselect deselect 0 {vdd}",
              f"Vra ra 0 {pulses((READ['precharge'], True))}",
              f"Vwe we 0 {pulses((WRITE['enable'][0], True), (WRITE['enable'][1], False))}",
              f"Vprecharge precharge 0 {precharge}", f"Vselect select0 0 {select}"]
    for column, bit in enumerate(DATA):
        data, inverse = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines += [f"Vd{column} d{column} 0 {data}", f"Vdb{column} db{column} 0 {inverse}"]
    lines += ["Xprecharge precharge pcb vddp 0 precharge_inverter", "Xselect select0 selb0 vddp 0 select_inverter",
              f"{INSTANCE} {selects} ra pcb we {bus('d', COLUMNS)} {bus('db', COLUMNS)} {bus('bl', COLUMNS)} "
              f"{bus('blb', COLUMNS)} vddp vddc 0 {ARRAY}", ""]

    # every storage node at the opposite of its column's bit
    for (row, column), (q, qb) in nodes.items():
        q_start, qb_start = ("0", "{vdd}") if DATA[column] else ("{vdd}", "0")
        lines.append(f".ic v({INSTANCE}.{q})={q_start} v({INSTANCE}.{qb})={qb_start}")

    vectors = " ".join(probes(word_lines, nodes, rows))
    lines += ["", *([".options klu"] if klu else []), f".save {vectors}", ".control", "set wr_singlescale",
              "set wr_vecnames", PROBE, f"tran {STEP} {STOP:.4g} 0 {max_step}", PROBE, f"wrdata {FILE} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def times(output: str) -> tuple[float, float]:
    """The set-up time before the transient and the transient's analysis time, in s."""
    elapsed, analysis = ELAPSED.findall(output), ANALYSIS.findall(output)
    if len(elapsed) != 2 or len(analysis) != 2:
        raise TimingError(f"ngspice printed {len(elapsed)} elapsed and {len(analysis)} analysis times, not 2 of each")
    try:
        return float(elapsed[0]), float(analysis[1])
    except ValueError:
        raise TimingError(f"ngspice's accounting reads {elapsed[0]!r} and {analysis[1]!r}") from None


def margins(path: Path, rows: int = ROWS) -> dict[str, float]:
    """The written cells after the write, the whole pattern at the end and the read at the strobe, in mV."""
    data = read_table(path, 2 + 2 * rows * COLUMNS + 2 * COLUMNS)
    if data[-1, 0] < STOP - spice.number(STEP):
        raise TimingError(f"{path}: the transient stops at {1e9 * data[-1, 0]:.4g} ns, short of {1e9 * STOP:.4g} ns")
    time, word_line = data[:, 0], data[:, 1]
    stored = data[:, 2:2 + 2 * rows * COLUMNS]
    bit_lines = data[:, 2 + 2 * rows * COLUMNS:]
    sign = np.array([1 if bit else -1 for bit in DATA])
    at = lambda values, when: np.array([np.interp(when, time, column) for column in values.T])

    # Q - QB with the sign of each cell's bit, after the write and at the end
    before_read = at(stored, READ["word_line"])
    written = (before_read[0:2 * COLUMNS:2] - before_read[1:2 * COLUMNS:2]) * sign
    end = stored[-1]
    expected = np.concatenate([sign] + [-sign] * (rows - 1))
    state = (end[0::2] - end[1::2]) * expected

    level = word_line[-1]
    half = crossing(time, word_line, level / 2, READ["word_line"])
    if half is None or half + STROBE > STOP:
        raise TimingError(f"the word line of row 0 does not rise through half of its level {level:.3f} V in the read")
    strobe = at(bit_lines, half + STROBE)
    read = (strobe[0::2] - strobe[1::2]) * sign
    return {"v_wl_mv": 1000 * level, "written_mv": 1000 * written.min(), "state_mv": 1000 * state.min(),
            "bl_diff_mv": 1000 * read.min()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="array_timing.py",
                                     description="times a write and a read on the extracted array")
    parser.add_argument("netlist", type=Path, help=f"the extracted {ARRAY} from signoff's pex")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--corner", default="tt_room")
    parser.add_argument("--rows", type=int, default=ROWS, help="rows whose storage nodes are written out")
    parser.add_argument("--max-step", default=MAX_STEP, help="the transient's largest step")
    parser.add_argument("--klu", action="store_true", help="solve with KLU instead of ngspice's default")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.rows <= ROWS:
        parser.error(f"--rows must lie between 1 and {ROWS}")
    try:
        spice.number(arguments.max_step)
    except ValueError as error:
        parser.error(str(error))

    try:
        corner, = corners.pick([arguments.corner])
        word_lines, nodes = storage_map(arguments.netlist.read_text(encoding="utf-8"))
        if len(nodes) != ROWS * COLUMNS:
            raise TimingError(f"{arguments.netlist} holds {len(nodes)} cells, not {ROWS} x {COLUMNS}")
        arguments.folder.mkdir(parents=True, exist_ok=True)
        (arguments.folder / ".spiceinit").write_text("\n".join(START_UP) + "\n", encoding="utf-8")
        text = deck(corner, arguments.netlist, word_lines, nodes, arguments.rows, arguments.max_step, arguments.klu)
        start = perf_counter()
        output = spice.run(text, arguments.folder, "array", init=False)
        wall = perf_counter() - start
        setup, transient = times(output)
        figures = margins(arguments.folder / FILE, arguments.rows)
    except (OSError, corners.CornerError, spice.SpiceError, CurveError, TimingError) as error:
        print(f"array_timing.py: error: {error}", file=sys.stderr)
        return 2

    for name, value in {"setup_s": setup, "transient_s": transient, "wall_s": wall, **figures}.items():
        print(f"{name} = {value:.3f}")
    limit = 1000 * corner.vdd / 2
    if figures["written_mv"] < limit or figures["state_mv"] < limit:
        print(f"array_timing.py: error: a cell does not hold its data ({figures['written_mv']:.1f} mV after the write, "
              f"{figures['state_mv']:.1f} mV at the end, against {limit:.0f} mV)", file=sys.stderr)
        return 1
    if figures["bl_diff_mv"] < 1000 * READ_V:
        print(f"array_timing.py: error: row 0 reads {figures['bl_diff_mv']:.1f} mV in its weakest column, "
              f"below {1000 * READ_V:.0f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
