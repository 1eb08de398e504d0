# sp bench figure tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
import skrf
from scipy.optimize import brentq

from wittaper import bias, corners, description, figures, netlist, reader, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "figures"
BENCH = ROOT / "benches" / "sp.sp"
POST = ROOT / "benches" / "sp_post.py"
DESIGN = ROOT / "designs" / "gain_cells.toml"
SUPPLIES = (("v(supply)", "i(vdd)"), ("v(drainfeed)", "i(vdrain)"), ("v(reffeed)", "i(vref)"))
NAMES = ["s21_db", "bw_ghz", "s11_max_db", "s22_max_db", "pdc_mw", "mu_min", "ripple_db", "gd_spread_ps"]


def grid(points_per_octave=figures.POINTS_PER_OCTAVE, shift=0.0):
    """The bench's octave grid, or that grid moved up by a fraction of a step."""
    return figures.octave_grid(points_per_octave) * 2 ** (shift / points_per_octave)


def decade_grid(points_per_decade=20, start=0.1e9, stop=45e9):
    """A log grid of whole points a decade, every point start * 10^(k / points a decade) up to the stop."""
    count = math.floor(points_per_decade * math.log10(stop / start) + 1e-9) + 1
    return start * 10 ** (numpy.arange(count) / points_per_decade)


def sweep(frequency, s11=0.0, s12=0.0, s21=0.0, s22=0.0):
    frequency = numpy.asarray(frequency, dtype=float)
    s = numpy.zeros((len(frequency), 2, 2), dtype=complex)
    for (row, column), value in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        s[:, row, column] = numpy.broadcast_to(value, frequency.shape)
    return figures.Sweep(frequency, s)


def one_pole(frequency, corner=12e9, gain=2.0):
    return gain / (1 + 1j * frequency / corner)


# Resistive pad

def test_series_resistor_pad_by_hand():
    # A 50 ohm series resistor between 50 ohm ports: S11 = 50 / 150, S21 = 100 / 150
    frequency = grid()
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="Hz"), z0=50)
    pad = figures.Sweep(frequency, media.resistor(50).s)
    gain, match = figures.s21_db(pad), figures.largest_db(pad, 1, 1)
    print(f"series 50 ohm: S21 {gain:.4f} dB (by hand -3.5218), S11 {match:.4f} dB (by hand -9.5424), "
          f"mu {figures.mu_min(pad):.6f} (by hand 1)")
    assert gain == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)
    assert match == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)

    # With delta = -1/3: mu = (8/9) / (|1/3 + 1/9| + 4/9) = 1, the edge of unconditional stability
    assert figures.mu_min(pad) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [grid(shift=0.5), decade_grid()], ids=["octave-half-step-off", "20-a-decade"])
def test_s21_between_grid_points(frequency):
    # By hand 20 log10(2 / sqrt(1 + (5/12)^2)) = 5.3254 dB, and 5 GHz is no grid point
    assert not numpy.any(numpy.isclose(frequency, 5e9, rtol=1e-4))
    value = figures.s21_db(sweep(frequency, s21=one_pole(frequency)))
    print(f"one pole at 12 GHz: S21 at 5 GHz {value:.4f} dB, by hand 5.3254 dB")
    assert value == pytest.approx(5.325358, abs=0.005)


def test_5_and_40_ghz_are_points_of_the_octave_grid():
    frequency = figures.octave_grid()
    print(f"{len(frequency)} points from {frequency[0] / 1e9:g} GHz; point 192 {frequency[192]!r}, last "
          f"{frequency[-1]!r}")
    assert len(frequency) == 9 * 32 + 1
    assert frequency[192] == 5e9 and frequency[-1] == 40e9 and frequency[0] == 5e9 / 64
    assert frequency[224] == 10e9
    assert numpy.allclose(numpy.diff(numpy.log2(frequency)), 1 / 32, rtol=1e-12, atol=0)
    assert len(figures.octave_grid(64)) == 9 * 64 + 1 and figures.octave_grid(64)[384] == 5e9


@pytest.mark.parametrize("count", [0, -32, 2.5, True, "32", None])
def test_octave_grid_of_a_bad_count_fails(count):
    with pytest.raises(figures.FigureError, match="whole number of 1 or more"):
        figures.octave_grid(count)


# Bandwidth

def test_one_pole_bandwidth_by_hand():
    # |S21|^2 falls to half its 5 GHz value where 1 + (f/12)^2 = (1 + (5/12)^2) 10^0.3: f = 13.8996 GHz
    frequency = grid()
    band = figures.bandwidth(sweep(frequency, s12=0.01, s21=one_pole(frequency)))
    print(f"one pole at 12 GHz: {band.lower / 1e9:.4f} to {band.upper / 1e9:.4f} GHz, width {band.width / 1e9:.4f} "
          f"GHz; by hand 0.1 to 13.8996 GHz")
    assert band.upper == pytest.approx(13.8996e9, rel=0.005)
    assert band.lower == pytest.approx(0.1e9, rel=1e-9)
    assert band.lower_open and not band.upper_open
    assert band.width == pytest.approx(13.7996e9, rel=0.005)


def band_pass(frequency, low=1e9, high=20e9):
    return 2 * (1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / high)


def test_band_edges_on_both_sides_of_the_centre():
    frequency = grid()
    band = figures.bandwidth(sweep(frequency, s21=band_pass(frequency)))

    # Find both edges again on the exact response
    threshold = abs(band_pass(5e9)) * 10 ** (-3 / 20)
    lower = brentq(lambda f: abs(band_pass(f)) - threshold, 0.1e9, 5e9)
    upper = brentq(lambda f: abs(band_pass(f)) - threshold, 5e9, 40e9)
    print(f"band-pass: {band.lower / 1e9:.4f} to {band.upper / 1e9:.4f} GHz against {lower / 1e9:.4f} to "
          f"{upper / 1e9:.4f} GHz on the exact response")
    assert band.lower == pytest.approx(lower, rel=0.01)
    assert band.upper == pytest.approx(upper, rel=0.01)
    assert band.lower < 5e9 < band.upper
    assert not band.lower_open and not band.upper_open


def test_high_pass_edge_below_the_centre_only():
    frequency = grid()
    response = (1j * frequency / 1e9) / (1 + 1j * frequency / 1e9)
    band = figures.bandwidth(sweep(frequency, s21=response))
    print(f"high-pass: {band.lower / 1e9:.4f} to {band.upper / 1e9:.4f} GHz")
    assert not band.lower_open and band.upper_open
    assert 0.5e9 < band.lower < 1e9
    assert band.upper == pytest.approx(40e9, rel=1e-9)


def test_notch_below_the_centre_ends_the_band():
    frequency = grid()
    response = numpy.where(numpy.isclose(frequency, frequency[26]), 0.1, 1.0)
    band = figures.bandwidth(sweep(frequency, s21=response))
    print(f"notch at {frequency[26] / 1e9:.3f} GHz: band from {band.lower / 1e9:.4f} GHz")
    assert frequency[26] < band.lower < frequency[27]
    assert band.upper_open


def test_flat_response_reaches_both_ends_and_says_so():
    frequency = grid()
    result = figures.measure(sweep(frequency, s11=0.1, s12=0.05, s21=2.0, s22=0.1), [(1.2, -0.01)])
    print(result.values)
    print("\n".join(result.notes))
    assert result.values["bw_ghz"] == pytest.approx(39.9, rel=1e-9)
    assert len(result.notes) == 2
    assert "start at 0.1 GHz" in result.notes[0] and "end at 40 GHz" in result.notes[1]


# Group delay

def test_ideal_delay_by_hand():
    frequency = grid()
    delay = 150e-12
    where, measured = figures.group_delay(sweep(frequency, s21=0.5 * numpy.exp(-2j * math.pi * frequency * delay)))
    print(f"ideal 150 ps delay: {measured.min() * 1e12:.6f} to {measured.max() * 1e12:.6f} ps")
    assert numpy.allclose(measured, delay, rtol=1e-9)
    assert where[0] == 0.1e9 and where[-1] == 10e9 and numpy.all(numpy.diff(where) > 0)
    spread = figures.group_delay_spread(sweep(frequency, s21=numpy.exp(-2j * math.pi * frequency * delay)))
    assert spread < 1e-15


def all_pass(frequency, corner=2e9):
    return (1 - 1j * frequency / corner) / (1 + 1j * frequency / corner)


@pytest.mark.parametrize("shift", [0.0, 0.5])
def test_all_pass_spread_by_hand(shift):
    # tau(f) = 1 / (pi fa (1 + (f/fa)^2)) with fa = 2 GHz: 158.758 ps at 0.1 GHz, 6.121 ps at 10 GHz
    frequency = grid(shift=shift)
    spread = figures.group_delay_spread(sweep(frequency, s21=all_pass(frequency)))
    print(f"all-pass at 2 GHz, grid {shift} of a step off: spread {spread * 1e12:.3f} ps, by hand 152.637 ps")
    assert spread == pytest.approx(152.637e-12, abs=0.05e-12)


def log_delay(frequency, base=100e-12, slope=10e-12, reference=1e9):
    """S21 whose group delay is base + slope ln(f / reference), from its phase in closed form."""
    frequency = numpy.asarray(frequency, dtype=float)
    phase = -2 * math.pi * (base * frequency + slope * (frequency * numpy.log(frequency / reference) - frequency))
    return numpy.exp(1j * phase)


@pytest.mark.parametrize("slope", [10e-12, -10e-12], ids=["rising", "falling"])
def test_group_delay_reads_both_band_edges(slope):
    # Neither 0.1 GHz nor 10 GHz lies on this grid; the spread is |slope| ln(100) = 46.0517 ps
    frequency = grid(shift=0.5)
    where, delay = figures.group_delay(sweep(frequency, s21=log_delay(frequency, slope=slope)))
    spread = figures.group_delay_spread(sweep(frequency, s21=log_delay(frequency, slope=slope)))
    expected = [100e-12 + slope * math.log(edge / 1e9) for edge in (0.1e9, 10e9)]
    print(f"delay {slope * 1e12:+g} ps per e-fold: {delay[0] * 1e12:.4f} ps at 0.1 GHz and {delay[-1] * 1e12:.4f} ps "
          f"at 10 GHz, by hand {expected[0] * 1e12:.4f} and {expected[1] * 1e12:.4f}; spread {spread * 1e12:.4f} ps")
    assert where[0] == 0.1e9 and where[-1] == 10e9
    assert delay[0] == pytest.approx(expected[0], abs=0.01e-12)
    assert delay[-1] == pytest.approx(expected[1], abs=0.01e-12)
    assert spread == pytest.approx(abs(slope) * math.log(100), abs=0.01e-12)


@pytest.mark.parametrize("frequency", [[0.11e9, 1e9, 10e9], [0.1e9, 1e9, 9.9e9]], ids=["low", "high"])
def test_edge_values_short_of_the_band_fail(frequency):
    with pytest.raises(figures.FigureError, match="do not reach both ends of the 0.1 to 10 GHz band"):
        figures.at_edges(frequency, [1.0, 2.0, 3.0], figures.FLAT_BAND)


def test_edge_values_on_the_band_ends_are_taken_as_they_are():
    where, values = figures.at_edges([0.05e9, 0.1e9, 1e9, 10e9, 20e9], [9.0, 1.0, 2.0, 3.0, 9.0], figures.FLAT_BAND)
    assert list(where) == [0.1e9, 1e9, 10e9] and list(values) == [1.0, 2.0, 3.0]


def test_group_delay_without_a_point_below_the_band_fails():
    # A grid that starts at 0.1 GHz has no pair of points around it
    frequency = decade_grid(100)
    with pytest.raises(figures.FigureError, match="needs a point beyond each end"):
        figures.group_delay(sweep(frequency, s21=all_pass(frequency)))


@pytest.mark.parametrize("delay, fails", [(2.2e-9, True), (2.0e-9, False)])
def test_phase_step_too_wide_to_unwrap_fails(delay, fails):
    # The widest step the delay needs is 10 to 10.219 GHz: 2.2 ns turns S21 by 3.03 rad there, past
    # 0.9 pi = 2.83 rad, and 2.0 ns by 2.75 rad
    frequency = grid()
    response = numpy.exp(-2j * math.pi * frequency * delay)
    if fails:
        with pytest.raises(figures.FigureError, match="from 10 GHz to the next point, too far to unwrap"):
            figures.group_delay(sweep(frequency, s21=response))
    else:
        assert figures.group_delay_spread(sweep(frequency, s21=response)) < 1e-15


# Stability

def test_fixed_two_port_mu_by_hand():
    # delta = 0.15j - 0.2; mu = 0.75 / (|0.225 - 0.1j| + 0.2) = 1.680780,
    # mu' = 0.91 / (|0.06 + 0.455j| + 0.2) = 1.381008
    s = numpy.array([[[0.5j, 0.1], [2.0, 0.3]]])
    mu, mu_prime = figures.stability(s)
    print(f"fixed two-port: mu {mu[0]:.6f}, mu' {mu_prime[0]:.6f}")
    assert mu[0] == pytest.approx(1.680780, rel=1e-6)
    assert mu_prime[0] == pytest.approx(1.381008, rel=1e-6)
    assert figures.mu_min(sweep(grid(), s11=0.5j, s12=0.1, s21=2.0, s22=0.3)) == pytest.approx(1.381008, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_the_least_in_both_orders(order):
    frequency = grid()
    lower = frequency < 3e9
    first, second = (lower, ~lower)[::order]
    two_port = numpy.zeros((len(frequency), 2, 2), dtype=complex)
    two_port[first] = [[0.5j, 0.1], [2.0, 0.3]]
    two_port[second] = [[0.2, 0.2], [3.0, 0.6j]]
    found = figures.mu_min(figures.Sweep(frequency, two_port))
    least = min(min(values) for values in figures.stability(numpy.array([[[0.5j, 0.1], [2.0, 0.3]],
                                                                         [[0.2, 0.2], [3.0, 0.6j]]])))
    print(f"order {order}: mu_min {found:.6f}")
    assert found == pytest.approx(least, rel=1e-12)
    assert found < 1.381008

    # Swap the ports, so that mu and mu' change roles
    swapped = two_port[:, ::-1, ::-1]
    assert figures.mu_min(figures.Sweep(frequency, swapped)) == pytest.approx(found, rel=1e-12)


def test_mu_min_stops_at_40_ghz():
    frequency = figures.GRID_START * 2 ** (numpy.arange(9 * 32 + 6) / 32)
    s11 = numpy.where(frequency > 40e9 * (1 + 1e-9), 0.99, 0.1)
    result = figures.mu_min(sweep(frequency, s11=s11, s12=0.1, s21=2.0, s22=0.1))
    assert result > 1


def falling_mu(frequency, top=3.0):
    """A two-port whose mu and mu-prime are both top - log10(f / 0.1 GHz): with S11 = S22 = 0, mu = 1 / |S12 S21|."""
    mu = top - numpy.log10(numpy.asarray(frequency) / 0.1e9)
    return sweep(frequency, s12=1 / (2 * mu), s21=2.0)


@pytest.mark.parametrize("points_per_decade", [100, 200, 400, 800])
def test_mu_min_reads_40_ghz_itself_on_a_decade_grid(points_per_decade):
    # No point of these grids lies on 40 GHz, and mu falls toward it: by hand 3 - log10(400) = 0.397940
    frequency = decade_grid(points_per_decade)
    last = frequency[frequency <= 40e9][-1]
    found = figures.mu_min(falling_mu(frequency))
    print(f"{points_per_decade} a decade: last point below 40 GHz {last / 1e9:.4f} GHz; mu_min {found:.6f}, on the "
          f"points alone {3 - math.log10(last / 0.1e9):.6f}")
    assert found == pytest.approx(3 - math.log10(400), abs=1e-9)


def test_mu_min_reads_0_1_ghz_itself():
    # mu rises from 0.1 GHz, which lies between two octave-grid points: by hand 1 at 0.1 GHz
    frequency = grid()
    assert not numpy.any(numpy.isclose(frequency, 0.1e9, rtol=1e-4))
    mu = 1 + numpy.log10(frequency / 0.1e9)
    found = figures.mu_min(sweep(frequency, s12=1 / (2 * mu), s21=2.0))
    print(f"mu rising from 0.1 GHz: mu_min {found:.9f}, by hand 1")
    assert found == pytest.approx(1.0, abs=1e-9)


# Match and ripple

@pytest.mark.parametrize("order", [1, -1])
def test_largest_match_in_both_orders(order):
    frequency = grid()
    low, high = (0.1, 0.2)[::order]
    reflection = numpy.where(frequency < 5e9, low, high)
    for row in (1, 2):
        two_port = sweep(frequency, s21=2.0, **{f"s{row}{row}": reflection})
        assert figures.largest_db(two_port, row, row) == pytest.approx(20 * math.log10(0.2), abs=1e-9)


def test_match_band_ends_at_10_ghz():
    frequency = grid()
    inside = numpy.where(numpy.isclose(frequency, 10e9), 0.5, 0.1)
    outside = numpy.where(numpy.isclose(frequency, frequency[225]), 0.5, 0.1)
    print(f"last point in the band {frequency[224] / 1e9:.4f} GHz, first past it {frequency[225] / 1e9:.4f} GHz")
    assert figures.largest_db(sweep(frequency, s11=inside), 1, 1) == pytest.approx(20 * math.log10(0.5))
    assert figures.largest_db(sweep(frequency, s11=outside), 1, 1) == pytest.approx(20 * math.log10(0.1))


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_in_both_orders(order):
    # |S21| runs 2 dB a decade up or down in log frequency, so 4 dB over 0.1 to 10 GHz, neither edge on the grid
    frequency = grid(shift=0.5)
    gain_db = order * 2 * numpy.log10(frequency / 1e9)
    value = figures.ripple_db(sweep(frequency, s21=10 ** (gain_db / 20)))
    print(f"order {order}: ripple {value:.6f} dB, by hand 4")
    assert value == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("row", [1, 2])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_largest_match_reads_both_band_edges(row, order):
    # |S| in dB runs 5 dB a decade from -25 dB at 1 GHz: by hand -20 dB at 10 GHz rising, at 0.1 GHz falling
    frequency = grid(shift=0.5)
    level_db = -25 + order * 5 * numpy.log10(frequency / 1e9)
    found = figures.largest_db(sweep(frequency, s21=2.0, **{f"s{row}{row}": 10 ** (level_db / 20)}), row, row)
    inside = level_db[(frequency > 0.1e9) & (frequency < 10e9)].max()
    print(f"S{row}{row} {'rising' if order > 0 else 'falling'}: largest {found:.6f} dB, on the points alone "
          f"{inside:.6f} dB, by hand -20")
    assert found == pytest.approx(-20.0, abs=1e-9)


# DC power

def test_dc_power_by_hand():
    # 1.2 V times 2 mA, 24 mA and 0.1 mA drawn: 31.32 mW
    assert figures.dc_power([(1.2, -2e-3), (1.2, -24e-3), (1.2, -0.1e-3)]) == pytest.approx(31.32e-3, rel=1e-12)


def test_dc_power_that_is_absorbed_or_missing_fails():
    with pytest.raises(figures.FigureError, match="draws power"):
        figures.dc_power([(1.2, 2e-3)])
    with pytest.raises(figures.FigureError, match="no supply"):
        figures.dc_power([])


# Grid

@pytest.mark.parametrize("frequency", [grid(), grid(64), grid(shift=0.5), decade_grid(1000)],
                         ids=["32-an-octave", "64-an-octave", "half-step-off", "1000-a-decade"])
def test_grid_as_fine_as_the_converged_one_passes(frequency):
    figures.check_grid(sweep(frequency, s21=1.0))


def straddling_grid():
    """The octave grid with the step across 0.1 GHz widened to 1/31 octave, just past the limit."""
    frequency = grid()
    below = numpy.flatnonzero(frequency < 0.1e9)[-1]
    widened = frequency.copy()
    widened[below] = frequency[below + 1] * 2 ** (-1 / 31)
    return widened


@pytest.mark.parametrize("frequency, message", [
    (grid(31), "coarser than 32"),
    (decade_grid(20), "coarser than 32"),
    (decade_grid(100), "30.1 points an octave, coarser than 32"),
    (numpy.delete(grid(), 150), "coarser than 32"),
    (straddling_grid(), "the step from 0.09908 GHz is 31.0 points an octave, coarser than 32"),
    (grid()[:-1], "short of the 0.1 to 40 GHz band"),
    (grid()[18:], "short of the 0.1 to 40 GHz band"),
], ids=["31-an-octave", "20-a-decade", "100-a-decade", "gap", "step-across-0.1-ghz", "stops-at-39.1-ghz",
        "starts-at-0.11-ghz"])
def test_grid_too_coarse_or_too_short_fails(frequency, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.measure(sweep(frequency, s11=0.1, s12=0.05, s21=2.0, s22=0.1), [(1.2, -0.01)])


def test_sweep_with_a_bad_value_fails():
    frequency = grid()
    with pytest.raises(figures.FigureError, match="not finite"):
        sweep(frequency, s21=numpy.where(frequency > 1e9, numpy.nan, 1.0))
    with pytest.raises(figures.FigureError, match="increasing"):
        sweep(frequency[::-1], s21=1.0)


# Convergence

CONVERGED = {"s21_db": 8.7, "bw_ghz": 15.6, "s11_max_db": -20.3, "s22_max_db": -23.3, "mu_min": 1.68, "ripple_db": 1.28,
             "gd_spread_ps": 106.6}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("name, just_inside, just_past", [
    ("s21_db", 0.0499, 0.0501), ("s11_max_db", 0.0499, 0.0501), ("s22_max_db", 0.0499, 0.0501),
    ("ripple_db", 0.0499, 0.0501), ("gd_spread_ps", 0.999, 1.001),
    ("bw_ghz", 0.00499, 0.00501), ("mu_min", 0.00499, 0.00501),
])
def test_convergence_just_inside_and_just_past_each_limit(name, just_inside, just_past, order):
    # Relative limits are fractions of the finer grid's value
    relative = figures.CONVERGENCE[name][1] == "%"
    for step, fails in ((just_inside, False), (just_past, True)):
        fine = dict(CONVERGED)
        coarse = dict(CONVERGED)
        if relative:
            coarse[name] = fine[name] * (1 + order * step)
        else:
            coarse[name] = fine[name] + order * step
        misses = figures.unconverged(coarse, fine)
        print(f"{name} {'+' if order > 0 else '-'}{step:g}: {misses}")
        assert [miss.split()[0] for miss in misses] == ([name] if fails else [])


@pytest.mark.parametrize("edit, message", [
    (lambda found: found.pop("gd_spread_ps"), "gd_spread_ps: missing from the fine grid's figures"),
    (lambda found: found.update(mu_min=math.nan), "mu_min: nan on the fine grid"),
], ids=["missing", "nan"])
def test_convergence_of_a_missing_or_bad_figure_fails(edit, message):
    fine = dict(CONVERGED)
    edit(fine)
    with pytest.raises(figures.FigureError, match=message):
        figures.unconverged(CONVERGED, fine)


# Result files

def test_bench_files_of_the_pad_by_hand():
    # The ngspice run of the 6.02 dB T pad (pad_dist_amp.spice, test_bench_on_the_pad_by_hand): S21 = 0.5,
    # mu = 1 / 0.25 = 4 and 1.2 V times 26.1 mA
    result = figures.measure(figures.read_touchstone(CASES / "pad.s2p"),
                             figures.read_supplies(CASES / "pad_dc.txt", SUPPLIES))
    print(result.values)
    assert list(result.values) == NAMES
    assert result.values["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-5)
    assert result.values["pdc_mw"] == pytest.approx(31.32, rel=1e-5)
    assert result.values["mu_min"] == pytest.approx(4.0, rel=1e-3)
    assert result.values["s11_max_db"] < -60 and result.values["s22_max_db"] < -60
    assert result.values["bw_ghz"] == pytest.approx(39.9, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("absent.s2p", "no such file"),
    ("garbled.s2p", "not a Touchstone file"),
    ("one_port.s1p", "holds 1 ports"),
])
def test_bad_touchstone_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.read_touchstone(CASES / name)


def test_empty_touchstone_fails(tmp_path):
    (tmp_path / "sp.s2p").write_text("")
    with pytest.raises(figures.FigureError, match="not a Touchstone file"):
        figures.read_touchstone(tmp_path / "sp.s2p")


def test_other_port_impedance_fails(tmp_path):
    (tmp_path / "sp.s2p").write_text((CASES / "pad.s2p").read_text().replace("R 50", "R 75"))
    with pytest.raises(figures.FigureError, match="not 50 ohm"):
        figures.read_touchstone(tmp_path / "sp.s2p")


@pytest.mark.parametrize("name, message", [
    ("absent_dc.txt", "no such file"),
    ("garbled_dc.txt", "garbled"),
    ("missing_dc.txt", r"no value printed for i\(vdrain\)"),
])
def test_bad_operating_point_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.read_supplies(CASES / name, SUPPLIES)


# Post script

def post(folder):
    return subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, cwd=ROOT)


def test_post_prints_every_figure(tmp_path):
    shutil.copyfile(CASES / "pad.s2p", tmp_path / "sp.s2p")
    shutil.copyfile(CASES / "pad_dc.txt", tmp_path / "sp_dc.txt")
    done = post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert printed == NAMES


@pytest.mark.parametrize("missing", ["sp.s2p", "sp_dc.txt"])
def test_post_fails_without_a_result_file(tmp_path, missing):
    shutil.copyfile(CASES / "pad.s2p", tmp_path / "sp.s2p")
    shutil.copyfile(CASES / "pad_dc.txt", tmp_path / "sp_dc.txt")
    (tmp_path / missing).unlink()
    done = post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert f"{missing}: no such file" in done.stderr


# Bench runs on stand-ins

def bench_deck(stand_in, corner):
    """The sp bench as signoff runs it: corner models, temperature and vdd, then the cells and the deck."""
    lines = BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"sp bench at {corner.name}", *corner.library_lines(), f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", stand_in, *body, ".end"]) + "\n"


def run_bench(stand_in, folder, corner_name="tt"):
    corner = next(corner for corner in corners.read_corners() if corner.name == corner_name)
    spice.run(bench_deck(stand_in, corner), folder, name="sp")
    done = post(folder)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return spice.parse(done.stdout, NAMES)


def data_lines(path):
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("!")]


def test_bench_on_the_pad_by_hand(tmp_path):
    values = run_bench((CASES / "pad_dist_amp.spice").read_text(), tmp_path)
    assert values["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert values["pdc_mw"] == pytest.approx(31.32, rel=1e-5)
    assert values["mu_min"] == pytest.approx(4.0, rel=1e-3)
    frequency = figures.read_touchstone(tmp_path / "sp.s2p").frequency
    print(f"{len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    assert numpy.allclose(frequency, grid(), rtol=1e-6, atol=0)
    assert frequency[192] == 5e9 and frequency[-1] == 40e9

    # The case files are this run's output, its comment lines aside
    assert data_lines(tmp_path / "sp.s2p") == data_lines(CASES / "pad.s2p")
    assert (tmp_path / "sp_dc.txt").read_text() == (CASES / "pad_dc.txt").read_text()


def cascode_stand_in(gain, bias_cell):
    """One gain cell with its bias cell, 50 ohm terminations and VDD decoupling, wired to dist_amp's pins."""
    termination = description.Resistor("rppd", 4.0, 0.5)
    decoupling = description.Capacitor(75.0, 75.0)
    return "\n".join([
        netlist.gain_cell(gain, "tests/test_figures.py"),
        bias.subcircuit(bias_cell, "tests/test_figures.py"),
        ".subckt dist_amp RFIN RFOUT VDD IBIAS VSS",
        f"X1 RFIN RFOUT VGB VDD VSS {gain.name}",
        f"Xbias IBIAS VGB VDD VSS {bias.NAME}",
        netlist.resistor("Rgate", "RFIN", "VSS", termination),
        netlist.resistor("Rdrain", "RFOUT", "VDD", termination),
        *[netlist.cmim(f"Cdecouple{index}", "VDD", "VSS", decoupling) for index in range(8)],
        ".ends dist_amp",
    ])


def test_bench_on_a_cascode_stand_in(tmp_path):
    gain = next(cell for cell in reader.read_gain_cells(DESIGN) if cell.name == "cascode_w20")
    bias_cell = description.Bias(replica=description.Device(width=10.0, finger=5.0), filter=bias.FILTER,
                                 mirror_ratio=6)
    values = run_bench(cascode_stand_in(gain, bias_cell), tmp_path / "bench")
    for name in NAMES:
        assert math.isfinite(values[name]), name

    # The same cell and bias cell at the operating point: 1.2 V times the drain feed and the supply
    point = bias.operating_points(gain, bias_cell, tmp_path / "op").points[0]
    expected = 1.2 * (point.drain_current + point.supply_current) * 1e3
    print(f"pdc {values['pdc_mw']:.4f} mW against {expected:.4f} mW from the operating point")
    assert values["pdc_mw"] == pytest.approx(expected, rel=0.01)
    assert values["mu_min"] > 1
    assert values["s21_db"] < 0
