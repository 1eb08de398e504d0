# Amplifier search

import argparse
import dataclasses
import hashlib
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import corners as corner_file
from . import (amplifier_netlist, cache, description, figures, inductance, perwidth, predict, reader, spbench, spice,
               tomlfile)
from .description import (Amplifier, Capacitor, DescriptionError, Device, Resistor, Segment, Spiral,
                          Termination, UnitCell)

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "size"
STUDY_FILE = "study.db"
LOCK_FILE = "study.lock"
REFUSED_FILE = "best_refused.toml"

# The sp bench's own octave grid, which resolves the VDD resonance near 0.5 GHz
FREQUENCY = figures.octave_grid()

# Scored rows and their figures
MODEL_ROWS = ("gain", "bandwidth", "input_match", "output_match", "dc_power")
SCREEN_ROWS = MODEL_ROWS + ("stability",)
FIGURES = {"gain": "s21_db", "bandwidth": "bw_ghz", "input_match": "s11_max_db", "output_match": "s22_max_db",
           "dc_power": "pdc_mw", "stability": "mu_min"}
UNITS = {"gain": "dB", "bandwidth": "GHz", "input_match": "dB", "output_match": "dB", "dc_power": "mW",
         "stability": None}
DEFICIT_WEIGHT = 100.0

# Bench parameters, each set on its own default line of the sp bench
BENCH_PARAMETERS = ("iref", "lvss")
NOMINAL_REFERENCE_UA = 100.0

# Settings file keys
KEYS = {
    "": ("limits", "template", "design", "study", "margin", "scale", "cost", "space", "screen"),
    "study": ("seed", "trials", "accept", "progress"),
    "margin": MODEL_ROWS,
    "scale": MODEL_ROWS,
    "cost": ("power", "area"),
    "space": ("cells", "fingers", "finger_widths", "taper", "ring_widths", "ring_diameters", "segment_taper",
              "termination_widths", "coupling_sides"),
    "screen": ("corner",),
}


class SearchError(RuntimeError):
    """A search that cannot run or found no design; names what is missing."""


# Settings files

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None

    def margin(self, value):
        """How far a value lies inside the row's limit, in the row's unit; negative outside."""
        if not math.isfinite(value):
            return -math.inf
        found = []
        if self.low is not None:
            found.append(value - self.low)
        if self.high is not None:
            found.append(self.high - value)
        return min(found)


@dataclass(frozen=True)
class ReferenceRun:
    """One row held with the reference current into IBIAS off nominal, at the corner where it is tightest."""

    row: str
    corner: str
    current_ua: float

    @property
    def label(self):
        return f"{self.corner} at {self.current_ua:g} uA"

    @property
    def scale(self):
        return self.current_ua / NOMINAL_REFERENCE_UA


# An untrimmed reference varies by about 10%, so the power is held 10% high at fast_cold and the gain
# 10% low at slow_hot
REFERENCE_RUNS = (ReferenceRun("dc_power", "fast_cold", 110.0), ReferenceRun("gain", "slow_hot", 90.0))


@dataclass(frozen=True)
class Settings:
    seed: int
    trials: int
    accept: int
    progress: int
    cells: tuple
    fingers: tuple
    finger_widths: tuple
    taper: tuple
    ring_widths: tuple
    ring_diameters: tuple
    segment_taper: tuple
    termination_widths: tuple
    coupling_sides: tuple
    margins: dict
    scales: dict
    cost: dict
    screen_corner: str
    rows: tuple
    limits: Path
    template: Path
    out: Path
    spec: Path = None
    references: tuple = REFERENCE_RUNS


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _table(data, name, path):
    value = data.get(name)
    if not isinstance(value, dict):
        raise SearchError(f"{path}: no [{name}] table")
    return value


def _pair(table, name, where, kind=float):
    value = table.get(name)
    if not (isinstance(value, list) and len(value) == 2 and all(is_number(item) for item in value)):
        raise SearchError(f"{where}.{name}: expected [low, high]")
    if kind is int and not all(is_whole(item) for item in value):
        raise SearchError(f"{where}.{name}: expected whole numbers, found {value}")
    low, high = kind(value[0]), kind(value[1])
    if not low <= high:
        raise SearchError(f"{where}.{name}: {low} is above {high}")
    return low, high


def _read(path, missing):
    return tomlfile.load(path, SearchError, "a TOML file", missing)


def check_keys(data, path):
    """Refuse a key that the search does not read, so that a misspelt setting cannot pass unseen."""
    for table, known in KEYS.items():
        found = data if not table else data.get(table)
        if not isinstance(found, dict):
            continue
        for key in found:
            if key not in known:
                field = f"{table}.{key}" if table else key
                raise SearchError(f"{path}: {field}: unknown key (known: {', '.join(known)})")


def _path(data, name, default, path):
    value = data.get(name, default)
    if not isinstance(value, str) or not value:
        raise SearchError(f"{path}: {name}: expected a path relative to {ROOT}, found {value!r}")
    return ROOT / value


def read_rows(path, named_by=None):
    """The binding rows of a limits file that the search scores, each in the unit the search measures."""
    missing = f"no such file; {named_by} names it as its limits" if named_by else "no such file"
    data = tomlfile.load(path, SearchError, "a limits file", missing)

    # Keep each binding row
    tables = data.get("spec", [])
    if not isinstance(tables, list):
        raise SearchError(f"{path}: spec: expected [[spec]] tables")
    found = {}
    for index, spec in enumerate(tables):
        if not isinstance(spec, dict):
            raise SearchError(f"{path}: spec[{index}]: expected a table")
        name = spec.get("name")
        if spec.get("stretch") or spec.get("samples") or name not in SCREEN_ROWS:
            continue
        where = f"{path}: spec[{index}] ({name})"
        if name in found:
            raise SearchError(f"{where}: a second binding row {name}")
        figure = f"sp.{FIGURES[name]}"
        if spec.get("figure") != figure:
            raise SearchError(f"{where}.figure: {spec.get('figure')!r}, and the search measures {figure}")
        unit = spec.get("unit")
        if unit != UNITS[name]:
            measured = f"in {UNITS[name]}" if UNITS[name] else "without a unit"
            raise SearchError(f"{where}.unit: {unit!r}, and the search measures {name} {measured}")
        for bound in ("min", "max"):
            if bound in spec and not is_number(spec[bound]):
                raise SearchError(f"{where}.{bound}: {spec[bound]!r} is not a number")
        if "min" not in spec and "max" not in spec:
            raise SearchError(f"{where}: no min or max")
        found[name] = Row(name, figure, spec.get("min"), spec.get("max"))

    # Require every screen row
    absent = [name for name in SCREEN_ROWS if name not in found]
    if absent:
        raise SearchError(f"{path}: no binding row {absent[0]}")
    return tuple(found[name] for name in SCREEN_ROWS)


def read_settings(path):
    """Read and check a settings file, its limits file and its screen corner."""
    # Read the tables
    path = Path(path)
    data = _read(path, "no such file")
    check_keys(data, path)
    study = _table(data, "study", path)
    space = _table(data, "space", path)
    screen = _table(data, "screen", path)
    margins = _table(data, "margin", path)
    scales = _table(data, "scale", path)
    cost = _table(data, "cost", path)

    # Check the numbers
    for table, name in ((margins, "margin"), (scales, "scale")):
        for row in MODEL_ROWS:
            if not is_number(table.get(row)):
                raise SearchError(f"{path}: {name}.{row}: missing number")
    for row in MODEL_ROWS:
        if not scales[row] > 0:
            raise SearchError(f"{path}: scale.{row}: {scales[row]} must be above 0, because shortfalls are "
                              f"divided by it")
    for name in ("seed", "trials", "accept", "progress"):
        least = 0 if name == "seed" else 1
        if not is_whole(study.get(name)) or study[name] < least:
            raise SearchError(f"{path}: study.{name}: expected a whole number of {least} or more, found "
                              f"{study.get(name)!r}")
    for name, value in cost.items():
        if not is_number(value) or value < 0:
            raise SearchError(f"{path}: cost.{name}: expected a number of 0 or more, found {value!r}")
    widths = space.get("finger_widths")
    if not (isinstance(widths, list) and widths and all(is_number(item) and item > 0 for item in widths)):
        raise SearchError(f"{path}: space.finger_widths: expected a list of widths (um), found {widths!r}")

    # Check named files and corner
    limits = _path(data, "limits", "signoff/dist_amp.limits.toml", path)
    template = _path(data, "template", "designs/dist_amp.toml", path)
    out = _path(data, "design", "designs/dist_amp.toml", path)
    if not template.is_file():
        raise SearchError(f"{path}: template: {template} is no such file")
    rows = read_rows(limits, f"{path}")
    corner = screen.get("corner", "fast_cold")
    names = [item.name for item in corner_file.read_corners(limits)]
    if corner not in names:
        raise SearchError(f"{path}: screen.corner: {corner!r} is not a corner of {limits} "
                          f"(there are {', '.join(names)})")
    for run in REFERENCE_RUNS:
        if run.corner not in names:
            raise SearchError(f"{path}: limits: {limits} has no corner {run.corner}, where {run.row} is screened "
                              f"with {run.current_ua:g} uA into IBIAS (there are {', '.join(names)})")

    # Build the settings
    where = f"{path}: space"
    return Settings(
        seed=study["seed"], trials=study["trials"], accept=study["accept"], progress=study["progress"],
        cells=_pair(space, "cells", where, int), fingers=_pair(space, "fingers", where, int),
        finger_widths=tuple(float(value) for value in widths),
        taper=_pair(space, "taper", where),
        ring_widths=_pair(space, "ring_widths", where),
        ring_diameters=_pair(space, "ring_diameters", where),
        segment_taper=_pair(space, "segment_taper", where),
        termination_widths=_pair(space, "termination_widths", where),
        coupling_sides=_pair(space, "coupling_sides", where),
        margins={row: float(margins[row]) for row in MODEL_ROWS},
        scales={row: float(scales[row]) for row in MODEL_ROWS},
        cost={name: float(value) for name, value in cost.items()},
        screen_corner=corner,
        rows=rows, limits=limits, template=template, out=out, spec=path)


# Settings that shape the trials' values and scores. The trial count, the screen and the design's
# path are left out, so that a study can be resumed with more trials or screened afresh.
SHAPING = ("seed", "cells", "fingers", "finger_widths", "taper", "ring_widths", "ring_diameters", "segment_taper",
           "termination_widths", "coupling_sides", "margins", "scales", "cost", "rows", "references")


def fingerprint(settings):
    """A digest of the settings that shape the trials, with the limits file and the template."""
    digest = hashlib.sha256(repr([getattr(settings, name) for name in SHAPING]).encode())
    for path in (settings.limits, settings.template):
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:16]


# Designs from trial values

def snap(value, grid=description.GRID):
    return round(round(value / grid) * grid, 6)


def ring(width, diameter):
    """A one-turn ring, its diameter raised to the least that draws at that width."""
    from . import spiral

    least = spiral.least_diameter(1, width, 2.0)
    return Spiral(1, snap(width), 2.0, snap(max(diameter, least)))


def design(values, template, bias_for):
    """An amplifier description from one trial's values, with the template's fixed parts."""
    # Build each unit cell
    count = values["cells"]
    cells = []
    for index in range(count):
        fingers = max(3, round(values["fingers"] * values["taper"] ** index))
        finger = values["finger_width"]
        coupling = Capacitor(snap(values["coupling_side"]), snap(values["coupling_side"]))
        gain = dataclasses.replace(template.cells[0].gain, name=f"amp_cascode_{index + 1}",
                                   device=Device(width=snap(fingers * finger), finger=finger), coupling=coupling)
        growth = values["segment_taper"] ** index
        gate = Segment(ring(values["gate_ring_width"], values["gate_ring_diameter"]))
        drain = Segment(ring(values["drain_ring_width"], values["drain_ring_diameter"] * growth))
        cells.append(UnitCell(gain, gate, gate, drain, drain))

    # Name equal gain cells once
    names = {}
    for index, cell in enumerate(cells):
        key = dataclasses.replace(cell.gain, name="")
        name = names.setdefault(key, f"amp_cascode_{len(names) + 1}")
        cells[index] = dataclasses.replace(cell, gain=dataclasses.replace(cell.gain, name=name))

    # Add terminations and bias
    termination = Termination(
        gate=Resistor("rppd", snap(values["gate_termination_width"]), template.termination.gate.length),
        drain=Resistor("rppd", snap(values["drain_termination_width"]), template.termination.drain.length))
    return Amplifier(name=template.name, cells=tuple(cells), termination=termination,
                     bias=bias_for(values["finger_width"]), decoupling=template.decoupling,
                     port_impedance=template.port_impedance, kit=template.kit)


def suggest(trial, settings):
    """Trial values from the study's space."""
    return {
        "cells": trial.suggest_int("cells", *settings.cells),
        "finger_width": trial.suggest_categorical("finger_width", list(settings.finger_widths)),
        "fingers": trial.suggest_int("fingers", *settings.fingers),
        "taper": trial.suggest_float("taper", *settings.taper),
        "gate_ring_width": trial.suggest_float("gate_ring_width", *settings.ring_widths, step=0.5),
        "gate_ring_diameter": trial.suggest_float("gate_ring_diameter", *settings.ring_diameters, step=0.5),
        "drain_ring_width": trial.suggest_float("drain_ring_width", *settings.ring_widths, step=0.5),
        "drain_ring_diameter": trial.suggest_float("drain_ring_diameter", *settings.ring_diameters, step=0.5),
        "segment_taper": trial.suggest_float("segment_taper", *settings.segment_taper),
        "gate_termination_width": trial.suggest_float("gate_termination_width", *settings.termination_widths,
                                                      step=0.05),
        "drain_termination_width": trial.suggest_float("drain_termination_width", *settings.termination_widths,
                                                       step=0.05),
        "coupling_side": trial.suggest_float("coupling_side", *settings.coupling_sides, step=0.5),
    }


# Model scores

@dataclass(frozen=True)
class Evaluation:
    figures: dict
    margins: dict
    deficit: float
    cost: float

    @property
    def score(self):
        return DEFICIT_WEIGHT * self.deficit + self.cost


class Densities:
    """Common-source current per width (A/um) by finger width at each corner, from the extraction."""

    def __init__(self, corner_names, folder=None):
        self.table = {}
        for name in corner_names:
            extraction = perwidth.extract(name, **({"folder": folder} if folder else {}))
            by_finger = {}
            for item in extraction.measurements:
                by_finger.setdefault(item.geometry.finger, []).append(item.current / item.geometry.width)
            self.table[name] = sorted((finger, sum(values) / len(values)) for finger, values in by_finger.items())

    def density(self, corner, finger):
        points = self.table[corner]
        return float(numpy.interp(finger, [point[0] for point in points], [point[1] for point in points]))


def power(amplifier, corner, densities, scale=1.0):
    """DC power (mW) of the cells, the bias cell and the reference at the corner's supply.

    scale is the reference current over its nominal. Every cell's current follows IBIAS through the
    replica mirror, so each term is scaled with it."""
    cells = sum(densities.density(corner.name, cell.gain.device.finger) * cell.gain.device.width
                for cell in amplifier.cells)
    bias_cell = (amplifier.bias.mirror_ratio + 3) * amplifier.bias.reference_current_ua * 1e-6
    return scale * (cells + bias_cell + amplifier.bias.reference_current_ua * 1e-6) * corner.vdd * 1e3


_reference_values = {}


def reference_values(corner, current_ua, folder=cache.FOLDER, workers=perwidth.WORKERS):
    """A corner's per-width model and passives with every bias cell fed current_ua, extracted once and cached.

    The extraction is the extractor's own with the reference current changed in each bias cell, so the
    per-width parameters describe the bias point that the cells take at that current."""
    key = (corner, float(current_ua), str(folder))
    if key in _reference_values:
        return _reference_values[key]

    # Feed every bias cell the current
    base = perwidth.template()
    biases = {finger: dataclasses.replace(item, reference_current_ua=float(current_ua))
              for finger, item in perwidth.bias_cells(folder, workers=workers).items()}
    wanted = perwidth.key(corner, base, perwidth.POINTS_PER_DECADE, biases)
    label = f"{corner.name}_{current_ua:g}ua"
    file = cache.path("cell", label, wanted, folder)

    # Load or run the cells
    data = cache.load(file, wanted)
    if data is not None:
        measurements = tuple(perwidth.Measurement.from_dict(item) for item in data["measurements"])
    else:
        runs = Path(folder) / "runs" / label
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(perwidth.measure, perwidth.cell(base, item), item, corner, biases[item.finger],
                                   runs / item.name) for item in perwidth.geometries()]
            measurements = tuple(future.result() for future in futures)
        cache.store(file, wanted, {"measurements": [item.as_dict() for item in measurements]})
        print(f"size: {corner.name} at {current_ua:g} uA: {len(measurements)} cells cached in {file}", flush=True)

    # Fit the per-width model
    passives = perwidth.passives(corner, folder)
    extraction = perwidth.Extraction(corner=corner, kit=wanted["kit"], passives=passives, base=base,
                                     measurements=measurements)
    _reference_values[key] = predict.CornerValues(corner, extraction.per_width(), passives)
    return _reference_values[key]


@dataclass(frozen=True)
class Wiring:
    """What the floorplan that the generator would draw gives the model: joints, stubs and area."""

    joints: object
    stubs: list
    area_mm2: float


def drawn_wiring(amplifier, cache):
    """Joints, stub inductances (H by cell) and area of the layout that the generator would draw.

    The area runs from the lowest decoupling plate to the highest spiral, about 5 um short of the
    drawn block."""
    from . import amplifier_layout, bias

    # Plan the floorplan
    planned = amplifier_layout.plan(amplifier, bias.subcircuit(amplifier.bias), bias.NAME, cache=cache)

    # Measure stubs and joints
    metal = "TopMetal2"
    stubs = []
    for index, (taps, lengths) in enumerate(zip(planned.taps, planned.lengths())):
        found = {name: inductance.bar_self(length, amplifier_layout.STUB_WIDTH, inductance.THICKNESS[metal])
                 for name, length in taps.items()}
        found.update({f"{name}_capacitance": inductance.bar_capacitance(length, amplifier_layout.STUB_WIDTH, metal)
                      for name, length in taps.items()})
        cell = amplifier.cells[index]
        found["joints"] = {name: inductance.bar_capacitance(lengths[name], getattr(cell, name).spiral.width, metal)
                           for name in description.SEGMENTS}
        stubs.append(found)

    # Measure the block's area
    left, right = planned.parts["edges"]
    top = max(item.y + item.half for cell in planned.spirals for item in cell.values())
    bottom = planned.parts["damper_y"]
    return Wiring(amplifier_netlist.Joints(tuple(planned.lengths())), stubs, (right - left) * (top - bottom) * 1e-6)


def model_figures(amplifier, values, corner, densities, wiring=None, scale=1.0):
    joints, stubs = (wiring.joints, wiring.stubs) if wiring else (None, None)
    result = predict.response(FREQUENCY, amplifier, values, joints=joints, stubs=stubs)

    # Pack the S-parameters
    s = numpy.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = result.s11, result.s21, result.s22
    sweep = figures.Sweep(FREQUENCY, s, source="model")

    # Measure the model rows
    return {"gain": figures.s21_db(sweep), "bandwidth": figures.bandwidth(sweep).width / 1e9,
            "input_match": figures.largest_db(sweep, 1, 1), "output_match": figures.largest_db(sweep, 2, 2),
            "dc_power": power(amplifier, corner, densities, scale)}


def worst(row, found):
    """(margin, value, where) of the value furthest outside or least inside a row's limit, of (value, where) pairs."""
    return min((row.margin(value), value, where) for value, where in found)


def evaluate(amplifier, settings, context):
    """Worst-corner margins of every model row, their deficit against the asked margins, and the cost."""
    # Model every corner
    wiring = drawn_wiring(amplifier, context["drawn"])
    per_corner = {corner.name: model_figures(amplifier, context["values"][corner.name], corner, context["densities"],
                                             wiring)
                  for corner in context["corners"]}

    # Model the reference runs
    by_name = {corner.name: corner for corner in context["corners"]}
    extra = {}
    for run in settings.references:
        corner = by_name[run.corner]
        if run.row == "dc_power":
            value = power(amplifier, corner, context["densities"], run.scale)
        else:
            value = model_figures(amplifier, context["references"][run], corner, context["densities"], wiring,
                                  run.scale)[run.row]
        extra.setdefault(run.row, []).append((value, run.label))

    # Take each row's worst corner
    margins, at_worst = {}, {}
    for row in settings.rows:
        if row.name not in MODEL_ROWS:
            continue
        found = [(per_corner[name][row.name], name) for name in per_corner] + extra.get(row.name, [])
        margin, value, name = worst(row, found)
        margins[row.name] = margin
        at_worst[row.name] = (value, name)

    # Score deficit and cost
    deficit = sum(max(0.0, settings.margins[name] - margin) / settings.scales[name] for name, margin in margins.items())
    fast = max(per_corner[name]["dc_power"] for name in per_corner)
    cost = settings.cost.get("power", 0.0) * fast / 30.0 + settings.cost.get("area", 0.0) * wiring.area_mm2 / 0.8
    return Evaluation(at_worst, margins, deficit, cost)


# Screen by ngspice

def screen(amplifier, corner, folder, cache=None, ngspice="ngspice"):
    """Every sp figure of a design at one corner by ngspice, with the drawn wiring of its floorplan."""
    return spbench.run(screen_netlist(amplifier, cache), corner, folder, ngspice=ngspice, name=amplifier.name).figures


def screen_netlist(amplifier, cache=None, parts=None):
    """The screen's copy of a design's netlist: its schematic with the joints, stubs, bypass loops and VSS
    and VDD networks of the floorplan that the generator would draw, as the post-layout bench adds them,
    every inductance with its mutual terms. No extraction runs for a trial, so each piece's resistance
    and capacitance come from the project's own estimate. cache keeps the drawn cells between plans, and
    parts leaves some of the wiring out (wiring.PARTS)."""
    from . import amplifier_layout, bias, wiring

    planned = amplifier_layout.plan(amplifier, bias.subcircuit(amplifier.bias), bias.NAME,
                                    cache={} if cache is None else cache)
    joints = amplifier_netlist.Joints(tuple(planned.lengths()))
    text = amplifier_netlist.netlist_text(amplifier, "wittaper.search", joints)
    return wiring.schematic_bench(text, wiring.from_plan(planned), amplifier, planned.lengths(),
                                  parts=wiring.PARTS if parts is None else parts)[0]


def bench_at(values, path, bench=spbench.BENCH):
    """A copy of the sp bench at path with some of its parameters set (SI units, by name)."""
    text = Path(bench).read_text()
    for name, value in values.items():
        if name not in BENCH_PARAMETERS:
            raise SearchError(f"{bench}: {name} is no parameter of the sp bench (there are "
                              f"{', '.join(BENCH_PARAMETERS)})")
        if not is_number(value) or value < 0:
            raise SearchError(f"{bench}: {name} = {value!r}; give a number of 0 or more")
        pattern = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.6g}", text)
        if count != 1:
            raise SearchError(f"{bench}: expected one '.param {name} = ...' line, found {count}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def screen_references(text, name, corners, folder, runs=REFERENCE_RUNS, ngspice="ngspice"):
    """Every sp figure of a screen netlist by ngspice in each reference run, by run."""
    by_name = {corner.name: corner for corner in corners}
    found = {}
    for run in runs:
        where = Path(folder) / f"{run.corner}_{run.current_ua:g}ua"
        bench = bench_at({"iref": run.current_ua * 1e-6}, Path(folder) / f"sp_{run.current_ua:g}ua.sp")
        try:
            found[run] = spbench.run(text, by_name[run.corner], where, bench=bench, ngspice=ngspice,
                                     name=name).figures
        except (spice.SpiceError, spbench.BenchError) as error:
            raise type(error)(f"at {run.label}: {error}") from None
    return found


def refusals(found, rows):
    """Why a screened design is refused: each binding row that its ngspice figures miss."""
    missed = []
    for row in rows:
        value = found.get(FIGURES[row.name])
        if value is None or not row.margin(value) >= 0:
            missed.append(f"{row.name} {value if value is None else f'{value:.4g}'} outside its limit")
    return missed


def reference_refusals(found, rows):
    """Why a screened design is refused: each reference run whose row its ngspice figure misses."""
    by_name = {row.name: row for row in rows}
    missed = []
    for run, figures_found in found.items():
        value = figures_found.get(FIGURES[run.row])
        if value is None or not by_name[run.row].margin(value) >= 0:
            shown = value if value is None else f"{value:.4g}"
            missed.append(f"{run.row} {shown} outside its limit at {run.label}")
    return missed


# Optuna study

FINISHED = ("COMPLETE", "PRUNED")


def finished(study):
    import optuna

    states = tuple(getattr(optuna.trial.TrialState, name) for name in FINISHED)
    return study.get_trials(deepcopy=False, states=states)


def enough(settings):
    """Stop a process once the study holds the settings' count of finished trials, which several share."""
    import optuna

    states = tuple(getattr(optuna.trial.TrialState, name) for name in FINISHED)
    return optuna.study.MaxTrialsCallback(settings.trials, states=states)


def sampler_for(seed, stream=0):
    """TPE seeded afresh for each trial from the seed, the stream and the count of finished trials.

    A trial's values then depend only on the trials finished before it, so a study resumed after an
    interruption draws the same values as one that ran straight through."""
    import optuna

    class Reseeded(optuna.samplers.BaseSampler):
        def __init__(self):
            self.tpe = optuna.samplers.TPESampler(seed=seed)

        def before_trial(self, study, trial):
            entropy = numpy.random.SeedSequence([seed, stream, len(finished(study))]).generate_state(1)[0]
            self.tpe = optuna.samplers.TPESampler(seed=int(entropy))
            self.tpe.before_trial(study, trial)

        def infer_relative_search_space(self, study, trial):
            return self.tpe.infer_relative_search_space(study, trial)

        def sample_relative(self, study, trial, search_space):
            return self.tpe.sample_relative(study, trial, search_space)

        def sample_independent(self, study, trial, param_name, param_distribution):
            return self.tpe.sample_independent(study, trial, param_name, param_distribution)

        def after_trial(self, study, trial, state, values):
            self.tpe.after_trial(study, trial, state, values)

    return Reseeded()


def objective_for(settings, context):
    import optuna

    def objective(trial):
        values = suggest(trial, settings)
        try:
            amplifier = design(values, context["template"], context["bias_for"])
            amplifier.check(amplifier.name)
            for index, cell in enumerate(amplifier.cells):
                for name in description.SEGMENTS:
                    inductance.check_range(getattr(cell, name).spiral, f"cell[{index}].{name}.spiral")
            result = evaluate(amplifier, settings, context)
        except (DescriptionError, ValueError) as error:
            trial.set_user_attr("refused", str(error))
            raise optuna.TrialPruned(str(error)) from None
        trial.set_user_attr("margins", result.margins)
        trial.set_user_attr("figures", {name: list(value) for name, value in result.figures.items()})
        trial.set_user_attr("deficit", result.deficit)
        return result.score

    return objective


def progress_callback(settings):
    def report(study, trial):
        done = trial.number + 1
        if done % settings.progress:
            return
        scored = [item for item in study.trials if item.value is not None]
        if not scored:
            print(f"size: {done} trials, none evaluated yet", flush=True)
            return
        best = min(scored, key=lambda item: item.value)
        margins = ", ".join(f"{name} {value:+.2f}" for name, value in best.user_attrs["margins"].items())
        print(f"size: {done} trials, best score {best.value:.3f} (trial {best.number}): {margins}", flush=True)

    return report


def bias_sizer(folder):
    """The bias cell for a finger width, sized once by ngspice and kept."""
    from . import bias

    sized = {}

    def bias_for(finger):
        if finger not in sized:
            sized[finger] = bias.size(finger, Path(folder) / f"bias_f{finger:g}").bias
        return sized[finger]

    return bias_for


def context_for(settings, folder):
    corners = corner_file.read_corners(settings.limits)
    template = reader.read_amplifier(settings.template)

    # Extract the S-parameter rows' reference runs; the power needs only the nominal densities
    references = {run: reference_values(perwidth.find_corner(run.corner), run.current_ua)
                  for run in settings.references if run.row != "dc_power"}
    return {"corners": corners, "template": template, "bias_for": bias_sizer(folder), "drawn": {},
            "values": {corner.name: predict.corner_values(corner.name) for corner in corners},
            "densities": Densities([corner.name for corner in corners]), "references": references}


def check_outputs(settings, out, folder):
    """Refuse a run whose design or study folder could not be written, before any trial runs."""
    target, field = (Path(out), "--out") if out else (settings.out, f"{settings.spec}: design")
    if target.is_dir():
        raise SearchError(f"{field}: {target} is a folder, and the design is written as a file")
    if not target.parent.is_dir():
        raise SearchError(f"{field}: {target.parent} is not a folder, so {target.name} could not be written")
    if not os.access(target.parent, os.W_OK):
        raise SearchError(f"{field}: {target.parent} is not writable, so {target.name} could not be written")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SearchError(f"{folder}: cannot hold the study ({error.strerror})") from None
    if not os.access(folder, os.W_OK):
        raise SearchError(f"{folder}: is not writable, so it cannot hold the study")
    return target


def lock(folder):
    """Hold the run folder for this run; a second run on it is refused rather than left to clash."""
    import fcntl

    path = folder / LOCK_FILE
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "another process"
        handle.close()
        raise SearchError(f"{folder / STUDY_FILE}: wittaper size is already running on this study "
                          f"(process {holder}, which holds {path}); wait for it to end") from None
    handle.truncate(0)
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def open_study(settings, storage, study_name, own_file):
    """Create the study, or load it to resume, refusing one that was run with other settings."""
    import optuna

    # Create or load the study
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=study_name, storage=storage, sampler=sampler_for(settings.seed),
                                direction="minimize", load_if_exists=True)

    # Refuse other settings
    stamp = fingerprint(settings)
    if not study.trials:
        study.set_user_attr("settings", stamp)
    elif study.user_attrs.get("settings") != stamp:
        raise SearchError(f"{storage}: study {study_name} was run with other settings than {settings.spec}, its "
                          f"limits or its template; delete the study to start afresh")

    # Fail trials cut off by an interrupted run. Only a study of this run's own file, which the lock
    # holds, can have no other process running them.
    if own_file:
        for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
            study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
            print(f"size: trial {trial.number} was cut off by an interrupted run, so failed", flush=True)
    return study


def run(spec, storage=None, workers=1, out=None, study_name="dist_amp", folder=None):
    """Run the study, or resume it, screen its best trials at the screen corner and write the accepted design."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SearchError(f"--workers: {workers!r}; give 1 or more processes")
    settings = read_settings(spec)
    folder = Path(folder) if folder else FOLDER
    target = check_outputs(settings, out, folder)
    held = lock(folder)
    try:
        return run_locked(settings, storage, workers, target, study_name, folder)
    finally:
        held.close()


def run_locked(settings, storage, workers, target, study_name, folder):
    import optuna

    # Open the study and context
    own_file = storage is None
    storage = storage or f"sqlite:///{folder / STUDY_FILE}"
    study = open_study(settings, storage, study_name, own_file)
    context = context_for(settings, folder)
    start = time.perf_counter()

    # Run the missing trials
    before = len(finished(study))
    remaining = max(0, settings.trials - before)
    resumed = f", resuming after {before}" if before else ""
    print(f"size: {settings.trials} trials{resumed}, seed {settings.seed}, {workers} worker(s), {storage}",
          flush=True)
    if remaining and workers > 1:
        run_workers(settings, storage, study_name, workers, remaining, folder)
    elif remaining:
        study.optimize(objective_for(settings, context), n_trials=remaining,
                       callbacks=[progress_callback(settings), enough(settings)])
    study = optuna.load_study(study_name=study_name, storage=storage)
    elapsed = time.perf_counter() - start

    # Screen the best trials
    ranked = sorted((item for item in study.trials if item.value is not None),
                    key=lambda item: (item.value, item.number))
    if not ranked:
        raise SearchError(f"{settings.spec}: no trial could be evaluated")
    print(f"size: {len(ranked)} of {len(study.trials)} trials evaluated, {len(finished(study)) - before} added by "
          f"this run in {elapsed:.1f} s", flush=True)
    screen_corner = next(corner for corner in context["corners"] if corner.name == settings.screen_corner)
    accepted, screened = None, {}
    for position, trial in enumerate(ranked[:settings.accept], 1):
        amplifier = design(trial.params, context["template"], context["bias_for"])
        folder_of_trial = folder / f"screen_{trial.number}"
        text = screen_netlist(amplifier, context["drawn"])
        try:
            try:
                found = spbench.run(text, screen_corner, folder_of_trial, name=amplifier.name).figures
            except (spice.SpiceError, spbench.BenchError) as error:
                raise type(error)(f"at {screen_corner.name}: {error}") from None
            references = screen_references(text, amplifier.name, context["corners"], folder_of_trial / "reference",
                                           settings.references)
        except (spice.SpiceError, spbench.BenchError) as error:
            screened[trial.number] = [f"failed in ngspice {error}"]
            print(f"size: screen {position}, trial {trial.number}: failed in ngspice, so refused: {error}", flush=True)
            continue
        missed = refusals(found, settings.rows) + reference_refusals(references, settings.rows)
        if trial.user_attrs["deficit"] > 0:
            missed.append(f"the model leaves a shortfall of {trial.user_attrs['deficit']:.3f} against the margins")
        screened[trial.number] = missed
        shifted = "".join(f", {run.row} {figures_found[FIGURES[run.row]]:.4g} at {run.label}"
                          for run, figures_found in references.items())
        print(f"size: screen {position}, trial {trial.number}: mu_min {found['mu_min']:.3f}, "
              f"S21 {found['s21_db']:.2f} dB, {found['pdc_mw']:.2f} mW at {screen_corner.name}{shifted}: "
              f"{'refused, ' + '; '.join(missed) if missed else 'accepted'}", flush=True)
        if not missed and accepted is None:
            accepted = (trial, amplifier, found)

    # Keep the best refused trial
    refused_path = folder / REFUSED_FILE
    if accepted is None:
        best = ranked[0]
        print("size: no design meets every row with its margin; the best trial's worst-corner margins:", flush=True)
        for name, margin in best.user_attrs["margins"].items():
            print(f"size:   {name}: {margin:+.3f} (asked {settings.margins[name]:+.3f})", flush=True)
        amplifier = design(best.params, context["template"], context["bias_for"])
        write_design(refused_path, amplifier, refused_header(settings, best, screened.get(best.number)))
        print(f"size: wrote the best trial, refused, to {refused_path}", flush=True)
        return 1

    # Write the accepted design
    trial, amplifier, found = accepted
    header = (f"Generated by `wittaper size {Path(settings.spec).as_posix()}`; do not edit.",
              f"Optuna TPE, seed {settings.seed}, {settings.trials} trials, accepted trial {trial.number}.")
    write_design(target, amplifier, header)
    refused_path.unlink(missing_ok=True)
    print(f"size: wrote {target}: N = {len(amplifier.cells)}, score {trial.value:.3f}", flush=True)
    return 0


def refused_header(settings, trial, missed):
    """Header lines of the best refused trial: what it is, and its shortfall."""
    lines = [f"Best trial of `wittaper size {Path(settings.spec).as_posix()}`, which accepted no design.",
             "It is refused and is no design to sign off.",
             f"Optuna TPE, seed {settings.seed}, {settings.trials} trials, trial {trial.number}, "
             f"score {trial.value:.3f}.",
             "Worst-corner margin of each row by the model, and the margin asked:"]
    for name, margin in trial.user_attrs["margins"].items():
        short = settings.margins[name] - margin
        lines.append(f"  {name}: {margin:+.3f} (asked {settings.margins[name]:+.3f}"
                     f"{f', short by {short:.3f}' if short > 0 else ''})")
    if missed is None:
        lines.append("Not screened by ngspice.")
    elif missed:
        lines.append("Refused by the screen: " + "; ".join(missed) + ".")
    else:
        lines.append("The screen found no row missed.")
    return lines


def write_design(path, amplifier, header):
    """Write a description under a temporary name and rename it, so that a failed write leaves no half file."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(description.amplifier_toml(amplifier, header=header))
    partial.replace(path)


def _worker(spec, storage, study_name, index, count, folder):
    import optuna

    settings = read_settings(spec)

    # Size bias cells in a folder per worker, so that no two workers write the same folder
    context = context_for(settings, Path(folder) / f"worker{index}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = sampler_for(settings.seed, index + 1)
    study = optuna.load_study(study_name=study_name, storage=storage, sampler=sampler)
    study.optimize(objective_for(settings, context), n_trials=count,
                   callbacks=[progress_callback(settings), enough(settings)])


def run_workers(settings, storage, study_name, workers, trials, folder):
    """Run trials in several processes that share one study, each on a seed stream of its own."""
    import multiprocessing

    # Split the trials
    shares = [trials // workers + (index < trials % workers) for index in range(workers)]

    # Run the workers
    processes = [multiprocessing.Process(target=_worker, args=(settings.spec, storage, study_name, index, share,
                                                               folder))
                 for index, share in enumerate(shares)]
    for process in processes:
        process.start()
    for process in processes:
        process.join()

    # Report a failed worker
    failed = [index for index, process in enumerate(processes) if process.exitcode != 0]
    if failed:
        raise SearchError(f"search worker {failed[0]} exited with {processes[failed[0]].exitcode}")


def benchmark(spec, trials=40, folder=None):
    """Trials a second, the model's time at one corner and one ngspice sp run of the spec's design,
    measured in one run; printed, never judged."""
    import optuna

    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SearchError(f"--trials: {trials!r}; give 1 or more")

    # Load the design and context
    settings = read_settings(spec)
    folder = Path(folder) if folder else FOLDER / "benchmark"
    context = context_for(settings, folder)
    design_ = reader.read_amplifier(settings.out)
    corner = next(item for item in context["corners"] if item.name == corner_file.TYPICAL_CORNER)
    values = context["values"][corner.name]
    wiring = drawn_wiring(design_, context["drawn"])

    # Time the model and ngspice
    repeats = 20
    start = time.perf_counter()
    for _ in range(repeats):
        model_figures(design_, values, corner, context["densities"], wiring)
    model_seconds = (time.perf_counter() - start) / repeats
    start = time.perf_counter()
    spbench.run(amplifier_netlist.netlist_text(design_, "wittaper.search", wiring.joints), corner, folder / "sp",
                name=design_.name)
    spice_seconds = time.perf_counter() - start

    # Time a short study
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=sampler_for(settings.seed), direction="minimize")
    start = time.perf_counter()
    study.optimize(objective_for(settings, context), n_trials=trials)
    rate = trials / (time.perf_counter() - start)
    print(f"benchmark: {rate:.2f} trials/s over {trials} trials; model {model_seconds * 1e3:.2f} ms a corner on "
          f"{len(FREQUENCY)} points; ngspice sp run {spice_seconds:.3f} s; ngspice / model "
          f"{spice_seconds / model_seconds:.0f}; a trial is {1 / rate / model_seconds:.1f} model corners", flush=True)
    return rate, model_seconds, spice_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wittaper.search",
                                     description="run the search of a settings file, or time it with --benchmark")
    parser.add_argument("spec", help="search settings, e.g. designs/spec.toml")
    parser.add_argument("--benchmark", action="store_true", help="time the model, one sp run and a short study")
    parser.add_argument("--trials", type=int, default=40, help="trials of the benchmark's study (default: 40)")
    parser.add_argument("--folder", help=f"run folder (default: {FOLDER.relative_to(ROOT)}, and its benchmark "
                        f"folder for --benchmark)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.benchmark:
            benchmark(arguments.spec, arguments.trials, arguments.folder)
            return 0
        return run(arguments.spec, folder=arguments.folder)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"wittaper.search: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
