# Replica bias cell tests

import re
from pathlib import Path

import pytest

from wittaper import bias, corners, description, headroom, reader, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias"
DESIGN = ROOT / "designs" / "gain_cells.toml"
MIRROR_TOLERANCE = 0.1


def make_bias(mirror_ratio=3, fingers=1, finger=5.0):
    return description.Bias(replica=description.Device(width=fingers * finger, finger=finger), filter=bias.FILTER,
                            mirror_ratio=mirror_ratio)


def gain_cell(name):
    return next(cell for cell in reader.read_gain_cells(DESIGN) if cell.name == name)


def point(corner, error):
    return bias.BiasPoint(corner=corner, vdd=1.2, vgb=0.7, ibias=0.6, replica_current=3e-4, replica_density=60e-6,
                          cell_current=1.2e-3, cell_density=60e-6 * (1 + error), source_margin=0.28,
                          gate_margin=0.46, mirror_margin=0.2, supply_current=6e-4, drain_current=1.2e-3)


def report(*points):
    return bias.BiasReport(cell="cascode_w20", bias=make_bias(), points=points)


# Netlist

def test_subcircuit_holds_only_kit_devices():
    text = bias.subcircuit(make_bias(mirror_ratio=3))
    print(text)
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert ".subckt bias_cell IBIAS VGB VDD VSS" in text
    for line in body:
        assert line.startswith("X"), line
        assert " 0 " not in line, line
    models = {re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\b", line).group(1) for line in body}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def test_mirror_feeds_ratio_plus_one_units():
    for ratio in (1, 3, 7):
        text = bias.subcircuit(make_bias(mirror_ratio=ratio))
        outputs = [line for line in text.splitlines() if line.startswith("XMpout")]
        print(f"mirror {ratio}: {len(outputs)} output units")
        assert len(outputs) == ratio + 1
        assert all(line.split()[1:5] == ["top", "pgate", "VDD", "VDD"] for line in outputs)


def test_replica_matches_the_gain_cell_devices():
    text = bias.subcircuit(make_bias(fingers=2, finger=10.0))
    source = next(line for line in text.splitlines() if line.startswith("XMrcs"))
    gate = next(line for line in text.splitlines() if line.startswith("XMrcg"))
    print(source)
    print(gate)
    assert source.split()[1:5] == ["mid", "VGB", "VSS", "VSS"]
    assert "w=20u l=0.13u ng=2 rfmode=1" in source
    assert gate.split()[1:5] == ["top", "VDD", "mid", "VSS"]
    assert "w=40u l=0.13u ng=4 rfmode=1" in gate


# Description limits

@pytest.mark.parametrize("ratio", [1, 15])
def test_mirror_ratio_at_its_limits_passes(ratio):
    make_bias(mirror_ratio=ratio).check("bias")


@pytest.mark.parametrize("ratio", [0, 16, 2.5, True])
def test_mirror_ratio_past_its_limits_fails(ratio):
    with pytest.raises(description.DescriptionError, match=r"bias\.mirror_ratio"):
        make_bias(mirror_ratio=ratio).check("bias")


# Sizing candidates

def test_candidates_come_least_current_first():
    found = bias.candidates(2.839)
    print(f"ratio 2.839: {found}")
    assert found[0] == (3, 1)
    assert [pair[0] for pair in found] == sorted(pair[0] for pair in found)
    for mirror, fingers in found:
        assert abs(mirror / (2.839 * fingers) - 1) <= bias.DENSITY_WINDOW


def test_candidates_keep_the_least_fingers():
    found = bias.candidates(2.839, fingers_min=2)
    print(f"ratio 2.839 from two fingers: {found}")
    assert found[0] == (6, 2)
    assert all(fingers >= 2 for mirror, fingers in found)


def test_candidates_leave_out_ratios_far_from_the_density():
    found = bias.candidates(6.514)
    print(f"ratio 6.514: {found}")
    assert found[:2] == [(6, 1), (7, 1)]
    assert (5, 1) not in found and (8, 1) not in found


# Density judgement

def test_density_error_just_past_the_limit_fails():
    for error in (0.0201, -0.0201):
        result = report(point("tt", 0.0), point("slow_hot", error))
        print(result.table())
        assert not result.passed
        assert result.table().splitlines()[-1].endswith("fail")


def test_density_error_just_inside_the_limit_passes():
    result = report(point("tt", 0.0199), point("slow_hot", -0.0199))
    print(result.table())
    assert result.passed


def test_report_without_corners_fails():
    assert not report().passed
    assert report().table().endswith("fail")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    points = [point("tt", 0.010), point("slow_hot", -0.015), point("fast_cold", 0.012)][::order]
    assert report(*points).worst().corner == "slow_hot"
    flipped = [point(item.corner, -item.density_error) for item in points]
    assert report(*flipped).worst().corner == "slow_hot"


# Parsing

def test_operating_point_figures_from_a_run():
    values = spice.parse((CASES / "operating_point.txt").read_text(), bias.vectors(make_bias()))
    result = bias._point(corners.Corner("tt", "tt", 1.2, 27.0), values, gain_cell("cascode_w20"), make_bias())
    print(report(result).table())

    # Densities by hand from the printed currents: 299.8902 uA / 5 um and 1212.281 uA / 20 um
    assert result.replica_density == pytest.approx(59.97804e-6, rel=1e-6)
    assert result.cell_density == pytest.approx(60.61405e-6, rel=1e-6)
    assert result.density_error == pytest.approx(60.61405 / 59.97804 - 1, rel=1e-5)
    assert result.source_margin == pytest.approx(0.5318005 - 0.2527001, abs=1e-7)
    assert result.mirror_margin == pytest.approx(0.4194895 - 0.1816136, abs=1e-7)


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match=r"no value printed for .*xmrcs.*\[ids\]"):
        spice.parse((CASES / "missing_value.txt").read_text(), bias.vectors(make_bias()))


def test_garbled_line_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse((CASES / "garbled_line.txt").read_text(), bias.vectors(make_bias()))


def test_replica_fingers_must_match_the_cell(tmp_path):
    with pytest.raises(bias.BiasError, match="fingers differ"):
        bias.operating_points(gain_cell("cascode_w20"), make_bias(finger=10.0), tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice executable 'ngspice' is not on PATH"):
        bias.run(gain_cell("cascode_w20"), tmp_path / "run")


# Real runs

@pytest.fixture(scope="module", params=["cascode_w20", "cascode_w60"])
def biased(request, tmp_path_factory):
    gain = gain_cell(request.param)
    sizing, result = bias.run(gain, tmp_path_factory.mktemp("bias") / gain.name)
    print(result.table())
    return gain, sizing, result


def test_sizing_puts_vgb_near_the_gate_voltage(biased):
    gain, sizing, result = biased
    print(f"{gain.name}: mirror {sizing.bias.mirror_ratio}, {sizing.bias.replica.fingers} finger(s), "
          f"VGB = {sizing.gate_voltage:.4f} V at {corners.TYPICAL_CORNER}")
    assert sizing.bias.replica.finger == gain.device.finger
    assert abs(sizing.gate_voltage - 0.7) <= bias.GATE_TOLERANCE
    typical = next(item for item in result.points if item.corner == corners.TYPICAL_CORNER)
    assert typical.vgb == pytest.approx(sizing.gate_voltage, abs=1e-3)


def test_cell_density_follows_the_replica_at_every_corner(biased):
    gain, sizing, result = biased
    assert [item.corner for item in result.points] == [corner.name for corner in corners.read_corners()]
    for item in result.points:
        print(f"{gain.name} {item.corner}: replica {item.replica_density * 1e6:.2f} uA/um, "
              f"cell {item.cell_density * 1e6:.2f} uA/um, {item.density_error * 100:+.2f}%")
        assert abs(item.density_error) <= bias.DENSITY_ERROR_MAX
    assert result.passed


def test_cell_current_equals_its_drain_feed(biased):
    gain, sizing, result = biased
    for item in result.points:
        assert item.cell_current == pytest.approx(item.drain_current, rel=1e-3), item.corner


def test_headroom_with_the_bias_cell(biased):
    gain, sizing, result = biased
    for item in result.points:
        print(f"{gain.name} {item.corner}: CS {item.source_margin * 1e3:.1f} mV, CG {item.gate_margin * 1e3:.1f} mV, "
              f"PMOS output {item.mirror_margin * 1e3:.1f} mV")
        assert item.source_margin >= headroom.MARGIN_MIN
        assert item.gate_margin >= headroom.MARGIN_MIN
        assert item.mirror_margin > 0


def test_supply_current_by_hand(biased):
    gain, sizing, result = biased

    # Reference, PMOS reference and mirror output: (ratio + 3) units of the reference current
    expected = (sizing.bias.mirror_ratio + 3) * sizing.bias.reference_current_ua * 1e-6
    mirrored = sizing.bias.mirror_ratio * sizing.bias.reference_current_ua * 1e-6
    for item in result.points:
        print(f"{gain.name} {item.corner}: IDD {item.supply_current * 1e3:.3f} mA against {expected * 1e3:.3f} mA, "
              f"replica {item.replica_current * 1e6:.1f} uA against {mirrored * 1e6:.0f} uA")
        assert item.supply_current == pytest.approx(expected, rel=MIRROR_TOLERANCE)
        assert item.replica_current == pytest.approx(mirrored, rel=MIRROR_TOLERANCE)
