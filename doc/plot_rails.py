#!/usr/bin/env python3
"""Plot both rails and V_C of a converter run written by benches/record.inc.

Usage: python3 doc/plot_rails.py WAVES.txt OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waves  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        data = waves.read_waves(argv[1])
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = data["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for axis, name, label in ((axes[0], "vo1", "VO1 (V)"), (axes[1], "vo2", "VO2 (V)")):
        grid, smooth = waves.moving_average(data["time"], data[name], 500e-9)
        axis.plot(time, data[name], lw=0.4, color="0.6")
        axis.plot(grid * 1e6, smooth, lw=1.2)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[2].plot(time, data["vcomp1"], lw=0.8, label="V_C1")
    axes[2].plot(time, data["vcomp2"], lw=0.8, label="V_C2")
    axes[2].set_ylabel("V_C (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right")
    axes[2].grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
