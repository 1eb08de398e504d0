# Bias cell layout

import math
import re
from dataclasses import dataclass, field

from . import kit
from .description import Capacitor, Resistor
from .draw import Canvas, snap, snap_down, snap_up
from .gain_layout import (BAR_GAP, BAR_METAL_INSET, BAR_WIDTH, ISLAND, SPINE_OFFSET, STRAP_BAND_MAX, STRAP_OFFSET,
                          STRAP_PAD_HALF, capacitor, resistor, ring, top_plate_tap)

STRIPE_OFFSET = kit.MOS_STRIPE_OFFSET
STRIPE_WIDTH = kit.MOS_STRIPE_WIDTH
GATE_OFFSET = kit.MOS_GATE_OFFSET

# Each device's box reaches from its spine's Metal1 to the NWell's enclosure of its diffusion (um)
SPINE_REACH = SPINE_OFFSET + BAR_METAL_INSET
DEVICE_MARGIN = kit.NW_c
GATE_RISER_OFFSET = 0.1

# Risers, tracks and rows (um)
RISER_WIDTH = kit.Mn_a
RISER_SPACE = kit.Mn_b
PAD_HALF_WIDTH = 0.15
PAD_HALF_HEIGHT = 0.25
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
TRACK_GAP = 2.0
TRACK_OVERHANG = 0.5
DEVICE_GAP = 1.6
RING_WIDTH = 0.78
RING_CLEARANCE = 1.0
WIDE_RISER = 0.8
# A wide riser runs far more than the wide-line rule's run beside its neighbours, so it keeps that rule's space
WIDE_RISER_SPACE = kit.Mn_e
WIDE_TRACK = 2.0
ARRAY_GAP = 0.3
FOOT_REACH = min(DEVICE_GAP, RING_CLEARANCE) - ARRAY_GAP
GROUP_WIDTH = 160.0
GROUP_GAP = 3.0
ROW_GAP = 2.0

# Resistors and capacitors (um)
RESISTOR_INSET = 0.5
RESISTOR_Y = 1.5
TERMINAL_SIDES = (0.2, 0.8)
TERMINAL_GROWTH = 0.02
ISLAND_OFFSET = 3.0
TAB_OFFSET = 2.0
TAB_BOTTOM = 2.0
TAB_HEIGHT = 2.0
TAB_LEFT = 0.6
TAB_RIGHT = 0.9
# A MOS this short copies a gain cell's device and runs at its current density, many mirror units,
# so its drain and source leave through wide risers with cut arrays (um)
REPLICA_LENGTH_MAX = 0.5

# The project holds DC paths to half the kit's electromigration limits, for 125 C
DERATING = 0.5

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
    """Where a net leaves a device on Metal3, at x, from height y up, on a riser from left to right."""

    net: str
    x: float
    y: float
    left: float = None
    right: float = None
    joint: str = None

    def __post_init__(self):
        if self.left is None:
            self.left, self.right = self.x - RISER_WIDTH / 2, self.x + RISER_WIDTH / 2

    @property
    def wide(self):
        return self.right - self.left > RISER_WIDTH + 1e-9

    @property
    def edges(self):
        """Left and right edges of the riser and its pads (um): a narrow riser's pads are wider than it."""
        return (self.left, self.right) if self.wide else (self.x - PAD_HALF_WIDTH, self.x + PAD_HALF_WIDTH)


@dataclass(frozen=True)
class Joint:
    """Cuts of one DC path: the box that holds its cuts at each via level (um)."""

    name: str
    net: str
    boxes: tuple


@dataclass
class Placed:
    box: tuple
    terminals: list = field(default_factory=list)
    joints: list = field(default_factory=list)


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
    return fingers * kit.mos_pitch(length) + 2 * STRIPE_OFFSET + STRIPE_WIDTH + SPINE_REACH + DEVICE_MARGIN


def mos(canvas, element, x, y, ground=None):
    """Draw one MOS with a gate bar above its fingers and Metal2 straps; return its terminals.

    The gate bar is widened to hold a contact where the fingers alone are too narrow. An NMOS source
    on VSS is stacked from Metal2 to Metal5 down to the tie ring's outer edge at ground, where one is
    given, in place of a riser."""
    # Place the PCell
    width, length, fingers = element.values["w"], element.values["l"], int(element.values.get("ng", 1))
    pcell = canvas.layout.create_cell(element.kind, "SG13_dev", {
        "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
    if pcell is None:
        raise RuntimeError(f"the kit's {element.kind} PCell is not loaded")
    canvas.place(pcell, x, y)
    finger = width / fingers
    pitch = kit.mos_pitch(length)
    top = y + finger
    right = x + fingers * pitch + 2 * STRIPE_OFFSET + STRIPE_WIDTH
    drain, gate, source = element.nets[:3]

    # Join gates in a bar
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

    # Lead the gate to Metal3
    spine = x - SPINE_OFFSET
    canvas.rect("Metal1", spine - BAR_METAL_INSET, bar[1] + BAR_METAL_INSET, bar[2] + BAR_METAL_INSET,
                bar[3] - BAR_METAL_INSET)
    gate_x = spine + GATE_RISER_OFFSET
    _pad_up(canvas, gate_x, (bar[1] + bar[3]) / 2, "Metal1")
    terminals = [Terminal(gate, gate_x, (bar[1] + bar[3]) / 2)]
    joints = []
    box = (spine - BAR_METAL_INSET, y - DEVICE_MARGIN, right + DEVICE_MARGIN, bar[3])

    # Strap sources and drains
    band = min(STRAP_BAND_MAX, finger / 2 - kit.STRAP_INSET)
    if band < kit.least_cut_box("Via1"):
        raise BiasLayoutError(f"{element.name}: {finger:g} um fingers are too short for the source and drain straps")
    bands = ((y + STRAP_OFFSET, y + STRAP_OFFSET + band), (top - STRAP_OFFSET - band, top - STRAP_OFFSET))
    wide = element.kind == "nmos" and length <= REPLICA_LENGTH_MAX
    footed = source == "VSS" and element.kind == "nmos" and ground is not None
    drains = [x + STRIPE_OFFSET + index * pitch + STRIPE_WIDTH / 2 for index in range(1, fingers + 1, 2)]
    drain_metal = (drains[0] - STRAP_PAD_HALF, drains[-1] + STRAP_PAD_HALF)

    # A drain strap wider than the wide-line rule's width both ways, and taller than its run, keeps the
    # wide-line space from a source pad that runs up beside it
    wide_strap = min(drain_metal[1] - drain_metal[0], band) > kit.Mn_e_w + 1e-9 and band > kit.Mn_e_cr + 1e-9
    strap_space = WIDE_RISER_SPACE if wide_strap else RISER_SPACE

    # A replica's source riser stands on its first stripe and its drain riser on its last drain stripe,
    # with the wide-line space between them. Where they come closer, the source riser steps out toward
    # the gate's riser, keeping the same space from the gate's pad; where that is too far, the source
    # leads up from its last stripe, past the drain's riser and clear of it by the same space
    source_left = x + STRIPE_OFFSET + STRIPE_WIDTH / 2 - PAD_HALF_WIDTH
    drain_right = drains[-1] + PAD_HALF_WIDTH
    gap = drain_right - WIDE_RISER - (source_left + WIDE_RISER)
    room = source_left - (gate_x + PAD_HALF_WIDTH) - WIDE_RISER_SPACE
    step = max(0.0, WIDE_RISER_SPACE - gap)
    crowded = wide and not footed and step > room + 1e-9
    if crowded and fingers % 2:
        raise BiasLayoutError(f"{element.name}: one finger is too narrow for the replica's source and drain risers")
    for parity, net, (y1, y2) in ((0, source, bands[0]), (1, drain, bands[1])):
        stripes = list(range(parity, fingers + 1, 2))
        pads = []
        for index in stripes:
            middle = x + STRIPE_OFFSET + index * pitch + STRIPE_WIDTH / 2
            pad = (middle - STRAP_PAD_HALF, y1, middle + STRAP_PAD_HALF, y2)

            # Run a footed source's pad up the whole finger where no drain metal lies over it
            clear = (pad[0] - drain_metal[1] >= strap_space - 1e-9 or drain_metal[0] - pad[2] >= strap_space - 1e-9)
            if footed and clear:
                pad = (pad[0], y1, pad[2], top - STRAP_OFFSET)
                canvas.rect("Metal2", *pad)

            # Run a replica's drain pad down the finger to the source strap's spacing, for cuts enough
            # to carry the replica's whole current
            if wide and parity == 1:
                pad = (pad[0], bands[0][1] + RISER_SPACE, pad[2], y2)
                canvas.rect("Metal2", *pad)
            pads.append(pad)
            canvas.rect("Metal1", *pad)
            canvas.cuts("Via1", *pad)
        first = x + STRIPE_OFFSET + stripes[0] * pitch + STRIPE_WIDTH / 2
        last = x + STRIPE_OFFSET + stripes[-1] * pitch + STRIPE_WIDTH / 2
        canvas.rect("Metal2", first - STRAP_PAD_HALF, y1, last + STRAP_PAD_HALF, y2)
        label = f"X{element.name} {'source' if parity == 0 else 'drain'}"
        straps = tuple(("Via1", pad) for pad in pads)
        middle_y = (y1 + y2) / 2

        # Stack a source on VSS down to the ring
        if parity == 0 and footed:
            foot = (box[0], ground, box[2] + FOOT_REACH, y2)
            for metal in ("Metal2", "Metal3", "Metal4"):
                canvas.rect(metal, *foot)
            cuts = (foot[0], ground + RING_WIDTH + ARRAY_GAP, foot[2], y2)
            canvas.stack("Metal2", "Metal5", *cuts)
            joints.append(Joint(label, net, straps + tuple((via, cuts) for via in ("Via2", "Via3", "Via4"))))
            continue

        # Lead a replica's strap up on a wide riser
        if wide:
            outward = parity == 0 and crowded
            if outward:
                left = snap_up(max(last - PAD_HALF_WIDTH, drain_right + WIDE_RISER_SPACE))
            elif parity == 0:
                left = snap_down(source_left - step)
            else:
                left = snap(drain_right - WIDE_RISER)
            low = y1 if parity == 0 else bands[0][1] + RISER_SPACE
            pad = (left, low, snap(left + WIDE_RISER), y2)
            canvas.rect("Metal3", *pad)

            # Keep the cuts on the strap's own Metal2, which leaves the sources' pads room beside it; an
            # outward riser carries the strap's Metal2 out under it
            cuts = (max(pad[0], first - STRAP_PAD_HALF), y1, min(pad[2], last + STRAP_PAD_HALF), y2)
            if outward:
                canvas.rect("Metal2", *pad)
                cuts = pad
            canvas.cuts("Via2", *cuts)
            boxes = [("Via2", cuts)]

            # Add a Via2 column down each drain pad under the riser, an endcap inside the pad's foot and a cut
            # space below the strap's own cuts, because the pad is only a cut and two enclosures wide
            if parity == 1:
                for drain_pad in pads:
                    column = (max(pad[0], drain_pad[0]), low + kit.Vn_c1, min(pad[2], drain_pad[2]),
                              y1 - kit.Vn_b1)
                    if column[2] - column[0] >= drain_pad[2] - drain_pad[0] - 1e-9 and \
                            column[3] - column[1] >= kit.Vn_a + 2 * max(kit.Vn_c1, kit.Mn_c1) - 1e-9:
                        canvas.cuts("Via2", *column)
                        boxes.append(("Via2", column))
            terminals.append(Terminal(net, (pad[0] + pad[2]) / 2, middle_y, pad[0], pad[2], label))
            joints.append(Joint(label, net, straps + tuple(boxes)))
            continue

        # Lead a mirror's strap up on one cut
        riser = first if parity == 0 else last
        pad = (riser - PAD_HALF_WIDTH, middle_y - PAD_HALF_WIDTH, riser + PAD_HALF_WIDTH, middle_y + PAD_HALF_WIDTH)
        canvas.rect("Metal3", riser - PAD_HALF_WIDTH, middle_y - PAD_HALF_HEIGHT, riser + PAD_HALF_WIDTH,
                    middle_y + PAD_HALF_HEIGHT)
        canvas.cuts("Via2", *pad)
        terminals.append(Terminal(net, riser, middle_y, joint=label))
        joints.append(Joint(label, net, straps + (("Via2", pad),)))
    return Placed(box, terminals, joints)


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


def _ring_sides(canvas, x1, y1, x2, y2, top, sides):
    """Stack a tie ring's sides from Metal1 to the top metal, cuts along their length; return the boxes.

    The bottom side stops short of the upright ones, so that no two cut arrays meet."""
    width = RING_WIDTH
    boxes = {"left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2),
             "bottom": (x1 + width + ARRAY_GAP, y1, x2 - width - ARRAY_GAP, y1 + width)}
    for side in sides:
        canvas.stack("Metal1", top, *boxes[side])
    return [boxes[side] for side in sides]


def group(canvas, elements, x, y, kind, row_width=GROUP_WIDTH):
    """MOS devices of one kind in rows inside their tie ring; return the ring box, the terminals and the joints.

    Each row starts a little to the right of the one below, so that the risers of a lower row pass
    between the terminals of the rows above."""
    terminals, boxes, joints = [], [], []
    start = x + RING_WIDTH + RING_CLEARANCE + SPINE_REACH
    cursor = start
    bottom = y + RING_WIDTH + RING_CLEARANCE + DEVICE_MARGIN

    # Place devices in rows
    pitches = [mos_width(element) + DEVICE_GAP + SPINE_REACH for element in elements]
    rows = max(1, math.ceil(sum(pitches) / row_width))
    per_row = math.ceil(len(elements) / rows)
    stagger = snap(sum(pitches) / len(pitches) / rows)
    row = 0
    for index, element in enumerate(elements):
        if index and index % per_row == 0:
            row += 1
            bottom = snap_up(max(box[3] for box in boxes) + ROW_GAP + DEVICE_MARGIN)
            cursor = start + row * stagger
        ground = y if kind == "nmos" and row == 0 else None
        placed = mos(canvas, element, cursor, bottom, ground)
        terminals += placed.terminals
        joints += placed.joints
        boxes.append(placed.box)
        cursor = snap_up(placed.box[2] + DEVICE_GAP + SPINE_REACH)

    # Draw the tie ring
    x2 = snap_up(max(box[2] for box in boxes) + RING_CLEARANCE + RING_WIDTH)
    y2 = snap_up(max(box[3] for box in boxes) + RING_CLEARANCE + RING_WIDTH)
    if kind == "nmos":
        ring(canvas, x, y, x2, y2)
    else:
        ntap_ring(canvas, x, y, x2, y2)
        grow = kit.NW_c
        canvas.rect("NWell", x - grow, y - grow, x2 + grow, y2 + grow)

    # Stack the NMOS ring into the ground plate above it
    if kind == "nmos":
        for side, box in zip(("left", "right", "bottom"), _ring_sides(canvas, x, y, x2, y2, "Metal5",
                                                                     ("left", "right", "bottom"))):
            joints.append(Joint(f"VSS ring {side}", "VSS", tuple((via, box) for via in ("Via1", "Via2", "Via3",
                                                                                        "Via4"))))
        return (x, y, x2, y2), terminals, joints

    # Lead the PMOS ring's upright sides up to the track
    for side, box in zip(("left", "right"), _ring_sides(canvas, x, y, x2, y2, "Metal3", ("left", "right"))):
        label = f"VDD ring {side}"
        joints.append(Joint(label, "VDD", (("Via1", box), ("Via2", box))))
        terminals.append(Terminal("VDD", (box[0] + box[2]) / 2, y, box[0], box[2], label))
    return (x, y, x2, y2), terminals, joints


def draw(layout, bias_text, name):
    """Draw the bias cell from its netlist. Return the canvas and each port's track box (um)."""
    ports, elements = parse(bias_text, name)
    canvas = Canvas(layout, name)

    # Sort and check the devices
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

    # Place the MOS groups
    terminals, joints = [], []
    x = 0.0
    top = 0.0
    ground = None
    for kind, members in (("nmos", nmos), ("pmos", pmos)):
        if not members:
            continue
        box, found, linked = group(canvas, members, x, 0.0, kind)
        terminals += found
        joints += linked
        if kind == "nmos":
            ground = box
        x = box[2] + GROUP_GAP
        top = max(top, box[3])

    # Place the resistors
    for element in resistors:
        spec = Resistor(element.model, element.values["w"], element.values["l"])
        pins = resistor(canvas, spec, 0, 0, x + spec.width / 2 + RESISTOR_INSET, RESISTOR_Y)
        for pin, net, side in zip(pins, element.nets[:2], TERMINAL_SIDES):
            px = snap(pin.left + side * pin.width())
            py = (pin.bottom + pin.top) / 2
            canvas.rect("Metal1", pin.left, pin.bottom - TERMINAL_GROWTH, pin.right, pin.top + TERMINAL_GROWTH)
            _pad_up(canvas, px, py, "Metal1")
            terminals.append(Terminal(net, px, py))
        x = snap_up(pins[0].right + GROUP_GAP)
        top = max(top, pins[-1].top)

    # Place the capacitors
    for element in capacitors:
        spec = Capacitor(element.values["w"], element.values["l"])
        plate = capacitor(canvas, spec, x + kit.Mim_c, kit.Mim_c)
        island_x, island_y = snap(plate[0] + ISLAND_OFFSET), snap(plate[3] + ISLAND_OFFSET)
        top_plate_tap(canvas, plate, island_x, island_y)
        terminals.append(Terminal(element.nets[0], island_x, island_y))

        # Stack the bottom plate
        tab_x = plate[2] + TAB_OFFSET
        tab = (tab_x - TAB_LEFT, plate[1] + TAB_BOTTOM, tab_x + TAB_RIGHT, plate[1] + TAB_BOTTOM + TAB_HEIGHT)
        canvas.rect("Metal5", plate[2], tab[1], tab[2], tab[3])
        canvas.stack("Metal3", "Metal5", *tab)
        terminals.append(Terminal(element.nets[1], (tab[0] + tab[2]) / 2, (tab[1] + tab[3]) / 2))
        x = snap_up(tab_x + GROUP_GAP)
        top = max(top, island_y + ISLAND / 2)

    # Check riser spacing, letting one net's risers share a line
    terminals.sort(key=lambda terminal: terminal.x)
    for first, second in zip(terminals, terminals[1:]):
        if first.net == second.net and abs(second.x - first.x) < 1e-6:
            continue
        if first.wide or second.wide:
            close = second.edges[0] - first.edges[1] < WIDE_RISER_SPACE - 1e-9
        else:
            close = second.x - first.x < RISER_WIDTH / 2 + RISER_SPACE + PAD_HALF_WIDTH
        if close:
            raise BiasLayoutError(f"risers of {first.net} and {second.net} at x = {first.x:.3f} and "
                                  f"{second.x:.3f} um are too close")

    # Add Metal4 net tracks, wide for the supplies and for every net on a wide riser
    nets = list(ports) + sorted({terminal.net for terminal in terminals} - set(ports))
    y1 = snap_up(top + TRACK_GAP)
    tracks = {}
    for net in nets:
        found = [terminal for terminal in terminals if terminal.net == net]
        if not found:
            raise BiasLayoutError(f"the port {net} reaches no device")
        xs = [terminal.left for terminal in found] + [terminal.right for terminal in found]
        if net == "VSS" and ground is not None:
            xs += [ground[0], ground[2]]
        wide = net in ("VSS", "VDD") or any(terminal.wide for terminal in found)
        height = WIDE_TRACK if wide else TRACK_WIDTH
        tracks[net] = (snap(min(xs) - TRACK_OVERHANG), y1, snap(max(xs) + TRACK_OVERHANG), y1 + height)
        canvas.rect("Metal4", *tracks[net])
        y1 = snap(y1 + height + TRACK_PITCH - TRACK_WIDTH)

    # Run risers to the tracks
    for terminal in terminals:
        track = tracks[terminal.net]
        if terminal.wide:
            canvas.rect("Metal3", terminal.left, terminal.y, terminal.right, track[3])
            cuts = (terminal.left, track[1], terminal.right, track[3])
        else:
            canvas.rect("Metal3", terminal.x - RISER_WIDTH / 2, terminal.y, terminal.x + RISER_WIDTH / 2, track[3])
            canvas.rect("Metal3", terminal.x - PAD_HALF_WIDTH, track[1], terminal.x + PAD_HALF_WIDTH, track[3])
            cuts = (terminal.x - PAD_HALF_WIDTH, track[1], terminal.x + PAD_HALF_WIDTH, track[3])
        canvas.cuts("Via3", *cuts)
        if terminal.joint is not None:
            joints.append(Joint(f"{terminal.joint} track", terminal.net, (("Via3", cuts),)))

    # Lay the ground plate over the NMOS group, up to the cell's top and onto the VSS track
    if ground is not None and "VSS" in tracks:
        ceiling = max(track[3] for track in tracks.values())
        canvas.ground = (ground[0], ground[1], ground[2], ceiling)
        canvas.rect("Metal5", *canvas.ground)
        vss = tracks["VSS"]
        cuts = (ground[0], vss[1], ground[2], vss[3])
        canvas.cuts("Via4", *cuts)
        joints.append(Joint("VSS plate track", "VSS", (("Via4", cuts),)))
    else:
        canvas.ground = None
    canvas.joints = joints

    # Label ports and inner nets
    for net, track in tracks.items():
        if net in ports:
            canvas.pin("Metal4", net, *track)
        else:
            text = canvas.db.DText(net, canvas.db.DTrans((track[0] + track[2]) / 2, (track[1] + track[3]) / 2))
            canvas.cell.shapes(canvas.layer("Metal4", "text")).insert(text)
    return canvas, {net: tracks[net] for net in ports}


def cut_loads(cell, joints, currents, derating=DERATING):
    """Cuts counted in the drawn cell at each via level of every joint that carries a current, as rows
    (joint, via, cuts, current a cut in A). Fail where a joint is missing or has no cut at a level, or
    where a cut carries more than the derated limit."""
    import klayout.db as db

    layout = cell.layout()
    by_name = {joint.name: joint for joint in joints}
    missing = sorted(set(currents) - set(by_name))
    if missing:
        raise BiasLayoutError(f"no joint drawn for {', '.join(missing)}")
    rows = []
    for name, current in currents.items():
        counts = {}
        for via, box in by_name[name].boxes:
            index = layout.find_layer(*kit.layer(via))
            if index is None:
                raise BiasLayoutError(f"{name}: the cell holds no {via}")
            region = db.Region(cell.begin_shapes_rec(index))
            area = db.Region(db.Box(*[round(value / layout.dbu) for value in box]))
            counts[via] = counts.get(via, 0) + region.inside(area).count()
        for via, cuts in counts.items():
            if cuts == 0:
                raise BiasLayoutError(f"{name}: no {via} cut")
            load = current / cuts
            limit = derating * kit.CUT_CURRENT_MAX[via]
            if load > limit * (1 + 1e-9):
                raise BiasLayoutError(f"{name}: {current * 1e3:.3f} mA on {cuts} {via} cut(s) is "
                                      f"{load * 1e3:.3f} mA a cut, above {limit * 1e3:.3f} mA")
            rows.append((name, via, cuts, load))
    return rows
