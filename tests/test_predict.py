# Prediction command tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "agreement" / "tapered_n4.toml"
CORNERS = ("tt", "slow_hot")


def test_command_prints_a_line_for_each_corner(tmp_path):
    # Two points a decade and one ngspice run at a time keep the run short
    command = [sys.executable, "-m", "wittaper.predict", str(CASE), "--out", str(tmp_path), "--points", "2",
               "--workers", "1", *[item for corner in CORNERS for item in ("--corner", corner)]]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert "Traceback" not in run.stderr
    lines = run.stdout.splitlines()
    for corner in CORNERS:
        assert any(line.startswith(f"agree_tapered at {corner}: cut-off gate") for line in lines), corner

    # Exit with 1 exactly when the table's verdict holds a miss
    rows = [line for line in lines if line.split()[:2] in [["agree_tapered", corner] for corner in CORNERS]]
    assert len(rows) == len(CORNERS)
    assert run.returncode == (1 if any("misses" in row for row in rows) else 0)
