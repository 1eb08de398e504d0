# Gain cell element fit and per-width laws

from dataclasses import dataclass

import numpy
import skrf
from scipy.optimize import nnls

from .smallsignal import CellParameters

PORT_IMPEDANCE = 50.0
FINGER_TOLERANCE = 1e-6

# The kit's rfmode=1 model takes another effective length below three fingers, so the laws stop there
FINGERS_MIN = 3

# Reverse capacitance, in parts of Cgs, below which a two-port counts as unilateral
REVERSE_MIN = 1e-6

# Pole of the transconductance when its magnitude shows none in the band (rad/s)
POLE_MAX = 2 * numpy.pi * 4e12

# Basis of each law, in um: W is the common-source width and F its finger width
BASES = {
    "extensive": ("W", "W/F", "1"),
    "intensive": ("1", "1/F", "W"),
    "gate": ("1", "W", "1/W", "F/W", "F^2/W"),
}
LAWS = {"rg": "gate", "cgs": "extensive", "gds": "extensive", "cds": "extensive", "gm": "extensive",
        "tau": "intensive", "inverse_pole": "intensive", "cgd": "extensive"}


class FitError(ValueError):
    """Data from which a cell cannot be fitted, or a geometry outside the fitted laws."""


@dataclass(frozen=True)
class GateNetwork:
    """Coupling capacitor (F), its bottom plate (F) and the bias resistor (ohm) of one cell."""

    coupling: float
    bottom_plate: float
    bias_resistance: float


def s_to_y(s, impedance=PORT_IMPEDANCE):
    return skrf.network.s2y(numpy.asarray(s, dtype=complex), impedance)


def y_to_s(y, impedance=PORT_IMPEDANCE):
    return skrf.network.y2s(numpy.asarray(y, dtype=complex), impedance)


def deembed(frequency, y, network):
    """Y matrix from the common-source gate node to port D, with the gate network taken off port G."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)

    # Remove the bottom plate in shunt, the coupling capacitor in series, then the bias resistor in shunt
    outer = numpy.array(y, dtype=complex)
    outer[:, 0, 0] -= 1j * omega * network.bottom_plate
    impedance = numpy.linalg.inv(outer)
    impedance[:, 0, 0] -= 1 / (1j * omega * network.coupling)
    inner = numpy.linalg.inv(impedance)
    inner[:, 0, 0] -= 1 / network.bias_resistance
    return inner


def readings(frequency, s, network, impedance=PORT_IMPEDANCE):
    """Angular frequencies, branches and the element values read from them at every frequency.

    The branches are the reverse, forward and output admittances at port D and the gate node, and the
    impedance of the gate branch (Rg in series with Cgs)."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    y = deembed(frequency, s_to_y(s, impedance), network)
    if not numpy.all(numpy.isfinite(y)):
        raise FitError("the de-embedded admittances are not finite")
    branches = {"reverse": -y[:, 0, 1], "gate": 1 / (y[:, 0, 0] + y[:, 0, 1]), "output": y[:, 1, 1] + y[:, 0, 1],
                "forward": y[:, 1, 0] - y[:, 0, 1]}
    with numpy.errstate(divide="ignore"):
        values = {"rg": branches["gate"].real, "cgs": -1 / (omega * branches["gate"].imag),
                  "rds": 1 / branches["output"].real, "cds": branches["output"].imag / omega,
                  "cgd": branches["reverse"].imag / omega}
    return omega, branches, values


def fit_cell(frequency, s, network, impedance=PORT_IMPEDANCE):
    """Fit the elements of CellParameters to one cell's S-parameters.

    Each element is read from the de-embedded admittances at every frequency and averaged over the
    grid, so a two-port built by smallsignal.two_port gives back its own elements."""
    omega, branches, _ = readings(frequency, s, network, impedance)

    # Average each branch over the grid
    cgd = numpy.mean(branches["reverse"].imag / omega)
    rg = numpy.mean(branches["gate"].real)
    inverse_cgs = numpy.mean(-omega * branches["gate"].imag)
    conductance = numpy.mean(branches["output"].real)
    cds = numpy.mean(branches["output"].imag / omega)
    for name, value in (("reverse capacitance", cgd), ("gate capacitance", inverse_cgs),
                        ("output conductance", conductance), ("output capacitance", cds)):
        if not value > 0:
            raise FitError(f"the fitted {name} is {value:.4g}; it must be positive")
    cgs = 1 / inverse_cgs
    if cgd < REVERSE_MIN * cgs:
        raise FitError(f"the fitted reverse capacitance is {cgd:.3g} F against {cgs:.3g} F of Cgs; without reverse "
                       f"transmission K and MAG are not finite")

    # Take the gate branch off the transconductance
    transfer = branches["forward"] * (1 + 1j * omega * rg * cgs)

    # Fit 1 / |gm|^2 = (1 + (w / pole)^2) / gm^2 on a scaled frequency axis
    scale = omega[-1]
    rows = numpy.vstack([numpy.ones_like(omega), (omega / scale) ** 2]).T
    (intercept, slope), *_ = numpy.linalg.lstsq(rows, 1 / numpy.abs(transfer) ** 2, rcond=None)
    if not intercept > 0:
        raise FitError(f"the transconductance fit gives 1/gm^2 = {intercept:.4g}; it must be positive")
    gm = 1 / numpy.sqrt(intercept)
    pole = min(scale * numpy.sqrt(intercept / slope), POLE_MAX) if slope > 0 else POLE_MAX

    # Fit the delay to what the pole leaves of the phase
    phase = numpy.unwrap(numpy.angle(transfer)) + numpy.arctan(omega / pole)
    tau = -numpy.sum(phase * omega) / numpy.sum(omega ** 2)

    return CellParameters(rg=float(rg), cgs=float(cgs), rds=float(1 / conductance), cds=float(cds),
                          gm=float(gm), tau=float(tau), pole=float(pole), cgd=float(cgd))


# Per-width laws

def basis(kind, width, finger):
    values = {"1": 1.0, "W": width, "W/F": width / finger, "1/F": 1 / finger, "1/W": 1 / width,
              "F/W": finger / width, "F^2/W": finger ** 2 / width}
    return numpy.array([values[name] for name in BASES[kind]])


def element(parameters, name):
    """One fitted quantity of a cell, in the units of its law (ohm, F, S, s, s/rad)."""
    if name == "gds":
        return 1 / parameters.rds
    if name == "inverse_pole":
        return 1 / parameters.pole
    return getattr(parameters, name)


@dataclass(frozen=True)
class Law:
    """A quantity as a sum of basis terms of the common-source width and finger width (um)."""

    name: str
    kind: str
    coefficients: tuple

    def __call__(self, width, finger):
        return float(basis(self.kind, width, finger) @ numpy.array(self.coefficients))

    def terms(self):
        return dict(zip(BASES[self.kind], self.coefficients))


def fit_law(name, geometries, values):
    """Fit one law to values at (width, finger) geometries, by relative error.

    Rg is fitted with every part at zero or above, because each part is a resistance of its own.
    The delay is fitted by absolute error, because it can be close to zero."""
    kind = LAWS[name]
    rows = numpy.array([basis(kind, width, finger) for width, finger in geometries])
    values = numpy.asarray(values, dtype=float)
    if len(values) < rows.shape[1]:
        raise FitError(f"{name}: {len(values)} geometries cannot fit {rows.shape[1]} terms")
    weights = numpy.ones_like(values) if name == "tau" else 1 / numpy.abs(values)
    if name == "rg":
        coefficients, _ = nnls(rows * weights[:, None], values * weights)
    else:
        coefficients, *_ = numpy.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)
    return Law(name=name, kind=kind, coefficients=tuple(float(value) for value in coefficients))


@dataclass(frozen=True)
class PerWidth:
    """Per-width small-signal model of the gain cell at one corner."""

    corner: str
    kit: str
    laws: dict
    passives: object
    fingers: tuple
    widths: tuple

    @classmethod
    def fit(cls, corner, kit, passives, geometries, cells):
        """Fit every law to per-geometry cell parameters; geometries are (width, finger) pairs."""
        laws = {name: fit_law(name, geometries, [element(cell, name) for cell in cells]) for name in LAWS}
        return cls(corner=corner, kit=kit, laws=laws, passives=passives,
                   fingers=(min(finger for _, finger in geometries), max(finger for _, finger in geometries)),
                   widths=(min(width for width, _ in geometries), max(width for width, _ in geometries)))

    def check(self, width, finger):
        low, high = self.fingers
        if not (low - FINGER_TOLERANCE <= finger <= high + FINGER_TOLERANCE):
            raise FitError(f"finger width {finger:g} um is outside the fitted {low:g} to {high:g} um")
        if width / finger < FINGERS_MIN - FINGER_TOLERANCE:
            raise FitError(f"W = {width:g} um in {finger:g} um fingers is fewer than {FINGERS_MIN} fingers, "
                           f"where the kit's rfmode=1 model changes form")

    def at(self, width, finger):
        """CellParameters of a common-source width and finger width (um)."""
        self.check(width, finger)
        value = {name: law(width, finger) for name, law in self.laws.items()}
        for name in ("rg", "cgs", "gds", "cds", "gm", "inverse_pole", "cgd"):
            if not value[name] > 0:
                raise FitError(f"the {name} law gives {value[name]:.4g} at W = {width:g} um, "
                               f"F = {finger:g} um; it must be positive")
        return CellParameters(rg=value["rg"], cgs=value["cgs"], rds=1 / value["gds"], cds=value["cds"],
                              gm=value["gm"], tau=value["tau"], pole=1 / value["inverse_pole"], cgd=value["cgd"])

    def gate_network(self, gain):
        """Coupling capacitance, its bottom plate and the bias resistance of a gain cell at this corner.

        The kit's cap_cmim simulates no bottom plate, so the fit took the gain cell's two-port with
        bottom_plate = 0. The bottom plate given here is from the kit's Magic rules, for a model of
        the drawn cell."""
        return GateNetwork(coupling=self.passives.capacitance(gain.coupling),
                           bottom_plate=self.passives.bottom_plate(gain.coupling),
                           bias_resistance=self.passives.resistance(gain.bias_resistor))

    def rg_parts(self, width, finger):
        """Rg split into its constant, width and inverse-width parts (ohm)."""
        terms = self.laws["rg"].terms()
        return (terms["1"], terms["W"] * width,
                (terms["1/W"] + terms["F/W"] * finger + terms["F^2/W"] * finger ** 2) / width)
