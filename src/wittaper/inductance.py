# Spiral electrical model

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import description, invariants
from . import spiral as drawing
from .description import DescriptionError, Spiral

MU0 = 4e-7 * math.pi
TURNS_EXPONENT = 2
INVARIANTS = invariants.FILE

# Current-sheet coefficients of the octagon (Mohan et al. 1999)
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# Kit facts, typical corner (um, ohm per square, ohm per cut)
THICKNESS = {"TopMetal2": 3.0, "TopMetal1": 2.0}
SHEET = {"TopMetal2": 0.011, "TopMetal1": 0.018}
TOPVIA2_CUT = 1.1

# Capacitance to substrate from the kit's Magic extraction rules: plate (aF/um2) and fringe (aF/um of edge)
AREA_CAP = {"TopMetal2": 3.233, "TopMetal1": 5.649}
FRINGE_CAP = {"TopMetal2": 31.175, "TopMetal1": 37.383}

# Greenhouse's series for the log geometric mean distance of two equal strips side by side
GMD_SERIES = (1 / 12, 1 / 60, 1 / 168, 1 / 360, 1 / 660)


def diameters(spiral):
    """Inner and outer width across flats of the drawn spiral, in um."""
    shape = drawing.geometry(spiral)
    inner = 2 * shape.inner * drawing.GRID
    outer = 2 * shape.outer * drawing.GRID
    return inner, outer


def current_sheet(spiral):
    """Inductance (H) of the octagonal spiral by the current-sheet expression, without leads."""
    inner, outer = diameters(spiral)
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    shape = math.log(C2 / fill) + C3 * fill + C4 * fill ** 2
    return MU0 * spiral.turns ** TURNS_EXPONENT * average * C1 / 2 * shape


# Partial inductances of straight pieces

def bar_self(length, width, thickness):
    """Partial self inductance (H) of a straight rectangular bar, lengths in um (Grover)."""
    total = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / total) + 0.50049 + total / (3 * length))


def _parallel_term(offset, distance):
    if distance == 0.0:
        return 0.0 if offset == 0.0 else abs(offset) * math.log(abs(offset)) - abs(offset)
    return offset * math.asinh(offset / distance) - math.hypot(offset, distance)


def parallel_mutual(a1, a2, b1, b2, distance):
    """Mutual inductance (H) of two parallel filaments spanning [a1, a2] and [b1, b2] along one axis, um."""
    if distance == 0.0 and min(a2, b2) - max(a1, b1) > 1e-9:
        raise ValueError("collinear filaments overlap")
    total = (_parallel_term(a2 - b1, distance) + _parallel_term(a1 - b2, distance)
             - _parallel_term(a1 - b1, distance) - _parallel_term(a2 - b2, distance))
    return MU0 / (4 * math.pi) * total * 1e-6


def _ray_integral(first, second, cosine):
    """Double integral of 1/r over two rays of the given lengths leaving one point at an angle."""
    if first < 1e-9 or second < 1e-9:
        return 0.0
    far = math.sqrt(max(first ** 2 + second ** 2 - 2 * first * second * cosine, 0.0))
    return 2 * (first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far)))


def angled_mutual(start_a, end_a, start_b, end_b):
    """Mutual inductance (H) of two coplanar filaments that are not parallel, um.

    Each filament is split into rays from the crossing point of the two lines, and the rays are
    summed with Grover's closed form for filaments that meet at a point."""
    ax, ay = end_a[0] - start_a[0], end_a[1] - start_a[1]
    bx, by = end_b[0] - start_b[0], end_b[1] - start_b[1]
    length_a, length_b = math.hypot(ax, ay), math.hypot(bx, by)
    ua = (ax / length_a, ay / length_a)
    ub = (bx / length_b, by / length_b)
    cosine = ua[0] * ub[0] + ua[1] * ub[1]
    cross = ua[0] * ub[1] - ua[1] * ub[0]
    if abs(cross) < 1e-12:
        raise ValueError("filaments are parallel")
    if abs(cosine) < 1e-12:
        return 0.0

    # Find the crossing point
    dx, dy = start_b[0] - start_a[0], start_b[1] - start_a[1]
    along_a = (dx * ub[1] - dy * ub[0]) / cross
    along_b = (dx * ua[1] - dy * ua[0]) / cross
    ends_a = (-along_a, length_a - along_a)
    ends_b = (-along_b, length_b - along_b)

    def rays(t_a, t_b):
        sign = math.copysign(1.0, t_a) * math.copysign(1.0, t_b)
        return sign * _ray_integral(abs(t_a), abs(t_b), sign * cosine)

    # Sum the four ray pairs
    total = rays(ends_a[1], ends_b[1]) - rays(ends_a[1], ends_b[0]) - rays(ends_a[0], ends_b[1]) \
        + rays(ends_a[0], ends_b[0])
    return MU0 / (4 * math.pi) * cosine * total * 1e-6


def neumann(start_a, end_a, start_b, end_b, order=16, pieces=1):
    """Mutual inductance (H) of two filaments by Gauss-Legendre quadrature of Neumann's integral, um."""
    nodes, weights = numpy.polynomial.legendre.leggauss(order)
    offsets = (numpy.arange(pieces)[:, None] + (nodes[None, :] + 1) / 2).ravel() / pieces
    scale = numpy.tile(weights, pieces) / (2 * pieces)
    a0, a1 = numpy.asarray(start_a, float), numpy.asarray(end_a, float)
    b0, b1 = numpy.asarray(start_b, float), numpy.asarray(end_b, float)
    points_a = a0 + offsets[:, None] * (a1 - a0)
    points_b = b0 + offsets[:, None] * (b1 - b0)
    distance = numpy.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=2)
    integral = scale @ (1 / distance) @ scale
    return MU0 / (4 * math.pi) * float(numpy.dot(a1 - a0, b1 - b0)) * integral * 1e-6


def log_gmd(distance, width):
    """Natural log of the geometric mean distance of two equal side-by-side strips, um."""
    ratio = (width / distance) ** 2
    return math.log(distance) - sum(term * ratio ** (index + 1) for index, term in enumerate(GMD_SERIES))


def mutual(first, second):
    """Mutual inductance (H) of two drawn segments, signed by their current directions."""
    ax, ay = first.end[0] - first.start[0], first.end[1] - first.start[1]
    bx, by = second.end[0] - second.start[0], second.end[1] - second.start[1]
    length_a, length_b = math.hypot(ax, ay), math.hypot(bx, by)
    cross = (ax * by - ay * bx) / (length_a * length_b)
    if abs(cross) > 1e-9:
        return angled_mutual(first.start, first.end, second.start, second.end)

    # Project onto the first axis
    ux, uy = ax / length_a, ay / length_a
    direction = 1.0 if ax * bx + ay * by > 0 else -1.0
    b_start = (second.start[0] - first.start[0]) * ux + (second.start[1] - first.start[1]) * uy
    b_end = (second.end[0] - first.start[0]) * ux + (second.end[1] - first.start[1]) * uy
    distance = abs((second.start[0] - first.start[0]) * uy - (second.start[1] - first.start[1]) * ux)
    if distance < 1e-9:
        distance = 0.0

    # Use the geometric mean distance of the two strips where they lie side by side
    if distance >= max(first.width, second.width) and first.width == second.width:
        distance = math.exp(log_gmd(distance, first.width))
    return direction * parallel_mutual(0.0, length_a, min(b_start, b_end), max(b_start, b_end), distance)


def split_leads(segments):
    """The two leads of a drawn path, its first and last segments, and the rings between them."""
    for lead in (segments[0], segments[-1]):
        if lead.layer != "TopMetal1" or abs(lead.start[0] - lead.end[0]) > 1e-9:
            raise ValueError("the path does not start and end with vertical TopMetal1 leads")
    return segments[0], segments[-1], segments[1:-1]


def partial_sum(segments):
    """Inductance (H) of a chain of segments as the sum of their partial self and mutual inductances."""
    total = sum(bar_self(item.length, item.width, THICKNESS[item.layer]) for item in segments)
    for index, first in enumerate(segments):
        for second in segments[index + 1:]:
            total += 2 * mutual(first, second)
    return total


def greenhouse(spiral, margin=drawing.MARGIN, leads=True):
    """Inductance (H) of the drawn path by the Greenhouse sum, from pin to pin or of the rings alone."""
    first, last, rings = split_leads(drawing.path(spiral, margin))
    return partial_sum([first, *rings, last] if leads else rings)


def lead_inductance(spiral, margin=drawing.MARGIN):
    """Partial self inductance of the two drawn leads and their mutual inductance (H)."""
    first, last, _ = split_leads(drawing.path(spiral, margin))
    return partial_sum([first, last])


def model_inductance(spiral, margin=drawing.MARGIN):
    """The model's L (H): the current-sheet L of the rings and the partial inductance of the two leads."""
    return current_sheet(spiral) + lead_inductance(spiral, margin)


# Series resistance

def cuts_per_array(width):
    """TopVia2 cuts in one square via array of the given side, um, counted from the generator's own array."""
    import klayout.db as db

    side = drawing.units(width)
    try:
        return drawing.via_array(db, 0, 0, side, side).count()
    except ValueError:
        return 0


def resistance(spiral):
    """DC series resistance (ohm) from LA to LB, leads and TopVia2 arrays included."""
    segments = drawing.path(spiral)
    metal = sum(SHEET[item.layer] * item.length / item.width for item in segments)

    # Count one array at each lead and two at each crossover, all in series
    cuts = cuts_per_array(spiral.width)
    if cuts == 0:
        raise ValueError(f"a {spiral.width:g} um TopVia2 pad holds no cut")
    arrays = 2 + 2 * (spiral.turns - 1)
    return metal + arrays * TOPVIA2_CUT / cuts


# Shunt capacitance

def capacitance_estimate(spiral):
    """Total capacitance (F) of the drawn path to substrate, leads included, plate and fringe.

    It is an estimate, used only where no extraction is given. Each segment adds its area times the
    plate coefficient and both its edges times the fringe coefficient of its layer."""
    return sum(bar_capacitance(item.length, item.width, item.layer) for item in drawing.path(spiral))


def bar_capacitance(length, width, layer):
    """Plate and fringe capacitance (F) of a straight bar to the substrate, by the kit's Magic rules, um."""
    return (AREA_CAP[layer] * length * width + FRINGE_CAP[layer] * 2 * length) * 1e-18


def shunt(total):
    """Split a total shunt capacitance (F) into the capacitances at LA and at LB."""
    if not math.isfinite(total) or total < 0:
        raise ValueError(f"{total!r} is not a capacitance")
    return total / 2, total / 2


# Model report

@dataclass(frozen=True)
class Model:
    """Electrical model of one spiral: series L and R, total shunt C to substrate (H, ohm, F)."""

    inductance: float
    resistance: float
    capacitance: float


def electrical(spiral, capacitance=None):
    """The spiral's model, with the estimated capacitance unless an extracted one is given."""
    total = capacitance_estimate(spiral) if capacitance is None else capacitance
    return Model(model_inductance(spiral), resistance(spiral), total)


@dataclass(frozen=True)
class Row:
    name: str
    spiral: Spiral
    model: float
    summed: float
    sheet: float
    rings: float
    resistance: float
    capacitance: float

    @property
    def error_pct(self):
        return 100 * (self.model - self.summed) / self.summed


def rows(named, margin=drawing.MARGIN):
    """Model figures of each (name, spiral) pair."""
    found = []
    for name, item in named:
        found.append(Row(name, item, model_inductance(item, margin), greenhouse(item, margin), current_sheet(item),
                         greenhouse(item, margin, leads=False), resistance(item), capacitance_estimate(item)))
    return found


def misses(found, bound_pct):
    """Rows whose current-sheet L is more than bound_pct from the Greenhouse sum."""
    return [row for row in found if not abs(row.error_pct) <= bound_pct]


def worst(found):
    """The row with the largest error magnitude; a row without a finite error counts as worst."""
    if not found:
        raise ValueError("no rows to pick from")
    return max(found, key=lambda row: abs(row.error_pct) if math.isfinite(row.error_pct) else math.inf)


def table(found):
    lines = [f"{'spiral':<16} {'turns':>5} {'w um':>5} {'s um':>5} {'d um':>7} {'L model nH':>10} "
             f"{'L sum nH':>9} {'error %':>8} {'rings: sheet':>12} {'sum nH':>7} {'R ohm':>7} {'C fF':>7}"]
    for row in found:
        item = row.spiral
        lines.append(f"{row.name:<16} {item.turns:>5} {item.width:>5g} {item.spacing:>5g} {item.diameter:>7g} "
                     f"{row.model * 1e9:>10.4f} {row.summed * 1e9:>9.4f} {row.error_pct:>8.2f} "
                     f"{row.sheet * 1e9:>12.4f} {row.rings * 1e9:>7.4f} {row.resistance:>7.3f} "
                     f"{row.capacitance * 1e15:>7.2f}")
    pick = worst(found)
    lines.append(f"worst: {pick.name}, model {pick.error_pct:+.2f}% from the Greenhouse sum from pin to pin")
    return "\n".join(lines)


def report(named, stream=None, margin=drawing.MARGIN):
    found = rows(named, margin)
    print(table(found), file=stream)
    return found


def agreement_bound(path=INVARIANTS):
    """The specification's bound (percent) on the model's L against the Greenhouse sum."""
    try:
        return invariants.bounds("inductance", ("error_pct",), "the inductance bound", path)["error_pct"]
    except invariants.InvariantError as error:
        raise ValueError(f"no [inductance] error_pct ({error})") from None


def agreement(spiral, margin=drawing.MARGIN):
    """The model's L, the Greenhouse sum from pin to pin (both H) and their difference in percent."""
    model = model_inductance(spiral, margin)
    summed = greenhouse(spiral, margin)
    return model, summed, 100 * (model - summed) / summed


# Spiral range

def check_range(spiral, where):
    """Refuse a spiral that cannot be drawn or on which the spiral model does not hold, naming it."""
    try:
        drawing.geometry(spiral)
    except ValueError as error:
        raise DescriptionError(f"{where}.diameter: {error}") from None
    model, summed, error = agreement(spiral)
    bound = agreement_bound()
    if not abs(error) <= bound:
        raise DescriptionError(f"{where}: the model's L of {model * 1e9:.4f} nH is {error:+.2f}% from the "
                               f"Greenhouse sum of the drawn path, {summed * 1e9:.4f} nH, outside the {bound:g}% "
                               f"in which the spiral model holds")


def smallest(held, turns):
    """The held (spiral, L, error) of the given turns with the least L, or None."""
    return min((row for row in held if row[0].turns == turns), key=lambda row: row[1], default=None)


# Sweep grid (um)
SWEEP_WIDTHS = (2, 3, 4, 5, 6, 8, 10, 12, 15, 18, 20)
SWEEP_SPACINGS = (2, 3, 5, 10)
SWEEP_DIAMETERS = (60, 100, 150, 200, 300)


def sweep(widths=SWEEP_WIDTHS, spacings=SWEEP_SPACINGS, diameters=SWEEP_DIAMETERS, turns=None):
    """Agreement of the two methods over a grid of drawable spirals; return the (spiral, L, error) that hold.

    Each width and spacing is tried at its smallest drawable diameter and at every grid diameter above."""
    bound = agreement_bound()
    low, high = description.SPIRAL_TURNS
    counts = range(low, high + 1) if turns is None else [count for count in turns if low <= count <= high]
    held = []
    for count in counts:
        tried = 0
        for width in widths:
            for spacing in spacings:
                least = drawing.least_diameter(count, float(width), float(spacing))
                for diameter in sorted({least, *[value for value in diameters if value >= least]}):
                    item = Spiral(count, float(width), float(spacing), float(diameter))
                    _, summed, error = agreement(item)
                    tried += 1
                    if abs(error) <= bound:
                        held.append((item, summed, error))

        # Report the least L
        pick = smallest(held, count)
        text = "none" if pick is None else (
            f"smallest L {pick[1] * 1e9:.3f} nH at w {pick[0].width:g}, s {pick[0].spacing:g}, "
            f"d {pick[0].diameter:g} um ({pick[2]:+.2f}%)")
        print(f"sweep: {count} turns: {len([row for row in held if row[0].turns == count])} of {tried} "
              f"within {bound:g}%, {text}", flush=True)
    return held


def main(argv):
    if argv == ["--sweep"]:
        sweep()
        return 0
    margin = drawing.MARGIN
    if argv[:1] == ["--margin"]:
        margin = float(argv[1])
        argv = argv[2:]
    for design in argv or ["designs/spirals.toml"]:
        print(f"inductance: {Path(design)}, marking margin {margin:g} um")
        try:
            # Read without the range check, because this report is what the range is drawn from
            data = description.load(design)
            named = [(cell.name, cell.spiral) for cell in description.cells_from(data, design, "spiral")]
        except DescriptionError as error:
            print(f"inductance: {error}", file=sys.stderr)
            return 2
        report(named, margin=margin)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
