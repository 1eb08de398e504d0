# twotone bench figure

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from wittaper import figures, rf  # noqa: E402

RECORD = "twotone.txt"
TONES = "twotone_tones.txt"


def main():
    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("twotone_post: give the run folder as SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2

    # Measure the intercept
    folder = Path(folder)
    try:
        low, high, amplitude = rf.read_tones(folder / TONES)
        result = rf.intercept(rf.read_waveform(folder / RECORD), low, high)
    except figures.FigureError as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1

    # Print the figure
    lower, upper = result.sides_dbm
    print(f"oip3_dbm = {result.output_dbm:.6g}")
    print(f"twotone_post: {rf.available_dbm(amplitude):.2f} dBm a tone in; tones {result.tones_dbm[0]:.3f} and "
          f"{result.tones_dbm[1]:.3f} dBm, products {result.products_dbm[0]:.3f} and {result.products_dbm[1]:.3f} "
          f"dBm, floor {result.floor_dbm:.2f} dBm; intercepts {lower:.3f} and {upper:.3f} dBm, averaged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
