# Specification corners

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, tomlfile

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "dist_amp.limits.toml"
TYPICAL_CORNER = "tt"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIELDS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")

# The kit's model files state their temperature range, -40 C to +125 C (cornerDIO.lib)
TEMPERATURE = (-40.0, 125.0)


class CornerError(ValueError):
    """A limits file whose corners cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def library_lines(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}",
                f".lib cornerCAP.lib cap_{self.cap}"]


@functools.cache
def sections(library, prefix):
    """The corner names of a kit library, from its .LIB sections PREFIX_NAME, leaving out the mismatch and
    statistical forms."""
    path = kit.ngspice_models() / library
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file in the kit")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].startswith(f"{prefix}_"):
            name = words[1][len(prefix) + 1:]
            if not name.endswith(("_mismatch", "_stat")):
                found.append(name)
    if not found:
        raise RuntimeError(f"{path}: no .LIB {prefix}_ sections")
    return tuple(found)


def check(table, where):
    """Build one corner from its table, naming the first field the kit cannot take."""
    # Check the fields
    if not isinstance(table, dict):
        raise CornerError(f"{where}: not a table")
    unknown = sorted(set(table) - set(FIELDS))
    if unknown:
        raise CornerError(f"{where}.{unknown[0]}: unknown field; a corner holds {', '.join(FIELDS)}")
    for name in ("name", "process", "vdd", "temp"):
        if name not in table:
            raise CornerError(f"{where}.{name}: missing field")

    # Name and process
    name = table["name"]
    if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
        raise CornerError(f"{where}.name: {name!r} is not a corner name of letters, digits and underscores")
    if table["process"] not in PROCESSES:
        raise CornerError(f"{where}.process: {table['process']!r} is not one of {' '.join(PROCESSES)}")

    # Check the passive corners
    for field, library in (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib")):
        if field not in table:
            continue
        try:
            known = sections(library, field)
        except RuntimeError as error:
            raise CornerError(f"{where}.{field}: cannot be checked, because {error}") from None
        if table[field] not in known:
            raise CornerError(f"{where}.{field}: {table[field]!r} is not one of {' '.join(known)} ({library})")

    # Supply and temperature
    for field in ("vdd", "temp"):
        value = table[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{where}.{field}: {value!r} is not a number")
    if not 0 < table["vdd"] <= kit.MOS_VDS_MAX:
        raise CornerError(f"{where}.vdd: {table['vdd']:g} V is not above 0 V and at most the kit's "
                          f"{kit.MOS_VDS_MAX:g} V")
    low, high = TEMPERATURE
    if not low <= table["temp"] <= high:
        raise CornerError(f"{where}.temp: {table['temp']:g} C is outside the models' {low:g} to {high:g} C")
    return Corner(name=name, process=table["process"], vdd=float(table["vdd"]), temp=float(table["temp"]),
                  res=table.get("res", "typ"), cap=table.get("cap", "typ"))


def read_corners(path=LIMITS):
    """Read the locked corners of a limits file, each checked against the kit before any run."""
    path = Path(path)
    data = tomlfile.load(path, CornerError, "a limits file", "no such file; the corners come from it")

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = []
    for index, table in enumerate(tables):
        corner = check(table, f"{path}: corner[{index}]")
        if corner.name in [other.name for other in corners]:
            raise CornerError(f"{path}: corner[{index}].name: '{corner.name}' is used twice")
        corners.append(corner)
    if TYPICAL_CORNER not in [corner.name for corner in corners]:
        raise CornerError(f"{path}: no corner named {TYPICAL_CORNER}")
    return tuple(corners)
