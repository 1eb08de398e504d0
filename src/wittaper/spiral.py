# Spiral inductor layout

import math
from dataclasses import dataclass

from . import kit
from .description import SPIRAL_DIAMETER, Spiral
from .draw import GRID, VIAS, Canvas, new_layout, snap, snap_up, units

ROOT2 = math.sqrt(2.0)
TV2_SIZE, TV2_SPACE, TV2_ENCLOSURE, _ = VIAS["TopVia2"]
TM1_SPACE = kit.TM1_b
MARGIN = 10.0
LEAD_OUTSIDE = 4.0


@dataclass(frozen=True)
class Geometry:
    """Derived sizes of one spiral, in grid units unless named otherwise."""

    turns: int
    width: int
    spacing: int
    inner: int          # half of the deck's diameter: inner half-size of the innermost ring
    pitch: int
    end: int            # half-gap to the ring ends that carry TopVia2 pads
    pad: int            # length of each TopVia2 pad along the ring
    lead_gap: int       # half-gap between the two leads
    outer: int          # outer half-size of the outermost ring
    marking: int        # half-size of the IND marking

    def ring_inner(self, ring):
        return self.inner + ring * self.pitch

    def crossover_side(self, ring):
        """Side (+1 top, -1 bottom) of the crossover between ring and ring + 1."""
        return 1 if ring % 2 == 0 else -1


def diagonal(half):
    """Intercept Q of the diagonal edges |x| + |y| = Q of an octagon of half-size half (grid units)."""
    return round(half * ROOT2)


def geometry(spiral, margin=MARGIN):
    """Check that a spiral can be drawn and return its sizes; margin is the IND marking's clearance (um)."""
    width = units(spiral.width)
    spacing = units(spiral.spacing)
    pitch = width + spacing
    inner = units(spiral.diameter / 2)

    # Ring ends sit clear of the jog by one and a half spacings, measured square to the jog
    end = math.ceil(1.5 * spacing * ROOT2 - pitch / 2 + width * (0.5 + 1 / ROOT2))
    end = max(end, math.ceil(pitch / 2 + units(TM1_SPACE)))
    pad = width
    if spiral.turns > 2:
        lead_gap = end + pad + units(TM1_SPACE) + spacing
    else:
        lead_gap = max(math.ceil(0.75 * spacing), units(TM1_SPACE))
    outer = inner + (spiral.turns - 1) * pitch + width
    marking = outer + units(margin)
    shape = Geometry(spiral.turns, width, spacing, inner, pitch, end, pad, lead_gap, outer, marking)

    # Keep cuts on the flats
    need = lead_gap + width
    if spiral.turns > 1:
        need = max(need, end + pad)
    if diagonal(inner) - inner < need:
        least = smallest_half(need) * 2 * GRID
        raise ValueError(f"diameter {spiral.diameter:g} um is too small for {spiral.turns} turns of "
                         f"{spiral.width:g} um at {spiral.spacing:g} um; the crossovers and leads need "
                         f"at least {least:.3f} um")
    return shape


def smallest_half(need):
    """Smallest half-size, in grid units, whose octagon has flats of half-length need or more."""
    half = math.floor(need / (ROOT2 - 1)) - 2
    while diagonal(half) - half < need:
        half += 1
    return half


def least_diameter(turns, width, spacing):
    """Smallest diameter (um) at which a spiral can be drawn and that the description allows."""
    trial = Spiral(turns, width, spacing, 1000.0)
    shape = geometry(trial)
    need = shape.lead_gap + shape.width
    if turns > 1:
        need = max(need, shape.end + shape.pad)
    return max(SPIRAL_DIAMETER[0], snap_up(smallest_half(need) * 2 * GRID))


def outlines(shape):
    """(half-size, diagonal intercept) of the inner and outer edge of every ring, innermost first.

    Each diagonal intercept steps from the one below it by the rounded-up grid count, so the
    width and space on the diagonals never fall below the drawn values."""
    width_step = math.ceil(shape.width * ROOT2)
    space_step = math.ceil(shape.spacing * ROOT2)
    edges = []
    q = diagonal(shape.inner)
    for ring in range(shape.turns):
        inner = shape.ring_inner(ring)
        if ring > 0:
            q = edges[-1][1][1] + space_step
        edges.append(((inner, q), (inner + shape.width, q + width_step)))
    return edges


def octagon(db, half, q=None):
    q = diagonal(half) if q is None else q
    points = [(half, q - half), (q - half, half), (half - q, half), (-half, q - half),
              (-half, half - q), (half - q, -half), (q - half, -half), (half, half - q)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def box(db, x1, y1, x2, y2):
    return db.Polygon(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def band(db, slope, centre, half_height, x1, x2, y1, y2):
    """45-degree band y = slope * x + centre +- half_height, clipped to a box (grid units)."""
    points = []
    for x in (x1, x2):
        points.append((x, slope * x + centre - half_height))
    for x in (x2, x1):
        points.append((x, slope * x + centre + half_height))
    shape = db.Region(db.Polygon([db.Point(x, y) for x, y in points]))
    return shape & db.Region(db.Box(x1, min(y1, y2), x2, max(y1, y2)))


def via_array(db, x1, y1, x2, y2):
    """TopVia2 cuts filling a box with their enclosure (grid units)."""
    size, space, enclosure = units(TV2_SIZE), units(TV2_SPACE), units(TV2_ENCLOSURE)
    pitch = size + space
    columns = max(0, (x2 - x1 - 2 * enclosure + space) // pitch)
    rows = max(0, (y2 - y1 - 2 * enclosure + space) // pitch)
    if columns == 0 or rows == 0:
        raise ValueError("a TopVia2 pad is too small for one cut")
    left = x1 + (x2 - x1 - (columns * pitch - space)) // 2
    bottom = y1 + (y2 - y1 - (rows * pitch - space)) // 2
    cuts = db.Region()
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            cuts.insert(db.Box(x, y, x + size, y + size))
    return cuts


def shapes(spiral):
    """Regions of one spiral in grid units, keyed by layer name, and its two lead boxes."""
    import klayout.db as db

    shape = geometry(spiral)
    width, pitch, end, pad = shape.width, shape.pitch, shape.end, shape.pad
    half_band = math.ceil(width * ROOT2 / 2)
    edges = outlines(shape)

    # Run each 45-degree band on until its edges meet the ring edges, so that no neck is left
    reach = pitch // 2 - width // 2 + half_band
    metal2 = db.Region()
    metal1 = db.Region()
    vias = db.Region()

    # Draw rings with their gaps
    for ring in range(shape.turns):
        inner = shape.ring_inner(ring)
        (inner_half, inner_q), (outer_half, outer_q) = edges[ring]
        body = db.Region(octagon(db, outer_half, outer_q)) - db.Region(octagon(db, inner_half, inner_q))
        big = shape.marking * 2
        if ring == 0:
            body -= db.Region(box(db, -shape.lead_gap, 0, shape.lead_gap, -big))
        if ring + 1 < shape.turns:
            side = shape.crossover_side(ring)
            body -= db.Region(box(db, -pitch // 2, 0, end, side * big))
        if ring > 0:
            side = shape.crossover_side(ring - 1)
            body -= db.Region(box(db, -end, 0, pitch // 2, side * big))
        metal2 += body

    # Draw each crossover as a TopMetal2 jog from the inner left end to the outer right end, and a
    # TopMetal1 bridge with TopVia2 pads from the outer left end to the inner right end
    for ring in range(shape.turns - 1):
        side = shape.crossover_side(ring)
        low = shape.ring_inner(ring)
        mid = side * (low + width // 2 + pitch // 2)
        y_inner = side * low
        y_outer = side * (low + pitch + width)
        metal2 += band(db, side, mid, half_band, -reach, reach, y_inner, y_outer)

        outer_band = (side * (low + pitch), side * (low + pitch + width))
        inner_band = (side * low, side * (low + width))
        metal1 += db.Region(box(db, -end - pad, outer_band[0], -pitch // 2, outer_band[1]))
        metal1 += band(db, -side, mid, half_band, -reach, reach, y_inner, y_outer)
        metal1 += db.Region(box(db, pitch // 2, inner_band[0], end + pad, inner_band[1]))
        vias += via_array(db, -end - pad, min(outer_band), -end, max(outer_band))
        vias += via_array(db, end, min(inner_band), end + pad, max(inner_band))

    # Leads from the innermost ring down through the marking's lower edge
    bottom = -shape.marking - units(LEAD_OUTSIDE)
    top = -shape.inner
    ring_band = (-shape.inner - width, -shape.inner)
    leads = {
        "LA": (-shape.lead_gap - width, bottom, -shape.lead_gap, top),
        "LB": (shape.lead_gap, bottom, shape.lead_gap + width, top),
    }
    for x1, y1, x2, y2 in leads.values():
        metal1 += db.Region(db.Box(x1, y1, x2, y2))
        vias += via_array(db, x1, ring_band[0], x2, ring_band[1])
    metal1.merge()
    metal2.merge()
    return shape, {"TopMetal2": metal2, "TopMetal1": metal1, "TopVia2": vias}, leads


def draw(canvas, spiral):
    """Draw one spiral with its marking, pins and texts into a canvas; return its lead boxes in um."""
    import klayout.db as db

    # Draw the metal
    shape, regions, leads = shapes(spiral)
    scale = db.ICplxTrans(GRID / canvas.layout.dbu)
    for name, region in regions.items():
        canvas.cell.shapes(canvas.layer(name)).insert(region.transformed(scale))

    # Mark the device for LVS
    marking = db.Region(octagon(db, shape.marking)).transformed(scale)
    layers = [("IND", "drawing"), ("PWell", "block")] + [(name, "nofill") for name in kit.NOFILL_LAYERS]
    # Leave GatPoly nofill out of markings wider than 400 um, where the kit's rule GFil.i refuses it
    if 2 * shape.marking * GRID > kit.GFil_i:
        layers.remove(("GatPoly", "nofill"))
    for name, purpose in layers:
        canvas.cell.shapes(canvas.layer(name, purpose)).insert(marking)
    text = db.Text("inductor2", db.Trans(0, 0))
    canvas.cell.shapes(canvas.layer("TEXT")).insert(text)

    # Add lead pins and labels
    edge = -shape.marking
    placed = {}
    for name, (x1, y1, x2, y2) in leads.items():
        pin = db.Box(x1, edge - units(1.0), x2, edge + units(1.0)).transformed(scale)
        canvas.cell.shapes(canvas.layer("IND", "pin")).insert(pin)
        label = db.Text(name, db.Trans(round((x1 + x2) / 2 * GRID / canvas.layout.dbu),
                                       round((edge + units(0.5)) * GRID / canvas.layout.dbu)))
        canvas.cell.shapes(canvas.layer("IND", "text")).insert(label)
        placed[name] = (x1 * GRID, y1 * GRID, x2 * GRID, y2 * GRID)
    return shape, placed


def test_cell(layout, name, spiral):
    """A stand-alone spiral cell with ports LA, LB and VSS."""
    canvas = Canvas(layout, name)
    shape, leads = draw(canvas, spiral)

    # Label the leads outside the marking
    for net, (x1, y1, x2, y2) in leads.items():
        canvas.pin("TopMetal1", net, x1, y1, x2, y1 + 2.0)

    # Tie the substrate below the marking
    y = min(box[1] for box in leads.values()) - 3.0
    half = shape.marking * GRID * 0.4
    canvas.rect("Activ", -half, y - 0.78, half, y)
    canvas.rect("pSD", -half - 0.03, y - 0.81, half + 0.03, y + 0.03)
    canvas.rect("Substrate", -half, y - 0.78, half, y)
    canvas.cuts("Cont", -half, y - 0.78, half, y)
    canvas.pin("Metal1", "VSS", -half, y - 0.78, half, y)
    return canvas


def write_cell(cell, path):
    """Write one stand-alone spiral cell to a GDS file."""
    layout = new_layout()
    test_cell(layout, cell.name, cell.spiral)
    layout.write(str(path))


def deck_values(spiral):
    """w, s, d and nr_r as the kit's LVS deck reads them from the drawn spiral, in um."""
    shape = geometry(spiral)
    outer_flats = 2 * shape.outer * GRID
    diameter = outer_flats - 2 * (spiral.turns - 1) * spiral.spacing - 2 * spiral.turns * spiral.width

    # One ring has no ring-to-ring space, so the deck reads the gap between the leads' ring ends
    space = spiral.spacing if spiral.turns > 1 else 2 * shape.lead_gap * GRID
    return {"w": spiral.width, "s": snap(space), "d": snap(diameter), "nr_r": spiral.turns}


@dataclass(frozen=True)
class Segment:
    """One straight piece of the drawn current path, in um."""

    start: tuple
    end: tuple
    width: float
    layer: str

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])


def path(spiral, margin=MARGIN):
    """Centre line of the current path from LA to LB, as straight segments in drawing order.

    It follows the drawn geometry: rings on TopMetal2, jogs on TopMetal2, bridges and leads on
    TopMetal1. The leads run from the marking's lower edge to the innermost ring's centre line."""
    shape = geometry(spiral, margin)
    w = spiral.width
    pitch = shape.pitch * GRID
    end = shape.end * GRID
    lead = (shape.lead_gap * GRID) + w / 2
    bottom = -shape.marking * GRID

    def centre(ring):
        return shape.ring_inner(ring) * GRID + w / 2

    def half(ring, side_x, going_up, x_from, x_to):
        """Points of one ring half from x_from on its start flat to x_to on its end flat."""
        h = centre(ring)
        c = h * ROOT2 - h
        y0 = -h if going_up else h
        y1 = -y0
        return [(x_from, y0), (side_x * c, y0), (side_x * h, math.copysign(c, y0)),
                (side_x * h, math.copysign(c, y1)), (side_x * c, y1), (x_to, y1)]

    # Start on the LA lead
    points = [((-lead, bottom), "TopMetal1"), ((-lead, -centre(0)), "TopMetal1")]

    def extend(new, layer):
        for point in new:
            if abs(point[0] - points[-1][0][0]) > 1e-9 or abs(point[1] - points[-1][0][1]) > 1e-9:
                points.append((point, layer))

    # Walk outward: ring 0 left half up, ring 1 right half down, and so on
    n = spiral.turns
    x_start = -lead
    for ring in range(n):
        left = ring % 2 == 0
        side_x = -1 if left else 1
        going_up = left
        last = ring == n - 1
        if last:
            # The outermost ring runs on round its closed side and turns inward
            h = centre(ring)
            c = h * ROOT2 - h
            first = half(ring, side_x, going_up, x_start, 0.0)[:-1]
            extend(first, "TopMetal2")
            y_turn = h if going_up else -h
            second = half(ring, -side_x, not going_up, side_x * c, 0.0)
            second[0] = (side_x * c, y_turn)
            if n == 1:
                extend(second[:-1] + [(lead, second[-1][1])], "TopMetal2")
            else:
                extend(second[:-1], "TopMetal2")
            break
        crossover = shape.crossover_side(ring)
        y_end = crossover * centre(ring)
        extend(half(ring, side_x, going_up, x_start, -pitch / 2 if left else end), "TopMetal2")
        if left:
            # Jog to the next ring
            extend([(pitch / 2, crossover * centre(ring + 1))], "TopMetal2")
            x_start = pitch / 2
        else:
            # Bridge to the next ring
            extend([(pitch / 2, y_end), (-pitch / 2, crossover * centre(ring + 1)),
                     (-end, crossover * centre(ring + 1))], "TopMetal1")
            x_start = -end

    # Walk inward on unused halves
    for ring in range(n - 2, -1, -1):
        crossover = shape.crossover_side(ring)
        left_used = ring % 2 == 0
        y_outer = crossover * centre(ring + 1)
        y_inner = crossover * centre(ring)
        if left_used:
            # Bridge to the right half
            extend([(-end, y_outer)], "TopMetal2")
            extend([(-pitch / 2, y_outer), (pitch / 2, y_inner), (end, y_inner)], "TopMetal1")
            side_x, going_up, x_from = 1, crossover < 0, end
        else:
            # Jog to the left half
            extend([(pitch / 2, y_outer), (-pitch / 2, y_inner)], "TopMetal2")
            side_x, going_up, x_from = -1, crossover < 0, -pitch / 2
        target = lead if ring == 0 else None
        points_half = half(ring, side_x, going_up, x_from, 0.0)
        if target is not None:
            points_half[-1] = (target, points_half[-1][1])
            extend(points_half, "TopMetal2")
        else:
            extend(points_half[:-1], "TopMetal2")
    extend([(lead, bottom)], "TopMetal1")

    # Split the path into segments
    segments = []
    for (start, _), (stop, layer) in zip(points, points[1:]):
        segments.append(Segment(start, stop, w, layer))
    return segments
