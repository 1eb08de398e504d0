# Gain cell output conductance with bypass-loop inductance

import pytest

from wittaper import corners, description, netlist, reader, spice
from wittaper.corners import LIMITS

DESIGN = "designs/gain_cells.toml"
CORNER = "fast_cold"
LOOP_INDUCTANCES_PH = (50, 100, 200, 400, 1000)


def bench(gain, corner, loop_ph, damper_short=False):
    """AC bench of one cell, output driven by a current, VDD fed through bond wire and rail."""
    cell = netlist.gain_cell(gain, DESIGN)

    # Put the loop inductance in series with the damper, or short the damper for the control case
    damper = next(line for line in cell.splitlines() if line.startswith("XRdamp"))
    if damper_short:
        cell = cell.replace(damper, "Lloop VDD loop {loop}\nRdamp loop bypass 0.01")
    else:
        cell = cell.replace(damper, "Lloop VDD loop {loop}\n" + damper.replace(" VDD ", " loop ", 1))

    return "\n".join([
        f"{gain.name} output conductance at {corner.name}",
        *corner.library_lines(),
        f".temp {corner.temp:g}",
        f".param loop={loop_ph}p",
        cell,
        "X1 G D VGB VDD 0 " + gain.name,
        f"Vsupply supply 0 {corner.vdd:g}",
        "Lbond supply bond 1n",
        "Rbond bond rail 0.5",
        "Cdecouple rail 0 60p",
        "Lrail rail VDD 100p",
        "Vgb VGB 0 0.66",
        "Rgate G 0 25",
        "Lfeed D feed 10u",
        f"Vdrain feed 0 {corner.vdd:g}",
        "Itest 0 D dc 0 ac 1",
        ".control",
        "ac lin 240 0.25g 60g",
        "let conductance = real(1 / v(d))",
        "meas ac smallest min conductance",
        "let gmin = smallest",
        "print gmin",
        ".endc",
        ".end",
    ]) + "\n"


def smallest_conductance(gain, loop_ph, folder, damper_short=False):
    corner = next(item for item in corners.read_corners(LIMITS) if item.name == CORNER)
    text = spice.run(bench(gain, corner, loop_ph, damper_short), folder, name="stability")
    return spice.parse(text, ["gmin"])["gmin"]


@pytest.mark.parametrize("gain", reader.read_gain_cells(DESIGN), ids=lambda gain: gain.name)
def test_output_conductance_stays_positive(gain, tmp_path):
    for loop_ph in LOOP_INDUCTANCES_PH:
        conductance = smallest_conductance(gain, loop_ph, tmp_path / f"{loop_ph}p")
        print(f"stability: {gain.name} at {CORNER}, loop {loop_ph} pH: smallest Re(Y_D) = {conductance * 1e3:.4f} mS")
        assert conductance > 0


def test_undamped_loop_shows_negative_conductance(tmp_path):
    gain = reader.read_gain_cells(DESIGN)[-1]
    found = []
    for loop_ph in LOOP_INDUCTANCES_PH:
        conductance = smallest_conductance(gain, loop_ph, tmp_path / f"{loop_ph}p", damper_short=True)
        print(f"stability: {gain.name} undamped, loop {loop_ph} pH: smallest Re(Y_D) = {conductance * 1e3:.4f} mS")
        found.append(conductance)
    assert min(found) < 0
