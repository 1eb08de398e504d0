# Verilog-A gain cell models

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cellfit, perwidth, predict, reader, spice
from .corners import TYPICAL_CORNER, read_corners
from .smallsignal import two_port

ROOT = Path(__file__).resolve().parents[2]
FOLDER = "veriloga"
OPENVAF = "openvaf"
PORTS = ("G", "D", "VGB", "VDD", "VSS")
PREFIXES = {"common_source": "cs", "common_gate": "cg"}

# Agreement with smallsignal.two_port over the extraction's band
MAGNITUDE_BOUND_DB = 0.1
PHASE_BOUND_DEGREES = 1.0
POINTS_PER_DECADE = 20
START = perwidth.START
STOP = perwidth.STOP
PORT_IMPEDANCE = cellfit.PORT_IMPEDANCE

ESCAPE = re.compile(r"\x1b\[[0-9;]*m")


class VerilogAError(RuntimeError):
    """A Verilog-A model that cannot be written, compiled or simulated; names its cell."""


@dataclass(frozen=True)
class CellModel:
    """Elements of one gain cell at one corner, and the per-width model they came from."""

    name: str
    cascode: object
    network: object
    corner: str
    kit: str
    width: float
    finger: float


def cell_models(amplifier, corner=TYPICAL_CORNER, values=None):
    """The model of every distinct gain cell of an amplifier at a corner (a name), from the extraction cache."""
    values = values or predict.corner_values(corner)
    per_width = values.per_width
    found = []
    for gain in amplifier.gain_cells():
        try:
            cascode = per_width.at(gain.device.width, gain.device.finger)
        except cellfit.FitError as error:
            raise VerilogAError(f"Verilog-A model of {gain.name}: {error}") from None
        found.append(CellModel(name=gain.name, cascode=cascode, network=per_width.gate_network(gain),
                               corner=values.corner.name, kit=per_width.kit, width=gain.device.width,
                               finger=gain.device.finger))
    return found


# Module text

RANGES = {0.0: " from [0:inf)", "above 0": " from (0:inf)", None: ""}
UNITS = {"rg": "ohm", "cgs": "F", "cgd": "F", "gm": "S", "gmb": "S", "tau": "s", "gds": "S", "cjs": "F",
         "cjd": "F", "rwell": "ohm", "coupling": "F", "bottom_plate": "F", "bias_resistance": "ohm"}


def parameters(model):
    """(name, value, least) of every parameter of a cell's module; least is 0, 'above 0' or None."""
    network = model.network
    rows = [("coupling", network.coupling, "above 0"), ("bottom_plate", network.bottom_plate, 0.0),
            ("bias_resistance", network.bias_resistance, "above 0")]
    for role, prefix in PREFIXES.items():
        rows += [(f"{prefix}_{name}", value, least) for name, value, least in getattr(model.cascode, role).elements()]
    return rows


def checked(model):
    """Every parameter of a cell's module, each a finite number within its range."""
    rows = parameters(model)
    for name, value, least in rows:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VerilogAError(f"Verilog-A model of {model.name}: {name} is {value!r}, not a finite number")
        if (least == 0.0 and value < 0) or (least == "above 0" and not value > 0):
            raise VerilogAError(f"Verilog-A model of {model.name}: {name} is {value:.6g}; it must be "
                                f"{'zero or more' if least == 0.0 else 'positive'}")
    return rows


def device_lines(prefix, gate, drain, source):
    """Branches of one device; the delayed node holds Vgs through the all-pass of the delay."""
    inner, body, delayed = f"{prefix}_gate", f"{prefix}_body", f"{prefix}_delayed"
    return [f"I({gate}, {inner}) <+ V({gate}, {inner}) / {prefix}_rg;",
            f"I({inner}, {source}) <+ {prefix}_cgs * ddt(V({inner}, {source}));",
            f"I({inner}, {drain}) <+ {prefix}_cgd * ddt(V({inner}, {drain}));",
            f"// {delayed} holds Vgs through the all-pass (1 - s {prefix}_tau/2) / (1 + s {prefix}_tau/2)",
            f"I({delayed}, VSS) <+ V({delayed}, VSS) - V({inner}, {source})",
            f"    + 0.5 * {prefix}_tau * ddt(V({delayed}, VSS) + V({inner}, {source}));",
            f"I({drain}, {source}) <+ {prefix}_gm * V({delayed}, VSS) + {prefix}_gmb * V({body}, {source})",
            f"    + {prefix}_gds * V({drain}, {source});",
            f"I({source}, {body}) <+ {prefix}_cjs * ddt(V({source}, {body}));",
            f"I({drain}, {body}) <+ {prefix}_cjd * ddt(V({drain}, {body}));",
            f"I({body}, VSS) <+ V({body}, VSS) / {prefix}_rwell;"]


def text(model, command):
    """Verilog-A source of one cell's module, named after the cell, with its values as parameter defaults."""
    # Write the header and ports
    rows = checked(model)
    fingers = round(model.width / model.finger)
    groups = {"": "Gate network", "cs": f"Common-source device, {model.width:g} um in {fingers} fingers",
              "cg": f"Common-gate device, {2 * model.width:g} um in {2 * fingers} fingers"}
    lines = [f"// {model.name} small-signal model",
             f"// Generated by `{command}` from the per-width model of {model.kit} at the {model.corner} corner;",
             "// do not edit. The model is linear and noiseless, for AC and S-parameter analyses.",
             "",
             '`include "disciplines.vams"',
             "",
             f"module {model.name}({', '.join(PORTS)});",
             f"    inout {', '.join(PORTS)};",
             f"    electrical {', '.join(PORTS)};",
             "    electrical gate, middle, " + ", ".join(f"{prefix}_{node}" for prefix in PREFIXES.values()
                                                          for node in ("gate", "body", "delayed")) + ";"]

    # Add the parameters by group
    group = None
    for name, value, least in rows:
        prefix, _, element = name.partition("_")
        if prefix not in groups:
            prefix, element = "", name
        if prefix != group:
            group = prefix
            lines += ["", f"    // {groups[prefix]}"]
        lines.append(f"    parameter real {name} = {value:.12g}{RANGES[least]};  // {UNITS[element]}")

    # Add the analog block
    body = ["// Gate network",
            "I(G, gate) <+ coupling * ddt(V(G, gate));",
            "I(G, VSS) <+ bottom_plate * ddt(V(G, VSS));",
            "I(gate, VGB) <+ V(gate, VGB) / bias_resistance;",
            "",
            "// Common-source device, source on VSS",
            *device_lines("cs", "gate", "middle", "VSS"),
            "",
            "// Common-gate device, gate fed from VDD",
            *device_lines("cg", "VDD", "D", "middle")]
    lines += ["", "    analog begin"]
    lines += [f"        {line}" if line else "" for line in body]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


# OpenVAF compilation

def compile_model(source, output, name, openvaf=OPENVAF):
    """Compile one Verilog-A file with OpenVAF into an .osdi file.

    The target CPU is generic, because OpenVAF's default tunes the code to the machine that compiles it."""
    executable = shutil.which(openvaf)
    if executable is None:
        raise VerilogAError(f"Verilog-A model of {name}: '{openvaf}' is not on PATH, and OpenVAF compiles the model")
    Path(output).unlink(missing_ok=True)
    result = subprocess.run([executable, "--target_cpu", "generic", "-o", str(output), str(source)],
                            capture_output=True, text=True)
    messages = [line.strip() for line in ESCAPE.sub("", result.stdout + result.stderr).splitlines() if line.strip()]
    if result.returncode != 0 or not Path(output).is_file():
        detail = next((line for line in messages if "error" in line.lower()), messages[0] if messages else "no output")
        raise VerilogAError(f"Verilog-A model of {name}: openvaf exited with {result.returncode} on "
                            f"{Path(source).name}: {detail}")


def write(model, command, source, output, openvaf=OPENVAF):
    """Write one cell's Verilog-A file and compile it."""
    Path(source).write_text(text(model, command))
    compile_model(source, output, model.name, openvaf)


# Small-signal model agreement

def deck(name, osdi, points_per_decade=POINTS_PER_DECADE):
    """S-parameter bench of one compiled cell, port 1 on G and port 2 on D, the other pins on ground."""
    vectors = " ".join(perwidth.S_VECTORS)
    return "\n".join([f"{name} Verilog-A model sp bench",
                      f"N1 {' '.join(PORTS)} {name}_model",
                      f".model {name}_model {name}",
                      "Vgb VGB 0 0",
                      "Vdd VDD 0 0",
                      "Vss VSS 0 0",
                      f"V1 G 0 dc 0 ac 1 portnum 1 z0 {PORT_IMPEDANCE:g}",
                      f"V2 D 0 dc 0 ac 1 portnum 2 z0 {PORT_IMPEDANCE:g}",
                      ".control",
                      f"pre_osdi '{Path(osdi).resolve()}'",
                      f"sp dec {points_per_decade} {START:g} {STOP:g}",
                      f"wrdata {perwidth.SWEEP_FILE} {vectors}",
                      f"sp lin 1 {STOP:g} {STOP:g}",
                      f"wrdata {perwidth.STOP_FILE} {vectors}",
                      ".endc",
                      ".end"]) + "\n"


def simulate(name, osdi, folder, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Frequencies and S matrices of a compiled cell from ngspice."""
    if not Path(osdi).is_file():
        raise VerilogAError(f"Verilog-A model of {name}: {osdi} does not exist")
    try:
        spice.run(deck(name, osdi, points_per_decade), folder, ngspice, name="veriloga")
        return perwidth.read_results(folder)
    except spice.SpiceError as error:
        raise VerilogAError(f"Verilog-A model of {name}: {error}") from None


def reference(frequency, model):
    """S matrices of smallsignal.two_port of the same cell, gate network and bottom plate included."""
    network = model.network
    y = two_port(frequency, model.cascode, network.coupling, network.bias_resistance, network.bottom_plate)
    return cellfit.y_to_s(y, PORT_IMPEDANCE)


@dataclass(frozen=True)
class Agreement:
    """Worst magnitude (dB) and phase (degrees) differences over all four S-parameters, with where each falls."""

    name: str
    corner: str
    start: float
    stop: float
    points: int
    magnitude_db: float
    magnitude_at: tuple
    phase_degrees: float
    phase_at: tuple

    def misses(self, magnitude_bound=MAGNITUDE_BOUND_DB, phase_bound=PHASE_BOUND_DEGREES):
        found = []
        if not self.magnitude_db <= magnitude_bound:
            found.append(f"magnitude {self.magnitude_db:.3g} dB in {self.magnitude_at[0]} at "
                         f"{self.magnitude_at[1] / 1e9:.3g} GHz, bound {magnitude_bound:g} dB")
        if not self.phase_degrees <= phase_bound:
            found.append(f"phase {self.phase_degrees:.3g} degrees in {self.phase_at[0]} at "
                         f"{self.phase_at[1] / 1e9:.3g} GHz, bound {phase_bound:g} degrees")
        return found

    def line(self):
        return (f"{self.name} at {self.corner}: {self.points} points from {self.start / 1e9:.3g} to "
                f"{self.stop / 1e9:.3g} GHz; "
                f"magnitude {self.magnitude_db:.2e} dB in {self.magnitude_at[0]} at "
                f"{self.magnitude_at[1] / 1e9:.3g} GHz; phase {self.phase_degrees:.2e} degrees in {self.phase_at[0]} "
                f"at {self.phase_at[1] / 1e9:.3g} GHz")


def compare(name, corner, frequency, found, expected):
    """Point-by-point difference of two sets of S matrices (frequency, 2, 2) on the same frequencies."""
    found = numpy.asarray(found, dtype=complex)
    expected = numpy.asarray(expected, dtype=complex)
    frequency = numpy.asarray(frequency, dtype=float)
    if found.shape != expected.shape or found.shape != frequency.shape + (2, 2) or frequency.size == 0:
        raise VerilogAError(f"Verilog-A model of {name}: cannot compare {found.shape} with {expected.shape} on "
                            f"{frequency.shape} frequencies")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = found / expected
    if not numpy.all(numpy.isfinite(ratio)) or numpy.any(ratio == 0):
        raise VerilogAError(f"Verilog-A model of {name}: an S-parameter is zero or not finite, so it has no "
                            f"magnitude in dB or phase")

    # Find the worst differences
    magnitude = numpy.abs(20 * numpy.log10(numpy.abs(ratio)))
    phase = numpy.abs(numpy.degrees(numpy.angle(ratio)))

    def where(values):
        point, row, column = numpy.unravel_index(int(numpy.argmax(values)), values.shape)
        return float(values[point, row, column]), (f"S{row + 1}{column + 1}", float(frequency[point]))

    worst_magnitude, magnitude_at = where(magnitude)
    worst_phase, phase_at = where(phase)
    return Agreement(name=name, corner=corner, start=float(frequency.min()), stop=float(frequency.max()),
                     points=int(frequency.size), magnitude_db=worst_magnitude,
                     magnitude_at=magnitude_at, phase_degrees=worst_phase, phase_at=phase_at)


def agreement(model, osdi, folder, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Simulate a compiled cell in ngspice and compare it with two_port of the same elements."""
    frequency, found = simulate(model.name, osdi, folder, points_per_decade, ngspice)
    return compare(model.name, model.corner, frequency, found, reference(frequency, model))


# Command line

def check(design, corner, out, points_per_decade=POINTS_PER_DECADE):
    """Write, compile and simulate the model of every gain cell of a design at one corner."""
    amplifier = reader.read_amplifier(design)
    command = f"python -m wittaper.veriloga {design} --corner {corner}"
    results = []
    for model in cell_models(amplifier, corner):
        folder = Path(out) / corner / model.name
        folder.mkdir(parents=True, exist_ok=True)
        source, output = folder / f"{model.name}.va", folder / f"{model.name}.osdi"
        write(model, command, source, output)
        results.append(agreement(model, output, folder, points_per_decade))
        print(results[-1].line(), flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wittaper.veriloga",
                                     description="write and compile the Verilog-A model of every gain cell of an "
                                                 "amplifier at a corner, and compare its S-parameters in ngspice with "
                                                 "the small-signal model's own two-port")
    parser.add_argument("design", nargs="+", help="amplifier descriptions")
    parser.add_argument("--corner", action="append", help=f"corner (repeat for more; default: {TYPICAL_CORNER})")
    parser.add_argument("--out", default=str(ROOT / "build" / FOLDER / "check"),
                        help="run folder (default: build/veriloga/check)")
    parser.add_argument("--points", type=int, default=POINTS_PER_DECADE, help="points a decade (default: 20)")
    arguments = parser.parse_args(argv)
    if arguments.points < 1:
        parser.error("--points must be 1 or more")
    try:
        names = {corner.name for corner in read_corners()}
        corners = arguments.corner or [TYPICAL_CORNER]
        unknown = [name for name in corners if name not in names]
        if unknown:
            raise VerilogAError(f"no corner named '{unknown[0]}' (there are {', '.join(sorted(names))})")
        results = [item for design in arguments.design for corner in corners
                   for item in check(design, corner, arguments.out, arguments.points)]
    except (ValueError, RuntimeError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 2

    # Print the worst differences
    print(f"{'cell':<16} {'corner':<10} {'|dS| dB':>9} {'in':>4} {'GHz':>6} {'phase':>9} {'in':>4} {'GHz':>6}  "
          f"verdict ({MAGNITUDE_BOUND_DB:g} dB, {PHASE_BOUND_DEGREES:g} degrees)")
    for item in results:
        misses = item.misses()
        print(f"{item.name:<16} {item.corner:<10} {item.magnitude_db:9.2e} {item.magnitude_at[0]:>4} "
              f"{item.magnitude_at[1] / 1e9:6.3g} {item.phase_degrees:9.2e} {item.phase_at[0]:>4} "
              f"{item.phase_at[1] / 1e9:6.3g}  {'misses' if misses else 'within'}")
    return 1 if any(item.misses() for item in results) else 0


if __name__ == "__main__":
    sys.exit(main())
