# Amplifier layout

import dataclasses
import math
from dataclasses import dataclass, field

from . import gain_layout, kit, spiral
from .description import SEGMENTS
from .draw import CUTS, GRID, Canvas, snap, snap_down, snap_up
from .draw import STACK as METALS
from .bias_layout import draw as draw_bias

# Clearances (um)
SPACE = 2.0
BAND_MARGIN = 1.0
STUB_WIDTH = 6.0
STUB_CLEARANCE = 5.0
STUB_OVERLAP = 1.0
EDGE = 1.0

# Rails, strips and bus (um)
VSS_WIDTH = 10.0
VDD_WIDTH = 6.0
VGB_WIDTH = 2.0
VGB_OFFSET = 1.0
RAIL_GAP = 2.0
RAIL_OVERLAP = 1.0
STRIP_WIDTH = 10.0
STRIP_INSET = 10.0
BUS_WIDTH = 10.0
BUS_OVERLAP = 1.0
BUS_TOP_METAL_INSET = 0.75
STACK = 2.2
PIN_DEPTH = 3.0
PIN_LENGTH = 2.0
VSS_PIN_LENGTH = 4.0

# Mesh (um)
MESH_STRAP = 10.0
SOURCE_REACH = 3.0
RETURN_WIDTH = 10.0
STRAP_GAP = 1.0
RAIL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
END_METALS = ("Metal5", "TopMetal1")

# Launches for ground-signal-ground probes (um)
LAUNCH_PITCH = 150.0
BAND = 180.0
LAUNCH_DEPTH = 60.0
GROUND_CLEARANCE = 50.0
PIN_SPACE = 20.0
LAUNCH_GAP = 20.0
GROUND_PIN = 10.0
DC_PIN_STEP = 40.0

# Each TopMetal2 ground stays under the 35 um square above which the kit's rule Slt.i asks for slits
LAUNCH_PLATE = 30.0

# TopVia1 cut groups (um)
RAIL_CUT_PITCH = 20.0
FILL_PITCH = 12.0
CUT_GROUP = 4.0
RAIL_CUT_LEAST = 2.0
FILL_LEAST = 1.5
CUT_MARGIN = 1.0

# Gate and drain stacks (um)
STACK_DEPTH = 3.4
DRAIN_GAP = 0.2
DRAIN_STACK_GROWTH = 0.4

# Gain cell straps (um)
GROUND_STRAP_INSET = 6.0
GROUND_STRAP_HALF = 2.0
PLATE_OVERLAP = 1.0
BIAS_PAD_HALF = (0.2, 0.3)
BIAS_STRAP_HALF = 0.3

# Terminations (um)
TERMINATION_GAP = 3.0
TERMINATION_DROP = 1.7
TERMINAL_RISE = 0.18
END_ROOM = 4.0

# Decoupling and bias cell (um)
PLATE_GAP = 2 * kit.Mim_c
ARRAY_GAP = 1.0
JOIN_OVERLAP = 2.0
JOIN_HALF = 5.0
VDD_STACK_GAP = 1.5
DAMPER_DROP = 3.0
DAMPER_SPLIT = 1.0
DAMPER_MARGIN = 1.0
BIAS_GAP = 6.0
BIAS_DROP = 1.0
BIAS_LANE = 3.0
LANE_WIDTH = 2.0
TRACK_OVERLAP = 1.0

# Block pins
PORTS = {"RFIN": ("INPUT", "SIGNAL"), "RFOUT": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
         "IBIAS": ("INPUT", "SIGNAL"), "VSS": ("INOUT", "GROUND")}
SIGNALS = ("RFIN", "RFOUT")
GROUNDS = ("VSS",)
SUPPLIES = ("VDD", "IBIAS")

# Line and side of each segment
ROWS = {"gate_left": ("gate", -1), "gate_right": ("gate", 1), "drain_left": ("drain", 1),
        "drain_right": ("drain", -1)}

# Joints within and between cells
INNER = {"gate_left": "gate_right", "drain_left": "drain_right"}
NEXT = {"gate_right": "gate_left", "drain_right": "drain_left"}


class AssemblyError(ValueError):
    """An amplifier that this floorplan cannot draw; names the part."""


# Placed spirals

@dataclass(frozen=True)
class Placed:
    """One spiral placed in a unit cell, centre at (x, y); flipped spirals have their leads upward."""

    segment: str
    item: object
    x: float
    y: float
    flipped: bool
    half: float
    leads: dict

    @property
    def edge(self):
        """y of the marking's edge that the leads cross."""
        return self.y + self.half if self.flipped else self.y - self.half

    def lead(self, name):
        x1, y1, x2, y2 = self.leads[name]
        if self.flipped:
            y1, y2 = -y2, -y1
        return (self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def centre(self, name):
        box = self.lead(name)
        return (box[0] + box[2]) / 2


_SHAPES = {}


def spiral_facts(item):
    """Marking half-size and lead boxes (um, spiral frame) of a spiral, drawn once."""
    if item not in _SHAPES:
        shape, _, leads = spiral.shapes(item)
        _SHAPES[item] = (shape.marking * GRID, {name: tuple(value * GRID for value in box)
                                                for name, box in leads.items()})
    return _SHAPES[item]


# Gain cell probe

@dataclass(frozen=True)
class GainProbe:
    """Where a drawn gain cell is joined to the unit cell (um, gain cell frame)."""

    name: str
    box: tuple
    gate_plate: tuple
    ground_plate: tuple
    drain: tuple
    supply: tuple
    bias: tuple
    loop: tuple
    bypass: tuple
    ring: tuple
    source: tuple

    @property
    def loop_length(self):
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(self.loop, self.loop[1:]))


def _pins(canvas, metal):
    """{text: pin box} of one metal's labels in a canvas."""
    import klayout.db as db

    boxes = [shape.dbox for shape in canvas.cell.shapes(canvas.layer(metal, "pin")).each()]
    found = {}
    for shape in canvas.cell.shapes(canvas.layer(metal, "text")).each():
        if not shape.is_text():
            continue
        spot = db.DPoint(shape.dtext.x, shape.dtext.y)
        for box in boxes:
            if box.contains(spot):
                found[shape.dtext.string] = (box.left, box.bottom, box.right, box.top)
    return found


def probe_gain(layout_object, gain):
    """Draw one gain cell into a layout and measure its joins."""
    import klayout.db as db

    canvas = gain_layout.gain_cell(layout_object, gain)
    cell = canvas.cell
    scale = layout_object.dbu

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout_object.layer(*kit.layer(name))))

    def box(item):
        bbox = item.bbox()
        return (bbox.left * scale, bbox.bottom * scale, bbox.right * scale, bbox.top * scale)

    pins = {**_pins(canvas, "Metal1"), **_pins(canvas, "Metal2"), **_pins(canvas, "Metal5")}
    for net in ("G", "D", "VDD", "VGB", "VSS"):
        if net not in pins:
            raise AssemblyError(f"{gain.name}: the gain cell has no {net} pin")

    def touching(name, net):
        x1, y1, x2, y2 = pins[net]
        spot = db.Region(db.Box(round(x1 / scale), round(y1 / scale), round(x2 / scale), round(y2 / scale)))
        return region(name).merged().interacting(spot)

    # Find both Metal5 plates
    metal5 = region("Metal5").merged()
    gate = touching("Metal5", "G")
    pieces = sorted((metal5 - gate).each(), key=lambda polygon: polygon.area(), reverse=True)
    if gate.is_empty() or not pieces:
        raise AssemblyError(f"{gain.name}: the coupling and bypass plates were not found on Metal5")

    # Take the common-gate gate's Metal2 line from the loop's second and third points
    loop = tuple(canvas.bypass_loop)
    (x1, y1), (x2, y2) = loop[1], loop[2]
    half = gain_layout.LINE_HALF_WIDTH
    supply = (min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    return GainProbe(name=gain.name, box=box(cell.dbbox().to_itype(scale)), gate_plate=box(gate),
                     ground_plate=box(pieces[0]), drain=pins["D"], supply=supply, bias=pins["VGB"], loop=loop,
                     bypass=tuple(canvas.bypass_plate), ring=tuple(canvas.ring), source=tuple(canvas.source))


# Floorplan and joints

@dataclass
class Wire:
    """One drawn piece of line, with the segment whose series inductance carries it."""

    cell: int
    segment: str
    start: str
    end: str
    length: float


@dataclass(frozen=True)
class Piece:
    """One straight piece of wiring along its centre line (um). Pieces that meet share an end point on each
    other's centre line; cell is the number, from 1, of the amplifier's cell where the piece belongs to one."""

    net: str
    layers: tuple
    width: float
    start: tuple
    end: tuple
    role: str
    cell: int = None

    def __post_init__(self):
        (x1, y1), (x2, y2) = self.start, self.end
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise AssemblyError(f"{self.role}: a piece from ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is neither "
                                f"horizontal nor vertical")
        if self.width <= 0 or not self.layers:
            raise AssemblyError(f"{self.role}: a piece needs a width and a layer")

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def horizontal(self):
        return abs(self.end[1] - self.start[1]) < 1e-9

    @property
    def box(self):
        (x1, y1), (x2, y2) = self.start, self.end
        half = self.width / 2
        if self.horizontal:
            return (min(x1, x2), y1 - half, max(x1, x2), y1 + half)
        return (x1 - half, min(y1, y2), x1 + half, max(y1, y2))

    def moved(self, dx, dy, cell=None):
        return dataclasses.replace(self, start=(self.start[0] + dx, self.start[1] + dy),
                                   end=(self.end[0] + dx, self.end[1] + dy),
                                   cell=self.cell if cell is None else cell)


@dataclass
class Plan:
    """Positions of every part of the amplifier, in um; unit cells have their slit at x = 0 and the
    gate line at y = 0, and cell k's slit lies at slits[k] in the block."""

    amplifier: object
    probes: dict
    spirals: list
    slits: list
    half_pitch: float
    gate_band: float
    drain_band: float
    drain_y: float
    rail_y: float
    gain_y: float
    gain_x: dict
    upper_y: float = 0.0
    supply_y: float = 0.0
    wires: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    layout: object = None
    bias: tuple = None
    parts: dict = field(default_factory=dict)

    def lengths(self):
        """{cell index: {segment: drawn length}} of the line wiring that each segment carries."""
        found = [{name: 0.0 for name in SEGMENTS} for _ in self.amplifier.cells]
        for wire in self.wires:
            found[wire.cell][wire.segment] += wire.length
        return found

    @property
    def origin(self):
        """Shift (um) from the plan's frame to the block's, whose outline starts at (0, 0)."""
        left, bottom, _, _ = self.parts["outline"]
        return (-left, -bottom)


def _gap(spiral_item):
    """Half-gap between a spiral's two leads (um)."""
    _, leads = spiral_facts(spiral_item)
    return -leads["LA"][2]


def plan(amplifier, bias_text, bias_name, cache=None):
    """Place every part of an amplifier and measure its joints. The gain cells and the bias cell are
    drawn here, into the plan's layout, because their sizes set the floorplan.

    A cache dict keeps the drawn gain cells and bias cell between calls, for a caller that only
    measures plans, such as the search; such a plan's layout lacks them and cannot be drawn."""
    from .draw import new_layout

    layout_object = new_layout()
    probes = {}
    for gain in amplifier.gain_cells():
        if cache is None:
            probes[gain.name] = probe_gain(layout_object, gain)
            continue
        key = ("gain", dataclasses.replace(gain, name=""))
        if key not in cache:
            cache[key] = probe_gain(layout_object, gain)
        probes[gain.name] = dataclasses.replace(cache[key], name=gain.name)
    if cache is None:
        bias_canvas, bias_ports = draw_bias(layout_object, bias_text, bias_name)
    else:
        key = ("bias", bias_text, bias_name)
        if key not in cache:
            cache[key] = draw_bias(layout_object, bias_text, bias_name)
        bias_canvas, bias_ports = cache[key]

    # Size the line bands
    widths = {line: max(getattr(cell, name).spiral.width for cell in amplifier.cells for name in SEGMENTS
                        if ROWS[name][0] == line) for line in ("gate", "drain")}
    bands = {line: widths[line] / 2 + BAND_MARGIN for line in widths}
    halves = {name: max(spiral_facts(getattr(cell, name).spiral)[0] for cell in amplifier.cells)
              for name in SEGMENTS}

    # Centre drain stacks on slits
    gain_x = {name: -snap(probe.drain[2] + DRAIN_GAP + STACK / 2) for name, probe in probes.items()}

    # Alternate spirals across each line, so that each LB lead faces the next LA lead, and keep each
    # mesh strap clear of the gain cells on both sides
    slit = STUB_WIDTH / 2 + STUB_CLEARANCE
    widest = max(probe.box[2] - probe.box[0] for probe in probes.values())
    reach_right = max(gain_x[name] + probe.box[2] for name, probe in probes.items())
    reach_left = max(-gain_x[name] - probe.box[0] for name, probe in probes.items())
    half_pitch = snap_up(max(halves["gate_right"] + slit, halves["drain_right"] + slit,
                             halves["gate_left"] + SPACE / 2, halves["drain_left"] + SPACE / 2,
                             widest / 2 + SPACE, reach_right + SPACE + MESH_STRAP, reach_left + SPACE))
    offsets = {}
    for name in ("gate_left", "drain_left"):
        gap = max(_gap(getattr(cell, name).spiral) for cell in amplifier.cells)
        offsets[name] = snap_up(max(slit - gap, gap - STUB_WIDTH / 2, 0.0))

    # Stack the lower rail, the gain cells, the upper rail and the supply rails
    rail_y = snap_up(bands["gate"] + 2 * halves["gate_right"] + SPACE)
    drop = max(probe.gate_plate[1] for probe in probes.values()) - STACK_DEPTH
    gain_y = snap_up(rail_y + VSS_WIDTH + RAIL_GAP - drop)
    top = max(probe.box[3] for probe in probes.values())
    upper_y = snap_up(gain_y + top + RAIL_GAP)
    supply_y = upper_y + VSS_WIDTH + RAIL_GAP
    channel_top = supply_y + VDD_WIDTH
    drain_y = snap_up(channel_top + SPACE + 2 * halves["drain_right"] + bands["drain"])

    # Place every cell's spirals
    spirals = []
    for cell in amplifier.cells:
        placed = {}
        for name in SEGMENTS:
            item = getattr(cell, name).spiral
            half, leads = spiral_facts(item)
            line, side = ROWS[name]
            band_y = 0.0 if line == "gate" else drain_y
            x = -offsets[name] if name in offsets else half_pitch
            y = band_y + side * (bands[line] + half)
            placed[name] = Placed(name, item, x, y, side < 0, half, leads)
        spirals.append(placed)

    slits = [2 * half_pitch * index for index in range(len(amplifier.cells))]
    result = Plan(amplifier, probes, spirals, slits, half_pitch, bands["gate"], bands["drain"], drain_y, rail_y,
                  gain_y, gain_x, upper_y=upper_y, supply_y=supply_y, layout=layout_object)
    result.bias = (bias_canvas, bias_ports)
    _outline(result)
    _measure(result)
    return result


def _join(plan_, cell, first, second):
    """Length of the joint from the LB lead of one spiral to the LA lead of another (um)."""
    one = plan_.spirals[cell][first]
    other_cell, other = second
    two = plan_.spirals[other_cell][other]
    band = 0.0 if ROWS[first][0] == "gate" else plan_.drain_y
    start = plan_.slits[cell] + one.centre("LB")
    end = plan_.slits[other_cell] + two.centre("LA")
    return abs(one.edge - band) + abs(end - start) + abs(two.edge - band)


def _measure(plan_):
    """Every joint and lead of both lines, and each cell's taps."""
    count = len(plan_.amplifier.cells)
    for index in range(count):
        for first, second in INNER.items():
            plan_.wires.append(Wire(index, first, f"{first} LB", f"{second} LA",
                                    _join(plan_, index, first, (index, second))))
        for first, second in NEXT.items():
            if index + 1 < count:
                plan_.wires.append(Wire(index, first, f"{first} LB", f"cell {index + 2} {second} LA",
                                        _join(plan_, index, first, (index + 1, second))))
    for index, cell in enumerate(plan_.amplifier.cells):
        probe = plan_.probes[cell.gain.name]
        gx, gy = plan_.gain_x[probe.name], plan_.gain_y
        gate_x = _tab_x(probe, gx)
        gate_y = gy + probe.gate_plate[1] - STACK_DEPTH + STACK / 2
        drain_y = gy + (probe.drain[1] + probe.drain[3]) / 2
        spirals = plan_.spirals[index]
        plan_.taps.append({
            "gate": abs(gate_x) + gate_y - spirals["gate_left"].item.width / 2,
            "drain": plan_.drain_y - spirals["drain_left"].item.width / 2 - drain_y})


def _tab_x(probe, gx):
    """x of the gate's stack under the coupling plate, at the slit where the plate reaches it."""
    return min(-gx, probe.gate_plate[2] - STACK / 2 - kit.Mim_c) + gx


def _supply_x(probe):
    """x (um, gain cell frame) of the pad on the common-gate gate's line from which the VDD strap rises.

    The strap rises past the tie ring's corner stack and the drain's stack, so the pad moves along the line,
    as little as it can, to keep the strap clear of both and its own Metal3 clear of the VGB strap."""
    line_left, _, line_right, _ = probe.supply
    half = gain_layout.LINE_HALF_WIDTH
    keep = kit.Mn_b + STRAP_GAP
    strap = gain_layout.SUPPLY_STRAP_HALF + keep
    bias = (probe.bias[0] + probe.bias[2]) / 2
    ring = probe.ring[2]
    blocked = [(ring - gain_layout.RING_WIDTH - strap, ring + strap),
               (probe.drain[2] + DRAIN_GAP - strap, probe.drain[2] + DRAIN_GAP + STACK + strap),
               (bias - BIAS_STRAP_HALF - half - keep, bias + BIAS_STRAP_HALF + half + keep)]
    wanted = line_right - half - gain_layout.SUPPLY_TAP
    candidates = [wanted] + [value for low, high in blocked for value in (low, high)]
    fitting = [value for value in candidates if line_left + half <= value <= line_right - half
               and not any(low < value < high for low, high in blocked)]
    if not fitting:
        raise AssemblyError(f"{probe.name}: no place on the common-gate gate's line keeps the VDD strap clear of the "
                            f"tie ring's corner and the drain's stack")
    return snap(min(fitting, key=lambda value: abs(value - wanted)))


def _supply_pad(probe, gx, gy):
    """Box of the Metal2 to Metal4 pad on the common-gate gate's line."""
    _, line_bottom, _, line_top = probe.supply
    half = gain_layout.LINE_HALF_WIDTH
    x = gx + _supply_x(probe)
    y = gy + (line_bottom + line_top) / 2
    return (x - half, y - half, x + half, y + half)


def _bias_pad(probe, gx, gy):
    """Box of the Metal1 to Metal3 pad on the bias resistor's VGB terminal."""
    b1, b2, b3, b4 = probe.bias
    x, y = gx + (b1 + b3) / 2, gy + (b2 + b4) / 2
    half_x, half_y = BIAS_PAD_HALF
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _column_x(probe):
    """x of the strap from the bypass plate's Metal5 up to the upper rail: on the plate's column, or over the
    tie ring's corner where the column would meet the drain's stack."""
    half = gain_layout.COLUMN_WIDTH / 2
    stack = (probe.drain[2] + DRAIN_GAP - SPACE, probe.drain[2] + DRAIN_GAP + STACK + SPACE)
    column = probe.ground_plate[2] - half
    if column + half <= stack[0] or column - half >= stack[1]:
        return column
    return probe.ring[2] - half


def _ground_strap_x(probe, gx):
    """x of the bypass plate's strap to the lower rail, inside a narrow plate's Metal5."""
    _, _, ground_right, _ = probe.ground_plate
    plate_left = probe.bypass[0] - kit.Mim_c
    return gx + max(ground_right - GROUND_STRAP_INSET, plate_left + GROUND_STRAP_HALF)


# Drawing helpers

def _copy_spiral(canvas, placed, x0=0.0):
    """Draw a spiral in place: drawn once into a scratch cell, then copied turned into the canvas."""
    import klayout.db as db

    scratch = Canvas(canvas.layout, f"{canvas.cell.name}_{placed.segment}_scratch")
    spiral.draw(scratch, placed.item)
    transform = db.DCplxTrans(1.0, 0.0, placed.flipped, x0 + placed.x, placed.y).to_itrans(canvas.layout.dbu)
    for index in canvas.layout.layer_indexes():
        shapes = scratch.cell.shapes(index)
        if not shapes.is_empty():
            canvas.cell.shapes(index).insert(shapes, transform)
    canvas.layout.delete_cell(scratch.cell.cell_index())


def _lead_pad(canvas, placed, name, band_y, height):
    """TopMetal1 from the lead's marking edge across the band, a TopMetal2 pad on it, and TopVia2 cuts."""
    x1, _, x2, _ = placed.lead(name)
    low, high = band_y - height / 2, band_y + height / 2
    edge = placed.edge
    canvas.rect("TopMetal1", x1, min(edge, low), x2, max(edge, high))
    canvas.rect("TopMetal2", x1, low, x2, high)
    canvas.cuts("TopVia2", x1, low, x2, high)
    return (x1, low, x2, high)


def _text(canvas, metal, net, x, y):
    text = canvas.db.DText(net, canvas.db.DTrans(x, y))
    canvas.cell.shapes(canvas.layer(metal, "text")).insert(text)


def _lay(canvas, piece, reach=0.0, span=None, skip=()):
    """Draw a piece on each of its metals, reaching further at both ends, with cut groups between neighbouring
    metals along span (its own length by default) outside the skipped ranges. reach is one length, or one
    for each end, the lower first."""
    x1, y1, x2, y2 = piece.box
    before, after = reach if isinstance(reach, tuple) else (reach, reach)
    if piece.horizontal:
        box = (x1 - before, y1, x2 + after, y2)
        low, high = (x1, x2) if span is None else span
    else:
        box = (x1, y1 - before, x2, y2 + after)
        low, high = (y1, y2) if span is None else span
    for metal in piece.layers:
        canvas.rect(metal, *box)
    for below, above in zip(piece.layers, piece.layers[1:]):
        index = METALS.index(below)
        if METALS.index(above) == index + 1:
            _groups(canvas, CUTS[index], piece, low, high, skip)


def _groups(canvas, via, piece, low, high, skip=()):
    """Cuts in short groups across a piece from low to high along it, each group clear of the skipped ranges,
    so that the arrays stay small and never meet another piece's."""
    x1, y1, x2, y2 = piece.box
    position = low + CUT_MARGIN
    while position + RAIL_CUT_LEAST <= high - CUT_MARGIN:
        end = min(position + CUT_GROUP, high - CUT_MARGIN)
        if not any(position < stop + CUT_MARGIN and end > start - CUT_MARGIN for start, stop in skip):
            if piece.horizontal:
                canvas.cuts(via, position, y1, end, y2)
            else:
                canvas.cuts(via, x1, position, x2, end)
        position += RAIL_CUT_PITCH


def _fill(canvas, via, box, group=CUT_GROUP, pitch=FILL_PITCH):
    """Cuts in small square groups over a large box."""
    x1, y1, x2, y2 = box
    x = x1
    while x + FILL_LEAST <= x2:
        y = y1
        while y + FILL_LEAST <= y2:
            canvas.cuts(via, x, y, min(x + group, x2), min(y + group, y2))
            y += pitch
        x += pitch


def _rail(net, x1, x2, y, width, gaps, role, cell):
    """Pieces of a stacked rail from x1 to x2, each crossing gap (start, stop, metal) leaving out its metal."""
    marks = sorted({x1, x2, *(max(x1, min(x2, value)) for start, stop, _ in gaps for value in (start, stop))})
    pieces = []
    for left, right in zip(marks, marks[1:]):
        if right - left < 1e-9:
            continue
        missing = {metal for start, stop, metal in gaps if start < right - 1e-9 and stop > left + 1e-9}
        layers = tuple(metal for metal in RAIL_METALS if metal not in missing)
        pieces.append(Piece(net, layers, width, (left, y), (right, y), role, cell))
    return pieces


# Unit cell

def _unit_pieces(plan_, index):
    """Mesh and supply pieces of one unit cell, in its own frame."""
    cell = plan_.amplifier.cells[index]
    probe = plan_.probes[cell.gain.name]
    a = plan_.half_pitch
    gx, gy = plan_.gain_x[probe.name], plan_.gain_y
    lower = plan_.rail_y + VSS_WIDTH / 2
    upper = plan_.upper_y + VSS_WIDTH / 2
    supply = plan_.supply_y + VDD_WIDTH / 2
    bias = _bias_pad(probe, gx, gy)
    pad = _supply_pad(probe, gx, gy)
    bias_x, supply_x = (bias[0] + bias[2]) / 2, (pad[0] + pad[2]) / 2
    number = index + 1

    # Run both rails, the upper one leaving Metal3 and Metal4 to the straps that cross it
    half = gain_layout.SUPPLY_STRAP_HALF + STRAP_GAP
    gaps = [(bias_x - BIAS_STRAP_HALF - STRAP_GAP, bias_x + BIAS_STRAP_HALF + STRAP_GAP, "Metal3"),
            (supply_x - half, supply_x + half, "Metal4")]
    pieces = [Piece("VSS", RAIL_METALS, VSS_WIDTH, (-a, lower), (a, lower), "mesh lower rail", number)]
    pieces += _rail("VSS", -a, a, upper, VSS_WIDTH, gaps, "mesh upper rail", number)

    # Strap the rails at the cell's right edge
    x = a - MESH_STRAP / 2
    pieces.append(Piece("VSS", RAIL_METALS, MESH_STRAP, (x, lower), (x, upper), "mesh strap", number))

    # Strap the source ring up and the bypass plate down
    ring_left = gx + probe.ring[0]
    left, right = ring_left - SOURCE_REACH, ring_left + gain_layout.RING_WIDTH
    middle = (left + right) / 2
    source = gy + (probe.source[1] + probe.source[3]) / 2
    pieces.append(Piece("VSS", ("Metal1", "Metal2"), right - left, (middle, source), (middle, upper),
                        "source strap", number))
    strap_x = _ground_strap_x(probe, gx)
    pieces.append(Piece("VSS", ("Metal5",), 2 * GROUND_STRAP_HALF, (strap_x, lower),
                        (strap_x, gy + probe.ground_plate[1]), "bypass strap", number))
    column = gx + _column_x(probe)
    foot = gy + probe.ring[1] + gain_layout.RING_WIDTH / 2
    pieces.append(Piece("VSS", ("Metal5",), gain_layout.COLUMN_WIDTH, (column, foot), (column, upper),
                        "column strap", number))

    # Run the supply rail and strap the common-gate network up to it
    pieces.append(Piece("VDD", ("Metal4",), VDD_WIDTH, (-a, supply), (a, supply), "vdd rail", number))
    pieces.append(Piece("VDD", ("Metal4",), 2 * gain_layout.SUPPLY_STRAP_HALF, (supply_x, (pad[1] + pad[3]) / 2),
                        (supply_x, supply), "vdd strap", number))
    return pieces


def _lead(plan_, index, segment, lead, net, role, cell):
    """The piece of a spiral's lead from its marking's edge to the centre of its line's band, plan frame."""
    placed = plan_.spirals[index][segment]
    band = 0.0 if ROWS[segment][0] == "gate" else plan_.drain_y
    x = plan_.slits[index] + placed.centre(lead)
    box = placed.lead(lead)
    return Piece(net, ("TopMetal1",), box[2] - box[0], (x, placed.edge), (x, band), role, cell)


def _along(plan_, index, segment, net, x1, x2, role, cell):
    """The piece of a line's band from x1 to x2, as wide as the spiral of one cell's segment, plan frame."""
    band = 0.0 if ROWS[segment][0] == "gate" else plan_.drain_y
    width = plan_.spirals[index][segment].item.width
    return Piece(net, ("TopMetal2",), width, (x1, band), (x2, band), role, cell)


def _joint(plan_, index, first, other, second, net, role):
    """Pieces of the joint from one spiral's LB lead to another's LA lead, plan frame."""
    start = _lead(plan_, index, first, "LB", net, role, index + 1)
    end = _lead(plan_, other, second, "LA", net, role, index + 1)
    return [start, _along(plan_, index, first, net, start.start[0], end.start[0], role, index + 1), end]


def _unit_records(plan_, index):
    """Stubs and joints of one unit cell, plan frame: drawn with the cell, recorded here only."""
    cell = plan_.amplifier.cells[index]
    probe = plan_.probes[cell.gain.name]
    gx, gy = plan_.gain_x[probe.name], plan_.gain_y
    x0 = plan_.slits[index]

    # Record the stubs
    tab_x = _tab_x(probe, gx)
    gate_y = gy + probe.gate_plate[1] - STACK_DEPTH + STACK / 2
    drain_y = gy + (probe.drain[1] + probe.drain[3]) / 2
    number = index + 1
    pieces = [Piece("G", ("TopMetal2",), STUB_WIDTH, (x0, 0.0), (x0, gate_y), "gate stub", number),
              Piece("D", ("TopMetal2",), STUB_WIDTH, (x0, drain_y), (x0, plan_.drain_y), "drain stub", number)]
    if abs(tab_x) > 1e-9:
        pieces.insert(1, Piece("G", ("TopMetal2",), STACK, (x0, gate_y), (x0 + tab_x, gate_y), "gate stub", number))

    # Record the joints inside the cell
    pieces += _joint(plan_, index, "gate_left", index, "gate_right", "G", "gate joint")
    pieces += _joint(plan_, index, "drain_left", index, "drain_right", "D", "drain joint")
    return pieces


def unit_cell(plan_, name, index, gain_cells):
    """Draw the unit cell of the amplifier's cell index under a name; return its canvas."""
    canvas = Canvas(plan_.layout, name)
    cell = plan_.amplifier.cells[index]
    placed = plan_.spirals[index]
    probe = plan_.probes[cell.gain.name]
    a = plan_.half_pitch

    # Draw spirals, leads, joints
    pads = {}
    for segment, item in placed.items():
        _copy_spiral(canvas, item)
        line = ROWS[segment][0]
        band_y = 0.0 if line == "gate" else plan_.drain_y
        for lead in ("LA", "LB"):
            pads[segment, lead] = _lead_pad(canvas, item, lead, band_y, item.item.width)
    for first, second in INNER.items():
        start, end = pads[first, "LB"], pads[second, "LA"]
        height = placed[first].item.width
        band_y = (start[1] + start[3]) / 2
        canvas.rect("TopMetal2", min(start[0], -STUB_WIDTH / 2), band_y - height / 2, end[2], band_y + height / 2)

    # Place the gain cell
    gx, gy = plan_.gain_x[cell.gain.name], plan_.gain_y
    canvas.place(gain_cells[cell.gain.name], gx, gy)
    joins = _gain_joins(canvas, plan_, probe, gx, gy)

    # Run the stubs to both lines
    half = STUB_WIDTH / 2
    gate_band_top = placed["gate_left"].item.width / 2
    canvas.rect("TopMetal2", -half, gate_band_top - STUB_OVERLAP, half, joins["gate"][3])
    canvas.rect("TopMetal2", min(-half, joins["gate"][0]), joins["gate"][1], max(half, joins["gate"][2]),
                joins["gate"][3])
    drain_band_bottom = plan_.drain_y - placed["drain_left"].item.width / 2
    canvas.rect("TopMetal2", -half, joins["drain"][1], half, drain_band_bottom + STUB_OVERLAP)
    canvas.rect("TopMetal2", min(-half, joins["drain"][0]), joins["drain"][1], max(half, joins["drain"][2]),
                joins["drain"][3])

    # Draw the mesh and the supply rail
    lower_top, upper_bottom = plan_.rail_y + VSS_WIDTH, plan_.upper_y
    for piece in _unit_pieces(plan_, index):
        if piece.role in ("mesh lower rail", "mesh upper rail", "vdd rail"):
            _lay(canvas, piece)
        elif piece.role == "mesh strap":
            _lay(canvas, piece, reach=VSS_WIDTH / 2, span=(lower_top, upper_bottom))
        elif piece.role == "source strap":
            _lay(canvas, piece, reach=RAIL_OVERLAP, span=(probe.source[3] + gy, upper_bottom))
        elif piece.role == "bypass strap":
            canvas.rect("Metal5", piece.box[0], lower_top - RAIL_OVERLAP, piece.box[2], piece.end[1] + PLATE_OVERLAP)
        elif piece.role == "column strap":
            canvas.rect("Metal5", piece.box[0], piece.start[1], piece.box[2], upper_bottom + RAIL_OVERLAP)
        elif piece.role == "vdd strap":
            canvas.rect("Metal4", piece.box[0], piece.start[1], piece.box[2], plan_.supply_y + RAIL_OVERLAP)

    # Run VGB beside the supply rail
    vgb = (-a, plan_.supply_y + VGB_OFFSET, a, plan_.supply_y + VGB_OFFSET + VGB_WIDTH)
    canvas.rect("Metal3", *vgb)
    bias = _bias_pad(probe, gx, gy)
    bias_x = (bias[0] + bias[2]) / 2
    canvas.stack("Metal1", "Metal3", *bias)
    canvas.rect("Metal3", bias_x - BIAS_STRAP_HALF, bias[1], bias_x + BIAS_STRAP_HALF, vgb[3] - RAIL_OVERLAP)

    # Label ports and inner nets
    canvas.pin("TopMetal2", "GL", *pads["gate_left", "LA"])
    canvas.pin("TopMetal2", "GR", *pads["gate_right", "LB"])
    canvas.pin("TopMetal2", "DL", *pads["drain_left", "LA"])
    canvas.pin("TopMetal2", "DR", *pads["drain_right", "LB"])
    lower = (-a, plan_.rail_y, -a + PIN_LENGTH, plan_.rail_y + VSS_WIDTH)
    canvas.pin("TopMetal1", "VSS", *lower)
    canvas.pin("Metal4", "VDD", -a, plan_.supply_y, -a + PIN_LENGTH, plan_.supply_y + VDD_WIDTH)
    canvas.pin("Metal3", "VGB", vgb[0], vgb[1], vgb[0] + PIN_LENGTH, vgb[3])
    gate_pad = pads["gate_left", "LB"]
    _text(canvas, "TopMetal2", "G", (gate_pad[0] + gate_pad[2]) / 2, (gate_pad[1] + gate_pad[3]) / 2)
    drain_pad = pads["drain_left", "LB"]
    _text(canvas, "TopMetal2", "D", (drain_pad[0] + drain_pad[2]) / 2, (drain_pad[1] + drain_pad[3]) / 2)
    return canvas


def _gain_joins(canvas, plan_, probe, gx, gy):
    """Stacks from a placed gain cell to the stubs and the supply strap; return the stub pads."""
    # Stack the drain to TopMetal2
    d1, d2, d3, d4 = probe.drain
    middle = (d2 + d4) / 2
    stack = (gx + d3 + DRAIN_GAP, gy + middle - STACK / 2 - DRAIN_STACK_GROWTH,
             gx + d3 + DRAIN_GAP + STACK, gy + middle + STACK / 2 + DRAIN_STACK_GROWTH)
    canvas.rect("Metal2", gx + d1, gy + d2, stack[2], gy + d4)
    canvas.stack("Metal2", "TopMetal2", *stack)
    drain = stack

    # Stack the coupling plate up to TopMetal2
    plate_bottom = gy + probe.gate_plate[1]
    tab_x = _tab_x(probe, gx)
    tab = (tab_x - STACK / 2, plate_bottom - STACK_DEPTH, tab_x + STACK / 2, plate_bottom)
    canvas.rect("Metal5", *tab)
    gate = (tab[0], tab[1], tab[2], tab[1] + STACK)
    canvas.stack("Metal5", "TopMetal2", *gate)

    # Stack the common-gate gate's line up to Metal4
    pad = _supply_pad(probe, gx, gy)
    canvas.rect("Metal2", *pad)
    canvas.stack("Metal2", "Metal4", *pad)
    return {"gate": gate, "drain": drain}


# Block outline

def _columns(total, damped, width, pitch):
    """Plates a row of the decoupling array, the most that fit the width: the damped plates all in the last
    row beside a direct one. Where none fits, the fewest that do, and the array sets the block's width."""
    fitting = min(total, max(1, int(width // pitch)))
    for columns in [*range(fitting, 0, -1), *range(fitting + 1, total + 1)]:
        rows = math.ceil(total / columns)
        last = total - (rows - 1) * columns
        if last > damped:
            return columns
    raise AssemblyError(f"decoupling: no arrangement of {total} plates puts the {damped} damped plates in the "
                        f"last row beside a direct one")


def _markings(plan_):
    """(name, box) of every spiral's IND marking, plan frame."""
    return [(f"cell {index + 1} {name}", (plan_.slits[index] + item.x - item.half, item.y - item.half,
                                           plan_.slits[index] + item.x + item.half, item.y + item.half))
            for index, cell in enumerate(plan_.spirals) for name, item in cell.items()]


def _outline(plan_):
    """Place the launches, strips, terminations, decoupling array, bias cell and pins, and the block's outline."""
    amplifier = plan_.amplifier
    first, last = plan_.spirals[0], plan_.spirals[-1]
    parts = plan_.parts
    a = plan_.half_pitch
    drain_y = plan_.drain_y
    markings = [box for _, box in _markings(plan_)]
    side = SPACE + STRIP_WIDTH + STRIP_INSET

    # Place both terminations, keeping a wide one's stacks TM1.b clear of the lead beside them
    gate_half = _stack_half(plan_.layout, amplifier.termination.gate)
    gate_lead = last["gate_right"].lead("LB")
    parts["gate_end"] = snap(plan_.slits[-1] + gate_lead[2] + max(TERMINATION_GAP + STACK, kit.TM1_b + gate_half))
    parts["gate_half"] = gate_half
    drain_half = _stack_half(plan_.layout, amplifier.termination.drain)
    drain_lead = first["drain_left"].lead("LA")
    probe = plan_.probes[amplifier.cells[0].gain.name]
    reach = max(TERMINATION_GAP + STACK, kit.TM1_b + drain_half)
    parts["drain_end"] = snap(min(drain_lead[0], plan_.gain_x[probe.name] + probe.box[0]) - reach)
    parts["drain_half"] = drain_half

    # Keep each launch's band free of markings, and the strips outside every marking
    def beside(y):
        return [box for box in markings if box[1] < y + BAND and box[3] > y - BAND]

    left = min([box[0] - LAUNCH_DEPTH for box in beside(0.0)] + [box[0] - side for box in markings]
               + [-a - side, parts["drain_end"] - RETURN_WIDTH / 2 - side])
    right = max([box[2] + LAUNCH_DEPTH for box in beside(drain_y)] + [box[2] + side for box in markings]
                + [parts["gate_end"] + max(END_ROOM, gate_half) + side])
    x_left = snap_down(left)
    parts["strip"] = (x_left + STRIP_INSET, x_left + STRIP_INSET + STRIP_WIDTH)

    # Place the bottom region
    lowest = min(cell["gate_left"].y - cell["gate_left"].half for cell in plan_.spirals)
    bus_top = snap(lowest - SPACE)
    parts["bus"] = (bus_top - BUS_WIDTH, bus_top)
    decoupling = amplifier.decoupling
    plate = decoupling.plate
    pitch = (plate.width + PLATE_GAP, plate.length + PLATE_GAP)
    grid_x = snap(parts["strip"][1] + ARRAY_GAP + kit.Mim_c)
    bias_canvas, bias_ports = plan_.bias
    bias_box = bias_canvas.cell.dbbox()
    total = decoupling.direct + decoupling.damped
    columns = _columns(total, decoupling.damped, right - grid_x - bias_box.width() - BIAS_GAP - 2 * EDGE, pitch[0])
    rows = math.ceil(total / columns)
    parts["grid"] = (grid_x, bus_top - BUS_WIDTH - kit.Mim_c, columns, pitch)
    grid_bottom = bus_top - BUS_WIDTH - rows * pitch[1]
    bias_x = snap(grid_x - kit.Mim_c + columns * pitch[0] + BIAS_GAP - bias_box.left)
    bias_y = snap(bus_top - BUS_WIDTH - BIAS_DROP - bias_box.top)
    parts["bias_at"] = (bias_x, bias_y)
    parts["ports"] = {net: (box[0] + bias_x, box[1] + bias_y, box[2] + bias_x, box[3] + bias_y)
                      for net, box in bias_ports.items()}
    ground = bias_canvas.ground
    parts["bias_ground"] = None if ground is None else (ground[0] + bias_x, ground[1] + bias_y, ground[2] + bias_x,
                                                          ground[3] + bias_y)
    out = bias_x + bias_box.left - BIAS_LANE
    parts["lane"] = (out - LANE_WIDTH, out)
    right = max(right, bias_x + bias_box.right + EDGE)
    parts["damper_y"] = snap(grid_bottom - DAMPER_DROP)
    x_right = snap_up(right)
    parts["edges"] = (x_left, x_right)
    parts["right_strip"] = (x_right - STRIP_INSET - STRIP_WIDTH, x_right - STRIP_INSET)

    # Check the damper's width
    damper = decoupling.damper
    widest = 2 * (plate.width + kit.Mim_c - DAMPER_MARGIN)
    if damper.width > widest + 1e-9:
        raise AssemblyError(f"decoupling.damper: {damper.width:g} um is wider than the two plates that it joins "
                            f"allow ({widest:g} um)")

    # Set the outline, the IBIAS pin's stack TM1.b under everything else
    below = min(parts["damper_y"] - _damper_drop(plan_.layout, damper), grid_bottom - kit.Mim_c,
                bias_y + bias_box.bottom, -LAUNCH_PITCH - GROUND_PIN / 2)
    floor = snap_down(below - kit.TM1_b - STACK)
    ceiling = snap_up(max([box[3] for box in markings] + [drain_y + LAUNCH_PITCH + GROUND_PIN / 2]))
    parts["outline"] = (x_left, floor, x_right, ceiling)

    # Place the supply pins outside both bands, each PIN_SPACE from the mesh's pin beside it
    lower, upper = plan_.rail_y, plan_.upper_y
    parts["vdd_left"] = snap(max(upper + VSS_WIDTH / 2 + DC_PIN_STEP, BAND + PIN_SPACE + STACK))
    high = drain_y - BAND - PIN_SPACE - STACK
    low = lower + VSS_WIDTH + PIN_SPACE + STACK
    parts["vdd_right"] = snap((high + low) / 2) if high >= low else snap(lower - PIN_SPACE - STACK)

    # List the pins
    gate_width = first["gate_left"].item.width
    drain_width = last["drain_right"].item.width
    half = GROUND_PIN / 2
    lane, out = parts["lane"]
    parts["pins"] = [
        ("RFIN", (x_left, -gate_width / 2, x_left + PIN_DEPTH, gate_width / 2)),
        ("VSS", (x_left, -LAUNCH_PITCH - half, x_left + PIN_DEPTH, -LAUNCH_PITCH + half)),
        ("VSS", (x_left, LAUNCH_PITCH - half, x_left + PIN_DEPTH, LAUNCH_PITCH + half)),
        ("VSS", (x_left, upper, x_left + VSS_PIN_LENGTH, upper + VSS_WIDTH)),
        ("VDD", (x_left, parts["vdd_left"] - STACK, x_left + PIN_LENGTH, parts["vdd_left"] + STACK)),
        ("RFOUT", (x_right - PIN_DEPTH, drain_y - drain_width / 2, x_right, drain_y + drain_width / 2)),
        ("VSS", (x_right - PIN_DEPTH, drain_y - LAUNCH_PITCH - half, x_right, drain_y - LAUNCH_PITCH + half)),
        ("VSS", (x_right - PIN_DEPTH, drain_y + LAUNCH_PITCH - half, x_right, drain_y + LAUNCH_PITCH + half)),
        ("VSS", (x_right - VSS_PIN_LENGTH, lower, x_right, lower + VSS_WIDTH)),
        ("VDD", (x_right - PIN_LENGTH, parts["vdd_right"] - STACK, x_right, parts["vdd_right"] + STACK)),
        ("IBIAS", (lane, floor, out, floor + PIN_DEPTH))]

    # Measure the end leads
    count = len(amplifier.cells)
    plan_.wires.append(Wire(0, "gate_left", "RFIN pin", "gate_left LA",
                            first["gate_left"].centre("LA") - x_left + abs(first["gate_left"].edge)))
    plan_.wires.append(Wire(count - 1, "gate_right", "gate_right LB", "gate termination",
                            parts["gate_end"] - plan_.slits[-1] - last["gate_right"].centre("LB")
                            + abs(last["gate_right"].edge)))
    plan_.wires.append(Wire(0, "drain_left", "drain termination", "drain_left LA",
                            first["drain_left"].centre("LA") - parts["drain_end"]
                            + abs(first["drain_left"].edge - drain_y)))
    plan_.wires.append(Wire(count - 1, "drain_right", "drain_right LB", "RFOUT pin",
                            x_right - plan_.slits[-1] - last["drain_right"].centre("LB")
                            + abs(last["drain_right"].edge - drain_y)))


def _stack_half(layout_object, spec):
    """Half-width (um) of a termination's stacks: its terminal's, or a stack's where that is wider."""
    scratch = Canvas(layout_object, "termination_scratch")
    pins = gain_layout.resistor(scratch, spec, 0, 1, 0.0, 0.0)
    layout_object.delete_cell(scratch.cell.cell_index())
    return max(pins[1].width() / 2, STACK / 2)


def _damper_drop(layout_object, spec):
    """How far (um) the damper, as _bottom draws it, reaches below its upper terminal's top."""
    scratch = Canvas(layout_object, "damper_scratch")
    pins = gain_layout.resistor(scratch, spec, 0, 1, 0.0, -TERMINAL_RISE)
    lowest = min(scratch.cell.dbbox().bottom, pins[0].top - STACK)
    layout_object.delete_cell(scratch.cell.cell_index())
    return -lowest


def _termination(canvas, spec, x, band_y, lower_top, down_to):
    """A termination resistor under its lead's stack at (x, band_y); its lower end is stacked from
    Metal1 up to the metal down_to names, and that stack's box is returned."""
    pins = gain_layout.resistor(canvas, spec, 0, 1, x, band_y - STACK / 2 + TERMINAL_RISE)
    upper, lower = pins[1], pins[0]
    half = max(upper.width() / 2, STACK / 2)
    canvas.stack("Metal1", "TopMetal2", x - half, band_y - STACK / 2, x + half, band_y + STACK / 2)
    stack = (x - half, lower_top - STACK, x + half, lower_top)
    canvas.rect("Metal1", lower.left, stack[1], lower.right, lower.top)
    canvas.stack("Metal1", down_to, *stack)
    return stack


# Wiring of the top cell

def _top_pieces(plan_):
    """Every piece of wiring that the top cell draws, plan frame."""
    amplifier = plan_.amplifier
    parts = plan_.parts
    count = len(amplifier.cells)
    a = plan_.half_pitch
    x_left, x_right = parts["edges"]
    strip_left, strip_right = parts["strip"]
    right_left, right_right = parts["right_strip"]
    left_x, right_x = (strip_left + strip_right) / 2, (right_left + right_right) / 2
    bus_bottom, bus_top = parts["bus"]
    bus = (bus_bottom + bus_top) / 2
    lower = plan_.rail_y + VSS_WIDTH / 2
    upper = plan_.upper_y + VSS_WIDTH / 2
    supply = plan_.supply_y + VDD_WIDTH / 2
    drain_y = plan_.drain_y
    end = plan_.slits[-1] + a
    pieces = []

    # Joints between cells
    for index in range(count - 1):
        pieces += _joint(plan_, index, "gate_right", index + 1, "gate_left", f"g{index + 1}", "gate joint")
        pieces += _joint(plan_, index, "drain_right", index + 1, "drain_left", f"d{index + 1}", "drain joint")

    # Leads to the pins and terminations
    last = count - 1
    lead = _lead(plan_, 0, "gate_left", "LA", "RFIN", "lead", 1)
    pieces += [_along(plan_, 0, "gate_left", "RFIN", x_left, lead.start[0], "lead", 1), lead]
    lead = _lead(plan_, last, "gate_right", "LB", "gend", "gate termination lead", count)
    pieces += [lead, _along(plan_, last, "gate_right", "gend", lead.start[0], parts["gate_end"],
                            "gate termination lead", count)]
    lead = _lead(plan_, 0, "drain_left", "LA", "dstart", "drain termination lead", 1)
    pieces += [_along(plan_, 0, "drain_left", "dstart", parts["drain_end"], lead.start[0], "drain termination lead",
                      1), lead]
    lead = _lead(plan_, last, "drain_right", "LB", "RFOUT", "lead", count)
    pieces += [lead, _along(plan_, last, "drain_right", "RFOUT", lead.start[0], x_right, "lead", count)]

    # Return the gate termination to the right strip and the drain termination down to the supply rail
    gate_top = -STACK / 2 - TERMINATION_DROP
    y = gate_top - RETURN_WIDTH / 2
    pieces.append(Piece("VSS", END_METALS, RETURN_WIDTH, (parts["gate_end"], y), (right_x, y),
                        "gate termination return"))
    drain_top = drain_y - STACK / 2 - TERMINATION_DROP
    pieces.append(Piece("VDD", ("Metal3", "Metal4"), RETURN_WIDTH, (parts["drain_end"], drain_top - STACK / 2),
                        (parts["drain_end"], supply), "drain termination return"))

    # Ground both launches
    first_width = plan_.spirals[0]["gate_left"].item.width
    last_width = plan_.spirals[-1]["drain_right"].item.width
    for y0, width, x in ((0.0, first_width, x_left + LAUNCH_PLATE / 2), (drain_y, last_width,
                                                                         x_right - LAUNCH_PLATE / 2)):
        for sign in (-1, 1):
            near = y0 + sign * (width / 2 + LAUNCH_GAP)
            far = y0 + sign * (LAUNCH_PITCH + GROUND_PIN / 2)
            pieces.append(Piece("VSS", ("TopMetal2",), LAUNCH_PLATE, (x, near), (x, far), "launch ground"))

    # Strips, bus and the mesh's ends
    pieces.append(Piece("VSS", END_METALS, STRIP_WIDTH, (left_x, bus), (left_x, upper), "vss strip"))
    pieces.append(Piece("VSS", END_METALS, STRIP_WIDTH, (right_x, bus),
                        (right_x, drain_y + LAUNCH_PITCH + GROUND_PIN / 2), "vss strip"))
    pieces.append(Piece("VSS", ("Metal5",), BUS_WIDTH, (strip_left, bus), (right_right, bus), "vss bus"))
    inset = (BUS_TOP_METAL_INSET + BUS_WIDTH) / 2 + bus_bottom
    pieces.append(Piece("VSS", ("TopMetal1",), BUS_WIDTH - BUS_TOP_METAL_INSET, (strip_left, inset),
                        (right_right, inset), "vss bus"))
    pieces.append(Piece("VSS", END_METALS, VSS_WIDTH, (strip_left, lower), (-a, lower), "mesh lower rail"))
    pieces.append(Piece("VSS", END_METALS, VSS_WIDTH, (end, lower), (x_right, lower), "mesh lower rail"))
    pieces.append(Piece("VSS", END_METALS, VSS_WIDTH, (x_left, upper), (-a, upper), "mesh upper rail"))
    pieces.append(Piece("VSS", END_METALS, VSS_WIDTH, (end, upper), (right_x, upper), "mesh upper rail"))

    # Supply rail's ends, riser, drop and pin leads
    stack_y = bus_bottom - VDD_STACK_GAP - STACK
    pieces.append(Piece("VDD", ("Metal4",), VDD_WIDTH, (left_x, supply), (-a, supply), "vdd rail"))
    pieces.append(Piece("VDD", ("Metal4",), VDD_WIDTH, (end, supply), (right_x, supply), "vdd rail"))

    # Start the left riser at the decoupling's stack or at the bias cell's VDD track, whichever is lower,
    # as the drawing does
    track = parts["ports"]["VDD"]
    riser_bottom = min(stack_y, (track[1] + track[3]) / 2)
    pieces.append(Piece("VDD", ("Metal4",), STRIP_WIDTH, (left_x, riser_bottom), (left_x, parts["vdd_left"]),
                        "vdd riser"))
    pieces.append(Piece("VDD", ("Metal4",), STRIP_WIDTH, (right_x, supply), (right_x, parts["vdd_right"]),
                        "vdd riser"))
    for x, y, edge in ((left_x, parts["vdd_left"], x_left), (right_x, parts["vdd_right"], x_right)):
        pieces.append(Piece("VDD", ("Metal4",), 2 * STACK, (x, y), (edge, y), "vdd pin lead"))
    grid_x = parts["grid"][0]
    pieces.append(Piece("VDD", ("TopMetal1",), 2 * STACK, (left_x, stack_y), (grid_x + JOIN_OVERLAP, stack_y),
                        "decoupling lead"))

    # Bias cell's leads
    ports = parts["ports"]
    lane, out = parts["lane"]
    middle = (lane + out) / 2
    vss, vdd, ibias = ports["VSS"], ports["VDD"], ports["IBIAS"]
    pieces.append(Piece("VSS", ("Metal5",), LANE_WIDTH, (middle, (vss[1] + vss[3]) / 2), (middle, bus),
                        "bias ground"))
    plate = parts["bias_ground"]
    if plate is not None:
        x = (plate[0] + plate[2]) / 2
        pieces.append(Piece("VSS", ("Metal5",), plate[2] - plate[0], (x, plate[3]), (x, bus), "bias ground"))
    pieces.append(Piece("VDD", ("Metal4",), vdd[3] - vdd[1], (vdd[0], (vdd[1] + vdd[3]) / 2),
                        (left_x, (vdd[1] + vdd[3]) / 2), "bias supply"))
    pieces.append(Piece("IBIAS", ("Metal4",), ibias[3] - ibias[1], (ibias[0], (ibias[1] + ibias[3]) / 2),
                        (middle, (ibias[1] + ibias[3]) / 2), "ibias lead"))
    pieces.append(Piece("IBIAS", ("Metal3",), LANE_WIDTH, (middle, (ibias[1] + ibias[3]) / 2),
                        (middle, parts["outline"][1]), "ibias lead"))
    return pieces


def wiring(plan_):
    """Every piece of drawn wiring that carries DC or return current, and each line's joints, stubs and leads,
    in the block's frame (um). A piece inside a unit cell carries that cell's number and its net as the unit
    cell names it. Pieces of no length are left out."""
    dx, dy = plan_.origin
    pieces = []
    for index, slit in enumerate(plan_.slits):
        pieces += [piece.moved(slit + dx, dy) for piece in _unit_pieces(plan_, index)]
        pieces += [piece.moved(dx, dy) for piece in _unit_records(plan_, index)]
    pieces += [piece.moved(dx, dy) for piece in _top_pieces(plan_)]
    return [piece for piece in pieces if piece.length > 1e-6]


def wiring_text(plan_, source):
    """Text of the wiring export: a [[piece]] table for each piece of wiring() and a [[pin]] table with the
    centre of each pin, block frame (um)."""
    dx, dy = plan_.origin
    lines = [f"# {plan_.amplifier.name}: drawn wiring that carries DC or return current, and the lines' joints, "
             f"stubs and leads (um, block frame)", f"# Written by wittaper generate from {source}; do not edit.", ""]
    for piece in wiring(plan_):
        metals = ", ".join(f'"{metal}"' for metal in piece.layers)
        lines += ["[[piece]]", f'net = "{piece.net}"', f"layers = [{metals}]", f"width = {piece.width:.3f}",
                  f"start = [{piece.start[0]:.3f}, {piece.start[1]:.3f}]",
                  f"end = [{piece.end[0]:.3f}, {piece.end[1]:.3f}]", f'role = "{piece.role}"']
        lines += [f"cell = {piece.cell}"] if piece.cell is not None else []
        lines.append("")
    for net, box in plan_.parts["pins"]:
        x, y = _centre(box)
        lines += ["[[pin]]", f'net = "{net}"', f"at = [{x + dx:.3f}, {y + dy:.3f}]", ""]
    return "\n".join(lines)


def draw(plan_, unit_names):
    """Draw the unit cells and the top cell of a planned amplifier into its layout; return the top canvas.

    unit_names gives each cell's unit cell name, as the netlist names them."""
    amplifier = plan_.amplifier
    gain_cells = {name: plan_.layout.cell(name) for name in plan_.probes}
    units = {}
    for index, name in enumerate(unit_names):
        if name not in units:
            units[name] = unit_cell(plan_, name, index, gain_cells)
    top = Canvas(plan_.layout, amplifier.name)
    parts = plan_.parts
    x_left, x_right = parts["edges"]
    count = len(amplifier.cells)

    # Place and join unit cells
    for index, name in enumerate(unit_names):
        top.place(units[name].cell, plan_.slits[index], 0.0)
    for index in range(count - 1):
        for first, second, band_y, net in (("gate_right", "gate_left", 0.0, f"g{index + 1}"),
                                           ("drain_right", "drain_left", plan_.drain_y, f"d{index + 1}")):
            start = plan_.spirals[index][first]
            end = plan_.spirals[index + 1][second]
            x1 = plan_.slits[index] + start.lead("LB")[0]
            x2 = plan_.slits[index + 1] + end.lead("LA")[2]
            height = start.item.width
            top.rect("TopMetal2", x1, band_y - height / 2, x2, band_y + height / 2)
            _text(top, "TopMetal2", net, (x1 + x2) / 2, band_y)

    # Draw the gate line's ends
    first, last = plan_.spirals[0], plan_.spirals[-1]
    width = first["gate_left"].item.width
    entry = first["gate_left"].lead("LA")[2]
    top.rect("TopMetal2", x_left, -width / 2, entry, width / 2)
    width = last["gate_right"].item.width
    lead = plan_.slits[-1] + last["gate_right"].lead("LB")[0]
    gate_end = parts["gate_end"]
    top.rect("TopMetal2", lead, -width / 2, gate_end + STACK, width / 2)
    _text(top, "TopMetal2", "gend", gate_end, 0.0)
    _termination(top, amplifier.termination.gate, gate_end, 0.0, -STACK / 2 - TERMINATION_DROP, "TopMetal1")

    # Draw the drain line's ends
    width = last["drain_right"].item.width
    lead = plan_.slits[-1] + last["drain_right"].lead("LB")[0]
    top.rect("TopMetal2", lead, plan_.drain_y - width / 2, x_right, plan_.drain_y + width / 2)
    width = first["drain_left"].item.width
    entry = first["drain_left"].lead("LA")[2]
    drain_end = parts["drain_end"]
    top.rect("TopMetal2", drain_end - STACK, plan_.drain_y - width / 2, entry, plan_.drain_y + width / 2)
    _text(top, "TopMetal2", "dstart", drain_end, plan_.drain_y)
    _termination(top, amplifier.termination.drain, drain_end, plan_.drain_y,
                 plan_.drain_y - STACK / 2 - TERMINATION_DROP, "Metal4")

    # Draw the ground and supply networks, the bottom region and the pins
    _networks(top, plan_)
    _bottom(top, plan_)
    _pins_drawn(top, plan_)

    # Move to the origin and check the outline and the pins
    box = top.cell.dbbox()
    left, bottom, right, ceiling = parts["outline"]
    if max(abs(box.left - left), abs(box.bottom - bottom), abs(box.right - right), abs(box.top - ceiling)) > 1e-3:
        raise AssemblyError(f"{amplifier.name}: the drawn block runs from ({box.left:.3f}, {box.bottom:.3f}) to "
                            f"({box.right:.3f}, {box.top:.3f}), where its plan has ({left:.3f}, {bottom:.3f}) to "
                            f"({right:.3f}, {ceiling:.3f})")
    dx, dy = plan_.origin
    top.cell.transform(top.db.DTrans(dx, dy))
    check_pins(drawn_outline(top), drawn_pins(plan_, top), drawn_markings(plan_, top))
    return top


def _networks(top, plan_):
    """The strips, the bus, the mesh's and the supply rail's ends, the terminations' returns and the launches."""
    parts = plan_.parts
    strip_left, strip_right = parts["strip"]
    right_left, right_right = parts["right_strip"]
    bus_bottom, bus_top = parts["bus"]
    lower, upper = plan_.rail_y, plan_.upper_y
    strips = [(strip_left, strip_right), (right_left, right_right)]
    gate_top = -STACK / 2 - TERMINATION_DROP
    crossings = [(bus_bottom, bus_top), (lower, lower + VSS_WIDTH), (upper, upper + VSS_WIDTH),
                 (gate_top - RETURN_WIDTH, gate_top)]
    middle = (strip_right + right_left) / 2

    for piece in _top_pieces(plan_):
        role = piece.role
        left = piece.start[0] < middle
        if role in ("mesh lower rail", "mesh upper rail", "vdd rail"):
            _lay(top, piece, skip=strips)
        elif role == "vss strip":
            # The left strip ends on the upper rail's centre line, the right one at its launch's ground
            _lay(top, piece, reach=(0.0, VSS_WIDTH / 2 if left else 0.0), skip=crossings)
        elif role == "vss bus":
            _lay(top, piece)
            if piece.layers == ("TopMetal1",):
                _groups(top, "TopVia1", piece, piece.box[0], piece.box[2], skip=strips)
        elif role == "gate termination return":
            stack_right = parts["gate_end"] + parts["gate_half"]
            _lay(top, piece, reach=(parts["gate_half"], STRIP_WIDTH / 2), span=(stack_right, right_left))
        elif role == "drain termination return":
            _drain_return(top, plan_, piece)
        elif role == "launch ground":
            _lay(top, piece)
            strip = strips[0] if left else strips[1]
            ceiling = upper + VSS_WIDTH if left else parts["outline"][3]
            _, y1, _, y2 = piece.box
            _fill(top, "TopVia2", (strip[0], max(y1, bus_bottom + BUS_TOP_METAL_INSET), strip[1], min(y2, ceiling)))
        elif role == "vdd riser" and left:
            vdd = parts["ports"]["VDD"]
            top.rect("Metal4", strip_left, min(vdd[1], piece.start[1] - STACK), strip_right, piece.end[1] + STACK)
        elif role == "vdd riser":
            top.rect("Metal4", right_left, min(piece.end[1] - STACK, plan_.supply_y), right_right,
                     max(piece.end[1] + STACK, plan_.supply_y + VDD_WIDTH))
        elif role == "vdd pin lead":
            _lay(top, piece)


def _drain_return(top, plan_, piece):
    """Metal4 from the drain termination's lower stack down into the supply rail, and Metal3 beside it that
    stops short of the VGB rail under it, with cut groups clear of the stack's own."""
    x1, _, x2, _ = piece.box
    stack_bottom = piece.start[1] - STACK / 2
    top.rect("Metal4", x1, plan_.supply_y + RAIL_OVERLAP, x2, stack_bottom + STACK)
    metal3 = plan_.supply_y + VGB_OFFSET + VGB_WIDTH + STRAP_GAP
    top.rect("Metal3", x1, metal3, x2, stack_bottom + STACK)
    _groups(top, "Via3", piece, metal3, stack_bottom)


def _pins_drawn(top, plan_):
    """Every pin of the block, on TopMetal2 at its edge, with the stack or cuts that joins it."""
    parts = plan_.parts
    x_left, x_right = parts["edges"]
    for net, box in parts["pins"]:
        if net == "VDD":
            x = box[0] if abs(box[0] - x_left) < 1e-9 else box[2] - STACK
            top.stack("Metal4", "TopMetal2", x, box[1], x + STACK, box[3])
        elif net == "IBIAS":
            lane, out = parts["lane"]
            top.stack("Metal3", "TopMetal2", lane, box[1], out, box[1] + STACK)
        elif net == "VSS" and box[2] - box[0] > PIN_DEPTH + 1e-9:
            top.cuts("TopVia2", *box)
        top.pin("TopMetal2", net, *box)


def _bottom(top, plan_):
    """The decoupling array, damper and bias cell under the lower gate row, and the bias cell's leads."""
    parts = plan_.parts
    amplifier = plan_.amplifier
    decoupling = amplifier.decoupling
    strip_left, strip_right = parts["strip"]
    bus_bottom, bus_top = parts["bus"]

    # Draw and join the plates
    grid_x, grid_top, columns, pitch = parts["grid"]
    plate = decoupling.plate
    total = decoupling.direct + decoupling.damped
    boxes = []
    for index in range(total):
        row, column = divmod(index, columns)
        x = grid_x + column * pitch[0]
        y = grid_top - plate.length - row * pitch[1]
        boxes.append(gain_layout.capacitor(top, plate, x, y))
    groups = ["direct"] * decoupling.direct + ["damped"] * decoupling.damped
    for index, box in enumerate(boxes):
        row, column = divmod(index, columns)
        for other in (index + 1, index + columns):
            if other >= total or groups[other] != groups[index]:
                continue
            if other == index + 1 and column == columns - 1:
                continue
            mate = boxes[other]
            if other == index + 1:
                middle = (box[1] + box[3]) / 2
                top.rect("TopMetal1", box[2] - JOIN_OVERLAP, middle - JOIN_HALF, mate[0] + JOIN_OVERLAP, middle + JOIN_HALF)
            else:
                middle = (box[0] + box[2]) / 2
                top.rect("TopMetal1", middle - JOIN_HALF, mate[3] - JOIN_OVERLAP, middle + JOIN_HALF, box[1] + JOIN_OVERLAP)
    first_damped = boxes[decoupling.direct]
    _text(top, "TopMetal1", "damped", (first_damped[0] + first_damped[2]) / 2, (first_damped[1] + first_damped[3]) / 2)

    # Stack VDD up to the direct plates' TopMetal1, which stops short of the launch ground's TopMetal2
    stack = (strip_left, bus_bottom - VDD_STACK_GAP - 2 * STACK, strip_right, bus_bottom - VDD_STACK_GAP)
    top.stack("Metal4", "TopMetal1", *stack)
    first_box = boxes[0]
    top.rect("TopMetal1", stack[0], stack[1], first_box[0] + JOIN_OVERLAP, stack[3])

    # Place the damper
    damper = decoupling.damper
    direct_box, damped_box = boxes[decoupling.direct - 1], boxes[decoupling.direct]
    middle = (direct_box[2] + damped_box[0]) / 2
    damper_top = parts["damper_y"]
    pins = gain_layout.resistor(top, damper, 0, 1, middle, damper_top - TERMINAL_RISE)
    upper, lower = pins[1], pins[0]
    high = (upper.left, upper.bottom, middle - DAMPER_SPLIT, upper.bottom + STACK)
    top.rect("Metal1", upper.left, upper.bottom, upper.right, upper.top)
    top.stack("Metal1", "TopMetal1", *high)
    top.rect("TopMetal1", high[0], high[1], high[2], direct_box[1] + JOIN_OVERLAP)
    low = (middle + DAMPER_SPLIT, lower.top - STACK, lower.right, lower.top)
    top.rect("Metal1", lower.left, low[1], lower.right, lower.top)
    top.stack("Metal1", "TopMetal1", *low)
    top.rect("TopMetal1", low[0], low[1], low[2], damped_box[1] + JOIN_OVERLAP)

    # Place the bias cell
    bias_canvas, _ = plan_.bias
    bias_x, bias_y = parts["bias_at"]
    top.place(bias_canvas.cell, bias_x, bias_y)

    # Lead ports out on Metal4
    moved = parts["ports"]
    lane, out = parts["lane"]
    for net, box in moved.items():
        top.rect("Metal4", lane, box[1], box[0] + TRACK_OVERLAP, box[3])

    # Strap VSS to the bus, from the lane and from the bias cell's ground plate
    vss = moved["VSS"]
    top.rect("Metal5", lane, vss[1], out, bus_bottom + BUS_OVERLAP)
    top.cuts("Via4", lane, vss[1], out, vss[3])
    plate = parts["bias_ground"]
    if plate is not None:
        top.rect("Metal5", plate[0], plate[3] - TRACK_OVERLAP, plate[2], bus_bottom + BUS_OVERLAP)

    # Run VDD to the riser and VGB up the strip to its rail
    vdd = moved["VDD"]
    top.rect("Metal4", strip_left, vdd[1], lane, vdd[3])
    vgb = moved["VGB"]
    top.cuts("Via3", lane, vgb[1], out, vgb[3])
    top.rect("Metal3", strip_left + VGB_OFFSET, vgb[1], out, vgb[3])
    rail = plan_.supply_y + VGB_OFFSET
    top.rect("Metal3", strip_left + VGB_OFFSET, vgb[1], strip_left + VGB_OFFSET + VGB_WIDTH, rail + VGB_WIDTH)
    top.rect("Metal3", strip_left + VGB_OFFSET, rail, -plan_.half_pitch, rail + VGB_WIDTH)
    _text(top, "Metal3", "VGB", strip_left + VGB_OFFSET + VGB_WIDTH / 2, rail + VGB_WIDTH / 2)

    # Run IBIAS down to its pin on the bottom edge
    ibias = moved["IBIAS"]
    top.cuts("Via3", lane, ibias[1], out, ibias[3])
    top.rect("Metal3", lane, parts["outline"][1], out, ibias[3])


# Pin checks

def _corners(box):
    x1, y1, x2, y2 = box
    return [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _at(box):
    x, y = _centre(box)
    return f"({x:.2f}, {y:.2f})"


def _overlap(first, second):
    """Whether two convex polygons share area; polygons that only touch do not."""
    for polygon in (first, second):
        for (x1, y1), (x2, y2) in zip(polygon, polygon[1:] + polygon[:1]):
            normal = (y1 - y2, x2 - x1)
            one = [normal[0] * x + normal[1] * y for x, y in first]
            two = [normal[0] * x + normal[1] * y for x, y in second]
            if max(one) <= min(two) + 1e-9 or max(two) <= min(one) + 1e-9:
                return False
    return True


def _point_segment(point, start, end):
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    share = 0.0 if span == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / span))
    return math.hypot(px - ax - share * dx, py - ay - share * dy)


def _distance(first, second):
    """Least distance (um) between two convex polygons, 0 where they share area."""
    if _overlap(first, second):
        return 0.0
    found = math.inf
    for one, two in ((first, second), (second, first)):
        for point in one:
            for start, end in zip(two, two[1:] + two[:1]):
                found = min(found, _point_segment(point, start, end))
    return found


def _edge(outline, box):
    """The edge of the outline that a pin box lies on, or None."""
    left, bottom, right, top = outline
    for name, gap in (("left", box[0] - left), ("right", right - box[2]), ("bottom", box[1] - bottom),
                      ("top", top - box[3])):
        if abs(gap) < 1e-6:
            return name
    return None


def _band(outline, box, edge):
    """The band kept free beside an RF pin: LAUNCH_DEPTH deep from its edge, BAND on each side of its centre."""
    left, bottom, right, top = outline
    x, y = _centre(box)
    return {"left": (left, y - BAND, left + LAUNCH_DEPTH, y + BAND),
            "right": (right - LAUNCH_DEPTH, y - BAND, right, y + BAND),
            "bottom": (x - BAND, bottom, x + BAND, bottom + LAUNCH_DEPTH),
            "top": (x - BAND, top - LAUNCH_DEPTH, x + BAND, top)}[edge]


def check_pins(outline, pins, markings):
    """Refuse a block whose pins break the launches' rules. outline is (left, bottom, right, top), pins are
    (net, box) and markings (name, points of the IND marking), all in um."""
    # Check what was given
    left, bottom, right, top = outline
    if not (right > left and top > bottom):
        raise AssemblyError(f"the block's outline ({left:g}, {bottom:g}) to ({right:g}, {top:g}) is empty")
    for net, box in pins:
        if net not in PORTS:
            raise AssemblyError(f"the pin labelled {net!r} at {_at(box)} is no port of the block")
        if not (box[2] > box[0] and box[3] > box[1]):
            raise AssemblyError(f"the {net} pin at {_at(box)} has an empty box")
        if _edge(outline, box) is None:
            raise AssemblyError(f"the {net} pin at {_at(box)} is not on the block's edge")
    for name, points in markings:
        if len(points) < 3:
            raise AssemblyError(f"{name}'s IND marking has {len(points)} points, not a polygon")
    for net in SIGNALS:
        if not any(item == net for item, _ in pins):
            raise AssemblyError(f"the block has no {net} pin")

    # Keep each RF pin's band free of markings and DC pins, with a ground pin LAUNCH_PITCH to each side
    for net, box in pins:
        if net not in SIGNALS:
            continue
        edge = _edge(outline, box)
        band = _corners(_band(outline, box, edge))
        for name, points in markings:
            if _overlap(band, points):
                raise AssemblyError(f"{name}'s IND marking reaches into {net}'s band, {BAND:g} um to each side of "
                                    f"it and {LAUNCH_DEPTH:g} um deep from the {edge} edge")
        for other, item in pins:
            if other in SUPPLIES and _overlap(band, _corners(item)):
                raise AssemblyError(f"the {other} pin at {_at(item)} lies in {net}'s band, {BAND:g} um to each side "
                                    f"of it along the {edge} edge")
        along = 1 if edge in ("left", "right") else 0
        for sign in (-1, 1):
            wanted = _centre(box)[along] + sign * LAUNCH_PITCH
            if not any(other in GROUNDS and _edge(outline, item) == edge
                       and abs(_centre(item)[along] - wanted) < GRID / 2 for other, item in pins):
                side = ("below", "above") if along else ("left of", "right of")
                raise AssemblyError(f"{net} has no VSS pin {LAUNCH_PITCH:g} um {side[sign > 0]} it on the {edge} edge")

    # Keep every ground pin outside every marking by GROUND_CLEARANCE, naming the nearest
    for net, box in pins:
        if net not in GROUNDS or not markings:
            continue
        distance, name = min((_distance(_corners(box), points), name) for name, points in markings)
        if distance <= 0.0:
            raise AssemblyError(f"the {net} pin at {_at(box)} lies inside {name}'s IND marking")
        if distance < GROUND_CLEARANCE - 1e-6:
            raise AssemblyError(f"the {net} pin at {_at(box)} is {distance:.2f} um from {name}'s IND marking, "
                                f"closer than the {GROUND_CLEARANCE:g} um clearance")

    # Keep pins of different nets PIN_SPACE apart, naming the closest pair
    pairs = [(_distance(_corners(box), _corners(item)), index, other_index)
             for index, (net, box) in enumerate(pins) for other_index, (other, item) in enumerate(pins)
             if other_index > index and other != net]
    if pairs:
        distance, index, other_index = min(pairs)
        if distance < PIN_SPACE - 1e-6:
            (net, box), (other, item) = pins[index], pins[other_index]
            raise AssemblyError(f"the {net} pin at {_at(box)} is {distance:.2f} um from the {other} pin at "
                                f"{_at(item)}, closer than {PIN_SPACE:g} um")


def drawn_outline(top):
    box = top.cell.dbbox()
    return (box.left, box.bottom, box.right, box.top)


def drawn_pins(plan_, top):
    """(net, box) of every labelled TopMetal2 pin of the top cell (um)."""
    import klayout.db as db

    layout = plan_.layout
    boxes = [shape.dbox for shape in top.cell.shapes(layout.layer(*kit.layer("TopMetal2", "pin"))).each()]
    found = []
    for shape in top.cell.shapes(layout.layer(*kit.layer("TopMetal2", "text"))).each():
        if not shape.is_text():
            continue
        spot = db.DPoint(shape.dtext.x, shape.dtext.y)
        for box in boxes:
            if box.contains(spot):
                found.append((shape.dtext.string, (box.left, box.bottom, box.right, box.top)))
    return found


def drawn_markings(plan_, top):
    """(name, points) of every IND marking drawn in the top cell and its children, named by the plan (um)."""
    layout = plan_.layout
    dx, dy = plan_.origin
    centres = {name: _centre(box) for name, box in _markings(plan_)}
    found = []
    iterator = top.cell.begin_shapes_rec(layout.layer(*kit.layer("IND")))
    while not iterator.at_end():
        polygon = iterator.shape().dpolygon.transformed(iterator.dtrans())
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        x, y = _centre((polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top))
        names = [name for name, (cx, cy) in centres.items() if abs(cx + dx - x) < 1e-3 and abs(cy + dy - y) < 1e-3]
        found.append((names[0] if names else f"an unplanned marking at ({x:.2f}, {y:.2f})", points))
        iterator.next()
    return found
