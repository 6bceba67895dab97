"""Return detector: Kelvin-tap dividers, V-to-I converters, integrators, comparators."""
from sizing.gmid import Device, inverter, snap, with_fingers
from sizing.loop import cmim

AVIN = 3.3
I_BIAS = 10e-6
I_VI_TAIL = 6e-6
I_CMP_TAIL = 6e-6
I_ZERO = 30e-6          # zero-current stage, also its autozero current
# zo is clamped near -0.4 V in the dead time. At 10 uA it recovered too slowly at ss_cold, and a
# zero crossing 25 ns after CHARGE fired 6.7 ns late, which let the level run below zero.
# The autozero dummy is then three quarters of the switch, not half: with half, the larger
# stage fired 11 to 26 ns early at tt and ff_hot (block bench).
I_FIRE = 5.5e-6         # fire device at the autozero gate voltage, near the return comparator's tail
V_TAIL = 1.8            # return comparator tail node with both integrators halfway down

# DIVIDERS AND V-TO-I
R_TOP = 150e3
R_BOTTOM = 50e3
SHIFT = 0.12            # V at the divider output, keeps each follower on down to -0.5 V of input
R_VI = 75e3
LEAK = 0.0              # LX converter's gain over the Y one, less one: a returned slot ends below its start
R_LEAD = 4.5e3          # with the steering switch, about 8 ns of lead against the comparator delay
PVIN_MAX = 3.6
C_INT = 1.5e-12         # 1.3 V of droop after 250 ns at the I/O rail
C_ZERO = 0.3e-12        # autozero settles in an 18 ns CHARGE

# RESISTOR PULL-DOWNS AND PULL-UPS
R_RET = 1e6
R_ARM = 1e6

L_MIRROR = 2.0
L_NMIN = 0.45
L_PMIN = 0.4
L_FAST = 0.6


def rppd(resistance, width=1.0):
    """rppd length in um, with the kit's 35 ohm um heads and width offset."""
    return {"w": width, "l": snap((resistance - 2 * 35.0 / width) * (width + 0.006) / 260.0)}


def rhigh(resistance, width=0.5):
    """rhigh length in um, with the kit's 80 ohm um heads and width offset."""
    return {"w": width, "l": snap((resistance - 2 * 80.0 / width) * (width - 0.04) / 1360.0)}


def divider():
    """Gain, shift resistor and the largest follower current of each input network."""
    conductance = 1 / R_TOP + 1 / R_BOTTOM
    r_shift = (AVIN - SHIFT) / (SHIFT * conductance)
    gain = (1 / R_TOP) / (conductance + 1 / r_shift)
    i_max = (gain * PVIN_MAX + SHIFT * PVIN_MAX / AVIN) / R_VI
    return gain, r_shift, i_max


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    diode = pmos.width(8.0, L_MIRROR, I_BIAS)
    logic_n, logic_p = inverter(5e3)
    _, r_shift, i_max = divider()

    def copy(current):
        return {"w": round(diode * current / I_BIAS, 2), "l": L_MIRROR}

    def pswitch(resistance):
        return {"w": pmos.switch_width(resistance, 1.6, L_PMIN), "l": L_PMIN}

    def logic(name):
        return {"w": logic_n, "l": L_NMIN} if name.startswith("n") else {"w": logic_p, "l": L_PMIN}

    table = {"XMbias": {"w": diode, "l": L_MIRROR}}
    for name in ("XMsn", "XMhn", "XMrr", "XMar"):
        table[name] = logic("n")
    for name in ("XMsp", "XMhp", "XMro", "XMas"):
        table[name] = logic("p")

    # inputs and V-to-I converters, identical for lx_k and y_k
    for tag in ("x", "y"):
        table.update({
            f"XRt{tag}": rppd(R_TOP), f"XRb{tag}": rppd(R_BOTTOM), f"XRu{tag}": rhigh(r_shift),
            f"XMvt{tag}": copy(I_VI_TAIL),
            f"XMv{tag}a": {"w": pmos.width(12.0, L_FAST, I_VI_TAIL / 2), "l": L_FAST},
            f"XMv{tag}b": {"w": pmos.width(12.0, L_FAST, I_VI_TAIL / 2), "l": L_FAST},
            f"XMv{tag}c": {"w": nmos.width(10.0, L_FAST, I_VI_TAIL / 2), "l": L_FAST},
            f"XMv{tag}d": {"w": nmos.width(10.0, L_FAST, I_VI_TAIL / 2), "l": L_FAST},
            f"XMf{tag}": {"w": nmos.width(10.0, L_FAST, i_max), "l": L_FAST},
            f"XRs{tag}": rppd(R_VI / (1 + LEAK) if tag == "x" else R_VI), f"XRl{tag}": rppd(R_LEAD),
        })

    # integrator steering and reset
    for name in ("XSpa", "XSpb", "XSna", "XSnb"):
        table[name] = pswitch(2e3)
    for name in ("XQpa", "XQna", "XQpb", "XQnb"):
        table[name] = pswitch(5e3)

    # return comparator
    pair = {"w": nmos.width(12.0, L_FAST, I_CMP_TAIL / 2), "l": L_FAST}
    load = {"w": pmos.width(8.0, L_FAST, I_CMP_TAIL / 2), "l": L_FAST}
    table.update({
        "XRtc": rhigh(V_TAIL / I_CMP_TAIL), "XRret": rhigh(R_RET),
        "XMc2a": dict(pair), "XMc2b": dict(pair), "XMc2c": dict(load), "XMc2d": dict(load),
        "XMc2e": {"w": 2.0, "l": L_PMIN},
    })

    # zero-current comparator
    table.update({
        "XMz": {"w": nmos.width(12.0, L_FAST, I_ZERO), "l": L_FAST},
        "XMzl": {"w": pmos.width(8.0, 1.0, I_ZERO), "l": 1.0},
        "XSz1": {"w": 2 * logic_n, "l": L_NMIN},
        "XSz0": {"w": 1.5 * logic_n, "l": L_NMIN},
        "XSz2": {"w": nmos.switch_width(1.5e3, AVIN, L_NMIN), "l": L_NMIN},
        "XSz3": {"w": nmos.switch_width(1.5e3, AVIN, L_NMIN), "l": L_NMIN},
        "XMzd": {"w": logic_n, "l": L_NMIN},
        "XRza": rhigh(R_ARM),
        "XMfa": {"w": logic_n, "l": 2.0},
        "XMfz": {"w": nmos.width(12.0, L_FAST, I_FIRE), "l": L_FAST},
    })

    with_fingers(table)
    table.update({
        "XCpa": cmim(C_INT), "XCpb": cmim(C_INT), "XCna": cmim(C_INT), "XCnb": cmim(C_INT),
        "XCz": cmim(C_ZERO),
    })
    return table


if __name__ == "__main__":
    gain, r_shift, i_max = divider()
    print(f"divider gain {gain:.4f}, shift resistor {r_shift / 1e3:.0f} kOhm, follower peak {i_max * 1e6:.1f} uA")
    for name, values in sizes().items():
        print(name, values)
