"""Load-current sense: R_SEN in the rail, R_C and a loop that copies the drop."""
from sizing.gmid import Device, with_fingers
from sizing.gmid import snap

ISEN_60MA = 7.5e-6      # A at the timer for 60 mA of load, from the cycle-by-cycle model
I_LOAD_FULL = 60e-3
I_BIAS = 10e-6
I_TAIL = 8e-6
I_SEN_MAX = ISEN_60MA
GM_ID_INPUT = 18.0      # weak inversion, large area for a 0.5 mV offset
GM_ID_LOAD = 10.0
GM_ID_SENSE = 20.0      # low VSG keeps the amplifier output off its floor on the 1.2 V rail
GM_ID_MIRROR = 10.0
GM_ID_BIAS = 8.0
L_INPUT = 4.0
L_LOAD = 4.0
L_SENSE = 0.4
L_MIRROR = 4.0
L_BIAS = 2.0
R_DEGEN = 25e3          # ohm under each load device, cuts its share of the offset

SHEET_RSIL = 7.0        # ohm/sq
END_RSIL = 4.5          # ohm um, each end
W_SEN = 316.0           # um, 0.19 mA/um at full load
L_SEN = 10.0            # um, keeps the end resistance near 12% of R_SEN
W_C = 1.0
SHEET_RHIGH = 1360.0    # ohm/sq
W_DEGEN = 2.0           # um, wide so that the degeneration matches well


def rsil_ohm(width, length):
    return SHEET_RSIL * length / (width + 0.01) + 2 * END_RSIL / width


def gain_resistor():
    """R_C for ISEN_60MA, from the drawn R_SEN."""
    r_sen = rsil_ohm(W_SEN, L_SEN)
    r_c = r_sen * I_LOAD_FULL / ISEN_60MA
    length = round((r_c - 2 * END_RSIL / W_C) * (W_C + 0.01) / SHEET_RSIL, 2)
    return r_sen, r_c, length


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    diode = pmos.width(GM_ID_BIAS, L_BIAS, I_BIAS)
    _, _, length_c = gain_resistor()
    table = {
        "XMbias": {"w": diode, "l": L_BIAS},
        "XMtail": {"w": round(diode * I_TAIL / I_BIAS, 2), "l": L_BIAS},
        "XMinx": {"w": pmos.width(GM_ID_INPUT, L_INPUT, I_TAIL / 2), "l": L_INPUT},
        "XMino": {"w": pmos.width(GM_ID_INPUT, L_INPUT, I_TAIL / 2), "l": L_INPUT},
        "XMldo": {"w": nmos.width(GM_ID_LOAD, L_LOAD, I_TAIL / 2), "l": L_LOAD},
        "XMldx": {"w": nmos.width(GM_ID_LOAD, L_LOAD, I_TAIL / 2), "l": L_LOAD},
        "XMsen": {"w": pmos.width(GM_ID_SENSE, L_SENSE, I_SEN_MAX), "l": L_SENSE},
        "XMdio": {"w": nmos.width(GM_ID_MIRROR, L_MIRROR, I_SEN_MAX), "l": L_MIRROR},
        "XMout": {"w": nmos.width(GM_ID_MIRROR, L_MIRROR, I_SEN_MAX), "l": L_MIRROR},
    }
    with_fingers(table)
    table.update({
        "XRsen": {"w": W_SEN, "l": L_SEN},
        "XRc": {"w": W_C, "l": length_c},
        "XRdo": {"w": W_DEGEN, "l": snap(R_DEGEN / SHEET_RHIGH * W_DEGEN)},
        "XRdx": {"w": W_DEGEN, "l": snap(R_DEGEN / SHEET_RHIGH * W_DEGEN)},
    })
    return table


if __name__ == "__main__":
    r_sen, r_c, _ = gain_resistor()
    print(f"R_SEN {r_sen:.4f} ohm, R_C {r_c:.1f} ohm")
    for name, values in sizes().items():
        print(name, values)
