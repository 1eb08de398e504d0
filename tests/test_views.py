# Manifests of generated views

import shutil
from pathlib import Path

import pytest

from wittaper import amplifier_netlist, reader, views
from wittaper.description import DescriptionError

CASES = Path(__file__).parent / "cases" / "pex"


def project(tmp_path, *names):
    """A project folder with the named cases under designs/, and its build folder."""
    (tmp_path / "designs").mkdir(parents=True, exist_ok=True)
    for name in names:
        shutil.copy(CASES / f"{name}.toml", tmp_path / "designs" / f"{name}.toml")
    return tmp_path / "build"


def replace(tmp_path, name, case):
    """Give a description of the project the text of another case, under its own name."""
    shutil.copy(CASES / f"{case}.toml", tmp_path / "designs" / f"{name}.toml")
    return tmp_path / "designs" / f"{name}.toml"


def files(folder, under=""):
    return sorted(str(path.relative_to(folder)) for path in (Path(folder) / under).rglob("*") if path.is_file())


def generate(tmp_path, monkeypatch, *names):
    monkeypatch.chdir(tmp_path)
    return views.generate([f"designs/{name}.toml" for name in names], "build")


# Manifest of one run

def test_manifest_lists_every_file_written(tmp_path, monkeypatch):
    out = project(tmp_path, "coils")
    generate(tmp_path, monkeypatch, "coils")
    record = views.read_manifest(views.manifest_path("designs/coils.toml", "build"))
    print(f"manifest {record.path}: {sorted(record.views)}")
    assert record.source == "../designs/coils.toml"
    assert record.digest == views.digest(tmp_path / "designs" / "coils.toml")
    assert sorted(record.views) == ["gds/pex_coil_a.gds", "gds/pex_coil_b.gds", "netlists/pex_coil_a.spice",
                                    "netlists/pex_coil_b.spice"]
    for relative, entry in record.views.items():
        assert relative.split("/")[1].startswith(entry.cell) and not entry.value
        assert views.digest(out / relative) == entry.digest


def test_manifest_of_an_amplifier_lists_its_models(tmp_path, monkeypatch):
    project(tmp_path, "amp_two")
    generate(tmp_path, monkeypatch, "amp_two")
    record = views.read_manifest(views.manifest_path("designs/amp_two.toml", "build"))
    print(f"manifest: {sorted(record.views)}")
    assert {"veriloga/pex_gain_a.va", "veriloga/pex_gain_b.osdi", "netlists/pex_amp.joints.toml",
            "netlists/pex_amp.wiring.toml", "lef/pex_amp.lef", "gds/pex_amp_unit2.gds", "netlists/bias_cell.spice"} <= set(record.views)
    assert record.views["veriloga/pex_gain_b.va"].cell == "pex_gain_b"
    assert record.views["veriloga/pex_gain_b.va"].value == record.views["gds/pex_gain_b.gds"].value != ""
    assert not record.views["gds/pex_amp.gds"].value


# Views of cells a description no longer has

def test_cells_the_description_dropped_are_removed(tmp_path, monkeypatch, capsys):
    out = project(tmp_path, "coils", "others")
    generate(tmp_path, monkeypatch, "coils")
    generate(tmp_path, monkeypatch, "others")
    other = {name: (out / name).read_bytes() for name in files(out) if "pex_coil_c" in name}

    path = tmp_path / "designs" / "coils.toml"
    path.write_text(path.read_text().split("\n[[spiral]]\nname = \"pex_coil_b\"")[0])
    capsys.readouterr()
    generate(tmp_path, monkeypatch, "coils")
    printed = capsys.readouterr().out
    print(printed)
    assert "removed build/gds/pex_coil_b.gds, which designs/coils.toml no longer describes" in printed
    assert not [name for name in files(out) if "pex_coil_b" in name]
    assert {name: (out / name).read_bytes() for name in files(out) if "pex_coil_c" in name} == other
    assert (out / "gds" / "pex_coil_a.gds").is_file()


def test_amplifier_views_of_a_dropped_cell_are_removed(tmp_path, monkeypatch):
    out = project(tmp_path, "amp_two")
    generate(tmp_path, monkeypatch, "amp_two")
    assert (out / "veriloga" / "pex_gain_b.osdi").is_file() and (out / "gds" / "pex_amp_unit2.gds").is_file()

    replace(tmp_path, "amp_two", "amp_one")
    generate(tmp_path, monkeypatch, "amp_two")
    left = files(out)
    print(f"left: {left}")
    assert not [name for name in left if "pex_gain_b" in name or "unit2" in name]
    assert "veriloga/pex_gain_a.osdi" in left and "gds/pex_amp_unit1.gds" in left


@pytest.mark.parametrize("out", ["build", "build/edge"])
def test_copy_of_the_project_keeps_its_manifests(tmp_path, monkeypatch, out):
    project(tmp_path / "first", "coils", "clash")
    monkeypatch.chdir(tmp_path / "first")
    views.generate(["designs/coils.toml"], out)
    shutil.copytree(tmp_path / "first", tmp_path / "copy")
    path = tmp_path / "copy" / "designs" / "coils.toml"
    path.write_text(path.read_text().split("\n[[spiral]]\nname = \"pex_coil_b\"")[0])
    monkeypatch.chdir(tmp_path / "copy")
    views.generate(["designs/coils.toml"], out)
    assert files(tmp_path / "copy" / out, "gds") == ["gds/pex_coil_a.gds"]
    assert len(files(tmp_path / "first" / out, "gds")) == 2

    # The copy's own descriptions still own its views
    with pytest.raises(views.ViewError, match=f"{out}/netlists/pex_coil_a.spice: a view of designs/coils.toml"):
        views.generate(["designs/clash.toml"], out)


def test_manifest_naming_the_description_otherwise_is_its_earlier_run(tmp_path, monkeypatch):
    out = project(tmp_path, "coils")
    generate(tmp_path, monkeypatch, "coils")
    path = views.manifest_path("designs/coils.toml", "build")
    absolute = str(tmp_path / "designs" / "coils.toml")
    (out / "manifests" / "coils.other.toml").write_text(path.read_text().replace('"../designs/coils.toml"',
                                                                                   f'"{absolute}"'))
    path.unlink()

    design = tmp_path / "designs" / "coils.toml"
    design.write_text(design.read_text().split("\n[[spiral]]\nname = \"pex_coil_b\"")[0])
    generate(tmp_path, monkeypatch, "coils")
    assert files(out, "gds") == ["gds/pex_coil_a.gds"]
    assert files(out, "manifests") == [str(path.relative_to("build"))]


# Views of another description

def test_view_of_another_description_is_refused(tmp_path, monkeypatch):
    out = project(tmp_path, "coils", "clash")
    generate(tmp_path, monkeypatch, "coils")
    before = {name: (out / name).read_bytes() for name in files(out)}
    with pytest.raises(views.ViewError) as caught:
        generate(tmp_path, monkeypatch, "clash")
    print(caught.value)
    assert str(caught.value).startswith("build/netlists/pex_coil_a.spice: a view of designs/coils.toml, which "
                                        "cell pex_coil_a of designs/clash.toml would replace")
    assert {name: (out / name).read_bytes() for name in files(out)} == before


@pytest.mark.parametrize("first, second", [("amp_two", "gain_a"), ("gain_a", "amp_two"), ("amp_two", "amp_other")])
def test_cell_shared_unchanged_in_another_run_is_written(tmp_path, monkeypatch, first, second):
    out = project(tmp_path, first, second)
    generate(tmp_path, monkeypatch, first)
    generate(tmp_path, monkeypatch, second)
    for name in (first, second):
        record = views.generated(tmp_path / "designs" / f"{name}.toml", out)
        shared = sorted(key for key, entry in record.views.items() if entry.value)
        print(f"{name}: {len(record.views)} views, shared {shared}")
        assert shared


@pytest.mark.parametrize("first, second, view", [("amp_two", "gain_a_wide", "netlists/pex_gain_a.spice"),
                                                 ("gain_a_wide", "amp_two", "netlists/pex_gain_a.spice"),
                                                 ("amp_two", "amp_third", "netlists/bias_cell.spice")])
def test_cell_changed_in_another_run_is_refused(tmp_path, monkeypatch, first, second, view):
    out = project(tmp_path, first, second)
    generate(tmp_path, monkeypatch, first)
    with pytest.raises(views.ViewError) as caught:
        generate(tmp_path, monkeypatch, second)
    print(caught.value)
    assert str(caught.value).startswith(f"build/{view}: a view of designs/{first}.toml, which cell")
    views.generated(tmp_path / "designs" / f"{first}.toml", out)


def test_bias_cell_shared_unchanged_in_one_run_is_written_once(tmp_path, monkeypatch):
    project(tmp_path, "amp_two", "amp_other", "amp_third")
    written = generate(tmp_path, monkeypatch, "amp_two", "amp_other")
    assert written.count("bias_cell") == 2
    with pytest.raises(DescriptionError, match="amp_third: cell 'bias_cell' is also in designs/amp_two.toml"):
        generate(tmp_path, monkeypatch, "amp_two", "amp_third")


def test_view_of_a_description_that_is_gone_is_taken_over(tmp_path, monkeypatch):
    out = project(tmp_path, "coils", "clash")
    generate(tmp_path, monkeypatch, "coils")
    (tmp_path / "designs" / "coils.toml").unlink()
    generate(tmp_path, monkeypatch, "clash")
    record = views.generated(tmp_path / "designs" / "clash.toml", out)
    assert sorted(record.views) == ["gds/pex_coil_a.gds", "netlists/pex_coil_a.spice"]


# Checks before extraction

@pytest.fixture
def coils(tmp_path, monkeypatch):
    out = project(tmp_path, "coils")
    generate(tmp_path, monkeypatch, "coils")
    return tmp_path / "designs" / "coils.toml", Path("build")


def refused(design, out, needed=()):
    with pytest.raises(views.ViewError) as caught:
        views.generated(design, out, needed)
    print(caught.value)
    return str(caught.value)


def test_fresh_views_pass(coils):
    design, out = coils
    record = views.generated(design, out, [out / "gds" / "pex_coil_b.gds"])
    assert len(record.views) == 4


def test_views_of_no_run_fail(tmp_path):
    message = refused(CASES / "coils.toml", tmp_path)
    assert message.startswith(f"{tmp_path}: holds no views generated from {CASES / 'coils.toml'}; run wittaper "
                              f"generate")


def test_changed_description_fails(coils):
    design, out = coils
    design.write_text(design.read_text().replace("diameter = 100.0", "diameter = 105.0"))
    assert refused(design, out).startswith(f"{design}: changed since its views in build were generated; run "
                                           f"wittaper generate {design} --out build")


def test_changed_view_fails(coils):
    design, out = coils
    (out / "gds" / "pex_coil_b.gds").write_bytes(b"")
    assert refused(design, out).startswith("build/gds/pex_coil_b.gds: changed since generate wrote it for cell "
                                           "pex_coil_b")


def test_missing_view_fails(coils):
    design, out = coils
    (out / "netlists" / "pex_coil_a.spice").unlink()
    assert refused(design, out).startswith("build/netlists/pex_coil_a.spice: no such file")


def test_file_that_is_no_view_of_the_description_fails(coils):
    design, out = coils
    assert refused(design, out, [out / "gds" / "pex_coil_c.gds"]).startswith("build/gds/pex_coil_c.gds: not a "
                                                                                "view of")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('digest = "', 'digest = "x', 1), "digest: 'x"),
    (lambda text: text.replace("[[view]]", "view = 3\n[[other]]", 1), "not TOML"),
    (lambda text: text.replace("source = ", "origin = ", 1), "source: None is not a string"),
    (lambda text: text.replace('path = "', 'path = 4 #', 1), "view[0].path: 4 is not a string"),
])
def test_garbled_manifest_fails(coils, change, message):
    design, out = coils
    path = views.manifest_path(design, out)
    path.write_text(change(path.read_text()))
    assert f"{path}: " in refused(design, out) and message in refused(design, out)


# Extracted netlists

def extracted(out, *cells):
    (out / "pex").mkdir(exist_ok=True)
    for cell in cells:
        (out / "pex" / f"{cell}.spice").write_text(f"* {cell}\n")
    return [(cell, out / "pex" / f"{cell}.spice") for cell in cells]


def test_extracted_netlists_of_an_earlier_run_are_removed(tmp_path, monkeypatch):
    out = project(tmp_path, "coils", "others")
    generate(tmp_path, monkeypatch, "coils", "others")
    views.record_extracted("designs/others.toml", "build", extracted(out, "pex_coil_c"))
    views.record_extracted("designs/coils.toml", "build", extracted(out, "pex_coil_a", "pex_coil_b"))
    views.record_extracted("designs/coils.toml", "build", extracted(out, "pex_coil_a"))
    assert files(out, "pex") == ["pex/pex_coil_a.spice", "pex/pex_coil_c.spice"]
    record = views.generated("designs/coils.toml", "build")
    assert sorted(record.extracted) == ["pex/pex_coil_a.spice"]


def test_generate_keeps_extracted_netlists_of_an_unchanged_description(tmp_path, monkeypatch):
    out = project(tmp_path, "coils")
    generate(tmp_path, monkeypatch, "coils")
    views.record_extracted("designs/coils.toml", "build", extracted(out, "pex_coil_a", "pex_coil_b"))
    generate(tmp_path, monkeypatch, "coils")
    assert files(out, "pex") == ["pex/pex_coil_a.spice", "pex/pex_coil_b.spice"]

    # A changed description takes them all away
    path = tmp_path / "designs" / "coils.toml"
    path.write_text(path.read_text().replace("diameter = 100.0", "diameter = 105.0"))
    generate(tmp_path, monkeypatch, "coils")
    assert files(out, "pex") == []


def test_amplifier_extracted_netlist_of_a_dropped_unit_is_removed(tmp_path, monkeypatch):
    out = project(tmp_path, "amp_two")
    generate(tmp_path, monkeypatch, "amp_two")
    views.record_extracted("designs/amp_two.toml", "build", extracted(out, "pex_amp_unit1", "pex_amp_unit2", "pex_amp"))
    replace(tmp_path, "amp_two", "amp_one")
    generate(tmp_path, monkeypatch, "amp_two")
    assert files(out, "pex") == []


# Joints report

@pytest.mark.parametrize("text, message", [
    ('amplifier = "pex_amp"\ncell = 3\n', "cell: not an array of tables"),
    ('amplifier = "pex_amp"\ncell = [1, 2]\n', "cell: not an array of tables"),
    ('amplifier = "pex_amp"\n', "cell: 0 [[cell]] tables for 2 cells"),
    ("loop = 5\n{cells}", "loop: not an array of tables"),
    ('{cells}[[loop]]\ngain = 3\nlength = 5.0\n', "loop[0].gain: 3 is not a gain cell of its own"),
    ('{cells}[[loop]]\ngain = "pex_gain_a"\nlength = 5.0\n[[loop]]\ngain = "pex_gain_a"\nlength = 6.0\n',
     "loop[1].gain: 'pex_gain_a' is not a gain cell of its own"),
])
def test_garbled_joints_report_fails(tmp_path, text, message):
    amplifier = reader.read_amplifier(CASES / "amp_two.toml")
    cell = "[[cell]]\n" + "".join(f"{name} = 30.0\n" for name in amplifier_netlist.SEGMENTS)
    path = tmp_path / "pex_amp.joints.toml"
    path.write_text(text.replace("{cells}", 'amplifier = "pex_amp"\n' + 2 * cell))
    with pytest.raises(amplifier_netlist.JointsError) as caught:
        amplifier_netlist.read_report(path, amplifier)
    print(caught.value)
    assert str(caught.value) == f"{path}: {message}" or str(caught.value).startswith(f"{path}: {message}")
