# Corners of a limits file

import pytest

from wittaper import corners, kit

TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SLOW = {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs"}


def toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return f'"{value}"' if isinstance(value, str) else repr(value)


def limits(tmp_path, *tables):
    path = tmp_path / "corners.limits.toml"
    path.write_text("".join("[[corner]]\n" + "".join(f"{key} = {toml(value)}\n" for key, value in table.items())
                            + "\n" for table in tables))
    return path


def refused(path, field):
    with pytest.raises(corners.CornerError) as caught:
        corners.read_corners(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: {field}: ")
    return str(caught.value)


def test_locked_corners_read():
    found = corners.read_corners()
    print(", ".join(f"{corner.name} {corner.process} {corner.res} {corner.cap}" for corner in found))
    assert [corner.name for corner in found] == ["tt", "slow_hot", "fast_cold"]
    assert found[1].library_lines() == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                                        ".lib cornerCAP.lib cap_wcs"]


def test_kit_names_every_passive_corner():
    for library, prefix in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        print(f"{library}: {corners.sections(library, prefix)}")
        assert corners.sections(library, prefix) == ("typ", "bcs", "wcs")


# Values the kit takes, and those just past

@pytest.mark.parametrize("changes", [
    {"process": "tt"}, {"process": "ss"}, {"process": "ff"}, {"process": "sf"}, {"process": "fs"},
    {"res": "typ"}, {"res": "bcs"}, {"cap": "typ"}, {"cap": "bcs"}, {"hbt": "wcs"},
    {"vdd": kit.MOS_VDS_MAX}, {"vdd": 0.01}, {"vdd": 1}, {"temp": -40}, {"temp": 125.0},
], ids=lambda changes: "-".join(f"{key}={value}" for key, value in changes.items()))
def test_corner_the_kit_takes_reads(tmp_path, changes):
    corner = corners.read_corners(limits(tmp_path, TYPICAL, {**SLOW, **changes}))[1]
    for key, value in changes.items():
        if key != "hbt":
            assert getattr(corner, key) == value


@pytest.mark.parametrize("changes, field, words", [
    ({"process": "nokit"}, "process", "'nokit' is not one of tt ss ff sf fs"),
    ({"process": "tf"}, "process", "'tf' is not one of tt ss ff sf fs"),
    ({"process": "TT"}, "process", "'TT' is not one of"),
    ({"process": 1}, "process", "1 is not one of"),
    ({"res": "nokit"}, "res", "'nokit' is not one of typ bcs wcs (cornerRES.lib)"),
    ({"res": "typ_mismatch"}, "res", "'typ_mismatch' is not one of typ bcs wcs"),
    ({"cap": "high"}, "cap", "'high' is not one of typ bcs wcs (cornerCAP.lib)"),
    ({"hbt": "fast"}, "hbt", "'fast' is not one of typ bcs wcs (cornerHBT.lib)"),
    ({"vdd": kit.MOS_VDS_MAX + 0.01}, "vdd", "1.51 V is not above 0 V and at most the kit's 1.5 V"),
    ({"vdd": 0}, "vdd", "0 V is not above 0 V"),
    ({"vdd": -1.2}, "vdd", "-1.2 V is not above 0 V"),
    ({"vdd": "1.2"}, "vdd", "'1.2' is not a number"),
    ({"vdd": float("nan")}, "vdd", "nan is not a number"),
    ({"temp": -40.01}, "temp", "-40.01 C is outside the models' -40 to 125 C"),
    ({"temp": 125.01}, "temp", "125.01 C is outside the models' -40 to 125 C"),
    ({"temp": True}, "temp", "True is not a number"),
    ({"name": "slow hot"}, "name", "'slow hot' is not a corner name"),
    ({"name": 3}, "name", "3 is not a corner name"),
    ({"params": "vddio"}, "params", "unknown field"),
], ids=lambda item: str(item) if not isinstance(item, dict) else "-".join(f"{key}={value}" for key, value in
                                                                             item.items()))
def test_corner_the_kit_cannot_take_is_named(tmp_path, changes, field, words):
    message = refused(limits(tmp_path, TYPICAL, {**SLOW, **changes}), f"corner[1].{field}")
    assert words in message


@pytest.mark.parametrize("field", ["name", "process", "vdd", "temp"])
def test_missing_field_is_named(tmp_path, field):
    table = {key: value for key, value in SLOW.items() if key != field}
    assert "missing field" in refused(limits(tmp_path, TYPICAL, table), f"corner[1].{field}")


def test_corner_name_used_twice_fails(tmp_path):
    assert "'tt' is used twice" in refused(limits(tmp_path, TYPICAL, {**SLOW, "name": "tt"}), "corner[1].name")


def test_limits_without_the_typical_corner_fail(tmp_path):
    path = limits(tmp_path, SLOW)
    with pytest.raises(corners.CornerError, match="no corner named tt"):
        corners.read_corners(path)


def test_corner_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "flat.limits.toml"
    path.write_text('corner = ["tt"]\n')
    refused(path, "corner[0]")


def test_passive_corner_without_the_kit_fails(tmp_path, monkeypatch):
    path = limits(tmp_path, TYPICAL, SLOW)
    monkeypatch.delenv("PDK_ROOT")
    corners.sections.cache_clear()
    try:
        message = refused(path, "corner[1].res")
    finally:
        corners.sections.cache_clear()
    assert "cannot be checked, because PDK_ROOT is not set" in message


def test_garbled_and_missing_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(corners.CornerError, match="not TOML"):
        corners.read_corners(garbled)
    with pytest.raises(corners.CornerError, match="no such file; the corners come from it"):
        corners.read_corners(tmp_path / "absent.limits.toml")
