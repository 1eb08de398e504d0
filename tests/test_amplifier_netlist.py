# Amplifier netlist tests

import re
from pathlib import Path

import pytest

from wittaper import amplifier_netlist, inductance, reader, spiral, views
from wittaper.description import SEGMENTS

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "start.toml"
CASE = Path(__file__).parent / "cases" / "description" / "amplifier_good.toml"


@pytest.fixture(scope="module")
def design():
    return reader.read_amplifier(DESIGN)


def subcircuits(text):
    """Name, ports and body lines of every subcircuit of a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*)\n((?:.*\n)*?)\.ends \1$", text, re.MULTILINE):
        found[match[1]] = (match[2].split(), [line for line in match[3].splitlines() if not line.startswith("*")])
    return found


def test_netlist_holds_every_subcircuit_once(design):
    text = amplifier_netlist.netlist_text(design, "test")
    found = subcircuits(text)
    print(f"netlist: subcircuits {', '.join(found)}")
    assert list(found) == ["amp_cascode_w60", "dist_amp_unit1", "bias_cell", "dist_amp"]
    assert found["dist_amp"][0] == list(amplifier_netlist.TOP_PORTS)
    assert found["dist_amp_unit1"][0] == list(amplifier_netlist.UNIT_PORTS)
    assert text.count(".subckt") == len(found)


def test_no_multiplier_on_own_subcircuits(design):
    text = amplifier_netlist.netlist_text(design, "test")
    own = set(subcircuits(text))
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and set(words) & own:
            assert not any(word.lower().startswith("m=") for word in words), line


def test_cells_chain_from_rfin_to_rfout(design):
    body = subcircuits(amplifier_netlist.netlist_text(design, "test"))["dist_amp"][1]
    units = [line.split() for line in body if line.startswith("Xu")]
    assert len(units) == len(design.cells) == 5
    assert units[0][1] == "RFIN" and units[-1][4] == "RFOUT"
    for first, second in zip(units, units[1:]):
        assert first[2] == second[1] and first[4] == second[3]
    gate_end, drain_start = units[-1][2], units[0][3]
    assert f"XRgate {gate_end} VSS VSS rppd w=4u l=0.5u" in body
    assert f"XRdrain {drain_start} VDD VSS rppd w=4u l=0.5u" in body


def test_decoupling_arrays_are_repeated_instances(design):
    body = subcircuits(amplifier_netlist.netlist_text(design, "test"))["dist_amp"][1]
    direct = [line for line in body if line.startswith("XCdirect")]
    damped = [line for line in body if line.startswith("XCdamped")]
    assert len(direct) == design.decoupling.direct and len(damped) == design.decoupling.damped
    assert all(line.split()[1:3] == ["VDD", "VSS"] for line in direct)
    assert all(line.split()[1:3] == ["damped", "VSS"] for line in damped)
    assert any(line.startswith("XRdamp VDD damped VSS rppd") for line in body)


def test_segments_carry_deck_values_and_joint(design):
    body = subcircuits(amplifier_netlist.netlist_text(design, "test"))["dist_amp_unit1"][1]
    spirals = [line for line in body if " inductor2 " in line]
    values = spiral.deck_values(design.cells[0].gate_left.spiral)
    assert [line.split()[1:3] for line in spirals] == [["GL", "G"], ["G", "GR"], ["DL", "D"], ["D", "DR"]]
    for line in spirals:
        assert f"w={values['w']:g}u" in line and f"nr_r={values['nr_r']}" in line
        assert "lj=" in line


def test_joint_inductance_by_hand():
    # A 30 um TopMetal2 bar 15 um wide, 3 um thick: w + t = 18 um
    # ln(60 / 18) = 1.203973, + 0.50049 + 18 / 90 = 1.904463, 2e-7 * 30e-6 * 1.904463 = 11.4268 pH
    joints = amplifier_netlist.Joints.uniform(1, 30.0)
    found = joints.inductance(0, "gate_left", 15.0)
    print(f"joint: {found * 1e12:.4f} pH against 11.4268 pH")
    assert found == pytest.approx(11.4268e-12, rel=1e-4, abs=0)
    assert amplifier_netlist.Joints.uniform(1, 0.0).inductance(0, "gate_left", 15.0) == 0.0


def test_different_joints_make_different_unit_cells():
    item = reader.read_amplifier(CASE)
    lengths = [{name: 30.0 for name in SEGMENTS}, {name: 30.0 for name in SEGMENTS}]
    assert len(amplifier_netlist.units(item, amplifier_netlist.Joints(tuple(lengths)))[0]) == 1
    lengths[1] = {**lengths[1], "drain_right": 45.0}
    distinct, names = amplifier_netlist.units(item, amplifier_netlist.Joints(tuple(lengths)))
    assert len(distinct) == 2 and names == ["dist_amp_n2_unit1", "dist_amp_n2_unit2"]


def test_committed_netlist_is_the_generated_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    views.generate(["designs/dist_amp.toml"], tmp_path)
    assert (tmp_path / "netlists" / "dist_amp.spice").read_text() == (ROOT / "netlists" / "dist_amp.spice").read_text()
