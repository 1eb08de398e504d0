# Specification corners

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file; the corners come from it") from None
    except IsADirectoryError:
        raise CornerError(f"{path}: is a folder, not a limits file") from None
    except UnicodeDecodeError:
        raise CornerError(f"{path}: not a text file, so not a limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    except OSError as error:
        raise CornerError(f"{path}: cannot be read ({error.strerror})") from None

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
