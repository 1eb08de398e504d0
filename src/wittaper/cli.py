# Command line

import argparse
import sys
from pathlib import Path

from . import corners, description


def generate(arguments):
    from . import inductance, layout, netlist, spiral

    out = Path(arguments.out)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for design in arguments.design:
        for cell in inductance.read_cells(design):
            spice = out / "netlists" / f"{cell.name}.spice"
            gds = out / "gds" / f"{cell.name}.gds"
            if isinstance(cell, description.SpiralCell):
                spice.write_text(netlist.spiral_cell(cell, design))
                spiral.write_cell(cell, gds)
                item = cell.spiral
                summary = (f"{item.turns} turns of {item.width:g} um at {item.spacing:g} um, "
                           f"diameter {item.diameter:g} um")
            else:
                spice.write_text(netlist.gain_cell(cell, design))
                layout.write_gain_cell(cell, gds)
                summary = f"W = {cell.device.width:g} um in {cell.device.fingers} fingers"
            print(f"generate: {cell.name}: {summary}, {spice}, {gds}")


def pex(arguments):
    from . import pex as extraction

    out = Path(arguments.out)
    for design in arguments.design:
        for cell in description.read_cells(design):
            if not isinstance(cell, description.SpiralCell):
                continue
            netlist = out / "pex" / f"{cell.name}.spice"
            total = extraction.extract(out / "gds" / f"{cell.name}.gds", cell.name,
                                       out / "netlists" / f"{cell.name}.spice", out / "pex" / cell.name, netlist)
            print(f"pex: {cell.name}: spiral {total:.3f} fF from Magic, {netlist}")


def continuity(arguments):
    from . import continuity as check

    return check.main(arguments.gds)


def headroom(arguments):
    from . import headroom as check

    cells = description.read_gain_cells(arguments.design)
    failed = False
    for gain in cells:
        if arguments.cell and gain.name not in arguments.cell:
            continue
        report = check.run(gain, Path(arguments.out) / "headroom" / gain.name, limits=arguments.corners)
        print(report.table())
        failed |= not report.passed
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wittaper", description="Sizing and views of distributed amplifiers")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("generate", help="write netlists and GDS of the cells in cell files")
    command.add_argument("design", nargs="+")
    command.add_argument("--out", default="build")
    command.set_defaults(run=generate)

    command = commands.add_parser("pex", help="the project's extracted netlists of the spiral cells")
    command.add_argument("design", nargs="+")
    command.add_argument("--out", default="build")
    command.set_defaults(run=pex)

    command = commands.add_parser("continuity", help="trace LA to LB through every drawn spiral")
    command.add_argument("gds", nargs="+")
    command.set_defaults(run=continuity)

    command = commands.add_parser("headroom", help="operating-point headroom of each gain cell at every corner")
    command.add_argument("design")
    command.add_argument("--cell", action="append")
    command.add_argument("--corners", default=str(corners.LIMITS), help="limits file whose corners are run")
    command.add_argument("--out", default="build")
    command.set_defaults(run=headroom)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (ValueError, RuntimeError) as error:
        print(f"wittaper {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
