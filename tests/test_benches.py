# noise, p1db and twotone bench figure tests

import math
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from wittaper import corners, figures, rf, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

# Cubic stand-in coefficients, load volts per RFIN volt
A1, A3 = 2.0, 9.171


def level(dbm, impedance=50.0):
    """Amplitude (V) of a sine of the given power into the impedance."""
    return math.sqrt(2 * impedance * 1e-3 * 10 ** (dbm / 10))


def record(tones, step=2.5e-12, duration=10e-9, start=20e-9, offset=0.0):
    """A waveform of (frequency, dBm into 50 ohm, phase) tones on the bench's grid, both ends included."""
    time = start + step * numpy.arange(round(duration / step) + 1)
    value = offset + sum(level(power) * numpy.cos(2 * math.pi * frequency * time + phase)
                         for frequency, power, phase in tones)
    return rf.Waveform(time, value)


# Noise figure

def test_noise_figure_by_hand():
    # Added noise equal to the source's: F = 2 at 290 K, and at 125 C F = 1 + 398.15 / 290
    source = 1e-9
    at_standard = rf.noise_figure_db(rf.Noise(total=math.sqrt(2) * source, source=source, temperature=16.85))
    hot = rf.noise_figure_db(rf.Noise(total=math.sqrt(2) * source, source=source, temperature=125))
    print(f"twice the source's noise: {at_standard:.4f} dB at 290 K (by hand 3.0103), {hot:.4f} dB at 125 C "
          f"(by hand 3.7529)")
    assert at_standard == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert hot == pytest.approx(10 * math.log10(1 + 398.15 / 290), abs=1e-9)


def test_noiseless_amplifier_and_just_below():
    assert rf.noise_figure_db(rf.Noise(total=1e-9, source=1e-9, temperature=27)) == 0
    with pytest.raises(figures.FigureError, match="some contribution is negative"):
        rf.noise_figure_db(rf.Noise(total=1e-9 * (1 - 1e-9), source=1e-9, temperature=27))


@pytest.mark.parametrize("noise, message", [
    (rf.Noise(total=1e-9, source=0.0, temperature=27), "passes no signal"),
    (rf.Noise(total=math.nan, source=1e-9, temperature=27), "total noise entry is nan"),
    (rf.Noise(total=1e-9, source=1e-9, temperature=-273.2), "sits at -273.2 C"),
], ids=["no-source", "nan", "below-absolute-zero"])
def test_unusable_noise_fails(noise, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.noise_figure_db(noise)


def test_noise_file_of_the_amplifier():
    # The tt run of the amplifier: (2.13756 / 1.19795)^2 = 3.1839 at 300.15 K
    noise = rf.read_noise(CASES / "noise.txt")
    value = rf.noise_figure_db(noise)
    expected = 10 * math.log10(1 + ((2.1375611255 / 1.1979506451) ** 2 - 1) * 300.15 / 290)
    print(f"noise.txt: {value:.4f} dB, by hand {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("noise_garbled.txt", "garbled"),
    ("noise_without_source.txt", r"no value printed for onoise_rsource"),
])
def test_bad_noise_file_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.read_noise(CASES / name)


def test_contributions():
    assert rf.check_contributions(CASES / "contributions.txt") == 6


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("contributions_nan.txt", "nsg13_lv_nmos is nan"),
    ("contributions_negative.txt", "nsg13_lv_nmos is -8.61"),
    ("contributions_garbled.txt", "line 2 is garbled"),
])
def test_bad_contributions_fail(name, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.check_contributions(CASES / name)


def test_empty_contributions_fail(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text("\n")
    with pytest.raises(figures.FigureError, match="no noise entry"):
        rf.check_contributions(tmp_path / "noise_contributions.txt")


# Tones

def test_amplitude_of_a_tone_by_hand():
    # 0 dBm into 50 ohm is 0.31623 V; the offset and the tone 0.1 GHz away fall on other bins
    waveform = record([(5e9, 0.0, 0.7), (5.1e9, 10.0, -1.2)], offset=-0.135)
    found = rf.amplitude(waveform, 5e9)
    print(f"0 dBm tone: {found:.8f} V, by hand 0.31622777 V")
    assert found == pytest.approx(level(0.0), rel=1e-9)
    assert rf.delivered_dbm(found) == pytest.approx(0.0, abs=1e-8)
    assert rf.available_dbm(2 * found) == pytest.approx(0.0, abs=1e-8)


@pytest.mark.parametrize("excess, fails", [(1.5e-4, True), (0.5e-4, False)])
def test_whole_periods_only(excess, fails):
    # 10 ns holds 50 periods of 5 GHz; shift the tone by a fraction of a period over the record
    frequency = (50 + excess) / 10e-9
    waveform = record([(frequency, 0.0, 0.0)])
    if fails:
        with pytest.raises(figures.FigureError, match="not a whole number"):
            rf.amplitude(waveform, frequency)
    else:
        assert rf.amplitude(waveform, frequency) == pytest.approx(level(0.0), rel=1e-6)


@pytest.mark.parametrize("step, fails", [(10e-9 / 395, True), (10e-9 / 400, False)])
def test_samples_a_period(step, fails):
    # 5 GHz over 10 ns is 50 periods: 395 steps give 7.9 samples a period, 400 give 8
    waveform = record([(5e9, 0.0, 0.0)], step=step)
    if fails:
        with pytest.raises(figures.FigureError, match="fewer than 8 samples a period"):
            rf.amplitude(waveform, 5e9)
    else:
        assert rf.amplitude(waveform, 5e9) == pytest.approx(level(0.0), rel=1e-9)


def test_uneven_or_bad_records_fail():
    time = numpy.arange(11) * 1e-12
    uneven = time.copy()
    uneven[5] += 0.01e-12
    with pytest.raises(figures.FigureError, match="uniform"):
        rf.Waveform(uneven, numpy.zeros(11))
    with pytest.raises(figures.FigureError, match="uniform"):
        rf.Waveform(time[::-1], numpy.zeros(11))
    with pytest.raises(figures.FigureError, match="not finite"):
        rf.Waveform(time, numpy.where(time > 5e-12, numpy.nan, 0.0))
    with pytest.raises(figures.FigureError, match="too short"):
        rf.Waveform(time[:2], numpy.zeros(2))


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("record_garbled.txt", "line 3 is garbled"),
    ("record_short.txt", "holds 2 samples"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.read_waveform(CASES / name)


# Compression

def cubic_steps(powers=(-30, -20, -12, -10, -8, -6, -4, -2, 0, 2, 4, 6, 8), a1=A1, a3=A3):
    """Steps of the cubic, with RFIN at half the source amplitude."""
    steps = []
    for power in powers:
        x = math.sqrt(100 * 1e-3 * 10 ** (power / 10))
        steps.append(rf.Step(power, rf.delivered_dbm(abs(a1 * x - 0.75 * a3 * x ** 3))))
    return steps


def cubic_output_p1db(a1=A1, a3=A3):
    """Output 1 dB point (dBm) of the cubic: a3 / a1 x^2 = (1 - 10^(-1/20)) / 0.75, about 0.145."""
    x = math.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * a1 / a3)
    return rf.available_dbm(2 * x) + 20 * math.log10(a1) - 1


def test_cubic_compression_by_hand():
    point = rf.compression_point(cubic_steps())
    expected = cubic_output_p1db()
    print(f"cubic: output P1dB {point.output_dbm:.4f} dBm at {point.input_dbm:.4f} dBm in, by hand {expected:.4f} "
          f"dBm at -5.0000 dBm in; small-signal gain {point.small_signal_gain_db:.4f} dB")
    assert point.output_dbm == pytest.approx(expected, abs=0.2)

    # The reference at -30 dBm is itself 0.003 dB compressed
    x = math.sqrt(100 * 1e-6)
    assert point.small_signal_gain_db == pytest.approx(20 * math.log10(A1 - 0.75 * A3 * x ** 2), abs=1e-9)


def test_compression_between_two_steps_by_hand():
    # Gain 10 dB, then 9.5 dB at 0 dBm and 8.5 dB at 2 dBm: 9 dB at 1 dBm in, so 10 dBm out
    steps = [rf.Step(-30, -20), rf.Step(0, 9.5), rf.Step(2, 10.5)]
    point = rf.compression_point(steps)
    assert point.input_dbm == pytest.approx(1.0, abs=1e-12)
    assert point.output_dbm == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("last_gain, fails", [(9.1, True), (8.99, False)])
def test_sweep_just_short_of_compression(last_gain, fails):
    # Small-signal gain 10 dB; the last step is 0.9 dB down, 0.1 dB short, or 1.01 dB down
    steps = [rf.Step(-30, -20), rf.Step(-10, -0.2), rf.Step(0, 9.6), rf.Step(2, 2 + last_gain)]
    if fails:
        with pytest.raises(figures.FigureError, match="at most 0.900 dB below .* short of 1 dB"):
            rf.compression_point(steps)
    else:
        point = rf.compression_point(steps)
        print(f"1.01 dB at the last step: P1dB {point.output_dbm:.4f} dBm at {point.input_dbm:.4f} dBm in")
        assert 0 < point.input_dbm < 2


def test_linear_sweep_fails_naming_the_deepest_step_in_both_orders():
    steps = [rf.Step(-30, -20), rf.Step(-10, -0.5), rf.Step(0, 9.8), rf.Step(2, 11.9)]
    for order in (steps, steps[::-1]):
        with pytest.raises(figures.FigureError, match=r"at most 0.500 dB below .*at -10 dBm in"):
            rf.compression_point(order)


def test_compression_in_any_order():
    steps = cubic_steps()
    expected = rf.compression_point(steps)
    shuffled = list(steps)
    random.Random(7).shuffle(shuffled)
    for order in (steps[::-1], shuffled):
        assert rf.compression_point(order) == expected


def test_expansion_keeps_the_lowest_step_as_reference():
    # The gain rises 0.5 dB before it falls; 1 dB below the lowest step's 10 dB is 9 dB, at 3 dBm in
    steps = [rf.Step(-30, -20), rf.Step(-10, 0.5), rf.Step(0, 10.5), rf.Step(2, 12), rf.Step(4, 12)]
    point = rf.compression_point(steps)
    print(f"expanding: reference {point.small_signal_gain_db:.2f} dB, P1dB {point.output_dbm:.4f} dBm")
    assert point.small_signal_gain_db == 10
    assert point.input_dbm == pytest.approx(3.0, abs=1e-12)
    assert point.output_dbm == pytest.approx(12.0, abs=1e-12)


def test_first_fall_counts_though_the_gain_recovers():
    # A cubic driven past its fold gains again; the first crossing stands
    steps = [rf.Step(-30, -20), rf.Step(0, 9.5), rf.Step(2, 10.5), rf.Step(4, 10), rf.Step(6, 16)]
    assert rf.compression_point(steps).input_dbm == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("steps, message", [
    ([rf.Step(-30, -20)], "two steps or more"),
    ([rf.Step(-30, -20), rf.Step(-30, -21)], "two steps at -30 dBm"),
    ([rf.Step(-30, -20), rf.Step(0, math.nan)], "output of nan"),
], ids=["one-step", "same-power", "nan"])
def test_unusable_sweep_fails(steps, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.compression_point(steps)


def test_step_list_by_hand():
    # 0.0632456 V open circuit behind 50 ohm is -20.0000 dBm available
    steps = rf.read_steps(CASES / "steps.txt")
    print(steps)
    assert [index for index, _, _ in steps] == [0, 1, 2]
    assert [power for _, power, _ in steps] == pytest.approx([-30.0, -20.0, -10.0], abs=1e-4)
    assert all(frequency == 5e9 for _, _, frequency in steps)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("steps_garbled.txt", "line 3 is garbled"),
    ("steps_mislisted.txt", r"line 4 lists -10 dBm but its source amplitude gives -16.0206 dBm"),
    ("steps_without_header.txt", "its first line is not"),
])
def test_bad_step_list_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.read_steps(CASES / name)


def write_sweep(folder, powers=(-30, -20), frequency=5e9, gain_db=6.0, duration=2e-9):
    """A p1db run folder of linear steps, the load voltage written as wrdata does."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [rf.STEPS_HEADER]
    for index, power in enumerate(powers):
        waveform = record([(frequency, power + gain_db, 0.3)], duration=duration, start=1e-9)
        rows = [f" {time:.8e}  {value:.8e} " for time, value in zip(waveform.time, waveform.value)]
        (folder / f"p1db_{index}.txt").write_text("\n".join(rows) + "\n")
        lines.append(f"{index} {power} {math.sqrt(400 * 1e-3 * 10 ** (power / 10)):.6g} {frequency:g}")
    (folder / "p1db_steps.txt").write_text("\n".join(lines) + "\n")


def test_sweep_folder_by_hand(tmp_path):
    write_sweep(tmp_path, powers=(-30, -20, -10))
    steps = rf.compression_sweep(tmp_path)
    print([f"{step.input_dbm:.4f} in, {step.output_dbm:.4f} out" for step in steps])
    for step, power in zip(steps, (-30, -20, -10)):
        assert step.input_dbm == pytest.approx(power, abs=1e-4)
        assert step.gain_db == pytest.approx(6.0, abs=1e-4)


def test_short_record_of_a_later_step_fails(tmp_path):
    write_sweep(tmp_path, powers=(-30, -20, -10))
    lines = (tmp_path / "p1db_2.txt").read_text().splitlines()
    (tmp_path / "p1db_2.txt").write_text("\n".join(lines[:-80]) + "\n")
    with pytest.raises(figures.FigureError, match="unlike the first step's"):
        rf.compression_sweep(tmp_path)


def test_missing_record_of_a_step_fails(tmp_path):
    write_sweep(tmp_path, powers=(-30, -20, -10))
    (tmp_path / "p1db_1.txt").unlink()
    with pytest.raises(figures.FigureError, match="p1db_1.txt: no such file"):
        rf.compression_sweep(tmp_path)


# Intercept

def two_tone(lower_product=-70.0, upper_product=-70.0, floor=-120.0, tone=-10.0):
    return record([(4.7e9, lower_product, 0.4), (4.9e9, tone, 0.0), (5.0e9, floor, 1.0), (5.1e9, tone, 2.0),
                   (5.3e9, upper_product, -0.5)], offset=0.2)


def test_intercept_by_hand():
    # Tones at -10 dBm and products at -70 dBm: 60 dB down, so the intercept is 30 dB above the tones
    result = rf.intercept(two_tone(), 4.9e9, 5.1e9)
    print(f"tones {result.tones_dbm}, products {result.products_dbm}, floor {result.floor_dbm:.3f}: "
          f"OIP3 {result.output_dbm:.6f} dBm, by hand 20")
    assert result.output_dbm == pytest.approx(20.0, abs=1e-6)
    assert result.floor_dbm == pytest.approx(-120.0, abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(-70.0, -66.0), (-66.0, -70.0)])
def test_unequal_sides_average_in_both_orders(lower, upper):
    # Sides of 20 and 18 dBm average to 19 dBm whichever is the stronger product
    result = rf.intercept(two_tone(lower_product=lower, upper_product=upper), 4.9e9, 5.1e9)
    print(f"products {lower:g} and {upper:g} dBm: sides {result.sides_dbm}, OIP3 {result.output_dbm:.6f} dBm")
    assert result.sides_dbm == pytest.approx((-10 + (-10 - lower) / 2, -10 + (-10 - upper) / 2), abs=1e-6)
    assert result.output_dbm == pytest.approx(19.0, abs=1e-6)


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("below, fails", [(39.9, True), (40.1, False)])
def test_suppression_just_past_its_limit(side, below, fails):
    products = {"lower_product": -70.0, "upper_product": -70.0, f"{side}_product": -10.0 - below}
    waveform = two_tone(**products)
    if fails:
        with pytest.raises(figures.FigureError, match=f"the {side} third-order product lies 39.90 dB below"):
            rf.intercept(waveform, 4.9e9, 5.1e9)
    else:
        rf.intercept(waveform, 4.9e9, 5.1e9)


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("above, fails", [(19.9, True), (20.1, False)])
def test_floor_margin_just_past_its_limit(side, above, fails):
    products = {"lower_product": -60.0, "upper_product": -60.0, f"{side}_product": -70.0}
    waveform = two_tone(floor=-70.0 - above, **products)
    if fails:
        with pytest.raises(figures.FigureError, match=f"the {side} third-order product lies 19.90 dB above"):
            rf.intercept(waveform, 4.9e9, 5.1e9)
    else:
        rf.intercept(waveform, 4.9e9, 5.1e9)


def test_tones_out_of_order_fail():
    with pytest.raises(figures.FigureError, match="not two increasing"):
        rf.intercept(two_tone(), 5.1e9, 4.9e9)
    with pytest.raises(figures.FigureError, match="not a whole number"):
        rf.intercept(two_tone(), 4.95e9, 5.05e9)


def test_tone_file():
    low, high, amplitude = rf.read_tones(CASES / "tones.txt")
    assert (low, high) == (4.9e9, 5.1e9)
    assert rf.available_dbm(amplitude) == pytest.approx(-20.0, abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("tones_garbled.txt", "line 2 is garbled"),
    ("noise.txt", "garbled, it must hold"),
])
def test_bad_tone_file_fails(name, message):
    with pytest.raises(figures.FigureError, match=message):
        rf.read_tones(CASES / name)


# Post scripts

def post(bench, folder):
    return subprocess.run([sys.executable, str(BENCHES / f"{bench}_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, cwd=ROOT)


def test_noise_post_prints_its_figure(tmp_path):
    shutil.copyfile(CASES / "noise.txt", tmp_path / "noise.txt")
    shutil.copyfile(CASES / "contributions.txt", tmp_path / "noise_contributions.txt")
    done = post("noise", tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert spice.parse(done.stdout, ["nf_db"])["nf_db"] == pytest.approx(5.1326, abs=1e-4)


@pytest.mark.parametrize("missing", ["noise.txt", "noise_contributions.txt"])
def test_noise_post_fails_without_a_result_file(tmp_path, missing):
    shutil.copyfile(CASES / "noise.txt", tmp_path / "noise.txt")
    shutil.copyfile(CASES / "contributions.txt", tmp_path / "noise_contributions.txt")
    (tmp_path / missing).unlink()
    done = post("noise", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert f"{missing}: no such file" in done.stderr


def test_p1db_post_fails_without_compression(tmp_path):
    write_sweep(tmp_path, powers=(-30, -20, -10))
    done = post("p1db", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "short of 1 dB" in done.stderr


def test_p1db_post_fails_without_the_step_list(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "p1db_steps.txt").unlink()
    done = post("p1db", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "p1db_steps.txt: no such file" in done.stderr


def write_record(path, waveform, drop=0):
    """A record as wrdata writes it, less its last rows."""
    rows = [f" {time:.8e}  {value:.8e} " for time, value in zip(waveform.time, waveform.value)]
    path.write_text("\n".join(rows[:len(rows) - drop]) + "\n")


def test_twotone_post_prints_its_figure(tmp_path):
    write_record(tmp_path / "twotone.txt", two_tone())
    shutil.copyfile(CASES / "tones.txt", tmp_path / "twotone_tones.txt")
    done = post("twotone", tmp_path)
    print(done.stdout)
    assert done.returncode == 0
    assert spice.parse(done.stdout, ["oip3_dbm"])["oip3_dbm"] == pytest.approx(20.0, abs=1e-4)


@pytest.mark.parametrize("missing", ["twotone.txt", "twotone_tones.txt"])
def test_twotone_post_fails_without_a_result_file(tmp_path, missing):
    write_record(tmp_path / "twotone.txt", two_tone())
    shutil.copyfile(CASES / "tones.txt", tmp_path / "twotone_tones.txt")
    (tmp_path / missing).unlink()
    done = post("twotone", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert f"{missing}: no such file" in done.stderr


def test_twotone_post_fails_on_a_short_record(tmp_path):
    # 60 samples short of 10 ns leave 9.85 ns, 46.295 periods of the lower product at 4.7 GHz
    write_record(tmp_path / "twotone.txt", two_tone(), drop=60)
    shutil.copyfile(CASES / "tones.txt", tmp_path / "twotone_tones.txt")
    done = post("twotone", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "not a whole number" in done.stderr


# Bench runs on stand-ins and on the amplifier

def corner(name):
    return next(corner for corner in corners.read_corners() if corner.name == name)


STANDARD = corners.Corner(name="standard", process="tt", vdd=1.2, temp=16.85)


def bench_deck(bench, cells, at):
    """A bench as signoff runs it: corner models, temperature and vdd, then the cells and the deck."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"{bench} bench at {at.name}", *at.library_lines(), f".temp {at.temp:g}",
                      f".param vdd={at.vdd:g}", cells, *body, ".end"]) + "\n"


def run_bench(bench, cells, folder, at):
    spice.run(bench_deck(bench, cells, at), folder, name=bench)
    return post(bench, folder)


@pytest.mark.parametrize("at, expected", [
    (STANDARD, 10.0),
    (corner("slow_hot"), 10 * math.log10(1 + 9 * 398.15 / 290)),
], ids=["290K", "slow_hot"])
def test_noise_bench_on_a_10_db_pad_by_hand(tmp_path, at, expected):
    # A matched pad at 290 K has NF = L; at T its added noise scales as T / 290
    done = run_bench("noise", (CASES / "pad_10db_dist_amp.spice").read_text(), tmp_path, at)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    value = spice.parse(done.stdout, ["nf_db"])["nf_db"]
    print(f"10 dB pad at {at.temp:g} C: NF {value:.4f} dB, by hand {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=0.1)

    # Check the source's share against 4kTR through the pad and the 50 ohm load
    noise = rf.read_noise(tmp_path / "noise.txt")
    share = math.sqrt(4 * BOLTZMANN * (at.temp + rf.KELVIN) * 50) / 2 / math.sqrt(10)
    assert noise.source == pytest.approx(share, rel=1e-4)


@pytest.mark.parametrize("name", ["tt", "slow_hot", "fast_cold"])
def test_kit_devices_give_finite_noise(tmp_path, name):
    done = run_bench("noise", (CASES / "kit_dist_amp.spice").read_text(), tmp_path, corner(name))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "all finite" in done.stdout
    assert math.isfinite(spice.parse(done.stdout, ["nf_db"])["nf_db"])
    names = (tmp_path / "noise_contributions.txt").read_text()
    assert "xdut.xmcs.nsg13_lv_nmos_idid" in names and "xdut.xrgate." in names


def test_p1db_bench_on_a_cubic_by_hand(tmp_path):
    done = run_bench("p1db", (CASES / "cubic_dist_amp.spice").read_text(), tmp_path, corner("tt"))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    value = spice.parse(done.stdout, ["op1db_dbm"])["op1db_dbm"]
    expected = cubic_output_p1db()
    print(f"cubic a1 {A1:g}, a3 {A3:g}: output P1dB {value:.4f} dBm, by hand {expected:.4f} dBm")
    assert value == pytest.approx(expected, abs=0.2)


def test_p1db_bench_on_a_pad_fails_clearly(tmp_path):
    done = run_bench("p1db", (CASES / "pad_10db_dist_amp.spice").read_text(), tmp_path, corner("tt"))
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "short of 1 dB" in done.stderr


def test_twotone_bench_on_a_cubic_by_hand(tmp_path):
    done = run_bench("twotone", (CASES / "cubic_dist_amp.spice").read_text(), tmp_path, corner("tt"))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    value = spice.parse(done.stdout, ["oip3_dbm"])["oip3_dbm"]

    # Input intercept amplitude at RFIN sqrt(4 a1 / (3 a3)), output a1 times that into 50 ohm
    expected = rf.delivered_dbm(A1 * math.sqrt(4 * A1 / (3 * A3)))
    print(f"cubic a1 {A1:g}, a3 {A3:g}: OIP3 {value:.4f} dBm, by hand {expected:.4f} dBm")
    assert value == pytest.approx(expected, abs=0.3)


def test_twotone_bench_on_a_pad_fails_clearly(tmp_path):
    done = run_bench("twotone", (CASES / "pad_10db_dist_amp.spice").read_text(), tmp_path, corner("tt"))
    print(done.stderr)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "too weak for an intercept" in done.stderr


# sp bench parameters

PAD_6DB = ROOT / "tests" / "cases" / "figures" / "pad_dist_amp.spice"


def sp_deck(at, parameters=None, bench_text=None):
    """The sp bench around the 6 dB pad as signoff runs it, each parameter set by a .param line after the
    title and another at the end, as signoff does for a row's at."""
    lines = (bench_text or (BENCHES / "sp.sp").read_text()).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    settings = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([f"sp bench at {at.name}", *at.library_lines(), f".temp {at.temp:g}", f".param vdd={at.vdd:g}",
                      *settings, PAD_6DB.read_text(), *body, *settings, ".end"]) + "\n"


def sp_figures(folder, at, parameters=None, bench_text=None):
    spice.run(sp_deck(at, parameters, bench_text), folder, name="sp")
    done = post("sp", folder)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return spice.parse(done.stdout, ["s21_db", "pdc_mw", "mu_min", "s11_max_db"])


def test_sp_bench_defaults_are_100_ua_and_vss_tied_to_the_bench_ground(tmp_path):
    text = (BENCHES / "sp.sp").read_text()
    lines = text.splitlines()
    assert lines.count(".param iref = 100u") == 1 and lines.count(".param lvss = 0") == 1
    assert "Iref reffeed refwire {iref}" in lines

    # VSS meets the bench at one node, through the inductance alone
    on_vss = [line for line in lines if line and not line.startswith(("*", ".")) and "VSS" in line.split()[1:]]
    print(f"sp bench: on VSS: {on_vss}")
    assert on_vss == ["Xdut RFIN RFOUT VDD IBIAS VSS dist_amp", "Lvss VSS 0 {lvss}"]

    # The zero default runs, and gives exactly what a 0 V source from VSS to ground gives
    tied = text.replace("Lvss VSS 0 {lvss}", "Vss VSS 0 0")
    default = sp_figures(tmp_path / "default", corner("tt"))
    source = sp_figures(tmp_path / "tied", corner("tt"), bench_text=tied)
    print(f"sp bench: 0 nH {default}, 0 V source {source}")
    assert default == source


def test_sp_bench_reference_current_by_hand(tmp_path):
    # The reference is fed from {vdd}, so 10 uA more adds 1.2 V x 10 uA = 0.012 mW at tt, and the pad
    # itself does not move
    nominal = sp_figures(tmp_path / "nominal", corner("tt"))
    high = sp_figures(tmp_path / "high", corner("tt"), {"iref": "110u"})
    step = high["pdc_mw"] - nominal["pdc_mw"]
    print(f"sp bench: {nominal['pdc_mw']:.5f} mW at 100 uA, {high['pdc_mw']:.5f} mW at 110 uA, step {step:.5f} mW, "
          f"by hand 0.01200 mW")
    assert step == pytest.approx(0.012, abs=2e-4)
    assert high["s21_db"] == nominal["s21_db"]


def test_sp_bench_ground_inductance_by_hand(tmp_path):
    # The pad's shunt arm of 200/3 ohm returns through VSS, which reaches AC ground through lvss and, in
    # parallel, through the VDD load of 599.5 ohm, the bond wire's 0.5 ohm and 1 nH. S21 of the T at
    # 5 GHz from its ABCD matrix, between 50 ohm ports.
    inductance = 1e-9
    omega = 2 * math.pi * 5e9
    ground = 1 / (1 / (1j * omega * inductance) + 1 / (600 + 1j * omega * 1e-9))
    series, shunt = 50 / 3, 200 / 3 + ground
    a, b = 1 + series / shunt, 2 * series + series ** 2 / shunt
    c, d = 1 / shunt, 1 + series / shunt
    expected = 20 * math.log10(abs(2 / (a + b / 50 + c * 50 + d)))

    tied = sp_figures(tmp_path / "tied", corner("tt"))
    found = sp_figures(tmp_path / "inductance", corner("tt"), {"lvss": "1n"})
    print(f"sp bench: S21 at 5 GHz {tied['s21_db']:.4f} dB tied, {found['s21_db']:.4f} dB with 1 nH, by hand "
          f"{expected:.4f} dB")
    assert found["s21_db"] == pytest.approx(expected, abs=0.01)
    assert found["s21_db"] - tied["s21_db"] > 0.4
