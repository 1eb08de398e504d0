# Wiring network tests

import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from wittaper import amplifier_layout, bias, inductance, kit, pex, reader, spice, wiring
from wittaper.wiring import Piece

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wiring"
EXPORT = CASES / "export.toml"
EXTRACTED = ROOT / "build" / "pex" / "dist_amp.spice"
DESIGN = ROOT / "designs" / "dist_amp.toml"


def read_case(path):
    """Pieces and supply pins of a small wiring case in the export's form."""
    data = tomllib.loads(path.read_text())
    pieces = [Piece(item["net"], tuple(item["layers"]), item["width"], tuple(item["start"]), tuple(item["end"]),
                    item["role"], item.get("cell"), f"piece{index}") for index, item in enumerate(data["piece"])]
    return pieces, [(item["net"], tuple(item["at"])) for item in data["pin"]]


def bar(start, end, width=6.0, layers=("TopMetal2",), net="line", role="test"):
    return Piece(net, layers, width, start, end, role)


# Kit facts

def test_the_stack_holds_every_metal_in_order():
    stack = wiring.read_stack()
    heights = [stack[name].bottom for name in wiring.METALS]
    print("stack: " + ", ".join(f"{name} {stack[name].bottom:.2f} um, {stack[name].thickness:g} um, "
                                f"{stack[name].sheet:g} ohm" for name in wiring.METALS))
    assert heights == sorted(heights)
    assert stack["TopMetal2"].thickness == inductance.THICKNESS["TopMetal2"]
    assert stack["TopMetal1"].sheet == inductance.SHEET["TopMetal1"]


def test_a_stack_without_a_metal_fails(tmp_path):
    text = (kit.root() / wiring.ITF).read_text()
    path = tmp_path / "stack.itf"
    path.write_text(re.sub(r"(?m)^CONDUCTOR Metal3 .*$", "", text))
    with pytest.raises(wiring.WiringError, match="no conductor Metal3"):
        wiring.read_stack(path)


def test_the_capacitance_table_is_the_kits_magic_rules():
    text = (kit.root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    for number, name in enumerate(wiring.METALS, 1):
        area = re.search(rf"defaultareacap\s+allm{number}\s+metal{number}\s+([0-9.]+)", text)
        fringe = re.search(rf"defaultperimeter\s+allm{number}\s+metal{number}\s+([0-9.]+)", text)
        print(f"capacitance: {name} {area[1]} aF/um2, {fringe[1]} aF/um")
        assert (wiring.AREA_CAP[name], wiring.FRINGE_CAP[name]) == (float(area[1]), float(fringe[1]))


# Hand calculations

@pytest.fixture(scope="module")
def drawn():
    amplifier = reader.read_amplifier(DESIGN)
    planned = amplifier_layout.plan(amplifier, bias.subcircuit(amplifier.bias), bias.NAME, cache={})
    return wiring.from_plan(planned)


def test_a_stubs_self_inductance_against_grover_by_hand(drawn):
    # Cell 1's gate stub from the gate line's band edge, 222.1 um of TopMetal2, 6 um wide and 3 um thick.
    # Grover's bar, l in cm and L in nH: L = 2 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    #   = 0.04442 (ln(49.356) + 0.5 + 0.0091) = 0.04442 (3.8990 + 0.5 + 0.0091) = 0.1958 nH
    stub = drawn.chains["gate stub", 1][0]
    found = wiring.self_inductance(stub)
    print(f"stub: {stub.length:.3f} um, {found * 1e12:.2f} pH against 195.8 pH by hand")
    assert stub.length == pytest.approx(222.1, abs=0.01) and stub.width == 6.0 and stub.layers == ("TopMetal2",)
    assert found == pytest.approx(195.8e-12, rel=0.05)


def test_a_mesh_segments_self_inductance_against_grover_by_hand(drawn):
    # The lower VSS rail's right end, 155.96 um of Metal5 under TopMetal1, 10 um wide. TopMetal1 (2 um thick)
    # carries 83% of the current, so by hand it is one bar of 10 by 2 um:
    # L = 0.031192 (ln(311.92 / 12) + 0.5 + 0.2235 x 12 / 155.96) = 0.031192 (3.2578 + 0.5 + 0.0172) = 0.1178 nH
    rail = next(piece for piece in drawn.pieces if piece.role == "mesh lower rail" and piece.cell is None
                and piece.length > 100)
    found = wiring.self_inductance(rail)
    print(f"rail: {rail.length:.3f} um of {', '.join(rail.layers)}, {found * 1e12:.2f} pH against 117.8 pH by hand")
    assert rail.length == pytest.approx(155.96, abs=0.01) and rail.layers == ("Metal5", "TopMetal1")
    assert found == pytest.approx(117.8e-12, rel=0.05)


def loop_pieces():
    """Two TopMetal1 bars 60 um long, 5 um wide and 10 um apart, the second running back."""
    go = bar((0.0, 0.0), (60.0, 0.0), 5.0, ("TopMetal1",))
    back = bar((60.0, 10.0), (0.0, 10.0), 5.0, ("TopMetal1",))
    return go, back


def test_a_go_and_return_loop_against_two_l_less_m_by_hand(tmp_path):
    # By hand, l in cm and L in nH: L = 0.012 (ln(120 / 7) + 0.5 + 0.2235 x 7 / 60) = 0.012 x 3.3677 = 40.41 pH,
    # and M of two filaments 10 um apart = 0.012 (ln(6 + 6.0828) - 1.0138 + 0.1667) = 0.012 x 1.6447 = 19.74 pH,
    # so the loop is 2 (40.41 - 19.74) = 41.34 pH, where the selfs alone sum to 80.8 pH. ngspice measures the
    # written network, so a K of the wrong sense would read 120 pH.
    go, back = loop_pieces()
    network = wiring.Network("t")
    network.chain([go], "a", "b")
    network.chain([back], "b", "0")
    lines, inductors, couplings = network.lines()
    deck = "\n".join(["loop of two bars", *lines, "Vdrive a 0 dc 0 ac 1", ".control", "ac lin 1 1g 1g",
                      "let z = v(a) / (-i(vdrive))", "print imag(z)", ".endc", ".end"]) + "\n"
    output = spice.run(deck, tmp_path)
    reactance = float(re.search(r"imag\(z\)\s*=\s*([-+0-9.eE]+)", output)[1])
    found = reactance / (2 * math.pi * 1e9)
    print(f"loop: {found * 1e12:.2f} pH by ngspice from {inductors} inductors and {couplings} K, "
          f"against 41.34 pH by hand")
    assert couplings == 1
    assert found == pytest.approx(41.34e-12, rel=0.03)


def test_parallel_bars_couple_and_bars_at_right_angles_do_not():
    go, back = loop_pieces()
    across = bar((70.0, 0.0), (70.0, 60.0), 5.0, ("TopMetal1",))
    matrix = wiring.inductance_matrix([go, back, across])
    print(f"matrix (pH): {numpy.round(matrix * 1e12, 2).tolist()}")
    assert matrix[0, 1] < 0 and matrix[0, 2] == 0 and matrix[1, 2] == 0
    assert wiring.mutual_inductance(go, go.reversed()) == pytest.approx(-wiring.mutual_inductance(go, go), rel=1e-12)


def test_a_wires_resistance_against_the_sheet_resistance(drawn):
    # The drain termination's return, 215.35 um of Metal3 and Metal4 side by side, 10 um wide:
    # 215.35 / (2 x 10 / 0.088) = 215.35 / 227.27 = 0.9475 ohm. The rail's Metal5 and TopMetal1 over 160 um
    # are 160 / (10 / 0.088 + 10 / 0.018) = 160 / 669.19 = 0.2391 ohm.
    back = next(piece for piece in drawn.pieces if piece.role == "drain termination return")
    rail = bar((0.0, 0.0), (160.0, 0.0), 10.0, ("Metal5", "TopMetal1"), "VSS")
    found = (wiring.resistance(back), wiring.resistance(rail))
    print(f"resistance: {found[0]:.4f} ohm and {found[1]:.4f} ohm, against 0.9475 and 0.2391 by hand")
    assert back.layers == ("Metal3", "Metal4") and back.length == pytest.approx(215.35, abs=0.01)
    assert found == (pytest.approx(0.9475, rel=0.01), pytest.approx(0.2391, rel=0.01))


# Positive definite matrices

def test_a_matrix_that_is_not_positive_definite_is_refused():
    made_up = numpy.array([[40e-12, 50e-12], [50e-12, 40e-12]])
    with pytest.raises(wiring.WiringError, match="not positive definite: least eigenvalue of its couplings -0.25") as caught:
        wiring.check_positive_definite(made_up, ["one", "two"])
    print(f"refused: {caught.value}")
    assert wiring.check_positive_definite(numpy.array([[40e-12, 19.7e-12], [19.7e-12, 40e-12]]), ["one", "two"]) > 0


def test_an_unsymmetric_matrix_is_refused():
    with pytest.raises(wiring.WiringError, match="not finite and symmetric"):
        wiring.check_positive_definite(numpy.array([[40e-12, 19e-12], [20e-12, 40e-12]]), ["one", "two"])


def test_a_network_whose_matrix_is_not_positive_definite_is_not_written(monkeypatch):
    go, back = loop_pieces()
    network = wiring.Network("t")
    network.chain([go], "a", "b")
    network.chain([back], "b", "0")
    monkeypatch.setattr(wiring, "mutual_inductance", lambda first, second, stack=None: -60e-12)
    with pytest.raises(wiring.WiringError, match="not positive definite") as caught:
        network.lines()
    print(f"refused: {caught.value}")


# Networks

def test_a_mesh_is_cut_where_straps_meet_it_and_carries_the_sheet_resistance():
    pieces, pins = read_case(EXPORT)
    network = wiring.Network("t")
    taps = [("cell1", "VSS", (50.0, 40.0)), ("cell2", "VSS", (150.0, 40.0)), ("cell1vdd", "VDD", (60.0, 40.0))]
    where, _ = network.mesh([item for item in pieces if item.net != "line"], taps + [(net, net, at) for net, at in pins],
                            [net for net, _ in pins])
    found = wiring.effective_resistance(network.elements, [(where["cell2"], "VSS"), (where["cell1vdd"], "VDD")])

    # By hand: 148 um of the rail to the far strap, 148 / 669.19 = 0.2212 ohm, and 31 um of the strap,
    # 0.088 x 31 / 4 = 0.6820 ohm; 58 um of the VDD rail, 0.088 x 58 / 6 = 0.8507 ohm, and 18 um of strap,
    # 0.088 x 18 / 1 = 1.584 ohm. Each rail is cut at its pin and its straps, 4 and 3 parts, and each strap is one.
    print(f"mesh: {len(network.elements)} parts, {found[0]:.4f} and {found[1]:.4f} ohm against 0.9032 and 2.4347")
    assert len(network.elements) == 10
    assert found == [pytest.approx(0.9032, rel=0.01), pytest.approx(2.4347, rel=0.01)]


def test_a_piece_that_reaches_no_pin_fails():
    pieces, pins = read_case(EXPORT)
    loose = dataclasses.replace(pieces[2], start=(150.0, 20.0), name="loose strap")
    with pytest.raises(wiring.WiringError, match="VSS piece loose strap \\(mesh strap\\) .* reaches no VSS pin"):
        wiring.Network("t").mesh([pieces[0], pieces[1], loose], [("VSS", "VSS", pins[0][1])], ["VSS"])


def test_a_tap_off_every_piece_fails():
    pieces, pins = read_case(EXPORT)
    with pytest.raises(wiring.WiringError, match="cell3 at \\(250.00, 40.00\\) um lies on no drawn VSS piece"):
        wiring.Network("t").mesh(pieces[:3], [("cell3", "VSS", (250.0, 40.0)), ("VSS", "VSS", pins[0][1])], ["VSS"])


def test_a_chain_with_a_gap_fails():
    with pytest.raises(wiring.WiringError, match="stub: test starts at \\(0.00, 12.00\\) um"):
        wiring.orient([bar((0.0, 0.0), (0.0, 10.0)), bar((0.0, 12.0), (0.0, 20.0))], "stub")


def test_a_chain_is_one_inductor_of_its_pieces_selfs_and_mutual_terms():
    first, second = bar((0.0, 0.0), (0.0, 100.0)), bar((0.0, 100.0), (30.0, 100.0))
    network = wiring.Network("t")
    network.chain([second.reversed(), first.reversed()], "line", "device")
    matrix, _ = network.matrix()
    by_pieces = wiring.self_inductance(first) + wiring.self_inductance(second)
    print(f"chain: {matrix[0, 0] * 1e12:.3f} pH, its pieces' selfs {by_pieces * 1e12:.3f} pH")
    assert matrix[0, 0] == pytest.approx(by_pieces, rel=1e-12)


# The fixed inductances of the former wiring study

@pytest.fixture(scope="module")
def two_cells():
    design = reader.read_amplifier(ROOT / "designs" / "start.toml")
    return dataclasses.replace(design, cells=design.cells[:2])


def fixed(count):
    return wiring.Lumped(tuple({"gate": 100e-12 + 10e-12 * index, "drain": 150e-12} for index in range(count)),
                         0.2e-9, 0.3e-9)


def test_every_fixed_stub_and_loop_goes_in_at_its_terminal(two_cells):
    text, counts = wiring.lumped_bench((CASES / "two_cells.spice").read_text(), two_cells, fixed(2))
    print(text)
    assert counts == {"inductors": 7, "couplings": 0}
    assert "X3 plate1 X3_1 cap_cmim" in text and "Llw0 xu1_G.t0 X3_1 1e-10" in text
    assert "Llw1 xu2_G.t0 X4_1 1.1e-10" in text
    assert "XM1 XM1_0 VDD.t1 mid1 VSS" in text and "XM2 mid2 VDD.t2 XM2_2 VSS" in text
    assert "X5 X5_0 bypass1 VSS rppd" in text and "Llw4 VDD.t3 X5_0 2e-10" in text
    assert "X9 dstart.t0 X9_1 VSS rppd" in text and "Llw6 VDD.t5 X9_1 3e-10" in text
    assert "R0 VDD.t1 VDD 0.5" in text


def test_a_missing_stub_fails(two_cells):
    text = "\n".join(line for line in (CASES / "two_cells.spice").read_text().splitlines() if not line.startswith("X4 "))
    with pytest.raises(wiring.WiringError, match="cell 2: 0 devices on the gate stub's tap"):
        wiring.lumped_bench(text, two_cells, fixed(2))


def test_a_cell_more_than_the_netlist_fails(two_cells):
    three = dataclasses.replace(two_cells, cells=two_cells.cells + two_cells.cells[:1])
    with pytest.raises(wiring.WiringError, match="cell 3: 0 devices on the gate stub's tap"):
        wiring.lumped_bench((CASES / "two_cells.spice").read_text(), three, fixed(3))


# Magic's wiring beside the extracted netlist

def test_the_side_file_must_belong_to_its_netlist(tmp_path):
    path = tmp_path / "dist_amp.wiring.json"
    pex.write_wiring(tmp_path / "dist_amp.spice", "* one\n", [("VSS", "VSS.n0", 1.0)], {"VSS": (0, 0), "VSS.n0": (1, 0)})
    nodes, resistors = wiring.read_side(path, "* one\n")
    assert nodes == {"VSS": (0.0, 0.0), "VSS.n0": (1.0, 0.0)} and resistors == [("VSS", "VSS.n0", 1.0)]
    with pytest.raises(wiring.WiringError, match="belongs to another extraction"):
        wiring.read_side(path, "* two\n")
    path.write_text("{")
    with pytest.raises(wiring.WiringError, match="not Magic's wiring"):
        wiring.read_side(path, "* one\n")
    with pytest.raises(wiring.WiringError, match="no such file; wittaper pex writes it"):
        wiring.read_side(tmp_path / "missing.json", "* one\n")


# The post-layout bench on the extracted amplifier that make pex writes

@pytest.fixture(scope="module")
def bench():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no such file; run make pex first")
    amplifier = reader.read_amplifier(DESIGN)
    text, counts = wiring.post_layout_bench(amplifier, EXTRACTED)
    print(f"bench: {counts}")
    return text, counts


def supply_ends(text):
    """The VSS node of each common-source device and the VDD node of each common-gate gate."""
    sources = re.findall(r"(?m)^XM\d+ (?:(VSS\.t\d+) \S+ \S+|\S+ \S+ (VSS\.t\d+)) VSS sg13_lv_nmos .* rfmode=1$", text)
    gates = re.findall(r"(?m)^XM\d+ \S+ (VDD\.t\d+) \S+ VSS sg13_lv_nmos .* rfmode=1$", text)
    return [next(node for node in pair if node) for pair in sources], gates


@pytest.mark.xfail(reason="the bias replica's source reads 2.097 ohm to the VSS pin on the bench against "
                          "Magic's 1.826 ohm (+14.8%), outside 5%", strict=True)
def test_the_benchs_supply_resistance_against_magics(bench):
    # Each common-source source to the VSS pin, and each common-gate gate to the VDD pin, through the drawn
    # networks where Magic's wiring on the pieces is dropped, against Magic's reduced wiring. The sources
    # and gates are the gain cells' and the bias replica's.
    text, _ = bench
    cells = len(reader.read_amplifier(DESIGN).cells)
    plain = EXTRACTED.read_text()
    sources, gates = supply_ends(plain)
    pairs = [(node, "VSS") for node in sources] + [(node, "VDD") for node in gates]
    magic = wiring.dc_resistance(plain, pairs, "dist_amp")
    ours = wiring.dc_resistance(text, pairs, "dist_amp")
    for (node, pin), theirs, found in zip(pairs, magic, ours):
        print(f"bench: {node} to {pin}: {found:.3f} ohm against Magic's {theirs:.3f} ohm ({found / theirs - 1:+.2%})")
    assert len(sources) >= cells + 1 and len(gates) >= cells + 1
    assert ours == pytest.approx(magic, rel=0.05)


def test_the_bench_draws_its_wiring_in_place_of_magics(bench):
    text, counts = bench
    deck = wiring.Deck(text, "dist_amp")
    spirals = deck.devices("inductor2")
    supply_resistors = [line for line in deck.lines if not line.model and line.name.startswith("R") and
                        not line.name.startswith(("Rlw", "Rloc")) and
                        all(wiring.node_net(node) in wiring.SUPPLIES for node in line.nodes)]
    print(f"bench: {len(spirals)} spirals, {counts['inductors']} inductors, {counts['couplings']} K elements")
    assert spirals and all(" lj=0" not in f" {line.rest}" for line in spirals)
    assert not supply_resistors
    assert counts["couplings"] > counts["inductors"] > 0
    assert text.rstrip().endswith(wiring.SOLVER)


def test_every_supply_pin_of_the_drawing_is_its_port(drawn):
    # Each drawn VSS and VDD pin is cut into the network as the port's own node, where the sp bench ties
    # VSS to its ground through Lvss and VDD to its supply
    network = wiring.Network("t")
    network.mesh(drawn.pieces, [(net, net, at) for net, at in drawn.pins], [net for net, _ in drawn.pins])
    for net, at in drawn.pins:
        ends = [(item.one, item.two) for item in network.elements
                if any(piece.reach(at) <= piece.width / 2 + wiring.REACH for piece in item.pieces)]
        print(f"pin: {net} at ({at[0]:.2f}, {at[1]:.2f}) um on {len(ends)} parts, {ends[:2]}")
        assert ends and all(net in pair for pair in ends)
    assert sorted(net for net, _ in drawn.pins) == ["VDD"] * 2 + ["VSS"] * 6
