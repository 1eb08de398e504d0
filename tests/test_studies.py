# Study tests

import dataclasses
from pathlib import Path

import pytest

from wittaper import inductance, search, studies

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "studies" / "extracted_two_cells.spice"


@pytest.fixture(scope="module")
def two_cells():
    design = inductance.read_amplifier(ROOT / "designs" / "start.toml")
    return dataclasses.replace(design, cells=design.cells[:2])


def wiring(count):
    stubs = [{"gate": 100e-12 + 10e-12 * index, "drain": 150e-12} for index in range(count)]
    return search.Wiring(joints=None, stubs=stubs, area_mm2=0.5)


def test_every_stub_and_loop_goes_in(two_cells):
    text = studies.with_extracted_wiring(CASE.read_text(), two_cells, wiring(2), 0.15e-9, 0.05e-9)
    print(text)
    assert "Lgate_stub1 xu1_G xu1_G_stub 1e-10" in text and "Lgate_stub2 xu2_G xu2_G_stub 1.1e-10" in text
    assert "X3 plate1 xu1_G_stub cap_cmim" in text
    assert "Ldrain_stub1 xu1_D xu1_D_stub 1.5e-10" in text and "XM1 xu1_D_stub VDD mid1 VSS" in text
    assert "XM2 mid2 VDD xu2_D_stub VSS" in text
    assert text.count("2e-10") == 2 and "X5 x5_loop bypass1 VSS rppd" in text
    assert "Ltermination_return VDD termination_return 3e-10" in text
    assert "X7 dstart termination_return VSS rppd" in text


def test_a_missing_stub_fails(two_cells):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X4 "))
    with pytest.raises(studies.StudyError, match="'gate': 1"):
        studies.with_extracted_wiring(text, two_cells, wiring(2), 0.15e-9, 0.05e-9)


def test_a_cell_more_than_the_netlist_fails(two_cells):
    three = dataclasses.replace(two_cells, cells=two_cells.cells + two_cells.cells[:1])
    with pytest.raises(studies.StudyError, match="for 3 cells"):
        studies.with_extracted_wiring(CASE.read_text(), three, wiring(3), 0.15e-9, 0.05e-9)


def test_area_estimate_against_the_drawn_block():
    import klayout.db as db

    # make views draws the block before the tests run
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "dist_amp.gds"))
    box = layout.cell("dist_amp").dbbox()
    drawn = box.width() * box.height() * 1e-6
    design = inductance.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    estimate = search.drawn_wiring(design, {}).area_mm2
    print(f"area: estimate {estimate:.4f} mm2 against {drawn:.4f} mm2 drawn")
    assert estimate == pytest.approx(drawn, rel=0.02, abs=0)
