# Wiring inductance and resistance

import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from . import inductance, kit

ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SUPPLIES = ("VSS", "VDD")

# Plate (aF/um2) and fringe (aF/um) capacitance to the substrate, from the first rule set of the kit's
# Magic extraction rules, as inductance.AREA_CAP and FRINGE_CAP give them for the top metals
AREA_CAP = {"Metal1": 35.015, "Metal2": 18.180, "Metal3": 11.994, "Metal4": 8.948, "Metal5": 7.136,
            **inductance.AREA_CAP}
FRINGE_CAP = {"Metal1": 39.585, "Metal2": 34.798, "Metal3": 31.352, "Metal4": 29.083, "Metal5": 27.527,
              **inductance.FRINGE_CAP}

# An end of a piece joins another piece of its net where it lies this far (um) outside the other's
# half width, and two cuts of one piece closer than MERGE (um) become one node
REACH = 0.01
MERGE = 2.0

# Geometric mean distances: pieces further apart than FAR times their largest cross-section side are
# taken at their centre distance, and nearer ones are split into this many slices a side
FAR = 10.0
SLICES = 8

# Self GMD of a rectangle over the sum of its sides (Grover)
RECTANGLE_GMD = 0.22313

# Pieces whose ends meet within this (um) form one chain
CHAIN_REACH = 0.5


class WiringError(ValueError):
    """Wiring that cannot be built into a network; names the piece, record or node."""


# Kit stack

@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float
    thickness: float
    sheet: float


_stacks = {}


def read_stack(path=None):
    """Every conductor of the kit's typical ITF stack by name: height above the substrate, thickness
    (um) and sheet resistance (ohm). Each layer is stacked on the one below, as the file lists them."""
    path = Path(path) if path else kit.root() / ITF
    if path in _stacks:
        return _stacks[path]
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the kit's layer stack ({error.strerror})") from None

    # Read the layers from the top
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\S+)\s*\{([^}]*)\}", line)
        if not match:
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match[3]))
        if "THICKNESS" not in values or (match[1] == "CONDUCTOR" and "RPSQ" not in values):
            raise WiringError(f"{path}: line {number}: {match[2]} has no THICKNESS or RPSQ")
        rows.append((match[1], match[2], float(values["THICKNESS"]), float(values.get("RPSQ", "nan"))))

    # Stack them from the bottom
    found, height = {}, 0.0
    for kind, name, thickness, sheet in reversed(rows):
        if kind == "CONDUCTOR":
            found[name] = Layer(name, height, thickness, sheet)
        height += thickness
    missing = [name for name in METALS if name not in found]
    if missing:
        raise WiringError(f"{path}: no conductor {', '.join(missing)} in the kit's layer stack")
    _stacks[path] = found
    return found


# Drawn pieces

@dataclass(frozen=True)
class Piece:
    """One straight piece of drawn wire (um): its centre line from start to end, its width and the metals
    that carry it side by side."""

    net: str
    layers: tuple
    width: float
    start: tuple
    end: tuple
    role: str
    cell: int = None
    name: str = ""

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])

    @property
    def direction(self):
        length = self.length
        return ((self.end[0] - self.start[0]) / length, (self.end[1] - self.start[1]) / length)

    def at(self, along):
        ux, uy = self.direction
        return (self.start[0] + along * ux, self.start[1] + along * uy)

    def along(self, point):
        """Distance along the centre line of a point's projection, and the point's distance from the line."""
        ux, uy = self.direction
        dx, dy = point[0] - self.start[0], point[1] - self.start[1]
        return dx * ux + dy * uy, abs(dx * uy - dy * ux)

    def reach(self, point):
        """How far a point lies from the piece's centre-line segment (um)."""
        along, across = self.along(point)
        beyond = max(0.0, -along, along - self.length)
        return math.hypot(beyond, across)

    def between(self, first, second):
        """The part of the piece from one distance along it to another."""
        return replace(self, start=self.at(first), end=self.at(second))

    def reversed(self):
        return replace(self, start=self.end, end=self.start)


# Resistance and capacitance

def resistance(piece, stack=None):
    """DC resistance (ohm) of a piece, its metals in parallel."""
    stack = stack or read_stack()
    conductance = sum(piece.width / stack[layer].sheet for layer in piece.layers)
    return piece.length / conductance


def capacitance(piece):
    """Plate and fringe capacitance (F) of a piece to the substrate, from its lowest metal, which shields
    the ones above it."""
    lowest = min(piece.layers, key=METALS.index)
    return (AREA_CAP[lowest] * piece.length * piece.width + FRINGE_CAP[lowest] * 2 * piece.length) * 1e-18


# Inductance

def cross_section(piece, stack):
    """The piece's metals as rectangles across it: (height of centre, thickness, share of the current),
    the share by each metal's conductance."""
    conductance = {layer: 1.0 / stack[layer].sheet for layer in piece.layers}
    total = sum(conductance.values())
    return [(stack[layer].bottom + stack[layer].thickness / 2, stack[layer].thickness, conductance[layer] / total)
            for layer in piece.layers]


_rectangle_gmds = {}


def rectangle_log_gmd(across, height, first, second):
    """Natural log of the geometric mean distance (um) of two rectangles (width, thickness) whose centres
    lie across apart sideways and height apart vertically."""
    far = math.hypot(across, height)
    size = max(*first, *second)
    if far > FAR * size:
        return math.log(far)
    key = (round(abs(across), 4), round(abs(height), 4), first, second)
    if key in _rectangle_gmds:
        return _rectangle_gmds[key]

    # Split each rectangle into small parts and average the log distance of their centres
    def parts(width, thickness, x, y):
        count_x = max(1, round(SLICES * width / max(width, thickness)))
        count_y = max(1, round(SLICES * thickness / max(width, thickness)))
        xs = x + (numpy.arange(count_x) + 0.5) / count_x * width - width / 2
        ys = y + (numpy.arange(count_y) + 0.5) / count_y * thickness - thickness / 2
        grid = numpy.array([(a, b) for a in xs for b in ys])
        return grid, width / count_x + thickness / count_y

    one, side_one = parts(*first, 0.0, 0.0)
    two, side_two = parts(*second, abs(across), abs(height))
    distance = numpy.linalg.norm(one[:, None, :] - two[None, :, :], axis=2)

    # A part that meets itself takes its own GMD
    own = RECTANGLE_GMD * min(side_one, side_two)
    value = float(numpy.mean(numpy.log(numpy.maximum(distance, own))))
    _rectangle_gmds[key] = value
    return value


def log_gmd(first, second, across, stack):
    """Natural log of the geometric mean distance (um) of two parallel pieces whose centre lines lie across
    apart sideways, each metal weighted by its share of the current."""
    total = 0.0
    for height_one, thickness_one, share_one in cross_section(first, stack):
        for height_two, thickness_two, share_two in cross_section(second, stack):
            total += share_one * share_two * rectangle_log_gmd(across, height_two - height_one,
                                                               (first.width, thickness_one),
                                                               (second.width, thickness_two))
    return total


def self_inductance(piece, stack=None):
    """Partial self inductance (H) of a piece by Grover's bar. A piece of several metals is taken as one
    bar whose width and thickness give its own geometric mean distance."""
    stack = stack or read_stack()
    if len(piece.layers) == 1:
        return inductance.bar_self(piece.length, piece.width, stack[piece.layers[0]].thickness)
    sides = math.exp(log_gmd(piece, piece, 0.0, stack)) / RECTANGLE_GMD
    return inductance.bar_self(piece.length, piece.width, max(sides - piece.width, 1e-3))


def mutual_inductance(first, second, stack=None):
    """Mutual partial inductance (H) of two pieces, signed by their directions. Pieces at right angles
    have none, parallel ones are taken at the geometric mean distance of their cross-sections, and
    others as coplanar filaments."""
    stack = stack or read_stack()
    ua, ub = first.direction, second.direction
    cross = ua[0] * ub[1] - ua[1] * ub[0]
    dot = ua[0] * ub[0] + ua[1] * ub[1]
    if abs(dot) < 1e-9:
        return 0.0
    if abs(cross) > 1e-9:
        return inductance.angled_mutual(first.start, first.end, second.start, second.end)

    # Project the second onto the first's axis
    low, across = first.along(second.start)
    high, _ = first.along(second.end)
    sideways = (second.start[0] - first.start[0]) * -ua[1] + (second.start[1] - first.start[1]) * ua[0]
    distance = math.exp(log_gmd(first, second, sideways, stack))
    sign = 1.0 if dot > 0 else -1.0
    return sign * inductance.parallel_mutual(0.0, first.length, min(low, high), max(low, high), distance)


def inductance_matrix(pieces, stack=None):
    """Partial inductance matrix (H) of pieces: selfs on the diagonal, mutual terms off it."""
    stack = stack or read_stack()
    size = len(pieces)
    matrix = numpy.zeros((size, size))
    for row, first in enumerate(pieces):
        matrix[row, row] = self_inductance(first, stack)
        for column in range(row + 1, size):
            matrix[row, column] = matrix[column, row] = mutual_inductance(first, pieces[column], stack)
    return matrix


def check_positive_definite(matrix, names):
    """Refuse an inductance matrix that is not symmetric and positive definite, naming the pieces that
    carry its least eigenvalue. The check runs on the couplings, each term over the root of its two
    selfs, so that a pair of short pieces weighs as much as a pair of long ones. Returns the least
    eigenvalue of the couplings."""
    matrix = numpy.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] != len(names):
        raise WiringError(f"an inductance matrix of shape {matrix.shape} for {len(names)} pieces")
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.allclose(matrix, matrix.T, rtol=1e-12, atol=0):
        raise WiringError("the inductance matrix is not finite and symmetric")
    selfs = numpy.diag(matrix)
    if not numpy.all(selfs > 0):
        raise WiringError(f"the inductance matrix is not positive definite: {names[int(numpy.argmin(selfs))]} has a "
                          f"self of {selfs.min():.4g} H")
    couplings = matrix / numpy.sqrt(numpy.outer(selfs, selfs))
    values, vectors = numpy.linalg.eigh(couplings)
    if values[0] > 1e-9:
        return float(values[0])
    heaviest = numpy.argsort(-numpy.abs(vectors[:, 0]))[:3]
    raise WiringError(f"the inductance matrix is not positive definite: least eigenvalue of its couplings "
                      f"{values[0]:.4g}, mostly on {', '.join(names[index] for index in heaviest)}")


# RL network

@dataclass
class Element:
    """One series element of the network between two nodes: drawn pieces that carry one current, with
    their partial selfs and their mutual terms to each other and to every other piece, or a fixed
    inductance without geometry."""

    one: str
    two: str
    pieces: tuple = ()
    henry: float = 0.0
    ohms: float = 0.0
    farads: float = 0.0

    @property
    def role(self):
        return self.pieces[0].role if self.pieces else "fixed"


class Network:
    """Drawn pieces written as ngspice R, L, K and C elements, every inductor of one matrix."""

    def __init__(self, prefix="w", stack=None):
        self.prefix = prefix
        self.stack = stack or read_stack()
        self.elements = []
        self.nodes = 0

    def node(self):
        self.nodes += 1
        return f"{self.prefix}{self.nodes}"

    def add(self, one, two, pieces=(), henry=0.0, resistive=False, capacitive=False):
        """Add pieces in series as one element, or a fixed inductance where there are none. The substrate
        sits on VSS, so a VSS piece has no capacitance to it."""
        pieces = tuple(pieces)
        self.elements.append(Element(
            one, two, pieces, henry, sum(resistance(piece, self.stack) for piece in pieces) if resistive else 0.0,
            sum(capacitance(piece) for piece in pieces if piece.net != "VSS") if capacitive else 0.0))

    def chain(self, pieces, start, end, resistive=False, capacitive=False, label="chain"):
        """Pieces in series from node start to node end, in path order from start, as one element: each is
        turned to run along the path, so that its mutual terms carry the right sign, and all carry one
        current, so the element's inductance is exactly the sum of their partial selfs and mutual terms."""
        self.add(start, end, orient(pieces, label), resistive=resistive, capacitive=capacitive)

    def mesh(self, pieces, taps, pins, resistive=True, capacitive=False, merge=MERGE, reach=REACH):
        """A connected network of pieces per net, cut where another piece of the net ends on it and at
        every tap, (name, net, point). Each tap's node takes its name; pins name the taps that every
        node of a net must reach. Returns each node's position."""
        positions = {}
        cuts = [[0.0, piece.length] for piece in pieces]
        same = []

        # Find where ends meet other pieces
        for index, piece in enumerate(pieces):
            for end, point in ((0.0, piece.start), (piece.length, piece.end)):
                for other, target in enumerate(pieces):
                    if other != index and target.net == piece.net and target.reach(point) <= target.width / 2 + REACH:
                        along = min(max(target.along(point)[0], 0.0), target.length)
                        cuts[other].append(along)
                        same.append(((index, end), (other, along)))

        # Place the taps
        for name, net, point in taps:
            found = [index for index, piece in enumerate(pieces)
                     if piece.net == net and piece.reach(point) <= piece.width / 2 + reach]
            if not found:
                raise WiringError(f"{name} at ({point[0]:.2f}, {point[1]:.2f}) um lies on no drawn {net} piece")
            for index in found:
                along = min(max(pieces[index].along(point)[0], 0.0), pieces[index].length)
                cuts[index].append(along)
                same.append(((index, along), ("tap", name)))

        # Merge close cuts, keeping each piece's ends
        clusters = []
        for index, piece in enumerate(pieces):
            values = sorted(set(cuts[index]))
            found = [[values[0]]]
            for along in values[1:]:
                if along - found[-1][0] < merge and not (along == piece.length and found[-1][0] == 0.0):
                    found[-1].append(along)
                else:
                    found.append([along])
            places = [0.0 if group[0] == 0.0 else piece.length if group[-1] == piece.length
                      else sum(group) / len(group) for group in found]
            clusters.append((places, found))

        def key(index, along):
            places, found = clusters[index]
            return (index, next(number for number, group in enumerate(found) if group[0] - 1e-9 <= along <= group[-1] + 1e-9))

        # Join nodes
        parent = {}

        def find(item):
            while parent.get(item, item) != item:
                item = parent[item]
            return item

        for first, second in same:
            one = find(key(*first))
            two = find(second if second[0] == "tap" else key(*second))
            if one != two:
                parent[max(one, two, key=str)] = min(one, two, key=str)

        # Name nodes, a tap's by the tap and a pin's by the pin
        names = {}
        for name, _, _ in sorted(taps, key=lambda tap: tap[0] not in pins):
            root = find(("tap", name))
            names.setdefault(root, name)
        tap_nodes = {name: names[find(("tap", name))] for name, _, _ in taps}
        edges = []
        for index, piece in enumerate(pieces):
            places, found = clusters[index]
            ends = []
            for number, place in enumerate(places):
                root = find((index, number))
                if root not in names:
                    names[root] = self.node()
                ends.append(names[root])
                positions[names[root]] = piece.at(place)
            for number in range(len(places) - 1):
                edges.append((ends[number], ends[number + 1], piece.between(places[number], places[number + 1])))

        # Check that every node reaches a pin of its net
        reached = {tap_nodes[name] for name in pins if name in tap_nodes}
        links = {}
        for one, two, _ in edges:
            links.setdefault(one, set()).add(two)
            links.setdefault(two, set()).add(one)
        todo = list(reached)
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        for one, two, piece in edges:
            if one not in reached:
                raise WiringError(f"{piece.net} piece {piece.name or piece.role} ({piece.role}) from "
                                  f"({piece.start[0]:.2f}, {piece.start[1]:.2f}) um reaches no {piece.net} pin")

        # Add the parts
        for one, two, piece in edges:
            if one != two:
                self.add(one, two, (piece,), resistive=resistive, capacitive=capacitive)
        return tap_nodes, positions

    def matrix(self):
        """The inductance matrix of the drawn elements and their indices. The matrix of every drawn piece
        is checked to be positive definite, and so is the elements' sum of it that is written."""
        drawn = [index for index, item in enumerate(self.elements) if item.pieces]
        pieces = [piece for index in drawn for piece in self.elements[index].pieces]
        owners = [row for row, index in enumerate(drawn) for _ in self.elements[index].pieces]
        partial = inductance_matrix(pieces, self.stack)
        check_positive_definite(partial, [f"{piece.role} {piece.cell or ''} from ({piece.start[0]:.1f}, "
                                          f"{piece.start[1]:.1f})" for piece in pieces])
        incidence = numpy.zeros((len(drawn), len(pieces)))
        incidence[owners, range(len(pieces))] = 1.0
        matrix = incidence @ partial @ incidence.T
        check_positive_definite(matrix, [f"L{self.prefix}{index} ({self.elements[index].role})" for index in drawn])
        return matrix, drawn

    def lines(self, substrate="VSS", mutual=True):
        """SPICE lines of every element, and the counts of inductors and K elements. Without mutual, the
        inductors stand alone, for a study only."""
        matrix, drawn = self.matrix() if any(item.pieces for item in self.elements) else (None, [])
        henries = {index: matrix[row, row] for row, index in enumerate(drawn)}
        lines, couplings = [], 0
        for index, item in enumerate(self.elements):
            name = f"{self.prefix}{index}"
            henry = henries.get(index, item.henry)
            if item.ohms > 0:
                middle = f"{name}r"
                lines.append(f"R{name} {item.one} {middle} {item.ohms:.6g}")
                lines.append(f"L{name} {middle} {item.two} {henry:.6g}")
            else:
                lines.append(f"L{name} {item.one} {item.two} {henry:.6g}")
            if item.farads > 0:
                lines.append(f"C{name}a {item.one} {substrate} {item.farads / 2:.6g}")
                lines.append(f"C{name}b {item.two} {substrate} {item.farads / 2:.6g}")

        # Couple every drawn pair that has a mutual term
        for row in range(len(drawn)) if mutual else ():
            for column in range(row + 1, len(drawn)):
                value = matrix[row, column]
                if value != 0.0:
                    k = value / math.sqrt(matrix[row, row] * matrix[column, column])
                    couplings += 1
                    lines.append(f"K{self.prefix}{couplings} L{self.prefix}{drawn[row]} L{self.prefix}{drawn[column]} "
                                 f"{k:.6g}")
        return lines, len(self.elements), couplings


def orient(pieces, label):
    """Pieces of a path turned so that each starts where the one before ends; a gap fails."""
    if not pieces:
        raise WiringError(f"{label}: no pieces")
    ordered = list(pieces)
    if len(ordered) > 1 and min(math.dist(ordered[0].start, point) for point in (ordered[1].start, ordered[1].end)) \
            < min(math.dist(ordered[0].end, point) for point in (ordered[1].start, ordered[1].end)):
        ordered[0] = ordered[0].reversed()
    for index in range(1, len(ordered)):
        previous = ordered[index - 1].end
        if math.dist(ordered[index].end, previous) < math.dist(ordered[index].start, previous):
            ordered[index] = ordered[index].reversed()
        if math.dist(ordered[index].start, previous) > CHAIN_REACH:
            raise WiringError(f"{label}: {ordered[index].role} starts at ({ordered[index].start[0]:.2f}, "
                              f"{ordered[index].start[1]:.2f}) um, not where the piece before it ends")
    return ordered


# Drawn wiring of an amplifier

@dataclass
class Drawn:
    """The wiring of one amplifier layout (um, block frame): the VSS and VDD pieces, which form the supply
    networks, the chains that go in series at a device terminal, the supply pins, where the schematic's
    devices meet the supply networks, and each gain cell's box."""

    pieces: list
    chains: dict
    pins: list
    attachments: dict
    cells: list

    def cell_at(self, point):
        """Index from 1 of the gain cell whose box holds a point, or None."""
        for index, (x1, y1, x2, y2) in enumerate(self.cells, 1):
            if x1 <= point[0] <= x2 and y1 <= point[1] <= y2:
                return index
        return None


def from_layout(piece, name=""):
    """A piece of amplifier_layout's wiring as the network reads it."""
    return Piece(piece.net, tuple(piece.layers), piece.width, tuple(piece.start), tuple(piece.end), piece.role,
                 piece.cell, name or f"{piece.role} {piece.cell or ''}".strip())


def _on(pieces, role, net=None, cell=None):
    found = [piece for piece in pieces if piece.role == role and (net is None or piece.net == net)
             and (cell is None or piece.cell == cell)]
    if not found:
        raise WiringError(f"the layout's wiring has no {role}{f' in cell {cell}' if cell else ''}")
    return found


def from_plan(plan_):
    """The drawn wiring of an amplifier's plan, block frame, from amplifier_layout.wiring: the VSS and VDD
    pieces, each cell's stubs and bypass loop as chains, the supply pins and where the schematic's
    devices meet the supply networks. The lines' joints and leads are left out, because each spiral's
    lj already holds them."""
    from . import amplifier_layout as layout, gain_layout

    amplifier = plan_.amplifier
    dx, dy = plan_.origin
    drawn = [from_layout(piece) for piece in layout.wiring(plan_)]
    pieces = [piece for piece in drawn if piece.net in SUPPLIES]
    pins = [(net, ((box[0] + box[2]) / 2 + dx, (box[1] + box[3]) / 2 + dy))
            for net, box in plan_.parts["pins"] if net in SUPPLIES]
    chains, attachments, cells = {}, {}, []

    for index, cell in enumerate(amplifier.cells, 1):
        probe = plan_.probes[cell.gain.name]
        x0 = plan_.slits[index - 1] + plan_.gain_x[probe.name] + dx
        y0 = plan_.gain_y + dy
        cells.append((x0 + probe.box[0], y0 + probe.box[1], x0 + probe.box[2], y0 + probe.box[3]))

        # Start each stub at its line's band edge, where the spiral's lead leaves off
        spirals = plan_.spirals[index - 1]
        gate = _on(drawn, "gate stub", cell=index)
        band = dy + spirals["gate_left"].item.width / 2
        gate[0] = replace(gate[0], start=(gate[0].start[0], band))
        chains["gate stub", index] = gate
        drain = _on(drawn, "drain stub", cell=index)[0].reversed()
        band = plan_.drain_y + dy - spirals["drain_left"].item.width / 2
        chains["drain stub", index] = [replace(drain, start=(drain.start[0], band))]

        # Follow the bypass loop: VDD from the gate to the damper, the damper's node to the capacitor's
        # centre, and the plate, the column and the ring back to the common-source source
        points = [(x0 + x, y0 + y) for x, y in probe.loop]
        half = gain_layout.LINE_HALF_WIDTH
        layers = [("Metal2",), ("Metal2",), ("Metal2",), None, ("Metal1",), ("TopMetal1",), ("Metal5",), ("Metal5",),
                  ("Metal1",), ("Metal1",), ("Metal2",)]
        widths = [2 * half, 2 * half, 2 * half, None, gain_layout.ISLAND, gain_layout.ISLAND,
                  probe.bypass[3] - probe.bypass[1], gain_layout.COLUMN_WIDTH, gain_layout.RING_WIDTH,
                  gain_layout.RING_WIDTH, 2 * half]
        if len(points) != len(layers) + 1:
            raise WiringError(f"{probe.name}: the bypass loop has {len(points)} points where the wiring reads "
                              f"{len(layers) + 1}; the gain cell's loop changed")
        loop = [Piece("loop", layers[number], widths[number], points[number], points[number + 1], "bypass loop",
                      index, f"bypass loop {index}") if layers[number] else None for number in range(len(layers))]
        chains["loop vdd", index] = [item for item in loop[:3] if item.length > 1e-6]
        chains["loop bypass", index] = [item for item in loop[4:6] if item.length > 1e-6]
        chains["loop vss", index] = [item for item in loop[6:] if item.length > 1e-6]

        # Meet the supplies at the source band and the common-gate gate's pad
        attachments["cell", index, "VSS"] = ("VSS", _on(pieces, "source strap", "VSS", index)[0].start)
        attachments["cell", index, "VDD"] = ("VDD", _on(pieces, "vdd strap", "VDD", index)[0].start)

    # Meet the terminations, the bias cell and the decoupling at the ends of their pieces
    attachments["gate termination", "VSS"] = ("VSS", _on(pieces, "gate termination return")[0].start)
    attachments["drain termination", "VDD"] = ("VDD", _on(pieces, "drain termination return")[0].start)
    attachments["bias", "VSS"] = ("VSS", _on(pieces, "bias ground")[0].start)
    attachments["bias", "VDD"] = ("VDD", _on(pieces, "bias supply")[0].start)
    attachments["decoupling", "VDD"] = ("VDD", _on(pieces, "decoupling lead")[0].end)
    grid_x, _, columns, pitch = plan_.parts["grid"]
    bus = _on(pieces, "vss bus")[0]
    attachments["decoupling", "VSS"] = ("VSS", (grid_x + dx + columns * pitch[0] / 2, bus.start[1]))
    return Drawn(pieces, chains, pins, attachments, cells)


# Bench netlists

@dataclass
class Line:
    """One element line of a flat subcircuit: a device (X, with a model and parameters) or an R or C."""

    name: str
    nodes: list
    model: str = ""
    rest: str = ""

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), self.rest]).rstrip()


class Deck:
    """The flat subcircuit of a netlist, its element lines open to change."""

    def __init__(self, text, name):
        lines = text.splitlines()
        opens = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(opens) != 1:
            raise WiringError(f"the netlist defines subcircuit {name} {len(opens)} times; the bench needs it once")
        start = opens[0]
        end = next((index for index in range(start, len(lines)) if lines[index].split()[:2] == [".ends", name]), None)
        if end is None:
            raise WiringError(f"subcircuit {name} has no .ends")
        self.name = name
        self.head = lines[:start + 1]
        self.lines = []
        self.extra = []
        for number in range(start + 1, end):
            words = lines[number].split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].upper()
            if kind == "X":
                split = next((index for index, word in enumerate(words) if "=" in word), len(words))
                if split < 3:
                    raise WiringError(f"line {number + 1} is no device line: {lines[number].strip()!r}")
                self.lines.append(Line(words[0], words[1:split - 1], words[split - 1], " ".join(words[split:])))
            elif kind in "RC" and len(words) == 4:
                self.lines.append(Line(words[0], words[1:3], "", words[3]))
            elif kind in "LK" and len(words) == 4:
                self.extra.append(lines[number])
            else:
                raise WiringError(f"line {number + 1} is no device, R, C, L or K line: {lines[number].strip()!r}")

    def devices(self, *models):
        return [line for line in self.lines if line.model and (not models or line.model in models)]

    def cut(self, line, index):
        """Give one terminal of a device a node of its own; return the old node and the new one."""
        old = line.nodes[index]
        new = f"{line.name}_{index}"
        line.nodes[index] = new
        return old, new

    def text(self):
        body = [line.text() for line in self.lines] + self.extra
        return "\n".join(self.head + body + [f".ends {self.name}"]) + "\n"


def node_net(node):
    return re.sub(r"\.[tne]\d+$", "", node).rstrip("#")


def flatten(text, top):
    """A netlist's top subcircuit with every subcircuit of the file expanded in place, each inner net and
    element named by its instances' path (xu1_G, Xxu1_xgain_Mcs), as the extraction names them."""
    from .pex import subcircuits

    found = subcircuits(text)
    if top not in found:
        raise WiringError(f"the netlist has no subcircuit {top}")
    lines = []

    def expand(subcircuit, prefix, mapping):
        for line in subcircuit.lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Xx" and "=" not in words[-1] and words[-1] in found:
                child = found[words[-1]]
                nets = [mapping.get(net, prefix + net) for net in words[1:-1]]
                expand(child, f"{prefix}{words[0].lower()}_", dict(zip(child.ports, nets)))
                continue
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            name = words[0][1:] if words[0][0] in "Xx" else words[0]
            nodes = [mapping.get(net, prefix + net) for net in words[1:split - 1]]
            lines.append(" ".join([f"X{prefix}{name}", *nodes, *words[split - 1:]]))

    ports = found[top].ports
    expand(found[top], "", {port: port for port in ports})
    return "\n".join([f".subckt {top} {' '.join(ports)}", *lines, f".ends {top}"]) + "\n"


@dataclass(frozen=True)
class Lumped:
    """Fixed inductances in place of the drawn wiring (H): each cell's stubs ({"gate", "drain"}), one in
    series with each gain cell's damper for its bypass loop and rail, and the drain termination's
    return. Nothing else is added and the netlist's own wiring stays."""

    stubs: tuple
    loop: float
    termination: float


SPIRAL = re.compile(r"^Xxu(\d+)_L(\d)$")
LJ = re.compile(r"\blj=(\S+)")


def _si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk]?)", text, re.IGNORECASE)
    if match is None:
        raise WiringError(f"{text!r} is not a number")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale[match[2].lower()]


def _spirals(deck, amplifier):
    """Each spiral's line by (cell, segment)."""
    from .description import SEGMENTS

    found = {}
    for line in deck.devices("inductor2"):
        match = SPIRAL.match(line.name)
        if match is None or not 1 <= int(match[2]) <= len(SEGMENTS):
            raise WiringError(f"{line.name}: an inductor2 that is no spiral of a unit cell")
        found[int(match[1]), SEGMENTS[int(match[2]) - 1]] = line
    wanted = len(amplifier.cells) * len(SEGMENTS)
    if len(found) != wanted:
        raise WiringError(f"the netlist holds {len(found)} spirals of unit cells where {amplifier.name} has {wanted}")
    return found


def _stubs(deck, count):
    """Each cell's coupling capacitor and common-gate device with the index of the terminal on its tap."""
    found = {}
    for line in deck.devices("cap_cmim"):
        for index, node in enumerate(line.nodes):
            match = re.fullmatch(r"xu(\d+)_G", node_net(node))
            if match:
                found.setdefault(("gate stub", int(match[1])), []).append((line, index))
    for line in deck.devices("sg13_lv_nmos"):
        for index in (0, 2):
            match = re.fullmatch(r"xu(\d+)_D", node_net(line.nodes[index]))
            if match:
                found.setdefault(("drain stub", int(match[1])), []).append((line, index))
    for kind in ("gate stub", "drain stub"):
        for cell in range(1, count + 1):
            if len(found.get((kind, cell), [])) != 1:
                raise WiringError(f"cell {cell}: {len(found.get((kind, cell), []))} devices on the {kind}'s tap, "
                                  f"where the bench needs one")
    return {key: value[0] for key, value in found.items()}


def _bypass(deck, damper):
    """The damper's VDD terminal, and the bypass capacitor with its two terminals, (line, index)."""
    ends = [index for index, node in enumerate(damper.nodes[:2]) if node_net(node) == "VDD"]
    if len(ends) != 1:
        raise WiringError(f"{damper.name}: a damper with {len(ends)} terminals on VDD")
    inner = node_net(damper.nodes[1 - ends[0]])
    capacitors = [line for line in deck.devices("cap_cmim") if inner in map(node_net, line.nodes)]
    if len(capacitors) != 1:
        raise WiringError(f"{damper.name}: {len(capacitors)} capacitors on its node {inner}, where a gain cell's "
                          f"damper meets one bypass capacitor")
    capacitor = capacitors[0]
    top = [node_net(node) for node in capacitor.nodes].index(inner)
    if node_net(capacitor.nodes[1 - top]) != "VSS":
        raise WiringError(f"{capacitor.name}: the bypass capacitor does not return to VSS")
    return (damper, ends[0]), (capacitor, top), (capacitor, 1 - top)


def _gain_dampers(deck, amplifier):
    """Every rppd of a gain cell's size with a terminal on VDD, whose other node meets one capacitor to VSS."""
    sizes = {(gain.damper.width, gain.damper.length) for gain in amplifier.gain_cells()}
    found = []
    for line in deck.devices("rppd"):
        values = dict(word.split("=", 1) for word in line.rest.split() if "=" in word)
        size = (_si(values.get("w", "0")) * 1e6, _si(values.get("l", "0")) * 1e6)
        if "VDD" in map(node_net, line.nodes[:2]) and any(abs(size[0] - w) < 1e-6 and abs(size[1] - l) < 1e-6
                                                         for w, l in sizes):
            found.append(line)
    if len(found) != len(amplifier.cells):
        raise WiringError(f"{len(found)} gain-cell dampers on VDD for {len(amplifier.cells)} cells")
    return found


def _termination(deck, line_net, supply):
    found = [line for line in deck.devices("rppd") if line_net in map(node_net, line.nodes[:2])
             and supply in map(node_net, line.nodes[:2])]
    if len(found) != 1:
        raise WiringError(f"{len(found)} terminations between {line_net} and {supply}, where the bench needs one")
    line = found[0]
    return line, [node_net(node) for node in line.nodes[:2]].index(supply)


def check_joints(deck, amplifier, lengths):
    """Hold each spiral's lj to the partial inductance of the plan's wiring on its segment, so that a plan
    of another layout is never spliced into the netlist."""
    for (cell, segment), line in _spirals(deck, amplifier).items():
        match = LJ.search(line.rest)
        found = _si(match[1]) if match else 0.0
        width = getattr(amplifier.cells[cell - 1], segment).spiral.width
        length = lengths[cell - 1][segment]
        wanted = inductance.bar_self(length, width, inductance.THICKNESS["TopMetal2"]) if length > 0 else 0.0
        if abs(found - wanted) > 1e-3 * wanted + 1e-15:
            raise WiringError(f"{line.name}: lj {found:.4g} H where the plan's {length:.2f} um of {segment} wiring "
                              f"give {wanted:.4g} H; the netlist and the layout are of other designs")


def _splice_stubs(deck, amplifier, drawn, network, resistive, capacitive):
    """Put each cell's stubs in series at the devices on their taps."""
    for (kind, cell), (line, index) in _stubs(deck, len(amplifier.cells)).items():
        old, new = deck.cut(line, index)
        network.chain(drawn.chains[kind, cell], old, new, resistive, capacitive, f"cell {cell} {kind}")


def _splice_loop(deck, drawn, network, cell, damper, resistive, capacitive, supply_node):
    """Put a gain cell's bypass loop in series: its VDD run at the damper, the damper's node at the bypass
    capacitor's top plate and its VSS run at the bottom plate. supply_node gives the node that a VSS or
    VDD terminal stands for."""
    (vdd_line, vdd_index), (top_line, top_index), (vss_line, vss_index) = _bypass(deck, damper)
    old, new = deck.cut(vdd_line, vdd_index)
    network.chain(drawn.chains["loop vdd", cell], supply_node(old), new, resistive, capacitive, f"cell {cell} loop")
    old, new = deck.cut(top_line, top_index)
    network.chain(drawn.chains["loop bypass", cell], old, new, resistive, capacitive, f"cell {cell} loop")
    old, new = deck.cut(vss_line, vss_index)
    network.chain(drawn.chains["loop vss", cell], new, supply_node(old), resistive, capacitive, f"cell {cell} loop")


def lumped_bench(text, amplifier, lumped, name=None):
    """A bench copy of a netlist with fixed inductances at the stubs, at each gain cell's damper for its
    bypass loop and rail, and at the drain termination's VDD end, and nothing else changed."""
    deck = Deck(text, name or amplifier.name)
    network = Network("lw")
    for (kind, cell), (line, index) in _stubs(deck, len(amplifier.cells)).items():
        old, new = deck.cut(line, index)
        network.add(old, new, henry=lumped.stubs[cell - 1][kind.split()[0]])
    for damper in _gain_dampers(deck, amplifier):
        old, new = deck.cut(damper, [node_net(node) for node in damper.nodes[:2]].index("VDD"))
        network.add(old, new, henry=lumped.loop)
    line, index = _termination(deck, "dstart", "VDD")
    old, new = deck.cut(line, index)
    network.add(old, new, henry=lumped.termination)
    deck.extra, inductors, couplings = network.lines()
    return deck.text(), {"inductors": inductors, "couplings": couplings}


# The post-layout bench: the extracted netlist with the drawn wiring

# A node of Magic's wiring lies on a drawn piece when it is this far (um) outside the piece's half width,
# and not within the piece's width or END_ZONE (um) of a free end
ON_PIECE = 0.5
END_ZONE = 1.0

# ngspice's KLU solver runs the coupled inductors in half the time of its default, to the fifth digit
SOLVER = ".options klu"


def read_side(path, text):
    """Magic's wiring beside an extracted netlist, checked to belong to that netlist's text."""
    import hashlib

    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file; wittaper pex writes it beside the extracted netlist") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WiringError(f"{path}: not Magic's wiring of an extracted netlist ({error})") from None
    if not isinstance(data, dict) or not {"netlist_sha256", "nodes", "resistors"} <= set(data):
        raise WiringError(f"{path}: not Magic's wiring of an extracted netlist (needs netlist_sha256, nodes and "
                          f"resistors)")
    if data["netlist_sha256"] != hashlib.sha256(text.encode()).hexdigest():
        raise WiringError(f"{path}: belongs to another extraction than the netlist beside it; run wittaper pex")
    try:
        nodes = {name: (float(x), float(y)) for name, (x, y) in data["nodes"].items()}
        resistors = [(str(one), str(two), float(ohms)) for one, two, ohms in data["resistors"]]
    except (TypeError, ValueError, AttributeError):
        raise WiringError(f"{path}: a node or resistor that is not (name, x, y) or (node, node, ohm)") from None
    return nodes, resistors


def free_ends(pieces, pins):
    """(piece, end) of every piece end that meets no other piece of its net and no pin."""
    found = set()
    for index, piece in enumerate(pieces):
        for end, point in ((0, piece.start), (1, piece.end)):
            others = any(other.net == piece.net and other.reach(point) <= other.width / 2 + REACH
                         for number, other in enumerate(pieces) if number != index)
            pinned = any(net == piece.net and math.dist(at, point) <= piece.width / 2 + REACH for net, at in pins)
            if not others and not pinned:
                found.add((index, end))
    return found


def inside(pieces, ends, net, point):
    """Whether a point lies on a drawn piece of a net, outside the last stretch of its free ends. A piece
    ends freely where a stack of cuts leads down into a cell, and Magic's nodes on that stack lie under
    the piece's end, so that stretch stays the cell's own."""
    for index, piece in enumerate(pieces):
        if piece.net != net or piece.reach(point) > piece.width / 2 + ON_PIECE:
            continue
        along, _ = piece.along(point)
        zone = max(piece.width, END_ZONE) + ON_PIECE
        if not ((index, 0) in ends and along < zone or (index, 1) in ends and along > piece.length - zone):
            return True
    return False


def meeting_point(pieces, ends, net, inner, outer, samples=32):
    """Where a resistor of Magic's from a node on the pieces to one off them meets the pieces: the point
    nearest its outer node, outside the last stretch of free ends, of a piece that holds the outer node
    (at a free end), or else of a piece that holds its inner node or most of its straight run."""
    best = None
    holders = [piece for piece in pieces if piece.net == net and piece.reach(outer) <= piece.width / 2 + ON_PIECE]
    for index, piece in enumerate(pieces):
        if piece.net != net or holders and piece not in holders:
            continue
        reach = piece.width / 2 + ON_PIECE
        run = [(inner[0] + (outer[0] - inner[0]) * step / samples, inner[1] + (outer[1] - inner[1]) * step / samples)
               for step in range(samples + 1)]
        if not holders and piece.reach(inner) > reach and 2 * sum(piece.reach(point) <= reach for point in run) < len(run):
            continue
        zone = max(piece.width, END_ZONE) + ON_PIECE
        low = zone if (index, 0) in ends else 0.0
        high = piece.length - zone if (index, 1) in ends else piece.length
        if low > high:
            low = high = piece.length / 2
        spot = piece.at(min(max(piece.along(outer)[0], low), high))
        if best is None or math.dist(spot, outer) < math.dist(best, outer):
            best = spot
    if best is None:
        raise WiringError(f"a resistor of Magic's from ({inner[0]:.2f}, {inner[1]:.2f}) um leaves the {net} pieces "
                          f"from none of them")
    return best


def effective_resistance(elements, pairs):
    """Resistance (ohm) between each pair of nodes of a network's elements at DC, inductors shorted."""
    nodes = sorted({node for item in elements for node in (item.one, item.two)})
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for item in elements:
        one, two = index[item.one], index[item.two]
        if one == two:
            continue
        conductance = 1.0 / max(item.ohms, 1e-9)
        laplacian[one, one] += conductance
        laplacian[two, two] += conductance
        laplacian[one, two] -= conductance
        laplacian[two, one] -= conductance
    inverse = numpy.linalg.pinv(laplacian)
    found = []
    for one, two in pairs:
        a, b = index[one], index[two]
        found.append(max(float(inverse[a, a] + inverse[b, b] - 2 * inverse[a, b]), 0.0))
    return found


def rename(deck, network, where):
    """Put the node of the network that each tap fell on in place of the tap's name, in the deck's lines
    and the network's own elements."""
    for line in deck.lines:
        line.nodes = [where.get(node, node) for node in line.nodes]
    for item in network.elements:
        item.one, item.two = where.get(item.one, item.one), where.get(item.two, item.two)


def supply_networks(deck, network, drawn, nodes, resistors, merge=MERGE):
    """Replace Magic's VSS and VDD wiring in a deck by the drawn supply pieces, and keep the rest of it,
    the cells' own wiring, reduced to the nodes that devices and the network use.

    A node of Magic's stands on a piece when it lies on the piece and Magic's wiring joins it to a pin
    through such nodes alone: position cannot tell metals apart, and a wire of another metal under a
    piece reaches the pin only off it. Magic's resistors between two such nodes are dropped. A resistor
    that leaves the pieces meets them where meeting_point says, with Magic's resistance less the pieces'
    own between its two ends, because Magic folds the cuts of a stack at a piece's end into the
    resistor that leaves it. Returns the resistance lines that stay and the counts of Magic's resistors
    dropped, leaving the pieces, and shorter than the pieces' own run."""
    from .pex import reduce_wiring

    # Drop Magic's reduced supply wiring
    deck.lines = [line for line in deck.lines if line.model or line.name[0] not in "Rr"
                  or not all(node_net(node) in SUPPLIES for node in line.nodes)]
    kept = {node for line in deck.lines for node in line.nodes if node_net(node) in SUPPLIES}
    kept |= {node for item in network.elements for node in (item.one, item.two) if node_net(node) in SUPPLIES}

    def place(node):
        if node not in nodes:
            raise WiringError(f"{node}: a node of Magic's wiring with no position")
        return nodes[node]

    # Find the nodes on the pieces that reach a pin over the pieces
    supply = [(one, two, ohms) for one, two, ohms in resistors if node_net(one) in SUPPLIES]
    for one, two, _ in supply:
        if node_net(two) != node_net(one):
            raise WiringError(f"Magic's resistor from {one} to {two} joins two nets")
    ends = free_ends(drawn.pieces, drawn.pins)
    candidates = {node for one, two, _ in supply for node in (one, two)} | kept
    over = {node for node in candidates if inside(drawn.pieces, ends, node_net(node), place(node))}
    links = {}
    for one, two, _ in supply:
        if one in over and two in over:
            links.setdefault(one, set()).add(two)
            links.setdefault(two, set()).add(one)
    on = set()
    for net, point in drawn.pins:
        near = [node for node in over if node_net(node) == net]
        if not near:
            raise WiringError(f"no node of Magic's {net} wiring lies on a drawn {net} piece")
        todo = [min(near, key=lambda node: math.dist(place(node), point))]
        on.add(todo[0])
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in on:
                    on.add(other)
                    todo.append(other)

    # Sort Magic's supply wiring: on the pieces, off them, and leaving them
    local, crossings, dropped = [], [], 0
    for one, two, ohms in supply:
        if one in on and two in on:
            dropped += 1
        elif one not in on and two not in on:
            local.append((one, two, ohms))
        else:
            crossings.append((one, two, ohms) if one in on else (two, one, ohms))

    # Meet each resistor that leaves the pieces at their point nearest its outer node, less the pieces' own
    # resistance from its inner node to there
    taps = {node: place(node) for node in kept & on}
    edges = {f"{node_net(inner)}.e{number}": meeting_point(drawn.pieces, ends, node_net(inner), place(inner),
                                                           place(outer))
             for number, (inner, outer, _) in enumerate(crossings)}
    scratch = Network("scratch", network.stack)
    inner_taps = {f"{inner}.i{number}": (node_net(inner), place(inner)) for number, (inner, _, _) in enumerate(crossings)}
    where, _ = scratch.mesh(drawn.pieces, [(name, net, point) for name, (net, point) in inner_taps.items()]
                            + [(edge, node_net(edge), point) for edge, point in edges.items()]
                            + [(net, net, point) for net, point in drawn.pins],
                            [net for net, _ in drawn.pins], resistive=True, merge=merge, reach=ON_PIECE)
    carried = effective_resistance(scratch.elements, [(where[f"{inner}.i{number}"], where[edge])
                                                      for number, ((inner, _, _), edge) in enumerate(zip(crossings, edges))])
    short = 0
    for (inner, outer, ohms), edge, own in zip(crossings, edges, carried):
        taps[edge] = edges[edge]
        short += own > 1.05 * ohms + 0.05
        local.append((edge, outer, max(ohms - own, 1e-6)))

    # Check that every cell's own wiring meets a piece
    reduced = reduce_wiring(local, kept | set(taps))
    links = {}
    for one, two, _ in reduced:
        links.setdefault(one, set()).add(two)
        links.setdefault(two, set()).add(one)
    for node in sorted(kept - set(taps)):
        seen, todo = {node}, [node]
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        if not seen & set(taps) and node not in [net for net, _ in drawn.pins]:
            x, y = place(node)
            raise WiringError(f"{node} at ({x:.2f}, {y:.2f}) um reaches no drawn {node_net(node)} piece; "
                              f"the wiring misses the wire that feeds it")

    # Build the supply networks, and name each tap by the node it fell on
    pins = [(net, net, point) for net, point in drawn.pins]
    where, _ = network.mesh(drawn.pieces, [(node, node_net(node), point) for node, point in sorted(taps.items())] + pins,
                            [net for net, _ in drawn.pins], resistive=True, merge=merge, reach=ON_PIECE)
    rename(deck, network, where)
    reduced = [(where.get(one, one), where.get(two, two), ohms) for one, two, ohms in reduced]
    lines = [f"Rloc{index} {one} {two} {ohms:.6g}" for index, (one, two, ohms) in enumerate(reduced) if one != two]
    return lines, {"replaced_resistors": dropped, "crossing_resistors": len(crossings), "longer_than_magic": short}


PARTS = ("stubs", "loops", "supplies", "mutual")


def extracted_bench(text, side_path, drawn, amplifier, lengths, name=None, merge=MERGE, parts=PARTS):
    """The post-layout bench: the extracted amplifier with its stubs and bypass loops in series at their
    terminals, and its VSS and VDD networks drawn, every inductance with its mutual terms. The lines'
    joints and leads stay in each spiral's lj. parts leaves some of the wiring out, for a study of
    each one's share: the stubs, the loops, the supplies (whose wiring then stays Magic's) and the
    mutual terms. Returns the text and its counts."""
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        raise WiringError(f"no part {', '.join(unknown)} of the bench (there are {', '.join(PARTS)})")
    deck = Deck(text, name or amplifier.name)
    nodes, resistors = read_side(side_path, text)
    network = Network("lw")
    check_joints(deck, amplifier, lengths)

    # Put the lines, stubs and loops in series
    if "stubs" in parts:
        _splice_stubs(deck, amplifier, drawn, network, False, False)
    cells = {}
    for damper in _gain_dampers(deck, amplifier) if "loops" in parts else ():
        node = next(node for node in damper.nodes[:2] if node_net(node) == "VDD")
        if node not in nodes:
            raise WiringError(f"{damper.name}: its VDD node {node} has no position in Magic's wiring")
        place = nodes[node]
        cell = drawn.cell_at(place)
        if cell is None or cell in cells:
            raise WiringError(f"{damper.name} at ({place[0]:.2f}, {place[1]:.2f}) um lies in "
                              f"{'no gain cell' if cell is None else f'cell {cell} with ' + cells[cell].name}")
        cells[cell] = damper
    for cell, damper in sorted(cells.items()):
        _splice_loop(deck, drawn, network, cell, damper, False, False, lambda node: node)

    # Draw the supplies
    local, counts = supply_networks(deck, network, drawn, nodes, resistors, merge) if "supplies" in parts else ([], {})
    lines, inductors, couplings = network.lines(mutual="mutual" in parts)
    deck.extra = local + lines
    return deck.text() + SOLVER + "\n", {"inductors": inductors, "couplings": couplings,
                                         "local_resistors": len(local), **counts}


def post_layout_bench(amplifier, extracted, parts=PARTS):
    """The post-layout bench of an amplifier's extracted netlist, with the wiring of the plan of its
    description, and its counts."""
    from . import amplifier_layout, bias
    from .pex import wiring_path

    extracted = Path(extracted)
    if not extracted.is_file():
        raise WiringError(f"{extracted}: no such file; wittaper pex writes the extracted amplifier")
    planned = amplifier_layout.plan(amplifier, bias.subcircuit(amplifier.bias), bias.NAME, cache={})
    drawn = from_plan(planned)
    return extracted_bench(extracted.read_text(), wiring_path(extracted), drawn, amplifier, planned.lengths(),
                           parts=parts)


def dc_resistance(text, pairs, name):
    """Resistance (ohm) between each pair of nodes of a netlist's subcircuit at DC, through its resistors
    and its wire inductors, which are shorts there; devices are left out."""
    deck = Deck(text, name)
    elements = [Element(line.nodes[0], line.nodes[1], ohms=_si(line.rest)) for line in deck.lines
                if not line.model and line.name[0] in "Rr"]
    elements += [Element(*line.split()[1:3], ohms=1e-9) for line in deck.extra if line[:1] in "Ll"]
    missing = sorted({node for pair in pairs for node in pair} - {node for item in elements for node in (item.one, item.two)})
    if missing:
        raise WiringError(f"no resistor meets {', '.join(missing)}")
    return effective_resistance(elements, pairs)


# The schematic with the drawn wiring, for the search's screen

SUBSTRATE = {"sg13_lv_nmos": 3, "sg13_lv_pmos": 3, "rppd": 2, "rhigh": 2, "inductor2": 2}


def attachment(name, net):
    """Where a device of the flattened schematic meets the supply networks, by its path."""
    match = re.match(r"^Xxu(\d+)_", name)
    if match:
        return ("cell", int(match[1]), net)
    if name.startswith("Xxbias_"):
        return ("bias", net)
    if name == "XRgate" and net == "VSS":
        return ("gate termination", "VSS")
    if name == "XRdrain" and net == "VDD":
        return ("drain termination", "VDD")
    if re.match(r"^X(Cdirect\d+|Cdamped\d+|Rdamp)$", name):
        return ("decoupling", net)
    raise WiringError(f"{name}: no place where it meets {net} in the drawn wiring")


def tap_name(key):
    return "_".join([key[-1], *(str(part).replace(" ", "_") for part in key[:-1])])


def schematic_bench(text, drawn, amplifier, lengths, name=None, capacitive=True, parts=PARTS):
    """A schematic netlist with the drawn wiring as the post-layout bench adds it, each piece also with its
    resistance, and with its capacitance to the substrate where capacitive, since no extraction gives
    them. parts leaves some of the wiring out, as for extracted_bench."""
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        raise WiringError(f"no part {', '.join(unknown)} of the bench (there are {', '.join(PARTS)})")
    name = name or amplifier.name
    deck = Deck(flatten(text, name), name)
    network = Network("lw")
    check_joints(deck, amplifier, lengths)
    used = {}

    def meet(line_name, net):
        key = attachment(line_name, net)
        if key not in drawn.attachments:
            raise WiringError(f"{line_name}: the drawn wiring has no {' '.join(map(str, key))} node")
        used[tap_name(key)] = drawn.attachments[key]
        return tap_name(key)

    # Put the lines, stubs and loops in series
    supplies = "supplies" in parts
    if "stubs" in parts:
        _splice_stubs(deck, amplifier, drawn, network, True, capacitive)
    for line in _gain_dampers(deck, amplifier) if "loops" in parts else ():
        cell = int(re.match(r"^Xxu(\d+)_", line.name)[1])
        _splice_loop(deck, drawn, network, cell, line, True, capacitive,
                     lambda node, device=line.name: meet(device, node) if supplies else node)

    # Move every other supply terminal to where its device meets the networks
    for line in deck.devices() if supplies else ():
        for index, node in enumerate(line.nodes):
            if node in SUPPLIES and not (node == "VSS" and SUBSTRATE.get(line.model) == index):
                line.nodes[index] = meet(line.name, node)
    if not supplies:
        lines, inductors, couplings = network.lines(mutual="mutual" in parts)
        deck.extra = lines
        return deck.text() + SOLVER + "\n", {"inductors": inductors, "couplings": couplings}

    # Draw the supplies
    taps = [(label, net, point) for label, (net, point) in sorted(used.items())]
    pins = [(net, net, point) for net, point in drawn.pins]
    where, _ = network.mesh(drawn.pieces, taps + pins, [net for net, _ in drawn.pins], resistive=True,
                            capacitive=capacitive)
    rename(deck, network, where)
    lines, inductors, couplings = network.lines(mutual="mutual" in parts)
    deck.extra = lines
    return deck.text() + SOLVER + "\n", {"inductors": inductors, "couplings": couplings}
