# Amplifier datasheet

import csv
import json
import math
import re
import sys
from pathlib import Path

from . import bias, reader, studies

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "dist_amp"
DESIGN = ROOT / "designs" / "dist_amp.toml"
OUT = ROOT / "doc" / "datasheet.rst"
GROUND = studies.GROUND_FILE
CORNERS = ("tt", "slow_hot", "fast_cold")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
ROWS = (("gain", "S21 at 5 GHz", "dB", 2), ("bandwidth", "-3 dB bandwidth around 5 GHz", "GHz", 2),
        ("input_match", "largest S11, 0.1 to 10 GHz", "dB", 2), ("output_match", "largest S22, 0.1 to 10 GHz", "dB", 2),
        ("dc_power", "DC power, the drain feed included", "mW", 2), ("stability", "smallest mu, 0.1 to 40 GHz", "", 3),
        ("gain_ripple", "S21 ripple, 0.1 to 10 GHz", "dB", 2), ("noise_figure", "noise figure at 5 GHz", "dB", 2),
        ("output_p1db", "output P1dB at 5 GHz", "dBm", 2), ("output_ip3", "output IP3 near 5 GHz", "dBm", 2),
        ("group_delay_spread", "group delay spread, 0.1 to 10 GHz", "ps", 1))
PINS = (("RFIN", "input", "0 V, 50 ohm to VSS through the gate termination", "RF input, 50 ohm"),
        ("RFOUT", "output", "1.2 V through the external bias tee", "RF output and drain feed, 50 ohm"),
        ("VDD", "supply", "1.2 V", "drain termination, common-gate gates, bias cell"),
        ("IBIAS", "input", "about 0.6 V", "100 uA reference current into the block"),
        ("VSS", "ground", "0 V", "ground and substrate"))


class DatasheetError(RuntimeError):
    """A signoff run whose report or values cannot give the datasheet."""


def read_report(folder):
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run signoff run signoff/dist_amp.toml first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report (no table at its top)")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("figures", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} in the report")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is none of {', '.join(VERDICTS)}")
    return report


def report_cells(report, path):
    """Cells that signoff's lvs check judged, by name."""
    lvs = report["checks"].get("lvs")
    items = lvs.get("items") if isinstance(lvs, dict) else None
    if not isinstance(items, list) or not items:
        raise DatasheetError(f"{path}: checks.lvs has no items, so the report names no cell")
    try:
        return {item["name"].split("/")[0] for item in items}
    except (KeyError, TypeError, AttributeError):
        raise DatasheetError(f"{path}: checks.lvs holds an item without a name") from None


def check_design(report, amplifier, path, design):
    """Refuse a report of another design than the description."""
    if report["name"] != amplifier.name:
        raise DatasheetError(f"{path}: name {report['name']!r} is not {amplifier.name!r}, the amplifier that "
                             f"{design} describes")

    # Check the named cells
    cells = report_cells(report, path)
    wanted = [amplifier.name, bias.NAME, *[gain.name for gain in amplifier.gain_cells()]]
    missing = [cell for cell in wanted if cell not in cells or f"{cell}.area_um2" not in report["figures"]]
    if missing:
        raise DatasheetError(f"{path}: no lvs item or area figure of {', '.join(missing)}, which {design} "
                             f"describes")

    # Check the unit cell count
    pattern = re.compile(rf"{re.escape(amplifier.name)}_unit([1-9][0-9]*)")
    numbers = sorted(int(found.group(1)) for cell in cells if (found := pattern.fullmatch(cell)))
    low, high = len(set(amplifier.cells)), len(amplifier.cells)
    if numbers != list(range(1, len(numbers) + 1)) or not low <= len(numbers) <= high:
        listed = ", ".join(f"{amplifier.name}_unit{number}" for number in numbers) or "none"
        raise DatasheetError(f"{path}: {len(numbers)} unit cells ({listed}), and the {high} cells of {design} "
                             f"need {low} to {high}, numbered from 1")


def read_values(folder):
    """{(row, where): (value, unit)} of the layout's figures in signoff's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run signoff run signoff/dist_amp.toml first") from None
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number} has no number for its value: {row}") from None
        if row.get("netlist") == "layout":
            found[(row["row"], row["where"])] = (value, row.get("unit") or "")
    if not found:
        raise DatasheetError(f"{path}: no figure of the laid-out block")
    return found


def mismatch(values):
    samples = [value for (row, _), (value, _) in values.items() if row == "gain_mismatch"]
    if not samples:
        raise DatasheetError("values.csv holds no mismatch sample of the gain")
    return min(samples), max(samples), len(samples)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_ground(path, amplifier):
    """The common ground inductance figure of wittaper ground's file, checked against its own steps."""
    # Read the file
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run wittaper ground first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a ground sweep ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a ground sweep (no table at its top)")

    # Check the fields
    for key in ("least_mu", "step_ph", "top_ph", "resolution_ph", "largest_ph"):
        if not is_number(data.get(key)):
            raise DatasheetError(f"{path}: {key} is {data.get(key)!r}, not a number")
    if data.get("first_failure_ph") is not None and not is_number(data["first_failure_ph"]):
        raise DatasheetError(f"{path}: first_failure_ph is {data['first_failure_ph']!r}, not a number")
    if data.get("design") != amplifier.name:
        raise DatasheetError(f"{path}: design {data.get('design')!r} is not {amplifier.name!r}")
    if not isinstance(data.get("bound_by"), str):
        raise DatasheetError(f"{path}: bound_by is {data.get('bound_by')!r}, not a corner")

    # Read every step at every corner
    if not isinstance(data.get("steps"), list) or not data["steps"]:
        raise DatasheetError(f"{path}: no steps")
    steps = {}
    for index, step in enumerate(data["steps"]):
        inductance = step.get("inductance_ph") if isinstance(step, dict) else None
        by_corner = step.get("mu_min") if isinstance(step, dict) else None
        if not is_number(inductance) or not isinstance(by_corner, dict):
            raise DatasheetError(f"{path}: steps[{index}] has no inductance_ph and mu_min")
        if sorted(by_corner) != sorted(CORNERS) or not all(is_number(value) for value in by_corner.values()):
            raise DatasheetError(f"{path}: steps[{index}] at {inductance:g} pH gives mu_min {by_corner}, and the "
                                 f"datasheet needs a number at each of {', '.join(CORNERS)}")
        steps[inductance] = by_corner

    # Require the whole grid
    try:
        grid = studies.ground_grid(data["step_ph"], data["top_ph"])
    except studies.StudyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    missing = [inductance for inductance in grid if inductance not in steps]
    if missing:
        raise DatasheetError(f"{path}: no step at {missing[0]:g} pH of the sweep from 0 to {data['top_ph']:g} pH")

    # Hold the figure to the steps
    try:
        figure = studies.largest_passing(steps, data["least_mu"])
    except studies.StudyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    stated = studies.GroundFigure(data["largest_ph"], data["bound_by"], data.get("first_failure_ph"))
    if stated != figure:
        raise DatasheetError(f"{path}: states {stated.largest_ph:g} pH bounded by {stated.bound_by}, and its steps "
                             f"give {figure.largest_ph:g} pH bounded by {figure.bound_by}")
    return figure, data


def ground_sentence(figure, data):
    sweep = (f"a sweep of 0 to {data['top_ph']:g} pH in {data['step_ph']:g} pH steps with the sp testbench on the "
             f"extracted netlist")
    if figure.first_failure_ph is None:
        return (f"mu stays above 1 at every corner with up to {figure.largest_ph:g} pH of common inductance between "
                f"the VSS pins and the bench ground, the whole of {sweep}. Its least value there is at "
                f"{figure.bound_by}.")
    return (f"mu stays above 1 at every corner with up to {figure.largest_ph:g} pH of common inductance between the "
            f"VSS pins and the bench ground, such as a package or a shared pad adds. {figure.bound_by} bounds it, "
            f"and mu falls below 1 there at {figure.first_failure_ph:g} pH. The figure is from {sweep}, refined "
            f"to {data['resolution_ph']:g} pH at the bound.")


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def text(folder=REPORT, design=DESIGN, ground=GROUND):
    # Read report, design, values and ground sweep
    report = read_report(folder)
    path = Path(folder) / "report.json"
    amplifier = reader.read_amplifier(design)
    check_design(report, amplifier, path, shown(design))
    ground_figure, ground_data = read_ground(ground, amplifier)
    values_path = Path(folder) / "spec" / "values.csv"
    values = read_values(folder)
    area = report["figures"][f"{amplifier.name}.area_um2"]
    if not isinstance(area, (int, float)) or isinstance(area, bool):
        raise DatasheetError(f"{path}: figures.{amplifier.name}.area_um2 is {area!r}, not a number")
    low, high, count = mismatch(values)
    widths = ", ".join(f"{cell.gain.device.width:g}" for cell in amplifier.cells)

    # Warn when not signed off
    verdict = f"SIGNOFF {report['verdict']}"
    lines = [] if report["verdict"] == "PASS" else [
        f".. warning:: Not signed off. The verdict of this signoff run was {verdict}, and only SIGNOFF PASS signs "
        f"a design off.", ""]
    title = f"{amplifier.name} datasheet"
    lines += ["..",
              f"   Generated by `wittaper datasheet` from signoff's report of {report['name']} and "
              f"{shown(design)};",
              "   do not edit.", "",
              title, "=" * len(title), "",
              f"{amplifier.name} is a cascode distributed amplifier of {len(amplifier.cells)} unit cells on IHP "
              f"SG13G2, common-source widths {widths} um, sized by ``wittaper size`` and laid out by ``wittaper "
              f"generate``. The figures below are those of signoff's run on the project's extracted netlist, whose "
              f"verdict was {verdict}.", "",
              "The drain line's DC current enters through RFOUT from an external bias tee, because no on-chip choke "
              "keeps S22 below -10 dB down to 0.1 GHz. VDD and IBIAS are each fed through about 1 nH of bond wire "
              "in every bench.", "",
              "Pins", "----", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Pin", "     - Direction", "     - DC", "     - Purpose"]
    for pin in PINS:
        lines += [f"   * - {pin[0]}"] + [f"     - {item}" for item in pin[1:]]
    lines += ["", "Pins are labelled on TopMetal2 at the block edge. Pads are not part of the block.", "",
              "Figures", "-------", "",
              "tt is 1.2 V and 27 C with typical passives, slow_hot 1.08 V and 125 C with ss devices and worst-case "
              "passives, fast_cold 1.32 V and -40 C with ff devices and best-case passives. At every corner the "
              "wiring and the spirals keep the resistance of their metal at 27 C, because neither the extraction "
              "nor the spiral model carries a temperature coefficient, so the slow_hot figures leave out the rise "
              "of that resistance at 125 C.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Unit", *[f"     - {corner}" for corner in CORNERS]]

    # Fill the figure table
    for row, label, unit, digits in ROWS:
        cells = []
        for corner in CORNERS:
            found = values.get((row, corner))
            if found is None:
                raise DatasheetError(f"{values_path}: no {row} at {corner}")
            if found[1] != unit:
                raise DatasheetError(f"{values_path}: unit of {row} at {corner} is {found[1]!r}, and the datasheet "
                                     f"prints {row} in {unit!r}")
            cells.append(f"{found[0]:.{digits}f}")
        lines += [f"   * - {label}", f"     - {unit}", *[f"     - {cell}" for cell in cells]]

    # Close with mismatch and area
    lines += ["", f"Over {count} mismatch samples at tt, S21 at 5 GHz runs from {low:.2f} dB to {high:.2f} dB. "
              f"The block measures {area / 1e6:.3f} mm2.", "",
              f"{ground_sentence(ground_figure, ground_data)} The other figures need the VSS pins at the bench "
              f"ground, as with ground-signal-ground probes on the launches. With 0.2 nH of common ground the input "
              f"match, the output match and the bandwidth fail their rows.", "",
              ".. image:: dist_amp_layout.png", "   :width: 100%", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else OUT
    try:
        out.write_text(text())
    except (DatasheetError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
