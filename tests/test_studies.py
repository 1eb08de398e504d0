# Study tests

import dataclasses
import json
from pathlib import Path

import pytest

from wittaper import description, reader, search, studies

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def two_cells():
    design = reader.read_amplifier(ROOT / "designs" / "start.toml")
    return dataclasses.replace(design, cells=design.cells[:2])


def test_area_estimate_against_the_drawn_block():
    import klayout.db as db

    # make views draws the block before the tests run
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "dist_amp.gds"))
    box = layout.cell("dist_amp").dbbox()
    drawn = box.width() * box.height() * 1e-6
    design = reader.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    estimate = search.drawn_wiring(design, {}).area_mm2
    print(f"area: estimate {estimate:.4f} mm2 against {drawn:.4f} mm2 drawn")
    assert estimate == pytest.approx(drawn, rel=0.02, abs=0)


# Ripple and group delay

def test_long_bias_resistors_scale_only_the_bias_resistors(two_cells):
    long = studies.with_long_bias_resistors(two_cells)
    for before, after in zip(two_cells.cells, long.cells):
        ratio = after.gain.bias_resistor.resistance / before.gain.bias_resistor.resistance
        print(f"study: {before.gain.name} bias resistor {before.gain.bias_resistor.resistance / 1e3:.2f} kohm to "
              f"{after.gain.bias_resistor.resistance / 1e3:.2f} kohm, {ratio:.2f} times")
        assert 18 < ratio <= studies.BIAS_SCALE
        assert dataclasses.replace(after.gain, bias_resistor=before.gain.bias_resistor) == before.gain
        assert dataclasses.replace(after, gain=before.gain) == before


def test_a_bias_resistor_past_the_kit_size_fails(two_cells):
    longest = max(cell.gain.bias_resistor.length for cell in two_cells.cells)
    with pytest.raises(description.DescriptionError, match="bias_resistor.length") as caught:
        studies.with_long_bias_resistors(two_cells, scale=1001 / longest)
    print(f"refused: {caught.value}")


def test_ideal_supply_bench_shorts_only_the_vdd_bond_wire(tmp_path):
    path = studies.ideal_supply_bench(tmp_path)
    before = studies.spbench.BENCH.read_text().splitlines()
    after = path.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    print(f"study: {changed}")
    assert len(before) == len(after) and changed == [("Lbondvdd supply vddwire 1n", "Lbondvdd supply vddwire 1f")]


@pytest.mark.parametrize("edit", ["Lbondvdd supply vddwire 2n", ""])
def test_a_bench_without_the_vdd_bond_wire_fails(tmp_path, edit):
    bench = tmp_path / "sp.sp"
    bench.write_text(studies.spbench.BENCH.read_text().replace("Lbondvdd supply vddwire 1n", edit))
    with pytest.raises(studies.StudyError, match="no VDD bond wire") as caught:
        studies.ideal_supply_bench(tmp_path / "out", bench)
    print(f"refused: {caught.value}")


# Common ground inductance

LEAST = 1.001


def table(rows, order=("tt", "slow_hot", "fast_cold")):
    """Steps {pH: {corner: mu_min}} from rows of (pH, tt, slow_hot, fast_cold), corners in the given order."""
    names = ("tt", "slow_hot", "fast_cold")
    return {row[0]: {name: dict(zip(names, row[1:]))[name] for name in order} for row in rows}


MONOTONE = [(0, 1.68, 1.70, 1.66), (10, 1.40, 1.50, 1.30), (20, 1.10, 1.30, 1.002), (30, 0.90, 1.20, 0.80),
            (40, 0.70, 1.10, 0.50)]


@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "tt")])
def test_largest_passing_on_a_monotone_table(order):
    found = studies.largest_passing(table(MONOTONE, order), LEAST)
    print(f"ground: {found}")
    assert found == studies.GroundFigure(20, "fast_cold", 30)


@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "tt")])
def test_a_step_that_holds_again_above_a_failure_does_not_count(order):
    rows = [(0, 1.6, 1.7, 1.6), (10, 1.2, 1.5, 1.3), (20, 0.95, 1.4, 1.1), (30, 1.05, 1.3, 1.02), (40, 1.2, 1.2, 1.1)]
    found = studies.largest_passing(table(rows, order), LEAST)
    print(f"ground: {found}")
    assert found == studies.GroundFigure(10, "tt", 20)


@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "tt")])
@pytest.mark.parametrize("worse, bound", [((0.99, 0.97), "fast_cold"), ((0.97, 0.99), "tt")])
def test_the_bound_is_the_least_corner_at_the_first_failure(order, worse, bound):
    rows = [(0, 1.6, 1.7, 1.6), (10, worse[0], 1.5, worse[1])]
    assert studies.largest_passing(table(rows, order), LEAST) == studies.GroundFigure(0, bound, 10)


@pytest.mark.parametrize("mu, holds", [(1.001, True), (1.0009, False)])
def test_largest_passing_just_at_and_past_the_limit(mu, holds):
    found = studies.largest_passing(table([(0, 1.6, 1.7, 1.6), (10, 1.5, 1.5, mu)]), LEAST)
    assert (found.largest_ph == 10) is holds


@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "tt")])
def test_a_sweep_that_never_fails_is_bounded_by_its_least_corner_at_the_top(order):
    rows = [(0, 1.6, 1.7, 1.65), (250, 1.5, 1.4, 1.45), (500, 1.3, 1.35, 1.2)]
    assert studies.largest_passing(table(rows, order), LEAST) == studies.GroundFigure(500, "fast_cold")


def test_steps_in_any_order_give_the_same_figure():
    steps = table(MONOTONE)
    shuffled = dict(reversed(list(steps.items())))
    assert studies.largest_passing(shuffled, LEAST) == studies.largest_passing(steps, LEAST)


@pytest.mark.parametrize("steps, message", [
    ({}, "holds no step"),
    ({10: {"tt": 1.5}}, "starts at 10 pH, not at 0"),
    ({0: {"tt": 0.9, "fast_cold": 1.2}}, "mu_min is 0.9 at tt with no ground inductance"),
    ({0: {}}, "holds no corner at 0 pH"),
])
def test_a_table_without_a_figure_fails(steps, message):
    with pytest.raises(studies.StudyError, match=message):
        studies.largest_passing(steps, LEAST)


@pytest.mark.parametrize("step, top, message", [(0, 500, "give a step above 0"), (10, 5, "give a step above 0"),
                                                (30, 500, "not a whole number of 30 pH steps")])
def test_a_bad_grid_fails(step, top, message):
    with pytest.raises(studies.StudyError, match=message):
        studies.ground_grid(step, top)


def test_a_missing_netlist_fails_and_leaves_no_result(tmp_path):
    out = tmp_path / "ground.json"
    out.write_text("{}\n")
    with pytest.raises(studies.StudyError, match="missing.spice: no such file; the ground sweep runs on the "
                                                 "extracted amplifier") as caught:
        studies.ground_study(tmp_path / "missing.spice", out, tmp_path / "runs")
    print(f"ground: {caught.value}")
    assert not out.exists()


def test_a_failed_run_fails_and_leaves_no_result(tmp_path):
    netlist = tmp_path / "dist_amp.spice"
    netlist.write_text("* no amplifier here\n")
    out = tmp_path / "ground.json"
    with pytest.raises(studies.StudyError, match="ground: tt at 0 pH: .*defines no subcircuit dist_amp") as caught:
        studies.ground_study(netlist, out, tmp_path / "runs")
    print(f"ground: {caught.value}")
    assert not out.exists()


def test_the_command_fails_with_a_message_on_a_missing_netlist(tmp_path, capsys):
    from wittaper import cli

    code = cli.main(["ground", "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path / "g.json")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and error.startswith("wittaper ground: ") and "missing.spice: no such file" in error


def test_short_sweep_against_a_run_with_the_parameter_set_in_the_deck(tmp_path):
    # Sweep 0 and 200 pH, halved to 100 pH where 200 pH fails, on the extracted amplifier that make pex writes. The
    # deck beside it sets lvss as signoff does for a row's at, with a .param line after the title and
    # another at the end, and leaves the bench's own default line in place.
    extracted = ROOT / "build" / "pex" / "dist_amp.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted}: no such file; run make pex first")
    out = tmp_path / "ground.json"
    figure = studies.ground_study(extracted, out, tmp_path / "sweep", step_ph=200, top_ph=200, resolution_ph=100)
    data = json.loads(out.read_text())
    inductances = [step["inductance_ph"] for step in data["steps"]]
    print(f"ground: steps {inductances} pH, figure {figure}")
    assert inductances[:2] == [0, 200] or inductances == [0, 100, 200]
    table = {step["inductance_ph"]: step["mu_min"] for step in data["steps"]}
    assert figure == studies.largest_passing(table, LEAST)

    # Run fast_cold at 200 pH directly
    lines = studies.spbench.BENCH.read_text().splitlines()
    bench = tmp_path / "direct.sp"
    bench.write_text("\n".join([lines[0], ".param lvss=200p", *lines[1:], ".param lvss=200p"]) + "\n")
    at = next(corner for corner in studies.corners.read_corners() if corner.name == "fast_cold")
    direct = studies.spbench.run(extracted.read_text(), at, tmp_path / "direct", bench=bench).figures["mu_min"]
    swept = table[200]["fast_cold"]
    print(f"ground: fast_cold at 200 pH: mu_min {swept:.6f} swept, {direct:.6f} with the parameter in the deck")
    assert swept == pytest.approx(direct, rel=1e-9, abs=0)


# Post-layout bench rows

VALUES = Path(__file__).parent / "cases" / "studies" / "values.csv"


def limit_rows():
    return {row.name: row for row in search.read_rows(ROOT / "signoff" / "dist_amp.limits.toml")}


def test_signoffs_values_read_for_the_rows_asked():
    found = studies.read_values(VALUES, ["gain", "stability"], ["tt", "slow_hot"])
    print(f"values: {found}")
    assert found == {("gain", "tt"): 8.16539, ("gain", "slow_hot"): 5.56528, ("stability", "tt"): 1.60509,
                     ("stability", "slow_hot"): 1.63223}


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "cannot be read"),
    (lambda text: text.replace("row,where,value", "row;where;value"), "not signoff's values"),
    (lambda text: text.replace("gain,tt,8.16539", "gain,tt,8.1.6"), "line 2: '8.1.6' is not a number"),
    (lambda text: text.replace("stability,tt,1.60509,,layout", "stability"), "line 5 has 1 fields"),
    (lambda text: text.replace("gain,slow_hot,5.56528,dB,layout\n", ""), "no figure of gain at slow_hot"),
])
def test_missing_or_garbled_values_fail(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    text = edit(VALUES.read_text())
    if text is not None:
        path.write_text(text)
    with pytest.raises(studies.StudyError, match=message) as caught:
        studies.read_values(path, ["gain", "stability"], ["tt", "slow_hot"])
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("name, value, held", [("gain", 6.001, True), ("gain", 5.999, False),
                                               ("dc_power", 29.999, True), ("dc_power", 30.001, False)])
def test_a_bench_row_just_past_its_limit_is_missed(name, value, held):
    figure = search.FIGURES[name]
    found = studies.bench_rows({"tt": {figure: 7.0}}, {"tt": {figure: value}}, [limit_rows()[name]])
    print(f"bench row: {name} {value} held {found[0].held}, {found[0].difference:+.3f} from the extracted netlist")
    assert [item.held for item in found] == [held]
    assert found[0].difference == pytest.approx(value - 7.0)


def test_signoffs_figure_stands_in_for_the_extracted_run():
    found = studies.bench_rows({"tt": {"s21_db": 7.0}}, {"tt": {"s21_db": 8.0}}, [limit_rows()["gain"]],
                               {("gain", "tt"): 8.5})
    assert (found[0].signoff, found[0].bench, found[0].difference) == (8.5, 8.0, -0.5)


@pytest.mark.parametrize("plain, wired", [(5.0, 5.3), (5.3, 5.0)])
def test_the_agreement_keeps_the_sign_of_the_difference(plain, wired):
    figures = {name: 0.0 for name in studies.AGREEMENT}
    found = studies.agreement({"tt": {**figures, "s21_db": plain}}, {"tt": {**figures, "s21_db": wired}})
    row = next(item for item in found if item[0] == "s21_db")
    print(f"agreement: {row}")
    assert row[4] == pytest.approx(wired - plain) and row[5] == 0.2


def test_a_joints_report_without_taps_fails(tmp_path):
    taps = studies.read_taps(ROOT / "netlists" / "dist_amp.joints.toml")
    count = len(reader.read_amplifier(ROOT / "designs" / "dist_amp.toml").cells)
    assert len(taps) == count and taps[0] == {"gate": 224.875, "drain": 236.49}
    path = tmp_path / "joints.toml"
    path.write_text("[[cell]]\nindex = 1\ngate_tap = 159.575\n")
    with pytest.raises(studies.StudyError, match="not a joints report with each cell's taps"):
        studies.read_taps(path)
    with pytest.raises(studies.StudyError, match="not a joints report"):
        studies.read_taps(tmp_path / "missing.toml")
