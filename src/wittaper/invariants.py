# Invariant bounds

import math
from pathlib import Path

from . import tomlfile

FILE = Path(__file__).resolve().parents[2] / "signoff" / "invariants.toml"


class InvariantError(ValueError):
    """A bound that cannot be read from the invariants."""


def bounds(table, names, purpose, path=FILE):
    """The named positive numbers of one table of the invariants; purpose names them in an error."""
    path = Path(path)
    data = tomlfile.load(path, InvariantError, "an invariants file", f"no such file; {purpose} come from it")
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
