# sp bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from wittaper import figures  # noqa: E402

SPARAMETERS = "sp.s2p"
OPERATING_POINT = "sp_dc.txt"
SUPPLIES = (("v(supply)", "i(vdd)"), ("v(drainfeed)", "i(vdrain)"), ("v(reffeed)", "i(vref)"))


def main():
    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("sp_post: give the run folder as SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2

    # Read both result files and measure
    folder = Path(folder)
    try:
        sweep = figures.read_touchstone(folder / SPARAMETERS)
        supplies = figures.read_supplies(folder / OPERATING_POINT, SUPPLIES)
        result = figures.measure(sweep, supplies)
    except figures.FigureError as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1

    # Print figures and notes
    for name, value in result.values.items():
        print(f"{name} = {value:.6g}")
    for note in result.notes:
        print(f"sp_post: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
