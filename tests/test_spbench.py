# sp bench grid, name and convergence tests

import math
import re
from pathlib import Path

import numpy
import pytest
import skrf

from wittaper import corners, figures, spbench, spice

ROOT = Path(__file__).resolve().parents[1]
PAD = ROOT / "tests" / "cases" / "figures" / "pad_dist_amp.spice"
EXTRACTED = ROOT / "build" / "pex" / "dist_amp.spice"
CORNERS = corners.read_corners()
SWEEP_FIGURES = list(figures.CONVERGENCE)


def corner(name):
    return next(item for item in CORNERS if item.name == name)


def extracted():
    """The extracted amplifier, which make pex writes before the tests run."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no such file; run make pex first, the sweep tests judge the extracted amplifier")
    return EXTRACTED.read_text()


def bench_setting(pattern):
    found = re.findall(pattern, spbench.BENCH.read_text(), re.MULTILINE)
    assert len(found) == 1, pattern
    return found[0]


# Grid

def test_bench_runs_the_converged_grid():
    points = int(bench_setting(r"^\.param sp_points = (\d+)$"))
    start, stop = bench_setting(r"^sp oct \$&sp_points (\S+) (\S+)$")
    print(f"sp bench: {points} points an octave from {start} to {stop}")
    assert points == figures.POINTS_PER_OCTAVE
    assert (start, stop) == ("78.125meg", "40g")
    assert figures.GRID_START == 78.125e6 and figures.GRID_START * 2 ** figures.GRID_OCTAVES == 40e9


def test_ngspice_places_the_octave_points(tmp_path):
    # A resistive two-port on the bench's own sweep line, each frequency printed to 17 digits. ngspice
    # multiplies each point by exp(ln 2 / N), so the rounding grows along the sweep but stays near 1e-14.
    points = bench_setting(r"^\.param sp_points = (\d+)$")
    sweep_line = bench_setting(r"^(sp oct .*)$")
    deck = "\n".join(["octave points", "R1 a b 10", "R2 b 0 100",
                      "Vport1 a 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 b 0 dc 0 ac 1 portnum 2 z0 50",
                      f".param sp_points = {points}", ".csparam sp_points = {sp_points}", ".csparam Rbase = 50",
                      ".control", sweep_line, "wrs2p sp.s2p", "set numdgt = 17", "print frequency > frequency.txt",
                      ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, name="octave")
    rows = [line.split() for line in (tmp_path / "frequency.txt").read_text().splitlines()]
    placed = numpy.array([float(row[1].rstrip(",")) for row in rows if row and row[0].isdigit()])
    grid = figures.octave_grid()
    assert placed.shape == grid.shape
    error = numpy.abs(placed / grid - 1)
    centre, last = placed[192], placed[-1]
    print(f"ngspice: {len(placed)} points, largest relative error {error.max():.2e}; 5 GHz as {centre!r} "
          f"({centre / 5e9 - 1:+.2e}), 40 GHz as {last!r} ({last / 40e9 - 1:+.2e})")
    assert error.max() < 1e-13
    assert abs(centre / 5e9 - 1) < 1e-13 and abs(last / 40e9 - 1) < 1e-13

    # The Touchstone file's seven digits read both as exact
    written = figures.read_touchstone(tmp_path / "sp.s2p").frequency
    assert written[192] == 5e9 and written[-1] == 40e9


# Amplifier name

def renamed_pad(name):
    return PAD.read_text().replace("dist_amp", name)


def test_deck_instantiates_the_given_name():
    text = spbench.deck(renamed_pad("pad_amp"), corner("tt"), name="pad_amp")
    instances = [line for line in text.splitlines() if line.startswith("Xdut ")]
    assert instances == ["Xdut RFIN RFOUT VDD IBIAS VSS pad_amp"]
    assert spbench.deck(PAD.read_text(), corner("tt")).count("Xdut RFIN RFOUT VDD IBIAS VSS dist_amp\n") == 1


def test_bench_on_an_amplifier_of_another_name(tmp_path):
    result = spbench.run(renamed_pad("pad_amp"), corner("tt"), tmp_path, name="pad_amp")
    print(f"pad_amp: {result.figures}")
    assert result.figures["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert result.figures["mu_min"] == pytest.approx(4.0, rel=1e-3)
    assert len(result.sweep.frequency) == len(figures.octave_grid())


def test_bench_on_the_default_name_of_another_amplifier_fails(tmp_path):
    with pytest.raises(spbench.BenchError, match="defines no subcircuit dist_amp"):
        spbench.run(renamed_pad("pad_amp"), corner("tt"), tmp_path)


@pytest.mark.parametrize("name", ["", "pad amp", "1pad", None])
def test_bad_name_fails(name):
    with pytest.raises(spbench.BenchError, match="is not a subcircuit name"):
        spbench.deck(renamed_pad("pad_amp"), corner("tt"), name=name)


@pytest.mark.parametrize("edit, message", [
    ("drop", "expected one 'Xdut RFIN RFOUT VDD IBIAS VSS' line, found 0"),
    ("double", "expected one 'Xdut RFIN RFOUT VDD IBIAS VSS' line, found 2"),
    ("no-points", "expected one '.param sp_points' line, found 0"),
])
def test_bench_without_one_instance_or_points_line_fails(tmp_path, edit, message):
    lines = spbench.BENCH.read_text().splitlines()
    instance = next(line for line in lines if line.startswith("Xdut "))
    if edit == "drop":
        lines.remove(instance)
    elif edit == "double":
        lines.append(instance)
    else:
        lines = [line for line in lines if not line.startswith(".param sp_points")]
    bench = tmp_path / "sp.sp"
    bench.write_text("\n".join(lines) + "\n")
    with pytest.raises(spbench.BenchError, match=re.escape(message)):
        spbench.deck(PAD.read_text(), corner("tt"), bench, points_per_octave=64)


def test_longer_form_sets_the_points(tmp_path):
    result = spbench.run(PAD.read_text(), corner("tt"), tmp_path, points_per_octave=64)
    assert ".param sp_points = 64" in (tmp_path / "sp.cir").read_text()
    assert numpy.allclose(result.sweep.frequency, figures.octave_grid(64), rtol=1e-6, atol=0)


@pytest.mark.parametrize("points", [0, 2.5, "32"])
def test_bad_points_fail(points):
    with pytest.raises(spbench.BenchError, match="whole number of 1 or more"):
        spbench.deck(PAD.read_text(), corner("tt"), points_per_octave=points)


def test_coarser_form_than_the_converged_one_fails(tmp_path):
    with pytest.raises(spbench.BenchError, match="16.0 points an octave, coarser than 32"):
        spbench.run(PAD.read_text(), corner("tt"), tmp_path, points_per_octave=16)


# Convergence on the extracted amplifier

@pytest.mark.parametrize("name", [item.name for item in CORNERS])
def test_doubling_the_points_moves_no_figure(tmp_path, name):
    text = extracted()
    found = spbench.run(text, corner(name), tmp_path / "bench").figures
    doubled = spbench.run(text, corner(name), tmp_path / "doubled",
                          points_per_octave=2 * figures.POINTS_PER_OCTAVE).figures
    for figure in SWEEP_FIGURES:
        print(f"convergence: {name}: {figure} {found[figure]:.4f} at {figures.POINTS_PER_OCTAVE} points an octave, "
              f"{doubled[figure]:.4f} at {2 * figures.POINTS_PER_OCTAVE}")
    assert figures.unconverged(found, doubled) == []


# Second simulation: a dense deck of its own, measured by plain numpy

def dense_deck(text, at):
    """The amplifier with the bench's feeds, swept at 1000 points a decade over 0.1 to 10 GHz and 0.4 to 40 GHz."""
    vdd = f"{at.vdd:g}"
    return "\n".join([
        f"dense sweep at {at.name}", *at.library_lines(), f".temp {at.temp:g}", f".include {spbench.MODELS}",
        spbench.simulated(text),
        "Xdut RFIN RFOUT VDD IBIAS VSS dist_amp", "Vss VSS 0 0",
        "Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50",
        f"Vdrain drainfeed 0 {vdd}", "Lchoke drainfeed RFOUT 1m", "Cblock port2 RFOUT 1u",
        f"Vdd supply 0 {vdd}", "Lbondvdd supply vddwire 1n", "Rbondvdd vddwire VDD 0.5",
        f"Vref reffeed 0 {vdd}", "Iref reffeed refwire 100u", "Lbondref refwire refpad 1n", "Rbondref refpad IBIAS 0.5",
        ".csparam Rbase = 50",
        ".control", "sp dec 1000 0.1g 10g", "wrs2p low.s2p", "sp dec 1000 0.4g 40g", "wrs2p high.s2p", ".endc",
        ".end"]) + "\n"


def dense_figures(folder):
    low = skrf.Network(str(folder / "low.s2p"))
    high = skrf.Network(str(folder / "high.s2p"))
    assert low.f[0] == 0.1e9 and low.f[-1] == 10e9 and high.f[-1] == 40e9
    beyond = high.f > 10e9 * (1 + 1e-9)
    frequency = numpy.concatenate([low.f, high.f[beyond]])
    s = numpy.concatenate([low.s, high.s[beyond]])
    gain = 20 * numpy.log10(numpy.abs(s[:, 1, 0]))

    # S21 at 5 GHz and the 3 dB band around it, each edge linear between the dense points around it
    centre = numpy.interp(math.log10(5e9), numpy.log10(frequency), gain)
    threshold = centre - 3
    above = numpy.flatnonzero((frequency > 5e9) & (gain < threshold))[0]
    upper = numpy.interp(threshold, gain[above - 1:above + 1][::-1], frequency[above - 1:above + 1][::-1])
    assert not numpy.any(gain[frequency < 5e9] < threshold)
    lower = 0.1e9

    # Group delay from the unwrapped phase over 0.1 to 10 GHz
    phase = numpy.unwrap(numpy.angle(low.s[:, 1, 0]))
    delay = -numpy.gradient(phase, 2 * math.pi * low.f)

    # mu and mu-prime written out again
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conj()) + abs(s12 * s21))
    in_match = frequency <= 10e9 * (1 + 1e-9)
    return {"s21_db": centre, "bw_ghz": (upper - lower) / 1e9,
            "s11_max_db": 20 * numpy.log10(numpy.abs(s11[in_match])).max(),
            "s22_max_db": 20 * numpy.log10(numpy.abs(s22[in_match])).max(),
            "mu_min": min(mu.min(), mu_prime.min()),
            "ripple_db": gain[in_match].max() - gain[in_match].min(),
            "gd_spread_ps": (delay.max() - delay.min()) * 1e12}


# Within a dense grid's own error, and far inside a factor of 2 or a swapped band edge
AGREEMENT = {"s21_db": 0.01, "bw_ghz": 0.01, "s11_max_db": 0.02, "s22_max_db": 0.02, "mu_min": 0.002, "ripple_db": 0.01,
             "gd_spread_ps": 1.0}


@pytest.mark.parametrize("name", [item.name for item in CORNERS])
def test_figures_against_a_dense_second_simulation(tmp_path, name):
    text = extracted()
    found = spbench.run(text, corner(name), tmp_path / "bench").figures
    spice.run(dense_deck(text, corner(name)), tmp_path / "dense", name="dense")
    dense = dense_figures(tmp_path / "dense")
    for figure in SWEEP_FIGURES:
        print(f"second simulation: {name}: {figure} {found[figure]:.4f} on the bench, {dense[figure]:.4f} at 1000 "
              f"points a decade")
    assert [figure for figure in SWEEP_FIGURES if not abs(found[figure] - dense[figure]) < AGREEMENT[figure]] == []
