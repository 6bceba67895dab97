#!/usr/bin/env python3
"""Phase margins and unity-gain frequencies from the responses that benches/stab.sp saves.

Usage: python3 benches/stab_post.py [FOLDER]
FOLDER holds stab_ac1.txt, stab_ac2.txt and stab_dc.txt and defaults to $SIGNOFF_DIR (or the
current folder). Every figure is printed as "name = value". A loop that cannot be read, or
whose loop gain never crosses unity, stops the script with an error and no pm_min_deg.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from wrdata import read_table

# name: (method, columns). Tian: return side, forward side, probe current of the second run.
# Blackman: driven node of the closed cell, the same node of its held twin.
LOOPS = {
    "ea1": ("tian", ("v(fb_in1)", "v(ea_in1)", "i(vtian1)")),
    "ea2": ("tian", ("v(fb_in2)", "v(ea_in2)", "i(vtian2)")),
    "isense_50ma": ("blackman", ("v(xis50.xsense.sd)", "v(xis50h.xsense.sd)")),
    "isense_150ma": ("blackman", ("v(xis150.xsense.sd)", "v(xis150h.xsense.sd)")),
    "isense_300ma": ("blackman", ("v(xis300.xsense.sd)", "v(xis300h.xsense.sd)")),
    "ls1_10ma": ("blackman", ("v(xls1_10.xsense.x)", "v(xls1_10h.xsense.x)")),
    "ls1_60ma": ("blackman", ("v(xls1_60.xsense.x)", "v(xls1_60h.xsense.x)")),
    "ls2_10ma": ("blackman", ("v(xls2_10.xsense.x)", "v(xls2_10h.xsense.x)")),
    "ls2_60ma": ("blackman", ("v(xls2_60.xsense.x)", "v(xls2_60h.xsense.x)")),
    "timer": ("blackman", ("v(xtm.xtimer.n)", "v(xtmh.xtimer.n)")),
}
DC_TOLERANCE = 1e-3       # V between a cell and its held twin


class StabError(RuntimeError):
    pass


def read_ac(path):
    """One frequency column, then a real and an imaginary column under the same name for each
    complex vector."""
    names, data = read_table(path, "frequency", StabError)
    if len(names) % 2 != 1:
        raise StabError(f"{path}: first line must be frequency and pairs of names")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StabError(f"{path}: frequencies must rise from above zero")
    vectors = {}
    for k in range(1, len(names), 2):
        if names[k] != names[k + 1]:
            raise StabError(f"{path}: {names[k]} is not followed by its imaginary part")
        vectors[names[k]] = data[:, k] + 1j * data[:, k + 1]
    return frequency, vectors


def read_dc(path):
    """Lines 'v(node) = value' as ngspice's print writes them."""
    path = Path(path)
    if not path.exists():
        raise StabError(f"{path}: no operating point file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise StabError(f"{path}: unreadable value in {line!r}") from None
    if not values:
        raise StabError(f"{path}: no values")
    return values


def tian(return_side, forward_side, probe_current):
    """Loop gain from Tian's two runs: a 1 V series source from the return side to the forward
    side, then a 1 A current into the return side with the source at zero."""
    voltage_ratio = -return_side / forward_side
    current_ratio = (1 + probe_current) / -probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def blackman(closed, held):
    """Loop gain from the impedance of a driven node with the loop closed and with a second
    loop node held at AC ground, when a short of the driven node kills the loop."""
    return held / closed - 1


def margins(frequency, gain):
    """Every unity crossing of |gain| as (frequency, phase margin, falling). The phase is
    unwrapped from the lowest frequency, and the margin is its distance from +-180 degrees."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0) or not np.all(np.isfinite(gain)):
        raise StabError("loop gain has zero or non-finite points")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if level[0] > 0 and abs(phase[0]) > 135:
        raise StabError(f"loop gain {magnitude[0]:.3g} at {phase[0]:.0f} degrees at the lowest frequency is positive feedback")
    crossings = []
    for k in range(len(frequency) - 1):
        if level[k] == 0 or level[k] * level[k + 1] < 0:
            share = level[k] / (level[k] - level[k + 1])
            log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
            at = phase[k] + share * (phase[k + 1] - phase[k])
            crossings.append((math.exp(log_f), 180.0 - abs(at), level[k] > level[k + 1]))
    return crossings


def loop_figures(frequency, gain):
    """Least phase margin over the crossings, and the highest falling crossing."""
    crossings = margins(frequency, gain)
    falling = [f for f, _, down in crossings if down]
    if not falling:
        raise StabError("loop gain never falls through unity")
    return min(pm for _, pm, _ in crossings), max(falling)


def held_twins(values):
    """Pairs of node names, a cell's and its held twin's, in an operating point listing."""
    pairs = []
    for name in values:
        match = re.fullmatch(r"v\((x[a-z0-9_]+?)h(\..+)\)", name)
        if match:
            pairs.append((f"v({match.group(1)}{match.group(2)})", name))
    return pairs


def check_dc(values):
    pairs = held_twins(values)
    if not pairs:
        raise StabError("operating point file names no held twin")
    for closed, held in pairs:
        if closed not in values:
            raise StabError(f"operating point of {closed} is missing")
        if abs(values[closed] - values[held]) > DC_TOLERANCE:
            raise StabError(f"{held} sits at {values[held]:.4f} V and {closed} at {values[closed]:.4f} V")


def figures(folder):
    frequency, first = read_ac(folder / "stab_ac1.txt")
    second_frequency, second = read_ac(folder / "stab_ac2.txt")
    if len(second_frequency) != len(frequency) or np.any(np.abs(second_frequency / frequency - 1) > 1e-9):
        raise StabError("the two runs have different frequencies")
    check_dc(read_dc(folder / "stab_dc.txt"))
    results = {}
    for name, (method, columns) in LOOPS.items():
        if method == "tian":
            missing = [c for c in columns[:2] if c not in first] + [c for c in columns[2:] if c not in second]
            if missing:
                raise StabError(f"{name}: no column {missing[0]}")
            gain = tian(first[columns[0]], first[columns[1]], second[columns[2]])
        else:
            missing = [c for c in columns if c not in first]
            if missing:
                raise StabError(f"{name}: no column {missing[0]}")
            gain = blackman(*(first[c] for c in columns))
        try:
            results[name] = loop_figures(frequency, gain)
        except StabError as error:
            raise StabError(f"{name}: {error}") from None
    return results


def least(results):
    """Name and margin of the loop with the least phase margin."""
    if not results:
        raise StabError("no loop to judge")
    name = min(results, key=lambda key: results[key][0])
    return name, results[name][0]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder)
    except StabError as error:
        print(f"stab_post: {error}", file=sys.stderr)
        return 1
    for name, (pm, unity) in results.items():
        print(f"pm_{name}_deg = {pm:.2f}")
        print(f"ugf_{name}_khz = {unity / 1e3:.4g}")
    worst, pm = least(results)
    print(f"pm_min_deg = {pm:.2f}")
    print(f"stab_post: least margin in {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
