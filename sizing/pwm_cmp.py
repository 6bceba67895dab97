import math

from sizing.gmid import Device, snap

NMOS = Device("sg13_hv_nmos")
PMOS = Device("sg13_hv_pmos")

# COMPARATOR CURRENTS
I_BIAS = 10e-6
I_TAIL = 30e-6
I_SECOND = 30e-6

# PEDESTAL
# A resistor in the sense-side source of the input pair offsets the trip by the half tail current
# times the resistor, and the body effect of that device, whose source sits lower with its well on
# AVIN, adds about 30% (blk_pwm at tt). 0.345 V at typical leaves 0.3 V at ss_cold, where the
# bias branches run low.
PEDESTAL = 0.345
BODY_EFFECT = 0.3

# BLANKING
T_BLANK = 10e-9
T_GATES = 1.0e-9                 # edge detector and buffers
C_BLANK = 0.5e-12
R_LOGIC = 5e3
R_MUX = 5e3
R_DELAY_DRIVER = 2e3


def blanking_resistor():
    """rppd length for the RC delay, which ends at half the swing."""
    total = (T_BLANK - T_GATES) / (C_BLANK * math.log(2)) - R_DELAY_DRIVER
    width = 0.5
    return {"w": width, "l": snap((total - 2 * 35.0 / width) / 260.0 * (width + 0.006))}


def degeneration_resistor():
    """rppd in the sense-side source of the input pair."""
    total = PEDESTAL / (I_TAIL / 2 * (1 + BODY_EFFECT))
    width = 0.5
    return {"w": width, "l": snap((total - 2 * 35.0 / width) / 260.0 * (width + 0.006))}


def sizes():
    table = {}
    unit_p = PMOS.width(8, 0.6, I_BIAS)
    tail = round(I_TAIL / I_BIAS)
    second = round(I_SECOND / I_BIAS)

    # BIAS
    table["XMB0"] = {"w": unit_p, "l": 0.6}
    table["XMT"] = {"w": snap(unit_p * tail), "l": 0.6, "ng": tail}
    table["XMSL"] = {"w": snap(unit_p * second), "l": 0.6, "ng": second}

    # INPUT STAGE
    for name in ("XMI1", "XMI2"):
        table[name] = {"w": PMOS.width(14, 0.4, I_TAIL / 2), "l": 0.4}
    table["XRDG"] = degeneration_resistor()
    load = NMOS.width(10, 0.45, I_TAIL / 2)
    for name in ("XML1", "XML2"):
        table[name] = {"w": load, "l": 0.45}

    # SECOND STAGE AND BUFFER
    # Same current density as the load diode, so the stage sits at its trip point when balanced.
    table["XMS"] = {"w": snap(load * I_SECOND / (I_TAIL / 2)), "l": 0.45}
    table["XMOP"] = {"w": PMOS.switch_width(R_LOGIC / 2, 3.0, 0.4), "l": 0.4}
    table["XMON"] = {"w": NMOS.switch_width(R_LOGIC / 2, 3.0, 0.45), "l": 0.45}

    # V_C MUX
    for name in ("XMX1N", "XMX2N"):
        table[name] = {"w": NMOS.switch_width(R_MUX, 3.0, 0.45), "l": 0.45}
    for name in ("XMX1P", "XMX2P"):
        table[name] = {"w": PMOS.switch_width(R_MUX, 3.0, 0.4), "l": 0.4}

    # BLANKING
    table["XMAP"] = {"w": PMOS.switch_width(R_DELAY_DRIVER, 3.0, 0.4), "l": 0.4}
    table["XMAN"] = {"w": NMOS.switch_width(R_DELAY_DRIVER, 3.0, 0.45), "l": 0.45}
    for prefix in ("XMD", "XME", "XMF"):
        table[prefix + "P"] = {"w": PMOS.switch_width(R_LOGIC, 3.0, 0.4), "l": 0.4}
        table[prefix + "N"] = {"w": NMOS.switch_width(R_LOGIC, 3.0, 0.45), "l": 0.45}
    for name in ("XMG1N", "XMG2N"):
        table[name] = {"w": NMOS.switch_width(R_LOGIC, 3.0, 0.45), "l": 0.45}
    for name in ("XMG1P", "XMG2P"):
        table[name] = {"w": PMOS.switch_width(R_LOGIC, 3.0, 0.4), "l": 0.4}
    side = snap((C_BLANK / 1.5e-15) ** 0.5)
    table["XCB"] = {"w": side, "l": side}
    table["XRB"] = blanking_resistor()
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(f"{name:8s} " + " ".join(f"{key}={value}" for key, value in values.items()))
