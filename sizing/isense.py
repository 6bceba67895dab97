from sizing.gmid import Device, fingers, snap
from sizing.pwr_stage import sizes as power_sizes

NMOS = Device("sg13_hv_nmos")
PMOS = Device("sg13_hv_pmos")

# POWER SWITCH AND RATIO
MP = power_sizes()["XMP"]
MP_WIDTH = MP["w"]
MP_LENGTH = MP["l"]
RATIO = 400.0                    # K at code 16
TRIM_STEP = 0.01                 # one LSB as a share of the code 16 width
GAIN = 3.0                       # V/A at code 16

# BIAS AND AMPLIFIER CURRENTS
I_BIAS = 10e-6
I_TAIL = 60e-6
I_TOP = 60e-6
I_FOLD = I_TOP - I_TAIL / 2
I_CASCODE_MAX = 0.75e-3          # 300 mA through MP

# SWITCH RESISTANCES
R_HOLD = 2e3
R_IDLE = 5e3
R_LOGIC = 5e3
R_SNS = 1e3
R_TRIM_PASS = 3e3


def sense_widths():
    nominal = MP_WIDTH / RATIO
    step = snap(nominal * TRIM_STEP)
    fixed = snap(nominal - 16 * step)
    return fixed, [snap(step * 2**bit) for bit in range(5)]


def sense_resistor():
    """rppd body, its heads and a short rhigh segment whose temperature coefficients sum to zero.

    The kit models give each resistor end a head resistance (rz/w) with its own coefficient,
    and the width a fixed offset, so both enter the balance.
    """
    total = GAIN * RATIO
    width_rppd, width_rhigh = 2.0, 14.0
    heads_rppd = 2 * 35.0 / width_rppd
    heads_rhigh = 2 * 80.0 / width_rhigh
    tc_rppd, tc_rppd_head, tc_rhigh = 170e-6, -950e-6, -2300e-6

    # body_rppd + rhigh = total - heads_rppd, with a zero first-order coefficient
    rhigh_ohm = ((total - heads_rppd) * tc_rppd + heads_rppd * tc_rppd_head) / (tc_rppd - tc_rhigh)
    body_rppd = total - heads_rppd - rhigh_ohm
    body_rhigh = rhigh_ohm - heads_rhigh
    return {
        "XRS1": {"w": width_rppd, "l": snap(body_rppd / 260.0 * (width_rppd + 0.006))},
        "XRS2": {"w": width_rhigh, "l": snap(body_rhigh / 1360.0 * (width_rhigh - 0.04))},
    }


def sizes():
    table = {}

    # SENSE FINGERS
    fixed, trims = sense_widths()
    table["XMS0"] = {"w": fixed, "l": MP_LENGTH}
    for bit, width in enumerate(trims):
        table[f"XMS{bit + 1}"] = {"w": width, "l": MP_LENGTH}
        table[f"XMTP{bit}"] = {"w": NMOS.switch_width(R_TRIM_PASS, 3.0, 0.45), "l": 0.45}
        table[f"XMTU{bit}"] = {"w": PMOS.switch_width(R_TRIM_PASS, 3.0, 0.4), "l": 0.4}

    # BIAS
    unit_p = PMOS.width(8, 0.6, I_BIAS)
    unit_n = NMOS.width(10, 1.0, I_BIAS)
    for name in ("XMB0", "XMB1", "XMB2"):
        table[name] = {"w": unit_p, "l": 0.6}
    for name in ("XMB3", "XMB4"):
        table[name] = {"w": unit_n, "l": 1.0}
    table["XMB5"] = {"w": NMOS.width(3.5, 4.0, I_BIAS), "l": 4.0}   # vbn2 about 1.2 V
    table["XMB6"] = {"w": PMOS.width(3.5, 4.0, I_BIAS), "l": 4.0}   # vbp2 about AVIN - 1.2 V

    # FOLDED CASCODE
    tail = round(I_TAIL / I_BIAS)
    top = round(I_TOP / I_BIAS)
    table["XMT"] = {"w": snap(unit_n * tail), "l": 1.0, "ng": tail}
    for name in ("XMI1", "XMI2"):
        table[name] = {"w": NMOS.width(16, 0.6, I_TAIL / 2), "l": 0.6}
    for name in ("XMP1", "XMP2"):
        table[name] = {"w": snap(unit_p * top), "l": 0.6, "ng": top}
    for name in ("XMPC1", "XMPC2"):
        table[name] = {"w": PMOS.width(12, 0.4, I_FOLD), "l": 0.4}
    for name in ("XMNC1", "XMNC2"):
        table[name] = {"w": NMOS.width(12, 0.45, I_FOLD), "l": 0.45}
    for name in ("XMN1", "XMN2"):
        table[name] = {"w": NMOS.width(8, 1.0, I_FOLD), "l": 1.0}

    # OUTPUT CASCODE
    width = PMOS.width(3, 0.4, I_CASCODE_MAX)
    table["XMC"] = {"w": width, "l": 0.4, "ng": fingers(width, 10.0)}

    # INPUT HOLD AND LOGIC
    for name in ("XMH1", "XMH2", "XMH3", "XMH4"):
        table[name] = {"w": PMOS.switch_width(R_HOLD, 3.0, 0.4), "l": 0.4}
    table["XMH5"] = {"w": PMOS.switch_width(R_IDLE, 3.0, 0.4), "l": 0.4}
    for name in ("XMGN", "XMGN2", "XMAN", "XMSN"):
        table[name] = {"w": NMOS.switch_width(R_LOGIC, 3.0, 0.45), "l": 0.45}
    for name in ("XMGP", "XMGP2", "XMAP", "XMSP"):
        table[name] = {"w": PMOS.switch_width(R_LOGIC, 3.0, 0.4), "l": 0.4}

    # SNS SWITCH
    table["XMSWN"] = {"w": NMOS.switch_width(R_SNS, 3.0, 0.45), "l": 0.45}
    table["XMSWP"] = {"w": PMOS.switch_width(R_SNS, 3.0, 0.4), "l": 0.4}

    table.update(sense_resistor())
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(f"{name:8s} " + " ".join(f"{key}={value}" for key, value in values.items()))
