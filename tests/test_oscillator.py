# Ring oscillator tests

import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from wittaper import description, oscillator, spice, vco
from wittaper.oscillator import DeviceValues, OscillatorError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "oscillator"
DESIGN = ROOT / "designs" / "ring_vco.toml"
LIMIT = 10.0
ZERO = DeviceValues(gm=0.0, gds=0.0, cgg=0.0, cgd=0.0, cdg=0.0, cdd=0.0)


def ring(**changes):
    return dataclasses.replace(vco.read_ring(DESIGN), **changes)


def fails(item, field):
    with pytest.raises(description.DescriptionError, match=re.escape(field)) as error:
        item.check("ring")
    print(f"{field}: {error.value}")


# Description

def test_design_reads_and_checks():
    item = vco.read_ring(DESIGN)
    print(f"{item.name}: {item.stages} stages, {item.stage_current * 1e6:g} uA a stage, "
          f"control {item.control.values()} V")
    assert item.stages == 4
    assert item.mirror_ratio == pytest.approx(2.0)
    assert item.control.values()[0] == item.control.low and item.control.values()[-1] == item.control.high


@pytest.mark.parametrize("stages", [3, 8])
def test_stages_at_their_limits_pass(stages):
    ring(stages=stages).check("ring")


@pytest.mark.parametrize("stages", [2, 9, 4.0, True])
def test_stages_past_their_limits_fail(stages):
    fails(ring(stages=stages), "ring.stages")


def sized(finger, fingers=2, length=0.13):
    """A ring whose every device has the given fingers of one width."""
    device = vco.Transistor(width=fingers * finger, length=length)
    mirror = vco.Transistor(width=fingers * finger, length=0.5)
    return ring(finger=finger, direct=device, delayed=device, steering=device, tail=mirror, reference=mirror)


@pytest.mark.parametrize("finger", [0.15, 10.0])
def test_finger_at_its_limits_passes(finger):
    sized(finger).check("ring")


@pytest.mark.parametrize("finger", [0.145, 10.005, 2.003])
def test_finger_past_its_limits_fails(finger):
    fails(sized(finger), "ring.finger")


@pytest.mark.parametrize("fingers", [2, 128])
def test_finger_count_at_its_limits_passes(fingers):
    sized(2.0, fingers).check("ring")


@pytest.mark.parametrize("width, words", [(2.0, "1 finger"), (6.0, "3 finger"), (260.0, "130 fingers"),
                                          (13.0, "whole number")])
def test_device_width_past_its_limits_fails(width, words):
    item = ring(direct=vco.Transistor(width=width))
    with pytest.raises(description.DescriptionError, match=r"ring\.direct\.width") as error:
        item.check("ring")
    print(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("length", [0.13, 10.0])
def test_length_at_its_limits_passes(length):
    ring(steering=vco.Transistor(width=16.0, length=length)).check("ring")


@pytest.mark.parametrize("length", [0.125, 10.005])
def test_length_past_its_limits_fails(length):
    fails(ring(steering=vco.Transistor(width=16.0, length=length)), "ring.steering.length")


def test_tail_of_another_length_than_the_reference_fails():
    fails(ring(tail=vco.Transistor(width=32.0, length=0.52)), "ring.tail.length")


def control(**changes):
    return ring(control=dataclasses.replace(vco.read_ring(DESIGN).control, **changes))


@pytest.mark.parametrize("changes", [{"points": 5}, {"points": 21}, {"common_mode": 0.3}, {"common_mode": 1.2},
                                     {"low": -0.6}, {"high": 0.6}])
def test_control_at_its_limits_passes(changes):
    control(**changes).check("ring")


@pytest.mark.parametrize("changes, field", [({"points": 4}, "points"), ({"points": 22}, "points"),
                                            ({"points": 9.0}, "points"), ({"common_mode": 0.295}, "common_mode"),
                                            ({"common_mode": 1.205}, "common_mode"), ({"low": -0.605}, "low"),
                                            ({"high": 0.605}, "high"), ({"high": -0.3}, "high"),
                                            ({"low": 0.2}, "high")])
def test_control_past_its_limits_fails(changes, field):
    fails(control(**changes), f"ring.control.{field}")


@pytest.mark.parametrize("current", [1.0, 1000.0])
def test_reference_current_at_its_limits_passes(current):
    ring(reference_current_ua=current).check("ring")


@pytest.mark.parametrize("current", [0.99, 1000.5])
def test_reference_current_past_its_limits_fails(current):
    fails(ring(reference_current_ua=current), "ring.reference_current_ua")


def test_resistor_at_the_kit_width_passes_and_below_it_fails():
    ring(load=description.Resistor("rppd", 0.5, 7.4)).check("ring")
    fails(ring(load=description.Resistor("rppd", 0.495, 7.4)), "ring.load.width")


def test_load_that_is_not_rppd_fails():
    fails(ring(load=description.Resistor("rhigh", 1.0, 7.4)), "ring.load.kind")


@pytest.mark.parametrize("name", ["ring_vcö", "Ring_vco", "1ring", "inductor2"])
def test_ring_name_that_a_flow_tool_would_misread_fails(name):
    fails(ring(name=name), "ring.name")


@pytest.mark.parametrize("case, field", [("unknown_field.toml", "ring_vco.control.step"),
                                         ("unknown_field.toml", "unknown field"),
                                         ("missing_field.toml", "missing_field.delayed"),
                                         ("mistyped_field.toml", "mistyped_field.stages"),
                                         ("nokit.toml", "nokit.kit"),
                                         ("not_toml.toml", "not TOML"),
                                         ("no_such_file.toml", "no such file")])
def test_bad_description_files_fail_naming_the_field(case, field):
    path = CASES / case
    with pytest.raises(description.DescriptionError) as error:
        vco.read_ring(path)
    print(f"{case}: {error.value}")
    assert field.replace("ring_vco", "unknown_field") in str(error.value)


# Netlist

def test_netlist_holds_only_kit_devices_and_repeats_its_stages():
    item = vco.read_ring(DESIGN)
    text = oscillator.netlist_text(item, "designs/ring_vco.toml")
    print(text)
    assert ".subckt ring_vco VCTRLP VCTRLN IBIAS VDD VSS OUTP OUTN" in text
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert not [line for line in body if " m=" in line]
    for line in body:
        assert line.startswith("X"), line
        assert " 0 " not in line, line
    models = {line.split()[-1] if line.startswith("Xstage") else re.search(r"\b(sg13_lv_nmos|rppd)\b", line).group(1)
              for line in body}
    assert models == {"sg13_lv_nmos", "rppd", "ring_vco_stage"}
    stages = [line.split() for line in body if line.startswith("Xstage")]
    assert len(stages) == item.stages
    assert stages[0][1:3] == ["OUTN", "OUTP"], "the first stage takes the last one's outputs crossed"
    assert stages[-1][3:5] == ["OUTP", "OUTN"]
    assert "XMdirectp OUTN INP direct_common VSS sg13_lv_nmos w=12u l=0.13u ng=6" in text
    assert "XMtaild tail_direct BIAS VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16" in text


def test_committed_netlist_is_the_generated_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = oscillator.generate(str(DESIGN.relative_to(ROOT)), tmp_path)
    assert path.read_text() == (ROOT / "netlists" / "ring_vco.spice").read_text()


# Per-width fit

def test_per_width_fit_returns_a_line_and_its_residual():
    slope = DeviceValues(gm=0.06e-3, gds=5e-6, cgg=1.2e-15, cgd=0.5e-15, cdg=0.55e-15, cdd=0.7e-15)
    intercept = DeviceValues(gm=0.0, gds=1e-7, cgg=0.2e-15, cgd=0.01e-15, cdg=0.02e-15, cdd=0.1e-15)
    widths = (4.0, 8.0, 12.0)
    rows = [DeviceValues(**{name: getattr(intercept, name) + getattr(slope, name) * width
                            for name in oscillator.QUANTITIES}) for width in widths]
    fit = oscillator.PerWidth.fit(widths, rows)
    at = fit.at(12.0)
    print(f"fit: Cgg {at.cgg * 1e15:.4f} fF at 12 um, by hand {(0.2 + 1.2 * 12) :.4f} fF, residual {fit.residual:.2e}")
    assert at.cgg == pytest.approx(14.6e-15, rel=1e-9)
    assert at.cdb == pytest.approx((0.1 + 0.7 * 12 - 0.01 - 0.5 * 12) * 1e-15, rel=1e-9)
    assert fit.residual < 1e-9

    bent = rows[:2] + [dataclasses.replace(rows[2], cgg=rows[2].cgg * 1.1)]
    print(f"fit: with Cgg 10% high at 12 um, residual {oscillator.PerWidth.fit(widths, bent).residual * 100:.2f}%")
    assert oscillator.PerWidth.fit(widths, bent).residual > 0.01


def test_per_width_fit_of_two_widths_fails():
    with pytest.raises(OscillatorError, match="three widths"):
        oscillator.PerWidth.fit((4.0, 8.0), [ZERO, ZERO])


# Operating point

def operating_text(count, unbalance=0.0):
    lines = ["i(vdd) = -9.000000e-04"]
    for index in range(1, count + 1):
        for key, vector in oscillator.operating_vectors(index).items():
            value = {"direct_source": 0.5, "delayed_source": 0.5, "direct_current": 4e-5,
                     "delayed_current": 4e-5}.get(key, 1.0)
            if key == "late" and index == count:
                value += unbalance
            lines.append(f"{vector} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_balanced_operating_point_is_read():
    points, supply = oscillator.read_operating(operating_text(2), (-0.1, 0.1))
    print(f"operating: {len(points)} points, {supply * 1e3:.3f} mA a ring")
    assert supply == pytest.approx(4.5e-4)
    assert points[1]["output"] == 1.0


def test_unbalanced_operating_point_fails():
    with pytest.raises(OscillatorError, match=r"control \+0.1000 V: the stage nodes differ by 2.00 mV"):
        oscillator.read_operating(operating_text(2, unbalance=0.002), (-0.1, 0.1))


def test_operating_point_with_a_missing_line_fails():
    text = "\n".join(operating_text(2).splitlines()[:-1]) + "\n"
    with pytest.raises(spice.SpiceError, match="no value printed"):
        oscillator.read_operating(text, (-0.1, 0.1))


# Prediction by hand

def single_pole(resistance, capacitance):
    direct = dataclasses.replace(ZERO, gm=1e-3, cgg=capacitance)
    return (direct, ZERO, resistance, 0.0, 1e15, 0.0)


@pytest.mark.parametrize("stages", [3, 4, 5])
def test_direct_path_alone_is_the_single_pole_ring(stages):
    # A stage of one pole lags pi/N where tan(pi/N) = w R C
    resistance, capacitance = 2000.0, 50e-15
    hand = math.tan(math.pi / stages) / (2 * math.pi * resistance * capacitance)
    elements = single_pole(resistance, capacitance)
    found = oscillator.solve_frequency(stages, *elements)
    direct_delay, _, weight, delay, _ = oscillator.stage_delay(stages, found, *elements)
    print(f"prediction: N {stages}: {found / 1e9:.6f} GHz, by hand {hand / 1e9:.6f} GHz; t_direct "
          f"{direct_delay * 1e12:.3f} ps, by hand {1e12 / (2 * stages * hand):.3f} ps")
    assert found == pytest.approx(hand, rel=1e-6)
    assert direct_delay == pytest.approx(1 / (2 * stages * hand), rel=1e-6)
    assert weight == 0.0 and delay == direct_delay


def test_delayed_path_alone_behind_a_stiff_load_is_the_element_pole():
    # A 0.1 ohm load adds almost no phase, so the delay element's pole lags the whole pi/4
    delay_resistance, gate = 1000.0, 50e-15
    delayed = dataclasses.replace(ZERO, gm=1e-3, cgg=gate)
    elements = (ZERO, delayed, 0.1, 0.0, delay_resistance, 0.0)
    hand = 1 / (2 * math.pi * delay_resistance * gate)
    found = oscillator.solve_frequency(4, *elements)
    _, delayed_delay, weight, _, _ = oscillator.stage_delay(4, found, *elements)
    print(f"prediction: delayed path alone {found / 1e9:.5f} GHz, by hand {hand / 1e9:.5f} GHz, weight {weight:.3f}")
    assert found == pytest.approx(hand, rel=1e-3)
    assert delayed_delay == pytest.approx(1 / (8 * hand), rel=1e-3)
    assert weight == 1.0


def test_equal_paths_weigh_half_each_and_a_lagging_element_lowers_the_frequency():
    direct = dataclasses.replace(ZERO, gm=1e-3, cgg=20e-15)
    delayed = dataclasses.replace(ZERO, gm=1e-3, cgg=20e-15)
    quick = (direct, delayed, 2000.0, 0.0, 1.0, 0.0)
    slow = (direct, delayed, 2000.0, 0.0, 2000.0, 0.0)
    _, _, weight, _, _ = oscillator.stage_delay(4, 1e9, *quick)
    print(f"prediction: equal paths, weight {weight:.4f}; element of 1 ohm "
          f"{oscillator.solve_frequency(4, *quick) / 1e9:.4f} GHz, of 2 kohm "
          f"{oscillator.solve_frequency(4, *slow) / 1e9:.4f} GHz")
    assert weight == pytest.approx(0.5, abs=1e-6)
    assert oscillator.solve_frequency(4, *slow) < 0.9 * oscillator.solve_frequency(4, *quick)


def test_stage_that_never_lags_enough_fails():
    flat = (dataclasses.replace(ZERO, gm=1e-3), ZERO, 2000.0, 0.0, 1e15, 0.0)
    with pytest.raises(OscillatorError, match="never lags"):
        oscillator.solve_frequency(4, *flat)


# Frequency measurement

SAMPLE = 4e-12


def sinusoid(frequency, stop, amplitude=0.3, phase=0.3):
    times = numpy.arange(0.0, stop, SAMPLE)
    return times, amplitude * numpy.sin(2 * math.pi * frequency * times + phase)


def test_clean_sinusoid_gives_its_frequency():
    times, values = sinusoid(1.5e9, 12e-9)
    found = oscillator.measure(times, values)
    print(f"measure: 1.5 GHz sinusoid: {found.frequency / 1e9:.7f} GHz over {found.cycles} cycles, "
          f"swing {found.swing * 1e3:.2f} mV")
    assert found.frequency == pytest.approx(1.5e9, rel=1e-5)
    assert found.swing == pytest.approx(0.6, rel=1e-3)
    assert found.cycles == 17


def startup(steady=1.5e9, early=1.2e9, early_cycles=4, steady_cycles=12):
    """Growing cycles at another frequency, then a steady sinusoid, with a continuous phase."""
    switch = early_cycles / early
    times = numpy.arange(0.0, switch + steady_cycles / steady, SAMPLE)
    phase = numpy.where(times < switch, 2 * math.pi * early * times,
                        2 * math.pi * (early_cycles + steady * (times - switch)))
    amplitude = numpy.where(times < switch, 0.3 * (0.1 + 0.9 * times / switch), 0.3)
    return times, amplitude * numpy.sin(phase - 0.1)


def test_startup_cycles_are_skipped():
    times, values = startup()
    found = oscillator.measure(times, values)
    rising = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    every = (len(rising) - 1) / (times[rising[-1]] - times[rising[0]])
    print(f"measure: start-up at 1.2 GHz then 1.5 GHz: {found.frequency / 1e9:.6f} GHz over {found.cycles} "
          f"settled cycles from {found.settled_at * 1e9:.3f} ns; every crossing would give {every / 1e9:.4f} GHz")
    assert found.frequency == pytest.approx(1.5e9, rel=1e-4)
    assert abs(every / 1.5e9 - 1) > 0.02
    assert found.settled_at >= 4 / 1.2e9 - 1e-12


def test_flat_run_does_not_oscillate():
    times = numpy.arange(0.0, 10e-9, SAMPLE)
    with pytest.raises(OscillatorError, match="does not oscillate: 0 rising") as error:
        oscillator.measure(times, numpy.zeros_like(times))
    print(error.value)


def test_decaying_kick_does_not_oscillate():
    times, values = sinusoid(1.5e9, 12e-9)
    values = values * numpy.exp(-times / 0.8e-9)
    with pytest.raises(OscillatorError, match="does not oscillate|has not settled") as error:
        oscillator.measure(times, values)
    print(error.value)


def test_oscillation_that_stops_fails():
    times, values = sinusoid(1.5e9, 12e-9)
    values = numpy.where(times < 8e-9, values, 0.0)
    with pytest.raises(OscillatorError, match="no zero crossing in the last") as error:
        oscillator.measure(times, values)
    print(error.value)


def test_too_few_settled_cycles_fail():
    times, values = sinusoid(1.5e9, 3.5e-9)
    with pytest.raises(OscillatorError, match="has not settled: only the last 4") as error:
        oscillator.measure(times, values)
    print(error.value)


def test_waveform_file_is_read(tmp_path):
    times, values = sinusoid(1.5e9, 12e-9)
    path = tmp_path / "waveform.txt"
    path.write_text("".join(f" {time:.9e}  {value:.9e}\n" for time, value in zip(times, values)))
    read_times, read_values = oscillator.read_waveform(path)
    assert len(read_times) == len(times)
    assert oscillator.measure(read_times, read_values).frequency == pytest.approx(1.5e9, rel=1e-5)


@pytest.mark.parametrize("case, words", [("garbled_waveform.txt", "line 3 is garbled"),
                                         ("three_column_waveform.txt", "line 1 is garbled"),
                                         ("nan_waveform.txt", "line 2 is garbled"),
                                         ("overflow_waveform.txt", "line 2 holds a value that is not finite"),
                                         ("backward_waveform.txt", "time does not rise"),
                                         ("short_waveform.txt", "2 samples"),
                                         ("no_such_waveform.txt", "no waveform was written")])
def test_bad_waveform_file_fails(case, words):
    with pytest.raises(OscillatorError, match=re.escape(words)) as error:
        oscillator.read_waveform(CASES / case)
    print(f"{case}: {error.value}")


# Figures by hand

CONTROLS = (0.0, 1.0, 2.0, 3.0, 4.0)
SIMULATED = (1.0e9, 1.2e9, 1.5e9, 1.6e9, 2.0e9)
PREDICTED = (1.05e9, 1.2e9, 1.5e9, 1.5e9, 2.0e9)


def test_figures_of_a_made_up_curve_by_hand():
    # Errors 5% and 6.25%, range 1 GHz over 1.5 GHz, and a line through (1, 1.2), (2, 1.5), (3, 1.6)
    # of 1.4333 + 0.2 (c - 2) GHz, which misses 1.5 GHz by 0.0667 GHz
    found = oscillator.figures(CONTROLS, PREDICTED, SIMULATED)
    print(f"figures: {found}")
    assert found.freq_error_pct == pytest.approx(6.25, rel=1e-9)
    assert found.worst_control == 3.0
    assert found.range_pct == pytest.approx(100 / 1.5, rel=1e-9)
    assert found.linearity_pct == pytest.approx(100 * (1.5 - 4.3 / 3) / (2.0 - 1.0), rel=1e-9)
    assert found.central == (1.0, 2.0, 3.0)


def test_worst_error_is_found_in_either_order():
    first = oscillator.figures(CONTROLS, (1.3e9, 1.2e9, 1.5e9, 1.6e9, 2.02e9), SIMULATED)
    last = oscillator.figures(CONTROLS, (1.01e9, 1.2e9, 1.5e9, 1.6e9, 2.6e9), SIMULATED)
    print(f"figures: worst first {first.freq_error_pct:.3f}% at {first.worst_control:g}, "
          f"worst last {last.freq_error_pct:.3f}% at {last.worst_control:g}")
    assert (first.freq_error_pct, first.worst_control) == (pytest.approx(30.0), 0.0)
    assert (last.freq_error_pct, last.worst_control) == (pytest.approx(30.0), 4.0)


# Over controls 0 to 6 the central points are 1 to 5. Their line is 1.19 + 0.105 (c - 3) GHz, which misses
# them by 0.02, -0.035, 0.01, 0.005 and 0 GHz; the whole curve spans 0.6 GHz about a mean of 1.2 GHz.
CURVE_CONTROLS = (0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0)
CURVE = (0.9e9, 1.0e9, 1.05e9, 1.2e9, 1.3e9, 1.4e9, 1.5e9)


def test_range_and_linearity_in_either_order():
    rising = oscillator.figures(CURVE_CONTROLS, CURVE, CURVE)
    falling = oscillator.figures(CURVE_CONTROLS, CURVE[::-1], CURVE[::-1])
    print(f"figures: rising curve {rising.range_pct:.4f}% and {rising.linearity_pct:.4f}%, falling "
          f"{falling.range_pct:.4f}% and {falling.linearity_pct:.4f}%; by hand 50% and {0.035 / 0.6 * 100:.4f}%")
    for found in (rising, falling):
        assert found.freq_error_pct == 0.0
        assert found.range_pct == pytest.approx(50.0, rel=1e-9)
        assert found.linearity_pct == pytest.approx(0.035 / 0.6 * 100, rel=1e-9)
        assert found.central == (1.0, 2.0, 3.0, 4.0, 5.0)


@pytest.mark.parametrize("controls, predicted, simulated, words", [
    (CONTROLS[:4], PREDICTED[:4], SIMULATED[:4], "4 control points"),
    (CONTROLS, PREDICTED[:4], SIMULATED, "each point needs one of each"),
    ((0.0, 2.0, 1.0, 3.0, 4.0), PREDICTED, SIMULATED, "do not rise"),
    (CONTROLS, PREDICTED, (1.0e9, 1.2e9, float("nan"), 1.6e9, 2.0e9), "finite and positive"),
    (CONTROLS, PREDICTED, (1.5e9,) * 5, "does not tune"),
    ((0.0, 0.02, 0.5, 0.98, 1.0), PREDICTED, SIMULATED, "1 control points lie in the central 80%")])
def test_figures_that_cannot_be_made_fail(controls, predicted, simulated, words):
    with pytest.raises(OscillatorError, match=re.escape(words)) as error:
        oscillator.figures(controls, predicted, simulated)
    print(error.value)


# Bench environment

SIGNOFF = {"SIGNOFF_CORNER": "slow_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125",
           "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs"}


def test_corner_comes_from_the_environment():
    corner = oscillator.environment_corner(SIGNOFF)
    print(corner)
    assert corner.library_lines()[0] == ".lib cornerMOSlv.lib mos_ss"
    assert (corner.vdd, corner.temp, corner.res) == (1.08, 125.0, "wcs")


@pytest.mark.parametrize("changes, words", [({"SIGNOFF_TEMP": ""}, "SIGNOFF_TEMP not set"),
                                            ({"SIGNOFF_VDD": "1.08V"}, "not a number")])
def test_corner_from_a_bad_environment_fails(changes, words):
    with pytest.raises(OscillatorError, match=words):
        oscillator.environment_corner(SIGNOFF | changes)


def test_tune_bench_prints_every_figure_of_the_specification(monkeypatch, capsys):
    with open(oscillator.LIMITS, "rb") as handle:
        wanted = {row["figure"].removeprefix("tune.") for row in tomllib.load(handle)["spec"]
                  if row["figure"].startswith("tune.")}
    result = oscillator.Figures(freq_error_pct=5.22, worst_control=0.05, range_pct=23.76, linearity_pct=2.78,
                                central=(-0.25, 0.05))
    assert result.values() == {"freq_error_pct": 5.22, "range_pct": 23.76, "linearity_pct": 2.78}
    assert set(result.values()) == wanted

    # Run the bench as signoff does, on a made-up tuning report
    for name, value in (SIGNOFF | {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": "header.spice"}).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(oscillator, "tune", lambda *arguments, **options: oscillator.TuneReport(
        corner="slow_hot", predictions=(), oscillations=(), figures=result))
    assert oscillator.main(["tune", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    print(out)
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert {name: float(value) for name, value in printed.items()} == result.values()


# Transient deck

def test_transient_deck_feeds_the_cell_from_the_bench_and_ends_on_a_whole_step():
    stop = oscillator.stop_time(1.4574e9)
    text = oscillator.transient_deck(vco.read_ring(DESIGN), oscillator.find_corner("tt"), -0.1, "h.spice", "c.spice",
                                     stop)
    print(text)
    steps = stop / oscillator.STEP
    print(f"stop {stop * 1e9:.4f} ns, {steps:.6f} steps of {oscillator.STEP * 1e12:g} ps, "
          f"{stop * 1.4574e9:.3f} predicted periods")
    assert abs(steps - round(steps)) < 1e-6 and oscillator.PERIODS <= stop * 1.4574e9 < oscillator.PERIODS + 0.01
    assert "Xdut VCTRLP VCTRLN IBIAS VDD VSS OUTP OUTN ring_vco" in text
    assert "Vcp VCTRLP VSS 0.700000" in text and "Vcn VCTRLN VSS 0.800000" in text
    assert "Ikick VSS OUTP pulse(" in text and "Vdd VDD VSS {vdd}" in text


# Against ngspice

def typical():
    return oscillator.find_corner("tt")


def run_point(item, folder, control):
    corner = typical()
    extraction = oscillator.extract(item, corner, folder / "extract", folder / "cache")
    point = next(point for point in extraction.points if point.control == control)
    prediction = oscillator.predict_point(item, extraction, point)
    (folder / "header.spice").write_text(oscillator.header_text(corner))
    (folder / "cells.spice").write_text(oscillator.netlist_text(item, "test"))
    return prediction, lambda: oscillator.simulate(item, corner, prediction, folder / "header.spice",
                                                   folder / "cells.spice", folder / "run")


def test_summed_paths_lag_where_the_interpolated_delay_says(tmp_path):
    item = vco.read_ring(DESIGN)
    extraction = oscillator.extract(item, typical(), tmp_path / "extract", tmp_path / "cache")
    errors = []
    for point in extraction.points:
        prediction = oscillator.predict_point(item, extraction, point)
        errors.append((prediction.frequency / prediction.summed - 1) * 100)
        print(f"tt, control {point.control:+.2f} V: {prediction.frequency / 1e9:.4f} GHz, summed paths "
              f"{prediction.summed / 1e9:.4f} GHz ({errors[-1]:+.3f}%)")
    assert max(abs(error) for error in errors) <= 1.0

    # Both are solved on their own, and must part somewhere in the range
    assert max(abs(error) for error in errors) > 0.01


def test_prediction_holds_one_transient_at_tt(tmp_path):
    prediction, simulate = run_point(vco.read_ring(DESIGN), tmp_path, 0.0)
    found = simulate()
    error = abs(prediction.frequency / found.frequency - 1) * 100
    print(f"tt, control 0 V: predicted {prediction.frequency / 1e9:.4f} GHz (t_direct "
          f"{prediction.direct_delay * 1e12:.2f} ps, t_delayed {prediction.delayed_delay * 1e12:.2f} ps, weight "
          f"{prediction.weight:.3f}), transient {found.frequency / 1e9:.4f} GHz over {found.cycles} cycles: "
          f"{error:.2f}% against {LIMIT:g}%")
    assert error <= LIMIT


def test_starved_ring_does_not_oscillate_and_the_run_fails(tmp_path):
    # One uA of reference leaves each stage a gain far below one, so the kick dies away
    item = ring(reference_current_ua=1.0)
    prediction, simulate = run_point(item, tmp_path, 0.0)
    print(f"starved ring: predicted {prediction.frequency / 1e9:.4f} GHz with a stage gain of "
          f"{prediction.stage_gain:.3f}")
    assert prediction.stage_gain < 1
    with pytest.raises(OscillatorError, match="tt, control \\+0.0000 V: does not oscillate") as error:
        simulate()
    print(error.value)
