# Datasheet tests

import json
import re
import shutil
from pathlib import Path

import pytest

from wittaper import cli, datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

# report.json and spec/values.csv of signoff run signoff/dist_amp.toml on commit 9002cb0, which
# signed off the dist_amp.toml beside them
FIXTURE = ROOT / "tests" / "fixtures" / "datasheet"
DESIGN = FIXTURE / "dist_amp.toml"

# Written by wittaper ground on the extracted dist_amp built at commit bde27e2
GROUND = ROOT / "tests" / "cases" / "ground" / "ground.json"

# Unit and decimals of each row, as the datasheet prints them
FORMATS = {"gain": ("dB", 2), "bandwidth": ("GHz", 2), "input_match": ("dB", 2), "output_match": ("dB", 2),
           "dc_power": ("mW", 2), "stability": ("", 3), "gain_ripple": ("dB", 2), "noise_figure": ("dB", 2),
           "output_p1db": ("dBm", 2), "output_ip3": ("dBm", 2), "group_delay_spread": ("ps", 1)}


def copy(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(FIXTURE, target)
    return target


def edit_report(folder, **changes):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    report.update(changes)
    path.write_text(json.dumps(report))
    return report


def table_rows(text):
    """{label: [unit, tt, slow_hot, fast_cold]} of the figures table."""
    lines = text[text.index("     - fast_cold"):].splitlines()[1:]
    found = {}
    for index, line in enumerate(lines):
        if line.startswith("   * - "):
            found[line.removeprefix("   * - ")] = [item.removeprefix("     - ").removeprefix("     -")
                                                   for item in lines[index + 1:index + 5]]
    return found


def test_datasheet_holds_every_row_at_every_corner():
    text = datasheet.text(FIXTURE, DESIGN, GROUND)
    values = datasheet.read_values(FIXTURE)
    print(text[:600])
    for corner in datasheet.CORNERS:
        assert f"     - {values[('gain', corner)][0]:.2f}" in text
    low, high, count = datasheet.mismatch(values)
    assert count == 30 and low <= high
    assert f"from {low:.2f} dB to {high:.2f} dB" in text
    assert text.splitlines()[0] == ".." and "Not signed off" not in text
    assert "whose verdict was SIGNOFF PASS" in text


def test_every_row_has_its_unit_and_decimals():
    text = datasheet.text(FIXTURE, DESIGN, GROUND)
    values = datasheet.read_values(FIXTURE)
    rows = table_rows(text)
    assert {row for row, *_ in datasheet.ROWS} == set(FORMATS)
    for row, label, _, _ in datasheet.ROWS:
        unit, digits = FORMATS[row]
        printed = rows[label]
        print(f"{row}: {label!r} in {printed[0]!r}: {', '.join(printed[1:])}")
        assert printed[0] == unit
        for corner, cell in zip(datasheet.CORNERS, printed[1:]):
            assert re.fullmatch(rf"-?\d+\.\d{{{digits}}}", cell), f"{row} at {corner}: {cell}"
            assert float(cell) == pytest.approx(values[(row, corner)][0], abs=0.51 * 10 ** -digits)


def test_a_row_in_another_unit_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("bandwidth,slow_hot,15.2142,GHz", "bandwidth,slow_hot,15214.2,MHz"))
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv: unit of bandwidth at slow_hot is 'MHz'") as error:
        datasheet.text(folder, DESIGN, GROUND)
    print(error.value)


@pytest.mark.parametrize("values, found", [
    ({("gain_mismatch", "tt sample 1"): (8.5, "dB"), ("gain_mismatch", "tt sample 2"): (8.1, "dB")}, 8.1),
    ({("gain_mismatch", "tt sample 1"): (8.1, "dB"), ("gain_mismatch", "tt sample 2"): (8.5, "dB")}, 8.1),
])
def test_least_mismatch_sample_in_both_orders(values, found):
    assert datasheet.mismatch(values)[0] == found


# Verdict

@pytest.mark.parametrize("verdict", ["OPEN", "PARTIAL", "FAIL", "ERROR"])
def test_a_run_that_is_not_signed_off_says_so_in_the_first_line(tmp_path, verdict):
    folder = copy(tmp_path)
    edit_report(folder, verdict=verdict)
    first = datasheet.text(folder, DESIGN, GROUND).splitlines()[0]
    print(first)
    assert first.startswith(".. warning:: Not signed off.") and f"SIGNOFF {verdict}," in first


@pytest.mark.parametrize("verdict", ["PASSED", "", None, ["PASS"]])
def test_a_verdict_that_is_not_signoffs_fails(tmp_path, verdict):
    folder = copy(tmp_path)
    edit_report(folder, verdict=verdict)
    with pytest.raises(datasheet.DatasheetError, match="verdict") as error:
        datasheet.text(folder, DESIGN, GROUND)
    print(error.value)


# Report of another design

@pytest.mark.parametrize("report, design, words", [
    (CASES / "ring_vco", DESIGN, "name 'ring_vco' is not 'dist_amp'"),
    (FIXTURE, CASES / "renamed.toml", "name 'dist_amp' is not 'dist_amp_b', the amplifier that"),
    (FIXTURE, CASES / "other_gain.toml", "no lvs item or area figure of amp_cascode_w60, which"),
    (FIXTURE, CASES / "fewer_cells.toml", "4 unit cells (dist_amp_unit1, dist_amp_unit2, dist_amp_unit3, "
                                          "dist_amp_unit4), and the 3 cells of"),
])
def test_a_report_of_another_design_fails(report, design, words):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(words)) as error:
        datasheet.text(report, design, GROUND)
    print(error.value)


def test_the_command_refuses_another_design_and_writes_the_signed_off_one(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    assert cli.main(["datasheet", "--report", str(FIXTURE), "--design", str(CASES / "other_gain.toml"),
                     "--ground", str(GROUND), "--out", str(out)]) == 2
    assert "amp_cascode_w60" in capsys.readouterr().err and not out.exists()
    assert cli.main(["datasheet", "--report", str(FIXTURE), "--design", str(DESIGN), "--ground", str(GROUND),
                     "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    assert out.read_text() == datasheet.text(FIXTURE, DESIGN, GROUND)


def cells_dropped(folder, *names):
    report = json.loads((folder / "report.json").read_text())
    items = report["checks"]["lvs"]["items"]
    report["checks"]["lvs"]["items"] = [item for item in items if item["name"].split("/")[0] not in names]
    (folder / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("dropped, words", [
    (("dist_amp_unit3",), "3 unit cells (dist_amp_unit1, dist_amp_unit2, dist_amp_unit4)"),
    (("dist_amp_unit3", "dist_amp_unit4"), "2 unit cells (dist_amp_unit1, dist_amp_unit2), and the 8 cells of"),
    (("amp_cascode_2",), "no lvs item or area figure of amp_cascode_2"),
    (("bias_cell",), "no lvs item or area figure of bias_cell"),
])
def test_a_report_without_one_of_the_cells_fails(tmp_path, dropped, words):
    folder = copy(tmp_path)
    cells_dropped(folder, *dropped)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(words)) as error:
        datasheet.text(folder, DESIGN, GROUND)
    print(error.value)


def test_a_report_of_three_unit_cells_one_to_three_passes(tmp_path):
    folder = copy(tmp_path)
    cells_dropped(folder, "dist_amp_unit4")
    assert "dist_amp datasheet" in datasheet.text(folder, DESIGN, GROUND)


def test_a_cell_without_its_area_fails(tmp_path):
    folder = copy(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["figures"]["amp_cascode_3.area_um2"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="area figure of amp_cascode_3"):
        datasheet.text(folder, DESIGN, GROUND)


@pytest.mark.parametrize("checks, words", [({}, "checks.lvs has no items"),
                                           ({"lvs": {"items": []}}, "checks.lvs has no items"),
                                           ({"lvs": {"items": [{"status": "pass"}]}}, "without a name")])
def test_a_report_without_lvs_items_fails(tmp_path, checks, words):
    folder = copy(tmp_path)
    edit_report(folder, checks=checks)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.text(folder, DESIGN, GROUND)


# Missing and garbled input

def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file; run signoff"):
        datasheet.text(tmp_path, DESIGN, GROUND)


@pytest.mark.parametrize("text, words", [("{", "not a signoff report"), ("[]", "not a signoff report"),
                                         ('{"verdict": "PASS", "checks": {}, "figures": {}}', "no name")])
def test_garbled_report_fails(tmp_path, text, words):
    folder = copy(tmp_path)
    (folder / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.text(folder, DESIGN, GROUND)


def test_garbled_values_fail(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("8.71157", "eight", 1))
    with pytest.raises(datasheet.DatasheetError, match="has no number"):
        datasheet.text(folder, DESIGN, GROUND)


def test_a_corner_without_its_row_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("bandwidth,tt,"))
                    + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no bandwidth at tt"):
        datasheet.text(folder, DESIGN, GROUND)


# Common ground inductance

def ground_copy(tmp_path, edit=None):
    data = json.loads(GROUND.read_text())
    if edit:
        edit(data)
    path = tmp_path / "ground.json"
    path.write_text(json.dumps(data))
    return path


def test_datasheet_states_the_ground_inductance_and_its_corner():
    text = datasheet.text(FIXTURE, DESIGN, GROUND)
    sentence = next(line for line in text.splitlines() if "common inductance" in line)
    print(sentence)
    assert "up to 140 pH of common inductance between the VSS pins and the bench ground" in sentence
    assert "fast_cold bounds it, and mu falls below 1 there at 142.5 pH" in sentence
    assert "a sweep of 0 to 500 pH in 10 pH steps" in sentence
    assert sentence.endswith("With 0.2 nH of common ground the input match, the output match and the bandwidth "
                             "fail their rows.")


def test_datasheet_says_the_metal_keeps_its_resistance_at_27_c():
    text = datasheet.text(FIXTURE, DESIGN, GROUND)
    sentence = next(line for line in text.splitlines() if line.startswith("tt is 1.2 V and 27 C"))
    assert "keep the resistance of their metal at 27 C" in sentence
    assert "leave out the rise of that resistance at 125 C" in sentence


def test_a_sweep_in_which_nothing_fails_states_its_top(tmp_path):
    def lift(data):
        for step in data["steps"]:
            step["mu_min"] = {corner: 2.0 - step["inductance_ph"] / 1000 + offset
                              for corner, offset in (("tt", 0.01), ("slow_hot", 0.02), ("fast_cold", 0.0))}
        data.update(largest_ph=500.0, bound_by="fast_cold", first_failure_ph=None)

    sentence = datasheet.ground_sentence(*datasheet.read_ground(ground_copy(tmp_path, lift),
                                                                datasheet.reader.read_amplifier(DESIGN)))
    print(sentence)
    assert "up to 500 pH" in sentence and "the whole of a sweep of 0 to 500 pH" in sentence
    assert "at fast_cold" in sentence


def test_a_missing_ground_sweep_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="ground.json: no such file; run wittaper ground first"):
        datasheet.text(FIXTURE, DESIGN, tmp_path / "ground.json")


def drop_step(data):
    data["steps"] = [step for step in data["steps"] if step["inductance_ph"] != 250]


def drop_corner(data):
    del data["steps"][3]["mu_min"]["slow_hot"]


def word_for_number(data):
    data["steps"][3]["mu_min"]["tt"] = "1.5"


@pytest.mark.parametrize("edit, words", [
    (lambda data: data.update(largest_ph=150.0), "states 150 pH bounded by fast_cold, and its steps give 140 pH"),
    (lambda data: data.update(bound_by="tt"), "states 140 pH bounded by tt, and its steps give 140 pH bounded by "
                                              "fast_cold"),
    (lambda data: data.update(design="dist_amp_b"), "design 'dist_amp_b' is not 'dist_amp'"),
    (lambda data: data.update(top_ph="500"), "top_ph is '500', not a number"),
    (lambda data: data.update(steps=[]), "no steps"),
    (drop_step, "no step at 250 pH of the sweep from 0 to 500 pH"),
    (drop_corner, "steps[3] at 30 pH gives mu_min"),
    (word_for_number, "steps[3] at 30 pH gives mu_min"),
])
def test_a_garbled_ground_sweep_fails(tmp_path, edit, words):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(words)) as error:
        datasheet.text(FIXTURE, DESIGN, ground_copy(tmp_path, edit))
    print(error.value)


@pytest.mark.parametrize("text, words", [("{", "not a ground sweep"), ("[]", "not a ground sweep (no table")])
def test_a_ground_sweep_that_is_not_json_fails(tmp_path, text, words):
    path = tmp_path / "ground.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(words)):
        datasheet.text(FIXTURE, DESIGN, path)
