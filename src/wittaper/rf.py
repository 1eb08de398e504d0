# Noise, compression and intercept figures

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import spice
from .figures import FigureError

PORT_IMPEDANCE = 50.0
STANDARD_TEMPERATURE = 290.0
KELVIN = 273.15
COMPRESSION_DB = 1.0

# Tones must fall on whole periods of the record to this fraction of a period
PERIOD_SLACK = 1e-4
SAMPLES_PER_PERIOD_MIN = 8
STEP_SLACK = 1e-6

# An intercept is taken only where the third-order products lie this far below the tones, so that
# compression of the tones moves it by less than about 0.4 dB, and this far above the floor.
SUPPRESSION_MIN_DB = 40.0
FLOOR_MARGIN_DB = 20.0

# Listed and applied source levels of a power step must agree to this
LEVEL_SLACK_DB = 1e-3

NOISE_NAMES = ("onoise_spectrum", "onoise_rsource", "@rsource[temp]")
STEPS_HEADER = "step power_dbm amplitude_v tone_hz"
TONES_HEADER = "low_hz high_hz amplitude_v"


@dataclass(frozen=True)
class Noise:
    """Output noise densities (V/sqrt(Hz)) into a noiseless load, and the source's temperature (C)."""

    total: float
    source: float
    temperature: float
    origin: str = "noise"


@dataclass(frozen=True)
class Waveform:
    """A record on a uniform time grid, both ends included."""

    time: numpy.ndarray
    value: numpy.ndarray
    source: str = "waveform"

    def __post_init__(self):
        time = numpy.asarray(self.time, dtype=float)
        value = numpy.asarray(self.value, dtype=float)
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)
        if time.ndim != 1 or time.shape != value.shape:
            raise FigureError(f"{self.source}: times and values of shapes {time.shape} and {value.shape}")
        if len(time) < 3:
            raise FigureError(f"{self.source}: holds {len(time)} samples, too short for a record")
        if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
            raise FigureError(f"{self.source}: holds a value that is not finite")
        steps = numpy.diff(time)
        step = (time[-1] - time[0]) / (len(time) - 1)
        if not step > 0 or numpy.max(numpy.abs(steps - step)) > STEP_SLACK * step:
            raise FigureError(f"{self.source}: samples are not on a uniform increasing time grid")

    @property
    def step(self):
        return (self.time[-1] - self.time[0]) / (len(self.time) - 1)

    @property
    def duration(self):
        return self.time[-1] - self.time[0]


@dataclass(frozen=True)
class Step:
    """One power step: available source power and output power at the fundamental, both in dBm."""

    input_dbm: float
    output_dbm: float

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm


@dataclass(frozen=True)
class Compression:
    small_signal_gain_db: float
    input_dbm: float
    output_dbm: float


@dataclass(frozen=True)
class Intercept:
    """Output powers (dBm) of both tones and both third-order products, lower side first."""

    tones_dbm: tuple
    products_dbm: tuple
    floor_dbm: float

    @property
    def sides_dbm(self):
        return tuple(tone + (tone - product) / 2 for tone, product in zip(self.tones_dbm, self.products_dbm))

    @property
    def output_dbm(self):
        """Mean of the intercepts of the two sides, in dBm."""
        return sum(self.sides_dbm) / 2


# Power levels

def dbm(watts):
    if not watts > 0:
        raise FigureError(f"a power of {watts:g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def available_dbm(amplitude, impedance=PORT_IMPEDANCE):
    """Available power of a sine source of the given open-circuit amplitude (V)."""
    return dbm(amplitude ** 2 / (8 * impedance))


def delivered_dbm(amplitude, impedance=PORT_IMPEDANCE):
    """Power of a sine of the given amplitude (V) across the load."""
    return dbm(amplitude ** 2 / (2 * impedance))


# Noise figure

def noise_figure_db(noise, standard=STANDARD_TEMPERATURE):
    """Noise figure with the source's noise taken at the standard temperature.

    The noise added by the amplifier is the total output noise less the source's share, and the
    source's share is rescaled from the simulated temperature to the standard one.
    """
    where = noise.origin
    for name in ("total", "source", "temperature"):
        if not math.isfinite(getattr(noise, name)):
            raise FigureError(f"{where}: the {name} noise entry is {getattr(noise, name)}")
    if not noise.source > 0:
        raise FigureError(f"{where}: the source resistor gives {noise.source:g} V/sqrt(Hz) at the output; "
                          f"the amplifier passes no signal or the source is noiseless")
    if noise.total < noise.source:
        raise FigureError(f"{where}: the output noise {noise.total:.6g} V/sqrt(Hz) is below the source's own "
                          f"{noise.source:.6g} V/sqrt(Hz), so some contribution is negative")
    kelvin = noise.temperature + KELVIN
    if not kelvin > 0:
        raise FigureError(f"{where}: the source resistor sits at {noise.temperature:g} C")

    # Rescale to the standard temperature
    source = noise.source ** 2
    added = noise.total ** 2 - source
    return 10 * math.log10(1 + added / (source * standard / kelvin))


def read_noise(path):
    """Total output noise, the source resistor's share and its temperature, as the noise bench prints them."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the noise bench writes it")
    try:
        values = spice.parse(path.read_text(errors="replace"), NOISE_NAMES)
    except spice.SpiceError as error:
        raise FigureError(f"{path}: {error}") from None
    total, source, temperature = (values[name] for name in NOISE_NAMES)
    return Noise(total=total, source=source, temperature=temperature, origin=str(path))


def check_contributions(path):
    """Fail on any printed noise entry that is not a finite, non-negative density; return the count."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the noise bench writes it")
    count = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or not name.strip() or value is None:
            raise FigureError(f"{path}: line {number} is garbled: {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise FigureError(f"{path}: {name.strip()} is {text.strip()}; the kit's noise model gives no "
                              f"usable noise there")
        count += 1
    if count == 0:
        raise FigureError(f"{path}: holds no noise entry")
    return count


# Tone amplitudes

def amplitude(waveform, frequency):
    """Amplitude (V) of one frequency by a single-bin DFT over the record's whole periods."""
    # Check periods and sampling
    periods = frequency * waveform.duration
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_SLACK:
        raise FigureError(f"{waveform.source}: the record of {waveform.duration * 1e9:.6g} ns holds "
                          f"{periods:.6f} periods of {frequency / 1e9:g} GHz, not a whole number")
    if frequency * waveform.step * SAMPLES_PER_PERIOD_MIN > 1 + STEP_SLACK:
        raise FigureError(f"{waveform.source}: a step of {waveform.step * 1e12:g} ps gives fewer than "
                          f"{SAMPLES_PER_PERIOD_MIN} samples a period at {frequency / 1e9:g} GHz")

    # Leave out the last sample, which starts the next period
    time = waveform.time[:-1] - waveform.time[0]
    phasor = 2 * numpy.mean(waveform.value[:-1] * numpy.exp(-2j * math.pi * frequency * time))
    return float(abs(phasor))


def read_waveform(path, least=3):
    """A record written by wrdata: time and one vector on each line."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the bench writes it")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != 2:
            raise FigureError(f"{path}: line {number} is garbled: {line.strip()!r}")
        rows.append(row)
    if len(rows) < least:
        raise FigureError(f"{path}: holds {len(rows)} samples, fewer than the {least} of a whole record")
    data = numpy.array(rows)
    return Waveform(time=data[:, 0], value=data[:, 1], source=str(path))


# Compression point

def compression_point(steps, drop_db=COMPRESSION_DB):
    """Input and output power where the gain has fallen by the drop below that of the lowest step.

    The gain is taken as linear in input power between neighbouring steps, and the first fall past
    the drop counts, so a later recovery of the gain is ignored.
    """
    # Sort and check the steps
    for step in steps:
        if not (math.isfinite(step.input_dbm) and math.isfinite(step.output_dbm)):
            raise FigureError(f"the step at {step.input_dbm:g} dBm has an output of {step.output_dbm:g} dBm")
    steps = sorted(steps, key=lambda step: step.input_dbm)
    if len(steps) < 2:
        raise FigureError(f"a compression sweep needs two steps or more, found {len(steps)}")
    for first, second in zip(steps, steps[1:]):
        if second.input_dbm - first.input_dbm < LEVEL_SLACK_DB:
            raise FigureError(f"two steps at {first.input_dbm:g} dBm")

    # Walk up to the drop
    reference = steps[0].gain_db
    target = reference - drop_db
    for below, above in zip(steps, steps[1:]):
        if above.gain_db < target:
            fraction = (below.gain_db - target) / (below.gain_db - above.gain_db)
            power = below.input_dbm + fraction * (above.input_dbm - below.input_dbm)
            return Compression(small_signal_gain_db=reference, input_dbm=power, output_dbm=power + target)

    least = min(steps[1:], key=lambda step: step.gain_db)
    raise FigureError(f"the gain falls at most {reference - least.gain_db:.3f} dB below its small-signal "
                      f"{reference:.3f} dB (at {least.input_dbm:g} dBm in, the sweep ending at "
                      f"{steps[-1].input_dbm:g} dBm), short of {drop_db:g} dB; extend the sweep")


def read_steps(path):
    """(step, available power in dBm, frequency) of each line of a power sweep's list."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the p1db bench writes it")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].lower() != STEPS_HEADER:
        raise FigureError(f"{path}: garbled, its first line is not '{STEPS_HEADER}'")

    # Read and check each step
    steps = []
    for number, line in enumerate(lines[1:], 2):
        try:
            index, listed, amplitude_v, frequency = (float(field) for field in line.split())
        except ValueError:
            raise FigureError(f"{path}: line {number} is garbled: {line!r}") from None
        if not (index.is_integer() and amplitude_v > 0 and frequency > 0):
            raise FigureError(f"{path}: line {number} is garbled: {line!r}")
        power = available_dbm(amplitude_v)
        if abs(power - listed) > LEVEL_SLACK_DB:
            raise FigureError(f"{path}: line {number} lists {listed:g} dBm but its source amplitude gives "
                              f"{power:.4f} dBm")
        steps.append((int(index), power, frequency))
    if len(steps) < 2:
        raise FigureError(f"{path}: lists {len(steps)} steps, fewer than the 2 of a sweep")
    return steps


def compression_sweep(folder, steps_name="p1db_steps.txt", record="p1db_{}.txt"):
    """Steps of the p1db bench's run folder, each with its output power at the tone."""
    folder = Path(folder)
    listed = read_steps(folder / steps_name)
    grid = None
    steps = []
    for index, power, frequency in listed:
        waveform = read_waveform(folder / record.format(index))

        # Hold every step to the first step's record, so that a short record fails
        if grid is None:
            grid = waveform.time
        elif waveform.time.shape != grid.shape or not numpy.allclose(waveform.time, grid, rtol=0,
                                                                      atol=STEP_SLACK * waveform.step):
            raise FigureError(f"{waveform.source}: runs from {waveform.time[0] * 1e9:.6g} to "
                              f"{waveform.time[-1] * 1e9:.6g} ns in {len(waveform.time)} samples, unlike the "
                              f"first step's {grid[0] * 1e9:.6g} to {grid[-1] * 1e9:.6g} ns in {len(grid)}")
        steps.append(Step(input_dbm=power, output_dbm=delivered_dbm(amplitude(waveform, frequency))))
    return steps


# Third-order intercept

def intercept(waveform, low, high):
    """Tones and third-order products of a two-tone record, with the floor at the tones' midpoint.

    No product of order below about f / (high - low) falls at the midpoint, so its bin holds the
    record's own floor.
    """
    if not 0 < low < high:
        raise FigureError(f"tones at {low / 1e9:g} and {high / 1e9:g} GHz are not two increasing frequencies")
    lower_product, upper_product = 2 * low - high, 2 * high - low
    if not lower_product > 0:
        raise FigureError(f"tones at {low / 1e9:g} and {high / 1e9:g} GHz put a third-order product at "
                          f"{lower_product / 1e9:g} GHz")

    # Measure tones, products and floor
    power = {frequency: delivered_dbm(amplitude(waveform, frequency))
             for frequency in (lower_product, low, (low + high) / 2, high, upper_product)}
    result = Intercept(tones_dbm=(power[low], power[high]), products_dbm=(power[lower_product],
                       power[upper_product]), floor_dbm=power[(low + high) / 2])

    # Check both sides' margins
    for side, tone, product in zip(("lower", "upper"), result.tones_dbm, result.products_dbm):
        if tone - product < SUPPRESSION_MIN_DB:
            raise FigureError(f"{waveform.source}: the {side} third-order product lies {tone - product:.2f} dB "
                              f"below its tone, less than {SUPPRESSION_MIN_DB:g} dB, so the tones are too "
                              f"strong for an intercept")
        margin = product - result.floor_dbm
        if margin < FLOOR_MARGIN_DB:
            raise FigureError(f"{waveform.source}: the {side} third-order product lies {margin:.2f} dB above the "
                              f"floor at the midpoint, less than {FLOOR_MARGIN_DB:g} dB, so the tones are too weak "
                              f"for an intercept")
    return result


def read_tones(path):
    """Lower and upper tone (Hz) and each tone's source amplitude (V) of the twotone bench."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; the twotone bench writes it")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or lines[0].lower() != TONES_HEADER:
        raise FigureError(f"{path}: garbled, it must hold '{TONES_HEADER}' and one line of values")
    try:
        low, high, amplitude_v = (float(field) for field in lines[1].split())
    except ValueError:
        raise FigureError(f"{path}: line 2 is garbled: {lines[1]!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and amplitude_v > 0):
        raise FigureError(f"{path}: line 2 is garbled: {lines[1]!r}")
    return low, high, amplitude_v
