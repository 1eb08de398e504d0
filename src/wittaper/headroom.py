# Gain cell headroom

from dataclasses import dataclass
from pathlib import Path

from . import bias, description, netlist, spice
from .corners import LIMITS, TYPICAL_CORNER, read_corners

MARGIN_MIN = 0.05
ITERATIONS = 200
DEVICES = {"common_source": "xmcs", "common_gate": "xmcg"}
DEVICE_LABELS = {"common_source": "common-source", "common_gate": "common-gate"}
REPLICA_CURRENT = bias.device_vector(bias.REPLICA_SOURCE, "ids")


class HeadroomError(RuntimeError):
    """A headroom run that could not give a full operating point."""


# Operating point figures

@dataclass(frozen=True)
class DevicePoint:
    vds: float
    vdsat: float
    current: float

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass(frozen=True)
class CornerPoint:
    corner: str
    vdd: float
    vgb: float
    mid: float
    common_source: DevicePoint
    common_gate: DevicePoint
    replica_current: float
    replica_width: float

    def devices(self):
        return {name: getattr(self, name) for name in DEVICES}


@dataclass(frozen=True)
class HeadroomReport:
    cell: str
    width: float
    gate_voltage: float
    density: float
    points: tuple
    bias: description.Bias = None

    def worst(self):
        """Return (corner, device name, margin) of the smallest VDS - VDSAT."""
        if not self.points:
            raise HeadroomError(f"{self.cell}: no corner was run")
        found = None
        for point in self.points:
            for name, device in point.devices().items():
                if found is None or device.margin < found[2]:
                    found = (point.corner, name, device.margin)
        return found

    @property
    def passed(self):
        if not self.points:
            return False
        return all(device.margin >= MARGIN_MIN for point in self.points for device in point.devices().values())

    def table(self):
        width = max([len("corner")] + [len(point.corner) for point in self.points])
        source = ""
        if self.bias is not None:
            source = (f", biased by {self.bias.mirror_ratio} x {self.bias.reference_current_ua:g} uA into a "
                      f"{self.bias.replica.width:g} um replica")
        lines = [f"{self.cell}: W = {self.width:g} um, {self.density * 1e6:.2f} uA/um at {TYPICAL_CORNER} "
                 f"and VGB = {self.gate_voltage:g} V{source}",
                 f"{'corner':<{width}} {'VDD':>6} {'VGB':>6} {'Id':>7} {'CS VDS':>7} {'CS VDS-VDSAT':>13} "
                 f"{'CG VDS':>7} {'CG VDS-VDSAT':>13}",
                 f"{'':<{width}} {'V':>6} {'V':>6} {'mA':>7} {'V':>7} {'mV':>13} {'V':>7} {'mV':>13}"]
        for point in self.points:
            source, gate = point.common_source, point.common_gate
            lines.append(f"{point.corner:<{width}} {point.vdd:6.3f} {point.vgb:6.3f} {source.current * 1e3:7.3f} "
                         f"{source.vds:7.3f} {source.margin * 1e3:13.1f} "
                         f"{gate.vds:7.3f} {gate.margin * 1e3:13.1f}")
        if not self.points:
            lines.append("no corner was run: fail")
            return "\n".join(lines)
        corner, name, margin = self.worst()
        verdict = "pass" if self.passed else "fail"
        lines.append(f"worst: {DEVICE_LABELS[name]} device at {corner}, VDS - VDSAT = {margin * 1e3:.1f} mV "
                     f"against {MARGIN_MIN * 1e3:.0f} mV: {verdict}")
        return "\n".join(lines)


# Operating point benches

def device_vector(device, quantity):
    return f"@n.x1.{device}.nsg13_lv_nmos[{quantity}]"


def vectors():
    names = ["v(vdd)", "v(vgb)", "v(x1.mid)", REPLICA_CURRENT]
    for device in DEVICES.values():
        names += [device_vector(device, quantity) for quantity in ("vds", "vdss", "ids")]
    return names


def deck(gain, corner, bias_cell, gate_voltage=None):
    """Operating point bench, the gate bias from the replica bias cell or held at a fixed voltage."""
    lines = [f"{gain.name} headroom at {corner.name}",
             *corner.library_lines(),
             f".temp {corner.temp:g}",
             f".options itl1={ITERATIONS}",
             netlist.gain_cell(gain, "wittaper.headroom"),
             bias.subcircuit(bias_cell, "wittaper.headroom"),
             f"X1 G D VGB VDD VSS {gain.name}",
             f"Xbias IBIAS VGB VDD VSS {bias.NAME}",
             "Vss VSS 0 0",
             f"Vdd VDD VSS {corner.vdd:g}",
             f"Vdrain D VSS {corner.vdd:g}",
             "Vgate G VSS 0",
             f"Iref VDD IBIAS {bias_cell.reference_current_ua * 1e-6:.6e}"]

    # Hold VGB for the density step. The bias cell stays in that bench too, so that both benches
    # print the same vectors.
    if gate_voltage is not None:
        lines.append(f"Vgb VGB VSS {gate_voltage:g}")

    lines += [".control", "op"]
    lines += [f"print {name}" for name in vectors()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_point(corner, values, replica_width):
    def device(name):
        return DevicePoint(vds=values[device_vector(name, "vds")], vdsat=values[device_vector(name, "vdss")],
                           current=values[device_vector(name, "ids")])

    return CornerPoint(corner=corner.name, vdd=values["v(vdd)"], vgb=values["v(vgb)"], mid=values["v(x1.mid)"],
                       common_source=device(DEVICES["common_source"]),
                       common_gate=device(DEVICES["common_gate"]),
                       replica_current=values[REPLICA_CURRENT], replica_width=replica_width)


def run(gain, folder, limits=LIMITS, ngspice="ngspice"):
    """Headroom of one gain cell at every locked corner, biased by the replica bias cell."""
    folder = Path(folder)
    corners = read_corners(limits)
    typical = next(corner for corner in corners if corner.name == TYPICAL_CORNER)
    gate_voltage = description.Bias.gate_voltage

    # Size the bias cell
    sizing = bias.size(gain.device.finger, folder / "bias", gate_voltage=gate_voltage, limits=limits,
                       ngspice=ngspice)
    replica_width = sizing.bias.replica.width

    # Find the typical current density
    text = spice.run(deck(gain, typical, sizing.bias, gate_voltage=gate_voltage), folder / "density", ngspice)
    values = spice.parse(text, vectors())
    current = values[device_vector(DEVICES["common_source"], "ids")]
    if current <= 0:
        raise HeadroomError(f"{gain.name}: common-source current {current:.3e} A at {TYPICAL_CORNER}")
    density = current / gain.device.width
    print(f"headroom: {gain.name} density at {TYPICAL_CORNER}: Id = {current * 1e3:.3f} mA at "
          f"VGB = {gate_voltage:g} V, {density * 1e6:.2f} uA/um", flush=True)

    # Run every corner
    points = []
    for corner in corners:
        text = spice.run(deck(gain, corner, sizing.bias), folder / corner.name, ngspice)
        point = corner_point(corner, spice.parse(text, vectors()), replica_width)
        points.append(point)
        margin = min(device.margin for device in point.devices().values())
        print(f"headroom: {gain.name} {corner.name}: VGB = {point.vgb:.3f} V, "
              f"Id = {point.common_source.current * 1e3:.3f} mA, smallest VDS - VDSAT = {margin * 1e3:.1f} mV",
              flush=True)

    return HeadroomReport(cell=gain.name, width=gain.device.width, gate_voltage=gate_voltage, density=density,
                          points=tuple(points), bias=sizing.bias)
