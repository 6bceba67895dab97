#!/usr/bin/env python3
"""dc bench: the converter at 30/30 mA on transistors, then the model at the same corner."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from bench import corner_params  # noqa: E402
from cendual_model import ModelError, steady_state  # noqa: E402
from ngspice_run import ROOT, Setup, SimulationError, deck_text, print_figures, run  # noqa: E402
from slots import compare, transistor_slots  # noqa: E402
from waves import WaveError, dc_figures, read_waves  # noqa: E402

LOAD = 30e-3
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


def main():
    try:
        setup = Setup.from_environment()
        deck = (ROOT / "benches" / "dc.sp").read_text()
        title, body = deck.split("\n", 1)
        log = run(setup.folder / "dc.sp", deck_text(title.lstrip("* "), body, setup))
        waves = read_waves(setup.folder / "waves.txt")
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
