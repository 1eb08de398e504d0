# Extracted netlist tests

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from wittaper import draw, inductance, kit, netlist, pex, reader, spiral, views
from wittaper.description import Spiral, SpiralCell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pex"

# Capacitance to substrate from the kit's Magic extraction rules, topmetal->subs: aF/um2 and aF/um
TOPMETAL2_AREA_CAP = 3.233
TOPMETAL1_AREA_CAP = 5.649
TOPMETAL2_FRINGE_CAP = 31.175
TOPMETAL1_FRINGE_CAP = 37.383


def build(tmp_path, name, item):
    cell = SpiralCell(name, item)
    gds = tmp_path / f"{name}.gds"
    schematic = tmp_path / f"{name}.spice"
    spiral.write_cell(cell, gds)
    schematic.write_text(netlist.spiral_cell(cell, "tests"))
    return gds, schematic


def sheet_resistance(layer):
    """Typical sheet resistance (ohm) of a Magic layer (metal6 is TopMetal1) from the kit's Magic tech file."""
    text = (kit.root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    typical = text.split("\nvariants (),(lvs)\n")[1].split("\nvariants")[0]
    found = re.search(rf"resist\s+\(all\w+\)/{layer}\s+(\d+)", typical)
    assert found, f"no resist line for {layer} in the kit's Magic tech file"
    return int(found[1]) / 1000


def resistance_between(resistors, one, two):
    """Resistance (ohm) between two nodes of a resistor list, by nodal analysis."""
    import numpy as np

    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    keep = [number for number in range(len(nodes)) if number != index[two]]
    current = np.zeros(len(nodes))
    current[index[one]] = 1.0
    voltage = np.linalg.lstsq(matrix[np.ix_(keep, keep)], current[keep], rcond=None)[0]
    return voltage[keep.index(index[one])]


def lines_of(text, kind):
    return [line.split() for line in text.splitlines() if line[:1] == kind]


# Capacitor and resistor lines

def test_capacitor_lines_are_read_in_femtofarads():
    text = "* title\nC0 LA VSS 0.30798f\nC1 a b 2p $ **FLOATING\nR1 a b 3\n"
    assert pex.capacitors(text) == [("LA", "VSS", pytest.approx(0.30798)), ("a", "b", pytest.approx(2000.0))]


def test_garbled_capacitor_line_fails():
    with pytest.raises(pex.ExtractionError, match="not a capacitor"):
        pex.capacitors("C0 LA VSS lots\n")


def test_magic_netlist_is_read_by_kind():
    devices, resistors, capacitors = pex.read_magic(
        ".subckt cell A B\nX0 A.t0 B sub rppd l=0.5u w=10u\nR0 A A.t0 1.5\nR1 A.t0 A.n3 2k\nC0 A B 1f\n.ends\n")
    print(devices, resistors, capacitors)
    assert devices == [pex.Device(("A.t0", "B", "sub"), "rppd", "l=0.5u w=10u")]
    assert resistors == [("A", "A.t0", 1.5), ("A.t0", "A.n3", 2000.0)]
    assert capacitors == [("A", "B", pytest.approx(1.0))]


def test_continued_lines_are_read_whole():
    text = ".subckt cell A B g1 g2\n+ g3 g4\nX0 A.t0 B\n+ sub rppd l=0.5u\n+ w=10u\n.ends\n"
    devices, _, _ = pex.read_magic(text)
    assert pex.magic_ports(text) == ["A", "B", "g1", "g2", "g3", "g4"]
    assert devices == [pex.Device(("A.t0", "B", "sub"), "rppd", "l=0.5u w=10u")]


@pytest.mark.parametrize("line, message", [
    ("R0 A B many", "not a resistor"),
    ("R0 A B 0", "resistor of 0 ohm"),
    ("R0 A B -2", "resistor of -2 ohm"),
    ("L0 A B 1n", "neither a device, a resistor nor a capacitor"),
    ("X0 A l=1u", "not a device"),
])
def test_garbled_magic_line_fails(line, message):
    with pytest.raises(pex.ExtractionError, match=message):
        pex.read_magic(f".subckt cell A B\n{line}\n.ends\n")


def test_nodes_are_named_by_their_net():
    assert [pex.net(node) for node in ("VSS", "VSS.t3", "VSS.n12", "a_1_2#", "a_1_2.n0", "xu1_D.t10")] == \
        ["VSS", "VSS", "VSS", "a_1_2", "a_1_2", "xu1_D"]


# Missing or failing Magic

def test_missing_magic_fails(tmp_path, monkeypatch):
    gds, _ = build(tmp_path, "spiral_a", Spiral(1, 2.0, 2.0, 20.0))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pex.ExtractionError, match="magic is not on PATH"):
        pex.magic(gds, "spiral_a", tmp_path / "run")
    with pytest.raises(pex.ExtractionError, match="magic is not on PATH"):
        pex.magic_wiring(gds, "spiral_a", tmp_path / "run")


@pytest.mark.parametrize("script, message", [
    ("magic_crash", r"Magic did not extract spiral_a .*\(exit -11\)"),
    ("magic_node_error", "could not extract the resistance of VSS in spiral_a"),
])
def test_failing_magic_fails(tmp_path, monkeypatch, script, message):
    gds, _ = build(tmp_path, "spiral_a", Spiral(1, 2.0, 2.0, 20.0))
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / script, folder / "magic")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(pex.ExtractionError, match=message) as error:
        pex.magic_wiring(gds, "spiral_a", tmp_path / "run")
    print(f"{script}: {error.value}")


def test_failed_extraction_leaves_no_netlist(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "magic_crash", folder / "magic")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "pair_extracted.spice"
    out.write_text("* an earlier run's netlist\n")
    with pytest.raises(pex.ExtractionError, match="Magic did not extract pair"):
        pex.extract_hierarchy(pair_gds(tmp_path), "pair", PAIR_SCHEMATIC, {}, tmp_path / "run", out)
    assert not out.exists()


def test_cell_without_marking_fails(tmp_path):
    gds = tmp_path / "plain.gds"
    plain = draw.new_layout()
    canvas = draw.Canvas(plain, "plain")
    canvas.rect("TopMetal2", 0, 0, 10, 10)
    plain.write(str(gds))
    with pytest.raises(pex.ExtractionError, match="no IND marking"):
        pex.body_copy(gds, "plain", tmp_path / "copy.gds")


def test_schematic_without_the_cell_fails(tmp_path):
    _, schematic = build(tmp_path, "spiral_b", Spiral(1, 2.0, 2.0, 20.0))
    with pytest.raises(pex.ExtractionError, match="no subcircuit spiral_c"):
        pex.extract(tmp_path / "spiral_b.gds", "spiral_c", schematic, tmp_path / "run", tmp_path / "out.spice")


def test_inductors_are_read_from_their_own_subcircuit_only(tmp_path):
    schematic = tmp_path / "two.spice"
    schematic.write_text(".subckt first LA LB VSS\nL1 LA LB VSS inductor2 w=2u s=2u d=20u nr_r=1\n.ends first\n"
                         ".subckt second A B VSS\nL2 A B VSS inductor2 w=4u s=2u d=30u nr_r=1\n"
                         "L3 B A VSS inductor2 w=4u s=2u d=30u nr_r=1\n.ends second\n")
    found = pex.subcircuits(schematic.read_text())
    assert found["first"].ports == ("LA", "LB", "VSS")
    assert [item[0] for item in found["first"].inductors()] == ["L1"]
    assert [item[0] for item in found["second"].inductors()] == ["L2", "L3"]


# Real extraction of a spiral cell

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pex")
    item = Spiral(2, 10.0, 10.0, 160.71)
    gds, schematic = build(folder, "spiral_d", item)
    out = folder / "spiral_d_extracted.spice"
    total = pex.extract(gds, "spiral_d", schematic, folder / "run", out)
    print(f"pex: spiral_d body {total:.3f} fF")
    return item, total, out.read_text()


def test_extracted_netlist_keeps_ports_and_adds_the_inductor(extracted):
    item, total, text = extracted
    print(text)
    assert ".subckt spiral_d LA LB VSS" in text
    values = spiral.deck_values(item)
    inductor = re.search(rf"^XL1 (\S+) (\S+) VSS inductor2 w=10u s=10u d={values['d']:g}u nr_r=2 cp=0$", text, re.M)
    assert inductor and pex.net(inductor[1]) == "LA" and pex.net(inductor[2]) == "LB"

    # Each lead from its pin to the spiral is a wire of TopMetal1
    resistors = [(one, two, float(value)) for _, one, two, value in lines_of(text, "R")]
    for pin, lead in (("LA", inductor[1]), ("LB", inductor[2])):
        print(f"pex: {pin} to its lead end {resistance_between(resistors, pin, lead) * 1e3:.2f} mohm")
        assert 0 < resistance_between(resistors, pin, lead) < 0.1
    halves = [value for one, two, value in pex.capacitors(text) if one in inductor.groups() and two == "VSS"
              and value > total / 4]
    assert sum(halves) == pytest.approx(total, rel=1e-4, abs=0)


def plate_and_fringe(item):
    """Capacitance (fF) of the spiral's body by hand: plate on the area, fringe on every edge, of the metal
    inside the marking less the lead ends, which go with the leads."""
    shape, regions, _ = spiral.shapes(item)
    marking = db.Region(spiral.octagon(db, shape.marking))
    top = (regions["TopMetal2"] & marking).merged() - pex.lead_ends(regions["TopMetal2"], marking, marking, spiral.GRID)
    under = (((regions["TopMetal1"] & marking) - pex.lead_ends(regions["TopMetal1"], marking, marking, spiral.GRID))
             - top).merged()
    area_top, area_under = top.area() * spiral.GRID ** 2, under.area() * spiral.GRID ** 2
    edge_top, edge_under = top.perimeter() * spiral.GRID, under.perimeter() * spiral.GRID
    plate = (TOPMETAL2_AREA_CAP * area_top + TOPMETAL1_AREA_CAP * area_under) * 1e-3
    fringe = (TOPMETAL2_FRINGE_CAP * edge_top + TOPMETAL1_FRINGE_CAP * edge_under) * 1e-3
    print(f"pex: TopMetal2 {area_top:.0f} um2 and {edge_top:.0f} um of edge, TopMetal1 {area_under:.0f} um2 "
          f"and {edge_under:.0f} um, plate {plate:.2f} fF, fringe {fringe:.2f} fF")
    return plate, fringe


def test_spiral_capacitance_against_plate_and_fringe(extracted):
    item, total, _ = extracted
    plate, fringe = plate_and_fringe(item)
    print(f"pex: hand {plate + fringe:.2f} fF, Magic {total:.2f} fF")
    assert total == pytest.approx(plate + fringe, rel=0.15, abs=0)


def test_ring_capacitance_against_plate_and_fringe(tmp_path):
    # One ring 10 um wide, about 72 um across, where the fringe is about two thirds of the total
    item = Spiral(1, 10.0, 2.0, 56.2)
    gds, _ = build(tmp_path, "spiral_ring", item)
    total = pex.spiral_capacitance(gds, "spiral_ring", tmp_path / "run")
    plate, fringe = plate_and_fringe(item)
    estimate = inductance.capacitance_estimate(item) * 1e15
    print(f"pex: ring hand {plate + fringe:.2f} fF, Magic {total:.2f} fF, model estimate {estimate:.2f} fF")
    assert fringe > plate
    assert total == pytest.approx(plate + fringe, rel=0.15, abs=0)
    assert estimate == pytest.approx(total, rel=0.15, abs=0)


# Devices of Magic's netlist

MAGIC_FINGERS = """X0 mid gate VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u
X1 VSS gate mid VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u
X2 D VDD mid VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X3 mid VDD D VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
C0 gate mid 1.5f
C1 gate VSS 2.0f
C2 mid VSS 3.0f
C3 D VDD 1.0f
C4 body VSS 0.5f $ **FLOATING
"""


def test_fingers_join_into_the_schematic_device():
    rf = {("sg13_lv_nmos", 20000, 130, 2)}
    devices, _, _ = pex.read_magic(MAGIC_FINGERS)
    merged = pex.merge_fingers(devices, rf)
    for device in merged:
        print(device)
    assert len(merged) == 2
    first = next(device for device in merged if device.nodes[1] == "gate")
    assert first.parameters.startswith("w=20u ") and " ng=2 " in first.parameters and first.parameters.endswith(" rfmode=1")
    assert "pre_layout" not in first.parameters

    # Two 3.4 pF source ends on VSS and two 1.9 pF drain ends on mid
    assert ("ad=3.8p as=6.8p" in first.parameters) if first.nodes[0] == "mid" else ("ad=6.8p as=3.8p" in
                                                                                    first.parameters)


def test_fingers_on_several_nodes_of_a_net_join_their_nodes():
    text = ("X0 D.t0 G.t0 S.t1 B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u\n"
            "X1 S.t1 G.t0 D.t2 B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u\n"
            "X2 D.t2 G.t1 S.t3 B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u\n"
            "X3 D S.t9 Q B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u\n"
            "R0 D.t0 D.n1 0.5\nR1 D.t2 D.n1 0.5\nR2 D.n1 D 2\nR3 S.t1 S.t3 0.2\n")
    devices, resistors, _ = pex.read_magic(text)
    joins = pex.Joins()
    merged = pex.merge_fingers(devices, set(), joins)
    for device in merged:
        print(device)
    three = next(device for device in merged if "ng=3" in device.parameters)
    assert three.nodes[1] == "G.t0" and {pex.net(node) for node in three.nodes[::2]} == {"D", "S"}
    assert joins.find("D.t0") == joins.find("D.t2") and joins.find("S.t1") == joins.find("S.t3")
    assert joins.find("D") == "D" and joins.find("D.t0") != "D"

    # The drain's two contacts stay in parallel, and the source's own strap joins into one node
    mapped = [(joins.find(one), joins.find(two), ohms) for one, two, ohms in resistors]
    reduced = pex.reduce_wiring(mapped, {node for device in merged for node in device.nodes})
    print(reduced)
    assert reduced == [("D", joins.find("D.t0"), pytest.approx(2.25))]


def test_gate_overlaps_and_floating_nets_are_left_out():
    devices, _, capacitors = pex.read_magic(MAGIC_FINGERS)
    merged = pex.merge_fingers(devices, set())
    kept, floating = pex.drop_floating(capacitors, {"gate", "mid", "D", "VDD", "VSS"})
    kept, overlaps = pex.drop_gate_overlaps(kept, merged, ["D", "VDD", "VSS"])
    print(kept)
    assert floating == ["body"] and overlaps == 1
    assert [capacitor[:2] for capacitor in kept] == [("gate", "VSS"), ("mid", "VSS"), ("D", "VDD")]


def test_garbled_mos_line_fails():
    with pytest.raises(pex.ExtractionError, match="without w"):
        pex.merge_fingers([pex.Device(("a", "b", "c", "d"), "sg13_lv_nmos", "l=0.13u ad=1p as=1p pd=1u ps=1u")], set())


@pytest.mark.parametrize("order", [1, -1])
def test_joined_netlist_is_the_same_in_any_order(order):
    devices, _, capacitors = pex.read_magic("\n".join(MAGIC_FINGERS.splitlines()[::order]))
    merged = pex.canonical(pex.merge_fingers(devices, set()), [("b", "a", 2.0), ("a", "c", 1.0)][::order],
                           capacitors)
    print("\n".join(merged))
    devices, _, capacitors = pex.read_magic(MAGIC_FINGERS)
    assert merged == pex.canonical(pex.merge_fingers(devices, set()), [("a", "c", 1.0), ("b", "a", 2.0)], capacitors)


# Reducing Magic's wiring

def test_series_wire_reduces_to_its_sum():
    reduced = pex.reduce_wiring([("A", "x", 1.0), ("x", "y", 2.0), ("y", "B", 3.0), ("y", "dead", 7.0)], {"A", "B"})
    assert reduced == [("A", "B", pytest.approx(6.0))]


@pytest.mark.parametrize("order", [1, -1])
def test_bridge_reduces_to_its_hand_value(order):
    # Unbalanced bridge: R1 A-C, R2 A-D, R3 C-B, R4 D-B, R5 C-D
    r1, r2, r3, r4, r5 = 1.0, 2.0, 3.0, 4.0, 5.0
    hand = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
            / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    network = [("A", "C", r1), ("A", "D", r2), ("C", "B", r3), ("D", "B", r4), ("C", "D", r5)][::order]
    reduced = pex.reduce_wiring(network, {"A", "B"})
    print(f"bridge: hand {hand:.5f} ohm, reduced {reduced}")
    assert hand == pytest.approx(170 / 71)
    assert reduced == [("A", "B", pytest.approx(hand, rel=1e-9))]


def test_star_reduces_to_its_delta():
    reduced = pex.reduce_wiring([("A", "x", 1.0), ("B", "x", 2.0), ("C", "x", 3.0)], {"A", "B", "C"})
    assert reduced == [("A", "B", pytest.approx(11 / 3)), ("A", "C", pytest.approx(11 / 2)),
                       ("B", "C", pytest.approx(11.0))]


def test_wiring_without_a_kept_pair_is_left_out():
    assert pex.reduce_wiring([("x", "y", 1.0), ("y", "A", 1.0), ("B", "C", 2.0)], {"A", "B", "C"}) == \
        [("B", "C", pytest.approx(2.0))]


@pytest.mark.parametrize("far, kept", [(1.9e6, True), (2.1e6, False)])
def test_negligible_coupling_is_left_out(far, kept):
    # The coupling C-B of R far lies across 2 ohm through A, so g R = 2 / (2 + far) against 1e-6
    reduced = pex.reduce_wiring([("A", "B", 1.0), ("A", "C", 1.0), ("C", "B", far)], {"A", "B", "C"})
    print(reduced)
    assert (("B", "C") in [item[:2] for item in reduced]) == kept
    assert len(reduced) == 2 + kept


# Spirals and their lead markers

def test_inductors_take_the_marking_on_their_nets():
    inductors = [("L1", "a", "b", "VSS", "w=2u"), ("L2", "b", "c", "VSS", "w=4u")]
    markings = {0: {"c": "c.t0", "b": "b.t1"}, 1: {"b": "b.t2", "a": "a.t0"}}
    for order in (1, -1):
        placed = pex.place_inductors("cell", inductors[::order], markings)
        print(placed)
        assert sorted(placed) == [("L1", "a.t0", "b.t2", "VSS", "w=2u"), ("L2", "b.t1", "c.t0", "VSS", "w=4u")]


def test_nets_of_spiral_leads_alone_are_found():
    text = (".subckt cell A\nX0 g1 pexlead_0_1 cap_rfcmim l=1.2u w=1.2u\nX1 g1 pexlead_2_0 cap_rfcmim l=1.2u w=1.2u\n"
            "X2 A.t0 pexlead_0_0 cap_rfcmim l=1.2u w=1.2u\nR0 A A.t0 0.1\n.ends\n")
    assert pex.loose_leads(text) == {"g1": "pexlead_0_1"}
    swapped = text.replace("pexlead_0_1", "swap").replace("pexlead_2_0", "pexlead_0_1").replace("swap", "pexlead_2_0")
    assert pex.loose_leads(swapped) == {"g1": "pexlead_0_1"}
    assert pex.loose_leads(text.replace("R0 A A.t0", "R0 g1 g1.t0")) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_goes_where_magic_puts_most_of_it(order):
    spread = [("D", "VSS", 30.0), ("D.n2", "VSS", 0.5), ("D.t0", "D.n2", 0.25), ("G.t1", "VSS", 2.0),
              ("G.t2", "VSS", 3.0), ("VSS.t4", "D", 1.0)][::order]
    nodes = ["D", "D.n2", "D.t0", "G.t1", "G.t2", "VSS.t4", "VSS", "Q.t0"][::order]
    anchors = pex.anchor_nodes(nodes, spread, ["VSS"])
    print(anchors)
    assert anchors == {"D": "D", "G": "G.t2", "VSS": "VSS", "Q": "Q.t0"}


@pytest.mark.parametrize("markings, message", [
    ({0: {"a": "a.t0", "b": "b.t0", "c": "c.t0"}}, r"marking 0 has leads on 3 nets"),
    ({0: {"a": "a.t0"}}, r"marking 0 has leads on 1 nets"),
    ({0: {"a": "a.t0", "c": "c.t0"}}, "no spiral's leads lie on a and b"),
    ({0: {"a": "a.t0", "b": "b.t0"}, 1: {"a": "a.t1", "b": "b.t1"}}, r"markings \[1\] hold no inductor"),
])
def test_markings_that_match_no_inductor_fail(markings, message):
    with pytest.raises(pex.ExtractionError, match=message):
        pex.place_inductors("cell", [("L1", "a", "b", "VSS", "w=2u")], markings)


# Flattening a hierarchy

COIL = "L1 LA LB VSS inductor2 w=10u s=2u d=60u nr_r=1"
PAIR_SCHEMATIC = f""".subckt coil LA LB VSS
{COIL}
.ends coil
.subckt pair A B C VSS
Xfirst A B VSS coil
Xsecond B C VSS coil
.ends pair
"""


def label(cell, layout, name, text, x, y):
    cell.shapes(layout.layer(*kit.layer(name, "text"))).insert(db.Text(text, db.Trans(db.Point(x, y))))


def pair_gds(tmp_path, placed=(0, 200), metal5=None):
    """A cell pair that places the spiral cell coil at each x of placed (um), right-hand first, with a
    ring of TopMetal2 inside an IND marking, a lead outside it, port labels and one inner label."""
    layout = db.Layout()
    layout.dbu = 0.001
    coil = layout.create_cell("coil")
    coil.shapes(layout.layer(*kit.layer("IND"))).insert(db.Box(0, 0, 100000, 100000))
    coil.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(10000, 10000, 90000, 20000))
    coil.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(40000, -30000, 50000, 10000))
    label(coil, layout, "TopMetal2", "LA", 45000, -25000)
    label(coil, layout, "TopMetal2", "inner", 50000, 15000)
    pair = layout.create_cell("pair")
    for x in sorted(placed, reverse=True):
        pair.insert(db.CellInstArray(coil.cell_index(), db.Trans(db.Point(x * 1000, 0))))
    for index, name in enumerate(("A", "B", "C")):
        label(pair, layout, "TopMetal2", name, index * 100000, -40000)
    if metal5 is not None:
        pair.shapes(layout.layer(*kit.layer("Metal5"))).insert(metal5)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    return path


def flat_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("pair")
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(shape.text_string)
    return sorted(found)


def flat_region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(layout.cell("pair").shapes(index))


def test_flatten_names_both_placements_of_a_spiral(tmp_path):
    schematic = pex.subcircuits(PAIR_SCHEMATIC)
    flat = tmp_path / "pair_flat.gds"
    inductors, markers = pex.flatten(pair_gds(tmp_path), "pair", schematic, flat)
    print(f"flatten: inductors {inductors}, markers {markers}, labels {flat_labels(flat)}")
    parameters = COIL.split(" inductor2 ")[1]
    assert inductors == [("xfirst_L1", "A", "B", "VSS", parameters), ("xsecond_L1", "B", "C", "VSS", parameters)]
    assert flat_labels(flat) == ["A", "B", "C", "pexlead_0_0", "pexlead_1_0", "xfirst_inner", "xsecond_inner"]
    assert markers == {"pexlead_0_0": (45.0, pex.LEAD_RIM / 2, "TopMetal2"),
                       "pexlead_1_0": (245.0, pex.LEAD_RIM / 2, "TopMetal2")}

    # The ring inside each marking is cut away and the lead outside it stays, with its last 3 um inside
    metal = flat_region(flat, "TopMetal2")
    print(f"flatten: TopMetal2 left {metal.area() * 1e-6:.0f} um2 in {metal.count()} shapes")
    assert metal.area() * 1e-6 == pytest.approx(2 * 10 * (30 + pex.LEAD_RIM))


def test_each_lead_end_gets_a_marker(tmp_path):
    flat = tmp_path / "pair_flat.gds"
    pex.flatten(pair_gds(tmp_path), "pair", pex.subcircuits(PAIR_SCHEMATIC), flat)

    # A MIM on Metal5 under each TopMetal2 lead end, reached through TopVia2 and TopMetal1
    for name, side in (("MIM", pex.MARKER_MIM), ("Vmim", pex.MARKER_CUT), ("Metal5", pex.MARKER_PLATE),
                       ("TopVia2", pex.MARKER_VIA), ("TopMetal1", pex.MARKER_PAD)):
        region = flat_region(flat, name)
        centres = sorted((shape.bbox().center().x * 1e-3, shape.bbox().center().y * 1e-3) for shape in region.each())
        print(f"markers: {name} at {centres}")
        assert centres == [(45.0, pex.LEAD_RIM / 2), (245.0, pex.LEAD_RIM / 2)]
        assert region.area() * 1e-6 == pytest.approx(2 * side ** 2)


def test_a_marker_on_other_metal_fails(tmp_path):
    metal5 = db.Box(44000, 0, 46000, 2000)
    with pytest.raises(pex.ExtractionError, match="Metal5 lies where the lead marker"):
        pex.flatten(pair_gds(tmp_path, metal5=metal5), "pair", pex.subcircuits(PAIR_SCHEMATIC), tmp_path / "flat.gds")


def test_flatten_refuses_a_count_the_schematic_does_not_place(tmp_path):
    once = PAIR_SCHEMATIC.replace("Xsecond B C VSS coil\n", "")
    with pytest.raises(pex.ExtractionError, match="pair places coil 2 times and its schematic 1 times"):
        pex.flatten(pair_gds(tmp_path), "pair", pex.subcircuits(once), tmp_path / "flat.gds")
    with pytest.raises(pex.ExtractionError, match="pair places coil 1 times and its schematic 2 times"):
        pex.flatten(pair_gds(tmp_path, placed=(0,)), "pair", pex.subcircuits(PAIR_SCHEMATIC), tmp_path / "flat.gds")


# Wires drawn in the test

WIRE_WIDTH = 2.0
WIRE_LENGTH = 400.0
MIM_X = 100.0


def wire_cell(tmp_path, name, pins):
    """A TopMetal1 wire along x with port A at each x of pins and a MIM at MIM_X under it, whose Metal5
    plate is port B; returns the extracted netlist's text."""
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, name)
    canvas.rect("TopMetal1", 0, 0, WIRE_LENGTH, WIRE_WIDTH)
    for x in pins:
        canvas.pin("TopMetal1", "A", x - 1, 0, x + 1, WIRE_WIDTH)
    middle = WIRE_WIDTH / 2
    canvas.rect("MIM", MIM_X - 0.6, middle - 0.6, MIM_X + 0.6, middle + 0.6)
    canvas.rect("Vmim", MIM_X - 0.21, middle - 0.21, MIM_X + 0.21, middle + 0.21)
    canvas.pin("Metal5", "B", MIM_X - 1.2, middle - 1.2, MIM_X + 1.2, middle + 1.2)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    out = tmp_path / f"{name}_extracted.spice"
    pex.extract_hierarchy(gds, name, f".subckt {name} A B\nXC1 A B cap_cmim w=1.2u l=1.2u\n.ends {name}\n", {},
                          tmp_path / "run", out)
    text = out.read_text()
    print(text)
    return text


def test_wire_resistance_against_its_drawn_length(tmp_path):
    text = wire_cell(tmp_path, "wire", [1.0])
    sheet = sheet_resistance("metal6")
    hand = sheet * (MIM_X - 1.0) / WIRE_WIDTH
    resistors = [(one, two, float(value)) for _, one, two, value in lines_of(text, "R")]
    mim = next(words for words in lines_of(text, "X") if "cap_cmim" in words)
    found = resistance_between(resistors, "A", mim[1])
    print(f"wire: TopMetal1 {sheet * 1e3:.0f} mohm/sq from the kit's Magic tech file, {MIM_X - 1:.0f} by "
          f"{WIRE_WIDTH:g} um, hand {hand:.4f} ohm, extracted {found:.4f} ohm")
    assert pex.net(mim[1]) == "A" and mim[1] != "A"
    assert found == pytest.approx(hand, rel=0.05)


def test_port_with_two_pins_is_one_node(tmp_path):
    text = wire_cell(tmp_path, "wire_two", [1.0, WIRE_LENGTH - 1.0])
    sheet = sheet_resistance("metal6")
    left = sheet * (MIM_X - 1.0) / WIRE_WIDTH
    right = sheet * (WIRE_LENGTH - 1.0 - MIM_X) / WIRE_WIDTH
    hand = left * right / (left + right)
    resistors = [(one, two, float(value)) for _, one, two, value in lines_of(text, "R")]
    mim = next(words for words in lines_of(text, "X") if "cap_cmim" in words)
    found = resistance_between(resistors, "A", mim[1])
    print(f"wire_two: pins at both ends, hand {left:.4f} ohm in parallel with {right:.4f} ohm is {hand:.4f} ohm, "
          f"extracted {found:.4f} ohm")
    assert ".subckt wire_two A B\n" in text
    assert {node for words in lines_of(text, "R") for node in words[1:3] if pex.net(node) == "A"} == {"A", mim[1]}
    assert found == pytest.approx(hand, rel=0.05)


# Today's amplifier

@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    out = tmp_path_factory.mktemp("amplifier")
    design = ROOT / "designs" / "dist_amp.toml"
    views.generate([design], out)
    results = pex.extract_amplifier(reader.read_amplifier(design), out)
    texts = {cell: Path(path).read_text() for cell, _, path in results}
    return out, texts


def test_top_cell_carries_wiring_resistors(amplifier):
    _, texts = amplifier
    count = len(lines_of(texts["dist_amp"], "R"))
    print(f"dist_amp: {count} wiring resistors in the extracted top cell")
    assert count > 0
    assert f"* The {count} wiring resistors are Magic's" in texts["dist_amp"]


def test_gain_cell_sources_reach_vss_through_wiring(amplifier):
    _, texts = amplifier
    for cell in ("dist_amp", "dist_amp_unit1"):
        text = texts[cell]
        resistors = [(one, two, float(value)) for _, one, two, value in lines_of(text, "R")]
        sources = [node for words in lines_of(text, "X") if words[-1] == "rfmode=1" and "VGB" not in words[2]
                   for node in (words[1], words[3]) if pex.net(node) == "VSS"]
        print(f"{cell}: sources on VSS " + ", ".join(
            f"{node} {resistance_between(resistors, node, 'VSS'):.3f} ohm" for node in sources))
        count = len(reader.read_amplifier(ROOT / "designs" / "dist_amp.toml").cells) if cell == "dist_amp" else 1
        assert len(sources) == count and all(node != "VSS" for node in sources)
        assert all(resistance_between(resistors, node, "VSS") > 0.01 for node in sources)


def schematic_resistors(schematic, cell):
    """(kind, w, l) of every kit resistor of a cell's hierarchy, once for each instance."""
    found = []
    for line in schematic[cell].lines:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and words[-1] in schematic:
            found += schematic_resistors(schematic, words[-1])
        elif words[0][0] in "Xx" and any(word in ("rppd", "rhigh") for word in words):
            kind = next(word for word in words if word in ("rppd", "rhigh"))
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((kind, round(pex._si(values["w"]) * 1e9), round(pex._si(values["l"]) * 1e9)))
    return found


def test_resistors_keep_the_schematic_sizes(amplifier):
    out, texts = amplifier
    schematic = pex.subcircuits((out / "netlists" / "dist_amp.spice").read_text())
    for cell in ("dist_amp_unit1", "dist_amp"):
        extracted = []
        for words in lines_of(texts[cell], "X"):
            kind = next((word for word in words if word in ("rppd", "rhigh")), None)
            if kind:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                extracted.append((kind, round(pex._si(values["w"]) * 1e9), round(pex._si(values["l"]) * 1e9)))
        drawn = schematic_resistors(schematic, cell)
        print(f"{cell}: {len(extracted)} kit resistors extracted, {len(drawn)} in the schematic: {sorted(drawn)}")
        assert sorted(extracted) == sorted(drawn)


def test_every_spiral_sits_between_its_own_lead_nodes(amplifier):
    out, texts = amplifier
    schematic = pex.subcircuits((out / "netlists" / "dist_amp.spice").read_text())
    for cell, text in texts.items():
        inductors = [words for words in lines_of(text, "X") if "inductor2" in words]
        ends = [node for words in inductors for node in words[1:3]]
        print(f"{cell}: {len(inductors)} spirals")
        assert f".subckt {cell} {' '.join(schematic[cell].ports)}\n" in text
        assert len(set(ends)) == len(ends)
