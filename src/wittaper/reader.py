# Description files

from pathlib import Path

from . import description, inductance
from .description import SEGMENTS, DescriptionError

# Tables that tell files apart
KINDS = {"amplifier": "cell", "gain_cell": "gain_cell", "spiral": "spiral"}
ANY_TABLES = "[[cell]], [[gain_cell]] or [[spiral]]"
EXPECTED = {"amplifier": "an amplifier description was expected",
            "gain_cell": "a file of [[gain_cell]] tables was expected",
            "spiral": "a file of [[spiral]] tables was expected"}


def kind_of(path, data, reads):
    """amplifier, gain_cell or spiral, by the tables that a file holds. reads says what the caller takes,
    and ends the message of a file that holds no such tables or more than one kind."""
    found = [kind for kind, table in KINDS.items() if table in data]
    if "amplifier" not in found and description.is_amplifier(data):
        found.insert(0, "amplifier")
    if not found:
        raise DescriptionError(f"{path}: holds no {ANY_TABLES} tables; {reads}")
    if len(found) > 1:
        tables = " and ".join("an amplifier's tables" if kind == "amplifier" else f"[[{kind}]] tables"
                              for kind in found)
        raise DescriptionError(f"{path}: holds {tables}, and a file describes one amplifier or one kind of "
                               f"cell; {reads}")
    return found[0]


def expect(path, data, wanted, reads):
    """Refuse a file of another kind than wanted, saying what was found and what was expected."""
    if not description.is_amplifier(data) and not any(table in data for table in KINDS.values()):
        raise DescriptionError(f"{Path(path).stem}.{KINDS[wanted]}: missing field; {path} holds no {ANY_TABLES} "
                               f"tables, and {reads}")
    found = kind_of(path, data, reads)
    if found != wanted:
        what = "describes an amplifier" if found == "amplifier" else f"holds [[{KINDS[found]}]] tables"
        raise DescriptionError(f"{path}: {what}; {reads}")


def amplifier_of(path, data):
    amplifier = description.amplifier_from(data, path)
    stem = Path(path).stem
    for index, cell in enumerate(amplifier.cells):
        for name in SEGMENTS:
            inductance.check_range(getattr(cell, name).spiral, f"{stem}.cell[{index}].{name}.spiral")
    return amplifier


def cells_of(path, data, table):
    cells = description.cells_from(data, path, table)
    stem = Path(path).stem
    for index, cell in enumerate(cells):
        if isinstance(cell, description.SpiralCell):
            inductance.check_range(cell.spiral, f"{stem}.spiral[{index}].spiral")
    return cells


def read_amplifier(path, reads=EXPECTED["amplifier"]):
    """Read and check an amplifier description, every spiral held to the range of the spiral model."""
    data = description.load(path)
    expect(path, data, "amplifier", reads)
    return amplifier_of(path, data)


def read_cells(path, table=None, reads=None):
    """Read and check a file of stand-alone cells, of the kind its tables name or of the one kind asked for,
    every spiral held to the range of the spiral model."""
    data = description.load(path)
    if table is None:
        reads = reads or "a file of [[gain_cell]] or [[spiral]] tables was expected"
        table = kind_of(path, data, reads)
        if table == "amplifier":
            raise DescriptionError(f"{path}: describes an amplifier; {reads}")
    else:
        expect(path, data, table, reads or EXPECTED[table])
    return cells_of(path, data, table)


def read_gain_cells(path, reads=EXPECTED["gain_cell"]):
    return read_cells(path, "gain_cell", reads)


def read_spirals(path, reads=EXPECTED["spiral"]):
    """Named spirals of a cell file's [[spiral]] tables, each held to the spiral range."""
    return [(cell.name, cell.spiral) for cell in read_cells(path, "spiral", reads)]


def read_any(path, reads):
    """The kind of a description file and what it describes: an Amplifier, or a tuple of its cells."""
    data = description.load(path)
    kind = kind_of(path, data, reads)
    if kind == "amplifier":
        return kind, amplifier_of(path, data)
    return kind, cells_of(path, data, kind)


__all__ = ["DescriptionError", "kind_of", "read_amplifier", "read_any", "read_cells", "read_gain_cells",
           "read_spirals"]
