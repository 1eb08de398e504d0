# Kit facts against the kit's own files

import re

import pytest

from wittaper import kit

SOURCE = re.compile(r"<name>([A-Za-z0-9]+)\.([A-Za-z0-9]+)</name>.*?<source>(\d+)/(\d+)", re.DOTALL)

# Purposes the project draws, named as the kit's layer table names them
USED = [(name, "drawing") for name in kit.LAYERS if name != "TEXT"] + [("TEXT", "drawing")] + \
    [(name, "nofill") for name in kit.NOFILL_LAYERS] + \
    [("IND", "pin"), ("IND", "text"), ("PWell", "block"), ("Metal1", "pin"), ("Metal2", "pin"),
     ("Metal5", "pin"), ("TopMetal1", "pin"), ("TopMetal2", "pin"), ("Metal1", "text"), ("TopMetal2", "text")]


def table(text):
    """(name, purpose) to (layer, datatype) from the kit's layer properties file."""
    found = {}
    for entry in text.split("<properties>")[1:]:
        match = SOURCE.search(entry)
        if match:
            found[(match[1], match[2])] = (int(match[3]), int(match[4]))
    if not found:
        raise ValueError("no layer entries in the layer table")
    return found


@pytest.fixture(scope="module")
def layers():
    return table(kit.layer_table().read_text())


@pytest.mark.parametrize("name, purpose", USED, ids=[f"{name}.{purpose}" for name, purpose in USED])
def test_layer_matches_the_kit_table(layers, name, purpose):
    print(f"{name}.{purpose}: {kit.layer(name, purpose)} against {layers.get((name, purpose))}")
    assert layers[(name, purpose)] == kit.layer(name, purpose)


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="no layer entries"):
        table("<layer-properties><properties><name>Metal1</properties></layer-properties>")


# Resistors against the kit's own models in ngspice

RESISTORS = [("rppd", 4.0, 0.5), ("rppd", 10.0, 0.5), ("rhigh", 0.5, 6.0), ("rhigh", 1.0, 20.0)]


def test_resistance_against_ngspice(tmp_path):
    from wittaper import spice

    lines = ["kit resistors at 27 C", ".lib cornerRES.lib res_typ", ".temp 27"]
    prints = ["op"]
    for index, (kind, width, length) in enumerate(RESISTORS, 1):
        lines += [f"XR{index} n{index} 0 0 {kind} w={width}u l={length}u", f"I{index} 0 n{index} 1m"]
        prints.append(f"print v(n{index})")
    deck = "\n".join(lines + [".control", *prints, ".endc", ".end"]) + "\n"
    found = spice.parse(spice.run(deck, tmp_path, name="resistors"), [f"v(n{index})" for index in
                                                                     range(1, len(RESISTORS) + 1)])
    for index, (kind, width, length) in enumerate(RESISTORS, 1):
        simulated = found[f"v(n{index})"] / 1e-3
        print(f"{kind} {width:g} x {length:g} um: {kit.resistance(kind, width, length):.2f} ohm "
              f"against {simulated:.2f} ohm in ngspice")
        assert kit.resistance(kind, width, length) == pytest.approx(simulated, rel=0.01, abs=0)


# MOS and MIM PCell facts that the layouts rely on

@pytest.mark.parametrize("length", [0.13, 1.0])
def test_mos_pitch_matches_the_pcell(length):
    from wittaper.draw import new_layout

    layout = new_layout()
    pcell = layout.create_cell("nmos", "SG13_dev", {"w": "4.000u", "l": f"{length:.3f}u", "ng": 2})
    gates = sorted(shape.dbbox().left for shape in pcell.shapes(layout.layer(*kit.layer("GatPoly"))).each())
    print(f"L = {length} um: gates at {gates}, pitch {kit.mos_pitch(length):.3f} um")
    assert gates[1] - gates[0] == pytest.approx(kit.mos_pitch(length), abs=1e-6)
    assert gates[0] == pytest.approx(kit.MOS_GATE_OFFSET, abs=1e-6)


@pytest.mark.parametrize("side, clean", [(kit.MIM_SIDE_DRAWN_MIN - 0.005, False), (kit.MIM_SIDE_DRAWN_MIN, True)])
def test_least_drawn_mim_side_is_where_the_top_plate_meets_tm1a(side, clean):
    from wittaper.draw import new_layout

    layout = new_layout()
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    plate = [shape.dbbox() for shape in pcell.shapes(layout.layer(*kit.layer("TopMetal1"))).each()][0]
    print(f"{side:.3f} um MIM: top plate {plate.width():.3f} um wide against TM1.a {kit.TM1_a} um")
    assert (plate.width() >= kit.TM1_a - 1e-9) == clean
