# Gain cell headroom tests

import math
from pathlib import Path

import pytest

from wittaper import corners, description, headroom, reader, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
DESIGN = ROOT / "designs" / "gain_cells.toml"
MIRROR_TOLERANCE = 0.1
QUANTIZED_REASON = ("the bias cell mirrors a whole 6 x 100 uA into two 5 um replica fingers, which draw 568 uA at "
                    "0.7 V, so VGB sits at 0.708 V and the cell draws 1.215 mA at tt against 1.148 mA from the "
                    "density step, 5.8% more")


def device(margin):
    return headroom.DevicePoint(vds=0.3, vdsat=0.3 - margin, current=1e-3)


def point(corner, source_margin, gate_margin):
    return headroom.CornerPoint(corner=corner, vdd=1.2, vgb=0.7, mid=0.5, common_source=device(source_margin),
                                common_gate=device(gate_margin), replica_current=2.5e-4, replica_width=5.0)


def report(*points):
    return headroom.HeadroomReport(cell="cascode_w20", width=20.0, gate_voltage=0.7, density=50e-6, points=points)


# Margin judgement

def test_margin_just_past_the_limit_fails():
    result = report(point("tt", 0.049, 0.4), point("slow_hot", 0.3, 0.4))
    print(result.table())
    assert not result.passed
    assert "fail" in result.table().splitlines()[-1]


def test_margin_just_inside_the_limit_passes():
    result = report(point("tt", 0.051, 0.4), point("slow_hot", 0.3, 0.4))
    print(result.table())
    assert result.passed


def test_report_without_corners_fails():
    assert not report().passed


# Worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_and_corner(order):
    points = [point("tt", 0.30, 0.20), point("slow_hot", 0.12, 0.25), point("fast_cold", 0.40, 0.15)][::order]
    corner, name, margin = report(*points).worst()
    assert (corner, name) == ("slow_hot", "common_source")
    assert margin == pytest.approx(0.12)

    swapped = [point(item.corner, item.common_gate.margin, item.common_source.margin) for item in points]
    corner, name, margin = report(*swapped).worst()
    assert (corner, name) == ("slow_hot", "common_gate")


# Parsing

def test_parse_reads_every_vector():
    values = spice.parse((CASES / "operating_point.txt").read_text(), headroom.vectors())
    assert values["v(x1.mid)"] == pytest.approx(0.5425851)
    assert values[headroom.device_vector("xmcg", "vdss")] == pytest.approx(0.1960999)


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match=r"no value printed for .*xmcg.*\[vdss\]"):
        spice.parse((CASES / "missing_value.txt").read_text(), headroom.vectors())


def test_garbled_line_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse((CASES / "garbled_line.txt").read_text(), headroom.vectors())


def test_ngspice_error_line_fails():
    stdout = (CASES / "operating_point.txt").read_text()
    with pytest.raises(spice.SpiceError, match="no such parameter"):
        spice.check_output(0, stdout, (CASES / "error_line.txt").read_text())


def test_ngspice_exit_code_fails():
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.check_output(1, (CASES / "operating_point.txt").read_text(), "")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    gain = reader.read_gain_cells(DESIGN)[0]
    with pytest.raises(spice.SpiceError, match="ngspice executable 'ngspice' is not on PATH"):
        headroom.run(gain, tmp_path / "run")


# Real runs

@pytest.fixture(scope="module")
def w20(tmp_path_factory):
    gain = next(cell for cell in reader.read_gain_cells(DESIGN) if cell.name == "cascode_w20")
    result = headroom.run(gain, tmp_path_factory.mktemp("headroom") / gain.name)
    print(result.table())
    return gain, result


def test_real_run_at_every_corner(w20):
    gain, result = w20
    assert [item.corner for item in result.points] == [corner.name for corner in corners.read_corners()]
    for item in result.points:
        for name, value in item.devices().items():
            assert math.isfinite(value.margin), f"{item.corner} {name}"
        mirrored = result.bias.mirror_ratio * result.bias.reference_current_ua * 1e-6
        print(f"{item.corner}: replica {item.replica_current * 1e6:.1f} uA against {mirrored * 1e6:.0f} uA mirrored")
        assert item.replica_current == pytest.approx(mirrored, rel=MIRROR_TOLERANCE)
    assert result.passed


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=QUANTIZED_REASON)
def test_typical_current_matches_density_step(w20):
    gain, result = w20
    typical = next(item for item in result.points if item.corner == headroom.TYPICAL_CORNER)
    print(f"{headroom.TYPICAL_CORNER}: Id = {typical.common_source.current * 1e3:.3f} mA against "
          f"{result.density * gain.device.width * 1e3:.3f} mA from the density step")
    assert typical.common_source.current == pytest.approx(result.density * gain.device.width, rel=0.05)


def test_device_vds_matches_node_voltages(w20):
    gain, result = w20
    for item in result.points:
        assert item.common_source.vds == pytest.approx(item.mid, abs=1e-3), item.corner
        assert item.common_gate.vds == pytest.approx(item.vdd - item.mid, abs=1e-3), item.corner


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_replica_density_matches_common_source(w20, corner):
    gain, result = w20
    item = next(item for item in result.points if item.corner == corner)
    replica = item.replica_current / item.replica_width
    common_source = item.common_source.current / gain.device.width
    print(f"{corner}: replica {replica * 1e6:.2f} uA/um, common-source {common_source * 1e6:.2f} uA/um")
    assert replica == pytest.approx(common_source, rel=0.05)
