# Invariant bounds

import math
import tomllib
from pathlib import Path

FILE = Path(__file__).resolve().parents[2] / "signoff" / "invariants.toml"


class InvariantError(ValueError):
    """A bound that cannot be read from the invariants."""


def bounds(table, names, purpose, path=FILE):
    """The named positive numbers of one table of the invariants; purpose names them in an error."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise InvariantError(f"{path}: no such file; {purpose} come from it") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InvariantError(f"{path}: not TOML ({error})") from None
    except OSError as error:
        raise InvariantError(f"{path}: cannot be read ({error.strerror})") from None
    found = data.get(table)
    if not isinstance(found, dict):
        raise InvariantError(f"{path}: no [{table}] table")
    values = {}
    for name in names:
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InvariantError(f"{path}: {table}.{name} is {value!r}, not a positive number")
        values[name] = float(value)
    return values
