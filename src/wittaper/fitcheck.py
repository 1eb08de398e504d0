# Scalable-fit judgement

from dataclasses import dataclass

import numpy
import skrf

from . import invariants
from .cellfit import PORT_IMPEDANCE

INVARIANTS = invariants.FILE
S_ENTRIES = {"S11": (0, 0), "S21": (1, 0), "S12": (0, 1), "S22": (1, 1)}
FIGURES = ("S", "K", "MAG")


class FitCheckError(RuntimeError):
    """A judgement that cannot be made: missing bounds, or figures that are not finite."""


@dataclass(frozen=True)
class Bounds:
    s_error_db: float
    k_error_pct: float
    mag_error_db: float

    def of(self, figure):
        return {"S": self.s_error_db, "K": self.k_error_pct, "MAG": self.mag_error_db}[figure]


def read_bounds(path=INVARIANTS):
    """Bounds of the [scalable_fit] table of the invariants."""
    try:
        return Bounds(**invariants.bounds("scalable_fit", ("s_error_db", "k_error_pct", "mag_error_db"),
                                          "the scalable-fit bounds", path))
    except invariants.InvariantError as error:
        raise FitCheckError(str(error)) from None


# Fit figures

def network(frequency, s, impedance=PORT_IMPEDANCE):
    return skrf.Network(frequency=skrf.Frequency.from_f(numpy.asarray(frequency, dtype=float), unit="hz"),
                        s=numpy.asarray(s, dtype=complex), z0=impedance)


def _finite(name, frequency, values):
    bad = ~numpy.isfinite(values)
    if numpy.any(bad):
        at = numpy.asarray(frequency)[bad][0]
        raise FitCheckError(f"{name} is {values[bad][0]} at {at / 1e9:.4g} GHz; a two-port without "
                            f"reverse transmission has no finite {name}")
    return values


def stability(frequency, s):
    """Stability factor K by scikit-rf."""
    return _finite("K", frequency, network(frequency, s).stability)


def max_gain_db(frequency, s):
    """Maximum available gain in dB by scikit-rf, the maximum stable gain where K <= 1."""
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gain = network(frequency, s).max_gain
        return _finite("MAG", frequency, 10 * numpy.log10(gain))


def s_db(s):
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(numpy.abs(s))


def k_error_pct(model, reference):
    """K error in percent of the reference K, or of 1 where |K| < 1, because K crosses zero in the band."""
    return 100 * numpy.abs(model - reference) / numpy.maximum(numpy.abs(reference), 1.0)


# Worst picks

@dataclass(frozen=True)
class Worst:
    value: float
    frequency: float

    def text(self, unit):
        return f"{self.value:.2f} {unit} at {self.frequency / 1e9:.3g} GHz"


def worst(values, frequency):
    """Largest value and its frequency; a value that is not a number fails."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise FitCheckError("no frequency point to judge")
    if not numpy.all(numpy.isfinite(values)):
        raise FitCheckError("an error value is not finite")
    index = int(numpy.argmax(values))
    return Worst(value=float(values[index]), frequency=float(numpy.asarray(frequency)[index]))


@dataclass(frozen=True)
class Judgement:
    """Worst errors of one geometry's rebuilt two-port against ngspice."""

    corner: str
    width: float
    finger: float
    held_out: bool
    s: dict
    k: Worst
    mag: Worst

    @property
    def label(self):
        return f"W {self.width:g} F {self.finger:g}"

    def worst_s(self):
        name = max(self.s, key=lambda entry: self.s[entry].value)
        return name, self.s[name]

    def figure(self, name):
        return {"S": self.worst_s()[1], "K": self.k, "MAG": self.mag}[name]

    def passed(self, bounds, figure=None):
        names = [figure] if figure else FIGURES
        return all(self.figure(name).value <= bounds.of(name) for name in names)


def judge(corner, width, finger, held_out, frequency, reference, model):
    """Compare a rebuilt two-port with ngspice: |S| in dB, K in percent, MAG in dB."""
    reference = numpy.asarray(reference, dtype=complex)
    model = numpy.asarray(model, dtype=complex)
    if reference.shape != model.shape or reference.shape[1:] != (2, 2) or len(frequency) != len(reference):
        raise FitCheckError(f"two-ports of shapes {reference.shape} and {model.shape} on "
                            f"{len(frequency)} frequencies cannot be compared")
    k = worst(k_error_pct(stability(frequency, model), stability(frequency, reference)), frequency)
    mag = worst(numpy.abs(max_gain_db(frequency, model) - max_gain_db(frequency, reference)), frequency)
    s_errors = {name: worst(numpy.abs(s_db(model[:, i, j]) - s_db(reference[:, i, j])), frequency)
                for name, (i, j) in S_ENTRIES.items()}
    return Judgement(corner=corner, width=width, finger=finger, held_out=held_out, s=s_errors, k=k, mag=mag)


def worst_of(judgements, figure):
    """Judgement with the largest error of one figure (S, K or MAG)."""
    if not judgements:
        raise FitCheckError("no geometry was judged")
    return max(judgements, key=lambda item: item.figure(figure).value)


def worst_entry(judgements, entry):
    """Judgement with the largest error of one S entry (S11, S21, S12 or S22)."""
    if not judgements:
        raise FitCheckError("no geometry was judged")
    return max(judgements, key=lambda item: item.s[entry].value)


def table(corner, judgements, bounds):
    """Table of the worst errors of every geometry at one corner."""
    lines = [f"{corner}: worst errors of the per-width model against ngspice, bounds S {bounds.s_error_db:g} dB, "
             f"K {bounds.k_error_pct:g}%, MAG {bounds.mag_error_db:g} dB",
             f"{'geometry':<13} {'role':<8} " + " ".join(f"{name + ' dB':>16}" for name in S_ENTRIES)
             + f" {'K %':>18} {'MAG dB':>16}  verdict"]
    for item in judgements:
        cells = [f"{item.s[name].value:6.2f} @ {item.s[name].frequency / 1e9:5.2f} GHz" for name in S_ENTRIES]
        cells.append(f"{item.k.value:8.1f} @ {item.k.frequency / 1e9:5.2f} GHz")
        cells.append(f"{item.mag.value:6.2f} @ {item.mag.frequency / 1e9:5.2f} GHz")
        misses = [name for name in FIGURES if not item.passed(bounds, name)]
        verdict = "pass" if not misses else "miss " + ", ".join(misses)
        role = "not fitted" if item.held_out else "fit"
        lines.append(f"{item.label:<13} {role:<8} " + " ".join(f"{cell:>16}" for cell in cells[:4])
                     + f" {cells[4]:>18} {cells[5]:>16}  {verdict}")
    for entry in S_ENTRIES:
        item = worst_entry(judgements, entry)
        lines.append(f"worst {entry}: {item.s[entry].text('dB')} at {item.label}")
    for figure, unit in (("S", "dB"), ("K", "%"), ("MAG", "dB")):
        item = worst_of(judgements, figure)
        entry = f"{item.worst_s()[0]} " if figure == "S" else ""
        verdict = "pass" if item.passed(bounds, figure) else "miss"
        lines.append(f"worst {figure}: {entry}{item.figure(figure).text(unit)} at {item.label} "
                     f"against {bounds.of(figure):g} {unit}: {verdict}")
    return "\n".join(lines)
