#!/usr/bin/env python3
import json
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
from ngspice_run import Setup, SimulationError  # noqa: E402
import blocks  # noqa: E402


def main():
    try:
        setup = Setup.from_environment()
        params = blocks.measure(setup)
    except SimulationError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    (setup.folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"block_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
