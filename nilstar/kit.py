"""Access to the sky130A kit: model library, mismatch coefficients, device limits."""

import os
import re
from pathlib import Path

PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"

# shortest drawn length the kit's continuous models cover
MIN_LENGTH_UM = {PMOS: 0.15, PMOS_LVT: 0.35, NMOS: 0.15}

GRID_UM = 0.005


class KitError(Exception):
    """The kit is missing or does not hold what nilstar reads from it."""


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"{path}: no such kit folder")
    return path


def model_library():
    path = root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path}: the kit's combined model library is missing")
    return path


def mismatch_file():
    return root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def vth_mismatch_coefficient(device, path=None):
    """Pelgrom coefficient A_VT of a device in V*um, as the kit's models apply it.

    The models add sw_mm_vth0_<device> * AGAUSS(0, 1) / sqrt(W*L) to the threshold
    of each device under mismatch, with W and L in um.
    """
    path = Path(path) if path else mismatch_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None
    pattern = re.compile(r"^\+?\s*sw_mm_vth0_" + re.escape(device) + r"\s*=\s*([-+0-9.eE]+)", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise KitError(f"{path}: expected one sw_mm_vth0_{device}, found {len(found)}")
    value = float(found[0])
    if not 0 < value < 0.1:
        raise KitError(f"{path}: sw_mm_vth0_{device} = {value} is not a plausible coefficient in V*um")
    return value


def is_nmos(device):
    return "__nfet_" in device


def short_name(device):
    """pfet_01v8 for sky130_fd_pr__pfet_01v8."""
    return device.split("__", 1)[-1]


def snap(value_um):
    """Round a drawn dimension to the kit's 5 nm grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 3)
