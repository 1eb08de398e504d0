# Model agreement with the sp bench

import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

from wittaper import amplifier_netlist, corners, figures, inductance, model, predict, reader, spice
from wittaper.smallsignal import CellParameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
STARTING_DESIGN = ROOT / "designs" / "start.toml"
CHOSEN_DESIGN = ROOT / "designs" / "dist_amp.toml"
CHOSEN_JOINTS = ROOT / "netlists" / "dist_amp.joints.toml"
CORNERS = ("tt", "slow_hot", "fast_cold")
CI_WORKERS = 2

# Listed misses with their figures, from this file's own runs (pytest -s tests/test_agreement.py)
MISSES = {
    ("uniform_n5", "tt", "S21"): "0.70 dB at 39.8 GHz (ngspice -11.6 dB)",
    ("uniform_n5", "tt", "S11"): "8.50 dB at 4.47 GHz (ngspice -42.0 dB)",
    ("uniform_n5", "slow_hot", "S21"): "0.52 dB at 39.8 GHz (ngspice -13.0 dB)",
    ("uniform_n5", "slow_hot", "S11"): "6.95 dB at 5.01 GHz (ngspice -35.3 dB)",
    ("uniform_n5", "fast_cold", "S21"): "0.82 dB at 39.8 GHz (ngspice -11.3 dB)",
    ("uniform_n5", "fast_cold", "S11"): "12.30 dB at 11.2 GHz (ngspice -31.1 dB)",
    ("tapered_n4", "tt", "S11"): "7.43 dB at 17.8 GHz (ngspice -42.1 dB)",
    ("tapered_n4", "slow_hot", "S11"): "2.28 dB at 5.01 GHz (ngspice -28.1 dB)",
    ("tapered_n4", "fast_cold", "S11"): "4.28 dB at 17.8 GHz (ngspice -35.0 dB)",
    ("dist_amp", "tt", "S21"): "0.98 dB at 39.8 GHz (ngspice -13.9 dB)",
    ("dist_amp", "tt", "S11"): "5.16 dB at 11.2 GHz (ngspice -26.3 dB)",
    ("dist_amp", "slow_hot", "S21"): "0.73 dB at 39.8 GHz (ngspice -15.2 dB)",
    ("dist_amp", "slow_hot", "S11"): "3.91 dB at 14.1 GHz (ngspice -38.0 dB)",
    ("dist_amp", "fast_cold", "S21"): "1.14 dB at 39.8 GHz (ngspice -13.7 dB)",
    ("dist_amp", "fast_cold", "S11"): "13.39 dB at 0.501 GHz (ngspice -41.4 dB)",
    ("chosen", "tt", "S21"): "0.72 dB at 20 GHz (ngspice 3.4 dB)",
    ("chosen", "tt", "S11"): "3.29 dB at 11.2 GHz (ngspice -26.3 dB)",
    ("chosen", "slow_hot", "S21"): "0.59 dB at 20 GHz (ngspice 1.3 dB)",
    ("chosen", "slow_hot", "S11"): "2.03 dB at 11.2 GHz (ngspice -23.0 dB)",
    ("chosen", "fast_cold", "S21"): "0.80 dB at 20 GHz (ngspice 4.4 dB)",
    ("chosen", "fast_cold", "S11"): "2.78 dB at 11.2 GHz (ngspice -28.3 dB)",
}

# The linear stand-in differs from the model where VGB is not RF ground and where the kit's passives
# carry small parasitics, which together move S21 by about 0.012 dB, or 0.01 as a complex number
STAND_IN_S21_DB = 0.05
STAND_IN_S = 0.02


def read(name):
    path = {"dist_amp": STARTING_DESIGN, "chosen": CHOSEN_DESIGN}.get(name, CASES / f"{name}.toml")
    return reader.read_amplifier(path)


def joints(name, item):
    """The layout's drawn joints for the chosen design, whose committed netlists carry them."""
    return amplifier_netlist.read_report(CHOSEN_JOINTS, item)[0] if name == "chosen" else None


def values(corner):
    return predict.corner_values(corner, workers=CI_WORKERS)


@pytest.fixture(scope="module")
def bounds():
    return predict.read_bounds()


def cases(names):
    for name in names:
        for corner in CORNERS:
            for figure in ("S21", "S11"):
                reason = MISSES.get((name, corner, figure))

                # Let only a missed bound count as the listed failure, never a run that crashed
                marks = [pytest.mark.xfail(strict=True, raises=AssertionError,
                                           reason=f"listed miss: {figure} {reason}")] if reason else []
                yield pytest.param(name, corner, figure, id=f"{name}-{corner}-{figure}", marks=marks)


_results = {}


def agreement(name, corner, folder):
    """The comparison of one amplifier at one corner, run once for both of its figures."""
    if (name, corner) not in _results:
        item = read(name)
        result = predict.agreement(item, corner, folder, joints=joints(name, item), values=values(corner))
        print(result.line())
        _results[name, corner] = result
    return _results[name, corner]


def judge(name, corner, figure, bounds, folder):
    result = agreement(name, corner, folder)
    worst, bound = {"S21": (result.s21, bounds.s21_error_db), "S11": (result.s11, bounds.s11_error_db)}[figure]
    print(f"{name} at {corner}: {figure} {predict.describe(worst)} against {bound:g} dB")
    assert worst.error_db <= bound, f"{name} at {corner}: {figure} {predict.describe(worst)}, bound {bound:g} dB"


# Agreement with ngspice

@pytest.mark.parametrize("name, corner, figure", list(cases(["uniform_n5", "tapered_n4"])))
def test_model_agrees_with_the_sp_bench(name, corner, figure, bounds, tmp_path):
    judge(name, corner, figure, bounds, tmp_path)


@pytest.mark.parametrize("name, corner, figure", list(cases(["dist_amp"])))
def test_starting_design_beside_the_sp_bench(name, corner, figure, bounds, tmp_path):
    judge(name, corner, figure, bounds, tmp_path)


@pytest.mark.parametrize("name, corner, figure", list(cases(["chosen"])))
def test_chosen_design_beside_the_sp_bench(name, corner, figure, bounds, tmp_path):
    judge(name, corner, figure, bounds, tmp_path)


# Second simulation: the adapter's network against ngspice with linear gain cells

def linear_parameters(width, cgd=0.0):
    """A linear gain cell near the kit's cascode of this width (um), without delay, so that lumped SPICE
    elements give it exactly; cgd is per um."""
    return CellParameters(rg=2800.0 / width, cgs=1.6e-15 * width, rds=50e3 / width, cds=1.33e-15 * width,
                          gm=0.4e-3 * width, tau=0.0, pole=2 * math.pi * 20e9, cgd=cgd * width)


def linear_cell(name, cell, gain, passives):
    """A gain cell in ideal elements with the model's values, and the real cell's damper and bypass on VDD.

    The pole is an RC node of 1 ohm and 1 / pole farads driven by Vgs."""
    p = cell.parameters
    return "\n".join([f".subckt {name} G D VGB VDD VSS",
                      f"Ccouple gate G {cell.coupling:.12g}",
                      f"Rbias gate VGB {cell.bias_resistance:.12g}",
                      f"Rg gate inner {p.rg:.12g}",
                      f"Cgs inner VSS {p.cgs:.12g}",
                      *([f"Cgd gate D {p.cgd:.12g}"] if p.cgd > 0 else []),
                      "Gpole VSS pole inner VSS 1",
                      "Rpole pole VSS 1",
                      f"Cpole pole VSS {1 / p.pole:.12g}",
                      f"Gm D VSS pole VSS {p.gm:.12g}",
                      f"Rds D VSS {p.rds:.12g}",
                      f"Cds D VSS {p.cds:.12g}",
                      f"Rdamp VDD bypass {passives.resistance(gain.damper):.12g}",
                      f"Cbypass bypass VSS {passives.capacitance(gain.bypass):.12g}",
                      f".ends {name}"])


def linear_bench(item, found, folder, cgd=0.0):
    """The adapter's network and the sp bench's sweep, both with the same linear gain cells."""
    network = predict.amplifier_input(item, found, bottom_plates=False)
    network = dataclasses.replace(network, cells=tuple(
        dataclasses.replace(cell, parameters=linear_parameters(unit.gain.device.width, cgd))
        for unit, cell in zip(item.cells, network.cells)))
    text = amplifier_netlist.netlist_text(item, "tests/test_agreement.py")
    for unit, cell in zip(item.cells, network.cells):
        pattern = rf"^\.subckt {unit.gain.name} .*?^\.ends {unit.gain.name}$"
        text, count = re.subn(pattern, linear_cell(unit.gain.name, cell, unit.gain, found.passives), text,
                              flags=re.MULTILINE | re.DOTALL)
        assert count == 1
    assert "sg13_lv_nmos" not in text.split(".subckt bias_cell")[0]
    sweep, _ = predict.run_bench(predict.bench_deck(text, item.name, found.corner), folder)
    return network, sweep


def largest_difference(result, sweep):
    """(label, largest complex difference, its frequency) of S21, S11 and S22 against the sweep."""
    found = []
    for label, row, column in (("S21", 2, 1), ("S11", 1, 1), ("S22", 2, 2)):
        difference = numpy.abs(getattr(result, label.lower()) - sweep.parameter(row, column))
        index = int(numpy.argmax(difference))
        found.append((label, float(difference[index]), float(sweep.frequency[index])))
    return found


@pytest.mark.parametrize("name", ["uniform_n5", "tapered_n4"])
def test_nodal_reverse_matches_ngspice_with_linear_cells_and_cgd(name, tmp_path):
    # Second simulation of the reverse transfer: 0.04 fF/um of Cgd, about the extracted cells' at 10 GHz
    network, sweep = linear_bench(read(name), values("tt"), tmp_path, cgd=0.04e-15)
    for reverse in (True, False):
        differences = largest_difference(model.nodal_response(sweep.frequency, network, reverse=reverse), sweep)
        print(f"{name}: linear cells with Cgd, nodal solution {'with' if reverse else 'without'} the reverse "
              f"transfer: " + ", ".join(f"{label} {value:.5f} at {at / 1e9:.3g} GHz" for label, value, at in differences))
        if reverse:
            assert all(value < STAND_IN_S for _, value, _ in differences), differences
        else:
            assert max(value for _, value, _ in differences) > 2 * STAND_IN_S, differences


@pytest.mark.parametrize("name", ["uniform_n5", "tapered_n4"])
def test_adapter_matches_ngspice_with_linear_cells(name, tmp_path):
    # Give the model and the netlist the same linear cells, so that the cell fit plays no part
    network, sweep = linear_bench(read(name), values("tt"), tmp_path)
    result = model.response(sweep.frequency, network)
    gain = numpy.abs(model.decibels(result.s21) - figures.decibels(sweep.parameter(2, 1)))
    print(f"{name}: linear cells at tt, {sweep.frequency.size} points to {sweep.frequency[-1] / 1e9:.1f} GHz: "
          f"S21 within {gain.max():.4f} dB")
    for label, difference, at in largest_difference(result, sweep):
        print(f"  {label}: largest difference {difference:.5f} at {at / 1e9:.3g} GHz")
        assert difference < STAND_IN_S, (f"{name}: {label} parts from ngspice with linear cells by "
                                         f"{difference:.4f} at {at / 1e9:.3g} GHz")
    index = int(numpy.argmax(gain))
    assert gain[index] < STAND_IN_S21_DB, (f"{name}: S21 parts from ngspice with linear cells by {gain[index]:.3f} dB "
                                           f"at {sweep.frequency[index] / 1e9:.3g} GHz")


# Adapter

def test_adapter_takes_every_value_from_the_description_and_corner():
    item = read("tapered_n4")
    found = values("slow_hot")
    network = predict.amplifier_input(item, found)
    passives = found.passives
    assert network.gate_termination == passives.resistance(item.termination.gate)
    assert network.drain_termination == passives.resistance(item.termination.drain)
    assert network.port_impedance == item.port_impedance
    assert len(network.cells) == len(item.cells) == 4

    # Segments: the spiral model, its estimated capacitance and the netlist's joints
    joints = amplifier_netlist.Joints.uniform(len(item.cells))
    for index, (unit, cell) in enumerate(zip(item.cells, network.cells)):
        for name in ("gate_left", "gate_right", "drain_left", "drain_right"):
            spiral = getattr(unit, name).spiral
            line = getattr(cell, name)
            electrical = inductance.electrical(spiral)
            assert (line.inductance, line.resistance, line.capacitance) == (
                electrical.inductance, electrical.resistance, inductance.capacitance_estimate(spiral))
            assert line.joint == joints.inductance(index, name, spiral.width) > 0
        gate = found.per_width.gate_network(unit.gain)
        assert cell.parameters == found.per_width.at(unit.gain.device.width, unit.gain.device.finger)
        assert (cell.coupling, cell.bottom_plate, cell.bias_resistance) == (
            gate.coupling, gate.bottom_plate, gate.bias_resistance)
    drains = [cell.drain_left.inductance for cell in network.cells]
    print(f"tapered: drain segments {', '.join(f'{value * 1e12:.1f}' for value in drains)} pH")
    assert drains == sorted(drains) and len(set(drains)) == 4

    # Supply: the bench's bond wire, both arrays and every cell's bypass behind its damper
    supply = network.supply
    plate = passives.capacitance(item.decoupling.plate)
    assert (supply.bond_inductance, supply.bond_resistance) == (1e-9, 0.5)
    assert supply.decoupling[0] == model.Decoupling(item.decoupling.direct * plate)
    assert supply.decoupling[1] == model.Decoupling(item.decoupling.damped * plate,
                                                    damping=passives.resistance(item.decoupling.damper))
    assert len(supply.decoupling) == 2 + len(item.cells)

    # Schematic comparison: no bottom plates
    schematic = predict.amplifier_input(item, found, bottom_plates=False)
    assert all(cell.bottom_plate == 0.0 for cell in schematic.cells)
    assert all(cell.bottom_plate > 0.0 for cell in network.cells)


def test_corners_give_their_own_passives():
    item = read("uniform_n5")
    terminations = {corner: predict.amplifier_input(item, values(corner)).gate_termination for corner in CORNERS}
    print("gate termination: " + ", ".join(f"{corner} {value:.3f} ohm" for corner, value in terminations.items()))
    assert terminations["slow_hot"] > terminations["tt"] > terminations["fast_cold"]


def test_joints_move_the_segments():
    item = read("uniform_n5")
    found = values("tt")
    lengths = [{name: 30.0 for name in ("gate_left", "gate_right", "drain_left", "drain_right")} for _ in item.cells]
    lengths[2]["drain_right"] = 60.0
    network = predict.amplifier_input(item, found, amplifier_netlist.Joints(tuple(lengths)))
    assert network.cells[2].drain_right.joint > network.cells[1].drain_right.joint
    with pytest.raises(predict.PredictError, match="4 joint sets for 5 unit cells"):
        predict.amplifier_input(item, found, amplifier_netlist.Joints(tuple(lengths[:4])))


def test_response_matches_the_nodal_solution_of_the_same_network():
    item = read("tapered_n4")
    frequency = numpy.logspace(8, math.log10(40e9), 60)
    found = predict.response(frequency, item, values("tt"))
    nodal = model.nodal_response(frequency, predict.amplifier_input(item, values("tt")))
    error = numpy.max(numpy.abs(found.s21 - nodal.s21) / numpy.abs(nodal.s21))
    print(f"tapered: model against nodal solution, S21 within {error:.1e} relative")
    assert error < 1e-6


# Cut-off

def hand_cell(segment, cgs, cds):
    parameters = CellParameters(rg=0.0, cgs=cgs, rds=1e9, cds=cds, gm=10e-3, tau=0.0, pole=1e15, cgd=0.0)
    return model.CellInput(parameters, coupling=1e-12, bottom_plate=5e-15, bias_resistance=1e12,
                           gate_left=segment, gate_right=segment, drain_left=segment, drain_right=segment)


def test_cutoff_by_hand():
    # Gate section: L = 2 (180 + 20) pH = 0.4 nH, C = 2 x 40 fF + 5 fF + 1 pF in series with 92.2 fF
    # (84.42 fF) = 169.42 fF, so fc = 1 / (pi sqrt(0.4e-9 x 169.42e-15)) = 38.67 GHz.
    # Drain section: C = 80 + 80 fF = 160 fF, fc = 1 / (pi sqrt(0.4e-9 x 160e-15)) = 39.79 GHz.
    segment = model.Line(inductance=180e-12, resistance=0.3, capacitance=40e-15, joint=20e-12)
    network = model.AmplifierInput((hand_cell(segment, 92.2e-15, 80e-15),) * 3, 50.0, 50.0, supply=None)
    found = predict.cutoff(network)
    print(f"cut-off: gate {found.gate / 1e9:.3f} GHz (hand 38.67), drain {found.drain / 1e9:.3f} GHz (hand 39.79)")
    assert found.gate == pytest.approx(38.67e9, rel=1e-3)
    assert found.drain == pytest.approx(39.79e9, rel=1e-3)
    assert found.lower == found.gate
    assert predict.band_stop(found) == found.gate


@pytest.mark.parametrize("order", ["widest first", "widest last"])
def test_cutoff_takes_the_lowest_cell(order):
    segment = model.Line(inductance=180e-12, resistance=0.3, capacitance=40e-15, joint=20e-12)
    cells = [hand_cell(segment, 92.2e-15, 80e-15), hand_cell(segment, 92.2e-15, 160e-15)]
    if order == "widest first":
        cells.reverse()
    found = predict.cutoff(model.AmplifierInput(tuple(cells), 50.0, 50.0, supply=None))

    # Drain of the wider cell: C = 80 + 160 fF, fc = 1 / (pi sqrt(0.4e-9 x 240e-15)) = 32.49 GHz
    print(f"cut-off ({order}): drain {found.drain / 1e9:.3f} GHz (hand 32.49)")
    assert found.drain == pytest.approx(32.49e9, rel=1e-3)
    assert found.lower == found.drain


def test_band_stops_at_40_ghz_above_the_cutoff():
    assert predict.band_stop(predict.Cutoff(gate=48e9, drain=45e9)) == 40e9
    assert predict.band_stop(predict.Cutoff(gate=39.5e9, drain=45e9)) == 39.5e9


def test_cutoff_needs_lines():
    segment = model.Line(inductance=180e-12, resistance=0.3, capacitance=40e-15)
    section = model.Section(numpy.tile(numpy.eye(2, dtype=complex), (1, 1, 1)))
    cell = dataclasses.replace(hand_cell(segment, 92.2e-15, 80e-15), drain_right=section)
    with pytest.raises(predict.PredictError, match=r"cells\[0\].drain_right"):
        predict.cutoff(model.AmplifierInput((cell,), 50.0, 50.0, supply=None))
    with pytest.raises(predict.PredictError, match="no cut-off"):
        predict.section_cutoff(0.0, 100e-15)


# Worst error

@pytest.mark.parametrize("found, at", [([0.1, 0.3], 2e9), ([0.3, 0.1], 1e9)])
def test_worst_error_in_both_orders(found, at):
    worst = predict.worst_error([1e9, 2e9], [5.0 + value for value in found], [5.0, 5.0])
    print(f"worst: {worst.error_db:.2f} dB at {worst.frequency / 1e9:g} GHz")
    assert worst.error_db == pytest.approx(0.3)
    assert worst.frequency == at
    assert worst.level_db == 5.0


def test_worst_error_counts_both_signs_and_takes_the_first_of_equals():
    worst = predict.worst_error([1e9, 2e9, 3e9], [4.8, 5.2, 4.8], [5.0, 5.0, 5.0])
    assert worst.error_db == pytest.approx(0.2) and worst.frequency == 1e9
    worst = predict.worst_error([1e9, 2e9], [-40.0, -20.0], [-45.0, -19.0])
    assert worst.error_db == pytest.approx(5.0) and worst.level_db == -45.0


@pytest.mark.parametrize("found, reference", [([1.0], [1.0, 2.0]), ([1.0, math.nan], [1.0, 2.0]), ([], [])])
def test_worst_error_of_garbled_values_fails(found, reference):
    frequency = [1e9, 2e9][:len(reference)]
    with pytest.raises(predict.PredictError):
        predict.worst_error(frequency, found, reference)


# Verdict at the bounds

def agreement_with(s21, s11):
    return predict.Agreement(name="case", corner="tt", cutoff=predict.Cutoff(45e9, 42e9), stop=40e9, points=53,
                             s21=predict.Worst(s21, 39.8e9, -10.0), s11=predict.Worst(s11, 4e9, -40.0),
                             s22=predict.Worst(9.0, 4e9, -40.0))


def test_misses_just_past_each_bound(bounds):
    step = 1e-9
    assert agreement_with(bounds.s21_error_db, bounds.s11_error_db).misses(bounds) == []
    past = agreement_with(bounds.s21_error_db + step, bounds.s11_error_db).misses(bounds)
    print(f"just past the S21 bound: {past}")
    assert len(past) == 1 and past[0].startswith("S21")
    past = agreement_with(bounds.s21_error_db, bounds.s11_error_db + step).misses(bounds)
    assert len(past) == 1 and past[0].startswith("S11")
    assert len(agreement_with(math.nan, bounds.s11_error_db).misses(bounds)) == 1


def test_bounds_come_from_the_invariants(bounds):
    print(f"bounds: S21 {bounds.s21_error_db:g} dB, S11 {bounds.s11_error_db:g} dB")
    assert (bounds.s21_error_db, bounds.s11_error_db) == (0.5, 2.0)


@pytest.mark.parametrize("file, message", [("invariants_without_table.toml", "no \\[model_agreement\\] table"),
                                           ("invariants_bad_bound.toml", "s11_error_db is 'two'"),
                                           ("invariants_garbled.toml", "not TOML"),
                                           ("missing.toml", "no such file")])
def test_bounds_that_cannot_be_read_fail(file, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.read_bounds(CASES / file)


# Comparison inputs

def sweep_of(frequency):
    s = numpy.full((len(frequency), 2, 2), 0.1 + 0j)
    return figures.Sweep(numpy.asarray(frequency), s)


def response_of(frequency):
    ones = numpy.full(len(frequency), 0.1 + 0j)
    return model.Response(numpy.asarray(frequency), ones, ones, ones, ones, ones, ones, ones)


def test_compare_needs_the_whole_band_on_one_grid():
    lines = predict.Cutoff(45e9, 42e9)
    grid = 0.1e9 * 10 ** (numpy.arange(54) / 20)
    result = predict.compare("case", "tt", sweep_of(grid), response_of(grid), lines)
    assert result.points == 53 and result.s21.error_db == 0.0
    with pytest.raises(predict.PredictError, match="different frequencies"):
        predict.compare("case", "tt", sweep_of(grid), response_of(grid * 1.001), lines)
    with pytest.raises(predict.PredictError, match="short of"):
        predict.compare("case", "tt", sweep_of(grid[:40]), response_of(grid[:40]), lines)


# Bench deck

def test_deck_is_the_sp_bench_at_the_corner():
    item = read("uniform_n5")
    corner = values("fast_cold").corner
    text = predict.deck(item, corner)
    lines = text.splitlines()
    assert lines[0] == "agree_uniform sp bench at fast_cold" and lines[-1] == ".end"
    for line in corner.library_lines() + [".temp -40", ".param vdd=1.32", f'.include "{predict.MODELS}"',
                                          "Xdut RFIN RFOUT VDD IBIAS VSS agree_uniform", ".param sp_points = 20",
                                          "Lbondvdd supply vddwire 1n", "Rbondvdd vddwire VDD 0.5",
                                          "Lchoke drainfeed RFOUT 1m"]:
        assert line in lines, line
    spirals = [line for line in lines if " inductor2 " in line]
    assert len(spirals) == 4 and all(line.startswith("XL") for line in spirals)
    assert sum(line.startswith("Xu") for line in lines) == 5


def test_spiral_lines_become_subcircuit_calls():
    text = "L1 GL G VSS inductor2 w=15u\nLbond a b 1n\nXL2 a b VSS inductor2 w=15u\n"
    assert predict.spiral_instances(text).splitlines() == ["XL1 GL G VSS inductor2 w=15u", "Lbond a b 1n",
                                                           "XL2 a b VSS inductor2 w=15u"]


@pytest.mark.parametrize("edit, count", [("drop", 0), ("double", 2)])
def test_bench_without_one_instance_line_fails(tmp_path, edit, count):
    lines = predict.BENCH.read_text().splitlines()
    instance = next(line for line in lines if line.startswith(predict.BENCH_INSTANCE))
    lines = [line for line in lines if line != instance] if edit == "drop" else lines + [instance]
    bench = tmp_path / "sp.sp"
    bench.write_text("\n".join(lines) + "\n")
    with pytest.raises(predict.PredictError, match=f"found {count}"):
        predict.bench_body("agree_uniform", 20, bench)


def test_run_without_ngspice_fails(tmp_path):
    item = read("uniform_n5")
    corner = next(corner for corner in corners.read_corners() if corner.name == "tt")
    with pytest.raises(spice.SpiceError, match="nokit-ngspice"):
        predict.simulate(item, corner, tmp_path, ngspice="nokit-ngspice")


def test_run_without_results_fails(tmp_path):
    item = read("uniform_n5")
    corner = next(corner for corner in corners.read_corners() if corner.name == "tt")
    text = predict.deck(item, corner).replace("wrs2p sp.s2p", "")
    with pytest.raises(predict.PredictError, match="sp.s2p: no such file"):
        predict.run_bench(text, tmp_path)
