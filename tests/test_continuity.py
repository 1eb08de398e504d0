# Spiral continuity tests

import os

import pytest

import klayout.db as db

from wittaper import continuity, kit, spiral
from wittaper.description import Spiral

SMALL = Spiral(3, 5.0, 2.1, 100.0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    return layout.layer(*kit.layer(name))


def run(path):
    report = continuity.check(path)
    for line in report.lines:
        print(f"  {line}")
    return report


def erase(cell, index, box):
    """Erase the shapes of one layer that lie inside a box in um; return how many went."""
    shapes = cell.shapes(index)
    doomed = [shape for shape in shapes.each() if shape.dbbox().inside(box)]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def pad_box(description, ring, outer):
    """The TopVia2 pad of one crossover end, in um."""
    shape = spiral.geometry(description)
    side = shape.crossover_side(ring)
    low = shape.ring_inner(ring)
    if outer:
        x1, x2 = -shape.end - shape.pad, -shape.end
        y1, y2 = side * (low + shape.pitch), side * (low + shape.pitch + shape.width)
    else:
        x1, x2 = shape.end, shape.end + shape.pad
        y1, y2 = side * low, side * (low + shape.width)
    return db.DBox(x1 * spiral.GRID, min(y1, y2) * spiral.GRID, x2 * spiral.GRID, max(y1, y2) * spiral.GRID)


def lead_pad_box(description, lead):
    shape = spiral.geometry(description)
    x1, x2 = -shape.lead_gap - shape.width, -shape.lead_gap
    if lead == "LB":
        x1, x2 = -x2, -x1
    return db.DBox(x1 * spiral.GRID, (-shape.inner - shape.width) * spiral.GRID, x2 * spiral.GRID,
                   -shape.inner * spiral.GRID)


def spiral_gds(path, description, name="spiral", edit=None):
    layout = new_layout()
    canvas = spiral.test_cell(layout, name, description)
    if edit:
        edit(canvas.cell)
    layout.write(str(path))
    return path


# Drawn spirals

@pytest.mark.parametrize("turns", [1, 2, 3, 4])
def test_good_spiral_passes(tmp_path, turns):
    print(f"check: a good {turns}-turn spiral passes")
    description = Spiral(turns, 5.0, 2.1, 100.0)
    report = run(spiral_gds(tmp_path / f"t{turns}.gds", description, f"sp{turns}"))
    assert report.passed and report.usable
    assert report.lines == [f"sp{turns}, spiral at (0.000, 0.000): {turns} TopMetal2 and {turns + 1} "
                            f"TopMetal1 pieces: pass"]


@pytest.mark.parametrize("ring", [0, 1, 2])
@pytest.mark.parametrize("outer", [True, False])
def test_crossover_pad_without_cuts_fails(tmp_path, ring, outer):
    where = "outer-left" if outer else "inner-right"
    print(f"check: a 4-turn spiral with no TopVia2 on the {where} pad of crossover {ring} fails")
    description = Spiral(4, 5.0, 2.1, 100.0)
    box = pad_box(description, ring, outer)
    removed = []

    def edit(cell):
        removed.append(erase(cell, layer(cell.layout(), "TopVia2"), box))

    report = run(spiral_gds(tmp_path / "open.gds", description, edit=edit))
    assert removed[0] > 0
    assert not report.passed and report.usable
    line = report.lines[0]
    assert "fail: LA and LB are on different nets: TopMetal1 piece at" in line
    assert line.endswith(f"has no TopVia2 to TopMetal2 at ({box.center().x:.3f}, {box.center().y:.3f})")


@pytest.mark.parametrize("lead", ["LA", "LB"])
def test_lead_without_cuts_fails(tmp_path, lead):
    print(f"check: a spiral with no TopVia2 under the {lead} lead fails")
    box = lead_pad_box(SMALL, lead)
    removed = []

    def edit(cell):
        removed.append(erase(cell, layer(cell.layout(), "TopVia2"), box))

    report = run(spiral_gds(tmp_path / "lead.gds", SMALL, edit=edit))
    assert removed[0] > 0
    assert not report.passed
    assert "LA and LB are on different nets: TopMetal1 piece at" in report.lines[0]
    assert report.lines[0].endswith("has no TopVia2 to TopMetal2")


@pytest.mark.parametrize("order", [1, -1])
def test_one_broken_spiral_of_two_fails(tmp_path, order):
    print(f"check: a good and a broken spiral side by side fail, order {order}")
    layout = new_layout()
    good = spiral.test_cell(layout, "good", SMALL).cell
    broken = spiral.test_cell(layout, "broken", SMALL).cell
    assert erase(broken, layer(layout, "TopVia2"), pad_box(SMALL, 0, True)) > 0
    top = layout.create_cell("pair")
    for cell, x in zip([good, broken][::order], (0.0, 300.0)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(tmp_path / "pair.gds"))
    report = run(tmp_path / "pair.gds")
    assert not report.passed
    assert len(report.lines) == 2
    broken_x = 300.0 if order == 1 else 0.0
    failed = [line for line in report.lines if ": fail: " in line]
    assert len(failed) == 1 and failed[0].startswith(f"pair, spiral at ({broken_x:.3f}, 0.000)")


# Lead ends

def test_marking_without_lb_text_fails(tmp_path):
    print("check: a spiral whose marking has no LB text fails")

    def edit(cell):
        shapes = cell.shapes(cell.layout().layer(*kit.layer("IND", "text")))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "LB"]:
            shapes.erase(shape)

    report = run(spiral_gds(tmp_path / "no_lb.gds", SMALL, edit=edit))
    assert not report.passed and report.usable
    assert report.lines[0].endswith("fail: no LB text on 27/25 inside the marking")


def test_text_off_its_pin_fails(tmp_path):
    print("check: an LA text moved off its IND pin fails")

    def edit(cell):
        shapes = cell.shapes(cell.layout().layer(*kit.layer("IND", "text")))
        for shape in shapes.each():
            if shape.text_string == "LA":
                shape.text_dpos = shape.text_dpos + db.DVector(0.0, 5.0)

    report = run(spiral_gds(tmp_path / "off_pin.gds", SMALL, edit=edit))
    assert not report.passed
    assert "LA text at" in report.lines[0] and "is on no IND pin 27/2" in report.lines[0]


def test_pin_on_no_metal_fails(tmp_path):
    print("check: an LA pin and text moved inside the marking onto bare substrate fails")

    def edit(cell):
        pins = cell.shapes(cell.layout().layer(*kit.layer("IND", "pin")))
        texts = cell.shapes(cell.layout().layer(*kit.layer("IND", "text")))
        for shape in [shape for shape in texts.each() if shape.text_string == "LA"]:
            spot = shape.text_pos
            shape.text_dpos = shape.text_dpos + db.DVector(30.0, 0.0)
            for pin in [pin for pin in pins.each() if pin.box.contains(spot)]:
                pin.box = pin.box.moved(db.Vector(30000, 0))

    report = run(spiral_gds(tmp_path / "bare_pin.gds", SMALL, edit=edit))
    assert not report.passed and report.usable
    assert report.lines[0].endswith("is on no TopMetal1 or TopMetal2")


def test_spiral_without_topmetal1_fails(tmp_path):
    print("check: a spiral with its TopMetal1 erased fails")

    def edit(cell):
        cell.shapes(cell.layout().layer(*kit.layer("TopMetal1"))).clear()

    report = run(spiral_gds(tmp_path / "no_metal1.gds", SMALL, edit=edit))
    assert not report.passed and report.usable


def test_folder_is_named(tmp_path):
    report = run(tmp_path)
    assert not report.usable
    assert report.lines == [f"{tmp_path}: is a folder, not a GDS file"]


# Hand-drawn device: two TopMetal1 leads joined by a TopMetal2 strap

def device_gds(path, overlap=1000, stray=None):
    """Write a device whose LB cut overlaps the strap by overlap dbu; stray names the layers of a bar at x = 0."""
    layout = new_layout()
    cell = layout.create_cell("device")
    metal1, metal2, cuts = (layer(layout, name) for name in ("TopMetal1", "TopMetal2", "TopVia2"))
    cell.shapes(layout.layer(*kit.layer("IND"))).insert(db.Box(-40000, -40000, 40000, 40000))
    for name, x in (("LA", -15000), ("LB", 15000)):
        cell.shapes(metal1).insert(db.Box(x - 5000, -50000, x + 5000, 0))
        cell.shapes(layout.layer(*kit.layer("IND", "pin"))).insert(db.Box(x - 5000, -41000, x + 5000, -39000))
        cell.shapes(layout.layer(*kit.layer("IND", "text"))).insert(db.Text(name, db.Trans(x, -39500)))
    cell.shapes(metal2).insert(db.Box(-20000, -10000, 20000, 0))
    cell.shapes(cuts).insert(db.Box(-15450, -5450, -14550, -4550))
    cell.shapes(cuts).insert(db.Box(14550, -10900 + overlap, 15450, -10000 + overlap))
    if stray:
        for name in stray:
            cell.shapes(layer(layout, name)).insert(db.Box(-2000, 20000, 2000, 45000))
        if len(stray) == 2:
            cell.shapes(cuts).insert(db.Box(-450, 21000, 450, 21900))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("overlap, passed", [(1, True), (0, False), (-1, False)])
def test_cut_overlap_limit(tmp_path, overlap, passed):
    print(f"check: a cut overlapping the strap by {overlap} dbu {'passes' if passed else 'fails'}")
    report = run(device_gds(tmp_path / "device.gds", overlap))
    assert report.passed is passed
    if not passed:
        assert report.lines[0].endswith("fail: LA and LB are on different nets: TopMetal1 piece at "
                                        "(15.000, -20.000) has no TopVia2 to TopMetal2 at (15.000, -5.000)")


@pytest.mark.parametrize("name", ["TopMetal1", "TopMetal2"])
def test_stray_piece_off_the_net_fails(tmp_path, name):
    print(f"check: a stray {name} piece inside the marking fails")
    report = run(device_gds(tmp_path / "stray.gds", stray=[name]))
    assert not report.passed
    other = "TopMetal2" if name == "TopMetal1" else "TopMetal1"
    assert report.lines[0].endswith(f"fail: {name} piece at (0.000, 30.000) has no TopVia2 to {other} "
                                    f"and is off the LA-LB net")


def test_stray_island_off_the_net_fails(tmp_path):
    print("check: a stray TopMetal1-TopMetal2 island with its own cut fails")
    report = run(device_gds(tmp_path / "island.gds", stray=["TopMetal2", "TopMetal1"]))
    assert not report.passed
    assert report.lines[0].endswith("fail: TopMetal2 piece at (0.000, 30.000) is off the LA-LB net: "
                                    "neither net's TopMetal1 lies on the other's TopMetal2")


@pytest.mark.parametrize("bottom, passed", [(40000, True), (39999, False)])
def test_marking_edge_limit(tmp_path, bottom, passed):
    inside = "outside" if passed else "1 dbu inside"
    print(f"check: a TopMetal2 bar starting {inside} the marking edge {'passes' if passed else 'fails'}")
    layout = new_layout()
    path = device_gds(tmp_path / "device.gds")
    layout.read(str(path))
    layout.top_cell().shapes(layer(layout, "TopMetal2")).insert(db.Box(-2000, bottom, 2000, 45000))
    layout.write(str(path))
    report = run(path)
    assert report.passed is passed
    pieces = 1 if passed else 2
    assert f": {pieces} TopMetal2 and 2 TopMetal1 pieces: " in report.lines[0]


# Unusable input

def test_gds_without_marking_fails(tmp_path):
    print("check: a GDS with metal but no IND marking fails")
    layout = new_layout()
    layout.create_cell("plain").shapes(layer(layout, "TopMetal1")).insert(db.Box(0, 0, 5000, 5000))
    layout.write(str(tmp_path / "plain.gds"))
    report = run(tmp_path / "plain.gds")
    assert not report.passed and not report.usable
    assert report.lines[0].endswith("no IND marking 27/0 in plain, so no spiral to check")


def test_missing_file_fails(tmp_path):
    print("check: a missing file fails")
    report = run(tmp_path / "absent.gds")
    assert not report.passed and not report.usable
    assert report.lines[0].endswith("absent.gds: no such file")


def test_garbled_file_fails(tmp_path):
    print("check: random bytes in a .gds file fail")
    (tmp_path / "garbled.gds").write_bytes(os.urandom(4096))
    report = run(tmp_path / "garbled.gds")
    assert not report.passed and not report.usable
    assert "not a readable layout" in report.lines[0]


def test_truncated_file_fails(tmp_path):
    print("check: a GDS cut short fails")
    path = spiral_gds(tmp_path / "whole.gds", SMALL)
    (tmp_path / "short.gds").write_bytes(path.read_bytes()[:300])
    report = run(tmp_path / "short.gds")
    assert not report.passed and not report.usable
    assert "not a readable layout" in report.lines[0]


# Command line

def test_exit_codes(tmp_path, capsys):
    print("check: exit 0 when all pass, 1 on a failure, 2 on unusable input")
    good = spiral_gds(tmp_path / "good.gds", SMALL, "good")
    broken = spiral_gds(tmp_path / "broken.gds", SMALL, "broken",
                        edit=lambda cell: erase(cell, layer(cell.layout(), "TopVia2"), pad_box(SMALL, 1, False)))
    absent = tmp_path / "absent.gds"
    assert continuity.main([str(good)]) == 0
    assert continuity.main([str(good), str(broken)]) == 1
    assert continuity.main([str(broken), str(good)]) == 1
    assert continuity.main([str(good), str(absent)]) == 2
    assert continuity.main([str(absent), str(broken)]) == 2
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert output.count("good, spiral at (0.000, 0.000): 3 TopMetal2 and 4 TopMetal1 pieces: pass") == 4
    assert "broken, spiral at (0.000, 0.000): 3 TopMetal2 and 4 TopMetal1 pieces: fail" in output
