# Studies outside CI

import dataclasses
import re
import sys
from pathlib import Path

from . import amplifier_netlist, corners, reader, search, spbench

ROOT = Path(__file__).resolve().parents[2]
CROSSINGS = ROOT / "benches" / "crossings.toml"
JOINTS = ROOT / "netlists" / "dist_amp.joints.toml"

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
