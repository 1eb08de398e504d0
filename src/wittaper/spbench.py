# sp bench runs outside signoff

import re
from dataclasses import dataclass
from pathlib import Path

from . import figures, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "sp.sp"
MODELS = ROOT / "models" / "wittaper.lib"
NAME = "dist_amp"
SUPPLIES = (("v(supply)", "i(vdd)"), ("v(drainfeed)", "i(vdrain)"), ("v(reffeed)", "i(vref)"))
INDUCTOR_LINE = re.compile(r"^(L\S*)(\s+\S+\s+\S+\s+\S+\s+inductor2\b)", re.IGNORECASE | re.MULTILINE)
INSTANCE_LINE = re.compile(r"^(Xdut RFIN RFOUT VDD IBIAS VSS) \S+$", re.MULTILINE)
POINTS_LINE = re.compile(r"^\.param sp_points = \S+$", re.MULTILINE)
SUBCIRCUIT_NAME = re.compile(r"^[A-Za-z_][\w.]*$")


class BenchError(RuntimeError):
    """An sp bench run that could not give its figures."""


@dataclass(frozen=True)
class Result:
    figures: dict
    notes: tuple
    sweep: object


def simulated(netlist_text):
    """The netlist with every inductor2 line written as a subcircuit call, as ngspice needs it."""
    return INDUCTOR_LINE.sub(lambda match: "X" + match[1] + match[2], netlist_text)


def replace_once(pattern, text, replacement, bench, what):
    found, count = pattern.subn(replacement, text)
    if count != 1:
        raise BenchError(f"{bench}: expected one {what} line, found {count}")
    return found


def deck(netlist_text, corner, bench=BENCH, models=MODELS, name=NAME, points_per_octave=None):
    """The sp bench at one corner around a netlist, as signoff assembles it.

    The bench instantiates the subcircuit name, which the netlist must define. points_per_octave
    replaces the bench's own grid, for a longer form."""
    # Check the subcircuit name
    if not isinstance(name, str) or not SUBCIRCUIT_NAME.match(name):
        raise BenchError(f"{bench}: {name!r} is not a subcircuit name")
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{bench}: the netlist defines no subcircuit {name}, which the bench instantiates")

    # Fill in the bench
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = replace_once(INSTANCE_LINE, body, lambda match: f"{match[1]} {name}", bench, "'Xdut RFIN RFOUT VDD IBIAS VSS'")
    if points_per_octave is not None:
        try:
            figures.octave_grid(points_per_octave)
        except figures.FigureError as error:
            raise BenchError(f"{bench}: {error}") from None
        body = replace_once(POINTS_LINE, body, f".param sp_points = {points_per_octave}", bench, "'.param sp_points'")

    # Prepend the corner and netlist
    header = [title, *corner.library_lines(), f".temp {corner.temp:g}", f".param vdd = {corner.vdd:g}",
              f".include {models}", simulated(netlist_text)]
    return "\n".join(header) + "\n" + body.replace("{vdd}", f"{corner.vdd:g}") + "\n"


def run(netlist_text, corner, folder, bench=BENCH, ngspice="ngspice", name=NAME, points_per_octave=None):
    """Run the sp bench on a netlist at one corner in its own folder and measure every figure."""
    # Run ngspice
    folder = Path(folder)
    spice.run(deck(netlist_text, corner, bench, name=name, points_per_octave=points_per_octave), folder, ngspice,
              name="sp")

    # Measure the sweep and supplies
    try:
        sweep = figures.read_touchstone(folder / "sp.s2p")
        supplies = figures.read_supplies(folder / "sp_dc.txt", SUPPLIES)
        result = figures.measure(sweep, supplies)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from None
    return Result(figures=dict(result.values), notes=tuple(result.notes), sweep=sweep)
