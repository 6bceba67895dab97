"""Power switch widths from the on-resistance budget at 3.3 V."""
from sizing.gmid import Device, fingers, snap

FINGER_UM = 50.0
VIN = 3.3
# on-resistance budget less the 20 mOhm route estimate in series
R_MP = 0.33
R_MN = 0.23
R_MA = 0.33
R_MB = 0.43
R_MF = 0.45
# MA sits on VC1 with its body on GND, so the table's Vsb = 0 figure is derated
BODY_DERATE = 1.3
# Dead-time catch: schottky_nbl1 units of 1 x 0.3 um have 1360 ohm each, so 40 x 40 units
# give 0.85 ohm and carry 0.26 A at 0.6 V forward (dc sweep at tt), the inductor's peak.
CATCH_UNITS = 40


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    widths = {
        "XMP": pmos.switch_width(R_MP, VIN, 0.4),
        "XMN": nmos.switch_width(R_MN, VIN, 0.45),
        "XMA": snap(nmos.switch_width(R_MA, VIN - 1.2, 0.45) * BODY_DERATE),
        "XMB": pmos.switch_width(R_MB, 1.8, 0.4),
        "XMF": nmos.switch_width(R_MF, VIN, 0.45),
    }
    lengths = {"XMP": 0.4, "XMN": 0.45, "XMA": 0.45, "XMB": 0.4, "XMF": 0.45}
    table = {}
    for name, width in widths.items():
        count = fingers(width, FINGER_UM)
        table[name] = {"w": snap(count * FINGER_UM), "l": lengths[name], "ng": count}
    for name in ("XDy", "XDl"):
        table[name] = {"w": 0.3, "l": 1.0, "nx": CATCH_UNITS, "ny": CATCH_UNITS}
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
