# Generated views of cell files

import os
from pathlib import Path

from . import amplifier, description, inductance, layout, netlist, spiral
from .description import Amplifier, DescriptionError, SpiralCell

PARTIAL = ".partial"


def staged(path):
    """A hidden temporary name beside a view that keeps its suffix, so that KLayout knows the format."""
    return path.with_name(f".{path.stem}{PARTIAL}{path.suffix}")


class ViewError(RuntimeError):
    """A view that could not be written, naming its cell."""


def read_designs(paths):
    """Read every cell file before anything is written; a cell name used twice is an error."""
    designs = []
    seen = {}
    for path in paths:
        if description.holds_amplifier(path):
            cells = (inductance.read_amplifier(path),)
        else:
            cells = inductance.read_cells(path)
        for index, cell in enumerate(cells):
            if cell.name in seen:
                raise DescriptionError(f"{Path(path).stem}: cell '{cell.name}' is also in {seen[cell.name]}; "
                                       f"each cell name may be used once")
            seen[cell.name] = path
        designs.append((path, cells))
    return designs


def out_folder(out, name):
    """A folder under out, made if missing; out and the folder must be folders."""
    out = Path(out)
    for folder in (out, out / name):
        if folder.exists() and not folder.is_dir():
            raise ViewError(f"{folder}: is a file, and views are written into a folder")
    (out / name).mkdir(parents=True, exist_ok=True)
    return out / name


def summary(cell):
    if isinstance(cell, Amplifier):
        return f"amplifier of {len(cell.cells)} unit cells, netlist only"
    if isinstance(cell, SpiralCell):
        item = cell.spiral
        return f"{item.turns} turns of {item.width:g} um at {item.spacing:g} um, diameter {item.diameter:g} um"
    return f"W = {cell.device.width:g} um in {cell.device.fingers} fingers"


def write_cell(cell, source, spice, gds):
    if isinstance(cell, Amplifier):
        spice.write_text(amplifier.netlist_text(cell, source))
    elif isinstance(cell, SpiralCell):
        spice.write_text(netlist.spiral_cell(cell, source))
        spiral.write_cell(cell, gds)
    else:
        spice.write_text(netlist.gain_cell(cell, source))
        layout.write_gain_cell(cell, gds)


def generate(paths, out):
    """Write the netlist and GDS of every cell of every file; on any failure the earlier views stay."""
    designs = read_designs(paths)
    netlists = out_folder(out, "netlists")
    layouts = out_folder(out, "gds")

    # Write every view under a temporary name first
    written = []
    try:
        for source, cells in designs:
            for cell in cells:
                spice = netlists / f"{cell.name}.spice"
                gds = layouts / f"{cell.name}.gds"
                temporary = (staged(spice), staged(gds))
                written.append((temporary, (spice, gds), cell))
                try:
                    write_cell(cell, source, *temporary)
                except (ValueError, RuntimeError) as error:
                    raise ViewError(f"{Path(source).stem}: cell {cell.name}: {error}") from None
    except BaseException:
        for temporary, _, _ in written:
            for path in temporary:
                path.unlink(missing_ok=True)
        raise

    # Rename them once all are written
    for temporary, final, cell in written:
        names = []
        for path, target in zip(temporary, final):
            if path.exists():
                os.replace(path, target)
                names.append(str(target))
        print(f"generate: {cell.name}: {summary(cell)}, {', '.join(names)}", flush=True)
    return [cell for _, _, cell in written]
