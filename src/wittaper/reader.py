# Description files

from pathlib import Path

from . import description, inductance
from .description import SEGMENTS, DescriptionError, fail


def read_amplifier(path):
    """Read and check an amplifier description, every spiral held to the range of the spiral model."""
    amplifier = description.amplifier_from(description.load(path), path)
    stem = Path(path).stem
    for index, cell in enumerate(amplifier.cells):
        for name in SEGMENTS:
            inductance.check_range(getattr(cell, name).spiral, f"{stem}.cell[{index}].{name}.spiral")
    return amplifier


def read_cells(path, table=None):
    """Read and check a file of stand-alone cells, of the kind its tables name or of the one kind asked for,
    every spiral held to the range of the spiral model."""
    data = description.load(path)
    found = "spiral" if "spiral" in data else "gain_cell"
    if table is not None and found != table and found in data:
        fail(Path(path).stem, f"{path} holds [[{found}]] tables, and this reads [[{table}]] tables")
    cells = description.cells_from(data, path, table or found)
    stem = Path(path).stem
    for index, cell in enumerate(cells):
        if isinstance(cell, description.SpiralCell):
            inductance.check_range(cell.spiral, f"{stem}.spiral[{index}].spiral")
    return cells


def read_gain_cells(path):
    return read_cells(path, "gain_cell")


def read_spirals(path):
    """Named spirals of a cell file's [[spiral]] tables, each held to the spiral range."""
    return [(cell.name, cell.spiral) for cell in read_cells(path, "spiral")]


def holds_amplifier(path):
    """Whether a description file describes an amplifier rather than stand-alone cells."""
    return description.is_amplifier(description.load(path))


__all__ = ["DescriptionError", "holds_amplifier", "read_amplifier", "read_cells", "read_gain_cells", "read_spirals"]
