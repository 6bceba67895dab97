"""Volt-second return detector: dividers, V-to-I converters, integrators and comparator."""
from sizing.gmid import Device, inverter, with_fingers
from sizing.loop import cmim, rhigh

I_BIAS = 10e-6
I_NBIAS = 2e-6
I_CMP_TAIL = 3e-6
I_CMP_OUT = 2e-6
R_UNIT = 100e3          # divider unit, each input is divided by four
R_VI = 250e3            # V-to-I resistor, 3.3 uA from 3.3 V of PVIN
I_VI_TAIL = 1e-6
I_VI_MAX = 3.6e-6
C_INT = 0.4e-12         # each integrator capacitor, 1.35 V at 150 ns of CHARGE from 3.6 V
C_VI = 0.1e-12

L_MIRROR = 2.0
L_NMIN = 0.45
L_PMIN = 0.4


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    diode = pmos.width(8.0, L_MIRROR, I_BIAS)

    def copy(current):
        return {"w": round(diode * current / I_BIAS, 2), "l": L_MIRROR}

    def pswitch(resistance):
        return {"w": pmos.switch_width(resistance, 1.6, L_PMIN), "l": L_PMIN}

    logic_n, logic_p = inverter(5e3)
    table = {"XMbias": {"w": diode, "l": L_MIRROR}}
    for name in ("XMsn", "XMhn"):
        table[name] = {"w": logic_n, "l": L_NMIN}
    for name in ("XMsp", "XMhp"):
        table[name] = {"w": logic_p, "l": L_PMIN}

    # return comparator, NMOS inputs near AVIN
    ndiode = nmos.width(8.0, L_MIRROR, I_NBIAS)
    load = pmos.width(10.0, 1.0, I_CMP_TAIL / 2)
    table.update({
        "XMnb": copy(I_NBIAS),
        "XMnd": {"w": ndiode, "l": L_MIRROR},
        "XMtc2": {"w": round(ndiode * I_CMP_TAIL / I_NBIAS, 2), "l": L_MIRROR},
        "XMlc2": {"w": ndiode, "l": L_MIRROR},
        "XMc2a": {"w": nmos.width(15.0, 1.0, I_CMP_TAIL / 2), "l": 1.0},
        "XMc2b": {"w": nmos.width(15.0, 1.0, I_CMP_TAIL / 2), "l": 1.0},
        "XMc2c": {"w": load, "l": 1.0}, "XMc2d": {"w": load, "l": 1.0},
        "XMc2e": {"w": round(load * I_CMP_OUT / (I_CMP_TAIL / 2), 2), "l": 1.0},
    })

    # V-to-I converters
    for tag in ("p", "1", "2"):
        table.update({
            f"XMvt{tag}": copy(I_VI_TAIL),
            f"XMv{tag}a": {"w": pmos.width(15.0, 4.0, I_VI_TAIL / 2), "l": 4.0},
            f"XMv{tag}b": {"w": pmos.width(15.0, 4.0, I_VI_TAIL / 2), "l": 4.0},
            f"XMv{tag}c": {"w": nmos.width(15.0, 4.0, I_VI_TAIL / 2), "l": 4.0},
            f"XMv{tag}d": {"w": nmos.width(15.0, 4.0, I_VI_TAIL / 2), "l": 4.0},
            f"XMf{tag}": {"w": nmos.width(15.0, 1.0, I_VI_MAX), "l": 1.0},
            f"XRt{tag}": rhigh(3 * R_UNIT), f"XRb{tag}": rhigh(R_UNIT),
            f"XRs{tag}": rhigh(R_VI), f"XCv{tag}": cmim(C_VI),
        })

    # integrator steering, reset and comparator input selection
    for name in ("XSqd", "XSqm", "XSma", "XSmb", "XXna", "XXnb", "XXpa", "XXpb"):
        table[name] = pswitch(10e3)
    for name in ("XQpa", "XQna", "XQpb", "XQnb"):
        table[name] = pswitch(5e3)

    with_fingers(table)
    table.update({"XCpa": cmim(C_INT), "XCna": cmim(C_INT), "XCpb": cmim(C_INT), "XCnb": cmim(C_INT)})
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
