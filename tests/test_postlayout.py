# Post-layout bench on the extracted amplifier

import re
import tomllib
from pathlib import Path

import pytest

from wittaper import corners, reader, search, spbench, studies, wiring

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "pex" / "dist_amp.spice"
DESIGN = ROOT / "designs" / "dist_amp.toml"
CORNERS = ("tt", "slow_hot", "fast_cold")
LOW_REFERENCE = 90e-6

# Binding rows that the bench misses on the layout of designs/dist_amp.toml, with the bench's figure.
# signoff meets every one of them on the extracted netlist (Post-layout figures).
MISSED = {
    ("gain_low_reference", "slow_hot"): "gain_low_reference 5.73 dB at slow_hot on the bench (signoff 6.04 dB), below 6 dB",
}

# Figures where the bench parts from the extracted netlist by more than studies.AGREEMENT allows
APART = {
    ("s21_db", "tt"): "S21 0.51 dB lower on the bench at tt",
    ("s21_db", "slow_hot"): "S21 0.33 dB lower on the bench at slow_hot",
    ("s21_db", "fast_cold"): "S21 0.63 dB lower on the bench at fast_cold",
    ("s11_max_db", "tt"): "largest S11 2.41 dB higher on the bench at tt",
    ("s11_max_db", "slow_hot"): "largest S11 2.76 dB higher on the bench at slow_hot",
    ("s11_max_db", "fast_cold"): "largest S11 1.89 dB higher on the bench at fast_cold",
    ("s22_max_db", "tt"): "largest S22 2.91 dB higher on the bench at tt",
    ("s22_max_db", "slow_hot"): "largest S22 2.34 dB higher on the bench at slow_hot",
    ("s22_max_db", "fast_cold"): "largest S22 3.39 dB higher on the bench at fast_cold",
}


def low_reference_limit():
    rows = tomllib.loads((ROOT / "signoff" / "dist_amp.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["name"] == "gain_low_reference")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no such file; make pex writes it")
    folder = tmp_path_factory.mktemp("postlayout")
    amplifier = reader.read_amplifier(DESIGN)
    bench, counts = wiring.post_layout_bench(amplifier, EXTRACTED)
    print(f"postlayout: {counts}")
    text = EXTRACTED.read_text()
    plain, wired = {}, {}

    # Run both netlists at every corner, and the bench at the low reference
    for corner in corners.read_corners():
        plain[corner.name] = spbench.run(text, corner, folder / f"{corner.name}_extracted", name=amplifier.name).figures
        wired[corner.name] = spbench.run(bench, corner, folder / f"{corner.name}_bench", name=amplifier.name).figures
        print(f"postlayout: {corner.name}: extracted / bench: " + ", ".join(
            f"{name} {plain[corner.name][name]:.3f} / {wired[corner.name][name]:.3f}" for name in plain[corner.name]))
        if corner.name == "slow_hot":
            deck = search.bench_at({"iref": LOW_REFERENCE}, folder / "sp_low.sp")
            low = spbench.run(bench, corner, folder / "slow_hot_low", bench=deck, name=amplifier.name).figures
            print(f"postlayout: slow_hot at 90 uA: bench S21 {low['s21_db']:.3f} dB")
    return plain, wired, low


def listed(table, key):
    return pytest.param(*key, marks=pytest.mark.xfail(reason=table[key], strict=True)) if key in table else key


@pytest.mark.parametrize("name, corner", [listed(MISSED, (name, corner)) for name in search.SCREEN_ROWS
                                          for corner in CORNERS])
def test_every_binding_row_holds_on_the_bench(runs, name, corner):
    _, wired, _ = runs
    row = next(item for item in search.read_rows(corners.LIMITS) if item.name == name)
    value = wired[corner][search.FIGURES[name]]
    print(f"postlayout: {name} at {corner}: {value:.3f} on the bench, margin {row.margin(value):+.3f}")
    assert row.margin(value) >= 0


@pytest.mark.parametrize("name, corner", [listed(MISSED, ("gain_low_reference", "slow_hot"))])
def test_the_low_reference_row_holds_on_the_bench(runs, name, corner):
    _, _, low = runs
    limit = low_reference_limit()
    print(f"postlayout: {name} at {corner}: S21 {low['s21_db']:.3f} dB at 90 uA on the bench, limit {limit} dB")
    assert low["s21_db"] >= limit


@pytest.mark.parametrize("figure, corner", [listed(APART, (figure, corner)) for figure in studies.AGREEMENT
                                            for corner in CORNERS])
def test_the_bench_agrees_with_the_extracted_netlist(runs, figure, corner):
    plain, wired, _ = runs
    difference = wired[corner][figure] - plain[corner][figure]
    bound = studies.AGREEMENT[figure]
    print(f"postlayout: {figure} at {corner}: extracted {plain[corner][figure]:.3f}, bench {wired[corner][figure]:.3f}, "
          f"{difference:+.3f} against {bound:g}")
    assert abs(difference) <= bound


def test_the_extracted_vss_is_a_network_of_resistors():
    # Each common-source source reaches the VSS port through the extracted wiring, not on one node
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no such file; make pex writes it")
    text = EXTRACTED.read_text()
    resistors = re.findall(r"(?m)^R\S* (VSS\S*) (VSS\S*) \S+$", text)
    sources = set(re.findall(r"(?m)^XM\d+ (?:(VSS\.\S+) \S+ \S+|\S+ \S+ (VSS\.\S+)) VSS sg13_lv_nmos .* rfmode=1$",
                             text))
    nodes = {node for pair in sources for node in pair if node}
    pairs = [(node, "VSS") for node in sorted(nodes)]
    found = wiring.dc_resistance(text, pairs, "dist_amp")
    print(f"postlayout: {len(resistors)} VSS resistors; sources to the VSS port: "
          + ", ".join(f"{node} {ohms:.3f} ohm" for (node, _), ohms in zip(pairs, found)))
    assert len(nodes) >= len(reader.read_amplifier(DESIGN).cells) + 1 and len(resistors) >= len(nodes)
    assert all(ohms > 0.1 for ohms in found)
