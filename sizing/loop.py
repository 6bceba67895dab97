"""Type-II networks of the two regulation loops."""
import math

from sizing.gmid import snap

VREF = 0.6
C_OUT = 4.7e-6          # F on VCk
PLANT_GM = 0.13         # A/V, rail current per volt of V_C, from the cycle-by-cycle model
CROSSOVER = 100e3       # Hz
ZERO_SHARE = 0.2        # Cz zero at this share of the crossover
POLE = 1e6              # Hz, Cp pole, half the 2 MHz refresh
R_TOP = 50e3            # ohm, divider leg from the rail
SHEET_RHIGH = 1360.0    # ohm/sq
WIDTH_RHIGH = 0.5       # um
CAP_DENSITY = 1.5e-3    # pF/um2 of cap_cmim


def rhigh(resistance):
    return {"w": WIDTH_RHIGH, "l": snap(resistance / SHEET_RHIGH * WIDTH_RHIGH)}


def cmim(capacitance):
    side = snap(math.sqrt(capacitance * 1e12 / CAP_DENSITY))
    return {"w": side, "l": side}


def network(rail):
    """Divider and Rz, Cz, Cp for a rail regulated to rail volts."""
    r_bottom = R_TOP * VREF / (rail - VREF)
    r_zero = 2 * math.pi * CROSSOVER * C_OUT / PLANT_GM * R_TOP
    c_zero = 1 / (2 * math.pi * ZERO_SHARE * CROSSOVER * r_zero)
    c_pole = 1 / (2 * math.pi * POLE * r_zero)
    return {
        "XRtop": rhigh(R_TOP), "XRbot": rhigh(r_bottom), "XRz": rhigh(r_zero),
        "XCz": cmim(c_zero), "XCp": cmim(c_pole),
    }


def report(rail):
    for name, values in network(rail).items():
        print(name, values)
