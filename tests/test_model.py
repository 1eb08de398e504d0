# Amplifier model tests

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy
import pytest

from wittaper import model, smallsignal
from wittaper.model import AmplifierInput, CellInput, Decoupling, Line, ModelError, Section, Supply
from wittaper.smallsignal import CellParameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model" / "synthetic.toml"
AGREEMENT = 1e-6
FREQUENCY = numpy.logspace(8, math.log10(40e9), 105)

with open(CASES, "rb") as handle:
    SYNTHETIC = tomllib.load(handle)


def parameters(width):
    per = SYNTHETIC["per_width"]
    return CellParameters(rg=per["rg"] / width, cgs=per["cgs"] * width, rds=per["rds"] / width,
                          cds=per["cds"] * width, gm=per["gm"] * width, tau=per["tau"],
                          pole=2 * math.pi * per["pole"], cgd=per["cgd"] * width)


def supply():
    data = SYNTHETIC["supply"]
    return Supply(data["bond_inductance"], data["bond_resistance"],
                  tuple(Decoupling(**branch) for branch in data["decoupling"]))


def amplifier(name):
    case = next(item for item in SYNTHETIC["case"] if item["name"] == name)
    gate = Line(**case["gate"])
    cells = []
    for n in range(case["cells"]):
        drain = dataclasses.replace(Line(**case["drain"]),
                                    inductance=case["drain"]["inductance"] * (1 + case["drain_inductance_step"] * n),
                                    capacitance=case["drain"]["capacitance"] * (1 + case["drain_capacitance_step"] * n))
        cells.append(CellInput(parameters(case["width"] * case["width_ratio"] ** n), case["coupling"],
                               case["bottom_plate"], case["bias_resistance"], gate, gate, drain, drain))
    return AmplifierInput(tuple(cells), case["gate_termination"], case["drain_termination"], supply())


def relative_error(found, expected):
    return numpy.max(numpy.abs(found - expected) / numpy.abs(expected))


def compare(first, second, label):
    errors = {}
    for name in ("s21", "s11", "s22", "gate_voltages"):
        errors[name] = relative_error(getattr(first, name), getattr(second, name))
    gain = numpy.max(numpy.abs(model.decibels(first.s21) - model.decibels(second.s21)))
    print(f"{label}: largest relative difference " + ", ".join(f"{name} {value:.2e}" for name, value in errors.items())
          + f"; largest S21 difference {gain:.3g} dB")
    return errors


def matrix(a, b, c, d):
    return numpy.stack([numpy.stack([a, b], -1), numpy.stack([c, d], -1)], -2)


def asymmetric_section(omega, inductance, resistance, first, second, joint):
    """Pi section with unequal end capacitances, then a joint inductance outside it."""
    one, zero = numpy.ones_like(omega, dtype=complex), numpy.zeros_like(omega, dtype=complex)
    return Section(model.cascade(matrix(one, zero, 1j * omega * first, one),
                                 matrix(one, resistance + 1j * omega * inductance, zero, one),
                                 matrix(one, zero, 1j * omega * second, one),
                                 matrix(one, 1j * omega * joint, zero, one)))


def matched_line(omega, impedance, angle):
    cosine = numpy.full(omega.shape, math.cos(angle), dtype=complex)
    sine = numpy.full(omega.shape, math.sin(angle), dtype=complex)
    return Section(matrix(cosine, 1j * impedance * sine, 1j * sine / impedance, cosine))


# Second method: nodal solution of the same network

@pytest.mark.parametrize("name", ["uniform", "tapered"])
def test_model_agrees_with_nodal_solution(name):
    case = amplifier(name)
    found = model.response(FREQUENCY, case)
    nodal = model.nodal_response(FREQUENCY, case)
    errors = compare(found, nodal, f"{name}, N = {len(case.cells)}")
    for index in range(0, FREQUENCY.size, 26):
        print(f"  {FREQUENCY[index] / 1e9:6.2f} GHz: S21 {model.decibels(found.s21[index]):7.3f} dB, "
              f"S11 {model.decibels(found.s11[index]):7.2f} dB, S22 {model.decibels(found.s22[index]):7.2f} dB")
    for item, value in errors.items():
        assert value < AGREEMENT, f"{name}: {item} parts from the nodal solution by {value:.3g}"


def test_model_agrees_with_nodal_solution_on_asymmetric_sections():
    omega = 2 * numpy.pi * FREQUENCY
    case = amplifier("tapered")
    cells = tuple(dataclasses.replace(
        cell, gate_left=asymmetric_section(omega, 150e-12, 0.5, 10e-15, 25e-15, 20e-12),
        drain_right=asymmetric_section(omega, 200e-12 + 20e-12 * n, 0.5, 30e-15, 12e-15, 15e-12))
        for n, cell in enumerate(case.cells))
    case = dataclasses.replace(case, cells=cells)
    errors = compare(model.response(FREQUENCY, case), model.nodal_response(FREQUENCY, case), "asymmetric sections")
    for item, value in errors.items():
        assert value < AGREEMENT, f"{item} parts from the nodal solution by {value:.3g}"


def test_model_agrees_with_nodal_solution_with_stubs():
    case = amplifier("tapered")
    cells = tuple(dataclasses.replace(cell, gate_tap=100e-12 + 10e-12 * n, drain_tap=120e-12)
                  for n, cell in enumerate(case.cells))
    stubbed = dataclasses.replace(case, cells=cells)
    errors = compare(model.response(FREQUENCY, stubbed), model.nodal_response(FREQUENCY, stubbed), "stubs")
    for item, value in errors.items():
        assert value < AGREEMENT, f"stubs: {item} parts from the nodal solution by {value:.3g}"
    plain = model.response(FREQUENCY, case)
    assert numpy.max(numpy.abs(model.response(FREQUENCY, stubbed).s21 - plain.s21)) > 1e-3


def test_stub_by_hand():
    # 100 pH in series with 1 mS + j 1 mS at 1e10 rad/s: j w L Y = 1j * (1e-3 + 1e-3j) = -1e-3 + 1e-3j
    # through = 1 / (0.999 + 0.001j) = 1.001000 - 0.001002j, admittance = Y through
    admittance, through = model.stub(numpy.array([1e10]), 100e-12, numpy.array([1e-3 + 1e-3j]))
    print(f"stub: through {through[0]:.6f}, admittance {admittance[0]:.6e}")
    assert through[0] == pytest.approx(1 / (0.999 + 0.001j), rel=1e-12, abs=0)
    assert admittance[0] == pytest.approx((1e-3 + 1e-3j) / (0.999 + 0.001j), rel=1e-12, abs=0)


def test_model_agrees_with_nodal_solution_with_an_ideal_supply():
    case = dataclasses.replace(amplifier("uniform"), supply=None)
    errors = compare(model.response(FREQUENCY, case), model.nodal_response(FREQUENCY, case), "ideal supply")
    assert max(errors.values()) < AGREEMENT


# Hand calculation: one cell between matched quarter-wave lines

def test_one_cell_between_matched_lines_by_hand():
    # At w = 1e10 rad/s every segment is a 50 ohm line a quarter wave long, exp(-j theta) = -j, and
    # both terminations and both ports are 50 ohm, so each side of each tap sees 50 ohm.
    # Gate branch:
    #   jwRgCgs = 0.01j, Vgs / Vgate = 1 / (1 + 0.01j) = 0.99990 - 0.00999j
    #   Cgs branch jwCgs / (1 + 0.01j) = 1.0e-5 + 0.99990e-3j S, coupling jwCc = 0.01j S, bias 5e-5 S
    #   Vgate / Vtap = 0.01j / (5.9999e-5 + 0.0109999j) = 0.909072 + 0.004959j
    #   Ygate = jwCb + 0.01j (5.9999e-5 + 0.99990e-3j) / (5.9999e-5 + 0.0109999j) = 4.9585e-5 + 1.00928e-3j S
    # Gate line: the tap reflects -Ygate Z0 / (2 + Ygate Z0) = -0.0018720 - 0.0251536j
    #   S11 = that times exp(-2j theta) = -1, so 0.0018720 + 0.0251536j (-31.96 dB)
    #   Vtap = -j (1 + reflection) = -0.0251536 - 0.998128j for 1 V incident
    #   Vgs = Vtap 0.909072... 0.99990... = -0.0269894 - 0.907225j
    # Drain current: gm exp(-0.05j) / (1 + 0.1j) = 39.3565e-3 - 5.9348e-3j S, Id = -6.44643e-3 - 35.5451e-3j A
    # Drain line: Yds = 1e-3 (1 + j) beside 50 ohm on each side, so 1 / (2 + 50 Yds) = 0.487515 - 0.011891j
    #   of -Id goes right; after the line -j, Iout = 17.2521e-3 - 3.5654e-3j A
    #   S21 = 50 Iout = 0.862605 - 0.178269j (-1.102 dB). Without the split the result would be twice this.
    #   S22 = Yds Z0 / (2 + Yds Z0) = 0.0249703 + 0.0237812j (-29.25 dB), unlike S11
    omega = numpy.array([1e10])
    line = matched_line(omega, 50.0, math.pi / 2)
    cell = CellInput(CellParameters(rg=10.0, cgs=100e-15, rds=1000.0, cds=100e-15, gm=40e-3, tau=5e-12, pole=1e11,
                                    cgd=0.0), coupling=1e-12, bottom_plate=10e-15, bias_resistance=20e3,
                     gate_left=line, gate_right=line, drain_left=line, drain_right=line)
    case = AmplifierInput((cell,), 50.0, 50.0, supply=None)
    hand = {"s21": 0.862605 - 0.178269j, "s11": 0.0018720 + 0.0251536j, "s22": 0.0249703 + 0.0237812j}
    frequency = omega / (2 * numpy.pi)
    for label, found in (("model", model.response(frequency, case)), ("nodal", model.nodal_response(frequency, case))):
        for name, value in hand.items():
            got = complex(getattr(found, name)[0])
            error = abs(got - value) / abs(value)
            print(f"hand: {label} {name} {got.real:+.6f} {got.imag:+.6f}j against {value.real:+.6f} "
                  f"{value.imag:+.6f}j by hand, {error:.1e}")
            assert error < 1e-4
        vgs = complex(found.gate_voltages[0, 0])
        print(f"hand: {label} Vgs {vgs.real:+.6f} {vgs.imag:+.6f}j")
        assert abs(vgs - (-0.0269894 - 0.907225j)) < 1e-5


# Nodal solution with the cells' reverse transfer

def test_reverse_without_cgd_is_the_unilateral_solution():
    case = amplifier("tapered")
    case = dataclasses.replace(case, cells=tuple(dataclasses.replace(
        cell, parameters=dataclasses.replace(cell.parameters, cgd=0.0)) for cell in case.cells))
    errors = compare(model.nodal_response(FREQUENCY, case, reverse=True), model.nodal_response(FREQUENCY, case),
                     "reverse without Cgd")
    for item, value in errors.items():
        assert value < 1e-12, f"{item} parts from the unilateral solution by {value:.3g}"


@pytest.mark.parametrize("name", ["uniform", "tapered"])
def test_reverse_transfer_of_cascodes_lowers_the_gain_near_40_ghz(name):
    # A cascode's reverse admittance grows with frequency through its internal node
    case = cascode_amplifier(name)
    unilateral = model.decibels(model.nodal_response(FREQUENCY, case).s21)
    bilateral = model.decibels(model.nodal_response(FREQUENCY, case, reverse=True).s21)
    print(f"{name} cascodes: S21 with the reverse transfer moves by {bilateral[0] - unilateral[0]:+.4f} dB at "
          f"{FREQUENCY[0] / 1e9:g} GHz and {bilateral[-1] - unilateral[-1]:+.3f} dB at {FREQUENCY[-1] / 1e9:g} GHz")
    assert abs(bilateral[0] - unilateral[0]) < 0.03
    assert bilateral[-1] < unilateral[-1] - 0.2


class Garbled(CellParameters):
    def admittance(self, omega):
        return numpy.full(numpy.shape(omega) + (2, 2), numpy.nan, dtype=complex)


def test_reverse_with_a_garbled_two_port_fails():
    case = amplifier("uniform")
    cell = case.cells[1]
    broken = dataclasses.replace(cell, parameters=Garbled(**dataclasses.asdict(cell.parameters)))
    case = dataclasses.replace(case, cells=(case.cells[0], broken) + case.cells[2:])
    model.nodal_response(FREQUENCY, case)
    with pytest.raises(ModelError, match="two-port") as caught:
        model.nodal_response(FREQUENCY, case, reverse=True)
    print(f"refused: {caught.value}")


# Cell against the extractor's two-port

def test_gate_branch_matches_the_cell_two_port():
    case = amplifier("tapered")
    omega = 2 * numpy.pi * FREQUENCY
    for n, cell in enumerate(case.cells):
        unilateral = dataclasses.replace(cell.parameters, cgd=0.0)
        y = smallsignal.two_port(FREQUENCY, unilateral, cell.coupling, cell.bias_resistance, cell.bottom_plate)
        pieces = unilateral.intrinsic(omega)
        forward = pieces.transconductance * model.gate_division(omega, cell) * pieces.ratio
        errors = (relative_error(model.gate_admittance(omega, cell), y[:, 0, 0]),
                  relative_error(forward, y[:, 1, 0]),
                  relative_error(model.drain_admittance(omega, cell.parameters), y[:, 1, 1]))
        print(f"cell {n}: Y11 {errors[0]:.1e}, Y21 {errors[1]:.1e}, Y22 {errors[2]:.1e}")
        assert max(errors) < 1e-12
        assert numpy.max(numpy.abs(y[:, 0, 1])) == 0.0


# Cascode cells

def cascode(width):
    """A cascode of the order of the extracted cells, scaled with the common-source width (um)."""
    source = smallsignal.Device(rg=40.0 + 150.0 / width, cgs=0.85e-15 * width, cgd=0.46e-15 * width,
                                gm=0.42e-3 * width, gmb=0.05e-3 * width, tau=0.3e-12, gds=25e-6 * width,
                                cjs=0.25e-15 * width, cjd=0.19e-15 * width, rwell=400.0)
    gate = smallsignal.Device(rg=40.0 + 80.0 / width, cgs=1.56e-15 * width, cgd=0.88e-15 * width,
                              gm=0.54e-3 * width, gmb=0.05e-3 * width, tau=0.25e-12, gds=31e-6 * width,
                              cjs=0.4e-15 * width, cjd=0.32e-15 * width, rwell=400.0)
    return smallsignal.Cascode(source, gate)


def cascode_amplifier(name):
    case = amplifier(name)
    data = next(item for item in SYNTHETIC["case"] if item["name"] == name)
    cells = tuple(dataclasses.replace(cell, parameters=cascode(data["width"] * data["width_ratio"] ** n))
                  for n, cell in enumerate(case.cells))
    return dataclasses.replace(case, cells=cells)


@pytest.mark.parametrize("name", ["uniform", "tapered"])
def test_model_agrees_with_nodal_solution_with_cascode_cells(name):
    case = cascode_amplifier(name)
    errors = compare(model.response(FREQUENCY, case), model.nodal_response(FREQUENCY, case), f"{name} cascodes")
    for item, value in errors.items():
        assert value < AGREEMENT, f"{name}: {item} parts from the nodal solution by {value:.3g}"


def test_cascode_pieces_match_its_two_port():
    case = cascode_amplifier("tapered")
    omega = 2 * numpy.pi * FREQUENCY
    for n, cell in enumerate(case.cells):
        y = smallsignal.two_port(FREQUENCY, cell.parameters, cell.coupling, cell.bias_resistance, cell.bottom_plate)
        pieces = cell.parameters.intrinsic(omega)
        forward = pieces.transconductance * model.gate_division(omega, cell) * pieces.ratio
        errors = (relative_error(model.gate_admittance(omega, cell), y[:, 0, 0]),
                  relative_error(forward, y[:, 1, 0]),
                  relative_error(model.drain_admittance(omega, cell.parameters),
                                 cell.parameters.admittance(omega)[:, 1, 1]))
        print(f"cascode {n}: Y11 {errors[0]:.1e}, Y21 {errors[1]:.1e}, Y22 {errors[2]:.1e}, reverse "
              f"{numpy.max(numpy.abs(y[:, 0, 1] / y[:, 1, 0])):.1e} of forward")
        assert max(errors) < 1e-12


def test_cascode_with_a_bad_element_fails():
    case = cascode_amplifier("uniform")
    cell = case.cells[1]
    broken = dataclasses.replace(cell, parameters=dataclasses.replace(
        cell.parameters, common_gate=dataclasses.replace(cell.parameters.common_gate, rwell=0.0)))
    with pytest.raises(ModelError, match=r"cells\[1\]\.parameters\.common_gate\.rwell") as caught:
        model.response(FREQUENCY, dataclasses.replace(case, cells=(case.cells[0], broken) + case.cells[2:]))
    print(f"refused: {caught.value}")


# VDD network

def test_supply_impedance_by_hand():
    # 1 nH with 0.5 ohm beside 100 pF resonates at 1 / (2 pi sqrt(LC)) = 0.50329 GHz. There
    # Z = (R + jw0L) / (jw0RC) = L / (RC) - j / (w0 C) = 20 - 3.1623j ohm.
    undamped = Supply(1e-9, 0.5, (Decoupling(100e-12),))
    resonance = 1 / (2 * math.pi * math.sqrt(1e-9 * 100e-12))
    found = complex(model.supply_impedance(numpy.array([2 * math.pi * resonance]), undamped)[0])
    print(f"supply: undamped at {resonance / 1e9:.5f} GHz: {found.real:.4f} {found.imag:+.4f}j ohm, hand 20 - 3.1623j")
    assert abs(found - (20 - 3.16228j)) < 1e-3

    # Damping lowers the peak
    omega = 2 * numpy.pi * numpy.logspace(8, 10, 801)
    for label, network in (("undamped 100 pF", undamped), ("damped", supply())):
        peak = numpy.abs(model.supply_impedance(omega, network))
        print(f"supply: {label}: peak {peak.max():.2f} ohm at {omega[peak.argmax()] / 2 / math.pi / 1e9:.3f} GHz")
    assert numpy.abs(model.supply_impedance(omega, supply())).max() < 0.5 * numpy.abs(
        model.supply_impedance(omega, undamped)).max()


def test_undamped_supply_bumps_the_gain():
    frequency = numpy.logspace(8, 10, 401)
    damped = amplifier("uniform")
    undamped = dataclasses.replace(damped, supply=Supply(1e-9, 0.5, (Decoupling(100e-12),)))
    gains = {label: model.decibels(model.response(frequency, case).s21)
             for label, case in (("damped", damped), ("undamped", undamped))}
    bump = gains["undamped"] - gains["damped"]
    print(f"supply: undamped 100 pF moves S21 by {bump.max():+.2f} dB at {frequency[bump.argmax()] / 1e9:.3f} GHz "
          f"and {bump.min():+.2f} dB at {frequency[bump.argmin()] / 1e9:.3f} GHz")
    assert numpy.ptp(bump) > 0.5


# Conventional closed form, printed beside the model

@pytest.mark.parametrize("name", ["uniform", "tapered"])
def test_closed_form_beside_model(name):
    case = amplifier(name)
    found = model.response(FREQUENCY, case)
    closed = model.closed_form(FREQUENCY, case)
    print(f"{name}: frequency, model S21, artificial line with losses, lossless N gm R / 2")
    for index in range(0, FREQUENCY.size, 13):
        print(f"  {FREQUENCY[index] / 1e9:6.2f} GHz: {model.decibels(found.s21[index]):7.2f} dB "
              f"{model.decibels(closed.lossy[index]):7.2f} dB {model.decibels(closed.lossless[index]):7.2f} dB")
    assert numpy.all(numpy.isfinite(closed.lossy)) and numpy.all(numpy.isfinite(closed.lossless))


def test_closed_form_by_hand():
    # Each unit cell holds two 125 pH segments and 10 + 10 fF, 60 fF and 10 + 10 fF of shunt C on each
    # line, so R = sqrt(250 pH / 100 fF) = 50 ohm. With gm = 20 mS and N = 4, N gm R / 2 = 2.0 (6.02 dB).
    # Rds = 1 kohm adds G = 1 mS a cell to the drain line, Ad = G R / 2 = 0.025 Np a cell, and the gate
    # line is lossless, so the lossy form is 2.0 (1 - exp(-4 Ad)) / (4 Ad) = 1.90325, 0.9516 of the
    # lossless one. At 5 GHz G is a third of wC, which puts the drain line's |R| 1.2% low.
    segment = Line(125e-12, 0.0, 20e-15)
    parameters = CellParameters(rg=0.0, cgs=60e-15, rds=1000.0, cds=60e-15, gm=20e-3, tau=0.0, pole=1e15, cgd=0.0)
    cell = CellInput(parameters, 1e-6, 0.0, 1e9, segment, segment, segment, segment)
    case = AmplifierInput((cell,) * 4, 50.0, 50.0, supply=None)
    frequency = numpy.array([5e9])
    closed = model.closed_form(frequency, case)
    found = model.response(frequency, case)
    print(f"closed form: R {closed.gate_impedance[0]:.3f} / {closed.drain_impedance[0]:.3f} ohm, "
          f"Ag {closed.gate_attenuation[0]:.5f} Np, Ad {closed.drain_attenuation[0]:.5f} Np, "
          f"lossless {closed.lossless[0]:.5f} (hand 2.0), lossy {closed.lossy[0]:.5f} (hand 1.90325), "
          f"model |S21| {abs(found.s21[0]):.5f}")
    assert closed.lossless[0] == pytest.approx(2.0, rel=0.02)
    assert closed.lossy[0] == pytest.approx(1.90325, rel=0.02)
    assert closed.lossy[0] / closed.lossless[0] == pytest.approx(0.9516, rel=0.005)
    assert closed.drain_attenuation[0] == pytest.approx(0.025, rel=0.02)


# Inputs that must fail

def test_frequency_must_be_a_vector_above_zero():
    case = amplifier("uniform")
    for frequency in ([], [0.0, 1e9], [[1e9]], [1e9, float("nan")], "1 GHz"):
        with pytest.raises(ModelError, match="frequency"):
            model.response(frequency, case)
    model.response([1e-3], case)


def test_missing_and_garbled_cell_values_fail():
    case = amplifier("tapered")
    cell = case.cells[2]
    broken = {
        "amplifier.cells[2].coupling": dataclasses.replace(cell, coupling="1p"),
        "amplifier.cells[2].parameters": dataclasses.replace(cell, parameters=None),
        "amplifier.cells[2].parameters.cgs": dataclasses.replace(
            cell, parameters=dataclasses.replace(cell.parameters, cgs=0.0)),
        "amplifier.cells[2].bottom_plate": dataclasses.replace(cell, bottom_plate=-1e-18),
        "amplifier.cells[2].drain_left.capacitance": dataclasses.replace(
            cell, drain_left=dataclasses.replace(cell.drain_left, capacitance=0.0)),
        "amplifier.cells[2].gate_right": dataclasses.replace(cell, gate_right=(165e-12, 0.4, 30e-15)),
    }
    for field, item in broken.items():
        cells = case.cells[:2] + (item,) + case.cells[3:]
        with pytest.raises(ModelError, match=field.replace("[", r"\[").replace("]", r"\]")) as caught:
            model.response(FREQUENCY, dataclasses.replace(case, cells=cells))
        print(f"refused: {caught.value}")

    # Just inside the limits
    cells = case.cells[:2] + (dataclasses.replace(cell, bottom_plate=0.0),) + case.cells[3:]
    model.response(FREQUENCY, dataclasses.replace(case, cells=cells))


def test_amplifier_values_that_must_fail():
    case = amplifier("uniform")
    for field, item in (("cells", dataclasses.replace(case, cells=())),
                        ("gate_termination", dataclasses.replace(case, gate_termination=0.0)),
                        ("drain_termination", dataclasses.replace(case, drain_termination=float("inf"))),
                        ("port_impedance", dataclasses.replace(case, port_impedance=-50.0)),
                        ("supply", dataclasses.replace(case, supply=Supply(0.0, 0.0))),
                        ("supply.decoupling\\[1\\].damping", dataclasses.replace(
                            case, supply=Supply(1e-9, 0.5, (Decoupling(60e-12), Decoupling(60e-12, -3.0)))))):
        with pytest.raises(ModelError, match=field) as caught:
            model.nodal_response(FREQUENCY, item)
        print(f"refused: {caught.value}")


def test_sections_of_the_wrong_shape_or_not_reciprocal_fail():
    case = amplifier("uniform")
    omega = 2 * numpy.pi * FREQUENCY
    good = asymmetric_section(omega, 165e-12, 0.4, 15e-15, 15e-15, 0.0)
    gain = good.matrix.copy()
    gain[:, 1, 1] *= 1.01
    for label, section in (("shape", Section(good.matrix[:-1])), ("not reciprocal", Section(gain)),
                           ("no shunt path", asymmetric_section(omega, 165e-12, 0.4, 0.0, 0.0, 0.0))):
        cells = (dataclasses.replace(case.cells[0], drain_left=section),) + case.cells[1:]
        with pytest.raises(ModelError, match=r"cells\[0\].drain_left.matrix") as caught:
            model.response(FREQUENCY, dataclasses.replace(case, cells=cells))
        print(f"refused ({label}): {caught.value}")


@pytest.mark.parametrize("index", [0, -1], ids=["first", "last"])
def test_reciprocity_just_past_the_tolerance_fails(index):
    case = amplifier("uniform")
    omega = 2 * numpy.pi * FREQUENCY
    good = asymmetric_section(omega, 165e-12, 0.4, 15e-15, 15e-15, 0.0).matrix

    # Scale one frequency's matrix so that AD - BC moves from 1 by the given amount
    for offset, refused in ((0.5 * model.RECIPROCITY_TOLERANCE, False), (2 * model.RECIPROCITY_TOLERANCE, True)):
        matrix = good.copy()
        matrix[index] *= math.sqrt(1 + offset)
        cells = (dataclasses.replace(case.cells[0], drain_left=Section(matrix)),) + case.cells[1:]
        item = dataclasses.replace(case, cells=cells)
        where = "first" if index == 0 else "last"
        print(f"reciprocity: AD - BC off by {offset:.1e} at the {where} frequency, refused: {refused}")
        if refused:
            with pytest.raises(ModelError, match="not reciprocal"):
                model.response(FREQUENCY, item)
        else:
            model.response(FREQUENCY, item)
