# IHP SG13G2 kit facts

import os
import shutil
import sys
from pathlib import Path

NAME = "ihp-sg13g2"

# DRC deck rules by name
Cnt_a = 0.16        # Cont width (um)
Cnt_b = 0.18        # Cont space (um)
Cnt_c = 0.07        # Activ enclosure of Cont (um)
M1_a = 0.16         # Metal1 width (um)
M1_c1 = 0.05        # Metal1 endcap enclosure of Cont (um)
M1_e = 0.22         # Metal1 space beside a line wider than M1_e_w over a run longer than M1_e_cr (um)
M1_e_w = 0.3
M1_e_cr = 1.0
M1_f = 0.6          # Metal1 space beside a line wider than M1_f_w over a run longer than M1_f_cr (um)
M1_f_w = 10.0
M1_f_cr = 10.0
V1_a = 0.19         # Via1 width (um)
V1_b1 = 0.29        # Via1 space in an array (um)
V1_c1 = 0.05        # Metal1 endcap enclosure of Via1 (um)
Mn_a = 0.2          # Metal2 to Metal5 width (um)
Mn_b = 0.21         # Metal2 to Metal5 space (um)
Mn_c1 = 0.05        # Metal2 to Metal5 endcap enclosure of the via below (um)
Mn_e = 0.24         # Metal2 to Metal5 space beside a line wider than Mn_e_w over a run longer than Mn_e_cr (um)
Mn_e_w = 0.39
Mn_e_cr = 1.0
Mn_f = 0.6          # Metal2 to Metal5 space beside a line wider than Mn_f_w over a run longer than Mn_f_cr (um)
Mn_f_w = 10.0
Mn_f_cr = 10.0
Vn_a = 0.19         # Via2 to Via4 width (um)
Vn_b1 = 0.29        # Via2 to Via4 space in an array (um)
Vn_c1 = 0.05        # Metal2 to Metal4 endcap enclosure of the via above (um)
TV1_a = 0.42        # TopVia1 width (um)
TV1_b = 0.42        # TopVia1 space (um)
TV1_c = 0.1         # Metal5 enclosure of TopVia1 (um)
TV1_d = 0.42        # TopMetal1 enclosure of TopVia1 (um)
TM1_a = 1.64        # TopMetal1 width (um)
TM1_b = 1.64        # TopMetal1 space (um)
TV2_a = 0.9         # TopVia2 width (um)
TV2_b = 1.06        # TopVia2 space (um)
TV2_c = 0.5         # TopMetal1 enclosure of TopVia2 (um)
TV2_d = 0.5         # TopMetal2 enclosure of TopVia2 (um)
TM2_a = 2.0         # TopMetal2 width (um)
TM2_b = 2.0         # TopMetal2 space (um)
TM2_bR = 5.0        # TopMetal2 space outside IND beside a line wider than TM2_bR_w over a run longer than
TM2_bR_w = 5.0      # TM2_bR_cr, a recommended rule (um)
TM2_bR_cr = 50.0
pSD_c1 = 0.03       # pSD enclosure of P+Activ in PWell (um)
NW_c = 0.31         # NWell enclosure of P+Activ (um)
Mim_a = 1.14        # MIM width (um)
Mim_c = 0.6         # Metal5 enclosure of MIM (um)
Mim_f = 1.3         # MIM area of one device, least (um2)
Mim_g = 5625.0      # MIM area of one device, most (um2)
Mim_gR = 174800.0   # MIM area of the chip, most (um2)
GFil_i = 400.0      # side of a GatPoly nofill area, most (um)

# Kit limits (um, um2, ohm)
MOS_LENGTH_MIN = 0.13
MOS_LENGTH_MAX = 10.0
MOS_FINGER_MIN = 0.15
MOS_FINGER_MAX = 10.0
MOS_FINGERS_MAX = 128
MOS_VDS_MAX = 1.5
MIM_SIDE_MIN = Mim_a
MIM_AREA_MIN = Mim_f
MIM_AREA_MAX = Mim_g
MIM_TOTAL_AREA_MAX = Mim_gR
MIM_DENSITY_FF_UM2 = 1.5
RESISTOR_LIMITS = {
    "rppd": {"width_min": 0.5, "length_min": 0.5, "sheet": 260.0, "width_bias": 0.012, "head": 35.0},
    "rhigh": {"width_min": 0.5, "length_min": 0.96, "sheet": 1360.0, "width_bias": -0.08, "head": 80.0},
}
RESISTOR_SIZE_MAX = 1000.0

# The cmim PCell draws a side under 2.4 um with one Vmim under 1.26 um of TopMetal1, which fails TM1.a
MIM_SIDE_DRAWN_MIN = 2.4

# Cut rules: size, spacing, enclosure by the metal below and above (um)
VIAS = {
    "Cont": (Cnt_a, Cnt_b, Cnt_c, M1_c1),
    "Via1": (V1_a, V1_b1, V1_c1, Mn_c1),
    "Via2": (Vn_a, Vn_b1, Vn_c1, Mn_c1),
    "Via3": (Vn_a, Vn_b1, Vn_c1, Mn_c1),
    "Via4": (Vn_a, Vn_b1, Vn_c1, Mn_c1),
    "TopVia1": (TV1_a, TV1_b, TV1_c, TV1_d),
    "TopVia2": (TV2_a, TV2_b, TV2_c, TV2_d),
}

# Electromigration limits for 11 years at 105 C, from the process specification, section "Maximum
# Current Densities": current a cut (A), and a line's current as the most below a width and the
# density above it (A, um, A/um)
CUT_CURRENT_MAX = {"Cont": 0.3e-3, "Via1": 0.4e-3, "Via2": 0.4e-3, "Via3": 0.4e-3, "Via4": 0.4e-3,
                   "TopVia1": 1.4e-3, "TopVia2": 10e-3}
LINE_CURRENT_MAX = {"Metal1": (0.36e-3, 0.36, 1e-3), "Metal2": (0.6e-3, 0.3, 2e-3), "Metal3": (0.6e-3, 0.3, 2e-3),
                    "Metal4": (0.6e-3, 0.3, 2e-3), "Metal5": (0.6e-3, 0.3, 2e-3), "TopMetal1": (0.0, 0.0, 15e-3),
                    "TopMetal2": (0.0, 0.0, 16e-3)}

# Typical sheet resistance (ohm a square) and cut resistance (ohm a cut), process specification
SHEET_RESISTANCE = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                    "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_RESISTANCE = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# MOS PCell geometry (um)
MOS_STRIPE_OFFSET = 0.07
MOS_STRIPE_WIDTH = 0.16
MOS_GATE_OFFSET = 0.34
MOS_PITCH_EXTRA = 0.38

# The gain cell's layout keeps its Via1 strap pads this far inside each finger's ends, and
# joins the gates of a device with one contacted poly bar across all of its fingers
STRAP_INSET = 0.45


def least_cut_box(via):
    """Side (um) of the smallest box that holds one cut with its enclosure."""
    size, _, below, above = VIAS[via]
    return size + 2 * max(below, above)


def least_strapped_finger():
    """Smallest finger width (um) whose source and drain strap bands hold a Via1 pad."""
    return 2 * STRAP_INSET + 2 * least_cut_box("Via1")


def line_current_max(metal, width):
    """Largest DC current (A) of a line of a metal at a width (um), 105 C."""
    narrow, threshold, density = LINE_CURRENT_MAX[metal]
    if width <= threshold + 1e-9:
        return narrow
    return density * width


def mos_pitch(length):
    """Finger pitch (um) of the kit's MOS PCells at a gate length."""
    return length + MOS_PITCH_EXTRA


def least_barred_fingers(length):
    """Fewest fingers whose gate bar, across them at the given length (um), holds a contact."""
    fingers = 1
    while (fingers - 1) * mos_pitch(length) + length < least_cut_box("Cont") - 1e-9:
        fingers += 1
    return fingers


def resistance(kind, width, length):
    """Typical resistance of a straight kit resistor, from its model (ohm, um).

    The width bias is applied twice by the kit, once in the resistor's subcircuit and once in its
    r3_cmc card, and the table holds the sum."""
    facts = RESISTOR_LIMITS[kind]
    return facts["sheet"] * length / (width + facts["width_bias"]) + 2 * facts["head"] / width


# Layer numbers and purpose datatypes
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

    # Add the library's Python paths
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
