"""MA, MB and MF gate drivers: tapered inverters behind three-input gates."""
from sizing.gmid import inverter, with_fingers

# MA gate about 12 pF, MB about 28 pF, MF about 5 pF
STAGES = [
    ("XA1", 600.0), ("XA2", 150.0), ("XA3", 25.0),
    ("XB1", 80.0), ("XB2", 12.0),
    ("XF1", 60.0),
    ("XSBb", 600.0),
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
    # gate sensing: an NMOS switch counts as off below about 1.1 V, MB above about 2.1 V
    for name in ("XSA", "XSF"):
        table[f"{name}n"] = {"w": 4.0, "l": 0.45}
        table[f"{name}p"] = {"w": 3.0, "l": 0.4}
    table["XSBn"] = {"w": 1.0, "l": 0.45}
    table["XSBp"] = {"w": 8.0, "l": 0.4}
    return with_fingers(table)


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
