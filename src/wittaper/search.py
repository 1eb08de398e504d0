# Amplifier search

import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import corners as corner_file
from . import amplifier_netlist, description, figures, inductance, perwidth, predict, reader, spbench, spice, tomlfile
from .description import (Amplifier, Capacitor, DescriptionError, Device, Resistor, Segment, Spiral,
                          Termination, UnitCell)

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = numpy.logspace(8, math.log10(45e9), 76)
MODEL_ROWS = ("gain", "bandwidth", "input_match", "output_match", "dc_power")
SCREEN_ROWS = MODEL_ROWS + ("stability",)
FIGURES = {"gain": "s21_db", "bandwidth": "bw_ghz", "input_match": "s11_max_db", "output_match": "s22_max_db",
           "dc_power": "pdc_mw", "stability": "mu_min"}
DEFICIT_WEIGHT = 100.0


class SearchError(RuntimeError):
    """A search that cannot run or found no design; names what is missing."""


# Settings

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
    bypass_loop: float
    rail: float
    rows: tuple
    limits: Path
    template: Path
    out: Path


def _table(data, name, path):
    value = data.get(name)
    if not isinstance(value, dict):
        raise SearchError(f"{path}: no [{name}] table")
    return value


def _pair(table, name, where, kind=float):
    value = table.get(name)
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(item, (int, float)) and
                                                               not isinstance(item, bool) for item in value)):
        raise SearchError(f"{where}.{name}: expected [low, high]")
    low, high = kind(value[0]), kind(value[1])
    if not low <= high:
        raise SearchError(f"{where}.{name}: {low} is above {high}")
    return low, high


def _read(path, missing):
    return tomlfile.load(path, SearchError, "a TOML file", missing)


def read_rows(path):
    """The binding rows of a limits file that the search scores."""
    data = _read(path, "no such file; the search reads its limits from it")
    found = {}
    for spec in data.get("spec", []):
        if spec.get("stretch") or spec.get("samples") or spec.get("name") not in SCREEN_ROWS:
            continue
        found[spec["name"]] = Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"))
    missing = [name for name in SCREEN_ROWS if name not in found]
    if missing:
        raise SearchError(f"{path}: no binding row {missing[0]}")
    return tuple(found[name] for name in SCREEN_ROWS)


def read_settings(path):
    path = Path(path)
    data = _read(path, "no such file")
    where = path.stem
    study = _table(data, "study", path)
    space = _table(data, "space", path)
    screen = _table(data, "screen", path)
    limits = ROOT / data.get("limits", "signoff/dist_amp.limits.toml")
    margins = _table(data, "margin", path)
    scales = _table(data, "scale", path)
    for table, name in ((margins, "margin"), (scales, "scale")):
        for row in MODEL_ROWS:
            if not isinstance(table.get(row), (int, float)) or isinstance(table.get(row), bool):
                raise SearchError(f"{where}.{name}.{row}: missing number")
    for name in ("seed", "trials", "accept", "progress"):
        if not isinstance(study.get(name), int) or isinstance(study.get(name), bool) or study[name] < 0:
            raise SearchError(f"{where}.study.{name}: expected a whole number")
    return Settings(
        seed=study["seed"], trials=study["trials"], accept=study["accept"], progress=max(1, study["progress"]),
        cells=_pair(space, "cells", f"{where}.space", int), fingers=_pair(space, "fingers", f"{where}.space", int),
        finger_widths=tuple(float(value) for value in space.get("finger_widths", [])),
        taper=_pair(space, "taper", f"{where}.space"),
        ring_widths=_pair(space, "ring_widths", f"{where}.space"),
        ring_diameters=_pair(space, "ring_diameters", f"{where}.space"),
        segment_taper=_pair(space, "segment_taper", f"{where}.space"),
        termination_widths=_pair(space, "termination_widths", f"{where}.space"),
        coupling_sides=_pair(space, "coupling_sides", f"{where}.space"),
        margins={row: float(margins[row]) for row in MODEL_ROWS},
        scales={row: float(scales[row]) for row in MODEL_ROWS},
        cost={name: float(value) for name, value in _table(data, "cost", path).items()},
        screen_corner=str(screen.get("corner", "fast_cold")),
        bypass_loop=float(screen.get("bypass_loop_nh", 0.0)) * 1e-9,
        rail=float(screen.get("rail_nh", 0.0)) * 1e-9,
        rows=read_rows(limits), limits=limits, template=ROOT / data.get("template", "designs/dist_amp.toml"),
        out=ROOT / data.get("design", "designs/dist_amp.toml"))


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


# Scores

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


def power(amplifier, corner, densities):
    """DC power (mW) of the cells, the bias cell and the reference at the corner's supply."""
    cells = sum(densities.density(corner.name, cell.gain.device.finger) * cell.gain.device.width
                for cell in amplifier.cells)
    bias_cell = (amplifier.bias.mirror_ratio + 3) * amplifier.bias.reference_current_ua * 1e-6
    return (cells + bias_cell + amplifier.bias.reference_current_ua * 1e-6) * corner.vdd * 1e3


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

    planned = amplifier_layout.plan(amplifier, bias.subcircuit(amplifier.bias), bias.NAME, cache=cache)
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
    left, right = planned.parts["edges"]
    top = max(item.y + item.half for cell in planned.spirals for item in cell.values())
    bottom = planned.parts["damper_y"]
    return Wiring(amplifier_netlist.Joints(tuple(planned.lengths())), stubs, (right - left) * (top - bottom) * 1e-6)


def model_figures(amplifier, values, corner, densities, wiring=None):
    joints, stubs = (wiring.joints, wiring.stubs) if wiring else (None, None)
    result = predict.response(FREQUENCY, amplifier, values, joints=joints, stubs=stubs)
    s = numpy.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = result.s11, result.s21, result.s22
    sweep = figures.Sweep(FREQUENCY, s, source="model")
    return {"gain": figures.s21_db(sweep), "bandwidth": figures.bandwidth(sweep).width / 1e9,
            "input_match": figures.largest_db(sweep, 1, 1), "output_match": figures.largest_db(sweep, 2, 2),
            "dc_power": power(amplifier, corner, densities)}


def evaluate(amplifier, settings, context):
    """Worst-corner margins of every model row, their deficit against the asked margins, and the cost."""
    wiring = drawn_wiring(amplifier, context["drawn"])
    per_corner = {corner.name: model_figures(amplifier, context["values"][corner.name], corner, context["densities"],
                                             wiring)
                  for corner in context["corners"]}
    margins, worst = {}, {}
    for row in settings.rows:
        if row.name not in MODEL_ROWS:
            continue
        found = [(row.margin(per_corner[name][row.name]), name) for name in per_corner]
        margin, name = min(found)
        margins[row.name] = margin
        worst[row.name] = (per_corner[name][row.name], name)
    deficit = sum(max(0.0, settings.margins[name] - margin) / settings.scales[name] for name, margin in margins.items())
    fast = max(per_corner[name]["dc_power"] for name in per_corner)
    cost = settings.cost.get("power", 0.0) * fast / 30.0 + settings.cost.get("area", 0.0) * wiring.area_mm2 / 0.8
    return Evaluation(worst, margins, deficit, cost)


# Screen by ngspice

def with_wiring(text, bypass_loop, rail, stubs=None):
    """A bench copy of a netlist with ideal inductors for the wiring that the netlist leaves out.

    bypass_loop (H) goes between every gain cell's VDD pin and its damper, rail (H) between the
    amplifier's VDD and every unit cell's gain cell, which the common-gate gate sits on, and stubs
    ({"gate": H, "drain": H}) between each unit cell's line taps and its gain cell."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if bypass_loop > 0 and words[:1] == ["XRdamp"] and words[1] == "VDD" and words[2] == "bypass":
            lines.append(f"Lbypass_loop VDD bypass_loop {bypass_loop:.4g}")
            lines.append(line.replace(" VDD ", " bypass_loop ", 1))
        elif words[:1] == ["Xgain"]:
            nets = words[1:6]
            if rail > 0:
                lines.append(f"Lrail VDD vdd_rail {rail:.4g}")
                nets[3] = "vdd_rail"
            if stubs:
                lines.append(f"Lgate_stub G gate_stub {stubs['gate']:.4g}")
                lines.append(f"Ldrain_stub D drain_stub {stubs['drain']:.4g}")
                nets[0], nets[1] = "gate_stub", "drain_stub"
            lines.append(" ".join([words[0], *nets, *words[6:]]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def screen(amplifier, corner, folder, bypass_loop=0.0, rail=0.0, wiring=None, ngspice="ngspice"):
    """Every sp figure of a design at one corner by ngspice, with its joints and the wiring inductance.

    With wiring, the joints are the floorplan's, and every unit cell instance gets a copy of its
    subcircuit, named UNIT_cK for cell K, that carries that cell's own stubs."""
    from .pex import subcircuits

    text = amplifier_netlist.netlist_text(amplifier, "wittaper.search", wiring.joints if wiring else None)
    if wiring is None:
        return spbench.run(with_wiring(text, bypass_loop, rail), corner, folder, ngspice=ngspice).figures

    def block(name, ports, lines, stubs=None):
        body = with_wiring("\n".join(lines), bypass_loop, rail, stubs).rstrip("\n")
        return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}"

    found = subcircuits(text)
    top = found[amplifier.name]
    units = {words[-1] for words in (line.split() for line in top.lines) if words and words[0].startswith("Xu")}
    blocks = [block(name, item.ports, item.lines) for name, item in found.items()
              if name != amplifier.name and name not in units]
    calls = []
    for line in top.lines:
        words = line.split()
        if words and words[0].startswith("Xu"):
            index = int(words[0][2:])
            unit = found[words[-1]]
            copy = f"{unit.name}_c{index}"
            blocks.append(block(copy, unit.ports, unit.lines, wiring.stubs[index - 1]))
            calls.append(" ".join(words[:-1] + [copy]))
        else:
            calls.append(line)
    blocks.append(f".subckt {top.name} {' '.join(top.ports)}\n" + "\n".join(calls) + f"\n.ends {top.name}")
    return spbench.run("\n".join(blocks) + "\n", corner, folder, ngspice=ngspice).figures


def refusals(found, rows):
    """Why a screened design is refused: each binding row that its ngspice figures miss."""
    missed = []
    for row in rows:
        value = found.get(FIGURES[row.name])
        if value is None or not row.margin(value) >= 0:
            missed.append(f"{row.name} {value if value is None else f'{value:.4g}'} outside its limit")
    return missed


# Study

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
        finished = [item for item in study.trials if item.value is not None]
        if not finished:
            print(f"size: {done} trials, none evaluated yet", flush=True)
            return
        best = min(finished, key=lambda item: item.value)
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
    return {"corners": corners, "template": template, "bias_for": bias_sizer(folder), "drawn": {},
            "values": {corner.name: predict.corner_values(corner.name) for corner in corners},
            "densities": Densities([corner.name for corner in corners])}


def run(spec, storage=None, workers=1, out=None, study_name="dist_amp"):
    """Run the study, screen its best trials at the screen corner and write the accepted design."""
    import optuna

    settings = read_settings(spec)
    folder = ROOT / "build" / "size"
    folder.mkdir(parents=True, exist_ok=True)
    context = context_for(settings, folder)
    # Start the study's own file afresh, so that a seed and a trial count give one design
    if storage is None:
        (folder / "study.db").unlink(missing_ok=True)
        storage = f"sqlite:///{folder / 'study.db'}"
    start = time.perf_counter()

    # Run the trials, in one process or several sharing the storage
    sampler = optuna.samplers.TPESampler(seed=settings.seed)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=study_name, storage=storage, sampler=sampler, direction="minimize",
                                load_if_exists=True)
    objective = objective_for(settings, context)
    print(f"size: {settings.trials} trials, seed {settings.seed}, {workers} worker(s), {storage}", flush=True)
    if workers > 1:
        run_workers(spec, storage, study_name, workers, settings)
    else:
        study.optimize(objective, n_trials=settings.trials, callbacks=[progress_callback(settings)])
    study = optuna.load_study(study_name=study_name, storage=storage)
    elapsed = time.perf_counter() - start

    # Rank the evaluated trials and screen the best with ngspice
    ranked = sorted((item for item in study.trials if item.value is not None), key=lambda item: (item.value,
                                                                                                 item.number))
    if not ranked:
        raise SearchError(f"{spec}: no trial could be evaluated")
    print(f"size: {len(ranked)} of {len(study.trials)} trials evaluated in {elapsed:.1f} s", flush=True)
    screen_corner = next((corner for corner in context["corners"] if corner.name == settings.screen_corner), None)
    if screen_corner is None:
        raise SearchError(f"{spec}: the screen corner {settings.screen_corner} is not a corner of {settings.limits}")
    accepted = None
    for position, trial in enumerate(ranked[:settings.accept], 1):
        amplifier = design(trial.params, context["template"], context["bias_for"])
        try:
            found = screen(amplifier, screen_corner, folder / f"screen_{trial.number}", settings.bypass_loop,
                           settings.rail, drawn_wiring(amplifier, context["drawn"]))
        except (spice.SpiceError, spbench.BenchError) as error:
            print(f"size: screen {position}, trial {trial.number}: failed in ngspice, so refused: {error}", flush=True)
            continue
        missed = refusals(found, settings.rows)
        if trial.user_attrs["deficit"] > 0:
            missed.append(f"the model leaves a shortfall of {trial.user_attrs['deficit']:.3f} against the margins")
        print(f"size: screen {position}, trial {trial.number}: mu_min {found['mu_min']:.3f}, "
              f"S21 {found['s21_db']:.2f} dB, {found['pdc_mw']:.2f} mW at {screen_corner.name}: "
              f"{'refused, ' + '; '.join(missed) if missed else 'accepted'}", flush=True)
        if not missed and accepted is None:
            accepted = (trial, amplifier, found)

    # Report every row's best margin when nothing met them
    if accepted is None:
        best = ranked[0]
        print("size: no design meets every row with its margin; the best trial's worst-corner margins:", flush=True)
        for name, margin in best.user_attrs["margins"].items():
            print(f"size:   {name}: {margin:+.3f} (asked {settings.margins[name]:+.3f})", flush=True)
        return 1

    trial, amplifier, found = accepted
    target = Path(out) if out else settings.out
    header = (f"Generated by `wittaper size {Path(spec).as_posix()}`; do not edit.",
              f"Optuna TPE, seed {settings.seed}, {settings.trials} trials, accepted trial {trial.number}.")
    target.write_text(description.amplifier_toml(amplifier, header=header))
    print(f"size: wrote {target}: N = {len(amplifier.cells)}, score {trial.value:.3f}", flush=True)
    return 0


def _worker(spec, storage, study_name, index, count):
    import optuna

    settings = read_settings(spec)
    # One run folder a worker: the bias cell is sized by ngspice in this worker's own folder
    context = context_for(settings, ROOT / "build" / "size" / f"worker{index}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=settings.seed + index)
    study = optuna.load_study(study_name=study_name, storage=storage, sampler=sampler)
    study.optimize(objective_for(settings, context), n_trials=count, callbacks=[progress_callback(settings)])


def run_workers(spec, storage, study_name, workers, settings):
    """Run the trials in several processes that share one study; each has a seed of its own."""
    import multiprocessing

    shares = [settings.trials // workers + (index < settings.trials % workers) for index in range(workers)]
    processes = [multiprocessing.Process(target=_worker, args=(spec, storage, study_name, index, share))
                 for index, share in enumerate(shares)]
    for process in processes:
        process.start()
    for process in processes:
        process.join()
    failed = [index for index, process in enumerate(processes) if process.exitcode != 0]
    if failed:
        raise SearchError(f"search worker {failed[0]} exited with {processes[failed[0]].exitcode}")


def benchmark(spec, trials=40):
    """Trials a second, the model's time at one corner and one ngspice sp run of the accepted design,
    measured in one run; printed, never judged."""
    import optuna

    settings = read_settings(spec)
    folder = ROOT / "build" / "size" / "benchmark"
    context = context_for(settings, folder)
    design_ = reader.read_amplifier(settings.out)
    corner = next(item for item in context["corners"] if item.name == "tt")
    values = context["values"][corner.name]
    wiring = drawn_wiring(design_, context["drawn"])

    # Time the model at one corner, then one sp bench run
    repeats = 20
    start = time.perf_counter()
    for _ in range(repeats):
        model_figures(design_, values, corner, context["densities"], wiring)
    model_seconds = (time.perf_counter() - start) / repeats
    start = time.perf_counter()
    spbench.run(amplifier_netlist.netlist_text(design_, "wittaper.search", wiring.joints), corner, folder / "sp")
    spice_seconds = time.perf_counter() - start

    # Time a short study in this process
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=settings.seed), direction="minimize")
    start = time.perf_counter()
    study.optimize(objective_for(settings, context), n_trials=trials)
    rate = trials / (time.perf_counter() - start)
    print(f"benchmark: {rate:.2f} trials/s over {trials} trials; model {model_seconds * 1e3:.2f} ms a corner; "
          f"ngspice sp run {spice_seconds:.3f} s; ngspice / model {spice_seconds / model_seconds:.0f}; "
          f"a trial is {1 / rate / model_seconds:.1f} model corners", flush=True)
    return rate, model_seconds, spice_seconds


if __name__ == "__main__":
    if sys.argv[1:2] == ["--benchmark"]:
        benchmark(sys.argv[2])
        sys.exit(0)
    sys.exit(run(sys.argv[1]))
