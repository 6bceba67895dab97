"""Sizes of lvl_dn, the AVIN to VDDL level shifter."""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing.gmid import Device
from sizing.lvl_up import gm_id_at

NMOS = Device("sg13_hv_nmos")
PMOS = Device("sg13_hv_pmos")

VDDL_LOW = 1.1     # V, pull-up gate drive at the lowest VDDL less margin
AVIN = 3.3         # V
STAGE_CAP = 10e-15  # F, kit inverter input and own drains
EDGE = 0.5e-9      # s


def sizes():
    # First stage on VDDL takes the AVIN swing on thick gates
    drive_current = STAGE_CAP * VDDL_LOW / EDGE
    pull_up = PMOS.width(gm_id_at(PMOS, VDDL_LOW, 0.4), 0.4, drive_current)
    pull_down = NMOS.width(gm_id_at(NMOS, AVIN, 0.45), 0.45, drive_current)

    return {
        "XMup": {"w": pull_up, "l": 0.4},
        "XMdown": {"w": max(pull_down, 0.3), "l": 0.45},
    }


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:10s} w = {size['w']:6.2f} um  l = {size['l']:4.2f} um")
