# Command line

import argparse
import sys
from pathlib import Path

from . import corners, description


def generate(arguments):
    from . import layout, netlist

    cells = description.read_gain_cells(arguments.design)
    out = Path(arguments.out)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for gain in cells:
        spice = out / "netlists" / f"{gain.name}.spice"
        spice.write_text(netlist.gain_cell(gain, arguments.design))
        gds = out / "gds" / f"{gain.name}.gds"
        layout.write_gain_cell(gain, gds)
        print(f"generate: {gain.name}: W = {gain.device.width:g} um in {gain.device.fingers} fingers, "
              f"{spice}, {gds}")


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

    command = commands.add_parser("generate", help="write netlists and GDS of the gain cells in a design")
    command.add_argument("design")
    command.add_argument("--out", default="build")
    command.set_defaults(run=generate)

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
