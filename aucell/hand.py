"""Hand models of the cell: the inverter trip point, V_READ and the subthreshold leakage of Eq. (4)
of the reference, with their parameters fitted from operating points of single devices."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from aucell import spice
from aucell.corners import Corner
from aucell.sizing import Sizing

BOLTZMANN_EV = 8.617333262e-5

# Bias grid of the fits. The strong-inversion points start at 0.5 V, about 0.2 V under the
# narrow nfet's threshold. The leakage points stay between 0.1 and 0.15 V, where the pfet's
# slope is still straight; above that it bends towards moderate inversion.
STRONG_GATES = tuple(round(0.5 + 0.1 * step, 3) for step in range(14))
SUBTHRESHOLD_GATES = (0.1, 0.125, 0.15)
DRAINS = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8)
SOURCES = (0.0, 0.2, 0.4)

# Roles of the cell's devices, as the devices deck names them
ROLES = ("pd", "pg", "pu")
OFF_DEVICES = {"pd": "leak_pd", "pu": "leak_pu", "pg": "leak_pg"}
HAND_FIGURES = ("trip", "read_level", "read_state_mv", "hold_state_mv", *OFF_DEVICES.values())
TRIP_STEP = "1m"


class HandError(ValueError):
    pass


def thermal_voltage(temperature: float) -> float:
    return BOLTZMANN_EV * (temperature + 273.15)


@dataclass(frozen=True)
class Device:
    """Alpha-power law with an overdrive that runs smoothly into weak inversion.

    The threshold rises with the source above the body and falls with the drain (DIBL). The
    saturation knee is saturation * overdrive ** (alpha / 2), and below it the current follows
    the parabola of Sakurai and Newton.
    """

    threshold: float
    body: float
    dibl: float
    current: float
    alpha: float
    saturation: float
    slope: float
    mobility: float
    temperature: float

    def drain_current(self, vgs, vds, vsb=0.0):
        thermal = thermal_voltage(self.temperature)
        smoothing = 2 * self.slope * thermal
        effective = vgs - self.threshold - self.body * vsb + self.dibl * vds
        overdrive = smoothing * np.logaddexp(0.0, effective / smoothing)
        knee = self.saturation * overdrive ** (self.alpha / 2) + 2 * thermal
        fraction = np.minimum(vds / knee, 1.0)
        saturated = self.current * overdrive ** self.alpha / (1 + self.mobility * overdrive)
        return saturated * (2 - fraction) * fraction


@dataclass(frozen=True)
class Leakage:
    """Eq. (4) of the reference, with I0 standing for (W/L) mu V_th C_sth.

    The sign of eta is the reference's, so a drain that lowers the barrier gives eta < 0.
    """

    current: float
    slope: float
    eta: float
    threshold: float
    temperature: float

    def drain_current(self, vgs, vds):
        thermal = thermal_voltage(self.temperature)
        exponent = (vgs - self.threshold - self.eta * vds) / (self.slope * thermal)
        return self.current * np.exp(exponent) * (1 - np.exp(-vds / thermal))


def _arrays(*columns):
    try:
        arrays = [np.asarray(column, dtype=float) for column in columns]
    except (TypeError, ValueError) as error:
        raise HandError(f"the operating points are not numbers: {error}") from None
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise HandError("the operating points' columns differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise HandError("an operating point is not finite")
    if np.any(arrays[-1] <= 0):
        raise HandError("a drain current is zero or flows backwards")
    return arrays


def fit_device(vgs, vds, vsb, current, temperature: float) -> Device:
    """The strong-inversion model fitted to drain currents, each point weighted by its relative error."""
    vgs, vds, vsb, current = _arrays(vgs, vds, vsb, current)
    if len(current) < 2 * len(Device.__dataclass_fields__):
        raise HandError(f"{len(current)} operating points are too few for the strong-inversion fit")

    def model(values):
        return Device(*values, temperature).drain_current(vgs, vds, vsb)

    start = (0.5, 0.1, 0.05, current.max(), 1.3, 0.7, 1.4, 0.1)
    lower = (0.0, 0.0, 0.0, 1e-12, 0.5, 0.05, 1.0, 0.0)
    upper = (1.5, 1.0, 0.5, 1.0, 3.0, 5.0, 3.0, 10.0)
    result = least_squares(lambda values: np.log(model(values) / current), start, bounds=(lower, upper),
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise HandError(f"the strong-inversion fit did not converge: {result.message}")
    return Device(*result.x, temperature)


def fit_leakage(vgs, vds, current, threshold: float, temperature: float) -> Leakage:
    """Eq. (4) fitted to subthreshold currents. Its logarithm is linear in ln I0, 1/n and eta/n."""
    vgs, vds, current = _arrays(vgs, vds, current)
    if len(current) < 6:
        raise HandError(f"{len(current)} subthreshold points are too few for the fit of Eq. (4)")
    thermal = thermal_voltage(temperature)
    target = np.log(current) - np.log(1 - np.exp(-vds / thermal))
    columns = np.column_stack([np.ones_like(vgs), (vgs - threshold) / thermal, -vds / thermal])
    (intercept, inverse_slope, eta_over_slope), _, rank, _ = np.linalg.lstsq(columns, target, rcond=None)
    if rank < 3 or inverse_slope <= 0:
        raise HandError("the subthreshold points do not fix the slope and eta of Eq. (4)")
    return Leakage(math.exp(intercept), 1 / inverse_slope, eta_over_slope / inverse_slope, threshold, temperature)


def trip_point(pull_down: Device, pull_up: Device, vdd: float) -> float:
    """The input level at which the inverter's output equals its input."""
    def balance(level):
        return pull_down.drain_current(level, level) - pull_up.drain_current(vdd - level, vdd - level)

    return brentq(balance, 0.0, vdd, xtol=1e-7)


def read_level(access: Device, pull_down: Device, vdd: float, wordline: float | None = None) -> float:
    """V_READ: the level of the node storing 0 when the access device, its bit line at VDD, reads
    against the pull-down, whose gate the other node holds at VDD."""
    wordline = vdd if wordline is None else wordline

    def balance(level):
        return access.drain_current(wordline - level, vdd - level, level) - pull_down.drain_current(vdd, level)

    return brentq(balance, 0.0, min(wordline, vdd), xtol=1e-7)


def _shape(time: float, rise: float, fall: float) -> float:
    return math.exp(-time / fall) - math.exp(-time / rise)


def _peak_time(rise: float, fall: float) -> float:
    return math.log(fall / rise) * rise * fall / (fall - rise)


def pulse_peak(rise: float, fall: float) -> float:
    """The peak of the double exponential exp(-t/fall) - exp(-t/rise), as a fraction of its amplitude."""
    return _shape(_peak_time(rise, fall), rise, fall)


def critical_charge(capacitance: float, swing: float, restoring: float, rise: float, fall: float) -> float:
    """The charge of a double-exponential pulse that takes a node through a swing against a
    constant restoring current.

    The node flips once the charge that the pulse delivers beyond the restoring current reaches
    capacitance * swing. The pulse's charge is its amplitude times (fall - rise).
    """
    if min(capacitance, swing, restoring) <= 0 or not 0 < rise < fall:
        raise HandError("the critical charge needs a positive capacitance, swing and current, and rise < fall")
    peak = _peak_time(rise, fall)

    def delivered(time):
        return rise * math.exp(-time / rise) - fall * math.exp(-time / fall)

    def excess(amplitude):
        # The pulse exceeds the restoring current between two crossings either side of its peak.
        def above(time):
            return _shape(time, rise, fall) - restoring / amplitude

        late = 2 * peak
        while above(late) > 0:
            late *= 2
        start = brentq(above, 0.0, peak, xtol=1e-18)
        end = brentq(above, peak, late, xtol=1e-18)
        return amplitude * (delivered(end) - delivered(start)) - restoring * (end - start) - capacitance * swing

    lowest = restoring / pulse_peak(rise, fall) * (1 + 1e-9)
    highest = 2 * lowest
    while excess(highest) < 0:
        highest *= 2
    return brentq(excess, lowest, highest, xtol=lowest * 1e-9) * (fall - rise)


def deviation(hand: float, simulated: float) -> float:
    """The hand figure's distance from the simulated one, as a fraction of the simulated one."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated == 0:
        raise HandError(f"cannot compare the hand figure {hand!r} with the simulated {simulated!r}")
    return abs(hand - simulated) / abs(simulated)


def agrees(hand: float, simulated: float, tolerance: float) -> bool:
    return deviation(hand, simulated) <= tolerance


def biases(vdd: float) -> list[tuple[float, float, float]]:
    """(vgs, vds, vsb) of every point of the devices deck, with no node above VDD."""
    def inside(*levels):
        return all(level <= vdd + 1e-9 for level in levels)

    strong = [(gate, drain, source) for source in SOURCES for gate in STRONG_GATES for drain in DRAINS
              if inside(gate + source, drain + source)]
    weak = [(gate, drain, 0.0) for gate in SUBTHRESHOLD_GATES for drain in DRAINS if inside(drain)]
    return strong + weak


@dataclass(frozen=True)
class Characterisation:
    corner: Corner
    devices: dict[str, Device]
    leakages: dict[str, Leakage]
    simulated: dict[str, float]

    @property
    def trip(self) -> float:
        return trip_point(self.devices["pd"], self.devices["pu"], self.corner.vdd)

    @property
    def read(self) -> float:
        return read_level(self.devices["pg"], self.devices["pd"], self.corner.vdd)

    def leakage(self, role: str) -> float:
        """The off current at V_GS = 0 and V_DS = VDD, as the device sits in a cell in hold."""
        return float(self.leakages[role].drain_current(0.0, self.corner.vdd))


def fit_corner(corner: Corner, records: list[dict[str, float]]) -> tuple[dict[str, Device], dict[str, Leakage]]:
    table = {key: np.array([record[key] for record in records]) for key in ("vgs", "vds", "vsb", *ROLES)}
    strong = table["vgs"] >= min(STRONG_GATES) - 1e-9
    weak = (table["vgs"] <= max(SUBTHRESHOLD_GATES) + 1e-9) & (table["vsb"] == 0)

    devices, leakages = {}, {}
    for role in ROLES:
        try:
            devices[role] = fit_device(table["vgs"][strong], table["vds"][strong], table["vsb"][strong],
                                       table[role][strong], corner.temperature)
            leakages[role] = fit_leakage(table["vgs"][weak], table["vds"][weak], table[role][weak],
                                         devices[role].threshold, corner.temperature)
        except HandError as error:
            raise HandError(f"{corner.name}, {role}: {error}") from None
    return devices, leakages


def characterise(corners: list[Corner], sizing: Sizing, folder, workers: int = spice.WORKERS,
                 progress=None) -> list[Characterisation]:
    """Fit the models at every corner from the devices deck, and run the circuits they are compared with.

    progress, if given, is called with one line as each corner's run finishes.
    """
    folder = Path(folder)
    supplies = {corner.vdd for corner in corners}
    if len(supplies) != 1:
        raise HandError("one devices deck serves one supply, and the corners differ in VDD")
    grid = biases(supplies.pop())
    def finished(deck):
        done = []

        def report(corner):
            done.append(corner)
            if progress:
                progress(f"{deck} deck at {corner} done, {len(done)} of {len(corners)} corners")
        return report

    points = spice.batch_corners("devices", corners, [sizing], folder / "devices", ("vgs", "vds", "vsb", *ROLES),
                                 points=len(grid), workers=workers, progress=finished("devices"), biases=grid)
    circuits = spice.batch_corners("hand", corners, [sizing], folder / "hand", HAND_FIGURES,
                                   workers=workers, progress=finished("hand"), step=TRIP_STEP)

    results = []
    for corner in corners:
        simulated = circuits[corner.name][0][0]
        for state in ("read_state_mv", "hold_state_mv"):
            if simulated[state] < 500 * corner.vdd:
                raise HandError(f"{corner.name}: the cell loses its state in the compared circuits "
                                f"({state} = {simulated[state]:.0f} mV)")
        devices, leakages = fit_corner(corner, points[corner.name][0])
        results.append(Characterisation(corner, devices, leakages, simulated))
    return results


def tables(results: list[Characterisation]) -> str:
    """The fitted parameters, and each hand figure beside its simulation."""
    lines = ["Fitted parameters", ""]
    # Alpha, n and n sub are pure numbers. The knee's factor carries V^(1 - alpha/2).
    lines.append(f"{'corner':<9}{'device':<8}{'Vt':>8}{'body':>7}{'DIBL':>7}{'beta':>11}{'alpha':>7}"
                 f"{'knee':>11}{'n':>6}{'theta':>7}{'I0':>11}{'n sub':>7}{'eta':>8}")
    lines.append(f"{'':<17}{'V':>8}{'V/V':>7}{'V/V':>7}{'uA/V^a':>11}{'1':>7}"
                 f"{'V^(1-a/2)':>11}{'1':>6}{'1/V':>7}{'A':>11}{'1':>7}{'V/V':>8}")
    for result in results:
        for role in ROLES:
            device, leakage = result.devices[role], result.leakages[role]
            lines.append(f"{result.corner.name:<9}{role.upper():<8}{device.threshold:>8.3f}{device.body:>7.3f}"
                         f"{device.dibl:>7.3f}{1e6 * device.current:>11.1f}{device.alpha:>7.3f}{device.saturation:>11.3f}"
                         f"{device.slope:>6.2f}{device.mobility:>7.3f}{leakage.current:>11.3e}{leakage.slope:>7.3f}"
                         f"{leakage.eta:>8.4f}")

    lines += ["", "Trip point and V_READ in mV, hand model beside ngspice", ""]
    lines.append(f"{'corner':<9}{'trip':>7}{'.dc':>7}{'diff':>7}{'V_READ':>8}{'.op':>7}{'diff':>7}{'margin':>8}")
    for result in results:
        trip, read = result.trip, result.read
        simulated_trip, simulated_read = result.simulated["trip"], result.simulated["read_level"]
        lines.append(f"{result.corner.name:<9}{1000 * trip:>7.1f}{1000 * simulated_trip:>7.1f}"
                     f"{100 * (trip - simulated_trip) / simulated_trip:>6.1f}%"
                     f"{1000 * read:>8.1f}{1000 * simulated_read:>7.1f}"
                     f"{100 * (read - simulated_read) / simulated_read:>6.1f}%{1000 * (trip - read):>8.1f}")

    lines += ["", "Off currents of a cell in hold in A, Eq. (4) beside ngspice", ""]
    lines.append(f"{'corner':<9}" + "".join(f"{role.upper() + ' hand':>11}{'.op':>11}{'diff':>7}" for role in ROLES))
    for result in results:
        row = f"{result.corner.name:<9}"
        for role in ROLES:
            estimate, simulated = result.leakage(role), result.simulated[OFF_DEVICES[role]]
            row += f"{estimate:>11.3e}{simulated:>11.3e}{100 * (estimate - simulated) / simulated:>6.0f}%"
        lines.append(row)
    return "\n".join(lines)
