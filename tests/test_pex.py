# Extracted netlist tests

import klayout.db as db
import pytest

from wittaper import draw, inductance, kit, netlist, pex, spiral
from wittaper.description import Spiral, SpiralCell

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


# Capacitor lines

def test_capacitor_lines_are_read_in_femtofarads():
    text = "* title\nC0 LA VSS 0.30798f\nC1 a b 2p $ **FLOATING\nR1 a b 3\n"
    assert pex.capacitors(text) == [("LA", "VSS", pytest.approx(0.30798)), ("a", "b", pytest.approx(2000.0))]


def test_garbled_capacitor_line_fails():
    with pytest.raises(pex.ExtractionError, match="not a capacitor"):
        pex.capacitors("C0 LA VSS lots\n")


# Missing inputs

def test_missing_magic_fails(tmp_path, monkeypatch):
    gds, _ = build(tmp_path, "spiral_a", Spiral(1, 2.0, 2.0, 20.0))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pex.ExtractionError, match="magic is not on PATH"):
        pex.magic(gds, "spiral_a", tmp_path / "run")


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


# Real extraction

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
    assert ".subckt spiral_d LA LB VSS" in text
    values = spiral.deck_values(item)
    assert f"XL1 LA LB VSS inductor2 w=10u s=10u d={values['d']:g}u nr_r=2 cp=0" in text
    halves = [value for one, two, value in pex.capacitors(text) if one in ("LA", "LB") and two == "VSS"
              and value > total / 4]
    assert sum(halves) == pytest.approx(total, rel=1e-4, abs=0)


def plate_and_fringe(item):
    """Capacitance (fF) of the metal inside the marking by hand: plate on the area, fringe on every edge."""
    shape, regions, _ = spiral.shapes(item)
    marking = db.Region(spiral.octagon(db, shape.marking))
    top = (regions["TopMetal2"] & marking).merged()
    under = ((regions["TopMetal1"] & marking) - top).merged()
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
    merged = pex.merge_fingers(MAGIC_FINGERS.splitlines(), rf)
    devices = [line for line in merged if line.startswith("XM")]
    print("\n".join(devices))
    assert len(devices) == 2
    first = next(line for line in devices if " gate " in line)
    assert " w=20u " in first and " ng=2 " in first and first.endswith(" rfmode=1")
    assert "pre_layout" not in first

    # Two 3.4 pF source ends on VSS and two 1.9 pF drain ends on mid
    assert ("ad=3.8p as=6.8p" in first) if first.split()[1] == "mid" else ("ad=6.8p as=3.8p" in first)


def test_gate_overlaps_and_floating_nets_are_left_out():
    merged = pex.merge_fingers(MAGIC_FINGERS.splitlines(), set())
    kept, floating = pex.drop_floating(merged, ["D", "VDD", "VSS"])
    kept, overlaps = pex.drop_gate_overlaps(kept, ["D", "VDD", "VSS"])
    print("\n".join(kept))
    assert floating == ["body"] and overlaps == 1
    capacitors = [line.split()[0] for line in kept if line.startswith("C")]
    assert capacitors == ["C1", "C2", "C3"]


def test_garbled_mos_line_fails():
    with pytest.raises(pex.ExtractionError, match="without w"):
        pex.merge_fingers(["X0 a b c d sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u"], set())


@pytest.mark.parametrize("order", [1, -1])
def test_joined_netlist_is_the_same_in_any_order(order):
    lines = MAGIC_FINGERS.splitlines()[::order]
    merged = pex.canonical(pex.merge_fingers(lines, set()))
    print("\n".join(merged))
    assert merged == pex.canonical(pex.merge_fingers(MAGIC_FINGERS.splitlines(), set()))


def test_a_line_of_another_kind_fails():
    with pytest.raises(pex.ExtractionError, match="neither a device nor a capacitor"):
        pex.canonical(["R0 a b 5"])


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


def pair_gds(tmp_path, placed=(0, 200)):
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


def test_flatten_names_both_placements_of_a_spiral(tmp_path):
    schematic = pex.subcircuits(PAIR_SCHEMATIC)
    flat = tmp_path / "pair_flat.gds"
    inductors = pex.flatten(pair_gds(tmp_path), "pair", schematic, flat)
    print(f"flatten: inductors {inductors}, labels {flat_labels(flat)}")
    parameters = COIL.split(" inductor2 ")[1]
    assert inductors == [("xfirst_L1", "A", "B", "VSS", parameters), ("xsecond_L1", "B", "C", "VSS", parameters)]
    assert flat_labels(flat) == ["A", "B", "C", "xfirst_inner", "xsecond_inner"]

    # The ring inside each marking is cut away and the lead outside it stays
    layout = db.Layout()
    layout.read(str(flat))
    metal = db.Region(layout.cell("pair").shapes(layout.find_layer(*kit.layer("TopMetal2"))))
    print(f"flatten: TopMetal2 left {metal.area() * 1e-6:.0f} um2 in {metal.count()} shapes")
    assert metal.area() * 1e-6 == pytest.approx(2 * 10 * 30)


def test_flatten_refuses_a_count_the_schematic_does_not_place(tmp_path):
    once = PAIR_SCHEMATIC.replace("Xsecond B C VSS coil\n", "")
    with pytest.raises(pex.ExtractionError, match="pair places coil 2 times and its schematic 1 times"):
        pex.flatten(pair_gds(tmp_path), "pair", pex.subcircuits(once), tmp_path / "flat.gds")
    with pytest.raises(pex.ExtractionError, match="pair places coil 1 times and its schematic 2 times"):
        pex.flatten(pair_gds(tmp_path, placed=(0,)), "pair", pex.subcircuits(PAIR_SCHEMATIC), tmp_path / "flat.gds")
