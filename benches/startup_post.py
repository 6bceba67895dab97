#!/usr/bin/env python3
"""Settling time of every self-biased branch after the AVIN ramps of benches/startup.sp.

Usage: python3 benches/startup_post.py [DATAFILE]
DATAFILE defaults to startup.txt in $SIGNOFF_DIR (or the current folder). A branch is settled
once its current, averaged over one sel_a period, stays within 5% of its final value. The
time is counted from AVIN reaching 2.9 V. A branch that is still moving at the end, or that
ends far from its nominal current (a start-up that stuck), stops the script with an error.
"""
import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_table

RAMPS = ("fast", "slow")
BRANCHES = {          # meter name in the deck: nominal current in A
    "isense": 10e-6, "ramp": 10e-6, "pwm": 10e-6, "ea1": 10e-6, "ea2": 10e-6,
    "ls1": 10e-6, "ls2": 10e-6, "retdet": 10e-6, "timer": 10e-6,
}
I_REF = 12e-6         # A, the timer's reference, on isen_a while sel_a is low, else on isen_b
AVIN_START = 2.9      # V
BAND = 0.05           # settled within this share of the final current
AVERAGE = 500e-9      # s, one sel_a period
FINAL = 5e-6          # s at the end that give the final current
STEADY = 0.01         # share that the final window may move
STARTED = 0.5         # share of the nominal current that a branch must reach
ROOM = 25e-6          # s the run must go on after AVIN reaches 2.9 V


class StartupError(RuntimeError):
    pass


def read_waves(path):
    """One time column and a column for each saved vector, by name."""
    names, data = read_table(path, "time", StartupError)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StartupError(f"{path}: time must rise")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise StartupError(f"no column {name}")
    return waves[name]


def moving_average(time, values, span=AVERAGE):
    """Mean over the preceding span, on a uniform grid of the same length."""
    grid = np.linspace(time[0], time[-1], len(time))
    values = np.interp(grid, time, values)
    step = grid[1] - grid[0]
    count = max(1, int(round(span / step)))
    total = np.concatenate(([0.0], np.cumsum(values)))
    mean = np.empty_like(values)
    mean[count - 1:] = (total[count:] - total[:-count]) / count
    mean[:count - 1] = total[1:count] / np.arange(1, count)
    return grid, mean


def start_time(time, avin):
    above = np.nonzero(avin >= AVIN_START)[0]
    if len(above) == 0:
        raise StartupError(f"AVIN never reaches {AVIN_START} V")
    k = above[0]
    if k == 0:
        return time[0]
    share = (AVIN_START - avin[k - 1]) / (avin[k] - avin[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def settle_time(time, current, start, nominal, label):
    """Seconds after start until the averaged current stays within BAND of its final value."""
    grid, mean = moving_average(time, current)
    end = grid[-1]
    if end - start < ROOM:
        raise StartupError(f"{label}: the run ends {(end - start) * 1e6:.1f} us after AVIN reaches {AVIN_START} V")
    final_window = grid >= end - FINAL
    final = mean[final_window].mean()
    if abs(final) < STARTED * nominal or abs(final) > nominal / STARTED:
        raise StartupError(f"{label}: ends at {final * 1e6:.2f} uA against {nominal * 1e6:.1f} uA nominal")
    if np.max(np.abs(mean[final_window] - final)) > STEADY * abs(final):
        raise StartupError(f"{label}: still moving over the last {FINAL * 1e6:.0f} us")
    outside = np.nonzero(np.abs(mean - final) > BAND * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    return max(0.0, grid[outside[-1]] - start)


def reference_current(waves, ramp):
    """I_REF from the two sense meters, taking the one that sel_a selects."""
    avin = column(waves, f"v(x{ramp}.avin)")
    select = column(waves, f"v(x{ramp}.sel_a)") > avin / 2
    channel_a = column(waves, f"i(v.x{ramp}.vm_isa)")
    channel_b = column(waves, f"i(v.x{ramp}.vm_isb)")
    return np.where(select, channel_b, channel_a)


def ramp_settling(waves, ramp):
    """Worst settling time of one ramp, and the branch that sets it."""
    time = column(waves, "time")
    start = start_time(time, column(waves, f"v(x{ramp}.avin)"))
    results = {}
    for branch, nominal in BRANCHES.items():
        current = column(waves, f"i(v.x{ramp}.vm_{branch})")
        results[branch] = settle_time(time, current, start, nominal, f"{ramp} {branch}")
    results["iref"] = settle_time(time, reference_current(waves, ramp), start, I_REF, f"{ramp} iref")
    worst = max(results, key=results.get)
    return results[worst], worst


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        waves = read_waves(path)
        settling = {ramp: ramp_settling(waves, ramp) for ramp in RAMPS}
    except StartupError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for ramp, (seconds, branch) in settling.items():
        print(f"t_settle_{ramp}_us = {seconds * 1e6:.3f}")
        print(f"startup_post: {ramp} ramp set by {branch}", file=sys.stderr)
    print(f"t_settle_us = {max(seconds for seconds, _ in settling.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
