# IHP SG13G2 kit facts

import os
import shutil
import sys
from pathlib import Path

NAME = "ihp-sg13g2"

# Limits of the kit's models, PCells and DRC deck (um, um2, ohm)
MOS_LENGTH_MIN = 0.13
MOS_LENGTH_MAX = 10.0
MOS_FINGER_MIN = 0.15
MOS_FINGER_MAX = 10.0
MOS_FINGERS_MAX = 128
MOS_VDS_MAX = 1.5
MIM_SIDE_MIN = 1.14
MIM_AREA_MAX = 5625.0
MIM_TOTAL_AREA_MAX = 174800.0
MIM_DENSITY_FF_UM2 = 1.5
RESISTOR_LIMITS = {
    "rppd": {"width_min": 0.5, "length_min": 0.5, "sheet": 260.0, "width_bias": 0.006, "head": 35.0},
    "rhigh": {"width_min": 0.5, "length_min": 0.96, "sheet": 1360.0, "width_bias": -0.04, "head": 80.0},
}
RESISTOR_SIZE_MAX = 1000.0


def resistance(kind, width, length):
    """Typical resistance of a straight kit resistor, from its model (ohm, um)."""
    facts = RESISTOR_LIMITS[kind]
    return facts["sheet"] * length / (width + facts["width_bias"]) + 2 * facts["head"] / width

# Layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25


def root():
    """Return the kit's folder, or fail with the variable to set."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    path = Path(base) / NAME
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist; PDK_ROOT must hold {NAME}")
    return path


def ngspice_models():
    return root() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return root() / "libs.tech" / "ngspice" / ".spiceinit"


def ngspice_environment():
    """Environment for an ngspice run on this kit."""
    environment = dict(os.environ)
    environment["PDK"] = NAME
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def prepare_run_folder(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), folder / ".spiceinit")
    return folder


def klayout_path():
    return root() / "libs.tech" / "klayout"


def load_pcells():
    """Register the kit's SG13_dev PCell library in this Python process."""
    import klayout.db as db

    if "SG13_dev" in db.Library.library_names():
        return
    base = klayout_path()
    os.environ.setdefault("KLAYOUT_PATH", str(base))
    for folder in (base / "python", base / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # Keep the library's chatter off stdout, where command output goes
    saved = sys.stdout
    sys.stdout = sys.stderr
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout = saved
    if "SG13_dev" not in db.Library.library_names():
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
