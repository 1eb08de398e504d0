# Wide-line space check tests

import json
import math

import pytest

from wittaper import kit, widespace

DBU = 0.001
DECK_VALUES = kit.root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def gds(path, boxes, cell="top"):
    """A GDS file of one cell holding boxes, each (layer name, x1, y1, x2, y2) in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for name, *box in boxes:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    report = widespace.check(path)
    print("\n".join(report.lines))
    return report


def lines_apart(metal, width, space, length=5.0, left_width=None):
    """Two upright lines of a metal, the left one left_width wide (default: width), space apart."""
    left_width = width if left_width is None else left_width
    return [(metal, 0.0, 0.0, left_width, length), (metal, left_width + space, 0.0, left_width + space + width, length)]


def test_rules_are_the_kits():
    values = json.loads(DECK_VALUES.read_text())["drc_rules"]
    names = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in widespace.RULES:
        key = names.get(rule.name) or f"Mn_{rule.name[-1]}"
        found = (values[key], values[f"{key}_w"], values[f"{key}_cr"])
        print(f"{rule.name}: {(rule.space, rule.width, rule.run)} against the kit's {found}")
        assert (rule.space, rule.width, rule.run) == found
    assert {rule.metal for rule in widespace.RULES} == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"}


def test_two_wide_lines_just_closer_than_the_rule_fail_with_hand_figures(tmp_path):
    # Two 0.8 um Metal3 lines 0.23 um apart over 5 um: the fault lies between x = 0.8 and 1.03
    report = run(gds(tmp_path / "close.gds", lines_apart("Metal3", 0.8, 0.23)))
    assert report.usable and not report.passed
    assert report.lines == [f"{tmp_path / 'close.gds'}: top: M3.e: 0.230 um beside a line wider than 0.39 um over "
                            f"5.000 um, below 0.24 um, at (0.915, 2.500)"]


def test_narrow_line_beside_a_wide_one_fails(tmp_path):
    report = run(gds(tmp_path / "narrow.gds", lines_apart("Metal2", 0.8, 0.23, left_width=0.2)))
    assert not report.passed and ": M2.e: 0.230 um" in report.lines[0]


def test_width_just_past_the_rule(tmp_path):
    # Lines 0.39 um wide are not wider than the rule's width; 0.395 um lines are
    assert run(gds(tmp_path / "at.gds", lines_apart("Metal4", 0.39, 0.21))).passed
    report = run(gds(tmp_path / "past.gds", lines_apart("Metal4", 0.395, 0.21)))
    assert not report.passed and ": M4.e: 0.210 um" in report.lines[0]


def test_run_just_past_the_rule(tmp_path):
    # The lines overlap by exactly 1 um, then by 1.005 um
    at = [("Metal5", 0.0, 0.0, 0.8, 5.0), ("Metal5", 1.03, 4.0, 1.83, 9.0)]
    assert run(gds(tmp_path / "at.gds", at)).passed
    past = [("Metal5", 0.0, 0.0, 0.8, 5.0), ("Metal5", 1.03, 3.995, 1.83, 9.0)]
    report = run(gds(tmp_path / "past.gds", past))
    assert not report.passed and " over 1.005 um," in report.lines[0]


def test_notch_between_two_wide_arms_fails(tmp_path):
    arms = lines_apart("Metal3", 0.8, 0.23) + [("Metal3", 0.0, 0.0, 1.83, 0.8)]
    report = run(gds(tmp_path / "notch.gds", arms))
    assert not report.passed and " over 4.200 um," in report.lines[0]


# Each rule's space, and 5 nm less: (rule, metal, line width, line length, space) in um
AT_EACH_RULE = [("M1.e", "Metal1", 0.31, 5.0, 0.22), ("M3.e", "Metal3", 0.8, 5.0, 0.24),
                ("M2.f", "Metal2", 10.005, 10.005, 0.6), ("TM2.bR", "TopMetal2", 5.005, 50.005, 5.0)]


@pytest.mark.parametrize("rule, metal, width, length, space", AT_EACH_RULE, ids=[row[0] for row in AT_EACH_RULE])
def test_space_just_past_each_rule(tmp_path, rule, metal, width, length, space):
    assert run(gds(tmp_path / "at.gds", lines_apart(metal, width, space, length=length))).passed
    report = run(gds(tmp_path / "past.gds", lines_apart(metal, width, space - 0.005, length=length)))
    assert not report.passed and f": {rule}: {space - 0.005:.3f} um" in report.lines[0]


def test_very_wide_rule_needs_its_run(tmp_path):
    assert run(gds(tmp_path / "short.gds", lines_apart("Metal2", 10.005, 0.595, length=10.0))).passed


def test_topmetal2_rule_outside_the_inductor_marking_only(tmp_path):
    lines = lines_apart("TopMetal2", 5.005, 4.995, length=50.005)
    assert run(gds(tmp_path / "inside.gds", lines + [("IND", -1.0, -1.0, 16.0, 51.0)])).passed


@pytest.mark.parametrize("order", ["closer_left", "closer_right"])
def test_faults_are_listed_closest_first_in_either_order(tmp_path, order):
    spaces = (0.22, 0.23) if order == "closer_left" else (0.23, 0.22)
    boxes = [("Metal3", 0.0, 0.0, 0.8, 5.0)]
    x = 0.8
    for space in spaces:
        boxes.append(("Metal3", x + space, 0.0, x + space + 0.8, 5.0))
        x += space + 0.8
    report = run(gds(tmp_path / f"{order}.gds", boxes))
    assert [line.split(": ")[3].split(" um")[0] for line in report.lines] == ["0.220", "0.230"]


def test_run_length_of_slanted_edges_by_hand():
    import klayout.db as db

    # Two facing edges at 45 degrees, 1000 sqrt(2) dbu long, the second moved 354 dbu across and 354 dbu along
    # in both x and y, which shifts it 354 sqrt(2) dbu along the first: they share 646 sqrt(2) dbu
    first = db.Edge(0, 0, 1000, 1000)
    second = db.Edge(1708, 1000, 708, 0)
    assert widespace.run_length(first, second) == pytest.approx(646 * math.sqrt(2), abs=0.01)
    assert widespace.run_length(second, first) == pytest.approx(646 * math.sqrt(2), abs=0.01)


def test_one_faulty_file_of_two_fails_and_both_are_read(tmp_path, capsys):
    good = gds(tmp_path / "good.gds", lines_apart("Metal3", 0.8, 0.24))
    bad = gds(tmp_path / "bad.gds", lines_apart("Metal3", 0.8, 0.23))
    assert widespace.main([str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert f"{good}: pass" in out and f"{bad}: top: M3.e" in out


@pytest.mark.parametrize("case", ["missing", "folder", "garbled", "empty", "no_metal"])
def test_unusable_input_fails(tmp_path, capsys, case):
    path = tmp_path / f"{case}.gds"
    if case == "folder":
        path.mkdir()
    elif case == "garbled":
        path.write_bytes(b"this is not a layout\n")
    elif case == "empty":
        import klayout.db as db

        db.Layout().write(str(path))
    elif case == "no_metal":
        gds(path, [("Activ", 0.0, 0.0, 1.0, 1.0), ("IND", 0.0, 0.0, 1.0, 1.0)])
    good = gds(tmp_path / "good.gds", lines_apart("Metal3", 0.8, 0.24))
    assert widespace.main([str(good), str(path)]) == 2
    out = capsys.readouterr().out
    assert f"{path}: " in out and f"{path}: pass" not in out
