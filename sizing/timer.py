"""Mode-control timer: switched-capacitor I_REF, C_DC and the threshold comparator."""
from sizing.gmid import Device, inverter, with_fingers
from sizing.loop import cmim, rhigh

VREF = 0.6
F_CLK = 4e6
C_SC = 5e-12            # F, the reference capacitor of the timer law
# 1.4 pF rather than the 1.6 pF of the plain law: at 1.6 pF benches/blk_timer.sp read
# t_D(0) = 94 ns at tt, from the comparator delay and the node's own capacitance, so
# 1.4 pF aims at 80 ns. t_D(0) has not been read again at 1.4 pF.
C_DC = 1.4e-12          # F, t_D(0) = C_DC / C_SC x T
I_BIAS = 10e-6
I_REF = F_CLK * C_SC * VREF

# SC reference
# One flying capacitor swaps its plates at every sel_a edge and moves 2 x C_FLY x V_END a clock
# period. With the hold capacitor equal to it, the node falls to zero at each swap and
# averages V_END / 2, so C_FLY = C_SC / 4 gives the same current as C_SC at VREF.
# The loop's input gate and the switch junctions add about 0.15 pF to the hold node,
# which leaves it near 0.1 V after a swap, so both are drawn 6% larger.
C_FLY = 1.06 * C_SC / 4
C_HOLD = C_FLY

# unit capacitors
# The flying capacitor, its twin and C_DC share one unit, so the t_D ratio C_DC / C_FLY
# is a count ratio in a common-centroid array. C_DC rounds to 17 units (1.408 pF).
UNITS_FLY = 16
C_UNIT = C_FLY / UNITS_FLY
UNITS_DC = round(C_DC / C_UNIT)

# DC path of the SC node
# Without a leak the node has no DC path, and the operating point fails at every corner.
# 5 MOhm adds about 0.5% to I_REF. The twin keeps its 16 units, because in the drawn
# serpentine the resistor's own capacitance hardly reaches n (extracted t_D within 2%).
R_LEAK = 5e6

C_OTA = 3e-12           # integrating capacitor of the reference loop, 54 deg at ff_hot
R_SPLIT = 1e6           # between the input sources, sets the loop gm and its linear range
R_LOAD = 500e3          # under each load device, keeps their mismatch small against R_SPLIT
R_DRIVE = 300e3         # under the drive device, linear drive current
R_FILTER = 500e3        # gate filter of the C_DC copy
C_FILTER = 0.5e-12
I_SIDE = 0.5e-6
I_DRIVE = 0.6e-6        # I_REF / 20
I_DUMMY = 8e-6          # holds the unselected sense output, above I_SEN at full load

# threshold comparator
I_CMP_TAIL = 3e-6
I_CMP_OUT = 2e-6

L_MIRROR = 2.0
L_NMIN = 0.45
L_PMIN = 0.4


def timing():
    """t_D at zero and at the full-load I_SEN, without the comparator delay."""
    from sizing.lsense import ISEN_60MA
    drawn = UNITS_DC * C_UNIT
    return drawn * VREF / I_REF, drawn * VREF / (I_REF - ISEN_60MA)


def sizes():
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    diode = pmos.width(8.0, L_MIRROR, I_BIAS)

    def copy(current):
        return {"w": round(diode * current / I_BIAS, 2), "l": L_MIRROR}

    def nswitch(resistance, vgs):
        return {"w": nmos.switch_width(resistance, vgs, L_NMIN), "l": L_NMIN}

    logic_n, logic_p = inverter(5e3)
    gate_n = {"w": logic_n, "l": L_NMIN}
    gate_p = {"w": logic_p, "l": L_PMIN}
    series_p = {"w": round(2 * logic_p, 2), "l": L_PMIN}
    series_n = {"w": round(2 * logic_n, 2), "l": L_NMIN}

    table = {"XMbias": {"w": diode, "l": L_MIRROR}}

    # logic
    for name in ("XMsn", "XMtn", "XMc1n", "XMon", "XNa1", "XNa2", "XNb1", "XNb2",
                 "XAn2", "XAn3"):
        table[name] = dict(gate_n)
    for name in ("XMsp", "XMtp", "XMc1p", "XMop", "XAp1"):
        table[name] = dict(gate_p)
    for name in ("XPa1", "XPa2", "XPb1", "XPb2", "XAp2", "XAp3"):
        table[name] = dict(series_p)
    table["XAn1"] = dict(series_n)

    # SC reference
    side_p = pmos.width(15.0, 4.0, I_SIDE)
    side_n = nmos.width(15.0, 4.0, I_SIDE)
    drive_p = pmos.width(5.0, 4.0, I_DRIVE)
    table.update({
        "XMta": copy(I_SIDE), "XMtb": copy(I_SIDE),
        "XMia": {"w": side_p, "l": 4.0}, "XMib": {"w": side_p, "l": 4.0},
        "XMla": {"w": side_n, "l": 4.0}, "XMlb": {"w": side_n, "l": 4.0},
        "XMx": {"w": nmos.width(20.0, 1.0, I_DRIVE), "l": 1.0},
        "XMy": {"w": drive_p, "l": 4.0},
        "XM1": {"w": round(drive_p * I_REF / I_DRIVE, 2), "l": 4.0},
        "XM2": {"w": round(drive_p * I_REF / I_DRIVE, 2), "l": 4.0},
        "XS1": nswitch(1e3, 1.8), "XS2": nswitch(1e3, 1.8),
        "XS3": nswitch(1e3, 1.8), "XS4": nswitch(1e3, 1.8),
    })

    # C_DC, selection and dummy
    cascode = pmos.width(8.0, 1.0, I_REF)
    table.update({
        "XMcas": {"w": cascode, "l": 1.0},
        "XMdum": copy(I_DUMMY),
        "XMdc": {"w": round(cascode * I_DUMMY / I_REF, 2), "l": 1.0},
        "XSa1": nswitch(5e3, 2.0), "XSa2": nswitch(5e3, 2.0),
        "XSb1": nswitch(5e3, 2.0), "XSb2": nswitch(5e3, 2.0),
        "XMrst": nswitch(200.0, 3.0),
    })

    # threshold comparator, PMOS inputs, short devices for speed
    load1 = nmos.width(10.0, 1.0, I_CMP_TAIL / 2)
    table.update({
        "XMtc1": copy(I_CMP_TAIL),
        "XMc1a": {"w": pmos.width(15.0, 1.0, I_CMP_TAIL / 2), "l": 1.0},
        "XMc1b": {"w": pmos.width(15.0, 1.0, I_CMP_TAIL / 2), "l": 1.0},
        "XMc1c": {"w": load1, "l": 1.0}, "XMc1d": {"w": load1, "l": 1.0},
        "XMc1e": {"w": round(load1 * I_CMP_OUT / (I_CMP_TAIL / 2), 2), "l": 1.0},
        "XMlc1": copy(I_CMP_OUT),
    })

    with_fingers(table)
    table.update({
        "XRref": rhigh(200e3), "XCref": cmim(2e-12),
        "XCi": cmim(C_OTA),
        "XRd": rhigh(R_SPLIT), "XRla": rhigh(R_LOAD), "XRlb": rhigh(R_LOAD),
        "XRx": rhigh(R_DRIVE), "XRf": rhigh(R_FILTER), "XCf": cmim(C_FILTER),
        "XRleak": rhigh(R_LEAK),
    })
    for group, count in (("XCsc", UNITS_FLY), ("XCn", UNITS_FLY), ("XCdc", UNITS_DC)):
        for index in range(1, count + 1):
            table[f"{group}{index}"] = cmim(C_UNIT)
    return table


if __name__ == "__main__":
    t_zero, t_full = timing()
    print(f"I_REF {I_REF * 1e6:.1f} uA, t_D {t_zero * 1e9:.0f} ns at 0 and {t_full * 1e9:.0f} ns at full load")
    for name, values in sizes().items():
        print(name, values)
