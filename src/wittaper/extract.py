# Per-width small-signal extraction

import dataclasses
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cache, cellfit, description, fitcheck, netlist, spice
from . import passives as passive_values
from .corners import LIMITS, TYPICAL_CORNER, read_corners
from .smallsignal import two_port

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "designs" / "gain_cells.toml"
FORMAT = 1

# Geometries (um): three widths in the ratio 1:2:3 at three finger widths, and one held out of the fit
WIDTHS = (30.0, 60.0, 90.0)
FINGERS = (2.5, 5.0, 10.0)
HELD_OUT = ((45.0, 7.5),)

# Sweep
START = 0.1e9
STOP = 40e9
POINTS_PER_DECADE = 20
PORT_IMPEDANCE = cellfit.PORT_IMPEDANCE
ITERATIONS = 200
WORKERS = 3
WORKERS_MAX = 3
SWEEP_FILE = "sweep.txt"
STOP_FILE = "stop.txt"
S_VECTORS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
REPLICA_FINGERS = 1
CURRENT = "@n.x1.xmcs.nsg13_lv_nmos[ids]"
TRANSCONDUCTANCE = "@n.x1.xmcs.nsg13_lv_nmos[gm]"
OPERATING = ("v(vgb)", "v(x1.mid)", CURRENT, TRANSCONDUCTANCE)


class ExtractError(RuntimeError):
    """An extraction that could not run or read its results."""


@dataclass(frozen=True)
class Geometry:
    width: float
    finger: float
    held_out: bool = False

    @property
    def name(self):
        return f"w{self.width:g}_f{self.finger:g}".replace(".", "p")


def geometries():
    fitted = [Geometry(width, finger) for finger in FINGERS for width in WIDTHS]
    return tuple(fitted + [Geometry(width, finger, held_out=True) for width, finger in HELD_OUT])


def template(path=CELLS):
    """The gain cell whose coupling, bias and common-gate network every extracted cell takes."""
    return description.read_gain_cells(path)[0]


def cell(base, geometry):
    gain = dataclasses.replace(base, name=f"extract_{geometry.name}",
                               device=description.Device(width=geometry.width, finger=geometry.finger))
    gain.check(gain.name)
    return gain


# Bias

@dataclass(frozen=True)
class ReplicaBias:
    """VGB from a diode-connected one-finger replica, fed at the common-source current density that
    the cell draws at the typical corner with VGB = 0.7 V."""

    density: float

    def lines(self, gain):
        device = gain.device
        width = device.finger * REPLICA_FINGERS
        return [netlist.mos("Mreplica", "VGB", "VGB", "VSS", width, device.length, REPLICA_FINGERS),
                f"Ireplica VSS VGB {self.density * width:.6e}"]


def density_deck(gain, corner, gate_voltage):
    """Operating point of one cell with VGB held and D at VDD."""
    return "\n".join([f"{gain.name} current density at {corner.name}",
                      *corner.library_lines(),
                      f".temp {corner.temp:g}",
                      f".options itl1={ITERATIONS}",
                      netlist.gain_cell(gain, "wittaper.extract"),
                      f"X1 G D VGB VDD VSS {gain.name}",
                      "Vss VSS 0 0",
                      f"Vdd VDD VSS {corner.vdd:g}",
                      f"Vdrain D VSS {corner.vdd:g}",
                      "Vgate G VSS 0",
                      f"Vgb VGB VSS {gate_voltage:g}",
                      ".control", "op", f"print {CURRENT}", ".endc", ".end"]) + "\n"


def bias(gain, typical, folder, ngspice="ngspice"):
    """Bias of one cell at every corner: the replica, at the density of the typical corner."""
    gate_voltage = description.Bias.gate_voltage
    text = spice.run(density_deck(gain, typical, gate_voltage), folder, ngspice, name="density")
    current = spice.parse(text, [CURRENT])[CURRENT]
    if not current > 0:
        raise ExtractError(f"{gain.name}: common-source current {current:.3e} A at {typical.name} "
                           f"and VGB = {gate_voltage:g} V")
    return ReplicaBias(density=current / gain.device.width)


# Bench

def deck(gain, corner, replica, points_per_decade=POINTS_PER_DECADE):
    """S-parameter bench of one cell: port 1 on G, port 2 on D through an ideal bias tee.

    VGB is held at RF ground, as the two-port of smallsignal takes the bias resistor to ground."""
    vectors = " ".join(S_VECTORS)
    lines = [f"{gain.name} small-signal at {corner.name}",
             *corner.library_lines(),
             f".temp {corner.temp:g}",
             f".options itl1={ITERATIONS}",
             netlist.gain_cell(gain, "wittaper.extract"),
             f"X1 G D VGB VDD VSS {gain.name}",
             "Vss VSS 0 0",
             f"Vdd VDD VSS {corner.vdd:g}",
             *replica.lines(gain),
             "* Hold VGB at RF ground and feed D through an ideal bias tee",
             "Cvgb VGB VSS 1",
             "Lfeed D feed 1",
             f"Vdrain feed VSS {corner.vdd:g}",
             "Cblock D port 1",
             f"V1 G VSS dc 0 ac 1 portnum 1 z0 {PORT_IMPEDANCE:g}",
             f"V2 port VSS dc 0 ac 1 portnum 2 z0 {PORT_IMPEDANCE:g}",
             ".control",
             "op",
             *[f"print {name}" for name in OPERATING],
             f"sp dec {points_per_decade} {START:g} {STOP:g}",
             f"wrdata {SWEEP_FILE} {vectors}",
             f"sp lin 1 {STOP:g} {STOP:g}",
             f"wrdata {STOP_FILE} {vectors}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Frequencies and S matrices (frequency, 2, 2) of one wrdata file of the four S vectors."""
    path = Path(path)
    if not path.exists():
        raise spice.SpiceError(f"{path} was not written; ngspice stopped before its sweep")
    frequency = []
    s = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * len(S_VECTORS) or not all(spice.NUMBER.fullmatch(field) for field in fields):
            raise spice.SpiceError(f"{path.name} line {number} is garbled: {line.strip()!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise spice.SpiceError(f"{path.name} line {number} holds a value that is not finite")
        if any(abs(values[3 * index] - values[0]) > 1e-9 * values[0] for index in range(len(S_VECTORS))):
            raise spice.SpiceError(f"{path.name} line {number} has unequal frequencies: {line.strip()!r}")
        frequency.append(values[0])
        entries = [complex(values[3 * index + 1], values[3 * index + 2]) for index in range(len(S_VECTORS))]
        s.append([[entries[0], entries[2]], [entries[1], entries[3]]])
    if not frequency:
        raise spice.SpiceError(f"{path.name} holds no frequency point")
    frequency = numpy.array(frequency)
    if numpy.any(numpy.diff(frequency) <= 0):
        raise spice.SpiceError(f"{path.name}: frequencies do not rise from line to line")
    return frequency, numpy.array(s, dtype=complex)


def read_results(folder):
    """The sweep and its last point at the stop frequency, on one grid from START to STOP."""
    frequency, s = read_sweep(Path(folder) / SWEEP_FILE)
    last_frequency, last = read_sweep(Path(folder) / STOP_FILE)
    if abs(frequency[0] / START - 1) > 1e-6 or len(last_frequency) != 1 or abs(last_frequency[0] / STOP - 1) > 1e-6:
        raise spice.SpiceError(f"{folder}: the sweep runs from {frequency[0] / 1e9:.4g} GHz and ends at "
                               f"{last_frequency[-1] / 1e9:.4g} GHz, not {START / 1e9:g} to {STOP / 1e9:g} GHz")
    if frequency[-1] < STOP * (1 - 1e-9):
        frequency = numpy.append(frequency, last_frequency)
        s = numpy.concatenate([s, last])
    return frequency, s


# Measurements

@dataclass(frozen=True)
class Measurement:
    """One cell's bias point and S-parameters at one corner."""

    geometry: Geometry
    density: float
    vgb: float
    mid: float
    current: float
    gm: float
    frequency: numpy.ndarray
    s: numpy.ndarray

    def as_dict(self):
        return {"geometry": dataclasses.asdict(self.geometry), "density": self.density, "vgb": self.vgb,
                "mid": self.mid, "current": self.current, "gm": self.gm,
                "frequency": self.frequency.tolist(),
                "s": numpy.stack([self.s.real, self.s.imag], axis=-1).tolist()}

    @classmethod
    def from_dict(cls, data):
        pairs = numpy.array(data["s"], dtype=float)
        return cls(geometry=Geometry(**data["geometry"]), density=data["density"], vgb=data["vgb"],
                   mid=data["mid"], current=data["current"], gm=data["gm"],
                   frequency=numpy.array(data["frequency"], dtype=float), s=pairs[..., 0] + 1j * pairs[..., 1])


def measure(gain, geometry, corner, typical, folder, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Bias one cell and run its S-parameter bench."""
    folder = Path(folder)
    replica = bias(gain, typical, folder / "density", ngspice)
    text = spice.run(deck(gain, corner, replica, points_per_decade), folder / "sp", ngspice, name="sp")
    values = spice.parse(text, OPERATING)
    frequency, s = read_results(folder / "sp")
    result = Measurement(geometry=geometry, density=replica.density, vgb=values["v(vgb)"], mid=values["v(x1.mid)"],
                         current=values[OPERATING[2]], gm=values[OPERATING[3]], frequency=frequency, s=s)
    role = ", held out" if geometry.held_out else ""
    print(f"extract: {corner.name}: W {geometry.width:g} um in {geometry.finger:g} um fingers{role}: "
          f"VGB {result.vgb:.4f} V, Id {result.current * 1e3:.3f} mA, gm {result.gm * 1e3:.2f} mS, "
          f"{len(frequency)} points", flush=True)
    return result


@dataclass(frozen=True)
class Extraction:
    """Measurements of every geometry at one corner, and what is fitted from them."""

    corner: object
    kit: str
    passives: object
    base: object
    measurements: tuple

    def network(self):
        """Gate network of the extracted cells as ngspice simulates it, without a bottom plate."""
        return cellfit.GateNetwork(coupling=self.passives.capacitance(self.base.coupling), bottom_plate=0.0,
                                   bias_resistance=self.passives.resistance(self.base.bias_resistor))

    def cells(self):
        """CellParameters fitted to each measurement on its own."""
        network = self.network()
        return [cellfit.fit_cell(item.frequency, item.s, network, PORT_IMPEDANCE) for item in self.measurements]

    def per_width(self):
        fitted = [(item, parameters) for item, parameters in zip(self.measurements, self.cells())
                  if not item.geometry.held_out]
        return cellfit.PerWidth.fit(self.corner.name, self.kit, self.passives,
                                    [(item.geometry.width, item.geometry.finger) for item, _ in fitted],
                                    [parameters for _, parameters in fitted])

    def rebuilt(self, model, measurement):
        """S-parameters of one geometry rebuilt from the per-width model."""
        network = self.network()
        parameters = model.at(measurement.geometry.width, measurement.geometry.finger)
        y = two_port(measurement.frequency, parameters, network.coupling, network.bias_resistance,
                     network.bottom_plate)
        return cellfit.y_to_s(y, PORT_IMPEDANCE)

    def judgements(self, model=None):
        model = model or self.per_width()
        return [fitcheck.judge(self.corner.name, item.geometry.width, item.geometry.finger, item.geometry.held_out,
                               item.frequency, item.s, self.rebuilt(model, item))
                for item in self.measurements]


def key(corner, base, points_per_decade):
    """Everything that decides an extraction's results, for its cache file."""
    value = {"kit": cache.kit_version(), "format": FORMAT, "corner": dataclasses.asdict(corner),
             "typical": TYPICAL_CORNER, "geometries": [dataclasses.asdict(item) for item in geometries()],
             "cell": {name: dataclasses.asdict(getattr(base, name))
                      for name in ("coupling", "bias_resistor", "bypass", "damper")},
             "length": base.device.length, "points_per_decade": points_per_decade,
             "sweep": [START, STOP], "bias": "replica at the typical density with VGB = "
                                             f"{description.Bias.gate_voltage:g} V"}
    return json.loads(json.dumps(value))


def find_corner(corner, limits=LIMITS):
    """A Corner from a Corner or a corner name of the limits file."""
    found = {item.name: item for item in read_corners(limits)}
    name = corner if isinstance(corner, str) else corner.name
    if name not in found:
        raise ExtractError(f"no corner named '{name}' in {limits}")
    return found[name]


def passives(corner, folder=cache.FOLDER, ngspice="ngspice", limits=LIMITS):
    """Passive values of a corner (a Corner or its name), measured once and cached."""
    return passive_values.passives(find_corner(corner, limits), folder, ngspice)


def extract(corner, folder=cache.FOLDER, limits=LIMITS, points_per_decade=POINTS_PER_DECADE, workers=WORKERS,
            cells=CELLS, ngspice="ngspice"):
    """Extraction of one corner (a Corner or its name), from the cache or run and cached."""
    if not 1 <= workers <= WORKERS_MAX:
        raise ExtractError(f"{workers} workers; run 1 to {WORKERS_MAX} ngspice processes at once")
    if not 1 <= points_per_decade <= 1000:
        raise ExtractError(f"{points_per_decade} points a decade; the sweep needs 1 to 1000")
    corner = find_corner(corner, limits)
    typical = find_corner(TYPICAL_CORNER, limits)
    base = template(cells)
    wanted = key(corner, base, points_per_decade)
    file = cache.path("cell", corner.name, wanted, folder)
    values = passives(corner, folder, ngspice, limits)

    data = cache.load(file, wanted)
    if data is not None:
        measurements = tuple(Measurement.from_dict(item) for item in data["measurements"])
        print(f"extract: {corner.name}: {len(measurements)} cells from {file}", flush=True)
    else:
        runs = Path(folder) / "runs" / corner.name

        # Run one geometry a worker, each in its own folder
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(measure, cell(base, item), item, corner, typical, runs / item.name,
                                   points_per_decade, ngspice) for item in geometries()]
            measurements = tuple(future.result() for future in futures)
        cache.store(file, wanted, {"measurements": [item.as_dict() for item in measurements]})
        print(f"extract: {corner.name}: {len(measurements)} cells cached in {file}", flush=True)
    return Extraction(corner=corner, kit=wanted["kit"], passives=values, base=base, measurements=measurements)


def per_width(corner, **options):
    """Per-width model of one corner (a Corner or its name)."""
    return extract(corner, **options).per_width()


# Tables

def element_table(extraction):
    """Elements fitted to each geometry on its own."""
    lines = [f"{extraction.corner.name}: elements of each cell",
             f"{'geometry':<13} {'Rg':>7} {'Cgs':>7} {'Rds':>8} {'Cds':>7} {'gm':>7} {'tau':>6} {'fx':>6} "
             f"{'Cgd':>6}",
             f"{'':<13} {'ohm':>7} {'fF':>7} {'ohm':>8} {'fF':>7} {'mS':>7} {'ps':>6} {'GHz':>6} {'fF':>6}"]
    for item, parameters in zip(extraction.measurements, extraction.cells()):
        lines.append(f"W {item.geometry.width:g} F {item.geometry.finger:<6g} {parameters.rg:7.2f} "
                     f"{parameters.cgs * 1e15:7.2f} {parameters.rds:8.0f} {parameters.cds * 1e15:7.2f} "
                     f"{parameters.gm * 1e3:7.3f} {parameters.tau * 1e12:6.3f} "
                     f"{parameters.pole / (2 * math.pi) / 1e9:6.1f} {parameters.cgd * 1e15:6.3f}")
    return "\n".join(lines)


def spread_table(extraction, points=(START, 10e9, STOP)):
    """Rds and Cgd read at single frequencies; a constant element cannot follow their spread."""
    heads = " ".join(f"{f'Rds {point / 1e9:g} GHz':>12}" for point in points)
    heads += " " + " ".join(f"{f'Cgd {point / 1e9:g} GHz':>12}" for point in points)
    lines = [f"{extraction.corner.name}: output resistance (ohm) and reverse capacitance (fF) at single frequencies",
             f"{'geometry':<13} {heads}"]
    network = extraction.network()
    for item in extraction.measurements:
        _, _, values = cellfit.readings(item.frequency, item.s, network, PORT_IMPEDANCE)
        indices = [int(numpy.argmin(numpy.abs(item.frequency - point))) for point in points]
        cells = [f"{values['rds'][index]:12.0f}" for index in indices]
        cells += [f"{values['cgd'][index] * 1e15:12.3f}" for index in indices]
        lines.append(f"W {item.geometry.width:g} F {item.geometry.finger:<6g} {' '.join(cells)}")
    return "\n".join(lines)


def law_table(model, width=None):
    """Per-width values of a model at each fitted finger width."""
    width = width or WIDTHS[1]
    lines = [f"{model.corner}: per-width model ({model.kit}), values per um of common-source width at "
             f"W = {width:g} um",
             f"{'finger':>6} {'gm':>7} {'Cgs':>6} {'Cds':>6} {'Cgd':>6} {'Rds W':>7} {'tau':>6} {'fx':>6} "
             f"{'Rg':>6} {'Rg0':>6} {'RgW':>6} {'Rg/W':>6}",
             f"{'um':>6} {'mS/um':>7} {'fF/um':>6} {'fF/um':>6} {'aF/um':>6} {'kohm um':>7} {'ps':>6} {'GHz':>6} "
             f"{'ohm':>6} {'ohm':>6} {'ohm':>6} {'ohm':>6}"]
    for finger in FINGERS:
        parameters = model.at(width, finger)
        constant, proportional, inverse = model.rg_parts(width, finger)
        lines.append(f"{finger:6g} {parameters.gm / width * 1e3:7.4f} {parameters.cgs / width * 1e15:6.3f} "
                     f"{parameters.cds / width * 1e15:6.3f} {parameters.cgd / width * 1e18:6.2f} "
                     f"{parameters.rds * width / 1e3:7.1f} {parameters.tau * 1e12:6.3f} "
                     f"{parameters.pole / (2 * math.pi) / 1e9:6.1f} {parameters.rg:6.2f} "
                     f"{constant:6.2f} {proportional:6.2f} {inverse:6.2f}")
    terms = model.laws["rg"].terms()
    lines.append("Rg = " + " + ".join(f"{value:.4g} {name}" for name, value in terms.items())
                 + " (ohm, W and F in um)")
    return "\n".join(lines)


def law_residuals(extraction, model):
    """Largest departure of each law from the fitted cells, in percent (tau in ps)."""
    found = {}
    fitted = [(item, parameters) for item, parameters in zip(extraction.measurements, extraction.cells())
              if not item.geometry.held_out]
    for name, law in model.laws.items():
        errors = []
        for item, parameters in fitted:
            value = cellfit.element(parameters, name)
            predicted = law(item.geometry.width, item.geometry.finger)
            errors.append(abs(predicted - value) * 1e12 if name == "tau" else abs(predicted / value - 1) * 100)
        found[name] = max(errors)
    return found


def run(corners=None, out=ROOT / "build", limits=LIMITS, points_per_decade=POINTS_PER_DECADE, workers=WORKERS,
        cells=CELLS, ngspice="ngspice"):
    """Extract, fit and judge every corner; print the tables."""
    start = time.monotonic()
    folder = Path(out) / "extract"
    bounds = fitcheck.read_bounds()
    names = corners or [corner.name for corner in read_corners(limits)]
    results = []
    for name in names:
        extraction = extract(name, folder, limits, points_per_decade, workers, cells, ngspice)
        model = extraction.per_width()
        print(f"{extraction.corner.name}: {passive_values.describe(extraction.passives)}")
        print(element_table(extraction))
        print(spread_table(extraction))
        print(law_table(model))
        residuals = law_residuals(extraction, model)
        print("laws against the fitted cells: " + ", ".join(
            f"{name} {value:.2f} ps" if name == "tau" else f"{name} {value:.1f}%" for name, value in residuals.items()))
        print(fitcheck.table(extraction.corner.name, extraction.judgements(model), bounds), flush=True)
        results.append(extraction)
    print(f"extract: {len(results)} corners in {time.monotonic() - start:.1f} s")
    return results
