# Generated views of cell files and amplifiers

import os
from dataclasses import dataclass
from pathlib import Path

from . import amplifier_layout, amplifier_netlist, bias, description, gain_layout, lef, netlist, reader, spiral, veriloga
from .description import DescriptionError, SpiralCell

PARTIAL = ".partial"


def staged(path):
    """A hidden temporary name beside a view that keeps its suffix, so that KLayout knows the format."""
    return path.with_name(f".{path.stem}{PARTIAL}{path.suffix}")


class ViewError(RuntimeError):
    """A view that could not be written, naming its cell."""


@dataclass
class View:
    """Files to write together: their final paths, the cell they belong to, and how to write them to
    other paths, given in the same order."""

    paths: tuple
    cell: str
    write: object
    source: str = ""


def read_designs(paths):
    """Read every description before anything is written. A cell name used twice is an error, but for a
    gain cell that an amplifier shares unchanged with a file of stand-alone cells; return the designs and
    the names of such shared gain cells."""
    designs = []
    seen = {}
    shared = set()
    for path in paths:
        stem = Path(path).stem
        if reader.holds_amplifier(path):
            item = reader.read_amplifier(path)
            gains = item.gain_cells()
            names = [(item.name, item, "")] + [(gain.name, gain, "amplifier") for gain in gains]
            names.append((bias.NAME, item.bias, ""))
        else:
            item = reader.read_cells(path)
            names = [(cell.name, cell, "" if isinstance(cell, SpiralCell) else "cells") for cell in item]
        for name, value, kind in names:
            if name in seen:
                other, other_value, other_kind = seen[name]
                if not (value == other_value and {kind, other_kind} in ({"amplifier", "cells"}, {"amplifier"})):
                    raise DescriptionError(f"{stem}: cell '{name}' is also in {other}; each cell name may be used once")
                shared.add(name)
            seen.setdefault(name, (path, value, kind))
        designs.append((path, item))
    return designs, shared


def out_folder(out, name):
    """A folder under out, made if missing; out and the folder must be folders."""
    out = Path(out)
    for folder in (out, out / name):
        if folder.exists() and not folder.is_dir():
            raise ViewError(f"{folder}: is a file, and views are written into a folder")
    (out / name).mkdir(parents=True, exist_ok=True)
    return out / name


def summary(cell):
    if isinstance(cell, SpiralCell):
        item = cell.spiral
        return f"{item.turns} turns of {item.width:g} um at {item.spacing:g} um, diameter {item.diameter:g} um"
    return f"W = {cell.device.width:g} um in {cell.device.fingers} fingers"


def write_cell(cell, source, spice, gds):
    if isinstance(cell, SpiralCell):
        spice.write_text(netlist.spiral_cell(cell, source))
        spiral.write_cell(cell, gds)
    else:
        spice.write_text(netlist.gain_cell(cell, source))
        gain_layout.write_gain_cell(cell, gds)


def cell_views(cell, source, netlist_folder, gds_folder):
    """The two views of a stand-alone cell, written together."""
    spice = netlist_folder / f"{cell.name}.spice"
    gds = gds_folder / f"{cell.name}.gds"

    def write(paths):
        write_cell(cell, source, *paths)

    return [View((spice, gds), cell.name, write, Path(source).stem)]


def _text_writer(text):
    def write(paths):
        paths[0].write_text(text)
    return write


def _gds_writer(layout_object, name):
    def write(paths):
        import klayout.db as db

        options = db.SaveLayoutOptions()
        options.add_cell(layout_object.cell(name).cell_index())
        layout_object.write(str(paths[0]), options)
    return write


def amplifier_views(amp, source, folders):
    """Plan and draw an amplifier, and return the views of its cells, abstract and joints report."""
    netlist_folder, gds_folder, lef_folder = folders
    stem = Path(source).stem
    bias_text = bias.subcircuit(amp.bias, source)
    plan = amplifier_layout.plan(amp, bias_text, bias.NAME)
    lengths = plan.lengths()
    joints = amplifier_netlist.Joints(tuple(lengths))
    _, unit_names = amplifier_netlist.units(amp, joints)
    top = amplifier_layout.draw(plan, unit_names)

    # Write every signed-off cell's netlist and layout
    views = []
    for name, text in amplifier_netlist.cell_netlists(amp, source, joints).items():
        views.append(View((netlist_folder / f"{name}.spice",), name, _text_writer(text), stem))
        views.append(View((gds_folder / f"{name}.gds",), name, _gds_writer(plan.layout, name), stem))

    # Write the abstract and joints report
    abstract = lef.text(plan.layout, top.cell, amplifier_layout.PORTS)
    views.append(View((lef_folder / f"{amp.name}.lef",), amp.name, _text_writer(abstract), stem))
    wires = [(wire.cell, wire.segment, wire.start, wire.end, wire.length) for wire in plan.wires]
    loops = {name: probe.loop_length for name, probe in plan.probes.items()}
    report = amplifier_netlist.report_text(amp, source, unit_names, lengths, plan.taps, wires, loops)
    views.append(View((amplifier_netlist.report_path(netlist_folder, amp),), amp.name, _text_writer(report), stem))
    box = top.cell.dbbox()
    print(f"generate: {amp.name}: {len(amp.cells)} unit cells ({', '.join(dict.fromkeys(unit_names))}), "
          f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height() / 1e6:.4f} mm2", flush=True)
    return views


def model_view(amp, source, folder, modelled):
    """One view of the Verilog-A models, compiled by OpenVAF, of an amplifier's gain cells at the typical corner.
    A gain cell that an earlier amplifier shares unchanged is left to that amplifier's view."""
    models = [model for model in veriloga.cell_models(amp) if model.name not in modelled]
    modelled.update(model.name for model in models)
    paths = tuple(folder / f"{model.name}{suffix}" for model in models for suffix in (".va", ".osdi"))
    command = f"wittaper generate {source}"

    def write(staged_paths):
        for index, model in enumerate(models):
            veriloga.write(model, command, *staged_paths[2 * index:2 * index + 2])

    return [View(paths, amp.name, write, Path(source).stem)] if models else []


def generate(paths, out):
    """Write the views of every cell file and amplifier; on any failure the earlier views stay."""
    designs, shared = read_designs(paths)
    folders = (out_folder(out, "netlists"), out_folder(out, "gds"), out_folder(out, "lef"))
    model_folder = out_folder(out, veriloga.FOLDER)
    modelled = set()

    # Gather every view, then write each under a temporary name
    views = []
    try:
        for source, item in designs:
            stem = Path(source).stem
            try:
                if isinstance(item, description.Amplifier):
                    views += amplifier_views(item, source, folders)
                    views += model_view(item, source, model_folder, modelled)
                else:
                    for cell in item:
                        views += cell_views(cell, source, *folders[:2])
            except (ValueError, RuntimeError) as error:
                raise ViewError(f"{stem}: {error}") from None
        views = _unique(views, shared)
        for view in views:
            try:
                view.write(tuple(staged(path) for path in view.paths))
            except (ValueError, RuntimeError) as error:
                raise ViewError(f"{view.source}: cell {view.cell}: {error}") from None
    except BaseException:
        for view in views:
            for path in view.paths:
                staged(path).unlink(missing_ok=True)
        raise

    # Rename them once all are written
    for view in views:
        for path in view.paths:
            os.replace(staged(path), path)
        print(f"generate: {view.cell}: {', '.join(str(path) for path in view.paths)}", flush=True)
    return [view.cell for view in views]


def _unique(views, shared):
    """The views less the second copy of each shared gain cell; any other file written twice is an error."""
    seen = {}
    kept = []
    for view in views:
        taken = [path for path in view.paths if path in seen]
        if taken and view.cell not in shared:
            raise ViewError(f"{taken[0]} would be written for both {seen[taken[0]]} and {view.cell}")
        if taken:
            continue
        for path in view.paths:
            seen[path] = view.cell
        kept.append(view)
    return kept
