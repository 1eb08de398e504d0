# Spiral model tests

import functools
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wittaper import description, inductance, reader, spice, spiral
from wittaper.description import Spiral
from wittaper.spiral import Segment

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "wittaper.lib"
with open(ROOT / "signoff" / "invariants.toml", "rb") as handle:
    INDUCTANCE = tomllib.load(handle)["inductance"]
BOUND_PCT = INDUCTANCE["error_pct"]
SPICE_BOUND = 0.02
FREQUENCY = 1e9
SECOND_MARGIN = 20.0

# The test spirals of designs/spirals.toml, read without the description's own agreement check
# so that a broken model fails here with its figures rather than at reading
with open(ROOT / "designs" / "spirals.toml", "rb") as handle:
    GEOMETRIES = {entry["name"].removeprefix("spiral_"): Spiral(**entry["spiral"])
                  for entry in tomllib.load(handle)["spiral"]}

# Spirals that draw and pass LVS but lie where the two methods part by more than the bound.
# Generation refuses them; their errors are the reason for the narrowing.
OUTSIDE_MODEL = {
    "t1_2um": Spiral(1, 2.0, 2.0, 20.0),
    "t1_8um": Spiral(1, 8.0, 2.0, 46.54),
    "t1_10um_wide_gap": Spiral(1, 10.0, 10.0, 300.0),
    "t2_2um": Spiral(2, 2.0, 2.0, 32.15),
    "t3_2um": Spiral(3, 2.0, 2.0, 59.38),
    "t4_2um": Spiral(4, 2.0, 2.0, 59.38),
}
REFUSED = Spiral(3, 5.0, 2.1, 60.0)
RING = Spiral(1, 10.0, 2.0, 300.0)


def cases():
    return [pytest.param(name, item, id=name) for name, item in GEOMETRIES.items()]


def row(error_pct, name="row"):
    return inductance.Row(name, GEOMETRIES["t2_large"], 1e-9 * (1 + error_pct / 100), 1e-9, 1e-9, 1e-9, 1.0,
                          1e-13)


# Test geometries

def test_geometries_are_drawable_and_within_the_description():
    turns = sorted({item.turns for item in GEOMETRIES.values()})
    assert turns == list(range(INDUCTANCE["turns"][0], INDUCTANCE["turns"][1] + 1))
    for name, item in GEOMETRIES.items():
        item.check(name)
        least = spiral.least_diameter(item.turns, item.width, item.spacing)
        print(f"geometry {name}: diameter {item.diameter:g} um, least {least:.3f} um")
        assert item.diameter >= least


# Model against the Greenhouse sum from pin to pin

@pytest.mark.parametrize("name, item", cases())
def test_model_against_greenhouse(name, item):
    found = inductance.rows([(name, item)])
    print(inductance.table(found))
    for line in inductance.misses(found, BOUND_PCT):
        pytest.fail(f"{name}: model L {line.model * 1e9:.4f} nH is {line.error_pct:+.2f}% from the "
                    f"Greenhouse sum {line.summed * 1e9:.4f} nH, outside {BOUND_PCT:g}%")


@pytest.mark.parametrize("name, item", [*cases(), *[pytest.param(name, item, id=name)
                                                     for name, item in OUTSIDE_MODEL.items()]])
def test_verdict_holds_at_a_second_marking_margin(name, item):
    first = inductance.rows([(name, item)])
    second = inductance.rows([(name, item)], margin=SECOND_MARGIN)
    print(f"{name}: {first[0].error_pct:+.2f}% at {spiral.MARGIN:g} um, "
          f"{second[0].error_pct:+.2f}% at {SECOND_MARGIN:g} um")
    assert second[0].summed > first[0].summed
    assert bool(inductance.misses(first, BOUND_PCT)) == bool(inductance.misses(second, BOUND_PCT))


@pytest.mark.parametrize("name, item", OUTSIDE_MODEL.items(), ids=list(OUTSIDE_MODEL))
def test_range_check_refuses_spirals_outside_the_model(name, item):
    model, summed, error = inductance.agreement(item)
    print(f"{name}: model {model * 1e9:.4f} nH, Greenhouse {summed * 1e9:.4f} nH, {error:+.2f}%")
    assert abs(error) > BOUND_PCT
    item.check(name)
    with pytest.raises(description.DescriptionError, match=f"{name}: the model's L .* in which the spiral model"):
        inductance.check_range(item, name)


def test_agreement_just_inside_and_just_past():
    # One ring of 12 um at 2 um reaches the bound between 157.42 and 157.47 um
    inside = Spiral(1, 12.0, 2.0, 157.5)
    past = Spiral(1, 12.0, 2.0, 157.4)
    print(f"t1 at {inside.diameter:g} um: {inductance.agreement(inside)[2]:+.4f}%, "
          f"at {past.diameter:g} um: {inductance.agreement(past)[2]:+.4f}%")
    inductance.check_range(inside, "inside")
    with pytest.raises(description.DescriptionError, match="in which the spiral model holds"):
        inductance.check_range(past, "past")


def test_range_check_names_an_undrawable_spiral():
    with pytest.raises(description.DescriptionError, match=r"^tight\.diameter: diameter 60 um is too small"):
        inductance.check_range(REFUSED, "tight")


def test_reading_for_generation_names_the_spiral(tmp_path):
    refused = tmp_path / "cells.toml"
    refused.write_text('[[spiral]]\nname = "a"\nspiral = { turns = 2, width = 20.0, spacing = 10.0, diameter = 300.0 }\n'
                       '[[spiral]]\nname = "b"\nspiral = { turns = 1, width = 2.0, spacing = 2.0, diameter = 20.0 }\n')
    assert [cell.name for cell in description.cells_from(description.load(refused), refused, "spiral")] == ["a", "b"]
    with pytest.raises(description.DescriptionError, match=r"^cells\.spiral\[1\]\.spiral: the model's L"):
        reader.read_cells(refused)


# Sweep of the range

def test_sweep_on_a_small_grid(capsys):
    held = inductance.sweep(widths=(2, 15), spacings=(2,), diameters=(300,), turns=[1])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [item.turns for item, _, _ in held] == [1] * len(held)
    assert {item.width for item, _, _ in held} == {15.0}
    assert {item.diameter for item, _, _ in held} == {80.34, 300.0}
    assert lines == [line for line in lines if line.startswith("sweep: 1 turns: 2 of 4 within")]
    assert "smallest L 0.165 nH at w 15, s 2, d 80.34 um" in lines[0]


def test_sweep_drops_a_large_negative_error(monkeypatch):
    real = inductance.agreement

    def skewed(item, margin=spiral.MARGIN):
        model, summed, error = real(item, margin)
        return (model, summed, -30.0) if item.diameter == 300.0 else (model, summed, error)

    monkeypatch.setattr(inductance, "agreement", skewed)
    held = inductance.sweep(widths=(15,), spacings=(2,), diameters=(300,), turns=[1])
    assert [item.diameter for item, _, _ in held] == [80.34]


def test_sweep_keeps_turns_to_the_description():
    low, high = description.SPIRAL_TURNS
    held = inductance.sweep(widths=(20,), spacings=(2,), diameters=(), turns=[low - 1, low, high + 1])
    assert {item.turns for item, _, _ in held} == {low}


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_both_orders(order):
    small, large, other = Spiral(1, 15.0, 2.0, 80.34), Spiral(1, 20.0, 2.0, 300.0), Spiral(2, 6.0, 2.0, 65.13)
    held = [(large, 7e-10, 8.0), (small, 1.65e-10, 8.8), (other, 1e-10, 9.0)][::order]
    assert inductance.smallest(held, 1)[0] == small
    assert inductance.smallest(held, 2)[0] == other
    assert inductance.smallest(held, 3) is None


def test_missing_bound_fails(tmp_path):
    with pytest.raises(ValueError, match="error_pct"):
        inductance.agreement_bound(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[inductance]\nerror_pct = \n")
    with pytest.raises(ValueError, match="error_pct"):
        inductance.agreement_bound(garbled)


@pytest.mark.parametrize("error_pct, missed", [(10.01, True), (-10.01, True), (9.99, False), (-9.99, False)])
def test_bound_just_past_and_just_inside(error_pct, missed):
    found = [row(error_pct * BOUND_PCT / 10)]
    print(f"bound: {found[0].error_pct:+.3f}% against {BOUND_PCT:g}%")
    assert bool(inductance.misses(found, BOUND_PCT)) == missed


def test_unreadable_error_is_a_miss():
    nothing = inductance.Row("nan", GEOMETRIES["t2_large"], math.nan, 1e-9, 1e-9, 1e-9, 1.0, 1e-13)
    assert inductance.misses([nothing], BOUND_PCT)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    found = [row(3.0, "small"), row(-7.5, "negative"), row(6.0, "middle")][::order]
    assert inductance.worst(found).name == "negative"
    found = [row(3.0, "small"), row(-5.0, "negative"), row(6.0, "middle")][::order]
    assert inductance.worst(found).name == "middle"
    found = [row(3.0, "small"), row(math.nan, "unreadable"), row(6.0, "middle")][::order]
    assert inductance.worst(found).name == "unreadable"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        inductance.worst([])


# Hand calculations

def test_current_sheet_by_hand():
    # One ring, d_in 300 um, d_out 320 um, d_avg 310 um, rho 20 / 620 = 0.0322581
    # ln(2.29 / 0.0322581) = 4.262650, 0.19 rho^2 = 0.000198, bracket 4.262848
    # L = 4 pi e-7 * 1 * 310e-6 * 1.07 / 2 * 4.262848 = 0.88841 nH
    print(f"current sheet: {inductance.current_sheet(RING) * 1e9:.5f} nH against 0.88841 nH")
    assert inductance.current_sheet(RING) == pytest.approx(0.88841e-9, rel=1e-4, abs=0)


def test_lead_inductance_by_hand():
    # The same ring: leads 15 um long from the marking edge at y = -170 um to the centre line at -155 um,
    # centres 2 * (1.64 + 5) = 13.28 um apart, 10 um wide and 2 um thick
    # Self: ln(30 / 12) = 0.916291, + 0.50049 + 12 / 45 = 1.683448, 2e-7 * 15e-6 * 1.683448 = 5.05034 pH
    # GMD: (10 / 13.28)^2 = 0.567027, ln 13.28 - (0.047252 + 0.005359 + 0.001085 + 0.000287 + 0.000089)
    #      = 2.586259 - 0.054072 = 2.532187, GMD 12.58099 um
    # Mutual: 15 / 12.58099 = 1.192275, asinh 1.011018, sqrt(1 + 0.838733^2) = 1.305172, + 0.838733
    #      = 0.544579, 2e-7 * 15e-6 * 0.544579 = 1.63374 pH
    # L = 2 * 5.05034 - 2 * 1.63374 = 6.83320 pH
    found = inductance.lead_inductance(RING)
    print(f"leads: {found * 1e12:.5f} pH against 6.83320 pH")
    assert found == pytest.approx(6.83320e-12, rel=1e-4, abs=0)
    assert inductance.model_inductance(RING) == pytest.approx(0.88841e-9 + 6.83320e-12, rel=1e-4, abs=0)


def test_straight_bar_against_grover_by_mean_distance():
    # Grover's bar by the geometric mean distance of its own section, 0.2235 (w + t):
    # L = 2e-7 l (ln(2 l / g) - 1), here l = 100 um, w = 5 um, t = 3 um, g = 1.788 um
    # ln(200 / 1.788) - 1 = 4.717302 - 1 = 3.717302, L = 74.3460 pH
    bar = [Segment((0.0, 0.0), (100.0, 0.0), 5.0, "TopMetal2")]
    found = inductance.partial_sum(bar)
    print(f"bar: {found * 1e12:.4f} pH against 74.3460 pH by mean distance")
    assert found == pytest.approx(74.3460e-12, rel=0.01, abs=0)


def test_rectangle_against_grover_closed_form():
    # Grover's rectangle of sides a and b of one bar section, with the section's own
    # geometric mean distance g = 0.2235 (w + t) in place of the wire's radius:
    # L = (mu0 / pi) [a ln(2ab / (g (a + d))) + b ln(2ab / (g (b + d))) - 2 (a + b) + 2 d], d = sqrt(a^2 + b^2)
    # a = 200 um, b = 100 um, w = 5 um, t = 3 um: g = 1.788 um, d = 223.6068 um
    # a term: 200 ln(40000 / (1.788 * 423.6068)) = 200 * 3.965418 = 793.0836
    # b term: 100 ln(40000 / (1.788 * 323.6068)) = 100 * 4.234688 = 423.4688
    # -600 + 447.2136, bracket 1063.7660 um, L = 4e-7 * 1063.7660e-6 = 425.506 pH
    corners = [(0.0, 0.0), (200.0, 0.0), (200.0, 100.0), (0.0, 100.0), (0.0, 0.0)]
    loop = [Segment(start, end, 5.0, "TopMetal2") for start, end in zip(corners, corners[1:])]
    found = inductance.partial_sum(loop)
    print(f"rectangle: Greenhouse {found * 1e12:.3f} pH against Grover 425.506 pH")
    assert found == pytest.approx(425.506e-12, rel=0.02, abs=0)


def test_bar_self_inductance_by_hand():
    # l = 100 um, w + t = 5 + 3 = 8 um
    # ln(200 / 8) = 3.218876, + 0.50049 + 8 / 300 = 3.746032
    # L = 2e-7 H/m * 100e-6 m * 3.746032 = 74.9206 pH
    assert inductance.bar_self(100.0, 5.0, 3.0) == pytest.approx(74.9206e-12, rel=1e-5, abs=0)


def test_parallel_filaments_by_hand():
    # l = d = 100 um: ln(1 + sqrt 2) - sqrt 2 + 1 = 0.881374 - 1.414214 + 1 = 0.467160
    # M = 2e-7 H/m * 100e-6 m * 0.467160 = 9.34320 pH
    assert inductance.parallel_mutual(0.0, 100.0, 0.0, 100.0, 100.0) == pytest.approx(9.34320e-12, rel=1e-5, abs=0)


def test_square_loop_by_hand():
    # Four 100 um sides of 5 um TopMetal2, self 74.9206 pH each; corners add nothing
    # Opposite sides carry opposite currents 100 um apart, GMD 99.9792 um
    # l / GMD = 1.000208: 0.881521 - 1.414066 + 0.999792 = 0.467247, M = 9.34493 pH
    # L = 4 * 74.9206 - 2 * 2 * 9.34493 = 262.303 pH
    corners = [(0.0, 0.0), (100.0, 0.0), (100.0, 100.0), (0.0, 100.0), (0.0, 0.0)]
    loop = [Segment(start, end, 5.0, "TopMetal2") for start, end in zip(corners, corners[1:])]
    print(f"square loop: {inductance.partial_sum(loop) * 1e12:.3f} pH against 262.303 pH")
    assert inductance.partial_sum(loop) == pytest.approx(262.303e-12, rel=1e-5, abs=0)


def test_resistance_by_hand():
    # One ring, w = 10 um, centre line 155 um from the middle
    # Lead gap 1.64 um each side (the TopMetal1 space), so lead centres 1.64 + 5 = 6.64 um off the middle
    # TopMetal2: 16 * 155 * (sqrt 2 - 1) - 2 * 6.64 = 1013.970 um, 0.011 * 1013.970 / 10 = 1.115367 ohm
    # TopMetal1 leads: 2 * (170 - 155) = 30 um, 0.018 * 30 / 10 = 0.054 ohm
    # TopVia2: 5 x 5 cuts a pad, two pads, 2 * 1.1 / 25 = 0.088 ohm
    # R = 1.115367 + 0.054 + 0.088 = 1.257367 ohm
    print(f"resistance: {inductance.resistance(RING):.6f} ohm against 1.257367 ohm")
    assert inductance.resistance(RING) == pytest.approx(1.257367, rel=1e-6, abs=0)


def test_capacitance_estimate_by_hand():
    # The same ring: TopMetal2 1013.970 um and TopMetal1 30 um of centre line, 10 um wide
    # Plate: 3.233 * 10139.70 + 5.649 * 300 = 32781.65 + 1694.70 = 34476.35 aF
    # Fringe on both edges: 31.175 * 2027.94 + 37.383 * 60 = 63220.03 + 2242.98 = 65463.01 aF
    # C = 99.939 fF, of which the plate is about a third
    print(f"capacitance: {inductance.capacitance_estimate(RING) * 1e15:.3f} fF against 99.939 fF")
    assert inductance.capacitance_estimate(RING) == pytest.approx(99.939e-15, rel=1e-4, abs=0)


# Closed forms against Neumann's integral

def test_parallel_filaments_against_neumann():
    closed = inductance.parallel_mutual(0.0, 40.0, 12.0, 70.0, 7.0)
    numeric = inductance.neumann((0.0, 0.0), (40.0, 0.0), (12.0, 7.0), (70.0, 7.0), order=32, pieces=16)
    print(f"parallel: closed {closed * 1e12:.6f} pH, Neumann {numeric * 1e12:.6f} pH")
    assert closed == pytest.approx(numeric, rel=1e-6, abs=0)


ANGLED = [((3.0, 5.0), (20.0, 9.0)), ((-5.0, -3.0), (5.0, 6.0)), ((31.0, 1.0), (35.0, 20.0))]


@pytest.mark.parametrize("second", ANGLED)
def test_angled_filaments_against_neumann(second):
    closed = inductance.angled_mutual((0.0, 0.0), (30.0, 0.0), *second)
    numeric = inductance.neumann((0.0, 0.0), (30.0, 0.0), *second, order=32, pieces=16)
    print(f"angled {second}: closed {closed * 1e12:.6f} pH, Neumann {numeric * 1e12:.6f} pH")
    assert closed == pytest.approx(numeric, rel=1e-6, abs=0)


def test_filaments_meeting_at_45_degrees_against_neumann():
    closed = inductance.angled_mutual((0.0, 0.0), (10.0, 0.0), (10.0, 0.0), (17.0, 7.0))
    numeric = inductance.neumann((0.0, 0.0), (10.0, 0.0), (10.0, 0.0), (17.0, 7.0), order=32, pieces=64)
    print(f"meeting: closed {closed * 1e12:.6f} pH, Neumann {numeric * 1e12:.6f} pH")
    assert closed > 0
    assert closed == pytest.approx(numeric, rel=1e-4, abs=0)


def test_perpendicular_filaments_at_a_corner_have_no_mutual():
    first = Segment((0.0, 0.0), (25.0, 0.0), 5.0, "TopMetal2")
    second = Segment((25.0, 0.0), (25.0, 40.0), 5.0, "TopMetal2")
    assert inductance.mutual(first, second) == 0.0
    assert inductance.neumann(first.start, first.end, second.start, second.end) == 0.0


def test_reversed_segment_flips_the_mutual():
    first = Segment((0.0, 0.0), (25.0, 0.0), 5.0, "TopMetal2")
    second = Segment((0.0, 20.0), (30.0, 20.0), 5.0, "TopMetal2")
    back = Segment(second.end, second.start, 5.0, "TopMetal2")
    assert inductance.mutual(first, second) > 0
    assert inductance.mutual(first, back) == pytest.approx(-inductance.mutual(first, second), rel=1e-12, abs=0)


# Refused and garbled inputs

@pytest.mark.parametrize("method", [inductance.current_sheet, inductance.greenhouse, inductance.resistance,
                                    inductance.capacitance_estimate])
def test_refused_spiral_fails(method):
    with pytest.raises(ValueError, match="too small"):
        method(REFUSED)


def test_garbled_filaments_fail():
    with pytest.raises(ValueError, match="parallel"):
        inductance.angled_mutual((0.0, 0.0), (10.0, 0.0), (0.0, 5.0), (10.0, 5.0))
    with pytest.raises(ValueError, match="overlap"):
        inductance.parallel_mutual(0.0, 10.0, 5.0, 15.0, 0.0)


def test_path_without_leads_fails():
    segments = spiral.path(GEOMETRIES["t2_large"])
    with pytest.raises(ValueError, match="leads"):
        inductance.split_leads(segments[1:])


@pytest.mark.parametrize("total", [-1e-15, math.nan, math.inf])
def test_garbled_shunt_capacitance_fails(total):
    with pytest.raises(ValueError):
        inductance.shunt(total)


def test_shunt_capacitance_splits_in_half():
    assert inductance.shunt(2.5e-13) == (1.25e-13, 1.25e-13)


def test_read_spirals(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spiral]]\nname = "a"\nspiral = { turns = 2, width = 10.0, spacing = 10.0, diameter = 300.0 }\n')
    assert [name for name, _ in reader.read_spirals(good)] == ["a"]

    with pytest.raises(description.DescriptionError, match="no such file"):
        reader.read_spirals(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spiral]\nname = \n")
    with pytest.raises(description.DescriptionError, match="not TOML"):
        reader.read_spirals(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(description.DescriptionError, match="missing field"):
        reader.read_spirals(empty)
    refused = tmp_path / "refused.toml"
    refused.write_text('[[spiral]]\nname = "b"\nspiral = { turns = 3, width = 5.0, spacing = 2.1, diameter = 60.0 }\n')
    with pytest.raises(description.DescriptionError, match=r"refused\.spiral\[0\]\.spiral\.diameter: .*too small"):
        reader.read_spirals(refused)


def test_report_names_every_geometry(capsys):
    named = [("t1_large", GEOMETRIES["t1_large"]), ("t2_large", GEOMETRIES["t2_large"])]
    inductance.report(named)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:3]] == ["t1_large", "t2_large"]
    assert lines[-1].startswith("worst: t1_large")


def test_main_reports_a_bad_file_without_a_traceback(tmp_path, capsys):
    assert inductance.main([str(tmp_path / "missing.toml")]) == 2
    assert "missing.toml: no such file" in capsys.readouterr().err


def test_sweep_command_prints_its_table(monkeypatch, capsys):
    # Run main on a narrow grid, because the whole sweep takes about 80 s
    monkeypatch.setattr(inductance, "sweep", functools.partial(inductance.sweep, widths=(15,), spacings=(2,),
                                                               diameters=(300,), turns=[1]))
    assert inductance.main(["--sweep"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 1 and lines[0].startswith("sweep: 1 turns: 2 of 2 within")
    assert "smallest L 0.165 nH at w 15, s 2, d 80.34 um" in lines[0]


def test_command_exits_2_on_a_missing_file(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-m", "wittaper.inductance", "missing.toml"], cwd=tmp_path,
                         env=environment, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 2
    assert "inductance: missing.toml: no such file" in run.stderr


# SPICE model against the Python model

def values(item):
    deck = spiral.deck_values(item)
    return " ".join(f"{key}={deck[key]:.10g}u" for key in ("w", "s", "d")) + f" nr_r={deck['nr_r']}"


def bench(lines, prints, title):
    return "\n".join([title, f".include {LIBRARY}", *lines, ".control", *prints, ".endc", ".end"]) + "\n"


def test_spice_model_matches_python(tmp_path):
    lines, prints, names = [], ["op"], []
    for index, item in enumerate(GEOMETRIES.values(), 1):
        lines += [f"X{index} a{index} 0 0 inductor2 {values(item)} cp=0", f"I{index} 0 a{index} dc 1 ac 1"]
        prints += [f"let rdc{index} = v(a{index})", f"print rdc{index}"]
    prints.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(1, len(GEOMETRIES) + 1):
        prints += [f"let rac{index} = real(v(a{index}))", f"print rac{index}",
                   f"let lac{index} = imag(v(a{index})) / {2 * math.pi * FREQUENCY:.12g}", f"print lac{index}"]
        names += [f"rdc{index}", f"rac{index}", f"lac{index}"]
    print(f"spice: {len(GEOMETRIES)} spirals at DC and {FREQUENCY / 1e9:g} GHz, cp = 0")
    found = spice.parse(spice.run(bench(lines, prints, "inductor2 series branch"), tmp_path, name="series"), names)

    for index, (name, item) in enumerate(GEOMETRIES.items(), 1):
        resistance = inductance.resistance(item)
        model = inductance.model_inductance(item)
        print(f"spice {name}: R {found[f'rac{index}']:.4f} ohm against {resistance:.4f} ohm, "
              f"L {found[f'lac{index}'] * 1e9:.4f} nH against {model * 1e9:.4f} nH")
        assert found[f"rdc{index}"] == pytest.approx(resistance, rel=1e-6, abs=0)
        assert found[f"rac{index}"] == pytest.approx(resistance, rel=SPICE_BOUND, abs=0)
        assert found[f"lac{index}"] == pytest.approx(model, rel=SPICE_BOUND, abs=0)


def test_spice_default_capacitance_matches_python(tmp_path):
    lines, prints, names = [], [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"], []
    for index, item in enumerate(GEOMETRIES.values(), 1):
        lines += [f"X{index} b{index} b{index} 0 inductor2 {values(item)}", f"V{index} b{index} 0 dc 0 ac 1"]
        prints += [f"let cp{index} = -imag(i(v{index})) / {2 * math.pi * FREQUENCY:.12g}", f"print cp{index}"]
        names.append(f"cp{index}")
    print(f"spice: default shunt capacitance of {len(GEOMETRIES)} spirals")
    found = spice.parse(spice.run(bench(lines, prints, "inductor2 shunt capacitance"), tmp_path, name="shunt"), names)

    for index, (name, item) in enumerate(GEOMETRIES.items(), 1):
        estimate = inductance.capacitance_estimate(item)
        print(f"spice {name}: cp {found[f'cp{index}'] * 1e15:.3f} fF against {estimate * 1e15:.3f} fF")
        assert found[f"cp{index}"] == pytest.approx(estimate, rel=1e-6, abs=0)


def test_spice_without_ngspice_fails(tmp_path):
    deck = bench([f"X1 a 0 0 inductor2 {values(GEOMETRIES['t2_large'])}", "I1 0 a 1"], ["op", "print v(a)"],
                 "inductor2 without ngspice")
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck, tmp_path, ngspice="nokit-ngspice")


def test_spice_without_library_fails(tmp_path):
    deck = bench([f"X1 a 0 0 inductor2 {values(GEOMETRIES['t2_large'])}", "I1 0 a 1"], ["op", "print v(a)"],
                 "inductor2 without its library").replace(str(LIBRARY), str(tmp_path / "missing.lib"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")
