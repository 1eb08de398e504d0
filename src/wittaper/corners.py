# Specification corners

import math
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "dist_amp.limits.toml"
TYPICAL_CORNER = "tt"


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


def read_corners(path=LIMITS):
    """Read the locked corners of a limits file."""
    path = Path(path)
    data = tomlfile.load(path, CornerError, "a limits file", "no such file; the corners come from it")

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = []
    for index, table in enumerate(tables):
        where = f"{path}: corner[{index}]"
        for name in ("name", "process", "vdd", "temp"):
            if name not in table:
                raise CornerError(f"{where}.{name}: missing field")
        for name in ("vdd", "temp"):
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{where}.{name}: {value!r} is not a number")
        corners.append(Corner(name=table["name"], process=table["process"], vdd=float(table["vdd"]),
                              temp=float(table["temp"]), res=table.get("res", "typ"),
                              cap=table.get("cap", "typ")))
    if TYPICAL_CORNER not in [corner.name for corner in corners]:
        raise CornerError(f"{path}: no corner named {TYPICAL_CORNER}")
    return tuple(corners)
