# Search tests

import math
from pathlib import Path

import pytest

from wittaper import corners, reader, search, spbench, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "search"
SPEC = ROOT / "designs" / "spec.toml"


def rows():
    return search.read_rows(ROOT / "signoff" / "dist_amp.limits.toml")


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
    with pytest.raises(search.SearchError, match="no such file"):
        search.read_settings(tmp_path / "missing.toml")


def test_limits_without_a_binding_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "sp.s21_db"\nmin = 6\n')
    with pytest.raises(search.SearchError, match="no binding row bandwidth"):
        search.read_rows(path)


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
    # Five cells of 60 um at 70 uA/um draw 21 mA, the bias cell 16 x 100 uA and the reference 100 uA:
    # 22.7 mA at 1.32 V is 29.964 mW
    class Flat:
        def density(self, corner, finger):
            return 70e-6

    amplifier = search.reader.read_amplifier(ROOT / "designs" / "start.toml")
    corner = next(item for item in corners.read_corners() if item.name == "fast_cold")
    found = search.power(amplifier, corner, Flat())
    print(f"search: power {found:.3f} mW against 29.964 mW")
    assert found == pytest.approx(29.964, rel=1e-6, abs=0)


# The screen

def test_screen_refuses_an_unstable_amplifier(tmp_path):
    corner = next(item for item in corners.read_corners() if item.name == "fast_cold")
    found = spbench.run((CASES / "unstable.spice").read_text(), corner, tmp_path).figures
    print(f"search: unstable stand-in, mu_min {found['mu_min']:.3f}")
    assert found["mu_min"] < 1
    assert "stability" in " ".join(search.refusals(found, rows()))


def test_widest_three_cells_with_the_failing_wiring_of_finding_6(tmp_path):
    # Finding 6 of the plan's review: three of the widest cells, with the local bypass MIM straight
    # on the common-gate gate through 100 pH and the damper moved into the DC feed
    settings = search.read_settings(SPEC)
    template = search.reader.read_amplifier(ROOT / "designs" / "start.toml")
    values = {"cells": 3, "finger_width": 10.0, "fingers": settings.fingers[1], "taper": 1.0,
              "gate_ring_width": 15.0, "gate_ring_diameter": 80.0, "drain_ring_width": 15.0,
              "drain_ring_diameter": 80.0, "segment_taper": 1.0, "gate_termination_width": 4.0,
              "drain_termination_width": 4.0, "coupling_side": 26.0}
    amplifier = search.design(values, template, lambda finger: template.bias)
    text = search.amplifier_netlist.netlist_text(amplifier, "test")
    text = text.replace("XMcg D VDD mid VSS", "XMcg D cggate mid VSS").replace("XRdamp VDD bypass VSS",
                                                                                "XRdamp VDD cggate VSS")
    text = text.replace("XCbypass bypass VSS", "Lwire cggate bypass 100p\nXCbypass bypass VSS")
    corner = next(item for item in corners.read_corners() if item.name == "fast_cold")
    found = spbench.run(text, corner, tmp_path).figures
    print(f"search: N = 3 of {amplifier.cells[0].gain.device.width:g} um with 100 pH to the bypass MIM and the "
          f"damper in the DC feed, mu_min {found['mu_min']:.3f}, S22 at most {found['s22_max_db']:.2f} dB")
    assert found["mu_min"] > 1


# Short studies

def test_same_seed_gives_the_same_design(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    codes = [search.run(CASES / "short.toml", out=path) for path in (first, second)]
    print(f"search: exit codes {codes}")
    assert codes == [0, 0]
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().startswith("# Generated by `wittaper size")
    search.reader.read_amplifier(first)


def test_two_workers_share_one_study(tmp_path):
    code = search.run(CASES / "short.toml", workers=2, out=tmp_path / "design.toml",
                      storage=f"sqlite:///{tmp_path / 'study.db'}")
    import optuna

    trials = optuna.load_study(study_name="dist_amp", storage=f"sqlite:///{tmp_path / 'study.db'}").trials
    print(f"search: two workers, exit {code}, {len(trials)} trials")
    assert code in (0, 1) and len(trials) == 60
    # Each worker sized its bias cells in a run folder of its own
    assert all((search.ROOT / "build" / "size" / f"worker{index}").is_dir() for index in range(2))


def test_impossible_specification_ends_with_its_margins(tmp_path, capsys):
    code = search.run(CASES / "impossible.toml", out=tmp_path / "design.toml")
    text = capsys.readouterr().out
    print(text)
    assert code == 1
    assert not (tmp_path / "design.toml").exists()
    assert "size:   gain: " in text and "size:   dc_power: " in text


def test_trial_that_ngspice_cannot_simulate_is_refused(tmp_path, monkeypatch, capsys):
    def broken(*arguments, **options):
        raise spice.SpiceError("ngspice reported: singular matrix")

    monkeypatch.setattr(spbench, "run", broken)
    code = search.run(CASES / "short.toml", out=tmp_path / "design.toml")
    text = capsys.readouterr().out
    print(text)
    assert code == 1 and "failed in ngspice, so refused" in text
    assert not (tmp_path / "design.toml").exists()
