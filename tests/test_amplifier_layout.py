# Amplifier layout tests

import dataclasses
import math
import re
from pathlib import Path

import pytest

from wittaper import (amplifier_layout, amplifier_netlist, bias, bias_layout, description, gain_layout, inductance, kit, lef,
                      reader, views)
from wittaper.description import SEGMENTS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "amplifier_layout"
HAND = CASES / "hand.toml"


def build(design):
    """Plan and draw an amplifier; return the plan, its unit cell names and the top canvas."""
    plan = amplifier_layout.plan(design, bias.subcircuit(design.bias), bias.NAME)
    _, names = amplifier_netlist.units(design, amplifier_netlist.Joints(tuple(plan.lengths())))
    return plan, names, amplifier_layout.draw(plan, names)


@pytest.fixture(scope="module")
def design():
    return reader.read_amplifier(HAND)


@pytest.fixture(scope="module")
def drawn(design):
    return build(design)


@pytest.fixture(scope="module", params=["hand", "chosen"])
def blocks(request, drawn):
    """The hand design's drawn block, and the signed-off design's."""
    if request.param == "hand":
        return drawn
    return build(reader.read_amplifier(ROOT / "designs" / "dist_amp.toml"))


# Pins and outline

def test_pins_lie_on_the_block_edge(drawn):
    plan, _, top = drawn
    box = top.cell.dbbox()
    found = lef.pins(plan.layout, top.cell)
    print(f"outline {box.width():.2f} x {box.height():.2f} um, pins {', '.join(sorted(found))}")
    assert set(found) == set(amplifier_layout.PORTS)
    for name, boxes in found.items():
        for item in boxes:
            print(f"  {name}: {item}")
            assert min(abs(item.left - box.left), abs(item.right - box.right), abs(item.bottom - box.bottom),
                       abs(item.top - box.top)) < 1e-6


def test_abstract_covers_the_block_and_starts_at_the_origin(drawn):
    plan, _, top = drawn
    text = lef.text(plan.layout, top.cell, amplifier_layout.PORTS)
    box = top.cell.dbbox()
    print(text.splitlines()[8])
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in text
    assert (box.left, box.bottom) == (0.0, 0.0)
    assert all(f"LAYER {metal} ;" in text for metal in lef.METALS)


def test_abstract_of_a_block_off_the_origin_fails(drawn):
    plan, _, top = drawn
    moved = plan.layout.create_cell("moved_block")
    moved.insert(top.db.DCellInstArray(top.cell.cell_index(), top.db.DTrans(5.0, 0.0)))
    with pytest.raises(lef.AbstractError, match="not at the origin"):
        lef.text(plan.layout, moved, amplifier_layout.PORTS)


def test_markings_keep_apart(drawn):
    import klayout.db as db

    plan, _, top = drawn
    layout = plan.layout
    markings = list(db.Region(top.cell.begin_shapes_rec(layout.layer(27, 0))).each_merged())
    space = round(amplifier_layout.SPACE / layout.dbu)
    close = sum(db.Region(first).separation_check(db.Region(second), space).count()
                for index, first in enumerate(markings) for second in markings[index + 1:])
    print(f"{len(markings)} markings, pairs closer than {amplifier_layout.SPACE} um: {close}")
    assert len(markings) == 4 * len(plan.amplifier.cells)
    assert close == 0


# Joints, taps and loops against hand calculations

def test_joints_by_hand(drawn):
    # One-turn rings 15 um wide and 80.34 um across: marking half-size 40.17 + 15 + 10 = 65.17 um,
    # lead centres 1.64 + 7.5 = 9.14 um off the ring's axis, bands 15 + 2 = 17 um wide. The cells
    # repeat every 2 (65.17 + 3 + 5) = 146.34 um, and the outer rings sit 8 - 1.64 = 6.36 um before
    # the slit. A joint runs 8.5 um to the band, along it between the lead centres, and 8.5 um back.
    plan, _, _ = drawn
    inner = 73.17 + 6.36 - 2 * 9.14 + 17
    outer = 73.17 - 6.36 - 2 * 9.14 + 17
    lengths = plan.lengths()
    print(f"gate_left {lengths[1]['gate_left']:.3f} um (hand {inner:.3f}), "
          f"gate_right {lengths[1]['gate_right']:.3f} um (hand {outer:.3f})")
    assert plan.half_pitch == pytest.approx(73.17, abs=1e-9)
    for index in range(1, len(lengths) - 1):
        assert lengths[index]["gate_left"] == pytest.approx(inner, abs=0.01)
        assert lengths[index]["drain_left"] == pytest.approx(inner, abs=0.01)
        assert lengths[index]["gate_right"] == pytest.approx(outer, abs=0.01)
        assert lengths[index]["drain_right"] == pytest.approx(outer, abs=0.01)


def test_end_leads_are_carried_by_the_end_cells(drawn):
    plan, names, _ = drawn
    lengths = plan.lengths()
    first, last = lengths[0], lengths[-1]
    print(f"first cell {first}, last cell {last}, units {names}")
    assert first["gate_left"] > lengths[1]["gate_left"] and first["drain_left"] > lengths[1]["drain_left"]
    assert last["gate_right"] != lengths[1]["gate_right"] and last["drain_right"] != lengths[1]["drain_right"]
    assert names[0] != names[1] and names[-1] != names[1] and len(set(names[1:-1])) == 1


def test_taps_by_hand(drawn):
    # The gate's stack sits 3.4 um under the coupling plate, whose Metal5 edge is 0.6 um under the gain
    # cell's origin, 156.84 um up: its centre is 156.84 - 0.6 - 3.4 + 1.1 = 153.94 um, 7.5 um above
    # which the joint ends; the stack is 2.7 um off the slit, where the plate ends.
    plan, _, _ = drawn
    gate = 2.7 + 153.94 - 7.5
    print(f"gate tap {plan.taps[0]['gate']:.3f} um (hand {gate:.3f}), drain tap {plan.taps[0]['drain']:.3f} um")
    assert plan.gain_y == pytest.approx(156.84, abs=1e-9)
    assert plan.taps[0]["gate"] == pytest.approx(gate, abs=0.01)
    assert 0.5 * gate < plan.taps[0]["drain"] < 1.5 * gate


def test_bypass_loop_by_hand(drawn):
    # Gain cell of 60 um in 10 um fingers under 26 um plates: the gate bar's centre is 2.85 um above the
    # 33.8 um line, which runs 23.51 um to the damper; down 5.1 um to the island and 15.7 um to the plate's
    # centre, 12.6 um to the Metal5 column, 22.39 um up it, 45.89 um along the ring's foot, 3.06 um up its
    # side, and 3.29 um along the source strap.
    plan, _, _ = drawn
    hand = 2.85 + 23.51 + 1.24 + 1.06 + 2.8 + 15.7 + 12.6 + 22.39 + 45.89 + 3.06 + 3.29
    length = plan.probes["amp_cascode_w60"].loop_length
    print(f"bypass loop {length:.3f} um (hand {hand:.3f})")
    assert length == pytest.approx(hand, abs=0.01)


# Floorplan limits

def test_pitch_follows_the_larger_ring_in_either_cell(design):
    wide = description.Spiral(1, 15.0, 2.0, 100.0)
    for order in ((wide, None), (None, wide)):
        cells = list(design.cells[:2])
        for index, item in enumerate(order):
            if item is not None:
                cells[index] = dataclasses.replace(cells[index], gate_right=description.Segment(item))
        changed = dataclasses.replace(design, cells=tuple(cells))
        plan = amplifier_layout.plan(changed, bias.subcircuit(changed.bias), bias.NAME)
        half, _ = amplifier_layout.spiral_facts(wide)
        print(f"wider ring in cell {order.index(wide) + 1}: half pitch {plan.half_pitch:.3f} um, "
              f"marking half-size {half:.3f} um")
        assert plan.half_pitch >= half + amplifier_layout.STUB_WIDTH / 2 + amplifier_layout.STUB_CLEARANCE


# Five plates a row would leave two damped plates for the third row, so the array takes six and widens
@pytest.mark.parametrize("total, damped, room, expected", [(12, 4, 7, 7), (12, 4, 6, 6), (12, 4, 5, 6),
                                                            (8, 4, 8, 8), (8, 4, 4, 8)])
def test_decoupling_rows(total, damped, room, expected):
    width = room * 76.2 + 1.0
    columns = amplifier_layout._columns(total, damped, width, 76.2)
    rows = math.ceil(total / columns)
    print(f"{total} plates, {damped} damped, {width:.1f} um: {columns} a row, {rows} rows")
    assert columns == expected
    assert total - (rows - 1) * columns > damped


def test_decoupling_without_a_direct_plate_beside_the_damped_ones_fails():
    with pytest.raises(amplifier_layout.AssemblyError, match="damped plates"):
        amplifier_layout._columns(4, 4, 10 * 76.2, 76.2)


@pytest.mark.parametrize("width, fits", [(149.2, True), (149.205, False)])
def test_damper_as_wide_as_two_plates(design, width, fits):
    # Each half of the damper stays under its 75 um plate, which the plate's Metal5 overhangs by 0.6 um,
    # with 1 um to spare: 2 (75 + 0.6 - 1) = 149.2 um
    damper = description.Resistor("rppd", width, 0.5)
    changed = dataclasses.replace(design, decoupling=dataclasses.replace(design.decoupling, damper=damper))
    print(f"damper {width} um wide: {'fits' if fits else 'refused'}")
    if fits:
        amplifier_layout.plan(changed, bias.subcircuit(changed.bias), bias.NAME)
    else:
        with pytest.raises(amplifier_layout.AssemblyError, match="wider than the two plates"):
            amplifier_layout.plan(changed, bias.subcircuit(changed.bias), bias.NAME)


def test_termination_return_keeps_its_cuts_apart():
    import klayout.db as db

    plan, _, top = build(reader.read_amplifier(CASES / "termination_cuts.toml"))
    layout = plan.layout
    cuts = db.Region(top.cell.begin_shapes_rec(layout.layer(*kit.layer("TopVia1")))).merged()
    size = round(kit.TV1_a / layout.dbu)
    odd = [polygon for polygon in cuts.each() if not polygon.is_box() or polygon.bbox().width() != size
           or polygon.bbox().height() != size]
    close = cuts.space_check(round(kit.TV1_b / layout.dbu)).count()
    print(f"{cuts.count()} TopVia1 cuts, {len(odd)} not {kit.TV1_a} um squares, {close} pairs under {kit.TV1_b} um")
    assert cuts.count() > 0
    assert not odd and close == 0


# Decoupling array and rails

def _plates(plan, top):
    """Boxes (um) of the decoupling plates in the top cell, in the order they were drawn: rows from the top,
    each from the left."""
    plate = plan.amplifier.decoupling.plate
    found = []
    for instance in top.cell.each_inst():
        if instance.is_pcell() and instance.cell.name.startswith("cmim") and \
                instance.pcell_parameter("w") == f"{plate.width:.3f}u":
            box = instance.dbbox()
            found.append((box.left + kit.Mim_c, box.bottom + kit.Mim_c, box.right - kit.Mim_c, box.top - kit.Mim_c))
    return sorted(found, key=lambda box: (-round(box[1], 3), box[0]))


def test_damper_lies_between_the_last_direct_and_first_damped_plates(drawn):
    plan, _, top = drawn
    decoupling = plan.amplifier.decoupling
    plates = _plates(plan, top)
    dampers = [instance.dbbox() for instance in top.cell.each_inst() if instance.is_pcell()
               and instance.cell.name.startswith("rppd") and instance.pcell_parameter("w") == f"{decoupling.damper.width:.3f}u"]
    direct, damped = plates[decoupling.direct - 1], plates[decoupling.direct]
    gap = (direct[2] + damped[0]) / 2
    print(f"{len(plates)} plates, damper centre at x = {dampers[0].center().x:.3f} um, gap between plates "
          f"{decoupling.direct} and {decoupling.direct + 1} at {gap:.3f} um")
    assert len(plates) == decoupling.direct + decoupling.damped and len(dampers) == 1
    assert direct[1] == pytest.approx(damped[1], abs=1e-3)
    assert dampers[0].center().x == pytest.approx(gap, abs=0.01)
    assert dampers[0].top < min(direct[1], damped[1])


def test_each_decoupling_group_is_one_top_plate(drawn):
    import klayout.db as db

    plan, _, top = drawn
    decoupling = plan.amplifier.decoupling
    layout = plan.layout
    metal = db.Region(top.cell.begin_shapes_rec(layout.layer(*kit.layer("TopMetal1"))))
    pieces = list(metal.merged().each())

    def piece(box):
        spot = db.Point(round((box[0] + box[2]) / 2 / layout.dbu), round((box[1] + box[3]) / 2 / layout.dbu))
        return [index for index, polygon in enumerate(pieces) if polygon.inside(spot)]

    found = [piece(box) for box in _plates(plan, top)]
    direct, damped = found[:decoupling.direct], found[decoupling.direct:]
    print(f"TopMetal1 pieces under the direct plates {direct}, under the damped plates {damped}")
    assert all(len(item) == 1 for item in found)
    assert len({item[0] for item in direct}) == 1 and len({item[0] for item in damped}) == 1
    assert direct[0] != damped[0]


def _extract(plan, top):
    """Nets of a drawn top cell traced through every metal and cut, with one region for each layer."""
    import klayout.db as db

    copy = plan.layout.dup()
    flat = copy.cell(top.cell.name)
    flat.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, flat, []))
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    regions = {name: l2n.make_layer(copy.layer(*kit.layer(name)), name) for name in metals + cuts}
    for name in metals:
        l2n.connect(regions[name])
    for below, cut, above in zip(metals, cuts, metals[1:]):
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.extract_netlist()
    return l2n, regions


def _labels(plan, top, cell_name, metal):
    """{text: [(x, y)]} of the labels on a metal in the named cell, in the top's frame."""
    found = {}
    iterator = top.cell.begin_shapes_rec(plan.layout.layer(*kit.layer(metal, "text")))
    while not iterator.at_end():
        shape = iterator.shape()
        if iterator.cell().name == cell_name and shape.is_text():
            found.setdefault(shape.dtext.string, []).append(iterator.dtrans() * shape.dtext.position())
        iterator.next()
    return found


def test_rails_reach_the_first_gain_cell(drawn):
    plan, _, top = drawn
    l2n, regions = _extract(plan, top)

    def leftmost(cell_name, metal, net):
        return min(_labels(plan, top, cell_name, metal)[net], key=lambda spot: spot.x)

    gain = plan.amplifier.cells[0].gain.name
    ends = {"VDD": (("TopMetal2", leftmost(top.cell.name, "TopMetal2", "VDD")), ("Metal2", leftmost(gain, "Metal2", "VDD"))),
            "VSS": (("TopMetal2", leftmost(top.cell.name, "TopMetal2", "VSS")), ("Metal1", leftmost(gain, "Metal1", "VSS"))),
            "VGB": (("Metal4", leftmost(bias.NAME, "Metal4", "VGB")), ("Metal1", leftmost(gain, "Metal1", "VGB")))}
    nets = {}
    for net, ((first_metal, first), (second_metal, second)) in ends.items():
        start = l2n.probe_net(regions[first_metal], first)
        end = l2n.probe_net(regions[second_metal], second)
        print(f"{net}: {first_metal} at ({first.x:.2f}, {first.y:.2f}) to {second_metal} at ({second.x:.2f}, "
              f"{second.y:.2f}): {'joined' if start and end and start.cluster_id == end.cluster_id else 'open'}")
        assert start is not None and end is not None
        assert start.cluster_id == end.cluster_id
        nets[net] = start.cluster_id
    assert len(set(nets.values())) == 3


# Ground and supply networks

def _gain_spots(plan, top, box_of):
    """The centre of one box, given in a gain cell's own frame, in each placed gain cell, in the top's frame."""
    import klayout.db as db

    found = []
    names = {cell.gain.name for cell in plan.amplifier.cells}
    iterator = top.cell.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        if instance.cell.name in names:
            transform = iterator.dtrans() * instance.dcplx_trans
            x1, y1, x2, y2 = box_of(plan.probes[instance.cell.name])
            found.append(transform * db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
        iterator.next()
    return sorted(found, key=lambda spot: spot.x)


def test_every_source_reaches_every_ground_pin(blocks):
    plan, _, top = blocks
    l2n, regions = _extract(plan, top)
    pins = amplifier_layout.drawn_pins(plan, top)
    grounds = [box for net, box in pins if net == "VSS"]
    sources = _gain_spots(plan, top, lambda probe: probe.source)
    found = {l2n.probe_net(regions["TopMetal2"], top.db.DPoint(*amplifier_layout._centre(box))).cluster_id
             for box in grounds}
    found |= {l2n.probe_net(regions["Metal2"], spot).cluster_id for spot in sources}
    others = {net: l2n.probe_net(regions["TopMetal2"], top.db.DPoint(*amplifier_layout._centre(box))).cluster_id
              for net, box in pins if net != "VSS"}
    print(f"{len(grounds)} VSS pins and {len(sources)} sources on nets {sorted(found)}; other pins on {others}")
    assert len(grounds) == 6 and len(sources) == len(plan.amplifier.cells)
    assert len(found) == 1
    assert not found & set(others.values())


def test_both_supply_pins_reach_every_common_gate_network(blocks):
    plan, _, top = blocks
    l2n, regions = _extract(plan, top)
    pins = [box for net, box in amplifier_layout.drawn_pins(plan, top) if net == "VDD"]
    taps = _gain_spots(plan, top, lambda probe: probe.supply)
    found = {l2n.probe_net(regions["TopMetal2"], top.db.DPoint(*amplifier_layout._centre(box))).cluster_id
             for box in pins}
    found |= {l2n.probe_net(regions["Metal2"], spot).cluster_id for spot in taps}
    print(f"{len(pins)} VDD pins and {len(taps)} common-gate lines on nets {sorted(found)}")
    assert len(pins) == 2 and len(taps) == len(plan.amplifier.cells)
    assert len(found) == 1


def test_no_ground_or_supply_metal_lies_inside_a_marking(blocks):
    import klayout.db as db

    plan, _, top = blocks
    l2n, regions = _extract(plan, top)
    markings = db.Region(top.cell.begin_shapes_rec(plan.layout.layer(*kit.layer("IND")))).merged()
    pins = amplifier_layout.drawn_pins(plan, top)
    found = {}
    for net in ("VSS", "VDD"):
        box = next(item for name, item in pins if name == net)
        cluster = l2n.probe_net(regions["TopMetal2"], top.db.DPoint(*amplifier_layout._centre(box)))
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            inside = l2n.shapes_of_net(cluster, regions[metal], True) & markings
            found[net, metal] = inside.area() * plan.layout.dbu ** 2
    print(f"{markings.count()} markings; um2 of each net's metal inside them: {found}")
    assert not any(found.values())


# Launches and pins

LAUNCH = CASES / "launch_pins.toml"


def _launch(**changes):
    """The outline, pins and markings of the launch case, with pins and markings added or replaced."""
    import tomllib

    with open(LAUNCH, "rb") as stream:
        data = tomllib.load(stream)
    pins = [(item["net"], tuple(item["box"])) for item in data["pin"]]
    markings = [(item["name"], [tuple(point) for point in item["points"]]) for item in data["marking"]]
    for index, pin in changes.get("replace", {}).items():
        pins[index] = pin
    pins += changes.get("pins", [])
    markings += changes.get("markings", [])
    return tuple(data["outline"]), pins, markings


def _square(name, x, y, side=100.0):
    return (name, [(x, y), (x + side, y), (x + side, y + side), (x, y + side)])


def test_launch_case_passes():
    outline, pins, markings = _launch()
    amplifier_layout.check_pins(outline, pins, markings)
    print(f"{len(pins)} pins and {len(markings)} marking pass")


def test_drawn_launches(blocks):
    plan, _, top = blocks
    pins = amplifier_layout.drawn_pins(plan, top)
    outline = amplifier_layout.drawn_outline(top)
    for signal, edge in (("RFIN", outline[0]), ("RFOUT", outline[2])):
        box = next(item for net, item in pins if net == signal)
        y = (box[1] + box[3]) / 2
        grounds = sorted(round((item[1] + item[3]) / 2 - y, 3) for net, item in pins
                         if net == "VSS" and edge in (item[0], item[2]))
        print(f"{signal} at y = {y:.2f} um: VSS pins on its edge at {grounds} um from it")
        assert -amplifier_layout.LAUNCH_PITCH in grounds and amplifier_layout.LAUNCH_PITCH in grounds
    supplies = [net for net, _ in pins]
    assert supplies.count("VSS") == 6 and supplies.count("VDD") == 2 and supplies.count("IBIAS") == 1


# A ground pin on the bottom edge lies outside both bands, so only the clearance rule applies to it
BOTTOM_GROUND = ("VSS", (100.0, 0.0, 110.0, 3.0))


@pytest.mark.parametrize("gap, refused", [(49.99, True), (50.0, False)])
def test_ground_pin_clearance(gap, refused):
    outline, pins, markings = _launch(pins=[BOTTOM_GROUND], markings=[_square("cell 2 gate_right", 90.0, 3.0 + gap)])
    print(f"marking {gap} um above a ground pin: {'refused' if refused else 'accepted'}")
    if refused:
        message = "the VSS pin at (105.00, 1.50) is 49.99 um from cell 2 gate_right's IND marking"
        with pytest.raises(amplifier_layout.AssemblyError, match=re.escape(message)):
            amplifier_layout.check_pins(outline, pins, markings)
    else:
        amplifier_layout.check_pins(outline, pins, markings)


@pytest.mark.parametrize("order", [0, 1])
def test_ground_pin_names_the_nearest_marking(order):
    near = _square("cell 3 drain_left", 90.0, 3.0 + 20.0, side=80.0)
    far = _square("cell 4 drain_right", 90.0, 3.0 + 40.0, side=80.0)
    outline, pins, markings = _launch(pins=[BOTTOM_GROUND], markings=[near, far] if order == 0 else [far, near])
    with pytest.raises(amplifier_layout.AssemblyError, match="20.00 um from cell 3 drain_left") as caught:
        amplifier_layout.check_pins(outline, pins, markings)
    print(caught.value)


def test_ground_pin_inside_a_marking_fails():
    outline, pins, markings = _launch(pins=[("VSS", (397.0, 20.0, 400.0, 30.0))],
                                      markings=[_square("cell 5 gate_right", 330.0, 0.0)])
    message = "the VSS pin at (398.50, 25.00) lies inside cell 5 gate_right's IND marking"
    with pytest.raises(amplifier_layout.AssemblyError, match=re.escape(message)) as caught:
        amplifier_layout.check_pins(outline, pins, markings)
    print(caught.value)


@pytest.mark.parametrize("depth, refused", [(59.99, True), (60.0, False)])
def test_marking_in_a_band(depth, refused):
    # RFIN's band runs 60 um in from the left edge and 180 um to each side of y = 300 um
    outline, pins, markings = _launch(markings=[("cell 1 gate_right", [(depth, 380.0), (depth + 80.0, 380.0),
                                                                       (depth + 80.0, 420.0), (depth, 420.0)])])
    print(f"marking {depth} um from the left edge: {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(amplifier_layout.AssemblyError, match="cell 1 gate_right's IND marking reaches into RFIN's "
                                                                 "band"):
            amplifier_layout.check_pins(outline, pins, markings)
    else:
        amplifier_layout.check_pins(outline, pins, markings)


@pytest.mark.parametrize("bottom, refused", [(479.99, True), (480.0, False)])
def test_supply_pin_in_a_band(bottom, refused):
    # The VDD pin sits 25 um above RFIN's upper ground, which ends at 455 um
    outline, pins, markings = _launch(replace={3: ("VDD", (0.0, bottom, 2.0, bottom + 4.4))})
    print(f"VDD pin from {bottom} um, RFIN's band to 480 um: {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(amplifier_layout.AssemblyError, match=re.escape("the VDD pin at (1.00, 482.19) lies in "
                                                                           "RFIN's band")):
            amplifier_layout.check_pins(outline, pins, markings)
    else:
        amplifier_layout.check_pins(outline, pins, markings)


@pytest.mark.parametrize("shift, refused", [(0.005, True), (0.0, False)])
def test_ground_pin_off_the_probe_pitch(shift, refused):
    outline, pins, markings = _launch(replace={2: ("VSS", (0.0, 445.0 + shift, 3.0, 455.0 + shift))})
    print(f"RFIN's upper ground {shift} um off its pitch: {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(amplifier_layout.AssemblyError, match="RFIN has no VSS pin 150 um above it on the left "
                                                                 "edge"):
            amplifier_layout.check_pins(outline, pins, markings)
    else:
        amplifier_layout.check_pins(outline, pins, markings)


@pytest.mark.parametrize("order", [0, 1])
def test_pins_too_close_name_the_closest_pair(order):
    # Two IBIAS pins on the bottom edge, 19.9 and 19.5 um right of a ground pin
    close = ("IBIAS", (129.9, 0.0, 131.9, 3.0))
    closer = ("IBIAS", (129.5, 0.0, 131.5, 3.0))
    outline, pins, markings = _launch(pins=[BOTTOM_GROUND] + ([close, closer] if order == 0 else [closer, close]))
    message = "the VSS pin at (105.00, 1.50) is 19.50 um from the IBIAS pin at (130.50, 1.50)"
    with pytest.raises(amplifier_layout.AssemblyError, match=re.escape(message)) as caught:
        amplifier_layout.check_pins(outline, pins, markings)
    print(caught.value)


@pytest.mark.parametrize("space, refused", [(19.99, True), (20.0, False)])
def test_pin_space(space, refused):
    outline, pins, markings = _launch(pins=[BOTTOM_GROUND, ("IBIAS", (110.0 + space, 0.0, 112.0 + space, 3.0))])
    print(f"IBIAS pin {space} um from a ground pin: {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(amplifier_layout.AssemblyError, match="closer than 20 um"):
            amplifier_layout.check_pins(outline, pins, markings)
    else:
        amplifier_layout.check_pins(outline, pins, markings)


@pytest.mark.parametrize("change, message", [
    ({"pins": [("VCC", (0.0, 760.0, 2.0, 764.4))]}, "labelled 'VCC' at (1.00, 762.20) is no port"),
    ({"pins": [("VSS", (50.0, 760.0, 53.0, 770.0))]}, "VSS pin at (51.50, 765.00) is not on the block's edge"),
    ({"pins": [("VSS", (0.0, 770.0, 0.0, 780.0))]}, "VSS pin at (0.00, 775.00) has an empty box"),
    ({"replace": {4: ("VSS", (397.0, 760.0, 400.0, 770.0))}}, "the block has no RFOUT pin"),
    ({"markings": [("cell 6 drain_left", [(100.0, 100.0), (200.0, 100.0)])]}, "cell 6 drain_left's IND marking has 2 "
                                                                               "points")])
def test_garbled_launch_input_fails(change, message):
    outline, pins, markings = _launch(**change)
    with pytest.raises(amplifier_layout.AssemblyError, match=re.escape(message)):
        amplifier_layout.check_pins(outline, pins, markings)
    print(message)


def test_empty_outline_fails():
    _, pins, markings = _launch()
    with pytest.raises(amplifier_layout.AssemblyError, match="outline .* is empty"):
        amplifier_layout.check_pins((0.0, 0.0, 0.0, 800.0), pins, markings)


def test_generator_refuses_a_ground_pin_near_a_marking(design, monkeypatch):
    monkeypatch.setattr(amplifier_layout, "GROUND_CLEARANCE", 1000.0)
    with pytest.raises(amplifier_layout.AssemblyError, match=r"VSS pin at \(.*\) is .* um from cell \d+ \w+'s IND "
                                                             r"marking") as caught:
        build(design)
    print(caught.value)


# Abstract

def test_abstract_shows_every_ground_and_supply_pin(drawn):
    plan, _, top = drawn
    text = lef.text(plan.layout, top.cell, amplifier_layout.PORTS)
    found = lef.read_pins(text)
    drawn_pins = amplifier_layout.drawn_pins(plan, top)
    for net in amplifier_layout.PORTS:
        wanted = sorted(box for name, box in drawn_pins if name == net)
        print(f"{net}: {len(found[net])} ports in the abstract, {len(wanted)} drawn")
        assert len(found[net]) == len(wanted)
        for port, box in zip(sorted(found[net]), wanted):
            assert port == pytest.approx(box, abs=1e-3)
    assert len(found["VSS"]) == 6 and len(found["VDD"]) == 2


@pytest.mark.parametrize("text, message", [
    ("MACRO a\n  PIN VSS\n    PORT\n      RECT 0 0 1 ;\n    END\n  END VSS\nEND a\n", "RECT needs four numbers"),
    ("MACRO a\n  PIN VSS\n    PORT\n      RECT 0 0 1 1 ;\n    END\n", "the pin VSS does not end"),
    ("MACRO a\n  PIN VSS\n    PORT\n      RECT 0 0 x 1 ;\n    END\n  END VSS\n", "RECT needs four numbers"),
    ("MACRO a\nEND a\n", "no PIN")])
def test_garbled_abstract_fails(text, message):
    with pytest.raises(lef.AbstractError, match=message):
        lef.read_pins(text)
    print(message)


# Wiring export

def test_wiring_lower_rail_against_the_drawn_metal(drawn):
    import klayout.db as db

    plan, _, top = drawn
    pieces = [piece for piece in amplifier_layout.wiring(plan) if piece.role == "mesh lower rail"]
    total = sum(piece.length for piece in pieces)
    y = pieces[0].start[1]
    dbu = plan.layout.dbu
    box = top.cell.dbbox()
    line = db.Region(db.DBox(box.left, y - 0.05, box.right, y + 0.05).to_itype(dbu))
    for metal in ("Metal5", "TopMetal1"):
        drawn_metal = db.Region(top.cell.begin_shapes_rec(plan.layout.layer(*kit.layer(metal)))).merged()
        covered = (drawn_metal & line).area() * dbu * dbu / 0.1
        print(f"mesh lower rail: {len(pieces)} pieces, {total:.3f} um; {metal} drawn along y = {y:.2f} um: "
              f"{covered:.3f} um")
        assert covered == pytest.approx(total, abs=0.01)


def test_wiring_pieces_by_role(drawn):
    plan, _, top = drawn
    pieces = amplifier_layout.wiring(plan)
    box = top.cell.dbbox()
    roles = {}
    for piece in pieces:
        roles.setdefault(piece.role, []).append(piece)
    count = len(plan.amplifier.cells)
    print({role: len(items) for role, items in roles.items()})
    for role in ("mesh strap", "source strap", "bypass strap", "column strap", "vdd strap"):
        assert sorted(piece.cell for piece in roles[role]) == list(range(1, count + 1))
    assert len(roles["launch ground"]) == 4 and len(roles["gate termination return"]) == 1
    assert len(roles["drain termination return"]) == 1 and {piece.net for piece in roles["lead"]} == {"RFIN", "RFOUT"}
    for piece in pieces:
        x1, y1, x2, y2 = piece.box
        assert box.left - 1e-6 <= x1 and x2 <= box.right + 1e-6 and box.bottom - 1e-6 <= y1 and y2 <= box.top + 1e-6


def test_wiring_leads_equal_the_joints_report(drawn):
    plan, _, _ = drawn
    pieces = amplifier_layout.wiring(plan)
    wires = {(wire.start, wire.end): wire.length for wire in plan.wires}
    for net, start in (("RFIN", "RFIN pin"), ("RFOUT", "RFOUT pin")):
        length = sum(piece.length for piece in pieces if piece.role == "lead" and piece.net == net)
        report = next(value for (one, two), value in wires.items() if start in (one, two))
        print(f"{net} lead: {length:.3f} um in the wiring, {report:.3f} um in the joints report")
        assert length == pytest.approx(report, abs=1e-6)


def test_wiring_text_reads_back(drawn):
    import tomllib

    plan, _, top = drawn
    data = tomllib.loads(amplifier_layout.wiring_text(plan, "hand.toml"))
    pieces = amplifier_layout.wiring(plan)
    pins = amplifier_layout.drawn_pins(plan, top)
    print(f"{len(data['piece'])} pieces and {len(data['pin'])} pins written")
    assert len(data["piece"]) == len(pieces) and len(data["pin"]) == len(pins)
    for record, piece in zip(data["piece"], pieces):
        assert record["role"] == piece.role and tuple(record["layers"]) == piece.layers
        assert record["start"] == pytest.approx(list(piece.start), abs=1e-3)
        assert record.get("cell") == piece.cell
    for record in data["pin"]:
        assert any(name == record["net"] and box[0] <= record["at"][0] <= box[2] and box[1] <= record["at"][1] <= box[3]
                   for name, box in pins)


def test_diagonal_piece_fails():
    with pytest.raises(amplifier_layout.AssemblyError, match="neither horizontal nor vertical"):
        amplifier_layout.Piece("VSS", ("Metal5",), 1.0, (0.0, 0.0), (1.0, 1.0), "mesh strap")


# Gain cell and termination clearances

@pytest.mark.parametrize("width, length, refused", [(2.395, 10.0, True), (10.0, 2.395, True), (2.4, 2.4, False)])
def test_mim_side_under_the_drawn_least_is_refused(width, length, refused):
    from wittaper.draw import Canvas, new_layout

    canvas = Canvas(new_layout(), "plate")
    spec = description.Capacitor(width, length)
    print(f"cap_cmim {width} x {length} um: {'refused' if refused else 'drawn'}")
    if refused:
        with pytest.raises(gain_layout.GainLayoutError, match="under 2.4 um"):
            gain_layout.capacitor(canvas, spec, 0.0, 0.0)
    else:
        assert gain_layout.capacitor(canvas, spec, 0.0, 0.0) == (0.0, 0.0, width, length)


def _variant(design, **changes):
    gain = design.cells[0].gain
    device = changes.pop("device", gain.device)
    return dataclasses.replace(gain, name="variant", device=device, **changes)


# Narrow plates with the widest damper set the bypass by the damper's clearance, and with the narrowest one
# by the VDD tap's, right of the common-gate gate; the 640 um device leaves the bypass to that gate's left
@pytest.mark.parametrize("case", ["hand", "narrow", "short", "wide"])
def test_damper_and_supply_tap_keep_clear(design, case):
    from wittaper.draw import new_layout

    plates = {"coupling": description.Capacitor(2.4, 2.4), "bypass": description.Capacitor(2.4, 2.4)}
    changes = {"narrow": {**plates, "damper": description.Resistor("rppd", 19.95, 0.5)},
               "short": {**plates, "damper": description.Resistor("rppd", 6.7, 0.5)},
               "wide": {"device": description.Device(640.0, 10.0)}, "hand": {}}[case]
    gain = _variant(design, **changes)
    layout = new_layout()
    probe = amplifier_layout.probe_gain(layout, gain)
    cell = layout.cell("variant")
    boxes = {instance.cell.name[:4]: instance.dbbox() for instance in cell.each_inst() if instance.is_pcell()
             and instance.cell.name.startswith(("rppd", "rhig"))}
    gap = boxes["rppd"].left - boxes["rhig"].right
    half = gain_layout.LINE_HALF_WIDTH
    line_left, _, line_right, _ = probe.supply
    tap = line_right - half - gain_layout.SUPPLY_TAP
    bypass_x = (probe.bypass[0] + probe.bypass[2]) / 2
    clear = gain_layout.ISLAND / 2 + gain_layout.SUPPLY_STRAP_HALF + kit.Mn_b
    print(f"{case}: damper {gap:.3f} um from the bias resistor, VDD tap at {tap:.3f} um on a line from "
          f"{line_left:.3f} to {line_right:.3f} um, {abs(tap - bypass_x):.3f} um from the bypass island")
    assert gap >= gain_layout.RESISTOR_SPACE - 0.005
    assert line_left - 1e-6 <= tap - half and tap + half <= line_right + 1e-6
    assert abs(tap - bypass_x) >= clear - 0.005


@pytest.mark.parametrize("width", [5.15, 20.0])
def test_termination_stacks_keep_clear_of_their_leads(design, width):
    termination = description.Termination(description.Resistor("rppd", width, 0.5),
                                          description.Resistor("rppd", width, 0.5))
    changed = dataclasses.replace(design, termination=termination)
    plan = amplifier_layout.plan(changed, bias.subcircuit(changed.bias), bias.NAME)
    half = amplifier_layout._stack_half(plan.layout, termination.gate)
    gate_lead = plan.slits[-1] + plan.spirals[-1]["gate_right"].lead("LB")[2]
    drain_lead = plan.spirals[0]["drain_left"].lead("LA")[0]
    gate_space = plan.parts["gate_end"] - half - gate_lead
    drain_space = drain_lead - plan.parts["drain_end"] - half
    print(f"{width} um terminations: stacks {half:.3f} um half-wide, {gate_space:.3f} um and {drain_space:.3f} um "
          f"from their leads")
    assert min(gate_space, drain_space) >= kit.TM1_b - 0.005
    if width < 2 * amplifier_layout.STACK:
        step = amplifier_layout.TERMINATION_GAP + amplifier_layout.STACK
        assert plan.parts["gate_end"] - gate_lead == pytest.approx(step, abs=0.005)


# Joints report

def test_report_reads_back(design, drawn, tmp_path):
    plan, names, _ = drawn
    wires = [(wire.cell, wire.segment, wire.start, wire.end, wire.length) for wire in plan.wires]
    loops = {name: probe.loop_length for name, probe in plan.probes.items()}
    path = tmp_path / "dist_amp.joints.toml"
    path.write_text(amplifier_netlist.report_text(design, "test", names, plan.lengths(), plan.taps, wires, loops))
    joints, read_loops = amplifier_netlist.read_report(path, design)
    print(f"read {len(joints.lengths)} cells and loops {read_loops}")
    for found, wanted in zip(joints.lengths, plan.lengths()):
        for name in SEGMENTS:
            assert found[name] == pytest.approx(wanted[name], abs=1e-3)
    assert read_loops == pytest.approx(loops, abs=1e-3)


@pytest.mark.parametrize("name, message", [("missing", "no such file"), ("garbled", "not TOML"),
                                           ("negative", "cell[0].gate_left: -1.0 is not a length"),
                                           ("short", "1 [[cell]] tables for 5 cells"),
                                           ("other", "'dist_amp_n2' is not 'dist_amp'"),
                                           ("no_loop", "no bypass loop of amp_cascode_w60")])
def test_bad_report_fails(design, name, message):
    with pytest.raises(amplifier_netlist.JointsError, match=re.escape(message)):
        amplifier_netlist.read_report(CASES / f"{name}.joints.toml", design)


def test_committed_report_is_the_generated_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    views.generate(["designs/dist_amp.toml"], tmp_path)
    for name in ("dist_amp.joints.toml", "dist_amp_unit1.spice"):
        built = (tmp_path / "netlists" / name).read_text()
        print(f"{name}: {len(built.splitlines())} lines")
        assert built == (ROOT / "netlists" / name).read_text()
    assert (tmp_path / "lef" / "dist_amp.lef").is_file() and (tmp_path / "gds" / "dist_amp.gds").is_file()


# Bias cell netlist

def test_bias_netlist_without_the_cell_fails():
    with pytest.raises(bias_layout.BiasLayoutError, match="no subcircuit bias_cell"):
        bias_layout.parse(".subckt other A B\nR1 A B 1k\n.ends other\n", "bias_cell")


def test_garbled_bias_line_fails():
    text = ".subckt bias_cell A B\nXM1 A B B B sg13_lv_nmos w=eight l=1u\n.ends bias_cell\n"
    with pytest.raises(bias_layout.BiasLayoutError, match="'w=eight' is no number"):
        bias_layout.parse(text, "bias_cell")


def test_device_without_a_length_fails(drawn):
    plan, _, _ = drawn
    text = ".subckt short_bias IBIAS VGB VDD VSS\nXM1 VGB IBIAS VSS VSS sg13_lv_nmos w=5u ng=1\n.ends short_bias\n"
    with pytest.raises(bias_layout.BiasLayoutError, match="M1: no l given"):
        bias_layout.draw(plan.layout, text, "short_bias")


def test_pmos_body_off_the_supply_fails(drawn):
    plan, _, _ = drawn
    text = (".subckt odd_bias IBIAS VGB VDD VSS\nXM1 VGB IBIAS VDD VGB sg13_lv_pmos w=5u l=1u ng=1\n"
            ".ends odd_bias\n")
    with pytest.raises(bias_layout.BiasLayoutError, match="ties every PMOS body to VDD"):
        bias_layout.draw(plan.layout, text, "odd_bias")


# Generation

def test_amplifier_with_a_taken_gain_cell_name_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="cell 'amp_cascode_w60' is also in"):
        views.generate([CASES / "taken_name.toml", HAND], tmp_path)
    print(f"files left: {sorted(path.name for path in tmp_path.rglob('*') if path.is_file())}")
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_gain_cell_shared_unchanged_is_written_once(tmp_path, capsys):
    written = views.generate([CASES / "shared_gain.toml", HAND], tmp_path)
    lines = [line for line in capsys.readouterr().out.splitlines() if "amp_cascode_w60" in line]
    print("\n".join(lines))
    assert written.count("amp_cascode_w60") == 1
    assert (tmp_path / "gds" / "amp_cascode_w60.gds").is_file()


def test_signoff_lists_every_cell_of_the_design():
    import tomllib

    from wittaper import amplifier_netlist as netlists
    from wittaper import bias as bias_cell

    root = Path(__file__).resolve().parents[1]
    design = reader.read_amplifier(root / "designs" / "dist_amp.toml")
    joints = netlists.read_report(root / "netlists" / "dist_amp.joints.toml", design)[0]
    _, unit_names = netlists.units(design, joints)
    wanted = {gain.name for gain in design.gain_cells()} | set(unit_names) | {bias_cell.NAME, design.name}
    with open(root / "signoff" / "dist_amp.toml", "rb") as stream:
        listed = {cell["name"] for cell in tomllib.load(stream)["cell"]}
    print(f"signoff lists {sorted(listed & wanted)}")
    assert wanted <= listed
    stale = {name for name in listed - wanted if name.startswith((f"{design.name}_unit", "amp_cascode"))}
    assert not stale
