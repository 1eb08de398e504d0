# Gain cell small-signal model

from dataclasses import dataclass

import numpy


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

    def transconductance(self, omega):
        omega = numpy.asarray(omega, dtype=float)
        return self.gm * numpy.exp(-1j * omega * self.tau) / (1 + 1j * omega / self.pole)


def gate_ratio(omega, parameters):
    """Vgs over the common-source gate node voltage."""
    return 1 / (1 + 1j * omega * parameters.rg * parameters.cgs)


def two_port(frequency, parameters, coupling, bias_resistance, bottom_plate=0.0):
    """Y matrix (frequency, 2, 2) of one gain cell from port G (gate line) to port D (drain line).

    coupling is the coupling capacitance (F) from G to the common-source gate node, bias_resistance
    the bias resistor (ohm) from that node to RF ground, and bottom_plate the coupling capacitor's
    bottom-plate capacitance (F) from G to ground."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    p = parameters

    # Admittances around the common-source gate node
    y_couple = 1j * omega * coupling
    y_branch = 1j * omega * p.cgs * gate_ratio(omega, p)
    y_bias = numpy.full_like(omega, 1 / bias_resistance, dtype=complex)
    y_reverse = 1j * omega * p.cgd
    g_m = p.transconductance(omega) * gate_ratio(omega, p)
    y_out = 1 / p.rds + 1j * omega * p.cds

    # Eliminate the gate node: Vgate = (y_couple V1 + y_reverse V2) / y_node
    y_node = y_couple + y_branch + y_bias + y_reverse
    y = numpy.empty(omega.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = y_couple + 1j * omega * bottom_plate - y_couple ** 2 / y_node
    y[..., 0, 1] = -y_couple * y_reverse / y_node
    y[..., 1, 0] = (g_m - y_reverse) * y_couple / y_node
    y[..., 1, 1] = y_out + y_reverse + (g_m - y_reverse) * y_reverse / y_node
    return y
