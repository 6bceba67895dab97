"""Two-stage Miller error amplifier with PMOS inputs."""
from sizing.gmid import Device, with_fingers
from sizing.loop import cmim, rhigh

I_BIAS = 10e-6          # A from the bias cell
I_TAIL = 10e-6
I_OUT = 30e-6           # second stage
GM_ID_INPUT = 15.0      # moderate inversion for gm and offset
GM_ID_MIRROR = 8.0
L_INPUT = 2.0           # input pair area for 0.5 mV of offset sigma
L_MIRROR = 2.0
L_LOAD = 4.0            # load area for 0.9 mV of input-referred offset sigma
C_MILLER = 2e-12        # F, about 6 MHz with the input pair's gm
R_FILTER = 200e3        # ohm, VREF filter
C_FILTER = 5e-12        # F, 1 us with R_FILTER


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    diode = pmos.width(GM_ID_MIRROR, L_MIRROR, I_BIAS)
    load = nmos.width(GM_ID_MIRROR, L_LOAD, I_TAIL / 2)
    table = {
        "XMbias": {"w": diode, "l": L_MIRROR},
        "XMtail": {"w": round(diode * I_TAIL / I_BIAS, 2), "l": L_MIRROR},
        "XM1": {"w": pmos.width(GM_ID_INPUT, L_INPUT, I_TAIL / 2), "l": L_INPUT},
        "XM2": {"w": pmos.width(GM_ID_INPUT, L_INPUT, I_TAIL / 2), "l": L_INPUT},
        "XM3": {"w": load, "l": L_LOAD},
        "XM4": {"w": load, "l": L_LOAD},
        # same current density as the load, so the first stage has no systematic offset
        "XM5": {"w": round(load * I_OUT / (I_TAIL / 2), 2), "l": L_LOAD},
        "XM6": {"w": round(diode * I_OUT / I_BIAS, 2), "l": L_MIRROR},
    }
    with_fingers(table)
    table.update({"XCc": cmim(C_MILLER), "XRf": rhigh(R_FILTER), "XCf": cmim(C_FILTER)})
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
