# Studies outside CI

import dataclasses
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import amplifier_netlist, corners, reader, search, spbench, spice

ROOT = Path(__file__).resolve().parents[2]
CROSSINGS = ROOT / "benches" / "crossings.toml"
JOINTS = ROOT / "netlists" / "dist_amp.joints.toml"
EXTRACTED = ROOT / "build" / "pex" / "dist_amp.spice"
GROUND_FILE = ROOT / "build" / "studies" / "ground.json"
GROUND_FOLDER = ROOT / "build" / "studies" / "ground"

# Common ground inductance swept between every VSS pin and the bench ground (pH), and the bisection's
# last step between the last inductance that holds and the first that fails
GROUND_STEP_PH = 10.0
GROUND_TOP_PH = 500.0
GROUND_RESOLUTION_PH = 2.5

# Netlist line patterns
BOND_WIRE = re.compile(r"^(Lbondvdd \S+ \S+) 1n$", re.MULTILINE)
GATE_PLATE = re.compile(r"^(X\S+) (\S+) (xu(\d+)_G) cap_cmim\b(.*)$")
CASCODE = re.compile(r"^(XM\S+) (\S+) VDD (\S+) (\S+ sg13_lv_nmos\b.*)$")
DRAIN_NET = re.compile(r"^xu(\d+)_D$")
DAMPER = re.compile(r"^(X\S+) VDD (\S+) VSS rppd (.*)$")
TERMINATION = re.compile(r"^(X\S+) dstart VDD VSS rppd (.*)$")

# The delay study lengthens each gate bias resistor by this factor, which lowers the coupling
# capacitor's high-pass corner from about 5 MHz to about 0.3 MHz
BIAS_SCALE = 20

# The drain termination returns to the decoupling over about 305 um of the floorplan. As a lone strip
# that is 0.23 to 0.38 nH, and the study takes 0.3 nH.
TERMINATION_RETURN = 0.3e-9


class StudyError(RuntimeError):
    """A study that could not be run on the netlist it was given."""


def with_extracted_wiring(text, amplifier, wiring, bypass_loop, rail, termination_return=TERMINATION_RETURN):
    """A bench copy of the extracted amplifier with ideal inductors for the wiring it does not carry.

    Each cell's gate stub goes between its gate-line tap and its coupling MIM's bottom plate, each
    drain stub between its drain-line tap and its common-gate drain, and the bypass loop and rail
    between VDD and each damper of the gain cells' size, and termination_return between the drain
    termination and VDD. The joints are already in the netlist."""
    dampers = {(gain.damper.width, gain.damper.length) for gain in amplifier.gain_cells()}
    lines, counts = [], {"gate": 0, "drain": 0, "loop": 0}
    for line in text.splitlines():
        # Classify the line
        gate = GATE_PLATE.match(line)
        cascode = CASCODE.match(line)
        drain = None
        if cascode:
            ends = [cascode[2], cascode[3]]
            drain = next((net for net in ends if DRAIN_NET.match(net)), None)
        damper = DAMPER.match(line)
        termination = TERMINATION.match(line)

        # Splice in the inductor
        if gate:
            index = int(gate[4])
            lines += [f"Lgate_stub{index} {gate[3]} {gate[3]}_stub {wiring.stubs[index - 1]['gate']:.4g}",
                      f"{gate[1]} {gate[2]} {gate[3]}_stub cap_cmim{gate[5]}"]
            counts["gate"] += 1
        elif drain:
            index = int(DRAIN_NET.match(drain)[1])
            ends = [f"{net}_stub" if net == drain else net for net in (cascode[2], cascode[3])]
            lines += [f"Ldrain_stub{index} {drain} {drain}_stub {wiring.stubs[index - 1]['drain']:.4g}",
                      f"{cascode[1]} {ends[0]} VDD {ends[1]} {cascode[4]}"]
            counts["drain"] += 1
        elif termination and termination_return > 0:
            lines += [f"Ltermination_return VDD termination_return {termination_return:.4g}",
                      f"{termination[1]} dstart termination_return VSS rppd {termination[2]}"]
        elif damper and any(f"w={width:g}u" in damper[3] and f"l={length:g}u" in damper[3]
                            for width, length in dampers):
            node = f"{damper[1].lower()}_loop"
            lines += [f"L{node} VDD {node} {bypass_loop + rail:.4g}", f"{damper[1]} {node} {damper[2]} VSS rppd {damper[3]}"]
            counts["loop"] += 1
        else:
            lines.append(line)

    # Check the counts per cell
    count = len(amplifier.cells)
    if counts != {"gate": count, "drain": count, "loop": count}:
        raise StudyError(f"{amplifier.name}: found {counts} stubs and loops for {count} cells in the extracted "
                         f"netlist; the study needs one of each a cell")
    return "\n".join(lines) + "\n"


def wiring_study(design, extracted, spec, folder):
    """mu_min and every sp figure of the extracted amplifier at each corner, without and with the wiring."""
    # Add the drawn wiring
    amplifier = reader.read_amplifier(design)
    settings = search.read_settings(spec)
    wiring = search.drawn_wiring(amplifier, {})
    text = Path(extracted).read_text()
    wired = with_extracted_wiring(text, amplifier, wiring, settings.bypass_loop, settings.rail)

    # Run both at each corner
    rows = []
    for corner in corners.read_corners():
        plain = spbench.run(text, corner, Path(folder) / f"{corner.name}_plain", name=amplifier.name).figures
        drawn = spbench.run(wired, corner, Path(folder) / f"{corner.name}_wired", name=amplifier.name).figures
        rows.append((corner.name, plain, drawn))
        print(f"wiring: {corner.name}: without / with: " + ", ".join(
            f"{name} {plain[name]:.3f} / {drawn[name]:.3f}" for name in plain), flush=True)
    return rows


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
    if command == ["wiring"]:
        wiring_study(ROOT / "designs" / "dist_amp.toml", ROOT / "build" / "pex" / "dist_amp.spice",
                     ROOT / "designs" / "spec.toml", ROOT / "build" / "studies" / "wiring")
    elif command == ["crossings"]:
        crossing_study(ROOT / "build" / "pex" / "dist_amp.spice", ROOT / "build" / "studies" / "crossings")
    elif command == ["delay"]:
        delay_study(ROOT / "designs" / "dist_amp.toml", ROOT / "build" / "studies" / "delay")
    else:
        print("usage: python -m wittaper.studies wiring|crossings|delay", file=sys.stderr)
        sys.exit(2)
