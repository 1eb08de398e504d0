# sp bench runs outside signoff

import re
from dataclasses import dataclass
from pathlib import Path

from . import figures, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "sp.sp"
MODELS = ROOT / "models" / "wittaper.lib"
SUPPLIES = (("v(supply)", "i(vdd)"), ("v(drainfeed)", "i(vdrain)"), ("v(reffeed)", "i(vref)"))
INDUCTOR_LINE = re.compile(r"^(L\S*)(\s+\S+\s+\S+\s+\S+\s+inductor2\b)", re.IGNORECASE | re.MULTILINE)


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


def deck(netlist_text, corner, bench=BENCH, models=MODELS):
    """The sp bench at one corner around a netlist, as signoff assembles it."""
    lines = bench.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    header = [title, *corner.library_lines(), f".temp {corner.temp:g}", f".param vdd = {corner.vdd:g}",
              f".include {models}", simulated(netlist_text)]
    return "\n".join(header) + "\n" + body.replace("{vdd}", f"{corner.vdd:g}") + "\n"


def run(netlist_text, corner, folder, bench=BENCH, ngspice="ngspice"):
    """Run the sp bench on a netlist at one corner in its own folder and measure every figure."""
    folder = Path(folder)
    spice.run(deck(netlist_text, corner, bench), folder, ngspice, name="sp")
    try:
        sweep = figures.read_touchstone(folder / "sp.s2p")
        supplies = figures.read_supplies(folder / "sp_dc.txt", SUPPLIES)
        result = figures.measure(sweep, supplies)
    except figures.FigureError as error:
        raise BenchError(f"{folder}: {error}") from None
    return Result(figures=dict(result.values), notes=tuple(result.notes), sweep=sweep)
