# Generated views

import hashlib
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import (amplifier_layout, amplifier_netlist, bias, description, gain_layout, lef, netlist, reader, spiral,
               tomlfile, veriloga)
from .description import DescriptionError, SpiralCell

PARTIAL = ".partial"
MANIFESTS = "manifests"
READS = "generate reads amplifier descriptions and files of [[gain_cell]] or [[spiral]] tables"


def staged(path):
    """A hidden temporary name beside a view that keeps its suffix, so that KLayout knows the format."""
    return path.with_name(f".{path.stem}{PARTIAL}{path.suffix}")


class ViewError(RuntimeError):
    """A view that could not be written, naming its cell."""


@dataclass
class View:
    """Files to write together: their final paths, the cell they belong to, and how to write them to
    other paths, given in the same order. source is the description they come from."""

    paths: tuple
    cell: str
    write: object
    source: str = ""


def read_designs(paths):
    """Read every description before anything is written. A cell name used twice is an error, but for a
    gain cell or bias cell that an amplifier shares unchanged with another description; return the designs
    and the names of such shared cells."""
    designs = []
    seen = {}
    shared = set()
    for path in paths:
        stem = Path(path).stem
        kind, item = reader.read_any(path, READS)
        if kind == "amplifier":
            names = [(item.name, item, "")] + [(gain.name, gain, "amplifier") for gain in item.gain_cells()]
            names.append((bias.NAME, item.bias, "amplifier"))
        else:
            names = [(cell.name, cell, "" if isinstance(cell, SpiralCell) else "cells") for cell in item]

        # Refuse a reused cell name
        for name, value, kind in names:
            if name in seen:
                other, other_value, other_kind = seen[name]
                if not (value == other_value and {kind, other_kind} in ({"amplifier", "cells"}, {"amplifier"})):
                    raise DescriptionError(f"{stem}: cell '{name}' is also in {other}; each cell name may be used once")
                shared.add(name)
            seen.setdefault(name, (path, value, kind))
        designs.append((path, item))
    return designs, shared


def shareable(item):
    """{cell name: digest of what it is drawn from} of the cells that other descriptions may share unchanged."""
    if isinstance(item, description.Amplifier):
        values = {gain.name: gain for gain in item.gain_cells()}
        values[bias.NAME] = item.bias
    else:
        values = {cell.name: cell for cell in item if not isinstance(cell, SpiralCell)}
    return {name: hashlib.sha256(repr(value).encode()).hexdigest() for name, value in values.items()}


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

    return [View((spice, gds), cell.name, write, str(source))]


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
    """Plan and draw an amplifier, and return the views of its cells, abstract, joints report and wiring
    export."""
    # Plan and draw the layout
    netlist_folder, gds_folder, lef_folder = folders
    bias_text = bias.subcircuit(amp.bias, source)
    plan = amplifier_layout.plan(amp, bias_text, bias.NAME)
    lengths = plan.lengths()
    joints = amplifier_netlist.Joints(tuple(lengths))
    _, unit_names = amplifier_netlist.units(amp, joints)
    top = amplifier_layout.draw(plan, unit_names)

    # Add cell netlists and layouts
    views = []
    for name, text in amplifier_netlist.cell_netlists(amp, source, joints).items():
        views.append(View((netlist_folder / f"{name}.spice",), name, _text_writer(text), str(source)))
        views.append(View((gds_folder / f"{name}.gds",), name, _gds_writer(plan.layout, name), str(source)))

    # Add abstract, joints report and wiring export
    abstract = lef.text(plan.layout, top.cell, amplifier_layout.PORTS)
    views.append(View((lef_folder / f"{amp.name}.lef",), amp.name, _text_writer(abstract), str(source)))
    wires = [(wire.cell, wire.segment, wire.start, wire.end, wire.length) for wire in plan.wires]
    loops = {name: probe.loop_length for name, probe in plan.probes.items()}
    report = amplifier_netlist.report_text(amp, source, unit_names, lengths, plan.taps, wires, loops)
    views.append(View((amplifier_netlist.report_path(netlist_folder, amp),), amp.name, _text_writer(report),
                      str(source)))
    wiring = amplifier_layout.wiring_text(plan, source)
    views.append(View((netlist_folder / f"{amp.name}.wiring.toml",), amp.name, _text_writer(wiring), str(source)))
    box = top.cell.dbbox()
    print(f"generate: {amp.name}: {len(amp.cells)} unit cells ({', '.join(dict.fromkeys(unit_names))}), "
          f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height() / 1e6:.4f} mm2", flush=True)
    return views


def model_view(amp, source, folder, modelled):
    """One view of the Verilog-A models, compiled by OpenVAF, of an amplifier's gain cells at the typical corner,
    and the files of every model the amplifier uses. A gain cell that an earlier amplifier shares unchanged is
    left to that amplifier's view."""
    every = veriloga.cell_models(amp)
    models = [model for model in every if model.name not in modelled]
    modelled.update(model.name for model in models)
    paths = tuple(folder / f"{model.name}{suffix}" for model in models for suffix in (".va", ".osdi"))
    used = {folder / f"{model.name}{suffix}": model.name for model in every for suffix in (".va", ".osdi")}
    command = f"wittaper generate {source}"

    def write(staged_paths):
        for index, model in enumerate(models):
            veriloga.write(model, command, *staged_paths[2 * index:2 * index + 2])

    return ([View(paths, amp.name, write, str(source))] if models else []), used


def generate(paths, out):
    """Write the views of every cell file and amplifier; on any failure the earlier views stay. Each
    description's manifest then lists what it wrote, and the files that its earlier run wrote and this one
    did not are removed."""
    # Read descriptions and manifests
    designs, shared = read_designs(paths)
    folders = (out_folder(out, "netlists"), out_folder(out, "gds"), out_folder(out, "lef"))
    model_folder = out_folder(out, veriloga.FOLDER)
    records = manifests(out)
    modelled = set()

    # Gather every view, then write each under a temporary name
    views = []
    owned = {}
    try:
        for source, item in designs:
            stem = Path(source).stem
            try:
                used = {}
                if isinstance(item, description.Amplifier):
                    found = amplifier_views(item, source, folders)
                    models, used = model_view(item, source, model_folder, modelled)
                    found += models
                else:
                    found = []
                    for cell in item:
                        found += cell_views(cell, source, *folders[:2])
            except (ValueError, RuntimeError) as error:
                raise ViewError(f"{stem}: {error}") from None
            values = shareable(item)
            files = {path: view.cell for view in found for path in view.paths}
            files.update(used)
            owned[str(source)] = {path: Entry(cell, "", values.get(cell, "")) for path, cell in files.items()}
            views += found
        views = _unique(views, shared)
        taken = _check_owners(views, owned, records, designs, out)
        for view in views:
            try:
                view.write(tuple(staged(path) for path in view.paths))
            except (ValueError, RuntimeError) as error:
                raise ViewError(f"{Path(view.source).stem}: cell {view.cell}: {error}") from None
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

    # Update manifests, removing stale files
    _record(designs, owned, records, taken, out)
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


# View manifests

@dataclass(frozen=True)
class Entry:
    """One file of a manifest: its cell, its SHA-256 digest, and for a cell that descriptions may share,
    the digest of what the cell is drawn from."""

    cell: str
    digest: str
    value: str = ""


@dataclass
class Manifest:
    """What generate wrote for one description into a build folder, and what pex extracted from it, each
    file named from the build folder."""

    path: Path
    source: str
    digest: str
    views: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)

    def files(self):
        return set(self.views) | set(self.extracted)


def source_name(design, out):
    """A description's path as its manifest names it, from the build folder, so that a copy of the project and
    its build folder keeps its manifests."""
    return Path(os.path.relpath(Path(design).resolve(), Path(out).resolve())).as_posix()


def source_path(source, out):
    return Path(os.path.normpath(Path(out).resolve() / source))


def shown(source, out):
    """A manifest's description as the user would name it: from the working folder where it lies below it."""
    path = source_path(source, out)
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return str(path)


def manifest_path(design, out):
    source = source_name(design, out)
    return Path(out) / MANIFESTS / f"{Path(source).stem}.{hashlib.sha256(source.encode()).hexdigest()[:12]}.toml"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def from_out(path, out):
    try:
        return Path(path).resolve().relative_to(Path(out).resolve()).as_posix()
    except ValueError:
        raise ViewError(f"{path}: not in the build folder {out}") from None


def read_manifest(path):
    """A manifest, every field checked; a garbled one names the field."""
    path = Path(path)
    data = tomlfile.load(path, ViewError, "a manifest of generated views")
    again = "remove the file and generate again"

    def text(value, where):
        if not isinstance(value, str) or not value:
            raise ViewError(f"{path}: {where}: {value!r} is not a string; {again}")
        return value

    def hexdigest(value, where):
        value = text(value, where)
        if len(value) != 64 or value.strip("0123456789abcdef"):
            raise ViewError(f"{path}: {where}: {value!r} is not a SHA-256 digest; {again}")
        return value

    def files(name):
        tables = data.get(name, [])
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            raise ViewError(f"{path}: {name}: not an array of tables; {again}")
        found = {}
        for index, table in enumerate(tables):
            where = f"{name}[{index}]"
            value = hexdigest(table["value"], f"{where}.value") if "value" in table else ""
            found[text(table.get("path"), f"{where}.path")] = Entry(text(table.get("cell"), f"{where}.cell"),
                                                                    hexdigest(table.get("digest"), f"{where}.digest"),
                                                                    value)
        return found

    return Manifest(path, text(data.get("source"), "source"), hexdigest(data.get("digest"), "digest"),
                    files("view"), files("extracted"))


def write_manifest(manifest):
    lines = ["# Files that wittaper generate wrote for one description, and those that wittaper pex",
             "# extracted from them, each with its SHA-256 digest. Written by wittaper; do not edit.",
             f"source = {json.dumps(manifest.source)}", f'digest = "{manifest.digest}"']
    for name, entries in (("view", manifest.views), ("extracted", manifest.extracted)):
        for relative, entry in sorted(entries.items()):
            lines += ["", f"[[{name}]]", f"path = {json.dumps(relative)}", f"cell = {json.dumps(entry.cell)}",
                      f'digest = "{entry.digest}"'] + ([f'value = "{entry.value}"'] if entry.value else [])
    manifest.path.parent.mkdir(parents=True, exist_ok=True)
    partial = staged(manifest.path)
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, manifest.path)


def manifests(out):
    """Every manifest of a build folder, by its description's name."""
    folder = Path(out) / MANIFESTS
    found = {}
    for path in sorted(folder.glob("*.toml")) if folder.is_dir() else []:
        if path.name.startswith("."):
            continue
        record = read_manifest(path)
        found[record.source] = record
    return found


def _names(record, designs, out):
    """Whether a manifest is of one of the given descriptions, by the file itself rather than by its name."""
    path = source_path(record.source, out)
    return path.is_file() and any(path.samefile(design) for design in designs)


def _others(records, designs, out):
    """The manifests of descriptions other than those given that are still there."""
    return [record for record in records.values()
            if source_path(record.source, out).is_file() and not _names(record, designs, out)]


def _check_owners(views, owned, records, designs, out):
    """Refuse to write over a view of another description, so that one build folder can hold several, but
    for a gain or bias cell that both draw from the same values. Return the manifests and files so shared."""
    taken = []
    for record in _others(records, [source for source, _ in designs], out):
        for view in views:
            for path in view.paths:
                entry = record.views.get(from_out(path, out))
                if entry is None:
                    continue
                if entry.value and entry.value == owned[view.source][path].value:
                    taken.append((record, from_out(path, out)))
                    continue
                raise ViewError(f"{path}: a view of {shown(record.source, out)}, which cell {view.cell} of "
                                f"{view.source} would replace; give the cell another name, or generate into another "
                                f"folder")
    return taken


def _record(designs, owned, records, taken, out):
    """Write the manifest of every description of this run, and remove the files of its earlier run that
    no description lists now. Extracted netlists are kept only while the description is unchanged and
    still has their cells. A shared view that another description lists gets its new digest there too."""
    # Write each description's manifest
    written = {}
    earlier = {}
    for source, _ in designs:
        name = source_name(source, out)
        cells = {entry.cell for entry in owned[str(source)].values()}
        views = {from_out(path, out): Entry(entry.cell, digest(path), entry.value)
                 for path, entry in owned[str(source)].items()}
        record = Manifest(manifest_path(source, out), name, digest(source), views)
        earlier[name] = [old for old in records.values() if _names(old, [source], out)]
        for old in earlier[name]:
            if old.digest == record.digest:
                record.extracted.update({relative: entry for relative, entry in old.extracted.items()
                                         if entry.cell in cells and (Path(out) / relative).is_file()})
        written[name] = record
        write_manifest(record)
        for old in earlier[name]:
            if old.path != record.path:
                old.path.unlink(missing_ok=True)

    # Update shared views elsewhere
    for other in {id(record): record for record, _ in taken}.values():
        for record, relative in taken:
            if record is other:
                other.views[relative] = Entry(other.views[relative].cell, digest(Path(out) / relative),
                                              other.views[relative].value)
        write_manifest(other)

    # Remove files no longer listed
    kept = set().union(*(record.files() for record in written.values()),
                       *(record.files() for record in _others(records, [source for source, _ in designs], out)))
    for name, record in written.items():
        for relative in sorted(set().union(*(old.files() for old in earlier[name])) - kept):
            path = Path(out) / relative
            if path.is_file():
                path.unlink()
                print(f"generate: removed {path}, which {shown(name, out)} no longer describes", flush=True)


def generated(design, out, needed=()):
    """The manifest of a description's views in a build folder, once the description and every view it lists
    are as generate left them; needed are files that must be among those views."""
    # Check the manifest
    again = f"run wittaper generate {design} --out {out}"
    path = manifest_path(design, out)
    if not path.is_file():
        raise ViewError(f"{out}: holds no views generated from {design}; {again} first")
    record = read_manifest(path)
    if record.source != source_name(design, out):
        raise ViewError(f"{path}: lists the views of {shown(record.source, out)}, not of {design}; {again}")
    if record.digest != digest(design):
        raise ViewError(f"{design}: changed since its views in {out} were generated; {again}")

    # Check every listed view
    for relative, entry in sorted(record.views.items()):
        view = Path(out) / relative
        if not view.is_file():
            raise ViewError(f"{view}: no such file, though generate wrote it for cell {entry.cell} of {design}; "
                            f"{again}")
        if digest(view) != entry.digest:
            raise ViewError(f"{view}: changed since generate wrote it for cell {entry.cell} of {design}; {again}")
    for view in needed:
        if from_out(view, out) not in record.views:
            raise ViewError(f"{view}: not a view of {design}; {again}")
    return record


def record_extracted(design, out, netlists):
    """Add the extracted netlists of one pex run, (cell, path) pairs, to a description's manifest, and
    remove those of its earlier run that no description lists now."""
    record = read_manifest(manifest_path(design, out))
    earlier = set(record.extracted)
    record.extracted = {from_out(path, out): Entry(cell, digest(path)) for cell, path in netlists}
    write_manifest(record)

    # Remove unlisted extractions
    kept = set().union(record.files(), *(other.files() for other in _others(manifests(out), [design], out)))
    for relative in sorted(earlier - kept):
        path = Path(out) / relative
        if path.is_file():
            path.unlink()
            print(f"pex: removed {path}, which {shown(record.source, out)} no longer describes", flush=True)
