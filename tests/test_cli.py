# Command line on bad input

from pathlib import Path

import pytest

from wittaper import cli, description, gain_layout, headroom, reader, spiral, views

CASES = Path(__file__).parent / "cases" / "cli"
PEX = Path(__file__).parent / "cases" / "pex"
AMPLIFIER = Path(__file__).parent / "cases" / "description" / "amplifier_good.toml"
SPIRALS = Path(__file__).resolve().parents[1] / "designs" / "spirals.toml"


def run(argv, capsys):
    code = cli.main([str(item) for item in argv])
    captured = capsys.readouterr()
    print(f"wittaper {' '.join(str(item) for item in argv)}: exit {code}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return code, captured.out, captured.err


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


# Descriptions the layout cannot draw

@pytest.mark.parametrize("name, field", [("thin_finger", "cli_thin"), ("one_finger", "cli_one")])
def test_undrawable_device_is_refused_before_drawing(tmp_path, capsys, name, field):
    code, _, err = run(["generate", CASES / f"{name}.toml", "--out", tmp_path], capsys)
    assert code == 2
    assert f"{name}.gain_cell[0].device." in err and "Traceback" not in err
    assert files(tmp_path) == []


# Generation leaves nothing behind

def test_layout_failure_keeps_the_earlier_views(tmp_path, capsys, monkeypatch):
    assert run(["generate", CASES / "cells_a.toml", "--out", tmp_path], capsys)[0] == 0
    before = {name: (tmp_path / name).read_bytes() for name in files(tmp_path)}

    def broken(gain, path):
        raise ValueError("Via1 does not fit in 0.290 x -0.375 um")

    monkeypatch.setattr(gain_layout, "write_gain_cell", broken)
    code, _, err = run(["generate", CASES / "cells_a.toml", CASES / "cells_b.toml", "--out", tmp_path], capsys)
    assert code == 2
    assert "cells_a: cell cli_cell_a: Via1 does not fit" in err
    assert {name: (tmp_path / name).read_bytes() for name in files(tmp_path)} == before


def test_second_bad_file_writes_nothing(tmp_path, capsys):
    code, _, err = run(["generate", CASES / "cells_a.toml", CASES / "thin_finger.toml", "--out", tmp_path], capsys)
    assert code == 2 and "thin_finger.gain_cell[0].device.finger" in err
    assert files(tmp_path) == []


def test_cell_name_used_twice_fails(tmp_path, capsys):
    code, _, err = run(["generate", CASES / "cells_a.toml", CASES / "same_name.toml", "--out", tmp_path], capsys)
    assert code == 2
    assert "same_name: cell 'cli_cell_a' is also in" in err
    assert files(tmp_path) == []


def test_out_naming_a_file_fails(tmp_path, capsys):
    target = tmp_path / "build"
    target.write_text("not a folder\n")
    code, _, err = run(["generate", CASES / "cells_a.toml", "--out", target], capsys)
    assert code == 2 and "is a file" in err and "Traceback" not in err


def test_binary_file_is_named(tmp_path, capsys):
    code, _, err = run(["generate", CASES / "binary.toml", "--out", tmp_path], capsys)
    assert code == 2 and "binary.toml: not a text file" in err


def test_folder_as_description_is_named(tmp_path, capsys):
    code, _, err = run(["generate", tmp_path, "--out", tmp_path / "out"], capsys)
    assert code == 2 and "is a folder" in err


# Extraction and headroom on bad input

def test_pex_before_generate_fails(tmp_path, capsys):
    code, _, err = run(["pex", SPIRALS, "--out", tmp_path], capsys)
    assert code == 2 and "Traceback" not in err
    assert f"{tmp_path}: holds no views generated from {SPIRALS}; run wittaper generate {SPIRALS}" in err


def test_pex_on_a_file_without_spirals_fails(tmp_path, capsys):
    code, _, err = run(["pex", CASES / "cells_a.toml", "--out", tmp_path], capsys)
    assert code == 2
    assert f"{CASES / 'cells_a.toml'}: holds [[gain_cell]] tables, whose cells hold no spiral; pex reads " in err


def generated(tmp_path, capsys, case):
    """A copy of a case in a project folder, and its build folder with its views."""
    (tmp_path / "designs").mkdir()
    design = tmp_path / "designs" / case.name
    design.write_text(case.read_text())
    assert run(["generate", design, "--out", tmp_path / "build"], capsys)[0] == 0
    return design, tmp_path / "build"


def test_pex_of_views_of_more_cells_fails(tmp_path, capsys):
    design, out = generated(tmp_path, capsys, PEX / "amp_two.toml")
    design.write_text((PEX / "amp_one.toml").read_text())
    code, _, err = run(["pex", design, "--out", out], capsys)
    assert code == 2 and "Traceback" not in err
    assert f"{design}: changed since its views in {out} were generated; run wittaper generate {design}" in err
    assert not (out / "pex").exists()


def test_pex_of_changed_spirals_fails(tmp_path, capsys):
    design, out = generated(tmp_path, capsys, PEX / "coils.toml")
    design.write_text(design.read_text().replace("diameter = 100.0", "diameter = 110.0"))
    code, _, err = run(["pex", design, "--out", out], capsys)
    assert code == 2 and f"{design}: changed since its views" in err
    assert not (out / "pex").exists()


def test_pex_of_an_edited_spiral_view_fails(tmp_path, capsys):
    design, out = generated(tmp_path, capsys, PEX / "coils.toml")
    (out / "gds" / "pex_coil_b.gds").write_bytes((out / "gds" / "pex_coil_a.gds").read_bytes())
    code, _, err = run(["pex", design, "--out", out], capsys)
    assert code == 2 and f"{out / 'gds' / 'pex_coil_b.gds'}: changed since generate wrote it" in err


def test_headroom_of_an_unknown_cell_fails(tmp_path, capsys):
    code, _, err = run(["headroom", CASES / "cells_a.toml", "--cell", "nosuch", "--out", tmp_path], capsys)
    assert code == 2 and "no gain cell named nosuch" in err


def test_headroom_corners_naming_a_folder_fails(tmp_path, capsys):
    code, _, err = run(["headroom", CASES / "cells_a.toml", "--corners", tmp_path, "--out", tmp_path], capsys)
    assert code == 2 and "is a folder, not a limits file" in err


@pytest.mark.parametrize("case, process", [("nokit_process", "nokit"), ("tf_process", "tf")])
def test_headroom_of_an_unknown_process_fails_before_any_run(tmp_path, capsys, case, process):
    limits = CASES / f"{case}.limits.toml"
    code, _, err = run(["headroom", CASES / "cells_a.toml", "--corners", limits, "--out", tmp_path], capsys)
    assert code == 2
    assert f"{limits}: corner[1].process: '{process}' is not one of tt ss ff sf fs" in err
    assert files(tmp_path) == []


# Names and kinds of file

def test_name_that_is_not_ascii_is_refused_by_generate(tmp_path, capsys):
    code, _, err = run(["generate", CASES / "non_ascii_name.toml", "--out", tmp_path], capsys)
    assert code == 2
    assert "non_ascii_name.name: 'verstärker' is not a cell name, which must be a lower-case ASCII letter" in err
    assert files(tmp_path) == []


GENERATE_READS = "generate reads amplifier descriptions and files of [[gain_cell]] or [[spiral]] tables"
PEX_READS = "pex reads amplifier descriptions and files of [[spiral]] tables"
HEADROOM_READS = "headroom reads a file of [[gain_cell]] tables"


@pytest.mark.parametrize("command, case, message", [
    ("generate", "header_only", f"holds no [[cell]], [[gain_cell]] or [[spiral]] tables; {GENERATE_READS}"),
    ("generate", "empty", f"holds no [[cell]], [[gain_cell]] or [[spiral]] tables; {GENERATE_READS}"),
    ("generate", "both_kinds", f"holds [[gain_cell]] tables and [[spiral]] tables, and a file describes one "
                               f"amplifier or one kind of cell; {GENERATE_READS}"),
    ("pex", "header_only", f"holds no [[cell]], [[gain_cell]] or [[spiral]] tables; {PEX_READS}"),
    ("pex", "empty", f"holds no [[cell]], [[gain_cell]] or [[spiral]] tables; {PEX_READS}"),
    ("headroom", "empty", "empty.gain_cell: missing field; {path} holds no [[cell]], [[gain_cell]] or [[spiral]] "
                          f"tables, and {HEADROOM_READS}"),
    ("headroom", "header_only", "header_only.gain_cell: missing field; {path} holds no [[cell]], [[gain_cell]] or "
                                f"[[spiral]] tables, and {HEADROOM_READS}"),
    ("headroom", SPIRALS, f"holds [[spiral]] tables; {HEADROOM_READS}"),
    ("headroom", AMPLIFIER, f"describes an amplifier; {HEADROOM_READS}"),
])
def test_file_of_another_kind_is_named(tmp_path, capsys, command, case, message):
    path = case if isinstance(case, Path) else CASES / f"{case}.toml"
    code, _, err = run([command, path, "--out", tmp_path], capsys)
    assert code == 2 and "Traceback" not in err
    assert (message.replace("{path}", str(path)) if "{path}" in message else f"{path}: {message}") in err
    assert files(tmp_path) == []


@pytest.mark.parametrize("command", ["generate", "pex", "continuity", "widespace", "headroom"])
def test_help_explains_exit_codes(capsys, command):
    with pytest.raises(SystemExit) as caught:
        cli.main([command, "--help"])
    text = capsys.readouterr().out
    assert caught.value.code == 0
    assert "exit codes:" in text and "  2  " in text


# Survivors of the mutant draw

def test_amplifier_bias_defaults_are_read():
    bias = reader.read_amplifier(CASES / "bias_defaults.toml").bias
    assert (bias.gate_voltage, bias.drain_voltage, bias.reference_current_ua) == (0.7, 1.2, 100.0)


def test_mim_capacitance_by_hand():
    # 26 um x 26 um at the kit's 1.5 fF/um2 is 1014 fF
    assert description.Capacitor(26.0, 26.0).capacitance_ff == pytest.approx(1014.0, rel=1e-9, abs=0)


def test_least_diameter_keeps_to_the_description():
    low = description.SPIRAL_DIAMETER[0]
    assert spiral.least_diameter(1, 2.0, 2.0) == low
    assert spiral.least_diameter(2, 10.0, 10.0) > low


def test_headroom_table_fits_a_long_corner_name():
    point = headroom.CornerPoint("slow_hot_with_fast_passives", 1.08, 0.7, 0.5,
                                 headroom.DevicePoint(0.5, 0.2, 1e-3), headroom.DevicePoint(0.6, 0.2, 1e-3),
                                 1e-4, 2.0)
    short = headroom.CornerPoint("tt", 1.2, 0.7, 0.5, headroom.DevicePoint(0.5, 0.2, 1e-3),
                                 headroom.DevicePoint(0.6, 0.2, 1e-3), 1e-4, 2.0)
    lines = headroom.HeadroomReport("cell", 20.0, 0.7, 5e-5, (short, point)).table().splitlines()
    print("\n".join(lines))
    assert len({len(line) for line in lines[1:5]}) == 1
    assert lines[4].startswith("slow_hot_with_fast_passives  1.080")
