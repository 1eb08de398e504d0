# Datasheet tests

import shutil
from pathlib import Path

import pytest

from wittaper import datasheet

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "datasheet"
DESIGN = ROOT / "designs" / "dist_amp.toml"


def copy(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(FIXTURE, target)
    return target


def test_datasheet_holds_every_row_at_every_corner():
    text = datasheet.text(FIXTURE, DESIGN)
    values = datasheet.read_values(FIXTURE)
    print(text[:600])
    for corner in datasheet.CORNERS:
        assert f"     - {values[('gain', corner)][0]:.2f}" in text
    low, high, count = datasheet.mismatch(values)
    assert count == 30 and low <= high
    assert f"from {low:.2f} dB to {high:.2f} dB" in text
    assert "SIGNOFF PASS" in text


@pytest.mark.parametrize("values, found", [
    ({("gain_mismatch", "tt sample 1"): (8.5, "dB"), ("gain_mismatch", "tt sample 2"): (8.1, "dB")}, 8.1),
    ({("gain_mismatch", "tt sample 1"): (8.1, "dB"), ("gain_mismatch", "tt sample 2"): (8.5, "dB")}, 8.1),
])
def test_least_mismatch_sample_in_both_orders(values, found):
    assert datasheet.mismatch(values)[0] == found


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file; run signoff"):
        datasheet.text(tmp_path, DESIGN)


def test_garbled_values_fail(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("8.71157", "eight", 1))
    with pytest.raises(datasheet.DatasheetError, match="has no number"):
        datasheet.text(folder, DESIGN)


def test_a_corner_without_its_row_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("bandwidth,tt,"))
                    + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no bandwidth at tt"):
        datasheet.text(folder, DESIGN)
