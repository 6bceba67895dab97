"""Sizes of lvl_up, the VDDL to PVIN or AVIN level shifter."""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing.gmid import VDS_SAT, Device, snap

NMOS = Device("sg13_hv_nmos")
PMOS = Device("sg13_hv_pmos")

VDDL_LOW = 1.1        # V, gate drive of the pull-downs at the lowest VDDL less margin
VDDH = 3.3            # V
LATCH_CURRENT = 60e-6  # A, each cross-coupled PMOS at |vgs| = VDDH
PULL_RATIO = 4.0      # pull-down over latch current, so the latch always flips
LOAD_CAP = 50e-15     # F, next stage
EDGE = 0.5e-9         # s, output edge into the load


def gm_id_at(device, vgs, length_um):
    """gm/ID of a device biased at this |vgs| in saturation."""
    curve = device._curve(length_um, VDS_SAT)
    for low, high in zip(curve, curve[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return low["gm_id"] + share * (high["gm_id"] - low["gm_id"])
    raise ValueError(f"{device.name}: vgs = {vgs} is outside the sweep")


def sizes():
    latch_length = 0.6
    latch_width = PMOS.width(gm_id_at(PMOS, VDDH, latch_length), latch_length, LATCH_CURRENT)

    pull_length = 0.45
    pull_current = PULL_RATIO * LATCH_CURRENT
    pull_width = NMOS.width(gm_id_at(NMOS, VDDL_LOW, pull_length), pull_length, pull_current)

    drive_current = LOAD_CAP * VDDH / EDGE
    out_n = NMOS.width(gm_id_at(NMOS, VDDH, 0.45), 0.45, drive_current)
    out_p = PMOS.width(gm_id_at(PMOS, VDDH, 0.4), 0.4, drive_current)

    return {
        "XMdown": {"w": pull_width, "l": pull_length},
        "XMdown_b": {"w": pull_width, "l": pull_length},
        "XMup": {"w": latch_width, "l": latch_length},
        "XMup_b": {"w": latch_width, "l": latch_length},
        "XMout_n": {"w": snap(out_n), "l": 0.45},
        "XMout_p": {"w": snap(out_p), "l": 0.4},
    }


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:10s} w = {size['w']:6.2f} um  l = {size['l']:4.2f} um")
