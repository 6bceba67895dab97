"""Divider and type-II network of the 1.2 V loop."""
from sizing.loop import divider, network

RAIL = 1.2


def sizes():
    table = divider(RAIL)
    compensation = network(RAIL)
    for name in ("XRz", "XCz", "XCp"):
        table[name] = compensation[name]
    return table


if __name__ == "__main__":
    for name, values in sizes().items():
        print(name, values)
