# Bias cell layout tests

from pathlib import Path

import pytest

from wittaper import bias, bias_layout, draw, kit, reader

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dist_amp.toml"

# Most resistance (ohm) from the replica's source strap to the VSS track, typical corner
REPLICA_GROUND_MAX = 1.3


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The design's bias cell, drawn, written to GDS and read back."""
    import klayout.db as db

    amplifier = reader.read_amplifier(DESIGN)
    layout = draw.new_layout()
    canvas, ports = bias_layout.draw(layout, bias.subcircuit(amplifier.bias), bias.NAME)
    path = tmp_path_factory.mktemp("bias_layout") / "bias_cell.gds"
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    print(f"bias layout: drew {bias.NAME} into {path}", flush=True)
    yield amplifier.bias, canvas, ports, read.cell(bias.NAME)
    read._destroy()


def currents(bias_description):
    """DC current (A) of every joint of the bias cell, from its mirror ratio and reference current.

    Each mirror unit carries the reference. The PMOS feed mirror_ratio + 1 units into the replica's
    common-gate drain and the sink takes one back, so the replica pair carries mirror_ratio units.
    The ground plate's joint to the VSS track is held to the cell's whole ground current."""
    unit = bias_description.reference_current_ua * 1e-6
    replica = bias_description.mirror_ratio * unit
    ground = (3 + bias_description.mirror_ratio) * unit
    table = {}
    for name in ("Mref", "Mcopy", "Msink"):
        table[f"X{name} source"] = unit
        table[f"X{name} drain"] = unit
    table["XMref drain track"] = unit
    table["XMcopy drain track"] = unit
    table["XMsink drain track"] = unit
    pmos = ["Mpref"] + [f"Mpout{index}" for index in range(1, bias_description.mirror_ratio + 2)]
    for name in pmos:
        for end in ("source", "drain", "source track", "drain track"):
            table[f"X{name} {end}"] = unit
    for end in ("source", "drain", "source track", "drain track"):
        table[f"XMrcg {end}"] = replica
    table["XMrcs source"] = replica
    table["XMrcs drain"] = replica
    table["XMrcs drain track"] = replica
    table["VSS plate track"] = ground
    return table


def test_every_dc_path_holds_its_current_on_its_cuts(drawn):
    description, canvas, _, cell = drawn
    rows = bias_layout.cut_loads(cell, canvas.joints, currents(description))
    for name, via, cuts, load in rows:
        print(f"bias layout: {name:22} {via:5} {cuts:4} cut(s) {load * 1e3:6.3f} mA a cut", flush=True)
    worst = max(rows, key=lambda row: row[3] / kit.CUT_CURRENT_MAX[row[1]])
    assert worst[3] <= bias_layout.DERATING * kit.CUT_CURRENT_MAX[worst[1]]

    # The replica's source leaves on many cuts at every level
    replica = {via: cuts for name, via, cuts, _ in rows if name == "XMrcs source"}
    assert set(replica) == {"Via1", "Via2", "Via3", "Via4"}
    assert min(replica.values()) >= 8


def test_a_cut_just_past_its_limit_fails(drawn):
    description, canvas, _, cell = drawn
    rows = bias_layout.cut_loads(cell, canvas.joints, {"XMrcs source": 1e-6})
    fewest = min(cuts for _, _, cuts, _ in rows)
    limit = bias_layout.DERATING * kit.CUT_CURRENT_MAX["Via1"]
    bias_layout.cut_loads(cell, canvas.joints, {"XMrcs source": fewest * limit})
    with pytest.raises(bias_layout.BiasLayoutError, match="XMrcs source: .* above 0.200 mA"):
        bias_layout.cut_loads(cell, canvas.joints, {"XMrcs source": fewest * limit * 1.01})


def test_a_single_cut_joint_fails_at_a_replica_current(drawn):
    description, canvas, _, cell = drawn
    one = {"XMref drain track": description.mirror_ratio * description.reference_current_ua * 1e-6}
    with pytest.raises(bias_layout.BiasLayoutError, match="1 Via3 cut"):
        bias_layout.cut_loads(cell, canvas.joints, one)


def test_a_missing_joint_or_cut_fails(drawn):
    _, canvas, _, cell = drawn
    with pytest.raises(bias_layout.BiasLayoutError, match="no joint drawn for XMnone source"):
        bias_layout.cut_loads(cell, canvas.joints, {"XMnone source": 1e-4})
    stray = bias_layout.Joint("stray", "VSS", (("Via3", (-50.0, -50.0, -40.0, -40.0)),))
    with pytest.raises(bias_layout.BiasLayoutError, match="stray: no Via3 cut"):
        bias_layout.cut_loads(cell, canvas.joints + [stray], {"stray": 1e-6})


def test_tracks_and_risers_hold_their_current(drawn):
    description, canvas, ports, _ = drawn
    unit = description.reference_current_ua * 1e-6
    ground = (3 + description.mirror_ratio) * unit
    supply = (2 + description.mirror_ratio) * unit
    for net, current in (("VSS", ground), ("VDD", supply)):
        height = ports[net][3] - ports[net][1]
        most = bias_layout.DERATING * kit.line_current_max("Metal4", height)
        print(f"bias layout: {net} track {height:.2f} um carries {current * 1e3:.2f} of {most * 1e3:.2f} mA", flush=True)
        assert current <= most
    assert unit <= bias_layout.DERATING * kit.line_current_max("Metal3", bias_layout.RISER_WIDTH)


@pytest.mark.xfail(strict=True, reason="listed miss: the replica's 0.9 mA (mirror ratio 9) on a 0.8 um Metal3 riser, "
                                       "against 0.8 mA at half the kit's 2 mA/um; a wider riser meets the gate risers")
def test_replica_risers_hold_their_current(drawn):
    description, _, _, _ = drawn
    unit = description.reference_current_ua * 1e-6
    riser = bias_layout.DERATING * kit.line_current_max("Metal3", bias_layout.WIDE_RISER)
    print(f"bias layout: replica riser carries {description.mirror_ratio * unit * 1e3:.2f} of {riser * 1e3:.2f} mA",
          flush=True)
    assert description.mirror_ratio * unit <= riser


def test_line_limits_by_hand():
    # Metal3 at 0.8 um carries 2 mA/um x 0.8 um = 1.6 mA, and 0.6 mA at and below 0.3 um
    assert kit.line_current_max("Metal3", 0.8) == pytest.approx(1.6e-3)
    assert kit.line_current_max("Metal3", 0.2) == pytest.approx(0.6e-3)
    assert kit.line_current_max("Metal1", 0.36) == pytest.approx(0.36e-3)
    assert kit.line_current_max("Metal1", 0.5) == pytest.approx(0.5e-3)


def replica_ground(canvas, cell, ports):
    """Resistance (ohm) from the replica's source strap to the VSS track: the cuts of each level in
    parallel, then the ground plate from the foot's cuts up to the track's, typical corner."""
    rows = bias_layout.cut_loads(cell, canvas.joints, {"XMrcs source": 1e-6})
    cuts = sum(kit.CUT_RESISTANCE[via] / count for _, via, count, _ in rows)
    foot = next(box for via, box in next(joint for joint in canvas.joints if joint.name == "XMrcs source").boxes
                if via == "Via4")
    plate = canvas.ground
    squares = (ports["VSS"][1] - foot[3]) / (plate[2] - plate[0])
    return cuts + squares * kit.SHEET_RESISTANCE["Metal5"], rows


def test_replica_reaches_the_vss_track_through_little_resistance(drawn):
    _, canvas, ports, cell = drawn
    resistance, rows = replica_ground(canvas, cell, ports)
    counts = {via: count for _, via, count, _ in rows}
    print(f"bias layout: replica source to VSS track {resistance:.3f} ohm on {counts}", flush=True)
    assert resistance <= REPLICA_GROUND_MAX


def test_replica_ground_by_hand(drawn):
    # 28 Via1 (14 on each source stripe) and 42 each of Via2, Via3 and Via4, at 9 ohm a cut:
    # 0.321 + 3 x 0.214 = 0.964 ohm. The plate is 26.21 um wide from the foot's top at y = 4.29 um to
    # the VSS track at 38.5 um, 1.305 squares at 0.088 ohm a square: 0.115 ohm. In all 1.079 ohm.
    _, canvas, ports, cell = drawn
    resistance, rows = replica_ground(canvas, cell, ports)
    counts = {via: count for _, via, count, _ in rows}
    assert counts == {"Via1": 28, "Via2": 42, "Via3": 42, "Via4": 42}
    assert resistance == pytest.approx(1.079, abs=0.002)


# Wide lines: a replica's risers and straps keep the kit's wide-line space at every size the bias cell takes

def draw_replica(path, fingers, length, finger=7.5):
    """The design's bias cell with another replica, written to path."""
    import dataclasses

    from wittaper import description

    amplifier = reader.read_amplifier(DESIGN)
    replica = description.Device(width=fingers * finger, finger=finger, length=length)
    layout = draw.new_layout()
    canvas, _ = bias_layout.draw(layout, bias.subcircuit(dataclasses.replace(amplifier.bias, replica=replica)),
                                 bias.NAME)
    layout.write(str(path))
    return canvas


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
@pytest.mark.parametrize("length", [0.13, 0.14])
def test_replica_keeps_the_wide_line_space(tmp_path, fingers, length):
    from wittaper import widespace

    path = tmp_path / "bias_cell.gds"
    draw_replica(path, fingers, length)
    report = widespace.check(path)
    print("\n".join(report.lines))
    assert report.passed


def test_replica_risers_by_hand(tmp_path):
    # Two replica fingers at 0.13 um: the common-gate device has four fingers at a 0.51 um pitch, so its
    # first source and last drain stripes are 1.53 um apart. Risers 0.8 um wide on each, 0.15 um
    # outside them, leave 1.53 + 0.3 - 1.6 = 0.23 um between them; the source riser steps out 0.01 um.
    import klayout.db as db

    path = tmp_path / "bias_cell.gds"
    draw_replica(path, 2, 0.13)
    layout = db.Layout()
    layout.read(str(path))
    metal3 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("Metal3")))).merged()
    wide = [box for box in (polygon.bbox() for polygon in metal3.each()) if box.width() == 800]
    wide.sort(key=lambda box: box.left)
    gaps = [second.left - first.right for first, second in zip(wide, wide[1:]) if second.left - first.right < 1000]
    assert gaps == [round(bias_layout.WIDE_RISER_SPACE * 1000)] == [240]
