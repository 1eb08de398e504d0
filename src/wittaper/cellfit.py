# Gain cell element fit

import dataclasses
import math
from dataclasses import dataclass

import numpy
import skrf
from scipy.optimize import least_squares, nnls

from .smallsignal import Cascode, Device, two_port

PORT_IMPEDANCE = 50.0
FINGER_TOLERANCE = 1e-6
ROLES = ("common_source", "common_gate")

# The kit's rfmode=1 model takes another effective length below three fingers, so the laws stop there
FINGERS_MIN = 3

# Diffusion lengths (um) of the kit's sg13_lv_nmos, z1 at the ends and z2 between fingers
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38

# Elements fitted to the S-parameters. The rest come from the kit's operating point.
FITTED = ("rg", "cgs", "cgd", "tau")

# Starting values, per um of device width where extensive
START_CGS = 0.8e-15
START_CGD = 0.45e-15
START_TAU = 0.3e-12

# Residual scales: 1 dB of |S| (in neper) or of phase (in rad), 10% of K and 1 dB of MAG
NEPER_PER_DB = math.log(10) / 20
K_SCALE = 0.1
MAG_SCALE_DB = 1.0
EVALUATIONS_MAX = 3000

# Basis of each law, in um: W is the common-source width and F its finger width
BASES = {
    "extensive": ("W", "W/F", "1"),
    "drive": ("W", "W/F", "W/F^2"),
    "intensive": ("1", "1/F", "W"),
    "gate": ("1", "W", "1/W", "F/W", "F^2/W"),
    "junction": ("area", "perimeter", "width"),
}
LAWS = {"rg": "gate", "cgs": "extensive", "cgd": "extensive", "gm": "drive", "gmb": "drive", "gds": "drive",
        "tau": "intensive", "cjs": "junction", "cjd": "junction", "rwell": "intensive"}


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


def embed(frequency, parameters, network, impedance=PORT_IMPEDANCE):
    """S-parameters of a cell model with its gate network, as the extraction bench sees it."""
    y = two_port(frequency, parameters, network.coupling, network.bias_resistance, network.bottom_plate)
    return y_to_s(y, impedance)


# Stability and gain figures

def stability(s):
    """Rollett's K of S matrices (frequency, 2, 2)."""
    s = numpy.asarray(s, dtype=complex)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return (1 - numpy.abs(s[:, 0, 0]) ** 2 - numpy.abs(s[:, 1, 1]) ** 2 + numpy.abs(delta) ** 2) / (
        2 * numpy.abs(s[:, 0, 1] * s[:, 1, 0]))


def max_gain_db(s):
    """Maximum available gain, or the maximum stable gain where K <= 1, in dB."""
    s = numpy.asarray(s, dtype=complex)
    k = numpy.maximum(stability(s), 1.0)
    return 10 * numpy.log10(numpy.abs(s[:, 1, 0] / s[:, 0, 1]) * (k - numpy.sqrt(k ** 2 - 1)))


# Operating point

def device_geometry(width, finger, role):
    """Width (um) and finger count of one device of a cell with common-source width W and finger width F."""
    fingers = round(width / finger)
    return (width, fingers) if role == "common_source" else (2 * width, 2 * fingers)


def junction_geometry(width, fingers, side):
    """Area (um2) and perimeter (um) of the source or drain of the kit's sg13_lv_nmos, as its subcircuit
    computes them when as = 0."""
    finger = width / fingers
    inner = (fingers - 1) / 2
    if fingers % 2:
        return (finger * (END_DIFFUSION + inner * SHARED_DIFFUSION),
                2 * (finger * (inner + 1) + END_DIFFUSION + inner * SHARED_DIFFUSION))
    if side == "drain":
        return finger * SHARED_DIFFUSION / 2 * fingers, (finger + SHARED_DIFFUSION) * fingers
    between = max(fingers - 2, 0) / 2
    return (finger * (2 * END_DIFFUSION + between * SHARED_DIFFUSION),
            2 * (finger * (2 + between) + 2 * END_DIFFUSION + between * SHARED_DIFFUSION))


def operating_elements(values, fingers):
    """Elements of one device that the kit's operating point gives, every Device element but FITTED.

    values holds the printed quantities gm, gmb, gds, cjs, cjd and lp_rwell; the last is per finger."""
    return {"gm": values["gm"], "gmb": values["gmb"], "gds": values["gds"], "cjs": values["cjs"],
            "cjd": values["cjd"], "rwell": values["lp_rwell"] / fingers}


# Element fit

def _residuals(model, reference, k_reference, mag_reference):
    ratio = numpy.log(model / reference) / NEPER_PER_DB
    k_error = (stability(model) - k_reference) / numpy.maximum(numpy.abs(k_reference), 1.0) / K_SCALE
    mag_error = (max_gain_db(model) - mag_reference) / MAG_SCALE_DB
    return numpy.concatenate([ratio.real.ravel(), ratio.imag.ravel(), k_error, mag_error])


def fit_cell(frequency, s, network, known, widths, gate_resistances, impedance=PORT_IMPEDANCE):
    """Fit Rg, Cgs, Cgd and tau of both devices to one cell's S-parameters.

    known maps each role to its operating-point elements (operating_elements), widths to the device
    width (um) and gate_resistances to the kit's gate resistance, which starts the fit. The fit takes
    the magnitude and phase of every S-parameter in dB and K and MAG as goals, each scaled to its bound."""
    # Check the measured cell
    s = numpy.asarray(s, dtype=complex)
    if not numpy.all(numpy.isfinite(s)):
        raise FitError("the S-parameters hold a value that is not finite")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        k_reference = stability(s)
        mag_reference = max_gain_db(s)
    if not (numpy.all(numpy.isfinite(k_reference)) and numpy.all(numpy.isfinite(mag_reference))):
        raise FitError("the measured cell has no finite K or MAG; without reverse transmission it cannot be fitted")
    if numpy.any(s == 0):
        raise FitError("an S-parameter is zero, so its error in dB is not finite")

    # Take the starting values
    start = {role: {"rg": gate_resistances[role], "cgs": START_CGS * widths[role],
                    "cgd": START_CGD * widths[role]} for role in ROLES}

    # Vary Rg, Cgs and Cgd on a log scale, which keeps them positive, and tau in units of its start
    def cell(x):
        devices = {}
        for index, role in enumerate(ROLES):
            rg, cgs, cgd, tau = x[4 * index:4 * index + 4]
            devices[role] = Device(rg=start[role]["rg"] * math.exp(rg), cgs=start[role]["cgs"] * math.exp(cgs),
                                   cgd=start[role]["cgd"] * math.exp(cgd), tau=float(START_TAU * tau),
                                   **known[role])
        return Cascode(**devices)

    def residuals(x):
        return _residuals(embed(frequency, cell(x), network, impedance), s, k_reference, mag_reference)

    # Run the least-squares fit
    x0 = numpy.array([0.0, 0.0, 0.0, 1.0] * len(ROLES))
    with numpy.errstate(all="ignore"):
        found = least_squares(residuals, x0, method="lm", x_scale="jac", max_nfev=EVALUATIONS_MAX)
    if not found.success or not numpy.all(numpy.isfinite(found.x)):
        raise FitError(f"the element fit did not converge: {found.message}")
    return cell(found.x)


# Per-width laws

def basis(kind, width, finger, role="common_source", side="drain"):
    """Basis values of one law at a common-source width and finger width (um)."""
    if kind == "junction":
        device_width, fingers = device_geometry(width, finger, role)
        return numpy.array([*junction_geometry(device_width, fingers, side), device_width])
    values = {"1": 1.0, "W": width, "W/F": width / finger, "W/F^2": width / finger ** 2, "1/F": 1 / finger,
              "1/W": 1 / width, "F/W": finger / width, "F^2/W": finger ** 2 / width}
    return numpy.array([values[name] for name in BASES[kind]])


def law_names():
    return [f"{role}.{name}" for role in ROLES for name in Device.NAMES]


def element(cell, name):
    """One element of a cell by its law name, such as common_gate.cgd."""
    role, field = name.split(".")
    return getattr(getattr(cell, role), field)


@dataclass(frozen=True)
class Law:
    """An element as a sum of basis terms of the common-source width and finger width (um)."""

    name: str
    kind: str
    coefficients: tuple

    @property
    def role(self):
        return self.name.split(".")[0]

    @property
    def side(self):
        return "source" if self.name.endswith(".cjs") else "drain"

    def __call__(self, width, finger):
        return float(basis(self.kind, width, finger, self.role, self.side) @ numpy.array(self.coefficients))

    def terms(self):
        return dict(zip(BASES[self.kind], self.coefficients))


def fit_law(name, geometries, values):
    """Fit one law to values at (width, finger) geometries, by relative error.

    Rg is fitted with every part at zero or above, because each part is a resistance of its own.
    The delay is fitted by absolute error, because it can be close to zero."""
    kind = LAWS[name.split(".")[-1]]
    law = Law(name=name, kind=kind, coefficients=())
    rows = numpy.array([basis(kind, width, finger, law.role, law.side) for width, finger in geometries])
    values = numpy.asarray(values, dtype=float)
    if len(values) < rows.shape[1]:
        raise FitError(f"{name}: {len(values)} geometries cannot fit {rows.shape[1]} terms")
    weights = numpy.ones_like(values) if name.endswith(".tau") else 1 / numpy.abs(values)
    if kind == "gate":
        coefficients, _ = nnls(rows * weights[:, None], values * weights)
    else:
        coefficients, *_ = numpy.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)
    return dataclasses.replace(law, coefficients=tuple(float(value) for value in coefficients))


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
        """Fit every law to per-geometry Cascode cells; geometries are (width, finger) pairs."""
        laws = {name: fit_law(name, geometries, [element(cell, name) for cell in cells]) for name in law_names()}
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
        """Cascode of a common-source width and finger width (um)."""
        self.check(width, finger)
        cell = Cascode(**{role: Device(**{name: self.laws[f"{role}.{name}"](width, finger) for name in Device.NAMES})
                          for role in ROLES})
        for name, value, least in cell.elements():
            if (least == 0.0 and value < 0) or (least == "above 0" and not value > 0):
                raise FitError(f"the {name} law gives {value:.4g} at W = {width:g} um, F = {finger:g} um; it must be "
                               f"{'zero or more' if least == 0.0 else 'positive'}")
        return cell

    def gate_network(self, gain):
        """Coupling capacitance, its bottom plate and the bias resistance of a gain cell at this corner.

        The kit's cap_cmim simulates no bottom plate, so the fit took the gain cell's two-port with
        bottom_plate = 0. The bottom plate given here is from the kit's Magic rules, for a model of
        the drawn cell."""
        return GateNetwork(coupling=self.passives.capacitance(gain.coupling),
                           bottom_plate=self.passives.bottom_plate(gain.coupling),
                           bias_resistance=self.passives.resistance(gain.bias_resistor))

    def rg_parts(self, width, finger, role="common_source"):
        """Rg of one device split into its constant, width and inverse-width parts (ohm)."""
        terms = self.laws[f"{role}.rg"].terms()
        return (terms["1"], terms["W"] * width,
                (terms["1/W"] + terms["F/W"] * finger + terms["F^2/W"] * finger ** 2) / width)
