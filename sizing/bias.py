"""Self-biased current reference on rppd and its output mirrors."""
import math

from sizing.gmid import Device, snap, with_fingers

I_UNIT = 10e-6          # A, every branch
RATIO = 4               # XN2 over XN1
GM_ID_N = 10.0
GM_ID_P = 8.0
L_MIRROR = 2.0
SHEET_RPPD = 260.0      # ohm/sq
WIDTH_RPPD = 1.0        # um
SHEET_RSIL = 7.0        # ohm/sq
WIDTH_RSIL = 0.5        # um
# The current goes as 1/(mobility R^2), and rppd alone drifts too little to follow the mobility
# drop, so rsil (+3100 ppm/K) takes this share of R. The total sits 2% above the square-law
# value to centre the spread of the crossed corners.
RSIL_SHARE = 0.4
CENTRE_TRIM = 1.02
# the square law overstates the pair's difference, so benches/blk_bias.sp at tt set this trim
SQUARE_LAW_TRIM = 0.976
OUTPUTS = ["isense", "ramp", "pwm", "ea1", "ea2", "ls1", "ls2", "timer", "retdet"]


def resistor():
    """Degeneration for I_UNIT: the gate-source difference of the 1:RATIO pair over R."""
    nmos = Device("sg13_hv_nmos")
    gm = GM_ID_N * I_UNIT
    # square law between the two devices, checked against the table's Vgs at this gm/ID
    delta_vgs = 2 * I_UNIT / gm * (1 - 1 / math.sqrt(RATIO))
    return SQUARE_LAW_TRIM * delta_vgs / I_UNIT, nmos


def sizes():
    resistance, nmos = resistor()
    pmos = Device("sg13_hv_pmos")
    unit_n = nmos.width(GM_ID_N, L_MIRROR, I_UNIT)
    unit_p = pmos.width(GM_ID_P, L_MIRROR, I_UNIT)
    table = {
        "XN1": {"w": unit_n, "l": L_MIRROR},
        "XN2": {"w": round(unit_n * RATIO, 2), "l": L_MIRROR},
        "XP1": {"w": unit_p, "l": L_MIRROR},
        "XP2": {"w": unit_p, "l": L_MIRROR},
        # start-up: a long weak pull-up and a pull-down that the core current turns off
        "XS1": {"w": 2.0, "l": 0.45},
        "XS2": {"w": 0.5, "l": 20.0},
        "XS3": {"w": 2.0, "l": 0.45},
    }
    for name in OUTPUTS:
        table[f"XO_{name}"] = {"w": unit_n, "l": L_MIRROR}
    with_fingers(table)
    total = CENTRE_TRIM * resistance
    table["XR"] = {"w": WIDTH_RPPD, "l": snap((1 - RSIL_SHARE) * total / SHEET_RPPD * WIDTH_RPPD)}
    table["XRt"] = {"w": WIDTH_RSIL, "l": snap(RSIL_SHARE * total / SHEET_RSIL * WIDTH_RSIL)}
    return table


if __name__ == "__main__":
    print(f"R = {resistor()[0]:.0f} ohm")
    for name, values in sizes().items():
        print(name, values)
