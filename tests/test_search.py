# Search tests

import dataclasses
import math
import os
import sqlite3
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from wittaper import bias, corners, figures, perwidth, predict, reader, search, spbench, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "search"
REFERENCE_CASES = Path(__file__).parent / "cases" / "reference"

# The short study that runs to a design, on a seed that accepts one with the reference runs scored
SHORT = REFERENCE_CASES / "short.toml"
SPEC = ROOT / "designs" / "spec.toml"
LIMITS = ROOT / "signoff" / "dist_amp.limits.toml"


def rows():
    return search.read_rows(LIMITS)


def fast_cold():
    return next(item for item in corners.read_corners() if item.name == "fast_cold")


def corner(name):
    return next(item for item in corners.read_corners() if item.name == name)


def python(*arguments, **options):
    """Run a Python module or script of the project in its own process, as a user would."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          **options)


def edited(tmp_path, source, old, new, name="spec.toml"):
    """A copy of a case file with one line replaced, written beside the test."""
    text = Path(source).read_text()
    assert old in text, f"{source} has no line {old!r} to replace"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def finished_params(folder):
    """Values of the finished trials of a study file, in trial order."""
    with sqlite3.connect(folder / search.STUDY_FILE) as connection:
        found = connection.execute(
            "SELECT trials.number, trial_params.param_name, trial_params.param_value FROM trials "
            "JOIN trial_params ON trial_params.trial_id = trials.trial_id "
            "WHERE trials.state IN ('COMPLETE', 'PRUNED') ORDER BY trials.number, trial_params.param_name").fetchall()
    by_trial = {}
    for number, name, value in found:
        by_trial.setdefault(number, []).append((name, value))
    return [by_trial[number] for number in sorted(by_trial)]


def states(folder):
    with sqlite3.connect(folder / search.STUDY_FILE) as connection:
        return [state for (state,) in connection.execute("SELECT state FROM trials ORDER BY number")]


# Settings and rows

def test_settings_read_the_specification_limits():
    settings = search.read_settings(SPEC)
    names = [row.name for row in settings.rows]
    print(f"search: rows {names}")
    assert names == list(search.SCREEN_ROWS)
    gain = next(row for row in settings.rows if row.name == "gain")
    assert (gain.low, gain.high) == (6, None)


@pytest.mark.parametrize("text, message", [
    ("[study]\nseed = 1\n", r"no \[space\] table"),
    ("", r"no \[study\] table"),
    ("[study\n", "not TOML"),
])
def test_garbled_settings_fail(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(search.SearchError, match=message):
        search.read_settings(path)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(search.SearchError, match="missing.toml: no such file"):
        search.read_settings(tmp_path / "missing.toml")


@pytest.mark.parametrize("old, new, field", [
    ('design = "build', 'desing = "build', "desing"),
    ("trials = 20", "trails = 20", "study.trails"),
    ("gain = 0.5\nbandwidth = 0.0", "gain_db = 0.5\ngain = 0.5\nbandwidth = 0.0", "margin.gain_db"),
    ("[cost]\n", "[cost]\nnoise = 1.0\n", "cost.noise"),
    ('corner = "fast_cold"', 'corner = "fast_cold"\ncorners = "tt"', "screen.corners"),
])
def test_unknown_key_fails(tmp_path, old, new, field):
    path = edited(tmp_path, CASES / "short.toml", old, new)
    with pytest.raises(search.SearchError) as caught:
        search.read_settings(path)
    print(f"search: {caught.value}")
    assert str(caught.value).startswith(f"{path}: {field}: unknown key")


@pytest.mark.parametrize("old, new, field", [
    ('corner = "fast_cold"', 'corner = "fast_hot"', "screen.corner"),
    ("trials = 20", "trials = 0", "study.trials"),
    ("accept = 2", "accept = 0", "study.accept"),
    ("scale]\ngain = 0.5", "scale]\ngain = 0.0", "scale.gain"),
    ('limits = "signoff/dist_amp.limits.toml"', 'limits = "signoff/none.limits.toml"', "limits"),
    ('template = "designs/start.toml"', 'template = "designs/none.toml"', "template"),
])
def test_bad_setting_fails_when_read(tmp_path, old, new, field):
    path = edited(tmp_path, CASES / "short.toml", old, new)
    with pytest.raises((search.SearchError, corners.CornerError)) as caught:
        search.read_settings(path)
    print(f"search: {caught.value}")
    assert str(path) in str(caught.value) and field in str(caught.value)


def test_limits_without_a_binding_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "sp.s21_db"\nmin = 6\nunit = "dB"\n')
    with pytest.raises(search.SearchError, match="no binding row bandwidth"):
        search.read_rows(path)


@pytest.mark.parametrize("old, new, field", [
    ('min = 6\nunit = "dB"\nabout = "S21 at 5 GHz, 50 ohm ports"',
     'min = 6\nunit = "dBm"\nabout = "S21 at 5 GHz, 50 ohm ports"', "spec[0] (gain).unit"),
    ('min = 10\nunit = "GHz"', 'min = 10000\nunit = "MHz"', "spec[2] (bandwidth).unit"),
    ('max = 30\nunit = "mW"', 'max = 0.03\nunit = "W"', "spec[5] (dc_power).unit"),
    ('min = 1.001\n', 'min = 1.001\nunit = "dB"\n', "spec[6] (stability).unit"),
    ('max = 30\nunit = "mW"', 'unit = "mW"', "spec[5] (dc_power): no min or max"),
    ('figure = "sp.bw_ghz"', 'figure = "sp.bw_mhz"', "spec[2] (bandwidth).figure"),
])
def test_limits_in_another_unit_fail(tmp_path, old, new, field):
    path = edited(tmp_path, LIMITS, old, new, "dist_amp.limits.toml")
    with pytest.raises(search.SearchError) as caught:
        search.read_rows(path)
    print(f"search: {caught.value}")
    assert str(caught.value).startswith(f"{path}: {field}")


def test_limits_with_a_second_binding_row_fail(tmp_path):
    text = LIMITS.read_text()
    path = tmp_path / "dist_amp.limits.toml"
    path.write_text(text + '\n[[spec]]\nname = "gain"\nfigure = "sp.s21_db"\nmin = 5\nunit = "dB"\n')
    with pytest.raises(search.SearchError, match=r"\(gain\): a second binding row gain"):
        search.read_rows(path)


@pytest.mark.parametrize("workers", [0, -1])
def test_no_workers_fail_before_the_study(tmp_path, workers):
    with pytest.raises(search.SearchError, match="--workers"):
        search.run(CASES / "short.toml", workers=workers, out=tmp_path / "design.toml", folder=tmp_path / "size")
    assert not (tmp_path / "size").exists()


def test_design_in_a_missing_folder_fails_before_the_study(tmp_path):
    path = edited(tmp_path, CASES / "short.toml", 'design = "build/size/test_design.toml"',
                  'design = "build/no_such_folder/test_design.toml"')
    with pytest.raises(search.SearchError) as caught:
        search.run(path, folder=tmp_path / "size")
    print(f"search: {caught.value}")
    assert str(caught.value).startswith(f"{path}: design: ") and "no_such_folder is not a folder" in str(caught.value)
    assert not (tmp_path / "size").exists()
    with pytest.raises(search.SearchError, match="--out: .* is not a folder"):
        search.run(CASES / "short.toml", out=tmp_path / "missing" / "design.toml", folder=tmp_path / "size")
    with pytest.raises(search.SearchError, match="--out: .* is a folder"):
        search.run(CASES / "short.toml", out=tmp_path, folder=tmp_path / "size")


@pytest.mark.parametrize("row, value, inside", [
    (search.Row("gain", "sp.s21_db", low=6.0), 6.001, True),
    (search.Row("gain", "sp.s21_db", low=6.0), 5.999, False),
    (search.Row("dc_power", "sp.pdc_mw", high=30.0), 29.999, True),
    (search.Row("dc_power", "sp.pdc_mw", high=30.0), 30.001, False),
    (search.Row("gain", "sp.s21_db", low=6.0), math.nan, False),
])
def test_margin_just_inside_and_just_past(row, value, inside):
    assert (row.margin(value) >= 0) is inside


def test_refusals_name_each_missed_row():
    found = {"s21_db": 5.9, "bw_ghz": 12.0, "s11_max_db": -12.0, "s22_max_db": -9.9, "pdc_mw": 25.0,
             "mu_min": 1.5}
    missed = search.refusals(found, rows())
    print(f"search: {missed}")
    assert [item.split()[0] for item in missed] == ["gain", "output_match"]
    assert search.refusals({**found, "s21_db": 6.1, "s22_max_db": -10.1}, rows()) == []
    assert [item.split()[0] for item in search.refusals({**found, "mu_min": 0.99, "s21_db": 6.1,
                                                         "s22_max_db": -10.1}, rows())] == ["stability"]


# Power by hand

def test_power_by_hand():
    # Five cells of 60 um at 70 uA/um draw 21 mA, the bias cell 16 x 100 uA and the reference 100 uA,
    # so 22.7 mA at 1.32 V gives 29.964 mW
    class Flat:
        def density(self, corner, finger):
            return 70e-6

    amplifier = reader.read_amplifier(ROOT / "designs" / "start.toml")
    found = search.power(amplifier, fast_cold(), Flat())
    print(f"search: power {found:.3f} mW against 29.964 mW")
    assert found == pytest.approx(29.964, rel=1e-6, abs=0)

    # With 110 uA into IBIAS every current is 1.1 times as large: 32.960 mW
    high = search.power(amplifier, fast_cold(), Flat(), 1.1)
    print(f"search: power at 110 uA {high:.3f} mW against 32.960 mW")
    assert high == pytest.approx(32.9604, rel=1e-6, abs=0)


def test_cells_follow_the_reference_within_the_power_scaling(tmp_path):
    # One operating point of the bias cell driving the design's first gain cell at fast_cold, at 100 uA
    # and at 110 uA. The model scales every current by 1.1, which must stay within 2% of ngspice and on
    # the high side, so that the power row is not passed by the scaling.
    amplifier = reader.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    gain = amplifier.gain_cells()[0]
    currents = {}
    for current in (100.0, 110.0):
        feed = dataclasses.replace(amplifier.bias, reference_current_ua=current)
        text = spice.run(bias.deck(gain, feed, fast_cold()), tmp_path / f"{current:g}ua")
        currents[current] = spice.parse(text, bias.vectors(feed))[bias.device_vector(bias.CELL_SOURCE, "ids")]
    ratio = currents[110.0] / currents[100.0]
    error = 1.1 / ratio - 1
    print(f"search: {gain.name} at fast_cold draws {currents[100.0] * 1e3:.4f} mA at 100 uA and "
          f"{currents[110.0] * 1e3:.4f} mA at 110 uA, {ratio:.4f} times; the scaling by 1.1 is {error * 100:+.2f}% high")
    assert 0 <= error < 0.02


@pytest.mark.parametrize("found", [
    [(29.0, "tt"), (29.5, "fast_cold"), (30.2, "fast_cold at 110 uA")],
    [(30.2, "fast_cold at 110 uA"), (29.5, "fast_cold"), (29.0, "tt")],
])
def test_worst_power_includes_the_reference_run_in_either_order(found):
    row = search.Row("dc_power", "sp.pdc_mw", high=30.0)
    margin, value, where = search.worst(row, found)
    assert (value, where) == (30.2, "fast_cold at 110 uA") and margin == pytest.approx(-0.2)


@pytest.mark.parametrize("found", [
    [(6.6, "slow_hot"), (6.2, "slow_hot at 90 uA"), (9.9, "fast_cold")],
    [(9.9, "fast_cold"), (6.2, "slow_hot at 90 uA"), (6.6, "slow_hot")],
])
def test_worst_gain_includes_the_reference_run_in_either_order(found):
    row = search.Row("gain", "sp.s21_db", low=6.0)
    assert search.worst(row, found)[1:] == (6.2, "slow_hot at 90 uA")


def test_model_scores_both_reference_rows(tmp_path):
    settings = search.read_settings(SPEC)
    context = search.context_for(settings, tmp_path)
    amplifier = reader.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    result = search.evaluate(amplifier, settings, context)
    print(f"search: worst by the model: {result.figures}")
    assert result.figures["dc_power"][1] == "fast_cold at 110 uA"
    assert result.figures["gain"][1] == "slow_hot at 90 uA"
    nominal = search.power(amplifier, fast_cold(), context["densities"])
    assert result.figures["dc_power"][0] == pytest.approx(1.1 * nominal, rel=1e-9)


def test_model_gain_at_90_ua_against_ngspice(tmp_path):
    # The per-width parameters extracted with 90 uA into every bias cell against the sp bench at 90 uA,
    # on the schematic with the floorplan's joints and stubs. Only the step from 100 uA is compared,
    # because the model's offset from ngspice on this netlist, about 0.8 dB, is the same at both currents.
    amplifier = reader.read_amplifier(ROOT / "designs" / "dist_amp.toml")
    at = corner("slow_hot")
    wiring = search.drawn_wiring(amplifier, {})
    densities = search.Densities([at.name])
    nominal = search.model_figures(amplifier, predict.corner_values(at.name), at, densities, wiring)["gain"]
    low = search.model_figures(amplifier, search.reference_values(perwidth.find_corner(at.name), 90.0), at,
                               densities, wiring, 0.9)["gain"]
    text = search.screen_netlist(amplifier, parts=("stubs",))
    before = spbench.run(text, at, tmp_path / "nominal").figures["s21_db"]
    bench = search.bench_at({"iref": 90e-6}, tmp_path / "sp_90ua.sp")
    after = spbench.run(text, at, tmp_path / "low", bench=bench).figures["s21_db"]
    print(f"search: S21 at slow_hot from 100 to 90 uA: model {nominal:.3f} to {low:.3f} dB ({low - nominal:+.3f}), "
          f"ngspice {before:.3f} to {after:.3f} dB ({after - before:+.3f})")
    assert after < before and low < nominal
    assert (low - nominal) == pytest.approx(after - before, abs=0.05)


# The model's grid

def test_model_figures_are_read_on_the_bench_grid(monkeypatch):
    seen = []

    class Flat:
        def density(self, corner, finger):
            return 70e-6

    def flat_response(frequency, *arguments, **options):
        seen.append(frequency)
        ones = numpy.full(len(frequency), 0.1 + 0j)
        return type("Response", (), {"s11": ones, "s21": ones * 20, "s22": ones})

    monkeypatch.setattr(predict, "response", flat_response)
    amplifier = reader.read_amplifier(ROOT / "designs" / "start.toml")
    search.model_figures(amplifier, None, fast_cold(), Flat())
    grid = seen[0]
    steps = numpy.diff(numpy.log2(grid))
    near = grid[(grid > 0.4e9) & (grid < 0.6e9)]
    print(f"search: model on {len(grid)} points, {1 / steps.max():.1f} an octave, {len(near)} from 0.4 to 0.6 GHz")
    assert numpy.array_equal(grid, figures.octave_grid())
    assert grid[0] <= 0.1e9 and grid[-1] == pytest.approx(40e9, rel=1e-12)
    assert 5e9 in grid and 1 / steps.max() >= 31
    assert len(near) >= 15


# The screen

def test_screen_refuses_an_unstable_amplifier(tmp_path):
    found = spbench.run((CASES / "unstable.spice").read_text(), fast_cold(), tmp_path).figures
    print(f"search: unstable stand-in, mu_min {found['mu_min']:.3f}")
    assert found["mu_min"] < 1
    assert "stability" in " ".join(search.refusals(found, rows()))


def test_widest_three_cells_stay_stable_with_the_bypass_straight_on_the_common_gate_gate(tmp_path):
    # Put the bypass MIM on the common-gate gate through 100 pH and the damper in the DC feed. In one
    # cell that leaves the gate inductive and the common-gate drain with a negative conductance near
    # 40 GHz. Three of the widest cells on the lines must still hold mu above 1.
    settings = search.read_settings(SPEC)
    template = reader.read_amplifier(ROOT / "designs" / "start.toml")
    values = {"cells": 3, "finger_width": 10.0, "fingers": settings.fingers[1], "taper": 1.0,
              "gate_ring_width": 15.0, "gate_ring_diameter": 80.0, "drain_ring_width": 15.0,
              "drain_ring_diameter": 80.0, "segment_taper": 1.0, "gate_termination_width": 4.0,
              "drain_termination_width": 4.0, "coupling_side": 26.0}
    amplifier = search.design(values, template, lambda finger: template.bias)
    text = search.amplifier_netlist.netlist_text(amplifier, "test")
    text = text.replace("XMcg D VDD mid VSS", "XMcg D cggate mid VSS").replace("XRdamp VDD bypass VSS",
                                                                                "XRdamp VDD cggate VSS")
    text = text.replace("XCbypass bypass VSS", "Lwire cggate bypass 100p\nXCbypass bypass VSS")
    found = spbench.run(text, fast_cold(), tmp_path, name=amplifier.name).figures
    print(f"search: N = 3 of {amplifier.cells[0].gain.device.width:g} um with 100 pH to the bypass MIM and the "
          f"damper in the DC feed, mu_min {found['mu_min']:.3f}, S22 at most {found['s22_max_db']:.2f} dB")
    assert found["mu_min"] > 1


# The screen's reference runs

def test_bench_at_sets_only_the_named_parameters(tmp_path):
    path = search.bench_at({"iref": 110e-6, "lvss": 0.2e-9}, tmp_path / "sp.sp")
    before = spbench.BENCH.read_text().splitlines()
    after = path.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    print(f"search: {changed}")
    assert len(before) == len(after)
    assert changed == [(".param iref = 100u", ".param iref = 0.00011"), (".param lvss = 0", ".param lvss = 2e-10")]


@pytest.mark.parametrize("values, message", [
    ({"ibias": 110e-6}, "ibias is no parameter"),
    ({"iref": -1e-6}, "give a number of 0 or more"),
    ({"lvss": math.nan}, "give a number of 0 or more"),
])
def test_bench_at_refuses_a_bad_parameter(tmp_path, values, message):
    with pytest.raises(search.SearchError, match=message):
        search.bench_at(values, tmp_path / "sp.sp")


def test_bench_without_the_parameter_line_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(spbench.BENCH.read_text().replace(".param iref = 100u\n", ""))
    with pytest.raises(search.SearchError, match="expected one '.param iref = ...' line, found 0"):
        search.bench_at({"iref": 110e-6}, tmp_path / "sp.sp", bench)


def test_limits_without_a_reference_corner_fail(tmp_path):
    limits = edited(tmp_path, LIMITS, 'name = "slow_hot"', 'name = "slow_warm"', "limits.toml")
    spec = edited(tmp_path, CASES / "short.toml", 'limits = "signoff/dist_amp.limits.toml"', f'limits = "{limits}"')
    with pytest.raises(search.SearchError) as caught:
        search.read_settings(spec)
    print(f"search: {caught.value}")
    assert "has no corner slow_hot, where gain is screened with 90 uA into IBIAS" in str(caught.value)


def screened_stand_in(name, tmp_path):
    text = (REFERENCE_CASES / f"{name}_dist_amp.spice").read_text()
    nominal = spbench.run(text, fast_cold(), tmp_path / "nominal").figures
    references = search.screen_references(text, "dist_amp", corners.read_corners(), tmp_path / "reference")
    shown = ", ".join(f"{run.row} {found[search.FIGURES[run.row]]:.3f} at {run.label}"
                      for run, found in references.items())
    print(f"search: {name} stand-in: {nominal['pdc_mw']:.3f} mW and S21 {nominal['s21_db']:.3f} dB at fast_cold; "
          f"{shown}")
    return nominal, references


def test_screen_refuses_power_past_its_limit_at_110_ua(tmp_path):
    nominal, references = screened_stand_in("power", tmp_path)
    assert nominal["pdc_mw"] < 30 and search.refusals(nominal, rows()) == []
    assert search.reference_refusals(references, rows()) == ["dc_power 31.94 outside its limit at fast_cold at 110 uA"]


def test_screen_refuses_gain_past_its_limit_at_90_ua(tmp_path):
    nominal, references = screened_stand_in("gain", tmp_path)
    assert nominal["s21_db"] > 6 and search.refusals(nominal, rows()) == []
    missed = search.reference_refusals(references, rows())
    assert len(missed) == 1 and missed[0].startswith("gain 5.") and missed[0].endswith("at slow_hot at 90 uA")


def test_screen_reference_run_that_ngspice_cannot_simulate_names_its_run(tmp_path):
    with pytest.raises(spbench.BenchError, match="at fast_cold at 110 uA: .*defines no subcircuit dist_amp"):
        search.screen_references("* no amplifier\n", "dist_amp", corners.read_corners(), tmp_path)


# Short studies

@pytest.fixture(scope="module")
def straight(tmp_path_factory):
    """A short study run straight through: its exit code, design and run folder."""
    folder = tmp_path_factory.mktemp("straight")
    code = search.run(SHORT, out=folder / "design.toml", folder=folder / "size")
    return code, folder / "design.toml", folder / "size"


def test_same_seed_gives_the_same_design(tmp_path, straight):
    code, first, _ = straight
    second = tmp_path / "design.toml"
    codes = [code, search.run(SHORT, out=second, folder=tmp_path / "size")]
    print(f"search: exit codes {codes}")
    assert codes == [0, 0]
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().startswith("# Generated by `wittaper size")
    reader.read_amplifier(first)


def test_two_workers_share_one_study(tmp_path):
    import optuna

    storage = f"sqlite:///{tmp_path / 'shared.db'}"
    code = search.run(SHORT, workers=2, out=tmp_path / "design.toml", storage=storage,
                      folder=tmp_path / "size")
    trials = optuna.load_study(study_name="dist_amp", storage=storage).trials
    print(f"search: two workers, exit {code}, {len(trials)} trials")
    assert code in (0, 1) and len(trials) == 20
    assert all((tmp_path / "size" / f"worker{index}").is_dir() for index in range(2))


def test_another_amplifier_name_is_screened_by_its_own_name(tmp_path, capsys):
    code = search.run(REFERENCE_CASES / "renamed.toml", out=tmp_path / "design.toml", folder=tmp_path / "size")
    text = capsys.readouterr().out
    print(text)
    assert "failed in ngspice" not in text and "mu_min" in text
    assert code == 0
    assert reader.read_amplifier(tmp_path / "design.toml").name == "wide_amp"


def test_impossible_specification_writes_its_best_trial_beside_the_study(tmp_path, capsys):
    folder = tmp_path / "size"
    code = search.run(CASES / "impossible.toml", out=tmp_path / "design.toml", folder=folder)
    text = capsys.readouterr().out
    print(text)
    assert code == 1
    assert not (tmp_path / "design.toml").exists()
    assert "size:   gain: " in text and "size:   dc_power: " in text
    refused = folder / search.REFUSED_FILE
    assert f"wrote the best trial, refused, to {refused}" in text
    header = [line for line in refused.read_text().splitlines() if line.startswith("#")]
    assert "which accepted no design" in header[0]
    assert any(line.startswith("#   gain: ") and "short by" in line for line in header)
    reader.read_amplifier(refused)


def test_trial_that_ngspice_cannot_simulate_is_refused(tmp_path, monkeypatch, capsys):
    def broken(*arguments, **options):
        raise spice.SpiceError("ngspice reported: singular matrix")

    monkeypatch.setattr(spbench, "run", broken)
    code = search.run(CASES / "impossible.toml", out=tmp_path / "design.toml", folder=tmp_path / "size")
    text = capsys.readouterr().out
    print(text)
    assert code == 1 and "failed in ngspice, so refused" in text
    assert not (tmp_path / "design.toml").exists()
    assert "Refused by the screen: failed in ngspice" in (tmp_path / "size" / search.REFUSED_FILE).read_text()


# Runs on one study

def test_second_run_on_a_held_study_is_refused(tmp_path):
    folder = tmp_path / "size"
    folder.mkdir()
    held = search.lock(folder)
    try:
        with pytest.raises(search.SearchError) as caught:
            search.run(CASES / "short.toml", out=tmp_path / "design.toml", folder=folder)
    finally:
        held.close()
    print(f"search: {caught.value}")
    assert str(caught.value).startswith(f"{folder / search.STUDY_FILE}: wittaper size is already running")
    assert f"process {os.getpid()}" in str(caught.value)
    assert not (folder / search.STUDY_FILE).exists()


def test_study_of_other_settings_is_not_resumed(tmp_path):
    import optuna

    folder = tmp_path / "size"
    folder.mkdir()
    study = optuna.create_study(study_name="dist_amp", storage=f"sqlite:///{folder / search.STUDY_FILE}")
    study.set_user_attr("settings", "other")
    study.enqueue_trial({"cells": 3})
    with pytest.raises(search.SearchError, match="was run with other settings"):
        search.run(CASES / "short.toml", out=tmp_path / "design.toml", folder=folder)


def test_study_resumes_with_more_trials_and_not_with_another_seed(tmp_path):
    base = search.fingerprint(search.read_settings(CASES / "short.toml"))
    more = edited(tmp_path, CASES / "short.toml", "trials = 20", "trials = 40", "more.toml")
    seed = edited(tmp_path, CASES / "short.toml", "seed = 20261222", "seed = 20261223", "seed.toml")
    margin = edited(tmp_path, CASES / "short.toml", "gain = 0.5\nbandwidth = 0.0", "gain = 0.6\nbandwidth = 0.0",
                    "margin.toml")
    found = {path.stem: search.fingerprint(search.read_settings(path)) for path in (more, seed, margin)}
    print(f"search: settings digests {base} and {found}")
    assert found["more"] == base
    assert found["seed"] != base and found["margin"] != base


KILLED_RUN = """
import os, signal, sys
from wittaper import search

evaluate, calls = search.evaluate, []


def evaluate_then_stop(*arguments):
    calls.append(1)
    if len(calls) == int(sys.argv[4]):
        os.kill(os.getpid(), signal.SIGTERM)
    return evaluate(*arguments)


search.evaluate = evaluate_then_stop
search.run(sys.argv[1], out=sys.argv[2], folder=sys.argv[3])
"""


def test_study_cut_off_by_sigterm_resumes_to_the_same_design(tmp_path, capsys, straight):
    spec = SHORT
    code, design, folder = straight
    resumed = tmp_path / "resumed"

    # Stop a run by SIGTERM in its 13th evaluated trial, after TPE has taken over from the random start
    killed = python("-c", KILLED_RUN, str(spec), str(tmp_path / "resumed.toml"), str(resumed), "13", timeout=300)
    print(f"search: killed run exited {killed.returncode}; {killed.stdout[-300:]}{killed.stderr[-300:]}")
    assert killed.returncode == -15
    cut = states(resumed)
    print(f"search: {len(cut)} trials stored when it stopped: {cut.count('RUNNING')} running")
    assert cut.count("RUNNING") == 1 and cut.count("COMPLETE") + cut.count("PRUNED") >= 12

    # Resume it, and hold it to the run that went straight through
    again = search.run(spec, out=tmp_path / "resumed.toml", folder=resumed)
    text = capsys.readouterr().out
    print(text)
    assert "was cut off by an interrupted run, so failed" in text
    assert again == code
    assert finished_params(resumed) == finished_params(folder)
    assert len(finished_params(resumed)) == 20
    paths = (design, tmp_path / "resumed.toml") if code == 0 else (folder / search.REFUSED_FILE,
                                                                   resumed / search.REFUSED_FILE)
    bodies = [[line for line in path.read_text().splitlines() if "trial" not in line] for path in paths]
    assert bodies[0] == bodies[1]


# The module's own command line

def test_benchmark_runs_from_the_command_line(tmp_path):
    found = python("-m", "wittaper.search", "--benchmark", str(SPEC), "--trials", "3", "--folder", str(tmp_path),
                   timeout=300)
    print(f"search: exit {found.returncode}: {found.stdout.splitlines()[-1:]} {found.stderr[-300:]}")
    assert found.returncode == 0
    assert found.stdout.splitlines()[-1].startswith("benchmark: ")


@pytest.mark.parametrize("arguments", [["--benchmark"], []])
def test_module_command_line_fails_on_a_missing_spec(tmp_path, arguments):
    missing = tmp_path / "missing.toml"
    found = python("-m", "wittaper.search", *arguments, str(missing), "--folder", str(tmp_path / "size"),
                   timeout=120)
    print(f"search: exit {found.returncode}: {found.stderr.strip()}")
    assert found.returncode == 2
    assert found.stderr.strip() == f"wittaper.search: {missing}: no such file"
