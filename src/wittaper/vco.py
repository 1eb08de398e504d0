# Ring oscillator description

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .description import Resistor, build, check_name, fail, load, on_grid, within

STAGES = (3, 8)
CONTROL_POINTS = (5, 21)
CONTROL_LIMIT = 0.6
COMMON_MODE = (0.3, 1.2)
REFERENCE_CURRENT_UA = (1.0, 1000.0)

# The kit's model shares the drains of a finger pair, so only an even finger count scales exactly with width
FINGER_STEP = 2


@dataclass(frozen=True)
class Transistor:
    """sg13_lv_nmos drawn in the oscillator's finger width."""

    width: float
    length: float = kit.MOS_LENGTH_MIN

    def fingers(self, finger):
        return round(self.width / finger)

    def check(self, where, finger):
        within(f"{where}.length", self.length, kit.MOS_LENGTH_MIN, kit.MOS_LENGTH_MAX)
        on_grid(f"{where}.length", self.length)
        count = self.width / finger
        if abs(count - round(count)) > 1e-6:
            fail(f"{where}.width", f"{self.width:g} um is not a whole number of {finger:g} um fingers")
        count = round(count)
        if count < FINGER_STEP or count % FINGER_STEP:
            fail(f"{where}.width", f"{self.width:g} um is {count} finger(s) of {finger:g} um; the count must be "
                  f"even and at least {FINGER_STEP}, as the extraction's devices are")
        if count > kit.MOS_FINGERS_MAX:
            fail(f"{where}.width", f"{count} fingers are more than {kit.MOS_FINGERS_MAX}")


@dataclass(frozen=True)
class Control:
    """Differential control voltage VCTRLP - VCTRLN about a common mode, and its test points."""

    common_mode: float
    low: float
    high: float
    points: int

    def values(self):
        step = (self.high - self.low) / (self.points - 1)
        return tuple(round(self.low + index * step, 6) for index in range(self.points))

    def check(self, where):
        within(f"{where}.common_mode", self.common_mode, *COMMON_MODE, unit="V")
        for name in ("low", "high"):
            within(f"{where}.{name}", getattr(self, name), -CONTROL_LIMIT, CONTROL_LIMIT, unit="V")
        if not self.low < self.high:
            fail(f"{where}.high", f"{self.high:g} V is not above low, {self.low:g} V")
        if not isinstance(self.points, int) or isinstance(self.points, bool):
            fail(f"{where}.points", f"{self.points!r} is not a whole number")
        within(f"{where}.points", self.points, *CONTROL_POINTS, unit="points")


@dataclass(frozen=True)
class RingOscillator:
    """A ring of differential stages, each with a direct and a delayed pair under a steering pair."""

    name: str
    stages: int
    finger: float
    direct: Transistor
    delayed: Transistor
    steering: Transistor
    tail: Transistor
    reference: Transistor
    load: Resistor
    delay: Resistor
    degeneration: Resistor
    control: Control
    reference_current_ua: float = 100.0
    kit: str = kit.NAME

    def transistors(self):
        return {name: getattr(self, name) for name in ("direct", "delayed", "steering", "tail", "reference")}

    @property
    def mirror_ratio(self):
        """Stage current over the reference current; each stage has two tail halves."""
        return 2 * self.tail.width / self.reference.width

    @property
    def stage_current(self):
        return self.mirror_ratio * self.reference_current_ua * 1e-6

    def check(self, where="ring"):
        if self.kit != kit.NAME:
            fail(f"{where}.kit", f"'{self.kit}' is not a kit that wittaper supports ({kit.NAME})")
        check_name(f"{where}.name", self.name)
        if not isinstance(self.stages, int) or isinstance(self.stages, bool):
            fail(f"{where}.stages", f"{self.stages!r} is not a whole number")
        within(f"{where}.stages", self.stages, *STAGES, unit="stages")
        within(f"{where}.finger", self.finger, kit.MOS_FINGER_MIN, kit.MOS_FINGER_MAX)
        on_grid(f"{where}.finger", self.finger)
        for name, device in self.transistors().items():
            device.check(f"{where}.{name}", self.finger)
        if self.tail.length != self.reference.length:
            fail(f"{where}.tail.length", f"{self.tail.length:g} um differs from the reference's "
                  f"{self.reference.length:g} um, so the tail would not mirror it")
        for name in ("load", "delay", "degeneration"):
            resistor = getattr(self, name)
            if resistor.kind != "rppd":
                fail(f"{where}.{name}.kind", f"'{resistor.kind}' is not rppd")
            resistor.check(f"{where}.{name}")
        self.control.check(f"{where}.control")
        within(f"{where}.reference_current_ua", self.reference_current_ua, *REFERENCE_CURRENT_UA, unit="uA")


# Reading from TOML

_TABLES = {"Transistor": Transistor, "Resistor": Resistor, "Control": Control}


def read_ring(path):
    """Read and check a ring oscillator description."""
    where = Path(path).stem
    ring = build(RingOscillator, load(path), where, _TABLES)
    ring.check(where)
    return ring
