# Gain cell small-signal model

from dataclasses import dataclass

import numpy


@dataclass(frozen=True, eq=False)
class Intrinsic:
    """Unilateral pieces of a gain cell on a frequency vector, each an array.

    gate is the admittance from the common-source gate node to ground, ratio is Vgs over that node's
    voltage, transconductance is the drain current over Vgs and output is the admittance at the drain.
    Each holds with the other port at RF ground."""

    gate: numpy.ndarray
    ratio: numpy.ndarray
    transconductance: numpy.ndarray
    output: numpy.ndarray


@dataclass(frozen=True)
class CellParameters:
    """Small-signal elements of one gain cell at one bias point, in SI units.

    Cgs in series with Rg runs from the common-source gate node to ground, and Vgs is the voltage
    across Cgs. Cgd runs from the drain (port D) to the common-source gate node. The drain current
    is gm exp(-j w tau) / (1 + j w / pole) times Vgs, with Rds and Cds from the drain to ground."""

    rg: float
    cgs: float
    rds: float
    cds: float
    gm: float
    tau: float
    pole: float
    cgd: float

    def elements(self):
        """(name, value, least) of every element; least is 0, 'above 0' or None for any sign."""
        return [("rg", self.rg, 0.0), ("cgs", self.cgs, "above 0"), ("rds", self.rds, "above 0"),
                ("cds", self.cds, 0.0), ("gm", self.gm, None), ("tau", self.tau, None),
                ("pole", self.pole, "above 0"), ("cgd", self.cgd, 0.0)]

    def transconductance(self, omega):
        omega = numpy.asarray(omega, dtype=float)
        return self.gm * numpy.exp(-1j * omega * self.tau) / (1 + 1j * omega / self.pole)

    def intrinsic(self, omega):
        """Gate branch, Vgs ratio, transconductance and output admittance; Cgd is left out, as the
        amplifier model is unilateral."""
        omega = numpy.asarray(omega, dtype=float)
        ratio = 1 / (1 + 1j * omega * self.rg * self.cgs)
        return Intrinsic(gate=1j * omega * self.cgs * ratio, ratio=ratio,
                         transconductance=self.transconductance(omega),
                         output=1 / self.rds + 1j * omega * self.cds)

    def admittance(self, omega):
        """Y matrix (frequency, 2, 2) from the common-source gate node to the drain, Cgd included."""
        pieces = self.intrinsic(omega)
        reverse = 1j * numpy.asarray(omega, dtype=float) * self.cgd
        y = numpy.empty(reverse.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = pieces.gate + reverse
        y[..., 0, 1] = -reverse
        y[..., 1, 0] = pieces.transconductance * pieces.ratio - reverse
        y[..., 1, 1] = pieces.output + reverse
        return y


@dataclass(frozen=True)
class Device:
    """Elements of one sg13_lv_nmos at its bias point, in SI units.

    rg runs from the gate terminal to the inner gate, which carries cgs to the source and cgd to the
    drain. The channel current from drain to source is gm exp(-j w tau) Vgs + gmb Vbs + gds Vds, with
    Vgs taken at the inner gate and Vbs at the body node. The source and drain junctions (cjs, cjd)
    return to the body node, which reaches ground through the well resistance rwell."""

    rg: float
    cgs: float
    cgd: float
    gm: float
    gmb: float
    tau: float
    gds: float
    cjs: float
    cjd: float
    rwell: float

    NAMES = ("rg", "cgs", "cgd", "gm", "gmb", "tau", "gds", "cjs", "cjd", "rwell")

    def elements(self):
        least = {"gmb": 0.0, "tau": None}
        return [(name, getattr(self, name), least.get(name, "above 0")) for name in self.NAMES]


# Nodes of the cascode: the two ports first
GATE, DRAIN, INNER_SOURCE_GATE, MIDDLE, INNER_CASCODE_GATE, SOURCE_BODY, CASCODE_BODY = range(7)
PORTS = 2


class _Nodes:
    """Admittance matrix (frequency, nodes, nodes) built by stamping; None is ground."""

    def __init__(self, omega, count):
        self.omega = omega
        self.matrix = numpy.zeros(omega.shape + (count, count), dtype=complex)

    def admittance(self, first, second, value):
        value = numpy.broadcast_to(value, self.omega.shape)
        if first is not None:
            self.matrix[..., first, first] += value
        if second is not None:
            self.matrix[..., second, second] += value
        if first is not None and second is not None:
            self.matrix[..., first, second] -= value
            self.matrix[..., second, first] -= value

    def current(self, out, into, plus, minus, value):
        """Current value * (V(plus) - V(minus)) leaving node out and entering node into."""
        value = numpy.broadcast_to(value, self.omega.shape)
        for node, sign in ((out, 1), (into, -1)):
            if node is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                if control is not None:
                    self.matrix[..., node, control] += sign * polarity * value

    def device(self, element, gate, inner, drain, source, body):
        jw = 1j * self.omega
        self.admittance(gate, inner, 1 / element.rg)
        self.admittance(inner, source, jw * element.cgs)
        self.admittance(inner, drain, jw * element.cgd)
        self.admittance(drain, source, element.gds)
        self.current(drain, source, inner, source, element.gm * numpy.exp(-jw * element.tau))
        self.current(drain, source, body, source, element.gmb)
        self.admittance(source, body, jw * element.cjs)
        self.admittance(drain, body, jw * element.cjd)
        self.admittance(body, None, 1 / element.rwell)


@dataclass(frozen=True)
class Cascode:
    """Small-signal model of the cascode gain cell from the common-source gate node to the drain.

    The common-source device runs from that node (through its rg) to the middle node, source and
    body well on ground. The common-gate device, twice as wide, runs from the middle node to the
    drain with its gate terminal on RF ground, which the cell's VDD feed holds in the extraction
    bench. Each device has a body node of its own."""

    common_source: Device
    common_gate: Device

    def elements(self):
        return [(f"{role}.{name}", value, least) for role in ("common_source", "common_gate")
                for name, value, least in getattr(self, role).elements()]

    def _solve(self, omega):
        # Stamp both devices
        omega = numpy.asarray(omega, dtype=float)
        nodes = _Nodes(omega, 7)
        nodes.device(self.common_source, GATE, INNER_SOURCE_GATE, MIDDLE, None, SOURCE_BODY)
        nodes.device(self.common_gate, None, INNER_CASCODE_GATE, DRAIN, MIDDLE, CASCODE_BODY)

        # Eliminate the inner nodes; inner holds their voltages for a unit voltage on each port
        matrix = nodes.matrix
        outer, across = matrix[..., :PORTS, :PORTS], matrix[..., :PORTS, PORTS:]
        inner = -numpy.linalg.solve(matrix[..., PORTS:, PORTS:], matrix[..., PORTS:, :PORTS])
        return outer + across @ inner, inner

    def admittance(self, omega):
        """Y matrix (frequency, 2, 2) from the common-source gate node to the drain."""
        return self._solve(omega)[0]

    def intrinsic(self, omega):
        """Short-circuit input, forward and output admittances; the reverse term is left out."""
        y, inner = self._solve(omega)
        ratio = inner[..., INNER_SOURCE_GATE - PORTS, 0]
        return Intrinsic(gate=y[..., 0, 0], ratio=ratio, transconductance=y[..., 1, 0] / ratio,
                         output=y[..., 1, 1])


@dataclass(frozen=True)
class Effective:
    """A cell's elements as a lumped Rg, Cgs, Rds, Cds, gm and Cgd would show them at one frequency."""

    frequency: float
    rg: float
    cgs: float
    rds: float
    cds: float
    gm: float
    cgd: float


def effective(parameters, frequency):
    """Effective elements of any cell model at one frequency (Hz), read from its two-port."""
    omega = numpy.array([2 * numpy.pi * frequency])
    pieces = parameters.intrinsic(omega)
    y = parameters.admittance(omega)
    branch = 1 / pieces.gate[0]
    return Effective(frequency=frequency, rg=float(branch.real), cgs=float(-1 / (omega[0] * branch.imag)),
                     rds=float(1 / pieces.output[0].real), cds=float(pieces.output[0].imag / omega[0]),
                     gm=float(abs(pieces.transconductance[0])), cgd=float(-y[0, 0, 1].imag / omega[0]))


def two_port(frequency, parameters, coupling, bias_resistance, bottom_plate=0.0):
    """Y matrix (frequency, 2, 2) of one gain cell from port G (gate line) to port D (drain line).

    parameters is a CellParameters or a Cascode. coupling is the coupling capacitance (F) from G to
    the common-source gate node, bias_resistance the bias resistor (ohm) from that node to RF ground,
    and bottom_plate the coupling capacitor's bottom-plate capacitance (F) from G to ground."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    cell = parameters.admittance(omega)
    y_couple = 1j * omega * coupling

    # Eliminate the gate node: Vgate = (y_couple V1 - y12 V2) / y_node
    y_node = y_couple + 1 / bias_resistance + cell[..., 0, 0]
    y = numpy.empty(omega.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = y_couple + 1j * omega * bottom_plate - y_couple ** 2 / y_node
    y[..., 0, 1] = y_couple * cell[..., 0, 1] / y_node
    y[..., 1, 0] = cell[..., 1, 0] * y_couple / y_node
    y[..., 1, 1] = cell[..., 1, 1] - cell[..., 1, 0] * cell[..., 0, 1] / y_node
    return y
