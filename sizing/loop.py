"""Type-II networks of the two regulation loops."""
import math

from sizing.gmid import snap

VREF = 0.6
C_OUT = 4.7e-6          # F on VCk
PLANT_GM = 0.13         # A/V, rail current per volt of V_C, from the cycle-by-cycle model
# At 100 kHz the amplifier's 6 MHz gain-bandwidth met the network's noise gain of 55 to 82 and
# the loops kept 20 to 31 deg. The crossover and zero below were chosen on the cycle-by-cycle
# model on each corner's block simulations.
CROSSOVER = 40e3        # Hz
ZERO_SHARE = 0.28       # Cz zero at this share of the crossover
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




# MATCHED DIVIDER
R_UNIT = 25e3           # ohm, every divider unit
WIDTH_UNIT = 2.0        # um, about 0.09% sigma a unit in the kit's mismatch model
SHEET_RPPD = 260.0      # ohm/sq
# The kit model draws rppd 12 nm wider than given and adds 35 ohm um at each head,
# which a DC sweep of 25 kOhm units from 1 to 4 um wide reproduces within 2 ohm.
RPPD_WIDTH_GAIN = 0.012
RPPD_HEADS = 70.0       # ohm um, both heads


def rppd(resistance, width=WIDTH_UNIT):
    body = resistance - RPPD_HEADS / width
    return {"w": width, "l": snap(body / SHEET_RPPD * (width + RPPD_WIDTH_GAIN))}


def legs(rail):
    """Unit counts of the top and bottom legs, both in series."""
    top = R_TOP / R_UNIT
    bottom = top * VREF / (rail - VREF)
    if abs(top - round(top)) > 1e-9 or abs(bottom - round(bottom)) > 1e-9 or round(top) % 2:
        raise ValueError(f"{rail} V: the legs are not an even top count over whole units ({top}, {bottom})")
    return round(top), round(bottom)


def row(top, bottom):
    """Placement order in one row: the bottom units in the middle, the top units split
    evenly around them and a dummy at each end, so both legs share one centroid."""
    half = ["top"] * (top // 2)
    return ["dummy"] + half + ["bottom"] * bottom + half + ["dummy"]


def divider(rail):
    """Unit instances of the divider, in placement order."""
    unit = rppd(R_UNIT)
    names = {"top": 0, "bottom": 0, "dummy": 0}
    table = {}
    for kind in row(*legs(rail)):
        names[kind] += 1
        label = {"top": "XRtop", "bottom": "XRbot", "dummy": "XRdum"}[kind]
        table[f"{label}{names[kind]}"] = dict(unit)
    return table


def feedback(rail):
    """The matched divider of a rail with the Rz, Cz and Cp of its type-II network."""
    table = divider(rail)
    compensation = network(rail)
    for name in ("XRz", "XCz", "XCp"):
        table[name] = compensation[name]
    return table


def report(rail):
    for name, values in feedback(rail).items():
        print(name, values)
