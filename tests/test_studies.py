# Study tests

import dataclasses
from pathlib import Path

import pytest

from wittaper import description, reader, search, studies

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "studies" / "extracted_two_cells.spice"


@pytest.fixture(scope="module")
def two_cells():
    design = reader.read_amplifier(ROOT / "designs" / "start.toml")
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
    design = reader.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    estimate = search.drawn_wiring(design, {}).area_mm2
    print(f"area: estimate {estimate:.4f} mm2 against {drawn:.4f} mm2 drawn")
    assert estimate == pytest.approx(drawn, rel=0.02, abs=0)


# Ripple and group delay

def test_long_bias_resistors_scale_only_the_bias_resistors(two_cells):
    long = studies.with_long_bias_resistors(two_cells)
    for before, after in zip(two_cells.cells, long.cells):
        ratio = after.gain.bias_resistor.resistance / before.gain.bias_resistor.resistance
        print(f"study: {before.gain.name} bias resistor {before.gain.bias_resistor.resistance / 1e3:.2f} kohm to "
              f"{after.gain.bias_resistor.resistance / 1e3:.2f} kohm, {ratio:.2f} times")
        assert 18 < ratio <= studies.BIAS_SCALE
        assert dataclasses.replace(after.gain, bias_resistor=before.gain.bias_resistor) == before.gain
        assert dataclasses.replace(after, gain=before.gain) == before


def test_a_bias_resistor_past_the_kit_size_fails(two_cells):
    longest = max(cell.gain.bias_resistor.length for cell in two_cells.cells)
    with pytest.raises(description.DescriptionError, match="bias_resistor.length") as caught:
        studies.with_long_bias_resistors(two_cells, scale=1001 / longest)
    print(f"refused: {caught.value}")


def test_ideal_supply_bench_shorts_only_the_vdd_bond_wire(tmp_path):
    path = studies.ideal_supply_bench(tmp_path)
    before = studies.spbench.BENCH.read_text().splitlines()
    after = path.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    print(f"study: {changed}")
    assert len(before) == len(after) and changed == [("Lbondvdd supply vddwire 1n", "Lbondvdd supply vddwire 1f")]


@pytest.mark.parametrize("edit", ["Lbondvdd supply vddwire 2n", ""])
def test_a_bench_without_the_vdd_bond_wire_fails(tmp_path, edit):
    bench = tmp_path / "sp.sp"
    bench.write_text(studies.spbench.BENCH.read_text().replace("Lbondvdd supply vddwire 1n", edit))
    with pytest.raises(studies.StudyError, match="no VDD bond wire") as caught:
        studies.ideal_supply_bench(tmp_path / "out", bench)
    print(f"refused: {caught.value}")
