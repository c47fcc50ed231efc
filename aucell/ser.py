"""Soft-error rate of the cell against its cell ratio, by Eqs. (1) to (3) of "A 65-nm Reliable 6T
CMOS SRAM Cell with Minimum Size Transistors" with the 65 nm coefficients of its Table I."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from aucell import bench_steps, cr, qcrit, spice
from aucell.corners import Corner
from aucell.sizing import Sizing

COEFFICIENTS = Path(__file__).with_name("ser_coefficients.toml")

CARRIERS = ("electron", "hole")

# The unit that the file must give each coefficient in, and the factor to fC and um. Table I
# prints beta per coulomb, and 1/C is 1e-15 1/fC.
UNITS = {"beta": ("1/C", 1e-15), "a": ("fC", 1.0), "b": ("fC/um", 1.0), "c": ("fC/um", 1.0)}

# tt_room, and sf_cold, where the signed cell has its least Qcrit,e ("Benches", section Critical charge)
CORNERS = ("tt_room", "sf_cold")

CONTEXT = "the reference's 65 nm values, context only"

# The reference finds the SER per bit of its cell of CR = 1 about 30% below that of CR = 2
# (Abstract), and its critical charge 30% higher at CR = 2 than at CR = 1 (Section III.C).
SER_TREND = cr.Trend("ser", "SER", "about -30%", "Abstract, Section III.C", -1, *cr.band(0.30))
QCRIT_TREND = cr.Trend("qcrit", "critical charge", "+30%", "Section III.C", 1, *cr.band(0.30))


class CoefficientError(ValueError):
    pass


class SerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Carrier:
    """The coefficients of one carrier, in fC and um."""

    beta_per_fc: float
    a_fc: float
    b_fc_per_um: float
    c_fc_per_um: float

    def critical_charge_fc(self, wn_um: float, wp_um: float) -> float:
        """Eq. (2) for electrons and Eq. (3) for holes."""
        return self.a_fc + self.b_fc_per_um * wn_um + self.c_fc_per_um * wp_um


@dataclass(frozen=True)
class Coefficients:
    source: str
    electron: Carrier
    hole: Carrier


def _coefficient(path, carrier: str, name: str, entry) -> float:
    where = f"{path}: {carrier}.{name}"
    unit, factor = UNITS[name]
    if entry is None:
        raise CoefficientError(f"{where} is missing")
    if not isinstance(entry, dict):
        raise CoefficientError(f"{where} must be a table with a value and a unit, not {entry!r}")
    if "unit" not in entry:
        raise CoefficientError(f"{where} has no unit; it must be given in {unit}")
    if entry["unit"] != unit:
        raise CoefficientError(f"{where} is given in {entry['unit']!r}; it must be given in {unit}")
    value = entry.get("value")
    if not bench_steps.is_number(value):
        raise CoefficientError(f"{where} has the value {value!r}, which is not a number")
    if value < 0 or (name == "beta" and value == 0):
        raise CoefficientError(f"{where} is {value!r} {unit}; it must be {'positive' if name == 'beta' else 'at least 0'}")
    return value * factor


def load(path=COEFFICIENTS) -> Coefficients:
    """The coefficients of the file in fC and um. A missing, negative or non-numeric coefficient,
    or one without its unit, fails with a message that names it."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CoefficientError(f"{path}: cannot be read: {error}") from None
    source = table.get("source")
    if not isinstance(source, str) or not source.strip():
        raise CoefficientError(f"{path}: source is missing; it names where the coefficients come from")

    carriers = {}
    for carrier in CARRIERS:
        section = table.get(carrier)
        if not isinstance(section, dict):
            raise CoefficientError(f"{path}: the section [{carrier}] is missing")
        unknown = sorted(set(section) - set(UNITS))
        if unknown:
            raise CoefficientError(f"{path}: {carrier}.{unknown[0]} is not a coefficient of Eqs. (1) to (3)")
        values = [_coefficient(path, carrier, name, section.get(name)) for name in UNITS]
        carriers[carrier] = Carrier(*values)
    return Coefficients(source.strip(), carriers["electron"], carriers["hole"])


def rate_um2(area_n_um2: float, area_p_um2: float, qcrit_e_fc: float, qcrit_h_fc: float,
             coefficients: Coefficients) -> float:
    """Eq. (1) over the particle flux, so in um2."""
    for name, value in (("A_diff,n", area_n_um2), ("A_diff,p", area_p_um2), ("Qcrit,e", qcrit_e_fc),
                        ("Qcrit,h", qcrit_h_fc)):
        if not bench_steps.is_number(value) or value < 0:
            raise SerError(f"{name} is {value!r}, not a number of at least 0")
    return (area_n_um2 * math.exp(-coefficients.electron.beta_per_fc * qcrit_e_fc)
            + area_p_um2 * math.exp(-coefficients.hole.beta_per_fc * qcrit_h_fc))


def drain_areas_um2(sizing: Sizing) -> tuple[float, float]:
    """A_diff,n and A_diff,p of the drawn cell with Q at 1: the n drain of Q, whose pull-down is
    off, and the p drain of QB, whose pull-up is off."""
    from aucell.layout import draw_cell

    drawing = draw_cell(sizing)
    return drawing.drain_area_um2("Q", "n"), drawing.drain_area_um2("QB", "p")


@dataclass(frozen=True)
class Point:
    ratio: float
    wn_um: float
    wp_um: float
    area_n_um2: float
    area_p_um2: float
    qcrit_e_fc: float
    qcrit_h_fc: float
    rate_um2: float


def point(ratio: float, sizing: Sizing, qcrit_e_fc: float, qcrit_h_fc: float, coefficients: Coefficients) -> Point:
    area_n, area_p = drain_areas_um2(sizing)
    return Point(ratio, sizing.wn, sizing.wp, area_n, area_p, qcrit_e_fc, qcrit_h_fc,
                 rate_um2(area_n, area_p, qcrit_e_fc, qcrit_h_fc, coefficients))


def model_points(ratios, base: Sizing, coefficients: Coefficients) -> list[Point]:
    """Every point with Qcrit,e and Qcrit,h from Eqs. (2) and (3)."""
    points = []
    for ratio in cr.check_ratios(ratios):
        sizing = cr.ratio_sizing(base, ratio)
        points.append(point(ratio, sizing, coefficients.electron.critical_charge_fc(sizing.wn, sizing.wp),
                            coefficients.hole.critical_charge_fc(sizing.wn, sizing.wp), coefficients))
    return points


def measured_charges(corner: Corner, ratio: float, sizing: Sizing, folder) -> tuple[float, float]:
    """Qcrit,e and Qcrit,h in fC from the qcrit bench's bisection on the batch form of its template."""
    try:
        return bench_steps.critical_charges(corner, sizing, folder)
    except (qcrit.ChargeError, spice.SpiceError) as error:
        raise SerError(f"{corner.name}, CR = {ratio:.2f}, qcrit bench: {error}") from error


def measure(corners: list[Corner], ratios, base: Sizing, coefficients: Coefficients, folder,
            workers: int = spice.WORKERS, progress=None) -> dict[str, list[Point]]:
    """Every point at every corner with the critical charges of the qcrit bench, one run folder
    and one ngspice run at a time a job. A job that fails stops the run."""
    ratios = cr.check_ratios(ratios)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SerError(f"the corners {', '.join(names)} name one twice")
    folder = Path(folder)
    sizings = {ratio: cr.ratio_sizing(base, ratio) for ratio in ratios}

    charges = {}
    with ThreadPoolExecutor(workers) as pool:
        jobs = {pool.submit(measured_charges, corner, ratio, sizings[ratio],
                            folder / corner.name / cr.point_name(ratio)): (corner.name, ratio)
                for corner in corners for ratio in ratios}
        try:
            for job in as_completed(jobs):
                charges[jobs[job]] = job.result()
                if progress:
                    name, ratio = jobs[job]
                    progress(f"{name}, CR = {ratio:.2f} done, {len(charges)} of {len(jobs)}")
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return {corner.name: [point(ratio, sizings[ratio], *charges[corner.name, ratio], coefficients)
                          for ratio in ratios] for corner in corners}


# beside the reference

def at(points: list[Point], ratio: float) -> Point:
    (found,) = [entry for entry in points if entry.ratio == ratio]
    return found


def course(values) -> str:
    """How a series runs over rising CR: rises or falls at every step, or turns."""
    steps = [after - before for before, after in zip(values, values[1:])]
    if all(step > 0 for step in steps):
        return "rises"
    if all(step < 0 for step in steps):
        return "falls"
    return "turns"


@dataclass(frozen=True)
class Line:
    figure: str
    minimum: float
    conventional: float
    change: float
    reference: str
    verdict: str
    course: str


def beside_reference(points: list[Point]) -> list[Line]:
    """SER at CR = 1 against CR = 2, and each critical charge at CR = 2 against CR = 1, with their
    verdicts beside the reference and their course over CR beside its Fig. 9."""
    minimum, conventional = at(points, cr.MINIMUM_RATIO), at(points, cr.CONVENTIONAL_RATIO)
    fall = cr.change(minimum.rate_um2, conventional.rate_um2)
    found = [Line("SER, CR = 1 against CR = 2", minimum.rate_um2, conventional.rate_um2, fall,
                  f"{SER_TREND.reference} ({SER_TREND.source})", cr.verdict(SER_TREND.direction * fall, SER_TREND),
                  course([entry.rate_um2 for entry in points]))]

    # The reference gives the critical charge of CR = 2 against that of CR = 1, the other way round.
    for name, attribute in (("Qcrit,e", "qcrit_e_fc"), ("Qcrit,h", "qcrit_h_fc")):
        low, high = getattr(minimum, attribute), getattr(conventional, attribute)
        rise = cr.change(high, low)
        found.append(Line(f"{name}, CR = 2 against CR = 1", low, high, rise,
                          f"{QCRIT_TREND.reference} ({QCRIT_TREND.source})",
                          cr.verdict(QCRIT_TREND.direction * rise, QCRIT_TREND),
                          course([getattr(entry, attribute) for entry in points])))
    return found


# tables

def model_table(points: list[Point], coefficients: Coefficients) -> str:
    first = at(points, cr.MINIMUM_RATIO).rate_um2
    rows = [f"Qcrit and SER by Eqs. (1) to (3) with Table I, {CONTEXT}",
            f"coefficients from {coefficients.source}",
            f"{'CR':>5}{'wn':>7}{'A_diff,n':>10}{'A_diff,p':>10}{'Qcrit,e':>9}{'Qcrit,h':>9}{'SER/flux':>11}"
            f"{'to CR = 1':>11}",
            f"{'':>5}{'um':>7}{'um2':>10}{'um2':>10}{'fC':>9}{'fC':>9}{'um2':>11}"]
    for entry in points:
        rows.append(f"{entry.ratio:>5.2f}{entry.wn_um:>7.3f}{entry.area_n_um2:>10.5f}"
                    f"{entry.area_p_um2:>10.5f}{entry.qcrit_e_fc:>9.3f}{entry.qcrit_h_fc:>9.3f}"
                    f"{entry.rate_um2:>11.3e}{entry.rate_um2 / first:>11.3f}")
    rows.append("A_diff,n is the n drain of Q, A_diff,p the p drain of QB, with Q at 1, from the drawn cell")
    return "\n".join(rows)


def measured_table(corner: str, points: list[Point]) -> str:
    first = at(points, cr.MINIMUM_RATIO).rate_um2
    rows = [f"sky130 estimate at {corner}, a 65 nm collection model applied to sky130 charges",
            "Qcrit,e and Qcrit,h from the qcrit bench on the schematic, in Eq. (1) with the drawn drain areas",
            f"and the beta of each carrier from Table I, {CONTEXT}",
            f"{'CR':>5}{'Qcrit,e':>9}{'Qcrit,h':>9}{'SER/flux':>11}{'to CR = 1':>11}",
            f"{'':>5}{'fC':>9}{'fC':>9}{'um2':>11}"]
    for entry in points:
        rows.append(f"{entry.ratio:>5.2f}{entry.qcrit_e_fc:>9.3f}{entry.qcrit_h_fc:>9.3f}{entry.rate_um2:>11.3e}"
                    f"{entry.rate_um2 / first:>11.3f}")
    return "\n".join(rows)


def summary_table(series: dict[str, list[Point]]) -> str:
    """Each series beside the reference's figures at CR = 1 and 2 and its Fig. 9, where SER and
    Qcrit both rise with CR."""
    rows = ["beside the reference's 65 nm figures, context only. In its Fig. 9 SER and Qcrit both rise with CR.",
            f"{'series':<16}{'figure':<31}{'CR = 1':>10}{'CR = 2':>10}{'change':>9}  {'reference':<39}"
            f"{'verdict':<11}{'over CR'}"]
    for name, points in series.items():
        for line in beside_reference(points):
            style = ".3e" if line.figure.startswith("SER") else ".3f"
            rows.append(f"{name:<16}{line.figure:<31}{line.minimum:>10{style}}{line.conventional:>10{style}}"
                        f"{100 * line.change:>+8.1f}%  {line.reference:<39}{line.verdict:<11}{line.course}")
    rows.append("SER is Eq. (1) over the flux, in um2, and each Qcrit is in fC")
    return "\n".join(rows)


def worst_line(measured: dict[str, list[Point]]) -> str:
    """The corner of the largest SER at each CR, among the corners run."""
    ratios = [entry.ratio for entry in next(iter(measured.values()))]
    worst = [cr.worst({name: at(points, ratio).rate_um2 for name, points in measured.items()}, least=False)
             for ratio in ratios]
    if len(set(worst)) == 1:
        return f"The largest SER of the corners run is at {worst[0]} at every CR."
    return "The largest SER of the corners run is at " + ", ".join(
        f"{name} at CR = {ratio:.2f}" for ratio, name in zip(ratios, worst)) + "."
