# Command line on bad input

from pathlib import Path

import pytest

from wittaper import cli, description, gain_layout, headroom, reader, spiral, views

CASES = Path(__file__).parent / "cases" / "cli"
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


def test_amplifier_description_is_named(tmp_path, capsys):
    code, _, err = run(["headroom", AMPLIFIER, "--out", tmp_path], capsys)
    assert code == 2 and "describes an amplifier" in err


def test_folder_as_description_is_named(tmp_path, capsys):
    code, _, err = run(["generate", tmp_path, "--out", tmp_path / "out"], capsys)
    assert code == 2 and "is a folder" in err


# Extraction and headroom on bad input

def test_pex_before_generate_fails(tmp_path, capsys):
    code, _, err = run(["pex", SPIRALS, "--out", tmp_path], capsys)
    assert code == 2 and "no such file; run wittaper generate" in err and "Traceback" not in err


def test_pex_on_a_file_without_spirals_fails(tmp_path, capsys):
    code, _, err = run(["pex", CASES / "cells_a.toml", "--out", tmp_path], capsys)
    assert code == 2 and "no spiral cell or amplifier to extract" in err


def test_headroom_of_an_unknown_cell_fails(tmp_path, capsys):
    code, _, err = run(["headroom", CASES / "cells_a.toml", "--cell", "nosuch", "--out", tmp_path], capsys)
    assert code == 2 and "no gain cell named nosuch" in err


def test_headroom_corners_naming_a_folder_fails(tmp_path, capsys):
    code, _, err = run(["headroom", CASES / "cells_a.toml", "--corners", tmp_path, "--out", tmp_path], capsys)
    assert code == 2 and "is a folder, not a limits file" in err


@pytest.mark.parametrize("command", ["generate", "pex", "continuity", "headroom"])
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
