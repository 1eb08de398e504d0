# p1db bench figure

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from wittaper import figures, rf  # noqa: E402


def main():
    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("p1db_post: give the run folder as SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2

    # Find the compression point
    try:
        steps = rf.compression_sweep(Path(folder))
        point = rf.compression_point(steps)
    except figures.FigureError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    # Print the figure
    lowest = min(step.input_dbm for step in steps)
    print(f"op1db_dbm = {point.output_dbm:.6g}")
    print(f"p1db_post: small-signal gain {point.small_signal_gain_db:.4f} dB at {lowest:g} dBm, 1 dB compression "
          f"at {point.input_dbm:.3f} dBm in, over {len(steps)} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
