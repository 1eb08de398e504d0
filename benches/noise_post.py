# noise bench figure

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from wittaper import figures, rf  # noqa: E402

NOISE = "noise.txt"
CONTRIBUTIONS = "noise_contributions.txt"


def main():
    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("noise_post: give the run folder as SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2

    # Check every contribution, then measure
    folder = Path(folder)
    try:
        count = rf.check_contributions(folder / CONTRIBUTIONS)
        noise = rf.read_noise(folder / NOISE)
        value = rf.noise_figure_db(noise)
    except figures.FigureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # Print the figure
    print(f"nf_db = {value:.6g}")
    print(f"noise_post: {count} noise entries, all finite; source resistor at {noise.temperature:g} C, "
          f"its noise taken at {rf.STANDARD_TEMPERATURE:g} K")
    return 0


if __name__ == "__main__":
    sys.exit(main())
