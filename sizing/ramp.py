from sizing.gmid import Device, snap

NMOS = Device("sg13_hv_nmos")
PMOS = Device("sg13_hv_pmos")

# SLOPE
R_SENSE = 1200.0                 # ohm, in isense
SLOPE = 1.6e6                    # V/s at vsense, margin over 1.23 V/us at the slow corner
I_CHARGE = 10e-6
C_RAMP = 2e-12
MIRROR = 4                       # output fingers per diode finger
I_PEAK = SLOPE / R_SENSE * 250e-9 / MIRROR
I_SHIFT = 2.5e-6

# SWITCHES
R_RESET = 400.0
R_RELEASE = 500.0
R_LOGIC = 5e3


def degeneration():
    """Source resistor of the transconductor, less its own 1/gm at mid ramp."""
    return (I_CHARGE / C_RAMP) / (SLOPE / R_SENSE / MIRROR) - 1 / (10 * I_PEAK / 2)


def sizes():
    table = {}
    unit_p = PMOS.width(8, 0.6, I_CHARGE)

    # BIAS AND CHARGE CURRENT
    table["XMB0"] = {"w": unit_p, "l": 0.6}
    table["XMI"] = {"w": unit_p, "l": 0.6}
    table["XMFB"] = {"w": snap(unit_p * I_SHIFT / I_CHARGE), "l": 0.6}
    table["XMSW"] = {"w": PMOS.switch_width(R_LOGIC, 3.0, 0.4), "l": 0.4}
    table["XMR"] = {"w": NMOS.switch_width(R_RESET, 3.0, 0.45), "l": 0.45}

    # LEVEL SHIFT AND TRANSCONDUCTOR
    table["XMF"] = {"w": PMOS.width(20, 0.6, I_SHIFT), "l": 0.6}
    table["XMG"] = {"w": NMOS.width(8, 0.45, I_PEAK), "l": 0.45}

    # OUTPUT MIRROR
    unit_out = PMOS.width(6, 0.4, I_PEAK)
    table["XMD"] = {"w": unit_out, "l": 0.4}
    table["XMO"] = {"w": snap(unit_out * MIRROR), "l": 0.4, "ng": MIRROR}
    table["XMU"] = {"w": PMOS.switch_width(R_RELEASE, 3.0, 0.4), "l": 0.4}

    # LOGIC
    for name in ("XMAN", "XMNA", "XMNB", "XMRN"):
        table[name] = {"w": NMOS.switch_width(R_LOGIC, 3.0, 0.45), "l": 0.45}
    for name in ("XMAP", "XMRP"):
        table[name] = {"w": PMOS.switch_width(R_LOGIC, 3.0, 0.4), "l": 0.4}
    for name in ("XMPA", "XMPB"):
        table[name] = {"w": PMOS.switch_width(R_LOGIC / 2, 3.0, 0.4), "l": 0.4}

    # PASSIVES
    side = snap((C_RAMP / 1.5e-15) ** 0.5)
    table["XCR"] = {"w": side, "l": side}
    table["XRD"] = {"w": 1.0, "l": snap(degeneration() / 260.0 * 1.006)}
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(f"{name:8s} " + " ".join(f"{key}={value}" for key, value in values.items()))
