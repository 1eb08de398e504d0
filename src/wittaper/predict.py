# Amplifier prediction

import argparse
import dataclasses
import functools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import amplifier_netlist, cache, figures, inductance, invariants, model, perwidth, reader, spice
from .corners import LIMITS, read_corners
from .description import SEGMENTS

ROOT = Path(__file__).resolve().parents[2]
INVARIANTS = invariants.FILE
BENCH = ROOT / "benches" / "sp.sp"
MODELS = ROOT / "models" / "wittaper.lib"

# sp bench VDD bond wire
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.5

# Agreement band and sweep. The model is compared on a grid of its own, points a decade from 0.1 to
# 45 GHz, not on the bench's octave grid, which the figures are read on.
START = 0.1e9
STOP = 40e9
POINTS_PER_DECADE = 20
WORKERS_MAX = 3

# Frequency at which the cells' shunt capacitances are read for the cut-off, low enough that
# Rg Cgs and the bias resistor barely move them
CUTOFF_PROBE = 1e9

BENCH_INSTANCE = "Xdut RFIN RFOUT VDD IBIAS VSS "
BENCH_POINTS = ".param sp_points"
BENCH_SWEEP = "sp oct "
DECADE_SWEEP = "sp dec $&sp_points 0.1g 45g"
TOUCHSTONE = "sp.s2p"


class PredictError(RuntimeError):
    """A prediction or comparison that cannot be made; names the input."""


# Corner values

@dataclasses.dataclass(frozen=True)
class CornerValues:
    """Everything the model takes from one corner: its per-width cell model and its passive values."""

    corner: object
    per_width: object
    passives: object


_corner_values = {}


def corner_values(corner, folder=cache.FOLDER, workers=perwidth.WORKERS, limits=LIMITS):
    """A corner's values from the extraction cache, kept for the rest of the process.

    The first call for a corner runs the extraction if its cache file is missing; every later call
    is a lookup."""
    found = perwidth.find_corner(corner, limits)
    key = (found, str(folder))
    if key not in _corner_values:
        per_width = perwidth.per_width(found.name, folder=folder, workers=workers, limits=limits)
        passives = perwidth.passives(found.name, folder=folder, limits=limits)
        _corner_values[key] = CornerValues(found, per_width, passives)
    return _corner_values[key]


# Network from a description

@functools.lru_cache(maxsize=None)
def spiral_model(spiral):
    """L, R and the estimated C of one spiral, as models/wittaper.lib computes them."""
    return inductance.electrical(spiral)


def segment(spiral, joint, joint_capacitance=0.0):
    values = spiral_model(spiral)
    return model.Line(inductance=values.inductance, resistance=values.resistance,
                      capacitance=values.capacitance + joint_capacitance, joint=joint)


def supply(amplifier, passives):
    """The bench's VDD bond wire, the decoupling arrays and every gain cell's bypass behind its damper.

    Every plate's bottom plate sits on VSS, so none loads VDD."""
    decoupling = amplifier.decoupling
    plate = passives.capacitance(decoupling.plate)
    branches = [model.Decoupling(decoupling.direct * plate),
                model.Decoupling(decoupling.damped * plate, damping=passives.resistance(decoupling.damper))]
    for cell in amplifier.cells:
        branches.append(model.Decoupling(passives.capacitance(cell.gain.bypass),
                                         damping=passives.resistance(cell.gain.damper)))
    return model.Supply(BOND_INDUCTANCE, BOND_RESISTANCE, tuple(branches))


def amplifier_input(amplifier, values, joints=None, bottom_plates=True, stubs=None):
    """The model's network of a described amplifier at one corner (CornerValues); runs no ngspice.

    Each gain cell takes PerWidth.at and PerWidth.gate_network at the corner, each segment the spiral
    model with the estimated capacitance and the joint's inductance from joints (the netlist's default
    joints when none are given), and the terminations and decoupling the corner's passive values. VGB
    is RF ground, as in the model. bottom_plates=False leaves out the coupling capacitors' bottom
    plates, which the kit's cap_cmim does not simulate, to compare with a schematic netlist. stubs gives
    each cell's drawn stub inductances {"gate": H, "drain": H} from the lines to its gain cell, which no
    netlist carries, and may give the stubs' own capacitance ("gate_capacitance", "drain_capacitance",
    F, put at the gain cell) and each segment's joint capacitance ("joints", {segment: F}); without it
    the stubs and the wiring's capacitance are left out, as the schematic leaves them."""
    count = len(amplifier.cells)
    joints = joints or amplifier_netlist.Joints.uniform(count)
    if len(joints.lengths) != count:
        raise PredictError(f"{amplifier.name}: {len(joints.lengths)} joint sets for {count} unit cells")
    passives = values.passives

    # Build each unit cell
    cells = []
    for index, cell in enumerate(amplifier.cells):
        gain = cell.gain
        network = values.per_width.gate_network(gain)
        wiring = stubs[index] if stubs is not None else {}
        lines = {name: segment(getattr(cell, name).spiral,
                               joints.inductance(index, name, getattr(cell, name).spiral.width),
                               wiring.get("joints", {}).get(name, 0.0))
                 for name in SEGMENTS}
        taps = stubs[index] if stubs is not None else {"gate": 0.0, "drain": 0.0}
        plate = network.bottom_plate if bottom_plates else 0.0
        cells.append(model.CellInput(values.per_width.at(gain.device.width, gain.device.finger),
                                     coupling=network.coupling, bottom_plate=plate + taps.get("gate_capacitance", 0.0),
                                     bias_resistance=network.bias_resistance, gate_tap=taps["gate"],
                                     drain_tap=taps["drain"], drain_plate=taps.get("drain_capacitance", 0.0),
                                     **lines))

    # Add terminations and supply
    return model.AmplifierInput(tuple(cells), gate_termination=passives.resistance(amplifier.termination.gate),
                                drain_termination=passives.resistance(amplifier.termination.drain),
                                supply=supply(amplifier, passives), port_impedance=amplifier.port_impedance)


def response(frequency, amplifier, values, joints=None, bottom_plates=True, stubs=None):
    """S21, S11 and S22 of a described amplifier at one corner by the cell-by-cell model."""
    return model.response(frequency, amplifier_input(amplifier, values, joints, bottom_plates, stubs))


# Line cut-off

@dataclasses.dataclass(frozen=True)
class Cutoff:
    """Cut-off frequency (Hz) of each line, the lowest over its unit cells."""

    gate: float
    drain: float

    @property
    def lower(self):
        return min(self.gate, self.drain)


def section_cutoff(inductance_per_section, capacitance_per_section):
    """Cut-off of a constant-k low-pass ladder, 1 / (pi sqrt(L C)), from one section's L and C."""
    if not (inductance_per_section > 0 and capacitance_per_section > 0):
        raise PredictError(f"a line section of {inductance_per_section:.4g} H and {capacitance_per_section:.4g} F "
                           f"has no cut-off")
    return 1 / (math.pi * math.sqrt(inductance_per_section * capacitance_per_section))


def cutoff(network, probe=CUTOFF_PROBE):
    """Cut-off of the gate and drain lines of a model network.

    A unit cell is one section: the L of its two segments with their joints, and the C of its two
    segments with the cell's own shunt capacitance, read at the probe frequency (the coupling
    capacitor in series with Cgs and the bottom plate on the gate line, Cds on the drain line)."""
    omega = numpy.array([2 * math.pi * probe])
    gate = []
    drain = []
    for index, cell in enumerate(network.cells):
        for name in SEGMENTS:
            if not isinstance(getattr(cell, name), model.Line):
                raise PredictError(f"cells[{index}].{name}: the cut-off needs a Line, not a Section")
        gate_shunt = float(model.gate_admittance(omega, cell).imag[0]) / omega[0]
        drain_shunt = float(numpy.imag(model.drain_admittance(omega, cell.parameters))[0]) / omega[0]
        for lines, shunt, found in (((cell.gate_left, cell.gate_right), gate_shunt, gate),
                                    ((cell.drain_left, cell.drain_right), drain_shunt, drain)):
            series = sum(line.inductance + line.joint for line in lines)
            found.append(section_cutoff(series, sum(line.capacitance for line in lines) + shunt))
    return Cutoff(gate=min(gate), drain=min(drain))


# Agreement bounds

@dataclasses.dataclass(frozen=True)
class Bounds:
    s21_error_db: float
    s11_error_db: float


def read_bounds(path=INVARIANTS):
    """Bounds of the [model_agreement] table of the invariants."""
    try:
        return Bounds(**invariants.bounds("model_agreement", ("s21_error_db", "s11_error_db"),
                                          "the model-agreement bounds", path))
    except invariants.InvariantError as error:
        raise PredictError(str(error)) from None


# sp bench runs

def spiral_instances(text):
    """Netlist with every inductor2 line called as the subcircuit it is in models/wittaper.lib."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Ll" and words[4].lower() == "inductor2":
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench_body(name, points_per_decade, bench=BENCH):
    """The sp bench's lines below its title, on the amplifier's own subcircuit.

    points_per_decade None keeps the bench's own octave grid, on which the figures are read. A number
    sweeps 0.1 to 45 GHz at that many points a decade instead, the grid on which the model is compared."""
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise PredictError(f"{bench}: cannot be read ({error.strerror})") from None

    # Set instance and sweep
    body = []
    found = {"instance": 0, "points": 0, "sweep": 0}
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.startswith(BENCH_INSTANCE):
            line = BENCH_INSTANCE + name
            found["instance"] += 1
        elif line.startswith(BENCH_POINTS):
            if points_per_decade is not None:
                line = f"{BENCH_POINTS} = {points_per_decade}"
            found["points"] += 1
        elif line.startswith(BENCH_SWEEP):
            if points_per_decade is not None:
                line = DECADE_SWEEP
            found["sweep"] += 1
        body.append(line)

    # Require one of each line
    for item, count in found.items():
        if count != 1:
            raise PredictError(f"{bench}: expected one {item} line ('{BENCH_INSTANCE.strip()}', "
                               f"'{BENCH_POINTS}' and '{BENCH_SWEEP}'), found {count}")
    return body


def bench_deck(text, name, corner, points_per_decade=POINTS_PER_DECADE, bench=BENCH):
    """The sp bench around a netlist whose top subcircuit is name, at a corner's models, temperature and supply."""
    return "\n".join([f"{name} sp bench at {corner.name}",
                      *corner.library_lines(),
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}",
                      f'.include "{MODELS}"',
                      spiral_instances(text),
                      *bench_body(name, points_per_decade, bench),
                      ".end"]) + "\n"


def deck(amplifier, corner, joints=None, points_per_decade=POINTS_PER_DECADE, bench=BENCH, source="wittaper.predict"):
    """The sp bench of a described amplifier's generated netlist; points_per_decade None for the bench's own grid."""
    return bench_deck(amplifier_netlist.netlist_text(amplifier, source, joints), amplifier.name, corner, points_per_decade,
                      bench)


def run_bench(deck_text, folder, port_impedance=50.0, ngspice="ngspice"):
    """Run an sp bench deck in its own folder; its sweep and ngspice's wall time in seconds."""
    start = time.perf_counter()
    spice.run(deck_text, folder, ngspice, name="sp")
    seconds = time.perf_counter() - start
    try:
        sweep = figures.read_touchstone(Path(folder) / TOUCHSTONE, port_impedance)
    except figures.FigureError as error:
        raise PredictError(str(error)) from None
    return sweep, seconds


def simulate(amplifier, corner, folder, joints=None, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Run the sp bench of a described amplifier; its sweep and ngspice's wall time in seconds."""
    return run_bench(deck(amplifier, corner, joints, points_per_decade), folder, amplifier.port_impedance, ngspice)


# Model comparison

@dataclasses.dataclass(frozen=True)
class Worst:
    """Largest difference of two magnitudes in dB, the frequency (Hz) where it falls and the reference there (dB)."""

    error_db: float
    frequency: float
    level_db: float


def worst_error(frequency, found_db, reference_db):
    """Largest absolute difference in dB; the lowest frequency where two are equal."""
    found_db = numpy.asarray(found_db, dtype=float)
    reference_db = numpy.asarray(reference_db, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if not (found_db.shape == reference_db.shape == frequency.shape) or frequency.size == 0:
        raise PredictError(f"cannot compare {found_db.shape} values with {reference_db.shape} on {frequency.shape} "
                           f"frequencies")
    difference = numpy.abs(found_db - reference_db)
    if not numpy.all(numpy.isfinite(difference)):
        at = frequency[~numpy.isfinite(difference)][0]
        raise PredictError(f"a magnitude is not finite at {at / 1e9:.4g} GHz")
    index = int(numpy.argmax(difference))
    return Worst(float(difference[index]), float(frequency[index]), float(reference_db[index]))


@dataclasses.dataclass(frozen=True)
class Agreement:
    """The model against ngspice on one amplifier at one corner, over the band from START to stop."""

    name: str
    corner: str
    cutoff: Cutoff
    stop: float
    points: int
    s21: Worst
    s11: Worst
    s22: Worst
    model_seconds: float = 0.0
    spice_seconds: float = 0.0
    reverse: tuple = ()

    def misses(self, bounds):
        """Bounded figures outside their bounds, as text."""
        found = []
        for label, worst, bound in (("S21", self.s21, bounds.s21_error_db), ("S11", self.s11, bounds.s11_error_db)):
            if not worst.error_db <= bound:
                found.append(f"{label} {describe(worst)}, bound {bound:g} dB")
        return found

    def line(self):
        return (f"{self.name} at {self.corner}: cut-off gate {self.cutoff.gate / 1e9:.2f} GHz, drain "
                f"{self.cutoff.drain / 1e9:.2f} GHz; {self.points} points from 0.1 to {self.stop / 1e9:.2f} GHz; "
                f"S21 {describe(self.s21)}; S11 {describe(self.s11)}; S22 (no bound) {describe(self.s22)}; "
                f"model {self.model_seconds * 1e3:.1f} ms, ngspice {self.spice_seconds:.2f} s"
                + (f"; with the cells' reverse transfer (nodal, not judged) S21 {describe(self.reverse[0])}, "
                   f"S11 {describe(self.reverse[1])}" if self.reverse else ""))


def describe(worst):
    return f"{worst.error_db:.2f} dB at {worst.frequency / 1e9:.3g} GHz (ngspice {worst.level_db:.1f} dB)"


def band_stop(lines):
    """Top of the agreement band: the lower line cut-off, at most STOP."""
    return min(lines.lower, STOP)


def compare(name, corner, sweep, found, lines, reverse=None):
    """Point-by-point difference of the model's response and an ngspice sweep on the same frequencies.

    reverse, a response of the same network with the cells' reverse transfer, is compared as well
    and reported beside the model, never judged."""
    if found.frequency.shape != sweep.frequency.shape or not numpy.allclose(found.frequency, sweep.frequency,
                                                                             rtol=1e-12, atol=0):
        raise PredictError(f"{name} at {corner}: the model and ngspice are on different frequencies")
    stop = band_stop(lines)
    try:
        mask = figures.within(sweep, (START, stop))
    except figures.FigureError as error:
        raise PredictError(str(error)) from None
    if numpy.count_nonzero(mask) < 2:
        raise PredictError(f"{name} at {corner}: fewer than two points from {START / 1e9:g} to {stop / 1e9:.3g} GHz")
    frequency = sweep.frequency[mask]

    def worst(response, label):
        row, column = {"s21": (2, 1), "s11": (1, 1), "s22": (2, 2)}[label]
        return worst_error(frequency, model.decibels(getattr(response, label)[mask]),
                           figures.decibels(sweep.parameter(row, column)[mask]))

    return Agreement(name=name, corner=corner, cutoff=lines, stop=stop, points=int(numpy.count_nonzero(mask)),
                     s21=worst(found, "s21"), s11=worst(found, "s11"), s22=worst(found, "s22"),
                     reverse=() if reverse is None else (worst(reverse, "s21"), worst(reverse, "s11")))


def agreement(amplifier, corner, folder, joints=None, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice",
              values=None):
    """Run the sp bench of a described amplifier at a corner and compare the model with it.

    The bench simulates the schematic netlist, whose cap_cmim has no bottom plate, so the model leaves
    the bottom plates out too."""
    values = values or corner_values(corner)
    sweep, spice_seconds = simulate(amplifier, values.corner, folder, joints, points_per_decade, ngspice)

    # Time the model
    start = time.perf_counter()
    network = amplifier_input(amplifier, values, joints, bottom_plates=False)
    found = model.response(sweep.frequency, network)
    model_seconds = time.perf_counter() - start

    # Compare with ngspice
    reverse = model.nodal_response(sweep.frequency, network, reverse=True)
    result = compare(amplifier.name, values.corner.name, sweep, found, cutoff(network), reverse)
    return dataclasses.replace(result, model_seconds=model_seconds, spice_seconds=spice_seconds)


# Command line

def table(results, bounds):
    """Worst errors of every amplifier and corner, with the ngspice level where each falls, and beside
    them the nodal solution's with the cells' reverse transfer (not judged)."""
    lines = [f"{'amplifier':<15} {'corner':<10} {'band to':>8} {'S21':>6} {'at':>6} {'level':>6} {'S11':>6} {'at':>6} "
             f"{'level':>6}  {'reverse':>7} {'at':>6} {'S11':>6} {'at':>6}  "
             f"verdict (S21 {bounds.s21_error_db:g} dB, S11 {bounds.s11_error_db:g} dB)",
             f"{'':<15} {'':<10} {'GHz':>8} {'dB':>6} {'GHz':>6} {'dB':>6} {'dB':>6} {'GHz':>6} {'dB':>6}  "
             f"{'S21 dB':>7} {'GHz':>6} {'dB':>6} {'GHz':>6}"]
    for item in results:
        misses = [text.split()[0] for text in item.misses(bounds)]
        reverse = (f"{item.reverse[0].error_db:7.2f} {item.reverse[0].frequency / 1e9:6.3g} "
                   f"{item.reverse[1].error_db:6.2f} {item.reverse[1].frequency / 1e9:6.3g}" if item.reverse
                   else f"{'-':>7} {'-':>6} {'-':>6} {'-':>6}")
        lines.append(f"{item.name:<15} {item.corner:<10} {item.stop / 1e9:8.2f} {item.s21.error_db:6.2f} "
                     f"{item.s21.frequency / 1e9:6.3g} {item.s21.level_db:6.1f} {item.s11.error_db:6.2f} "
                     f"{item.s11.frequency / 1e9:6.3g} {item.s11.level_db:6.1f}  {reverse}  "
                     f"{'misses ' + ' and '.join(misses) if misses else 'within'}")
    return "\n".join(lines)


def benchmark(amplifier, corner, folder, repeats, points_per_decade=POINTS_PER_DECADE, ngspice="ngspice"):
    """Model and ngspice times on one amplifier from one run: the first model call, the mean of repeats, ngspice."""
    values = corner_values(corner)
    sweep, spice_seconds = simulate(amplifier, values.corner, folder, None, points_per_decade, ngspice)

    # Time a cold first call
    spiral_model.cache_clear()
    start = time.perf_counter()
    response(sweep.frequency, amplifier, values, bottom_plates=False)
    first = time.perf_counter() - start

    # Time the repeated calls
    start = time.perf_counter()
    for _ in range(repeats):
        response(sweep.frequency, amplifier, values, bottom_plates=False)
    mean = (time.perf_counter() - start) / repeats
    return {"points": sweep.frequency.size, "first": first, "mean": mean, "spice": spice_seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wittaper.predict",
                                     description="compare the cell-by-cell model with the sp bench of the same "
                                                 "netlist, or time the two")
    parser.add_argument("design", nargs="+", help="amplifier descriptions")
    parser.add_argument("--corner", action="append", help="run only this corner (repeat for more)")
    parser.add_argument("--out", default=str(ROOT / "build" / "agreement"),
                        help="run folder (default: build/agreement)")
    parser.add_argument("--points", type=int, default=POINTS_PER_DECADE, help="points a decade (default: 20)")
    parser.add_argument("--workers", type=int, default=WORKERS_MAX, help="ngspice runs at once, 1 to 3 (default: 3)")
    parser.add_argument("--benchmark", type=int, metavar="REPEATS",
                        help="time the model over REPEATS calls against one ngspice run at the first corner")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= WORKERS_MAX:
        parser.error(f"--workers must be 1 to {WORKERS_MAX}")
    if arguments.points < 1:
        parser.error("--points must be 1 or more")
    try:
        names = arguments.corner or [corner.name for corner in read_corners()]
        designs = [reader.read_amplifier(path) for path in arguments.design]
        out = Path(arguments.out)

        if arguments.benchmark is not None:
            if arguments.benchmark < 1:
                parser.error("--benchmark needs one repeat or more")
            for item in designs:
                found = benchmark(item, names[0], out / "benchmark" / item.name, arguments.benchmark, arguments.points)
                print(f"benchmark: {item.name} at {names[0]}, {found['points']} frequencies: model "
                      f"{found['first'] * 1e3:.2f} ms on its first call and {found['mean'] * 1e3:.2f} ms on each of "
                      f"{arguments.benchmark} more; ngspice {found['spice']:.2f} s; ngspice / model "
                      f"{found['spice'] / found['mean']:.0f} (first call {found['spice'] / found['first']:.0f})",
                      flush=True)
            return 0

        # Load every corner before the runs start, so that no two threads extract one corner
        bounds = read_bounds()
        for name in names:
            corner_values(name)

        # Compare every design and corner
        jobs = [(item, name) for item in designs for name in names]
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            futures = [pool.submit(agreement, item, name, out / item.name / name, None, arguments.points)
                       for item, name in jobs]
            results = []
            for future in futures:
                results.append(future.result())
                print(results[-1].line(), flush=True)
        print(table(results, bounds))
        return 1 if any(item.misses(bounds) for item in results) else 0
    except (ValueError, RuntimeError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
