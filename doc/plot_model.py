#!/usr/bin/env python3
"""Datasheet curves from the model on the block simulations of each corner.

Usage: python3 doc/plot_model.py MODEL_RUN_FOLDER OUT_FOLDER
MODEL_RUN_FOLDER holds tt/, ss_cold/ and ff_hot/, each with the params.json that the model
bench writes. Writes efficiency_model.png and timer_law.png.
"""
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from cendual_model import ModelError, load_params, steady_state  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = [10, 20, 30, 40, 50, 60]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2])
    try:
        params = {corner: load_params(folder / corner / "params.json") for corner in CORNERS}
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # EFFICIENCY AGAINST LOAD
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, p in params.items():
        p = replace(p, vin=3.3)
        efficiency = [steady_state(p, load * 1e-3, load * 1e-3).efficiency * 100 for load in LOADS]
        axis.plot(LOADS, efficiency, marker="o", label=corner)
    axis.set_xlabel("load on each rail (mA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_title("Model at 3.3 V, conduction and catch losses, no gate drive", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "efficiency_model.png", dpi=100)

    # TIMER LAW
    figure, axis = plt.subplots(figsize=(6, 3.6))
    current = np.linspace(0, 9e-6, 91)
    for corner, p in params.items():
        line = axis.plot(current * 1e6, [p.timer(i) * 1e9 for i in current], label=corner)[0]
        axis.plot([p.timer_isen_low * 1e6, p.timer_isen_high * 1e6], [p.timer_td_low * 1e9, p.timer_td_high * 1e9],
                  "o", color=line.get_color())
    axis.axhline(134, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(0, 500)
    axis.set_xlabel("I_SEN at the timer (uA); 7.5 uA is 60 mA")
    axis.set_ylabel("t_D (ns)")
    axis.set_title("Drawn timer: block simulation points and the law through them", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "timer_law.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
