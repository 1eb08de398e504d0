# Command line

import argparse
import sys
from pathlib import Path

from . import corners, description, reader


EXIT_CODES = """exit codes:
  0  done
  2  bad input (a file, field or cell is named) or a run that failed"""
PEX_READS = "pex reads amplifier descriptions and files of [[spiral]] tables"
HEADROOM_READS = "headroom reads a file of [[gain_cell]] tables"


def generate(arguments):
    from . import views

    views.generate(arguments.design, arguments.out)


def pex(arguments):
    from . import pex as extraction
    from . import views

    out = Path(arguments.out)

    # Check every description's views before the first extraction
    designs = []
    for design in arguments.design:
        kind, item = reader.read_any(design, PEX_READS)
        if kind == "gain_cell":
            raise description.DescriptionError(f"{design}: holds [[gain_cell]] tables, whose cells hold no "
                                               f"spiral; {PEX_READS}")
        if kind == "amplifier":
            needed = [out / "netlists" / f"{item.name}.spice", out / "gds" / f"{item.name}.gds"]
        else:
            needed = [out / folder / f"{cell.name}{suffix}" for cell in item
                      for folder, suffix in (("netlists", ".spice"), ("gds", ".gds"))]
        views.generated(design, out, needed)
        designs.append((design, item))

    # Extract and record netlists
    for design, item in designs:
        netlists = []
        if isinstance(item, description.Amplifier):
            for cell, total, netlist in extraction.extract_amplifier(item, out):
                print(f"pex: {cell}: spirals {total:.3f} fF from Magic, {netlist}", flush=True)
                netlists.append((cell, netlist))
        else:
            for cell in item:
                netlist = out / "pex" / f"{cell.name}.spice"
                total = extraction.extract(out / "gds" / f"{cell.name}.gds", cell.name,
                                           out / "netlists" / f"{cell.name}.spice", out / "pex" / cell.name, netlist)
                print(f"pex: {cell.name}: spiral {total:.3f} fF from Magic, {netlist}", flush=True)
                netlists.append((cell.name, netlist))
        views.record_extracted(design, out, netlists)


def continuity(arguments):
    from . import continuity as check

    return check.main(arguments.gds)


def widespace(arguments):
    from . import widespace as check

    return check.main(arguments.gds)


def headroom(arguments):
    from . import headroom as check

    cells = reader.read_gain_cells(arguments.design, HEADROOM_READS)
    corners.read_corners(arguments.corners)
    names = [gain.name for gain in cells]
    unknown = [name for name in arguments.cell or [] if name not in names]
    if unknown:
        raise description.DescriptionError(f"{Path(arguments.design).stem}: no gain cell named {unknown[0]} "
                                           f"(there are {', '.join(names)})")
    failed = False
    for gain in cells:
        if arguments.cell and gain.name not in arguments.cell:
            continue
        report = check.run(gain, Path(arguments.out) / "headroom" / gain.name, limits=arguments.corners)
        print(report.table(), flush=True)
        failed |= not report.passed
    return 1 if failed else 0


def extract(arguments):
    from . import perwidth

    options = {"corners": arguments.corner, "out": arguments.out, "limits": arguments.corners,
               "workers": arguments.workers}
    if arguments.cells is not None:
        options["cells"] = arguments.cells
    if arguments.points is not None:
        options["points_per_decade"] = arguments.points
    perwidth.run(**options)


def datasheet(arguments):
    from . import datasheet as sheet

    Path(arguments.out).write_text(sheet.text(arguments.report, arguments.design, arguments.ground))
    print(f"datasheet: wrote {arguments.out}", flush=True)


def ground(arguments):
    from . import studies

    studies.ground_study(arguments.netlist, arguments.out, Path(arguments.out).parent / "ground",
                         step_ph=arguments.step, top_ph=arguments.top, resolution_ph=arguments.resolution)


def size(arguments):
    from . import search

    return search.run(arguments.spec, storage=arguments.storage, workers=arguments.workers, out=arguments.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wittaper", description="Sizing and views of distributed amplifiers",
                                     epilog=EXIT_CODES, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, help, epilog=EXIT_CODES):
        return commands.add_parser(name, help=help, description=help, epilog=epilog,
                                   formatter_class=argparse.RawDescriptionHelpFormatter)

    # Add the commands
    command = add("generate", "write the netlist and GDS of every cell in cell files and amplifier descriptions, "
                  "to OUT/netlists and OUT/gds, and each amplifier's LEF to OUT/lef and joints report to OUT/netlists; "
                  "OUT/manifests lists what each description wrote, and the views of cells that it no longer has "
                  "are removed")
    command.add_argument("design", nargs="+", help="cell files of [[gain_cell]] or [[spiral]] tables, or amplifier "
                         "descriptions; every file is read and checked before any view is written, a failed run "
                         "leaves the earlier views, and a view of another description is written over only where both "
                         "describe the same gain or bias cell")
    command.add_argument("--out", default="build", help="build folder (default: build)")
    command.set_defaults(run=generate)

    command = add("pex", "write the project's extracted netlist of every spiral cell and amplifier to OUT/pex")
    command.add_argument("design", nargs="+", help="files of [[spiral]] tables and amplifier descriptions whose "
                         "views were generated into OUT; their manifests must show that neither the file nor its "
                         "views have changed since")
    command.add_argument("--out", default="build", help="build folder that holds gds/ and netlists/ (default: build)")
    command.set_defaults(run=pex)

    from .continuity import EXIT_CODES as CONTINUITY_CODES

    command = add("continuity", "trace LA to LB through every drawn spiral of GDS files", CONTINUITY_CODES)
    command.add_argument("gds", nargs="+", help="GDS files; every IND marking of every top cell is traced")
    command.set_defaults(run=continuity)

    from .widespace import EXIT_CODES as WIDESPACE_CODES

    command = add("widespace", "the kit's rules on the space beside a wide line, with shielding off, on GDS files",
                  WIDESPACE_CODES)
    command.add_argument("gds", nargs="+", help="GDS files; every top cell is checked with all it holds")
    command.set_defaults(run=widespace)

    command = add("headroom", "operating-point headroom of each gain cell at every corner, to OUT/headroom",
                  EXIT_CODES.replace("  2", "  1  a device's VDS - VDSAT is below 50 mV at some corner\n  2"))
    command.add_argument("design", help="a cell file of [[gain_cell]] tables")
    command.add_argument("--cell", action="append", help="run only this gain cell (repeat for more)")
    command.add_argument("--corners", default=str(corners.LIMITS), help="limits file whose [[corner]] tables are run "
                         "(default: the specification's)")
    command.add_argument("--out", default="build", help="build folder (default: build)")
    command.set_defaults(run=headroom)

    command = add("extract", "per-width small-signal parameters of the gain cell at every corner, cached in "
                  "OUT/extract, with the fit's worst errors against ngspice")
    command.add_argument("--corner", action="append", help="extract only this corner (repeat for more)")
    command.add_argument("--corners", default=str(corners.LIMITS), help="limits file whose [[corner]] tables are "
                         "extracted (default: the specification's)")
    command.add_argument("--cells", help="cell file whose first gain cell gives the coupling, bias and common-gate "
                         "network (default: designs/gain_cells.toml)")
    command.add_argument("--points", type=int, help="points a decade of the sweep (default: 20)")
    command.add_argument("--workers", type=int, default=3, help="ngspice runs at once, 1 to 3 (default: 3)")
    command.add_argument("--out", default="build", help="build folder (default: build)")
    command.set_defaults(run=extract)

    command = add("size", "search N, cell widths and line segments against the specification with Optuna, "
                  "screen the best trials with the sp bench, and write the accepted design",
                  EXIT_CODES.replace("  2", "  1  no trial meets every row with its margin; the best margins are "
                                            "printed and the best trial is written to\n"
                                            "     build/size/best_refused.toml\n  2"))
    command.add_argument("spec", help="search settings, e.g. designs/spec.toml, which names the limits file")
    command.add_argument("--workers", type=int, default=1, help="processes sharing the study, 1 or more (default: 1)")
    command.add_argument("--storage", help="Optuna RDB storage URL of a server you run (default: a SQLite file "
                         "under build/size)")
    command.add_argument("--out", help="where to write the design (default: the spec's design)")
    command.set_defaults(run=size)

    command = add("ground", "sweep the common inductance between the extracted amplifier's VSS pins and the bench "
                  "ground with the sp bench at every corner, and write the largest for which mu holds at every "
                  "corner, with mu_min at each step and corner, to OUT")
    command.add_argument("--netlist", default="build/pex/dist_amp.spice", help="the extracted amplifier (default: "
                         "build/pex/dist_amp.spice, which wittaper pex writes)")
    command.add_argument("--out", default="build/studies/ground.json", help="where to write the result (default: "
                         "build/studies/ground.json); the runs go to the folder ground beside it")
    command.add_argument("--step", type=float, default=10.0, help="step of the grid (pH, default: 10)")
    command.add_argument("--top", type=float, default=500.0, help="last inductance of the grid (pH, default: 500)")
    command.add_argument("--resolution", type=float, default=2.5, help="gap (pH) to which the bisection halves the "
                         "step between the last inductance that holds and the first that fails (default: 2.5)")
    command.set_defaults(run=ground)

    command = add("datasheet", "write the amplifier's datasheet from signoff's report of its extracted netlist")
    command.add_argument("--report", default="build/signoff/dist_amp", help="signoff's run folder of the amplifier "
                         "(default: build/signoff/dist_amp)")
    command.add_argument("--design", default="designs/dist_amp.toml", help="the amplifier's description")
    command.add_argument("--ground", default="build/studies/ground.json", help="the common ground inductance "
                         "sweep that wittaper ground writes (default: build/studies/ground.json)")
    command.add_argument("--out", default="doc/datasheet.rst", help="where to write it (default: doc/datasheet.rst)")
    command.set_defaults(run=datasheet)

    # Run the command
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (ValueError, RuntimeError, OSError) as error:
        print(f"wittaper {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
