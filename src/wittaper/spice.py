# ngspice runs

import math
import re
import shutil
import subprocess

from . import kit

FAILURE = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed less than was asked of it."""


def parse(text, names):
    """Read the printed 'name = value' lines of the given vectors."""
    wanted = {name.lower(): name for name in names}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        key = max((name for name in wanted if stripped.lower().startswith(name)), key=len, default=None)
        if key is None:
            continue
        left, equals, right = stripped.partition("=")
        if not equals or left.strip().lower() != key or not NUMBER.fullmatch(right.strip()):
            raise SpiceError(f"line {number} is garbled: {stripped!r}")
        value = float(right)
        if not math.isfinite(value):
            raise SpiceError(f"line {number} is not a finite value: {stripped!r}")
        if wanted[key] in values:
            raise SpiceError(f"line {number} prints {wanted[key]} a second time")
        values[wanted[key]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"no value printed for {', '.join(missing)}")
    return values


def check_output(returncode, stdout, stderr):
    """Fail on a non-zero exit or on any error line of ngspice."""
    for stream in (stdout, stderr):
        for line in stream.splitlines():
            if FAILURE.search(line):
                raise SpiceError(f"ngspice reported: {line.strip()}")
    if returncode != 0:
        tail = (stderr or stdout).strip().splitlines()[-1:] or ["no output"]
        raise SpiceError(f"ngspice exited with {returncode}: {tail[0]}")


def run(deck, folder, ngspice="ngspice", name="deck"):
    """Run one deck in its own folder and return its standard output."""
    environment = kit.ngspice_environment()
    executable = shutil.which(ngspice, path=environment.get("PATH"))
    if executable is None:
        raise SpiceError(f"ngspice executable '{ngspice}' is not on PATH; every bench needs it")

    folder = kit.prepare_run_folder(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)

    # Run without a time-out. The deck's itl1 bounds the solver by iteration count instead.
    result = subprocess.run([executable, "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    check_output(result.returncode, result.stdout, result.stderr)
    return result.stdout
