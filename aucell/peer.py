"""The kit's SRAM bitcell beside ours, read from the kit's macros at run time and run through the
batch forms of our benches for comparison only."""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from aucell import bench_steps, butterfly, cr, netlist, snm, spice, sweep, write
from aucell.corners import Corner
from aucell.sizing import Sizing

MACROS = Path("sky130A/libs.ref/sky130_sram_macros")
NETLIST = MACROS / "spice" / "sky130_sram_1kbyte_1rw1r_32x256_8.spice"
LAYOUT = MACROS / "mag" / "sky130_fd_bd_sram__openram_dp_cell.mag"
SUBCKT = "sky130_fd_bd_sram__openram_dp_cell"

# Magic's sky130A technology draws on a lambda of 10 nm (its cifoutput scalefactor), and a .mag
# file's units are lambda times the ratio of its magscale line.
LAMBDA_UM = 0.01

# The peer's nets on our cell's ports. The second port idles with WL1 low and both bit lines
# on a supply of their own at VDD, which the leakage bench counts with the others.
IDLE_NET = "peer_idle_bit"
IDLE_SOURCE = "vpeer_idle"
PORTS = {"bl0": "BL", "br0": "BLB", "wl0": "WL", "vdd": "VDD", "gnd": "VSS", "wl1": "VSS",
         "bl1": IDLE_NET, "br1": IDLE_NET}
STORAGE = {"q": "Q", "q_bar": "QB"}
TERMINALS = 4

# The latch models are BSIM3, whose junctions get a saturation current of at least 1e-14 A when
# the netlist gives no drain areas. The srrv bench forces a node up to 1.5 V above the lowered
# cell supply, and the pull-up's drain junction then carries about 4 A, which drops 4 mV across
# the bench's 1 mOhm switch and leaves the forced axis short of its end. The study closes the
# switches with 1 uOhm for both cells.
SRRV_SETTINGS = {"switch_on_ohm": "1u"}

OUT = Path("build/peer")
RESULTS = "peer.json"
CELLS = ("ours", "peer")
SUMMARY_CORNER = "tt_room"

# Each figure, its unit, and whether its least value is its worst.
FIGURES = {
    "hold_snm_mv": ("hold SNM", "mV", True),
    "read_snm_full_mv": ("read SNM at full word line", "mV", True),
    "read_snm_assist_mv": ("read SNM at our V_WL", "mV", True),
    "wnm_mv": ("WNM", "mV", True),
    "write_trip_mv": ("write trip", "mV", True),
    "srrv_full_mv": ("SRRV at full word line", "mV", True),
    "srrv_assist_mv": ("SRRV at our V_WL", "mV", True),
    "hold_leak_pa": ("hold leakage", "pA", False),
    "qcrit_e_fc": ("Qcrit,e", "fC", True),
    "qcrit_h_fc": ("Qcrit,h", "fC", True),
}


class PeerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, ...]
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Subcircuit:
    name: str
    source: Path
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def count(self, model: str) -> int:
        return sum(device.model == model for device in self.devices)


# reading the kit

def kit_root(root=None) -> Path:
    """The kit's root, from PDK_ROOT unless given, checked to hold the SRAM macros."""
    try:
        root, where = spice.kit_location(root)
    except spice.SpiceError as error:
        raise PeerError(str(error)) from None
    if not (root / MACROS).is_dir():
        raise PeerError(f"{where} holds no {MACROS}, so the peer bitcell cannot be read")
    return root


def _lines(text: str) -> list[tuple[int, str]]:
    """The netlist's lines with continuations joined and comments left out, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def _device(fields: list[str], where: str) -> Device:
    if len(fields) < 2 + TERMINALS or "=" in "".join(fields[:2 + TERMINALS]):
        raise PeerError(f"{where}: a device needs {TERMINALS} nets and a model")
    parameters = {}
    for field in fields[2 + TERMINALS:]:
        key, equals, value = field.partition("=")
        if not equals or key.lower() in parameters:
            raise PeerError(f"{where}: cannot read {field!r}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise PeerError(f"{where}: {field!r} is not a number") from None
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise PeerError(f"{where}: the device gives no {missing[0].upper()}")

    # The devices are rendered with W and L alone, so any other setting must leave them as they are.
    for key, value in parameters.items():
        if key in ("m", "mult") and value == 1:
            continue
        if key not in ("w", "l"):
            raise PeerError(f"{where}: {key} = {value:g} is not a setting that the peer's rendering keeps")
    return Device(fields[0], tuple(net.lower() for net in fields[1:1 + TERMINALS]), fields[1 + TERMINALS],
                  parameters["w"], parameters["l"])


def parse(text: str, name: str = SUBCKT, source: Path = Path("netlist")) -> Subcircuit:
    """The named subcircuit of a SPICE netlist, with its ports and transistors."""
    ports, devices, start = None, [], None
    for number, line in _lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
                ports, start = tuple(port.lower() for port in fields[2:]), number
            continue
        where = f"{source}, line {number}"
        if keyword == ".ends":
            if not devices:
                raise PeerError(f"{source}: the subcircuit {name} at line {start} holds no device")
            return Subcircuit(name, source, ports, tuple(devices))
        if not keyword.startswith("x"):
            raise PeerError(f"{where}: cannot read {line!r} inside {name}")
        devices.append(_device(fields, where))
    if ports is None:
        raise PeerError(f"{source} holds no subcircuit {name}")
    raise PeerError(f"{source}: the subcircuit {name} at line {start} has no .ends")


def read(root=None, path: Path = NETLIST, name: str = SUBCKT) -> Subcircuit:
    """The peer's subcircuit from the macro's netlist under the kit."""
    source = kit_root(root) / path
    try:
        text = source.read_text(encoding="utf-8")
    except OSError as error:
        raise PeerError(f"cannot read the macro's netlist {source}: {error.strerror or error}") from None
    return parse(text, name, source)


def area_um2(root=None, path: Path = LAYOUT) -> float:
    """The area of the peer's FIXED_BBOX in its .mag file."""
    source = kit_root(root) / path
    try:
        text = source.read_text(encoding="utf-8")
    except OSError as error:
        raise PeerError(f"cannot read the bitcell's layout {source}: {error.strerror or error}") from None
    scale = re.findall(r"^magscale (\d+) (\d+)\s*$", text, re.M)
    box = re.findall(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", text, re.M)
    if len(scale) != 1 or len(box) != 1:
        raise PeerError(f"{source} must give one magscale line and one FIXED_BBOX, and gives "
                        f"{len(scale)} and {len(box)}")
    unit = LAMBDA_UM * int(scale[0][0]) / int(scale[0][1])
    left, bottom, right, top = (int(value) for value in box[0])
    if right <= left or top <= bottom:
        raise PeerError(f"{source}: the FIXED_BBOX {' '.join(box[0])} is empty")
    return (right - left) * unit * (top - bottom) * unit


# rendering

def _net(net: str) -> str:
    if net in PORTS:
        return PORTS[net]
    if net in STORAGE:
        return STORAGE[net]
    return f"peer_{net}"


def cell(subcircuit: Subcircuit) -> str:
    """The peer as a subcircuit with our cell's name and ports, so that our benches take it unchanged."""
    missing = [port for port in PORTS if port not in subcircuit.ports]
    if missing or len(subcircuit.ports) != len(PORTS):
        raise PeerError(f"{subcircuit.source}: the ports of {subcircuit.name} are {' '.join(subcircuit.ports)}, "
                        f"not {' '.join(PORTS)}")
    nets = {net for device in subcircuit.devices for net in device.nets}
    missing = [node for node in STORAGE if node not in nets]
    if missing:
        raise PeerError(f"{subcircuit.source}: {subcircuit.name} has no storage node {missing[0]}")

    lines = [
        f"* {subcircuit.name}, read from {subcircuit.source} at run time and rendered by aucell.peer",
        f"* as {netlist.CELL}, with its second port idle: WL1 low, BL1 and BR1 at VDD",
        f".global {IDLE_NET}",
        f"{IDLE_SOURCE.capitalize()} {IDLE_NET} 0 {{vdd}}",
        f".subckt {netlist.CELL} {' '.join(netlist.CELL_PORTS)}",
    ]
    for device in subcircuit.devices:
        nets = " ".join(_net(net) for net in device.nets)
        lines.append(f"{device.name} {nets} {device.model} w={device.width:g} l={device.length:g}")
    lines.append(f".ends {netlist.CELL}")
    return "\n".join(lines) + "\n"


def schematics(subcircuit: Subcircuit, sizing: Sizing) -> str:
    """The peer with our driver and column circuit, whose sizes the batch decks set as parameters."""
    return netlist.parameterised([sizing], cell(subcircuit))


# benches

def _step(corner: Corner, cell_name: str, step: str, error: Exception) -> PeerError:
    return PeerError(f"{corner.name}, {cell_name}, {step}: {error}")


def _state(corner: Corner, cell_name: str, step: str, state: float) -> None:
    if state < 500 * corner.vdd:
        raise PeerError(f"{corner.name}, {cell_name}, {step}: the cell holds no state "
                        f"(state_mv = {state:.1f} mV, below VDD/2)")


def measure(corner: Corner, sizing: Sizing, folder, cell_schematics: str | None = None,
            cell_name: str = "ours") -> dict:
    """Every figure of one cell at one corner, each bench in a run folder of its own.

    cell_schematics replaces our cell's schematic, as schematics() gives it for the peer. The
    record names the figures that are lower bounds, and those that the curves did not give with
    the reason.
    """
    folder = Path(folder)
    figures, bounds, unfound = {}, [], {}

    run = folder / "butterfly"
    try:
        ((printed,),) = butterfly.records(corner, [sizing], run, schematics=cell_schematics)
    except spice.SpiceError as error:
        raise _step(corner, cell_name, "butterfly bench", error) from error
    _state(corner, cell_name, "butterfly bench", printed["state_mv"])
    if "v_wl_mv" not in printed:
        raise _step(corner, cell_name, "butterfly bench", "the deck printed no v_wl_mv")
    figures["v_wl_mv"] = printed["v_wl_mv"]

    # A write so strong that the old state keeps no neck inside the sweep has no WNM to give.
    for name, pair, margin in (("hold_snm_mv", "hold", snm.snm), ("read_snm_assist_mv", "read", snm.snm),
                               ("wnm_mv", "write", snm.wnm)):
        try:
            figures[name] = 1000 * snm.pair_margin(margin, butterfly.curve_stem(run, 0, pair), corner.vdd)
        except snm.NoNeck as error:
            unfound[name] = str(error)
        except snm.CurveError as error:
            raise _step(corner, cell_name, f"butterfly bench, {pair} curves", error) from error

    try:
        margin, middle = sweep.wordline(corner, (corner.vdd,), sizing, folder / "wordline", schematics=cell_schematics)[0]
    except (spice.SpiceError, snm.CurveError) as error:
        raise _step(corner, cell_name, "read at full word line", error) from error
    figures["read_snm_full_mv"] = 1000 * margin
    figures["middle_full"] = middle

    run = folder / "write"
    (sweeps,) = write.candidate_folders(run, 1)
    try:
        ((record,),) = spice.batch("write", corner, [sizing], run, ("state_mv",), schematics=cell_schematics)
        _state(corner, cell_name, "write bench", record["state_mv"])
        figures["write_trip_mv"] = write.figures(sweeps)["write_trip_mv"]
    except (spice.SpiceError, snm.CurveError) as error:
        raise _step(corner, cell_name, "write bench", error) from error

    other = [IDLE_SOURCE] if cell_schematics else []
    try:
        ((record,),) = spice.batch("leakage", corner, [sizing], folder / "leakage", ("state_mv",),
                                 schematics=cell_schematics, other_supplies=other)
    except spice.SpiceError as error:
        raise _step(corner, cell_name, "leakage bench", error) from error
    _state(corner, cell_name, "leakage bench", record["state_mv"])
    if "hold_leak_pa" not in record:
        raise _step(corner, cell_name, "leakage bench", "the deck printed no hold_leak_pa")
    figures["hold_leak_pa"] = record["hold_leak_pa"]

    for name, full in (("srrv_full_mv", True), ("srrv_assist_mv", False)):
        step = "SRRV at full word line" if full else "SRRV at our V_WL"
        try:
            value, bound = bench_steps.srrv(corner, sizing, folder / ("srrv_full" if full else "srrv_assist"), full,
                                            schematics=cell_schematics, **SRRV_SETTINGS)
        except (RuntimeError, ValueError, OSError) as error:
            raise _step(corner, cell_name, step, error) from error
        figures[name] = value
        if bound:
            bounds.append(name)

    try:
        figures["qcrit_e_fc"], figures["qcrit_h_fc"] = bench_steps.critical_charges(corner, sizing, folder / "qcrit",
                                                                                    schematics=cell_schematics)
    except (RuntimeError, ValueError, OSError) as error:
        raise _step(corner, cell_name, "qcrit bench", error) from error

    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise PeerError(f"{corner.name}, {cell_name}: the figure {name} = {value!r} is not a number")
    return {"cell": cell_name, "corner": corner.name, "figures": figures, "bounds": bounds, "unfound": unfound}


@dataclass
class Comparison:
    subcircuit: str
    source: str
    models: list[str]
    devices: int
    peer_area_um2: float
    our_area_um2: float
    records: list[dict]

    def record(self, cell_name: str, corner: str) -> dict:
        for record in self.records:
            if record["cell"] == cell_name and record["corner"] == corner:
                return record
        raise PeerError(f"no record of {cell_name} at {corner}")

    def figure(self, cell_name: str, corner: str, name: str) -> float | None:
        """A figure of a cell at a corner, or None where its curves did not give it."""
        record = self.record(cell_name, corner)
        if name in record.get("unfound", {}):
            return None
        try:
            return record["figures"][name]
        except KeyError:
            raise PeerError(f"the record of {cell_name} at {corner} holds no {name}") from None

    def corners(self) -> list[str]:
        return list(dict.fromkeys(record["corner"] for record in self.records))


def compare(corners: list[Corner], sizing: Sizing, out=OUT, workers: int = spice.WORKERS, root=None,
            progress=None) -> Comparison:
    """Both cells at every corner, one ngspice thread a cell and corner."""
    subcircuit = read(root)
    peer_schematics = schematics(subcircuit, sizing)
    peer_area = area_um2(root)
    spice.check_ngspice()
    out = Path(out)

    def one(corner: Corner, cell_name: str) -> dict:
        record = measure(corner, sizing, out / cell_name / corner.name,
                         peer_schematics if cell_name == "peer" else None, cell_name)
        if progress:
            progress(f"{corner.name} {cell_name}")
        return record

    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(one, corner, cell_name) for corner in corners for cell_name in CELLS]
        records = [job.result() for job in jobs]
    models = sorted({device.model for device in subcircuit.devices})
    return Comparison(subcircuit.name, str(subcircuit.source), models, len(subcircuit.devices), peer_area,
                      cr.cell_area_um2(sizing), records)


def save(comparison: Comparison, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(comparison), indent=1) + "\n", encoding="utf-8")
    return path


# tables

def worst(comparison: Comparison, cell_name: str, name: str) -> tuple[str, float] | None:
    """The corner of a cell's worst value of a figure, and that value, over the corners that gave
    it, or None where none did. A tie goes to the first corner."""
    least = FIGURES[name][2]
    values = {corner: comparison.figure(cell_name, corner, name) for corner in comparison.corners()}
    values = {corner: value for corner, value in values.items() if value is not None}
    if not values:
        return None
    corner = (min if least else max)(values, key=values.get)
    return corner, values[corner]


def shown(comparison: Comparison, cell_name: str, corner: str, name: str) -> str:
    """A figure as the tables give it: a lower bound with "at least", and one not found as such."""
    value = comparison.figure(cell_name, corner, name)
    if value is None:
        return "not found"
    unit = FIGURES[name][1]
    # leakage to three significant figures, without an exponent
    text = f"{float(f'{value:.3g}'):.12g}" if unit == "pA" else f"{value:.1f}" if unit == "mV" else f"{value:.2f}"
    return f"at least {text}" if name in comparison.record(cell_name, corner)["bounds"] else text


def summary_table(comparison: Comparison) -> str:
    """Each figure of both cells at tt_room and at each cell's worst corner, as an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", f"     - ours at {SUMMARY_CORNER}", f"     - peer at {SUMMARY_CORNER}",
             "     - ours at its worst corner", "     - peer at its worst corner"]
    for name, (label, unit, _) in FIGURES.items():
        cells = [shown(comparison, cell_name, SUMMARY_CORNER, name) for cell_name in CELLS]
        for cell_name in CELLS:
            found = worst(comparison, cell_name, name)
            cells.append(f"{shown(comparison, cell_name, found[0], name)} at {found[0]}" if found else "not found")
        lines.append(f"   * - {label} ({unit})")
        lines += [f"     - {cell}" for cell in cells]
    lines.append("   * - cell area (um2)")
    lines += [f"     - {comparison.our_area_um2:.3f}", f"     - {comparison.peer_area_um2:.3f}", "     -", "     -"]
    return "\n".join(lines) + "\n"


def corner_table(comparison: Comparison, cell_name: str) -> str:
    """Every figure of one cell at every corner, as an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - V_WL (mV)"]
    lines += [f"     - {label} ({unit})" for label, unit, _ in FIGURES.values()]
    for corner in comparison.corners():
        lines.append(f"   * - {corner}")
        lines.append(f"     - {comparison.figure(cell_name, corner, 'v_wl_mv'):.1f}")
        lines += [f"     - {shown(comparison, cell_name, corner, name)}" for name in FIGURES]
    return "\n".join(lines) + "\n"
