#!/usr/bin/env python3
"""dc bench: the converter at 30/30 mA on transistors, then the model at the same corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from bench import corner_params  # noqa: E402
from cendual_model import ModelError, steady_state  # noqa: E402
from ngspice_run import ROOT, Setup, SimulationError, deck_text, print_figures, run  # noqa: E402
from slots import compare, transistor_slots  # noqa: E402
from waves import WaveError, dc_figures, read_waves  # noqa: E402

LOAD = 30e-3
TOP = "cells/cendual.spice"
# isense is the only cell that draws control current from PVIN; its sense FET takes its share
# of MP's current from the Kelvin tap pvin_k. The drivers and the PVIN level shifters are gate drive.
PROBES = {1: ("pvin", "vmis_pvin"), 5: ("pvin_k", "vmis_k")}
# ngspice's rusage lines, by the figure names printed for them
RUN_COUNTS = {"Accepted timepoints": "accepted_points", "Rejected timepoints": "rejected_points",
              "Transient iterations": "iterations", "Transient analysis time": "tran_cpu_s"}


def run_counts(log):
    """The transient's points, iterations and CPU seconds from ngspice's rusage lines."""
    found = {}
    for line in log.splitlines():
        label, _, value = line.partition("=")
        if label.strip() in RUN_COUNTS:
            found[RUN_COUNTS[label.strip()]] = float(value)
    missing = [name for name in RUN_COUNTS.values() if name not in found]
    if missing:
        raise SimulationError(f"dc.sp: no rusage line for {', '.join(missing)}")
    return found


def probed_top(text):
    """The top level with the isense cell's two PVIN ports behind 0 V ammeters."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xisense"]]
    if len(found) != 1:
        raise SimulationError(f"{TOP}: {len(found)} xisense instances, expected one")
    row = found[0]
    words = lines[row].split()
    meters = []
    for position, (net, meter) in PROBES.items():
        if len(words) <= position or words[position] != net:
            raise SimulationError(f"{TOP}: xisense port {position} is not {net}: {lines[row]}")
        words[position] = f"{net}_is"
        meters.append(f"{meter} {net} {net}_is 0")
    lines[row:row + 1] = [" ".join(words)] + meters
    return "\n".join(lines) + "\n"


def main():
    try:
        setup = Setup.from_environment()
        top = setup.folder / "cendual_probed.spice"
        top.write_text(probed_top((ROOT / TOP).read_text()))
        deck = (ROOT / "benches" / "dc.sp").read_text()
        if deck.count(f".include {TOP}") != 1:
            raise SimulationError(f"dc.sp: expected one .include {TOP}")
        title, body = deck.replace(f".include {TOP}", f".include {top}").split("\n", 1)
        log = run(setup.folder / "dc.sp", deck_text(title.lstrip("* "), body, setup))
        waves = read_waves(setup.folder / "waves.txt")
        isense = read_waves(setup.folder / "isense.txt")
        if not np.array_equal(isense["time"], waves["time"]):
            raise WaveError("isense.txt and waves.txt have different time points")
        waves["i_isense"] = isense["i_isense"]
        result = dc_figures(waves)
        result.update(run_counts(log))

        params, _ = corner_params(setup)
        model = steady_state(params, LOAD, LOAD)
        result["model_vo1_v"], result["model_vo2_v"] = model.vo
        result["model_diff_mv"] = max(abs(model.vo[0] - result["vo1_v"]),
                                      abs(model.vo[1] - result["vo2_v"])) * 1e3
        result.update(compare(params, transistor_slots(waves, params)))
    except (ModelError, SimulationError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
