# Checks of GDS files: reading each file and the verdict over all of them

import argparse
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Report:
    """Result of one GDS file: one line per finding, or one line saying why the file could not be checked."""

    path: str
    lines: list = field(default_factory=list)
    passed: bool = False
    usable: bool = True

    def unusable(self, reason):
        self.lines.append(f"{self.path}: {reason}")
        self.usable = False
        return self


def read(path):
    """A new report on a GDS file, and the file's layout, or None when it cannot be read, with the reason in
    the report."""
    import klayout.db as db

    report = Report(str(path))
    if Path(path).is_dir():
        return report.unusable("is a folder, not a GDS file"), None
    if not Path(path).is_file():
        return report.unusable("no such file"), None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return report.unusable(f"not a readable layout: {str(error).splitlines()[0]}"), None
    if not layout.top_cells():
        return report.unusable("no cell"), None
    return report, layout


def layer_region(layout, top, layer):
    """Shapes of a (layer, datatype) in a top cell and every cell below it; empty where the layout lacks the layer."""
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main(argv, prog, description, exit_codes, check):
    """Check every GDS file named on the command line and print each report: 2 if any file could not be
    checked, else 1 if any failed, else 0."""
    parser = argparse.ArgumentParser(prog=prog, description=description, epilog=exit_codes,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    reports = [check(path) for path in arguments.gds]
    for report in reports:
        for line in report.lines:
            print(line)
    if not all(report.usable for report in reports):
        return 2
    return 0 if all(report.passed for report in reports) else 1
