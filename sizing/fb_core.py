"""Divider and type-II network of the 1.2 V loop."""
from sizing.loop import feedback, report

RAIL = 1.2


def sizes():
    return feedback(RAIL)


if __name__ == "__main__":
    report(RAIL)
