# Wide-line space check

import sys
from dataclasses import dataclass

from . import gdscheck, kit

EXIT_CODES = """exit codes:
  0  no space beside a wide line is below its rule
  1  a space beside a wide line is below its rule
  2  a file is missing, a folder, unreadable, or holds no shape on any metal that a rule checks"""


@dataclass(frozen=True)
class Rule:
    """A least space (um) beside any part of a metal wider than width (um), over a run longer than run (um),
    outside the area of a marking layer where one is named."""

    name: str
    metal: str
    width: float
    run: float
    space: float
    outside: str = ""


METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
RULES = (
    Rule("M1.e", "Metal1", kit.M1_e_w, kit.M1_e_cr, kit.M1_e),
    Rule("M1.f", "Metal1", kit.M1_f_w, kit.M1_f_cr, kit.M1_f),
    *(Rule(f"M{metal[-1]}.e", metal, kit.Mn_e_w, kit.Mn_e_cr, kit.Mn_e) for metal in METALS),
    *(Rule(f"M{metal[-1]}.f", metal, kit.Mn_f_w, kit.Mn_f_cr, kit.Mn_f) for metal in METALS),
    Rule("TM2.bR", "TopMetal2", kit.TM2_bR_w, kit.TM2_bR_cr, kit.TM2_bR, outside="IND"),
)


def run_length(first, second):
    """Length of the run of two facing edges: the overlap of both projected on the first's direction."""
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = (dx * dx + dy * dy) ** 0.5

    def along(point):
        return (point.x * dx + point.y * dy) / length

    spans = [sorted((along(edge.p1), along(edge.p2))) for edge in (first, second)]
    return max(0.0, min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0]))


def faults(metal, rule, dbu):
    """(space, run, x, y) in um of every place where metal, a merged Region, breaks rule, closest first.

    The check finds two edge pairs between two wide lines, one from each side, and they make one fault."""
    import klayout.db as db

    # Take the part wider than the rule's width and measure the metal against it, as the kit's deck
    # does, but without shielding. With KLayout's default shielding that measurement finds nothing
    # between two wide lines or across a notch of one, and no line fits in so small a space without
    # breaking a rule of its own.
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Euclidian, None,
                                   round(rule.run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found.setdefault((box.left, box.bottom, box.right, box.top),
                         (pair.distance() * dbu, run_length(pair.first, pair.second) * dbu,
                          box.center().x * dbu, box.center().y * dbu))
    return sorted(found.values())


def check(path):
    """Check every rule on every top cell of a GDS file."""
    report, layout = gdscheck.read(path)
    if layout is None:
        return report

    # Check every rule on every top cell
    checked, lines = 0, []
    tops = layout.top_cells()
    for top in tops:
        metals = {name: gdscheck.layer_region(layout, top, kit.layer(name)).merged()
                  for name in dict.fromkeys(rule.metal for rule in RULES)}
        checked += sum(metal.count() for metal in metals.values())
        for rule in RULES:
            metal = metals[rule.metal]
            if rule.outside:
                metal = metal - gdscheck.layer_region(layout, top, kit.layer(rule.outside))
            for space, run, x, y in faults(metal, rule, layout.dbu):
                lines.append(f"{path}: {top.name}: {rule.name}: {space:.3f} um beside a line wider than "
                             f"{rule.width:g} um over {run:.3f} um, below {rule.space:g} um, at ({x:.3f}, {y:.3f})")
    if not checked:
        names = ", ".join(top.name for top in tops)
        metals = ", ".join(dict.fromkeys(rule.metal for rule in RULES))
        return report.unusable(f"no shape on {metals} in {names}, so nothing to check")
    report.lines = lines or [f"{path}: pass, {len(RULES)} rules on {', '.join(top.name for top in tops)}"]
    report.passed = not lines
    return report


def main(argv=None):
    return gdscheck.main(argv, "wittaper widespace", "the kit's rules on the space beside a wide line, on GDS files",
                         EXIT_CODES, check)


if __name__ == "__main__":
    sys.exit(main())
