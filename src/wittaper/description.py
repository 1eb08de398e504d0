# Amplifier description

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, tomlfile

GATE_BIAS_RESISTANCE_MIN = 15000.0
DAMPER_RESISTANCE = (10.0, 30.0)
SPIRAL_WIDTH = (2.0, 20.0)
SPIRAL_SPACING = (2.0, 10.0)
SPIRAL_DIAMETER = (20.0, 300.0)
SPIRAL_TURNS = (1, 4)
GRID = 0.005
SEGMENTS = ("gate_left", "gate_right", "drain_left", "drain_right")
MIRROR_RATIO = (1, 15)
CELLS_MAX = 12

# Gain cells of an amplifier stay where the per-width model was fitted, because the model, the search
# and the Verilog-A view all read it there
FITTED_FINGER = (2.5, 10.0)
FITTED_FINGERS_MIN = 3
FITTED_LENGTH = kit.MOS_LENGTH_MIN

# A cell name is a file name and a SPICE subcircuit name. ngspice folds case where Magic, KLayout and
# netgen do not, so names are kept to lower case, and the models that the netlists call are left free.
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")
MODEL_NAMES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", *kit.RESISTOR_LIMITS, "inductor2")


class DescriptionError(ValueError):
    """A description value that the kit or the amplifier cannot take; names the field."""


def fail(where, message):
    raise DescriptionError(f"{where}: {message}")


def check_name(where, name):
    if not CELL_NAME.fullmatch(name):
        fail(where, f"{name!r} is not a cell name, which must be a lower-case ASCII letter followed by lower-case "
             f"letters, digits and underscores")
    if name in MODEL_NAMES:
        fail(where, f"'{name}' is the name of a model that the netlists call")


def on_grid(where, value):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        fail(where, f"{value} um is off the {GRID} um grid")


def within(where, value, low, high, unit="um"):
    if not (low <= value <= high):
        fail(where, f"{value:g} {unit} is outside {low:g} to {high:g} {unit}")


@dataclass(frozen=True)
class Device:
    """Common-source sg13_lv_nmos; the common-gate device is twice as wide with the same fingers."""

    width: float
    finger: float
    length: float = kit.MOS_LENGTH_MIN

    @property
    def fingers(self):
        return round(self.width / self.finger)

    @property
    def cascode_width(self):
        return 2 * self.width

    @property
    def cascode_fingers(self):
        return 2 * self.fingers

    def check(self, where):
        within(f"{where}.length", self.length, kit.MOS_LENGTH_MIN, kit.MOS_LENGTH_MAX)
        within(f"{where}.finger", self.finger, kit.MOS_FINGER_MIN, kit.MOS_FINGER_MAX)
        on_grid(f"{where}.length", self.length)
        on_grid(f"{where}.finger", self.finger)
        if self.width < self.finger:
            fail(f"{where}.width", f"{self.width:g} um is less than one finger of {self.finger:g} um")
        if abs(self.width / self.finger - self.fingers) > 1e-6:
            fail(f"{where}.width", f"{self.width:g} um is not a whole number of {self.finger:g} um fingers")
        if self.cascode_fingers > kit.MOS_FINGERS_MAX:
            fail(f"{where}.width", f"the common-gate device would need {self.cascode_fingers} fingers, "
                  f"more than {kit.MOS_FINGERS_MAX}")


@dataclass(frozen=True)
class Capacitor:
    """cap_cmim, width and length of the MIM plate."""

    width: float
    length: float

    @property
    def area(self):
        return self.width * self.length

    @property
    def capacitance_ff(self):
        return kit.MIM_DENSITY_FF_UM2 * self.area

    def check(self, where):
        for name in ("width", "length"):
            value = getattr(self, name)
            within(f"{where}.{name}", value, kit.MIM_SIDE_DRAWN_MIN, kit.MIM_AREA_MAX / kit.MIM_SIDE_DRAWN_MIN)
            on_grid(f"{where}.{name}", value)
        if self.area > kit.MIM_AREA_MAX:
            fail(where, f"{self.area:g} um2 of MIM is more than the {kit.MIM_AREA_MAX:g} um2 of one device")


@dataclass(frozen=True)
class Resistor:
    """Straight rppd or rhigh."""

    kind: str
    width: float
    length: float

    @property
    def resistance(self):
        return kit.resistance(self.kind, self.width, self.length)

    def check(self, where):
        if self.kind not in kit.RESISTOR_LIMITS:
            fail(f"{where}.kind", f"'{self.kind}' is not one of {', '.join(kit.RESISTOR_LIMITS)}")
        limits = kit.RESISTOR_LIMITS[self.kind]
        within(f"{where}.width", self.width, limits["width_min"], kit.RESISTOR_SIZE_MAX)
        within(f"{where}.length", self.length, limits["length_min"], kit.RESISTOR_SIZE_MAX)
        on_grid(f"{where}.width", self.width)
        on_grid(f"{where}.length", self.length)


@dataclass(frozen=True)
class Spiral:
    """Octagonal TopMetal2 spiral, one ring a turn; diameter is the innermost ring's inner width across flats."""

    turns: int
    width: float
    spacing: float
    diameter: float

    def check(self, where):
        if not isinstance(self.turns, int) or isinstance(self.turns, bool):
            fail(f"{where}.turns", f"{self.turns!r} is not a whole number of turns")
        within(f"{where}.turns", self.turns, *SPIRAL_TURNS, unit="turns")
        within(f"{where}.width", self.width, *SPIRAL_WIDTH)
        within(f"{where}.spacing", self.spacing, *SPIRAL_SPACING)
        within(f"{where}.diameter", self.diameter, *SPIRAL_DIAMETER)
        for name in ("width", "spacing", "diameter"):
            on_grid(f"{where}.{name}", getattr(self, name))


@dataclass(frozen=True)
class SpiralCell:
    """A stand-alone spiral, signed off as a cell of its own."""

    name: str
    spiral: Spiral

    def check(self, where):
        check_name(f"{where}.name", self.name)
        self.spiral.check(f"{where}.spiral")


@dataclass(frozen=True)
class Segment:
    """One line segment beside a gain cell."""

    spiral: Spiral

    def check(self, where):
        self.spiral.check(f"{where}.spiral")


@dataclass(frozen=True)
class GainCell:
    """The active part of a unit cell: cascode, coupling, gate bias and common-gate network."""

    name: str
    device: Device
    coupling: Capacitor
    bias_resistor: Resistor
    bypass: Capacitor
    damper: Resistor

    def capacitors(self):
        return (self.coupling, self.bypass)

    def check(self, where):
        check_name(f"{where}.name", self.name)
        self.device.check(f"{where}.device")
        self.coupling.check(f"{where}.coupling")
        self.bias_resistor.check(f"{where}.bias_resistor")
        self.bypass.check(f"{where}.bypass")
        if self.damper.kind != "rppd":
            fail(f"{where}.damper.kind", f"'{self.damper.kind}' cannot be a damper, which must be rppd")
        self.damper.check(f"{where}.damper")

        # Keep to what the gain cell's layout can draw
        least = kit.least_strapped_finger()
        if self.device.finger < least - 1e-9:
            fail(f"{where}.device.finger", f"{self.device.finger:g} um is less than the {least:g} um whose source "
                  f"and drain straps hold a Via1")
        fingers = kit.least_barred_fingers(self.device.length)
        if self.device.fingers < fingers:
            fail(f"{where}.device.width", f"the common-source device has {self.device.fingers} finger, and its "
                  f"gate bar needs {fingers} or more to hold a contact")

        if self.bias_resistor.resistance < GATE_BIAS_RESISTANCE_MIN:
            fail(f"{where}.bias_resistor", f"{self.bias_resistor.resistance:.1f} ohm is less than "
                  f"{GATE_BIAS_RESISTANCE_MIN:.0f} ohm")
        low, high = DAMPER_RESISTANCE
        if not (low <= self.damper.resistance <= high):
            fail(f"{where}.damper", f"{self.damper.resistance:.3f} ohm is outside {low:g} to {high:g} ohm")


@dataclass(frozen=True)
class UnitCell:
    gain: GainCell
    gate_left: Segment
    gate_right: Segment
    drain_left: Segment
    drain_right: Segment

    def check(self, where):
        self.gain.check(f"{where}.gain")
        for name in SEGMENTS:
            getattr(self, name).check(f"{where}.{name}")


@dataclass(frozen=True)
class Termination:
    gate: Resistor
    drain: Resistor

    def check(self, where):
        self.gate.check(f"{where}.gate")
        self.drain.check(f"{where}.drain")


@dataclass(frozen=True)
class Bias:
    replica: Device
    filter: Capacitor
    gate_voltage: float = 0.7
    drain_voltage: float = 1.2
    reference_current_ua: float = 100.0
    mirror_ratio: int = 1

    def capacitors(self):
        return (self.filter,)

    def check(self, where):
        self.replica.check(f"{where}.replica")
        self.filter.check(f"{where}.filter")
        within(f"{where}.gate_voltage", self.gate_voltage, 0.3, 1.0, unit="V")
        within(f"{where}.drain_voltage", self.drain_voltage, 0.6, kit.MOS_VDS_MAX, unit="V")
        within(f"{where}.reference_current_ua", self.reference_current_ua, 1.0, 1000.0, unit="uA")
        low, high = MIRROR_RATIO
        if not isinstance(self.mirror_ratio, int) or isinstance(self.mirror_ratio, bool):
            fail(f"{where}.mirror_ratio", f"{self.mirror_ratio!r} is not a whole number")
        if not (low <= self.mirror_ratio <= high):
            fail(f"{where}.mirror_ratio", f"{self.mirror_ratio} is outside {low} to {high}")


@dataclass(frozen=True)
class Decoupling:
    """VDD decoupling: MIM plates straight from VDD to VSS, and more behind an rppd damper."""

    plate: Capacitor
    direct: int
    damped: int
    damper: Resistor

    def capacitors(self):
        return [self.plate] * (self.direct + self.damped)

    def check(self, where):
        self.plate.check(f"{where}.plate")
        self.damper.check(f"{where}.damper")
        if self.damper.kind != "rppd":
            fail(f"{where}.damper.kind", f"'{self.damper.kind}' cannot be a damper, which must be rppd")
        within(f"{where}.direct", self.direct, 1, 64, unit="plates")
        within(f"{where}.damped", self.damped, 1, 64, unit="plates")


@dataclass(frozen=True)
class Amplifier:
    name: str
    cells: tuple
    termination: Termination
    bias: Bias
    decoupling: Decoupling
    port_impedance: float = 50.0
    kit: str = kit.NAME

    def capacitors(self):
        found = self.decoupling.capacitors() + list(self.bias.capacitors())
        for cell in self.cells:
            found.extend(cell.gain.capacitors())
        return found

    def gain_cells(self):
        """The distinct gain cells, in order of first use."""
        found = {}
        for cell in self.cells:
            found.setdefault(cell.gain.name, cell.gain)
        return list(found.values())

    def check(self, where="amplifier"):
        if self.kit != kit.NAME:
            fail(f"{where}.kit", f"'{self.kit}' is not a kit that wittaper supports ({kit.NAME})")
        check_name(f"{where}.name", self.name)
        if not 1 <= len(self.cells) <= CELLS_MAX:
            fail(f"{where}.cell", f"{len(self.cells)} unit cells; an amplifier has 1 to {CELLS_MAX}")
        for index, cell in enumerate(self.cells):
            cell.check(f"{where}.cell[{index}]")
            fitted(f"{where}.cell[{index}].gain.device", cell.gain.device)
        self.termination.check(f"{where}.termination")
        self.bias.check(f"{where}.bias")
        self.decoupling.check(f"{where}.decoupling")
        seen = {}
        for index, cell in enumerate(self.cells):
            if seen.setdefault(cell.gain.name, cell.gain) != cell.gain:
                fail(f"{where}.cell[{index}].gain.name", f"'{cell.gain.name}' names two different gain cells")
        within(f"{where}.port_impedance", self.port_impedance, 1.0, 1000.0, unit="ohm")
        check_mim_total(self.capacitors(), where)


def fitted(where, device):
    """Refuse an amplifier's gain device outside the geometry of the per-width fit."""
    within(f"{where}.finger", device.finger, *FITTED_FINGER)
    if device.fingers < FITTED_FINGERS_MIN:
        fail(f"{where}.width", f"{device.fingers} fingers; the per-width model was fitted on {FITTED_FINGERS_MIN} "
             f"or more")
    if abs(device.length - FITTED_LENGTH) > 1e-9:
        fail(f"{where}.length", f"{device.length:g} um; the per-width model was fitted at {FITTED_LENGTH:g} um")


def check_mim_total(capacitors, where):
    total = sum(capacitor.area for capacitor in capacitors)
    if total > kit.MIM_TOTAL_AREA_MAX:
        fail(where, f"{total:.3f} um2 of MIM in all is more than {kit.MIM_TOTAL_AREA_MAX:g} um2")


# Reading from TOML

def build(cls, data, where, nested=None):
    """Build a frozen dataclass from a table, naming any missing, unknown or mistyped field.

    nested names the dataclasses, beyond the amplifier's own, that a field may hold as a table."""
    if not isinstance(data, dict):
        fail(where, f"expected a table, found {type(data).__name__}")
    fields = {item.name: item for item in dataclasses.fields(cls)}
    unknown = sorted(set(data) - set(fields))
    if unknown:
        fail(f"{where}.{unknown[0]}", "unknown field")
    values = {}
    for name, item in fields.items():
        here = f"{where}.{name}"
        if name not in data:
            if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING:
                fail(here, "missing field")
            continue
        values[name] = convert(item.type, data[name], here, nested)
    return cls(**values)


_NESTED = {"Device": Device, "Capacitor": Capacitor, "Resistor": Resistor, "Spiral": Spiral, "SpiralCell": SpiralCell,
           "Segment": Segment, "GainCell": GainCell, "Termination": Termination, "Bias": Bias,
           "Decoupling": Decoupling}


def convert(kind, value, where, nested=None):
    kind = kind if isinstance(kind, str) else kind.__name__
    tables = {**_NESTED, **(nested or {})}
    if kind in tables:
        return build(tables[kind], value, where, nested)
    if kind == "float":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(where, f"{value!r} is not a number")
        return float(value)
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            fail(where, f"{value!r} is not a whole number")
        return value
    if kind == "str":
        if not isinstance(value, str):
            fail(where, f"{value!r} is not a string")
        return value
    raise TypeError(f"no reader for {kind} at {where}")


def load(path):
    path = Path(path)
    return tomlfile.load(path, DescriptionError, "a TOML description")


def is_amplifier(data):
    return "termination" in data or isinstance(data.get("cell"), list)


def amplifier_from(data, path):
    """Build and check an amplifier from the tables of its description file."""
    where = Path(path).stem
    if not is_amplifier(data) and ("gain_cell" in data or "spiral" in data):
        fail(where, f"{path} is a file of stand-alone cells, and this reads an amplifier description")

    # Check the top-level fields
    known = {"name", "kit", "cell", "termination", "bias", "decoupling", "port_impedance"}
    unknown = sorted(set(data) - known)
    if unknown:
        fail(f"{where}.{unknown[0]}", "unknown field")
    for name in ("name", "cell", "termination", "bias", "decoupling"):
        if name not in data:
            fail(f"{where}.{name}", "missing field")

    # Build and check the amplifier
    cells = data["cell"]
    if not isinstance(cells, list):
        fail(f"{where}.cell", "expected an array of tables ([[cell]])")
    unit_cells = tuple(build(UnitCell, cell, f"{where}.cell[{index}]") for index, cell in enumerate(cells))
    amplifier = Amplifier(
        name=convert("str", data["name"], f"{where}.name"),
        kit=convert("str", data.get("kit", kit.NAME), f"{where}.kit"),
        cells=unit_cells,
        termination=build(Termination, data["termination"], f"{where}.termination"),
        bias=build(Bias, data["bias"], f"{where}.bias"),
        decoupling=build(Decoupling, data["decoupling"], f"{where}.decoupling"),
        port_impedance=convert("float", data.get("port_impedance", 50.0), f"{where}.port_impedance"),
    )
    amplifier.check(where)
    return amplifier


# Writing to TOML

def _value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise TypeError(f"{value!r} has no TOML form here")
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return repr(value)


def _assignment(item, name):
    value = getattr(item, name)
    return f"{name} = {_inline(value) if dataclasses.is_dataclass(value) else _value(value)}"


def _inline(item):
    """One dataclass as an inline TOML table, its fields in declaration order."""
    return "{ " + ", ".join(_assignment(item, field.name) for field in dataclasses.fields(item)) + " }"


def amplifier_toml(amplifier, header=()):
    """The TOML text of an amplifier description, which read_amplifier reads back to an equal one."""
    lines = [f"# {line}" if line else "#" for line in header]
    lines += [_assignment(amplifier, name) for name in ("name", "kit", "port_impedance")]
    for cell in amplifier.cells:
        lines += ["", "[[cell]]", *[_assignment(cell, name) for name in SEGMENTS], "", "[cell.gain]"]
        lines += [_assignment(cell.gain, field.name) for field in dataclasses.fields(cell.gain)]
    for table in ("termination", "bias", "decoupling"):
        item = getattr(amplifier, table)
        lines += ["", f"[{table}]", *[_assignment(item, field.name) for field in dataclasses.fields(item)]]
    return "\n".join(lines) + "\n"


CELL_TABLES = {"gain_cell": GainCell, "spiral": SpiralCell}


def cells_from(data, path, table):
    """Build and check the stand-alone cells of one kind ([[gain_cell]] or [[spiral]] tables) of a cell file."""
    cls = CELL_TABLES[table]
    where = Path(path).stem
    if is_amplifier(data):
        fail(where, f"{path} describes an amplifier, and this reads a file of [[{table}]] tables")

    # Check the file's fields
    unknown = sorted(set(data) - {"kit", table})
    if unknown:
        fail(f"{where}.{unknown[0]}", "unknown field")
    name = data.get("kit", kit.NAME)
    if name != kit.NAME:
        fail(f"{where}.kit", f"'{name}' is not a kit that wittaper supports ({kit.NAME})")
    cells = data.get(table)
    if not isinstance(cells, list) or not cells:
        fail(f"{where}.{table}", f"missing field ([[{table}]] tables)")

    # Build and check each cell
    built = []
    for index, cell in enumerate(cells):
        here = f"{where}.{table}[{index}]"
        item = build(cls, cell, here)
        item.check(here)
        built.append(item)

    # Refuse a name used twice
    names = [cell.name for cell in built]
    for index, name in enumerate(names):
        if name in names[:index]:
            fail(f"{where}.{table}[{index}].name", f"the name '{name}' is used twice")
    if cls is GainCell:
        check_mim_total([capacitor for cell in built for capacitor in cell.capacitors()], where)
    return tuple(built)
