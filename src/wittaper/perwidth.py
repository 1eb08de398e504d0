# Per-width small-signal extraction

import dataclasses
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import bias as bias_cell
from . import cache, cellfit, description, fitcheck, netlist, reader, spice
from . import passives as passive_values
from .corners import LIMITS, TYPICAL_CORNER, read_corners
from .smallsignal import effective

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "designs" / "gain_cells.toml"
FORMAT = 2
BIAS_FORMAT = 1

# Fitted and held-out geometries (um)
WIDTHS = (30.0, 60.0, 90.0)
FINGERS = (2.5, 5.0, 10.0)
HELD_OUT = ((45.0, 7.5),)

# Bench sweep and runs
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
EFFECTIVE_FREQUENCY = 5e9

# Operating point vectors
INSTANCES = {"common_source": bias_cell.CELL_SOURCE, "common_gate": bias_cell.CELL_GATE}
QUANTITIES = ("ids", "gm", "gmb", "gds", "rg", "cjs", "cjd", "lp_rwell", "vds", "vdss")
REPLICA_CURRENT = bias_cell.device_vector(bias_cell.REPLICA_SOURCE, "ids")
OPERATING = ("v(vgb)", "v(x1.mid)", REPLICA_CURRENT) + tuple(
    bias_cell.device_vector(instance, quantity) for instance in INSTANCES.values() for quantity in QUANTITIES)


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
    return reader.read_gain_cells(path)[0]


def cell(base, geometry):
    gain = dataclasses.replace(base, name=f"extract_{geometry.name}",
                               device=description.Device(width=geometry.width, finger=geometry.finger))
    gain.check(gain.name)
    return gain


# Bias cells

def finger_name(finger):
    return f"f{finger:g}".replace(".", "p")


def bias_key(fingers, typical):
    return {"kit": cache.kit_version(), "format": BIAS_FORMAT, "typical": dataclasses.asdict(typical),
            "fingers": list(fingers), "filter": dataclasses.asdict(bias_cell.FILTER),
            "nmos": dataclasses.asdict(bias_cell.NMOS_UNIT), "pmos": dataclasses.asdict(bias_cell.PMOS_UNIT)}


def bias_from_dict(data):
    values = dict(data)
    values["replica"] = description.Device(**values["replica"])
    values["filter"] = description.Capacitor(**values["filter"])
    return description.Bias(**values)


def bias_cells(folder, limits=LIMITS, workers=WORKERS, ngspice="ngspice"):
    """The project's bias cell for each finger width of the geometries, sized at the typical corner and cached."""
    # Look up the cache
    fingers = sorted({item.finger for item in geometries()})
    typical = find_corner(TYPICAL_CORNER, limits)
    wanted = json.loads(json.dumps(bias_key(fingers, typical)))
    file = cache.path("bias", typical.name, wanted, folder)
    data = cache.load(file, wanted)
    if data is not None:
        return {float(finger): bias_from_dict(item) for finger, item in data.items()}

    # Size bias cells in parallel
    runs = Path(folder) / "runs" / "bias"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {finger: pool.submit(bias_cell.size, finger, runs / finger_name(finger), limits=limits,
                                       ngspice=ngspice) for finger in fingers}
        found = {finger: future.result().bias for finger, future in futures.items()}
    cache.store(file, wanted, {f"{finger:g}": dataclasses.asdict(item) for finger, item in found.items()})
    for finger, item in found.items():
        print(f"extract: bias cell for {finger:g} um fingers: {item.replica.fingers} replica finger(s), "
              f"mirror {item.mirror_ratio}", flush=True)
    return found


# sp bench

def deck(gain, corner, bias, points_per_decade=POINTS_PER_DECADE):
    """S-parameter bench of one cell, biased by the bias cell: port 1 on G, port 2 on D through an ideal
    bias tee.

    VGB is held at RF ground, as the two-port of smallsignal takes the bias resistor to ground."""
    vectors = " ".join(S_VECTORS)
    lines = [f"{gain.name} small-signal at {corner.name}",
             *corner.library_lines(),
             f".temp {corner.temp:g}",
             f".options itl1={ITERATIONS}",
             netlist.gain_cell(gain, "wittaper.perwidth"),
             bias_cell.subcircuit(bias, "wittaper.perwidth"),
             f"X1 G D VGB VDD VSS {gain.name}",
             f"Xbias IBIAS VGB VDD VSS {bias_cell.NAME}",
             "Vss VSS 0 0",
             f"Vdd VDD VSS {corner.vdd:g}",
             f"Iref VDD IBIAS {bias.reference_current_ua * 1e-6:.6e}",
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

    # Read each line's S matrix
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


# Cell measurements

@dataclass(frozen=True)
class Measurement:
    """One cell's bias point, its devices' operating points and its S-parameters at one corner."""

    geometry: Geometry
    vgb: float
    mid: float
    current: float
    replica_density: float
    operating: dict
    frequency: numpy.ndarray
    s: numpy.ndarray

    def as_dict(self):
        return {"geometry": dataclasses.asdict(self.geometry), "vgb": self.vgb, "mid": self.mid,
                "current": self.current, "replica_density": self.replica_density, "operating": self.operating,
                "frequency": self.frequency.tolist(),
                "s": numpy.stack([self.s.real, self.s.imag], axis=-1).tolist()}

    @classmethod
    def from_dict(cls, data):
        pairs = numpy.array(data["s"], dtype=float)
        return cls(geometry=Geometry(**data["geometry"]), vgb=data["vgb"], mid=data["mid"], current=data["current"],
                   replica_density=data["replica_density"], operating=data["operating"],
                   frequency=numpy.array(data["frequency"], dtype=float), s=pairs[..., 0] + 1j * pairs[..., 1])

    def known(self):
        """Operating-point elements and gate resistance of each device."""
        found = {}
        for role in cellfit.ROLES:
            _, fingers = cellfit.device_geometry(self.geometry.width, self.geometry.finger, role)
            found[role] = cellfit.operating_elements(self.operating[role], fingers)
        return found


def measure(gain, geometry, corner, bias, folder, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Run the S-parameter bench of one cell with its bias cell."""
    folder = Path(folder)
    text = spice.run(deck(gain, corner, bias, points_per_decade), folder, ngspice, name="sp")
    values = spice.parse(text, OPERATING)
    frequency, s = read_results(folder)

    # Collect the measurement
    operating = {role: {quantity: values[bias_cell.device_vector(instance, quantity)] for quantity in QUANTITIES}
                 for role, instance in INSTANCES.items()}
    current = operating["common_source"]["ids"]
    if not current > 0:
        raise ExtractError(f"{gain.name} at {corner.name}: common-source current {current:.3e} A")
    result = Measurement(geometry=geometry, vgb=values["v(vgb)"], mid=values["v(x1.mid)"], current=current,
                         replica_density=values[REPLICA_CURRENT] / bias.replica.width, operating=operating,
                         frequency=frequency, s=s)
    role = ", not fitted" if geometry.held_out else ""
    print(f"extract: {corner.name}: W {geometry.width:g} um in {geometry.finger:g} um fingers{role}: "
          f"VGB {result.vgb:.4f} V, Id {current * 1e3:.3f} mA, gm {operating['common_source']['gm'] * 1e3:.2f} mS, "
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

    def fit(self, measurement):
        """Cascode fitted to one measurement on its own."""
        widths = {role: cellfit.device_geometry(measurement.geometry.width, measurement.geometry.finger, role)[0]
                  for role in cellfit.ROLES}
        gate = {role: measurement.operating[role]["rg"] for role in cellfit.ROLES}
        try:
            return cellfit.fit_cell(measurement.frequency, measurement.s, self.network(), measurement.known(), widths,
                                    gate, PORT_IMPEDANCE)
        except cellfit.FitError as error:
            raise cellfit.FitError(f"{self.corner.name} W {measurement.geometry.width:g} "
                                   f"F {measurement.geometry.finger:g}: {error}") from None

    def fitted(self):
        return [item for item in self.measurements if not item.geometry.held_out]

    def cells(self):
        """Cascode fitted to each measurement on its own, the one left out of the fit included."""
        return [self.fit(item) for item in self.measurements]

    def per_width(self, cells=None):
        """Per-width model from the fitted geometries; cells may pass their fits, in the order of fitted()."""
        fitted = self.fitted()
        cells = cells if cells is not None else [self.fit(item) for item in fitted]
        return cellfit.PerWidth.fit(self.corner.name, self.kit, self.passives,
                                    [(item.geometry.width, item.geometry.finger) for item in fitted], cells)

    def rebuilt(self, model, measurement):
        """S-parameters of one geometry rebuilt from the per-width model."""
        parameters = model.at(measurement.geometry.width, measurement.geometry.finger)
        return cellfit.embed(measurement.frequency, parameters, self.network(), PORT_IMPEDANCE)

    def judgements(self, model=None):
        model = model or self.per_width()
        return [fitcheck.judge(self.corner.name, item.geometry.width, item.geometry.finger, item.geometry.held_out,
                               item.frequency, item.s, self.rebuilt(model, item))
                for item in self.measurements]


def key(corner, base, points_per_decade, biases):
    """Everything that decides an extraction's results, for its cache file."""
    value = {"kit": cache.kit_version(), "format": FORMAT, "corner": dataclasses.asdict(corner),
             "typical": TYPICAL_CORNER, "geometries": [dataclasses.asdict(item) for item in geometries()],
             "cell": {name: dataclasses.asdict(getattr(base, name))
                      for name in ("coupling", "bias_resistor", "bypass", "damper")},
             "length": base.device.length, "points_per_decade": points_per_decade,
             "sweep": [START, STOP], "operating": list(QUANTITIES),
             "bias": {f"{finger:g}": dataclasses.asdict(item) for finger, item in sorted(biases.items())}}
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
    # Check the options
    if not 1 <= workers <= WORKERS_MAX:
        raise ExtractError(f"{workers} workers; run 1 to {WORKERS_MAX} ngspice processes at once")
    if not 1 <= points_per_decade <= 1000:
        raise ExtractError(f"{points_per_decade} points a decade; the sweep needs 1 to 1000")

    # Key the cache
    corner = find_corner(corner, limits)
    base = template(cells)
    biases = bias_cells(folder, limits, workers, ngspice)
    wanted = key(corner, base, points_per_decade, biases)
    file = cache.path("cell", corner.name, wanted, folder)
    values = passives(corner, folder, ngspice, limits)

    # Load or run the cells
    data = cache.load(file, wanted)
    if data is not None:
        measurements = tuple(Measurement.from_dict(item) for item in data["measurements"])
        print(f"extract: {corner.name}: {len(measurements)} cells from {file}", flush=True)
    else:
        runs = Path(folder) / "runs" / corner.name

        # Run geometries in parallel
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(measure, cell(base, item), item, corner, biases[item.finger], runs / item.name,
                                   points_per_decade, ngspice) for item in geometries()]
            measurements = tuple(future.result() for future in futures)
        cache.store(file, wanted, {"measurements": [item.as_dict() for item in measurements]})
        print(f"extract: {corner.name}: {len(measurements)} cells cached in {file}", flush=True)
    return Extraction(corner=corner, kit=wanted["kit"], passives=values, base=base, measurements=measurements)


def per_width(corner, **options):
    """Per-width model of one corner (a Corner or its name)."""
    return extract(corner, **options).per_width()


# Report tables

def _label(geometry):
    return f"W {geometry.width:g} F {geometry.finger:g}"


def element_table(extraction, cells):
    """Elements of each cell: those fitted to its S-parameters, and those of the kit's operating point."""
    lines = [f"{extraction.corner.name}: elements of each cell, fitted (Rg, Cgs, Cgd, tau) and from the operating "
             f"point; CS is the common-source device, CG the common-gate device",
             f"{'geometry':<13} {'VGB':>6} {'Id':>6} {'CS Rg':>6} {'Cgs':>6} {'Cgd':>6} {'tau':>6} {'CG Rg':>6} "
             f"{'Cgs':>6} {'Cgd':>6} {'tau':>6} {'CS gm':>6} {'gds':>6} {'Cjd':>6} {'Rwell':>6} {'CG gm':>6} "
             f"{'gmb':>6} {'gds':>6} {'Cjs':>6} {'Cjd':>6} {'Rwell':>6}",
             f"{'':<13} {'V':>6} {'mA':>6} {'ohm':>6} {'fF':>6} {'fF':>6} {'ps':>6} {'ohm':>6} {'fF':>6} {'fF':>6} "
             f"{'ps':>6} {'mS':>6} {'mS':>6} {'fF':>6} {'ohm':>6} {'mS':>6} {'mS':>6} {'mS':>6} {'fF':>6} {'fF':>6} "
             f"{'ohm':>6}"]
    for item, cell in zip(extraction.measurements, cells):
        source, gate = cell.common_source, cell.common_gate
        values = [item.vgb, item.current * 1e3]
        for device in (source, gate):
            values += [device.rg, device.cgs * 1e15, device.cgd * 1e15, device.tau * 1e12]
        values += [source.gm * 1e3, source.gds * 1e3, source.cjd * 1e15, source.rwell]
        values += [gate.gm * 1e3, gate.gmb * 1e3, gate.gds * 1e3, gate.cjs * 1e15, gate.cjd * 1e15, gate.rwell]
        lines.append(f"{_label(item.geometry):<13} {values[0]:6.4f} "
                     + " ".join(f"{value:6.4g}" for value in values[1:]))
    return "\n".join(lines)


def effective_table(extraction, cells, frequency=EFFECTIVE_FREQUENCY):
    """Rg, Cgs, Rds, Cds, gm and Cgd of each fitted cell as lumped elements would show them at one frequency."""
    lines = [f"{extraction.corner.name}: effective elements of each cell at {frequency / 1e9:g} GHz",
             f"{'geometry':<13} {'Rg':>7} {'Cgs':>7} {'Rds':>7} {'Cds':>7} {'gm':>7} {'Cgd':>7}",
             f"{'':<13} {'ohm':>7} {'fF':>7} {'ohm':>7} {'fF':>7} {'mS':>7} {'fF':>7}"]
    for item, cell in zip(extraction.measurements, cells):
        found = effective(cell, frequency)
        lines.append(f"{_label(item.geometry):<13} {found.rg:7.2f} {found.cgs * 1e15:7.2f} {found.rds:7.0f} "
                     f"{found.cds * 1e15:7.2f} {found.gm * 1e3:7.3f} {found.cgd * 1e15:7.3f}")
    return "\n".join(lines)


def spread_table(extraction, model, points=(START, 10e9, STOP)):
    """Output resistance and reverse capacitance read at single frequencies, from ngspice and from the model."""
    heads = " ".join(f"{f'Rds {point / 1e9:g} GHz':>15}" for point in points)
    heads += " " + " ".join(f"{f'Cgd {point / 1e9:g} GHz':>13}" for point in points)
    lines = [f"{extraction.corner.name}: output resistance 1 / Re Y22 (ohm) and reverse capacitance -Im Y12 / w (fF) "
             f"at the common-source gate node, ngspice / per-width model",
             f"{'geometry':<13} {heads}"]
    network = extraction.network()
    for item in extraction.measurements:
        indices = [int(numpy.argmin(numpy.abs(item.frequency - point))) for point in points]
        frequency = item.frequency[indices]
        omega = 2 * numpy.pi * frequency
        measured = cellfit.deembed(frequency, cellfit.s_to_y(item.s[indices]), network)
        rebuilt = model.at(item.geometry.width, item.geometry.finger).admittance(omega)
        cells = [f"{1 / measured[index, 1, 1].real:7.0f}/{1 / rebuilt[index, 1, 1].real:<7.0f}"
                 for index in range(len(points))]
        cells += [f"{-measured[index, 0, 1].imag / omega[index] * 1e15:6.2f}/"
                  f"{-rebuilt[index, 0, 1].imag / omega[index] * 1e15:<6.2f}" for index in range(len(points))]
        lines.append(f"{_label(item.geometry):<13} {' '.join(cells)}")
    return "\n".join(lines)


def law_table(model, width=None):
    """Per-width values of a model at each fitted finger width, per um of each device's own width."""
    width = width or WIDTHS[1]
    lines = [f"{model.corner}: per-width model ({model.kit}) at W = {width:g} um, the common-gate device "
             f"{2 * width:g} um; values per um of the device's own width",
             f"{'device':<13} {'F':>4} {'gm':>7} {'gmb':>7} {'gds':>7} {'Cgs':>6} {'Cgd':>6} {'Cjs':>6} {'Cjd':>6} "
             f"{'tau':>6} {'Rg':>6} {'Rwell':>6}",
             f"{'':<13} {'um':>4} {'mS/um':>7} {'mS/um':>7} {'uS/um':>7} {'fF/um':>6} {'fF/um':>6} {'fF/um':>6} "
             f"{'fF/um':>6} {'ps':>6} {'ohm':>6} {'ohm':>6}"]
    for role in cellfit.ROLES:
        for finger in FINGERS:
            device = getattr(model.at(width, finger), role)
            own, _ = cellfit.device_geometry(width, finger, role)
            lines.append(f"{role.replace('_', ' '):<13} {finger:4g} {device.gm / own * 1e3:7.4f} "
                         f"{device.gmb / own * 1e3:7.4f} {device.gds / own * 1e6:7.2f} {device.cgs / own * 1e15:6.3f} "
                         f"{device.cgd / own * 1e15:6.3f} {device.cjs / own * 1e15:6.3f} "
                         f"{device.cjd / own * 1e15:6.3f} {device.tau * 1e12:6.3f} {device.rg:6.2f} "
                         f"{device.rwell:6.1f}")
    for role in cellfit.ROLES:
        terms = model.laws[f"{role}.rg"].terms()
        constant, proportional, inverse = model.rg_parts(width, FINGERS[1], role)
        lines.append(f"{role.replace('_', ' ')} Rg = " + " + ".join(f"{value:.4g} {name}" for name, value in
                                                                    terms.items())
                     + f" (ohm, W and F in um); at F = {FINGERS[1]:g} um: {constant:.2f} + {proportional:.2f} + "
                       f"{inverse:.2f} ohm")
    return "\n".join(lines)


def law_residuals(extraction, model, cells):
    """Largest departure of each law from the fitted cells, in percent (tau in ps)."""
    found = {}
    fitted = [(item, cell) for item, cell in zip(extraction.measurements, cells) if not item.geometry.held_out]
    for name, law in model.laws.items():
        errors = []
        for item, cell in fitted:
            value = cellfit.element(cell, name)
            predicted = law(item.geometry.width, item.geometry.finger)
            errors.append(abs(predicted - value) * 1e12 if name.endswith(".tau") else abs(predicted / value - 1) * 100)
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
        # Extract and fit the corner
        extraction = extract(name, folder, limits, points_per_decade, workers, cells, ngspice)
        fits = extraction.cells()
        model = extraction.per_width([fit for item, fit in zip(extraction.measurements, fits)
                                      if not item.geometry.held_out])

        # Print the tables
        print(f"{extraction.corner.name}: {passive_values.describe(extraction.passives)}")
        print(element_table(extraction, fits))
        print(effective_table(extraction, fits))
        print(spread_table(extraction, model))
        print(law_table(model))
        residuals = law_residuals(extraction, model, fits)
        print("laws against the fitted cells: " + ", ".join(
            f"{name} {value:.2f} ps" if name.endswith(".tau") else f"{name} {value:.2f}%"
            for name, value in residuals.items()))
        print(fitcheck.table(extraction.corner.name, extraction.judgements(model), bounds), flush=True)
        results.append(extraction)
    print(f"extract: {len(results)} corners in {time.monotonic() - start:.1f} s")
    return results
