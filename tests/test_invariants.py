# Invariant bound reader tests

import pytest

from wittaper import invariants

NAMES = ("s21_error_db", "s11_error_db")


def test_every_table_of_the_invariants_reads():
    found = {table: invariants.bounds(table, names, "the bounds") for table, names in (
        ("model_agreement", NAMES), ("scalable_fit", ("s_error_db", "k_error_pct", "mag_error_db")),
        ("inductance", ("error_pct",)))}
    print(f"invariants: {found}")
    assert found["model_agreement"] == {"s21_error_db": 0.5, "s11_error_db": 2.0}
    assert found["inductance"] == {"error_pct": 10.0}


@pytest.mark.parametrize("value, message", [("0.0", "is 0.0, not a positive number"),
                                            ("-0.5", "is -0.5, not a positive number"),
                                            ("true", "is True, not a positive number"),
                                            ("inf", "is inf, not a positive number")])
def test_a_bound_at_or_below_zero_or_not_a_number_fails(tmp_path, value, message):
    path = tmp_path / "invariants.toml"
    path.write_text(f"[model_agreement]\ns21_error_db = {value}\ns11_error_db = 2.0\n")
    with pytest.raises(invariants.InvariantError, match=f"model_agreement.s21_error_db {message}") as caught:
        invariants.bounds("model_agreement", NAMES, "the bounds", path)
    print(f"refused: {caught.value}")


def test_the_least_positive_bound_reads(tmp_path):
    path = tmp_path / "invariants.toml"
    path.write_text("[model_agreement]\ns21_error_db = 1e-9\ns11_error_db = 2\n")
    assert invariants.bounds("model_agreement", NAMES, "the bounds", path) == {"s21_error_db": 1e-9,
                                                                                "s11_error_db": 2.0}


@pytest.mark.parametrize("content, message", [(None, "no such file; the bounds come from it"),
                                              ("folder", "is a folder, not an invariants file"),
                                              (b"\xc7\x00\xff", "not a text file"),
                                              ("[model_agreement\n", "not TOML"),
                                              ("[other]\nx = 1\n", r"no \[model_agreement\] table"),
                                              ("[model_agreement]\ns21_error_db = 0.5\n", "s11_error_db is None")])
def test_missing_or_garbled_invariants_fail(tmp_path, content, message):
    path = tmp_path / "invariants.toml"
    if content == "folder":
        path.mkdir()
    elif isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(invariants.InvariantError, match=message) as caught:
        invariants.bounds("model_agreement", NAMES, "the bounds", path)
    print(f"refused: {caught.value}")
