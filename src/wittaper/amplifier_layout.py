# Amplifier layout

import dataclasses
import math
from dataclasses import dataclass, field

from . import gain_layout, kit, spiral
from .description import SEGMENTS
from .draw import GRID, Canvas, snap, snap_up
from .bias_layout import draw as draw_bias

# Clearances (um)
SPACE = 2.0
BAND_MARGIN = 1.0
STUB_WIDTH = 6.0
STUB_CLEARANCE = 5.0
STUB_OVERLAP = 1.0
EDGE = 1.0

# Rails, strip and bus (um)
VSS_WIDTH = 10.0
VDD_WIDTH = 6.0
VGB_WIDTH = 2.0
VGB_OFFSET = 1.0
RAIL_GAP = 2.0
RAIL_OVERLAP = 1.0
STRIP_WIDTH = 10.0
BUS_WIDTH = 10.0
BUS_OVERLAP = 1.0
BUS_TOP_METAL_INSET = 0.75
STACK = 2.2
PIN_DEPTH = 3.0
PIN_LENGTH = 2.0
VSS_PIN_LENGTH = 4.0

# TopVia1 cut groups (um)
RAIL_CUT_PITCH = 20.0
FILL_PITCH = 12.0
CUT_GROUP = 4.0
RAIL_CUT_LEAST = 2.0
FILL_LEAST = 1.5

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
IBIAS_DROP = 8.0
IBIAS_HALF = 0.5

# Block pins
PORTS = {"RFIN": ("INPUT", "SIGNAL"), "RFOUT": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
         "IBIAS": ("INPUT", "SIGNAL"), "VSS": ("INOUT", "GROUND")}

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
                     bypass=tuple(canvas.bypass_plate))


# Floorplan and joints

@dataclass
class Wire:
    """One drawn piece of line, with the segment whose series inductance carries it."""

    cell: int
    segment: str
    start: str
    end: str
    length: float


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

    # Alternate spirals across each line, so that each LB lead faces the next LA lead
    slit = STUB_WIDTH / 2 + STUB_CLEARANCE
    widest = max(probe.box[2] - probe.box[0] for probe in probes.values())
    half_pitch = snap_up(max(halves["gate_right"] + slit, halves["drain_right"] + slit,
                             halves["gate_left"] + SPACE / 2, halves["drain_left"] + SPACE / 2,
                             widest / 2 + SPACE))
    offsets = {}
    for name in ("gate_left", "drain_left"):
        gap = max(_gap(getattr(cell, name).spiral) for cell in amplifier.cells)
        offsets[name] = snap_up(max(slit - gap, gap - STUB_WIDTH / 2, 0.0))

    # Stack rails and gain cells
    rail_y = snap_up(bands["gate"] + 2 * halves["gate_right"] + SPACE)
    drop = max(probe.gate_plate[1] for probe in probes.values()) - STACK_DEPTH
    gain_y = snap_up(rail_y + VSS_WIDTH + RAIL_GAP - drop)
    top = max(probe.box[3] for probe in probes.values())
    channel_top = gain_y + top + SPACE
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

    # Centre drain stacks on slits
    gain_x = {name: -snap(probe.drain[2] + DRAIN_GAP + STACK / 2) for name, probe in probes.items()}
    slits = [2 * half_pitch * index for index in range(len(amplifier.cells))]
    result = Plan(amplifier, probes, spirals, slits, half_pitch, bands["gate"], bands["drain"], drain_y, rail_y,
                  gain_y, gain_x, layout=layout_object)
    result.bias = (bias_canvas, bias_ports)
    _outline(result, halves, offsets)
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


# Unit cell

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

    # Draw the rails
    rails = _rails(canvas, plan_, -a, a)

    # Label ports and inner nets
    canvas.pin("TopMetal2", "GL", *pads["gate_left", "LA"])
    canvas.pin("TopMetal2", "GR", *pads["gate_right", "LB"])
    canvas.pin("TopMetal2", "DL", *pads["drain_left", "LA"])
    canvas.pin("TopMetal2", "DR", *pads["drain_right", "LB"])
    for net in ("VGB", "VDD", "VSS"):
        metal, box = rails[net]
        canvas.pin(metal, net, box[0], box[1], box[0] + PIN_LENGTH, box[3])
    gate_pad = pads["gate_left", "LB"]
    _text(canvas, "TopMetal2", "G", (gate_pad[0] + gate_pad[2]) / 2, (gate_pad[1] + gate_pad[3]) / 2)
    drain_pad = pads["drain_left", "LB"]
    _text(canvas, "TopMetal2", "D", (drain_pad[0] + drain_pad[2]) / 2, (drain_pad[1] + drain_pad[3]) / 2)
    return canvas


def _rails(canvas, plan_, x1, x2):
    """The channel's rails from x1 to x2: {net: (metal, box)} of the metal that carries each port."""
    y = plan_.rail_y
    vss = (x1, y, x2, y + VSS_WIDTH)
    canvas.rect("Metal5", *vss)
    canvas.rect("TopMetal1", *vss)
    _along(canvas, "TopVia1", vss)
    vdd = (x1, y, x2, y + VDD_WIDTH)
    canvas.rect("Metal4", *vdd)
    vgb = (x1, y + VGB_OFFSET, x2, y + VGB_OFFSET + VGB_WIDTH)
    canvas.rect("Metal3", *vgb)
    return {"VSS": ("TopMetal1", vss), "VDD": ("Metal4", vdd), "VGB": ("Metal3", vgb)}


def _along(canvas, via, box, pitch=RAIL_CUT_PITCH):
    """Cuts in short groups along a long box, so that the arrays stay small."""
    x1, y1, x2, y2 = box
    x = x1
    while x + RAIL_CUT_LEAST <= x2:
        canvas.cuts(via, x, y1, min(x + CUT_GROUP, x2), y2)
        x += pitch


def _gain_joins(canvas, plan_, probe, gx, gy):
    """Stacks and straps from a placed gain cell to the stubs and rails; return the stub pads."""
    rail = plan_.rail_y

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

    # Strap the bypass plate to VSS, inside a narrow plate's Metal5
    _, ground_bottom, ground_right, _ = probe.ground_plate
    plate_left = probe.bypass[0] - kit.Mim_c
    strap_x = gx + max(ground_right - GROUND_STRAP_INSET, plate_left + GROUND_STRAP_HALF)
    canvas.rect("Metal5", strap_x - GROUND_STRAP_HALF, rail + RAIL_OVERLAP, strap_x + GROUND_STRAP_HALF,
                gy + ground_bottom + PLATE_OVERLAP)

    # Strap the common-gate gate to VDD, clear of the top-plate island at the line's end
    _, line_bottom, line_right, line_top = probe.supply
    half = gain_layout.LINE_HALF_WIDTH
    supply_x = gx + line_right - half - gain_layout.SUPPLY_TAP
    supply_y = gy + (line_bottom + line_top) / 2
    pad = (supply_x - half, supply_y - half, supply_x + half, supply_y + half)
    canvas.rect("Metal2", *pad)
    canvas.stack("Metal2", "Metal4", *pad)
    strap = gain_layout.SUPPLY_STRAP_HALF
    canvas.rect("Metal4", supply_x - strap, rail + RAIL_OVERLAP, supply_x + strap, pad[3])

    # Strap bias resistor to VGB
    b1, b2, b3, b4 = probe.bias
    bias_x, bias_y = gx + (b1 + b3) / 2, gy + (b2 + b4) / 2
    half_x, half_y = BIAS_PAD_HALF
    pad = (bias_x - half_x, bias_y - half_y, bias_x + half_x, bias_y + half_y)
    canvas.stack("Metal1", "Metal3", *pad)
    canvas.rect("Metal3", bias_x - BIAS_STRAP_HALF, rail + VGB_OFFSET, bias_x + BIAS_STRAP_HALF, pad[3])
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


def _outline(plan_, halves, offsets):
    """Place the strip, the terminations, the decoupling array, the bias cell and the pins."""
    amplifier = plan_.amplifier
    first, last = plan_.spirals[0], plan_.spirals[-1]
    parts = plan_.parts

    # Place the strip
    strip_right = snap(first["gate_left"].x - first["gate_left"].half - SPACE)
    parts["strip"] = (strip_right - STRIP_WIDTH, strip_right)
    left = strip_right - STRIP_WIDTH - EDGE
    left = min(left, first["drain_left"].x - first["drain_left"].half - SPACE)

    # Place both terminations, keeping a wide one's stacks TM1.b clear of the lead beside them
    gate_half = _stack_half(plan_.layout, amplifier.termination.gate)
    gate_lead = last["gate_right"].lead("LB")
    parts["gate_end"] = snap(plan_.slits[-1] + gate_lead[2] + max(TERMINATION_GAP + STACK, kit.TM1_b + gate_half))
    drain_half = _stack_half(plan_.layout, amplifier.termination.drain)
    drain_lead = first["drain_left"].lead("LA")
    probe = plan_.probes[amplifier.cells[0].gain.name]
    reach = max(TERMINATION_GAP + STACK, kit.TM1_b + drain_half)
    parts["drain_end"] = snap(min(drain_lead[0], plan_.gain_x[probe.name] + probe.box[0]) - reach)
    right = max(plan_.slits[-1] + spiral_.x + spiral_.half for spiral_ in last.values())
    right = max(right, parts["gate_end"] + max(END_ROOM, gate_half)) + EDGE

    # Place the bottom region
    lowest = min(cell["gate_left"].y - cell["gate_left"].half for cell in plan_.spirals)
    bus_top = snap(lowest - SPACE)
    parts["bus"] = (bus_top - BUS_WIDTH, bus_top)
    decoupling = amplifier.decoupling
    plate = decoupling.plate
    pitch = (plate.width + PLATE_GAP, plate.length + PLATE_GAP)
    grid_x = snap(strip_right + ARRAY_GAP + kit.Mim_c)
    bias_canvas, _ = plan_.bias
    bias_box = bias_canvas.cell.dbbox()
    total = decoupling.direct + decoupling.damped
    columns = _columns(total, decoupling.damped, right - grid_x - bias_box.width() - BIAS_GAP - 2 * EDGE, pitch[0])
    rows = math.ceil(total / columns)
    parts["grid"] = (grid_x, bus_top - BUS_WIDTH - kit.Mim_c, columns, pitch)
    grid_bottom = bus_top - BUS_WIDTH - rows * pitch[1]
    bias_x = snap(grid_x - kit.Mim_c + columns * pitch[0] + BIAS_GAP - bias_box.left)
    bias_y = snap(bus_top - BUS_WIDTH - BIAS_DROP - bias_box.top)
    parts["bias_at"] = (bias_x, bias_y)
    right = max(right, bias_x + bias_box.right + EDGE)
    parts["damper_y"] = snap(grid_bottom - DAMPER_DROP)
    parts["edges"] = (snap(left), snap_up(right))

    # Check the damper's width
    damper = decoupling.damper
    widest = 2 * (plate.width + kit.Mim_c - DAMPER_MARGIN)
    if damper.width > widest + 1e-9:
        raise AssemblyError(f"decoupling.damper: {damper.width:g} um is wider than the two plates that it joins "
                            f"allow ({widest:g} um)")

    # Measure the end leads
    count = len(amplifier.cells)
    x_left, x_right = parts["edges"]
    plan_.wires.append(Wire(0, "gate_left", "RFIN pin", "gate_left LA",
                            first["gate_left"].centre("LA") - x_left + abs(first["gate_left"].edge)))
    plan_.wires.append(Wire(count - 1, "gate_right", "gate_right LB", "gate termination",
                            parts["gate_end"] - plan_.slits[-1] - last["gate_right"].centre("LB")
                            + abs(last["gate_right"].edge)))
    plan_.wires.append(Wire(0, "drain_left", "drain termination", "drain_left LA",
                            first["drain_left"].centre("LA") - parts["drain_end"]
                            + abs(first["drain_left"].edge - plan_.drain_y)))
    plan_.wires.append(Wire(count - 1, "drain_right", "drain_right LB", "RFOUT pin",
                            x_right - plan_.slits[-1] - last["drain_right"].centre("LB")
                            + abs(last["drain_right"].edge - plan_.drain_y)))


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


def _stack_half(layout_object, spec):
    """Half-width (um) of a termination's stacks: its terminal's, or a stack's where that is wider."""
    scratch = Canvas(layout_object, "termination_scratch")
    pins = gain_layout.resistor(scratch, spec, 0, 1, 0.0, 0.0)
    layout_object.delete_cell(scratch.cell.cell_index())
    return max(pins[1].width() / 2, STACK / 2)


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
    a = plan_.half_pitch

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
    top.pin("TopMetal2", "RFIN", x_left, -width / 2, x_left + PIN_DEPTH, width / 2)
    width = last["gate_right"].item.width
    lead = plan_.slits[-1] + last["gate_right"].lead("LB")[0]
    gate_end = parts["gate_end"]
    top.rect("TopMetal2", lead, -width / 2, gate_end + STACK, width / 2)
    _text(top, "TopMetal2", "gend", gate_end, 0.0)
    sink = _termination(top, amplifier.termination.gate, gate_end, 0.0, -STACK / 2 - TERMINATION_DROP, "TopMetal1")
    _, bus_top = parts["bus"]
    _vertical(top, ("Metal5", "TopMetal1"), (sink[0], bus_top - BUS_OVERLAP, sink[2], sink[3]), fill_top=sink[1])

    # Draw the drain line's ends
    width = last["drain_right"].item.width
    lead = plan_.slits[-1] + last["drain_right"].lead("LB")[0]
    top.rect("TopMetal2", lead, plan_.drain_y - width / 2, x_right, plan_.drain_y + width / 2)
    top.pin("TopMetal2", "RFOUT", x_right - PIN_DEPTH, plan_.drain_y - width / 2, x_right, plan_.drain_y + width / 2)
    width = first["drain_left"].item.width
    entry = first["drain_left"].lead("LA")[2]
    drain_end = parts["drain_end"]
    top.rect("TopMetal2", drain_end - STACK, plan_.drain_y - width / 2, entry, plan_.drain_y + width / 2)
    _text(top, "TopMetal2", "dstart", drain_end, plan_.drain_y)
    feed = _termination(top, amplifier.termination.drain, drain_end, plan_.drain_y,
                        plan_.drain_y - STACK / 2 - TERMINATION_DROP, "Metal4")
    top.rect("Metal4", feed[0], plan_.rail_y + RAIL_OVERLAP, feed[2], feed[3])

    # Feed rails down the strip
    strip_left, strip_right = parts["strip"]
    _rails(top, plan_, strip_left, plan_.slits[0] - a)
    _vertical(top, ("Metal5", "TopMetal1"), (strip_left, bus_top - BUS_OVERLAP, strip_right, plan_.rail_y))
    for metal in ("Metal5", "TopMetal1"):
        top.rect(metal, strip_left, plan_.rail_y, strip_right, plan_.rail_y + VSS_WIDTH)
    _bottom(top, plan_)
    lane = VGB_OFFSET + VGB_WIDTH / 2
    _text(top, "Metal3", "VGB", strip_left + lane, plan_.rail_y + lane)

    # Move to the origin
    box = top.cell.dbbox()
    top.cell.transform(top.db.DTrans(-box.left, -box.bottom))
    return top


def _vertical(canvas, metals, box, fill_top=None):
    """Stacked metals over one box with TopVia1 groups between Metal5 and TopMetal1, up to fill_top where
    a stack with cuts of its own ends the box."""
    for metal in metals:
        canvas.rect(metal, *box)
    if "Metal5" in metals and "TopMetal1" in metals:
        x1, y1, x2, y2 = box
        _fill(canvas, "TopVia1", (x1, y1, x2, y2 if fill_top is None else fill_top))


def _bottom(top, plan_):
    """The VSS bus, decoupling array, damper and bias cell under the lower gate row, with the pins."""
    parts = plan_.parts
    amplifier = plan_.amplifier
    decoupling = amplifier.decoupling
    x_left, _ = parts["edges"]
    strip_left, strip_right = parts["strip"]
    bus_bottom, bus_top = parts["bus"]

    # Draw the VSS bus, its TopMetal1 inset to stay clear of the top plates below
    bus_right = parts["gate_end"] + STACK + BUS_OVERLAP
    metal_bottom = bus_bottom + BUS_TOP_METAL_INSET
    top.rect("Metal5", strip_left, bus_bottom, bus_right, bus_top)
    top.rect("TopMetal1", strip_left, metal_bottom, bus_right, bus_top)
    _fill(top, "TopVia1", (strip_left, metal_bottom, bus_right, bus_top))
    top.pin("TopMetal2", "VSS", x_left, metal_bottom, strip_left + VSS_PIN_LENGTH, bus_top)
    top.cuts("TopVia2", strip_left, metal_bottom, strip_left + VSS_PIN_LENGTH, bus_top)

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

    # Stack VDD to its pin
    stack = (strip_left, bus_bottom - VDD_STACK_GAP - 2 * STACK, strip_right, bus_bottom - VDD_STACK_GAP)
    top.stack("Metal4", "TopMetal2", *stack)
    top.pin("TopMetal2", "VDD", x_left, stack[1], stack[0] + PIN_LENGTH, stack[3])
    top.rect("TopMetal2", x_left, stack[1], stack[2], stack[3])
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
    bias_canvas, ports = plan_.bias
    bias_x, bias_y = parts["bias_at"]
    top.place(bias_canvas.cell, bias_x, bias_y)

    # Lead ports out on Metal4
    moved = {net: (box[0] + bias_x, box[1] + bias_y, box[2] + bias_x, box[3] + bias_y) for net, box in ports.items()}
    out = bias_x + bias_canvas.cell.dbbox().left - BIAS_LANE
    lane = out - LANE_WIDTH
    for net, box in moved.items():
        top.rect("Metal4", lane, box[1], box[0] + TRACK_OVERLAP, box[3])

    # Strap VSS to the bus
    vss = moved["VSS"]
    top.rect("Metal5", lane, vss[1], out, bus_bottom + BUS_OVERLAP)
    top.cuts("Via4", lane, vss[1], out, vss[3])

    # Run VDD and VGB
    vdd = moved["VDD"]
    top.rect("Metal4", strip_left, vdd[1], lane, vdd[3])
    top.rect("Metal4", strip_left, vdd[1], strip_right, stack[3])
    vgb = moved["VGB"]
    top.cuts("Via3", lane, vgb[1], out, vgb[3])
    top.rect("Metal3", strip_left + VGB_OFFSET, vgb[1], out, vgb[3])
    top.rect("Metal3", strip_left + VGB_OFFSET, vgb[1], strip_left + VGB_OFFSET + VGB_WIDTH,
             plan_.rail_y + VGB_OFFSET + VGB_WIDTH)

    # Run IBIAS to its pin
    ibias = moved["IBIAS"]
    y = snap(vgb[1] - IBIAS_DROP)
    top.cuts("Via3", lane, ibias[1], out, ibias[3])
    top.rect("Metal3", lane, y - IBIAS_HALF, out, ibias[3])
    top.rect("Metal3", x_left + IBIAS_HALF, y - IBIAS_HALF, out, y + IBIAS_HALF)
    pin = (x_left, y - STACK / 2, x_left + STACK + IBIAS_HALF, y + STACK / 2)
    top.stack("Metal3", "TopMetal2", pin[0] + IBIAS_HALF, pin[1], pin[2], pin[3])
    top.pin("TopMetal2", "IBIAS", *pin)

    # Extend the strip's VDD lane
    top.rect("Metal4", strip_left, vdd[1], strip_right, plan_.rail_y + VDD_WIDTH)
