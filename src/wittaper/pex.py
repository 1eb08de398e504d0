# Extracted netlists with spirals

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

SPIRAL_METALS = [kit.layer(name) for name in kit.SPIRAL_METALS]
IND = kit.layer("IND")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnu]?)F?\s*(\$.*)?$", re.IGNORECASE)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
INDUCTOR = re.compile(r"^(L\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor2\s+(.*)$", re.IGNORECASE)


class ExtractionError(RuntimeError):
    """An extraction that could not give a complete netlist."""


def magicrc():
    path = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist; Magic needs the kit's magicrc")
    return path


def magic(gds, cell, folder):
    """Extract one cell of a GDS file with Magic (capacitance only) and return the SPICE text."""
    executable = shutil.which("magic")
    if executable is None:
        raise ExtractionError("magic is not on PATH; extraction needs it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    output = folder / f"{cell}.spice"
    output.unlink(missing_ok=True)
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        "select top cell",
        f"extract path {folder.resolve()}",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        f"ext2spice -p {folder.resolve()} -o {output.resolve()}",
        "quit -noprompt",
    ]) + "\n")
    result = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ExtractionError(f"Magic did not extract {cell} from {gds} (exit {result.returncode}); "
                              f"see {folder / 'magic.out'}")
    return output.read_text()


def capacitors(text):
    """(node, node, fF) of every capacitor line of a netlist; a garbled capacitor line fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line.strip())
        if match is None:
            raise ExtractionError(f"line {number} is not a capacitor Magic would write: {line.strip()!r}")
        one, two, value, prefix, _ = match.groups()
        found.append((one, two, float(value) * SCALE[prefix.lower()]))
    return found


def flat_copy(gds, cell, path, keep_inside_markings):
    """Write a flattened copy of one cell with the spiral metal either kept only inside the IND
    markings (the bodies alone) or removed from inside them (everything but the bodies).

    The body copy keeps nothing else. Magic applies only the plate term of a metal under its
    no-fill layer, so the no-fill and PWell block layers of the marking are left out of it."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    layout.flatten(top.cell_index(), -1, True)
    marking_layer = layout.find_layer(*IND)
    if marking_layer is None:
        raise ExtractionError(f"{cell} has no IND marking, so it holds no spiral")
    markings = db.Region(top.shapes(marking_layer))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if keep_inside_markings and (info.layer, info.datatype) not in SPIRAL_METALS + [IND]:
            top.shapes(index).clear()
            continue
        if (info.layer, info.datatype) not in SPIRAL_METALS:
            continue
        metal = db.Region(top.shapes(index))
        metal = metal & markings if keep_inside_markings else metal - markings
        top.shapes(index).clear()
        top.shapes(index).insert(metal)
    for other in [item for item in layout.each_cell() if item.cell_index() != top.cell_index()]:
        layout.delete_cell(other.cell_index())
    layout.write(str(path))


def spiral_capacitance(gds, cell, folder):
    """Total capacitance (fF) of the spiral bodies of a cell that holds one spiral, from Magic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / f"{cell}_body.gds"
    flat_copy(gds, cell, body, keep_inside_markings=True)
    found = capacitors(magic(body, cell, folder / "body"))
    if not found:
        raise ExtractionError(f"Magic found no capacitance on the spiral of {cell}")
    return sum(value for _, _, value in found)


def schematic_inductors(schematic, cell):
    """Inductor lines of one subcircuit of the schematic: (name, la, lb, sub, parameters)."""
    inside = False
    found = []
    ports = None
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            ports = words[2:]
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside:
            match = INDUCTOR.match(line.strip())
            if match:
                found.append(match.groups())
    if ports is None:
        raise ExtractionError(f"{schematic} has no subcircuit {cell}")
    return ports, found


def extract(gds, cell, schematic, folder, out):
    """The project's extracted netlist of a cell with spirals."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports, inductors = schematic_inductors(schematic, cell)
    if len(inductors) != 1:
        raise ExtractionError(f"{cell} holds {len(inductors)} inductors; the spiral capacitance is taken "
                              f"from a cell with exactly one")
    total = spiral_capacitance(gds, cell, folder)

    # Extract everything else with the spiral bodies cut away
    stripped = folder / f"{cell}_stripped.gds"
    flat_copy(gds, cell, stripped, keep_inside_markings=False)
    text = magic(stripped, cell, folder / "stripped")
    body = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        body.append(line)

    # Add one inductor2 per spiral, its capacitance split half to each end
    lines = [f"* {cell}: extracted by wittaper.pex from {gds}",
             "* Magic's capacitance with the spiral bodies cut away, one inductor2 per spiral,",
             "* and the spiral's own capacitance from Magic split half to each end.",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body
    for name, one, two, substrate, parameters in inductors:
        lines.append(f"X{name} {one} {two} {substrate} inductor2 {parameters} cp=0")
        lines.append(f"C{name}_a {one} {substrate} {total / 2:.6g}f")
        lines.append(f"C{name}_b {two} {substrate} {total / 2:.6g}f")
    lines.append(f".ends {cell}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return total
