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
    "rppd": {"width_min": 0.5, "length_min": 0.5, "sheet": 260.0, "width_bias": 0.012, "head": 35.0},
    "rhigh": {"width_min": 0.5, "length_min": 0.96, "sheet": 1360.0, "width_bias": -0.08, "head": 80.0},
}
RESISTOR_SIZE_MAX = 1000.0

# Cut rules: size, spacing, enclosure by the metal below and above (um)
VIAS = {
    "Cont": (0.16, 0.18, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}

# The gain cell's layout keeps its Via1 strap pads this far inside each finger's ends, and
# joins the gates of a device with one contacted poly bar across all of its fingers
STRAP_INSET = 0.45
MOS_PITCH = 0.51


def least_cut_box(via):
    """Side (um) of the smallest box that holds one cut with its enclosure."""
    size, _, below, above = VIAS[via]
    return size + 2 * max(below, above)


def least_strapped_finger():
    """Smallest finger width (um) whose source and drain strap bands hold a Via1 pad."""
    return 2 * STRAP_INSET + 2 * least_cut_box("Via1")


def least_barred_fingers(length):
    """Fewest fingers whose gate bar, across them at the given length (um), holds a contact."""
    fingers = 1
    while (fingers - 1) * MOS_PITCH + length < least_cut_box("Cont") - 1e-9:
        fingers += 1
    return fingers


def resistance(kind, width, length):
    """Typical resistance of a straight kit resistor, from its model (ohm, um).

    The width bias is applied twice by the kit, once in the resistor's subcircuit and once in its
    r3_cmc card, and the table holds the sum."""
    facts = RESISTOR_LIMITS[kind]
    return facts["sheet"] * length / (width + facts["width_bias"]) + 2 * facts["head"] / width

# Layers by the kit's layer table: drawing layer numbers, and the datatype of each purpose
LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "IND": 27,
    "Via2": 29,
    "Metal3": 30,
    "MIM": 36,
    "Substrate": 40,
    "NWell": 31,
    "PWell": 46,
    "Via3": 49,
    "Metal4": 50,
    "TEXT": 63,
    "Via4": 66,
    "Metal5": 67,
    "EXTBlock": 111,
    "TopVia1": 125,
    "TopMetal1": 126,
    "Vmim": 129,
    "TopVia2": 133,
    "TopMetal2": 134,
}
PURPOSES = {"drawing": 0, "pin": 2, "block": 21, "nofill": 23, "text": 25}
NOFILL_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SPIRAL_METALS = ("TopMetal1", "TopVia2", "TopMetal2")
GATPOLY_NOFILL_SIDE_MAX = 400.0


def layer(name, purpose="drawing"):
    """(GDS layer, datatype) of a layer name and purpose."""
    return LAYERS[name], PURPOSES[purpose]


def layer_table():
    return klayout_path() / "tech" / "sg13g2.lyp"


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

    # Keep the library's chatter off stdout, where command output goes. The library writes and removes
    # fixed file names in the temporary folder as it loads, so two processes loading it at once race;
    # give this process a temporary folder of its own for the load.
    import tempfile

    saved, saved_folder = sys.stdout, tempfile.tempdir
    folder = tempfile.mkdtemp(prefix="wittaper_pcells_")
    sys.stdout = sys.stderr
    tempfile.tempdir = folder
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout = saved
        tempfile.tempdir = saved_folder
        shutil.rmtree(folder, ignore_errors=True)
    if "SG13_dev" not in db.Library.library_names():
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
