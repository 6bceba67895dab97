#!/usr/bin/env python3
"""Model bench: block simulations at the corner, then the cycle-by-cycle model on their parameters."""
import json
import resource
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
from cendual_model import ModelError, figures, params_from  # noqa: E402
from ngspice_run import Setup, SimulationError, print_figures  # noqa: E402


def corner_params(setup):
    """The model's parameters from this corner's block simulations, at the corner's supply."""
    measured = blocks.measure(setup)
    (setup.folder / "params.json").write_text(json.dumps(measured, indent=1, sort_keys=True) + "\n")
    return replace(params_from(measured, "block simulations"), vin=setup.vdd), measured


def main():
    try:
        setup = Setup.from_environment()
        params, measured = corner_params(setup)
        results = figures(params)
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if print_figures({**measured, **results}):
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"block_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
