"""MA, MB and MF gate drivers: tapered inverters behind three-input gates."""
from sizing.gmid import SENSE_HIGH, SENSE_LOW, inverter, with_fingers

# MA gate about 12 pF, MB about 28 pF, MF about 5 pF
STAGES = [
    ("XA1", 600.0), ("XA2", 150.0), ("XA3", 25.0),
    ("XB1", 80.0), ("XB2", 12.0),
    ("XF1", 60.0),
    ("XSBb", 600.0),
    ("XSA1", 600.0), ("XSA2", 600.0), ("XSF1", 600.0), ("XSF2", 600.0),
]
GATE_OHM = 300.0


def sizes():
    table = {}
    for name, resistance in STAGES:
        wn, wp = inverter(resistance)
        table[f"{name}n"] = {"w": wn, "l": 0.45}
        table[f"{name}p"] = {"w": wp, "l": 0.4}
    # three series NMOS get three times the width
    wn, wp = inverter(GATE_OHM / 3)
    _, wp1 = inverter(GATE_OHM)
    for gate in ("A", "B", "F"):
        for k in (1, 2, 3):
            table[f"XG{gate}n{k}"] = {"w": wn, "l": 0.45}
            table[f"XG{gate}p{k}"] = {"w": wp1, "l": 0.4}
    # gate sensing: NMOS switches through a skewed inverter and two small ones, MB through one
    for name in ("XSA", "XSF"):
        table[f"{name}n"] = dict(SENSE_LOW["n"])
        table[f"{name}p"] = dict(SENSE_LOW["p"])
    table["XSBn"] = dict(SENSE_HIGH["n"])
    table["XSBp"] = dict(SENSE_HIGH["p"])
    # MA and MB conduct only with their gates well above VC1 or below VC2, so their sense
    # inverters may flip further from the rails. The shorter weak sides keep the Y dead time
    # under 5 ns with slow devices at 3.0 V and 105 C.
    table["XSBn"]["l"] = 2.0
    table["XSAp"]["l"] = 0.6
    return with_fingers(table)


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
