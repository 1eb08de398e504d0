# Passive device values at a corner

import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from . import cache, kit, spice

FORMAT = 1
TEST_VOLTAGE = 0.01
TEST_FREQUENCY = 1e9

# Test devices (w, l in um)
MIM_PLATES = ((10.0, 10.0), (70.0, 70.0), (70.0, 10.0))
RESISTOR_SIZES = {"rppd": ((1.0, 4.0), (2.0, 8.0)), "rhigh": ((0.5, 2.0), (4.0, 16.0))}

# Magic's variant for each capacitor corner of the kit: nominal, high and low capacitance
MAGIC_VARIANTS = {"typ": "()", "wcs": "(hrhc),(lrhc)", "bcs": "(hrlc),(lrlc)"}
MAGIC_RULES = "libs.tech/magic/ihp-sg13g2-extract.tech"
PCELL_TECH = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


class PassiveError(RuntimeError):
    """A passive measurement that failed or does not follow its law."""


@dataclass(frozen=True)
class ResistorLaw:
    """R = sheet L / (W + width_bias) + 2 head / W, in ohm with W and L in um."""

    sheet: float
    width_bias: float
    head: float

    def resistance(self, width, length):
        return self.sheet * length / (width + self.width_bias) + 2 * self.head / width


@dataclass(frozen=True)
class Passives:
    """cap_cmim, its Metal5 bottom plate, rppd and rhigh at one corner and temperature (F, um, ohm)."""

    corner: str
    temp: float
    mim_area: float
    mim_perimeter: float
    plate_area: float
    plate_perimeter: float
    plate_margin: float
    rppd: ResistorLaw
    rhigh: ResistorLaw

    def capacitance(self, capacitor):
        return (self.mim_area * capacitor.width * capacitor.length
                + self.mim_perimeter * 2 * (capacitor.width + capacitor.length))

    def bottom_plate(self, capacitor):
        """Metal5 plate to substrate; the plate overhangs the MIM by plate_margin on every side."""
        width = capacitor.width + 2 * self.plate_margin
        length = capacitor.length + 2 * self.plate_margin
        return self.plate_area * width * length + self.plate_perimeter * 2 * (width + length)

    def resistance(self, resistor):
        return getattr(self, resistor.kind).resistance(resistor.width, resistor.length)

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        values = dict(data)
        for kind in kit.RESISTOR_LIMITS:
            values[kind] = ResistorLaw(**values[kind])
        return cls(**values)


# Magic bottom plate rules

def magic_plate(cap_corner, rules=None):
    """Metal5-to-substrate area (F/um2) and perimeter (F/um) coefficients of Magic's variant for a cap corner."""
    rules = Path(rules) if rules else kit.root() / MAGIC_RULES
    variant = MAGIC_VARIANTS.get(cap_corner)
    if variant is None:
        raise PassiveError(f"no Magic variant for the capacitor corner '{cap_corner}'")
    try:
        lines = rules.read_text().splitlines()
    except OSError as error:
        raise PassiveError(f"{rules}: cannot be read ({error.strerror})") from None

    # Read the variant's Metal5 lines
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[:1] == ["variants"]:
            current = "".join(words[1:])
            continue
        if current != variant or words[1:5] != ["allm5", "metal5", "pwell", "well"]:
            continue
        if words[0] in ("defaultoverlap", "defaultsideoverlap") and words[0] not in found:
            if len(words) != 6 or not spice.NUMBER.fullmatch(words[5]):
                raise PassiveError(f"{rules}: garbled line {line.strip()!r}")
            found[words[0]] = float(words[5]) * 1e-18
    missing = [name for name in ("defaultoverlap", "defaultsideoverlap") if name not in found]
    if missing:
        raise PassiveError(f"{rules}: no Metal5-to-substrate {' or '.join(missing)} in variant {variant}")
    return found["defaultoverlap"], found["defaultsideoverlap"]


def plate_margin(tech=None):
    """Metal5 overhang of the kit's cmim PCell beyond the MIM plate (um)."""
    tech = Path(tech) if tech else kit.root() / PCELL_TECH
    try:
        value = json.loads(tech.read_text())["techParams"]["Mim_c"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise PassiveError(f"{tech}: no Mim_c ({error})") from None
    return float(value)


# Passives bench

def _um(value):
    return f"{value:g}u"


def deck(corner):
    """Bench of the test devices at one corner: resistances at DC, capacitances at 1 GHz."""
    lines = [f"passives at {corner.name}", *corner.library_lines(), f".temp {corner.temp:g}"]

    # Place plates and resistors
    for index, (width, length) in enumerate(MIM_PLATES):
        lines += [f"XC{index} c{index} 0 cap_cmim w={_um(width)} l={_um(length)}",
                  f"VC{index} c{index} 0 dc 0 ac 1"]
    for kind, (widths, lengths) in RESISTOR_SIZES.items():
        for width in widths:
            for length in lengths:
                name = _resistor_name(kind, width, length)
                lines += [f"X{name} n{name} 0 0 {kind} w={_um(width)} l={_um(length)}",
                          f"V{name} n{name} 0 {TEST_VOLTAGE:g}"]

    # Print every resistance and capacitance
    lines += [".control", "op"]
    for kind, (widths, lengths) in RESISTOR_SIZES.items():
        for width in widths:
            for length in lengths:
                name = _resistor_name(kind, width, length)
                lines += [f"let {name} = -{TEST_VOLTAGE:g} / i(V{name})", f"print {name}"]
    lines.append(f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}")
    for index in range(len(MIM_PLATES)):
        lines += [f"let cmim{index} = real(1 / (2 * pi * frequency * imag(1 / i(VC{index}))))",
                  f"print cmim{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _resistor_name(kind, width, length):
    return re.sub(r"\W", "p", f"r{kind}_{width:g}_{length:g}")


def names():
    found = [f"cmim{index}" for index in range(len(MIM_PLATES))]
    for kind, (widths, lengths) in RESISTOR_SIZES.items():
        found += [_resistor_name(kind, width, length) for width in widths for length in lengths]
    return found


# Passive law fits

def fit_mim(values):
    """Area (F/um2) and perimeter (F/um) terms of cap_cmim from the measured plates."""
    rows = numpy.array([[width * length, 2 * (width + length)] for width, length in MIM_PLATES])
    measured = numpy.array([values[f"cmim{index}"] for index in range(len(MIM_PLATES))])
    if not numpy.all(measured > 0):
        raise PassiveError(f"cap_cmim measured {measured} F; every plate must be positive")
    (area, perimeter), *_ = numpy.linalg.lstsq(rows / measured[:, None], numpy.ones(len(measured)), rcond=None)
    worst = numpy.max(numpy.abs(rows @ [area, perimeter] / measured - 1))
    if worst > 1e-4:
        raise PassiveError(f"cap_cmim does not follow area and perimeter terms: {worst * 100:.3f}% off")
    return float(area), float(perimeter)


def fit_resistor(kind, values):
    """Sheet, width bias and head of one resistor kind from two widths and two lengths."""
    (narrow, wide), (short, long) = RESISTOR_SIZES[kind]

    def measured(width, length):
        return values[_resistor_name(kind, width, length)]

    # Solve slopes, bias and head
    slope_narrow = (measured(narrow, long) - measured(narrow, short)) / (long - short)
    slope_wide = (measured(wide, long) - measured(wide, short)) / (long - short)
    if not (slope_narrow > slope_wide > 0):
        raise PassiveError(f"{kind}: resistance per um of length is {slope_narrow:.4g} ohm at {narrow:g} um "
                           f"and {slope_wide:.4g} ohm at {wide:g} um; it must fall with width")
    bias = (slope_wide * wide - slope_narrow * narrow) / (slope_narrow - slope_wide)
    law = ResistorLaw(sheet=slope_narrow * (narrow + bias), width_bias=bias,
                      head=(measured(narrow, short) - slope_narrow * short) * narrow / 2)

    # Check the law on the wide, short device, which no step above used alone
    error = law.resistance(wide, short) / measured(wide, short) - 1
    if abs(error) > 1e-4:
        raise PassiveError(f"{kind} does not follow sheet, width bias and head terms: {error * 100:.3f}% off")
    return law


def measure(corner, folder, ngspice="ngspice"):
    """Measure the passives of one corner with ngspice."""
    text = spice.run(deck(corner), folder, ngspice, name="passives")
    values = spice.parse(text, names())
    area, perimeter = fit_mim(values)
    plate_area, plate_perimeter = magic_plate(corner.cap)
    return Passives(corner=corner.name, temp=corner.temp, mim_area=area, mim_perimeter=perimeter,
                    plate_area=plate_area, plate_perimeter=plate_perimeter, plate_margin=plate_margin(),
                    rppd=fit_resistor("rppd", values), rhigh=fit_resistor("rhigh", values))


def key(corner):
    return {"kit": cache.kit_version(), "format": FORMAT, "corner": corner.name, "temp": corner.temp,
            "res": corner.res, "cap": corner.cap, "mim": MIM_PLATES,
            "resistors": {kind: sizes for kind, sizes in RESISTOR_SIZES.items()}}


def passives(corner, folder=cache.FOLDER, ngspice="ngspice"):
    """Passive values of a corner, from the cache or measured and cached."""
    wanted = json.loads(json.dumps(key(corner)))
    file = cache.path("passives", corner.name, wanted, folder)
    data = cache.load(file, wanted)
    if data is not None:
        return Passives.from_dict(data)

    # Measure and cache
    result = measure(corner, Path(folder) / "runs" / corner.name / "passives", ngspice)
    cache.store(file, wanted, result.as_dict())
    print(f"extract: {corner.name}: passives at {corner.temp:g} C: cap_cmim "
          f"{result.mim_area * 1e15:.4f} fF/um2 and {result.mim_perimeter * 1e18:.2f} aF/um, "
          f"rppd {result.rppd.sheet:.2f} ohm/sq, rhigh {result.rhigh.sheet:.1f} ohm/sq", flush=True)
    return result


def describe(values):
    """One line per element, for tables."""
    return (f"cap_cmim {values.mim_area * 1e15:.4f} fF/um2 + {values.mim_perimeter * 1e18:.2f} aF/um; "
            f"bottom plate {values.plate_area * 1e18:.3f} aF/um2 + {values.plate_perimeter * 1e18:.3f} aF/um "
            f"with {values.plate_margin:g} um overhang; "
            f"rppd {values.rppd.sheet:.2f} ohm/sq, bias {values.rppd.width_bias:+.4f} um, "
            f"head {values.rppd.head:.2f} ohm um; "
            f"rhigh {values.rhigh.sheet:.1f} ohm/sq, bias {values.rhigh.width_bias:+.4f} um, "
            f"head {values.rhigh.head:.2f} ohm um")
