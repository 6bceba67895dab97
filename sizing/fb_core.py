"""Divider and type-II network of the 1.2 V loop."""
from sizing.loop import network, report


def sizes():
    return network(1.2)


if __name__ == "__main__":
    report(1.2)
