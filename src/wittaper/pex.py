# Extracted netlists with spirals

import re
import shutil
import subprocess
from dataclasses import dataclass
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

    # Write the extraction script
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

    # Run Magic and keep its log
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


def body_copy(gds, cell, path):
    """Write a flattened copy of one cell that keeps only the spiral metal inside its IND markings.

    Magic applies only the plate term of a metal under its no-fill layer, so the no-fill and PWell
    block layers of the marking are left out, as is everything else."""
    import klayout.db as db

    # Read and flatten the cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    layout.flatten(top.cell_index(), -1, True)

    # Keep spiral metal inside IND
    marking_layer = layout.find_layer(*IND)
    if marking_layer is None:
        raise ExtractionError(f"{cell} has no IND marking, so it holds no spiral")
    markings = db.Region(top.shapes(marking_layer))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in SPIRAL_METALS:
            metal = db.Region(top.shapes(index)) & markings
            top.shapes(index).clear()
            top.shapes(index).insert(metal)
        elif (info.layer, info.datatype) != IND:
            top.shapes(index).clear()

    # Drop other cells and write
    for other in [item for item in layout.each_cell() if item.cell_index() != top.cell_index()]:
        layout.delete_cell(other.cell_index())
    layout.write(str(path))


def spiral_capacitance(gds, cell, folder):
    """Total capacitance (fF) of the spiral bodies of a cell that holds one spiral, from Magic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / f"{cell}_body.gds"
    body_copy(gds, cell, body)
    found = capacitors(magic(body, cell, folder / "body"))
    if not found:
        raise ExtractionError(f"Magic found no capacitance on the spiral of {cell}")
    return sum(value for _, _, value in found)


def extract(gds, cell, schematic, folder, out):
    """The project's extracted netlist of a cell that holds exactly one spiral, whose body is extracted
    in place. Returns the body's capacitance (fF)."""
    text = Path(schematic).read_text()
    found = subcircuits(text)
    if cell not in found:
        raise ExtractionError(f"{schematic} has no subcircuit {cell}")
    inductors = found[cell].inductors()
    if len(inductors) != 1:
        raise ExtractionError(f"{cell} holds {len(inductors)} inductors; the spiral capacitance is taken "
                              f"from a cell with exactly one")
    total = spiral_capacitance(gds, cell, folder)
    key = " ".join(word for word in inductors[0][4].split() if not word.startswith("lj="))
    return extract_hierarchy(gds, cell, text, {key: total}, folder, out)


# Hierarchical cells

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple

    def instances(self):
        """(instance name, nets, subcircuit name) of every X line whose last word names no device model."""
        found = []
        for line in self.lines:
            words = line.split()
            if words and words[0][0] in "Xx" and "=" not in words[-1]:
                found.append((words[0], tuple(words[1:-1]), words[-1]))
        return found

    def inductors(self):
        found = []
        for line in self.lines:
            match = INDUCTOR.match(line.strip())
            if match:
                found.append(match.groups())
        return found


def subcircuits(text):
    """Every subcircuit of a netlist, by name; a subcircuit left open fails."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if current is not None:
                raise ExtractionError(f"line {number}: .subckt {words[1]} opens inside {current[0]}")
            current = (words[1], tuple(words[2:]), [])
        elif words[0].lower() == ".ends":
            if current is None:
                raise ExtractionError(f"line {number}: .ends outside any subcircuit")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ExtractionError(f"subcircuit {current[0]} has no .ends")
    return found


def _label_layers(layout):
    """Layers of net labels: the text purpose of every layer but IND, whose texts name a spiral's pins."""
    return [index for index in layout.layer_indexes() if layout.get_info(index).datatype == kit.PURPOSES["text"]
            and layout.get_info(index).layer != kit.LAYERS["IND"]]


def flatten(gds, cell, schematic, path, strip_spirals=True):
    """Write a flat copy of a cell whose sub-cells' labels are renamed as the schematic names their nets.

    A label that names a port of its sub-cell's subcircuit is dropped, since the parent names that net.
    Any other label gets its instance's path as a prefix, each layout instance of a subcircuit taken
    to be that subcircuit's next instance in the schematic, in order of x and then y. With
    strip_spirals the spiral metal inside every IND marking is left out. Returns the inductors of
    the whole hierarchy as (name, net, net, substrate net, parameters) in the flat copy's net names."""
    import klayout.db as db

    # Read the source cell
    source = db.Layout()
    source.read(str(gds))
    top = source.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    if cell not in schematic:
        raise ExtractionError(f"the schematic has no subcircuit {cell}")

    # Start the flat copy
    flat = db.Layout()
    flat.dbu = source.dbu
    flat_top = flat.create_cell(cell)
    layers = {index: flat.layer(source.get_info(index)) for index in source.layer_indexes()}
    labels = set(_label_layers(source))
    inductors = []

    def place(item, transform, nets, prefix):
        subcircuit = schematic.get(item.name)

        # Copy shapes and net labels
        for index in source.layer_indexes():
            for shape in item.shapes(index).each():
                if not shape.is_text():
                    flat_top.shapes(layers[index]).insert(shape, transform)
                    continue
                name = shape.text_string
                if index not in labels or (prefix and subcircuit is not None and name in subcircuit.ports):
                    continue
                text = shape.text.transformed(transform)
                text.string = f"{prefix}{name}" if prefix else name
                flat_top.shapes(layers[index]).insert(text)

        # Rename inductors by parent nets
        if subcircuit is not None:
            for name, one, two, substrate, parameters in subcircuit.inductors():
                ends = [nets.get(net, f"{prefix}{net}") for net in (one, two, substrate)]
                inductors.append((f"{prefix}{name}", *ends, parameters))

        # Walk children in place order
        children = {}
        for instance in item.each_inst():
            for member in instance.cell_inst.each_cplx_trans():
                children.setdefault(instance.cell_index, []).append(transform * member)
        calls = {}
        if subcircuit is not None:
            for instance_name, instance_nets, model in subcircuit.instances():
                calls.setdefault(model, []).append((instance_name, instance_nets))
        for child_index, placements in children.items():
            child = source.cell(child_index)
            placements.sort(key=lambda whole: (whole.disp.x, whole.disp.y))
            found = calls.get(child.name, [])
            child_subcircuit = schematic.get(child.name)
            if child_subcircuit is not None and len(found) != len(placements):
                raise ExtractionError(f"{item.name} places {child.name} {len(placements)} times and its "
                                      f"schematic {len(found)} times")
            for position, whole in enumerate(placements):
                if child_subcircuit is None:
                    place(child, whole, {}, f"{prefix}{child.name}_{position}_")
                    continue
                instance_name, instance_nets = found[position]
                mapping = {port: nets.get(net, f"{prefix}{net}")
                           for port, net in zip(child_subcircuit.ports, instance_nets)}
                place(child, whole, mapping, f"{prefix}{instance_name.lower()}_")

    # Flatten from the top cell
    place(top, db.ICplxTrans(), {port: port for port in schematic[cell].ports}, "")

    # Cut the spiral bodies away
    if strip_spirals:
        marking_layer = flat.find_layer(*IND)
        markings = db.Region(flat_top.shapes(marking_layer)) if marking_layer is not None else db.Region()
        for index in flat.layer_indexes():
            info = flat.get_info(index)
            if (info.layer, info.datatype) in SPIRAL_METALS:
                metal = db.Region(flat_top.shapes(index)) - markings
                flat_top.shapes(index).clear()
                flat_top.shapes(index).insert(metal)
    flat.write(str(path))
    return inductors


# Devices of Magic's netlist

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$")
MOS_PARAMETER = re.compile(r"(\w+)=([-+0-9.eE]+)([fpnum]?)")
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if match is None:
        raise ExtractionError(f"'{text}' is not a number")
    return float(match[1]) * SI[match[2]]


def merge_fingers(lines, rf_sizes):
    """Join Magic's one-finger MOS devices that share gate, bulk, length and both diffusion nets into one
    device of ng fingers, as the schematic draws them, with the drawn diffusions, and rfmode=1 where the
    schematic has a device of that model and size with rfmode=1.

    The devices keep the kit's pre_layout=1. With pre_layout=0 the kit's model leaves out its own
    overlap and fringe capacitance, which Magic's rules do not put back: on a 35 um device Cgg falls
    from 45.4 fF to 29.1 fF, and Magic restores about 2 fF of it."""
    # Group the one-finger devices
    groups, others = {}, []
    for line in lines:
        match = DEVICE.match(line.strip())
        if match is None:
            others.append(line)
            continue
        name, nets, model, rest = match.groups()
        words = nets.split()
        if len(words) != 4:
            raise ExtractionError(f"MOS line with {len(words)} nets: {line.strip()!r}")
        drain, gate, source, bulk = words
        values = {key: _si(value + unit) for key, value, unit in MOS_PARAMETER.findall(rest)}
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise ExtractionError(f"MOS line without {key}: {line.strip()!r}")
        key = (model, gate, bulk, round(values["l"] * 1e9), frozenset((drain, source)))
        groups.setdefault(key, []).append((drain, source, values))

    # Sort the groups, so that the numbering does not hang on the hashing of the diffusion pairs
    merged = []
    ordered = sorted(groups.items(), key=lambda item: (*item[0][:4], *sorted(item[0][4])))
    for index, ((model, gate, bulk, _, _), fingers) in enumerate(ordered):
        # Take as drain the net that most fingers name as drain, whatever order Magic lists them in
        pair = sorted({fingers[0][0], fingers[0][1]})
        votes = sum(1 if finger_drain == pair[0] else -1 for finger_drain, _, _ in fingers)
        drain, source = (pair[0], pair[-1]) if votes >= 0 else (pair[-1], pair[0])

        # Sum widths and diffusions
        width = sum(values["w"] for _, _, values in fingers)
        area = {drain: 0.0, source: 0.0}
        edge = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, values in fingers:
            area[finger_drain] += values["ad"]
            edge[finger_drain] += values["pd"]
            area[finger_source] += values["as"]
            edge[finger_source] += values["ps"]

        # Write the joined device
        length = fingers[0][2]["l"]
        count = len(fingers)
        rf = (model, round(width * 1e9), round(length * 1e9), count) in rf_sizes
        if drain == source:
            area_d = area_s = area[drain] / 2
            edge_d = edge_s = edge[drain] / 2
        else:
            area_d, area_s, edge_d, edge_s = area[drain], area[source], edge[drain], edge[source]
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u "
                      f"ng={count} ad={area_d * 1e12:.6g}p as={area_s * 1e12:.6g}p pd={edge_d * 1e6:.6g}u "
                      f"ps={edge_s * 1e6:.6g}u" + (" rfmode=1" if rf else ""))
    return merged + others


def canonical(lines):
    """Magic's lines in an order and with names that do not change from run to run.

    Magic lists the same devices and capacitors in another order on every run, and a mismatch sample
    follows the order of the devices, so the joined MOS devices keep their own order and every other
    device and capacitor is sorted on its nets and values and numbered again."""
    mos = [line for line in lines if line.startswith("XM")]
    groups = {"X": [], "C": []}
    for line in lines:
        if line.startswith("XM"):
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind not in groups:
            raise ExtractionError(f"a line that is neither a device nor a capacitor: {line.strip()!r}")
        groups[kind].append(" ".join(words[1:]))
    devices = [f"XD{index} {rest}" for index, rest in enumerate(sorted(groups["X"]))]
    capacitors = [f"C{index} {rest}" for index, rest in enumerate(sorted(groups["C"]))]
    return mos + devices + capacitors


def drop_gate_overlaps(lines, ports, supplies=("VDD", "VSS")):
    """Leave out the capacitors from each MOS's gate to its own drain or source, which the kit's model
    already holds as overlap and fringe. Where the gate or that drain or source is a port or a supply,
    other wiring meets it too (a source on VSS takes the gate's wiring to the substrate), so those
    capacitors stay. Return the lines and how many were left out."""
    # Find gate-to-diffusion pairs
    pairs = set()
    for line in lines:
        match = DEVICE.match(line.strip())
        if match is None:
            continue
        drain, gate, source, _ = match[2].split()
        if gate in ports or gate in supplies:
            continue
        pairs.update(frozenset((gate, net)) for net in (drain, source) if net not in ports and net not in supplies)

    # Drop their capacitors
    kept, dropped = [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and frozenset(words[1:3]) in pairs:
            dropped += 1
            continue
        kept.append(line)
    return kept, dropped


def drop_floating(lines, ports):
    """Leave out the capacitors of nets that touch only capacitors; return the lines and those nets."""
    # Find nets on a device or port
    touched = set(ports)
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            touched.update(word for word in words[1:] if "=" not in word)

    # Drop capacitors of the rest
    kept, floating = [], set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and not (words[1] in touched and words[2] in touched):
            floating.update(word for word in words[1:3] if word not in touched)
            continue
        kept.append(line)
    return kept, sorted(floating)


def rf_sizes(schematic):
    """(model, w nm, l nm, ng) of every MOS that the schematic simulates with rfmode=1."""
    found = set()
    for subcircuit in schematic.values():
        for line in subcircuit.lines:
            words = line.split()
            if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if values.get("rfmode") == "1":
                found.add((words[5], round(_si(values["w"]) * 1e9), round(_si(values["l"]) * 1e9),
                           int(values.get("ng", 1))))
    return found


def extract_hierarchy(gds, cell, schematic_text, bodies, folder, out):
    """The project's extracted netlist of a cell whose spirals may sit in sub-cells.

    bodies maps each inductor's parameters, as the schematic writes them without lj, to the spiral
    body's own capacitance (fF). Magic extracts a flat copy with the spiral bodies cut away and the
    sub-cells' labels named by the schematic; one inductor2 goes between each spiral's lead nets,
    with half the body's capacitance at each end. Returns the total body capacitance (fF)."""
    # Extract the stripped flat copy
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = subcircuits(schematic_text)
    stripped = folder / f"{cell}_stripped.gds"
    inductors = flatten(gds, cell, schematic, stripped)
    text = magic(stripped, cell, folder / "stripped")

    # Keep Magic's devices and capacitors
    body = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        body.append(line)

    # Check lines and join fingers
    capacitors(text)
    body = merge_fingers(body, rf_sizes(schematic))
    body, floating = drop_floating(body, schematic[cell].ports)
    body, overlaps = drop_gate_overlaps(body, schematic[cell].ports)
    body = canonical(body)

    # Start the deck with its header
    lines = [f"* {cell}: extracted by wittaper.pex from {gds}",
             "* Magic's devices and capacitance with the spiral bodies cut away and the fingers of each device",
             "* joined, one inductor2 per spiral with its joint, and each spiral body's own capacitance from",
             "* Magic split half to each end.",
             f"* Capacitors to {len(floating)} nets with no device or port, such as resistor bodies, are left",
             "* out, because ngspice finds no DC path to them, and so are the "
             f"{overlaps} from MOS gates to their own",
             "* drains and sources, which the kit's model holds with pre_layout=1.",
             f".subckt {cell} {' '.join(schematic[cell].ports)}", *body]

    # Add every spiral
    total = 0.0
    for name, one, two, substrate, parameters in inductors:
        key = " ".join(word for word in parameters.split() if not word.startswith("lj="))
        if key not in bodies:
            raise ExtractionError(f"{cell}: the spiral {name} ({key}) is none of the description's spirals, so the "
                                  f"views are of another description; run wittaper generate")
        value = bodies[key]
        total += value
        lines.append(f"X{name} {one} {two} {substrate} inductor2 {parameters} cp=0")
        lines.append(f"C{name}_a {one} {substrate} {value / 2:.6g}f")
        lines.append(f"C{name}_b {two} {substrate} {value / 2:.6g}f")

    # Close and write the deck
    lines.append(f".ends {cell}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return total


def body_capacitances(items, folder):
    """Each distinct spiral's body capacitance (fF), by its inductor parameters, from a stand-alone cell."""
    from . import netlist, spiral
    from .description import SpiralCell

    found = {}
    for item in items:
        key = netlist.inductor("L", "a", "b", "VSS", spiral.deck_values(item)).split(" inductor2 ", 1)[1]
        if key in found:
            continue
        name = f"body{len(found) + 1}"
        gds = Path(folder) / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spiral.write_cell(SpiralCell(name, item), gds)
        found[key] = spiral_capacitance(gds, name, Path(folder) / name)
    return found


def extract_amplifier(amplifier, out):
    """The project's extracted netlists of an amplifier and of each cell of it that holds spirals.

    Returns (cell, total body capacitance in fF, netlist path) for each."""
    from .description import SEGMENTS

    # Check the generated views
    out = Path(out)
    schematic = out / "netlists" / f"{amplifier.name}.spice"
    gds_folder = out / "gds"
    for path in (schematic, gds_folder / f"{amplifier.name}.gds"):
        if not path.is_file():
            raise ExtractionError(f"{path}: no such file; run wittaper generate on {amplifier.name}'s description "
                                  f"first")

    # Measure the spiral bodies
    text = schematic.read_text()
    spirals = [getattr(cell, name).spiral for cell in amplifier.cells for name in SEGMENTS]
    bodies = body_capacitances(spirals, out / "pex" / f"{amplifier.name}_bodies")

    # Extract each cell with spirals
    cells = [name for name, item in subcircuits(text).items() if item.inductors()] + [amplifier.name]
    results = []
    for cell in cells:
        gds = gds_folder / f"{cell}.gds"
        if not gds.is_file():
            raise ExtractionError(f"{gds}: no such file; run wittaper generate on {amplifier.name}'s description first")
        netlist = out / "pex" / f"{cell}.spice"
        total = extract_hierarchy(gds, cell, text, bodies, out / "pex" / cell, netlist)
        results.append((cell, total, netlist))
    return results
