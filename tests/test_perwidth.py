# Per-width extraction and scalable-fit tests

import dataclasses
import math
from pathlib import Path

import numpy
import pytest

from wittaper import bias, cache, cellfit, cli, corners, description, fitcheck, passives, perwidth, reader, spice
from wittaper.smallsignal import Cascode, CellParameters, Device, effective, two_port

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "perwidth"
BUILD = ROOT / "build"
CI_WORKERS = 2

# A cascode of the order of the 60 um cell in 5 um fingers at tt
SOURCE = Device(rg=42.6, cgs=51e-15, cgd=27.7e-15, gm=25.3e-3, gmb=3.1e-3, tau=0.30e-12, gds=1.50e-3,
                cjs=15.1e-15, cjd=11.1e-15, rwell=400.0)
GATE = Device(rg=41.8, cgs=93e-15, cgd=52.9e-15, gm=32.2e-3, gmb=2.92e-3, tau=0.28e-12, gds=1.85e-3,
              cjs=23.7e-15, cjd=19.4e-15, rwell=400.0)
KNOWN = Cascode(SOURCE, GATE)
NETWORK = cellfit.GateNetwork(coupling=1.018e-12, bottom_plate=0.0, bias_resistance=19750.0)
WIDTHS = {"common_source": 60.0, "common_gate": 120.0}


def grid(points_per_decade=20):
    count = int(math.floor(points_per_decade * math.log10(perwidth.STOP / perwidth.START))) + 1
    frequency = perwidth.START * 10 ** (numpy.arange(count) / points_per_decade)
    return numpy.append(frequency, perwidth.STOP)


def synthetic(parameters, network=NETWORK, frequency=None):
    frequency = grid() if frequency is None else frequency
    y = two_port(frequency, parameters, network.coupling, network.bias_resistance, network.bottom_plate)
    return frequency, cellfit.y_to_s(y)


def known(cell):
    return {role: {name: getattr(getattr(cell, role), name) for name in Device.NAMES if name not in cellfit.FITTED}
            for role in cellfit.ROLES}


def start_gates(cell, scale=1.2):
    return {role: scale * getattr(cell, role).rg for role in cellfit.ROLES}


# Cascode two-port by hand

def test_cascode_at_low_frequency_by_hand():
    # At 1 MHz every capacitance is open and both body nodes sit on ground, so
    #   Rds = ro1 + ro2 + (gm2 + gmb2) ro1 ro2 = 666.67 + 540.54 + 35.12e-3 * 666.67 * 540.54 = 13863.3 ohm
    #   gm = gm1 (gm2 + gmb2 + gds2) / (gm2 + gmb2 + gds2 + gds1) = 25.3 * 36.97 / 38.47 = 24.314 mS
    #   Cgs = Cgs1 + Cgd1 (1 + gm1 / (gm2 + gmb2 + gds2 + gds1)) = 51 + 27.7 * 1.65766 = 96.917 fF
    found = effective(KNOWN, 1e6)
    print(f"hand: Rds {found.rds:.1f} ohm against 13863.3, gm {found.gm * 1e3:.4f} mS against 24.314, "
          f"Cgs {found.cgs * 1e15:.3f} fF against 96.917")
    assert found.rds == pytest.approx(13863.3, rel=1e-4)
    assert found.gm == pytest.approx(24.314e-3, rel=1e-4)
    assert found.cgs == pytest.approx(96.917e-15, rel=1e-4)


def test_effective_elements_of_a_lumped_cell_are_its_own():
    cell = CellParameters(rg=55.0, cgs=96e-15, rds=800.0, cds=79e-15, gm=24e-3, tau=1.5e-12, pole=2 * math.pi * 18e9,
                          cgd=2.7e-15)
    found = effective(cell, 5e9)
    print(f"effective at 5 GHz: {found}")
    gain = 24e-3 / abs(1 + 1j * 5 / 18)
    assert (found.rg, found.cgs, found.rds, found.cds, found.gm, found.cgd) == pytest.approx(
        (55.0, 96e-15, 800.0, 79e-15, gain, 2.7e-15), rel=1e-9)


def test_cascode_two_port_is_reciprocal_without_gain():
    # With both transconductances at zero the cascode is a passive RC network, so Y12 = Y21
    passive = Cascode(dataclasses.replace(SOURCE, gm=0.0, gmb=0.0), dataclasses.replace(GATE, gm=0.0, gmb=0.0))
    y = passive.admittance(2 * numpy.pi * grid())
    assert numpy.max(numpy.abs(y[:, 0, 1] - y[:, 1, 0]) / numpy.abs(y[:, 0, 1])) < 1e-9


def test_kit_junction_geometry_by_hand():
    # The kit's subcircuit with as = 0, z1 = 0.34 um, z2 = 0.38 um, as the PSP instances report them:
    #   60 um in 12 fingers: ad = 5 * 0.38 / 2 * 12 = 11.4 um2, pd = (5 + 0.38) * 12 = 64.56 um,
    #     as = 5 * (2 * 0.34 + 5 * 0.38) = 12.9 um2, ps = 2 * (5 * 7 + 2 * 0.34 + 5 * 0.38) = 75.16 um
    #   5 um in one finger: ad = as = 5 * 0.34 = 1.7 um2, pd = ps = 2 * (5 + 0.34) = 10.68 um
    #   30 um in 3 fingers: ad = 10 * (0.34 + 0.38) = 7.2 um2, pd = 2 * (10 * 2 + 0.34 + 0.38) = 41.44 um
    assert cellfit.junction_geometry(60.0, 12, "drain") == pytest.approx((11.4, 64.56))
    assert cellfit.junction_geometry(60.0, 12, "source") == pytest.approx((12.9, 75.16))
    assert cellfit.junction_geometry(5.0, 1, "drain") == pytest.approx((1.7, 10.68))
    assert cellfit.junction_geometry(5.0, 1, "source") == pytest.approx((1.7, 10.68))
    assert cellfit.junction_geometry(30.0, 3, "drain") == pytest.approx((7.2, 41.44))
    assert cellfit.device_geometry(45.0, 7.5, "common_gate") == (90.0, 12)


def test_operating_point_takes_the_well_resistance_per_finger():
    values = {"gm": 25.3e-3, "gmb": 3.1e-3, "gds": 1.5e-3, "cjs": 15e-15, "cjd": 11e-15, "lp_rwell": 4800.0}
    found = cellfit.operating_elements(values, 12)
    assert found["rwell"] == pytest.approx(400.0)
    with pytest.raises(KeyError, match="lp_rwell"):
        cellfit.operating_elements({name: value for name, value in values.items() if name != "lp_rwell"}, 12)


def test_deembedding_gives_back_the_cascode():
    network = dataclasses.replace(NETWORK, bottom_plate=8.3e-15)
    frequency, s = synthetic(KNOWN, network)
    found = cellfit.deembed(frequency, cellfit.s_to_y(s), network)
    expected = KNOWN.admittance(2 * numpy.pi * frequency)
    error = numpy.max(numpy.abs(found - expected) / numpy.abs(expected))
    print(f"de-embedding: largest relative difference {error:.1e}")
    assert error < 1e-6
    wrong = cellfit.deembed(frequency, cellfit.s_to_y(s), dataclasses.replace(network, bias_resistance=1e3))
    assert numpy.max(numpy.abs(wrong[:, 0, 0] - expected[:, 0, 0]) / numpy.abs(expected[:, 0, 0])) > 0.1


# Element fit

@pytest.mark.parametrize("bottom_plate", [0.0, 8.3e-15])
def test_fit_returns_the_elements_of_a_synthetic_cell(bottom_plate):
    network = dataclasses.replace(NETWORK, bottom_plate=bottom_plate)
    frequency, s = synthetic(KNOWN, network)
    fitted = cellfit.fit_cell(frequency, s, network, known(KNOWN), WIDTHS, start_gates(KNOWN))
    for role in cellfit.ROLES:
        for name in cellfit.FITTED:
            value, found = getattr(getattr(KNOWN, role), name), getattr(getattr(fitted, role), name)
            print(f"fit: {role}.{name}: known {value:.6g}, fitted {found:.6g}")
            assert found == pytest.approx(value, rel=1e-5), f"{role}.{name}"
    assert known(fitted) == known(KNOWN)


def test_fit_with_the_wrong_coupling_moves_the_elements():
    frequency, s = synthetic(KNOWN)
    fitted = cellfit.fit_cell(frequency, s, dataclasses.replace(NETWORK, coupling=2 * NETWORK.coupling),
                              known(KNOWN), WIDTHS, start_gates(KNOWN))
    print(f"fit: coupling doubled: Rg {fitted.common_source.rg:.2f} ohm against {SOURCE.rg:.2f} ohm, "
          f"Cgs {fitted.common_source.cgs * 1e15:.2f} fF against {SOURCE.cgs * 1e15:.2f} fF")
    assert fitted.common_source.cgs != pytest.approx(SOURCE.cgs, rel=0.02, abs=0)


def test_fit_of_a_two_port_without_reverse_transmission_fails():
    lumped = CellParameters(rg=55.0, cgs=96e-15, rds=800.0, cds=79e-15, gm=24e-3, tau=1.5e-12,
                            pole=2 * math.pi * 18e9, cgd=0.0)
    frequency, s = synthetic(lumped)
    with pytest.raises(cellfit.FitError, match="no finite K or MAG"):
        cellfit.fit_cell(frequency, s, NETWORK, known(KNOWN), WIDTHS, start_gates(KNOWN))


def test_fit_of_garbled_s_parameters_fails():
    frequency, s = synthetic(KNOWN)
    s[3, 1, 0] = complex("nan")
    with pytest.raises(cellfit.FitError, match="not finite"):
        cellfit.fit_cell(frequency, s, NETWORK, known(KNOWN), WIDTHS, start_gates(KNOWN))


# Per-width laws

LAW_TERMS = {
    "rg": (40.0, 0.01, 750.0, 2.0, 0.8),
    "cgs": (0.8e-15, 0.3e-15, 1e-16),
    "cgd": (0.43e-15, 0.2e-15, 2e-17),
    "gm": (0.47e-3, -0.1e-3, 0.05e-3),
    "gmb": (0.05e-3, -0.01e-3, 0.01e-3),
    "gds": (27e-6, -6e-6, 2e-6),
    "tau": (0.3e-12, -0.2e-12, 1e-15),
    "cjs": (0.9e-15, 0.07e-15, 0.03e-15),
    "cjd": (0.8e-15, 0.08e-15, 0.02e-15),
    "rwell": (0.0, 2000.0, 0.0),
}
GATE_SCALE = 2.0


def law_value(name, width, finger):
    role, element = name.split(".")
    terms = numpy.array(LAW_TERMS[element]) * (GATE_SCALE if role == "common_gate" and element != "rwell" else 1.0)
    law = cellfit.Law(name=name, kind=cellfit.LAWS[element], coefficients=tuple(terms))
    return law(width, finger)


def law_cell(width, finger):
    return Cascode(**{role: Device(**{name: law_value(f"{role}.{name}", width, finger) for name in Device.NAMES})
                      for role in cellfit.ROLES})


def law_model():
    geometries = [(width, finger) for finger in perwidth.FINGERS for width in perwidth.WIDTHS]
    return cellfit.PerWidth.fit("tt", "nokit", None, geometries, [law_cell(*item) for item in geometries])


def test_laws_return_their_terms_and_predict_an_unfitted_cell():
    model = law_model()
    for name, law in model.laws.items():
        role, element = name.split(".")
        terms = numpy.array(LAW_TERMS[element]) * (GATE_SCALE if role == "common_gate" and element != "rwell" else 1)
        print(f"law: {name}: {law.terms()}")

        # Every common-gate device has an even finger count, so its drain area is a fixed part of its width and
        # only the sum of those two terms is defined
        if name == "common_gate.cjd":
            continue
        assert law.coefficients == pytest.approx(tuple(terms), rel=1e-6, abs=1e-9 * numpy.max(numpy.abs(terms))), name
    known_cell, found = law_cell(45.0, 7.5), model.at(45.0, 7.5)
    for name in cellfit.law_names():
        assert cellfit.element(found, name) == pytest.approx(cellfit.element(known_cell, name), rel=1e-6), name
    constant, proportional, inverse = model.rg_parts(45.0, 7.5)
    assert (constant, proportional, inverse) == pytest.approx((40.0, 0.45, (750.0 + 15.0 + 45.0) / 45.0))
    assert constant + proportional + inverse == pytest.approx(found.common_source.rg)


def test_rg_parts_stay_at_zero_or_above():
    geometries = [(width, finger) for finger in perwidth.FINGERS for width in perwidth.WIDTHS]
    law = cellfit.fit_law("common_source.rg", geometries, [30.0 + 500.0 / width - 0.001 * width
                                                           for width, _ in geometries])
    print(f"law: rg with a falling width part: {law.terms()}")
    assert all(value >= 0 for value in law.coefficients)


@pytest.mark.parametrize("width, finger, message", [
    (29.9, 10.0, "fewer than 3 fingers"),
    (30.0, 2.49, "outside the fitted"),
    (90.0, 10.01, "outside the fitted"),
])
def test_model_refuses_geometries_just_past_its_laws(width, finger, message):
    with pytest.raises(cellfit.FitError, match=message):
        law_model().at(width, finger)


@pytest.mark.parametrize("width, finger", [(30.0, 10.0), (30.0, 2.5), (90.0, 10.0)])
def test_model_takes_geometries_at_the_edge_of_its_laws(width, finger):
    found = law_model().at(width, finger)
    assert found.common_source.gm == pytest.approx(law_cell(width, finger).common_source.gm, rel=1e-6)


def test_law_that_turns_negative_fails():
    model = law_model()
    laws = dict(model.laws)
    laws["common_gate.cjd"] = dataclasses.replace(laws["common_gate.cjd"], coefficients=(-1e-15, 0.0, 0.0))
    with pytest.raises(cellfit.FitError, match="common_gate.cjd law gives .* must be positive"):
        dataclasses.replace(model, laws=laws).at(60.0, 5.0)


# K and MAG by hand

def test_k_and_mag_of_a_stable_two_port_by_hand():
    # S11 0.5, S21 2, S12 0.1, S22 0.4: D = 0.2 - 0.2 = 0, K = (1 - 0.25 - 0.16) / (2 * 0.1 * 2) = 1.475,
    # MAG = 20 (1.475 - sqrt(1.475^2 - 1)) = 7.81475, 8.9290 dB
    s = numpy.array([[[0.5, 0.1], [2.0, 0.4]]], dtype=complex)
    k = fitcheck.stability([5e9], s)[0]
    mag = fitcheck.max_gain_db([5e9], s)[0]
    print(f"hand: K {k:.5f} against 1.47500, MAG {mag:.4f} dB against 8.9290 dB")
    assert k == pytest.approx(1.475, rel=1e-6)
    assert mag == pytest.approx(8.9290, abs=2e-4)
    assert (cellfit.stability(s)[0], cellfit.max_gain_db(s)[0]) == pytest.approx((k, mag), rel=1e-9)


def test_k_and_mag_of_a_potentially_unstable_two_port_by_hand():
    # S11 0.9, S21 2, S12 0.1, S22 0.9: D = 0.81 - 0.2 = 0.61,
    # K = (1 - 0.81 - 0.81 + 0.3721) / 0.4 = -0.61975, MSG = 2 / 0.1 = 20, 13.0103 dB
    s = numpy.array([[[0.9, 0.1], [2.0, 0.9]]], dtype=complex)
    k = fitcheck.stability([5e9], s)[0]
    mag = fitcheck.max_gain_db([5e9], s)[0]
    print(f"hand: K {k:.5f} against -0.61975, MSG {mag:.4f} dB against 13.0103 dB")
    assert k == pytest.approx(-0.61975, rel=1e-6)
    assert mag == pytest.approx(13.0103, abs=2e-4)
    assert (cellfit.stability(s)[0], cellfit.max_gain_db(s)[0]) == pytest.approx((k, mag), rel=1e-9)


def test_s_error_of_a_doubled_transmission_by_hand():
    reference = numpy.array([[[0.5, 0.1], [2.0, 0.4]]] * 2, dtype=complex)
    model = reference * numpy.array([[1.0, 1.0], [2.0, 1.0]])
    result = fitcheck.judge("tt", 30.0, 5.0, False, [1e9, 2e9], reference, model)
    print(f"hand: S21 error {result.s['S21'].value:.4f} dB against 6.0206 dB")
    assert result.s["S21"].value == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert result.worst_s()[0] == "S21"
    assert result.s["S11"].value == 0.0


def test_k_error_is_relative_above_one_and_absolute_below():
    assert fitcheck.k_error_pct(numpy.array([2.2]), numpy.array([2.0]))[0] == pytest.approx(10.0)
    assert fitcheck.k_error_pct(numpy.array([0.55]), numpy.array([0.5]))[0] == pytest.approx(5.0)
    assert fitcheck.k_error_pct(numpy.array([-0.6]), numpy.array([-0.5]))[0] == pytest.approx(10.0)


def test_unilateral_two_port_has_no_k_and_fails():
    frequency, s = synthetic(CellParameters(rg=55.0, cgs=96e-15, rds=800.0, cds=79e-15, gm=24e-3, tau=1.5e-12,
                                            pole=2 * math.pi * 18e9, cgd=0.0))
    with pytest.raises(fitcheck.FitCheckError, match="no finite K"):
        fitcheck.judge("tt", 60.0, 5.0, False, frequency, s, s)


# Bounds and verdicts

def judgement(corner="tt", width=30.0, s=0.5, k=5.0, mag=0.5, entry="S21"):
    errors = {name: fitcheck.Worst(0.1, 1e9) for name in fitcheck.S_ENTRIES}
    errors[entry] = fitcheck.Worst(s, 2e9)
    return fitcheck.Judgement(corner=corner, width=width, finger=5.0, held_out=False, s=errors,
                              k=fitcheck.Worst(k, 3e9), mag=fitcheck.Worst(mag, 4e9))


def test_bounds_come_from_the_invariants():
    bounds = fitcheck.read_bounds()
    print(f"bounds: {bounds}")
    assert bounds == fitcheck.Bounds(s_error_db=1.0, k_error_pct=10.0, mag_error_db=1.0)


@pytest.mark.parametrize("name, message", [
    ("invariants_without_table.toml", r"no \[scalable_fit\] table"),
    ("invariants_bad_bound.toml", "k_error_pct is 'ten'"),
    ("no_such_file.toml", "no such file"),
])
def test_bad_bounds_fail(name, message):
    with pytest.raises(fitcheck.FitCheckError, match=message):
        fitcheck.read_bounds(CASES / name)


@pytest.mark.parametrize("figure, inside, outside", [
    ("S", {"s": 0.999}, {"s": 1.001}),
    ("K", {"k": 9.99}, {"k": 10.01}),
    ("MAG", {"mag": 0.999}, {"mag": 1.001}),
])
def test_errors_just_past_each_bound_miss(figure, inside, outside):
    bounds = fitcheck.read_bounds()
    assert judgement(**inside).passed(bounds, figure)
    assert not judgement(**outside).passed(bounds, figure)
    assert not judgement(**outside).passed(bounds)
    print(fitcheck.table("tt", [judgement(**inside), judgement(width=60.0, **outside)], bounds))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_frequency(order):
    frequency = numpy.array([1e9, 2e9, 3e9, 4e9])[::order]
    values = numpy.array([0.2, 0.9, 0.7, 0.1])[::order]
    found = fitcheck.worst(values, frequency)
    assert (found.value, found.frequency) == (0.9, 2e9)


def test_worst_of_nothing_or_not_a_number_fails():
    with pytest.raises(fitcheck.FitCheckError, match="no frequency point"):
        fitcheck.worst([], [])
    with pytest.raises(fitcheck.FitCheckError, match="not finite"):
        fitcheck.worst([0.1, float("nan")], [1e9, 2e9])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_geometry_and_entry(order):
    items = [judgement(width=30.0, s=0.4, k=3.0, mag=0.9, entry="S11"),
             judgement(width=60.0, s=0.8, k=12.0, mag=0.2, entry="S22"),
             judgement(width=90.0, s=0.6, k=7.0, mag=0.5, entry="S12")][::order]
    assert fitcheck.worst_of(items, "S").width == 60.0
    assert fitcheck.worst_of(items, "S").worst_s()[0] == "S22"
    assert fitcheck.worst_of(items, "K").width == 60.0
    assert fitcheck.worst_of(items, "MAG").width == 30.0
    assert fitcheck.worst_entry(items, "S12").width == 90.0
    assert fitcheck.worst_entry(items, "S11").width == 30.0


# Sweep files

def test_sweep_reads_every_entry():
    frequency, s = perwidth.read_results(CASES)
    assert frequency[[0, -1]] == pytest.approx([1e8, 4e10])
    assert s[0, 1, 0] == pytest.approx(-0.75 - 0.05j)
    assert s[0, 0, 1] == pytest.approx(-2e-6 + 3e-5j)
    assert s[-1, 1, 1] == pytest.approx(0.7 - 0.4j)


@pytest.mark.parametrize("name, message", [
    ("garbled_sweep.txt", "line 2 is garbled"),
    ("short_line_sweep.txt", "line 1 is garbled"),
    ("unequal_sweep.txt", "unequal frequencies"),
    ("nan_sweep.txt", "line 1 is garbled"),
    ("no_such_sweep.txt", "was not written"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        perwidth.read_sweep(CASES / name)


def test_sweep_that_stops_short_fails():
    with pytest.raises(spice.SpiceError, match="not 0.1 to 40 GHz"):
        perwidth.read_results(CASES / "short")


# Passives

def test_magic_plate_coefficients():
    area, perimeter = passives.magic_plate("typ")
    assert (area, perimeter) == pytest.approx((7.136e-18, 27.527e-18))
    assert passives.magic_plate("wcs") == pytest.approx((7.782e-18, 30.269e-18))
    assert passives.magic_plate("bcs") == pytest.approx((6.480e-18, 24.897e-18))


@pytest.mark.parametrize("name, cap, message", [
    ("magic_without_metal5.tech", "typ", r"no Metal5-to-substrate defaultoverlap or defaultsideoverlap in variant \(\)"),
    ("magic_garbled.tech", "typ", "garbled line"),
    ("magic_without_metal5.tech", "nokit", "no Magic variant"),
])
def test_bad_magic_rules_fail(name, cap, message):
    with pytest.raises(passives.PassiveError, match=message):
        passives.magic_plate(cap, CASES / name)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    found = {corner.name: passives.measure(corner, folder / corner.name) for corner in corners.read_corners()}
    for item in found.values():
        print(f"passives: {item.corner}: {passives.describe(item)}")
    return found


def test_passives_at_tt_by_hand(measured):
    # cap_cmim: CJ = 1.5 fF/um2 and CJSW = 40 aF/um in the kit's model card
    # rhigh 0.5 x 6 um: 1360 * 6 / (0.5 - 0.08) + 2 * 80 / 0.5 = 19748.57 ohm; the subcircuit and the
    # r3_cmc card each take 0.04 um off the width
    # rppd 10 x 0.5 um: 260 * 0.5 / (10 + 0.012) + 2 * 35 / 10 = 19.9844 ohm
    # Metal5 plate of a 26 x 26 um MIM: 27.2^2 * 7.136 + 4 * 27.2 * 27.527 aF = 8.2744 fF
    typical = measured["tt"]
    coupling = description.Capacitor(26.0, 26.0)
    assert typical.mim_area == pytest.approx(1.5e-15, rel=1e-4)
    assert typical.mim_perimeter == pytest.approx(40e-18, rel=1e-3)
    assert typical.resistance(description.Resistor("rhigh", 0.5, 6.0)) == pytest.approx(19748.57, rel=1e-5)
    assert typical.resistance(description.Resistor("rppd", 10.0, 0.5)) == pytest.approx(19.9844, rel=1e-5)
    assert typical.bottom_plate(coupling) == pytest.approx(8.2744e-15, rel=1e-4)


def test_passives_follow_corner_and_temperature_by_hand(measured):
    # rhigh sheet at slow_hot: 1700 (wcs) * (1 - 2300e-6 * 98 + 2.1e-6 * 98^2) = 1351.07 ohm/sq
    # rppd sheet at fast_cold: 234 (bcs) * (1 - 170e-6 * 67 + 0.4e-6 * 67^2) = 231.755 ohm/sq
    # cap_cmim area at slow_hot: 1.65 fF/um2 (wcs) * (1 + 3.6e-6 * 98 + 2e-9 * 98^2) = 1.65060 fF/um2
    assert measured["slow_hot"].rhigh.sheet == pytest.approx(1351.07, rel=1e-4)
    assert measured["fast_cold"].rppd.sheet == pytest.approx(231.755, rel=1e-4)
    assert measured["slow_hot"].mim_area == pytest.approx(1.65060e-15, rel=1e-4)


def test_cached_passives_are_read_back(tmp_path):
    corner = corners.read_corners()[0]
    first = perwidth.passives(corner.name, folder=tmp_path)
    files = list(tmp_path.glob(f"passives_{cache.kit_version()}_{corner.name}_*.json"))
    assert len(files) == 1
    assert perwidth.passives(corner, folder=tmp_path) == first


def test_cache_with_another_key_fails(tmp_path):
    key = {"kit": "nokit", "corner": "tt"}
    file = cache.store(cache.path("cell", "tt", key, tmp_path), key, {"value": 1})
    assert cache.load(file, key) == {"value": 1}
    with pytest.raises(cache.CacheError, match="does not match"):
        cache.load(file, {"kit": "nokit", "corner": "slow_hot"})
    file.write_text("{not json")
    with pytest.raises(cache.CacheError, match="not a cache file"):
        cache.load(file, key)


# Runs that must fail

def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice executable 'ngspice' is not on PATH"):
        perwidth.extract("tt", folder=tmp_path / "extract", workers=CI_WORKERS)


def test_unknown_process_is_refused_before_any_run(tmp_path):
    with pytest.raises(corners.CornerError, match=r"corner\[0\]\.process: 'nokit'"):
        perwidth.extract("tt", folder=tmp_path / "extract", limits=CASES / "nokit_corners.toml", workers=CI_WORKERS)
    assert not (tmp_path / "extract").exists()


def test_ngspice_error_fails(tmp_path):
    # Run a deck of the extraction's kind with a process section the kit lacks
    deck = "nokit section\n.lib cornerMOSlv.lib mos_nokit\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice reported: .*mos_nokit"):
        spice.run(deck, tmp_path, name="nokit")


@pytest.mark.parametrize("options, message", [
    ({"workers": 4}, "4 workers"),
    ({"points_per_decade": 0}, "0 points a decade"),
])
def test_bad_options_fail(tmp_path, options, message):
    with pytest.raises(perwidth.ExtractError, match=message):
        perwidth.extract("tt", folder=tmp_path, **options)


# Scalable fit against ngspice

@pytest.fixture(scope="module")
def extractions():
    status = cli.main(["extract", "--workers", str(CI_WORKERS), "--out", str(BUILD)])
    assert status == 0
    return {corner.name: perwidth.extract(corner.name, folder=BUILD / "extract", workers=CI_WORKERS)
            for corner in corners.read_corners()}


@pytest.fixture(scope="module")
def judgements(extractions):
    return {name: extraction.judgements() for name, extraction in extractions.items()}


def test_every_corner_and_geometry_was_extracted(extractions):
    expected = [(item.width, item.finger, item.held_out) for item in perwidth.geometries()]
    for name, extraction in extractions.items():
        found = [(item.geometry.width, item.geometry.finger, item.geometry.held_out)
                 for item in extraction.measurements]
        assert found == expected, name
        for item in extraction.measurements:
            assert item.frequency[0] == pytest.approx(perwidth.START) and item.frequency[-1] == pytest.approx(perwidth.STOP)
            assert item.current > 0 and 0.4 < item.vgb < 0.9, (name, item.geometry)
            assert set(item.operating) == set(cellfit.ROLES)


def test_each_finger_width_has_its_own_bias_cell(extractions):
    found = perwidth.bias_cells(BUILD / "extract", workers=CI_WORKERS)
    assert sorted(found) == sorted({item.finger for item in perwidth.geometries()})
    for finger, item in found.items():
        print(f"bias cell for {finger:g} um fingers: {item.replica.fingers} replica finger(s), "
              f"mirror {item.mirror_ratio}")
        assert item.replica.finger == finger


def test_bias_point_against_a_second_run(extractions, tmp_path):
    # The bias cell's own operating-point bench, with D and G held, must draw the sweep bench's current
    extraction = extractions["slow_hot"]
    item = next(item for item in extraction.measurements if (item.geometry.width, item.geometry.finger) == (60.0, 5.0))
    gain = perwidth.cell(extraction.base, item.geometry)
    biases = perwidth.bias_cells(BUILD / "extract", workers=CI_WORKERS)
    report = bias.operating_points(gain, biases[5.0], tmp_path)
    point = next(point for point in report.points if point.corner == "slow_hot")
    print(f"bias: slow_hot W 60 F 5: Id {item.current * 1e3:.4f} mA and VGB {item.vgb:.4f} V in the sweep bench, "
          f"{point.cell_current * 1e3:.4f} mA and {point.vgb:.4f} V in the bias cell's bench")
    assert point.cell_current == pytest.approx(item.current, rel=1e-3)
    assert point.vgb == pytest.approx(item.vgb, abs=1e-4)


def test_held_out_geometry_takes_no_part_in_the_fit(extractions):
    extraction = extractions["tt"]
    held_out = [item.geometry for item in extraction.measurements if item.geometry.held_out]
    fitted = [(item.geometry.width, item.geometry.finger) for item in extraction.measurements
              if not item.geometry.held_out]
    assert held_out and all((item.width, item.finger) not in fitted for item in held_out)
    assert all(item.finger not in [finger for _, finger in fitted] for item in held_out)
    changed = dataclasses.replace(extraction, measurements=tuple(
        dataclasses.replace(item, s=item.s * 0.5) if item.geometry.held_out else item
        for item in extraction.measurements))
    assert changed.per_width().laws == extraction.per_width().laws


def test_gate_network_of_the_model(extractions):
    model = extractions["fast_cold"].per_width()
    gain = reader.read_gain_cells(perwidth.CELLS)[0]
    network = model.gate_network(gain)
    print(f"gate network at fast_cold: {network}")
    assert network.coupling == pytest.approx(model.passives.capacitance(gain.coupling))
    assert network.bias_resistance == pytest.approx(model.passives.resistance(gain.bias_resistor))
    assert network.bottom_plate > 0


def test_model_follows_the_output_resistance_across_the_band(extractions):
    # The cascode's output resistance falls about a hundredfold over the band; the model must follow it
    extraction = extractions["tt"]
    model = extraction.per_width()
    item = next(item for item in extraction.measurements if (item.geometry.width, item.geometry.finger) == (60.0, 5.0))
    frequency = item.frequency[[0, -1]]
    measured = cellfit.deembed(frequency, cellfit.s_to_y(item.s[[0, -1]]), extraction.network())
    rebuilt = model.at(60.0, 5.0).admittance(2 * numpy.pi * frequency)
    for index, point in enumerate(frequency):
        print(f"W 60 F 5 at {point / 1e9:g} GHz: Rds {1 / measured[index, 1, 1].real:.0f} ohm by ngspice, "
              f"{1 / rebuilt[index, 1, 1].real:.0f} ohm by the model")
        assert 1 / rebuilt[index, 1, 1].real == pytest.approx(1 / measured[index, 1, 1].real, rel=0.05)


@pytest.mark.parametrize("corner", [corner.name for corner in corners.read_corners()])
@pytest.mark.parametrize("figure", fitcheck.FIGURES)
def test_scalable_fit(judgements, corner, figure):
    bounds = fitcheck.read_bounds()
    found = judgements[corner]
    print(fitcheck.table(corner, found, bounds))
    worst = fitcheck.worst_of(found, figure)
    unit = {"S": "dB", "K": "%", "MAG": "dB"}[figure]
    assert worst.figure(figure).value <= bounds.of(figure), \
        f"{corner} {figure}: {worst.figure(figure).text(unit)} at {worst.label}"
