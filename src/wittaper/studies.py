# Studies outside CI

import dataclasses
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import amplifier_netlist, corners, reader, search, spbench, spice, wiring

ROOT = Path(__file__).resolve().parents[2]
CROSSINGS = ROOT / "benches" / "crossings.toml"
JOINTS = ROOT / "netlists" / "dist_amp.joints.toml"
EXTRACTED = ROOT / "build" / "pex" / "dist_amp.spice"
VALUES = ROOT / "build" / "signoff" / "dist_amp" / "spec" / "values.csv"
POSTLAYOUT_FOLDER = ROOT / "build" / "studies" / "postlayout"
GROUND_FILE = ROOT / "build" / "studies" / "ground.json"
GROUND_FOLDER = ROOT / "build" / "studies" / "ground"

# Common ground inductance swept between every VSS pin and the bench ground (pH), and the bisection's
# last step between the last inductance that holds and the first that fails
GROUND_STEP_PH = 10.0
GROUND_TOP_PH = 500.0
GROUND_RESOLUTION_PH = 2.5

# Netlist line patterns
BOND_WIRE = re.compile(r"^(Lbondvdd \S+ \S+) 1n$", re.MULTILINE)

# The delay study lengthens each gate bias resistor by this factor, which lowers the coupling
# capacitor's high-pass corner from about 5 MHz to about 0.3 MHz
BIAS_SCALE = 20

# Largest difference of the post-layout bench from the extracted netlist that signoff judges, by figure
AGREEMENT = {"s21_db": 0.2, "s11_max_db": 1.0, "s22_max_db": 1.0, "mu_min": 0.05}

# Reference current 10% low, as the gain_low_reference row sets it
LOW_REFERENCE = 90e-6

# The former wiring study's fixed inductances: 0.15 nH in each bypass loop with 0.05 nH of rail to each
# cell, and 0.3 nH of drain termination return
LOOP = 0.2e-9
TERMINATION_RETURN = 0.3e-9


class StudyError(RuntimeError):
    """A study that could not be run on the netlist it was given."""


# Post-layout bench

def read_values(path, rows, corner_names):
    """signoff's figure of each binding row at each corner, {(row, corner): value}, from its values.csv.
    A missing file, a garbled line or a missing row fails."""
    import csv

    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror}); signoff run signoff/dist_amp.toml writes it") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise StudyError(f"{path}: not signoff's values (its header is not row,where,value,...)")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise StudyError(f"{path}: line {number} has {len(line)} fields: {','.join(line)!r}")
        try:
            found[line[0], line[1]] = float(line[2])
        except ValueError:
            raise StudyError(f"{path}: line {number}: {line[2]!r} is not a number") from None
    missing = [f"{row} at {corner}" for row in rows for corner in corner_names if (row, corner) not in found]
    if missing:
        raise StudyError(f"{path}: no figure of {', '.join(missing)}")
    return {key: found[key] for key in found if key[0] in rows and key[1] in corner_names}


@dataclass(frozen=True)
class BenchRow:
    """One binding row at one corner: signoff's figure, the post-layout bench's, and whether the bench holds it."""

    row: object
    corner: str
    signoff: float
    bench: float

    @property
    def difference(self):
        return self.bench - self.signoff

    @property
    def held(self):
        return self.row.margin(self.bench) >= 0


def bench_rows(plain, wired, rows, signoff=None):
    """The binding rows at every corner from the runs {corner: figures} of the extracted netlist (plain) and
    the post-layout bench (wired); signoff's own figures, {(row, corner): value}, stand in for plain's."""
    found = []
    for row in rows:
        for corner in plain:
            figure = search.FIGURES[row.name]
            if figure not in plain[corner] or figure not in wired.get(corner, {}):
                raise StudyError(f"no {figure} at {corner} in both runs")
            theirs = signoff[row.name, corner] if signoff is not None else plain[corner][figure]
            found.append(BenchRow(row, corner, theirs, wired[corner][figure]))
    return found


def agreement(plain, wired, bounds=AGREEMENT):
    """(figure, corner, extracted, bench, difference, bound) of each figure that the agreement goal bounds."""
    found = []
    for corner in plain:
        for figure, bound in bounds.items():
            found.append((figure, corner, plain[corner][figure], wired[corner][figure],
                          wired[corner][figure] - plain[corner][figure], bound))
    return found


def postlayout_runs(design, extracted, folder, corner_list=None, parts=wiring.PARTS):
    """sp figures of the extracted amplifier and of its post-layout bench at each corner, {corner: figures}
    each, and the bench's counts."""
    amplifier = reader.read_amplifier(design)
    try:
        bench, counts = wiring.post_layout_bench(amplifier, extracted, parts)
    except wiring.WiringError as error:
        raise StudyError(f"postlayout: {error}") from None
    text = Path(extracted).read_text()
    plain, wired = {}, {}
    for corner in corner_list or corners.read_corners():
        try:
            plain[corner.name] = spbench.run(text, corner, Path(folder) / f"{corner.name}_extracted",
                                             name=amplifier.name).figures
            wired[corner.name] = spbench.run(bench, corner, Path(folder) / f"{corner.name}_bench",
                                             name=amplifier.name).figures
        except (spice.SpiceError, spbench.BenchError) as error:
            raise StudyError(f"postlayout: {corner.name}: {error}") from None
        print(f"postlayout: {corner.name}: extracted / bench: " + ", ".join(
            f"{name} {plain[corner.name][name]:.3f} / {wired[corner.name][name]:.3f}" for name in plain[corner.name]),
              flush=True)
    return plain, wired, counts


def postlayout_study(design, extracted=EXTRACTED, folder=POSTLAYOUT_FOLDER, values=None):
    """Run the post-layout bench at every corner and print every binding row beside signoff's figure,
    from signoff's values.csv where given and from a run of the extracted netlist otherwise."""
    plain, wired, counts = postlayout_runs(design, extracted, folder)
    rows = [row for row in search.read_rows(corners.LIMITS) if row.name in search.SCREEN_ROWS]
    signoff = read_values(values, [row.name for row in rows], list(plain)) if values else None
    print(f"postlayout: {counts['inductors']} inductors and {counts['couplings']} K elements; "
          f"{counts['replaced_resistors']} of Magic's supply resistors replaced by the drawn networks, "
          f"{counts['crossing_resistors']} meeting them", flush=True)

    # Print every binding row
    source = f"signoff's {values}" if values else "the extracted netlist's own run"
    print(f"postlayout: {'row':<13} {'corner':<10} {'signoff':>9} {'bench':>9} {'difference':>10}  (signoff from "
          f"{source})", flush=True)
    found = bench_rows(plain, wired, rows, signoff)
    for item in found:
        print(f"postlayout: {item.row.name:<13} {item.corner:<10} {item.signoff:>9.3f} {item.bench:>9.3f} "
              f"{item.difference:>+10.3f}  {'held' if item.held else 'MISSED'}", flush=True)
    for figure, corner, theirs, ours, difference, bound in agreement(plain, wired):
        print(f"postlayout: agreement {figure} at {corner}: {difference:+.3f} against {bound:g}"
              f"{'' if abs(difference) <= bound else ', outside'}", flush=True)

    # Run the bench with the reference current 10% low
    amplifier = reader.read_amplifier(design)
    bench, _ = wiring.post_layout_bench(amplifier, extracted)
    deck = search.bench_at({"iref": LOW_REFERENCE}, Path(folder) / "sp_low.sp")
    corner = next(item for item in corners.read_corners() if item.name == "slow_hot")
    low = spbench.run(bench, corner, Path(folder) / "slow_hot_low", bench=deck, name=amplifier.name).figures
    print(f"postlayout: gain_low_reference at slow_hot: bench {low['s21_db']:.3f} dB", flush=True)
    return found


def parts_study(design, extracted=EXTRACTED, folder=POSTLAYOUT_FOLDER):
    """S21, the largest S22 and mu of the post-layout bench at every corner with each part of the wiring
    alone, beside the extracted netlist and the whole bench."""
    subsets = [("stubs",), ("loops",), ("supplies",), ("supplies", "mutual"), wiring.PARTS]
    found = {}
    for parts in subsets:
        plain, wired, counts = postlayout_runs(design, extracted, Path(folder) / "_".join(parts), parts=parts)
        found[parts] = wired
        for corner in wired:
            print(f"parts: {'+'.join(parts)}: {corner}: " + ", ".join(
                f"{figure} {wired[corner][figure]:.3f} ({wired[corner][figure] - plain[corner][figure]:+.3f})"
                for figure in AGREEMENT), flush=True)
    return found


# The former wiring study: fixed inductances at the stubs, loops and termination

def read_taps(path):
    """Each cell's gate and drain tap (um) from a joints report, in cell order."""
    import tomllib

    try:
        cells = tomllib.loads(Path(path).read_text())["cell"]
        return [{"gate": float(cell["gate_tap"]), "drain": float(cell["drain_tap"])} for cell in cells]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: not a joints report with each cell's taps ({error})") from None


def lumped_study(design, extracted, joints_report, folder):
    """sp figures of an extracted amplifier without and with the former study's fixed inductances: each
    stub as a TopMetal2 bar of its tap's length, LOOP in series with each gain cell's damper and
    TERMINATION_RETURN at the drain termination's VDD end."""
    from . import amplifier_layout, inductance

    amplifier = reader.read_amplifier(design)
    stubs = tuple({name: inductance.bar_self(length, amplifier_layout.STUB_WIDTH, inductance.THICKNESS["TopMetal2"])
                   for name, length in taps.items()} for taps in read_taps(joints_report))
    text = Path(extracted).read_text()
    try:
        lumped, counts = wiring.lumped_bench(text, amplifier, wiring.Lumped(stubs, LOOP, TERMINATION_RETURN))
    except wiring.WiringError as error:
        raise StudyError(f"lumped: {error}") from None
    print(f"lumped: {counts['inductors']} inductors; stubs {stubs[0]['gate'] * 1e12:.1f} and "
          f"{stubs[0]['drain'] * 1e12:.1f} pH in cell 1", flush=True)

    # Run both at each corner
    found = {}
    for corner in corners.read_corners():
        plain = spbench.run(text, corner, Path(folder) / f"{corner.name}_plain", name=amplifier.name).figures
        wired = spbench.run(lumped, corner, Path(folder) / f"{corner.name}_lumped", name=amplifier.name).figures
        found[corner.name] = plain, wired
        print(f"lumped: {corner.name}: without / with: " + ", ".join(
            f"{name} {plain[name]:.3f} / {wired[name]:.3f}" for name in plain), flush=True)
    return found


def crossing_study(extracted, folder, crossings=CROSSINGS):
    """Every sp figure of the extracted amplifier at each corner crossing."""
    text = Path(extracted).read_text()
    rows = []
    for corner in corners.read_corners(crossings):
        found = spbench.run(text, corner, Path(folder) / corner.name).figures
        rows.append((corner, found))
        print(f"crossing: {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {corner.res}): "
              + ", ".join(f"{name} {value:.3f}" for name, value in found.items()), flush=True)
    return rows


def with_long_bias_resistors(amplifier, scale=BIAS_SCALE):
    """The amplifier with every gate bias resistor drawn scale times longer."""
    cells = []
    for cell in amplifier.cells:
        resistor = dataclasses.replace(cell.gain.bias_resistor, length=cell.gain.bias_resistor.length * scale)
        cells.append(dataclasses.replace(cell, gain=dataclasses.replace(cell.gain, bias_resistor=resistor)))
    found = dataclasses.replace(amplifier, cells=tuple(cells))
    found.check(found.name)
    return found


def ideal_supply_bench(folder, bench=spbench.BENCH):
    """A copy of the sp bench whose VDD bond wire is shorted, so that VDD sits on the ideal supply."""
    text, count = BOND_WIRE.subn(lambda match: f"{match[1]} 1f", Path(bench).read_text())
    if count != 1:
        raise StudyError(f"{bench}: no VDD bond wire of 1 nH to short")
    path = Path(folder) / "sp_ideal_supply.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def delay_study(design, folder, joints_report=JOINTS):
    """Ripple and group-delay spread of the schematic at each corner, as drawn, with long gate bias
    resistors, with an ideal VDD supply, and with both."""
    # Build the four variants
    amplifier = reader.read_amplifier(design)
    joints = amplifier_netlist.read_report(joints_report, amplifier)[0]
    plain = amplifier_netlist.netlist_text(amplifier, "wittaper.studies", joints)
    long = amplifier_netlist.netlist_text(with_long_bias_resistors(amplifier), "wittaper.studies", joints)
    ideal = ideal_supply_bench(folder)
    variants = (("as drawn", plain, spbench.BENCH), (f"bias resistors x{BIAS_SCALE}", long, spbench.BENCH),
                ("ideal VDD", plain, ideal), ("both", long, ideal))

    # Run every variant and corner
    rows = []
    for corner in corners.read_corners():
        for index, (label, text, bench) in enumerate(variants):
            found = spbench.run(text, corner, Path(folder) / f"{corner.name}_{index}", bench=bench,
                                name=amplifier.name).figures
            rows.append((corner.name, label, found))
            print(f"delay: {corner.name}: {label}: ripple {found['ripple_db']:.2f} dB, group-delay spread "
                  f"{found['gd_spread_ps']:.1f} ps, S21 {found['s21_db']:.2f} dB, mu {found['mu_min']:.3f}", flush=True)
    return rows



# Common ground inductance

@dataclass(frozen=True)
class GroundFigure:
    """The largest swept inductance up to which every step holds mu at every corner."""

    largest_ph: float
    bound_by: str
    first_failure_ph: float = None


def largest_passing(steps, least):
    """The figure of a table of steps {inductance (pH): {corner: mu_min}}, in any order.

    Every step up to the figure must hold mu_min >= least at every corner, so a step that holds again
    above a failing one does not count. The corner that bounds it is the one with the least mu at the
    first failing step, or at the last step when none fails."""
    if not steps:
        raise StudyError("the ground sweep holds no step")
    ordered = sorted(steps.items())
    if ordered[0][0] != 0:
        raise StudyError(f"the ground sweep starts at {ordered[0][0]:g} pH, not at 0")

    # Walk up to the first failing step
    largest = None
    for inductance, by_corner in ordered:
        if not by_corner:
            raise StudyError(f"the ground sweep holds no corner at {inductance:g} pH")
        mu, corner = min((value, name) for name, value in by_corner.items())
        if not mu >= least:
            if largest is None:
                raise StudyError(f"mu_min is {mu:.4g} at {corner} with no ground inductance, below {least:g}")
            return GroundFigure(largest, corner, inductance)
        largest = inductance
    return GroundFigure(largest, corner)


def ground_grid(step_ph, top_ph):
    if not (math.isfinite(step_ph) and step_ph > 0 and math.isfinite(top_ph) and top_ph >= step_ph):
        raise StudyError(f"a ground sweep of {step_ph:g} pH steps to {top_ph:g} pH; give a step above 0 and a top "
                         f"of one step or more")
    count = round(top_ph / step_ph)
    if abs(count * step_ph - top_ph) > 1e-9 * top_ph:
        raise StudyError(f"{top_ph:g} pH is not a whole number of {step_ph:g} pH steps")
    return [index * step_ph for index in range(count + 1)]


def ground_step(text, inductance_ph, corner_list, folder, name):
    """mu_min at each corner with the inductance between VSS and the bench ground."""
    label = f"{inductance_ph:g}".replace(".", "p")
    bench = search.bench_at({"lvss": inductance_ph * 1e-12}, Path(folder) / f"sp_{label}ph.sp")
    found = {}
    for corner in corner_list:
        try:
            result = spbench.run(text, corner, Path(folder) / f"{corner.name}_{label}ph", bench=bench, name=name)
        except (spice.SpiceError, spbench.BenchError) as error:
            raise StudyError(f"ground: {corner.name} at {inductance_ph:g} pH: {error}") from None
        found[corner.name] = result.figures["mu_min"]
    print(f"ground: {inductance_ph:g} pH: " + ", ".join(f"{corner} mu_min {mu:.4f}" for corner, mu in found.items()),
          flush=True)
    return found


def ground_study(netlist=EXTRACTED, out=GROUND_FILE, folder=GROUND_FOLDER, step_ph=GROUND_STEP_PH,
                 top_ph=GROUND_TOP_PH, resolution_ph=GROUND_RESOLUTION_PH, corner_list=None, name=spbench.NAME):
    """Sweep the common ground inductance of the extracted amplifier at every corner and write the figure.

    The grid runs from 0 to top_ph in step_ph, and the gap between the last step that holds and the
    first that fails is then halved down to resolution_ph. The file is removed first, so a run that
    fails leaves none."""
    # Check the inputs
    out = Path(out)
    out.unlink(missing_ok=True)
    grid = ground_grid(step_ph, top_ph)
    if not (math.isfinite(resolution_ph) and resolution_ph > 0):
        raise StudyError(f"a bisection to {resolution_ph:g} pH; give a step above 0")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no such file; the ground sweep runs on the extracted amplifier, which "
                         f"wittaper pex writes")
    text = netlist.read_text()
    corner_list = list(corner_list or corners.read_corners())
    least = next(row.low for row in search.read_rows(corners.LIMITS) if row.name == "stability")

    # Run the grid
    steps = {}
    for inductance in grid:
        steps[inductance] = ground_step(text, inductance, corner_list, folder, name)
    figure = largest_passing(steps, least)

    # Halve the gap after the last step that holds
    while figure.first_failure_ph is not None and figure.first_failure_ph - figure.largest_ph > resolution_ph:
        middle = (figure.largest_ph + figure.first_failure_ph) / 2
        steps[middle] = ground_step(text, middle, corner_list, folder, name)
        figure = largest_passing(steps, least)

    # Write the figure
    data = {"design": name, "netlist": shown(netlist), "netlist_sha256": hashlib.sha256(text.encode()).hexdigest(),
            "least_mu": least, "step_ph": step_ph, "top_ph": top_ph, "resolution_ph": resolution_ph,
            "corners": [corner.name for corner in corner_list],
            "steps": [{"inductance_ph": inductance, "mu_min": steps[inductance]} for inductance in sorted(steps)],
            "largest_ph": figure.largest_ph, "bound_by": figure.bound_by,
            "first_failure_ph": figure.first_failure_ph}
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(out)
    beyond = (f", first failing at {figure.first_failure_ph:g} pH" if figure.first_failure_ph is not None
              else f", and none of the sweep to {top_ph:g} pH fails")
    print(f"ground: mu_min holds {least:g} at every corner up to {figure.largest_ph:g} pH, bounded by "
          f"{figure.bound_by}{beyond}; wrote {out}", flush=True)
    return figure


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


if __name__ == "__main__":
    command = sys.argv[1:2]
    if command == ["postlayout"] and len(sys.argv) in (2, 3):
        try:
            postlayout_study(ROOT / "designs" / "dist_amp.toml", values=sys.argv[2] if len(sys.argv) == 3 else None)
        except StudyError as error:
            print(f"postlayout: {error}", file=sys.stderr)
            sys.exit(2)
    elif command == ["lumped"] and len(sys.argv) in (2, 4):
        netlist, report = sys.argv[2:4] if len(sys.argv) == 4 else (EXTRACTED, JOINTS)
        try:
            lumped_study(ROOT / "designs" / "dist_amp.toml", netlist, report, ROOT / "build" / "studies" / "lumped")
        except StudyError as error:
            print(f"lumped: {error}", file=sys.stderr)
            sys.exit(2)
    elif command == ["parts"]:
        parts_study(ROOT / "designs" / "dist_amp.toml")
    elif command == ["crossings"]:
        crossing_study(ROOT / "build" / "pex" / "dist_amp.spice", ROOT / "build" / "studies" / "crossings")
    elif command == ["delay"]:
        delay_study(ROOT / "designs" / "dist_amp.toml", ROOT / "build" / "studies" / "delay")
    else:
        print("usage: python -m wittaper.studies postlayout [VALUES.csv] | parts | lumped [EXTRACTED JOINTS] | crossings | delay",
              file=sys.stderr)
        sys.exit(2)
