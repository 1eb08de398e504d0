# Ring oscillator tuning bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from wittaper import oscillator  # noqa: E402

if __name__ == "__main__":
    sys.exit(oscillator.main(["tune", *sys.argv[1:]]))
