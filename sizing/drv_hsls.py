"""MP and MN gate drivers: tapered inverters and the gate-sensing gates."""
from sizing.gmid import SENSE_HIGH, SENSE_LOW, inverter, with_fingers

# MP gate is about 20 pF and MN gate about 9 pF; 15 and 30 ohm give edges near 2 ns
STAGES = {
    "p": [("XP1", 90.0), ("XP2", 15.0)],    # NAND output to gp
    "n": [("XN1", 160.0), ("XN2", 30.0)],   # NOR output to gn
}
GATE_OHM = 600.0                            # NAND, NOR and the ls_p inverter


def _pair(prefix, resistance):
    wn, wp = inverter(resistance)
    return {f"{prefix}n": {"w": wn, "l": 0.45}, f"{prefix}p": {"w": wp, "l": 0.4}}


def sizes():
    table = {}
    for stages in STAGES.values():
        for name, resistance in stages:
            table.update(_pair(name, resistance))
    # series pairs get twice the width
    wn, wp = inverter(GATE_OHM / 2)
    table.update({"XNAn1": {"w": wn, "l": 0.45}, "XNAn2": {"w": wn, "l": 0.45}})
    wn1, wp1 = inverter(GATE_OHM)
    table.update({"XNAp1": {"w": wp1, "l": 0.4}, "XNAp2": {"w": wp1, "l": 0.4}})
    table.update({"XNOp1": {"w": wp, "l": 0.4}, "XNOp2": {"w": wp, "l": 0.4}})
    table.update({"XNOn1": {"w": wn1, "l": 0.45}, "XNOn2": {"w": wn1, "l": 0.45}})
    table.update(_pair("XLS", GATE_OHM))
    # gate sensing, each skewed inverter followed by two small ones
    table.update({"XSNn": dict(SENSE_LOW["n"]), "XSNp": dict(SENSE_LOW["p"]),
                  "XSPn": dict(SENSE_HIGH["n"]), "XSPp": dict(SENSE_HIGH["p"])})
    for name in ("XSN1", "XSN2", "XSP1", "XSP2"):
        table.update(_pair(name, GATE_OHM))
    return with_fingers(table)


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
