# Extracted netlists with spirals

import hashlib
import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

SPIRAL_METALS = [kit.layer(name) for name in kit.SPIRAL_METALS]
IND = kit.layer("IND")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnu]?)F?\s*(\$.*)?$", re.IGNORECASE)
RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)(meg|[munpk]?)\s*(\$.*)?$", re.IGNORECASE)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
OHMS = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
INDUCTOR = re.compile(r"^(L\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor2\s+(.*)$", re.IGNORECASE)
NODE_SUFFIX = re.compile(r"\.[tn]\d+$")

# Lead markers (um): lead metal kept inside the marking, MIM, Vmim, Metal5 plate, TopVia2 and its pad
LEAD_RIM = 3.0
MARKER = "pexlead"
MARKER_MODELS = ("cap_cmim", "cap_rfcmim")
MARKER_MIM = 1.2
MARKER_CUT = 0.42
MARKER_PLATE = 2.4
MARKER_VIA = 0.9
MARKER_PAD = 2.0

# Leave out a coupling of the reduced wiring whose conductance g times the resistance R between its
# nodes is below this. It moves no resistance between any two nodes by more than g R / (1 - g R).
NEGLIGIBLE = 1e-6

# Keep the substrate and wells out of the resistance network, because Magic models them as a sheet of
# 3 kohm per square. Device bulks then sit on their net's own node.
RESISTANCE_SKIPPED = ("pwell", "nwell")


class ExtractionError(RuntimeError):
    """An extraction that could not give a complete netlist."""


def magicrc():
    path = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist; Magic needs the kit's magicrc")
    return path


def _run_magic(gds, cell, folder, commands, outputs):
    """Run Magic on one cell of a GDS file with extraction commands, and return the text of each output."""
    executable = shutil.which("magic")
    if executable is None:
        raise ExtractionError("magic is not on PATH; extraction needs it")

    # Write the script
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    for output in outputs:
        output.unlink(missing_ok=True)
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        "select top cell",
        f"extract path {folder.resolve()}",
        *commands,
        "quit -noprompt",
    ]) + "\n")

    # Run Magic and keep its log
    result = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "magic.out").write_text(log)
    if result.returncode != 0 or not all(output.is_file() for output in outputs):
        raise ExtractionError(f"Magic did not extract {cell} from {gds} (exit {result.returncode}); "
                              f"see {folder / 'magic.out'}")
    failed = re.findall(r"Error in extracting node (\S+)", log)
    if failed:
        raise ExtractionError(f"Magic could not extract the resistance of {', '.join(failed)} in {cell}; "
                              f"see {folder / 'magic.out'}")
    return [output.read_text() for output in outputs]


def magic(gds, cell, folder):
    """Extract one cell of a GDS file with Magic (capacitance only) and return the SPICE text."""
    folder = Path(folder).resolve()
    output = folder / f"{cell}.spice"
    commands = ["extract all", "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -p {folder} -o {output}"]
    return _run_magic(gds, cell, folder, commands, [output])[0]


def magic_wiring(gds, cell, folder):
    """Extract one cell with Magic's resistance extraction of every net.

    Returns the SPICE text with the wiring's resistors and the capacitance-only text of the same
    extraction."""
    folder = Path(folder).resolve()
    wiring = folder / f"{cell}_wiring.spice"
    capacitance = folder / f"{cell}.spice"
    commands = ["extract all",
                *[f"extresist skip {layer}" for layer in RESISTANCE_SKIPPED],
                "extresist simplify off",
                "extresist all",
                "ext2spice lvs",
                "ext2spice cthresh 0",
                "ext2spice extresist on",
                f"ext2spice -p {folder} -o {wiring}",
                "ext2spice extresist off",
                f"ext2spice -p {folder} -o {capacitance}"]
    return _run_magic(gds, cell, folder, commands, [wiring, capacitance])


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

    # Keep spiral metal inside IND, but for the lead ends, which the extracted cell keeps with its leads
    marking_layer = layout.find_layer(*IND)
    if marking_layer is None:
        raise ExtractionError(f"{cell} has no IND marking, so it holds no spiral")
    markings = db.Region(top.shapes(marking_layer))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in SPIRAL_METALS:
            metal = db.Region(top.shapes(index))
            ends = lead_ends(metal, markings, markings, layout.dbu)
            top.shapes(index).clear()
            top.shapes(index).insert((metal & markings) - ends)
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
    strip_spirals the spiral metal inside every IND marking is left out but for the lead ends, which
    get a lead marker each (mark_leads). Returns the inductors of the whole hierarchy as (name, net,
    net, substrate net, parameters) in the flat copy's net names, and the lead markers."""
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
    leads = {}
    if strip_spirals:
        marking_layer = flat.find_layer(*IND)
        markings = db.Region(flat_top.shapes(marking_layer)) if marking_layer is not None else db.Region()
        cut = {}
        for index in flat.layer_indexes():
            info = flat.get_info(index)
            if (info.layer, info.datatype) in SPIRAL_METALS:
                cut[index] = db.Region(flat_top.shapes(index))
                flat_top.shapes(index).clear()
                flat_top.shapes(index).insert(cut[index] - markings)
        leads = mark_leads(flat, flat_top, cut)
    flat.write(str(path))
    return inductors, leads


def lead_ends(metal, marking, markings, dbu):
    """The metal of each lead inside one marking, to LEAD_RIM deep, as one polygon a lead: the pieces
    that touch metal outside every marking (markings)."""
    rim = marking - marking.sized(-round(LEAD_RIM / dbu))
    return ((metal & rim).merged()).interacting(metal - markings)


def mark_leads(layout, top, metals):
    """Keep each spiral lead's end inside its IND marking and put a lead marker under it.

    Magic's resistance extraction makes nodes only at device terminals and pins, so a lead that ends
    at a cut would hang off its net with no node. A marker is a small MIM whose top plate joins the
    lead end through Vmim (and TopVia2 for a TopMetal2 lead) and whose Metal5 plate carries the text
    pexlead_K_J, for lead J of marking K. metals holds each spiral layer's metal before the cut.
    Returns each marker's place, (x um, y um, lead layer), by its name."""
    import klayout.db as db

    # Find the markings in a fixed order
    marking_layer = layout.find_layer(*IND)
    if marking_layer is None:
        return {}
    scale = 1.0 / layout.dbu
    markings = sorted((db.Region(shape.polygon) for shape in top.shapes(marking_layer).each()
                       if not shape.is_text()), key=lambda region: (region.bbox().left, region.bbox().bottom))
    everywhere = db.Region()
    for region in markings:
        everywhere += region

    # Note what lies where a marker goes
    def layer(name, purpose="drawing"):
        return layout.layer(*kit.layer(name, purpose))

    occupied = {name: db.Region(top.shapes(layer(name)))
                for name in ("Metal5", "MIM", "Vmim", "TopVia1", "TopVia2", "TopMetal1")}
    lead_layers = {kit.layer(name): name for name in ("TopMetal1", "TopMetal2")}

    # Find the lead ends of each marking
    names = {}
    for number, marking in enumerate(markings):
        ends = []
        for index, metal in metals.items():
            info = layout.get_info(index)
            name = lead_layers.get((info.layer, info.datatype))
            if name is None:
                continue
            for polygon in lead_ends(metal, marking, everywhere, layout.dbu).each():
                centre = polygon.bbox().center()
                if not polygon.inside(centre):
                    raise ExtractionError(f"{top.name}: the lead end at {centre.x * layout.dbu:.3f}, "
                                          f"{centre.y * layout.dbu:.3f} um has no metal at its centre, so it "
                                          f"gets no marker")
                ends.append((centre.x, centre.y, name, polygon))

        # Draw one marker per lead end
        for lead, (x, y, name, polygon) in enumerate(sorted(ends, key=lambda end: (end[0], end[1]))):
            top.shapes(layer(name)).insert(polygon)
            boxes = {"MIM": MARKER_MIM, "Vmim": MARKER_CUT, "Metal5": MARKER_PLATE}
            if name == "TopMetal2":
                boxes.update({"TopVia2": MARKER_VIA, "TopMetal1": MARKER_PAD})
            for shape_layer, side in boxes.items():
                half = round(side / 2 * scale)
                box = db.Region(db.Box(x - half, y - half, x + half, y + half))
                if not occupied[shape_layer].interacting(box).is_empty():
                    raise ExtractionError(f"{top.name}: {shape_layer} lies where the lead marker of the spiral "
                                          f"lead at {x * layout.dbu:.3f}, {y * layout.dbu:.3f} um goes")
                top.shapes(layer(shape_layer)).insert(box)
                occupied[shape_layer] += box
            label = f"{MARKER}_{number}_{lead}"
            top.shapes(layer("Metal5", "text")).insert(db.Text(label, db.Trans(db.Point(x, y))))
            names[label] = (x * layout.dbu, y * layout.dbu, name)
    return names


def drive_leads(path, cell, places):
    """Pin one lead end of each net given, at places (net: (x um, y um, layer)), in a flat copy.

    Magic's resistance extraction starts a net at a device's source or drain or at a pin, and a MIM's
    top plate is neither, so a net that joins only spiral leads would stay one node. A pin of the
    net's own name starts it at that lead end."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    half = round(MARKER_CUT / 2 / layout.dbu)
    for name, (x, y, layer) in sorted(places.items()):
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        top.shapes(layout.layer(*kit.layer(layer, "pin"))).insert(db.Box(point, point).enlarged(half, half))
        top.shapes(layout.layer(*kit.layer(layer, "text"))).insert(db.Text(name, db.Trans(point)))
    layout.write(str(path))


def loose_leads(text):
    """Nets of Magic's netlist that only lead markers touch, each with its first marker's name: their
    lead nodes carry the bare net name and no resistor does."""
    devices, resistors, _ = read_magic(text)
    wired = {net(node) for one, two, _ in resistors for node in (one, two)}
    found = {}
    for device in devices:
        for node in device.nodes:
            if net(node).startswith(f"{MARKER}_"):
                lead = next(item for item in device.nodes if item != node)
                if lead == net(lead) and lead not in wired:
                    found.setdefault(lead, []).append(net(node))
    return {name: min(markers, key=lambda item: tuple(int(part) for part in item.split("_")[1:]))
            for name, markers in found.items()}


# Magic's netlist

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_PARAMETER = re.compile(r"(\w+)=([-+0-9.eE]+)([fpnum]?)")
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if match is None:
        raise ExtractionError(f"'{text}' is not a number")
    return float(match[1]) * SI[match[2]]


def net(node):
    """The net of one of Magic's nodes: VSS of VSS.t3 and VSS.n12, a_1_2 of a_1_2# and a_1_2.n0."""
    return NODE_SUFFIX.sub("", node).rstrip("#")


@dataclass(frozen=True)
class Device:
    nodes: tuple
    model: str
    parameters: str


def joined_lines(text):
    """(number, line) of a netlist with each continuation line (+) joined to the line it continues."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}")
        else:
            found.append((number, line))
    return found


def read_magic(text):
    """Devices, wiring resistors (node, node, ohm) and capacitors (node, node, fF) of Magic's netlist.

    Any line that is none of these, a comment or the subcircuit's own lines fails."""
    devices, resistors, found_capacitors = [], [], []
    for number, line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise ExtractionError(f"line {number} is not a device Magic would write: {line.strip()!r}")
            devices.append(Device(tuple(words[1:split - 1]), words[split - 1], " ".join(words[split:])))
        elif kind == "R":
            match = RESISTOR.match(line.strip())
            if match is None:
                raise ExtractionError(f"line {number} is not a resistor Magic would write: {line.strip()!r}")
            ohms = float(match[3]) * OHMS[match[4].lower()]
            if ohms <= 0:
                raise ExtractionError(f"line {number}: Magic wrote a resistor of {ohms:g} ohm: {line.strip()!r}")
            resistors.append((match[1], match[2], ohms))
        elif kind == "C":
            found_capacitors += capacitors(line)
        else:
            raise ExtractionError(f"line {number} is neither a device, a resistor nor a capacitor: {line.strip()!r}")
    return devices, resistors, found_capacitors


def magic_ports(text):
    """The ports of the subcircuit of Magic's netlist."""
    for _, line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise ExtractionError("Magic's netlist has no .subckt line")


class Joins:
    """Nodes joined into one, each group named by its bare net name where it holds one."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, nodes):
        roots = sorted({self.find(node) for node in nodes}, key=lambda node: (node != net(node), node))
        for other in roots[1:]:
            self.parent[other] = roots[0]


def merge_fingers(devices, rf_sizes, joins=None):
    """Join Magic's one-finger MOS devices that share model, length, and the nets of gate, bulk and both
    diffusions into one device of ng fingers, as the schematic draws them, with the drawn diffusions,
    and rfmode=1 where the schematic has a device of that model and size with rfmode=1. Each finger's
    terminal nodes of one net are joined (joins), so a device sits on one node per terminal. Returns the
    joined devices, their order fixed by their nets, followed by every other device.

    The devices keep the kit's pre_layout=1. With pre_layout=0 the kit's model leaves out its own
    overlap and fringe capacitance, which Magic's rules do not put back: on a 35 um device Cgg falls
    from 45.4 fF to 29.1 fF, and Magic restores about 2 fF of it."""
    joins = Joins() if joins is None else joins

    # Group the one-finger devices
    groups, others = {}, []
    for device in devices:
        if device.model not in MOS_MODELS:
            others.append(device)
            continue
        if len(device.nodes) != 4:
            raise ExtractionError(f"MOS with {len(device.nodes)} nodes: {' '.join(device.nodes)} {device.model}")
        drain, gate, source, bulk = device.nodes
        values = {key: _si(value + unit) for key, value, unit in MOS_PARAMETER.findall(device.parameters)}
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise ExtractionError(f"MOS without {key}: {' '.join(device.nodes)} {device.model} {device.parameters}")
        key = (device.model, net(gate), net(bulk), round(values["l"] * 1e9), frozenset((net(drain), net(source))))
        groups.setdefault(key, []).append((drain, gate, source, bulk, values))

    # Join each group's terminals
    for (_, _, _, _, pair), fingers in groups.items():
        for side in pair:
            joins.join([node for drain, _, source, _, _ in fingers for node in (drain, source) if net(node) == side])
        joins.join([finger[1] for finger in fingers])
        joins.join([finger[3] for finger in fingers])

    # Sort the groups, so that the numbering does not hang on Magic's order or node numbers
    merged = []
    ordered = sorted(groups.items(), key=lambda item: (*item[0][:4], *sorted(item[0][4])))
    for (model, _, _, _, _), fingers in ordered:
        # Take as drain the net that most fingers name as drain, whatever order Magic lists them in
        pair = sorted({net(fingers[0][0]), net(fingers[0][2])})
        votes = sum(1 if net(finger[0]) == pair[0] else -1 for finger in fingers)
        drain_net, source_net = (pair[0], pair[-1]) if votes >= 0 else (pair[-1], pair[0])
        ends = {joins.find(node) for finger in fingers for node in (finger[0], finger[2])}
        drain = next(node for node in sorted(ends) if net(node) == drain_net)
        source = next(node for node in sorted(ends) if net(node) == source_net and (node != drain or
                                                                                      drain_net == source_net))

        # Sum widths and diffusions
        width = sum(values["w"] for *_, values in fingers)
        area = {drain_net: 0.0, source_net: 0.0}
        edge = {drain_net: 0.0, source_net: 0.0}
        for finger_drain, _, finger_source, _, values in fingers:
            area[net(finger_drain)] += values["ad"]
            edge[net(finger_drain)] += values["pd"]
            area[net(finger_source)] += values["as"]
            edge[net(finger_source)] += values["ps"]

        # Write the joined device
        length = fingers[0][4]["l"]
        count = len(fingers)
        rf = (model, round(width * 1e9), round(length * 1e9), count) in rf_sizes
        if drain_net == source_net:
            area_d = area_s = area[drain_net] / 2
            edge_d = edge_s = edge[drain_net] / 2
        else:
            area_d, area_s = area[drain_net], area[source_net]
            edge_d, edge_s = edge[drain_net], edge[source_net]
        gate, bulk = joins.find(fingers[0][1]), joins.find(fingers[0][3])
        merged.append(Device((drain, gate, source, bulk), model,
                             f"w={width * 1e6:.6g}u l={length * 1e6:.6g}u ng={count} ad={area_d * 1e12:.6g}p "
                             f"as={area_s * 1e12:.6g}p pd={edge_d * 1e6:.6g}u ps={edge_s * 1e6:.6g}u"
                             + (" rfmode=1" if rf else "")))
    return merged + others


def drop_gate_overlaps(found_capacitors, devices, ports, supplies=("VDD", "VSS")):
    """Leave out the capacitors from each MOS's gate to its own drain or source, which the kit's model
    already holds as overlap and fringe. Where the gate or that drain or source is a port or a supply,
    other wiring meets it too (a source on VSS takes the gate's wiring to the substrate), so those
    capacitors stay. Capacitors and devices are taken by net. Return the capacitors and how many were
    left out."""
    # Find gate-to-diffusion pairs
    pairs = set()
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        drain, gate, source = (net(node) for node in device.nodes[:3])
        if gate in ports or gate in supplies:
            continue
        pairs.update(frozenset((gate, item)) for item in (drain, source) if item not in ports and item not in supplies)

    # Drop their capacitors
    kept = [capacitor for capacitor in found_capacitors if frozenset(net(node) for node in capacitor[:2]) not in pairs]
    return kept, len(found_capacitors) - len(kept)


def drop_floating(found_capacitors, touched):
    """Leave out the capacitors of nets that touch no device, port or spiral; return the capacitors and
    those nets."""
    kept, floating = [], set()
    for one, two, value in found_capacitors:
        ends = [net(one), net(two)]
        if all(end in touched for end in ends):
            kept.append((one, two, value))
        else:
            floating.update(end for end in ends if end not in touched)
    return kept, sorted(floating)


def reduce_wiring(resistors, kept):
    """Magic's wiring reduced exactly to the nodes in kept: each connected network of resistors becomes
    the network between its kept nodes that draws the same currents at the same voltages (the Schur
    complement of its conductance matrix). A network with no kept node carries nothing and is left
    out. Returns (node, node, ohm) with parallel resistors joined."""
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu

    # Number the nodes and find the networks
    nodes = sorted({node for one, two, _ in resistors for node in (one, two)})
    index = {node: number for number, node in enumerate(nodes)}
    rows = [index[one] for one, two, _ in resistors if one != two]
    columns = [index[two] for one, two, _ in resistors if one != two]
    conductance = [1.0 / ohms for one, two, ohms in resistors if one != two]
    size = len(nodes)
    links = coo_matrix((conductance, (rows, columns)), shape=(size, size)).tocsr()
    links = links + links.T
    count, labels = connected_components(links, directed=False)
    laplacian = (coo_matrix((np.asarray(links.sum(axis=1)).ravel(), (range(size), range(size))), shape=(size, size))
                 - links).tocsc()

    # Reduce each network to its kept nodes
    reduced = {}
    for network in range(count):
        members = np.flatnonzero(labels == network)
        outer = [number for number in members if nodes[number] in kept]
        inner = [number for number in members if nodes[number] not in kept]
        if len(outer) < 2:
            continue
        matrix = laplacian[outer][:, outer].toarray()
        if inner:
            coupling = laplacian[inner][:, outer].toarray()
            matrix -= laplacian[outer][:, inner] @ splu(laplacian[inner][:, inner]).solve(coupling)

        # Leave out each coupling that moves no resistance between two nodes by more than NEGLIGIBLE
        inverse = np.linalg.pinv(matrix)
        diagonal = np.diag(inverse)
        for first in range(len(outer)):
            for second in range(first + 1, len(outer)):
                value = -matrix[first, second]
                between = diagonal[first] + diagonal[second] - 2 * inverse[first, second]
                if value * between > NEGLIGIBLE:
                    pair = tuple(sorted((nodes[outer[first]], nodes[outer[second]])))
                    reduced[pair] = reduced.get(pair, 0.0) + value
    return sorted((one, two, 1.0 / value) for (one, two), value in reduced.items())


def canonical(devices, resistors, found_capacitors):
    """Netlist lines in an order and with names that do not change from run to run.

    Magic lists the same devices and capacitors in another order, and numbers the nodes of a net
    otherwise, on every run, and a mismatch sample follows the order of the devices, so the joined MOS
    devices keep their own order and every other device is sorted on its model, sizes and nets."""
    mos = [item for item in devices if item.model in MOS_MODELS]
    others = sorted((item for item in devices if item.model not in MOS_MODELS),
                    key=lambda item: (item.model, item.parameters, tuple(net(node) for node in item.nodes), item.nodes))
    lines = [f"XM{index} {' '.join(item.nodes)} {item.model} {item.parameters}" for index, item in enumerate(mos)]
    lines += [f"XD{index} {' '.join(item.nodes)} {item.model} {item.parameters}" for index, item in enumerate(others)]
    lines += [f"R{index} {one} {two} {ohms:.6g}" for index, (one, two, ohms) in enumerate(sorted(resistors))]
    lines += [f"C{index} {one} {two} {value:.6g}f" for index, (one, two, value) in enumerate(sorted(found_capacitors))]
    return lines


def rf_sizes(schematic):
    """(model, w nm, l nm, ng) of every MOS that the schematic simulates with rfmode=1."""
    found = set()
    for subcircuit in schematic.values():
        for line in subcircuit.lines:
            words = line.split()
            if len(words) < 6 or words[5] not in MOS_MODELS:
                continue
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if values.get("rfmode") == "1":
                found.add((words[5], round(_si(values["w"]) * 1e9), round(_si(values["l"]) * 1e9),
                           int(values.get("ng", 1))))
    return found


def lead_nodes(devices, joins):
    """Split off the lead markers: return the other devices and, for each marking, its lead nodes by
    marker number. Lead ends of one marking on one net are joined, because the spiral's body joins them."""
    kept, leads = [], {}
    for device in devices:
        islands = [node for node in device.nodes if net(node).startswith(f"{MARKER}_")]
        if not islands:
            kept.append(device)
            continue
        if device.model not in MARKER_MODELS or len(device.nodes) != 2 or len(islands) != 1:
            raise ExtractionError(f"a lead marker that Magic did not read as one MIM: {' '.join(device.nodes)} "
                                  f"{device.model}")
        _, marking, lead = net(islands[0]).split("_")
        leads.setdefault(int(marking), {})[int(lead)] = next(node for node in device.nodes if node != islands[0])

    # Join a marking's lead ends by net
    for ends in leads.values():
        by_net = {}
        for node in ends.values():
            by_net.setdefault(net(node), []).append(node)
        for nodes in by_net.values():
            joins.join(nodes)
    return kept, leads


def place_inductors(cell, inductors, markings):
    """Each inductor between the lead nodes of the marking whose leads lie on its two nets. markings
    maps each marking's number to its lead nodes by net."""
    # Pair the markings by their nets
    pairs = {}
    for number, ends in sorted(markings.items()):
        if len(ends) != 2:
            raise ExtractionError(f"{cell}: spiral marking {number} has leads on {len(ends)} nets "
                                  f"({', '.join(sorted(ends))}); a spiral has two")
        pairs.setdefault(frozenset(ends), []).append((number, ends))

    # Take one marking per inductor
    placed = []
    for name, one, two, substrate, parameters in inductors:
        found = pairs.get(frozenset((one, two)), [])
        if not found:
            raise ExtractionError(f"{cell}: no spiral's leads lie on {one} and {two}, the nets of {name}; the layout "
                                  f"and the schematic name the nets otherwise")
        _, ends = found.pop(0)
        placed.append((name, ends[one], ends[two], substrate, parameters))
    left = sorted(number for items in pairs.values() for number, _ in items)
    if left:
        raise ExtractionError(f"{cell}: spiral markings {left} hold no inductor of the schematic")
    return placed


def anchor_nodes(nodes, spread, ports):
    """The node of each net that takes the net's capacitance: a port's own node, and for any other net
    the node of nodes to which spread, Magic's capacitors of its resistance output, give the most."""
    weight = {}
    for one, two, value in spread:
        for node in (one, two):
            weight[node] = weight.get(node, 0.0) + value
    anchors = {}
    for node in sorted(nodes, key=lambda item: (-weight.get(item, 0.0), item)):
        anchors.setdefault(net(node), node)
    anchors.update({port: port for port in ports})
    return anchors


def extract_hierarchy(gds, cell, schematic_text, bodies, folder, out):
    """The project's extracted netlist of a cell whose spirals may sit in sub-cells.

    bodies maps each inductor's parameters, as the schematic writes them without lj, to the spiral
    body's own capacitance (fF). Magic extracts a flat copy with the spiral bodies cut away and the
    sub-cells' labels named by the schematic, with the resistance of every net's wiring; one inductor2
    goes between each spiral's lead nodes, with half the body's capacitance at each end. Returns the
    total body capacitance (fF)."""
    # Extract the stripped flat copy, leaving no earlier netlist behind should this one fail
    Path(out).unlink(missing_ok=True)
    wiring_path(out).unlink(missing_ok=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = subcircuits(schematic_text)
    ports = schematic[cell].ports
    stripped = folder / f"{cell}_stripped.gds"
    inductors, markers = flatten(gds, cell, schematic, stripped)
    wiring_text, capacitance_text = magic_wiring(stripped, cell, folder / "stripped")

    # Extract again with a pin on each net that only spiral leads join
    loose = loose_leads(wiring_text)
    if loose:
        drive_leads(stripped, cell, {name: markers[label] for name, label in loose.items()})
        wiring_text, capacitance_text = magic_wiring(stripped, cell, folder / "stripped")
        left = sorted(loose_leads(wiring_text))
        if left:
            raise ExtractionError(f"{cell}: Magic's resistance extraction left {', '.join(left)} as one node each")

    # Read Magic's devices, wiring and capacitance
    devices, resistors, wiring_capacitors = read_magic(wiring_text)
    found_capacitors = capacitors(capacitance_text)
    joins = Joins()
    devices = merge_fingers(devices, rf_sizes(schematic), joins)
    devices, leads = lead_nodes(devices, joins)
    devices = [Device(tuple(joins.find(node) for node in item.nodes), item.model, item.parameters) for item in devices]
    placed = place_inductors(cell, inductors, {number: {net(node): joins.find(node) for node in ends.values()}
                                               for number, ends in leads.items()})
    resistors = [item for item in resistors if not net(item[0]).startswith(f"{MARKER}_")]
    found_capacitors = [item for item in found_capacitors
                        if not any(net(node).startswith(f"{MARKER}_") for node in item[:2])]

    # Drop floating nets and gate overlaps
    touched = {net(node) for item in devices for node in item.nodes}
    touched.update(ports)
    touched.update(net(node) for _, one, two, _, _ in placed for node in (one, two))
    found_capacitors, floating = drop_floating(found_capacitors, touched)
    found_capacitors, overlaps = drop_gate_overlaps(found_capacitors, devices, ports)

    # Anchor each net's capacitance where Magic's resistance extraction put most of it
    resistors = [(joins.find(one), joins.find(two), ohms) for one, two, ohms in resistors]
    raw = list(resistors)
    present = {node for item in devices for node in item.nodes}
    present.update(node for one, two, _ in resistors for node in (one, two))
    present.update(node for _, one, two, _, _ in placed for node in (one, two))
    pins = magic_ports(wiring_text)
    for port in ports:
        if port not in pins:
            raise ExtractionError(f"{cell}: Magic found no pin of port {port}; label it on metal in {gds}")
    anchors = anchor_nodes(present, [(joins.find(one), joins.find(two), value)
                                     for one, two, value in wiring_capacitors], ports)
    missing = sorted({net(node) for one, two, _ in found_capacitors for node in (one, two)} - set(anchors))
    if missing:
        raise ExtractionError(f"{cell}: capacitance on {', '.join(missing)}, which Magic's resistance extraction "
                              f"does not name")
    found_capacitors = [(anchors[net(one)], anchors[net(two)], value) for one, two, value in found_capacitors]

    # Add every spiral with its body's capacitance
    spirals, total = [], 0.0
    for name, one, two, substrate, parameters in placed:
        key = " ".join(word for word in parameters.split() if not word.startswith("lj="))
        if key not in bodies:
            raise ExtractionError(f"{cell}: the spiral {name} ({key}) is none of the description's spirals, so the "
                                  f"views are of another description; run wittaper generate")
        if substrate not in anchors:
            raise ExtractionError(f"{cell}: the substrate net {substrate} of {name} is not in Magic's extraction")
        value = bodies[key]
        total += value
        spirals.append((name, one, two, anchors[substrate], parameters, value))

    # Reduce the wiring to the nodes that matter
    kept = set(anchors.values())
    kept.update(node for item in devices for node in item.nodes)
    kept.update(node for _, one, two, _, _, _ in spirals for node in (one, two))
    before = len(resistors)
    resistors = reduce_wiring(resistors, kept)
    print(f"pex: {cell}: {len(resistors)} wiring resistors ({before} from Magic), "
          f"{len(found_capacitors)} capacitors", flush=True)

    # Start the deck with its header
    lines = [f"* {cell}: extracted by wittaper.pex from {gds}",
             "* Magic's devices, wiring resistance and capacitance with the spiral bodies cut away and the fingers",
             "* of each device joined, one inductor2 per spiral between its lead ends with its joint, and each",
             "* spiral body's own capacitance from Magic split half to each end.",
             f"* The {len(resistors)} wiring resistors are Magic's resistance extraction, reduced exactly to the nodes",
             "* of devices, pins, spiral leads and capacitance. Every pin of a port is the port's node, and each",
             "* net's capacitance sits on the node where Magic's resistance extraction puts most of it.",
             f"* Capacitors to {len(floating)} nets with no device or port, such as resistor bodies, are left",
             "* out, because ngspice finds no DC path to them, and so are the "
             f"{overlaps} from MOS gates to their own",
             "* drains and sources, which the kit's model holds with pre_layout=1.",
             f".subckt {cell} {' '.join(ports)}", *canonical(devices, resistors, found_capacitors)]

    # Add every spiral
    for name, one, two, substrate, parameters, value in spirals:
        lines.append(f"X{name} {one} {two} {substrate} inductor2 {parameters} cp=0")
        lines.append(f"C{name}_a {one} {substrate} {value / 2:.6g}f")
        lines.append(f"C{name}_b {two} {substrate} {value / 2:.6g}f")

    # Close and write the deck
    lines.append(f".ends {cell}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    Path(out).write_text(text)
    write_wiring(out, text, raw, magic_nodes(folder / "stripped" / f"{cell}.res.ext"))
    return total


def magic_nodes(path):
    """Position (um) of every node of Magic's resistance extraction, from its .res.ext file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read Magic's resistance extraction ({error.strerror})") from None
    scale, found = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["scale"] and len(words) == 4:
            scale = float(words[3]) / 100
        elif words[:1] == ["rnode"]:
            if scale is None or len(words) < 6 or not words[1].startswith('"'):
                raise ExtractionError(f"{path}: line {number} is no node Magic would write: {line.strip()!r}")
            found[words[1].strip('"')] = (int(words[4]) * scale, int(words[5]) * scale)
    if scale is None:
        raise ExtractionError(f"{path}: no scale line")
    return found


def wiring_path(netlist):
    """The side file of an extracted netlist that holds Magic's wiring before its reduction."""
    return Path(netlist).with_suffix(".wiring.json")


def write_wiring(netlist, text, resistors, positions):
    """Write Magic's wiring resistors, with the fingers of each device joined as the netlist joins them,
    and the position (um, block frame) of every node that Magic placed, beside the netlist. It is read by
    the post-layout bench, never by signoff, and names the netlist it belongs to by its digest."""
    nodes = sorted({node for one, two, _ in resistors for node in (one, two)}
                   | {word for line in text.splitlines() if not line.startswith("*") for word in line.split()})
    data = {"netlist": Path(netlist).name, "netlist_sha256": hashlib.sha256(text.encode()).hexdigest(),
            "nodes": {node: [round(value, 4) for value in positions[node]] for node in nodes if node in positions},
            "resistors": [[one, two, ohms] for one, two, ohms in resistors]}
    path = wiring_path(netlist)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=0) + "\n")
    partial.replace(path)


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
