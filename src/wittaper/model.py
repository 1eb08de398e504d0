# Cell-by-cell amplifier model

import math
import numbers
from dataclasses import dataclass

import numpy


RECIPROCITY_TOLERANCE = 1e-6


class ModelError(ValueError):
    """A model input that is missing, out of range or of the wrong shape; names the field."""


def _fail(where, message):
    raise ModelError(f"{where}: {message}")


def _number(where, value, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        _fail(where, f"{value!r} is not a number")
    if above is not None and not value > above:
        _fail(where, f"{value:g} is not more than {above:g}")
    if least is not None and value < least:
        _fail(where, f"{value:g} is less than {least:g}")


# Model inputs

@dataclass(frozen=True)
class Line:
    """Spiral segment: series R and L, plus the joint's inductance, with its shunt C split half to each end."""

    inductance: float
    resistance: float
    capacitance: float
    joint: float = 0.0

    def check(self, where, count):
        _number(f"{where}.inductance", self.inductance, least=0.0)
        _number(f"{where}.resistance", self.resistance, least=0.0)
        _number(f"{where}.capacitance", self.capacitance, above=0.0)
        _number(f"{where}.joint", self.joint, least=0.0)
        if self.inductance + self.joint == 0.0 and self.resistance == 0.0:
            _fail(where, "a segment with no series impedance shorts its two ends")

    def abcd(self, omega):
        series = self.resistance + 1j * omega * (self.inductance + self.joint)
        shunt = 1j * omega * self.capacitance / 2
        matrix = numpy.empty(omega.shape + (2, 2), dtype=complex)
        matrix[:, 0, 0] = 1 + series * shunt
        matrix[:, 0, 1] = series
        matrix[:, 1, 0] = shunt * (2 + series * shunt)
        matrix[:, 1, 1] = 1 + series * shunt
        return matrix


@dataclass(frozen=True, eq=False)
class Section:
    """Any reciprocal two-port segment, given as its ABCD matrix (frequency, 2, 2) on the model's frequencies.

    Port 1 is the left end. The matrix must have a shunt path (C not zero) at every frequency."""

    matrix: numpy.ndarray

    def check(self, where, count):
        try:
            matrix = numpy.asarray(self.matrix, dtype=complex)
        except (TypeError, ValueError):
            _fail(f"{where}.matrix", "is not an array of numbers")
        if matrix.shape != (count, 2, 2):
            _fail(f"{where}.matrix", f"shape {matrix.shape} is not ({count}, 2, 2)")
        if not numpy.all(numpy.isfinite(matrix)):
            _fail(f"{where}.matrix", "holds a value that is not finite")
        if numpy.any(matrix[:, 0, 1] == 0) or numpy.any(matrix[:, 1, 0] == 0):
            _fail(f"{where}.matrix", "B or C is zero, so the section has no characteristic impedance")
        determinant = matrix[:, 0, 0] * matrix[:, 1, 1] - matrix[:, 0, 1] * matrix[:, 1, 0]
        worst = numpy.max(numpy.abs(determinant - 1))
        if worst > RECIPROCITY_TOLERANCE:
            _fail(f"{where}.matrix", f"AD - BC is {worst:.3g} from 1, so the section is not reciprocal")

    def abcd(self, omega):
        return numpy.asarray(self.matrix, dtype=complex)


@dataclass(frozen=True)
class CellInput:
    """One unit cell: gain-cell parameters, gate coupling and bias, and its four line segments.

    parameters is any cell model with elements() and intrinsic(omega), such as smallsignal.CellParameters
    or smallsignal.Cascode. The coupling capacitor's bottom plate is on the gate-line side. The bias
    resistor returns to VGB, which the model takes as RF ground because the bias cell filters it with a
    MIM to VSS. gate_tap and drain_tap are the inductances (H) of the drawn stubs from each line to the
    gain cell, in series with its gate branch and its drain, and drain_plate a capacitance (F) from the
    gain cell's drain to ground behind the drain stub, such as the stub's own."""

    parameters: object
    coupling: float
    bottom_plate: float
    bias_resistance: float
    gate_left: object
    gate_right: object
    drain_left: object
    drain_right: object
    gate_tap: float = 0.0
    drain_tap: float = 0.0
    drain_plate: float = 0.0

    def segments(self):
        return {name: getattr(self, name) for name in ("gate_left", "gate_right", "drain_left", "drain_right")}

    def check(self, where, count):
        if not (callable(getattr(self.parameters, "intrinsic", None))
                and callable(getattr(self.parameters, "elements", None))):
            _fail(f"{where}.parameters", f"{type(self.parameters).__name__} is not a cell model with intrinsic()")
        for name, value, least in self.parameters.elements():
            if least == "above 0":
                _number(f"{where}.parameters.{name}", value, above=0.0)
            else:
                _number(f"{where}.parameters.{name}", value, least=least)
        _number(f"{where}.coupling", self.coupling, above=0.0)
        _number(f"{where}.bottom_plate", self.bottom_plate, least=0.0)
        _number(f"{where}.bias_resistance", self.bias_resistance, above=0.0)
        _number(f"{where}.gate_tap", self.gate_tap, least=0.0)
        _number(f"{where}.drain_tap", self.drain_tap, least=0.0)
        _number(f"{where}.drain_plate", self.drain_plate, least=0.0)
        for name, segment in self.segments().items():
            if not isinstance(segment, (Line, Section)):
                _fail(f"{where}.{name}", f"{type(segment).__name__} is not a Line or a Section")
            segment.check(f"{where}.{name}", count)


@dataclass(frozen=True)
class Decoupling:
    """One VDD decoupling branch: damping resistance from VDD to the capacitor, the capacitor to VSS.

    The bottom plate sits on the capacitor's upper node. Set it to zero when the lower plate is on VSS."""

    capacitance: float
    damping: float = 0.0
    bottom_plate: float = 0.0

    def check(self, where):
        _number(f"{where}.capacitance", self.capacitance, above=0.0)
        _number(f"{where}.damping", self.damping, least=0.0)
        _number(f"{where}.bottom_plate", self.bottom_plate, least=0.0)


@dataclass(frozen=True)
class Supply:
    """The bench's VDD: a bond wire from an ideal supply to the on-chip VDD node, and its decoupling."""

    bond_inductance: float = 1e-9
    bond_resistance: float = 0.5
    decoupling: tuple = ()

    def check(self, where):
        _number(f"{where}.bond_inductance", self.bond_inductance, least=0.0)
        _number(f"{where}.bond_resistance", self.bond_resistance, least=0.0)
        if self.bond_inductance == 0.0 and self.bond_resistance == 0.0:
            _fail(where, "a bond wire of no impedance is an ideal supply; pass supply=None for that")
        for index, branch in enumerate(self.decoupling):
            if not isinstance(branch, Decoupling):
                _fail(f"{where}.decoupling[{index}]", f"{type(branch).__name__} is not Decoupling")
            branch.check(f"{where}.decoupling[{index}]")


@dataclass(frozen=True)
class AmplifierInput:
    """The whole small-signal network, all values in SI units.

    The gate termination returns to VSS from the right end of the gate line, and the drain termination
    to VDD from the left end of the drain line. supply=None ties VDD to an ideal RF ground. RFIN is the
    gate line's left end and RFOUT the drain line's right end; the bench's bias tee leaves RFOUT with
    the port alone at RF."""

    cells: tuple
    gate_termination: float
    drain_termination: float
    supply: object
    port_impedance: float = 50.0

    def check(self, count, where="amplifier"):
        if not isinstance(self.cells, (tuple, list)) or not self.cells:
            _fail(f"{where}.cells", "an amplifier needs at least one unit cell")
        for index, cell in enumerate(self.cells):
            if not isinstance(cell, CellInput):
                _fail(f"{where}.cells[{index}]", f"{type(cell).__name__} is not CellInput")
            cell.check(f"{where}.cells[{index}]", count)
        _number(f"{where}.gate_termination", self.gate_termination, above=0.0)
        _number(f"{where}.drain_termination", self.drain_termination, above=0.0)
        _number(f"{where}.port_impedance", self.port_impedance, above=0.0)
        if self.supply is not None:
            if not isinstance(self.supply, Supply):
                _fail(f"{where}.supply", f"{type(self.supply).__name__} is not Supply")
            self.supply.check(f"{where}.supply")


@dataclass(frozen=True, eq=False)
class Response:
    """S-parameters and cell figures on the frequency vector.

    gate_voltages (Vgs across each Cgs) and drain_currents (Id into each drain) are per cell, shape
    (cells, frequency), for an incident wave of 1 V at RFIN (a 2 V source behind the port impedance)."""

    frequency: numpy.ndarray
    s21: numpy.ndarray
    s11: numpy.ndarray
    s22: numpy.ndarray
    input_impedance: numpy.ndarray
    output_impedance: numpy.ndarray
    gate_voltages: numpy.ndarray
    drain_currents: numpy.ndarray


@dataclass(frozen=True, eq=False)
class ClosedForm:
    """Conventional artificial-line gain as |S21|, lossless and with line losses, with the cell averages used."""

    frequency: numpy.ndarray
    lossless: numpy.ndarray
    lossy: numpy.ndarray
    transconductance: numpy.ndarray
    gate_impedance: numpy.ndarray
    drain_impedance: numpy.ndarray
    gate_attenuation: numpy.ndarray
    drain_attenuation: numpy.ndarray


def decibels(value):
    return 20 * numpy.log10(numpy.abs(value))


def _omega(frequency):
    try:
        frequency = numpy.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        _fail("frequency", "is not an array of numbers")
    if frequency.ndim != 1 or frequency.size == 0:
        _fail("frequency", f"expected a vector of frequencies, found shape {frequency.shape}")
    if not numpy.all(numpy.isfinite(frequency)) or numpy.any(frequency <= 0):
        _fail("frequency", "every frequency must be finite and above zero")
    return frequency, 2 * numpy.pi * frequency


# Two-port algebra

def input_impedance(abcd, load):
    """Impedance into port 1 with port 2 loaded."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return (a * load + b) / (c * load + d)


def back_impedance(abcd, load):
    """Impedance into port 2 with port 1 loaded."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return (d * load + b) / (c * load + a)


def cascade(*matrices):
    product = matrices[0]
    for matrix in matrices[1:]:
        product = product @ matrix
    return product


def shunt(admittance):
    matrix = numpy.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[:, 0, 0] = 1
    matrix[:, 1, 0] = admittance
    matrix[:, 1, 1] = 1
    return matrix


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def image_parameters(abcd):
    """Turns ratio, image impedances at port 1 and port 2, and exp(-gamma l) of a reciprocal two-port.

    The section is an ideal transformer of ratio n = sqrt(A / D) and a uniform line of impedance Z2
    with cosh(gamma l) = A / n and sinh(gamma l) = sqrt(BC). For a symmetric section n = 1 and
    Z1 = Z2 = sqrt(B / C)."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    ratio = numpy.where(a == d, 1.0, numpy.sqrt(a / d))
    cosine = a / ratio

    # Take sinh from BC, not from cosh, to keep its precision at low frequency, and pick the root
    # whose wave decays along the section
    sine = numpy.sqrt(b * c)
    sine = numpy.where(numpy.abs(cosine + sine) < 1, -sine, sine)
    impedance = b / sine
    return ratio, ratio * impedance, impedance / ratio, cosine - sine


def current_transmission(abcd, load):
    """Current leaving the far end into load over the current entering the near end, equations (4a) and (6a).

    The far-end impedance of (4b) and (6b) is unreadable in the text copy of the reference, so it is
    derived here. The near-end term takes the segment's input impedance with its far end loaded, and the
    far-end term takes that load itself. The product then equals 1 / (C Zload + D) exactly."""
    ratio, near, far, decay = image_parameters(abcd)
    impedance = input_impedance(abcd, load)
    reflection_in = (impedance - near) / (impedance + near)
    reflection_out = (far - load) / (far + load)
    return ratio * (1 + reflection_in) * (1 + reflection_out) * decay / (
        1 + reflection_in * reflection_out * decay ** 2)


def voltage_transmission(abcd, load):
    """Far-end voltage over near-end voltage: the form of (4a) with the gate line's reflection terms (9).

    Equation (9) is unreadable in the text copy of the reference, so it is derived here. The gate line
    carries voltage, so both terms change sign against the drain line's: the near end takes the current
    reflection of the segment's input impedance and the far end the voltage reflection of its load. The
    product equals Zload / (A Zload + B)."""
    ratio, near, far, decay = image_parameters(abcd)
    impedance = input_impedance(abcd, load)
    reflection_in = (near - impedance) / (near + impedance)
    reflection_out = (load - far) / (load + far)
    return (1 + reflection_in) * (1 + reflection_out) * decay / ratio / (
        1 + reflection_in * reflection_out * decay ** 2)


# Cell and supply admittances

def intrinsic(omega, cell):
    """Unilateral pieces of a cell's gain-cell model: gate branch, Vgs ratio, transconductance, output."""
    pieces = cell.parameters.intrinsic(omega)
    for name in ("gate", "ratio", "transconductance", "output"):
        value = numpy.asarray(getattr(pieces, name))
        if value.shape != omega.shape or not numpy.all(numpy.isfinite(value)):
            _fail(f"{type(cell.parameters).__name__}.intrinsic().{name}", "is not a finite array on the frequencies")
    return pieces


def gate_division(omega, cell, pieces=None):
    """Common-source gate node voltage over the gate-line tap voltage, through the coupling capacitor."""
    pieces = pieces or intrinsic(omega, cell)
    couple = 1j * omega * cell.coupling
    return couple / (couple + pieces.gate + 1 / cell.bias_resistance)


def gate_admittance(omega, cell, pieces=None):
    """Admittance that a gain cell puts on its gate-line tap, bottom plate included."""
    pieces = pieces or intrinsic(omega, cell)
    couple = 1j * omega * cell.coupling
    return 1j * omega * cell.bottom_plate + couple * (pieces.gate + 1 / cell.bias_resistance) / (
        couple + pieces.gate + 1 / cell.bias_resistance)


def drain_admittance(omega, parameters):
    """Admittance of a gain-cell model at its drain tap."""
    return parameters.intrinsic(omega).output


def stub(omega, inductance, admittance):
    """Admittance through a series stub inductance, and the share of the far end's voltage or current
    that crosses it."""
    through = 1 / (1 + 1j * omega * inductance * admittance)
    return admittance * through, through


def supply_impedance(omega, supply):
    """Impedance from the on-chip VDD node to VSS: bond wire to the ideal supply beside the decoupling."""
    if supply is None:
        return numpy.zeros_like(omega, dtype=complex)
    admittance = 1 / (supply.bond_resistance + 1j * omega * supply.bond_inductance)
    for branch in supply.decoupling:
        inner = 1j * omega * (branch.capacitance + branch.bottom_plate)
        admittance = admittance + (inner if branch.damping == 0.0 else 1 / (branch.damping + 1 / inner))
    return 1 / admittance


# Cell-by-cell model

def response(frequency, amplifier):
    """S21, S11 and S22 by the cell-by-cell model, vectorised over frequency.

    The model follows section II of "A non-closed-form general mathematical model for CMOS distributed
    amplifiers", unilateral as there, so each cell's reverse transmission is left out and S12 is zero."""
    frequency, omega = _omega(frequency)
    amplifier.check(omega.size)
    cells = amplifier.cells
    count = len(cells)
    port = amplifier.port_impedance
    pieces = [intrinsic(omega, cell) for cell in cells]

    # Build segments and stubs
    gate_left = [cell.gate_left.abcd(omega) for cell in cells]
    gate_right = [cell.gate_right.abcd(omega) for cell in cells]
    drain_left = [cell.drain_left.abcd(omega) for cell in cells]
    drain_right = [cell.drain_right.abcd(omega) for cell in cells]
    gate_stubs = [stub(omega, cell.gate_tap, gate_admittance(omega, cell, piece)) for cell, piece in zip(cells, pieces)]
    drain_stubs = [stub(omega, cell.drain_tap, piece.output + 1j * omega * cell.drain_plate)
                   for cell, piece in zip(cells, pieces)]
    gate_shunt = [admittance for admittance, _ in gate_stubs]
    drain_impedance = [1 / admittance for admittance, _ in drain_stubs]

    # Load the gate segments
    gate_termination = numpy.full(omega.shape, amplifier.gate_termination, dtype=complex)
    load_gate_left = [None] * count
    load_gate_right = [None] * count
    load_gate_right[-1] = gate_termination
    for n in reversed(range(count)):
        load_gate_left[n] = 1 / (gate_shunt[n] + 1 / input_impedance(gate_right[n], load_gate_right[n]))
        if n > 0:
            load_gate_right[n - 1] = input_impedance(gate_left[n], load_gate_left[n])
    input_total = input_impedance(gate_left[0], load_gate_left[0])

    # Find the gate-capacitor voltages, equation (8), with the coupling division ahead of Rg and Cgs
    transmission_gate_left = [voltage_transmission(gate_left[n], load_gate_left[n]) for n in range(count)]
    transmission_gate_right = [voltage_transmission(gate_right[n], load_gate_right[n]) for n in range(count)]
    source = 2.0
    line_input = source * input_total / (input_total + port)
    gate_voltages = numpy.empty((count, omega.size), dtype=complex)
    drain_currents = numpy.empty((count, omega.size), dtype=complex)
    for n, cell in enumerate(cells):
        product = numpy.ones(omega.shape, dtype=complex)
        for i in range(n + 1):
            product = product * transmission_gate_left[i]
            if i != n:
                product = product * transmission_gate_right[i]
        gate_voltages[n] = (line_input * product * gate_stubs[n][1] * gate_division(omega, cell, pieces[n])
                            * pieces[n].ratio)

        # Take Id = gm Vgs, equation (10)
        drain_currents[n] = pieces[n].transconductance * gate_voltages[n]

    # Look left from each drain
    termination = amplifier.drain_termination + supply_impedance(omega, amplifier.supply)
    equivalent_left = [None] * count
    input_left = [None] * count
    equivalent_left[0] = termination
    for n in range(count):
        input_left[n] = back_impedance(drain_left[n], equivalent_left[n])
        node = parallel(drain_impedance[n], input_left[n])
        if n + 1 < count:
            equivalent_left[n + 1] = back_impedance(drain_right[n], node)
        else:
            output_total = back_impedance(drain_right[n], node)

    # Look right toward RFOUT
    equivalent_right = [None] * count
    input_right = [None] * count
    equivalent_right[-1] = numpy.full(omega.shape, port, dtype=complex)
    for n in reversed(range(count)):
        input_right[n] = input_impedance(drain_right[n], equivalent_right[n])
        if n > 0:
            equivalent_right[n - 1] = input_impedance(drain_left[n], parallel(drain_impedance[n], input_right[n]))

    # Split the currents, (2) and (3), and pass them through the segments, (4) and (6)
    split_right = []
    split_through = []
    transmission_drain_left = []
    transmission_drain_right = []
    for n in range(count):
        drain = drain_impedance[n]
        split_right.append(input_left[n] * drain / (input_left[n] * input_right[n]
                                                    + (input_left[n] + input_right[n]) * drain))
        split_through.append(drain / (input_right[n] + drain))
        node = parallel(drain_impedance[n], input_right[n])
        transmission_drain_left.append(current_transmission(drain_left[n], node))
        transmission_drain_right.append(current_transmission(drain_right[n], equivalent_right[n]))

    # Sum every cell's current at RFOUT, equation (7)
    output_current = numpy.zeros(omega.shape, dtype=complex)
    for n in range(count):
        product = numpy.ones(omega.shape, dtype=complex)
        for i in range(n, count):
            if i == n:
                # Kronecker term
                product = product * transmission_drain_right[i] * split_right[i]
            else:
                product = product * split_through[i] * transmission_drain_left[i] * transmission_drain_right[i]
        output_current = output_current - drain_currents[n] * drain_stubs[n][1] * product

    # Normalise to the incident wave
    s21 = port * output_current / (source / 2)
    s11 = (input_total - port) / (input_total + port)
    s22 = (output_total - port) / (output_total + port)
    return Response(frequency, s21, s11, s22, input_total, output_total, gate_voltages, drain_currents)


# Nodal solution

class _Network:
    """Admittance matrix (frequency, nodes, nodes) built by stamping; None is VSS."""

    def __init__(self, omega, nodes):
        self.omega = omega
        self.matrix = numpy.zeros((omega.size, nodes, nodes), dtype=complex)

    def admittance(self, first, second, value):
        value = numpy.broadcast_to(value, self.omega.shape)
        if first is not None:
            self.matrix[:, first, first] += value
        if second is not None:
            self.matrix[:, second, second] += value
        if first is not None and second is not None:
            self.matrix[:, first, second] -= value
            self.matrix[:, second, first] -= value

    def segment(self, left, right, segment):
        if isinstance(segment, Line):
            self.admittance(left, None, 1j * self.omega * segment.capacitance / 2)
            self.admittance(right, None, 1j * self.omega * segment.capacitance / 2)
            series = segment.resistance + 1j * self.omega * (segment.inductance + segment.joint)
            self.admittance(left, right, 1 / series)
            return

        # Convert ABCD to Y
        abcd = segment.abcd(self.omega)
        a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
        self.matrix[:, left, left] += d / b
        self.matrix[:, left, right] -= (a * d - b * c) / b
        self.matrix[:, right, left] -= 1 / b
        self.matrix[:, right, right] += a / b

    def transconductance(self, output, control, value):
        """Current value * V(control) from output to VSS."""
        self.matrix[:, output, control] += value

    def two_port(self, first, second, y):
        """A two-port to VSS given by its Y matrix (frequency, 2, 2)."""
        if y.shape != self.omega.shape + (2, 2) or not numpy.all(numpy.isfinite(y)):
            _fail("two-port", "is not a finite Y matrix on the frequencies")
        for row, node_row in enumerate((first, second)):
            for column, node_column in enumerate((first, second)):
                self.matrix[:, node_row, node_column] += y[:, row, column]


def nodal_response(frequency, amplifier, reverse=False):
    """S21, S11 and S22 by a direct nodal solution of every node of the same unilateral network.

    With reverse, each gain cell enters as its whole two-port, Cgd included, which the model leaves
    out. Vgs and Id are then still read through the unilateral pieces from the solved gate node."""
    frequency, omega = _omega(frequency)
    amplifier.check(omega.size)
    cells = amplifier.cells
    count = len(cells)
    port = amplifier.port_impedance

    # Number the nodes
    names = []

    def node(name):
        names.append(name)
        return len(names) - 1

    gate_ends = [node(f"gate_end{n}") for n in range(count + 1)]
    drain_ends = [node(f"drain_end{n}") for n in range(count + 1)]
    gate_taps = [node(f"gate_tap{n}") for n in range(count)]
    drain_taps = [node(f"drain_tap{n}") for n in range(count)]
    gate_nodes = [node(f"gate{n}") for n in range(count)]
    gate_cells = [node(f"gate_cell{n}") if cell.gate_tap > 0 else gate_taps[n] for n, cell in enumerate(cells)]
    drain_cells = [node(f"drain_cell{n}") if cell.drain_tap > 0 else drain_taps[n] for n, cell in enumerate(cells)]
    supply = amplifier.supply
    vdd = node("vdd") if supply is not None else None
    damped = []
    if supply is not None:
        damped = [node(f"decoupling{index}") if branch.damping > 0 else vdd
                  for index, branch in enumerate(supply.decoupling)]
    network = _Network(omega, len(names))

    # Stamp lines, gain cells and terminations, each gain cell through the model's own unilateral pieces
    pieces = [intrinsic(omega, cell) for cell in cells]
    for n, cell in enumerate(cells):
        piece = pieces[n]
        network.segment(gate_ends[n], gate_taps[n], cell.gate_left)
        network.segment(gate_taps[n], gate_ends[n + 1], cell.gate_right)
        network.segment(drain_ends[n], drain_taps[n], cell.drain_left)
        network.segment(drain_taps[n], drain_ends[n + 1], cell.drain_right)
        if cell.gate_tap > 0:
            network.admittance(gate_taps[n], gate_cells[n], 1 / (1j * omega * cell.gate_tap))
        if cell.drain_tap > 0:
            network.admittance(drain_taps[n], drain_cells[n], 1 / (1j * omega * cell.drain_tap))
        network.admittance(gate_cells[n], None, 1j * omega * cell.bottom_plate)
        network.admittance(gate_cells[n], gate_nodes[n], 1j * omega * cell.coupling)
        network.admittance(gate_nodes[n], None, 1 / cell.bias_resistance)
        network.admittance(drain_cells[n], None, 1j * omega * cell.drain_plate)
        if reverse:
            network.two_port(gate_nodes[n], drain_cells[n], cell.parameters.admittance(omega))
        else:
            network.admittance(gate_nodes[n], None, piece.gate)
            network.admittance(drain_cells[n], None, piece.output)
            network.transconductance(drain_cells[n], gate_nodes[n], piece.transconductance * piece.ratio)
    network.admittance(gate_ends[-1], None, 1 / amplifier.gate_termination)
    network.admittance(drain_ends[0], vdd, 1 / amplifier.drain_termination)

    # Stamp the VDD network
    if supply is not None:
        network.admittance(vdd, None, 1 / (supply.bond_resistance + 1j * omega * supply.bond_inductance))
        for branch, inner in zip(supply.decoupling, damped):
            if branch.damping > 0:
                network.admittance(vdd, inner, 1 / branch.damping)
            network.admittance(inner, None, 1j * omega * (branch.capacitance + branch.bottom_plate))

    # Drive each port in turn with 2 V behind the port impedance
    rfin, rfout = gate_ends[0], drain_ends[-1]
    network.admittance(rfin, None, 1 / port)
    network.admittance(rfout, None, 1 / port)
    drive = numpy.zeros((omega.size, len(names), 2), dtype=complex)
    drive[:, rfin, 0] = 2 / port
    drive[:, rfout, 1] = 2 / port
    voltages = numpy.linalg.solve(network.matrix, drive)

    # Read S and the cell figures
    s11 = voltages[:, rfin, 0] - 1
    s21 = voltages[:, rfout, 0]
    s22 = voltages[:, rfout, 1] - 1
    gate_voltages = numpy.array([pieces[n].ratio * voltages[:, index, 0] for n, index in enumerate(gate_nodes)])
    drain_currents = numpy.array([pieces[n].transconductance * gate_voltages[n] for n in range(count)])
    return Response(frequency, s21, s11, s22, port * (1 + s11) / (1 - s11), port * (1 + s22) / (1 - s22),
                    gate_voltages, drain_currents)


# Conventional closed form

def closed_form(frequency, amplifier):
    """Artificial-line gain as |S21|, printed beside the model as a comparison and never used to judge it.

    lossless is Av = N gm R / 2 of "Distributed integrated circuits" (section "Distributed circuit design")
    with R = sqrt(Zg Zd). lossy is the usual form of a uniform amplifier with line losses,
    gm R / 2 (exp(-N Ag) - exp(-N Ad)) / (Ad - Ag), which tends to N gm R exp(-N A) / 2 as the two
    attenuations meet. Zg, Zd, Ag and Ad are the image impedance and attenuation of each loaded unit cell,
    averaged over the cells, and the two lines are taken as phase-matched. gm includes the coupling
    division and Rg Cgs."""
    frequency, omega = _omega(frequency)
    amplifier.check(omega.size)
    cells = amplifier.cells
    count = len(cells)

    # Measure each loaded cell
    transconductance = []
    gate_impedance = []
    drain_impedance = []
    gate_attenuation = []
    drain_attenuation = []
    for cell in cells:
        pieces = intrinsic(omega, cell)
        effective = pieces.transconductance * gate_division(omega, cell, pieces) * pieces.ratio
        transconductance.append(numpy.abs(effective))
        gate = cascade(cell.gate_left.abcd(omega), shunt(gate_admittance(omega, cell, pieces)),
                       cell.gate_right.abcd(omega))
        drain = cascade(cell.drain_left.abcd(omega), shunt(pieces.output),
                        cell.drain_right.abcd(omega))
        for matrix, impedances, attenuations in ((gate, gate_impedance, gate_attenuation),
                                                 (drain, drain_impedance, drain_attenuation)):
            _, near, far, decay = image_parameters(matrix)
            impedances.append(numpy.abs(numpy.sqrt(near * far)))
            attenuations.append(-numpy.log(numpy.abs(decay)))

    # Average over the cells
    transconductance = numpy.mean(transconductance, axis=0)
    gate_impedance = numpy.mean(gate_impedance, axis=0)
    drain_impedance = numpy.mean(drain_impedance, axis=0)
    gate_attenuation = numpy.mean(gate_attenuation, axis=0)
    drain_attenuation = numpy.mean(drain_attenuation, axis=0)

    # Take lossless and lossy gain
    resistance = numpy.sqrt(gate_impedance * drain_impedance)
    lossless = count * transconductance * resistance / 2
    half_difference = count * (drain_attenuation - gate_attenuation) / 2
    spread = numpy.ones_like(half_difference)
    nonzero = numpy.abs(half_difference) > 1e-9
    spread[nonzero] = numpy.sinh(half_difference[nonzero]) / half_difference[nonzero]
    lossy = lossless * numpy.exp(-count * (gate_attenuation + drain_attenuation) / 2) * spread
    return ClosedForm(frequency, lossless, lossy, transconductance, gate_impedance, drain_impedance,
                      gate_attenuation, drain_attenuation)
