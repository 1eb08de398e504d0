# Description tests

import json
import re
import tomllib
from pathlib import Path

import pytest

from wittaper import description, kit, spiral
from wittaper.description import DescriptionError
from wittaper.reader import read_amplifier, read_cells, read_gain_cells, read_spirals

CASES = Path(__file__).parent / "cases" / "description"
GAIN_CELLS = CASES / "gain_cells_good.toml"
AMPLIFIER = CASES / "amplifier_good.toml"
SPIRALS = CASES / "spirals_good.toml"
DESIGN = Path(__file__).parents[1] / "designs" / "gain_cells.toml"
READERS = {GAIN_CELLS.name: read_gain_cells, AMPLIFIER.name: read_amplifier, SPIRALS.name: read_spirals}
REMOVE = object()
STEP = 0.005

DEVICE = "gain_cell[0].device"
SPIRAL = "cell[0].gate_left.spiral"
FAR_SPIRAL = "cell[1].drain_right.spiral"
GATE_END = "termination.gate"


# Rewrite a base file

def _keys(path):
    return [int(part) if part.isdigit() else part for part in re.findall(r"[^.\[\]]+", path)]


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + " }"
    return "[" + ", ".join(_toml(item) for item in value) + "]"


def variant(folder, base, changes):
    """Write base to folder under its own name, with each dotted path set to its value or removed."""
    data = tomllib.loads(base.read_text())
    for path, value in changes.items():
        *parents, last = _keys(path)
        table = data
        for key in parents:
            table = table[key]
        if value is REMOVE:
            del table[last]
        else:
            table[last] = value
    target = folder / base.name
    target.write_text("".join(f"{key} = {_toml(value)}\n" for key, value in data.items()))
    return target


def read(path):
    return READERS[path.name](path)


def expect_failure(path, field, reader=None):
    with pytest.raises(DescriptionError) as caught:
        (reader or READERS[path.name])(path)
    message = str(caught.value)
    assert message.startswith(f"{field}: "), message
    return message


# Fill the MIM

def plate(width, length):
    return {"width": width, "length": length}


# The amplifier holds 2,704 um2 of MIM in its gain cells; 30 full plates and a 50 x 66.92 um filter
# bring it to 174,800 um2
FULL_DECOUPLING = {"decoupling.plate": {"width": 75.0, "length": 75.0}, "decoupling.direct": 20,
                   "decoupling.damped": 10}


def full_gain_cells(count):
    cell = tomllib.loads(GAIN_CELLS.read_text())["gain_cell"][0]
    return [{**cell, "name": f"cascode_{index}", "coupling": plate(75.0, 75.0), "bypass": plate(75.0, 75.0)}
            for index in range(count)]


AMP_DEVICE = "cell[0].gain.device"
OWN_GAIN = {"cell[0].gain.name": "cascode_first"}


def amplifier_cells(count):
    cell = tomllib.loads(AMPLIFIER.read_text())["cell"][0]
    return [cell] * count


# Check each limit just inside and just past

def limit(base, key, inside, past, error=None, also=None, id=None):
    return pytest.param(base, key, inside, past, key if error is None else error, also or {}, id=id)


LIMITS = [
    # Device
    limit(AMPLIFIER, "bias.replica.finger", kit.MOS_FINGER_MIN, kit.MOS_FINGER_MIN - STEP,
          also={"bias.replica.width": kit.MOS_FINGER_MIN}, id="finger-min"),
    limit(GAIN_CELLS, f"{DEVICE}.finger", kit.MOS_FINGER_MAX, kit.MOS_FINGER_MAX + STEP,
          also={f"{DEVICE}.width": 2 * kit.MOS_FINGER_MAX}, id="finger-max"),
    limit(GAIN_CELLS, f"{DEVICE}.width", kit.MOS_FINGERS_MAX / 2 * 1.5, (kit.MOS_FINGERS_MAX / 2 + 1) * 1.5,
          also={f"{DEVICE}.finger": 1.5}, id="cascode-fingers-max"),
    limit(GAIN_CELLS, f"{DEVICE}.width", 10.0, 5.0, id="two-fingers-drawn"),
    limit(GAIN_CELLS, f"{DEVICE}.length", kit.MOS_LENGTH_MIN, kit.MOS_LENGTH_MIN - STEP, id="length-min"),
    limit(GAIN_CELLS, f"{DEVICE}.length", kit.MOS_LENGTH_MAX, kit.MOS_LENGTH_MAX + STEP, id="length-max"),
    limit(GAIN_CELLS, f"{DEVICE}.width", 25.0, 25.0 + STEP, id="whole-fingers"),
    limit(AMPLIFIER, "bias.replica.width", 5.0, 5.0 - STEP, id="one-finger"),

    # One MIM device
    limit(GAIN_CELLS, "gain_cell[0].coupling", plate(75.0, 75.0), plate(75.0, 75.0 + STEP), id="mim-coupling"),
    limit(GAIN_CELLS, "gain_cell[1].bypass", plate(75.0, 75.0), plate(75.0 + STEP, 75.0), id="mim-bypass"),
    limit(AMPLIFIER, "bias.filter", plate(75.0, 75.0), plate(75.0, 75.0 + STEP), id="mim-filter"),
    limit(AMPLIFIER, "decoupling.plate", plate(75.0, 75.0), plate(75.0, 75.0 + STEP), id="mim-decoupling"),
    limit(AMPLIFIER, "cell[1].gain.coupling", plate(75.0, 75.0), plate(75.0, 75.0 + STEP),
          also={"cell[1].gain.name": "cascode_w20_wide"}, id="mim-amplifier-coupling"),

    # Least MIM side that the kit's PCell draws clean
    limit(GAIN_CELLS, "gain_cell[0].coupling", plate(kit.MIM_SIDE_DRAWN_MIN, 26.0),
          plate(kit.MIM_SIDE_DRAWN_MIN - STEP, 26.0), error="gain_cell[0].coupling.width", id="mim-side-drawn"),

    # Gain devices of an amplifier inside the per-width fit
    limit(AMPLIFIER, f"{AMP_DEVICE}.width", 15.0, 10.0, also=OWN_GAIN, id="fitted-fingers-min"),
    limit(AMPLIFIER, f"{AMP_DEVICE}.length", description.FITTED_LENGTH, description.FITTED_LENGTH + STEP,
          also=OWN_GAIN, id="fitted-length"),
    limit(AMPLIFIER, "cell", amplifier_cells(description.CELLS_MAX), amplifier_cells(description.CELLS_MAX + 1),
          id="cells-max"),

    # All MIM together
    limit(AMPLIFIER, "bias.filter", plate(50.0, 66.92), plate(50.0, 66.925), also=FULL_DECOUPLING,
          error="", id="mim-total-amplifier"),
    limit(AMPLIFIER, "decoupling.direct", 1, 0, id="decoupling-direct-min"),
    limit(AMPLIFIER, "decoupling.damped", 1, 0, id="decoupling-damped-min"),
    limit(GAIN_CELLS, "gain_cell", full_gain_cells(15), full_gain_cells(16), error="", id="mim-total-gain-cells"),

    # Resistor size
    limit(AMPLIFIER, f"{GATE_END}.width", 0.5, 0.5 - STEP, id="rppd-width-min"),
    limit(AMPLIFIER, f"{GATE_END}.length", 0.5, 0.5 - STEP, id="rppd-length-min"),
    limit(AMPLIFIER, f"{GATE_END}.width", 0.5, 0.5 - STEP,
          also={f"{GATE_END}.kind": "rhigh", f"{GATE_END}.length": 1.0}, id="rhigh-width-min"),
    limit(AMPLIFIER, f"{GATE_END}.length", 0.96, 0.96 - STEP, also={f"{GATE_END}.kind": "rhigh"},
          id="rhigh-length-min"),
    limit(GAIN_CELLS, "gain_cell[0].bias_resistor.width", 0.5, 0.5 - STEP,
          also={"gain_cell[0].bias_resistor.kind": "rppd", "gain_cell[0].bias_resistor.length": 30.0},
          id="rppd-width-min-bias"),

    # Bias resistor at 15 kohm and damper at 10 and 30 ohm, from kit.resistance
    limit(GAIN_CELLS, "gain_cell[0].bias_resistor.length", 4.535, 4.53, error="gain_cell[0].bias_resistor",
          id="bias-resistor-min"),
    limit(GAIN_CELLS, "gain_cell[0].damper.width", 19.99, 20.0, error="gain_cell[0].damper", id="damper-min"),
    limit(GAIN_CELLS, "gain_cell[1].damper.length", 0.885, 0.89, error="gain_cell[1].damper", id="damper-max"),

    # Spiral, inside the range where the spiral model holds
    limit(AMPLIFIER, f"{SPIRAL}.turns", 4, 5, also={f"{SPIRAL}.diameter": 300.0}, id="turns-max"),
    limit(AMPLIFIER, f"{SPIRAL}.turns", 1, 0,
          also={f"{SPIRAL}.width": 10.0, f"{SPIRAL}.spacing": 2.0, f"{SPIRAL}.diameter": 300.0}, id="turns-min"),
    limit(AMPLIFIER, f"{SPIRAL}.width", 2.0, 2.0 - STEP, also={f"{SPIRAL}.spacing": 10.0}, id="spiral-width-min"),
    limit(AMPLIFIER, f"{SPIRAL}.width", 20.0, 20.0 + STEP, also={f"{SPIRAL}.diameter": 300.0},
          id="spiral-width-max"),
    limit(AMPLIFIER, f"{SPIRAL}.spacing", 2.0, 2.0 - STEP, id="spiral-spacing-min"),
    limit(AMPLIFIER, f"{SPIRAL}.spacing", 10.0, 10.0 + STEP, also={f"{SPIRAL}.diameter": 300.0},
          id="spiral-spacing-max"),
    limit(AMPLIFIER, f"{FAR_SPIRAL}.diameter", 300.0, 300.0 + STEP, id="spiral-diameter-max"),
    limit(AMPLIFIER, f"{FAR_SPIRAL}.diameter", spiral.least_diameter(2, 10.0, 10.0),
          spiral.least_diameter(2, 10.0, 10.0) - 0.01,
          also={f"{FAR_SPIRAL}.width": 10.0, f"{FAR_SPIRAL}.spacing": 10.0}, id="spiral-crossover-room"),
    limit(AMPLIFIER, f"{FAR_SPIRAL}.diameter", 157.5, 157.4,
          also={f"{FAR_SPIRAL}.turns": 1, f"{FAR_SPIRAL}.width": 12.0, f"{FAR_SPIRAL}.spacing": 2.0},
          error=FAR_SPIRAL, id="spiral-model-range"),
]


@pytest.mark.parametrize("base, key, inside, past, error, also", LIMITS)
def test_just_inside_limit_reads(tmp_path, base, key, inside, past, error, also):
    read(variant(tmp_path, base, {**also, key: inside}))


@pytest.mark.parametrize("base, key, inside, past, error, also", LIMITS)
def test_just_past_limit_fails(tmp_path, base, key, inside, past, error, also):
    path = variant(tmp_path, base, {**also, key: past})
    expect_failure(path, f"{base.stem}.{error}" if error else base.stem)


def test_drawn_finger_just_inside_and_just_past(tmp_path):
    least = kit.least_strapped_finger()
    inside = {f"{DEVICE}.finger": least, f"{DEVICE}.width": 20 * least}
    past = {f"{DEVICE}.finger": least - STEP, f"{DEVICE}.width": 20 * (least - STEP)}
    read(variant(tmp_path, GAIN_CELLS, inside))
    message = expect_failure(variant(tmp_path, GAIN_CELLS, past), f"gain_cells_good.{DEVICE}.finger")
    print(f"finger {least - STEP:g} um: {message}")
    assert "Via1" in message


@pytest.mark.parametrize("finger, fails", [(description.FITTED_FINGER[0], False),
                                           (description.FITTED_FINGER[0] - STEP, True),
                                           (description.FITTED_FINGER[1], False)])
def test_amplifier_finger_inside_the_fit(tmp_path, finger, fails):
    path = variant(tmp_path, AMPLIFIER, {f"{AMP_DEVICE}.finger": finger, f"{AMP_DEVICE}.width": round(3 * finger, 3),
                                         **OWN_GAIN})
    if not fails:
        read(path)
        return
    message = expect_failure(path, f"amplifier_good.{AMP_DEVICE}.finger")
    print(f"finger {finger:g} um: {message}")


def test_fitted_range_is_the_extraction_geometry():
    from wittaper import cellfit, perwidth

    assert description.FITTED_FINGER == (min(perwidth.FINGERS), max(perwidth.FINGERS))
    assert description.FITTED_FINGERS_MIN == cellfit.FINGERS_MIN


def test_damper_of_another_kind_is_named(tmp_path):
    changes = {"gain_cell[0].damper.kind": "rhigh"}
    message = expect_failure(variant(tmp_path, GAIN_CELLS, changes), "gain_cells_good.gain_cell[0].damper.kind")
    assert "must be rppd" in message


# Check values that fail outright

def fault(base, changes, error, id):
    return pytest.param(base, changes, error, id=id)


FAULTS = [
    # Off the 5 nm grid
    fault(GAIN_CELLS, {f"{DEVICE}.finger": 5.0025}, f"{DEVICE}.finger", id="grid-finger"),
    fault(GAIN_CELLS, {f"{DEVICE}.length": 0.1325}, f"{DEVICE}.length", id="grid-length"),
    fault(GAIN_CELLS, {"gain_cell[0].coupling.width": 26.0025}, "gain_cell[0].coupling.width", id="grid-mim"),
    fault(GAIN_CELLS, {"gain_cell[0].bias_resistor.length": 6.0025}, "gain_cell[0].bias_resistor.length",
          id="grid-resistor"),
    fault(AMPLIFIER, {f"{GATE_END}.width": 4.0025}, f"{GATE_END}.width", id="grid-termination"),
    fault(AMPLIFIER, {"bias.replica.finger": 5.0025}, "bias.replica.finger", id="grid-replica"),
    fault(AMPLIFIER, {f"{SPIRAL}.width": 6.0025}, f"{SPIRAL}.width", id="grid-spiral-width"),
    fault(AMPLIFIER, {f"{SPIRAL}.spacing": 3.0025}, f"{SPIRAL}.spacing", id="grid-spiral-spacing"),
    fault(AMPLIFIER, {f"{FAR_SPIRAL}.diameter": 90.0025}, f"{FAR_SPIRAL}.diameter", id="grid-spiral-diameter"),
    fault(AMPLIFIER, {f"{FAR_SPIRAL}.diameter": 19.995}, f"{FAR_SPIRAL}.diameter", id="spiral-diameter-min"),

    # Missing fields
    fault(GAIN_CELLS, {"gain_cell[0].damper": REMOVE}, "gain_cell[0].damper", id="missing-damper"),
    fault(GAIN_CELLS, {f"{DEVICE}.finger": REMOVE}, f"{DEVICE}.finger", id="missing-finger"),
    fault(GAIN_CELLS, {"gain_cell": REMOVE}, "gain_cell", id="missing-gain-cells"),
    fault(AMPLIFIER, {"bias": REMOVE}, "bias", id="missing-bias"),
    fault(AMPLIFIER, {"cell[1].drain_left": REMOVE}, "cell[1].drain_left", id="missing-segment"),
    fault(AMPLIFIER, {f"{SPIRAL}.turns": REMOVE}, f"{SPIRAL}.turns", id="missing-turns"),

    # Unknown fields
    fault(GAIN_CELLS, {f"{DEVICE}.gate": 1.0}, f"{DEVICE}.gate", id="unknown-device-field"),
    fault(GAIN_CELLS, {"supply": 1.2}, "supply", id="unknown-top-field"),
    fault(AMPLIFIER, {"cell[0].gain.inductor": 1.0}, "cell[0].gain.inductor", id="unknown-gain-field"),
    fault(AMPLIFIER, {"stages": 2}, "stages", id="unknown-amplifier-field"),

    # Wrong types
    fault(GAIN_CELLS, {f"{DEVICE}.width": "20"}, f"{DEVICE}.width", id="string-for-number"),
    fault(GAIN_CELLS, {f"{DEVICE}.finger": True}, f"{DEVICE}.finger", id="bool-for-number"),
    fault(GAIN_CELLS, {f"{DEVICE}.finger": float("nan")}, f"{DEVICE}.finger", id="nan-for-number"),
    fault(GAIN_CELLS, {"gain_cell[0].name": 20}, "gain_cell[0].name", id="number-for-name"),
    fault(GAIN_CELLS, {"gain_cell[0].coupling": 676.0}, "gain_cell[0].coupling", id="number-for-table"),
    fault(AMPLIFIER, {f"{SPIRAL}.turns": 2.0}, f"{SPIRAL}.turns", id="float-for-turns"),
    fault(AMPLIFIER, {f"{SPIRAL}.turns": True}, f"{SPIRAL}.turns", id="bool-for-turns"),
    fault(AMPLIFIER, {"port_impedance": "50"}, "port_impedance", id="string-for-impedance"),

    # Other values
    fault(GAIN_CELLS, {"kit": "nokit"}, "kit", id="kit-gain-cells"),
    fault(AMPLIFIER, {"kit": "nokit"}, "kit", id="kit-amplifier"),
    fault(GAIN_CELLS, {"gain_cell[0].bias_resistor.kind": "rsil"}, "gain_cell[0].bias_resistor.kind",
          id="resistor-kind"),
    fault(GAIN_CELLS, {"gain_cell[0].name": "cascode w20"}, "gain_cell[0].name", id="cell-name"),
    fault(SPIRALS, {"spiral[1].spiral.turns": 5}, "spiral[1].spiral.turns", id="spiral-cell-turns"),
    fault(AMPLIFIER, {"cell": []}, "cell", id="no-cells"),
]


@pytest.mark.parametrize("base, changes, error", FAULTS)
def test_fault_names_field(tmp_path, base, changes, error):
    expect_failure(variant(tmp_path, base, changes), f"{base.stem}.{error}")


# Read the good files

def test_gain_cells_good_reads():
    cells = read_gain_cells(GAIN_CELLS)

    assert [cell.name for cell in cells] == ["cascode_w20", "cascode_w60"]
    assert cells[0].device.fingers == 4
    assert cells[1].device.cascode_fingers == 12
    assert cells[0].device.length == kit.MOS_LENGTH_MIN


def test_amplifier_good_reads():
    amplifier = read_amplifier(AMPLIFIER)

    assert amplifier.name == "dist_amp_n2"
    assert len(amplifier.cells) == 2
    assert all(cell.drain_right.spiral.turns == 2 for cell in amplifier.cells)
    assert amplifier.termination.gate.resistance == pytest.approx(50.0, abs=0.5)
    assert (amplifier.decoupling.direct, amplifier.decoupling.damped) == (1, 1)
    assert len(amplifier.capacitors()) == 7
    assert [gain.name for gain in amplifier.gain_cells()] == ["cascode_w20"]


def test_design_gain_cells_read():
    assert len(read_gain_cells(DESIGN)) == 2


def test_rewritten_base_reads_the_same(tmp_path):
    assert read_gain_cells(variant(tmp_path, GAIN_CELLS, {})) == read_gain_cells(GAIN_CELLS)
    assert read_amplifier(variant(tmp_path, AMPLIFIER, {})) == read_amplifier(AMPLIFIER)


def test_mim_fill_reaches_the_kit_total(tmp_path):
    path = variant(tmp_path, AMPLIFIER, {**FULL_DECOUPLING, "bias.filter": plate(50.0, 66.92)})
    total = sum(capacitor.area for capacitor in read_amplifier(path).capacitors())
    assert total == kit.MIM_TOTAL_AREA_MAX


# Reject whole files

def test_one_gain_cell_name_for_two_cells(tmp_path):
    path = variant(tmp_path, AMPLIFIER, {"cell[1].gain.device.width": 30.0})
    message = expect_failure(path, "amplifier_good.cell[1].gain.name")
    assert "names two different gain cells" in message


def test_decoupling_damper_is_rppd(tmp_path):
    path = variant(tmp_path, AMPLIFIER, {"decoupling.damper.kind": "rhigh", "decoupling.damper.length": 1.0})
    assert "must be rppd" in expect_failure(path, "amplifier_good.decoupling.damper.kind")


def test_duplicate_gain_cell_names(tmp_path):
    path = variant(tmp_path, GAIN_CELLS, {"gain_cell[1].name": "cascode_w20"})
    message = expect_failure(path, "gain_cells_good.gain_cell[1].name")
    assert "'cascode_w20'" in message


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[gain_cell]\nname = cascode_w20\n")
    assert "not TOML" in expect_failure(path, str(path), read_gain_cells)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    assert "no such file" in expect_failure(path, str(path), read_amplifier)


# Write and read back

def test_amplifier_toml_reads_back_equal(tmp_path):
    amplifier = read_amplifier(AMPLIFIER)
    path = tmp_path / "written.toml"
    path.write_text(description.amplifier_toml(amplifier, header=("Written by a test", "")))
    print(path.read_text()[:400])
    assert path.read_text().startswith("# Written by a test\n#\nname = ")
    assert read_amplifier(path) == amplifier


def test_amplifier_toml_refuses_a_value_it_cannot_write():
    amplifier = read_amplifier(AMPLIFIER)
    broken = description.Amplifier(**{**{field: getattr(amplifier, field) for field in
                                         ("cells", "termination", "bias", "decoupling", "kit")},
                                      "name": amplifier.name, "port_impedance": [50.0]})
    with pytest.raises(TypeError):
        description.amplifier_toml(broken)


# Names that become file and subcircuit names

NAMES = [("name", AMPLIFIER), ("cell[1].gain.name", AMPLIFIER), ("gain_cell[0].name", GAIN_CELLS),
         ("spiral[1].name", SPIRALS)]
BAD_NAMES = {"not-ascii": "verstärker", "upper-case": "Dist_amp", "leading-digit": "2amp", "dash": "dist-amp",
             "leading-underscore": "_amp", "empty": "", "space": "amp 2", "dot": "amp.v2", "model": "inductor2",
             "kit-device": "rppd"}


@pytest.mark.parametrize("field, base", NAMES, ids=[field for field, _ in NAMES])
@pytest.mark.parametrize("name", ["a", "amp_2", "z9_", "inductor3"])
def test_plain_name_reads(tmp_path, field, base, name):
    changes = {field: name}
    if field == "cell[1].gain.name":
        changes["cell[0].gain.name"] = name
    read(variant(tmp_path, base, changes))


@pytest.mark.parametrize("field, base", NAMES, ids=[field for field, _ in NAMES])
@pytest.mark.parametrize("name", BAD_NAMES.values(), ids=BAD_NAMES.keys())
def test_name_that_a_tool_refuses_is_named(tmp_path, field, base, name):
    message = expect_failure(variant(tmp_path, base, {field: name}), f"{base.stem}.{field}")
    print(message)
    assert repr(name) in message or f"'{name}'" in message


# Files of another kind

KIND_CASES = Path(__file__).parent / "cases" / "cli"
NO_TABLES = "holds no [[cell]], [[gain_cell]] or [[spiral]] tables"


@pytest.mark.parametrize("reader, path, message", [
    (read_amplifier, GAIN_CELLS, "{path}: holds [[gain_cell]] tables; an amplifier description was expected"),
    (read_amplifier, SPIRALS, "{path}: holds [[spiral]] tables; an amplifier description was expected"),
    (read_gain_cells, SPIRALS, "{path}: holds [[spiral]] tables; a file of [[gain_cell]] tables was expected"),
    (read_gain_cells, AMPLIFIER, "{path}: describes an amplifier; a file of [[gain_cell]] tables was expected"),
    (read_spirals, GAIN_CELLS, "{path}: holds [[gain_cell]] tables; a file of [[spiral]] tables was expected"),
    (read_cells, AMPLIFIER, "{path}: describes an amplifier; a file of [[gain_cell]] or [[spiral]] tables was "
                            "expected"),
    (read_amplifier, KIND_CASES / "header_only.toml", "header_only.cell: missing field; {path} " + NO_TABLES +
     ", and an amplifier description was expected"),
    (read_spirals, KIND_CASES / "empty.toml", "empty.spiral: missing field; {path} " + NO_TABLES + ", and a file "
                                              "of [[spiral]] tables was expected"),
    (read_cells, KIND_CASES / "empty.toml", "{path}: " + NO_TABLES + "; a file of [[gain_cell]] or [[spiral]] "
                                            "tables was expected"),
    (read_cells, KIND_CASES / "both_kinds.toml", "{path}: holds [[gain_cell]] tables and [[spiral]] tables, and a "
                                                 "file describes one amplifier or one kind of cell"),
])
def test_file_of_another_kind_says_what_was_expected(reader, path, message):
    with pytest.raises(DescriptionError) as caught:
        reader(path)
    print(caught.value)
    assert str(caught.value).startswith(message.replace("{path}", str(path)))


def test_amplifier_tables_beside_spirals_are_named(tmp_path):
    path = tmp_path / "mixed.toml"
    path.write_text(AMPLIFIER.read_text() + "\n" + SPIRALS.read_text().split("\n", 2)[2])
    with pytest.raises(DescriptionError, match=r"mixed.toml: holds an amplifier's tables and \[\[spiral\]\] tables"):
        read_amplifier(path)


def test_spirals_good_reads():
    assert [name for name, _ in read_spirals(SPIRALS)] == ["spiral_small", "spiral_large"]
