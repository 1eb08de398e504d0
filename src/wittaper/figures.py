# sp bench figures

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import spice

CENTRE = 5e9
SWEEP = (0.1e9, 40e9)
MATCH_BAND = (0.1e9, 10e9)
FLAT_BAND = (0.1e9, 10e9)
STABILITY_BAND = (0.1e9, 40e9)
DROP_DB = 3.0
PORT_IMPEDANCE = 50.0
RELATIVE_SLACK = 1e-6

# Octave grid of the sp bench. It starts at 5 GHz / 2^6 and ends at 40 GHz = 5 GHz * 2^3, so that
# 5 GHz and 40 GHz are grid points and 0.1 GHz lies between two of them. 32 points an octave is the
# converged grid and the coarsest that check_grid accepts.
POINTS_PER_OCTAVE = 32
GRID_START = CENTRE / 2 ** 6
GRID_OCTAVES = 9

# Largest phase step of S21 between neighbouring points that unwraps without doubt
PHASE_STEP_MAX = 0.9 * math.pi

# A sweep figure has converged when doubling the points moves it by less than this, in dB, ps or
# per cent of the finer grid's value
CONVERGENCE = {"s21_db": (0.05, "dB"), "bw_ghz": (0.5, "%"), "s11_max_db": (0.05, "dB"), "s22_max_db": (0.05, "dB"),
               "mu_min": (0.5, "%"), "ripple_db": (0.05, "dB"), "gd_spread_ps": (1.0, "ps")}


class FigureError(ValueError):
    """A result that cannot give a figure: missing, garbled, too coarse or too short."""


@dataclass(frozen=True)
class Sweep:
    """Two-port S-parameters on increasing frequencies (Hz), s with shape (points, 2, 2)."""

    frequency: numpy.ndarray
    s: numpy.ndarray
    source: str = "sweep"

    def __post_init__(self):
        frequency = numpy.asarray(self.frequency, dtype=float)
        s = numpy.asarray(self.s, dtype=complex)
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "s", s)
        if frequency.ndim != 1 or len(frequency) < 2:
            raise FigureError(f"{self.source}: needs two frequencies or more, found {frequency.size}")
        if s.shape != (len(frequency), 2, 2):
            raise FigureError(f"{self.source}: S-parameters of shape {s.shape} are not a two-port on "
                              f"{len(frequency)} frequencies")
        if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(s))):
            raise FigureError(f"{self.source}: holds a value that is not finite")
        if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
            raise FigureError(f"{self.source}: frequencies must be positive and increasing")

    def parameter(self, row, column):
        return self.s[:, row - 1, column - 1]


@dataclass(frozen=True)
class Band:
    """The band around the centre in which S21 stays above its centre value less the drop."""

    lower: float
    upper: float
    lower_open: bool
    upper_open: bool

    @property
    def width(self):
        return self.upper - self.lower


@dataclass
class Figures:
    values: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


# Grid helpers

def decibels(values):
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(numpy.abs(values))


def octave_grid(points_per_octave=POINTS_PER_OCTAVE):
    """Frequencies (Hz) of the sp bench's sweep, GRID_START * 2^(k / points an octave) up to 40 GHz."""
    if isinstance(points_per_octave, bool) or not isinstance(points_per_octave, int) or points_per_octave < 1:
        raise FigureError(f"points an octave must be a whole number of 1 or more, not {points_per_octave!r}")
    steps = numpy.arange(GRID_OCTAVES * points_per_octave + 1)
    return GRID_START * 2.0 ** (steps / points_per_octave)


def within(sweep, band):
    """Mask of the points inside a band; the sweep must reach both ends."""
    low, high = band
    frequency = sweep.frequency
    if frequency[0] > low * (1 + RELATIVE_SLACK) or frequency[-1] < high * (1 - RELATIVE_SLACK):
        raise FigureError(f"{sweep.source}: runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                          f"short of the {low / 1e9:g} to {high / 1e9:g} GHz band")
    return (frequency >= low * (1 - RELATIVE_SLACK)) & (frequency <= high * (1 + RELATIVE_SLACK))


def covering(frequency, band):
    """Slice of the points from the last at or below the band's low end to the first at or above its high end."""
    low, high = band
    first = numpy.flatnonzero(frequency <= low * (1 + RELATIVE_SLACK))
    last = numpy.flatnonzero(frequency >= high * (1 - RELATIVE_SLACK))
    if first.size == 0 or last.size == 0:
        return None
    return slice(int(first[-1]), int(last[0]) + 1)


def check_grid(sweep, band=SWEEP, points_per_octave=POINTS_PER_OCTAVE):
    """Fail where a step of the grid across the band, its ends included, is wider than 1 / points an octave."""
    within(sweep, band)
    frequency = sweep.frequency[covering(sweep.frequency, band)]
    if frequency.size < 2:
        raise FigureError(f"{sweep.source}: no two points in the band")
    steps = numpy.diff(numpy.log2(frequency))
    widest = int(numpy.argmax(steps))
    if steps[widest] > (1 + 1e-3) / points_per_octave:
        raise FigureError(f"{sweep.source}: the step from {frequency[widest] / 1e9:.4g} GHz is "
                          f"{1 / steps[widest]:.1f} points an octave, coarser than {points_per_octave}")


def at_edges(frequency, values, band):
    """Values inside a band with both ends added, each end linear in log frequency between its neighbours.

    Points within RELATIVE_SLACK of an end give way to the end itself."""
    low, high = band
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if frequency[0] > low * (1 + RELATIVE_SLACK) or frequency[-1] < high * (1 - RELATIVE_SLACK):
        raise FigureError(f"values from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz do not reach both "
                          f"ends of the {low / 1e9:g} to {high / 1e9:g} GHz band")
    inside = (frequency > low * (1 + RELATIVE_SLACK)) & (frequency < high * (1 - RELATIVE_SLACK))
    ends = numpy.interp(numpy.log10([low, high]), numpy.log10(frequency), values)
    return (numpy.concatenate(([low], frequency[inside], [high])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def _crossing(frequency_a, level_a, frequency_b, level_b, threshold):
    """Frequency where a level, linear in log frequency between two points, meets the threshold."""
    fraction = (threshold - level_a) / (level_b - level_a)
    return 10 ** (math.log10(frequency_a) + fraction * (math.log10(frequency_b) - math.log10(frequency_a)))


def value_at(sweep, values_db, frequency):
    """A dB quantity at one frequency, linear in log frequency between neighbouring points."""
    within(sweep, (frequency, frequency))
    return float(numpy.interp(math.log10(frequency), numpy.log10(sweep.frequency), values_db))


# Sweep figures

def s21_db(sweep, frequency=CENTRE):
    return value_at(sweep, decibels(sweep.parameter(2, 1)), frequency)


def largest_db(sweep, row, column, band=MATCH_BAND):
    """Largest |S(row, column)| in dB over a band, both ends included."""
    within(sweep, band)
    return float(numpy.max(at_edges(sweep.frequency, decibels(sweep.parameter(row, column)), band)[1]))


def ripple_db(sweep, band=FLAT_BAND):
    """Largest minus smallest |S21| in dB over a band, both ends included."""
    within(sweep, band)
    gain = at_edges(sweep.frequency, decibels(sweep.parameter(2, 1)), band)[1]
    return float(numpy.max(gain) - numpy.min(gain))


def bandwidth(sweep, centre=CENTRE, drop_db=DROP_DB, band=SWEEP):
    """Edges of the band around the centre in which S21 stays above its centre value less the drop."""
    mask = within(sweep, band)
    low, high = band
    gain_all = decibels(sweep.parameter(2, 1))
    reference = value_at(sweep, gain_all, centre)
    threshold = reference - drop_db

    # Bound the search by the band's own ends, taken on the same interpolation
    frequency = numpy.concatenate(([low], sweep.frequency[mask], [high]))
    gain = numpy.concatenate(([value_at(sweep, gain_all, low)], gain_all[mask], [value_at(sweep, gain_all, high)]))
    above = numpy.searchsorted(frequency, centre, side="right")

    # Walk up from the centre
    upper, upper_open = high, True
    previous = (centre, reference)
    for index in range(above, len(frequency)):
        if gain[index] < threshold:
            upper, upper_open = _crossing(*previous, frequency[index], gain[index], threshold), False
            break
        previous = (frequency[index], gain[index])

    # Walk down from the centre
    lower, lower_open = low, True
    previous = (centre, reference)
    for index in range(above - 1, -1, -1):
        if gain[index] < threshold:
            lower, lower_open = _crossing(frequency[index], gain[index], *previous, threshold), False
            break
        previous = (frequency[index], gain[index])

    return Band(lower=float(lower), upper=float(upper), lower_open=lower_open, upper_open=upper_open)


def group_delay(sweep, band=FLAT_BAND):
    """Group delay of S21 (s) over a band: between neighbouring points at their geometric means, and at
    both ends linear in log frequency between the means around them."""
    # Pair the points around the band
    within(sweep, band)
    middle = numpy.sqrt(sweep.frequency[1:] * sweep.frequency[:-1])
    pairs = covering(middle, band)
    if pairs is None:
        low, high = band
        raise FigureError(f"{sweep.source}: the group delay at {low / 1e9:g} and {high / 1e9:g} GHz needs a point "
                          f"beyond each end of the band")

    # Unwrap the phase steps
    frequency = sweep.frequency[pairs.start:pairs.stop + 1]
    response = sweep.parameter(2, 1)[pairs.start:pairs.stop + 1]
    steps = numpy.angle(response[1:] / response[:-1])
    widest = int(numpy.argmax(numpy.abs(steps)))
    if abs(steps[widest]) > PHASE_STEP_MAX:
        raise FigureError(f"{sweep.source}: S21 turns by {steps[widest]:.2f} rad from "
                          f"{frequency[widest] / 1e9:.4g} GHz to the next point, too far to unwrap; "
                          f"the grid is too coarse for the group delay")
    delay = -steps / (2 * math.pi * numpy.diff(frequency))
    return at_edges(middle[pairs], delay, band)


def group_delay_spread(sweep, band=FLAT_BAND):
    delay = group_delay(sweep, band)[1]
    return float(numpy.max(delay) - numpy.min(delay))


def stability(s):
    """mu and mu-prime of two-port S-parameters of shape (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = numpy.abs(s12 * s21)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - numpy.abs(s11) ** 2) / (numpy.abs(s22 - delta * numpy.conj(s11)) + coupling)
        mu_prime = (1 - numpy.abs(s22) ** 2) / (numpy.abs(s11 - delta * numpy.conj(s22)) + coupling)
    return mu, mu_prime


def mu_min(sweep, band=STABILITY_BAND):
    """Smallest of mu and mu-prime over a band, both ends included."""
    within(sweep, band)
    points = covering(sweep.frequency, band)
    frequency = sweep.frequency[points]
    least = numpy.minimum(*stability(sweep.s[points]))
    if not numpy.all(numpy.isfinite(least)):
        at = frequency[~numpy.isfinite(least)][0]
        raise FigureError(f"{sweep.source}: mu is not finite at {at / 1e9:.4g} GHz")
    return float(numpy.min(at_edges(frequency, least, band)[1]))


def dc_power(supplies):
    """Power drawn from (voltage, current) pairs of sources, each current into the source's positive node (W)."""
    if not supplies:
        raise FigureError("no supply was read, so the DC power is unknown")
    total = -sum(voltage * current for voltage, current in supplies)
    if not total > 0:
        raise FigureError(f"the sources deliver {total * 1e3:.4g} mW in all; a biased amplifier draws power")
    return total


def measure(sweep, supplies):
    """Every figure of the sp bench, in the order of the specification."""
    # Measure every figure
    check_grid(sweep)
    result = Figures()
    band = bandwidth(sweep)
    result.values["s21_db"] = s21_db(sweep)
    result.values["bw_ghz"] = band.width / 1e9
    result.values["s11_max_db"] = largest_db(sweep, 1, 1)
    result.values["s22_max_db"] = largest_db(sweep, 2, 2)
    result.values["pdc_mw"] = dc_power(supplies) * 1e3
    result.values["mu_min"] = mu_min(sweep)
    result.values["ripple_db"] = ripple_db(sweep)
    result.values["gd_spread_ps"] = group_delay_spread(sweep) * 1e12

    # Refuse a figure that is not finite
    for name, value in result.values.items():
        if not math.isfinite(value):
            raise FigureError(f"{sweep.source}: {name} is {value}")

    # Note an open band edge
    if band.lower_open:
        result.notes.append(f"S21 stays within {DROP_DB:g} dB of its {CENTRE / 1e9:g} GHz value down to the "
                            f"sweep's start at {band.lower / 1e9:g} GHz, so bw_ghz counts from there")
    if band.upper_open:
        result.notes.append(f"S21 stays within {DROP_DB:g} dB of its {CENTRE / 1e9:g} GHz value up to the "
                            f"sweep's end at {band.upper / 1e9:g} GHz, so bw_ghz is a lower bound")
    return result


def unconverged(coarse, fine, limits=CONVERGENCE):
    """Each sweep figure that moves by its limit or more from a grid to one of twice the points, as text."""
    misses = []
    for name, (limit, unit) in limits.items():
        for label, found in (("coarse", coarse), ("fine", fine)):
            if name not in found:
                raise FigureError(f"{name}: missing from the {label} grid's figures")
            if not math.isfinite(found[name]):
                raise FigureError(f"{name}: {found[name]} on the {label} grid")
        change = abs(fine[name] - coarse[name])
        if unit == "%":
            change = 100 * change / abs(fine[name]) if fine[name] != 0 else (0.0 if change == 0 else math.inf)
        if not change < limit:
            misses.append(f"{name} moves from {coarse[name]:.6g} to {fine[name]:.6g}, by {change:.4g} {unit}, "
                          f"against less than {limit:g} {unit}")
    return misses


# Result files

def read_touchstone(path, port_impedance=PORT_IMPEDANCE):
    """A two-port Touchstone file as written by the bench's wrs2p."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the sp bench writes it")
    try:
        import skrf
    except ImportError:
        raise FigureError(f"scikit-rf is not importable by {sys.executable}; run with the project's .venv/bin "
                          f"first on PATH") from None
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise FigureError(f"{path}: not a Touchstone file that scikit-rf can read ({type(error).__name__}: "
                          f"{error})") from None
    if network.nports != 2:
        raise FigureError(f"{path}: holds {network.nports} ports, not 2")
    if not numpy.allclose(network.z0, port_impedance):
        raise FigureError(f"{path}: port impedance is not {port_impedance:g} ohm")
    return Sweep(frequency=network.f, s=network.s, source=str(path))


def read_supplies(path, pairs):
    """(voltage, current) of each source from the bench's printed operating point."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the sp bench writes it")
    names = [name for pair in pairs for name in pair]
    try:
        values = spice.parse(path.read_text(errors="replace"), names)
    except spice.SpiceError as error:
        raise FigureError(f"{path}: {error}") from None
    return [(values[voltage], values[current]) for voltage, current in pairs]
