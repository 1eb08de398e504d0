# Bias cell layout

import math
import re
from dataclasses import dataclass, field

from . import kit
from .description import Capacitor, Resistor
from .draw import Canvas, snap, snap_up
from .gain_layout import capacitor, resistor, ring, top_plate_tap

# MOS PCell geometry; stripes repeat every gate length plus PITCH_EXTRA
STRIPE_OFFSET = 0.07
STRIPE_WIDTH = 0.16
GATE_OFFSET = 0.34
PITCH_EXTRA = 0.38
BAR_GAP = 0.34
BAR_WIDTH = 0.42

# Risers, tracks and rows
RISER_WIDTH = 0.2
RISER_SPACE = 0.21
PAD_HALF_WIDTH = 0.15
PAD_HALF_HEIGHT = 0.25
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
DEVICE_GAP = 1.6
RING_WIDTH = 0.78
RING_CLEARANCE = 1.0
GROUP_WIDTH = 160.0
ROW_GAP = 2.0
PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)(u?)$")


class BiasLayoutError(ValueError):
    """A bias cell netlist that this layout cannot draw."""


@dataclass(frozen=True)
class Element:
    """One device line of the bias cell's netlist."""

    name: str
    nets: tuple
    model: str
    values: dict

    @property
    def kind(self):
        if self.model.endswith("nmos"):
            return "nmos"
        if self.model.endswith("pmos"):
            return "pmos"
        if self.model in kit.RESISTOR_LIMITS:
            return "resistor"
        if self.model == "cap_cmim":
            return "capacitor"
        raise BiasLayoutError(f"{self.name}: no layout for the model {self.model}")


def parse(text, name):
    """Device lines of one subcircuit of a netlist, with their ports."""
    ports, elements, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [name]:
            ports, inside = tuple(words[2:]), True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].upper().startswith("X"):
            raise BiasLayoutError(f"line {number} is no subcircuit instance: {line.strip()!r}")
        positional = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                match = PARAMETER.match(word)
                if match is None:
                    raise BiasLayoutError(f"line {number}: {word!r} is no number")
                values[match[1]] = float(match[2])
        elements.append(Element(words[0][1:], tuple(positional[:-1]), positional[-1], values))
    if ports is None:
        raise BiasLayoutError(f"the netlist has no subcircuit {name}")
    if not elements:
        raise BiasLayoutError(f"the subcircuit {name} holds no device")
    return ports, elements


@dataclass
class Terminal:
    """Where a net leaves a device on Metal3, at x, from height y up."""

    net: str
    x: float
    y: float


@dataclass
class Placed:
    box: tuple
    terminals: list = field(default_factory=list)


def _pad_up(canvas, x, y, bottom):
    """Via pads at (x, y) from layer bottom (Metal1 or Metal2) to Metal3, each large enough for its
    layer's least area."""
    layers = ["Metal1", "Metal2", "Metal3"]
    cuts = ["Via1", "Via2"]
    start = layers.index(bottom)
    for index in range(start, 3):
        canvas.rect(layers[index], x - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
    for index in range(start, 2):
        canvas.cuts(cuts[index], x - PAD_HALF_WIDTH, y - PAD_HALF_WIDTH, x + PAD_HALF_WIDTH, y + PAD_HALF_WIDTH)


def mos_width(element):
    """Width (um) of a MOS from its gate spine to its PCell's right edge."""
    length, fingers = element.values["l"], int(element.values.get("ng", 1))
    return fingers * (length + PITCH_EXTRA) + 2 * STRIPE_OFFSET + STRIPE_WIDTH + 0.91


def mos(canvas, element, x, y):
    """Draw one MOS with a gate bar above its fingers and Metal2 straps; return its terminals.

    The gate bar is widened to hold a contact where the fingers alone are too narrow."""
    width, length, fingers = element.values["w"], element.values["l"], int(element.values.get("ng", 1))
    pcell = canvas.layout.create_cell(element.kind, "SG13_dev", {
        "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
    if pcell is None:
        raise RuntimeError(f"the kit's {element.kind} PCell is not loaded")
    canvas.place(pcell, x, y)
    finger = width / fingers
    pitch = length + PITCH_EXTRA
    top = y + finger
    right = x + fingers * pitch + 2 * STRIPE_OFFSET + STRIPE_WIDTH
    drain, gate, source = element.nets[:3]

    # Join the gates with a contacted bar above the fingers
    left_gate = x + GATE_OFFSET
    right_gate = left_gate + (fingers - 1) * pitch + length
    least = kit.least_cut_box("Cont")
    grow = max(0.0, (least - (right_gate - left_gate)) / 2)
    bar = (snap(left_gate - grow), top + BAR_GAP, snap_up(right_gate + grow), top + BAR_GAP + BAR_WIDTH)
    for index in range(fingers):
        gx = left_gate + index * pitch
        canvas.rect("GatPoly", gx, y, gx + length, bar[3])
    canvas.rect("GatPoly", *bar)
    canvas.cuts("Cont", *bar)
    spine = x - 0.55
    canvas.rect("Metal1", spine - 0.05, bar[1] + 0.05, bar[2] + 0.05, bar[3] - 0.05)
    gate_x = spine + 0.1
    _pad_up(canvas, gate_x, (bar[1] + bar[3]) / 2, "Metal1")
    terminals = [Terminal(gate, gate_x, (bar[1] + bar[3]) / 2)]

    # Strap sources low and drains high
    band = min(1.9, finger / 2 - kit.STRAP_INSET)
    if band < kit.least_cut_box("Via1"):
        raise BiasLayoutError(f"{element.name}: {finger:g} um fingers are too short for the source and drain straps")
    for parity, net, (y1, y2) in ((0, source, (y + 0.3, y + 0.3 + band)), (1, drain, (top - 0.3 - band, top - 0.3))):
        stripes = list(range(parity, fingers + 1, 2))
        for index in stripes:
            middle = x + STRIPE_OFFSET + index * pitch + STRIPE_WIDTH / 2
            canvas.rect("Metal1", middle - 0.145, y1, middle + 0.145, y2)
            canvas.cuts("Via1", middle - 0.145, y1, middle + 0.145, y2)
        first = x + STRIPE_OFFSET + stripes[0] * pitch + STRIPE_WIDTH / 2
        last = x + STRIPE_OFFSET + stripes[-1] * pitch + STRIPE_WIDTH / 2
        canvas.rect("Metal2", first - 0.145, y1, last + 0.145, y2)
        riser = first if parity == 0 else last
        middle_y = (y1 + y2) / 2
        canvas.rect("Metal3", riser - PAD_HALF_WIDTH, middle_y - PAD_HALF_HEIGHT, riser + PAD_HALF_WIDTH,
                    middle_y + PAD_HALF_HEIGHT)
        canvas.cuts("Via2", riser - PAD_HALF_WIDTH, middle_y - PAD_HALF_WIDTH, riser + PAD_HALF_WIDTH,
                    middle_y + PAD_HALF_WIDTH)
        terminals.append(Terminal(net, riser, middle_y))
    return Placed((spine - 0.05, y - 0.31, right + 0.31, bar[3]), terminals)


def ntap_ring(canvas, x1, y1, x2, y2, width=RING_WIDTH):
    """NWell tie ring: Activ, contacts and Metal1 on the band inside the box."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("Metal1", *side)
    for side in sides[:2]:
        canvas.cuts("Cont", side[0] + width, side[1], side[2] - width, side[3])
    for side in sides[2:]:
        canvas.cuts("Cont", *side)


def group(canvas, elements, x, y, kind, row_width=GROUP_WIDTH):
    """MOS devices of one kind in rows inside their tie ring; return the ring box and the terminals.

    Each row starts a little to the right of the one below, so that the risers of a lower row pass
    between the terminals of the rows above."""
    terminals, boxes = [], []
    start = x + RING_WIDTH + RING_CLEARANCE + 0.6
    cursor = start
    bottom = y + RING_WIDTH + RING_CLEARANCE + 0.31

    # Split into rows and stagger them
    pitches = [mos_width(element) + DEVICE_GAP + 0.6 for element in elements]
    rows = max(1, math.ceil(sum(pitches) / row_width))
    per_row = math.ceil(len(elements) / rows)
    stagger = snap(sum(pitches) / len(pitches) / rows)
    row = 0
    for index, element in enumerate(elements):
        if index and index % per_row == 0:
            row += 1
            bottom = snap_up(max(box[3] for box in boxes) + ROW_GAP + 0.31)
            cursor = start + row * stagger
        placed = mos(canvas, element, cursor, bottom)
        terminals += placed.terminals
        boxes.append(placed.box)
        cursor = snap_up(placed.box[2] + DEVICE_GAP + 0.6)
    x2 = snap_up(max(box[2] for box in boxes) + RING_CLEARANCE + RING_WIDTH)
    y2 = snap_up(max(box[3] for box in boxes) + RING_CLEARANCE + RING_WIDTH)
    net = "VSS" if kind == "nmos" else "VDD"
    if kind == "nmos":
        ring(canvas, x, y, x2, y2)
    else:
        ntap_ring(canvas, x, y, x2, y2)
        canvas.rect("NWell", x - 0.31, y - 0.31, x2 + 0.31, y2 + 0.31)

    # Lead the ring up
    tie = x + RING_WIDTH / 2
    _pad_up(canvas, tie, y2 - RING_WIDTH / 2, "Metal1")
    terminals.append(Terminal(net, tie, y2 - RING_WIDTH / 2))
    return (x, y, x2, y2), terminals


def draw(layout, bias_text, name):
    """Draw the bias cell from its netlist. Return the canvas and each port's track box (um)."""
    ports, elements = parse(bias_text, name)
    canvas = Canvas(layout, name)
    nmos = [element for element in elements if element.kind == "nmos"]
    pmos = [element for element in elements if element.kind == "pmos"]
    resistors = [element for element in elements if element.kind == "resistor"]
    capacitors = [element for element in elements if element.kind == "capacitor"]
    for element in elements:
        missing = [key for key in ("w", "l") if key not in element.values]
        if missing:
            raise BiasLayoutError(f"{element.name}: no {' or '.join(missing)} given")
        if element.kind in ("nmos", "pmos") and len(element.nets) != 4:
            raise BiasLayoutError(f"{element.name}: a MOS needs four nets, found {len(element.nets)}")
        if element.kind == "nmos" and element.nets[3] != "VSS":
            raise BiasLayoutError(f"{element.name}: the layout ties every NMOS body to VSS")
        if element.kind == "pmos" and element.nets[3] != "VDD":
            raise BiasLayoutError(f"{element.name}: the layout ties every PMOS body to VDD")

    # Place NMOS, PMOS, resistors and capacitors side by side
    terminals = []
    x = 0.0
    top = 0.0
    for kind, members in (("nmos", nmos), ("pmos", pmos)):
        if not members:
            continue
        box, found = group(canvas, members, x, 0.0, kind)
        terminals += found
        x = box[2] + 3.0
        top = max(top, box[3])
    for element in resistors:
        spec = Resistor(element.model, element.values["w"], element.values["l"])
        pins = resistor(canvas, spec, 0, 0, x + spec.width / 2 + 0.5, 1.5)
        for pin, net, side in zip(pins, element.nets[:2], (0.2, 0.8)):
            px = snap(pin.left + side * pin.width())
            py = (pin.bottom + pin.top) / 2
            canvas.rect("Metal1", pin.left, pin.bottom - 0.02, pin.right, pin.top + 0.02)
            _pad_up(canvas, px, py, "Metal1")
            terminals.append(Terminal(net, px, py))
        x = snap_up(pins[0].right + 3.0)
        top = max(top, pins[-1].top)
    for element in capacitors:
        spec = Capacitor(element.values["w"], element.values["l"])
        plate = capacitor(canvas, spec, x + 0.6, 0.6)
        island_x, island_y = snap(plate[0] + 3.0), snap(plate[3] + 3.0)
        top_plate_tap(canvas, plate, island_x, island_y)
        terminals.append(Terminal(element.nets[0], island_x, island_y))

        # Stack the bottom plate up to Metal3
        tab_x = plate[2] + 2.0
        canvas.rect("Metal5", plate[2], plate[1] + 2.0, tab_x + 0.9, plate[1] + 4.0)
        canvas.stack("Metal3", "Metal5", tab_x - 0.6, plate[1] + 2.0, tab_x + 0.9, plate[1] + 4.0)
        terminals.append(Terminal(element.nets[1], tab_x + 0.15, plate[1] + 3.0))
        x = snap_up(tab_x + 3.0)
        top = max(top, island_y + 1.3)

    # Check riser spacing; one net's risers may share a line
    terminals.sort(key=lambda terminal: terminal.x)
    for first, second in zip(terminals, terminals[1:]):
        if first.net == second.net and abs(second.x - first.x) < 1e-6:
            continue
        if second.x - first.x < RISER_WIDTH / 2 + RISER_SPACE + PAD_HALF_WIDTH:
            raise BiasLayoutError(f"risers of {first.net} and {second.net} at x = {first.x:.3f} and "
                                  f"{second.x:.3f} um are too close")

    # Add one Metal4 track a net, ports first
    nets = list(ports) + sorted({terminal.net for terminal in terminals} - set(ports))
    bottom = snap_up(top + 2.0)
    tracks = {}
    for index, net in enumerate(nets):
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        if not xs:
            raise BiasLayoutError(f"the port {net} reaches no device")
        y1 = bottom + index * TRACK_PITCH
        tracks[net] = (snap(min(xs) - 0.5), y1, snap(max(xs) + 0.5), y1 + TRACK_WIDTH)
        canvas.rect("Metal4", *tracks[net])
    for terminal in terminals:
        track = tracks[terminal.net]
        canvas.rect("Metal3", terminal.x - RISER_WIDTH / 2, terminal.y, terminal.x + RISER_WIDTH / 2, track[3])
        canvas.rect("Metal3", terminal.x - PAD_HALF_WIDTH, track[1], terminal.x + PAD_HALF_WIDTH, track[3])
        canvas.cuts("Via3", terminal.x - PAD_HALF_WIDTH, track[1], terminal.x + PAD_HALF_WIDTH, track[3])

    # Label ports and inner nets
    for net, track in tracks.items():
        if net in ports:
            canvas.pin("Metal4", net, *track)
        else:
            text = canvas.db.DText(net, canvas.db.DTrans((track[0] + track[2]) / 2, (track[1] + track[3]) / 2))
            canvas.cell.shapes(canvas.layer("Metal4", "text")).insert(text)
    return canvas, {net: tracks[net] for net in ports}
